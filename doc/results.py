#!/usr/bin/env python3
# ==============================================================================
# results.py : datasheet results table from a sign-off run
# ==============================================================================
"""Usage: results.py VALUES.CSV RUN_NAME [--out doc/results.rst] [--readme README.md] [--selftest doc/selftest.rst]"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")

# ------------------------------------------------------------------------------
# Row labels, in datasheet order
# ------------------------------------------------------------------------------
LABELS = {
    "bank_low":            "Lowest frequency in the window (GHz)",
    "bank_high":           "Highest frequency in the window (GHz)",
    "bank_overlap":        "Least adjacent-band overlap (%)",
    "bank_hold":           "Hold margin, band held across temperature (mV)",
    "vco_kvco_min":        "Least local KVCO in the window (MHz/V)",
    "vco_kvco_max":        "Most local KVCO in the window (MHz/V)",
    "vco_pushing":         "Supply pushing at lock, magnitude (MHz/V)",
    "vco_iq":              "I-to-Q error at the converters, VCO bench (deg)",
    "vco_switch_node":     "Lowest off bank switch node (V)",
    "div_low":             "Divider range, lowest input frequency (GHz)",
    "div_high":            "Divider range, highest input frequency (GHz)",
    "quad_error":          "Quadrature error, worst mismatch sample (deg)",
    "ref_spur":            "Reference spur at I, worst mismatch sample (dBc)",
    "ref_spur_corners":    "Reference spur at I, no mismatch (dBc)",
    "pfd_gain_ratio":      "PFD and pump, gain near lock over gain at ±100 ps",
    "pfd_offset":          "PFD and pump, offset at zero lag (ps)",
    "jitter":              "Jitter of I, 10 kHz to 50 MHz (ps rms)",
    "jitter_stretch":      "Jitter of I, stretch limit (ps rms)",
    "jitter_goal":         "Jitter of I, goal of the matched pair (ps rms)",
    "phase_margin":        "Phase margin, worst lock point (deg)",
    "vco_phase_margin":    "Phase margin at lock, both temperature ends (deg)",
    "phase_margin_window": "Least phase margin over the window (deg)",
    "lock_time":           "Lock from reset, band search included (us)",
    "fmon_selftest":       "Frequency monitor self-test errors",
    "lock_tt":             "Settling run, frequency error at tt (ppm)",
    "lock_corners":        "Settling run, frequency error (ppm)",
    "loop_count":          "Ten cycles, feedback edge count error",
    "loop_correction":     "Ten cycles, sign of the correction",
    "model_agreement":     "Model against transistors after the step (% of the step)",
    "power":               "Power with four 200 fF loads, logic not included (mW)",
    "lor_flag":            "Loss of reference, missing edge to flag (FB periods)",
    "lor_pulse":           "Loss of reference, shortest I phase (ps)",
    "stop_bypass":         "Switch at rest, STOP to first BYP edge (ns)",
    "stop_bypass_phase":   "Switch at rest, first BYP high phase (ns)",
    "stop_q_rest":         "Switch at rest, Q lines held low",
    "logic_bench":         "Logic bench failures",
    "logic_cases":         "Logic bench cases",
    "logic_reset":         "Unknown outputs after reset",
    "flow_routed":         "Logic flow, router and antenna violations",
    "flow_setup":          "Logic flow, worst setup slack (ns)",
    "flow_hold":           "Logic flow, worst hold slack (ns)",
}

SOURCES = {
    'vco_phase'     : 'model: pump, filter and VCO gain measured at that end',
    'bank'          : 'schematic, divider extracted',
    'vco'           : 'schematic, divider extracted',
    'div_'          : 'divider extracted',
    'quad'          : 'divider extracted',
    'ref_spur'      : 'schematic, divider extracted',
    'pfd_'          : 'schematic, divider extracted',
    'jitter'        : 'estimate: schematic .noise and ISF, model',
    'phase_margin'  : 'model',
    'lock_time'     : 'model',
    'fmon'          : 'model',
    'lock_tt'       : 'settling run: schematic PFD, pump, filter; fitted oscillator',
    'lock_corners'  : 'settling run: schematic PFD, pump, filter; fitted oscillator',
    'loop_'         : 'schematic, divider extracted, logic in d_cosim',
    'model_agreement': 'model and schematic, divider extracted',
    'power'         : 'schematic, divider extracted',
    'lor'           : 'schematic, divider extracted, logic in d_cosim',
    'stop'          : 'schematic',
    'logic'         : 'logic RTL',
    'flow'          : 'routed logic',
}


class ResultsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def rows_of(config=ROOT / "signoff" / "pitquad.toml"):
    """Every [[spec]] row of the configuration and the limits it includes, by name."""
    rows = {}
    for path in (config, config.with_name("pitquad.limits.toml")):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def pending_rows(path=ROOT / "signoff" / "pending"):
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith("pitquad:spec:"):
            names.add(key.split(":")[2])
    return names


def read_values(path):
    """{row: {corner: [(value, netlist), ...]}} from a sign-off run's values.csv."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table (columns {reader.fieldnames})")
        for record in reader:
            corner = record["where"].split()[0] if record["where"] else ""
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: {record['row']} at {record['where']}: value {record['value']!r}") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}: {record['row']} at {record['where']}: value {value}")
            table.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    if not table:
        raise ResultsError(f"{path}: no values")
    return table


