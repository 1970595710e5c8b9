# ==============================================================================
# test_spur.py : known answers for the spur bench's readings
# ==============================================================================

import math
import os
import re
from types import SimpleNamespace

import numpy as np
import pytest

from bench import spur
from bench.deck import BenchError
from bench.measure import MeasureError
from model.design import held_code
from bench.session import Session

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


def test_next_search_starts_from_the_lag_moved_with_vctrl():
    assert spur.next_lag(17.56 * PS, 0.882, 0.909) == pytest.approx(16.075 * PS, abs=0.001 * PS)
    assert spur.next_lag(16.09 * PS, 0.909, 0.882) == pytest.approx(17.575 * PS, abs=0.001 * PS)
    assert spur.next_lag(-5 * PS, 0.9, 0.9) == -5 * PS
    with pytest.raises(BenchError):
        spur.next_lag(15 * PS, 0.9, float("nan"))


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
    assert re.search(r"(?m)^tran 1e-11 6\.2\d*e-08 ", body)
    assert re.search(r"(?m)^tran 9e-12 2\.95\d*e-08 ", spur.lock_body("x", 1.8, 100e6, 0.0, 0.9, 1e-12, step=9e-12))


class Recorded:
    """A deck whose run writes a prepared table in place of ngspice's, after failing at the steps in failing."""

    def __init__(self, folder, table, failing=()):
        self.folder, self.vdd, self.table, self.runs, self.failing = folder, 1.8, table, 0, failing

    def run(self, name, body):
        step = float(re.search(r"(?m)^tran (\S+) ", body)[1])
        if step in self.failing:
            raise BenchError(f"{name}: ngspice failed (Timestep too small)")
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


def test_reading_leaves_out_the_first_period(tmp_path):
    t = uneven_times(spur.START + spur.LOCK_PERIODS * PERIOD)
    first = pulses(t, spur.START, 500 * PS, 40e-6) * (t < spur.START + PERIOD / 2)
    record = lock_record().splitlines()
    table = "\n".join(f"{line.split()[0]} {float(line.split()[1]) + extra:.9e} " + " ".join(line.split()[2:])
                      for line, extra in zip(record, first))
    lag, charge, runs, _ = spur.lock_point(Recorded(tmp_path, table), "a", 1 / PERIOD, 0.9, 1e-12)
    assert (lag, runs) == (0.0, 1)
    assert abs(charge) < 1e-20


def test_time_step_failure_alone_is_retried(tmp_path):
    deck = Recorded(tmp_path, lock_record(), failing=(spur.STEP,))
    assert spur.lock_point(deck, "a", 1 / PERIOD, 0.9, 1e-12)[2] == 1
    with pytest.raises(BenchError):
        spur.lock_point(Recorded(tmp_path, lock_record(), failing=(spur.STEP, *spur.RETRY_STEPS)), "a", 1 / PERIOD, 0.9,
                        1e-12)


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


# ------------------------------------------------------------------------------
# Gain and offset of the PFD and pump pair
# ------------------------------------------------------------------------------

def trapezoid(begin, width, amps, edge=10 * PS):
    """Corners of a pulse of width at half height from begin, which carries amps * width."""
    return [(begin - edge / 2, 0.0), (begin + edge / 2, amps), (begin + width - edge / 2, amps),
            (begin + width + edge / 2, 0.0)]


def pair_record(lag, down_extra, amps=200e-6, overlap=300 * PS, up_first=True):
    """Pump current of a pair whose UP is wider than DN by the lag less down_extra, and by 0.8 of the lag beyond 20 ps.

    UP starts on REF and DN on FB. The time points hold every corner, so the
    trapezoidal charge is exact: amps a ps of lag near lock and 0.8 of that at
    +-100 ps, and -down_extra * amps at zero lag.
    """
    stop = spur.START + spur.LOCK_PERIODS * PERIOD
    spread = abs(lag) if abs(lag) <= 20 * PS else 0.8 * abs(lag)
    up_width = overlap + (spread if lag > 0 else 0.0)
    down_width = overlap + down_extra + (spread if lag < 0 else 0.0)
    up_sign, down_sign = (1, -1) if up_first else (-1, 1)
    up, down = [], []
    for k in range(3):
        edge = spur.START + k * PERIOD
        up += trapezoid(edge, up_width, up_sign * amps)
        down += trapezoid(edge + lag, down_width, down_sign * amps)
    t = np.unique(np.concatenate((uneven_times(stop), [time for time, _ in up + down])))
    current = sum(np.interp(t, *np.transpose(corners), left=0.0, right=0.0) for corners in (up, down))
    return t, current


