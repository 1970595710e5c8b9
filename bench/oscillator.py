# ==============================================================================
# oscillator.py : the VCO with its loads, swept over band and VCTRL
# ==============================================================================

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure  # noqa: E402
from bench.deck import values  # noqa: E402
from model.design import WINDOW  # noqa: E402,F401

SETTLE = 200e-9
HOLD = 15e-9
EDGE = 50e-12
RETURN = 2e-9
RAMP_TIME = 20e-9
FREQUENCY_STEP = 6e-12
DWELL = 8e-9
AMP_BANK = 8
AMP_START_UP = 12e-9


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

def levels(vdd, code, bits):
    """Levels of a code's bits, most significant first."""
    return [vdd * (code >> bit & 1) for bit in reversed(range(bits))]


# The loop filter's zero resistor and C2, as drawn in the lpf cell
FILTER_HOLD = """Vctl    nz 0 {vctrl}
Xrz     vctrl nz 0 sky130_fd_pr__res_high_po w=1.41 l=51
Xc2     vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
"""


# The operating point search starts the IB reference's resistor node near its
# 0.52 V. res_xhigh_po's voltage coefficient gives a second solution with that
# node at about 37 kV, which the search found at tt, 125 C with mismatch
# sample 1, and the transient then stopped on 'Timestep too small'.
IA_NODESET = 0.5


def oscillator_circuit(vdd, vctrl, tail, bank=0, kick=0.2, supply=None, filtered=False):
    """The VCO with the divider, converters, amplitude detector and bias that load and feed it.

    vctrl is the VCTRL source's value; tail and bank are codes or lists of
    source values (A2 to A0, B3 to B0) when a run steps them. supply, if
    given, is the value of the VDD and EN sources. kick (V) is the tank's
    starting offset on each side. filtered holds VCTRL as the loop does, the
    source in the place of C1 behind the zero resistor, with C2 on VCTRL.
    """
    sources = tail if isinstance(tail, list) else levels(vdd, tail, 3)
    bank_levels = bank if isinstance(bank, list) else levels(vdd, bank, 4)
    supply = vdd if supply is None else supply
    hold = FILTER_HOLD.format(vctrl=vctrl) if filtered else f"Vctl    vctrl 0 {vctrl}\n"
    return f"""
Vdd     vdd 0 {supply}
Ven     en  0 {supply}
{hold}Vb3 b3 0 {bank_levels[0]}
Vb2 b2 0 {bank_levels[1]}
Vb1 b1 0 {bank_levels[2]}
Vb0 b0 0 {bank_levels[3]}
Va2 a2 0 {sources[0]}
Va1 a1 0 {sources[1]}
Va0 a0 0 {sources[2]}
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xvco    vdd 0 vctrl b3 b2 b1 b0 a2 a1 a0 en ib_vco ckp ckn vco
Xamp    vdd 0 ckp ckn ib_amp ok ampdet
Xdiv2   vdd 0 ckp ckn ib_div ip in qp qn div2
Xc2c_i  vdd 0 ip in ib_c2c clk_ip clk_in cml2cmos
Xc2c_q  vdd 0 qp qn ib_c2c clk_qp clk_qn cml2cmos
Bprobe  tank 0 V = v(ckp) - v(ckn)
Cw_ckp  ckp 0 15f
Cw_ckn  ckn 0 15f
Cl_ip   clk_ip 0 20f
Cl_in   clk_in 0 20f
Cl_qp   clk_qp 0 20f
Cl_qn   clk_qn 0 20f
.ic v(ckp)={vdd / 2 + kick} v(ckn)={vdd / 2 - kick}
.nodeset v(xvco.ia)={IA_NODESET}
.options method=trap
"""


def temperature_line(temp):
    return "" if temp is None else f"option temp={temp}"


# ------------------------------------------------------------------------------
# Period-by-period reading
# ------------------------------------------------------------------------------

@dataclass
class Periods:
    """One value a tank period: start, VCTRL, frequency, current into VCTRL and differential peak."""
    times: np.ndarray
    volts: np.ndarray
    frequency: np.ndarray
    current: np.ndarray
    swing: np.ndarray
    lowest: dict = field(default_factory=dict)
    lag: np.ndarray = None
    lags: dict = None


