# ==============================================================================
# test_characterise.py : block figures and the fitted model parameters
# ==============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from bench import characterise, measure
from bench.deck import BenchError
from model import fit

NS, PS = 1e-9, 1e-12


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def admittance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


@pytest.mark.parametrize("r, c1, c2", [(12e3, 30e-12, 0.5e-12), (4e3, 30e-12, 0.5e-12), (24e3, 15e-12, 1e-12)])
def test_filter_elements_come_back(r, c1, c2):
    frequency = np.logspace(3, 10, 71)
    found = characterise.filter_elements(frequency, admittance(frequency, r, c1, c2))
    assert found == pytest.approx((r, c1, c2), rel=2e-3)


def test_filter_of_a_resistor_fails():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(BenchError):
        characterise.filter_elements(frequency, np.full(frequency.size, 1e-4 + 0j))
    with pytest.raises(BenchError):
        characterise.filter_elements(frequency[:2], admittance(frequency[:2], 12e3, 30e-12, 0.5e-12))


# ------------------------------------------------------------------------------
# Pump sweeps and pulses
# ------------------------------------------------------------------------------

def test_dc_currents_hold_the_grid(tmp_path):
    grid = np.array([0.3, 0.4, 0.5])
    path = tmp_path / "pump.txt"
    path.write_text("0.3 2.0e-4\n0.4 1.9e-4\n0.5 1.8e-4\n")
    assert characterise.dc_currents(path, grid) == pytest.approx([2.0e-4, 1.9e-4, 1.8e-4])
    with pytest.raises(BenchError):
        characterise.dc_currents(path, np.array([0.3, 0.4, 0.6]))
    path.write_text("0.3 2.0e-4\n0.4 garbled\n0.5 1.8e-4\n")
    with pytest.raises(measure.MeasureError):
        characterise.dc_currents(path, grid)


def test_pulse_widths_after_the_start():
    times = np.array([0, 1, 1.1, 1.5, 1.6, 11, 11.1, 11.4, 11.5, 20]) * NS
    volts = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    assert characterise.pulse_widths(times, volts, 0.9, 5 * NS) == pytest.approx([0.4 * NS])
    assert characterise.pulse_widths(times, volts, 0.9, 0) == pytest.approx([0.5 * NS, 0.4 * NS])
    with pytest.raises(measure.MeasureError):
        characterise.pulse_widths(times, volts, 0.9, 15 * NS)


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

def divider_edges(delays):
    """Edges of a tank at 3.2 GHz, its divide-by-2 and a divide-by-2 after it, with stage delays."""
    period = 1 / 3.2e9
    tank = np.arange(0, 40) * period
    half = tank[::2] + delays[0]
    second = half[::2] + delays[1]
    return [(tank, tank + period / 2), (half, half + period), (second, second + 2 * period)]


def test_chain_delay_adds_the_stages():
    stages = divider_edges([60 * PS, 250 * PS])
    assert characterise.chain_delay(stages, ["rise", "rise", "rise"]) == pytest.approx(310 * PS)


def test_chain_delay_follows_the_named_edge():
    # the second stage follows its input's rising edge, not the falling one 312 ps later
    stages = divider_edges([60 * PS, 400 * PS])
    assert characterise.chain_delay(stages, ["rise", "rise", "rise"]) == pytest.approx(460 * PS)
    assert characterise.chain_delay(stages, ["rise", "any", "rise"]) == pytest.approx(400 * PS - 312.5 * PS + 60 * PS)


def test_chain_without_edges_fails():
    stages = divider_edges([60 * PS, 250 * PS])
    with pytest.raises(measure.MeasureError):
        characterise.chain_delay(stages, ["rise", "rise", "rise"], start=1)
    with pytest.raises(measure.MeasureError):
        characterise.chain_delay(stages, ["rise", "rise"])


# ------------------------------------------------------------------------------
# Amplitude code and detector level
# ------------------------------------------------------------------------------

SWINGS = [0.34, 0.52, 0.69, 0.84, 0.97, 1.08, 1.18, 1.26]


def levels(slope=1.0, threshold=0.9):
    """(swing, OK level, detector margin) with a margin proportional to the swing's excess."""
    return [(swing, 1.8 if swing > threshold else 0.0, slope * (swing - threshold)) for swing in SWINGS]


@pytest.mark.parametrize("slope", [0.3, 1.0])
def test_threshold_is_where_the_margin_crosses_zero(slope):
    assert fit.ok_threshold(levels(slope, 0.9)) == pytest.approx(0.9)
    assert fit.ok_threshold(levels(slope, 0.6)) == pytest.approx(0.6)


def test_threshold_above_every_code_is_carried_on():
    assert fit.ok_threshold(levels(1.0, 1.4)) == pytest.approx(1.4)


