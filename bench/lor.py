#!/usr/bin/env python3
# ==============================================================================
# lor.py : loss of reference on transistors with the logic
# ==============================================================================
"""Usage: lor.py [--corner tt] [--out DIR] [--preset BAND,AMP,VCTRL]

The whole top level on transistors, with the control logic's RTL in Icarus
through d_cosim, starts in lock at the lock point of 100 MHz and then loses
its reference. The lock point comes from three short decks of the VCO with
its loads, and --preset skips them. Under signoff the corner's models come from
$SIGNOFF_HEADER, the leaf blocks from $SIGNOFF_NETLIST, and the run folder
is $SIGNOFF_DIR.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import characterise, cosim, loop, measure, oscillator  # noqa: E402
from bench.deck import ROOT, BenchError, Deck, cpu_minutes, values  # noqa: E402
from model import design  # noqa: E402

F_REF = design.F_REF
F_BYP = loop.F_BYP
TARGET = design.DIVIDE * F_REF

# ------------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------------
# Started by a current kick, the VCO runs 0.16 % under its settled frequency
# from 5 to 20 ns and gains 0.1 % from 20 to 55 ns (VCO with its loads, tt,
# band 6). The reference follows the first feedback edge after LEAD_IN, and
# the loop takes up the drift: at tt the feedback edge was 38 ps late at the
# stop, against 1 ps with the varactor gates preset from a start deck of
# their own and 15 ns of lead-in.
LEAD_IN = 5e-9

# The logic is preset in LOCKED and its loss of reference is held disarmed for
# the first four reference cycles (the clear pulse and three edges). The fourth
# edge leaves it armed for a reference period before the stop.
REF_EDGES = 4

# The switch hands over within two bypass periods of SEL, and the bypass clock
# is then seen running on OIP for BYPASS_PERIODS whole periods. The first of its
# edges after that can be a period late and reaches OIP through the buffer.
SWITCH_PERIODS = 2
BYPASS_PERIODS = 2
FINISH = (SWITCH_PERIODS + BYPASS_PERIODS + 1) / F_BYP + 2e-9
PULSE_LEAD = 40e-9

# Longest run: the reference, the flag at its limit of 8 feedback periods, SEL
# three bypass periods later and the finish, with one reference period spare
BOUND = LEAD_IN + (REF_EDGES + 3) / F_REF + 8 / F_REF + 3 / F_BYP + FINISH + 1 / F_REF

# The VCO stays within 3 % of the lock frequency, and the time step is set for
# that; a feedback period shorter than this allows fails the run. 40 steps a
# cycle against the loop bench's 50 moved no figure: at fast, from the same
# preset, they gave 305.81 against 305.84 ps and 6.134 against 6.130 periods in
# 3.4 against 4.3 CPU-minutes. The band decks take the deck's step, so the lock
# point carries its numerical frequency. 30 steps against 40 moved the flag by
# under 0.01 periods and the shortest pulse by under 0.4 ps at tt and slow, and
# cut the bench from 9.31 and 9.74 to 8.29 and 8.02 CPU-minutes (lor bench, a
# machine at a load of 4 to 7, schematic).
STEPS_PER_CYCLE = 30
STEP_FREQUENCY = 1.03 * TARGET
STEP = 1 / (STEPS_PER_CYCLE * STEP_FREQUENCY)

# The amplitude sweep keeps 40 steps a cycle. At 30 its held code at slow moved
# from 6 to 5, where the model bench holds 6. Its frequency only places the
# bands to read.
AMPLITUDE_STEPS_PER_CYCLE = 40
AMPLITUDE_STEP = 1 / (AMPLITUDE_STEPS_PER_CYCLE * STEP_FREQUENCY)

SAVED = ["v(ref)", "v(fb)", "v(byp)", "v(oip)", "v(oin)", "v(lor)", "v(sel)", "v(pump_en)", "v(dn)",
         "v(xtop.vctrl)"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def body(vdd, logic, vctrl, step, bound, save):
    return f"""