def periods(t, tank, vctrl, current, start, stop=np.inf):
    """The tank's periods from its rising zero crossings between start and stop.

    volts and current are means over each period, swing is half the peak to
    peak of the tank's differential voltage in it.
    """
    t, tank = measure._checked(t, tank)
    _, vctrl = measure._checked(t, vctrl)
    _, current = measure._checked(t, current)
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} tank periods after {start * 1e9:.2f} ns: no oscillation")
    volts, amps, swing = [], [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (t > begin) & (t < end)
        if inside.sum() < 3:
            raise measure.MeasureError(f"fewer than 3 time points in the period at {begin * 1e9:.3f} ns")
        volts.append(measure.window_mean(t, vctrl, begin, end))
        amps.append(measure.window_mean(t, current, begin, end))
        swing.append((tank[inside].max() - tank[inside].min()) / 2)
    return Periods(edges[:-1], np.array(volts), 1 / np.diff(edges), np.array(amps), np.array(swing))


# ------------------------------------------------------------------------------
# Continuous runs: code steps and VCTRL sawtooth
# ------------------------------------------------------------------------------

def schedule(count, settle, hold, ramp_time, edge=EDGE):
    """(change, begin, end) of each segment of a run that starts once and settles.

    Segment 0 holds from 0 until settle; each later one changes its code and
    VCTRL at the previous ramp's end and holds for hold. VCTRL ramps from
    begin to end.
    """
    if count < 1 or hold <= 2 * edge or settle <= 2 * edge or ramp_time <= 0:
        raise measure.MeasureError("a schedule needs a segment, holds longer than the edges and a ramp")
    times, begin = [], settle
    for number in range(count):
        change = 0.0 if number == 0 else begin - hold
        times.append((change, begin, begin + ramp_time))
        begin += ramp_time + hold
    return times


def checked_times(times, edge):
    ends = [0.0] + [end for _, _, end in times[:-1]]
    if not times or times[0][0] != 0 or any(change < previous - 1e-15 or begin - change <= edge or end <= begin
                                            for previous, (change, begin, end) in zip(ends, times)):
        raise measure.MeasureError("segments must start at 0, follow each other and hold longer than an edge")


def code_steps(vdd, codes, times, bits=4, edge=EDGE):
    """PWL sources of a code's bits, most significant first, holding codes[k] from segment k's change."""
    checked_times(times, edge)
    if len(codes) != len(times) or any(int(code) != code or not 0 <= code < 2 ** bits for code in codes):
        raise measure.MeasureError(f"one code of 0 to {2 ** bits - 1} a segment is needed, not {list(codes)}")
    sources = []
    for bit in reversed(range(bits)):
        level = [vdd * (int(code) >> bit & 1) for code in codes]
        points = [f"0 {level[0]}"]
        for number, (change, _, _) in enumerate(times[1:], 1):
            points += [f"{change:.6e} {level[number - 1]}", f"{change + edge:.6e} {level[number]}"]
        sources.append("pwl(" + " ".join(points) + ")")
    return sources


def sawtooth(ramps, times, edge=RETURN):
    """PWL of VCTRL that returns to each ramp's start over edge from its segment's change and ramps to its stop by the end."""
    checked_times(times, edge)
    if len(ramps) != len(times):
        raise measure.MeasureError(f"{len(ramps)} ramps for {len(times)} segments")
    points = []
    for number, ((start, stop), (change, begin, end)) in enumerate(zip(ramps, times)):
        points += [(change + (edge if number else 0), start), (begin, start), (end, stop)]
    return "pwl(" + " ".join(f"{time:.6e} {volts}" for time, volts in points) + ")"


def mean_frequency(t, tank, begin, end, least=10):
    """Mean frequency over the whole periods between begin and end, from rising zero crossings."""
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < least + 1:
        raise measure.MeasureError(f"{max(edges.size - 1, 0)} tank periods from {begin * 1e9:.2f} to {end * 1e9:.2f} ns, {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------
# Tuning curve of each band from one VCTRL ramp
# ------------------------------------------------------------------------------

def band_times(count, ramp_time, settle=SETTLE):
    """Segments of a band run: settling ramps of the first band through settle, then one a band."""
    settling = int(np.ceil((settle - HOLD) / (HOLD + ramp_time)))
    return schedule(settling + count, HOLD, HOLD, ramp_time), settling


def band_body(name, vdd, codes, tail, start, stop, ramp_time, temp, step, lowest, settle=SETTLE, filtered=False):
    times, settling = band_times(len(codes), ramp_time, settle)
    probes = " ".join(f"v({node})" for node in lowest)
    runs = [temperature_line(temp), f"save v(tank) v(vctrl) i(vctl) {probes}",
            f"tran {step} {times[-1][2]:.6e} 0 {step}", f"wrdata {name}.txt v(tank) v(vctrl) i(vctl)"]
    runs += [f"meas tran lowest_{number}_{index} min v({node}) from={begin:.6e} to={end:.6e}"
             for number, (_, begin, end) in enumerate(times[settling:]) for index, node in enumerate(lowest)]
    ramp = sawtooth([(start, stop)] * len(times), times)
    bank = code_steps(vdd, [codes[0]] * settling + codes, times)
    return oscillator_circuit(vdd, ramp, tail, bank, filtered=filtered) + ".control\n" + "\n".join(runs) + "\n.endc\n"


def band_sweep(deck, name, codes, tail=4, start=WINDOW[0], stop=WINDOW[1], ramp_time=RAMP_TIME,
               temp=None, step=FREQUENCY_STEP, lowest=(), settle=SETTLE, filtered=False):
    """Periods of each band while VCTRL ramps from start to stop, from one ngspice run.

    The VCO starts once and the bank then steps band by band, each holding
    HOLD at start before its ramp: a new code shows in the frequency only
    after about 5 ns at tt and -40 C and 10 ns at slow and 125 C, and the
    swing dips by up to two thirds meanwhile.
    The gates' reference takes well over 100 ns to recover from the charge
    that the growing swing pumps into it, so the first band ramps over and
    over for SETTLE before it is read. A fast ramp also drags the AC-coupled
    gates along with VCTRL, and the settling run gives the first band the same
    history as every later one. A run with start above stop gives the down
    ramp. temp (C) overrides the header's temperature. lowest names nodes
    whose minimum over each ramp is kept. settle overrides SETTLE, and
    filtered holds VCTRL through the loop filter's zero resistor and C2.
    """
    codes = list(codes)
    log = deck.run(name, band_body(name, deck.vdd, codes, tail, start, stop, ramp_time, temp, step, lowest,
                                   settle, filtered))
    found = values(log, [f"lowest_{number}_{index}" for number in range(len(codes)) for index in range(len(lowest))])
    waves = measure.read_wrdata(deck.folder / f"{name}.txt", ["tank", "vctrl", "current"])
    t = waves["tank"][0]
    result = {}
    times, settling = band_times(len(codes), ramp_time, settle)
    for number, (code, (_, begin, end)) in enumerate(zip(codes, times[settling:])):
        band = periods(t, waves["tank"][1], waves["vctrl"][1], -waves["current"][1], begin + 0.1e-9, end)
        band.lowest = {node: found[f"lowest_{number}_{index}"] for index, node in enumerate(lowest)}
        result[code] = band
    return result


def capacitance(up, down, volts, span=0.03):
    """Capacitance on VCTRL near volts from an up and a down ramp of equal rate.

    The varactors' charging current changes sign with the ramp while leakage
    does not, so half the difference over the ramp rate is the capacitance.
    """
    rates = []
    for ramp in (up, down):
        near = np.abs(ramp.volts - volts) <= span
        if near.sum() < 2:
            raise measure.MeasureError(f"fewer than 2 periods within {span * 1e3:.0f} mV of {volts:.3f} V")
        rates.append((ramp.current[near].mean(), np.polyfit(ramp.times, ramp.volts, 1)[0]))
    (current_up, rate_up), (current_down, rate_down) = rates
    if rate_up <= 0 or rate_down >= 0:
        raise measure.MeasureError("the ramps must run up and then down")
    return (current_up - current_down) / (rate_up - rate_down)


# ------------------------------------------------------------------------------
# Every band ramped both ways in one run
# ------------------------------------------------------------------------------

# Each step of the sweep flips one bank bit, so at most the MSB's eight cells
# move at once and the MSB turns on only once, after every band without it.
GRAY = [code ^ (code >> 1) for code in range(16)]
BANK_EDGE = 0.3e-9
GATES = {"high": ("xvco.ghp", "xvco.ghn", "xvco.vhigh"), "low": ("xvco.glp", "xvco.gln", "xvco.vlow")}


def two_way_times(count, lead_in, hold, ramp_time, top=0.0):
    """(change, up begin, up end, down begin, down end) of each band.

    The first band holds from 0 until lead_in, every later one from its bank
    step at the end of the previous down ramp for hold. VCTRL then ramps up
    over ramp_time, rests top at the top and ramps down over ramp_time.
    """
    if count < 1 or lead_in <= 2 * BANK_EDGE or hold <= 2 * BANK_EDGE or ramp_time <= 0 or top < 0:
        raise measure.MeasureError("a two-way sweep needs a band, holds longer than the bank's edges and a ramp")
    times, change = [], 0.0
    for number in range(count):
        begin = change + (lead_in if number == 0 else hold)
        times.append((change, begin, begin + ramp_time, begin + ramp_time + top, begin + 2 * ramp_time + top))
        change = times[-1][4]
    return times


def two_way_sources(vdd, codes, times, bottom, top, sweep=None):
    """PWL of VCTRL and of the bank bits, most significant first, for a two-way sweep.

    sweep, if given, is an unread sweep of the first band within its lead-in, as lead_sweep.
    """
    if len(codes) != len(times) or any(int(code) != code or not 0 <= code < 16 for code in codes):
        raise measure.MeasureError(f"one code of 0 to 15 a band is needed, not {list(codes)}")
    if not bottom < top:
        raise measure.MeasureError(f"the ramp must rise from {bottom} to {top} V")
    points = [(0.0, bottom)]
    if sweep is not None:
        if not 0 < sweep[0] < sweep[1] <= sweep[2] < sweep[3] < times[0][1]:
            raise measure.MeasureError("the first band's sweep must lie within its lead-in")
        points += list(zip(sweep, (bottom, top, top, bottom)))
    for _, up_begin, up_end, down_begin, down_end in times:
        points += [(up_begin, bottom), (up_end, top), (down_begin, top), (down_end, bottom)]
    vctrl = "pwl(" + " ".join(f"{time:.6e} {volts}" for time, volts in points) + ")"
    return vctrl, bank_steps(vdd, codes, times)


def bank_steps(vdd, codes, times, delay=0.0):
    """PWL of each bank bit, B3 first, stepping delay after each segment's change."""
    bits = []
    for bit in (3, 2, 1, 0):
        level = [vdd * (int(code) >> bit & 1) for code in codes]
        steps = [f"0 {level[0]}"]
        for number, (change, *_) in enumerate(times[1:], 1):
            if level[number] != level[number - 1]:
                steps += [f"{change + delay:.6e} {level[number - 1]}", f"{change + delay + BANK_EDGE:.6e} {level[number]}"]
        bits.append("pwl(" + " ".join(steps) + ")")
    return bits


def two_way_body(name, vdd, codes, tail, times, bottom, top, temp, step, lowest=()):
    vctrl, bank = two_way_sources(vdd, codes, times, bottom, top)
    nodes = [node for group in GATES.values() for node in group]
    probes = " ".join(f"v({node})" for node in nodes + list(lowest))
    runs = [temperature_line(temp), f"save v(tank) v(vctrl) i(vctl) {probes}",
            f"tran {step} {times[-1][4]:.6e} 0 {step}"]
    runs += [f"let gate_{group} = (v({plus}) + v({minus})) / 2" for group, (plus, minus, _) in GATES.items()]
    runs += [f"wrdata {name}.txt v(tank) v(vctrl) i(vctl) gate_high gate_low v({GATES['high'][2]}) v({GATES['low'][2]})"]
    runs += [f"meas tran lowest_{number}_{index} min v({node}) from={up_begin:.6e} to={down_end:.6e}"
             for number, (code, (_, up_begin, _, _, down_end)) in enumerate(zip(codes, times)) if not code >> 3 & 1
             for index, node in enumerate(lowest)]
    return oscillator_circuit(vdd, vctrl, tail, bank) + ".control\n" + "\n".join(runs) + "\n.endc\n"


def period_reading(t, tank, traces, start, stop):
    """Rising zero crossings of the tank between start and stop, and the mean of each trace over each period.

    Returns (edges, {name: means}, swing), swing being half the peak to peak
    of the tank in each period.
    """
    t, tank = measure._checked(t, tank)
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} tank periods after {start * 1e9:.2f} ns: no oscillation")
    width = np.diff(edges)
    means = {}
    for name, trace in traces.items():
        _, trace = measure._checked(t, trace)
        area = np.concatenate(([0.0], np.cumsum((trace[1:] + trace[:-1]) * np.diff(t) / 2)))
        means[name] = np.diff(np.interp(edges, t, area)) / width
    index = np.searchsorted(t, edges)
    if np.any(np.diff(index) < 3):
        raise measure.MeasureError("fewer than 3 time points in a tank period")
    swing = (np.maximum.reduceat(tank, index)[: width.size] - np.minimum.reduceat(tank, index)[: width.size]) / 2
    return edges, means, swing


def ramp_periods(t, waves, start, stop, levels):
    """Periods of one ramp with the varactor gates' lag behind their settled references.

    levels gives each gate group's settled reference (V). The lag is the sum
    over both groups of the gates' mean less that level.
    """
    traces = {"volts": waves["vctrl"], "current": -waves["current"], "high": waves["gate_high"], "low": waves["gate_low"]}
    edges, means, swing = period_reading(t, waves["tank"], traces, start, stop)
    lag = means["high"] - levels["high"] + means["low"] - levels["low"]
    return Periods(edges[:-1], means["volts"], 1 / np.diff(edges), means["current"], swing, lag=lag)


def settled_levels(t, waves, windows):
    """Median of each gate reference over the ramps' windows."""
    inside = np.zeros(t.size, bool)
    for begin, end in windows:
        inside |= (t >= begin) & (t <= end)
    if not inside.any():
        raise measure.MeasureError("no samples in the ramps")
    return {group: float(np.median(waves[f"ref_{group}"][inside])) for group in GATES}


def two_way_sweep(deck, name, codes, tail, timing, bottom, top, temp=None, step=FREQUENCY_STEP, lowest=()):
    """Each band's up and down ramp from one ngspice run, as {code: (up, down)} Periods with the gates' lag.

    timing is (lead_in, hold, ramp_time, top_rest). lowest names nodes whose
    minimum over each band with B3 off is kept in the band's up Periods.
    """
    codes = list(codes)
    times = two_way_times(len(codes), *timing)
    log = deck.run(name, two_way_body(name, deck.vdd, codes, tail, times, bottom, top, temp, step, lowest))
    kept = [number for number, code in enumerate(codes) if not code >> 3 & 1]
    found = values(log, [f"lowest_{number}_{index}" for number in kept for index in range(len(lowest))])
    names = ["tank", "vctrl", "current", "gate_high", "gate_low", "ref_high", "ref_low"]
    columns = measure.read_wrdata(deck.folder / f"{name}.txt", names)
    t = columns["tank"][0]
    waves = {key: value for key, (_, value) in columns.items()}
    levels = settled_levels(t, waves, [(up_begin, down_end) for _, up_begin, _, _, down_end in times])
    result = {}
    for number, (code, (_, up_begin, up_end, down_begin, down_end)) in enumerate(zip(codes, times)):
        up = ramp_periods(t, waves, up_begin, up_end, levels)
        down = ramp_periods(t, waves, down_begin, down_end, levels)
        if number in kept:
            up.lowest = {node: found[f"lowest_{number}_{index}"] for index, node in enumerate(lowest)}
        result[code] = (up, down)
    return result


# ------------------------------------------------------------------------------
# Swing and detector level at each tail code
# ------------------------------------------------------------------------------

def tail_steps(vdd, dwell, start_up, edge=20e-12):
    """PWL sources of A2, A1 and A0 that hold code 0 through start-up and each later code for dwell."""
    sources = []
    for bit in (2, 1, 0):
        points = ["0 0"]
        for code in range(1, 8):
            change = start_up + (code - 1) * dwell
            points += [f"{change:.6e} {vdd * ((code - 1) >> bit & 1)}", f"{change + edge:.6e} {vdd * (code >> bit & 1)}"]
        sources.append("pwl(" + " ".join(points) + ")")
    return sources


def amplitude_body(name, vdd, bank, vctrl, dwell, temp, step, common=False):
    probes = "v(tank) v(ok) v(xamp.pk) v(xamp.ref)" + (" v(ckp) v(ckn)" if common else "")
    control = "\n".join([temperature_line(temp), f"save {probes}",
                         f"tran {step} {AMP_START_UP + 7 * dwell:.6e} 0 {step}", f"wrdata {name}.txt {probes}"])
    # A large start-up kick overshoots and latches OK through the detector's hysteresis.
    # No settling time: after 200 ns of start-up at tt and -40 C every code's swing
    # and detector margin moved by less than 2 mV and AMP's held code not at all.
    return oscillator_circuit(vdd, vctrl, tail_steps(vdd, dwell, AMP_START_UP), bank, kick=0.02) + f".control\n{control}\n.endc\n"


def amplitude_sweep(deck, name, bank=AMP_BANK, vctrl=None, dwell=DWELL, temp=None, step=FREQUENCY_STEP, margin=False,
                    common=False):
    """(differential peak swing, OK level) at each tail code 0 to 7, stepped up in one run.

    Code 0 runs through start-up and each later code for dwell. The swing is
    read over the last third of the code's time and OK at its end. Near its
    threshold the detector's comparator takes tens of ns, far longer than a few
    ns a code, so with margin each code also gets the comparator's input
    difference (peak node less reference, V) at its end: positive is the OK
    that AMP's 80 ns step would see. With common each code also gets the
    tank's common mode (V), the mean of both sides over the swing's window.
    """
    vctrl = deck.vdd / 2 if vctrl is None else vctrl
    deck.run(name, amplitude_body(name, deck.vdd, bank, vctrl, dwell, temp, step, common))
    names = ["tank", "ok", "peak", "reference"] + (["ckp", "ckn"] if common else [])
    waves = measure.read_wrdata(deck.folder / f"{name}.txt", names)
    difference = waves["peak"][1] - waves["reference"][1]
    levels = amplitude_levels(*waves["tank"], waves["ok"][1], dwell, AMP_START_UP)
    if margin:
        ends = amplitude_levels(*waves["tank"], difference, dwell, AMP_START_UP)
        levels = [(swing, ok, end) for (swing, ok), (_, end) in zip(levels, ends)]
    if common:
        t, middle = waves["ckp"][0], (waves["ckp"][1] + waves["ckn"][1]) / 2
        levels = [level + (common_mode(t, middle, code, dwell, AMP_START_UP),) for code, level in enumerate(levels)]
    return levels


def common_mode(t, middle, code, dwell, start_up):
    """Mean of the tank's two sides over the last third of a code's time."""
    end = start_up + code * dwell
    return measure.window_mean(t, middle, end - dwell / 3, end)


def amplitude_levels(t, tank, level, dwell, start_up, codes=8):
    """Swing over the last third of each code's time and the level at its end."""
    t, tank = measure._checked(t, tank)
    _, level = measure._checked(t, level)
    if t[-1] < start_up + (codes - 1) * dwell * 0.999:
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.2f} ns, before its last code")
    result = []
    for code in range(codes):
        end = start_up + code * dwell
        inside = (t >= end - dwell / 3) & (t <= end)
        if inside.sum() < 10:
            raise measure.MeasureError(f"too few points for code {code}")
        result.append(((tank[inside].max() - tank[inside].min()) / 2, level[inside][-1]))
    return result


