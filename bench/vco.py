#!/usr/bin/env python3
# ==============================================================================
# vco.py : VCO bands, gain, hold margin, swing and quadrature
# ==============================================================================
"""Usage: vco.py [--corner tt] [--temp -40] [--out DIR] [--plot] [--stretch 2] [--jobs 2]"""

import argparse
import copy
import dataclasses
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import characterise, corner, measure, oscillator  # noqa: E402
from bench.deck import ROOT, BenchError, Deck, cpu_minutes  # noqa: E402
from bench.session import Session  # noqa: E402
from model import fit, loop  # noqa: E402
from model.design import BANDS, CODES, DIVIDE, REFERENCES, WINDOW, held_code, nearest_band  # noqa: E402,F401

TEMPERATURE_ENDS = (-40, 125)
RAMP = (0.25, 1.60)
GRID_STEP = 0.05
FIT_SPAN = 0.04
PUSH = 0.05
PUSH_READ = 8e-9
IQ_CYCLES = 10
IQ_TAIL = 4
IQ_LOWEST = 2.5e9
OFF_NODES = ("xvco.xb3a.sp", "xvco.xb3a.sn")

# ------------------------------------------------------------------------------
# Step limits
# ------------------------------------------------------------------------------
# Every run steps at its limit, so its time goes with simulated time over the
# step. The trapezoidal rule reads an LC tank's frequency low by about
# (2 pi f h)^2 / 12, 0.16 % at 3.6 GHz and 6 ps, and the local gain by three
# times that. The steps below were set against the 6 ps bench (bench run alone
# at fast, -40 C and slow, 125 C, schematic).
SCALE_STEP = 6e-12    # both band runs are read on this step's frequency scale
BAND_STEP = 12e-12    # on SCALE_STEP's scale within 0.65 MHz of 6 ps, least gain +1.2 and -1.3 % (fast -40, slow 125 C)
FAR_STEP  = 12e-12    # on SCALE_STEP's scale the hold margin moved +0.03 and +0.30 mV (fast -40, slow 125 C)
TAIL_STEP = 6e-12     # at 12 ps code 1's detector margin read -0.4 against +1.3 mV, and AMP's code moved up (fast, 125 C)
PUSH_STEP = 9e-12     # pushing moved -0.66 and -0.33 % at 9 ps, and -2.2 and -0.15 % at 12 ps
IQ_STEP   = 12e-12    # I-to-Q moved by 0.05 deg against 6 ps (fast, -40 C, read after 24 ns); 24 ps ran slower

# ------------------------------------------------------------------------------
# Waits
# ------------------------------------------------------------------------------
# --stretch multiplies every wait and ramp; the read windows stay as they are.
# A bank step that sets a bit shows about 10 ns late at slow, 125 C, because
# the cell's switch nodes fall through their bias resistors. The ramps run past
# the window, since each period is moved back by its gates' lag, up to about
# 150 mV at -40 C. The first band's lead-in ends with one unread sweep and
# SET_HOLD, so that band 0 is read after a sweep as every later band is.
LEAD_IN    = 60e-9    # band 0's most gain moved +0.8 % with twice the waits, +2.8 % without the sweep (slow, 125 C)
SET_HOLD   = 10e-9
CLEAR_HOLD = 6e-9
RAMP_TIME  = 17e-9    # each way, over RAMP
TOP_REST   = 2e-9
PUSH_LEAD  = 200e-9   # pushing moved +2.2 % after 400 ns at slow, 125 C and fast, -40 C, and 3.3 % from 100 to 200 ns at fast, -40 C
IQ_SETTLE  = 24e-9    # I-to-Q read 0.29 deg further from 90 than after 40 ns at tt, -40 C, and 0.10 at slow, 125 C
TAIL_DWELL = 16e-9    # at 8 ns a code, code 4's detector margin read -0.3 against +2.6 mV at 16 ns (slow, 125 C)


# ------------------------------------------------------------------------------
# Frequency read at another step
# ------------------------------------------------------------------------------

