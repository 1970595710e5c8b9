#!/usr/bin/env python3
# ==============================================================================
# spur.py : reference spur from the PFD, pump and filter at lock
# ==============================================================================
"""Usage: spur.py [--corner tt] [--out DIR]"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, oscillator  # noqa: E402
from bench.characterise import pulse_widths  # noqa: E402
from bench.deck import ROOT, BenchError, Deck  # noqa: E402
from model.design import DIVIDE, REFERENCES, WINDOW, held_code, nearest_band  # noqa: E402
from bench.vco import RAMP, control_for, curve, frequency_at, grid, local_kvco  # noqa: E402
from model.fit import wire_on_vctrl  # noqa: E402

# lock decks
# At tt the ripple's fundamental is settled from the second period and the charge
# a period is within 0.02 fC of its final value after five.
STEP             = 5e-12
RETRY_STEPS      = (4.5e-12, 5.5e-12)
EDGE             = 100e-12
START            = 2e-9
LOCK_PERIODS     = 6
CHARGE_PERIODS   = 2
READ_PERIODS     = 4
PROBES           = ["i(vsense)", "v(vctrl)", "v(up)", "v(dn)", "v(upb)"]
NAMES            = ["current", "vctrl", "up", "dn", "upb"]

# lag search
# The first step assumes the charge's slope against the lag, 270 uA at tt and
# 100 MHz (the 200 uA pump with the PFD's gain near lock). A residual of 0.1 fC
# is a lag error near 0.4 ps and moves VCTRL by about 3 uV a period.
SEARCH_RUNS      = 6
CHARGE_TOLERANCE = 0.1e-15
PUMP_CURRENT     = 270e-6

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


def gain_at(points, frequencies, volts):
    """Local gain (Hz/V) of the grid step that holds volts; the end steps hold the window's edges."""
    slopes = local_kvco(points, frequencies)
    if not points[0] <= volts <= points[-1]:
        raise measure.MeasureError(f"{volts:.3f} V is outside the grid {points[0]:.3f} to {points[-1]:.3f} V")
    return float(slopes[min(int(np.searchsorted(points, volts, side="right")) - 1, slopes.size - 1)])


def worst(points):
    """Key of the highest sideband among {key: dBc}."""
    if not points:
        raise measure.MeasureError("no lock point to judge")
    if not all(np.isfinite(value) for value in points.values()):
        raise measure.MeasureError(f"sidebands that are not finite: {points}")
    return max(points, key=lambda key: points[key])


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


# ------------------------------------------------------------------------------
# PFD, pump and filter at lock
# ------------------------------------------------------------------------------

def lock_body(name, vdd, reference, lag, vctrl, cvar, periods, step=STEP):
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
.options method=trap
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


def lock_point(deck, label, reference, vctrl, cvar):
    """The lag at which the loop holds vctrl, with the reading of the run at that lag.

    The search runs with the filter on VCTRL, because the pump's charge
    depends on the ripple it makes. With VCTRL on a source the lag came out
    4 ps later at tt (23.3 against 19.1 ps at 100 MHz), and the filter then
    drifted by 40 uV a period. Returns (lag, charge a period, runs, reading).
    """
    runs = []

    def charge(lag):
        name = f"lock_{label}_{len(runs)}"
        # A mismatch sample once stopped on 'Timestep too small' at an REF edge,
        # so that error alone is retried at a step 10 % shorter, then longer.
        for step in (STEP, *RETRY_STEPS):
            try:
                deck.run(name, lock_body(name, deck.vdd, reference, lag, vctrl, cvar, LOCK_PERIODS, step))
                break
            except BenchError as error:
                if "Timestep too small" not in str(error) or step == RETRY_STEPS[-1]:
                    raise
        runs.append(measure.read_wrdata(deck.folder / f"{name}.txt", NAMES))
        return charge_per_period(*runs[-1]["current"], 1 / reference, CHARGE_PERIODS)

    lag, remainder, count = zero_charge_lag(charge)
    return lag, remainder, count, reading(runs[-1], reference, deck.vdd)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def label_of(reference):
    return f"{reference / 1e6:g}".replace(".", "_")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "spur" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    vpin = deck.vdd / 2
    started = time.monotonic()
    seconds = {}

    # VCO gain and varactors at each lock point
    levels = oscillator.amplitude_sweep(deck, "amplitude", margin=True)
    tail = held_code([margin for _, _, margin in levels])
    bands = oscillator.band_sweep(deck, "bands", range(16), tail=tail, start=RAMP[0], stop=RAMP[1])
    points = grid()
    at_vpin = {code: frequency_at(band.volts, band.frequency, vpin) for code, band in bands.items()}
    lock = {}
    for reference in REFERENCES:
        code = nearest_band(at_vpin, DIVIDE * reference)
        table = curve(bands[code])
        volts = control_for(points, table, DIVIDE * reference)
        held = min(max(volts, WINDOW[0]), WINDOW[1])
        lock[reference] = {"band": code, "vctrl": volts, "held": held, "kvco": gain_at(points, table, held)}

    codes = sorted({point["band"] for point in lock.values()})
    down = oscillator.band_sweep(deck, "down", codes, tail=tail, start=RAMP[1], stop=RAMP[0])
    for point in lock.values():
        point["cvar"] = oscillator.capacitance(bands[point["band"]], down[point["band"]], point["held"])
    seconds["vco"] = time.monotonic() - started

    # PFD, pump and filter held at each lock point by the lag
    with ThreadPoolExecutor(2) as pool:
        found = {reference: pool.submit(lock_point, deck, label_of(reference), reference, point["held"], point["cvar"])
                 for reference, point in lock.items()}
        for reference, future in found.items():
            point = lock[reference]
            point["lag"], point["charge"], point["runs"], point["reading"] = future.result()
    seconds["lock"] = time.monotonic() - started - seconds["vco"]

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
    print(f"amp_code = {tail}")
    print(f"kvco_mhz_v = {lock[key]['kvco'] / 1e6:.6g}")
    print(f"ripple_uv = {lock[key]['reading']['ripple'] * 1e6:.6g}")
    print(f"lag_ps = {lock[key]['lag'] * 1e12:.6g}")
    print(f"ref_vco_dbc = {dbc[key] + I_OUTPUT_DB:.6g}")
    print(f"ref_dbc = {dbc[key]:.6g}")
    for name, value in seconds.items():
        print(f"run_{name}_s = {value:.1f}")
    print(f"run_total_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