# ------------------------------------------------------------------------------
# Varactor gates and their references
# ------------------------------------------------------------------------------

REFERENCES_OF_GATES = ("vhigh", "vlow")


def varactor_gates(circuit, cell="vco", references=REFERENCES_OF_GATES):
    """{gate node: reference node} of the cell's own MOS varactors biased from the references.

    A varactor is a MOS device whose drain and source are one node. Its
    gate, or its channel side, is a gate node where that node is coupled to
    the tank (OUTP or OUTN) through a capacitor and reaches a reference
    through resistors alone, so a filter in the bias path, a changed
    resistor or a further varactor unit leaves the reading as it is.
    """
    lines, inside = [], False
    for line in circuit.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0][0] in "Xx":
            lines.append([word.lower() for word in words])
    if not lines:
        raise measure.MeasureError(f"no cell {cell} with devices in the circuit")
    links, coupled = {}, set()
    for words in lines:
        if any("res_" in word for word in words):
            a, b = words[1], words[2]
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
        if any("cap_" in word for word in words) and {"outp", "outn"} & set(words[1:3]):
            coupled |= set(words[1:3]) - {"outp", "outn"}

    def reference_of(node):
        seen, front = {node}, [node]
        while front:
            here = front.pop()
            if here in references:
                return here
            for other in links.get(here, ()):
                if other not in seen:
                    seen.add(other)
                    front.append(other)
        return None

    found = {}
    for words in lines:
        model = next((word for word in words if "fet" in word), None)
        if model is None or len(words) < 6 or words[1] != words[3]:
            continue
        for node in (words[2], words[1]):
            reference = reference_of(node)
            if reference and node in coupled and node not in references:
                found[node] = reference
    for group in GATES.values():
        for node in group[:2]:
            if found.get(node.split(".")[-1]) != group[2].split(".")[-1]:
                raise measure.MeasureError(f"the varactor gate {node} is not biased from {group[2]}")
    return found