def on_scale(frequency, step, reference):
    """Frequencies read at one trapezoidal step limit, as the same tank reads them at another (Hz).

    The trapezoidal rule at a step h runs an LC tank of frequency f at
    atan(pi f h) / (pi h), so a reading at step is taken back through tan
    to the tank's own frequency and forward to the reference step.
    """
    frequency = np.asarray(frequency, float)
    if not (step > 0 and reference > 0) or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise measure.MeasureError("steps and frequencies must be positive")
    if np.any(np.pi * frequency * step >= np.pi / 2):
        raise measure.MeasureError(f"a step of {step * 1e12:g} ps cannot hold {frequency.max() / 1e9:g} GHz")
    tank = np.tan(np.pi * frequency * step) / (np.pi * step)
    return np.arctan(np.pi * tank * reference) / (np.pi * reference)


def scaled_ramps(bands, step, reference):
    """{code: (up, down)} with every period's frequency moved from step's scale to reference's."""
    return {code: tuple(dataclasses.replace(ramp, frequency=on_scale(ramp.frequency, step, reference))
                        for ramp in ramps)
            for code, ramps in bands.items()}


# ------------------------------------------------------------------------------
# Tail code that AMP holds
# ------------------------------------------------------------------------------
TAIL_PROBES = ["v(tank)", "v(ok)", "v(xamp.pk)", "v(xamp.ref)"]
TAIL_NAMES  = ["tank", "ok", "peak", "reference"]


def known_tail(margins, codes=CODES):
    """Tail code that AMP holds from the detector margins of codes 0 up, or None while it is still open."""
    if not 0 < len(margins) <= codes or not np.all(np.isfinite(margins)):
        raise measure.MeasureError(f"margins {list(margins)} are not those of 1 to {codes} tail codes")
    if any(level > 0 for level in margins) or len(margins) >= codes - 1:
        return held_code(list(margins) + [0.0] * (codes - len(margins)))
    return None


def tail_levels(deck, name, dwell, temp):
    """(swing, OK level, detector margin) of tail codes 0 up to the one AMP holds, and that code.

    The staircase is oscillator.amplitude_sweep's, paused at the end of each
    code, where its sources already break the step, and stopped once the
    held code's own dwell is over: the codes above it change nothing the
    bench reads.
    """
    vdd, start_up = deck.vdd, oscillator.AMP_START_UP
    circuit = oscillator.oscillator_circuit(vdd, vdd / 2, oscillator.tail_steps(vdd, dwell, start_up),
                                            oscillator.AMP_BANK, kick=0.02)
    body = circuit + f".save {' '.join(TAIL_PROBES)}\n"
    levels, held = [], None
    with Session(deck, name, body, TAIL_STEP, start_up + (CODES - 1) * dwell) as run:
        if temp is not None:
            run.command(oscillator.temperature_line(temp))
        while held is None or len(levels) <= held:
            count = len(levels) + 1
            run.run_to(start_up + (count - 1) * dwell)
            waves = run.waves("staircase", TAIL_NAMES, TAIL_PROBES)
            t, tank = waves["tank"]
            swings = oscillator.amplitude_levels(t, tank, waves["ok"][1], dwell, start_up, count)
            margins = oscillator.amplitude_levels(t, tank, waves["peak"][1] - waves["reference"][1], dwell, start_up,
                                                  count)
            levels = [(swing, ok, margin) for (swing, ok), (_, margin) in zip(swings, margins)]
            held = known_tail([margin for *_, margin in levels])
    return levels, held


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def grid(step=GRID_STEP):
    count = int(round((WINDOW[1] - WINDOW[0]) / step))
    return WINDOW[0] + step * np.arange(count + 1)


