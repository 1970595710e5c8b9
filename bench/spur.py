#!/usr/bin/env python3
# ==============================================================================
# spur.py : reference spur from the PFD, pump and filter at lock
# ==============================================================================
"""Usage: spur.py [--corner tt] [--out DIR]"""

import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, oscillator  # noqa: E402
from bench.characterise import pulse_widths  # noqa: E402
from bench.deck import ROOT, BenchError, Deck  # noqa: E402
from bench.session import Session  # noqa: E402
from model.design import AMP_BANK, BANDS, CODES, DIVIDE, REFERENCES, WINDOW, held_code, nearest_band  # noqa: E402
from model.fit import wire_on_vctrl  # noqa: E402

# VCO run
# The tail code steps up from start-up as AMP steps it, and the run stops
# stepping at the code that AMP holds, one above the first with a positive
# detector margin. Bank cells that turn on settle within about 8 ns, so the
# top band is read TOP_SETTLE after its change. The bottom band, reached by
# turning every cell off, creeps up as their switch nodes rise through
# 110 kohm and is 0.1 % short of its value at 30 ns when read BOTTOM_SETTLE
# after its change (tt). The ends only choose the bands, about 1.2 % apart.
# The bands of lock are visited in rising code, so most changes turn cells on.
# A band is read BANK_SETTLE after its change and the higher VCTRL level
# STEP_SETTLE after its step. The gates then still follow the step with a
# time constant near 16 ns, which the frequency's creep after a bank change
# partly offsets. At tt the gains of bands 8, 6 and 4 read 279.5, 275.8 and
# 307.1 MHz/V against 274.6, 292.9 and 304.3 after 60 and 50 ns, all above
# the gain that the ripple sees (see vco_at_lock), and the spur moved by
# 0.1 dB. The VCO run took 67 CPU-s against 157. The bands of lock, at 3.1 to
# 3.3 GHz, are read over 3 ns, which holds 9 rising edges, and one reading
# after the step takes the gain 20 to 23 ns after it.
# The run steps 8 ps at most, where the other VCO benches step 6 ps, and its
# frequencies are scaled to theirs. Trapezoidal integration reads an LC tank
# low by (2 pi f h)^2 / 12, 0.1 % more at 8 ps than at 6 ps. Unscaled, the
# bank's ends read 0.11 and 0.08 % low at tt, the lock points' VCTRL 10 to
# 12 mV high and FB's lag at lock 0.5 to 0.8 ps short. Scaled, VCTRL, the
# gains and the capacitance on VCTRL came within 0.01, 0.2 and 0.9 % of the
# 6 ps run's at tt and slow. At tt the run took 27151 time points and 99404
# Newton iterations against 36190 and 117593. A 10 ps step moved the
# capacitance by 2 to 2.6 % and saved 15 % more of the iterations.
TAIL_EDGE        = 20e-12
VCTRL_EDGE       = 0.5e-9
BANK_SETTLE      = 20e-9
STEP_SETTLE      = 20e-9
TOP_SETTLE       = 8e-9
BOTTOM_SETTLE    = 18e-9
READ_TIME        = 4e-9
BAND_READ        = 3e-9
LOW_READS        = 2
HIGH_READS       = 1
CHARGE_TIME      = 2e-9
SPAN             = 0.05
GAIN_GUESS       = 250e6
VCO_STEP         = 8e-12
VCO_STOP         = 1e-6
VCO_PROBES       = ["v(tank)", "v(vctrl)", "i(vctl)"]
VCO_NAMES        = ["tank", "vctrl", "current"]
AMP_PROBES       = ["v(tank)", "v(xamp.pk)", "v(xamp.ref)"]
AMP_NAMES        = ["tank", "peak", "reference"]
LEAST_PERIODS    = 8

# lock decks
# A reading is the last two periods of a run, from three quarters into a
# period, where REF and FB are both low. It follows one period from the
# initial state: at tt the charge a period is within 0.015 fC of its value
# after six periods from the second period on, and the ripple's fundamental
# over periods two and three is within 0.1 % of that over periods two to six.
# At tt and 100 MHz a 10 ps step against 5 ps moved the charge a period by
# 0.04 fC, the ripple by 0.2 % and the UP and DN widths by up to 0.5 ps, with 9158
# Newton iterations against 16535.
STEP             = 10e-12
RETRY_STEPS      = (9e-12, 11e-12)
EDGE             = 100e-12
START            = 2e-9
LOCK_PERIODS     = 2.75
READ_PERIODS     = 2
PROBES           = ["i(vsense)", "v(vctrl)", "v(up)", "v(dn)", "v(upb)"]
NAMES            = ["current", "vctrl", "up", "dn", "upb"]