# ------------------------------------------------------------------------------
# Every band ramped both ways, with each gate's lag read
# ------------------------------------------------------------------------------
# ngspice stopped on 'Timestep too small' where a bank bit stepped on VCTRL's
# corner at the end of a down ramp (fast, -40 C, twice the waits), so every
# bank step comes BANK_DELAY after it.
BANK_DELAY = 5e-12


def gated_times(codes, lead_in, set_hold, clear_hold, ramp_time, top=0.0):
    """(change, up begin, up end, down begin, down end) of each band, as two_way_times.

    A band whose code sets a bit that the previous one had clear holds
    set_hold after its bank step, since the cell's switch nodes must first
    fall through their bias resistors; one that clears a bit holds
    clear_hold.
    """
    codes = [int(code) for code in codes]
    if not codes or min(lead_in, set_hold, clear_hold) <= 2 * BANK_EDGE + BANK_DELAY or ramp_time <= 0 or top < 0:
        raise measure.MeasureError("a gated sweep needs a band, holds longer than the bank's edges and a ramp")
    times, change = [], 0.0
    for number, code in enumerate(codes):
        hold = lead_in if number == 0 else set_hold if code & ~codes[number - 1] else clear_hold
        begin = change + hold
        times.append((change, begin, begin + ramp_time, begin + ramp_time + top, begin + 2 * ramp_time + top))
        change = times[-1][4]
    return times


