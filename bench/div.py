#!/usr/bin/env python3
# ==============================================================================
# div.py : divider range, quadrature and load bias at the VCO swing
# ==============================================================================
"""Usage: div.py [--corner tt] [--out DIR]"""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import corner, measure, staircase  # noqa: E402
from bench.deck import ROOT, BenchError, Deck  # noqa: E402
from bench.vco import iq_phase, other_end  # noqa: E402
from model.design import held_code  # noqa: E402

CENTRE = 3.2e9
# A failing band can lie inside the range (4.2 GHz at fast, 1.0 to 1.13 GHz at tt,
# 1.0 to 1.05 GHz at slow) and 4.0 and 4.4 GHz both passed at fast, so the walks
# step by 0.3 GHz from the limits to the ends seen so far.
BELOW = (2.8e9, 2.5e9, 2.2e9, 1.9e9, 1.6e9, 1.3e9, 1.0e9, 0.8e9, 0.6e9, 0.45e9, 0.3e9)
ABOVE = (3.6e9, 3.9e9, 4.2e9, 4.5e9, 4.8e9, 5.4e9, 6.0e9, 6.6e9, 7.2e9)

# Near both ends of the range, passes and fails alternate from one tone to the
# next 25 to 50 MHz away (tt and slow), so the ends are closed to 50 MHz.
RESOLUTION = 50e6
SOURCE_OHMS = 15
STEPS_PER_CYCLE = 50
RETRY_STEPS_PER_CYCLE = (50, 55, 45)
COUNT_CYCLES = 32
PERIOD_SPREAD = 0.25
PERIOD_DRIFT = 2e-3
IQ_CYCLES = 20

# From the kick, both outputs kept every period within the spread after 0.6 ns
# at 3.2 GHz, 0.9 ns at 0.75 GHz, 1.0 ns at 4.2 GHz and 0.8 ns at 7.2 GHz (tt).
SETTLE = 2e-9

# The I-to-Q phase still drifts after the kick: 90.43, 90.36 and 90.25 deg read
# from 2, 5 and 10 ns (tt), so the reading keeps its 10 ns. Against 100 steps a
# cycle, 50 moved it by under 0.005 deg.
IQ_STEPS_PER_CYCLE = 50
IQ_SETTLE = 10e-9
PROBES = ("xdiv2.xmaster.gload", "xdiv2.xmaster_gload")


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

def divider_circuit(vdd, common, amplitude, frequency=CENTRE):
    """The divider between ideal tank sides and the top level's loads on its outputs.

    Every divider run carries this same text and sets its tones with alter,
    so the header's seed gives one mismatch sample the same devices in each run.
    """
    return f"""
Vdd     vdd   0 {vdd}
Ven     en    0 {vdd}
Vbyp    byp   0 0
Vsel    sel   0 0
Vstop   stop  0 0
Vckp    ckp_src 0 sin({common} {amplitude} {frequency} 0 0 0)
Vckn    ckn_src 0 sin({common} {amplitude} {frequency} 0 0 180)
Rckp    ckp_src ckp {SOURCE_OHMS}
Rckn    ckn_src ckn {SOURCE_OHMS}

Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xdiv2   vdd 0 ckp ckn ib_div ip in qp qn div2
Xc2c_i  vdd 0 ip in ib_c2c clk_ip clk_in cml2cmos
Xc2c_q  vdd 0 qp qn ib_c2c clk_qp clk_qn cml2cmos
Xdiv16  vdd 0 clk_ip fb tspc_div16
Xdum_in vdd 0 clk_in tspc_dummy
Xdum_qp vdd 0 clk_qp tspc_dummy
Xdum_qn vdd 0 clk_qn tspc_dummy
Xsw     vdd 0 clk_ip clk_in clk_qp clk_qn byp sel stop sw_ip sw_in sw_qp sw_qn clksw
Xbuf_ip vdd 0 sw_ip oip outbuf
Xbuf_in vdd 0 sw_in oin outbuf
Xbuf_qp vdd 0 sw_qp oqp outbuf
Xbuf_qn vdd 0 sw_qn oqn outbuf

* phase lines, 200 fF each
Xl_ip   oip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_in   oin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qp   oqp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qn   oqn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* top-level wire loads
Cw_ckp     ckp    0  15f
Cw_ckn     ckn    0  15f
Cw_ip      ip     0  5f
Cw_in      in     0  5f
Cw_qp      qp     0  5f
Cw_qn      qn     0  5f
Cw_clk_ip  clk_ip 0  8f
Cw_clk_in  clk_in 0  8f
Cw_clk_qp  clk_qp 0  8f
Cw_clk_qn  clk_qn 0  8f
Cw_fb      fb     0  10f
Cw_sw_ip   sw_ip  0  5f
Cw_sw_in   sw_in  0  5f
Cw_sw_qp   sw_qp  0  5f
Cw_sw_qn   sw_qn  0  5f

* The ring starts balanced and a symmetric drive can leave it there, so one pulse tips it.
Ikick   0 ip pulse(0 50u 50p 10p 10p 200p)
.options method=trap
"""


