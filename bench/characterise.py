#!/usr/bin/env python3
# ==============================================================================
# characterise.py : block simulations that the loop model is fitted to
# ==============================================================================
"""Usage: characterise.py [--corner tt] [--out DIR]"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, oscillator  # noqa: E402
from bench.deck import ROOT, BenchError, Deck  # noqa: E402
from bench.session import Session  # noqa: E402
from model import design, fit  # noqa: E402
from model.design import AMP_BANK  # noqa: E402

GRID = np.round(np.arange(0.30, 1.5001, 0.10), 3)
F_TANK = 3.2e9

# Steps of 4 and 10 ps move the divider delay by 0.2 ps and the reset width by 0.3 ps from
# 2 and 5 ps. The reset run ends 2 ns after the second reference edge, and at slow the
# pulses end 1.1 ns after it.
DIVIDER_RUN  = 12e-9
DIVIDER_STEP = 4e-12
RESET_RUN    = 14e-9
RESET_STEP   = 10e-12


# ------------------------------------------------------------------------------
# Pump, buffer and filter
# ------------------------------------------------------------------------------

# One pump swept three times: a single sweep of three pumps, each with its own bias, took five
# times as long (16 s against 3 s at tt).
def pump_body(vdd, grid):
    """The pump with its bias, VCTRL a source; the filter alone on a second source."""
    low, high, step = grid[0], grid[-1], round(grid[1] - grid[0], 6)
    return f"""
Vdd     vdd   0 {vdd}
Ven     en    0 {vdd}
Vpe     pump_en 0 {vdd}
Vpin    pin   0 0
Vup     up    0 {vdd}
Vupb    upb   0 0
Vdn     dn    0 0
Vdnb    dnb   0 {vdd}
Vctl    vctrl 0 dc {vdd / 2} ac 1
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xcp     vdd 0 up upb dn dnb pump_en pin vpin ib_cp ib_ugb vctrl   cp

Vfil    vfil  0 dc {vdd / 2} ac 1
Xlpf    vfil  0 lpf

.options method=trap
.control
op
print v(vpin)
dc vctl {low} {high} {step}
wrdata pump_up.txt i(vctl)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
dc vctl {low} {high} {step}
wrdata pump_dn.txt i(vctl)
alter vdn dc = 0
alter vdnb dc = {vdd}
ac dec 10 1e3 1e10
wrdata pump_ac.txt i(vctl) i(vfil)
alter vpe dc = 0
alter vpin dc = {vdd}
dc vctl {low} {high} {step}
wrdata pump_pin.txt i(vctl)
.endc
"""


def dc_currents(path, grid):
    """Current that the circuit drives into the source at each grid voltage of a .dc sweep (A)."""
    waves = measure.read_wrdata(path, ["i"])
    volts, current = waves["i"]
    if volts.size != len(grid) or not np.allclose(volts, grid, atol=1e-6):
        raise BenchError(f"{path.name}: the sweep does not hold the grid")
    return current


def filter_elements(frequency, admittance):
    """R, C1 and C2 of a series R-C1 with C2 across it, from its admittance.

    C2 comes from the highest frequency and then R and C1 from the frequency
    nearest the zero, refined twice, so neither reading needs the other's
    asymptote to hold exactly.
    """
    frequency, admittance = np.asarray(frequency, float), np.asarray(admittance, complex)
    if frequency.size < 3 or frequency.shape != admittance.shape or np.any(admittance.imag <= 0):
        raise BenchError("the filter's admittance is not that of a capacitive network")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2, r, c1 = admittance[-1].imag / omega[-1], 0.0, total
    for _ in range(3):
        zero = np.argmin(np.abs(omega * r * c1 - 1)) if r else np.argmin(np.abs(omega - 1 / np.sqrt(total * 1e4 * total)))
        branch = 1 / (admittance[zero] - 1j * omega[zero] * c2)
        r, c1 = branch.real, -1 / (omega[zero] * branch.imag)
        high = 1j * omega[-1] * c1 / (1 + 1j * omega[-1] * r * c1)
        c2 = (admittance[-1] - high).imag / omega[-1]
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"no filter fits: R {r:g} ohm, C1 {c1:g} F, C2 {c2:g} F")
    return r, c1, c2


def pump_and_filter(deck, grid):
    """Pump currents and the buffer's current over the grid, VPIN, and the elements on VCTRL."""
    log = deck.run("pump", pump_body(deck.vdd, grid))
    vpin = measure_print(log, "v(vpin)")
    up = dc_currents(deck.folder / "pump_up.txt", grid)
    down = dc_currents(deck.folder / "pump_dn.txt", grid)
    pin = dc_currents(deck.folder / "pump_pin.txt", grid)
    if np.any(up <= 0) or np.any(down >= 0):
        raise BenchError("the pump's UP current does not charge VCTRL or its DN current does not discharge it")
    inside = (grid >= 0.45 - 1e-9) & (grid <= 1.35 + 1e-9)
    pin_i = min(abs(pin[inside][0]), abs(pin[inside][-1]))

    table = np.loadtxt(deck.folder / "pump_ac.txt", ndmin=2)
    if table.shape[1] != 6:
        raise BenchError(f"pump_ac.txt: {table.shape[1]} columns, expected 6")
    frequency = table[:, 0]
    pump_admittance = -(table[:, 1] + 1j * table[:, 2])
    filter_admittance = -(table[:, 4] + 1j * table[:, 5])
    r, c1, c2 = filter_elements(frequency, filter_admittance)
    near = np.argmin(np.abs(frequency - 1e8))
    c_pump = pump_admittance[near].imag / (2 * np.pi * frequency[near])
    return {"vpin": vpin, "iup": up, "idn": -down, "pin_i": pin_i, "r_ohm": r, "c1_f": c1,
            "c2_filter_f": c2, "c_pump_f": c_pump}


