#!/usr/bin/env python3
# ==============================================================================
# loop.py : closed-loop lock bench of the whole PLL
# ==============================================================================
"""Usage: loop.py [--corner tt] [--behavioural vco,div2,...] [--stop 2e-6] [--out DIR] [--plot]

Under signoff the corner's models come from $SIGNOFF_HEADER, the leaf blocks
from $SIGNOFF_NETLIST, and the run folder is $SIGNOFF_DIR. Run by hand, the
same are built from signoff/pitquad.limits.toml and spice/.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure  # noqa: E402
from bench.deck import ROOT, BenchError, Deck  # noqa: E402
from bench.oscillator import sweep  # noqa: E402

F_REF = 100e6
F_BYP = 100.3e6
DIVIDE = 32
PHASE_STEP = 500e-12
SETTLE_BAND = 10e-12
WINDOW = (0.45, 1.35)
STEPS_PER_CYCLE = 50


# ------------------------------------------------------------------------------
# Band choice and preset
# ------------------------------------------------------------------------------

def pick_band(bands, target):
    """The code whose frequency at VPIN lies nearest the target; the lower code on a tie."""
    if not bands:
        raise BenchError("no band was measured")
    return min(sorted(bands), key=lambda code: abs(bands[code] - target))


def preset_voltage(f_at_vpin, kvco, vpin, target):
    """Control voltage that puts the chosen band on the target, held inside the window."""
    if kvco == 0:
        raise BenchError("the VCO gain is zero")
    volts = vpin + (target - f_at_vpin) / kvco
    return min(max(volts, WINDOW[0]), WINDOW[1])


def fastest_frequency(f_at_vpin, kvco, vpin):
    """Highest frequency of the chosen band inside the control window, for either sign of KVCO."""
    return max(f_at_vpin + kvco * (edge - vpin) for edge in WINDOW)


def characterise(deck):
    """Bands at VPIN, gain of the chosen band and varactor capacitance at both window ends."""
    vpin = deck.vdd / 2
    target = DIVIDE * F_REF
    bands = {code: frequency for code, (frequency, _) in enumerate(sweep(deck, "bands", [(code, vpin, 0) for code in range(16)]))}
    code = pick_band(bands, target)

    # gain, then the varactors' charge over a 20 mV ramp up and down, so leakage cancels
    (above, _), (below, _) = sweep(deck, "gain", [(code, vpin + 0.1, 0), (code, vpin - 0.1, 0)])
    kvco = (above - below) / 0.2
    ramp = 0.02
    points = [(code, volts + offset, sign * ramp) for volts in WINDOW for offset, sign in ((0, 1), (ramp, -1))]
    (_, low_up), (_, low_down), (_, high_up), (_, high_down) = sweep(deck, "varactors", points)
    slope = ramp / 10e-9
    capacitance = {"low": (low_down - low_up) / 2 / slope, "high": (high_down - high_up) / 2 / slope}
    return bands, code, kvco, capacitance


# ------------------------------------------------------------------------------
# Whole loop
# ------------------------------------------------------------------------------

def pfd_cleared(vdd):
    """Both PFD flip-flops start cleared, as after a reset; a DC operating point may leave one set."""
    nodes = []
    for flop in ("xffup", "xffdn"):
        nodes += [f"v(xtop.xpfd.{flop}.a_1283_21#)={vdd}", f"v(xtop.xpfd.{flop}.a_1108_47#)=0"]
    return ".ic " + " ".join(nodes)


def start_plan(fb_edges, period=1 / F_REF, settle=5e-9, margin=4e-9):
    """Reference edges and pump enable for a clean start with the feedback edge PHASE_STEP late.

    fb_edges are the feedback divider's rising edges with the pump off and no
    reference. The first edge after settle that opens two periods within 5 % of
    the reference period is the one the reference leads. Each earlier feedback
    edge leaves the PFD's DN set, so one reference edge clears it, with the pump
    still off, before the pump is enabled.
    """
    edges = np.asarray(fb_edges, float)
    for index in range(edges.size - 2):
        gaps = np.diff(edges[index:index + 3])
        before = edges[index] - edges[index - 1] if index else np.inf
        if edges[index] >= settle and np.all(np.abs(gaps / period - 1) < 0.05) and before >= margin:
            first = edges[index] - PHASE_STEP
            clear = [edges[index - 1] + 1e-9] if index else []
            return clear, first, first - 1e-9
    raise BenchError(f"no clean run of feedback periods among the edges {np.round(edges * 1e9, 3).tolist()} ns")


def clock_pwl(vdd, pulses, stop, rise=100e-12):
    """PWL of (rising edge, width) pulses; the edge times are the midpoints of the rising ramps."""
    points, last = ["0 0"], 0.0
    for edge, width in pulses:
        start = edge - rise / 2
        if start <= last:
            raise BenchError(f"the pulse at {edge * 1e9:.3f} ns overlaps the one before")
        if start + width + rise >= stop:
            break
        points += [f"{start:.6e} 0", f"{start + rise:.6e} {vdd}", f"{start + width:.6e} {vdd}", f"{start + width + rise:.6e} 0"]
        last = start + width + rise
    points.append(f"{stop:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def loop_body(vdd, code, vctrl, fastest, ref_edges, enable, stop, save, cleared=True):
    bits = [vdd * (code >> bit & 1) for bit in (3, 2, 1, 0)]
    step = 1 / (STEPS_PER_CYCLE * fastest)
    pump = f"pwl(0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd})" if enable is not None else "0"
    return f"""
