# ==============================================================================
# test_vco_gain.py : known answers for the varactor design decks
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BLOCKS = Path(__file__).resolve().parent.parent / "bench" / "blocks"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BLOCKS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco_gain = load("vco_gain")
varactor_cv = load("varactor_cv")
FREQUENCY = 3.2e9
SWING = 0.45


def drive(capacitance, begin=40e-9, cycles=20, leak=0.0):
    t = np.arange(begin, begin + cycles / FREQUENCY, 2e-12)
    omega = 2 * np.pi * FREQUENCY
    return t, capacitance * SWING * omega * np.cos(omega * t) + leak * np.sin(omega * t)


# ------------------------------------------------------------------------------
# Capacitance from the fundamental current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("farads", [200e-15, 400e-15])
def test_capacitance_of_a_known_current(farads):
    t, current = drive(farads)
    assert varactor_cv.capacitance(t, current, FREQUENCY, SWING, 40e-9) == pytest.approx(farads, rel=1e-3)


def test_a_loss_current_in_phase_with_the_drive_is_left_out():
    t, current = drive(300e-15, leak=5e-3)
    assert varactor_cv.capacitance(t, current, FREQUENCY, SWING, 40e-9) == pytest.approx(300e-15, rel=1e-3)


def test_a_reversed_current_reads_negative():
    t, current = drive(300e-15)
    assert varactor_cv.capacitance(t, -current, FREQUENCY, SWING, 40e-9) == pytest.approx(-300e-15, rel=1e-3)


def test_twice_the_swing_halves_the_reading():
    t, current = drive(300e-15)
    assert varactor_cv.capacitance(t, current, FREQUENCY, 2 * SWING, 40e-9) == pytest.approx(150e-15, rel=1e-3)


def test_a_garbled_current_fails():
    t, current = drive(300e-15)
    current[10] = np.nan
    with pytest.raises(varactor_cv.measure.MeasureError):
        varactor_cv.capacitance(t, current, FREQUENCY, SWING, 40e-9)
    with pytest.raises(varactor_cv.measure.MeasureError):
        varactor_cv.capacitance(t, current[:-5], FREQUENCY, SWING, 40e-9)


def test_less_than_a_cycle_fails():
    t, current = drive(300e-15, cycles=0.5)
    with pytest.raises(varactor_cv.measure.MeasureError):
        varactor_cv.capacitance(t, current, FREQUENCY, SWING, 40e-9)


# ------------------------------------------------------------------------------
# Least and most gain of a band
# ------------------------------------------------------------------------------

def test_band_figures_of_a_known_curve():
    points = np.array([0.45, 0.50, 0.55, 0.60])
    table = 3.0e9 + np.array([0.0, 10e6, 25e6, 30e6])
    low, low_at, high, high_at = vco_gain.band_figures(points, table)
    assert low == pytest.approx(100e6)
    assert low_at == pytest.approx(0.575)
    assert high == pytest.approx(300e6)
    assert high_at == pytest.approx(0.525)


def test_band_figures_in_the_other_order():
    points = np.array([0.45, 0.50, 0.55, 0.60])
    table = 3.0e9 + np.array([0.0, 15e6, 20e6, 30e6])
    low, low_at, high, high_at = vco_gain.band_figures(points, table)
    assert (low, low_at, high, high_at) == pytest.approx((100e6, 0.525, 300e6, 0.475))


def test_band_figures_of_a_short_table_fail():
    with pytest.raises(Exception):
        vco_gain.band_figures(np.array([0.45, 0.50, 0.55]), np.array([3.0e9, 3.01e9]))


def test_a_cell_that_is_not_in_the_circuit_cannot_be_swapped(tmp_path):
    other = tmp_path / "vco.sp"
    other.write_text("* another vco\n")
    with pytest.raises(vco_gain.measure.MeasureError):
        vco_gain.swapped("* no cells here\n", "vco", other)
    assert vco_gain.swapped("text", "vco", None) == "text"
