# ==============================================================================
# flow.py : routed logic's violations, slack, area and power
# ==============================================================================

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
DESIGN = "pitquad_ctrl"
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")


class FlowError(RuntimeError):
    """A flow run or a report that can't be judged."""


# ------------------------------------------------------------------------------
# Reading the reports
# ------------------------------------------------------------------------------
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is no number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: '{text}' is no finite number")
    return value


def metric(metrics, key, what):
    if key not in metrics:
        raise FlowError(f"{what}: the flow's metrics hold no {key}")
    return number(str(metrics[key]), what)


def route_violations(metrics):
    """Router DRC violations after the last iteration plus nets that break the antenna rule."""
    drc = metric(metrics, "detailedroute__route__drc_errors", "route")
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", "route")
    return int(drc + antenna)


def corner_slack(report, corner):
    """(setup, hold) worst slack in ns from one corner's timing report."""
    found = {}
    for line in report.splitlines():
        match = SLACK_LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise FlowError(f"{corner}: worst slack {match.group(1)} is reported twice")
            found[match.group(1)] = number(match.group(2), f"{corner} worst slack {match.group(1)}")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{corner}: no worst slack {side} in the report")
    return found["max"], found["min"]


def setup_check_lines(report, corner):
    """Lines that check_setup printed: unclocked or unconstrained pins, loops and the like."""
    lines = report.splitlines()
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end", begin)
    except ValueError:
        raise FlowError(f"{corner}: the report holds no complete check_setup section") from None
    return sum(1 for line in lines[begin + 1:end] if line.strip())


def worst_slack(reports):
    """Worst setup and hold slack over every corner, each corner read from its own report."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no timing report for corner {', '.join(missing)}")
    slacks = [corner_slack(reports[corner], corner) for corner in CORNERS]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def total_power_mw(report):
    """Total of OpenSTA's power table, in mW."""
    totals = [POWER_LINE.match(line.strip()) for line in report.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowError(f"the power report holds {len(totals)} total lines, not one")
    return number(totals[0].group(4), "total power") * 1e3


def logic_size(metrics):
    """(area in um2, cell count) of the placed logic, without tap and fill cells."""
    area = metric(metrics, "finish__design__instance__area__stdcell", "area")
    area -= metric(metrics, "finish__design__instance__area__class:tap_cell", "area")
    cells = metric(metrics, "finish__design__instance__count__stdcell", "cells")
    cells -= metric(metrics, "finish__design__instance__count__class:tap_cell", "cells")
    return area, int(cells)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def figures(work):
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    route = read_json(logs / "5_2_route.json")
    finish = read_json(logs / "6_report.json")
    reports = {corner: read(work / "corners" / f"{corner}.rpt") for corner in CORNERS}
    typical = read(work / "corners" / "typical.rpt")

    setup, hold = worst_slack(reports)
    area, cells = logic_size(finish)
    checks = sum(setup_check_lines(reports[corner], corner) for corner in CORNERS)
    return {
        "route_violations": route_violations(route),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "setup_check_lines": checks,
        "area_um2": area,
        "die_area_um2": metric(finish, "finish__design__die__area", "die area"),
        "cells": cells,
        "power_mw": total_power_mw(typical),
    }


def cpu_minutes():
    """CPU time of this bench and the tools it waited for (user plus system, minutes)."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage) / 60


def main():
    parser = argparse.ArgumentParser(description="flow bench: the logic through ORFS on sky130hd")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports")
    args = parser.parse_args()
    work = Path(args.work).resolve()

    try:
        if not args.reports_only:
            result = subprocess.run([str(RUN), str(work)], cwd=ROOT, stdout=subprocess.DEVNULL)
            if result.returncode:
                raise FlowError(f"flow/run.sh exited with {result.returncode}; see {work / 'flow.log'}")
        values = figures(work)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    # Power: typical Liberty, every clock at 100 MHz, data inputs toggling on 0.1 of the cycles
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