def lead_sweep(lead_in, set_hold, clear_hold, ramp_time, top=0.0):
    """(up begin, up end, down begin, down end) of the first band's unread sweep, set_hold before its read ramps.

    Every later band is read after the previous band's sweep, whose drag
    its gates still carry, and this sweep gives the first band the same
    history. Its lead-in must leave set_hold before the sweep as well.
    """
    end = lead_in - set_hold
    begin = end - 2 * ramp_time - top
    if ramp_time <= 0 or top < 0 or begin < set_hold:
        raise measure.MeasureError(f"a lead-in of {lead_in * 1e9:.1f} ns has no room for a sweep and two holds")
    return begin, begin + ramp_time, begin + ramp_time + top, end


def gated_sources(vdd, codes, times, bottom, top, delay=BANK_DELAY, sweep=None):
    """PWL of VCTRL and of the bank bits, as two_way_sources, each bank step delay after VCTRL's corner.

    sweep, if given, is an unread sweep of the first band within its lead-in, as lead_sweep.
    """
    vctrl, _ = two_way_sources(vdd, codes, times, bottom, top, sweep)
    if not 0 < delay < min(begin - change for change, begin, *_ in times) - BANK_EDGE:
        raise measure.MeasureError("the bank must step after VCTRL's corner and settle before the ramp")
    return vctrl, bank_steps(vdd, codes, times, delay)


