# ==============================================================================
# test_vco.py : known answers for the oscillator readers and VCO figures
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from bench import characterise, measure, oscillator, vco
from model import design
from bench.measure import MeasureError

STEP = 2e-12


def chirp(f0, slope, stop, amplitude=0.9, start=0.0):
    """Tank voltage whose frequency rises linearly in time from f0."""
    t = np.arange(start, stop, STEP)
    phase = 2 * np.pi * (f0 * t + slope * t ** 2 / 2)
    return t, amplitude * np.sin(phase)


def pwl_level(source, time):
    words = [float(word) for word in source[4:-1].split()]
    return np.interp(time, words[0::2], words[1::2])


# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------

def test_periods_of_a_steady_tone():
    t, tank = chirp(3.2e9, 0, 10e-9, amplitude=0.6)
    vctrl = 0.45 + 0.9 * t / 10e-9
    found = oscillator.periods(t, tank, vctrl, np.full_like(t, 20e-6), 1e-9)
    assert found.frequency == pytest.approx(3.2e9, rel=1e-4)
    assert found.swing == pytest.approx(0.6, rel=1e-3)
    assert found.current == pytest.approx(20e-6, rel=1e-6)
    middle = found.times + 0.5 / 3.2e9
    assert found.volts == pytest.approx(0.45 + 0.9 * middle / 10e-9, abs=1e-4)


def test_periods_follow_a_rising_frequency():
    t, tank = chirp(3.0e9, 0.2e9 / 10e-9, 10e-9)
    found = oscillator.periods(t, tank, np.zeros_like(t), np.zeros_like(t), 0)
    middle = found.times + 0.5 / found.frequency
    assert found.frequency == pytest.approx(3.0e9 + 0.2e9 * middle / 10e-9, rel=2e-4)
    assert np.all(np.diff(found.frequency) > 0)


def test_periods_without_oscillation_fail():
    t = np.arange(0, 5e-9, STEP)
    with pytest.raises(MeasureError):
        oscillator.periods(t, 1e-3 * np.ones_like(t), t, t, 0)
    with pytest.raises(MeasureError):
        oscillator.periods(t, np.sin(t * 1e10), t[:-1], t, 0)


# ------------------------------------------------------------------------------
# Capacitance from up and down ramps
# ------------------------------------------------------------------------------

def ramp(start, stop, current):
    t, tank = chirp(3.2e9, 0, 20e-9)
    volts = start + (stop - start) * t / 20e-9
    return oscillator.periods(t, tank, volts, current(volts), 0)


def test_capacitance_known_with_leakage():
    rate = 0.9 / 20e-9
    leak = 3e-6
    capacitance = lambda volts: 0.5e-12 + 0.3e-12 * (volts - 0.45)
    up = ramp(0.45, 1.35, lambda volts: capacitance(volts) * rate + leak)
    down = ramp(1.35, 0.45, lambda volts: -capacitance(volts) * rate + leak)
    assert oscillator.capacitance(up, down, 0.47) == pytest.approx(capacitance(0.47), rel=0.02)
    assert oscillator.capacitance(up, down, 1.33) == pytest.approx(capacitance(1.33), rel=0.02)


def test_capacitance_needs_ramps_in_order_and_in_range():
    up = ramp(0.45, 1.35, lambda volts: 1e-6 + 0 * volts)
    down = ramp(1.35, 0.45, lambda volts: -1e-6 + 0 * volts)
    with pytest.raises(MeasureError):
        oscillator.capacitance(down, up, 0.9)
    with pytest.raises(MeasureError):
        oscillator.capacitance(up, down, 1.6)


# ------------------------------------------------------------------------------
# Continuous runs
# ------------------------------------------------------------------------------

def test_schedule_known():
    times = oscillator.schedule(3, 100e-9, 2e-9, 10e-9)
    assert np.array(times) == pytest.approx(np.array([[0, 100, 110], [110, 112, 122], [122, 124, 134]]) * 1e-9)
    with pytest.raises(MeasureError):
        oscillator.schedule(0, 100e-9, 2e-9, 10e-9)
    with pytest.raises(MeasureError):
        oscillator.schedule(2, 100e-9, 50e-12, 10e-9)


def test_band_times_settle_before_the_first_band():
    times, settling = oscillator.band_times(2, 20e-9)
    assert len(times) == settling + 2
    assert times[settling][1] >= oscillator.SETTLE and times[settling - 1][1] < oscillator.SETTLE
    assert times[-1][2] - times[-1][1] == pytest.approx(20e-9)


def test_band_times_take_a_longer_settling_run():
    times, settling = oscillator.band_times(2, 3e-9, settle=400e-9)
    assert times[settling][1] >= 400e-9 and times[settling - 1][1] < 400e-9
    short, _ = oscillator.band_times(2, 3e-9)
    assert times[-1][2] > short[-1][2] + 190e-9


def test_filtered_vctrl_is_held_behind_the_zero_resistor():
    held = oscillator.oscillator_circuit(1.8, 0.9, 4, 5, filtered=True)
    assert "Vctl    nz 0 0.9" in held and "Xrz     vctrl nz 0" in held and "Xc2     vctrl 0" in held
    assert "Vctl    vctrl 0" not in held
    bare = oscillator.oscillator_circuit(1.8, 0.9, 4, 5)
    assert "Vctl    vctrl 0 0.9" in bare and "Xrz" not in bare


def test_filter_hold_matches_the_drawn_filter():
    from bench.deck import ROOT
    drawn = (ROOT / "spice" / "lpf.sp").read_text()
    assert "Xr       VCTRL NZ VSS sky130_fd_pr__res_high_po w=1.41 l=51" in drawn
    assert "Xc2      VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9" in drawn


def bank_code(sources, time, vdd=1.8):
    bits = [pwl_level(source, time) / vdd for source in sources]
    return sum(bit * 2 ** power for bit, power in zip(bits, reversed(range(len(bits)))))


def test_code_steps_hold_each_code():
    times = oscillator.schedule(4, 100e-9, 2e-9, 10e-9)
    codes = [3, 12, 0, 10]
    sources = oscillator.code_steps(1.8, codes, times)
    assert len(sources) == 4
    for code, (change, begin, end) in zip(codes, times):
        assert bank_code(sources, change + 0.1e-9) == pytest.approx(code)
        assert bank_code(sources, (begin + end) / 2) == pytest.approx(code)
        assert bank_code(sources, end - 1e-12) == pytest.approx(code)
    # previous code up to the change
    assert bank_code(sources, times[1][0] - 1e-12) == pytest.approx(3)
    assert bank_code(oscillator.code_steps(1.8, codes[::-1], times), times[0][1]) == pytest.approx(10)