def tone(common, amplitude, frequency):
    return [f"alter @vckp[sin] = [ {common} {amplitude} {frequency} 0 0 0 ]",
            f"alter @vckn[sin] = [ {common} {amplitude} {frequency} 0 0 180 ]"]


def count_window(frequency):
    """(start, stop) of the counted cycles: SETTLE rounded up to whole cycles, then COUNT_CYCLES."""
    period = 1 / frequency
    start = np.ceil(SETTLE / period - 1e-9) * period
    return start, start + COUNT_CYCLES * period


def sweep_body(name, vdd, common, amplitude, frequencies, steps_per_cycle=STEPS_PER_CYCLE):
    """One tone after another, each written from its settle to its own file."""
    lines = ["save v(clk_ip) v(clk_qp)"]
    for number, frequency in enumerate(frequencies):
        step = 1 / frequency / steps_per_cycle
        start, stop = count_window(frequency)
        lines += tone(common, amplitude, frequency)
        lines += [f"tran {step:.6e} {stop:.6e} {start - 2 * step:.6e} {step:.6e}",
                  f"wrdata {name}_{number}.txt v(clk_ip) v(clk_qp)", "destroy all"]
    return divider_circuit(vdd, common, amplitude) + ".control\n" + "\n".join(lines) + "\n.endc\n"


def centre_window():
    period = 1 / CENTRE
    return IQ_SETTLE, IQ_SETTLE + (2 * IQ_CYCLES + 4) * period


def centre_body(vdd, common, amplitude, probe):
    step = 1 / CENTRE / IQ_STEPS_PER_CYCLE
    start, stop = centre_window()
    probes = f"v(clk_ip) v(clk_qp) v(ckp) v(ckn) v(vdd) v({probe}) v(ip) v(in) v(qp) v(qn)"
    lines = [f"save {probes}", f"tran {step:.6e} {stop:.6e} {start - 2 * step:.6e} {step:.6e}", f"wrdata centre.txt {probes}"]
    return divider_circuit(vdd, common, amplitude) + ".control\n" + "\n".join(lines) + "\n.endc\n"


def subcircuit(text, name):
    """Body lines of one subcircuit of a netlist, lower case; an error if it is missing."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends\b", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match[1].lower()


def load_gate_probe(text):
    """Node of the master latch's PMOS load gate, hierarchical or flattened by extraction."""
    body = subcircuit(text, "div2")
    if re.search(r"(?<![\w.])xmaster_gload(?![\w.])", body):
        return PROBES[1]
    master = re.search(r"(?m)^xmaster\s.*?(\S+)\s*$", body)
    if master and re.search(r"(?<![\w.])gload(?![\w.])", subcircuit(text, master[1])):
        return PROBES[0]
    raise BenchError("the divider's netlist has neither xmaster.gload nor xmaster_gload")


# ------------------------------------------------------------------------------
# Division
# ------------------------------------------------------------------------------

def divides(edges, period, start, cycles=COUNT_CYCLES, spread=PERIOD_SPREAD, drift=PERIOD_DRIFT):
    """Whether rising edges between start and cycles input periods later are the input over 2.

    Every output period must lie within spread input periods of two, and
    their mean within drift (relative) of two, so a ring that runs free near
    the right frequency or skips now and then fails.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edges must be finite rising times")
    if not (period > 0 and np.isfinite(period)) or cycles < 4 or cycles % 2:
        raise measure.MeasureError("a positive period and an even count of 4 or more cycles are needed")
    inside = edges[(edges >= start) & (edges <= start + cycles * period)]
    if inside.size < cycles // 2:
        return False
    outputs = np.diff(inside)
    mean = (inside[-1] - inside[0]) / outputs.size
    return bool(np.all(np.abs(outputs - 2 * period) <= spread * period) and abs(mean / (2 * period) - 1) <= drift)


def both_divide(waves, frequency, level, start):
    """Whether the I and the Q converter outputs are both the input over 2."""
    return all(divides(measure.crossings(*waves[name], level, "rise"), 1 / frequency, start) for name in ("i", "q"))


def halves(bracket):
    """Midpoint of an end's (pass, fail) bracket, or None once it is closed or at the sweep's end."""
    passing, failing = bracket
    if failing is None or abs(failing - passing) <= RESOLUTION:
        return None
    return (passing + failing) / 2


def narrowed(bracket, point, passed):
    """The end's bracket after a run at point inside it."""
    passing, failing = bracket
    if not min(passing, failing) < point < max(passing, failing):
        raise measure.MeasureError(f"{point / 1e9:g} GHz is outside the bracket")
    return (point, failing) if passed else (passing, point)