Vdd     vdd   0 {vdd}

* the shell's reference through 100 ohm; bypass clock through 100 ohm, 100 ps edges
Rref    ref_bench ref 100
Vbyp    byp_src 0 pulse(0 {vdd} 3.3n 100p 100p {0.5 / F_BYP - 100e-12} {1 / F_BYP})
Rbyp    byp_src byp 100

{loop.top_level(vdd, logic, vctrl)}
{loop.pfd_cleared(vdd)}
* Gmin stepping fails on this deck. Source stepping alone reached the same
* operating point at fast in a quarter of the time.
.options method=trap
.options klu gminsteps=0
.save {save}
.tran 1p {bound:.6e} 0 {step:.4g}
.control
* The XSPICE devices would cut trtol to 1 for the whole deck; 7 is the transistor
* loop's own, and the bridges' delays are set, not found by the time step.
set xtrtol=7
{cosim.OPERATING_POINT}
stop when v(finished) > {vdd / 2}
run
wrdata lor.txt {save}
.endc
"""


def run(deck, band, amp, vctrl):
    """The deck from the preset with the shell's reference; returns its waves."""
    reference = cosim.Reference(REF_EDGES, LEAD_IN, FINISH, 1 / F_REF)
    logic = cosim.build(deck.folder, band, amp, reference=reference)
    cosim.check(deck.run("lor", body(deck.vdd, logic, vctrl, STEP, BOUND, " ".join(SAVED + ["v(finished)"]))))
    return measure.read_wrdata(deck.folder / "lor.txt", SAVED + ["v(finished)"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def reference_edges(ref, edges=REF_EDGES, period=1 / F_REF, tolerance=2e-12):
    """The regular reference edges after the clear pulse; a reference other than the shell's plan is an error."""
    ref = np.asarray(ref, float)
    if ref.size != edges + 1:
        raise BenchError(f"{ref.size} reference edges where the plan has a clear pulse and {edges}")
    regular = ref[1:]
    if np.any(np.abs(np.diff(regular) - period) > tolerance):
        raise BenchError(f"the reference edges {np.round(regular * 1e9, 4).tolist()} ns are not {period * 1e9:g} ns apart")
    return regular


def figures(waves, vdd, edges=REF_EDGES):
    level = vdd / 2
    rises = {name: measure.crossings(*waves[name], level, "rise") for name in SAVED[:3] + ["v(lor)", "v(sel)"]}
    regular = reference_edges(rises["v(ref)"], edges)
    fb = rises["v(fb)"]
    _, errors = measure.phase_errors(regular, fb)
    shortest = float(np.diff(fb).min()) if fb.size > 1 else 0.0
    if shortest < design.DIVIDE / STEP_FREQUENCY:
        raise BenchError(f"a feedback period of {shortest * 1e9:.3f} ns is shorter than the time step allows")
    missing = measure.missing_edge(regular)
    flag = measure.flag_periods(regular, rises["v(lor)"], fb)
    selected = measure.flag_periods(regular, rises["v(sel)"], fb)
    sel = rises["v(sel)"][0]

    # the bypass clock on OIP for BYPASS_PERIODS periods, SWITCH_PERIODS after SEL
    after = sel + SWITCH_PERIODS / F_BYP
    oip = measure.crossings(*waves["v(oip)"], level, "rise")
    if not measure.clock_running(oip, after, 1 / F_BYP, BYPASS_PERIODS):
        raise BenchError(f"OIP does not run at the bypass clock's period after SEL at {sel * 1e9:.3f} ns")
    end = oip[oip > after][BYPASS_PERIODS]
    pulse = measure.shortest_pulse([waves["v(oip)"], waves["v(oin)"]], level, missing - PULSE_LEAD, end)
    return {
        "flag_periods": flag,
        "sel_periods": selected,
        "lock_error_ps": errors[-1] * 1e12,
        "missing_ns": missing * 1e9,
        "flag_ns": rises["v(lor)"][0] * 1e9,
        "sel_ns": sel * 1e9,
        "end_ns": waves["v(oip)"][0][-1] * 1e9,
        "min_pulse_ps": pulse * 1e12,
    }


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------
# The logic's search picks the band nearest 32 times the reference with VCTRL at
# VPIN, and the loop then sits where that band reaches it. Short decks of the VCO
# with its loads give that point: the tail code AMP holds from the amplitude
# sweep, the bands near the target at VPIN, and the same bands up to the chosen
# one at a second VCTRL. Both band decks read the chosen band at the same time
# from the kick, because the VCO still drifts by 0.1 % over the first 50 ns.
# Each takes the bench deck's time step, so the lock point carries its
# numerical frequency.
BAND_HOLD  = 12e-9
BAND_READ  = 4e-9
BAND_SPAN  = 2

# One bank code's frequency ratio (fast, settled, codes 0 to 15), and how slow
# the amplitude sweep's VCO runs at the held code against the band deck (tt,
# 0.17 %)
BANK_STEP  = 1.0106
SWEEP_SLOW = 0.002

KVCO_GUESS = 200e6
GAIN_LEAST = 30e6


def sweep_frequency(deck, amp, name="amplitude"):
    """Frequency at the end of the held code's dwell in the amplitude sweep's record."""
    t, tank = measure.read_wrdata(deck.folder / f"{name}.txt", ["tank", "ok", "peak", "reference"])["tank"]
    end = oscillator.AMP_START_UP + amp * oscillator.DWELL
    return oscillator.mean_frequency(t, tank, end - BAND_READ, end)


def near_codes(frequency, code=design.AMP_BANK, span=BAND_SPAN, step=BANK_STEP, slow=SWEEP_SLOW):
    """Bands within span of the one a frequency at code and the bank's step put nearest the target.

    The amplitude sweep's frequency is taken slow by the fraction slow.
    """
    if not np.isfinite(frequency) or frequency <= 0:
        raise measure.MeasureError(f"a frequency of {frequency} Hz can't place the bands")
    guess = int(round(code + np.log(frequency * (1 + slow) / TARGET) / np.log(step)))
    low = min(max(guess - span, 0), design.BANDS - 1 - 2 * span)
    return list(range(low, low + 2 * span + 1))


def band_steps(vdd, codes, start, hold, edge=oscillator.EDGE):
    """PWL sources of the bank's bits, most significant first, holding codes[k] from start + k * hold."""
    if not codes or any(int(code) != code or not 0 <= code < design.BANDS for code in codes) or hold <= 2 * edge:
        raise BenchError(f"bands {list(codes)} can't be stepped every {hold:g} s")
    sources = []
    for bit in (3, 2, 1, 0):
        levels = [vdd * (int(code) >> bit & 1) for code in codes]
        points = [f"0 {levels[0]}"]
        for number in range(1, len(codes)):
            change = start + number * hold
            points += [f"{change - edge:.6e} {levels[number - 1]}", f"{change:.6e} {levels[number]}"]
        sources.append("pwl(" + " ".join(points) + ")")
    return sources


def band_frequencies(deck, amp, codes, vctrl=None, name="bands"):
    """Each band's frequency with VCTRL held at vctrl (VDD/2) through the filter, one deck; and VPIN."""
    vctrl = round(deck.vdd / 2, 6) if vctrl is None else vctrl
    stop = LEAD_IN + len(codes) * BAND_HOLD
    circuit = characterise.kicked(oscillator.oscillator_circuit(deck.vdd, vctrl, amp, band_steps(deck.vdd, codes, LEAD_IN, BAND_HOLD),
                                                                filtered=True))
    step = f"{STEP:.4g}"
    control = ["save v(tank) v(vpin)", f"tran {step} {stop:.6e} 0 {step}", f"wrdata {name}.txt v(tank)",
               f"meas tran vpin_v avg v(vpin) from={LEAD_IN:.6e} to={stop:.6e}"]
    log = deck.run(name, circuit + ".control\n" + "\n".join(control) + "\n.endc\n")
    vpin = values(log, ["vpin_v"])["vpin_v"]
    t, tank = measure.read_wrdata(deck.folder / f"{name}.txt", ["tank"])["tank"]
    found = {}
    for number, code in enumerate(codes):
        end = LEAD_IN + (number + 1) * BAND_HOLD
        found[code] = oscillator.mean_frequency(t, tank, end - BAND_READ, end)
    return vctrl, vpin, found


def secant(first, second, target):
    """VCTRL where the line through two (VCTRL, frequency) points reaches target, and its gain.

    A gain under GAIN_LEAST or points that are not two distinct finite ones
    are an error.
    """
    (v0, f0), (v1, f1) = first, second
    if v1 == v0 or not np.all(np.isfinite([v0, f0, v1, f1])):
        raise measure.MeasureError("two distinct finite points are needed for a secant")
    slope = (f1 - f0) / (v1 - v0)
    if slope < GAIN_LEAST:
        raise measure.MeasureError(f"a gain of {slope / 1e6:.1f} MHz/V does not tune up with VCTRL")
    return v0 + (target - f0) / slope, slope


def nearest_inside(frequencies, target):
    """The band nearest target, which must not be the last measured on the side beyond the target."""
    codes = sorted(frequencies)
    band = design.nearest_band(frequencies, target)
    if (band == codes[0] and frequencies[band] < target and band > 0) or \
            (band == codes[-1] and frequencies[band] > target and band < design.BANDS - 1):
        raise BenchError(f"band {band} is nearest {target / 1e9:.3f} GHz at the end of the bands read, {codes}")
    return band


def preset(deck):
    """(band, tail code, VCTRL of lock, details) at the corner."""
    levels = oscillator.amplitude_sweep(deck, "amplitude", margin=True, step=AMPLITUDE_STEP)
    amp = design.held_code([entry[2] for entry in levels])
    codes = near_codes(sweep_frequency(deck, amp))
    vhold, vpin, bands = band_frequencies(deck, amp, codes)
    at_vpin = {code: frequency + KVCO_GUESS * (vpin - vhold) for code, frequency in bands.items()}
    band = nearest_inside(at_vpin, TARGET)
    guess = float(np.clip(vhold + (TARGET - bands[band]) / KVCO_GUESS, *design.WINDOW))
    details = {"vpin_v": vpin, "band_first": min(bands), "band_ghz": at_vpin[band] / 1e9}
    _, _, held = band_frequencies(deck, amp, codes[:codes.index(band) + 1], guess, "lock")
    vctrl, gain = secant((vhold, bands[band]), (guess, held[band]), TARGET)
    if not design.WINDOW[0] <= vctrl <= design.WINDOW[1]:
        raise BenchError(f"band {band} reaches {TARGET / 1e9:.2f} GHz at {vctrl:.3f} V, outside the control window")
    details["kvco_mhz_v"] = gain / 1e6
    return band, amp, vctrl, details


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--preset", default=None, help="BAND,AMP,VCTRL in place of the lock point's decks")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lor" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    started = cpu_minutes()
    if args.preset:
        words = [float(word) for word in args.preset.split(",")]
        if len(words) != 3:
            raise BenchError("--preset takes BAND,AMP,VCTRL")
        band, amp, vctrl, details = int(words[0]), int(words[1]), words[2], {}
    else:
        band, amp, vctrl, details = preset(deck)
    print(f"band_code = {band}")
    print(f"amp_code = {amp}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    print(f"preset_cpu_minutes = {cpu_minutes() - started:.2f}")

    begun = time.monotonic()
    waves = run(deck, band, amp, vctrl)
    for name, value in figures(waves, deck.vdd).items():
        print(f"{name} = {value:.6g}")
    print(f"run_minutes = {(time.monotonic() - begun) / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes() - started:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"lor: {error}", file=sys.stderr)
        sys.exit(1)
