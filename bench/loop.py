#!/usr/bin/env python3
# ==============================================================================
# loop.py : loop model bench and whole-PLL lock bench
# ==============================================================================
"""Usage: loop.py [model|loop] [--corner tt] [--behavioural vco,div2,...] [--stop 2e-6] [--out DIR] [--plot]

model characterises the blocks, fits the model's parameters and runs the
linear loop and the model loop with the logic; loop goes on to the whole
transistor deck and its comparison with the model. Under signoff the
corner's models come from $SIGNOFF_HEADER, the leaf blocks from
$SIGNOFF_NETLIST, and the run folder is $SIGNOFF_DIR. Run by hand, the same
are built from signoff/pitquad.limits.toml and spice/.
"""

import argparse
import os
import subprocess
import sys
import time
import warnings
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import characterise, measure  # noqa: E402
from bench.deck import ROOT, BenchError, Deck, values  # noqa: E402
from model import fit  # noqa: E402
from model import loop as linear  # noqa: E402
from model.design import DIVIDE, F_REF, WINDOW  # noqa: E402,F401

F_BYP = 100.3e6
PHASE_STEP = 500e-12
SETTLE_BAND = 10e-12
STEPS_PER_CYCLE = 50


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


def loop_body(vdd, code, amp, vctrl, fastest, ref_edges, enable, stop, save, cleared=True):
    bits = [vdd * (code >> bit & 1) for bit in (3, 2, 1, 0)]
    tail = [vdd * (amp >> bit & 1) for bit in (2, 1, 0)]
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
Va2 a2 0 {tail[0]}
Va1 a1 0 {tail[1]}
Va0 a0 0 {tail[2]}

* reference and bypass clocks through 100 ohm, 100 ps edges
Vref    ref_src 0 {clock_pwl(vdd, ref_edges, stop + 2 / F_REF)}
Rref    ref_src ref 100
Vbyp    byp_src 0 pulse(0 {vdd} 3.3n 100p 100p {0.5 / F_BYP - 100e-12} {1 / F_BYP})
Rbyp    byp_src byp 100

Xtop    vdd 0 ref byp en pump_en pin sel stop b3 b2 b1 b0 a2 a1 a0 fb ok oip oin oqp oqn up dn pitquad

* phase lines, 200 fF each
Xl_ip   oip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_in   oin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qp   oqp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qn   oqn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ic v(xtop.vctrl)={vctrl} v(xtop.xlpf.nz)={vctrl} v(xtop.ckp)={vdd / 2 + 0.2} v(xtop.ckn)={vdd / 2 - 0.2}
{pfd_cleared(vdd) if cleared else ""}
.options method=trap
.options klu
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

# The VCO runs with the pump off and no reference for this long before the start plan's
# window, because the model's VCO is settled from the start. The growing swing pumps
# charge into the varactor gates' reference, and with the pump off at fast the VCO ran
# 0.6 % under its 400 ns frequency over its first 40 ns. The reference settles back to
# its DC value, so presetting it would not remove that charge.
SETTLE_RUN = 400e-9


def run_loop(deck, code, amp, vctrl, fastest, stop, settle=SETTLE_RUN):
    """The feedback edges with the pump off and no reference, then the loop with the reference 500 ps ahead.

    Both decks run alike until the pump is enabled, so the start run's edges
    are the loop run's; stop counts from the end of settle.
    """
    stop += settle
    deck.run("start", loop_body(deck.vdd, code, amp, vctrl, fastest, [], None, settle + PRE_RUN, " ".join(SAVED), "pfd" not in deck.behavioural))
    waves = measure.read_wrdata(deck.folder / "loop.txt", SAVED)
    clear, first, enable = start_plan(measure.crossings(*waves["v(fb)"], deck.vdd / 2, "rise"), settle=settle + 5e-9)
    regular = first + np.arange(int((stop - first) * F_REF) + 2) / F_REF
    edges = [(edge, CLEAR_WIDTH) for edge in clear] + [(edge, 0.5 / F_REF) for edge in regular]

    started = time.monotonic()
    deck.run("loop", loop_body(deck.vdd, code, amp, vctrl, fastest, edges, enable, stop, " ".join(SAVED), "pfd" not in deck.behavioural))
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


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

HARNESS = ROOT / "model" / "build.sh"
MODEL_ERROR = ("%error", "%fatal", "assertion failed")


def build_harness(folder):
    """The model harness with the real logic, built into folder/harness; returns its program."""
    with open(folder / "harness.log", "w") as log:
        done = subprocess.run(["sh", str(HARNESS), str(folder / "harness")], stdout=log, stderr=subprocess.STDOUT)
    program = folder / "harness" / "model_run"
    if done.returncode or not program.exists():
        raise BenchError(f"the model harness did not build; see {folder / 'harness.log'}")
    return program


def model_run(program, params, mode, reference, name, extra=()):
    """One run of the model harness; returns its log and the file it wrote."""
    out = program.parent.parent / f"{name}.txt"
    done = subprocess.run([str(program), f"+params={params}", f"+mode={mode}", f"+ref_hz={reference:.9g}",
                           f"+out={out}", *extra], capture_output=True, text=True, cwd=program.parent.parent)
    log = done.stdout + done.stderr
    (program.parent.parent / f"{name}.log").write_text(log)
    if done.returncode or any(word in log.lower() for word in MODEL_ERROR):
        raise BenchError(f"model run {name} failed; see {program.parent.parent / name}.log")
    return log, out