def settled_at(ramps, where, span=FIT_SPAN):
    """Frequency at VCTRL = where from ramps run both ways.

    The periods of every ramp within span of where are fitted together with
    f = f0 + slope * x + bend * x ** 2, x being VCTRL - where. The gates lag
    in opposite senses on the up and the down ramp, so f0 lies between them.
    A fit that also took the gates' measured lag as a term was tried and was
    ill-conditioned, because both groups' lags move nearly in step.
    """
    columns = []
    for ramp in ramps:
        volts, frequency = np.asarray(ramp.volts, float), np.asarray(ramp.frequency, float)
        if volts.shape != frequency.shape or not np.all(np.isfinite(frequency)):
            raise measure.MeasureError("VCTRL and frequency must be equal finite arrays")
        near = np.abs(volts - where) <= span
        if near.sum() < 3 or np.ptp(volts[near]) < span / 2:
            raise measure.MeasureError(f"too few periods near {where:.3f} V (measured {volts.min():.3f} to {volts.max():.3f} V)")
        columns.append((volts[near], frequency[near]))
    directions = {np.sign(part[0][-1] - part[0][0]) for part in columns}
    if len(ramps) < 2 or not {-1.0, 1.0} <= directions:
        raise measure.MeasureError("a settled reading needs ramps both ways")
    weights = np.concatenate([np.full(part[0].size, 1 / part[0].size) for part in columns])
    volts, frequency = (np.concatenate(part) for part in zip(*columns))
    x = volts - where
    design = np.column_stack([np.ones_like(x), x, x ** 2]) * np.sqrt(weights)[:, None]
    solution, *_ = np.linalg.lstsq(design, frequency * np.sqrt(weights), rcond=None)
    return float(solution[0])


def curve(ramps, points=None):
    """A band's settled frequency on the window's grid."""
    points = grid() if points is None else points
    return np.array([settled_at(ramps, where) for where in points])


# ------------------------------------------------------------------------------
# Settled reading: each ramp moved back by its gates' lag, read where it is steady
# ------------------------------------------------------------------------------
# The tank sees VCTRL only through each varactor's gate-to-VCTRL voltage, so a
# period whose gates sit L above their settled level reads as the settled curve
# at VCTRL less L, and each ramp's periods are moved there. What else lags the
# ramp (the swing, the bank's switch nodes) leaves the two moved ramps a nearly
# even distance apart, which their mean takes out, and a shape error that is
# largest just after each ramp's turn. Each grid point is therefore the
# moved ramps' mean level, taken in a blend that trusts the up ramp more the
# higher the point and the down ramp more the lower, each ramp being furthest
# from its own start there.
RAMP_SPAN = 0.06


def ramp_at(volts, values, where, span=RAMP_SPAN):
    """f0 of f0 + slope x + bend x^2 through the values within span of where, which they must straddle."""
    volts, values = np.asarray(volts, float), np.asarray(values, float)
    near = np.abs(volts - where) <= span
    if near.sum() < 4 or volts[near].min() > where - span / 2 or volts[near].max() < where + span / 2:
        raise measure.MeasureError(f"a ramp does not straddle {where:.3f} V once its gates' lag is taken out "
                                   f"({volts.min():.3f} to {volts.max():.3f} V)")
    return float(np.polyfit(volts[near] - where, values[near], 2)[-1])


def checked_ramps(ramps):
    """The up and the down ramp, in that order, each with VCTRL, frequency and the gates' lag a period."""
    if len(ramps) != 2:
        raise measure.MeasureError("a settled reading needs one ramp each way")
    for ramp in ramps:
        if ramp.lag is None:
            raise measure.MeasureError("each ramp needs the gates' lag")
        arrays = [np.asarray(array, float) for array in (ramp.volts, ramp.frequency, ramp.lag)]
        if arrays[0].size < 8 or any(array.shape != arrays[0].shape for array in arrays):
            raise measure.MeasureError("each ramp needs VCTRL, frequency and the gates' lag, one a period")
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise measure.MeasureError("VCTRL, frequency and lag must be finite")
    rising = [np.polyfit(np.arange(ramp.volts.size), ramp.volts, 1)[0] > 0 for ramp in ramps]
    if rising[0] == rising[1]:
        raise measure.MeasureError("a settled reading needs ramps both ways")
    return ramps if rising[0] else ramps[::-1]


