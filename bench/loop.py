#!/usr/bin/env python3
# ==============================================================================
# loop.py : loop model bench and closed-loop lock benches
# ==============================================================================
"""Usage: loop.py [model|loop|whole] [--corner tt] [--behavioural vco,div2,...] [--out DIR] [--plot] [--params FILE --amp CODE]

model characterises the blocks, fits the model's parameters and runs the
linear loop and the model loop with the logic. loop goes on to two runs with
the logic's RTL in d_cosim: a settling run with the PFD, pump, filter and
bias on transistors and the oscillator and dividers behavioural, fitted at
the corner, and ten reference cycles of the whole transistor top level
started in lock. whole runs the whole transistor top level with the logic
from the preset until it has settled (make loop). Under signoff the corner's
models come from $SIGNOFF_HEADER, the leaf blocks from $SIGNOFF_NETLIST, and
the run folder is $SIGNOFF_DIR. --params and --amp take the model's
parameters and tail code from an earlier run instead of characterising,
while designing only.
"""

import argparse
import hashlib
import os
import subprocess
import sys
import time
import warnings
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import characterise, cosim, measure, memo  # noqa: E402
from bench.deck import ERROR, ROOT, BenchError, Deck, cpu_minutes, values  # noqa: E402
from model import fit  # noqa: E402
from model import loop as linear  # noqa: E402
from model.design import BANDS, DIVIDE, F_REF, WINDOW  # noqa: E402,F401

F_BYP = 100.3e6
PHASE_STEP = 500e-12
SETTLE_BAND = 10e-12
STEPS_PER_CYCLE = 50
PRE_RUN = 45e-9
CLEAR_WIDTH = 1e-9
EDGE = 100e-12


# ------------------------------------------------------------------------------
# Start of a closed loop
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


def clock_pwl(vdd, pulses, stop, rise=EDGE):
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


def pause_plan(fb_edges, pause, periods=4, margin=4e-9, ahead=None):
    """Clearing edge, step edge and feedback period for a reference that starts after a pause.

    fb_edges are the feedback edges up to the pause, with the pump off and no
    reference. The period is the mean of the last periods, and the next edge
    is the last one plus that period. The clearing edge comes after the pause
    and after the last edge's DN is set; where the next edge is less than
    margin after it, the plan waits for the edge after, and clears the DN that
    the next one sets. ahead, where given, holds the feedback periods expected
    from the last edge on: the next edges are placed by them, and the period
    is their mean over the CYCLES periods from the step edge.
    """
    edges = np.asarray(fb_edges, float)
    if edges.ndim != 1 or edges.size < periods + 1 or not np.all(np.isfinite(edges)):
        raise BenchError(f"{edges.size} feedback edges before the pause: {periods + 1} or more are needed")
    gaps = np.diff(edges[-periods - 1:])
    if np.any(gaps <= 0) or np.any(np.abs(gaps / np.median(gaps) - 1) > 0.01):
        raise BenchError(f"the last feedback periods {np.round(gaps * 1e9, 4).tolist()} ns are not regular")
    period, last = float(gaps.mean()), float(edges[-1])
    if not (pause - 1.5 * period < last <= pause):
        raise BenchError(f"the last feedback edge at {last * 1e9:.3f} ns is not the one before the pause at {pause * 1e9:.3f} ns")
    if ahead is None:
        ahead = np.full(CYCLES + 2, period)
    elif len(ahead) < CYCLES + 2 or np.any(np.abs(np.asarray(ahead) / period - 1) > 0.01):
        raise BenchError(f"{len(ahead)} expected feedback periods, {CYCLES + 2} within 1 % of {period * 1e9:.4f} ns needed")
    clear = max(pause + 0.2e-9, last + 1e-9)
    target, skip = last + ahead[0], 0
    if target - clear < margin:
        clear, target, skip = target + 1e-9, target + ahead[1], 1
    return clear, target - PHASE_STEP, float(np.mean(ahead[skip + 1:skip + 1 + CYCLES]))


def reference_alters(vdd, clear, first, period, rise=EDGE):
    """alter commands that start the clearing pulse and the reference clock, with edges centred on their times."""
    if not (0 < clear + CLEAR_WIDTH + rise < first - rise / 2) or period <= 2 * rise:
        raise BenchError(f"clearing edge at {clear * 1e9:.3f} ns, first edge at {first * 1e9:.3f} ns and period "
                         f"{period * 1e9:.4f} ns do not make a reference")
    return [f"alter @vclear[pulse] = [ 0 {vdd} {clear - rise / 2:.6e} {rise:g} {rise:g} {CLEAR_WIDTH - rise:.6e} 1 ]",
            f"alter @vref[pulse] = [ 0 {vdd} {first - rise / 2:.6e} {rise:g} {rise:g} {period / 2 - rise:.6e} {period:.6e} ]"]


# ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, which
# made the transistor deck with the logic about a fifth slower than without it. The logic's
# outputs hold still in lock, so the deck keeps ngspice's default.
XTRTOL = 7


def run_paused(deck, name, body, pause, plan, saved):
    """Run a deck in ngspice's pipe mode, pausing until plan is satisfied, then on to its end.

    At each pause plan gets the feedback edges so far and the time, and returns
    either a later time to pause again, or the commands to give and the time to
    stop at. The whole record is written to name.txt.
    """
    path = deck.folder / f"{name}.sp"
    path.write_text(f"* pitquad {name}\n{deck.header}\n{deck.circuit}\n{body}\n.end\n")
    marker = "pause_written"
    process = subprocess.Popen(["ngspice", "-p", path.name], cwd=deck.folder, env=deck.environment,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines, start = [], f"set xtrtol={XTRTOL}\n{cosim.OPERATING_POINT}\nrun"
    try:
        while True:
            process.stdin.write(f"stop when time = {pause:.6e}\n{start}\nwrdata {name}_pause.txt v(fb)\necho {marker}\n")
            process.stdin.flush()
            for line in process.stdout:
                lines.append(line)
                if line.strip() == marker:
                    break
            else:
                raise BenchError(f"{name}: ngspice ended before the pause at {pause * 1e9:.1f} ns")
            waves = measure.read_wrdata(deck.folder / f"{name}_pause.txt", ["v(fb)"])
            decision = plan(measure.crossings(*waves["v(fb)"], deck.vdd / 2, "rise"), pause)
            if isinstance(decision, tuple):
                break
            pause, start = decision, "resume"
    except (BenchError, measure.MeasureError, OSError):
        process.kill()
        process.wait()
        (deck.folder / f"{name}.log").write_text("".join(lines))
        raise
    commands, stop = decision
    script = commands + [f"stop when time = {stop:.6e}", "resume", f"wrdata {name}.txt {' '.join(saved)}", "quit"]
    rest, _ = process.communicate("\n".join(script) + "\n")
    log = "".join(lines) + rest
    (deck.folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if process.returncode or found:
        raise BenchError(f"{name}: ngspice failed ({found[0] if found else process.returncode}); see {deck.folder / name}.log")
    return cosim.check(log)


# ------------------------------------------------------------------------------
# Behavioural oscillator and dividers
# ------------------------------------------------------------------------------

# The tanh of the phase's sine rises in 10 to 90 % of about this, near a TSPC stage's edge
FB_EDGE = 100e-12
FIRST_FB = 5e-9


def table(params, prefix, count):
    """Values prefix_0 to prefix_{count-1} of a parameter set; a missing or unusable one fails."""
    found = []
    for k in range(count):
        name = f"{prefix}_{k}"
        if name not in params or not np.isfinite(params[name]):
            raise BenchError(f"parameter {name} is missing or not finite")
        found.append(float(params[name]))
    return np.array(found)


def pwl_text(control, grid, values, low, high, extend):
    """ngspice pwl() of values along grid, taken on to low and high along the end segments or held."""
    if extend:
        before = values[0] + (values[1] - values[0]) * (low - grid[0]) / (grid[1] - grid[0])
        after = values[-1] + (values[-1] - values[-2]) * (high - grid[-1]) / (grid[-1] - grid[-2])
    else:
        before, after = values[0], values[-1]
    points = [(low, before)] + list(zip(grid, values)) + [(high, after)]
    return f"pwl({control}, " + ", ".join(f"{x:.6g}, {y:.9g}" for x, y in points) + ")"


def oscillator_model(params, band, vdd, vctrl):
    """Subcircuit pitquad_oscdiv: the oscillator and dividers of one band as fitted, with no 3.2 GHz waveform.

    The VCO's frequency over 32, from the fitted f(VCTRL) of the band, charges
    1 F, so the node phase counts feedback cycles. A matched line delays it by
    the dividers' fitted delay, and FB rises each time the delayed phase passes
    a whole cycle. The varactors' fitted capacitance at vctrl sits on VCTRL,
    and the codes only load their nets.
    """
    if not 0 <= band < BANDS:
        raise BenchError(f"band {band} is not a bank code")
    count = int(params.get("nv", 0))
    if count < 2:
        raise BenchError("the parameters hold no VCTRL grid")
    grid = table(params, "vctrl", count)
    frequency = table(params, f"f_{band}", count)
    capacitance = table(params, "cvar", count)
    delay = params.get("div_delay_s", float("nan"))
    if np.any(np.diff(grid) <= 0) or grid[0] <= 0 or grid[-1] >= vdd:
        raise BenchError(f"the VCTRL grid {grid.tolist()} does not rise inside 0 to {vdd} V")
    if np.any(frequency <= 0) or np.any(capacitance <= 0) or not delay > 0:
        raise BenchError("a frequency, capacitance or divider delay that is not positive")

    rate = pwl_text("v(VCTRL)", grid, frequency / DIVIDE, 0.0, vdd, True)
    if not grid[0] <= vctrl <= grid[-1]:
        raise BenchError(f"VCTRL {vctrl:g} V is outside the grid")
    load = float(np.interp(vctrl, grid, capacitance))
    sharpness = 2 * 1.0986 / (2 * np.pi * float(frequency.mean()) / DIVIDE * FB_EDGE)
    return f"""
.subckt pitquad_oscdiv VDD VSS VCTRL B3 B2 B1 B0 A2 A1 A0 EN FB
* phase in feedback cycles
Bfreq   VSS phase I = v(EN) > {vdd / 2:.4f} ? {rate} : 0
Cphase  phase VSS 1
* dividers' delay
Ecopy   phase_in VSS phase VSS 1
Tdiv    phase_in VSS phase_out VSS z0=1 td={delay:.6e}
Rterm   phase_out VSS 1
* FB low until the delayed phase nears its first whole cycle
Bfb     fb_level VSS V = v(phase_out) < -0.25 ? 0 : {vdd / 2:.4f}*(1 + tanh({sharpness:.4f}*sin(6.283185307*v(phase_out))))
Rfb     fb_level FB 100
* varactors
* A capacitance that follows VCTRL stopped the settling run on 'Timestep too small' at
* tt and fast once the varactors' table fell by 0.85 pF over the window, so the run
* holds the value at the preset. The run moves VCTRL by tens of mV, a few % of it.
Cvar    VCTRL VSS {load:.6e}
.ends pitquad_oscdiv
"""


# ------------------------------------------------------------------------------
# Settling run: transistor PFD, pump, filter and bias, behavioural oscillator
# ------------------------------------------------------------------------------

SETTLE_BLOCKS = ("bias", "pfd", "cp", "lpf")


def settle_top(netlist):
    """Subcircuit pitquad_settle from the top level's: its PFD, pump, filter and bias, their wire loads,
    the behavioural oscillator and dividers, and the amplitude detector's output held high."""
    lines = netlist.split("\n")
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "pitquad"]]
    if len(heads) != 1:
        raise BenchError("the netlist holds no single subcircuit pitquad")
    end = next((k for k in range(heads[0], len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError("the subcircuit pitquad has no end")
    ports = lines[heads[0]].split()[2:]
    kept, nets = [], set()
    for line in lines[heads[0] + 1:end]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in SETTLE_BLOCKS:
            kept.append(line)
            nets.update(word.lower() for word in words[1:-1])
    found = sorted(line.split()[-1].lower() for line in kept)
    if found != sorted(SETTLE_BLOCKS):
        raise BenchError(f"the top level's blocks {found} are not one each of {', '.join(SETTLE_BLOCKS)}")
    if "vctrl" not in nets:
        raise BenchError("no net vctrl among the pump's and filter's")
    nets.add("fb")
    wires = [line for line in lines[heads[0] + 1:end]
             if line.split()[:1] and line.split()[0].lower().startswith("cw_") and line.split()[1].lower() in nets]
    return "\n".join([f".subckt pitquad_settle {' '.join(ports)}", *kept,
                      "Xosc    VDD VSS vctrl B3 B2 B1 B0 A2 A1 A0 EN FB  pitquad_oscdiv",
                      "Rok     VDD OK 1k", *wires, ".ends pitquad_settle"])


def settle_plan(frequency, delay, first=FIRST_FB):
    """Start phase, clearing edge and step edge of the settling run.

    The delayed phase reaches its first whole cycle at first, which FB marks
    with the pump off and no reference; the clearing edge follows it by 1 ns,
    and the step edge leads the next FB edge by PHASE_STEP.
    """
    if not (frequency > 0 and delay > 0):
        raise BenchError(f"frequency {frequency:g} Hz and delay {delay:g} s must be positive")
    rate = frequency / DIVIDE
    phase = -(first - delay) * rate
    if not -1 < phase < -0.25:
        raise BenchError(f"a first FB edge at {first * 1e9:.1f} ns needs a start phase of {phase:.3f} cycles")
    return phase, first + 1e-9, first + 1 / rate - PHASE_STEP


SETTLE_SAVED = ["v(ref)", "v(fb)", "v(xtop.vctrl)", "v(locked)", "v(pump_en)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"]

# Most steps of the settling run fall at the edges of REF, FB and the bypass clock, and
# between them only the filter and the behavioural phase move. A 200 ps limit in place of
# 50 ps cut the run from 1.82 to 1.06 CPU-minutes at tt and moved the frequency error from
# 3.35 to 2.82 ppm at tt and from 4.68 to 12.12 ppm at slow, a phase drift of 0.1 and 1.5
# ps over the 20 periods (loop bench with --params, schematic).
SETTLE_STEP = 200e-12


def settle_body(vdd, models, logic, vctrl, phase, ref_edges, stop, save):
    return f"""
{models}
Vdd     vdd   0 {vdd}

* reference and bypass clocks through 100 ohm, 100 ps edges
Vref    ref_src 0 {clock_pwl(vdd, ref_edges, stop + 2 / F_REF)}
Rref    ref_src ref 100
Vbyp    byp_src 0 pulse(0 {vdd} 3.3n 100p 100p {0.5 / F_BYP - 100e-12} {1 / F_BYP})
Rbyp    byp_src byp 100

Xtop    vdd 0 ref byp en pump_en pin sel stop b3 b2 b1 b0 a2 a1 a0 fb ok oip oin oqp oqn up dn pitquad_settle
{cosim.lines(vdd, *logic)}
.ic v(xtop.vctrl)={vctrl} v(xtop.xlpf.nz)={vctrl} v(xtop.xosc.phase)={phase:.6f}
{pfd_cleared(vdd)}
.options method=trap
.save {save}
.tran 1p {stop} 0 {SETTLE_STEP:g}
.control
run
wrdata settle.txt {save}
.endc
"""


def run_settle(deck, params, band, vctrl, logic, stop):
    """The settling run from the preset; returns its record and its first step edge."""
    frequency = float(np.interp(vctrl, table(params, "vctrl", int(params["nv"])),
                                table(params, f"f_{band}", int(params["nv"]))))
    phase, clear, first = settle_plan(frequency, params["div_delay_s"])
    regular = first + np.arange(int((stop - first) * F_REF) + 2) / F_REF
    edges = [(clear, CLEAR_WIDTH)] + [(edge, 0.5 / F_REF) for edge in regular]
    models = oscillator_model(params, band, deck.vdd, vctrl) + settle_top((ROOT / "spice" / "pitquad.sp").read_text())
    cosim.check(deck.run("settle", settle_body(deck.vdd, models, logic, vctrl, phase, edges, stop, " ".join(SETTLE_SAVED))))
    return measure.read_wrdata(deck.folder / "settle.txt", SETTLE_SAVED), first


# ------------------------------------------------------------------------------
# Whole transistor top level with the logic
# ------------------------------------------------------------------------------

SAVED = ["v(ref)", "v(fb)", "v(xtop.vctrl)", "i(vdd)", "v(locked)", "v(pump_en)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"]

# The VCO runs with the pump off and no reference until its frequency has settled, because
# the model's VCO is settled from the start. After the kick VCTRL and the varactor gates
# settle through their own RC, and the frequency drifts. A drift of DRIFT ppm/ns left at
# the step adds about 5 * DRIFT ps to the tenth cycle's phase error, so 3 ppm/ns is 3 % of
# the step. The drift is read from two pairs of feedback periods every LEAD_IN_STEP from
# LEAD_IN. At tt it fell from 35 ppm/ns at 60 ns to 2.8 at 140 ns, a time constant near
# 32 ns, and VCTRL moved 4 mV (loop bench). With an .ic of VDD/2 +- 0.2 V on the tank in
# place of the kick, VCTRL moved 19 mV and the same reading needed 170 ns.
LEAD_IN = 60e-9
LEAD_IN_STEP = 10e-9
LEAD_IN_MOST = 800e-9
DRIFT = 3.0
DRIFT_PERIODS = 2

# The run in lock waits only for the gate references, which are within 1 mV 39 ns after
# the swing at slow, 125 C (vco_refs settle deck), and the swing builds in 10 to 20 ns.
# The drift that is left is carried on instead of waited out: from one feedback period to
# the next the period changed by -319, -226, -157, -103, -72, -51 and -34 ppm at 60 to
# 120 ns, a ratio of 0.67 to 0.74 a period (tt, loop bench). The reference takes the mean
# of the periods so expected over the ten cycles, and the lead-in ends once the last three
# changes fall by ratios within DECAY_SPREAD of each other and the expected periods gather
# no more than DECAY_PHASE (1 % of the step) against that mean.
LOCK_LEAD_IN = 80e-9
DECAY_SPREAD = 0.15
DECAY_PHASE = 5e-12
SETTLED_SHARE = 2e-6


def frequency_drift(fb_edges, periods=4):
    """Rate of change of the feedback frequency (ppm/ns), from the last two groups of periods feedback periods."""
    edges = np.asarray(fb_edges, float)
    if edges.ndim != 1 or edges.size < 2 * periods + 1 or not np.all(np.isfinite(edges)):
        raise BenchError(f"{edges.size} feedback edges: the drift needs {2 * periods + 1}")
    late, early = edges[-periods - 1:], edges[-2 * periods - 1:-periods]
    if np.any(np.diff(edges[-2 * periods - 1:]) <= 0):
        raise BenchError("the feedback edges do not rise in time")
    change = (early[-1] - early[0]) / (late[-1] - late[0]) - 1
    return float(change * 1e6 / ((late.mean() - early.mean()) * 1e9))


def expected_periods(fb_edges, count, spread=DECAY_SPREAD, settled=SETTLED_SHARE):
    """The next count feedback periods, carried on from the decay of the last three changes of period.

    Returns None where the changes do not fall regularly, that is where a
    ratio of one change to the one before is outside 0 to 1 or the two ratios
    differ by more than spread. Changes all under settled are taken as none.
    """
    edges = np.asarray(fb_edges, float)
    if edges.ndim != 1 or edges.size < 5 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError(f"{edges.size} feedback edges: the expected periods need 5 or more, rising in time")
    periods = np.diff(edges[-5:])
    shares = periods[1:] / periods[:-1] - 1
    if np.all(np.abs(shares) < settled):
        return np.full(count, periods[-1])
    if np.any(shares == 0):
        return None
    ratios = shares[1:] / shares[:-1]
    if not (np.all((ratios > 0) & (ratios < 1)) and abs(ratios[1] - ratios[0]) <= spread):
        return None
    ratio = float(np.sqrt(ratios[0] * ratios[1]))
    return periods[-1] * np.cumprod(1 + shares[-1] * ratio ** np.arange(1, count + 1))


def drift_phase(periods):
    """Largest phase (s) that a run of periods gathers against their mean."""
    periods = np.asarray(periods, float)
    if periods.ndim != 1 or periods.size < 2 or not np.all(np.isfinite(periods)):
        raise BenchError("two or more finite periods are needed")
    return float(np.max(np.abs(np.cumsum(periods - periods.mean()))))


def top_level(vdd, logic, vctrl):
    """The whole top level with the logic, its phase lines loaded and the tank kicked."""
    return f"""Xtop    vdd 0 ref byp en pump_en pin sel stop b3 b2 b1 b0 a2 a1 a0 fb ok oip oin oqp oqn up dn pitquad
{cosim.lines(vdd, *logic)}
* phase lines, 200 fF each
Xl_ip   oip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_in   oin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qp   oqp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qn   oqn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

{characterise.tank_kick("xtop.")}
.ic v(xtop.vctrl)={vctrl} v(xtop.xlpf.nz)={vctrl}"""


def loop_body(vdd, logic, vctrl, fastest, stop, save, cleared=True):
    step = 1 / (STEPS_PER_CYCLE * fastest)
    return f"""
Vdd     vdd   0 {vdd}

* reference through 100 ohm: a clearing pulse and the clock in series, both set at the pause
Vclear  ref_src ref_clock pulse(0 0 1 {EDGE:g} {EDGE:g} 1n 2)
Vref    ref_clock 0 pulse(0 0 1 {EDGE:g} {EDGE:g} 1n 2)
Rref    ref_src ref 100
Vbyp    byp_src 0 pulse(0 {vdd} 3.3n 100p 100p {0.5 / F_BYP - 100e-12} {1 / F_BYP})
Rbyp    byp_src byp 100

{top_level(vdd, logic, vctrl)}
{pfd_cleared(vdd) if cleared else ""}
.options method=trap
.options klu
.save {save}
.tran 1p {stop} 0 {step:.4g}
"""


def run_transistor(deck, name, logic, vctrl, fastest, length, in_lock, lead_in=None):
    """Lead-in with the pump off and no reference, then the reference with the feedback edge PHASE_STEP late.

    In lock, the lead-in starts at LOCK_LEAD_IN and goes on until the
    feedback periods expected over the run gather under DECAY_PHASE, and the
    reference's period is their mean. Otherwise it starts at LEAD_IN and goes
    on until the feedback frequency drifts by under DRIFT, and the period is
    1 / F_REF. The run ends length after the step edge. Returns the record and
    the plan (first, period, fb_period, lead_in, drift, drift_phase).
    """
    found = {}

    def plan(fb_edges, pause):
        drift = frequency_drift(fb_edges, DRIFT_PERIODS)
        ahead, gathered = None, float("nan")
        if in_lock:
            ahead = expected_periods(fb_edges, CYCLES + 2)
            gathered = drift_phase(ahead[:CYCLES + 2]) if ahead is not None else float("inf")
            settled = gathered <= DECAY_PHASE
        else:
            settled = abs(drift) <= DRIFT
        if not settled:
            if pause + LEAD_IN_STEP > LEAD_IN_MOST:
                raise BenchError(f"the feedback frequency still drifts {drift:.2f} ppm/ns after {pause * 1e9:.0f} ns")
            return pause + LEAD_IN_STEP
        clear, first, fb_period = pause_plan(fb_edges, pause, ahead=ahead)
        period = fb_period if in_lock else 1 / F_REF
        if not 1 / 102.5e6 <= period <= 1 / 97.5e6:
            raise BenchError(f"a reference of {1e-6 / period:.3f} MHz is outside 97.5 to 102.5 MHz")
        found.update(first=first, period=period, fb_period=fb_period, lead_in=pause, drift=drift, drift_phase=gathered)
        return reference_alters(deck.vdd, clear, first, period), first + length

    lead_in = (LOCK_LEAD_IN if in_lock else LEAD_IN) if lead_in is None else lead_in
    bound = LEAD_IN_MOST + 2 / 97.5e6 + length + 1e-9
    body = loop_body(deck.vdd, logic, vctrl, fastest, bound, " ".join(SAVED), "pfd" not in deck.behavioural)
    run_paused(deck, name, body, lead_in, plan, SAVED)
    return measure.read_wrdata(deck.folder / f"{name}.txt", SAVED), found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

CYCLES = 10

# The ten cycles end 1 ns after the eleventh reference edge, enough for its feedback edge
# within the 50 ps of lock; every figure is read by then.
TEN_TAIL = 1e-9


def step_record(waves, vdd, first):
    """(reference edge, phase error) from the step edge on."""
    ref = measure.crossings(*waves["v(ref)"], vdd / 2, "rise")
    ref = ref[ref > first - 100e-12]
    if not ref.size or abs(ref[0] - first) > 50e-12:
        raise BenchError(f"the first reference edge is not the planned one at {first * 1e9:.3f} ns")
    fb = measure.crossings(*waves["v(fb)"], vdd / 2, "rise")
    return measure.phase_errors(ref, fb)


def held(waves, name, vdd, start):
    """1 where a logic output stays high from start to the end of the record, else 0."""
    t, v = waves[name]
    after = v[t >= start]
    if not after.size:
        raise BenchError(f"{name} has no samples after {start * 1e9:.3f} ns")
    return int(bool(np.all(after > vdd / 2)))


def band_code(waves, vdd, start):
    """Bank code that the logic drives from start on; a code that changes is an error."""
    code = 0
    for bit in range(4):
        t, v = waves[f"v(b{bit})"]
        levels = v[t >= start] > vdd / 2
        if not levels.size or levels.min() != levels.max():
            raise BenchError(f"bank bit {bit} changes during the run")
        code |= int(levels[0]) << bit
    return code


def settle_figures(waves, vdd, first):
    times, errors = step_record(waves, vdd, first)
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
        "vctrl_final_v": measure.window_mean(*waves["v(xtop.vctrl)"], *last),
        "locked_held": held(waves, "v(locked)", vdd, first),
    }, (times, errors)


def cycle_count(ref_edges, fb_edges, first, period, cycles=CYCLES):
    """Feedback edges in the cycles reference periods from the step edge, each period centred on its reference edge."""
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if not period > 0 or cycles < 1:
        raise BenchError(f"period {period:g} s and {cycles} cycles")
    start, end = first - period / 2, first + (cycles - 0.5) * period
    inside = np.count_nonzero((ref >= start) & (ref < end))
    if inside != cycles:
        raise BenchError(f"{inside} reference edges in the {cycles} periods from {first * 1e9:.3f} ns")
    return int(np.count_nonzero((fb >= start) & (fb < end)))


def correction_sign(errors, least=0.05):
    """+1 where the phase error has moved towards zero since the step, -1 where it has moved away, 0 where
    it has moved by under least of the step."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise BenchError("a record of two or more finite phase errors starting from a step is needed")
    change = (errors[0] - errors[-1]) / errors[0]
    if abs(change) < least:
        return 0
    return 1 if change > 0 else -1


def step_gap(model_errors, transistor_errors, cycles=CYCLES, step=PHASE_STEP):
    """Largest gap between two records of phase error over the first cycles after the step, as a share of it (%).

    Both records start at the step edge and must cover cycles + 1 reference
    edges; later edges are left out.
    """
    model_errors, transistor_errors = np.asarray(model_errors, float), np.asarray(transistor_errors, float)
    if min(model_errors.size, transistor_errors.size) < cycles + 1:
        raise BenchError(f"{model_errors.size} and {transistor_errors.size} phase errors: "
                         f"{cycles} cycles need {cycles + 1} of each")
    model_errors, transistor_errors = model_errors[:cycles + 1], transistor_errors[:cycles + 1]
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise BenchError("phase errors that are not finite")
    return float(np.max(np.abs(model_errors - transistor_errors))) / step * 100


def ten_figures(waves, vdd, plan, model_errors):
    first, period = plan["first"], plan["period"]
    times, errors = step_record(waves, vdd, first)
    if abs(errors[0] - PHASE_STEP) > 0.1 * PHASE_STEP:
        raise BenchError(f"the step is {errors[0] * 1e12:.1f} ps, not {PHASE_STEP * 1e12:.0f} ps")
    if errors.size < CYCLES + 1:
        raise BenchError(f"{errors.size} phase errors after the step: {CYCLES} cycles need {CYCLES + 1}")
    ref = measure.crossings(*waves["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(*waves["v(fb)"], vdd / 2, "rise")
    count = cycle_count(ref, fb, first, period)
    return {
        "ten_lead_in_ns": plan["lead_in"] * 1e9,
        "ten_drift_ppm_ns": plan["drift"],
        "ten_drift_phase_ps": plan["drift_phase"] * 1e12,
        "ref_offset_ppm": (1 / (F_REF * period) - 1) * 1e6,
        "ten_phase_start_ps": errors[0] * 1e12,
        "ten_phase_end_ps": errors[CYCLES] * 1e12,
        "count_error": abs(count - CYCLES),
        "correction_sign": correction_sign(errors[:CYCLES + 1]),
        "ten_vctrl_step_mv": (measure.window_mean(*waves["v(xtop.vctrl)"], first + (CYCLES - 1) * period, first + CYCLES * period)
                              - measure.window_mean(*waves["v(xtop.vctrl)"], first - period, first)) * 1e3,
        "model_err_pct": step_gap(model_errors, errors),
        "power_mw": measure.average_power(*waves["i(vdd)"], vdd, first, first + CYCLES * period) * 1e3,
        "ten_locked_held": held(waves, "v(locked)", vdd, first),
    }


def whole_figures(waves, vdd, first):
    times, errors = step_record(waves, vdd, first)
    last = times[-21], times[-1]
    found, record = settle_figures(waves, vdd, first)
    found["power_mw"] = measure.average_power(*waves["i(vdd)"], vdd, *last) * 1e3
    return found, record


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


def harness_key():
    """Digest of the harness's sources, its build script and Verilator."""
    rtl = Path(os.environ.get("RTL") or ROOT / "rtl")
    sources = [HARNESS, *sorted((ROOT / "model").glob("*.sv")), *sorted(rtl.glob("*.sv"))]
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout
    digest = hashlib.sha256(version.encode())
    for path in sources:
        digest.update(f"{path.name}\0".encode() + path.read_bytes())
    return digest.hexdigest()


def build_harness(folder):
    """The model harness with the real logic in folder/harness; returns its program.

    A harness built from the same sources by another bench is copied instead.
    """
    program = folder / "harness" / "model_run"
    with memo.Entry(harness_key()) as entry:
        if entry.hit:
            try:
                program.parent.mkdir(parents=True, exist_ok=True)
                program.write_bytes(entry.load()["program"])
                program.chmod(0o755)
                memo.note(f"model harness: copied from the build kept as {entry.digest[:12]}")
                return program
            except (memo.MemoError, KeyError, OSError) as error:
                memo.note(f"model harness: {error}; built again")
                entry.path.unlink(missing_ok=True)
        with open(folder / "harness.log", "w") as log:
            done = subprocess.run(["sh", str(HARNESS), str(folder / "harness")], stdout=log, stderr=subprocess.STDOUT)
        if done.returncode or not program.exists():
            raise BenchError(f"the model harness did not build; see {folder / 'harness.log'}")
        if not entry.hit:
            entry.store({"program": program.read_bytes()})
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
    parser.add_argument("bench", nargs="?", choices=["model", "loop", "whole"], default="loop")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="")
    parser.add_argument("--out", default=None)
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--params", default=None)
    parser.add_argument("--amp", type=int, default=None)
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / args.bench / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = [name for name in args.behavioural.split(",") if name]
    if behavioural and args.bench != "whole":
        raise BenchError("behavioural blocks are for the whole loop alone")
    deck = Deck(folder, behavioural, args.corner)
    if args.params:
        if args.bench == "model" or args.amp is None:
            raise BenchError("--params needs --amp, and the model bench always characterises")
        path = Path(args.params).resolve()
        params, amp = fit.read(path), args.amp
        found, program = linear.summary(params), build_harness(folder)
    else:
        data, params, found, program, path = model_bench(deck, args.corner)
        amp = data["amp_code"]
    characterised = cpu_minutes()
    if args.bench == "model":
        print(f"cpu_minutes = {characterised:.2f}")
        return 0

    # preset from the model's lock point at 100 MHz
    _, _, _, code, vctrl = found["central"]
    plant = linear.plant(params)
    print(f"band_code = {code}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"amp_code = {amp}")
    print(f"kvco_mhz_per_v = {plant.kvco(code, vctrl) / 1e6:.2f}")
    print(f"cvar_pf = {plant.at(plant.cvar, vctrl) * 1e12:.4f}")

    log, out = model_run(program, path, "step", F_REF, "step", (f"+band={code}", f"+vctrl={vctrl:.6f}"))
    _, model_errors = step_errors(out)
    model_settle = model_settling(log) * 1e-9
    print(f"model_settle_ns = {model_settle * 1e9:.1f}")
    window = np.arange(linear.WINDOW[0], linear.WINDOW[1] + 0.005, 0.01)
    fastest = float(np.interp(window, plant.grid, plant.frequency[code]).max())
    logic = cosim.build(folder, code, amp)

    # The runs go on to the model's settling, a quarter more for the gap between model
    # and circuit, and the 20 reference periods of the frequency error, but never under 1 us.
    length = max(1e-6, 1.25 * model_settle + 25 / F_REF)
    if args.bench == "whole":
        started = time.monotonic()
        waves, plan = run_transistor(deck, "whole", logic, vctrl, fastest, length, in_lock=False)
        found_figures, (times, errors) = whole_figures(waves, deck.vdd, plan["first"])
        for name, value in found_figures.items():
            print(f"{name} = {value:.6g}")
        if band_code(waves, deck.vdd, plan["first"]) != code:
            raise BenchError("the logic's bank code is not the preset one")
        print(f"model_err_pct = {model_gap(model_errors, errors):.3f}")
        print(f"run_minutes = {(time.monotonic() - started) / 60:.2f}")
        print(f"run_cpu_minutes = {cpu_minutes() - characterised:.2f}")
        if args.plot:
            plot(folder, waves, times, errors, f"closed loop with the logic, schematic, {args.corner}")
        return 0

    # settling run, behavioural oscillator and dividers
    before = cpu_minutes()
    waves, first = run_settle(deck, params, code, vctrl, logic, FIRST_FB + length)
    if band_code(waves, deck.vdd, first) != code:
        raise BenchError("the logic's bank code in the settling run is not the preset one")
    settled, _ = settle_figures(waves, deck.vdd, first)
    for name, value in settled.items():
        print(f"{name} = {value:.6g}")
    print(f"settle_cpu_minutes = {cpu_minutes() - before:.2f}")

    # ten reference cycles of the whole transistor top level, started in lock
    before = cpu_minutes()
    waves, plan = run_transistor(deck, "ten", logic, vctrl, fastest, CYCLES / F_REF + TEN_TAIL, in_lock=True)
    if band_code(waves, deck.vdd, plan["first"]) != code:
        raise BenchError("the logic's bank code in the ten cycles is not the preset one")
    for name, value in ten_figures(waves, deck.vdd, plan, model_errors).items():
        print(f"{name} = {value:.6g}")
    print(f"ten_cpu_minutes = {cpu_minutes() - before:.2f}")
    print(f"characterise_cpu_minutes = {characterised:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