def test_sawtooth_segments():
    times = oscillator.schedule(3, 100e-9, 2e-9, 10e-9)
    ramps = [(0.4, 1.4), (0.4, 1.4), (1.2, 0.6)]
    source = oscillator.sawtooth(ramps, times, edge=1e-9)
    for (start, stop), (change, begin, end) in zip(ramps, times):
        assert pwl_level(source, change + 1.2e-9) == pytest.approx(start)
        assert pwl_level(source, begin) == pytest.approx(start)
        assert pwl_level(source, begin + 2.5e-9) == pytest.approx(start + (stop - start) / 4)
        assert pwl_level(source, end) == pytest.approx(stop)
    assert pwl_level(source, 50e-9) == pytest.approx(0.4)
    # halfway through the return to the third ramp's start
    assert pwl_level(source, times[2][0] + 0.5e-9) == pytest.approx((1.4 + 1.2) / 2)


def test_garbled_segments_fail():
    times = oscillator.schedule(3, 100e-9, 2e-9, 10e-9)
    for codes in ([1, 2], [1, 16, 2], [1, -1, 2], [1, 2.5, 3]):
        with pytest.raises(MeasureError):
            oscillator.code_steps(1.8, codes, times)
    with pytest.raises(MeasureError):
        oscillator.sawtooth([(0.4, 1.4)] * 2, times, edge=1e-9)
    with pytest.raises(MeasureError):
        oscillator.sawtooth([(0.4, 1.4)] * 3, times, edge=2e-9)
    for garbled in ([(1e-9, 100e-9, 110e-9)] + times[1:], [times[0], times[2], times[1]],
                    [times[0], (105e-9, 112e-9, 122e-9), times[2]], [times[0], (110e-9, 110.01e-9, 122e-9), times[2]]):
        with pytest.raises(MeasureError):
            oscillator.code_steps(1.8, [1, 2, 3], garbled)
        with pytest.raises(MeasureError):
            oscillator.sawtooth([(0.4, 1.4)] * 3, garbled, edge=1e-9)


def test_periods_between_start_and_stop():
    t, tank = chirp(3.2e9, 0, 10e-9)
    found = oscillator.periods(t, tank, t, t, 2e-9, 5e-9)
    assert found.times[0] >= 2e-9 and found.times[-1] + 1 / found.frequency[-1] <= 5e-9 + 1e-15
    assert found.frequency.size == pytest.approx(3 * 3.2, abs=1)


