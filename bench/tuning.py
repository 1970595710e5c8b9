#!/usr/bin/env python3
# ==============================================================================
# tuning.py : VCO tuning curves of every band with its loads
# ==============================================================================
"""Usage: tuning.py [--corner tt] [--out DIR]"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import loop  # noqa: E402
from bench.deck import ROOT, Deck  # noqa: E402
from bench.oscillator import sweep  # noqa: E402

VOLTS = np.linspace(loop.WINDOW[0], loop.WINDOW[1], 5)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    folder = Path(args.out or ROOT / "build" / "tuning" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(folder, [], args.corner)

    points = [(code, volts, 0) for code in range(16) for volts in VOLTS]
    found = sweep(deck, "tuning", points)
    table = np.array([frequency for frequency, _ in found]).reshape(16, VOLTS.size)
    with open(folder / "tuning.csv", "w") as stream:
        stream.write("code," + ",".join(f"f_at_{volts:.3f}V_ghz" for volts in VOLTS) + "\n")
        for code, row in enumerate(table):
            stream.write(f"{code}," + ",".join(f"{value / 1e9:.4f}" for value in row) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(table)))
    for code, row in enumerate(table):
        axes.plot(VOLTS, row / 1e9, ".-", color=colours[code], label=str(code) if code % 3 == 0 else None)
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO bands, schematic, {args.corner}")
    axes.grid(True)
    axes.legend(title="code", fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "tuning.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
