#!/usr/bin/env python3
# ==============================================================================
# vco_refs.py : VCO gate references, settling, pushing and local gain
# ==============================================================================
"""Usage: vco_refs.py settle|push|lock|drift [--corner tt] [--enable] [--start S] [--temp T] [--tail A] [--bank B] [--step-to B] [--vctrl V] [--hold S] [--force NODE=V] [--netlist CELLS] [--out DIR]"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from bench import characterise, corner, measure, oscillator  # noqa: E402
from bench.deck import ROOT, Deck  # noqa: E402

NODES = ["vhigh", "vlow", "ghp", "ghn", "glp", "gln"]
STEP = 6e-12
START = 250e-9
AFTER = 250e-9
TOLERANCE = 1e-3


# ------------------------------------------------------------------------------
# Settling after start-up and after a band step
# ------------------------------------------------------------------------------

ENABLE_AT = 2e-9
KICKS = (40e-9, 140e-9, 240e-9)


def enabled(circuit, vdd):
    """The circuit with EN rising at ENABLE_AT from an operating point with the VCO off, and kicks in place of the tank's .ic."""
    line = f"Ven     en  0 {vdd}\n"
    if circuit.count(line) != 1:
        raise measure.MeasureError("no single EN source to step")
    rise = f"pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + 100e-12:.6e} {vdd})"
    kicks = " ".join(f"{at:.6e} 0 {at + 10e-12:.6e} 2m {at + 110e-12:.6e} 2m {at + 120e-12:.6e} 0" for at in KICKS)
    found = characterise.TANK_IC.sub(f"Istart  ckn ckp pwl(0 0 {kicks})", circuit)
    return found.replace(line, f"Ven     en  0 {rise}\n")


def settle_body(vdd, tail, first, second, vctrl, temp, enable=False, start=START):
    stop = start + AFTER
    bank = oscillator.code_steps(vdd, [first, second], [(0.0, 1e-9, 2e-9), (start, start + 1e-9, stop)])
    probes = "v(tank) i(vddvco) " + " ".join(f"v(xvco.{node})" for node in NODES)
    runs = [oscillator.temperature_line(temp), f"save {probes}", f"tran {STEP} {stop:.6e} 0 {STEP}",
            f"wrdata settle.txt {probes}"]
    circuit = oscillator.oscillator_circuit(vdd, vctrl, tail, bank)
    if enable:
        circuit = enabled(circuit, vdd)
    return own_supply(circuit, vdd) + ".control\n" + "\n".join(runs) + "\n.endc\n"


def own_supply(circuit, vdd):
    """The circuit with the VCO on a supply source of its own, for its power."""
    if circuit.count("Xvco    vdd 0 ") != 1:
        raise measure.MeasureError("no single Xvco line on vdd to give its own supply")
    return circuit.replace("Xvco    vdd 0 ", "Xvco    vdd_vco 0 ") + f"Vddvco  vdd_vco 0 {vdd}\n"


def period_means(t, wave, edges):
    return np.array([measure.window_mean(t, wave, begin, end) for begin, end in zip(edges[:-1], edges[1:])])


def settled_at(starts, stops, values, begin, end, tolerance):
    """End of the last whole period in the segment whose value is farther than tolerance from the mean over its last 20 ns."""
    inside = (starts >= begin) & (stops <= end)
    last = inside & (starts >= end - 20e-9)
    if last.sum() < 2:
        raise measure.MeasureError(f"fewer than 2 periods in the last 20 ns before {end * 1e9:.1f} ns")
    final = values[last].mean()
    far = inside & (np.abs(values - final) > tolerance)
    return (stops[far][-1] if far.any() else begin), final


def settle(deck, tail, first, second, vctrl, temp, reread=False, enable=False, start=START):
    if not reread:
        deck.run("settle", settle_body(deck.vdd, tail, first, second, vctrl, temp, enable, start))
    waves = measure.read_wrdata(deck.folder / "settle.txt", ["tank", "supply"] + NODES)
    t, tank = waves["tank"]
    power = measure.average_power(t, waves["supply"][1], deck.vdd, start - 20e-9, start)
    print(f"vco_power_mw = {power * 1e3:.3f}")
    edges = measure.crossings(t, tank, 0.0, "rise")
    starts, stops = edges[:-1], edges[1:]
    swing = np.array([np.ptp(tank[(t >= a) & (t < b)]) / 2 for a, b in zip(edges[:-1], edges[1:])])
    for label, begin, end in (("start", 0.0, start), ("step", start, start + AFTER)):
        final_swing = swing[(starts >= end - 20e-9) & (stops <= end)].mean()
        grown, _ = settled_at(starts, stops, swing, begin, end, 0.01 * final_swing)
        print(f"{label}_swing_v = {final_swing:.4f}")
        print(f"{label}_swing_settled_ns = {(grown - begin) * 1e9:.1f}")
        for node in NODES:
            means = period_means(t, waves[node][1], edges)
            when, final = settled_at(starts, stops, means, begin, end, TOLERANCE)
            peak = means[(starts >= begin) & (stops <= end)]
            print(f"{label}_{node}_v = {final:.4f}")
            print(f"{label}_{node}_excursion_mv = {(peak.max() - final) * 1e3:+.1f} {(peak.min() - final) * 1e3:+.1f}")
            print(f"{label}_{node}_settled_ns = {(when - begin) * 1e9:.1f}")
            print(f"{label}_{node}_after_swing_ns = {(when - grown) * 1e9:.1f}")


