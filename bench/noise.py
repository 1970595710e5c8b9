#!/usr/bin/env python3
# ==============================================================================
# noise.py : jitter budget from .noise and the VCO's ISF
# ==============================================================================
"""Usage: noise.py [--corner tt] [--out DIR] [--plot]

The figure is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so each source's density comes from .noise
at bias points and the VCO's sensitivity from charge kicks in a noiseless
transient. Under signoff the corner's models come from $SIGNOFF_HEADER, the
leaf blocks from $SIGNOFF_NETLIST, and the run folder is $SIGNOFF_DIR.
"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import characterise, measure, oscillator, staircase  # noqa: E402
from bench.deck import ROOT, BenchError, Deck  # noqa: E402
from model.design import F_REF, held_code  # noqa: E402
from model import fit  # noqa: E402
from model import loop as linear  # noqa: E402
from model import noise  # noqa: E402

TARGET = linear.DIVIDE * F_REF

# Started by the kick, the band's frequency at VPIN is within 0.12 % of its value
# at 110 ns from 25 ns on (VCO with its loads, tt, band 6, A = 100), under a band's
# spacing of about 1.2 %.
ENDS_SETTLE = 35e-9
ENDS_HOLD = 20e-9
ENDS_READ = 10e-9

KICKS = 24
KICK_CHARGE = 20e-15
KICK_RISE = 3e-12
# Each kick's fit takes 8 edges before it and 8 after 8 of recovery, so the next
# kick's edges before it may be the fit's edges after the last one.
KICK_SPACING = 16 + (3 - np.sqrt(5)) / 2
KICK_TAIL = 17
KICK_DELAY = 1e-9
ISF_GRID = 96

# The gains are read against a base run of the same history, so the steps wait
# only for the swing and the frequency's fast part. Against an .ic of the tank and
# 50 ns here and for the bank's ends, the jitter moved from 0.9324 to 0.9317 ps,
# KVCO from 284.3 to 284.4 MHz/V and the ISF's rms by 6 % (tt).
SETTLE = 30e-9
SENSE_TIME = 50e-9
READ = 25e-9
EDGE = 100e-12
CHARGE_TIME = 12.5e-9
VCTRL_STEP = 0.03
TAIL_STEP = 100e-6
# 5 uA into each gate of a group moves its level about 25 mV through the 5 kohm
# gate resistors, as VCTRL_STEP moves VCTRL.
GATE_STEP = 5e-6
# At 10 ps against 6 ps the jitter read 0.9174 against 0.9177 ps at tt, 1.1985 against
# 1.198 at slow and 0.8783 against 0.871 at fast, KVCO 0.5 % lower at tt, for 36 % less
# CPU (signoff sim of this bench, schematic). The gains are differences of runs at one
# step, so the step's shift of the absolute frequency drops out of them.
SENSE_STEP = 10e-12
BIAS_POINTS = 16

NOISE_GRID = "dec 10 1e4 5e7"
PAIR = ("xvco.xmn1.", "xvco.xmn2.")

# At fast the kit gives a fully-on bank switch a negative thermal noise, which ngspice
# prints as nan for that device while its total holds the small negative term. At tt
# and slow those switches carry 0.3 % of the tank's noise, so the total is used.
SWITCHES = (".xmsw.",)

# varactor gates by group, and the resistors that bias them
GROUPS = {"high": ("ghp", "ghn"), "low": ("glp", "gln")}
GATE_RESISTORS = {"high": ("xrvhp", "xrvhn"), "low": ("xrvlp", "xrvln")}
GATES = [node for nodes in GROUPS.values() for node in nodes]


# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

def read_raw(path, allowed=()):
    """{name: values} of one plot in an ngspice ASCII raw file.

    A value that is not finite fails unless its name holds an allowed entry.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        numbers = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ASCII raw file ({error})") from None
    if len(numbers) != points * (count + 1) or points < 1:
        raise BenchError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
    table = np.array(numbers).reshape(points, count + 1)[:, 1:]
    for k, name in enumerate(names):
        if not np.all(np.isfinite(table[:, k])) and not any(part in name for part in allowed):
            raise BenchError(f"{path}: {name} is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def unread(raw):
    """Names in a plot whose values are not finite."""
    return sorted(name for name, values in raw.items() if not np.all(np.isfinite(values)))


def spectrum(raw, leave=()):
    """(frequency, output density squared) of a noise plot, less the devices whose names hold a leave entry."""
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise BenchError("a noise plot needs frequency and onoise_spectrum")
    if not (np.all(np.isfinite(raw["frequency"])) and np.all(np.isfinite(raw["onoise_spectrum"]))):
        raise BenchError("a noise plot whose total is not finite")
    total = raw["onoise_spectrum"] ** 2
    for part in leave:
        devices = [name for name in raw if name.startswith("onoise") and part in name]
        if not devices:
            raise BenchError(f"no noise of a device {part.rstrip('.')} in the plot")
        total = total - raw[min(devices, key=len)] ** 2
    return raw["frequency"], np.maximum(total, 0.0)


def noise_runs(runs, first=0):
    """Control lines for (output, input source, sweep, file) noise analyses, the first of them number first."""
    lines = ["set filetype=ascii"]
    for number, (output, source, sweep, name) in enumerate(runs, first):
        lines += [f"noise {output} {source} {sweep} 1", f"setplot noise{2 * number + 1}", f"write {name}"]
    return lines


# ------------------------------------------------------------------------------
# Pump and filter
# ------------------------------------------------------------------------------

def pump_noise_body(vdd, vctrl):
    """The pump's current noise into VCTRL with both switches on and with both off, and the filter's."""
    both_off = ["alter vup dc = 0", f"alter vupb dc = {vdd}", "alter vdn dc = 0", f"alter vdnb dc = {vdd}"]
    runs = noise_runs([("v(cp_sense)", "vctl", NOISE_GRID, "pump_on.raw")])
    runs += both_off
    runs += noise_runs([("v(cp_sense)", "vctl", NOISE_GRID, "pump_off.raw"),
                        ("v(lpf_sense)", "vfil", NOISE_GRID, "filter.raw")], first=1)[1:]
    return f"""
Vdd     vdd   0 {vdd}
Ven     en    0 {vdd}
Vpe     pump_en 0 {vdd}
Vpin    pin   0 0
Vup     up    0 {vdd}
Vupb    upb   0 0
Vdn     dn    0 {vdd}
Vdnb    dnb   0 0
Vctl    vctrl 0 dc {vctrl} ac 1
Hcp     cp_sense 0 Vctl 1
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xcp     vdd 0 up upb dn dnb pump_en pin vpin ib_cp ib_ugb vctrl   cp

Vfil    vfil  0 dc {vctrl} ac 1
Hlpf    lpf_sense 0 Vfil 1
Xlpf    vfil  0 lpf
.control
""" + "\n".join(runs) + "\n.endc\n"


def pump_noise(deck, vctrl):
    """Current noise (A^2/Hz) on VCTRL: pump on, pump off, filter resistor; with their frequencies."""
    deck.run("pump_noise", pump_noise_body(deck.vdd, vctrl))
    found = {name: spectrum(read_raw(deck.folder / f"{name}.raw")) for name in ("pump_on", "pump_off", "filter")}
    frequency = found["pump_on"][0]
    for name, (other, _) in found.items():
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise BenchError(f"{name}: the noise runs' frequencies differ")
    return frequency, {name: density for name, (_, density) in found.items()}


# ------------------------------------------------------------------------------
# VCO: band at VPIN
# ------------------------------------------------------------------------------

def band_ends_times():
    return [(0.0, ENDS_SETTLE - ENDS_READ, ENDS_SETTLE),
            (ENDS_SETTLE, ENDS_SETTLE + ENDS_HOLD - ENDS_READ, ENDS_SETTLE + ENDS_HOLD)]


def band_ends_body(vdd, vctrl, code):
    times = band_ends_times()
    bank = oscillator.code_steps(vdd, [0, fit.BANDS - 1], times)
    return characterise.kicked(oscillator.oscillator_circuit(vdd, vctrl, code, bank)) + f"""
.control
save v(tank)
tran {SENSE_STEP} {times[-1][2]:.6e} 0 {SENSE_STEP}
wrdata ends.txt v(tank)
.endc
"""


def band_between(lowest, highest, target, bands=fit.BANDS):
    """(band, its frequency) nearest the target, from the frequencies of the lowest and highest codes.

    The bank's cells are equal and each adds its capacitance when on, so
    1 / f^2 is linear in the code.
    """
    if not (lowest > highest > 0):
        raise BenchError(f"the bank's ends at {lowest / 1e9:.4f} and {highest / 1e9:.4f} GHz do not fall with the code")
    codes = np.arange(bands)
    frequency = 1 / np.sqrt(lowest ** -2 + (highest ** -2 - lowest ** -2) * codes / (bands - 1))
    band = int(np.argmin(np.abs(frequency - target)))
    return band, float(frequency[band])


def band_ends(deck, vctrl, code):
    """Band nearest the target at vctrl from a run of the lowest and highest codes."""
    deck.run("ends", band_ends_body(deck.vdd, vctrl, code))
    t, tank = measure.read_wrdata(deck.folder / "ends.txt", ["tank"])["tank"]
    found = [oscillator.mean_frequency(t, tank, begin, end) for _, begin, end in band_ends_times()]
    return band_between(*found, TARGET)


# ------------------------------------------------------------------------------
# VCO: sensitivities from one transient
# ------------------------------------------------------------------------------

def step_pwl(start, step, stop):
    return f"pwl(0 {start} {SETTLE:.6e} {start} {SETTLE + EDGE:.6e} {start + step} {stop:.6e} {start + step})"


def sensitivity_body(name, vdd, vctrl, code, band, vctrl_step=0.0, tail_step=0.0, high_step=0.0, low_step=0.0,
                     kicks=None, stop=None):
    """The VCO with steps of VCTRL, the tail current and each gate group's current, each from SETTLE to the end.

    kicks, if given, are the charge kicks' centres and stop the run's end.
    """
    stop = SETTLE + SENSE_TIME if stop is None else stop
    probes = "v(tank) v(ckp) v(ckn) v(xvco.tail) i(vctl) " + " ".join(f"v(xvco.{node})" for node in GATES)
    # The kick source runs from OUTN to OUTP, so each kick is a differential charge on the tank.
    kick = "" if kicks is None else f"Ikick   ckn ckp {kick_pwl(kicks)}\n"
    gates = "".join(f"Ig_{node}   0 xvco.{node} {step_pwl(0, current, stop)}\n"
                    for group, current in (("high", high_step), ("low", low_step)) for node in GROUPS[group])
    # A current source from the tail to ground draws its step through the pair, as the DAC's own noise does.
    return characterise.kicked(oscillator.oscillator_circuit(vdd, step_pwl(vctrl, vctrl_step, stop), code, band)) + f"""
Istep   xvco.tail 0 {step_pwl(0, tail_step, stop)}
{gates}{kick}.control
save {probes}
tran {SENSE_STEP} {stop:.6e} 0 {SENSE_STEP}
wrdata {name}.txt {probes}
.endc
"""


def sensitivity_run(deck, name, vctrl, code, band, **steps):
    deck.run(name, sensitivity_body(name, deck.vdd, vctrl, code, band, **steps))
    return measure.read_wrdata(deck.folder / f"{name}.txt", ["tank", "plus", "minus", "tail", "current"] + GATES)


def frequency_in(waves, begin=SETTLE + SENSE_TIME - READ, end=SETTLE + SENSE_TIME):
    return oscillator.mean_frequency(*waves["tank"], begin, end)


def bias_points(t, tank, plus, minus, tail, end, count=BIAS_POINTS):
    """Node voltages at count phases of the last whole tank period before end, from its rising edge."""
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[edges < end]
    if edges.size < 2:
        raise BenchError("no whole tank period for the bias points")
    start, period = edges[-2], edges[-1] - edges[-2]
    phases = np.arange(count) / count
    at = start + phases * period
    return phases, np.interp(at, t, plus), np.interp(at, t, minus), measure.window_mean(t, tail, start, edges[-1])


def whole_periods_charge(waves, start, stop):
    """Charge (C) that i(vctl) carries from the last tank edge before start to the last before stop.

    The tank's swing drives a large ripple through the varactors into VCTRL,
    which cancels only over whole tank periods.
    """
    t, tank = waves["tank"]
    edges = measure.crossings(t, tank, 0.0, "rise")
    first, last = edges[edges <= start], edges[edges <= stop]
    if not first.size or last[-1] <= first[-1]:
        raise BenchError(f"no whole tank period from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    time, current = waves["current"]
    return -measure.window_mean(time, current, first[-1], last[-1]) * (last[-1] - first[-1])


def step_charge(base, stepped, start, span):
    """Charge (C) that a stepped run draws into VCTRL over span after start, beyond the base run's.

    Both windows open at the same tank edge, since the runs are alike until
    the step.
    """
    return whole_periods_charge(stepped, start, start + span) - whole_periods_charge(base, start, start + span)


def group_level(waves, group, begin=SETTLE + SENSE_TIME - READ, end=SETTLE + SENSE_TIME):
    """Mean gate level (V) of a varactor group over the read window."""
    return np.mean([measure.window_mean(*waves[node], begin, end) for node in GROUPS[group]])


def gate_gain(base, stepped, group):
    """df/dV (Hz/V) of one varactor group's gate level, from a run with both its gates stepped.

    The step is a current into both gates, and the gain is the frequency's
    change over the gates' own mean change in the read window, so neither
    the gate resistors nor the reference's output impedance need be known.
    Both gates of a group move together when its reference moves, and each
    alone moves the frequency by half of it.
    """
    shift = group_level(stepped, group) - group_level(base, group)
    if not abs(shift) > 1e-3:
        raise BenchError(f"the {group} gates moved {shift * 1e3:.3f} mV for their step")
    return (frequency_in(stepped) - frequency_in(base)) / shift


def vco_sensitivities(base, vctrl_run, tail_run, high_run, low_run):
    """KVCO (Hz/V), df/dI of the tail (Hz/A), each gate group's gain (Hz/V), capacitance on VCTRL (F), frequency and bias points.

    Each gain is the stepped run's frequency less the base run's over the
    same window, 25 to 50 ns after the step, so the slow settling of the
    varactor reference, the same in every run, drops out. The varactor gates
    have only partly followed VCTRL by then, as they have at the loop's
    crossover.
    """
    frequency = frequency_in(base)
    kvco = (frequency_in(vctrl_run) - frequency) / VCTRL_STEP
    tail_gain = (frequency_in(tail_run) - frequency) / TAIL_STEP
    cvar = step_charge(base, vctrl_run, SETTLE, CHARGE_TIME) / VCTRL_STEP
    t, tank = base["tank"]
    points = bias_points(t, tank, base["plus"][1], base["minus"][1], base["tail"][1], SETTLE)
    gains = {"high": gate_gain(base, high_run, "high"), "low": gate_gain(base, low_run, "low")}
    return {"kvco": kvco, "tail_gain": tail_gain, "gate_gains": gains, "cvar": cvar, "frequency": frequency,
            "points": points}


# ------------------------------------------------------------------------------
# VCO: impulse sensitivity function
# ------------------------------------------------------------------------------

def kick_times(period):
    """Kick centres KICK_SPACING periods apart, from KICK_DELAY after the sense window.

    The fraction of a period is the golden section, so the kicks' phases
    spread over the cycle even when the tank runs a couple of per mille off
    the period given.
    """
    return SETTLE + SENSE_TIME + KICK_DELAY + np.arange(KICKS) * KICK_SPACING * period


def kick_pwl(times, charge=KICK_CHARGE, rise=KICK_RISE):
    """Triangles of charge each, centred on times; the peak is charge / rise."""
    peak = charge / rise
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - rise:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + rise:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_stop(kicks, period):
    """End of the kicked run: the last kick's fit edges and one to spare."""
    return kicks[-1] + KICK_TAIL * period


def isf(waves, kicks):
    """(phases, Gamma / q_max in rad/C) of the tank for a differential charge, from the kicked run."""
    edges = measure.crossings(*waves["tank"], 0.0, "rise")
    return noise.sensitivity(edges, kicks, KICK_CHARGE)


# ------------------------------------------------------------------------------
# VCO: noise at the cycle's bias points and of the tail
# ------------------------------------------------------------------------------

def held_body(vdd, vctrl, code, band, plus, minus, tail=None):
    """The VCO with its loads at one bias point: OUTP and OUTN held by sources that sense their current."""
    hold = f"""
Vhp     ckp 0 dc {plus:.6f} ac 1
Vhn     ckn 0 dc {minus:.6f}
Hp      sense_p 0 Vhp 0.5
Hn      sense_n 0 Vhn 0.5
"""
    if tail is not None:
        hold += f"Vtail   xvco.tail 0 dc {tail:.6f}\nHtail   sense_t 0 Vtail 1\n"
    return oscillator.oscillator_circuit(vdd, vctrl, code, band) + hold


def tank_noise_body(vdd, vctrl, code, band, points, carrier):
    """Differential noise current of the tank, half of i(OUTP) less i(OUTN), at each bias point."""
    _, plus, minus, _ = points
    lines = ["set filetype=ascii"]
    for number, (high, low) in enumerate(zip(plus, minus)):
        lines += [f"alter vhp dc = {high:.6f}", f"alter vhn dc = {low:.6f}",
                  f"noise v(sense_p, sense_n) vhp lin 2 {carrier:.6e} {carrier * 1.01:.6e} 1",
                  f"setplot noise{2 * number + 1}", f"write tank_{number}.raw"]
    return held_body(vdd, vctrl, code, band, plus[0], minus[0]) + ".control\n" + "\n".join(lines) + "\n.endc\n"


def tank_noise(deck, vctrl, code, band, points, carrier):
    """Differential noise current (A^2/Hz) at each bias point and the device entries that read nan."""
    deck.run("tank_noise", tank_noise_body(deck.vdd, vctrl, code, band, points, carrier))
    raws = [read_raw(deck.folder / f"tank_{number}.raw", SWITCHES) for number in range(len(points[0]))]
    return np.array([spectrum(raw)[1][0] for raw in raws]), sorted({name for raw in raws for name in unread(raw)})


def tail_noise_body(vdd, vctrl, code, band, points):
    _, plus, minus, tail = points
    middle = (np.mean(plus) + np.mean(minus)) / 2
    lines = noise_runs([("v(sense_t)", "vhp", NOISE_GRID, "tail.raw")])
    return held_body(vdd, vctrl, code, band, middle, middle, tail) + ".control\n" + "\n".join(lines) + "\n.endc\n"


def tail_noise(deck, vctrl, code, band, points):
    """Noise current (A^2/Hz) of the tail DAC and its reference, with the tank at its common mode.

    The pair's own noise also reaches the held tail, but it moves the
    frequency through the ISF's mean rather than through the tail current,
    so it is taken out here.
    """
    deck.run("tail_noise", tail_noise_body(deck.vdd, vctrl, code, band, points))
    return spectrum(read_raw(deck.folder / "tail.raw", SWITCHES), leave=PAIR)


# ------------------------------------------------------------------------------
# VCO: varactor gate levels
# ------------------------------------------------------------------------------
# The gate references and the gate resistors are read by .noise at the VCO's
# operating point, where the tank is still. Each group's mean gate level is a
# behavioural node, and a third node weighs the two by their gains (in MHz) so
# that what vhigh and vlow share, such as their bias, adds in amplitude.

GATE_SCALE = 1e6


def gate_noise_body(vdd, vctrl, code, band, gains):
    high, low = (gains[group] / GATE_SCALE for group in ("high", "low"))
    nodes = {group: " + ".join(f"v(xvco.{node})" for node in GROUPS[group]) for group in GROUPS}
    runs = noise_runs([(f"v(gate_{name})", "vnin", NOISE_GRID, f"gate_{name}.raw") for name in ("high", "low", "both")])
    return oscillator.oscillator_circuit(vdd, vctrl, code, band) + f"""
Vnin    nin 0 dc 0 ac 1
Rnin    nin 0 1k
Bhigh   gate_high 0 V = ({nodes["high"]}) / 2
Blow    gate_low  0 V = ({nodes["low"]}) / 2
Bboth   gate_both 0 V = {high:.6e} * v(gate_high) + {low:.6e} * v(gate_low)
.control
""" + "\n".join(runs) + "\n.endc\n"


def instance_power(raw, path):
    """Output noise power of one instance (such as xvco.xrvhp): the sum of its device entries' totals.

    A total is an entry that others extend by a part (.1overf, _thermal), so
    the parts are not counted twice.
    """
    names = [name for name in raw if name.startswith("onoise") and f".{path}." in name]
    totals = [name for name in names if any(other.startswith((name + ".", name + "_")) for other in names)]
    if not totals:
        raise BenchError(f"no noise of {path} in the plot")
    return sum(raw[name] ** 2 for name in totals)


def gate_split(raw, resistors):
    """(frequency, reference's share, {resistor: share}) of a gate plot, in output units squared per Hz.

    The reference's share is all but the gate resistors, so the little that
    reaches the gates from the tank through the coupling MIM is counted in it.
    """
    frequency, total = spectrum(raw)
    shares = {name: instance_power(raw, f"xvco.{name}") for name in resistors}
    return frequency, np.maximum(total - sum(shares.values()), 0.0), shares


def gate_noise(deck, vctrl, code, band, gains):
    """Gate level noise of each group and of both weighed by their gains, split into reference and resistors."""
    deck.run("gate_noise", gate_noise_body(deck.vdd, vctrl, code, band, gains))
    every = GATE_RESISTORS["high"] + GATE_RESISTORS["low"]
    found = {"high": gate_split(read_raw(deck.folder / "gate_high.raw", SWITCHES), GATE_RESISTORS["high"]),
             "low": gate_split(read_raw(deck.folder / "gate_low.raw", SWITCHES), GATE_RESISTORS["low"]),
             "both": gate_split(read_raw(deck.folder / "gate_both.raw", SWITCHES), every)}
    frequency = found["high"][0]
    for name, (other, _, _) in found.items():
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise BenchError(f"gate_{name}: the noise runs' frequencies differ")
    return frequency, {name: (reference, resistors) for name, (_, reference, resistors) in found.items()}


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def measure_all(deck):
    """Every simulation of the budget, one after another."""
    vpin = round(deck.vdd / 2, 6)
    levels = staircase.staircase(deck, "amplitude")
    code = held_code([margin for _, margin in levels])
    pump = characterise.pump_and_filter(deck, characterise.GRID)
    width = characterise.reset_width(deck)
    frequency, currents = pump_noise(deck, vpin)
    band, carrier = band_ends(deck, vpin, code)
    div_delay = characterise.divider_delay(deck, levels[code][0])

    # The kicks follow the base run's sense window, timed from the band's
    # frequency that the bank's ends give (0.08 % from the base run's at tt).
    kicks = kick_times(1 / carrier)
    base = sensitivity_run(deck, "base", vpin, code, band, kicks=kicks, stop=kick_stop(kicks, 1 / carrier))
    steps = (("vctrl_step", {"vctrl_step": VCTRL_STEP}), ("tail_step", {"tail_step": TAIL_STEP}),
             ("high_step", {"high_step": GATE_STEP}), ("low_step", {"low_step": GATE_STEP}))
    vco = vco_sensitivities(base, *[sensitivity_run(deck, name, vpin, code, band, **step) for name, step in steps])
    phases, gamma = isf(base, kicks)
    tank, unread_names = tank_noise(deck, vpin, code, band, vco["points"], vco["frequency"])
    tail = tail_noise(deck, vpin, code, band, vco["points"])
    gates = gate_noise(deck, lock_point(vpin, vco), code, band, vco["gate_gains"])
    return {"vpin": vpin, "code": code, "band": band, "pump": pump, "width": width, "div_delay": div_delay,
            "pump_frequency": frequency, "currents": currents, "vco": vco, "tank": tank, "tail": tail,
            "gates": gates, "phases": phases, "gamma": gamma, "carrier": vco["frequency"], "unread": unread_names}


def lock_point(vpin, vco):
    """VCTRL (V) of lock, from the band's frequency and KVCO at VPIN."""
    if not vco["kvco"] > 0:
        raise BenchError(f"a VCO gain of {vco['kvco'] / 1e6:.1f} MHz/V at VPIN")
    return vpin + (TARGET - vco["frequency"]) / vco["kvco"]


def lock_loop(found):
    """The linear loop at the lock point, from the measured blocks."""
    pump, vco = found["pump"], found["vco"]
    volts = lock_point(found["vpin"], vco)
    icp = float(np.interp(volts, characterise.GRID, (pump["iup"] + pump["idn"]) / 2))
    c2 = pump["c2_filter_f"] + pump["c_pump_f"] + fit.wire_on_vctrl() + vco["cvar"]
    loop = noise.Loop(icp, vco["kvco"], pump["r_ohm"], pump["c1_f"], c2, 0.5 / F_REF + found["div_delay"], F_REF)
    return noise.checked_loop(loop), volts


def sources(found, loop, frequency):
    """Each source's S_phi (rad^2/Hz) at the VCO on the offset grid."""
    def on_grid(measured, density):
        return np.exp(np.interp(np.log(frequency), np.log(measured), np.log(np.maximum(density, 1e-60))))

    currents = found["currents"]
    pump = noise.pump_average(currents["pump_on"], currents["pump_off"], found["width"], 1 / F_REF)
    tail_frequency, tail = found["tail"]
    cycle = np.arange(ISF_GRID) / ISF_GRID
    tank = noise.periodic(np.arange(BIAS_POINTS) / BIAS_POINTS, found["tank"], cycle)
    white = noise.vco_white(frequency, noise.periodic(found["phases"], found["gamma"], cycle), tank)
    flicker = noise.vco_modulation(frequency, found["vco"]["tail_gain"], on_grid(tail_frequency, tail))
    gate_frequency, gates = found["gates"]
    reference, resistors = gates["both"]
    return {
        "pump": noise.pump_current(frequency, on_grid(found["pump_frequency"], pump), loop),
        "filter": noise.pump_current(frequency, on_grid(found["pump_frequency"], currents["filter"]), loop),
        "reference": noise.reference(frequency, loop),
        "vco_white": noise.shaped_vco(frequency, white, loop),
        "vco_flicker": noise.shaped_vco(frequency, flicker, loop),
        "gate_reference": noise.gate_level(frequency, GATE_SCALE, on_grid(gate_frequency, reference), loop),
        "gate_resistors": noise.gate_level(frequency, GATE_SCALE, on_grid(gate_frequency, sum(resistors.values())),
                                           loop),
    }


def gate_sources(found, loop, frequency):
    """S_phi (rad^2/Hz) of each gate reference and each gate resistor through its own group's gain."""
    gate_frequency, gates = found["gates"]
    gains = found["vco"]["gate_gains"]

    def shaped(group, density):
        on_grid = np.exp(np.interp(np.log(frequency), np.log(gate_frequency), np.log(np.maximum(density, 1e-60))))
        return noise.gate_level(frequency, gains[group], on_grid, loop)

    found_sources = {}
    for group, reference in (("high", "vhigh"), ("low", "vlow")):
        own, resistors = gates[group]
        found_sources[reference] = shaped(group, own)
        found_sources.update({name: shaped(group, density) for name, density in resistors.items()})
    return found_sources


def write_spectra(path, frequency, spectra, heading):
    names = list(spectra)
    table = np.column_stack([frequency] + [noise.dbc(noise.divided(spectra[name])) for name in names])
    np.savetxt(path, table, fmt="%.6e", header=heading + "\nfrequency_hz " + " ".join(f"{name}_dbc" for name in names))


def plot(path, frequency, spectra, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for name, density in spectra.items():
        axes.semilogx(frequency, noise.dbc(noise.divided(density)), label=name.replace("_", " "),
                      linewidth=2 if name == "total" else 1)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the I output (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.set_ylim(-170, -80)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "noise" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    deck = Deck(folder, [], args.corner)
    found = measure_all(deck)
    loop, volts = lock_loop(found)
    frequency = noise.offsets()
    spectra = sources(found, loop, frequency)
    total, shares = noise.budget(frequency, spectra, found["carrier"])
    bandwidth, phase = linear.margin(loop.icp, loop.kvco, loop.r, loop.c1, loop.c2, loop.delay)

    print("# estimate from .noise at bias points and the ISF of a noiseless transient, schematic")
    if found["unread"]:
        print(f"# {len(found['unread'])} device noise entries of the tank read nan (fully-on bank switches)")
    print(f"band_code = {found['band']}")
    print(f"amp_code = {found['code']}")
    print(f"vctrl_lock_v = {volts:.4f}")
    print(f"kvco_mhz_per_v = {loop.kvco / 1e6:.2f}")
    print(f"tail_gain_mhz_per_ma = {found['vco']['tail_gain'] / 1e9:.3f}")
    print(f"cvar_pf = {found['vco']['cvar'] * 1e12:.4f}")
    print(f"icp_ua = {loop.icp * 1e6:.2f}")
    print(f"pfd_reset_ps = {found['width'] * 1e12:.1f}")
    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"pm_deg = {phase:.3f}")
    print(f"isf_rms_per_pc = {np.sqrt(np.mean(found['gamma'] ** 2)) * 1e-12:.5f}")
    print(f"isf_mean_per_pc = {np.mean(found['gamma']) * 1e-12:.5f}")
    for group, gain in found["vco"]["gate_gains"].items():
        print(f"gate_gain_{group}_mhz_per_v = {gain / 1e6:.2f}")
    for name, value in shares.items():
        print(f"{name}_ps = {value * 1e12:.4f}")
    gate = noise.jitter(frequency, noise.divided(spectra["gate_reference"] + spectra["gate_resistors"]),
                        found["carrier"] / noise.OUTPUT_DIVIDE)
    print(f"jitter_gate_ps = {gate * 1e12:.4f}")
    _, by_source = noise.budget(frequency, gate_sources(found, loop, frequency), found["carrier"])
    for name, value in by_source.items():
        print(f"gate_{name}_ps = {value * 1e12:.4f}")
    print(f"jitter_ps = {total * 1e12:.4f}")

    spectra["total"] = sum(spectra.values())
    write_spectra(folder / "phase_noise.txt", frequency, spectra,
                  f"L(f) by source at the I output, corner {args.corner}, schematic; an estimate from .noise and the ISF")
    if args.plot:
        plot(folder / "phase_noise.png", frequency, spectra,
             f"phase noise by source, {args.corner}, schematic (estimate), {total * 1e12:.2f} ps rms")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_total_s = {time.monotonic() - started:.1f}")
    print(f"run_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
