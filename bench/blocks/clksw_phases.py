#!/usr/bin/env python3
# ==============================================================================
# clksw_phases.py : shortest high and low phase of the buffered lines
# ==============================================================================
"""Usage: clksw_phases.py RUNDIR [--vdd 1.8] [--start 2e-9]

Reads RUNDIR/clksw_wave.txt, the wrdata of yip yin yqp yqn sel.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bench import measure  # noqa: E402

NAMES = ["yip", "yin", "yqp", "yqn", "sel"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--start", type=float, default=2e-9)
    args = parser.parse_args()

    waves = measure.read_wrdata(Path(args.run, "clksw_wave.txt"), NAMES)
    for name in NAMES[:4]:
        high, low = measure.shortest_phases(*waves[name], args.vdd / 2, args.start)
        print(f"{name}_min_high_ps = {high * 1e12:.1f}")
        print(f"{name}_min_low_ps = {low * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"clksw_phases: {error}", file=sys.stderr)
        sys.exit(1)