def gated_body(name, vdd, codes, tail, times, bottom, top, temp, step, gates, lowest=(), sweep=None):
    """The VCO swept as gated_sources, started from its operating point with the tank's differential kick."""
    from bench import characterise

    vctrl, bank = gated_sources(vdd, codes, times, bottom, top, sweep=sweep)
    nodes = sorted(gates) + sorted(set(gates.values()))
    probes = " ".join(f"v(xvco.{node})" for node in nodes)
    runs = [temperature_line(temp), f"save v(tank) v(vctrl) i(vctl) {probes} " + " ".join(f"v({node})" for node in lowest),
            f"tran {step} {times[-1][4]:.6e} 0 {step}", f"wrdata {name}.txt v(tank) v(vctrl) i(vctl) {probes}"]
    runs += [f"meas tran lowest_{number}_{index} min v({node}) from={up_begin:.6e} to={down_end:.6e}"
             for number, (code, (_, up_begin, _, _, down_end)) in enumerate(zip(codes, times)) if not code >> 3 & 1
             for index, node in enumerate(lowest)]
    return characterise.kicked(oscillator_circuit(vdd, vctrl, tail, bank)) + ".control\n" + "\n".join(runs) + "\n.endc\n"


def gate_lags(t, waves, gates, edges, levels):
    """{reference: each period's mean over that reference's gates of the gate less the reference's level} (V).

    No DC current flows into a gate, so a settled gate sits exactly at its
    reference. levels gives each reference's settled level; the reference
    itself is dragged by the gates' current, so the lag is not taken against
    the reference's own trace.
    """
    if not gates:
        raise measure.MeasureError("no varactor gates to read")
    width = np.diff(edges)
    found = {}
    for gate, reference in sorted(gates.items()):
        _, trace = measure._checked(t, waves[gate] - levels[reference])
        area = np.concatenate(([0.0], np.cumsum((trace[1:] + trace[:-1]) * np.diff(t) / 2)))
        found.setdefault(reference, []).append(np.diff(np.interp(edges, t, area)) / width)
    return {reference: np.mean(lags, axis=0) for reference, lags in found.items()}