def settled_curve(ramps, points=None):
    """A band's settled frequency on the grid, and the largest gap in shape between its two moved ramps (Hz)."""
    points = grid() if points is None else np.asarray(points, float)
    if points.size < 3 or np.any(np.diff(points) <= 0):
        raise measure.MeasureError("the grid needs three or more rising points")
    up, down = checked_ramps(ramps)
    upper = (points - points[0]) / (points[-1] - points[0])
    moved = {}
    for name, ramp, weight in (("up", up, upper), ("down", down, 1 - upper)):
        volts = np.asarray(ramp.volts, float) - np.asarray(ramp.lag, float)
        moved[name] = np.array([ramp_at(volts, ramp.frequency, where) if share > 0 else np.nan
                                for where, share in zip(points, weight)])
    # the ramps' distance is taken where both are furthest from their starts
    both = (upper * (1 - upper))[1:-1]
    distance = (moved["down"] - moved["up"])[1:-1]
    offset = float(np.sum(both * distance) / np.sum(both))
    found = upper * (moved["up"] + offset / 2) + (1 - upper) * (moved["down"] - offset / 2)
    found[0], found[-1] = moved["down"][0] - offset / 2, moved["up"][-1] + offset / 2
    return found, float(np.abs(distance - offset).max())


def local_kvco(points, frequencies):
    """Slope between neighbouring grid points (Hz/V)."""
    points, frequencies = np.asarray(points, float), np.asarray(frequencies, float)
    if points.size < 2 or points.shape != frequencies.shape or np.any(np.diff(points) <= 0):
        raise measure.MeasureError("the grid needs two or more rising points, one frequency each")
    return np.diff(frequencies) / np.diff(points)


def overlap_pct(ranges):
    """Smallest overlap of adjacent codes as a share of the narrower span (%); negative for a gap.

    ranges maps each code to its (lowest, highest) frequency in the window.
    """
    codes = sorted(ranges)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise measure.MeasureError(f"adjacent codes are needed, not {codes}")
    worst = np.inf
    for code in codes[:-1]:
        (low_a, high_a), (low_b, high_b) = ranges[code], ranges[code + 1]
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise measure.MeasureError(f"code {code} or {code + 1} has no span")
        worst = min(worst, (min(high_a, high_b) - max(low_a, low_b)) / narrower * 100)
    return worst


def control_for(points, frequencies, target):
    """Lowest VCTRL at which a band's curve reaches the target.

    A target beyond the band's reach is extrapolated past the window edge at
    the mean slope of the curve's rising part, so it lands outside the window
    rather than going missing. A curve that falls past its peak is read only
    up to the peak.
    """
    points, frequencies = np.asarray(points, float), np.asarray(frequencies, float)
    local_kvco(points, frequencies)
    top = int(np.argmax(frequencies))
    if top == 0:
        raise measure.MeasureError("the curve does not rise with VCTRL")
    slope = (frequencies[top] - frequencies[0]) / (points[top] - points[0])
    if target < frequencies[0]:
        return float(points[0] + (target - frequencies[0]) / slope)
    if target > frequencies[top]:
        return float(points[-1] + (target - frequencies[top]) / slope)
    above = int(np.argmax(frequencies >= target))
    if above == 0:
        return float(points[0])
    low, high = frequencies[above - 1], frequencies[above]
    return float(points[above - 1] + (target - low) / (high - low) * (points[above] - points[above - 1]))


def window_margin(volts):
    """Distance to the nearer window edge (V), negative outside."""
    return min(volts - WINDOW[0], WINDOW[1] - volts)


def swing_at(ramps, where, span=FIT_SPAN):
    """Mean differential peak of the periods within span of VCTRL = where, over every ramp."""
    swing = np.concatenate([ramp.swing[np.abs(ramp.volts - where) <= span] for ramp in ramps])
    if swing.size < 2:
        raise measure.MeasureError(f"too few periods near {where:.3f} V")
    return float(swing.mean())