class PairDeck:
    """A deck whose run writes the pair's current at the deck's lag, with chosen runs left out or spoilt."""

    def __init__(self, folder, down_extra, absent=(), spoil=None, **pair):
        self.folder, self.vdd, self.down_extra, self.pair = folder, 1.8, down_extra, pair
        self.absent, self.spoil, self.lags = absent, spoil, []

    def run(self, name, body):
        lag = round((pulse_delay(body, "Vfb") - pulse_delay(body, "Vref")) / PS) * PS
        assert ".ic v(vctrl)=0.9 " in body and "Cvar    vctrl 0 1.000000e-12" in body
        self.lags.append(lag)
        if lag in self.absent:
            return ""
        t, current = pair_record(lag, self.down_extra, **self.pair)
        table = table_of(t, current, np.full_like(t, 0.9))
        (self.folder / f"{name}.txt").write_text(self.spoil(lag, table) if self.spoil else table)
        return ""


def pair_of(deck):
    return spur.pair_figures(spur.pair_charges(deck, "p", 1 / PERIOD, 0.9, 1e-12))


def test_pair_of_known_pulses(tmp_path):
    deck = PairDeck(tmp_path, down_extra=6 * PS)
    found = pair_of(deck)
    assert deck.lags == pytest.approx([-100 * PS, -10 * PS, 0.0, 10 * PS, 100 * PS], abs=1e-15)
    assert found["near_gain"] == pytest.approx(200e-6, rel=1e-3)
    assert found["far_gain"] == pytest.approx(160e-6, rel=1e-3)
    assert found["gain_ratio"] == pytest.approx(1.25, abs=2e-3)
    assert found["zero_charge"] == pytest.approx(-1.2e-15, abs=0.005e-15)
    assert found["offset"] == pytest.approx(-6 * PS, abs=0.02 * PS)


def test_pair_that_pumps_up_at_zero_lag_has_a_positive_offset(tmp_path):
    found = pair_of(PairDeck(tmp_path, down_extra=-4 * PS, amps=100e-6))
    assert found["near_gain"] == pytest.approx(100e-6, rel=1e-3)
    assert found["gain_ratio"] == pytest.approx(1.25, abs=2e-3)
    assert found["offset"] == pytest.approx(4 * PS, abs=0.02 * PS)


def test_pair_with_up_and_dn_swapped_fails(tmp_path):
    with pytest.raises(MeasureError):
        pair_of(PairDeck(tmp_path, down_extra=6 * PS, up_first=False))


def test_pair_figures_of_bad_charges_fail():
    charges = {-100 * PS: -17.2e-15, -10 * PS: -3.2e-15, 0.0: -1.2e-15, 10 * PS: 0.8e-15, 100 * PS: 14.8e-15}
    found = spur.pair_figures(charges)
    assert (found["gain_ratio"], found["offset"]) == pytest.approx((1.25, -6 * PS))
    for lag in charges:
        with pytest.raises(BenchError):
            spur.pair_figures({key: value for key, value in charges.items() if key != lag})
    with pytest.raises(MeasureError):
        spur.pair_figures(charges | {0.0: float("nan")})
    with pytest.raises(MeasureError):
        spur.pair_figures(dict.fromkeys(charges, 1e-15))


def test_pair_with_a_run_absent_or_spoilt_fails(tmp_path):
    spoilers = [lambda lag, table: "",
                lambda lag, table: table.replace("e-", "x-", 5),
                lambda lag, table: "\n".join(line if k != 3000 else re.sub(r" \S+", " nan", line, count=1)
                                             for k, line in enumerate(table.splitlines())),
                lambda lag, table: "\n".join(line for line in table.splitlines() if float(line.split()[0]) < 25 * NS)]
    with pytest.raises(MeasureError):
        pair_of(PairDeck(tmp_path, down_extra=6 * PS, absent=(-10 * PS,)))
    for index, spoil in enumerate(spoilers):
        folder = tmp_path / f"spoilt{index}"
        folder.mkdir()
        with pytest.raises(MeasureError):
            pair_of(PairDeck(folder, down_extra=6 * PS, spoil=lambda lag, table: spoil(lag, table) if lag == 0 else table))