@pytest.mark.parametrize("found", [
    levels(1.0, 0.2),
    [(swing, 0, margin if code != 6 else -0.01) for code, (swing, _, margin) in enumerate(levels())],
    [(swing, 0, margin) for swing, (_, _, margin) in zip(SWINGS[::-1], levels())],
    levels()[:6],
    [(swing, 0, float("nan")) for swing in SWINGS],
])
def test_unusable_amplitude_sweeps_fail(found):
    with pytest.raises(BenchError):
        fit.ok_threshold(found)


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def test_band_nearest_target():
    assert fit.nearest_band({0: 3.40e9, 1: 3.30e9, 2: 3.21e9, 3: 3.12e9}, 3.2e9) == 2


@pytest.mark.parametrize("first, second", [(3.19e9, 3.23e9), (3.23e9, 3.19e9)])
def test_band_choice_in_both_orders(first, second):
    bands = {5: first, 6: second}
    assert bands[fit.nearest_band(bands, 3.2e9)] == 3.19e9


def test_band_tie_goes_to_the_lower_code():
    assert fit.nearest_band({7: 3.225e9, 8: 3.175e9}, 3.2e9) == 7


def test_band_choice_of_nothing_fails():
    with pytest.raises(BenchError):
        fit.nearest_band({}, 3.2e9)


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

GRID = np.round(np.arange(0.3, 1.5001, 0.1), 3)
L = 2e-9


def tank(band, volts, growth=0.0):
    """Frequency of a tank whose varactor share grows with the bank's capacitance."""
    bank = 0.6e-12 - 0.04e-12 * band
    varactor = (0.4e-12 - 0.3e-12 * np.tanh(3 * (volts - 0.9))) * (1 + growth * bank / 0.6e-12)
    return 1 / (2 * np.pi * np.sqrt(L * (0.5e-12 + bank + varactor)))


def ramp(band, growth=0.0, scale=1.0):
    volts = np.linspace(0.25, 1.55, 400)
    return SimpleNamespace(volts=volts, frequency=tank(band, volts, growth) * scale)


@pytest.mark.parametrize("growth", [0.0, 0.3])
def test_tuning_table_rebuilds_every_band(growth):
    at_reference = {band: tank(band, 0.9, growth) for band in range(16)}
    ramps = {band: ramp(band, growth) for band in (0, 7, 15)}
    table, error = fit.tuning_table(at_reference, ramps, GRID, 0.9)
    exact = np.array([tank(band, GRID, growth) for band in range(16)])
    assert error < 2e-4
    assert np.max(np.abs(table / exact - 1)) < 1e-3


def test_tuning_fit_error_shows_a_band_that_does_not_follow():
    at_reference = {band: tank(band, 0.9) for band in range(16)}
    ramps = {0: ramp(0), 7: ramp(7), 15: ramp(15)}
    ramps[7].frequency = ramps[7].frequency * (1 + 0.01 * (ramps[7].volts - 0.9))
    _, error = fit.tuning_table(at_reference, ramps, GRID, 0.9)
    assert error == pytest.approx(0.006, rel=0.05)


def test_tuning_table_needs_every_band_and_three_ramps():
    at_reference = {band: tank(band, 0.9) for band in range(15)}
    with pytest.raises(BenchError):
        fit.tuning_table(at_reference, {0: ramp(0), 7: ramp(7), 15: ramp(15)}, GRID, 0.9)
    at_reference[15] = tank(15, 0.9)
    with pytest.raises(BenchError):
        fit.tuning_table(at_reference, {0: ramp(0), 15: ramp(15)}, GRID, 0.9)


def test_frequency_off_the_ramp_fails():
    with pytest.raises(measure.MeasureError):
        fit.frequency_at(ramp(3), 1.7)


def test_ramped_bands_keep_a_middle_check():
    assert fit.ramped_bands(7) == [0, 7, 15]
    assert fit.ramped_bands(0) == [0, 8, 15]
    assert fit.ramped_bands(15) == [0, 8, 15]


def test_capacitance_table_must_be_positive():
    def capacitance(up, down, volts):
        return 1e-12 - volts * 1e-12
    with pytest.raises(BenchError):
        fit.capacitance_table(None, None, GRID, capacitance)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_reads_back(tmp_path):
    found = {"vdd": 1.8, "nv": 13, "f_0_0": 3.340756843e9, "c2_f": 7.81e-13}
    path = tmp_path / "model.params"
    fit.write(path, found, ["corner tt", "run here"])
    text = path.read_text().splitlines()
    assert text[0] == "# corner tt" and text[2].split() == ["vdd", "1.8"]
    assert fit.read(path) == pytest.approx(found, rel=1e-9)


@pytest.mark.parametrize("text", ["vdd\n", "vdd 1.8 V\n", "vdd one\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text("# corner tt\n" + text)
    with pytest.raises(BenchError):
        fit.read(path)


def test_committed_parameters_are_complete():
    from model import loop
    path = "tests/cases/model_tt.params"
    assert open(path).readline().startswith("# generated by bench/characterise.py")
    found = fit.read(path)
    loop.plant(found)
    for name in ["ok_v", "pin_i", "pfd_reset_s", "div_delay_s"] + [f"swing_{code}" for code in range(8)] + \
            [f"swing_band_{band}" for band in range(16)]:
        assert found[name] > 0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        fit.read(tmp_path / "none.params")