# ------------------------------------------------------------------------------
# Quadrature and load bias
# ------------------------------------------------------------------------------

def iq_degrees(t, i, q, level, start, cycles=IQ_CYCLES):
    """Mean delay from each I rising edge to the next Q rising edge after start, in degrees of I."""
    i_edges = measure.crossings(t, i, level, "rise")
    q_edges = measure.crossings(t, q, level, "rise")
    i_edges = i_edges[i_edges >= start][:cycles + 1]
    return iq_phase(i_edges, q_edges[q_edges >= start], cycles)


def phase_levels(t, clock, value, start):
    """Value in the clock's high and low halves after start.

    Returns the mean over the high halves, the mean over the low halves, the
    least of the high halves' peaks and the most of the low halves' troughs.
    The halves run between the clock's zero crossings, and only whole ones count.
    """
    t, clock = measure._checked(t, clock)
    _, value = measure._checked(t, value)
    rise = measure.crossings(t, clock, 0.0, "rise")
    fall = measure.crossings(t, clock, 0.0, "fall")
    edges = sorted([(time, True) for time in rise[rise >= start]] + [(time, False) for time in fall[fall >= start]])
    means, extremes = {True: [], False: []}, {True: [], False: []}
    for (begin, rising), (end, _) in zip(edges[:-1], edges[1:]):
        inside = (t > begin) & (t < end)
        if inside.sum() < 3:
            raise measure.MeasureError(f"fewer than 3 time points in the clock half at {begin * 1e9:.3f} ns")
        means[rising].append(measure.window_mean(t, value, begin, end))
        extremes[rising].append(value[inside].max() if rising else value[inside].min())
    if len(means[True]) < 2 or len(means[False]) < 2:
        raise measure.MeasureError("fewer than two whole clock halves of each sign")
    return (float(np.mean(means[True])), float(np.mean(means[False])), float(min(extremes[True])),
            float(max(extremes[False])))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def swing(deck, temp):
    """AMP's held code at the corner and at the other temperature end, and the lesser of their swings here.

    Returns (code here, code at the other end, differential peak (V), tank common mode (V)).
    """
    here = staircase.staircase(deck, "amplitude", temp=temp, common=True)
    there = staircase.staircase(deck, "amplitude_other", temp=other_end(temp))
    return held_swing(here, there)


def held_swing(here, there):
    """(code here, code at the other end, swing, common mode) of the held code with less swing here.

    here holds (swing, margin, common mode) and there (swing, margin) for
    each tail code. AMP keeps the code that it chose at start-up, perhaps at
    the other temperature end, so the divider must work with either code here.
    """
    if len(here) != 8 or len(there) != 8 or any(len(entry) != 3 for entry in here) or \
            any(len(entry) < 2 for entry in there):
        raise measure.MeasureError("swing, margin and common mode for each of the 8 tail codes are needed here")
    code = held_code([entry[1] for entry in here])
    code_other = held_code([entry[1] for entry in there])
    level = min(here[code], here[code_other], key=lambda entry: entry[0])
    return code, code_other, level[0], level[2]


def sweep(deck, name, common, amplitude, frequencies):
    """Whether the divider divides at each frequency, from one ngspice run.

    A run that stops on 'Timestep too small' (seen at fast on a tone at the
    start of its transient) is run again a tone at a time, and a tone that
    stops again is retried at 10 % more, then 10 % fewer steps a cycle.
    """
    try:
        deck.run(name, sweep_body(name, deck.vdd, common, amplitude, frequencies))
        files = {frequency: deck.folder / f"{name}_{number}.txt" for number, frequency in enumerate(frequencies)}
    except BenchError as error:
        if "Timestep too small" not in str(error):
            raise
        files = {}
        for number, frequency in enumerate(frequencies):
            single = f"{name}_tone{number}"
            for attempt, steps in enumerate(RETRY_STEPS_PER_CYCLE):
                try:
                    deck.run(single, sweep_body(single, deck.vdd, common, amplitude, [frequency], steps))
                    break
                except BenchError as again:
                    if "Timestep too small" not in str(again) or attempt == len(RETRY_STEPS_PER_CYCLE) - 1:
                        raise
            files[frequency] = deck.folder / f"{single}_0.txt"
    result = {}
    for frequency, path in files.items():
        waves = measure.read_wrdata(path, ["i", "q"])
        result[frequency] = both_divide(waves, frequency, deck.vdd / 2, count_window(frequency)[0])
    return result


