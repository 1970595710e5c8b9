#!/usr/bin/env python3
# ==============================================================================
# spur_table.py : datasheet reference spur table from a sign-off run
# ==============================================================================
"""Usage: spur_table.py BUILD/signoff/pitquad RUN_NAME [--out doc/spur.rst]

One row per spur bench run (the corners without mismatch, then the mismatch
samples in seed order), each at its worst lock point: the highest sideband at
the I output among the lock points that the run printed.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlog  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
SAMPLE = re.compile(r"^(tt|slow|fast)_sample_(\d+)$")
POINT = re.compile(r"^ref_dbc_(\d+(?:_\d+)?)$")


class SpurTableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

def figures(log_text):
    """Every 'name = number' line of a spur bench log; a value that is not a number fails."""
    return benchlog.figures(log_text, SpurTableError)


def worst_point(found):
    """(label, dBc) of the highest sideband among the run's lock points."""
    points = {match.group(1): value for name, value in found.items() if (match := POINT.match(name))}
    if not points:
        raise SpurTableError("the log has no lock point")
    label = max(points, key=lambda key: points[key])
    if "ref_dbc" not in found or abs(found["ref_dbc"] - points[label]) > 1e-3:
        raise SpurTableError(f"the log's ref_dbc is not its worst lock point ({points[label]:.4g} dBc)")
    return label, points[label]


def row(name, found):
    label, dbc = worst_point(found)
    needed = [f"{key}_{label}" for key in ("band", "vctrl_v", "kvco_mhz_v", "ripple_uv", "lag_ps",
                                          "up_width_ps", "dn_width_ps")] + ["cpu_total_s"]
    missing = [key for key in needed if key not in found]
    if missing:
        raise SpurTableError(f"{name}: no {', '.join(missing)}")
    pair = ("pair_gain_ratio" in found, "pair_offset_ps" in found)
    if pair[0] != pair[1]:
        raise SpurTableError(f"{name}: the pair's gain ratio and offset must come together")
    # a run without mismatch always reads the pair, and a mismatch sample never does
    if pair[0] == bool(SAMPLE.match(name)):
        raise SpurTableError(f"{name}: the pair's figures are {'there' if pair[0] else 'missing'}")
    return {
        "dbc": dbc, "reference": label.replace("_", "."),
        "band": found[f"band_{label}"], "vctrl": found[f"vctrl_v_{label}"],
        "kvco": found[f"kvco_mhz_v_{label}"], "ripple": found[f"ripple_uv_{label}"],
        "lag": found[f"lag_ps_{label}"], "up": found[f"up_width_ps_{label}"],
        "dn": found[f"dn_width_ps_{label}"], "cpu": found["cpu_total_s"] / 60,
        "ratio": found.get("pair_gain_ratio"), "offset": found.get("pair_offset_ps"),
    }


def collect(folder):
    """[(run name, row)] from the spur bench's logs of a sign-off run, corners first."""
    spur = Path(folder) / "spec" / "spur"
    if not spur.is_dir():
        raise SpurTableError(f"{spur}: no spur bench folder")
    names = [corner for corner in CORNERS]
    samples = sorted(((match.group(1), int(match.group(2)), path.name) for path in spur.iterdir()
                      if (match := SAMPLE.match(path.name))))
    names += [name for _, _, name in samples]
    others = {path.name for path in spur.iterdir()} - set(names)
    if others:
        raise SpurTableError(f"runs with no known name: {', '.join(sorted(others))}")
    table = []
    for name in names:
        log = spur / name / "command.log"
        if not log.is_file():
            raise SpurTableError(f"{log}: no spur bench log")
        table.append((name, row(name, figures(log.read_text(errors="replace")))))
    return table


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

HEADER = ("Run", "Spur at I (dBc)", "Worst reference (MHz)", "Band", "VCTRL (V)", "KVCO (MHz/V)",
          "Ripple A1 (µV)", "FB lag (ps)", "UP, DN width (ps)", "Pair gain ratio", "Offset (ps)",
          "CPU (min)")


def run_label(name):
    match = SAMPLE.match(name)
    return f"{match.group(1)}, sample {int(match.group(2))}" if match else f"{name}, no mismatch"


def render(table, run_name):
    rows = []
    for name, found in table:
        pair = (f"{found['ratio']:.3f}", f"{found['offset']:.2f}") if found["ratio"] is not None \
            else ("not run", "not run")
        cells = (f"{found['dbc']:.1f}", found["reference"], f"{found['band']:.0f}", f"{found['vctrl']:.3f}",
                 f"{found['kvco']:.0f}", f"{found['ripple']:.0f}", f"{found['lag']:.1f}",
                 f"{found['up']:.0f}, {found['dn']:.0f}", *pair, f"{found['cpu']:.2f}")
        rows.append([run_label(name), *cells])
    return benchlog.list_table(f"Generated by doc/spur_table.py from the spur bench's logs of {run_name}; do not edit.",
                               HEADER, rows)


def main(argv=None):
    return benchlog.table_main(argv, "spur_table", ROOT / "doc" / "spur.rst",
                               lambda folder, run_name: render(collect(folder), run_name), SpurTableError)


if __name__ == "__main__":
    sys.exit(main())
