#!/usr/bin/env python3
# ==============================================================================
# vco_refs.py : VCO gate references, settling, pushing and local gain
# ==============================================================================
"""Usage: vco_refs.py settle|push|bands [--corner tt] [--temp T] [--tail A] [--bank B] [--vctrl V] [--out DIR]"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from bench import corner, measure, oscillator  # noqa: E402
from bench.deck import ROOT, Deck  # noqa: E402

NODES = ["vhigh", "vlow", "ghp", "ghn", "glp", "gln"]
STEP = 6e-12
START = 400e-9
AFTER = 400e-9
TOLERANCE = 1e-3


# ------------------------------------------------------------------------------
# Settling after start-up and after a band step
# ------------------------------------------------------------------------------

def settle_body(vdd, tail, first, second, vctrl, temp):
    stop = START + AFTER
    bank = oscillator.code_steps(vdd, [first, second], [(0.0, 1e-9, 2e-9), (START, START + 1e-9, stop)])
    probes = "v(tank) " + " ".join(f"v(xvco.{node})" for node in NODES)
    runs = [oscillator.temperature_line(temp), f"save {probes}", f"tran {STEP} {stop:.6e} 0 {STEP}",
            f"wrdata settle.txt {probes}"]
    return oscillator.oscillator_circuit(vdd, vctrl, tail, bank) + ".control\n" + "\n".join(runs) + "\n.endc\n"


def period_means(t, wave, edges):
    return np.array([measure.window_mean(t, wave, begin, end) for begin, end in zip(edges[:-1], edges[1:])])


def settled_at(times, values, begin, end, tolerance):
    """Last time in [begin, end) at which values is farther than tolerance from its mean over the last 20 ns."""
    inside = (times >= begin) & (times < end)
    final = values[inside & (times >= end - 20e-9)].mean()
    far = inside & (np.abs(values - final) > tolerance)
    return (times[far][-1] if far.any() else begin), final


def settle(deck, tail, first, second, vctrl, temp):
    deck.run("settle", settle_body(deck.vdd, tail, first, second, vctrl, temp))
    waves = measure.read_wrdata(deck.folder / "settle.txt", ["tank"] + NODES)
    t, tank = waves["tank"]
    edges = measure.crossings(t, tank, 0.0, "rise")
    middle = (edges[:-1] + edges[1:]) / 2
    swing = np.array([np.ptp(tank[(t >= a) & (t < b)]) / 2 for a, b in zip(edges[:-1], edges[1:])])
    for label, begin, end in (("start", 0.0, START), ("step", START, START + AFTER)):
        final_swing = swing[(middle >= end - 20e-9) & (middle < end)].mean()
        grown, _ = settled_at(middle, swing, begin, end, 0.01 * final_swing)
        print(f"{label}_swing_v = {final_swing:.4f}")
        print(f"{label}_swing_settled_ns = {(grown - begin) * 1e9:.1f}")
        for node in NODES:
            means = period_means(t, waves[node][1], edges)
            when, final = settled_at(middle, means, begin, end, TOLERANCE)
            peak = means[(middle >= begin) & (middle < end)]
            print(f"{label}_{node}_v = {final:.4f}")
            print(f"{label}_{node}_excursion_mv = {(peak.max() - final) * 1e3:+.1f} {(peak.min() - final) * 1e3:+.1f}")
            print(f"{label}_{node}_settled_ns = {(when - begin) * 1e9:.1f}")
            print(f"{label}_{node}_after_swing_ns = {(when - grown) * 1e9:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["settle"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--tail", type=int, default=4)
    parser.add_argument("--bank", type=int, default=oscillator.AMP_BANK)
    parser.add_argument("--step-to", type=int, default=7)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    temp = args.temp if args.temp is not None else float(corner.corners()[args.corner]["temp"])
    folder = Path(args.out or ROOT / "build" / "vco_refs" / f"{args.corner}_{temp:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)
    vctrl = deck.vdd / 2 if args.vctrl is None else args.vctrl
    settle(deck, args.tail, args.bank, args.step_to, vctrl, temp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