def measure_print(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise BenchError(f"no value {name} in the log")


# ------------------------------------------------------------------------------
# PFD reset into the pump
# ------------------------------------------------------------------------------

def reset_body(vdd, stop, step):
    period = 10e-9
    clock = f"pulse(0 {vdd} 2n 100p 100p {period / 2 - 100e-12} {period})"
    return f"""
Vdd     vdd   0 {vdd}
Ven     en    0 {vdd}
Vpe     pump_en 0 {vdd}
Vpin    pin   0 0
Vref    ref_src 0 {clock}
Rref    ref_src ref 100
Vfb     fb_src 0 {clock}
Rfb     fb_src fb 100
Vctl    vctrl 0 {vdd / 2}
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xpfd    vdd 0 ref fb up upb dn dnb pfd
Xcp     vdd 0 up upb dn dnb pump_en pin vpin ib_cp ib_ugb vctrl cp
Cw_up   up    0 5f
Cw_upb  upb   0 5f
Cw_dn   dn    0 5f
Cw_dnb  dnb   0 5f
.options method=trap
.control
tran {step} {stop} 0 {step}
wrdata reset.txt v(up) v(dn)
.endc
"""


def pulse_widths(t, v, level, start):
    """Widths of the whole high pulses that rise after start."""
    rise = measure.crossings(t, v, level, "rise")
    fall = measure.crossings(t, v, level, "fall")
    widths = [fall[fall > edge][0] - edge for edge in rise[rise > start] if np.any(fall > edge)]
    if not widths:
        raise measure.MeasureError(f"no whole pulse after {start * 1e9:.1f} ns")
    return np.array(widths)


def reset_width(deck):
    """UP and DN width with REF and FB together, mean of both after the first cycle."""
    deck.run("reset", reset_body(deck.vdd, RESET_RUN, RESET_STEP))
    waves = measure.read_wrdata(deck.folder / "reset.txt", ["up", "dn"])
    widths = [pulse_widths(*waves[name], deck.vdd / 2, 10e-9) for name in ("up", "dn")]
    return float(np.mean(np.concatenate(widths)))


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

# The divide-by-2 toggles on either tank crossing, so its delay is known only modulo half a
# tank period (156 ps) and the shortest is taken. That spread is loop latency alone, under
# 0.2 degrees at the crossover.
DIVIDER_NODES = ["tank", "ipn", "clk_ip", "xdiv16.q1", "xdiv16.q2", "xdiv16.q3", "xdiv16.q4", "fb"]
DIVIDER_EDGES = ["any", "any", "rise", "rise", "rise", "rise", "any", "rise"]


def divider_body(vdd, swing, stop, step):
    amplitude = swing / 2
    return f"""
Vdd     vdd   0 {vdd}
Ven     en    0 {vdd}
Vckp    ckp_src 0 sin({vdd / 2} {amplitude} {F_TANK} 0 0 0)
Vckn    ckn_src 0 sin({vdd / 2} {-amplitude} {F_TANK} 0 0 0)
Rckp    ckp_src ckp 20
Rckn    ckn_src ckn 20
Cw_ckp  ckp 0 15f
Cw_ckn  ckn 0 15f
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xdiv2   vdd 0 ckp ckn ib_div ip in qp qn div2
Xc2c_i  vdd 0 ip in ib_c2c clk_ip clk_in cml2cmos
Xc2c_q  vdd 0 qp qn ib_c2c clk_qp clk_qn cml2cmos
Xdiv16  vdd 0 clk_ip fb tspc_div16
Xdum_in vdd 0 clk_in tspc_dummy
Xdum_qp vdd 0 clk_qp tspc_dummy
Xdum_qn vdd 0 clk_qn tspc_dummy
Cw_fb   fb  0 10f
Btank   tank 0 V = v(ckp) - v(ckn)
Bipn    ipn  0 V = v(ip) - v(in)
* The ring starts balanced and a symmetric drive can leave it there, so one pulse tips it.
Ikick   0 ip pulse(0 50u 50p 10p 10p 200p)
.options method=trap
.control
tran {step} {stop} 0 {step}
wrdata divider.txt {" ".join(f"v({node})" for node in DIVIDER_NODES)}
.endc
"""


def chain_delay(stages, kinds, start=0.0):
    """Delay from an input edge to the last output edge through a chain of stages.

    stages lists each node's (rising, falling) edge times from the input to the
    output; kinds says which edge of each node the next one follows (rise or
    any), the last naming the output edge. Walking back from the output, each
    stage's edge is the latest edge of the kind named before the one it caused.
    """
    if len(stages) != len(kinds) or len(stages) < 2:
        raise measure.MeasureError("each stage needs its edges and its edge kind")
    edges = [np.sort(np.concatenate(pair)) if kind == "any" else np.asarray(pair[0], float)
             for pair, kind in zip(stages, kinds)]
    later = edges[-1][edges[-1] > start]
    if not later.size:
        raise measure.MeasureError("no output edge")
    moment = end = later[-1]
    for times in reversed(edges[:-1]):
        before = times[(times < moment) & (times > start)]
        if not before.size:
            raise measure.MeasureError(f"no stage edge before {moment * 1e9:.3f} ns")
        moment = before[-1]
    return end - moment


def divider_delay(deck, swing):
    deck.run("divider", divider_body(deck.vdd, swing, DIVIDER_RUN, DIVIDER_STEP))
    waves = measure.read_wrdata(deck.folder / "divider.txt", DIVIDER_NODES)
    stages = []
    for node in DIVIDER_NODES:
        level = 0.0 if node in ("tank", "ipn") else deck.vdd / 2
        stages.append((measure.crossings(*waves[node], level, "rise"), measure.crossings(*waves[node], level, "fall")))
    return chain_delay(stages, DIVIDER_EDGES, start=1e-9)


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

# The tank starts from its operating point with a 0.2 pC differential kick. An .ic of
# VDD/2 +- 0.2 V on its two sides set them unequally far from their common mode, and
# the coupling capacitors carried that onto the varactor gates (ghn and gln 0.36 and
# 0.39 V high 5 ns in, ghp and glp within 0.03 V, tt, band 8) and on to VCTRL.
TANK_KICK = "Istart  {prefix}ckn {prefix}ckp pulse(0 2m 0 10p 10p 100p 1)"
TANK_IC = re.compile(r"(?m)^\.ic v\(ckp\)=.*$")


def tank_kick(prefix=""):
    return TANK_KICK.format(prefix=prefix)


def kicked(circuit):
    """The VCO's deck started from its operating point by the kick, in place of its .ic of the tank."""
    found, count = TANK_IC.subn(tank_kick(), circuit)
    if count != 1:
        raise BenchError(f"{count} .ic lines of the tank in the VCO's deck, one expected")
    return found


# ------------------------------------------------------------------------------
# Oscillator session: tail codes, every band, three bands ramped both ways
# ------------------------------------------------------------------------------

# One ngspice run, paused twice: AMP's tail code is read off the staircase, and the
# middle band to ramp off the band readings, so the VCO starts only once.

# Each band's frequency at VPIN sets the model's lock points, so it is read behind the
# filter's zero resistor and C2 as the loop sees it: on a bare source the VCO ran 0.1 to
# 0.2 % slower, as the varactors' ripple no longer rode on VCTRL. The staircase and the
# ramps have VCTRL on the source itself, as AMP's code and the ramps' current were read
# before, so a switch shorts the resistor and another lifts C2 off outside the walk. At
# slow code 4's detector margin is within 0.2 mV of zero, and on the filter it turned
# positive, which moved AMP's code from 6 to 5.
SWITCHED_HOLD = """Vctl    nz 0 {vctrl}
Xrz     vctrl nz 0 sky130_fd_pr__res_high_po w=1.41 l=51
Xc2     c2 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Vdirect direct 0 {direct}
Vfilter filter 0 {filter}
Sshort  vctrl nz direct 0 hold_switch
Sc2     vctrl c2 filter 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
"""
SWITCH_EDGE = 0.1e-9

# Gray order, so that each change sets or clears one bit
BAND_ORDER = [0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8]

# The staircase of tail codes runs in AMP's bank and ends with code 7, whose swing is the
# largest. AMP's code and the walk's first band take over together, and the first band is
# read 40 ns later. AMP's bank still creeps up by 40 ppm/ns then (tt), so the walk ends
# there.
STAIRCASE = oscillator.AMP_START_UP + 7 * oscillator.DWELL
TAIL_SETTLE = 40e-9

# A bit that is set shows once its cells' switch nodes have fallen through 110 kohm, and
# reads within 0.05 % from 13 ns at slow (0.01 % at tt). A bit that is cleared steps at
# once and then creeps, by under 0.06 % after 8 ns.
BAND_SET   = 13e-9
BAND_CLEAR = 8e-9
BAND_READ  = 2e-9

# Each ramped band holds at the ramp's bottom for 20 ns, which covers a set bit at slow
# and the gates' 15 ns after the 2 ns return, then ramps up over the grid in 30 ns and
# straight down again, as the VCO bench does.
RAMP_RETURN = 2e-9
RAMP_HOLD   = 20e-9
RAMP_TIME   = 30e-9
RAMP_MARGIN = 0.05
RAMP_SPAN   = (float(GRID[0]) - RAMP_MARGIN, float(GRID[-1]) + RAMP_MARGIN)


def band_schedule(codes, lead, set_hold, clear_hold, read):
    """(change, begin, end) of each band of a run that steps the bank at one VCTRL.

    The first band holds from 0 to lead, each later one from the previous
    band's end for set_hold where its code sets a bit that the previous code
    had clear, otherwise for clear_hold. Each is read from begin to end.
    """
    codes = [int(code) for code in codes]
    if not codes or min(lead, set_hold, clear_hold, read) <= 0:
        raise measure.MeasureError("a band run needs a band, a lead, holds and a reading time")
    if len(set(codes)) != len(codes):
        raise measure.MeasureError(f"a band is read twice in {codes}")
    times = [(0.0, lead, lead + read)]
    for previous, code in zip(codes, codes[1:]):
        change = times[-1][2]
        hold = set_hold if code & ~previous else clear_hold
        times.append((change, change + hold, change + hold + read))
    return times


def readings(path, codes, times):
    """{code: (VCTRL, frequency, swing)}, means over each band's reading in a wrdata record."""
    waves = measure.read_wrdata(path, ["tank", "vctrl", "current"])
    t = waves["tank"][0]
    found = {}
    for code, (_, begin, end) in zip(codes, times):
        periods = oscillator.periods(t, waves["tank"][1], waves["vctrl"][1], -waves["current"][1], begin, end)
        if periods.frequency.size < 4:
            raise measure.MeasureError(f"{periods.frequency.size} periods in the reading of band {code}")
        found[code] = (float(periods.volts.mean()), float(periods.frequency.mean()), float(periods.swing.mean()))
    return found


def session_plan(count=3):
    """Times of the session: the staircase's end, each band's (change, begin, end) and each ramped band's
    (change, up begin, up end, down begin, down end)."""
    walk = band_schedule(BAND_ORDER, STAIRCASE + TAIL_SETTLE, BAND_SET, BAND_CLEAR, BAND_READ)
    start = walk[-1][2]
    ramps = [tuple(start + value for value in row) for row in oscillator.two_way_times(count, RAMP_HOLD, RAMP_HOLD, RAMP_TIME)]
    return STAIRCASE, walk, ramps


def steps(levels, changes, edge):
    """PWL points of a source that takes levels[k] from changes[k] on, each change over edge."""
    if len(levels) != len(changes) or not levels or changes[0] != 0 or np.any(np.diff(changes) <= edge):
        raise measure.MeasureError("one level a change, the first at 0 and each later one over an edge apart")
    points = [(0.0, levels[0])]
    for previous, level, change in zip(levels, levels[1:], changes[1:]):
        if level != previous:
            points += [(change, previous), (change + edge, level)]
    return points


def code_points(vdd, codes, changes, bits, edge):
    """PWL points of each of a code's bits, most significant first."""
    return [steps([vdd * (int(code) >> bit & 1) for code in codes], changes, edge) for bit in reversed(range(bits))]


def tail_points(vdd, held, edge=20e-12):
    """The tail code's bits: code 0 through start-up, each later code for a dwell, then AMP's code."""
    codes = list(range(8)) + ([held] if held is not None else [])
    changes = [0.0] + [oscillator.AMP_START_UP + k * oscillator.DWELL for k in range(len(codes) - 1)]
    return code_points(vdd, codes, changes, 3, edge)


def bank_points(vdd, ramped=()):
    """The bank's bits: AMP's bank through the staircase, the band walk, then the ramped bands."""
    end, times, ramps = session_plan(max(len(ramped), 1))
    codes = [AMP_BANK] + list(BAND_ORDER) + list(ramped)
    changes = [0.0, end] + [change for change, _, _ in times[1:]] + [row[0] for row in ramps[:len(ramped)]]
    return code_points(vdd, codes, changes, 4, oscillator.EDGE)


def vctrl_points(vpin, bottom, top):
    """VCTRL at VPIN through the walk, then each ramped band's return, hold, ramp up and ramp down."""
    _, times, ramps = session_plan()
    points = [(0.0, vpin), (times[-1][2], vpin)]
    for change, up_begin, up_end, _, down_end in ramps:
        points += [(change + RAMP_RETURN, bottom), (up_begin, bottom), (up_end, top), (down_end, bottom)]
    return points


def switch_points():
    """Control of the short across the zero resistor and of C2's switch: the filter for the walk alone."""
    staircase, times, _ = session_plan()
    end = times[-1][2]
    short = [(0.0, 1.0), (staircase, 1.0), (staircase + SWITCH_EDGE, 0.0), (end, 0.0), (end + SWITCH_EDGE, 1.0)]
    return short, [(time, 1.0 - level) for time, level in short]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {value:.9g}" for time, value in points) + ")"


