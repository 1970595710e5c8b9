# ==============================================================================
# test_model_loop.py : linear loop, lock points and the worst margin
# ==============================================================================

import math

import numpy as np
import pytest

from bench.deck import BenchError
from model import fit, loop

# ------------------------------------------------------------------------------
# Textbook loop
# ------------------------------------------------------------------------------
# C1 = 20 C2 and the zero at the crossover over sqrt(21) give the greatest margin,
# atan(sqrt(21)) - atan(1 / sqrt(21)) = 65.380 deg, and KVCO is chosen so that
# |G| = Icp KVCO |1 + j b| / (N omega^2 (C1 + C2) |1 + j b / 21|) is one at 2 MHz.

C1, C2, ICP = 30e-12, 1.5e-12, 200e-6
OMEGA = 2 * math.pi * 2e6
B = math.sqrt(21)
R = B / (OMEGA * C1)
KVCO = 32 * OMEGA ** 2 * (C1 + C2) * abs(1 + 1j * B / 21) / abs(1 + 1j * B) / ICP
MARGIN = 65.380


def test_textbook_margin_and_crossover():
    bandwidth, phase = loop.margin(ICP, KVCO, R, C1, C2)
    assert bandwidth == pytest.approx(2e6, rel=1e-4)
    assert phase == pytest.approx(MARGIN, abs=0.01)
    assert math.degrees(math.atan(B) - math.atan(B / (1 + C1 / C2))) == pytest.approx(MARGIN, abs=0.01)


@pytest.mark.parametrize("icp, kvco", [(2 * ICP, KVCO), (ICP, 2 * KVCO), (ICP / 2, KVCO), (ICP, KVCO / 2)])
def test_a_factor_of_two_in_gain_moves_both_figures(icp, kvco):
    bandwidth, phase = loop.margin(icp, kvco, R, C1, C2)
    assert abs(bandwidth / 2e6 - 1) > 0.3
    assert abs(phase - MARGIN) > 3


def test_sampling_delay_costs_its_phase_at_the_crossover():
    # half of a 10 ns reference period at 2 MHz is 3.6 deg
    bandwidth, phase = loop.margin(ICP, KVCO, R, C1, C2, delay=5e-9)
    assert bandwidth == pytest.approx(2e6, rel=1e-4)
    assert phase == pytest.approx(MARGIN - 3.6, abs=0.01)


@pytest.mark.parametrize("name", ["icp", "kvco", "r", "c1", "c2"])
def test_a_missing_element_fails(name):
    given = {"icp": ICP, "kvco": KVCO, "r": R, "c1": C1, "c2": C2}
    given[name] = 0.0
    with pytest.raises(BenchError):
        loop.margin(**given)
    given[name] = float("nan")
    with pytest.raises(BenchError):
        loop.margin(**given)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    entries = [(2.0e6, 61.0, "a"), (1.5e6, 54.0, "b"), (2.5e6, 58.0, "c")][::order]
    assert loop.worst(entries)[2] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        loop.worst([])


# ------------------------------------------------------------------------------
# Plant from a parameter file
# ------------------------------------------------------------------------------

def synthetic(kvco=KVCO, icp=ICP):
    """Parameters of straight tuning lines 50 MHz apart with the textbook elements."""
    grid = np.linspace(0.3, 1.5, 13)
    params = {"vdd": 1.8, "vpin": 0.9, "nv": 13, "r_ohm": R, "c1_f": C1, "c2_f": C2 / 2, "div_delay_s": 0.0}
    for k, volts in enumerate(grid):
        params[f"vctrl_{k}"] = volts
        params[f"cvar_{k}"] = C2 / 2
        params[f"iup_{k}"] = icp * 1.05
        params[f"idn_{k}"] = icp * 0.95
        for band in range(16):
            params[f"f_{band}_{k}"] = 3.575e9 - 50e6 * band + kvco * (volts - 0.9)
    return params


def test_lock_points_follow_the_band_choice():
    found = loop.plant(synthetic())
    # 3.2 GHz is band 7.5 at VPIN: the tie goes to the lower code, which reaches it 25 MHz above
    band, volts = loop.lock_point(found, 100e6)
    assert band == 7
    assert volts == pytest.approx(0.9 - 25e6 / KVCO, abs=1e-6)
    band, volts = loop.lock_point(found, 97.5e6)
    assert band == 9 and volts == pytest.approx(0.9 - 5e6 / KVCO, abs=1e-6)


def test_summary_uses_the_mean_pump_current_and_the_whole_c2():
    found = loop.summary(synthetic(), references=(100e6,))
    bandwidth, phase = found["worst"][:2]
    expected = loop.margin(ICP, KVCO, R, C1, C2, delay=5e-9)
    assert bandwidth == pytest.approx(expected[0], rel=1e-3)
    assert phase == pytest.approx(expected[1], abs=0.05)


def test_window_margin_is_the_least_over_the_window():
    # the gain rises from half the textbook value at 0.45 V to the whole at 1.35 V
    params = synthetic()
    for k in range(13):
        volts = params[f"vctrl_{k}"]
        bend = 0.25 * ((volts - 0.45) ** 2 - 0.45 ** 2) / 0.9
        for band in range(16):
            params[f"f_{band}_{k}"] = 3.575e9 - 50e6 * band + KVCO * (0.5 * (volts - 0.9) + bend)
    found = loop.summary(params, references=(100e6,))
    assert found["window"][1] < found["worst"][1] - 1
    assert found["window"][4] == pytest.approx(0.45, abs=0.006)


@pytest.mark.parametrize("change", [
    {"nv": 4}, {"nv": 13.5}, {"vctrl_3": 0.1}, {"f_5_2": float("nan")}, {"idn_0": -1e-6}, {"cvar_12": 0.0},
])
def test_garbled_parameters_fail(change):
    params = synthetic()
    params.update(change)
    with pytest.raises(BenchError):
        loop.plant(params)


def test_a_missing_parameter_fails():
    params = synthetic()
    del params["c1_f"]
    with pytest.raises(BenchError):
        loop.plant(params)


def test_a_grid_short_of_the_window_fails():
    params = synthetic()
    params["vctrl_12"] = 1.3
    params["vctrl_11"] = 1.29
    with pytest.raises(BenchError):
        loop.plant(params)


def test_a_target_out_of_reach_fails():
    params = synthetic(kvco=10e6)
    with pytest.raises(BenchError):
        loop.lock_point(loop.plant(params), 100e6)


def test_committed_parameters_read_back():
    params = fit.read("tests/cases/model_tt.params")
    found = loop.summary(params)
    assert 40 < found["worst"][1] < 80
    assert 0.5e6 < found["central"][0] < 5e6


def test_a_band_that_turns_down_locks_on_its_rising_part_and_fails_the_window():
    params = synthetic()
    for k in range(13):
        volts = params[f"vctrl_{k}"]
        for band in range(16):
            params[f"f_{band}_{k}"] = 3.575e9 - 50e6 * band + KVCO * (volts - 0.9) - 2 * KVCO * max(volts - 1.2, 0)
    found = loop.plant(params)
    band, volts = loop.lock_point(found, 100e6)
    assert band == 7 and volts == pytest.approx(0.9 - 25e6 / KVCO, abs=1e-6)
    summary = loop.summary(params, references=(100e6,))
    assert summary["window"][1] < 0
    assert summary["window"][4] > 1.2
    assert summary["worst"][1] > 55
