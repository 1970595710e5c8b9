# ==============================================================================
# test_flow.py : known answers for the flow bench's report reading
# ==============================================================================

import json
from pathlib import Path

import pytest

from bench import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_corner_slack_known():
    assert flow.corner_slack(case("flow_slow.rpt"), "slow") == (0.5067, 0.3103)


def test_worst_setup_and_hold_come_from_different_corners():
    reports = {"slow": case("flow_slow.rpt"), "fast": case("flow_fast.rpt")}
    assert flow.worst_slack(reports) == (0.5067, 0.1247)


def test_worst_slack_in_both_orders():
    slow = "worst slack max -0.2500\nworst slack min 0.4000\n"
    fast = "worst slack max 0.3000\nworst slack min -0.0500\n"
    assert flow.worst_slack({"slow": slow, "fast": fast}) == (-0.25, -0.05)
    assert flow.worst_slack({"slow": fast, "fast": slow}) == (-0.25, -0.05)


def test_missing_corner_raises():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack({"slow": case("flow_slow.rpt")})


def test_missing_hold_line_raises():
    with pytest.raises(flow.FlowError, match="min"):
        flow.corner_slack("worst slack max 0.5067\n", "slow")


def test_garbled_slack_raises():
    with pytest.raises(flow.FlowError, match="no number"):
        flow.corner_slack("worst slack max 0.5O67\nworst slack min 0.3103\n", "slow")


def test_repeated_slack_raises():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slack("worst slack max 0.5\nworst slack max 0.4\nworst slack min 0.3\n", "slow")


def test_setup_check_lines_counted():
    assert flow.setup_check_lines(case("flow_slow.rpt"), "slow") == 0
    assert flow.setup_check_lines(case("flow_fast.rpt"), "fast") == 2


def test_setup_check_without_end_raises():
    with pytest.raises(flow.FlowError):
        flow.setup_check_lines("check_setup begin\nWarning: loop\n", "slow")


# ------------------------------------------------------------------------------
# Routing, size and power
# ------------------------------------------------------------------------------

def test_route_violations_add_drc_and_antenna_nets():
    assert flow.route_violations(json.loads(case("flow_route.json"))) == 5


def test_route_without_antenna_count_raises():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations({"detailedroute__route__drc_errors": 0})


def test_logic_size_leaves_out_tap_cells():
    area, cells = flow.logic_size(json.loads(case("flow_finish.json")))
    assert area == pytest.approx(18905.603)
    assert cells == 1684


def test_power_in_milliwatts():
    assert flow.total_power_mw(case("flow_typical.rpt")) == pytest.approx(3.953742)


def test_power_without_total_raises():
    text = "\n".join(line for line in case("flow_typical.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(flow.FlowError, match="0 total"):
        flow.total_power_mw(text)


def test_garbled_power_raises():
    text = case("flow_typical.rpt").replace("3.953742e-03", "nan")
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text)


def test_missing_run_folder_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(tmp_path)


def test_garbled_json_raises(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
