# ==============================================================================
# test_loop.py : band choice, preset and netlist handling of the loop bench
# ==============================================================================

import numpy as np
import pytest

from bench import deck, loop
from model import design


def test_swapped_subcircuits_are_taken_out():
    text = ".subckt vco a b\nr1 a b 1\n.ends vco\n.subckt cp c d\nr2 c d 1\n.ends\nx1 a b vco\n"
    kept = deck.without_subcircuits(text, {"vco"})
    assert ".subckt vco" not in kept and "r1" not in kept
    assert ".subckt cp c d" in kept and "x1 a b vco" in kept


def test_log_values_must_all_be_there():
    log = "cycles_time_0 = 6.25e-09 targ= 1e-8\ni_ctl_0 = -2.0e-06\n"
    assert deck.values(log, ["cycles_time_0", "i_ctl_0"]) == {"cycles_time_0": 6.25e-09, "i_ctl_0": -2.0e-06}
    with pytest.raises(deck.BenchError):
        deck.values(log, ["cycles_time_1"])
    with pytest.raises(deck.BenchError):
        deck.values("cycles_time_0 = failed\n", ["cycles_time_0"])


# ------------------------------------------------------------------------------
# Start of the closed loop
# ------------------------------------------------------------------------------

NS = 1e-9


def test_clean_start_needs_no_clearing_edge():
    clear, first, enable = loop.start_plan([6 * NS, 16 * NS, 26 * NS, 36 * NS])
    assert clear == []
    assert first == pytest.approx(5.5 * NS)
    assert enable < first


def test_early_feedback_edges_are_cleared_with_the_pump_off():
    edges = [0.243 * NS, 2.085 * NS, 10.594 * NS, 20.844 * NS, 31.095 * NS]
    clear, first, enable = loop.start_plan(edges)
    assert clear == [pytest.approx(3.085 * NS)]
    assert first == pytest.approx(10.094 * NS)
    assert clear[0] + 1 * NS < enable < first


def test_start_skips_an_edge_too_near_the_one_before():
    clear, first, enable = loop.start_plan([3 * NS, 6 * NS, 16 * NS, 26 * NS, 36 * NS])
    assert first == pytest.approx(15.5 * NS)
    assert clear == [pytest.approx(7 * NS)]


def test_start_waits_out_the_settling_run():
    edges = [6 * NS + k * 10 * NS for k in range(45)]
    clear, first, enable = loop.start_plan(edges, settle=405 * NS)
    assert first == pytest.approx(405.5 * NS)
    assert clear == [pytest.approx(397 * NS)]
    with pytest.raises(loop.BenchError):
        loop.start_plan(edges[:40], settle=405 * NS)


def test_irregular_feedback_fails():
    with pytest.raises(loop.BenchError):
        loop.start_plan([6 * NS, 9 * NS, 20 * NS, 25 * NS, 38 * NS])


def pwl_points(text):
    numbers = [float(word) for word in text[4:-1].split()]
    return numbers[0::2], numbers[1::2]


def test_reference_pwl_rises_through_the_edge_times():
    from bench import measure
    times, volts = pwl_points(loop.clock_pwl(1.8, [(3 * NS, 1 * NS), (5.5 * NS, 5 * NS), (15.5 * NS, 5 * NS)], 30 * NS))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert measure.crossings(times, volts, 0.9, "rise") == pytest.approx([3 * NS, 5.5 * NS, 15.5 * NS])
    assert measure.crossings(times, volts, 0.9, "fall") == pytest.approx([4 * NS, 10.5 * NS, 20.5 * NS])


def test_reference_pwl_drops_a_pulse_that_the_run_would_cut():
    text = loop.clock_pwl(1.8, [(5 * NS, 5 * NS), (25 * NS, 5 * NS)], 28 * NS)
    assert text.count(" 1.8") == 2


def test_overlapping_pulses_fail():
    with pytest.raises(loop.BenchError):
        loop.clock_pwl(1.8, [(3 * NS, 5 * NS), (6 * NS, 5 * NS)], 30 * NS)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

PS = 1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_model_gap_is_the_largest_cycle_gap(order):
    model = np.linspace(500, 0, 30) * PS
    transistors = model.copy()
    transistors[5] += 60 * PS
    transistors[12] -= 20 * PS
    first, second = (model, transistors)[::order]
    assert loop.model_gap(first, second) == pytest.approx(12.0)


def test_model_gap_compares_only_the_common_cycles():
    model = np.zeros(25)
    transistors = np.zeros(40)
    transistors[30] = 400 * PS
    assert loop.model_gap(model, transistors) == 0


def test_model_gap_of_a_short_record_fails():
    with pytest.raises(loop.BenchError):
        loop.model_gap(np.zeros(10), np.zeros(40))
    with pytest.raises(loop.BenchError):
        loop.model_gap(np.full(30, np.nan), np.zeros(40))


def test_step_record_reads_back(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("".join(f"{k * 1e-8:.9e} {(500 - 10 * k) * 1e-12:.9e}\n" for k in range(25)))
    times, errors = loop.step_errors(path)
    assert times[3] == pytest.approx(3e-8)
    assert errors[0] == pytest.approx(500 * PS)


@pytest.mark.parametrize("text", ["", "1e-8 5e-10\n" * 30 + "garbled\n", "1e-8 5e-10 3\n" * 30, "1e-8 nan\n" * 30])
def test_garbled_step_record_fails(tmp_path, text):
    path = tmp_path / "step.txt"
    path.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.step_errors(path)


def test_missing_step_record_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.step_errors(tmp_path / "none.txt")


def test_model_settling_is_read_and_a_nan_fails():
    assert loop.model_settling("phase_err_start_ps = 499.50\nsettle_ns = 860.0\n") == pytest.approx(860.0)
    with pytest.raises(loop.BenchError):
        loop.model_settling("settle_ns = nan\n")
    with pytest.raises(loop.BenchError):
        loop.model_settling("static_ps = 1.0\n")


def test_band_choice_is_the_nearest_at_vpin():
    bands = {5: 3.23e9, 6: 3.19e9}
    assert design.nearest_band(bands, 3.2e9) == 6
    with pytest.raises(loop.BenchError):
        design.nearest_band({}, 3.2e9)


def fake_harness(tmp_path, text, code=0):
    program = tmp_path / "harness" / "model_run"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {code}\n")
    program.chmod(0o755)
    return program


def test_model_run_returns_its_log(tmp_path):
    program = fake_harness(tmp_path, "lock_us = 14.2\\n")
    log, out = loop.model_run(program, tmp_path / "model.params", "lock", 100e6, "lock_100")
    assert deck.values(log, ["lock_us"]) == {"lock_us": 14.2}
    assert out == tmp_path / "lock_100.txt"


@pytest.mark.parametrize("text, code", [("lock_us = 14.2\\n", 1), ("%%Fatal: vco_model.sv:75: Assertion failed\\n", 0),
                                        ("%%Error: tb_model.sv:10\\n", 0)])
def test_failed_model_run_fails(tmp_path, text, code):
    program = fake_harness(tmp_path, text, code)
    with pytest.raises(loop.BenchError):
        loop.model_run(program, tmp_path / "model.params", "lock", 100e6, "lock_100")


def test_cpu_minutes_counts_a_finished_child():
    import subprocess
    import sys
    before = deck.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = deck.cpu_minutes() - before
    assert 0.1 / 60 < spent < 20 / 60