# lag search
# The first step assumes the charge's slope against the lag, 270 uA at tt and
# 100 MHz (the 200 uA pump with the PFD's gain near lock). A residual of 0.1 fC
# is a lag error near 0.4 ps and moves VCTRL by about 3 uV a period.
SEARCH_RUNS      = 6
CHARGE_TOLERANCE = 0.1e-15
PUMP_CURRENT     = 270e-6

# The lag at lock lay between -11 and 35 ps over the ten mismatch samples at
# tt, so the first point's search starts in the middle. Each later one starts
# from the lag before, moved by LAG_SLOPE for the change in VCTRL: from point
# to point the lag fell by 48 to 58 ps a volt at tt, slow and tt sample 1, and
# this start came within 0.14 ps of the lag found, where the search stops
# within about 0.4 ps.
FIRST_LAG        = 15e-12
LAG_SLOPE        = -55e-12

# pair gain and offset
# The PFD and pump are read at the middle lock point, without mismatch, from
# one lock deck at each of the lags -PAIR_FAR, -PAIR_NEAR, 0, PAIR_NEAR and
# PAIR_FAR. The offset is positive where the pair pumps up at zero lag.
# The filter runs free in these decks, so at -100 and +100 ps VCTRL ends 23
# and 18 mV below and above the lock point (tt, schematic). From the change of
# the lag at lock with VCTRL (LAG_SLOPE) that reads the gain at +-100 ps about
# 1 % high, an estimate.
PAIR_REFERENCE   = 100e6
PAIR_NEAR        = 10e-12
PAIR_FAR         = 100e-12


# divide-by-2 from the VCO to the I output
I_OUTPUT_DB      = 20 * math.log10(2)


# ------------------------------------------------------------------------------
# Sideband from the ripple
# ------------------------------------------------------------------------------

def fundamental(t, v, period, start, count):
    """Amplitude (V) of v's component at 1/period over count whole periods from start.

    A straight line through the period means is taken out first, so a slow
    drift of the level does not leak into the reference-frequency bin.
    """
    t, v = measure._checked(t, v)
    if not (period > 0 and count >= 2 and int(count) == count):
        raise measure.MeasureError("the reading needs a positive period and two whole periods or more")
    stop = start + count * period
    if not (t[0] <= start and stop <= t[-1] * (1 + 1e-12)):
        raise measure.MeasureError(f"{count} periods from {start * 1e9:.3f} ns pass the record's end at {t[-1] * 1e9:.3f} ns")
    edges = start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], t[-1])
    means = np.array([measure.window_mean(t, v, begin, end) for begin, end in zip(edges[:-1], edges[1:])])
    slope, offset = np.polyfit((edges[:-1] + edges[1:]) / 2, means, 1)

    inside = (t > start) & (t < edges[-1])
    times = np.concatenate(([start], t[inside], [edges[-1]]))
    level = np.interp(times, t, v) - (slope * times + offset)
    phasor = level * np.exp(-2j * np.pi * (times - start) / period)
    return float(abs(np.sum((phasor[1:] + phasor[:-1]) * np.diff(times)) / (edges[-1] - start)))


def sideband_dbc(kvco, amplitude, reference):
    """Narrowband FM sideband at the VCO (dBc) from the gain (Hz/V) and the ripple at the reference (V)."""
    if not all(np.isfinite(value) and value > 0 for value in (kvco, amplitude, reference)):
        raise measure.MeasureError(f"gain {kvco}, ripple {amplitude} and reference {reference} must be positive")
    beta = kvco * amplitude / reference
    return 20 * math.log10(beta / 2)


def worst(points):
    """Key of the highest sideband among {key: dBc}."""
    if not points:
        raise measure.MeasureError("no lock point to judge")
    if not all(np.isfinite(value) for value in points.values()):
        raise measure.MeasureError(f"sidebands that are not finite: {points}")
    return max(points, key=lambda key: points[key])


# ------------------------------------------------------------------------------
# VCO at the lock points
# ------------------------------------------------------------------------------