def session_body(vdd, vpin, bottom, top):
    tail = [pwl(points) for points in tail_points(vdd, None)]
    bank = [pwl(points) for points in bank_points(vdd)]
    short, lifted = switch_points()
    circuit = oscillator.oscillator_circuit(vdd, "VCTRL_SOURCE", tail, bank, kick=0.02)
    hold = SWITCHED_HOLD.format(vctrl=pwl(vctrl_points(vpin, bottom, top)), direct=pwl(short), filter=pwl(lifted))
    if circuit.count("Vctl    vctrl 0 VCTRL_SOURCE\n") != 1:
        raise BenchError("the VCO's deck has no single VCTRL source to put behind the filter")
    return circuit.replace("Vctl    vctrl 0 VCTRL_SOURCE\n", hold) + ".options klu\n"


AMP_PROBES = ["v(tank)", "v(ok)", "v(xamp.pk)", "v(xamp.ref)"]
VCO_PROBES = ["v(tank)", "v(vctrl)", "i(vctl)"]


def staircase_levels(waves):
    """(swing, OK level, detector margin) of each tail code from the staircase's record."""
    t, tank = waves["tank"]
    found = oscillator.amplitude_levels(t, tank, waves["ok"][1], oscillator.DWELL, oscillator.AMP_START_UP)
    margins = oscillator.amplitude_levels(t, tank, waves["peak"][1] - waves["reference"][1], oscillator.DWELL,
                                          oscillator.AMP_START_UP)
    return [(swing, ok, margin) for (swing, ok), (_, margin) in zip(found, margins)]