def other_end(temp):
    """The temperature end farther from temp."""
    return max(TEMPERATURE_ENDS, key=lambda end: abs(end - temp))


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------

def iq_phase(i_edges, q_edges, cycles=20):
    """Mean delay from each I rising edge to the next Q rising edge, in degrees of the I period."""
    i_edges, q_edges = np.asarray(i_edges, float), np.asarray(q_edges, float)
    if i_edges.size < cycles + 1:
        raise measure.MeasureError(f"{i_edges.size} I edges, {cycles + 1} needed")
    i_edges = i_edges[-cycles - 1:]
    period = (i_edges[-1] - i_edges[0]) / cycles
    following = np.searchsorted(q_edges, i_edges[:-1])
    if following.size == 0 or following[-1] >= q_edges.size:
        raise measure.MeasureError("an I edge has no Q edge after it")
    delays = q_edges[following] - i_edges[:-1]
    if np.any(delays >= period):
        raise measure.MeasureError("a Q edge is missing within a period of an I edge")
    return float(delays.mean() / period * 360)


def iq_body(vdd, code, tail, vctrl, temp, settle=IQ_SETTLE):
    bank = oscillator.levels(vdd, code, 4)
    amp = oscillator.levels(vdd, tail, 3)
    stop = settle + (IQ_CYCLES + 2) / (IQ_LOWEST / 2)
    return f"""
Vdd     vdd   0 {vdd}
Ven     en    0 {vdd}
Vpump   pump_en 0 0
Vpin    pin   0 0
Vsel    sel   0 0
Vstop   stop  0 0
Vref    ref   0 0
Vbyp    byp   0 0
Vb3 b3 0 {bank[0]}
Vb2 b2 0 {bank[1]}
Vb1 b1 0 {bank[2]}
Vb0 b0 0 {bank[3]}
Va2 a2 0 {amp[0]}
Va1 a1 0 {amp[1]}
Va0 a0 0 {amp[2]}
Xtop    vdd 0 ref byp en pump_en pin sel stop b3 b2 b1 b0 a2 a1 a0 fb ok oip oin oqp oqn up dn pitquad

* phase lines, 200 fF each
Xl_ip   oip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_in   oin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qp   oqp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qn   oqn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pump off, so VCTRL holds on the filter
.ic v(xtop.vctrl)={vctrl} v(xtop.xlpf.nz)={vctrl} v(xtop.ckp)={vdd / 2 + 0.2} v(xtop.ckn)={vdd / 2 - 0.2}
.options method=trap
.control
{oscillator.temperature_line(temp)}
save v(xtop.clk_ip) v(xtop.clk_qp)
tran {IQ_STEP} {stop:.6e} 0 {IQ_STEP}
wrdata iq.txt v(xtop.clk_ip) v(xtop.clk_qp)
.endc
"""


def quadrature(deck, code, tail, vctrl, temp, settle=IQ_SETTLE):
    """I-to-Q phase (degrees) over the last IQ_CYCLES I periods, read after settle."""
    deck.run("iq", iq_body(deck.vdd, code, tail, vctrl, temp, settle))
    waves = measure.read_wrdata(deck.folder / "iq.txt", ["i", "q"])
    edges = {name: measure.crossings(*waves[name], deck.vdd / 2, "rise") for name in waves}
    edges = {name: found[found > settle] for name, found in edges.items()}
    return iq_phase(edges["i"], edges["q"], IQ_CYCLES)


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

def pushing_body(name, supply, code, tail, vctrl, temp, lead_in, read=PUSH_READ):
    """The VCO at one supply, the codes' levels at that supply, held at vctrl and read after lead_in.

    The tank starts from its operating point with the differential kick. An
    .ic of the tank holds its common mode low, and the tail then pushes the
    tail mirror's gate filter off by a different step at each supply, which
    relaxes over about 230 ns.
    """
    bank = oscillator.levels(supply, code, 4)
    amp = oscillator.levels(supply, tail, 3)
    runs = [oscillator.temperature_line(temp), "save v(tank)",
            f"tran {PUSH_STEP} {lead_in + read:.6e} 0 {PUSH_STEP}",
            f"wrdata {name}.txt v(tank)"]
    circuit = characterise.kicked(oscillator.oscillator_circuit(supply, vctrl, amp, bank))
    return circuit + ".control\n" + "\n".join(runs) + "\n.endc\n"


