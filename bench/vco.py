#!/usr/bin/env python3
# ==============================================================================
# vco.py : VCO bands, gain, hold margin, swing and quadrature
# ==============================================================================
"""Usage: vco.py [--corner tt] [--temp -40] [--out DIR] [--plot]"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import corner, measure, oscillator  # noqa: E402
from bench.deck import ROOT, BenchError, Deck  # noqa: E402
from model.design import DIVIDE, REFERENCES, WINDOW, held_code, nearest_band  # noqa: E402,F401

TEMPERATURE_ENDS = (-40, 125)
RAMP = (WINDOW[0] - 0.06, WINDOW[1] + 0.06)
GRID_STEP = 0.05
FIT_SPAN = 0.04
PUSH = 0.05
PUSH_EDGE = 1e-9
PUSH_SETTLE = 300e-9
PUSH_READ = 8e-9
IQ_STEP = 6e-12
IQ_SETTLE = 200e-9
IQ_CYCLES = 20
IQ_TAIL = 4
IQ_LOWEST = 2.5e9
OFF_NODES = ("xvco.xb3a.sp", "xvco.xb3a.sn")


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def grid(step=GRID_STEP):
    count = int(round((WINDOW[1] - WINDOW[0]) / step))
    return WINDOW[0] + step * np.arange(count + 1)


def frequency_at(volts, frequency, where, span=FIT_SPAN):
    """Frequency at VCTRL = where from a straight line through the periods within span of it."""
    volts, frequency = np.asarray(volts, float), np.asarray(frequency, float)
    if volts.shape != frequency.shape or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError("VCTRL and frequency must be equal finite arrays")
    near = np.abs(volts - where) <= span
    if near.sum() < 3 or np.ptp(volts[near]) < span / 2:
        raise measure.MeasureError(f"too few periods near {where:.3f} V (measured {volts.min():.3f} to {volts.max():.3f} V)")
    slope, offset = np.polyfit(volts[near], frequency[near], 1)
    return slope * where + offset


def curve(band, points=None):
    """The band's frequency on the window's grid."""
    points = grid() if points is None else points
    return np.array([frequency_at(band.volts, band.frequency, where) for where in points])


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


def swing_at(band, where, span=FIT_SPAN):
    """Mean differential peak of the periods within span of VCTRL = where."""
    near = np.abs(band.volts - where) <= span
    if near.sum() < 2:
        raise measure.MeasureError(f"too few periods near {where:.3f} V")
    return float(band.swing[near].mean())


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


def iq_body(vdd, code, tail, vctrl, temp):
    bank = oscillator.levels(vdd, code, 4)
    amp = oscillator.levels(vdd, tail, 3)
    stop = IQ_SETTLE + (IQ_CYCLES + 2) / (IQ_LOWEST / 2)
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


def quadrature(deck, code, tail, vctrl, temp):
    """I-to-Q phase (degrees) over the last IQ_CYCLES I periods of the run.

    The phase settles after start-up with a time constant near 55 ns (6 deg
    high at 40 ns, 0.3 deg at 200 ns, at tt and -40 C), so it is read only
    after IQ_SETTLE. The run is long enough for the cycles at IQ_LOWEST.
    """
    deck.run("iq", iq_body(deck.vdd, code, tail, vctrl, temp))
    waves = measure.read_wrdata(deck.folder / "iq.txt", ["i", "q"])
    edges = {name: measure.crossings(*waves[name], deck.vdd / 2, "rise") for name in waves}
    edges = {name: found[found > IQ_SETTLE] for name, found in edges.items()}
    return iq_phase(edges["i"], edges["q"], IQ_CYCLES)


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

def supply_step(low, high, change, levels):
    """PWL of a source at levels(low) that steps to levels(high) at change."""
    return f"pwl(0 {levels(low)} {change:.6e} {levels(low)} {change + PUSH_EDGE:.6e} {levels(high)})"


def pushing_times():
    """(change, (begin, end) at the lower supply, (begin, end) at the upper)."""
    change = oscillator.SETTLE + PUSH_READ
    return change, (oscillator.SETTLE, change), (change + PUSH_SETTLE, change + PUSH_SETTLE + PUSH_READ)


def pushing_body(vdd, code, tail, vctrl, temp):
    low, high = vdd * (1 - PUSH), vdd * (1 + PUSH)
    change, _, (_, stop) = pushing_times()
    bank = [supply_step(low, high, change, lambda supply, bit=bit: supply * (code >> bit & 1)) for bit in (3, 2, 1, 0)]
    amp = [supply_step(low, high, change, lambda supply, bit=bit: supply * (tail >> bit & 1)) for bit in (2, 1, 0)]
    runs = [oscillator.temperature_line(temp), "save v(tank)",
            f"tran {oscillator.FREQUENCY_STEP} {stop:.6e} 0 {oscillator.FREQUENCY_STEP}", "wrdata pushing.txt v(tank)"]
    circuit = oscillator.oscillator_circuit(vdd, vctrl, amp, bank, supply=supply_step(low, high, change, lambda supply: supply))
    return circuit + ".control\n" + "\n".join(runs) + "\n.endc\n"


def pushing(deck, code, tail, vctrl, temp):
    """dF/dVDD (Hz/V) over VDD +-5 % with the codes' levels following VDD.

    One run settles at the lower supply, steps to the upper and settles again,
    so both readings see the gates' reference recovered from start-up. After
    the step the frequency still creeps up at the end of PUSH_SETTLE, by 1.4
    MHz in the last 50 ns at tt and -40 C with a time constant near 270 ns,
    so the figure reads high in magnitude (about -104 MHz/V there, against
    about -63 MHz/V extrapolated to the end of the creep).
    """
    deck.run("pushing", pushing_body(deck.vdd, code, tail, vctrl, temp))
    t, tank = measure.read_wrdata(deck.folder / "pushing.txt", ["tank"])["tank"]
    _, lower, upper = pushing_times()
    low, high = (oscillator.mean_frequency(t, tank, *window) for window in (lower, upper))
    return (high - low) / (2 * PUSH * deck.vdd)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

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
    args = parser.parse_args()

    temp = args.temp
    if temp is None:
        temp = float(os.environ.get("SIGNOFF_TEMP") or corner.corners()[args.corner]["temp"])
    other = other_end(temp)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "vco" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    vdd, vpin = deck.vdd, deck.vdd / 2
    seconds = {}
    started = time.monotonic()

    # Two ngspice runs at a time. The quadrature deck needs no result of the
    # others, so it runs at AMP's bank and A = 100 beside the amplitude sweep.
    with ThreadPoolExecutor(2) as pool:
        iq = pool.submit(timed, seconds, "iq", quadrature, deck, oscillator.AMP_BANK, IQ_TAIL, vpin, temp)

        # tail code that AMP holds at this temperature
        levels = pool.submit(timed, seconds, "amplitude", oscillator.amplitude_sweep, deck, "amplitude",
                             temp=temp, margin=True).result()
        tail = held_code([margin for _, _, margin in levels])

        # every band at this temperature, in one run beside the quadrature deck
        bands = timed(seconds, "bands", oscillator.band_sweep, deck, "bands", range(16), tail=tail, start=RAMP[0],
                      stop=RAMP[1], temp=temp, lowest=OFF_NODES)
        tables = {code: curve(band) for code, band in bands.items()}
        at_vpin = {code: frequency_at(band.volts, band.frequency, vpin) for code, band in bands.items()}
        chosen = {reference: nearest_band(at_vpin, DIVIDE * reference) for reference in REFERENCES}
        code = chosen[100e6]
        points = grid()
        lock = control_for(points, tables[code], DIVIDE * 100e6)
        held_lock = min(max(lock, WINDOW[0]), WINDOW[1])

        # pushing, the longest, then held bands at the other end and down ramp
        push = pool.submit(timed, seconds, "pushing", pushing, deck, code, tail, held_lock, temp)
        far = pool.submit(timed, seconds, "other_end", oscillator.band_sweep, deck, "other_end", sorted(set(chosen.values())),
                          tail=tail, start=RAMP[0], stop=RAMP[1], temp=other)
        down = pool.submit(timed, seconds, "down", oscillator.band_sweep, deck, "down", [code], tail=tail,
                           start=RAMP[1], stop=RAMP[0], temp=temp)
        far_bands, down, push, phase = far.result(), down.result()[code], push.result(), iq.result()

    far_tables = {band: curve(periods) for band, periods in far_bands.items()}
    margins = {reference: window_margin(control_for(points, far_tables[band], DIVIDE * reference))
               for reference, band in chosen.items()}
    far_lock = min(max(control_for(points, far_tables[code], DIVIDE * 100e6), WINDOW[0]), WINDOW[1])
    ranges = {band: (row.min(), row.max()) for band, row in tables.items()}
    slopes = np.concatenate([local_kvco(points, row) for row in tables.values()])
    switch = min(band.lowest[node] for band_code, band in bands.items() if not band_code >> 3 & 1 for node in OFF_NODES)

    write_curves(folder / "tuning.csv", tables)
    if args.plot:
        plot(folder / "tuning.png", tables, f"VCO bands, schematic, {args.corner}, {temp:g} C")

    figures = {
        "temp_c": temp,
        "other_temp_c": other,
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
        "swing_v": swing_at(bands[code], lock),
        "swing_hold_v": swing_at(far_bands[code], far_lock),
        "iq_phase_deg": phase,
        "iq_err_deg": abs(phase - 90),
        "cvar_low_pf": oscillator.capacitance(bands[code], down, WINDOW[0]) * 1e12,
        "cvar_high_pf": oscillator.capacitance(bands[code], down, WINDOW[1]) * 1e12,
    }
    for reference, band in chosen.items():
        label = f"{reference / 1e6:g}".replace(".", "_")
        print(f"band_{label}_code = {band}")
        print(f"hold_margin_{label}_mv = {margins[reference] * 1e3:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in seconds.items():
        print(f"run_{name}_s = {value:.1f}")
    print(f"run_total_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