def ramp_readings(path, bands, ramps):
    """{band: (up, down)} Periods of each ramped band."""
    waves = measure.read_wrdata(path, ["tank", "vctrl", "current"])
    t = waves["tank"][0]
    found = {}
    for band, (_, up_begin, up_end, down_begin, down_end) in zip(bands, ramps):
        found[band] = tuple(oscillator.periods(t, waves["tank"][1], waves["vctrl"][1], -waves["current"][1], begin + 0.1e-9, end)
                            for begin, end in ((up_begin, up_end), (down_begin, down_end)))
    return found


def oscillator_session(deck, low, high, staircase=None, name="oscillator"):
    """Tail-code levels, AMP's code, every band at VPIN and three bands ramped both ways, from one run.

    staircase, a function of the levels, is called as soon as they are read.
    Returns (levels, code, {band: (VCTRL, frequency, swing)}, {band: (up, down)}).
    """
    vpin = round(deck.vdd / 2, 6)
    end, walk, ramps = session_plan()
    body = session_body(deck.vdd, vpin, low, high) + f".save {' '.join(sorted(set(AMP_PROBES + VCO_PROBES)))}\n"
    with Session(deck, name, body, oscillator.FREQUENCY_STEP, ramps[-1][4]) as run:
        run.run_to(end)
        levels = staircase_levels(run.waves("staircase", ["tank", "ok", "peak", "reference"], AMP_PROBES))
        code = design.held_code([entry[2] for entry in levels])
        for source, points in zip(("va2", "va1", "va0"), tail_points(deck.vdd, code)):
            run.alter_pwl(source, points)
        if staircase:
            staircase(levels, code)

        run.run_to(walk[-1][2])
        run.waves("bands", ["tank", "vctrl", "current"], VCO_PROBES)
        read = readings(deck.folder / f"{name}_bands.txt", BAND_ORDER, walk)
        bands = fit.ramped_bands(fit.nearest_band({band: entry[1] for band, entry in read.items()}, F_TANK))
        for source, points in zip(("vb3", "vb2", "vb1", "vb0"), bank_points(deck.vdd, bands)):
            run.alter_pwl(source, points)

        run.run_to(ramps[-1][4])
        run.waves("ramps", ["tank", "vctrl", "current"], VCO_PROBES)
    return levels, code, read, ramp_readings(deck.folder / f"{name}_ramps.txt", bands, ramps)


