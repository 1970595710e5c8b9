# ==============================================================================
# test_logic.py : known answers for the logic bench's log reading
# ==============================================================================

import pytest

from bench.logic import run


# ------------------------------------------------------------------------------
# Case verdicts
# ------------------------------------------------------------------------------

def test_case_pass_known():
    log = "started lock_100m\ncase lock_100m: pass  lock asserted at 17.62 us\n- logic_tb.sv:600: Verilog $finish\n"
    assert run.case_result("lock_100m", log) == (True, "lock asserted at 17.62 us")


def test_case_fail_known():
    log = "started dead_pump\ncase dead_pump: fail  lock asserted; FAILED lock never asserted\n"
    passed, seen = run.case_result("dead_pump", log)
    assert not passed
    assert "FAILED lock never asserted" in seen


def test_case_of_another_name_is_no_verdict():
    passed, seen = run.case_result("lock_100m", "started lock_100m\ncase lock_97m5: pass  fine\n")
    assert not passed
    assert seen.startswith("no verdict")


def test_case_cut_short_fails():
    log = "started lost_in_band\n%Fatal: vco_model.sv:70: VCTRL settles at 1.5 V\n"
    passed, seen = run.case_result("lost_in_band", log)
    assert not passed
    assert "VCTRL settles" in seen


def test_case_empty_log_fails():
    assert run.case_result("registers", "") == (False, "no verdict: empty log")


def test_case_two_verdicts_fail():
    log = "case registers: pass  a\ncase registers: pass  b\n"
    assert not run.case_result("registers", log)[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_summary_counts_failures_in_either_order():
    assert run.summary([("a", True), ("b", False), ("c", False)]) == {"cases": 3, "failures": 2}
    assert run.summary([("c", False), ("b", False), ("a", True)]) == {"cases": 3, "failures": 2}


def test_summary_all_pass():
    assert run.summary([("a", True), ("b", True)]) == {"cases": 2, "failures": 0}


def test_summary_repeated_case_is_an_error():
    with pytest.raises(run.BenchError):
        run.summary([("a", True), ("a", True)])


def test_unknown_outputs_known():
    assert run.unknown_outputs("unknown in reset: ... = 000000000001\nunknown_outputs = 3\n") == 3
    assert run.unknown_outputs("unknown_outputs = 0\n") == 0


def test_unknown_outputs_missing_or_garbled_fails():
    for log in ["", "unknown_outputs = \n", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n"]:
        with pytest.raises(run.BenchError):
            run.unknown_outputs(log)


def test_missing_parameter_file_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["run.py", "--params", str(tmp_path / "none.params"), "--out", str(tmp_path)])
    assert run.main() == 1
