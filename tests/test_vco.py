# ==============================================================================
# test_vco.py : known answers for the oscillator readers and VCO figures
# ==============================================================================

import numpy as np
import pytest

from bench import oscillator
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
