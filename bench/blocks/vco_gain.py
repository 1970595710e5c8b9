#!/usr/bin/env python3
# ==============================================================================
# vco_gain.py : settled local gain of chosen VCO bands
# ==============================================================================
"""Usage: vco_gain.py [--corner slow] [--temp 125] [--bands 0,7,8,15] [--tail A] [--vco FILE] [--out DIR]"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from bench import corner, measure, oscillator, vco  # noqa: E402
from bench.deck import ROOT, Deck  # noqa: E402

# The ramps are ten times slower than the VCO bench's, so the gates lag VCTRL
# by a few mV and the two ways agree closely.
LEAD_IN = 200e-9
HOLD = 60e-9
RAMP_TIME = 300e-9
STEP = 6e-12


def swapped(circuit, name, replacement):
    """The circuit with the text of spice/NAME.sp replaced by another file's."""
    if replacement is None:
        return circuit
    original = (ROOT / "spice" / f"{name}.sp").read_text()
    if circuit.count(original) != 1:
        raise measure.MeasureError(f"spice/{name}.sp is not in the circuit exactly once")
    return circuit.replace(original, Path(replacement).read_text())


def band_figures(points, table):
    """Least and most local gain of one band (Hz/V) and where they sit (V)."""
    slopes = vco.local_kvco(points, table)
    middles = (points[1:] + points[:-1]) / 2
    return slopes.min(), middles[slopes.argmin()], slopes.max(), middles[slopes.argmax()]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--bands", default="0,7,8,15")
    parser.add_argument("--tail", type=int, default=None, help="tail code; the amplitude step's held code if left out")
    parser.add_argument("--ramp", type=float, default=RAMP_TIME)
    parser.add_argument("--vco", default=None, help="a vco cell to use in place of spice/vco.sp")
    parser.add_argument("--capbank", default=None, help="a capbank cell to use in place of spice/capbank.sp")
    parser.add_argument("--lowest", default="", help="nodes whose least level in bands with B3 off is printed, such as xvco.wu3")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    temp = args.temp if args.temp is not None else float(corner.corners()[args.corner]["temp"])
    codes = [int(code) for code in args.bands.split(",")]
    folder = Path(args.out or ROOT / "build" / "vco_gain" / f"{args.corner}_{temp:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    deck.circuit = swapped(swapped(deck.circuit, "vco", args.vco), "capbank", args.capbank)

    tail = args.tail
    if tail is None:
        levels = oscillator.amplitude_sweep(deck, "amplitude", temp=temp, margin=True)
        tail = vco.held_code([margin for _, _, margin in levels])
        print(f"swing_bank_8_v = {levels[tail][0]:.4f}")
    print(f"tail_code = {tail}")

    lowest = tuple(node for node in args.lowest.split(",") if node)
    bands = oscillator.two_way_sweep(deck, "bands", codes, tail, (LEAD_IN, HOLD, args.ramp, 0.0), *vco.RAMP,
                                     temp=temp, step=STEP, lowest=lowest)
    points = vco.grid()
    rows, least, most = [], [], []
    for code in codes:
        table = vco.curve(bands[code])
        low, low_at, high, high_at = band_figures(points, table)
        least.append(low)
        most.append(high)
        rows.append(table)
        print(f"band_{code}_ghz = {table.min() / 1e9:.4f} {table.max() / 1e9:.4f}")
        print(f"band_{code}_kvco_mhz_v = {low / 1e6:.1f} at {low_at:.3f} V, {high / 1e6:.1f} at {high_at:.3f} V")
        for node, level in bands[code][0].lowest.items():
            print(f"band_{code}_lowest_{node} = {level:.4f}")
        print(f"band_{code}_slopes = " + " ".join(f"{value / 1e6:.0f}" for value in vco.local_kvco(points, table)))
    print(f"kvco_min_mhz_v = {min(least) / 1e6:.1f}")
    print(f"kvco_max_mhz_v = {max(most) / 1e6:.1f}")
    vco.write_curves(folder / "tuning.csv", dict(zip(codes, rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