def centre(deck, common, amplitude, probe):
    """Division, I-to-Q phase and the master's load source-gate voltage per clock phase at CENTRE.

    The phase is (converter outputs, divider outputs), the second from the
    differential zero crossings.
    """
    deck.run("centre", centre_body(deck.vdd, common, amplitude, probe))
    waves = measure.read_wrdata(deck.folder / "centre.txt", ["i", "q", "ckp", "ckn", "vdd", "gload", "ip", "in", "qp", "qn"])
    start, _ = centre_window()
    level = deck.vdd / 2
    t = waves["i"][0]
    passed = both_divide(waves, CENTRE, level, start)
    phase = (float("nan"), float("nan"))
    if passed:
        phase = (iq_degrees(t, waves["i"][1], waves["q"][1], level, start),
                 iq_degrees(t, waves["ip"][1] - waves["in"][1], waves["qp"][1] - waves["qn"][1], 0.0, start))
    clock = waves["ckp"][1] - waves["ckn"][1]
    loads = phase_levels(t, clock, waves["vdd"][1] - waves["gload"][1], start)
    return passed, phase, loads


def next_tone(walk, bracket):
    """The side's next tone: the next of its walk while every tone so far passed, else the bracket's midpoint."""
    passing, failing = bracket
    if failing is None:
        beyond = [tone for tone in walk if abs(tone - CENTRE) > abs(passing - CENTRE)]
        return beyond[0] if beyond else None
    return halves(bracket)


def search(run):
    """Each end's (pass, fail) bracket of the range around CENTRE; a fail of None marks the sweep's end.

    Each side walks out from CENTRE through its tones until one fails, then
    bisects that step. run(name, tones) gives whether each tone divides, and
    gets the next tone of both sides at once.
    """
    walks = {"low": BELOW, "high": ABOVE}
    ends = {"low": (CENTRE, None), "high": (CENTRE, None)}
    rounds = 0
    while True:
        tones = {side: next_tone(walks[side], bracket) for side, bracket in ends.items()}
        tones = {side: tone for side, tone in tones.items() if tone is not None}
        if not tones:
            return ends
        passed = run(f"tones_{rounds}", list(tones.values()))
        if set(passed) != set(tones.values()):
            raise measure.MeasureError(f"the run gave {sorted(passed)} for the tones {sorted(tones.values())}")
        for side, tone in tones.items():
            passing, failing = ends[side]
            if failing is None:
                ends[side] = (tone, None) if passed[tone] else (passing, tone)
            else:
                ends[side] = narrowed(ends[side], tone, passed[tone])
        rounds += 1


def divide_range(deck, common, amplitude):
    return search(lambda name, tones: sweep(deck, name, common, amplitude, tones))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    temp = float(os.environ.get("SIGNOFF_TEMP") or corner.corners()[args.corner]["temp"])
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "div" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    probe = load_gate_probe(deck.circuit)
    seconds = {}
    started = time.monotonic()

    code, code_other, peak, common = swing(deck, temp)
    amplitude = peak / 2
    seconds["swing"] = time.monotonic() - started

    # A mismatch sample serves the quadrature row alone, so it runs the centre
    # tone only; the range rows are judged on the nominal run.
    begun = time.monotonic()
    ranges = {}
    passed, phase, loads = centre(deck, common, amplitude, probe)
    if not passed:
        raise BenchError(f"no division by 2 at {CENTRE / 1e9:g} GHz")
    if os.environ.get("SIGNOFF_SEED"):
        print("mismatch sample: centre tone only, no range sweep")
    else:
        ends = divide_range(deck, common, amplitude)
        (low, low_fail), (high, high_fail) = ends["low"], ends["high"]
        ranges = {"f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9,
                  "low_at_sweep_end": int(low_fail is None), "high_at_sweep_end": int(high_fail is None)}
        # first failing frequency beyond each end, where the sweep found one
        ranges.update({f"f_{side}_fail_ghz": bracket[1] / 1e9 for side, bracket in ends.items() if bracket[1] is not None})
    seconds["range"] = time.monotonic() - begun

    track, hold, track_peak, hold_trough = loads
    phase, phase_cml = phase
    figures = {
        "temp_c": temp,
        "amp_code": code,
        "amp_code_other_end": code_other,
        "swing_v": peak,
        "common_v": common,
        **ranges,
        "iq_deg": phase,
        "quad_err_deg": abs(phase - 90),
        "iq_cml_deg": phase_cml,
        "load_vsg_track_v": track,
        "load_vsg_hold_v": hold,
        "load_vsg_track_peak_v": track_peak,
        "load_vsg_hold_trough_v": hold_trough,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in seconds.items():
        print(f"run_{name}_s = {value:.1f}")
    print(f"run_total_s = {time.monotonic() - started:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