def supplies(vdd):
    return vdd * (1 - PUSH), vdd * (1 + PUSH)


def supply_slope(low, high, levels):
    """dF/dVDD (Hz/V) from the frequencies at the lower and the upper supply."""
    lower, upper = levels
    if not (np.isfinite(low) and np.isfinite(high) and min(low, high) > 0 and upper > lower):
        raise measure.MeasureError(f"frequencies {low:g} and {high:g} Hz at {lower:g} and {upper:g} V give no slope")
    return (high - low) / (upper - lower)


def pushing_run(deck, name, supply, code, tail, vctrl, temp, lead_in):
    deck.run(name, pushing_body(name, supply, code, tail, vctrl, temp, lead_in))
    t, tank = measure.read_wrdata(deck.folder / f"{name}.txt", ["tank"])["tank"]
    return oscillator.mean_frequency(t, tank, lead_in, lead_in + PUSH_READ)


# ------------------------------------------------------------------------------
# Loop margin at this end's lock points
# ------------------------------------------------------------------------------

def at_temperature(deck, temp):
    """A copy of the deck whose header sets temp, for the decks that carry no temperature of their own."""
    found = copy.copy(deck)
    header, count = re.subn(r"(?m)^\.temp\s+\S+.*$", f".temp {temp:g}", deck.header)
    found.header = header if count else header + f".temp {temp:g}\n"
    return found


def settled_capacitance(up, down, volts, span=RAMP_SPAN):
    """Capacitance on VCTRL near volts from an up and a down ramp, at the rate of VCTRL less the gates' lag.

    A gate that is still catching up with its ramp moves with VCTRL and
    shrinks the varactor's voltage step, so the current is taken over the
    rate at which the varactor's own voltage moves.
    """
    currents, rates = [], []
    for ramp in (up, down):
        near = np.abs(ramp.volts - volts) <= span
        if near.sum() < 3:
            raise measure.MeasureError(f"fewer than 3 periods within {span * 1e3:.0f} mV of {volts:.3f} V")
        currents.append(ramp.current[near].mean())
        rates.append(np.polyfit(ramp.times[near], ramp.volts[near] - ramp.lag[near], 1)[0])
    if rates[0] <= 0 or rates[1] >= 0:
        raise measure.MeasureError("the ramps must run up and then down")
    return (currents[0] - currents[1]) / (rates[0] - rates[1])


def loop_plant(points, tables, cvar, pump, delay):
    """The loop model's plant from this end's bands, the varactors' capacitance and the pump and filter."""
    if sorted(tables) != list(range(BANDS)):
        raise measure.MeasureError(f"bands {sorted(tables)}, expected 0 to {BANDS - 1}")
    pump_grid = characterise.GRID
    found = loop.Plant(np.asarray(points, float), np.array([tables[code] for code in range(BANDS)]),
                       np.asarray(cvar, float), np.interp(points, pump_grid, pump["iup"]),
                       np.interp(points, pump_grid, pump["idn"]), pump["vpin"], pump["r_ohm"], pump["c1_f"],
                       pump["c2_filter_f"] + pump["c_pump_f"] + fit.wire_on_vctrl(), delay)
    for name in ("frequency", "cvar", "iup", "idn"):
        if np.any(getattr(found, name) <= 0) or not np.all(np.isfinite(getattr(found, name))):
            raise measure.MeasureError(f"{name} is not positive everywhere on the grid")
    return found


