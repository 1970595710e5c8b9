#!/usr/bin/env python3
# ==============================================================================
# run_deck.py : run one design deck at one corner
# ==============================================================================
"""Usage: run_deck.py DECK [--corner tt] [--out DIR]

The deck has a title line, no model cards, and names project files as $ROOT/...
The corner's models, temperature, vdd and coil_q are put in front of it.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corner.known()))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    out = Path(args.out or f"build/decks/{deck.stem}/{args.corner}").resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(corner.SPICEINIT)

    lines = deck.read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(corner.ROOT))
    (out / "run.sp").write_text(f"{lines[0]}\n{corner.header(args.corner)}{body}\n")

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (out / "run.log").write_text(log)
    print(log)
    if done.returncode or ERROR.search(log):
        print(f"run_deck: ngspice failed, see {out / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