# ------------------------------------------------------------------------------
# Whole characterisation
# ------------------------------------------------------------------------------

def run_all(deck, side=None):
    """Every simulation the model needs, two at a time; returns the measured data.

    side, a function of no argument, runs on the same two workers (the model
    harness's build), and its result is returned with the data.
    """
    started = time.monotonic()
    reference = round(deck.vdd / 2, 6)
    low, high = RAMP_SPAN
    with ThreadPoolExecutor(max_workers=2) as pool:
        delay = Future()

        def staircase(levels, code):
            delay.set_result(pool.submit(divider_delay, deck, levels[code][0]))

        session = pool.submit(oscillator_session, deck, low, high, staircase)
        pumped = pool.submit(lambda: (pump_and_filter(deck, GRID), reset_width(deck)))
        extra = pool.submit(side) if side else None
        levels, code, read, ramps = session.result()
        at_reference = {band: frequency for band, (_, frequency, _) in read.items()}
        tuning, error = fit.tuning_table(at_reference, ramps, GRID, reference,
                                         {band: volts for band, (volts, _, _) in read.items()})
        middle = sorted(ramps)[1]
        cvar = fit.capacitance_table(*ramps[middle], GRID, oscillator.capacitance)
        (pump, width), div_delay = pumped.result(), delay.result().result()
        built = extra.result() if extra else None

    data = {"vdd": deck.vdd, "grid": GRID, "levels": levels, "amp_code": code,
            "swing_band": {band: swing for band, (_, _, swing) in read.items()}, "at_reference": read,
            "tuning": tuning, "fit_error": error, "cvar": cvar, "pfd_reset_s": width, "div_delay_s": div_delay,
            "seconds": time.monotonic() - started, "side": built}
    data.update(pump)
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--params", default=None, help="also write the parameters here, as tests/cases/model_tt.params")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "characterise" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    data = run_all(deck)
    parameters = fit.parameters(data)
    fit.write(folder / "model.params", parameters, fit.heading(args.corner, folder))
    if args.params:
        run = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        comments = [f"generated by bench/characterise.py --corner {args.corner} --params, do not edit"]
        fit.write(args.params, parameters, comments + fit.heading(args.corner, run))
    fit.report(data, parameters)
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