# ------------------------------------------------------------------------------
# Supply pushing at a given band and VCTRL
# ------------------------------------------------------------------------------

def push(deck, band, tail, vctrl, temp, settle):
    """dF/dVDD as the VCO bench reads it, each supply held settle before its reading."""
    print(f"pushing_mhz_v = {supply_pushing(deck, band, tail, vctrl, temp, settle) / 1e6:.2f}")


def supply_pushing(deck, band, tail, vctrl, temp, settle):
    from bench import vco
    levels = vco.supplies(deck.vdd)
    found = [vco.pushing_run(deck, name, supply, band, tail, vctrl, temp, settle)
             for name, supply in zip(("push_low", "push_high"), levels)]
    return vco.supply_slope(*found, levels)


# ------------------------------------------------------------------------------
# Pushing at the VCO bench's lock point for 3.2 GHz
# ------------------------------------------------------------------------------

def lock(deck, temp, lead, hold):
    """Held tail code, band and VCTRL of lock as the VCO bench finds them, then pushing there."""
    from bench import vco
    levels = oscillator.amplitude_sweep(deck, "amplitude", temp=temp, margin=True)
    tail = vco.held_code([margin for _, _, margin in levels])
    bands = oscillator.band_sweep(deck, "bands", range(16), tail=tail, start=vco.RAMP[0], stop=vco.RAMP[1], temp=temp)
    at_vpin = {code: vco.frequency_at(band.volts, band.frequency, deck.vdd / 2) for code, band in bands.items()}
    code = vco.pick_band(at_vpin, vco.DIVIDE * 100e6)
    volts = vco.control_for(vco.grid(), vco.curve(bands[code]), vco.DIVIDE * 100e6)
    print(f"tail_code = {tail}")
    print(f"band_code = {code}")
    print(f"vctrl_lock_v = {volts:.4f}")
    oscillator.SETTLE = lead
    slope = supply_pushing(deck, code, tail, min(max(volts, vco.WINDOW[0]), vco.WINDOW[1]), temp, hold)
    print(f"pushing_mhz_v = {slope / 1e6:.2f}")


# ------------------------------------------------------------------------------
# Frequency at one band, tail code and VCTRL, nodes optionally forced
# ------------------------------------------------------------------------------

DRIFT_SETTLE = 350e-9
DRIFT_READ = 30e-9
DRIFT_NODES = ["vhigh", "vlow", "tail", "nbias"]


def forced(circuit, levels):
    """The circuit with the named nodes of the vco cell held by sources, to split a drift into its shares."""
    if not levels:
        return circuit
    if circuit.count(".ends vco") != 1:
        raise measure.MeasureError("no single vco cell to force nodes in")
    sources = "".join(f"Vforce_{node} {node} VSS {value}\n" for node, value in levels.items())
    return circuit.replace(".ends vco", sources + ".ends vco")


def drift_body(vdd, tail, band, vctrl, temp):
    stop = DRIFT_SETTLE + DRIFT_READ
    probes = "v(tank) " + " ".join(f"v(xvco.{node})" for node in DRIFT_NODES)
    runs = [oscillator.temperature_line(temp), f"save {probes}",
            f"tran {oscillator.FREQUENCY_STEP} {stop:.6e} 0 {oscillator.FREQUENCY_STEP}", f"wrdata drift.txt {probes}"]
    return oscillator.oscillator_circuit(vdd, vctrl, tail, band) + ".control\n" + "\n".join(runs) + "\n.endc\n"