def test_mismatch_sample_is_a_run_with_a_seed():
    assert spur.mismatch_sample({"SIGNOFF_SEED": "3"})
    assert not spur.mismatch_sample({"SIGNOFF_SEED": ""})
    assert not spur.mismatch_sample({})


@pytest.mark.parametrize("seed", ["", "3"])
def test_bench_reads_the_pair_in_a_nominal_run_alone(tmp_path, monkeypatch, capsys, seed):
    points = {reference: {"band": 7, "vctrl": 0.88 + reference / 1e10, "held": 0.88 + reference / 1e10, "kvco": 275e6,
                          "cvar": 1.1e-12 + reference / 1e20} for reference in spur.REFERENCES}
    calls = []

    def pair_charges(deck, label, reference, vctrl, cvar):
        calls.append((reference, vctrl, cvar))
        return {-100 * PS: -17.2e-15, -10 * PS: -3.2e-15, 0.0: -1.2e-15, 10 * PS: 0.8e-15, 100 * PS: 14.8e-15}

    monkeypatch.setattr(spur, "Deck", lambda folder, behavioural, corner: SimpleNamespace(folder=folder, vdd=1.8))
    monkeypatch.setattr(spur, "vco_at_lock", lambda deck: {"tail": 4, "ends": [3.5e9, 2.9e9], "points": points})
    monkeypatch.setattr(spur, "lock_point", lambda deck, label, reference, vctrl, cvar, first: (
        17 * PS, 0.0, 1, {"ripple": 800e-6, "up": 295 * PS, "dn": 323 * PS, "upb_fall": 135 * PS}))
    monkeypatch.setattr(spur, "pair_charges", pair_charges)
    monkeypatch.setattr("sys.argv", ["spur.py", "--out", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert spur.main() == 0
    printed = capsys.readouterr().out
    if seed:
        assert calls == [] and "mismatch sample" in printed
        assert "pair_gain" not in printed and "pair_offset" not in printed
    else:
        assert calls == [(100e6, points[100e6]["held"], points[100e6]["cvar"])]
        assert "pair_gain_ratio = 1.25\n" in printed and "pair_offset_ps = -6\n" in printed


# ------------------------------------------------------------------------------
# VCO run: sources, bank, levels
# ------------------------------------------------------------------------------

def test_pwl_text_and_points_agree():
    points = [(0.0, 0.9), (68e-9, 0.9), (68.5e-9, 0.925)]
    assert np.ravel(spur.pwl_points(spur.pwl_text(points))) == pytest.approx(np.ravel(points))
    for text in ("pwl(0 1 2e-9)", "sin(0 1 1e9)", "pwl()"):
        with pytest.raises(BenchError):
            spur.pwl_points(text)


def test_sources_start_at_tail_code_0_and_step_only_changed_bits():
    sources = spur.Sources(1.8, 0.9)
    assert [sources.points[name] for name in spur.TAIL] == [[(0.0, 0.0)]] * 3
    assert sources.code(spur.TAIL, 12e-9, 3, 20e-12) == ["va1", "va0"]
    assert sources.points["va0"] == [(0.0, 0.0), (12e-9, 0.0), (12.02e-9, 1.8)]
    assert [sources.points[name][-1][1] for name in spur.BANK] == [1.8, 0, 0, 0]

    moved = sources.code(spur.BANK, 70e-9, 5, 50e-12)
    assert moved == ["vb3", "vb2", "vb0"]
    levels = [np.interp([69e-9, 71e-9], *np.transpose(sources.points[name])) for name in spur.BANK]
    assert np.array(levels).tolist() == [[1.8, 0], [0, 1.8], [0, 0], [0, 1.8]]
    assert sources.code(spur.BANK, 80e-9, 5, 50e-12) == []

    assert sources.move("vctl", 90e-9, 0.95, 0.5e-9)
    assert np.interp([89e-9, 91e-9], *np.transpose(sources.points["vctl"])).tolist() == [0.9, 0.95]
    with pytest.raises(BenchError):
        sources.move("vctl", 85e-9, 1.0, 0.5e-9)


def test_bank_table_is_linear_in_one_over_f_squared():
    table = spur.bank_table(3.4e9, 2.9e9)
    assert sorted(table) == list(range(16))
    assert table[0] == pytest.approx(3.4e9) and table[15] == pytest.approx(2.9e9)
    steps = np.diff([table[code] ** -2 for code in range(16)])
    assert steps == pytest.approx(np.full(15, (2.9e9 ** -2 - 3.4e9 ** -2) / 15))
    assert table[8] == pytest.approx((3.4e9 ** -2 + (2.9e9 ** -2 - 3.4e9 ** -2) * 8 / 15) ** -0.5)
    for ends in ((2.9e9, 3.4e9), (3.4e9, float("nan")), (3.4e9, 0.0)):
        with pytest.raises(MeasureError):
            spur.bank_table(*ends)


def test_levels_around_the_estimated_lock_point_stay_in_the_window():
    low, high = spur.levels_near(0.9, 3.2e9, 3.2125e9, gain=250e6)
    assert (low, high) == pytest.approx((0.925, 0.975))
    assert spur.levels_near(0.9, 3.2e9, 3.2e9 - 12.5e6, gain=250e6) == pytest.approx((0.825, 0.875))
    assert spur.levels_near(0.9, 3.2e9, 3.6e9) == pytest.approx((1.30, 1.35))
    assert spur.levels_near(0.9, 3.2e9, 2.8e9) == pytest.approx((0.45, 0.50))


# ------------------------------------------------------------------------------
# VCO run: readings, gain and capacitance
# ------------------------------------------------------------------------------

def vco_waves(frequency=3.2e9, stop=20 * NS, volts=lambda t: np.full_like(t, 0.9), current=lambda t: np.zeros_like(t)):
    t = np.arange(0, stop, 2 * PS)
    return {"tank": (t, 0.8 * np.sin(2 * np.pi * frequency * t)), "vctrl": (t, volts(t)), "current": (t, current(t))}


def test_window_reading_of_a_known_tank():
    waves = vco_waves(volts=lambda t: 0.9 + 1e6 * t)
    found = spur.window_reading(waves, 4 * NS, 8 * NS)
    assert found["frequency"] == pytest.approx(3.2e9, rel=1e-5)
    assert found["time"] == pytest.approx(6 * NS, abs=0.2 * NS)
    assert found["volts"] == pytest.approx(0.9 + 1e6 * found["time"], abs=1e-6)
    with pytest.raises(MeasureError):
        spur.window_reading(waves, 4 * NS, 5 * NS)
    with pytest.raises(MeasureError):
        spur.window_reading(vco_waves(volts=lambda t: np.where(t > 5 * NS, np.nan, 0.9)), 4 * NS, 8 * NS)


def test_frequency_at_the_reference_step():
    assert spur.at_reference_step(3.2e9, 8 * PS, 6 * PS) == pytest.approx(3.2e9 * 1.000945, rel=2e-6)
    assert spur.at_reference_step(3.2e9, 6 * PS, 8 * PS) == pytest.approx(3.2e9 / 1.000945, rel=2e-6)
    assert spur.at_reference_step(2.9e9, 8 * PS, 6 * PS) / 2.9e9 == pytest.approx(1.000775, rel=2e-6)
    assert spur.at_reference_step(3.2e9, 6 * PS, 6 * PS) == 3.2e9
    for frequency, step in ((float("nan"), 8 * PS), (-3.2e9, 8 * PS), (3.2e9, 0.0)):
        with pytest.raises(MeasureError):
            spur.at_reference_step(frequency, step, 6 * PS)


def readings(times, volts, gain=250e6, base=3.2e9):
    return [{"time": time, "volts": level, "frequency": base + gain * (level - 0.9)} for time, level in zip(times, volts)]


def test_step_gain_either_way():
    lows = readings([60 * NS, 64 * NS, 68 * NS], [0.899, 0.9, 0.901])
    for level in (0.95, 0.85):
        highs = readings([120 * NS, 124 * NS], [level] * 2)
        gain, low, frequency = spur.step_gain(lows, highs)
        assert gain == pytest.approx(250e6, rel=1e-9)
        assert low == pytest.approx(0.9)
        assert frequency == pytest.approx(3.2e9)
    creeping = [dict(reading, frequency=reading["frequency"] + 1e6) for reading in readings([120 * NS], [0.95])]
    assert spur.step_gain(lows, creeping)[0] == pytest.approx(270e6, rel=1e-9)


def test_step_gain_of_bad_readings_fails():
    lows = readings([60 * NS, 64 * NS, 68 * NS], [0.9] * 3)
    highs = readings([120 * NS, 124 * NS], [0.95] * 2)
    for bad_lows, bad_highs in ((lows[:1], highs), (lows, []), (lows, readings([120 * NS], [0.902])),
                                (lows, readings([120 * NS], [0.95], gain=-250e6)),
                                (lows, [dict(highs[0], frequency=float("nan"))]),
                                (lows, readings([66 * NS], [0.95]))):
        with pytest.raises(MeasureError):
            spur.step_gain(bad_lows, bad_highs)


def test_step_capacitance_of_a_known_charge():
    frequency, step, edge = 3.2e9, 10 * NS, 0.5 * NS

    # i(vctl) is the current out of VCTRL: a ripple at the tank frequency, a
    # steady leak and the step's 55 fC, which is 1.1 pF over 50 mV
    def current(t):
        ripple = 150e-6 * np.sin(2 * np.pi * frequency * t + 0.4)
        charging = np.where((t >= step) & (t < step + edge), 55e-15 / edge, 0.0)
        return ripple - 0.3e-6 - charging

    waves = vco_waves(frequency, current=current)
    assert spur.step_capacitance(waves, 6 * NS, step, 2 * NS, 0.05) == pytest.approx(1.1e-12, rel=5e-3)
    assert spur.step_capacitance(waves, 6 * NS, step, 2 * NS, -0.05) == pytest.approx(-1.1e-12, rel=5e-3)
    for arguments in ((6 * NS, step, 2 * NS, 0.0), (step, step, 2 * NS, 0.05), (6 * NS, 25 * NS, 2 * NS, 0.05)):
        with pytest.raises(MeasureError):
            spur.step_capacitance(waves, *arguments)


# ------------------------------------------------------------------------------
# Stepped ngspice run
# ------------------------------------------------------------------------------

def rc_deck(folder):
    circuit = "V1 a 0 pwl(0 1)\nR1 a b 1k\nC1 b 0 1p\n"
    return SimpleNamespace(folder=folder, header="", circuit=circuit, environment=dict(os.environ))


def test_session_pauses_alters_and_reads(tmp_path):
    with Session(rc_deck(tmp_path), "rc", "", 10 * PS, 100 * NS) as run:
        run.run_to(5 * NS)
        run.alter_pwl("v1", [(0, 1), (5 * NS, 1), (5.1 * NS, 2)])
        run.run_to(20 * NS)
        t, v = run.waves("end", ["b"], ["v(b)"])["b"]
        with pytest.raises(BenchError):
            run.run_to(10 * NS)
    assert t[-1] == pytest.approx(20 * NS)
    assert np.interp([4.9 * NS, 19.9 * NS], t, v) == pytest.approx([1.0, 2.0], abs=1e-4)
    assert np.interp(6.1 * NS, t, v) == pytest.approx(2 - np.exp(-1.05), abs=0.01)


def test_session_with_a_missing_vector_fails(tmp_path):
    with Session(rc_deck(tmp_path), "rc", "", 10 * PS, 100 * NS) as run:
        run.run_to(5 * NS)
        with pytest.raises(BenchError):
            run.waves("bad", ["x"], ["v(nothere)"])


def test_margin_at_takes_the_last_sample_not_after_the_time():
    t = np.linspace(0, 20e-9, 2001)
    difference = np.where(t < 12e-9, -0.05, 0.03)
    assert spur.margin_at(t, difference, 11.99e-9) == pytest.approx(-0.05)
    assert spur.margin_at(t, difference, 20e-9) == pytest.approx(0.03)
    assert spur.margin_at(t, -difference, 20e-9) == pytest.approx(-0.03)


def test_margin_at_fails_past_the_record_or_garbled():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        spur.margin_at(t, np.zeros_like(t), 28e-9)
    with pytest.raises(MeasureError):
        spur.margin_at(t, np.full_like(t, np.nan), 10e-9)


@pytest.mark.parametrize("margins", [[-0.1, -0.05, 0.02, 0.04, 0.1, 0.1, 0.1, 0.1], [-0.1] * 8,
                                     [-0.1] * 7 + [0.1], [0.1] * 8, [-0.1, 0.2, -0.3, 0.1, 0.1, 0.1, 0.1, 0.1]])
def test_held_so_far_settles_as_held_code_on_the_whole_sweep(margins):
    found = [spur.held_so_far(margins[:count]) for count in range(1, 8)]
    first = next(count for count, code in enumerate(found) if code is not None)
    assert found[first] == held_code(margins)
    assert all(code is None for code in found[:first])


def test_held_so_far_fails_too_many_or_garbled():
    with pytest.raises(MeasureError):
        spur.held_so_far([-0.1] * 9)
    with pytest.raises(MeasureError):
        spur.held_so_far([-0.1, float("nan")])
