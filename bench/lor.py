#!/usr/bin/env python3
# ==============================================================================
# lor.py : loss of reference on transistors with the logic
# ==============================================================================
"""Usage: lor.py [--corner tt] [--hold 3e-7] [--out DIR]

The whole top level on transistors, with the control logic's RTL in Icarus
through d_cosim, starts in lock from the model's lock point at 100 MHz and
then loses its reference. Under signoff the corner's models come from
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
from bench import characterise, cosim, loop, measure  # noqa: E402
from bench.deck import ROOT, BenchError, Deck  # noqa: E402
from model import fit  # noqa: E402
from model import loop as linear  # noqa: E402

F_REF = loop.F_REF
F_BYP = loop.F_BYP
HOLD = 300e-9
BYPASS_PERIODS = 4
# the limit is 8 feedback periods to the flag; SEL follows within three bypass periods
AFTER_STOP = 8 / F_REF + (3 + BYPASS_PERIODS + 2) / F_BYP
PULSE_LEAD = 50e-9

SAVED = ["v(ref)", "v(fb)", "v(byp)", "v(oip)", "v(oin)", "v(lor)", "v(sel)", "v(pump_en)", "v(dn)",
         "v(xtop.vctrl)"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def body(vdd, logic, vctrl, fastest, ref_edges, stop, save):
    step = 1 / (loop.STEPS_PER_CYCLE * fastest)
    return f"""
Vdd     vdd   0 {vdd}

* reference and bypass clocks through 100 ohm, 100 ps edges
Vref    ref_src 0 {loop.clock_pwl(vdd, ref_edges, stop + 2 / F_REF)}
Rref    ref_src ref 100
Vbyp    byp_src 0 pulse(0 {vdd} 3.3n 100p 100p {0.5 / F_BYP - 100e-12} {1 / F_BYP})
Rbyp    byp_src byp 100

Xtop    vdd 0 ref byp en pump_en pin sel stop b3 b2 b1 b0 a2 a1 a0 fb ok oip oin oqp oqn up dn pitquad
{cosim.lines(vdd, *logic)}
* phase lines, 200 fF each
Xl_ip   oip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_in   oin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qp   oqp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qn   oqn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ic v(xtop.vctrl)={vctrl} v(xtop.xlpf.nz)={vctrl} v(xtop.ckp)={vdd / 2 + 0.2} v(xtop.ckn)={vdd / 2 - 0.2}
{loop.pfd_cleared(vdd)}
.options method=trap
.options klu
.save {save}
.tran 1p {stop} 0 {step:.4g}
.control
run
wrdata lor.txt {save}
.endc
"""


def run(deck, logic, vctrl, fastest, hold):
    """Feedback edges with no reference, then lock from the preset and the reference stopped."""
    names = " ".join(SAVED)
    cosim.check(deck.run("start", body(deck.vdd, logic, vctrl, fastest, [], loop.PRE_RUN, names)))
    waves = measure.read_wrdata(deck.folder / "lor.txt", SAVED)
    clear, first, _ = loop.start_plan(measure.crossings(*waves["v(fb)"], deck.vdd / 2, "rise"))

    # the reference edge on the feedback edge, as in lock, rather than the loop bench's step
    first += loop.PHASE_STEP
    regular = first + np.arange(int(round(hold * F_REF)) + 1) / F_REF
    edges = [(edge, loop.CLEAR_WIDTH) for edge in clear] + [(edge, 0.5 / F_REF) for edge in regular]
    stop = regular[-1] + 1 / F_REF + AFTER_STOP

    started = time.monotonic()
    log = deck.run("lor", body(deck.vdd, logic, vctrl, fastest, edges, stop, names))
    cosim.check(log)
    return measure.read_wrdata(deck.folder / "lor.txt", SAVED), regular[-1], time.monotonic() - started


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(waves, vdd, last_edge):
    level = vdd / 2
    rises = {name: measure.crossings(*waves[name], level, "rise") for name in SAVED[:3] + ["v(lor)", "v(sel)"]}
    ref = rises["v(ref)"]
    if not ref.size or abs(ref[-1] - last_edge) > 0.5e-9:
        raise BenchError(f"the last reference edge is not the planned one at {last_edge * 1e9:.3f} ns")
    missing = measure.missing_edge(ref)
    flag = measure.flag_periods(ref, rises["v(lor)"], rises["v(fb)"])
    selected = measure.flag_periods(ref, rises["v(sel)"], rises["v(fb)"])
    sel = rises["v(sel)"][0]

    # the handover: the bypass clock on OIP for BYPASS_PERIODS periods after SEL and two for the switch
    after = sel + 2 / F_BYP
    oip = measure.crossings(*waves["v(oip)"], level, "rise")
    if not measure.clock_running(oip, after, 1 / F_BYP, BYPASS_PERIODS):
        raise BenchError(f"OIP does not run at the bypass clock's period after SEL at {sel * 1e9:.3f} ns")
    end = oip[oip > after][BYPASS_PERIODS]
    pulse = measure.shortest_pulse([waves["v(oip)"], waves["v(oin)"]], level, missing - PULSE_LEAD, end)
    return {
        "flag_periods": flag,
        "sel_periods": selected,
        "missing_ns": missing * 1e9,
        "flag_ns": rises["v(lor)"][0] * 1e9,
        "sel_ns": sel * 1e9,
        "min_pulse_ps": pulse * 1e12,
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def preset(deck):
    """Band code, tail code and VCTRL of the model's lock point at 100 MHz, as the loop bench takes them."""
    data = characterise.run_all(deck)
    params = fit.parameters(data)
    fit.write(deck.folder / "model.params", params, fit.heading(os.environ.get("SIGNOFF_CORNER", "bench"), deck.folder))
    _, _, _, code, vctrl = linear.summary(params)["central"]
    plant = linear.plant(params)
    window = np.arange(linear.WINDOW[0], linear.WINDOW[1] + 0.005, 0.01)
    fastest = float(np.interp(window, plant.grid, plant.frequency[code]).max())
    return code, data["amp_code"], vctrl, fastest, data["seconds"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--hold", type=float, default=HOLD)
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lor" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    code, amp, vctrl, fastest, seconds = preset(deck)
    print(f"band_code = {code}")
    print(f"amp_code = {amp}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"step_ps = {1e12 / (loop.STEPS_PER_CYCLE * fastest):.3f}")
    print(f"characterise_minutes = {seconds / 60:.2f}")

    logic = cosim.build(folder, code, amp)
    waves, last_edge, elapsed = run(deck, logic, vctrl, fastest, args.hold)
    for name, value in figures(waves, deck.vdd, last_edge).items():
        print(f"{name} = {value:.6g}")
    print(f"run_minutes = {elapsed / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"lor: {error}", file=sys.stderr)
        sys.exit(1)