def drift(deck, tail, band, vctrl, temp, levels):
    deck.circuit = forced(deck.circuit, levels)
    deck.run("drift", drift_body(deck.vdd, tail, band, vctrl, temp))
    waves = measure.read_wrdata(deck.folder / "drift.txt", ["tank"] + DRIFT_NODES)
    t, tank = waves["tank"]
    begin, end = DRIFT_SETTLE, DRIFT_SETTLE + DRIFT_READ
    inside = (t >= begin) & (t <= end)
    print(f"frequency_ghz = {oscillator.mean_frequency(t, tank, begin, end) / 1e9:.5f}")
    print(f"swing_v = {np.ptp(tank[inside]) / 2:.4f}")
    for node in DRIFT_NODES:
        print(f"{node}_v = {measure.window_mean(t, waves[node][1], begin, end):.4f}")


# ------------------------------------------------------------------------------
# Gate references over temperature at the operating point
# ------------------------------------------------------------------------------

REFERENCE_NODES = ["vhigh", "vlow", "vdiode", "tl", "nref"]
REFERENCE_TEMPS = (-40.0, 42.5, 125.0)


def reference_table(rows, nodes, temps):
    """{node: values at temps} from wrdata rows of a temperature sweep (sweep, value pairs)."""
    rows = np.atleast_2d(np.asarray(rows, float))
    if rows.shape != (len(temps), 2 * len(nodes)) or not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{len(temps)} rows of {2 * len(nodes)} columns are needed, not {rows.shape}")
    if not np.allclose(rows[:, 0], temps):
        raise measure.MeasureError(f"the sweep ran at {rows[:, 0]}, not {list(temps)}")
    return {node: rows[:, 2 * index + 1] for index, node in enumerate(nodes)}


def references(deck, tail, band, vctrl):
    """Gate references at -40, 42.5 and 125 C before the swing builds (DC sweep of temperature)."""
    probes = " ".join(f"v(xvco.{node})" for node in REFERENCE_NODES)
    first, middle, last = REFERENCE_TEMPS
    body = oscillator.oscillator_circuit(deck.vdd, vctrl, tail, band) + f"""
.control
dc temp {first} {last} {middle - first}
wrdata references.txt {probes}
.endc
"""
    deck.run("references", body)
    table = reference_table(np.loadtxt(deck.folder / "references.txt"), REFERENCE_NODES, REFERENCE_TEMPS)
    for node, row in table.items():
        print(f"{node}_v = " + " ".join(f"{value:.4f}" for value in row))
    print(f"vhigh_change_mv = {(table['vhigh'][-1] - table['vhigh'][0]) * 1e3:+.1f}")
    print(f"vlow_change_mv = {(table['vlow'][-1] - table['vlow'][0]) * 1e3:+.1f}")


def use_netlist(cells, corner_name, folder):
    """Run on a netlist of leaf cells (the sign-off's, with the extracted divider) under the corner's header."""
    header = folder / "header.spice"
    header.write_text(corner.header(corner_name))
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(Path(cells).resolve())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    (folder / ".spiceinit").write_text(corner.SPICEINIT)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["settle", "push", "lock", "drift", "references"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--tail", type=int, default=4)
    parser.add_argument("--bank", type=int, default=oscillator.AMP_BANK)
    parser.add_argument("--step-to", type=int, default=7)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--hold", type=float, default=300e-9, help="push: time at each supply (s)")
    parser.add_argument("--reread", action="store_true", help="read the last run's waves again")
    parser.add_argument("--enable", action="store_true", help="settle: EN rises at 2 ns, the tank kicked at 40, 140 and 240 ns")
    parser.add_argument("--start", type=float, default=START, help="settle: time of the band step (s)")
    parser.add_argument("--lead", type=float, default=150e-9, help="lock: time at the lower supply before its reading (s)")
    parser.add_argument("--force", action="append", default=[], help="drift: NODE=V held in the vco cell")
    parser.add_argument("--netlist", default=None, help="leaf cells to use, such as the sign-off's cells.spice")
    args = parser.parse_args()
    temp = args.temp if args.temp is not None else float(corner.corners()[args.corner]["temp"])
    folder = Path(args.out or ROOT / "build" / "vco_refs" / f"{args.corner}_{temp:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.netlist:
        use_netlist(args.netlist, args.corner, folder)
    deck = Deck(folder, [], args.corner)
    vctrl = deck.vdd / 2 if args.vctrl is None else args.vctrl
    if args.what == "settle":
        settle(deck, args.tail, args.bank, args.step_to, vctrl, temp, args.reread, args.enable, args.start)
    elif args.what == "push":
        push(deck, args.bank, args.tail, vctrl, temp, args.hold)
    elif args.what == "lock":
        lock(deck, temp, args.lead, args.hold)
    elif args.what == "references":
        references(deck, args.tail, args.bank, vctrl)
    else:
        levels = dict(item.split("=") for item in args.force)
        drift(deck, args.tail, args.bank, vctrl, temp, {node: float(value) for node, value in levels.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
