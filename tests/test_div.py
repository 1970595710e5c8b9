# ==============================================================================
# test_div.py : known answers for the divider bench's readers
# ==============================================================================

import numpy as np
import pytest

from bench import div, oscillator, staircase
from bench.deck import ROOT, BenchError
from bench.measure import MeasureError

STEP = 1e-12
F_IN = 3.2e9
T_IN = 1 / F_IN


def square(frequency, stop, delay=0.0, high=1.8):
    """Rail-to-rail square wave with 20 ps edges, rising at delay."""
    t = np.arange(0, stop, STEP)
    phase = ((t - delay) * frequency) % 1
    edge = 20e-12 * frequency
    shape = np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5) / edge, 0, 1)
    return t, high * shape


# ------------------------------------------------------------------------------
# Divide ratio
# ------------------------------------------------------------------------------

def test_half_rate_edges_divide():
    edges = 0.1e-9 + 2 * T_IN * np.arange(40)
    assert div.divides(edges, T_IN, 1e-9)


def test_other_ratios_do_not_divide():
    start = 1e-9
    assert not div.divides(0.1e-9 + 4 * T_IN * np.arange(20), T_IN, start)
    assert not div.divides(0.1e-9 + T_IN * np.arange(80), T_IN, start)
    # a ring running free 1 % slow passes each period's spread but not the mean
    assert not div.divides(0.1e-9 + 2.02 * T_IN * np.arange(40), T_IN, start)
    # one skipped edge
    edges = 0.1e-9 + 2 * T_IN * np.arange(40)
    assert not div.divides(np.delete(edges, 10), T_IN, start)
    assert not div.divides(np.array([]), T_IN, start)


def test_divide_ratio_rejects_garbled_input():
    edges = 2 * T_IN * np.arange(40)
    with pytest.raises(MeasureError):
        div.divides(np.where(edges > 5e-9, np.nan, edges), T_IN, 0)
    with pytest.raises(MeasureError):
        div.divides(edges[::-1], T_IN, 0)
    with pytest.raises(MeasureError):
        div.divides(edges, 0, 0)
    with pytest.raises(MeasureError):
        div.divides(edges, T_IN, 0, cycles=31)


def test_converter_outputs_divide_or_not():
    start, stop = div.count_window(F_IN)
    t, i = square(F_IN / 2, stop + 1e-9, delay=30e-12)
    _, q = square(F_IN / 2, stop + 1e-9, delay=30e-12 + T_IN / 2)
    _, slow = square(F_IN / 4, stop + 1e-9)
    assert div.both_divide({"i": (t, i), "q": (t, q)}, F_IN, 0.9, start)
    assert not div.both_divide({"i": (t, i), "q": (t, slow)}, F_IN, 0.9, start)
    assert not div.both_divide({"i": (t, slow), "q": (t, q)}, F_IN, 0.9, start)
    assert not div.both_divide({"i": (t, i), "q": (t, np.zeros_like(t))}, F_IN, 0.9, start)


def test_count_window_is_whole_cycles():
    start, stop = div.count_window(F_IN)
    assert start >= div.SETTLE
    assert start * F_IN == pytest.approx(round(start * F_IN), abs=1e-9)
    assert (stop - start) * F_IN == pytest.approx(div.COUNT_CYCLES)


# ------------------------------------------------------------------------------
# Contiguous range and bisection
# ------------------------------------------------------------------------------

def oracle(low, high, calls=None):
    """A run of tones that divides from low to high, noting each run's tones."""
    def run(name, tones):
        if calls is not None:
            calls.append(list(tones))
        return {tone: low <= tone <= high for tone in tones}
    return run


def test_search_walks_out_and_bisects_each_end():
    calls = []
    ends = div.search(oracle(0.731e9, 6.184e9, calls))
    assert ends["low"] == (pytest.approx(0.75e9), pytest.approx(0.7e9))
    assert ends["high"] == (pytest.approx(6.15e9), pytest.approx(6.1875e9))
    # both sides' next tones share a run, the low side's walk first
    assert calls[0] == [div.BELOW[0], div.ABOVE[0]]
    assert all(len(tones) <= 2 for tones in calls)


def test_search_stops_at_the_sweep_ends():
    ends = div.search(oracle(0.1e9, 9e9))
    assert ends == {"low": (div.BELOW[-1], None), "high": (div.ABOVE[-1], None)}


def test_search_stops_at_the_first_gap():
    # the third tone below fails and the walk's later tones pass: the range ends above it
    gap = div.BELOW[2]
    run = oracle(0.5e9, 4.0e9)
    ends = div.search(lambda name, tones: {tone: passed and tone != gap for tone, passed in run(name, tones).items()})
    assert ends["low"][1] == pytest.approx(gap)
    assert 0 < ends["low"][0] - gap <= div.RESOLUTION
    assert ends["high"] == (pytest.approx(3.975e9), pytest.approx(4.0125e9))


