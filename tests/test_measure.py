# ==============================================================================
# test_measure.py : known answers for the loop measurements
# ==============================================================================

import numpy as np
import pytest

from bench import measure

PERIOD = 10e-9


def square(edges, stop, step=1e-12, width=5e-9, swing=1.8):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = swing
    return t, v


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_sine_edges_known():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert rise == pytest.approx(np.arange(1, 10) * 1e-9, abs=1e-13)
    assert fall == pytest.approx(np.arange(0, 10) * 1e-9 + 0.5e-9, abs=1e-13)


def test_interpolates_between_points():
    rise = measure.crossings([0, 1, 2], [0, 0, 1], 0.25)
    assert rise == pytest.approx([1.25])


def test_bad_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


# ------------------------------------------------------------------------------
# Phase error and frequency error
# ------------------------------------------------------------------------------

def test_late_feedback_is_positive():
    ref = np.arange(1, 40) * PERIOD
    times, errors = measure.phase_errors(ref, ref + 500e-12)
    assert errors == pytest.approx(np.full(ref.size, 500e-12))
    times, errors = measure.phase_errors(ref, ref - 300e-12)
    assert errors == pytest.approx(np.full(ref.size, -300e-12))


@pytest.mark.parametrize("early, late", [(-200e-12, 400e-12), (-400e-12, 200e-12)])
def test_nearest_feedback_edge_in_both_orders(early, late):
    ref = np.arange(1, 10) * PERIOD
    fb = np.sort(np.concatenate((ref + early, ref + late)))
    times, errors = measure.phase_errors(ref, fb)
    nearest = early if abs(early) < abs(late) else late
    assert errors == pytest.approx(np.full(ref.size, nearest))


def test_edges_without_partner_at_the_ends_are_dropped():
    ref = np.arange(1, 30) * PERIOD
    times, errors = measure.phase_errors(ref, ref[3:-2] + 100e-12)
    assert times[0] == pytest.approx(ref[3]) and times[-1] == pytest.approx(ref[-3])


def test_missing_feedback_edge_inside_fails():
    ref = np.arange(1, 30) * PERIOD
    fb = np.delete(ref, 12) + 100e-12
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, fb)


def test_frequency_error_from_drift():
    ref = np.arange(1, 41) * PERIOD
    errors = 1e-12 * np.arange(40)                       # 1 ps a period
    assert measure.freq_err_ppm(ref, errors) == pytest.approx(100.0)
    assert measure.freq_err_ppm(ref, -errors) == pytest.approx(100.0)
    assert measure.freq_err_ppm(ref, np.full(40, 3e-10)) == pytest.approx(0.0)


def test_frequency_error_uses_the_last_periods_only():
    ref = np.arange(1, 61) * PERIOD
    errors = np.concatenate((np.linspace(500e-12, 0, 30), 0.5e-12 * np.arange(30)))
    assert measure.freq_err_ppm(ref, errors) == pytest.approx(50.0)


def test_frequency_error_needs_enough_periods():
    with pytest.raises(measure.MeasureError):
        measure.freq_err_ppm(np.arange(10) * PERIOD, np.zeros(10))


def test_waveform_to_frequency_error():
    ref = np.arange(1, 31) * PERIOD
    fb = ref * (1 + 200e-6)                               # feedback 200 ppm slow
    t, v_ref = square(ref, 31 * PERIOD, step=2e-12)
    _, v_fb = square(fb, 31 * PERIOD, step=2e-12)
    times, errors = measure.phase_errors(measure.crossings(t, v_ref, 0.9), measure.crossings(t, v_fb, 0.9))
    assert errors[-1] > 0
    assert measure.freq_err_ppm(times, errors) == pytest.approx(200.0, rel=0.02)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_of_a_decay():
    ref = np.arange(200) * PERIOD
    errors = 500e-12 * np.exp(-ref / 100e-9)
    # 500 ps e^(-t/100 ns) falls under 10 ps after 100 ns * ln(50) = 391 ns
    assert measure.settle_time(ref, errors, 10e-12) == pytest.approx(400e-9)


def test_settling_that_never_ends_fails():
    ref = np.arange(100) * PERIOD
    errors = 100e-12 * np.sin(ref / 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(ref, errors, 10e-12)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_a_supply_that_delivers():
    t = np.linspace(0, 100e-9, 1001)
    current = np.full_like(t, -10e-3)
    assert measure.average_power(t, current, 1.8, 20e-9, 80e-9) == pytest.approx(18e-3)


def test_power_averages_over_the_window_only():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, -40e-3, -10e-3)
    assert measure.average_power(t, current, 1.8, 60e-9, 100e-9) == pytest.approx(18e-3)
    assert measure.average_power(t, current, 1.8, 0, 50e-9) == pytest.approx(72e-3, rel=1e-3)


def test_mean_of_a_ramp():
    t = np.linspace(0, 10e-9, 101)
    assert measure.window_mean(t, t * 1e8, 2e-9, 6e-9) == pytest.approx(0.4)


def test_power_window_outside_record_fails():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, np.zeros_like(t), 1.8, 50e-9, 150e-9)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    waves = measure.read_wrdata(path, ["ref", "fb"])
    assert list(waves["fb"][1]) == [2, 4]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "0 1 0 nan\n1 2 1 3\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["ref", "fb"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["ref"])


# ------------------------------------------------------------------------------
# Clock phases
# ------------------------------------------------------------------------------

def pulses(pattern, step=1e-12):
    """A waveform of (level, duration) pieces."""
    v = np.concatenate([np.full(int(round(duration / step)), level) for level, duration in pattern])
    return np.arange(v.size) * step, v


@pytest.mark.parametrize("first, second", [(300e-12, 250e-12), (250e-12, 300e-12)])
def test_shortest_high_phase_in_both_orders(first, second):
    t, v = pulses([(0, 1e-9), (1.8, first), (0, 400e-12), (1.8, second), (0, 400e-12), (1.8, 350e-12), (0, 1e-9)])
    high, low = measure.shortest_phases(t, v, 0.9)
    assert high == pytest.approx(250e-12, abs=2e-12)
    assert low == pytest.approx(400e-12, abs=2e-12)


def test_shortest_low_phase_is_not_the_high_one():
    t, v = pulses([(0, 1e-9), (1.8, 500e-12), (0, 200e-12), (1.8, 500e-12), (0, 1e-9), (1.8, 500e-12)])
    high, low = measure.shortest_phases(t, v, 0.9)
    assert low == pytest.approx(200e-12, abs=2e-12)
    assert high == pytest.approx(500e-12, abs=2e-12)


def test_phases_before_start_are_left_out():
    t, v = pulses([(0, 1e-9), (1.8, 100e-12), (0, 1e-9), (1.8, 300e-12), (0, 300e-12), (1.8, 300e-12), (0, 1e-9)])
    high, _ = measure.shortest_phases(t, v, 0.9, start=1.5e-9)
    assert high == pytest.approx(300e-12, abs=2e-12)


def test_a_line_that_stops_fails():
    t, v = pulses([(0, 1e-9), (1.8, 300e-12), (0, 2e-9)])
    with pytest.raises(measure.MeasureError):
        measure.shortest_phases(t, v, 0.9)