def reference_levels(t, waves, references, begin, end):
    """Each reference's median from begin to end: its settled level, about which the ramps drag it both ways."""
    inside = (t >= begin) & (t <= end)
    if inside.sum() < 10:
        raise measure.MeasureError(f"too few samples from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return {reference: float(np.median(waves[reference][inside])) for reference in references}


def gated_periods(t, waves, gates, start, stop, levels):
    """Periods of one ramp, with each reference's gates' lag and their mean over every gate."""
    traces = {"volts": waves["vctrl"], "current": -waves["current"]}
    edges, means, swing = period_reading(t, waves["tank"], traces, start, stop)
    lags = gate_lags(t, waves, gates, edges, levels)
    counts = {reference: list(gates.values()).count(reference) for reference in lags}
    lag = sum(lags[reference] * counts[reference] for reference in lags) / len(gates)
    return Periods(edges[:-1], means["volts"], 1 / np.diff(edges), means["current"], swing, lag=lag, lags=lags)


def gated_sweep(deck, name, codes, tail, timing, bottom, top, temp=None, step=FREQUENCY_STEP, lowest=()):
    """Each band's up and down ramp from one ngspice run, as {code: (up, down)} Periods with the gates' lag.

    timing is (lead_in, set_hold, clear_hold, ramp_time, top_rest), as
    gated_times; the gates are those of varactor_gates. lowest names nodes
    whose minimum over each band with B3 off is kept in the band's up Periods.
    """
    codes = list(codes)
    gates = varactor_gates(deck.circuit)
    times = gated_times(codes, *timing)
    sweep = lead_sweep(*timing)
    log = deck.run(name, gated_body(name, deck.vdd, codes, tail, times, bottom, top, temp, step, gates, lowest, sweep))
    kept = [number for number, code in enumerate(codes) if not code >> 3 & 1]
    found = values(log, [f"lowest_{number}_{index}" for number in kept for index in range(len(lowest))])
    nodes = sorted(gates) + sorted(set(gates.values()))
    columns = measure.read_wrdata(deck.folder / f"{name}.txt", ["tank", "vctrl", "current"] + nodes)
    t = columns["tank"][0]
    waves = {key: value for key, (_, value) in columns.items()}
    result = {}
    for number, (code, (_, up_begin, up_end, down_begin, down_end)) in enumerate(zip(codes, times)):
        levels = reference_levels(t, waves, set(gates.values()), up_begin, down_end)
        up = gated_periods(t, waves, gates, up_begin, up_end, levels)
        down = gated_periods(t, waves, gates, down_begin, down_end, levels)
        if number in kept:
            up.lowest = {node: found[f"lowest_{number}_{index}"] for index, node in enumerate(lowest)}
        result[code] = (up, down)
    return result
