# ==============================================================================
# test_loop.py : band choice, preset and netlist handling of the loop bench
# ==============================================================================

import pytest

from bench import deck, loop


def test_band_nearest_target():
    bands = {0: 3.40e9, 1: 3.30e9, 2: 3.21e9, 3: 3.12e9}
    assert loop.pick_band(bands, 3.2e9) == 2


@pytest.mark.parametrize("first, second", [(3.19e9, 3.23e9), (3.23e9, 3.19e9)])
def test_band_choice_in_both_orders(first, second):
    bands = {5: first, 6: second}
    assert bands[loop.pick_band(bands, 3.2e9)] == 3.19e9


def test_band_choice_of_nothing_fails():
    with pytest.raises(loop.BenchError):
        loop.pick_band({}, 3.2e9)


def test_preset_follows_the_gain_sign():
    # 10 MHz short at 200 MHz/V wants 50 mV more; at -200 MHz/V, 50 mV less
    assert loop.preset_voltage(3.19e9, 200e6, 0.9, 3.2e9) == pytest.approx(0.95)
    assert loop.preset_voltage(3.19e9, -200e6, 0.9, 3.2e9) == pytest.approx(0.85)


def test_preset_is_held_in_the_window():
    assert loop.preset_voltage(3.0e9, 200e6, 0.9, 3.2e9) == pytest.approx(1.35)
    assert loop.preset_voltage(3.4e9, 200e6, 0.9, 3.2e9) == pytest.approx(0.45)


def test_preset_with_no_gain_fails():
    with pytest.raises(loop.BenchError):
        loop.preset_voltage(3.2e9, 0, 0.9, 3.2e9)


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


def test_fastest_frequency_is_at_the_window_top_for_a_rising_gain():
    assert loop.fastest_frequency(3.2e9, 200e6, 0.9) == pytest.approx(3.29e9)


def test_fastest_frequency_is_at_the_window_bottom_for_a_falling_gain():
    assert loop.fastest_frequency(3.2e9, -200e6, 0.9) == pytest.approx(3.29e9)


def test_fastest_frequency_moves_with_the_whole_gain():
    assert loop.fastest_frequency(3.2e9, 400e6, 0.9) == pytest.approx(3.38e9)