def pwl_points(source):
    """(time, value) points of a pwl(...) source text."""
    words = source.strip()
    if not (words.lower().startswith("pwl(") and words.endswith(")")):
        raise BenchError(f"not a PWL source: {source!r}")
    numbers = [float(word) for word in words[4:-1].split()]
    if len(numbers) < 2 or len(numbers) % 2:
        raise BenchError(f"a PWL needs time and value pairs: {source!r}")
    return list(zip(numbers[0::2], numbers[1::2]))


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.9e} {value:.9g}" for time, value in points) + ")"


def code_levels(vdd, code, bits):
    return [vdd * (code >> bit & 1) for bit in reversed(range(bits))]


class Sources:
    """PWL points of the sources that a VCO run changes as it goes, from tail code 0 and AMP's bank."""

    def __init__(self, vdd, vctrl):
        self.vdd = vdd
        tail = [[(0.0, 0.0)] for _ in range(3)]
        bank = [[(0.0, level)] for level in code_levels(vdd, AMP_BANK, 4)]
        self.points = {"va2": tail[0], "va1": tail[1], "va0": tail[2], "vb3": bank[0], "vb2": bank[1], "vb1": bank[2],
                       "vb0": bank[3], "vctl": [(0.0, vctrl)]}

    def text(self, name):
        return pwl_text(self.points[name])

    def move(self, name, when, value, edge):
        """Step the source to value over edge from when; returns whether it moved."""
        points = self.points[name]
        if when < points[-1][0]:
            raise BenchError(f"{name} changes at {when * 1e9:.3f} ns, before its last point")
        if points[-1][1] == value:
            return False
        points += [(when, points[-1][1]), (when + edge, value)]
        return True

    def code(self, names, when, code, edge):
        """Step a code's sources, most significant first; returns the names that moved."""
        levels = code_levels(self.vdd, code, len(names))
        return [name for name, level in zip(names, levels) if self.move(name, when, level, edge)]


TAIL = ("va2", "va1", "va0")
BANK = ("vb3", "vb2", "vb1", "vb0")