def test_mean_frequency_of_two_windows():
    t, low = chirp(3.1e9, 0, 10e-9)
    _, high = chirp(3.3e9, 0, 20e-9, start=10e-9)
    tank = np.concatenate([low, high[t.size:] if high.size > t.size else high])
    t = np.arange(tank.size) * STEP
    assert oscillator.mean_frequency(t, tank, 1e-9, 9e-9) == pytest.approx(3.1e9, rel=1e-4)
    assert oscillator.mean_frequency(t, tank, 11e-9, 19e-9) == pytest.approx(3.3e9, rel=1e-4)
    with pytest.raises(MeasureError):
        oscillator.mean_frequency(t, tank, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        oscillator.mean_frequency(t, tank, 25e-9, 40e-9)


def test_supply_slope_known_and_in_both_orders():
    assert vco.supply_slope(3.200e9, 3.196e9, (1.71, 1.89)) == pytest.approx(-4e6 / 0.18)
    assert vco.supply_slope(3.196e9, 3.200e9, (1.71, 1.89)) == pytest.approx(4e6 / 0.18)
    assert vco.supplies(1.8) == pytest.approx((1.71, 1.89))
    with pytest.raises(MeasureError):
        vco.supply_slope(3.2e9, np.nan, (1.71, 1.89))
    with pytest.raises(MeasureError):
        vco.supply_slope(3.2e9, 0.0, (1.71, 1.89))
    with pytest.raises(MeasureError):
        vco.supply_slope(3.2e9, 3.1e9, (1.89, 1.71))


# ------------------------------------------------------------------------------
# Two-way sweep
# ------------------------------------------------------------------------------

def test_gray_order_flips_one_bit_a_step():
    assert sorted(oscillator.GRAY) == list(range(16))
    for before, after in zip(oscillator.GRAY, oscillator.GRAY[1:]):
        assert bin(before ^ after).count("1") == 1
    assert [code >> 3 & 1 for code in oscillator.GRAY] == [0] * 8 + [1] * 8


def test_two_way_times_known():
    times = oscillator.two_way_times(3, 80e-9, 20e-9, 30e-9, 5e-9)
    assert np.array(times) == pytest.approx(np.array([[0, 80, 110, 115, 145], [145, 165, 195, 200, 230],
                                                      [230, 250, 280, 285, 315]]) * 1e-9)
    for garbled in ((0, 80e-9, 20e-9, 30e-9), (2, 0.5e-9, 20e-9, 30e-9), (2, 80e-9, 0.5e-9, 30e-9),
                    (2, 80e-9, 20e-9, 0.0), (2, 80e-9, 20e-9, 30e-9, -1e-9)):
        with pytest.raises(MeasureError):
            oscillator.two_way_times(*garbled)


def test_two_way_sources_hold_each_band_and_ramp_both_ways():
    times = oscillator.two_way_times(4, 80e-9, 20e-9, 30e-9)
    codes = [0, 1, 3, 2]
    vctrl, bits = oscillator.two_way_sources(1.8, codes, times, 0.41, 1.39)
    for code, (change, up_begin, up_end, down_begin, down_end) in zip(codes, times):
        assert pwl_level(vctrl, up_begin) == pytest.approx(0.41)
        assert pwl_level(vctrl, (up_begin + up_end) / 2) == pytest.approx(0.90)
        assert pwl_level(vctrl, up_end) == pytest.approx(1.39)
        assert pwl_level(vctrl, down_begin + (down_end - down_begin) / 4) == pytest.approx(1.39 - 0.98 / 4)
        assert pwl_level(vctrl, down_end) == pytest.approx(0.41)
        assert bank_code(bits, change + 1e-9) == pytest.approx(code)
        assert bank_code(bits, down_end - 1e-12) == pytest.approx(code)
    # B3 never moves, so its source has no step
    assert bits[0] == "pwl(0 0.0)"
    for garbled in ([0, 1, 3], [0, 1, 16, 2], [0, 1, 2.5, 3]):
        with pytest.raises(MeasureError):
            oscillator.two_way_sources(1.8, garbled, times, 0.41, 1.39)
    with pytest.raises(MeasureError):
        oscillator.two_way_sources(1.8, codes, times, 1.39, 0.41)


def test_period_reading_means_and_swing():
    t, tank = chirp(3.2e9, 0, 10e-9, amplitude=0.7)
    ramp = 0.4 + 0.1 * t / 1e-9
    edges, means, swing = oscillator.period_reading(t, tank, {"ramp": ramp, "flat": np.full_like(t, 2.0)}, 1e-9, 9e-9)
    middle = (edges[:-1] + edges[1:]) / 2
    assert np.diff(edges) == pytest.approx(1 / 3.2e9, rel=1e-4)
    assert means["ramp"] == pytest.approx(0.4 + 0.1 * middle / 1e-9, abs=1e-5)
    assert means["flat"] == pytest.approx(2.0)
    assert swing == pytest.approx(0.7, rel=1e-3)
    with pytest.raises(MeasureError):
        oscillator.period_reading(t, 1e-3 * np.ones_like(t), {}, 0, 9e-9)
    with pytest.raises(MeasureError):
        oscillator.period_reading(t, tank, {"short": ramp[:-1]}, 1e-9, 9e-9)


def test_ramp_periods_lag_of_both_groups():
    t, tank = chirp(3.2e9, 0, 10e-9)
    waves = {"tank": tank, "vctrl": np.full_like(t, 0.9), "current": np.full_like(t, -2e-6),
             "gate_high": np.full_like(t, 1.23), "gate_low": np.full_like(t, 0.80)}
    found = oscillator.ramp_periods(t, waves, 0, 10e-9, {"high": 1.20, "low": 0.81})
    assert found.lag == pytest.approx(0.03 - 0.01)
    assert found.current == pytest.approx(2e-6)
    assert found.volts == pytest.approx(0.9)


def test_settled_levels_median_of_the_ramps():
    t = np.arange(0, 100e-9, 1e-9)
    waves = {"ref_high": np.where(t < 20e-9, 1.5, 1.2), "ref_low": np.full_like(t, 0.8)}
    assert oscillator.settled_levels(t, waves, [(30e-9, 60e-9), (70e-9, 90e-9)]) == {"high": 1.2, "low": 0.8}
    with pytest.raises(MeasureError):
        oscillator.settled_levels(t, waves, [(200e-9, 300e-9)])


# ------------------------------------------------------------------------------
# Tail code steps and amplitude levels
# ------------------------------------------------------------------------------

def test_tail_steps_hold_each_code():
    dwell, start = 4e-9, 6e-9
    sources = oscillator.tail_steps(1.8, dwell, start)
    for code in range(8):
        middle = start + (code - 0.5) * dwell
        bits = [pwl_level(source, middle) / 1.8 for source in sources]
        assert bits[0] * 4 + bits[1] * 2 + bits[2] == pytest.approx(code)


def stepped_tank(swings, oks, dwell=4e-9, start=6e-9):
    t = np.arange(0, start + (len(swings) - 1) * dwell, STEP)
    code = np.clip(np.ceil((t - start) / dwell), 0, len(swings) - 1).astype(int)
    tank = np.asarray(swings)[code] * np.sin(2 * np.pi * 3.2e9 * t)
    return t, tank, np.asarray(oks)[code]


def test_amplitude_levels_known():
    swings = [0.3, 0.45, 0.6, 0.75, 0.9, 1.0, 1.1, 1.2]
    oks = [0, 0, 0, 0, 1.8, 1.8, 1.8, 1.8]
    t, tank, ok = stepped_tank(swings, oks)
    found = oscillator.amplitude_levels(t, tank, ok, 4e-9, 6e-9)
    assert [swing for swing, _ in found] == pytest.approx(swings, rel=2e-3)
    assert [level for _, level in found] == pytest.approx(oks)


def test_amplitude_levels_of_a_short_run_fail():
    t, tank, ok = stepped_tank([0.5] * 5, [0] * 5)
    with pytest.raises(MeasureError):
        oscillator.amplitude_levels(t, tank, ok, 4e-9, 6e-9)


# ------------------------------------------------------------------------------
# Tuning curve figures
# ------------------------------------------------------------------------------

def settled(volts):
    return 3.0e9 + 200e6 * (volts - 0.45) + 100e6 * (volts - 0.45) ** 2


def lagged_ramp(start, stop, lag, gain=150e6, points=300):
    """Periods of a ramp whose frequency reads gain * lag low."""
    volts = np.linspace(start, stop, points)
    lag = lag(volts)
    frequency = settled(volts) - gain * lag
    return oscillator.Periods(np.arange(points) * 3e-10, volts, frequency, volts * 0, volts * 0 + 0.8, lag=lag)


def test_settled_at_cancels_an_opposite_lag():
    up = lagged_ramp(0.41, 1.39, lambda volts: 0.08 + 0 * volts)
    down = lagged_ramp(1.39, 0.41, lambda volts: -0.08 + 0 * volts)
    for where in (0.45, 0.9, 1.35):
        assert vco.settled_at([up, down], where) == pytest.approx(settled(where), abs=2e3)
        assert vco.settled_at([down, up], where) == pytest.approx(settled(where), abs=2e3)


def test_settled_at_two_ramps_the_same_way_fail():
    up = lagged_ramp(0.41, 1.39, lambda volts: 0.08 + 0 * volts)
    with pytest.raises(MeasureError):
        vco.settled_at([up, up], 0.9)


def test_settled_at_weighs_each_ramp_alike():
    # the down ramp is three times as fast, so it has a third of the periods
    up = lagged_ramp(0.41, 1.39, lambda volts: 0.02 + 0 * volts)
    down = lagged_ramp(1.39, 0.41, lambda volts: -0.04 + 0 * volts, points=100)
    # half of 150 MHz/V times (0.02 - 0.04) low
    assert vco.settled_at([up, down], 0.9) == pytest.approx(settled(0.9) + 1.5e6, abs=2e3)
    assert vco.settled_at([down, up], 0.9) == pytest.approx(settled(0.9) + 1.5e6, abs=2e3)


def test_settled_at_missing_or_garbled_periods_fail():
    up = lagged_ramp(0.41, 1.39, lambda volts: 0.08 + 0 * volts)
    down = lagged_ramp(1.39, 0.41, lambda volts: -0.08 + 0 * volts)
    with pytest.raises(MeasureError):
        vco.settled_at([up], 0.9)
    with pytest.raises(MeasureError):
        vco.settled_at([up, down], 1.6)
    short = lagged_ramp(0.41, 0.8, lambda volts: -0.08 + 0 * volts)
    with pytest.raises(MeasureError):
        vco.settled_at([up, short], 1.0)
    down.frequency = np.where(down.volts > 0.8, np.nan, down.frequency)
    with pytest.raises(MeasureError):
        vco.settled_at([up, down], 0.9)
    up.frequency = up.frequency[:-1]
    with pytest.raises(MeasureError):
        vco.settled_at([up, lagged_ramp(1.39, 0.41, lambda volts: 0 * volts)], 0.9)


def test_local_kvco_known_and_sign():
    points = vco.grid()
    assert points[0] == pytest.approx(0.45) and points[-1] == pytest.approx(1.35) and points.size == 19
    slopes = vco.local_kvco(points, 3e9 + 150e6 * points + 100e6 * points ** 2)
    assert slopes.min() == pytest.approx(150e6 + 100e6 * 0.95, rel=1e-6)
    assert slopes.max() == pytest.approx(150e6 + 100e6 * 2.65, rel=1e-6)
    assert vco.local_kvco(points, 3e9 - 200e6 * points) == pytest.approx(-200e6)
    with pytest.raises(MeasureError):
        vco.local_kvco(points[::-1], points)


def test_overlap_known_in_both_orders():
    ranges = {0: (3.30e9, 3.50e9), 1: (3.20e9, 3.40e9), 2: (3.15e9, 3.25e9)}
    # 0-1 overlap 100 MHz of 200 (50 %), 1-2 overlap 50 MHz of 100 (50 %)
    assert vco.overlap_pct(ranges) == pytest.approx(50)
    ranges[2] = (3.10e9, 3.22e9)
    assert vco.overlap_pct(ranges) == pytest.approx(20 / 120 * 100)
    ranges = {0: (3.10e9, 3.22e9), 1: (3.20e9, 3.40e9), 2: (3.30e9, 3.50e9)}
    assert vco.overlap_pct(ranges) == pytest.approx(20 / 120 * 100)


def test_overlap_gap_is_negative():
    ranges = {4: (3.30e9, 3.40e9), 5: (3.10e9, 3.25e9)}
    assert vco.overlap_pct(ranges) == pytest.approx(-50)


def test_overlap_needs_adjacent_codes_with_span():
    with pytest.raises(MeasureError):
        vco.overlap_pct({0: (3.1e9, 3.2e9), 2: (3.0e9, 3.1e9)})
    with pytest.raises(MeasureError):
        vco.overlap_pct({0: (3.1e9, 3.2e9)})
    with pytest.raises(MeasureError):
        vco.overlap_pct({0: (3.1e9, 3.1e9), 1: (3.0e9, 3.2e9)})


# ------------------------------------------------------------------------------
# Hold margin
# ------------------------------------------------------------------------------

def test_control_for_inside_and_beyond():
    points = vco.grid()
    row = 3.1e9 + 200e6 * (points - 0.45)
    assert vco.control_for(points, row, 3.2e9) == pytest.approx(0.95)
    # 40 MHz above the top at 200 MHz/V
    assert vco.control_for(points, row, 3.32e9) == pytest.approx(1.55)
    assert vco.control_for(points, row, 3.08e9) == pytest.approx(0.35)
    with pytest.raises(MeasureError):
        vco.control_for(points, row[::-1], 3.2e9)
    with pytest.raises(MeasureError):
        vco.control_for(points, row[:-1], 3.2e9)


def test_control_for_a_curve_that_turns_down():
    points = vco.grid()
    row = 3.1e9 + 200e6 * np.minimum(points - 0.45, 0.6) - 100e6 * np.maximum(points - 1.05, 0)
    # peak 3.22 GHz at 1.05 V; 3.2 GHz is first reached at 0.95 V
    assert vco.control_for(points, row, 3.2e9) == pytest.approx(0.95)
    assert vco.control_for(points, row, 3.24e9) == pytest.approx(1.45)
    assert vco.window_margin(vco.control_for(points, row, 3.24e9)) < 0


def test_window_margin_both_edges_and_outside():
    assert vco.window_margin(0.95) == pytest.approx(0.40)
    assert vco.window_margin(0.55) == pytest.approx(0.10)
    assert vco.window_margin(1.30) == pytest.approx(0.05)
    assert vco.window_margin(1.45) == pytest.approx(-0.10)
    assert vco.window_margin(0.35) == pytest.approx(-0.10)


def test_band_choice_nearest_at_vpin():
    assert design.nearest_band({7: 3.10e9, 8: 3.19e9, 9: 3.25e9}, 3.2e9) == 8
    assert design.nearest_band({9: 3.25e9, 8: 3.14e9, 7: 3.10e9}, 3.2e9) == 9


def test_other_end():
    assert vco.other_end(-40) == 125
    assert vco.other_end(125) == -40
    assert vco.other_end(25) == 125


# ------------------------------------------------------------------------------
# Amplitude code and swing
# ------------------------------------------------------------------------------

def test_held_code_one_above_first_positive_margin():
    assert design.held_code([-0.1, -0.05, -0.01, 0.01, 0.04, 0.06, 0.08, 0.1]) == 4
    assert design.held_code([-0.1, -0.08, -0.06, -0.04, -0.03, -0.02, 0.001, 0.02]) == 7
    assert design.held_code([-0.01] * 8) == 7
    assert design.held_code([0.02] + [-0.01] * 7) == 1
    with pytest.raises(MeasureError):
        design.held_code([0.1] * 7)
    with pytest.raises(MeasureError):
        design.held_code([0.1] * 7 + [np.nan])


def test_known_tail_as_soon_as_a_margin_is_positive():
    assert vco.known_tail([-0.1, -0.05]) is None
    assert vco.known_tail([-0.1, -0.05, 0.01]) == 3
    assert vco.known_tail([0.02]) == 1
    assert vco.known_tail([-0.1, 0.02, -0.01]) == 2
    assert vco.known_tail([-0.01] * 6) is None
    assert vco.known_tail([-0.01] * 7) == 7
    assert vco.known_tail([-0.01] * 6 + [0.001]) == 7
    margins = [-0.1, -0.05, -0.01, 0.01, 0.04, 0.06, 0.08, 0.1]
    assert all(vco.known_tail(margins[:count]) in (None, design.held_code(margins)) for count in range(1, 9))


def test_known_tail_missing_or_garbled_margins_fail():
    with pytest.raises(MeasureError):
        vco.known_tail([])
    with pytest.raises(MeasureError):
        vco.known_tail([-0.01] * 9)
    with pytest.raises(MeasureError):
        vco.known_tail([-0.01, np.nan])


def trapezoidal_tank(frequency, step, count):
    """Zero-crossing frequency of an LC tank stepped by the trapezoidal rule at a fixed step."""
    omega = 2 * np.pi * frequency
    implicit = np.array([[1, -step / 2], [step / 2 * omega ** 2, 1]])
    explicit = np.array([[1, step / 2], [-step / 2 * omega ** 2, 1]])
    update = np.linalg.solve(implicit, explicit)
    state, trace = np.array([1.0, 0.0]), [1.0]
    for _ in range(count):
        state = update @ state
        trace.append(state[0])
    t = np.arange(count + 1) * step
    edges = measure.crossings(t, np.array(trace), 0.0, "rise")
    return (edges.size - 1) / (edges[-1] - edges[0])


def test_on_scale_reads_a_trapezoidal_tank_as_at_the_other_step():
    coarse, fine = trapezoidal_tank(3.6e9, 12e-12, 20000), trapezoidal_tank(3.6e9, 6e-12, 40000)
    assert fine / coarse - 1 == pytest.approx((2 * np.pi * 3.6e9) ** 2 * (144 - 36) * 1e-24 / 12, rel=0.05)
    assert vco.on_scale(coarse, 12e-12, 6e-12) == pytest.approx(fine, rel=1e-6)
    assert vco.on_scale(fine, 6e-12, 12e-12) == pytest.approx(coarse, rel=1e-6)
    assert vco.on_scale([3e9, 3.5e9], 6e-12, 6e-12) == pytest.approx([3e9, 3.5e9], rel=1e-12)


def test_on_scale_garbled_input_fails():
    for frequency, step, reference in (([3e9, np.nan], 12e-12, 6e-12), ([-3e9], 12e-12, 6e-12),
                                       ([3e9], 0.0, 6e-12), ([3e9], 12e-12, -6e-12), ([50e9], 12e-12, 6e-12)):
        with pytest.raises(MeasureError):
            vco.on_scale(frequency, step, reference)


def test_scaled_ramps_move_the_frequency_alone():
    volts = np.linspace(0.3, 1.5, 50)
    up = oscillator.Periods(volts * 1e-8, volts, 3e9 + 2e8 * volts, volts * 1e-6, volts * 0 + 0.8, lag=volts * 0.01)
    down = oscillator.Periods(volts * 1e-8, volts[::-1], 3e9 + 2e8 * volts[::-1], -volts * 1e-6, volts * 0 + 0.8,
                              lag=volts * -0.01)
    moved = vco.scaled_ramps({5: (up, down)}, 12e-12, 6e-12)[5]
    assert np.all(moved[0].frequency > up.frequency) and np.all(moved[1].frequency > down.frequency)
    assert moved[0].frequency == pytest.approx(vco.on_scale(up.frequency, 12e-12, 6e-12))
    assert moved[1].lag is down.lag and moved[0].volts is up.volts and moved[0].current is up.current


def test_band_and_other_end_runs_read_one_tank_alike():
    band = trapezoidal_tank(3.4e9, vco.BAND_STEP, 20000)
    far = trapezoidal_tank(3.4e9, vco.FAR_STEP, 20000)
    reference = trapezoidal_tank(3.4e9, vco.SCALE_STEP, 40000)
    assert vco.on_scale(band, vco.BAND_STEP, vco.SCALE_STEP) == pytest.approx(reference, rel=1e-6)
    assert vco.on_scale(far, vco.FAR_STEP, vco.SCALE_STEP) == pytest.approx(reference, rel=1e-6)
    assert abs(far / reference - 1) > 1e-3


class StaircaseRun:
    """A stand-in for the ngspice session of the tail-code staircase, with a known swing and margin a code."""

    def __init__(self, swings, margins, short=0.0):
        self.swings, self.margins, self.short = np.asarray(swings), np.asarray(margins), short
        self.pauses, self.commands = [], []

    def __call__(self, deck, name, body, step, stop):
        self.step, self.stop = step, stop
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def command(self, *lines):
        self.commands += lines

    def run_to(self, time):
        self.pauses.append(time)

    def waves(self, label, names, probes):
        end = self.pauses[-1] - self.short
        t = np.linspace(0, end, int(round(end / STEP)) + 1)
        code = np.clip(np.ceil((t - oscillator.AMP_START_UP) / vco.TAIL_DWELL - 1e-9), 0, 7).astype(int)
        tank = self.swings[code] * np.sin(2 * np.pi * 3.2e9 * t)
        margin = self.margins[code]
        return {"tank": (t, tank), "ok": (t, np.where(margin > 0, 1.8, 0.0)), "peak": (t, 0.5 + margin),
                "reference": (t, np.full_like(t, 0.5))}


class Supply:
    vdd = 1.8


def test_tail_levels_stop_once_the_held_code_is_read(monkeypatch):
    swings = [0.3, 0.45, 0.6, 0.75, 0.9, 1.0, 1.1, 1.2]
    margins = [-0.1, -0.05, 0.01, 0.03, 0.05, 0.07, 0.09, 0.1]
    run = StaircaseRun(swings, margins)
    monkeypatch.setattr(vco, "Session", run)
    levels, held = vco.tail_levels(Supply(), "amplitude", vco.TAIL_DWELL, 125)
    assert held == 3
    assert run.pauses == pytest.approx([oscillator.AMP_START_UP + code * vco.TAIL_DWELL for code in range(4)])
    assert run.stop == pytest.approx(oscillator.AMP_START_UP + 7 * vco.TAIL_DWELL)
    assert run.step == vco.TAIL_STEP
    assert [swing for swing, _, _ in levels] == pytest.approx(swings[:4], rel=2e-3)
    assert [margin for _, _, margin in levels] == pytest.approx(margins[:4])
    assert [ok for _, ok, _ in levels] == [0.0, 0.0, 1.8, 1.8]
    assert "option temp=125" in run.commands


def test_tail_levels_run_to_the_top_code_without_a_positive_margin(monkeypatch):
    run = StaircaseRun([0.5] * 8, [-0.02] * 8)
    monkeypatch.setattr(vco, "Session", run)
    levels, held = vco.tail_levels(Supply(), "amplitude", vco.TAIL_DWELL, None)
    assert (held, len(levels), len(run.pauses), run.commands) == (7, 8, 8, [])
    run = StaircaseRun([0.5] * 8, [0.02] + [-0.02] * 7)
    monkeypatch.setattr(vco, "Session", run)
    assert vco.tail_levels(Supply(), "amplitude", vco.TAIL_DWELL, None)[1] == 1


def test_tail_levels_of_a_record_short_of_its_pause_fail(monkeypatch):
    monkeypatch.setattr(vco, "Session", StaircaseRun([0.5] * 8, [-0.02] * 8, short=vco.TAIL_DWELL / 2))
    with pytest.raises(MeasureError):
        vco.tail_levels(Supply(), "amplitude", vco.TAIL_DWELL, None)


def test_swing_at_reads_near_periods_of_every_ramp():
    volts = np.linspace(0.4, 1.4, 101)
    up = oscillator.Periods(volts * 0, volts, volts * 0 + 3e9, volts * 0, 0.5 + 0.5 * volts)
    down = oscillator.Periods(volts * 0, volts[::-1], volts * 0 + 3e9, volts * 0, 0.6 + 0.5 * volts[::-1])
    assert vco.swing_at([up], 0.9, span=0.035) == pytest.approx(0.95, rel=1e-6)
    assert vco.swing_at([up, down], 0.9, span=0.035) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(MeasureError):
        vco.swing_at([up, down], 1.8)


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------

def test_iq_phase_known_and_swapped():
    period = 625e-12
    i_edges = 1e-9 + period * np.arange(30)
    q_edges = i_edges + period / 4 + 3e-12
    assert vco.iq_phase(i_edges, q_edges) == pytest.approx(90 + 360 * 3e-12 / period, abs=1e-6)
    assert vco.iq_phase(q_edges, i_edges) == pytest.approx(270 - 360 * 3e-12 / period, abs=1e-6)


def tran_line(body):
    words = re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", body).groups()
    return [float(word) for word in words]


def test_iq_run_reads_its_cycles_after_the_settling_time():
    step, stop, limit = tran_line(vco.iq_body(1.8, 8, 4, 0.9, -40))
    assert step == limit == vco.IQ_STEP
    assert stop == pytest.approx(vco.IQ_SETTLE + (vco.IQ_CYCLES + 2) / (vco.IQ_LOWEST / 2), rel=1e-6)
    assert tran_line(vco.iq_body(1.8, 8, 4, 0.9, -40, settle=2 * vco.IQ_SETTLE))[1] > stop + vco.IQ_SETTLE * 0.99


def test_supply_runs_step_at_their_own_limit():
    step, stop, limit = tran_line(vco.pushing_body("push_low", 1.71, 4, 5, 0.8, 125, vco.PUSH_LEAD))
    assert step == limit == vco.PUSH_STEP
    assert stop == pytest.approx(vco.PUSH_LEAD + vco.PUSH_READ, rel=1e-6)


def test_iq_phase_missing_edges_fail():
    period = 625e-12
    i_edges = 1e-9 + period * np.arange(30)
    q_edges = i_edges + period / 4
    with pytest.raises(MeasureError):
        vco.iq_phase(i_edges[:10], q_edges)
    with pytest.raises(MeasureError):
        vco.iq_phase(i_edges, q_edges[:-3])
    with pytest.raises(MeasureError):
        vco.iq_phase(i_edges, np.delete(q_edges, 20))


def test_filter_hold_matches_the_filter_cell():
    cell = (Path(__file__).resolve().parent.parent / "spice" / "lpf.sp").read_text()

    def sizes(text, device):
        found = re.findall(rf"(?m)^X\S+\s+\S+\s+\S+\s+\S+\s+{device}\s+(w=\S+\s+l=\S+)", text)
        assert found, device
        return found

    hold = oscillator.FILTER_HOLD.format(vctrl=0.9)
    assert sizes(hold, "sky130_fd_pr__res_high_po") == sizes(cell, "sky130_fd_pr__res_high_po")
    c2 = [line for line in cell.splitlines() if line.startswith("X") and line.split()[1].upper() == "VCTRL"
          and "cap_mim" in line]
    assert [line.split()[-2:] for line in c2] == [line.split()[-2:] for line in hold.splitlines()
                                                   if line.startswith("Xc2")]


# ------------------------------------------------------------------------------
# Varactor gates and the gated sweep
# ------------------------------------------------------------------------------

def test_varactor_gates_of_the_drawn_vco():
    from bench.deck import ROOT
    circuit = (ROOT / "spice" / "vco.sp").read_text()
    assert oscillator.varactor_gates(circuit) == {"ghp": "vhigh", "ghn": "vhigh", "glp": "vlow", "gln": "vlow"}


GATED_CELL = """.subckt vco VDD VSS VCTRL OUTP OUTN
XMvhp  VCTRL ghp  VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=160 l=0.5
XMvhn  VCTRL ghn  VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=160 l=0.5
XMvlp  VCTRL glp  VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=70 l=0.5
XMvln  VCTRL gln  VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=70 l=0.5
XMvup  VCTRL gup  VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=70 l=0.5
XCvhp  OUTP ghp  sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCvhn  OUTN ghn  sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCvlp  OUTP glp  sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCvln  OUTN gln  sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCvup  OUTP gup  sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XRvhp  ghp  vhf  VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRvhn  ghn  vhf  VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRf    vhf  vhigh VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCf    vhf  VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRvlp  glp  vlow VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
XRvln  gln  vlow VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
XRvup  gup  vhigh VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
XMcap  VSS  vhf  VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XRh1   vhigh th  VSS sky130_fd_pr__res_high_po w=1.41 l=14.4
XMho   vhigh th  VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5
.ends vco
"""


def test_varactor_gates_through_a_filter_and_a_further_unit():
    found = oscillator.varactor_gates(GATED_CELL)
    # the filter node and its MOS capacitor are not coupled to the tank, and th is no varactor
    assert found == {"ghp": "vhigh", "ghn": "vhigh", "glp": "vlow", "gln": "vlow", "gup": "vhigh"}


def test_varactor_gates_missing_or_rewired_fail():
    with pytest.raises(MeasureError):
        oscillator.varactor_gates(GATED_CELL.replace(".subckt vco", ".subckt other"))
    with pytest.raises(MeasureError):
        oscillator.varactor_gates(GATED_CELL.replace("XRvlp  glp  vlow", "XRvlp  glp  vhigh"))
    with pytest.raises(MeasureError):
        oscillator.varactor_gates(GATED_CELL.replace("XCvhn  OUTN ghn", "XCvhn  OUTN nowhere"))


def test_gated_times_hold_longer_after_a_bit_is_set():
    times = oscillator.gated_times([0, 1, 3, 2], 60e-9, 10e-9, 6e-9, 17e-9, 2e-9)
    # 0 to 1 and 1 to 3 set a bit, 3 to 2 clears one
    assert np.array(times) == pytest.approx(np.array([[0, 60, 77, 79, 96], [96, 106, 123, 125, 142],
                                                      [142, 152, 169, 171, 188], [188, 194, 211, 213, 230]]) * 1e-9)
    for garbled in (([], 60e-9, 10e-9, 6e-9, 17e-9), ([0, 1], 60e-9, 0.2e-9, 6e-9, 17e-9),
                    ([0, 1], 60e-9, 10e-9, 6e-9, 0.0), ([0, 1], 60e-9, 10e-9, 6e-9, 17e-9, -1e-9)):
        with pytest.raises(MeasureError):
            oscillator.gated_times(*garbled)


def test_lead_sweep_ends_a_set_hold_before_the_first_read():
    sweep = oscillator.lead_sweep(60e-9, 10e-9, 6e-9, 17e-9, 2e-9)
    assert np.array(sweep) == pytest.approx(np.array([14, 31, 33, 50]) * 1e-9)
    stretched = oscillator.lead_sweep(120e-9, 20e-9, 12e-9, 34e-9, 4e-9)
    assert np.array(stretched) == pytest.approx(2 * np.array(sweep))
    for garbled in ((40e-9, 10e-9, 6e-9, 17e-9, 2e-9), (60e-9, 10e-9, 6e-9, 0.0, 2e-9),
                    (60e-9, 10e-9, 6e-9, 17e-9, -1e-9)):
        with pytest.raises(MeasureError):
            oscillator.lead_sweep(*garbled)


def test_gated_sources_sweep_the_first_band_within_its_lead_in():
    codes = [0, 1, 3]
    timing = (60e-9, 10e-9, 6e-9, 17e-9, 2e-9)
    times = oscillator.gated_times(codes, *timing)
    sweep = oscillator.lead_sweep(*timing)
    vctrl, bits = oscillator.gated_sources(1.8, codes, times, 0.3, 1.5, sweep=sweep)
    plain, plain_bits = oscillator.gated_sources(1.8, codes, times, 0.3, 1.5)
    assert pwl_level(vctrl, 14e-9) == pytest.approx(0.3)
    assert pwl_level(vctrl, 22.5e-9) == pytest.approx(0.9)
    assert pwl_level(vctrl, 32e-9) == pytest.approx(1.5)
    assert pwl_level(vctrl, 41.5e-9) == pytest.approx(0.9)
    assert pwl_level(vctrl, 55e-9) == pytest.approx(0.3)
    assert pwl_level(plain, 32e-9) == pytest.approx(0.3)
    # the read ramps and the bank stay where they were
    for when in np.linspace(times[0][1], times[-1][4], 200):
        assert pwl_level(vctrl, when) == pytest.approx(pwl_level(plain, when))
    assert bits == plain_bits and bank_code(bits, 32e-9) == pytest.approx(0)
    for garbled in ((14e-9, 31e-9, 33e-9, 65e-9), (-1e-9, 31e-9, 33e-9, 50e-9), (14e-9, 33e-9, 31e-9, 50e-9)):
        with pytest.raises(MeasureError):
            oscillator.gated_sources(1.8, codes, times, 0.3, 1.5, sweep=garbled)


def test_swept_and_supply_runs_start_the_tank_with_the_kick():
    codes = [0, 1]
    timing = (60e-9, 10e-9, 6e-9, 17e-9, 2e-9)
    times = oscillator.gated_times(codes, *timing)
    gates = {"ghp": "vhigh", "ghn": "vhigh", "glp": "vlow", "gln": "vlow"}
    bodies = [oscillator.gated_body("bands", 1.8, codes, 6, times, 0.25, 1.60, 125, 6e-12, gates,
                                    sweep=oscillator.lead_sweep(*timing)),
              vco.pushing_body("push_low", 1.71, 4, 5, 0.8, 125, vco.PUSH_LEAD)]
    for body in bodies:
        assert not characterise.TANK_IC.search(body)
        assert body.count(characterise.tank_kick()) == 1


def test_gated_sources_step_the_bank_after_the_corner():
    codes = [0, 1, 3]
    times = oscillator.gated_times(codes, 60e-9, 1e-9, 1e-9, 12e-9, 3e-9)
    vctrl, bits = oscillator.gated_sources(1.8, codes, times, 0.3, 1.5)
    for code, (change, up_begin, up_end, down_begin, down_end) in zip(codes, times):
        assert pwl_level(vctrl, up_begin) == pytest.approx(0.3)
        assert pwl_level(vctrl, up_end) == pytest.approx(1.5)
        assert pwl_level(vctrl, down_begin) == pytest.approx(1.5)
        assert bank_code(bits, up_begin) == pytest.approx(code)
        assert bank_code(bits, down_end - 1e-12) == pytest.approx(code)
    # the old code holds through VCTRL's corner and a little after it
    change = times[1][0]
    assert bank_code(bits, change + oscillator.BANK_DELAY / 2) == pytest.approx(0)
    assert bank_code(bits, change + oscillator.BANK_DELAY + oscillator.BANK_EDGE + 1e-12) == pytest.approx(1)
    with pytest.raises(MeasureError):
        oscillator.gated_sources(1.8, codes, times, 0.3, 1.5, delay=0)
    with pytest.raises(MeasureError):
        oscillator.gated_sources(1.8, codes, times, 0.3, 1.5, delay=0.9e-9)
    with pytest.raises(MeasureError):
        oscillator.gated_sources(1.8, [0, 1, 16], times, 0.3, 1.5)


def test_gate_lags_against_the_settled_levels():
    t, tank = chirp(3.2e9, 0, 10e-9)
    waves = {"tank": tank, "vctrl": np.full_like(t, 0.9), "current": np.full_like(t, -2e-6),
             "ghp": np.full_like(t, 1.25), "ghn": np.full_like(t, 1.21), "vhigh": np.full_like(t, 1.22),
             "glp": 0.30 + 0.01 * t / 10e-9, "gln": np.full_like(t, 0.30), "vlow": np.full_like(t, 0.35)}
    gates = {"ghp": "vhigh", "ghn": "vhigh", "glp": "vlow", "gln": "vlow"}
    # the references' own traces are dragged; the lag is taken against their settled levels
    found = oscillator.gated_periods(t, waves, gates, 0, 10e-9, {"vhigh": 1.20, "vlow": 0.30})
    middle = found.times + 0.5 / found.frequency
    assert found.lags["vhigh"] == pytest.approx(0.03)
    assert found.lags["vlow"] == pytest.approx(0.005 * middle / 10e-9, abs=1e-5)
    assert found.lag == pytest.approx((0.03 + 0.005 * middle / 10e-9) / 2, abs=1e-5)
    with pytest.raises(MeasureError):
        oscillator.gate_lags(t, waves, {}, found.times, {"vhigh": 1.2})


def test_reference_levels_are_medians_over_the_band():
    t = np.arange(0, 100e-9, 0.1e-9)
    waves = {"vhigh": 1.20 + 0.03 * np.sin(2 * np.pi * t / 20e-9) + np.where(t < 10e-9, 0.5, 0.0),
             "vlow": np.full_like(t, 0.30)}
    found = oscillator.reference_levels(t, waves, {"vhigh", "vlow"}, 20e-9, 100e-9)
    assert found == pytest.approx({"vhigh": 1.20, "vlow": 0.30}, abs=2e-3)
    with pytest.raises(MeasureError):
        oscillator.reference_levels(t, waves, {"vhigh"}, 200e-9, 300e-9)


# ------------------------------------------------------------------------------
# Settled reading with a known drag
# ------------------------------------------------------------------------------

def true_curve(volts):
    return 3.0e9 + 150e6 * (volts - 0.45) + 250e6 * (volts - 0.45) ** 2 - 120e6 * (volts - 0.45) ** 3


def dragged_ramps(ramp_time=15e-9, rest=6e-9, bottom=0.30, top=1.50):
    """An up and a down ramp whose two gate groups lag as RC circuits do, the tank reading VCTRL less the mean lag."""
    rate = (top - bottom) / ramp_time
    t = np.arange(0, ramp_time, 1 / 3.2e9)
    groups = {"vhigh": (5e3 * 0.25e-12, 16e-9, -0.02), "vlow": (5e3 * 0.12e-12, 14e-9, -0.01)}
    ramps, ends = [], {}
    for sign in (1, -1):
        volts = bottom + rate * t if sign > 0 else top - rate * t
        lags = {}
        for name, (rc, tau, first) in groups.items():
            steady = sign * rc * rate
            start = first if sign > 0 else ends[name] * np.exp(-rest / tau)
            lags[name] = steady + (start - steady) * np.exp(-t / tau)
        ends = {name: lag[-1] for name, lag in lags.items()}
        lag = (lags["vhigh"] + lags["vlow"]) / 2
        ramps.append(oscillator.Periods(t, volts, true_curve(volts - lag), 0 * t, 0 * t + 0.8, lag=lag, lags=lags))
    return ramps


def test_settled_curve_takes_out_a_known_drag_in_both_orders():
    points = vco.grid()
    up, down = dragged_ramps()
    plain = np.array([(vco.ramp_at(up.volts, up.frequency, where) + vco.ramp_at(down.volts, down.frequency, where)) / 2
                      for where in points])
    # the plain two-way mean is off by megahertz where the lags do not cancel
    assert np.abs(plain - true_curve(points)).max() > 1e6
    for ramps in ([up, down], [down, up]):
        found, gap = vco.settled_curve(ramps, points)
        assert found == pytest.approx(true_curve(points), abs=20e3)
        assert gap < 50e3
        slopes = vco.local_kvco(points, found)
        assert slopes == pytest.approx(vco.local_kvco(points, true_curve(points)), rel=0.005)


def test_settled_curve_with_too_much_lag_taken_out_is_off():
    up, down = dragged_ramps()
    for ramp in (up, down):
        ramp.lag = 1.3 * ramp.lag
    found, gap = vco.settled_curve([up, down])
    assert np.abs(found - true_curve(vco.grid())).max() > 1e6
    assert gap > 1e6


def test_settled_curve_reads_each_ramp_away_from_its_start():
    points = vco.grid()
    up, down = dragged_ramps()
    # a turn's transient at each ramp's start, and the ramps an even 4 MHz apart about the curve
    up.frequency = up.frequency - 2e6 + 6e6 * np.exp(-up.times / 1.5e-9)
    down.frequency = down.frequency + 2e6 - 6e6 * np.exp(-down.times / 1.5e-9)
    found, gap = vco.settled_curve([down, up], points)
    assert found[[0, -1]] == pytest.approx(true_curve(points[[0, -1]]), abs=0.15e6)
    assert np.abs(found - true_curve(points)).max() < 0.3e6
    assert 0.5e6 < gap < 4e6
    plain = np.array([(vco.ramp_at(up.volts - up.lag, up.frequency, where)
                       + vco.ramp_at(down.volts - down.lag, down.frequency, where)) / 2 for where in points])
    assert abs(plain[-1] - true_curve(points[-1])) > 0.5e6


def test_settled_curve_short_ramps_fail():
    # ramps that end at the window leave its edges unread once the drag is taken out
    with pytest.raises(MeasureError):
        vco.settled_curve(dragged_ramps(bottom=0.45, top=1.35))


def test_settled_curve_garbled_input_fails():
    up, down = dragged_ramps()
    with pytest.raises(MeasureError):
        vco.settled_curve([up])
    with pytest.raises(MeasureError):
        vco.settled_curve([up, up])
    with pytest.raises(MeasureError):
        vco.settled_curve([up, down, down])
    bare = oscillator.Periods(down.times, down.volts, down.frequency, down.current, down.swing)
    with pytest.raises(MeasureError):
        vco.settled_curve([up, bare])
    broken = oscillator.Periods(down.times, down.volts, np.where(down.volts > 1.0, np.nan, down.frequency),
                                down.current, down.swing, lag=down.lag)
    with pytest.raises(MeasureError):
        vco.settled_curve([up, broken])
    cut = oscillator.Periods(down.times, down.volts, down.frequency[:-1], down.current, down.swing, lag=down.lag)
    with pytest.raises(MeasureError):
        vco.settled_curve([up, cut])


# ------------------------------------------------------------------------------
# Capacitance and loop margin at the bench's own end
# ------------------------------------------------------------------------------

def test_settled_capacitance_at_the_varactors_own_rate():
    t = np.linspace(0, 12e-9, 400)
    capacitance = 1.0e-12
    ramps = []
    for sign in (1, -1):
        volts = 0.9 + sign * 0.1 * (t - 6e-9) / 1e-9
        lag = sign * 0.3 * (1 - np.exp(-t / 5e-9))
        rate = sign * 0.1e9 - np.gradient(lag, t)
        ramps.append(oscillator.Periods(t, volts, volts * 0 + 3e9, capacitance * rate + 2e-6, volts * 0, lag=lag))
    assert vco.settled_capacitance(*ramps, 0.9) == pytest.approx(capacitance, rel=0.01)
    # VCTRL's own rate reads the capacitance low
    assert oscillator.capacitance(*ramps, 0.9) < 0.9 * capacitance
    with pytest.raises(MeasureError):
        vco.settled_capacitance(ramps[1], ramps[0], 0.9)
    with pytest.raises(MeasureError):
        vco.settled_capacitance(*ramps, 1.6)


def test_at_temperature_sets_the_header():
    class Held:
        header = "* models\n.temp 125.0\n.param vdd=1.71\n"
    found = vco.at_temperature(Held(), -40)
    assert ".temp -40" in found.header and ".temp 125" not in found.header and ".param vdd=1.71" in found.header
    assert Held.header.count(".temp 125.0") == 1
    Held.header = "* models\n"
    assert vco.at_temperature(Held(), 125).header.endswith(".temp 125\n")


def test_with_klu_adds_the_solver_to_a_copy():
    class Held:
        header = "* models\n.temp 125.0\n"
        circuit = ".subckt nokit a b\n.ends\n"
    found = vco.with_klu(Held())
    assert found.header == "* models\n.temp 125.0\n.options klu\n" and found.circuit == Held.circuit
    assert "klu" not in Held.header
    assert vco.at_temperature(found, -40).header.endswith(".options klu\n")


def plant_inputs():
    points = vco.grid()
    tables = {code: 3.0e9 + 40e6 * (15 - code) + 200e6 * (points - 0.45) for code in range(16)}
    pump = {"iup": np.full(characterise.GRID.size, 160e-6), "idn": np.full(characterise.GRID.size, 140e-6),
            "vpin": 0.9, "r_ohm": 14e3, "c1_f": 40e-12, "c2_filter_f": 1.5e-12, "c_pump_f": 0.2e-12}
    return points, tables, np.full(points.size, 1.0e-12), pump


def test_lock_margins_match_the_loop_model():
    from model import fit, loop
    points, tables, cvar, pump = plant_inputs()
    found = vco.lock_margins(vco.loop_plant(points, tables, cvar, pump, 0.4e-9))
    c2 = 1.5e-12 + 0.2e-12 + fit.wire_on_vctrl() + 1.0e-12
    for reference, (band, volts, bandwidth, phase) in found.items():
        assert tables[band][np.argmin(np.abs(points - 0.9))] == pytest.approx(32 * reference, abs=100e6)
        assert 3.0e9 + 40e6 * (15 - band) + 200e6 * (volts - 0.45) == pytest.approx(32 * reference, rel=1e-6)
        expected = loop.margin(150e-6, 200e6, 14e3, 40e-12, c2, 0.5 / reference + 0.4e-9)
        assert (bandwidth, phase) == pytest.approx(expected, rel=1e-3)
    # twice the gain moves the margin
    doubled = {code: 2 * row - 3.2e9 for code, row in tables.items()}
    other = vco.lock_margins(vco.loop_plant(points, doubled, cvar, pump, 0.4e-9))
    assert other[100e6][3] != pytest.approx(found[100e6][3], abs=0.5)


def test_loop_plant_garbled_input_fails():
    points, tables, cvar, pump = plant_inputs()
    with pytest.raises(MeasureError):
        vco.loop_plant(points, {code: row for code, row in tables.items() if code != 7}, cvar, pump, 0.4e-9)
    with pytest.raises(MeasureError):
        vco.loop_plant(points, tables, -cvar, pump, 0.4e-9)
    with pytest.raises(MeasureError):
        vco.loop_plant(points, tables, cvar, dict(pump, iup=pump["iup"] * np.nan), 0.4e-9)


def test_gated_body_writes_the_gates_and_references_in_reading_order():
    codes = [0, 1, 3]
    times = oscillator.gated_times(codes, 60e-9, 10e-9, 6e-9, 17e-9, 2e-9)
    gates = {"ghp": "vhigh", "ghn": "vhigh", "glp": "vlow", "gln": "vlow"}
    body = oscillator.gated_body("bands", 1.8, codes, 6, times, 0.25, 1.60, 125, 6e-12, gates, ("xvco.xb3a.sp",))
    assert ("wrdata bands.txt v(tank) v(vctrl) i(vctl) v(xvco.ghn) v(xvco.ghp) v(xvco.gln) v(xvco.glp) "
            "v(xvco.vhigh) v(xvco.vlow)") in body
    assert f"tran 6e-12 {times[-1][4]:.6e} 0 6e-12" in body and "option temp=125" in body
    # the lowest switch node is measured in every band with B3 off
    assert body.count("meas tran lowest_") == 3