def test_search_needs_every_tone():
    with pytest.raises(MeasureError):
        div.search(lambda name, tones: {tones[0]: True})


def test_next_tone_walks_then_halves():
    assert div.next_tone(div.BELOW, (div.CENTRE, None)) == div.BELOW[0]
    assert div.next_tone(div.BELOW, (div.BELOW[2], None)) == div.BELOW[3]
    assert div.next_tone(div.ABOVE, (div.ABOVE[-1], None)) is None
    assert div.next_tone(div.ABOVE, (3.6e9, 4.8e9)) == pytest.approx(4.2e9)
    assert div.next_tone(div.BELOW, (1.0e9, 0.95e9)) is None


def test_bisection_closes_each_end():
    # low end: the divider works above 2.63 GHz
    bracket = (2.8e9, 2.6e9)
    while div.halves(bracket) is not None:
        point = div.halves(bracket)
        bracket = div.narrowed(bracket, point, point >= 2.63e9)
    assert bracket == (2.65e9, 2.6e9)
    # high end: the divider works below 3.71 GHz
    bracket = (3.6e9, 3.8e9)
    while div.halves(bracket) is not None:
        point = div.halves(bracket)
        bracket = div.narrowed(bracket, point, point <= 3.71e9)
    assert bracket == (3.7e9, 3.75e9)
    assert div.halves((4.6e9, None)) is None


def test_bisection_rejects_a_point_outside():
    with pytest.raises(MeasureError):
        div.narrowed((2.8e9, 2.6e9), 2.9e9, True)


def test_walks_run_out_from_the_centre_past_the_limits():
    assert div.BELOW[0] == 2.8e9 and div.ABOVE[0] == 3.6e9
    assert list(div.BELOW) == sorted(div.BELOW, reverse=True) and list(div.ABOVE) == sorted(div.ABOVE)
    assert div.BELOW[-1] == 0.3e9 and div.ABOVE[-1] == 7.2e9


# ------------------------------------------------------------------------------
# I-to-Q phase
# ------------------------------------------------------------------------------

def test_q_lagging_by_a_quarter_is_90_degrees():
    t, i = square(F_IN / 2, 20e-9, delay=50e-12)
    _, q = square(F_IN / 2, 20e-9, delay=50e-12 + 0.5 * T_IN)
    assert div.iq_degrees(t, i, q, 0.9, 2e-9) == pytest.approx(90, abs=0.05)


def test_swapped_and_late_phases():
    t, i = square(F_IN / 2, 20e-9, delay=50e-12)
    _, q = square(F_IN / 2, 20e-9, delay=50e-12 + 0.5 * T_IN)
    assert div.iq_degrees(t, q, i, 0.9, 2e-9) == pytest.approx(270, abs=0.05)
    _, late = square(F_IN / 2, 20e-9, delay=50e-12 + 0.5 * T_IN + 10e-12)
    assert div.iq_degrees(t, i, late, 0.9, 2e-9) == pytest.approx(90 + 10e-12 * F_IN / 2 * 360, abs=0.05)


def test_iq_phase_rejects_short_or_garbled_records():
    t, i = square(F_IN / 2, 20e-9)
    with pytest.raises(MeasureError):
        div.iq_degrees(t, i, i, 0.9, 15e-9)
    with pytest.raises(MeasureError):
        div.iq_degrees(t, i, np.full_like(t, np.nan), 0.9, 2e-9)
    with pytest.raises(MeasureError):
        div.iq_degrees(t, i, np.zeros_like(t), 0.9, 2e-9)


# ------------------------------------------------------------------------------
# Load source-gate voltage in each clock phase
# ------------------------------------------------------------------------------

def test_levels_follow_the_clock_halves():
    t = np.arange(0, 10e-9, STEP)
    clock = 0.5 * np.sin(2 * np.pi * F_IN * t)
    value = np.where(clock > 0, 1.5, 1.0) + 0.1 * np.sin(2 * np.pi * F_IN * t) ** 2
    high, low, high_peak, low_trough = div.phase_levels(t, clock, value, 1e-9)
    assert high == pytest.approx(1.55, abs=2e-3)
    assert low == pytest.approx(1.05, abs=2e-3)
    assert high_peak == pytest.approx(1.6, abs=2e-3)
    assert low_trough == pytest.approx(1.0, abs=2e-3)
    high, low, high_peak, low_trough = div.phase_levels(t, -clock, value, 1e-9)
    assert (high, low) == (pytest.approx(1.05, abs=2e-3), pytest.approx(1.55, abs=2e-3))
    assert (high_peak, low_trough) == (pytest.approx(1.1, abs=2e-3), pytest.approx(1.5, abs=2e-3))