Vdd     vdd   0 {vdd}
* ties where the logic will drive; the pump is enabled as the sequencer's CLOSE state does
Ven     en    0 {vdd}
Vpump   pump_en 0 {pump}
Vpin    pin   0 0
Vsel    sel   0 0
Vstop   stop  0 0
Vb3 b3 0 {bits[0]}
Vb2 b2 0 {bits[1]}
Vb1 b1 0 {bits[2]}
Vb0 b0 0 {bits[3]}
Va2 a2 0 {vdd}
Va1 a1 0 0
Va0 a0 0 0

* reference and bypass clocks through 100 ohm, 100 ps edges
Vref    ref_src 0 {clock_pwl(vdd, ref_edges, stop + 2 / F_REF)}
Rref    ref_src ref 100
Vbyp    byp_src 0 pulse(0 {vdd} 3.3n 100p 100p {0.5 / F_BYP - 100e-12} {1 / F_BYP})
Rbyp    byp_src byp 100

Xtop    vdd 0 ref byp en pump_en pin sel stop b3 b2 b1 b0 a2 a1 a0 fb ok oip oin oqp oqn pitquad

* phase lines, 200 fF each
Xl_ip   oip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_in   oin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qp   oqp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qn   oqn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ic v(xtop.vctrl)={vctrl} v(xtop.xlpf.nz)={vctrl} v(xtop.ckp)={vdd / 2 + 0.2} v(xtop.ckn)={vdd / 2 - 0.2}
{pfd_cleared(vdd) if cleared else ""}
.options method=trap
.save {save}
.tran 1p {stop} 0 {step:.4g}
.control
run
wrdata loop.txt {save}
.endc
"""


SAVED = ["v(ref)", "v(fb)", "v(xtop.vctrl)", "i(vdd)"]
PRE_RUN = 45e-9
CLEAR_WIDTH = 1e-9


def run_loop(deck, code, vctrl, fastest, stop):
    """The feedback edges with the pump off and no reference, then the loop with the reference 500 ps ahead."""
    deck.run("start", loop_body(deck.vdd, code, vctrl, fastest, [], None, PRE_RUN, " ".join(SAVED), "pfd" not in deck.behavioural))
    waves = measure.read_wrdata(deck.folder / "loop.txt", SAVED)
    clear, first, enable = start_plan(measure.crossings(*waves["v(fb)"], deck.vdd / 2, "rise"))
    regular = first + np.arange(int((stop - first) * F_REF) + 2) / F_REF
    edges = [(edge, CLEAR_WIDTH) for edge in clear] + [(edge, 0.5 / F_REF) for edge in regular]

    started = time.monotonic()
    deck.run("loop", loop_body(deck.vdd, code, vctrl, fastest, edges, enable, stop, " ".join(SAVED), "pfd" not in deck.behavioural))
    elapsed = time.monotonic() - started
    return measure.read_wrdata(deck.folder / "loop.txt", SAVED), first, elapsed


def figures(waves, vdd, first):
    ref = measure.crossings(*waves["v(ref)"], vdd / 2, "rise")
    ref = ref[ref > first - 100e-12]
    fb = measure.crossings(*waves["v(fb)"], vdd / 2, "rise")
    times, errors = measure.phase_errors(ref, fb)
    last = times[-21], times[-1]
    try:
        settle = measure.settle_time(times, errors, SETTLE_BAND) * 1e9
    except measure.MeasureError as error:
        print(f"loop: no settling time, {error}", file=sys.stderr)
        settle = float("nan")
    return {
        "phase_err_start_ps": errors[0] * 1e12,
        "phase_err_ps": errors[-20:].mean() * 1e12,
        "freq_err_ppm": measure.freq_err_ppm(times, errors),
        "settle_ns": settle,
        "power_mw": measure.average_power(*waves["i(vdd)"], vdd, *last) * 1e3,
        "vctrl_final_v": measure.window_mean(*waves["v(xtop.vctrl)"], *last),
    }, (times, errors)


def plot(folder, waves, times, errors, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.plot(times * 1e6, errors * 1e12, ".-", markersize=3)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(title)
    upper.grid(True)
    t, v = waves["v(xtop.vctrl)"]
    bins = np.arange(t[0], t[-1], 1e-9)
    lower.plot(bins[:-1] * 1e6, [measure.window_mean(t, v, start, stop) for start, stop in zip(bins, bins[1:])])
    lower.set_ylabel("VCTRL, 1 ns mean (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True)
    figure.tight_layout()
    figure.savefig(folder / "lock.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="")
    parser.add_argument("--stop", type=float, default=2e-6)
    parser.add_argument("--out", default=None)
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = [name for name in args.behavioural.split(",") if name]
    deck = Deck(folder, behavioural, args.corner)

    bands, code, kvco, capacitance = characterise(deck)
    vctrl = preset_voltage(bands[code], kvco, deck.vdd / 2, DIVIDE * F_REF)
    for number, frequency in sorted(bands.items()):
        print(f"band{number:02d}_ghz = {frequency / 1e9:.4f}")
    print(f"band_code = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"cvar_low_pf = {capacitance['low'] * 1e12:.4f}")
    print(f"cvar_high_pf = {capacitance['high'] * 1e12:.4f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")

    fastest = fastest_frequency(bands[code], kvco, deck.vdd / 2)
    print(f"step_ps = {1e12 / (STEPS_PER_CYCLE * fastest):.3f}")
    waves, first, elapsed = run_loop(deck, code, vctrl, fastest, args.stop)
    found, (times, errors) = figures(waves, deck.vdd, first)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"run_minutes = {elapsed / 60:.2f}")
    if args.plot:
        plot(folder, waves, times, errors, f"closed loop, schematic, {args.corner}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
