#!/usr/bin/env python3
# ==============================================================================
# stretch.py : VCO bench figures with longer waits against the plain run
# ==============================================================================
"""Usage: stretch.py PLAIN_LOG STRETCHED_LOG [--bound 3]"""

import argparse
import re
import sys

# The figures of the bench's rows and of its loop margin. I-to-Q is judged on
# the phase itself, because its error from 90 degrees is a small difference
# that any change of the wait moves by a large share. A margin is a distance
# to a window edge, so its move is taken against 100 mV at least.
FIGURES = ["f_low_ghz", "f_high_ghz", "overlap_min_pct", "hold_margin_mv", "kvco_min_mhz_v", "kvco_max_mhz_v",
           "pushing_mhz_v", "switch_node_min_v", "iq_phase_deg", "pm_deg"]
FLOOR = {"hold_margin_mv": 100.0}
SHOWN = ["vctrl_lock_v", "swing_v", "swing_hold_v", "cvar_low_pf", "cvar_high_pf", "iq_err_deg", "bw_mhz",
         "cpu_minutes"]


def figures(text):
    """{name: value} of the 'name = number' lines of a bench log; a line that names a figure but holds no number fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} holds no number: {match[2]!r}") from None
    return found


def moves(plain, stretched, names=FIGURES, floor=FLOOR):
    """{name: (plain, stretched, move in %)}; a figure missing from either run, or not finite, fails."""
    found = {}
    for name in names:
        if name not in plain or name not in stretched:
            raise ValueError(f"{name} is missing from the {'plain' if name not in plain else 'stretched'} run")
        before, after = plain[name], stretched[name]
        scale = max(abs(before), floor.get(name, 0.0))
        if not (abs(before) < float("inf") and abs(after) < float("inf")) or scale == 0:
            raise ValueError(f"{name}: {before} and {after} give no move")
        found[name] = (before, after, (after - before) / scale * 100)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plain")
    parser.add_argument("stretched")
    parser.add_argument("--bound", type=float, default=3.0)
    args = parser.parse_args()
    with open(args.plain) as stream:
        plain = figures(stream.read())
    with open(args.stretched) as stream:
        stretched = figures(stream.read())
    if stretched.get("stretch", 1) <= plain.get("stretch", 1):
        raise ValueError("the second run must have the longer waits")
    found = moves(plain, stretched)
    print(f"{'figure':22s} {'plain':>12s} {'stretched':>12s} {'move %':>8s}")
    for name, (before, after, move) in found.items():
        print(f"{name:22s} {before:12.6g} {after:12.6g} {move:+8.2f}{'' if abs(move) < args.bound else '  over'}")
    for name in SHOWN:
        if name in plain and name in stretched:
            print(f"{name:22s} {plain[name]:12.6g} {stretched[name]:12.6g}")
    over = [name for name, (*_, move) in found.items() if abs(move) >= args.bound]
    print(f"stretch_max_move_pct = {max(abs(move) for *_, move in found.values()):.2f}")
    print(f"stretch_over = {len(over)}")
    return 1 if over else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"stretch: {error}", file=sys.stderr)
        sys.exit(2)