# ------------------------------------------------------------------------------
# Worst value and margin
# ------------------------------------------------------------------------------

def worst(values, row):
    """The value nearest a limit, or furthest past it: the least for a minimum, the greatest for a maximum."""
    return min(values, key=lambda value: margin(value, row))


def margin(value, row):
    """Distance from the nearer limit, negative past it."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise ResultsError(f"{row['name']}: no limit")
    return min(margins)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    digits = 3 if magnitude < 10 else 1 if magnitude < 1000 else 0
    return f"{value:.{digits}f}"


def source_of(name):
    for prefix, text in SOURCES.items():
        if name.startswith(prefix):
            return text
    raise ResultsError(f"{name}: no source")


def table_rows(values, rows, pending):
    lines = []
    for name, label in LABELS.items():
        if name not in values:
            continue
        if name not in rows:
            raise ResultsError(f"{name}: in the run but not a row of the configuration")
        row = rows[name]
        by_corner = values[name]
        cells, every = [], []
        for corner in CORNERS:
            found = [value for value, _ in by_corner.get(corner, [])]
            every += found
            cells.append(number(worst(found, row)) if found else "–")
        overall = worst(every, row)
        tags = [tag for tag, held in (("pending", name in pending), ("stretch", row.get("stretch"))) if held]
        lines.append((label, cells, limit_text(row), number(margin(overall, row)),
                      source_of(name), name + (f" ({', '.join(tags)})" if tags else "")))
    missing = set(values) - set(LABELS)
    if missing:
        raise ResultsError(f"rows with no label: {', '.join(sorted(missing))}")
    return lines


def render(lines, run_name):
    out = [f".. Generated by doc/results.py from the values of {run_name}; do not edit.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    header = ("Figure", "tt", "slow", "fast", "Limit", "Margin", "Source", "Row")
    out.append(f"   * - {header[0]}")
    out += [f"     - {cell}" for cell in header[1:]]
    for label, cells, limit, slack, source, name in lines:
        out.append(f"   * - {label}")
        out += [f"     - {cell}" for cell in (*cells, limit, slack, source, name)]
    return "\n".join(out) + "\n"


README_START = "<!-- results table: generated by doc/results.py, do not edit -->"
README_END = "<!-- end of results table -->"


def render_markdown(lines):
    out = [README_START, "", "| Figure | tt | slow | fast | Limit | Margin | Source | Row |", "|---|---|---|---|---|---|---|---|"]
    out += ["| " + " | ".join((label, *cells, limit, slack, source, name)) + " |"
            for label, cells, limit, slack, source, name in lines]
    return "\n".join(out + ["", README_END])


def replace_block(text, block):
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise ResultsError("the README has no results markers")
    return text[:start] + block + text[end + len(README_END):]


def render_selftest(values, run_name):
    """The frequency monitor's self-test errors and the lock time at each corner (model)."""
    out = [f".. Generated by doc/results.py from the values of {run_name}; do not edit.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Corner", "     - Self-test errors", "     - Lock from reset, worst of 97.5, 100, 102.5 MHz (µs)"]
    for corner in CORNERS:
        cells = []
        for name in ("fmon_selftest", "lock_time"):
            found = [value for value, _ in values.get(name, {}).get(corner, [])]
            if not found:
                raise ResultsError(f"{name}: no value at {corner}")
            cells.append(number(max(found)))
        out += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("run_name")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.rst"))
    parser.add_argument("--readme", default=None)
    parser.add_argument("--selftest", default=str(ROOT / "doc" / "selftest.rst"))
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        lines = table_rows(values, rows_of(), pending_rows())
        selftest = render_selftest(values, args.run_name)
        readme = None
        if args.readme:
            readme = replace_block(Path(args.readme).read_text(), render_markdown(lines))
    except (OSError, ResultsError, KeyError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(lines, args.run_name))
    Path(args.selftest).write_text(selftest)
    if readme is not None:
        Path(args.readme).write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