def margin_at(t, difference, when):
    """Detector margin (V) at when, the record's last sample not after it."""
    t, difference = measure._checked(t, difference)
    if not t[0] <= when <= t[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the record from {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns does not reach {when * 1e9:.3f} ns")
    return float(difference[np.searchsorted(t, when * (1 + 1e-9), "right") - 1])


def held_so_far(margins, codes=CODES):
    """Tail code that AMP holds from the margins of codes 0 up, or None while it is still open."""
    if len(margins) > codes or not np.all(np.isfinite(margins)):
        raise measure.MeasureError(f"margins {list(margins)} are not those of up to {codes} tail codes")
    if any(level > 0 for level in margins) or len(margins) >= codes - 1:
        return held_code(list(margins) + [0.0] * (codes - len(margins)))
    return None


def bank_table(lowest, highest, bands=BANDS):
    """Frequency of every band from those of the lowest and highest codes.

    The bank's cells are equal and each adds its capacitance when on, so
    1 / f^2 is linear in the code.
    """
    if not (np.isfinite(lowest) and np.isfinite(highest) and lowest > highest > 0):
        raise measure.MeasureError(f"the bank's ends at {lowest / 1e9:.4f} and {highest / 1e9:.4f} GHz do not fall with the code")
    codes = np.arange(bands)
    squares = lowest ** -2 + (highest ** -2 - lowest ** -2) * codes / (bands - 1)
    return {int(code): float(value) for code, value in zip(codes, squares ** -0.5)}


def levels_near(vpin, frequency, target, gain=GAIN_GUESS, span=SPAN):
    """The two VCTRL levels, span apart, around the estimated lock point, within the window."""
    middle = vpin + (target - frequency) / gain
    low = min(max(middle - span / 2, WINDOW[0]), WINDOW[1] - span)
    return low, low + span


def at_reference_step(frequency, step=VCO_STEP, reference=oscillator.FREQUENCY_STEP):
    """A tank frequency read at the step (s) as it reads at the reference step.

    Trapezoidal integration reads a tank at f low by (2 pi f h)^2 / 12.
    """
    if not (np.isfinite(frequency) and frequency > 0 and step > 0 and reference > 0):
        raise measure.MeasureError(f"frequency {frequency} Hz at step {step} s cannot be scaled")
    return frequency * (1 - (2 * np.pi * frequency * reference) ** 2 / 12) / (1 - (2 * np.pi * frequency * step) ** 2 / 12)


def window_reading(waves, begin, end, least=LEAST_PERIODS):
    """Frequency, mean VCTRL and middle time of the whole tank periods between begin and end."""
    t, tank = waves["tank"]
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < least + 1:
        raise measure.MeasureError(f"{max(edges.size - 1, 0)} tank periods from {begin * 1e9:.2f} to {end * 1e9:.2f} ns, "
                                   f"{least} needed")
    first, last = edges[0], edges[-1]
    return {"time": (first + last) / 2, "frequency": (edges.size - 1) / (last - first),
            "volts": measure.window_mean(*waves["vctrl"], first, last)}


def step_gain(lows, highs):
    """Gain (Hz/V) of a VCTRL step, and the lower level and its frequency.

    lows are readings before the step and highs after it, each against the
    mean of the lows. At tt the frequency still creeps up at the lows, by
    0.01 MHz/ns with a time constant near 35 ns, so about 0.3 MHz more
    reaches the highs and the gain reads about 2 % high. A line through the
    lows carried the creep on at its rate there and read it about 2 % low.
    """
    rows = np.array([[reading[key] for key in ("time", "frequency", "volts")] for reading in lows + highs], float)
    if len(lows) < 2 or len(highs) < 1 or not np.all(np.isfinite(rows)):
        raise measure.MeasureError("two readings before the step and one after, all finite, are needed")
    times, frequency, volts = rows.T
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the readings must follow each other in time")
    low, base = volts[:len(lows)].mean(), frequency[:len(lows)].mean()
    moved = volts[len(lows):] - low
    if not np.all(np.abs(moved) > 0.005):
        raise measure.MeasureError(f"VCTRL moved by {np.min(np.abs(moved)) * 1e3:.1f} mV at the step: no step")
    gain = float(np.mean((frequency[len(lows):] - base) / moved))
    if not gain > 0:
        raise measure.MeasureError(f"the frequency does not rise with VCTRL ({gain / 1e6:.1f} MHz/V)")
    return gain, float(low), float(base)


def step_capacitance(waves, before, step, span, volts):
    """Capacitance (F) on VCTRL from the charge of a step of volts at step.

    The tank's swing drives a large ripple through the varactors into VCTRL,
    which cancels only over whole tank periods, so both the charge from the
    step to span after it and the current before it, from before, are taken
    over whole periods. That current, carried on over the charge's time, is
    taken out.
    """
    t, tank = waves["tank"]
    edges = measure.crossings(t, tank, 0.0, "rise")
    quiet = edges[(edges >= before) & (edges <= step)]
    closing = edges[edges <= step + span]
    if quiet.size < 2 or not closing[-1] > quiet[-1] or not volts:
        raise measure.MeasureError(f"no whole tank periods before and over the step at {step * 1e9:.2f} ns, or no step")
    time, current = waves["current"]
    background = measure.window_mean(time, current, quiet[0], quiet[-1])
    charge = -(measure.window_mean(time, current, quiet[-1], closing[-1]) - background) * (closing[-1] - quiet[-1])
    return charge / volts


def vco_at_lock(deck, name="vco", references=REFERENCES):
    """AMP's tail code, and the band, VCTRL, gain and capacitance on VCTRL at each lock point of references.

    One run. The tail codes step up as in the amplitude sweep until AMP's
    code is known, and that code then holds. The ends of the bank give every
    band's frequency at VPIN, and each band of lock is read at two VCTRL
    levels around its estimated lock point. The gates follow a step through
    their coupling capacitors and return to their references with a time
    constant near 16 ns, so at the reference frequency they hold still and
    the ripple sees the gain right after a step. At tt, band 8, a 50 mV step
    gave 218 MHz/V at once, 243 after 20 ns and 254.5 after 90 ns, so the
    gain read STEP_SETTLE after the step reads the spur about 0.9 dB high.
    """
    vdd, vpin = deck.vdd, deck.vdd / 2
    sources = Sources(vdd, vpin)
    circuit = oscillator.oscillator_circuit(vdd, sources.text("vctl"), [sources.text(key) for key in TAIL],
                                            [sources.text(key) for key in BANK], kick=0.02)
    probes = sorted(set(VCO_PROBES + AMP_PROBES))
    body = circuit + f".options klu\n.save {' '.join(probes)}\n"
    with Session(deck, name, body, VCO_STEP, VCO_STOP) as run:

        def change(names, when, code, edge):
            for key in sources.code(names, when, code, edge):
                run.alter_pwl(key, sources.points[key])

        def level(when, volts):
            if sources.move("vctl", when, volts, VCTRL_EDGE):
                run.alter_pwl("vctl", sources.points["vctl"])

        # tail codes up to the one AMP holds
        margins = []
        while True:
            now = oscillator.AMP_START_UP + len(margins) * oscillator.DWELL
            run.run_to(now)
            waves = run.waves("amplitude", AMP_NAMES, AMP_PROBES)
            margins.append(margin_at(waves["peak"][0], waves["peak"][1] - waves["reference"][1], now))
            tail = held_so_far(margins)
            if tail is not None:
                break
            change(TAIL, now, len(margins), TAIL_EDGE)
        change(TAIL, now, tail, TAIL_EDGE)

        # bank ends at VPIN
        windows = []
        for code, settle in ((BANDS - 1, TOP_SETTLE), (0, BOTTOM_SETTLE)):
            change(BANK, now, code, oscillator.EDGE)
            windows.append((now + settle, now + settle + READ_TIME))
            now = windows[-1][1]
        run.run_to(now)
        waves = run.waves("ends", ["tank"], ["v(tank)"])
        highest, lowest = [at_reference_step(oscillator.mean_frequency(*waves["tank"], begin, end, LEAST_PERIODS))
                           for begin, end in windows]
        ends = [lowest, highest]
        table = bank_table(lowest, highest)

        # each band of lock at two levels
        bands = {}
        for reference in references:
            bands.setdefault(nearest_band(table, DIVIDE * reference), []).append(DIVIDE * reference)
        plan = {}
        for code, targets in sorted(bands.items()):
            low, high = levels_near(vpin, table[code], float(np.mean(targets)))
            change(BANK, now, code, oscillator.EDGE)
            level(now, low)
            begin = now + BANK_SETTLE
            lows = [(begin + k * BAND_READ, begin + (k + 1) * BAND_READ) for k in range(LOW_READS)]
            moved = lows[-1][1]
            level(moved, high)
            begin = moved + STEP_SETTLE
            highs = [(begin + k * BAND_READ, begin + (k + 1) * BAND_READ) for k in range(HIGH_READS)]
            plan[code] = {"lows": lows, "highs": highs, "step": moved}
            now = highs[-1][1]
        run.run_to(now)
        waves = run.waves("bands", VCO_NAMES, VCO_PROBES)

    def scaled(reading):
        return dict(reading, frequency=at_reference_step(reading["frequency"]))

    found = {"tail": tail, "ends": ends, "bands": {}, "points": {}}
    for code, windows in plan.items():
        lows, highs = [[scaled(window_reading(waves, *window)) for window in windows[key]] for key in ("lows", "highs")]
        gain, low, frequency = step_gain(lows, highs)
        moved = np.mean([reading["volts"] for reading in highs]) - low
        cvar = step_capacitance(waves, windows["lows"][-1][0], windows["step"], CHARGE_TIME, moved)
        found["bands"][code] = {"gain": gain, "low": low, "frequency": frequency, "cvar": cvar}
    for reference in references:
        code = nearest_band(table, DIVIDE * reference)
        band = found["bands"][code]
        volts = band["low"] + (DIVIDE * reference - band["frequency"]) / band["gain"]
        found["points"][reference] = {"band": code, "vctrl": volts, "held": min(max(volts, WINDOW[0]), WINDOW[1]),
                                      "kvco": band["gain"], "cvar": band["cvar"]}
    return found


# ------------------------------------------------------------------------------
# Static phase offset
# ------------------------------------------------------------------------------

def charge_per_period(t, current, period, count):
    """Mean charge (C) that current carries in a period, over the record's last count periods."""
    t, current = measure._checked(t, current)
    return measure.window_mean(t, current, t[-1] - count * period, t[-1]) * period


def zero_charge_lag(charge, first=0.0, slope=PUMP_CURRENT, tolerance=CHARGE_TOLERANCE, runs=SEARCH_RUNS):
    """Lag (s) at which charge(lag), the net charge a period, is within tolerance of zero.

    The first step uses slope (A, charge per second of lag) and every later
    one the secant through the last two runs. Returns (lag, charge, runs).
    """
    lags, charges = [first], [charge(first)]
    while abs(charges[-1]) > tolerance:
        if len(lags) >= runs:
            raise BenchError(f"no lag with the net charge within {tolerance * 1e15:g} fC after {runs} runs: "
                             f"{', '.join(f'{lag * 1e12:.2f} ps {value * 1e15:.3f} fC' for lag, value in zip(lags, charges))}")
        if len(lags) > 1 and charges[-1] != charges[-2]:
            slope = (charges[-1] - charges[-2]) / (lags[-1] - lags[-2])
        if not slope > 0:
            raise BenchError(f"the net charge does not rise with the lag (slope {slope:g} A)")
        lags.append(lags[-1] - charges[-1] / slope)
        charges.append(charge(lags[-1]))
    return lags[-1], charges[-1], len(lags)


def next_lag(lag, vctrl, next_vctrl, slope=LAG_SLOPE):
    """Start of the next lock point's search from the lag found at vctrl."""
    if not all(np.isfinite(value) for value in (lag, vctrl, next_vctrl)):
        raise BenchError(f"no search start from lag {lag} at {vctrl} V for {next_vctrl} V")
    return lag + slope * (next_vctrl - vctrl)


# ------------------------------------------------------------------------------
# PFD, pump and filter at lock
# ------------------------------------------------------------------------------

def lock_body(name, vdd, reference, lag, vctrl, cvar, periods=LOCK_PERIODS, step=STEP):
    """REF and FB at the reference with FB lag late, the PFD into the pump, the filter and the varactors (cvar).

    VCTRL and the filter's C1 start at vctrl. VSENSE carries the pump's output.
    """
    period = 1 / reference
    width = period / 2 - EDGE

    def clock(delay):
        return f"pulse(0 {vdd} {delay - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {width:.6e} {period:.6e})"

    cleared = " ".join(f"v(xpfd.{flop}.a_1283_21#)={vdd} v(xpfd.{flop}.a_1108_47#)=0" for flop in ("xffup", "xffdn"))
    return f"""
Vdd     vdd   0 {vdd}
Ven     en    0 {vdd}
Vpe     pump_en 0 {vdd}
Vpin    pin   0 0
Vref    ref_src 0 {clock(START)}
Rref    ref_src ref 100
Vfb     fb_src 0 {clock(START + lag)}
Rfb     fb_src fb 100

* same blocks in the same order in every deck, so a mismatch sample draws alike
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xpfd    vdd 0 ref fb up upb dn dnb pfd
Xcp     vdd 0 up upb dn dnb pump_en pin vpin ib_cp ib_ugb pump cp
Vsense  pump  vctrl 0
Xlpf    vctrl 0 lpf

* top-level wire loads and the varactors
Cw_fb   fb    0 10f
Cw_up   up    0 5f
Cw_upb  upb   0 5f
Cw_dn   dn    0 5f
Cw_dnb  dnb   0 5f
Cw_vc   vctrl 0 {wire_on_vctrl():.6e}
Cvar    vctrl 0 {cvar:.6e}

.ic v(vctrl)={vctrl} v(pump)={vctrl} v(xlpf.nz)={vctrl} {cleared}
.options method=trap klu
.control
save {" ".join(PROBES)}
tran {step:g} {START + periods * period:.6e} 0 {step:g}
wrdata {name}.txt {" ".join(PROBES)}
.endc
"""


def fall_time(t, v, high, low, start):
    """Longest time from a crossing of high down to the next crossing of low, for falls after start."""
    down = measure.crossings(t, v, high, "fall")
    bottom = measure.crossings(t, v, low, "fall")
    times = [bottom[bottom > edge][0] - edge for edge in down[down > start] if np.any(bottom > edge)]
    if not times:
        raise measure.MeasureError(f"no whole fall after {start * 1e9:.1f} ns")
    return max(times)


def reading(waves, reference, vdd, count=READ_PERIODS):
    """Ripple and PFD figures of a lock run over its last count periods.

    ripple is VCTRL's component at the reference (V). The PFD's figures are
    the widest UP and DN pulses and the slowest UPB fall from 80 to 20 % of VDD.
    """
    t, v = waves["vctrl"]
    period = 1 / reference
    start = t[-1] - count * period
    found = {"ripple": fundamental(t, v, period, start, count)}
    found.update({name: pulse_widths(*waves[name], vdd / 2, start).max() for name in ("up", "dn")})
    found["upb_fall"] = fall_time(*waves["upb"], 0.8 * vdd, 0.2 * vdd, start)
    return found


def lock_run(deck, name, reference, lag, vctrl, cvar):
    """Waves of one lock deck of LOCK_PERIODS at the lag."""
    # A mismatch sample once stopped on 'Timestep too small' at an REF edge,
    # so that error alone is retried at a step 10 % shorter, then longer.
    for step in (STEP, *RETRY_STEPS):
        try:
            deck.run(name, lock_body(name, deck.vdd, reference, lag, vctrl, cvar, LOCK_PERIODS, step))
            break
        except BenchError as error:
            if "Timestep too small" not in str(error) or step == RETRY_STEPS[-1]:
                raise
    return measure.read_wrdata(deck.folder / f"{name}.txt", NAMES)


def lock_point(deck, label, reference, vctrl, cvar, first=0.0):
    """The lag at which the loop holds vctrl, with the reading of the run at that lag.

    The search starts at the lag first and runs with the filter on VCTRL,
    because the pump's charge depends on the ripple it makes. With VCTRL on a source the lag came out
    4 ps later at tt (23.3 against 19.1 ps at 100 MHz), and the filter then
    drifted by 40 uV a period. Each lag has a run of its own: a run that went
    on at the next lag read 16 % of the last lag's charge a period with it
    (tt sample 2 at 102.5 MHz), which misled the search.
    Returns (lag, charge a period, runs, reading).
    """
    runs = []

    def charge(lag):
        runs.append(lock_run(deck, f"lock_{label}_{len(runs)}", reference, lag, vctrl, cvar))
        return charge_per_period(*runs[-1]["current"], 1 / reference, READ_PERIODS)

    lag, remainder, count = zero_charge_lag(charge, first)
    return lag, remainder, count, reading(runs[-1], reference, deck.vdd)


# ------------------------------------------------------------------------------
# Gain and offset of the PFD and pump pair
# ------------------------------------------------------------------------------

def pair_lags(near=PAIR_NEAR, far=PAIR_FAR):
    return (-far, -near, 0.0, near, far)


def pair_charges(deck, label, reference, vctrl, cvar, lags=None):
    """Net charge a period (C) at each lag, one lock deck a lag, read as the lag search reads it.

    Each deck starts VCTRL and the filter at vctrl and runs the filter free,
    as the search's decks do. A record that stops short of the deck's end
    would put the reading periods elsewhere, so it fails.
    """
    lags = pair_lags() if lags is None else lags
    stop = START + LOCK_PERIODS / reference
    charges = {}
    for index, lag in enumerate(lags):
        name = f"pair_{label}_{index}"
        t, current = lock_run(deck, name, reference, lag, vctrl, cvar)["current"]
        if not abs(t[-1] - stop) <= STEP:
            raise measure.MeasureError(f"{name}: the record ends at {t[-1] * 1e9:.3f} ns, not at {stop * 1e9:.3f} ns")
        charges[lag] = charge_per_period(t, current, 1 / reference, READ_PERIODS)
    return charges


def pair_figures(charges, near=PAIR_NEAR, far=PAIR_FAR):
    """Gains (A) near lock and at +-far, their ratio and the offset (s) at zero lag, from {lag: charge a period}.

    A gain is the charge's slope between the lags -x and +x. The offset is
    the charge at zero lag over the gain near lock, positive where the pair
    pumps up at zero lag.
    """
    missing = [lag for lag in pair_lags(near, far) if lag not in charges]
    if missing:
        raise BenchError(f"no lock run at the lags {', '.join(f'{lag * 1e12:g}' for lag in missing)} ps")
    values = [charges[lag] for lag in pair_lags(near, far)]
    if not all(np.isfinite(value) for value in values):
        raise measure.MeasureError(f"charges that are not finite: {values}")
    near_gain = (charges[near] - charges[-near]) / (2 * near)
    far_gain = (charges[far] - charges[-far]) / (2 * far)
    if not (near_gain > 0 and far_gain > 0):
        raise measure.MeasureError(f"the net charge does not rise with the lag ({near_gain * 1e6:.1f} uA near lock, "
                                   f"{far_gain * 1e6:.1f} uA at +-{far * 1e12:g} ps)")
    return {"near_gain": near_gain, "far_gain": far_gain, "gain_ratio": near_gain / far_gain,
            "zero_charge": charges[0.0], "offset": charges[0.0] / near_gain}


def mismatch_sample(environment):
    """Whether the run is a mismatch sample, which signoff marks by a seed."""
    return bool(environment.get("SIGNOFF_SEED"))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def label_of(reference):
    return f"{reference / 1e6:g}".replace(".", "_")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "spur" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    started, cpu = time.monotonic(), cpu_seconds()
    seconds = {}

    # VCO gain and varactors at each lock point
    vco = vco_at_lock(deck)
    lock = vco["points"]
    seconds["vco"] = (time.monotonic() - started, cpu_seconds() - cpu)

    # PFD, pump and filter held at each lock point by the lag
    lag, held = FIRST_LAG, None
    for reference, point in lock.items():
        if held is not None:
            lag = next_lag(lag, held, point["held"])
        point["lag"], point["charge"], point["runs"], point["reading"] = lock_point(
            deck, label_of(reference), reference, point["held"], point["cvar"], lag)
        lag, held = point["lag"], point["held"]
    seconds["lock"] = (time.monotonic() - started - seconds["vco"][0], cpu_seconds() - cpu - seconds["vco"][1])

    # PFD and pump gain and offset at the middle lock point
    # No row reads them in a mismatch sample, so a sample leaves out their
    # five decks and says so.
    pair = None
    if mismatch_sample(os.environ):
        print("mismatch sample: no gain and offset of the PFD and pump pair")
    else:
        if PAIR_REFERENCE not in lock:
            raise BenchError(f"no lock point at {PAIR_REFERENCE / 1e6:g} MHz for the pair's gain and offset")
        point = lock[PAIR_REFERENCE]
        pair = pair_figures(pair_charges(deck, label_of(PAIR_REFERENCE), PAIR_REFERENCE, point["held"], point["cvar"]))
    seconds["pair"] = (time.monotonic() - started - sum(wall for wall, _ in seconds.values()),
                       cpu_seconds() - cpu - sum(used for _, used in seconds.values()))

    dbc = {}
    for reference, point in lock.items():
        read = point["reading"]
        dbc[reference] = sideband_dbc(point["kvco"], read["ripple"], reference) - I_OUTPUT_DB
        label = label_of(reference)
        for name, value in (("band", point["band"]), ("vctrl_v", point["vctrl"]), ("kvco_mhz_v", point["kvco"] / 1e6),
                            ("cvar_pf", point["cvar"] * 1e12), ("lag_ps", point["lag"] * 1e12),
                            ("charge_fc", point["charge"] * 1e15), ("lock_runs", point["runs"]),
                            ("ripple_uv", read["ripple"] * 1e6),
                            ("up_width_ps", read["up"] * 1e12), ("dn_width_ps", read["dn"] * 1e12),
                            ("upb_fall_ps", read["upb_fall"] * 1e12), ("ref_dbc", dbc[reference])):
            print(f"{name}_{label} = {value:.6g}")
    key = worst(dbc)
    print(f"amp_code = {vco['tail']}")
    print(f"band_0_ghz = {vco['ends'][0] / 1e9:.6g}")
    print(f"band_15_ghz = {vco['ends'][1] / 1e9:.6g}")
    print(f"kvco_mhz_v = {lock[key]['kvco'] / 1e6:.6g}")
    print(f"ripple_uv = {lock[key]['reading']['ripple'] * 1e6:.6g}")
    print(f"lag_ps = {lock[key]['lag'] * 1e12:.6g}")
    print(f"ref_vco_dbc = {dbc[key] + I_OUTPUT_DB:.6g}")
    print(f"ref_dbc = {dbc[key]:.6g}")
    if pair is not None:
        print(f"pair_gain_near_ua = {pair['near_gain'] * 1e6:.6g}")
        print(f"pair_gain_far_ua = {pair['far_gain'] * 1e6:.6g}")
        print(f"pair_gain_ratio = {pair['gain_ratio']:.6g}")
        print(f"pair_charge_zero_fc = {pair['zero_charge'] * 1e15:.6g}")
        print(f"pair_offset_ps = {pair['offset'] * 1e12:.6g}")
    for name, (wall, used) in seconds.items():
        print(f"run_{name}_s = {wall:.1f}")
        print(f"cpu_{name}_s = {used:.1f}")
    print(f"run_total_s = {time.monotonic() - started:.1f}")
    print(f"cpu_total_s = {cpu_seconds() - cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