def lock_margins(plant, references=REFERENCES):
    """{reference: (band, VCTRL, bandwidth, phase margin)} at each lock point, as model/loop.py reads them."""
    found = {}
    for reference in references:
        band, volts = loop.lock_point(plant, reference)
        found[reference] = (band, volts, *loop.loop_at(plant, band, volts, reference))
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def with_klu(deck):
    """A copy of the deck whose header also selects the KLU solver."""
    found = copy.copy(deck)
    found.header = deck.header + ".options klu\n"
    return found


def timed(log, name, work, *args, **keywords):
    started = time.monotonic()
    result = work(*args, **keywords)
    log[name] = time.monotonic() - started
    return result


def write_curves(path, tables):
    points = grid()
    with open(path, "w") as stream:
        stream.write("code," + ",".join(f"f_at_{volts:.3f}V_ghz" for volts in points) + "\n")
        for code, row in sorted(tables.items()):
            stream.write(f"{code}," + ",".join(f"{value / 1e9:.4f}" for value in row) + "\n")


def plot(path, tables, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = grid()
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(tables)))
    for colour, (code, row) in zip(colours, sorted(tables.items())):
        axes.plot(points, row / 1e9, ".-", color=colour, markersize=3, label=str(code) if code % 3 == 0 else None)
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True)
    axes.legend(title="code", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--stretch", type=float, default=1.0)
    # One ngspice run at a time unless asked: the sign-off run holds six ends beside the other benches on 8 cores.
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    if args.stretch < 1:
        raise BenchError("--stretch must be 1 or more")
    if args.jobs not in (1, 2):
        raise BenchError("--jobs is 1 or 2")

    temp = args.temp
    if temp is None:
        temp = float(os.environ.get("SIGNOFF_TEMP") or corner.corners()[args.corner]["temp"])
    other = other_end(temp)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "vco" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plain = Deck(folder, [], args.corner)
    here = at_temperature(plain, temp)

    # KLU cut a 40 ns run of the other end's deck from 33.8 to 27.6 s (mean of
    # two, fast, -40 C). The pump's and the divider's decks stay without it, so
    # that the kept runs of the characterisation's same decks serve them.
    deck = with_klu(plain)
    vdd, vpin = deck.vdd, deck.vdd / 2
    stretch = args.stretch
    timing = tuple(wait * stretch for wait in (LEAD_IN, SET_HOLD, CLEAR_HOLD, RAMP_TIME, TOP_REST))
    points = grid()
    seconds = {}
    started = time.monotonic()

    # Every run goes through the pool, so no more than --jobs ngspice runs at once.
    with ThreadPoolExecutor(args.jobs) as pool:
        iq = pool.submit(timed, seconds, "iq", quadrature, deck, oscillator.AMP_BANK, IQ_TAIL, vpin, temp,
                         IQ_SETTLE * stretch)

        # tail code that AMP holds at this temperature
        levels, tail = pool.submit(timed, seconds, "amplitude", tail_levels, deck, "amplitude",
                                   TAIL_DWELL * stretch, temp).result()

        # every band, both ways, in one run; the pump, filter and dividers beside it
        bands = pool.submit(timed, seconds, "bands", oscillator.gated_sweep, deck, "bands", oscillator.GRAY, tail,
                            timing, *RAMP, temp=temp, step=BAND_STEP, lowest=OFF_NODES)
        pumped = pool.submit(timed, seconds, "pump", characterise.pump_and_filter, here, characterise.GRID)
        divided = pool.submit(timed, seconds, "divider", characterise.divider_delay, here, levels[tail][0])
        # both band runs read on one step's scale, so that the bands and lock points of both ends agree
        bands = scaled_ramps(bands.result(), BAND_STEP, SCALE_STEP)
        read = {code: settled_curve(ramps) for code, ramps in bands.items()}
        tables = {code: row for code, (row, _) in read.items()}
        at_vpin = {code: float(np.interp(vpin, points, row)) for code, row in tables.items()}
        chosen = {reference: nearest_band(at_vpin, DIVIDE * reference) for reference in REFERENCES}
        code = chosen[100e6]
        lock = control_for(points, tables[code], DIVIDE * 100e6)
        held_lock = min(max(lock, WINDOW[0]), WINDOW[1])

        # chosen bands at the other end, and the lock point at each supply
        far_codes = sorted(set(chosen.values()), key=oscillator.GRAY.index)
        far = pool.submit(timed, seconds, "other_end", oscillator.gated_sweep, deck, "other_end", far_codes, tail,
                          timing, *RAMP, temp=other, step=FAR_STEP)
        pushed = [pool.submit(timed, seconds, name, pushing_run, deck, name, supply, code, tail, held_lock, temp,
                              PUSH_LEAD * stretch) for name, supply in zip(("push_low", "push_high"), supplies(vdd))]
        far_bands, phase = scaled_ramps(far.result(), FAR_STEP, SCALE_STEP), iq.result()
        push = supply_slope(*(run.result() for run in pushed), supplies(vdd))
        pump, delay = pumped.result(), divided.result()

    far_tables = {band: settled_curve(ramps)[0] for band, ramps in far_bands.items()}
    margins = {reference: window_margin(control_for(points, far_tables[band], DIVIDE * reference))
               for reference, band in chosen.items()}
    far_lock = min(max(control_for(points, far_tables[code], DIVIDE * 100e6), WINDOW[0]), WINDOW[1])
    ranges = {band: (row.min(), row.max()) for band, row in tables.items()}
    slopes = np.concatenate([local_kvco(points, row) for row in tables.values()])
    switch = min(up.lowest[node] for band, (up, _) in bands.items() if not band >> 3 & 1 for node in OFF_NODES)
    up, down = bands[code]
    cvar = np.array([settled_capacitance(up, down, volts) for volts in points])
    locks = lock_margins(loop_plant(points, tables, cvar, pump, delay))

    write_curves(folder / "tuning.csv", tables)
    if args.plot:
        plot(folder / "tuning.png", tables, f"VCO bands, schematic, {args.corner}, {temp:g} C")

    figures = {
        "temp_c": temp,
        "other_temp_c": other,
        "stretch": stretch,
        "amp_code": tail,
        "band_code": code,
        "vctrl_lock_v": lock,
        "f_low_ghz": min(low for low, _ in ranges.values()) / 1e9,
        "f_high_ghz": max(high for _, high in ranges.values()) / 1e9,
        "overlap_min_pct": overlap_pct(ranges),
        "hold_margin_mv": min(margins.values()) * 1e3,
        "kvco_min_mhz_v": slopes.min() / 1e6,
        "kvco_max_mhz_v": slopes.max() / 1e6,
        "pushing_mhz_v": push / 1e6,
        "pushing_abs_mhz_v": abs(push) / 1e6,
        "switch_node_min_v": switch,
        "swing_v": swing_at(bands[code], held_lock),
        "swing_hold_v": swing_at(far_bands[code], far_lock),
        "iq_phase_deg": phase,
        "iq_err_deg": abs(phase - 90),
        "cvar_low_pf": cvar[0] * 1e12,
        "cvar_high_pf": cvar[-1] * 1e12,
        "gate_lag_max_mv": max(np.abs(ramp.lag[np.abs(ramp.volts - vpin) <= WINDOW[1] - vpin]).max()
                               for ramp in (up, down)) * 1e3,
        "ramp_gap_max_mhz": max(gap for _, gap in read.values()) / 1e6,
        "pm_deg": min(phase for *_, phase in locks.values()),
        "bw_mhz": locks[100e6][2] / 1e6,
        "div_delay_ps": delay * 1e12,
    }
    for reference, band in chosen.items():
        label = f"{reference / 1e6:g}".replace(".", "_")
        print(f"band_{label}_code = {band}")
        print(f"hold_margin_{label}_mv = {margins[reference] * 1e3:.1f}")
        print(f"pm_{label}_deg = {locks[reference][3]:.2f}")
        print(f"vctrl_{label}_v = {locks[reference][1]:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in seconds.items():
        print(f"run_{name}_s = {value:.1f}")
    print(f"run_total_s = {time.monotonic() - started:.1f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