def step_errors(path):
    """(time, phase error) of each reference cycle of the model's step run."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[0] < 21 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected 21 or more of 2")
    return table[:, 0], table[:, 1]


def model_settling(log):
    """Settling time (ns) that the model's step run prints; a run that did not settle fails."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == ["settle_ns", "="]:
            if words[2] == "nan":
                raise BenchError("the model does not settle within 10 ps after the step")
            return float(words[2])
    raise BenchError("no settle_ns in the model's step run")


def model_gap(model_errors, transistor_errors, step=PHASE_STEP):
    """Largest gap between two records of phase error per reference cycle, as a share of the step (%).

    Both start at the first reference edge of the step; the shorter record
    sets how many cycles are compared.
    """
    model_errors, transistor_errors = np.asarray(model_errors, float), np.asarray(transistor_errors, float)
    count = min(model_errors.size, transistor_errors.size)
    if count < 21:
        raise BenchError(f"{count} common reference cycles: too few to compare")
    if not (np.all(np.isfinite(model_errors[:count])) and np.all(np.isfinite(transistor_errors[:count]))):
        raise BenchError("phase errors that are not finite")
    return float(np.max(np.abs(model_errors[:count] - transistor_errors[:count]))) / step * 100


def model_bench(deck, corner):
    """Characterisation, parameters, the linear loop and the model loop with the logic."""
    data = characterise.run_all(deck, side=lambda: build_harness(deck.folder))
    params = fit.parameters(data)
    path = deck.folder / "model.params"
    fit.write(path, params, fit.heading(corner, deck.folder))
    fit.report(data, params)

    found = linear.summary(params)
    for bandwidth, phase, reference, band, volts in found["points"]:
        print(f"lock point at {reference / 1e6:.1f} MHz: band {band}, VCTRL {volts:.3f} V, "
              f"bandwidth {bandwidth / 1e6:.3f} MHz, phase margin {phase:.2f} deg")
    print(f"pm_deg = {found['worst'][1]:.3f}")
    print(f"bw_mhz = {found['central'][0] / 1e6:.4f}")
    print(f"pm_window_deg = {found['window'][1]:.3f}")

    program = data["side"]
    lock, errors = [], 0
    for reference in linear.REFERENCES:
        log, _ = model_run(program, path, "lock", reference, f"lock_{reference / 1e6:g}")
        lock.append(values(log, ["lock_us"])["lock_us"])
        log, _ = model_run(program, path, "fmon", reference, f"fmon_{reference / 1e6:g}")
        errors += int(values(log, ["fmon_errors"])["fmon_errors"])
    print(f"lock_us = {max(lock):.4f}")
    print(f"fmon_errors = {errors}")
    return data, params, found, program, path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", nargs="?", choices=["model", "loop"], default="loop")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="")
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / args.bench / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = [name for name in args.behavioural.split(",") if name]
    deck = Deck(folder, behavioural, args.corner)
    data, params, found, program, path = model_bench(deck, args.corner)
    if args.bench == "model":
        return 0

    # preset from the model's lock point at 100 MHz
    _, _, _, code, vctrl = found["central"]
    amp = data["amp_code"]
    plant = linear.plant(params)
    print(f"band_code = {code}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"amp_code = {amp}")
    print(f"swing_v = {data['levels'][amp][0] * data['swing_band'][code] / data['swing_band'][fit.AMP_BANK]:.4f}")
    print(f"kvco_mhz_per_v = {plant.kvco(code, vctrl) / 1e6:.2f}")
    print(f"cvar_pf = {plant.at(plant.cvar, vctrl) * 1e12:.4f}")

    log, out = model_run(program, path, "step", F_REF, "step", (f"+band={code}", f"+vctrl={vctrl:.6f}"))
    _, model_errors = step_errors(out)
    print(f"model_settle_ns = {model_settling(log):.1f}")

    # After the settling run the deck runs until the model's settling, a quarter more for the
    # gap between model and transistors, and the 20 reference periods of the frequency error,
    # but never under 1 us.
    stop = args.stop or max(1e-6, PRE_RUN + 1.25 * model_settling(log) * 1e-9 + 25 / F_REF)
    window = np.arange(linear.WINDOW[0], linear.WINDOW[1] + 0.005, 0.01)
    fastest = float(np.interp(window, plant.grid, plant.frequency[code]).max())
    print(f"step_ps = {1e12 / (STEPS_PER_CYCLE * fastest):.3f}")
    print(f"stop_us = {stop * 1e6:.3f}")
    waves, first, elapsed = run_loop(deck, code, amp, vctrl, fastest, stop)
    figures_found, (times, errors) = figures(waves, deck.vdd, first)
    for name, value in figures_found.items():
        print(f"{name} = {value:.6g}")
    print(f"run_minutes = {elapsed / 60:.2f}")
    print(f"model_err_pct = {model_gap(model_errors, errors):.3f}")
    if args.plot:
        plot(folder, waves, times, errors, f"closed loop, schematic, {args.corner}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
