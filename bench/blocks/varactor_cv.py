#!/usr/bin/env python3
# ==============================================================================
# varactor_cv.py : large-signal C(VCTRL) of one AC-coupled varactor
# ==============================================================================
"""Usage: varactor_cv.py [--corner slow] [--temp 125] [--width 160] [--coupling 36] [--bias 1.35,0.9] [--swing 0.39,0.56] [--device pfet_01v8_hvt] [--out DIR]"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from bench import corner, measure  # noqa: E402
from model.design import WINDOW  # noqa: E402
from bench.deck import ROOT, Deck  # noqa: E402

# The tank is a sine source on each side, so the fundamental current into
# each cell gives its capacitance as the tank sees it with the swing on. The
# swing grows with VCTRL as the VCO's does (0.82 to 1.13 V differential peak
# at slow, 125 C, tail code 110), and each cell's gate settles from its bias.
FREQUENCY = 3.2e9
STEP = 2e-12
SETTLE = 40e-9
CYCLES = 20
COMMON = 0.9


def cell(name, width, coupling, bias, vctrl, device="pfet_01v8", swing=0.45):
    fingers = max(1, int(round(width / 10)))
    area, perimeter = width * 0.29, 2 * width + 2 * fingers * 0.29
    lines = []
    for side, tank in (("p", "outp"), ("n", "outn")):
        gate = f"g{side}_{name}"
        lines += [
            f"XC{side}_{name} {tank} {gate} sky130_fd_pr__cap_mim_m3_1 w={coupling} l={coupling}",
            f"XR{side}_{name} {gate} b_{name} 0 sky130_fd_pr__res_high_po w=0.35 l=4.1",
            f"XM{side}_{name} c_{name} {gate} c_{name} c_{name} sky130_fd_pr__{device} w={width} l=0.5 nf={fingers} "
            f"ad={area / 2:.3g} as={area / 2:.3g} pd={perimeter / 2:.4g} ps={perimeter / 2:.4g}",
            f".ic v({gate})={bias}",
        ]
    lines += [f"Vb_{name} b_{name} 0 {bias}", f"Vc_{name} c_{name} 0 {vctrl}",
              f"Vp_{name} outp_{name} 0 sin({COMMON} {swing:.4f} {FREQUENCY:g})",
              f"Vn_{name} outn_{name} 0 sin({COMMON} {-swing:.4f} {FREQUENCY:g})"]
    return "\n".join(lines).replace(" outp ", f" outp_{name} ").replace(" outn ", f" outn_{name} ")


def capacitance(t, current, frequency, swing, begin):
    """Capacitance (F) from the current into a cell driven by swing * sin(2 pi f t), over whole cycles after begin."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    if t.shape != current.shape or t.size < 3 or not np.all(np.isfinite(current)) or swing <= 0:
        raise measure.MeasureError("a current trace of equal length with finite values and a positive swing is needed")
    cycles = np.floor((t[-1] - begin) * frequency)
    if cycles < 1:
        raise measure.MeasureError(f"less than one cycle after {begin * 1e9:.1f} ns")
    end = begin + cycles / frequency
    inside = (t >= begin) & (t <= end)
    omega = 2 * np.pi * frequency
    in_phase = 2 * np.trapezoid(current[inside] * np.cos(omega * t[inside]), t[inside]) / (end - begin)
    return in_phase / (omega * swing)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--width", type=float, default=160)
    parser.add_argument("--coupling", type=float, default=36)
    parser.add_argument("--bias", default="1.35,0.9")
    parser.add_argument("--swing", default="0.39,0.56", help="peak on each side at 0.45 and 1.35 V of VCTRL (V)")
    parser.add_argument("--out", default=None)
    parser.add_argument("--device", default="pfet_01v8")
    parser.add_argument("--reread", action="store_true")
    args = parser.parse_args()
    temp = args.temp if args.temp is not None else float(corner.corners()[args.corner]["temp"])
    biases = [float(value) for value in args.bias.split(",")]
    low, high = (float(value) for value in args.swing.split(","))

    def swing(volts):
        return low + (high - low) * (volts - WINDOW[0]) / (WINDOW[1] - WINDOW[0])

    points = np.round(np.arange(0.40, 1.4001, 0.025), 4)
    folder = Path(args.out or ROOT / "build" / "varactor_cv" / f"{args.corner}_{temp:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    deck.circuit = ""

    cells, names = [], []
    for first, bias in enumerate(biases):
        for second, volts in enumerate(points):
            name = f"{first}_{second}"
            names.append(name)
            cells.append(cell(name, args.width, args.coupling, bias, volts, args.device, swing(volts)))
    stop = SETTLE + CYCLES / FREQUENCY
    body = "\n".join(cells) + f"""
.options method=gear
.control
option temp={temp}
save {" ".join(f"i(vp_{name})" for name in names)}
tran {STEP} {stop:.6e} {SETTLE:.6e} {STEP}
wrdata cv.txt {" ".join(f"i(vp_{name})" for name in names)}
.endc
"""
    if not args.reread:
        deck.run("cv", body)
    data = np.loadtxt(folder / "cv.txt")
    for first, bias in enumerate(biases):
        columns = range(first * points.size, (first + 1) * points.size)
        values = np.array([capacitance(data[:, 0], -data[:, 2 * column + 1], FREQUENCY, swing(points[column % points.size]),
                                       SETTLE) for column in columns])
        slopes = np.diff(values) / np.diff(points)
        print(f"bias {bias:.3f} V, C (fF): " + " ".join(f"{value * 1e15:.2f}" for value in values))
        print(f"bias {bias:.3f} V, -dC/dV (fF/V) at " + " ".join(f"{(a + b) / 2:.3f}:{-s * 1e15:.0f}" for a, b, s in zip(points[:-1], points[1:], slopes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