def test_levels_take_the_worst_half_in_either_order():
    t = np.arange(0, 10e-9, STEP)
    clock = 0.5 * np.sin(2 * np.pi * F_IN * t)
    shape = np.where(clock > 0, 1.5, 1.0) + 0.1 * np.sin(2 * np.pi * F_IN * t) ** 2
    ramp = 0.02 * t / 10e-9
    _, _, peak_up, trough_up = div.phase_levels(t, clock, shape + ramp, 1e-9)
    _, _, peak_down, trough_down = div.phase_levels(t, clock, shape - ramp, 1e-9)
    # the first whole halves start near 1 ns and the last end near 10 ns
    assert peak_up == pytest.approx(1.6 + 0.002, abs=1.5e-3)
    assert trough_up == pytest.approx(1.0 + 0.02, abs=1.5e-3)
    assert peak_down == pytest.approx(1.6 - 0.02, abs=1.5e-3)
    assert trough_down == pytest.approx(1.0 - 0.002, abs=1.5e-3)


def test_levels_reject_short_or_garbled_records():
    t = np.arange(0, 1e-9, STEP)
    clock = np.sin(2 * np.pi * F_IN * t)
    with pytest.raises(MeasureError):
        div.phase_levels(t, clock, np.ones_like(t), 0.5e-9)
    with pytest.raises(MeasureError):
        div.phase_levels(t, clock, np.ones(t.size - 1), 0)
    with pytest.raises(MeasureError):
        div.phase_levels(t, np.where(t > 0.5e-9, np.nan, clock), np.ones_like(t), 0)


# ------------------------------------------------------------------------------
# Load gate probe and common mode
# ------------------------------------------------------------------------------

def test_probe_of_the_schematic():
    text = "\n".join((ROOT / "spice" / name).read_text() for name in ("scl_latch.sp", "div2.sp"))
    assert div.load_gate_probe(text) == "xdiv2.xmaster.gload"


def test_probe_of_an_extracted_divider():
    text = ".subckt div2 VDD VSS CKP CKN IB IP IN QP QN\nXM1 xmaster_gload VBP VSS VSS sky130_fd_pr__res_high_po\n.ends\n"
    assert div.load_gate_probe(text) == "xdiv2.xmaster_gload"


def test_probe_missing_fails():
    with pytest.raises(BenchError):
        div.load_gate_probe(".subckt div2 A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(BenchError):
        div.load_gate_probe(".subckt div2 A B\nXmaster A B scl_latch\n.ends\n.subckt scl_latch A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(BenchError):
        div.load_gate_probe(".subckt other A B\n.ends\n")


def test_common_mode_of_a_code_window():
    t = np.arange(0, 40e-9, 10e-12)
    middle = np.where(t < 20e-9, 0.8, 0.95)
    assert oscillator.common_mode(t, middle, 2, 8e-9, 12e-9) == pytest.approx(0.95)
    assert oscillator.common_mode(t, middle, 0, 8e-9, 12e-9) == pytest.approx(0.8)


# ------------------------------------------------------------------------------
# Swing of the held code
# ------------------------------------------------------------------------------

def levels(first, common=None):
    """Tail codes with swing 0.1 V a code and a margin that turns positive at code first."""
    entries = [(0.1 * (code + 1), 0.01 * (code - first) + 0.005) for code in range(8)]
    return [entry + (common + 0.01 * code,) for code, entry in enumerate(entries)] if common else entries


def test_lower_held_code_sets_the_swing():
    # here asserts first at 4 (holds 5), the other end at 2 (holds 3): the swing of code 3 here
    assert div.held_swing(levels(4, 0.9), levels(2)) == (5, 3, pytest.approx(0.4), pytest.approx(0.93))
    # the other way round: here holds 3, the other end 5
    assert div.held_swing(levels(2, 0.9), levels(4)) == (3, 5, pytest.approx(0.4), pytest.approx(0.93))
    # no positive margin leaves AMP at 7
    assert div.held_swing(levels(8, 0.9), levels(8)) == (7, 7, pytest.approx(0.8), pytest.approx(0.97))


def test_held_swing_needs_every_code():
    with pytest.raises(MeasureError):
        div.held_swing(levels(4, 0.9)[:7], levels(2))
    with pytest.raises(MeasureError):
        div.held_swing(levels(4), levels(2))
    with pytest.raises(MeasureError):
        div.held_swing(levels(4, 0.9), levels(2)[:7])
    with pytest.raises(MeasureError):
        div.held_swing(levels(4, 0.9), [(0.1,)] * 8)


# ------------------------------------------------------------------------------
# Staircase run
# ------------------------------------------------------------------------------

def test_staircase_run_covers_the_last_code():
    last_end = staircase.START_UP + 7 * staircase.DWELL
    assert last_end < staircase.stop_time() <= last_end + 3 * staircase.STEP
    body = staircase.staircase_body("amplitude", 1.8, 0.9, 125, True)
    assert "option temp=125" in body and "v(ckp) v(ckn)" in body
    assert f"tran {staircase.STEP}" in body
    assert "save v(tank) v(xamp.pk) v(xamp.ref)\n" in staircase.staircase_body("amplitude", 1.8, 0.9, None, False)
