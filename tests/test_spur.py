# ==============================================================================
# test_spur.py : known answers for the spur bench's readings
# ==============================================================================

import math
import re

import numpy as np
import pytest

from bench import spur
from bench.deck import BenchError
from bench.measure import MeasureError

NS, PS = 1e-9, 1e-12
PERIOD = 10 * NS


def uneven_times(stop, seed=3):
    """Time points 2 to 8 ps apart, as a transient with a variable step gives."""
    steps = np.random.default_rng(seed).uniform(2 * PS, 8 * PS, int(stop / (2 * PS)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# ------------------------------------------------------------------------------
# Sideband
# ------------------------------------------------------------------------------

def test_textbook_sideband():
    at_vco = spur.sideband_dbc(200e6, 1e-3, 100e6)
    assert at_vco == pytest.approx(-60, abs=1e-9)
    assert at_vco - spur.I_OUTPUT_DB == pytest.approx(-66.02, abs=0.01)
    assert spur.sideband_dbc(200e6, 2e-3, 100e6) == pytest.approx(-53.98, abs=0.01)
    assert spur.sideband_dbc(100e6, 1e-3, 100e6) == pytest.approx(-66.02, abs=0.01)
    assert spur.sideband_dbc(200e6, 1e-3, 50e6) == pytest.approx(-53.98, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, reference", [(0, 1e-3, 100e6), (200e6, -1e-3, 100e6),
                                                         (200e6, float("nan"), 100e6), (200e6, 1e-3, 0)])
def test_sideband_of_a_bad_input_fails(kvco, amplitude, reference):
    with pytest.raises(MeasureError):
        spur.sideband_dbc(kvco, amplitude, reference)


def test_gain_of_the_step_that_holds_the_point():
    points = np.array([0.45, 0.50, 0.55, 0.60])
    frequencies = np.array([3.10e9, 3.11e9, 3.13e9, 3.16e9])
    assert spur.gain_at(points, frequencies, 0.52) == pytest.approx(400e6)
    assert spur.gain_at(points, frequencies, 0.45) == pytest.approx(200e6)
    assert spur.gain_at(points, frequencies, 0.60) == pytest.approx(600e6)
    assert spur.gain_at(points, frequencies[::-1].copy(), 0.58) == pytest.approx(-200e6)
    with pytest.raises(MeasureError):
        spur.gain_at(points, frequencies, 0.61)
    with pytest.raises(MeasureError):
        spur.gain_at(points, frequencies[:3], 0.5)


def test_worst_in_either_order():
    assert spur.worst({97.5e6: -50.0, 100e6: -45.0}) == 100e6
    assert spur.worst({100e6: -45.0, 97.5e6: -50.0}) == 100e6
    assert spur.worst({97.5e6: -44.0, 100e6: -45.0, 102.5e6: -61.0}) == 97.5e6
    with pytest.raises(MeasureError):
        spur.worst({})
    with pytest.raises(MeasureError):
        spur.worst({97.5e6: -50.0, 100e6: float("nan")})


# ------------------------------------------------------------------------------
# Fundamental of the ripple
# ------------------------------------------------------------------------------

def test_fundamental_among_harmonics_offset_and_drift():
    t = uneven_times(12 * PERIOD)
    phase = 2 * np.pi * t / PERIOD
    v = (0.9 + 1e-3 * np.sin(phase + 0.3) + 0.6e-3 * np.sin(2 * phase) + 0.4e-3 * np.cos(3 * phase + 1)
         + 50e-6 * t / PERIOD)
    assert spur.fundamental(t, v, PERIOD, 2 * PERIOD, 8) == pytest.approx(1e-3, rel=2e-3)


def test_fundamental_of_a_square_wave():
    t = uneven_times(6 * PERIOD)
    v = 0.9 + np.where((t % PERIOD) < PERIOD / 2, 0.5e-3, -0.5e-3)
    assert spur.fundamental(t, v, PERIOD, 0.0, 6) == pytest.approx(4 / np.pi * 0.5e-3, rel=5e-3)


def test_fundamental_of_a_drift_or_a_harmonic_alone_is_nothing():
    t = uneven_times(6 * PERIOD)
    assert spur.fundamental(t, 0.9 - 200e-6 * t / PERIOD, PERIOD, PERIOD, 4) < 1e-8
    assert spur.fundamental(t, 0.9 + 1e-3 * np.sin(4 * np.pi * t / PERIOD), PERIOD, PERIOD, 4) < 1e-6


def test_fundamental_of_a_short_or_garbled_record_fails():
    t = uneven_times(6 * PERIOD)
    v = 0.9 + 1e-3 * np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(MeasureError):
        spur.fundamental(t, v, PERIOD, 2 * PERIOD, 8)
    with pytest.raises(MeasureError):
        spur.fundamental(t, v, PERIOD, 0.0, 1)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        spur.fundamental(t, broken, PERIOD, 0.0, 4)
    with pytest.raises(MeasureError):
        spur.fundamental(t, v[:-1], PERIOD, 0.0, 4)


# ------------------------------------------------------------------------------
# Net charge and the lag that zeroes it
# ------------------------------------------------------------------------------

def pulses(t, start, width, amps):
    return np.where(((t - start) % PERIOD) < width, amps, 0.0)


def test_charge_per_period_of_known_pulses():
    t = uneven_times(8 * PERIOD)
    up = pulses(t, 2 * NS, 400 * PS, 200e-6)
    down = pulses(t, 2 * NS, 300 * PS, -200e-6)
    assert spur.charge_per_period(t, up + down, PERIOD, 4) == pytest.approx(20e-15, rel=0.02)
    assert spur.charge_per_period(t, -(up + down), PERIOD, 4) == pytest.approx(-20e-15, rel=0.02)
    with pytest.raises(MeasureError):
        spur.charge_per_period(t, up, PERIOD, 9)


def test_lag_of_a_straight_line():
    lag, charge, runs = spur.zero_charge_lag(lambda lag: 270e-6 * (lag - 22 * PS))
    assert lag == pytest.approx(22 * PS, abs=0.01 * PS)
    assert abs(charge) <= spur.CHARGE_TOLERANCE
    assert runs <= 3


def test_lag_of_a_curve_and_a_negative_lag():
    lag, charge, _ = spur.zero_charge_lag(lambda lag: 250e-6 * (lag + 35 * PS) + 5e5 * (lag + 35 * PS) ** 2)
    assert lag == pytest.approx(-35 * PS, abs=spur.CHARGE_TOLERANCE / 250e-6)
    assert abs(charge) <= spur.CHARGE_TOLERANCE


def test_lag_search_that_cannot_end_fails():
    with pytest.raises(BenchError):
        spur.zero_charge_lag(lambda lag: -270e-6 * (lag - 22 * PS))
    with pytest.raises(BenchError):
        spur.zero_charge_lag(lambda lag: 1e-15)


# ------------------------------------------------------------------------------
# PFD outputs
# ------------------------------------------------------------------------------

def falling(t, fall, start=2 * NS):
    """Rail-to-rail level that falls linearly over fall at start + 1 ns in every period."""
    phase = (t - start) % PERIOD
    return np.interp(phase, [0, 1 * NS, 1 * NS + fall, 3 * NS, 3.1 * NS, PERIOD], [1.8, 1.8, 0, 0, 1.8, 1.8])


def test_fall_time_is_the_slowest():
    t = uneven_times(6 * PERIOD)
    quick, slow = falling(t, 100 * PS), falling(t, 250 * PS)
    assert spur.fall_time(t, quick, 1.44, 0.36, 0.0) == pytest.approx(60 * PS, abs=0.5 * PS)
    early = np.where(t < 3 * PERIOD, slow, quick)
    late = np.where(t < 3 * PERIOD, quick, slow)
    for record in (early, late):
        assert spur.fall_time(t, record, 1.44, 0.36, 0.0) == pytest.approx(150 * PS, abs=0.5 * PS)
    with pytest.raises(MeasureError):
        spur.fall_time(t, quick, 1.44, 0.36, 6 * PERIOD)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def pulse_delay(body, source):
    match = re.search(rf"(?m)^{source}\s+\S+\s+0\s+pulse\(0 \S+ (\S+) ", body)
    return float(match[1]) + spur.EDGE / 2


def test_feedback_edge_lags_by_the_lag():
    for lag in (25 * PS, -25 * PS):
        body = spur.lock_body("x", 1.8, 100e6, lag, 0.9, 1e-12, 6)
        assert pulse_delay(body, "Vfb") - pulse_delay(body, "Vref") == pytest.approx(lag, abs=1e-15)
    assert "Cvar    vctrl 0 1.000000e-12" in body
    assert re.search(r"(?m)^tran 5e-12 6\.2\d*e-08 ", body)


class Recorded:
    """A deck whose run writes a prepared table in place of ngspice's."""

    def __init__(self, folder, table):
        self.folder, self.vdd, self.table, self.runs = folder, 1.8, table, 0

    def run(self, name, body):
        (self.folder / f"{name}.txt").write_text(self.table)
        self.runs += 1
        return ""


def table_of(t, *columns):
    columns = list(columns) + [np.zeros_like(t)] * (len(spur.NAMES) - len(columns))
    return "\n".join(" ".join(f"{a:.9e} {b:.9e}" for b in row) for a, row in zip(t, np.transpose(columns)))


def lock_record(charge=0.0):
    """A lock run at 100 MHz with a drifting level: known ripple, UP and DN widths, UPB fall and charge a period."""
    t = uneven_times(spur.START + spur.LOCK_PERIODS * PERIOD)
    current = pulses(t, spur.START, 500 * PS, charge / (500 * PS))
    v = 0.9 + 300e-6 * np.sin(2 * np.pi * t / PERIOD) + 100e-6 * np.sin(6 * np.pi * t / PERIOD) + 2e-6 * t / PERIOD
    up = pulses(t, spur.START, 420 * PS, 1.8)
    down = pulses(t, spur.START + 30 * PS, 390 * PS, 1.8)
    return table_of(t, current, v, up, down, falling(t, 200 * PS, spur.START))


def test_reading_of_a_written_record(tmp_path):
    deck = Recorded(tmp_path, lock_record())
    lag, charge, runs, found = spur.lock_point(deck, "a", 1 / PERIOD, 0.9, 1e-12)
    assert (lag, runs, deck.runs) == (0.0, 1, 1)
    assert abs(charge) < 1e-20
    assert found["ripple"] == pytest.approx(300e-6, rel=5e-3)
    assert found["up"] == pytest.approx(420 * PS, abs=8 * PS)
    assert found["dn"] == pytest.approx(390 * PS, abs=8 * PS)
    assert found["upb_fall"] == pytest.approx(120 * PS, abs=1 * PS)


def test_charge_that_stays_fails_the_search(tmp_path):
    with pytest.raises(BenchError):
        spur.lock_point(Recorded(tmp_path, lock_record(charge=5e-15)), "b", 1 / PERIOD, 0.9, 1e-12)


def test_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        spur.lock_point(Recorded(tmp_path, lock_record().replace("e-", "x-", 5)), "c", 1 / PERIOD, 0.9, 1e-12)
    with pytest.raises(MeasureError):
        spur.lock_point(Recorded(tmp_path, ""), "d", 1 / PERIOD, 0.9, 1e-12)
    short = "\n".join(lock_record().splitlines()[:2000])
    with pytest.raises(MeasureError):
        spur.lock_point(Recorded(tmp_path, short), "e", 1 / PERIOD, 0.9, 1e-12)
