# ==============================================================================
# test_characterise.py : block figures and the fitted model parameters
# ==============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from bench import characterise, measure, oscillator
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
# Oscillator runs
# ------------------------------------------------------------------------------

def test_band_schedule_holds_longer_where_a_bit_is_set():
    times = characterise.band_schedule([0, 1, 3, 2], 100 * NS, 12 * NS, 8 * NS, 2 * NS)
    assert np.ravel(times) / NS == pytest.approx([0, 100, 102, 102, 114, 116, 116, 128, 130, 130, 138, 140])


@pytest.mark.parametrize("first, second, hold", [(4, 12, 12), (12, 4, 8), (7, 8, 12), (8, 7, 12)])
def test_band_schedule_in_both_orders(first, second, hold):
    times = characterise.band_schedule([first, second], 50 * NS, 12 * NS, 8 * NS, 2 * NS)
    assert (times[1][1] - times[1][0]) / NS == pytest.approx(hold)


def test_gray_order_reads_every_band_once_and_changes_one_bit():
    order = characterise.BAND_ORDER
    assert sorted(order) == list(range(16))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


@pytest.mark.parametrize("codes, lead", [([], 100 * NS), ([0, 1, 0], 100 * NS), ([0, 1], 0.0)])
def test_unusable_band_schedules_fail(codes, lead):
    with pytest.raises(measure.MeasureError):
        characterise.band_schedule(codes, lead, 12 * NS, 8 * NS, 2 * NS)


def band_record(path, bands, times, volts):
    """A wrdata file of a tank at each band's frequency, VCTRL at volts[band] and no current."""
    t = np.arange(0, times[-1][2], 2 * PS)
    phase, tank, vctrl = 0.0, [], []
    for code, (change, _, end) in zip(bands, times):
        inside = (t >= change) & (t < end)
        frequency = bands[code]
        phase_here = phase + 2 * np.pi * frequency * (t[inside] - change)
        tank.append(0.4 * np.sin(phase_here))
        vctrl.append(np.full(inside.sum(), volts[code]))
        phase = phase_here[-1] + 2 * np.pi * frequency * 2 * PS
    tank, vctrl = np.concatenate(tank), np.concatenate(vctrl)
    t = t[:tank.size]
    np.savetxt(path, np.column_stack([t, tank, t, vctrl, t, np.zeros_like(t)]))


def test_readings_give_each_band_its_frequency_and_vctrl(tmp_path):
    bands = {0: 3.41e9, 1: 3.37e9, 3: 3.29e9}
    volts = {0: 0.89, 1: 0.895, 3: 0.9}
    times = characterise.band_schedule(list(bands), 20 * NS, 6 * NS, 4 * NS, 3 * NS)
    band_record(tmp_path / "bands.txt", bands, times, volts)
    found = characterise.readings(tmp_path / "bands.txt", list(bands), times)
    for code in bands:
        assert found[code][0] == pytest.approx(volts[code], abs=1e-6)
        assert found[code][1] == pytest.approx(bands[code], rel=1e-4)
        assert found[code][2] == pytest.approx(0.4, rel=1e-2)


def test_readings_of_a_short_or_garbled_record_fail(tmp_path):
    bands = {0: 3.41e9, 1: 3.37e9}
    times = characterise.band_schedule(list(bands), 20 * NS, 6 * NS, 4 * NS, 3 * NS)
    band_record(tmp_path / "bands.txt", bands, times, {0: 0.9, 1: 0.9})
    late = times[:1] + [(times[1][0], times[1][1], times[1][1] + 0.5 * NS)]
    with pytest.raises(measure.MeasureError):
        characterise.readings(tmp_path / "bands.txt", list(bands), late)
    (tmp_path / "bands.txt").write_text("0 0.1 0 0.9\n1e-12 garbled 1e-12 0.9\n")
    with pytest.raises(measure.MeasureError):
        characterise.readings(tmp_path / "bands.txt", list(bands), times)


def test_session_plan_walks_to_amp_bank_then_ramps_both_ways():
    end, walk, ramps = characterise.session_plan()
    assert characterise.BAND_ORDER[-1] == 8 and sorted(characterise.BAND_ORDER) == list(range(16))
    assert walk[0] == pytest.approx((0.0, end + characterise.TAIL_SETTLE, end + characterise.TAIL_SETTLE + 2 * NS))
    assert ramps[0][0] == pytest.approx(walk[-1][2])
    for (change, up_begin, up_end, down_begin, down_end), later in zip(ramps, ramps[1:] + [None]):
        assert up_begin - change == pytest.approx(characterise.RAMP_HOLD)
        assert (up_end - up_begin, down_begin - up_end, down_end - down_begin) == pytest.approx((30 * NS, 0, 30 * NS))
        if later:
            assert later[0] == pytest.approx(down_end)


def test_steps_hold_each_level_from_its_change():
    found = characterise.steps([0, 1.8, 1.8, 0], [0, 10 * NS, 20 * NS, 30 * NS], 0.1 * NS)
    assert np.ravel(found) == pytest.approx(np.ravel([(0, 0), (10 * NS, 0), (10.1 * NS, 1.8), (30 * NS, 1.8), (30.1 * NS, 0)]))
    for levels, changes in (([0, 1], [0]), ([0, 1], [1 * NS, 2 * NS]), ([0, 1, 0], [0, 2 * NS, 2 * NS])):
        with pytest.raises(measure.MeasureError):
            characterise.steps(levels, changes, 0.1 * NS)


@pytest.mark.parametrize("held, bits", [(4, (1.8, 0, 0)), (3, (0, 1.8, 1.8))])
def test_tail_holds_amp_code_after_the_staircase(held, bits):
    found = characterise.tail_points(1.8, held)
    for points, level in zip(found, bits):
        assert points[-1][1] == level
        assert points[-1][0] <= characterise.STAIRCASE + 0.1 * NS
    staircase = characterise.tail_points(1.8, None)
    assert [points[-1][1] for points in staircase] == [1.8, 1.8, 1.8]


def test_bank_leaves_amp_bank_after_the_staircase():
    end, walk, ramps = characterise.session_plan()
    bits = characterise.bank_points(1.8, [0, 7, 15])
    code = lambda when: sum(int(np.interp(when, *np.array(points).T) > 0.9) << (3 - k) for k, points in enumerate(bits))
    assert code(end - 1 * NS) == 8 and code(end + 1 * NS) == characterise.BAND_ORDER[0]
    for band, (_, begin, end_read) in zip(characterise.BAND_ORDER, walk):
        assert code(begin) == band and code(end_read - 0.1 * NS) == band
    for band, (_, up_begin, _, _, down_end) in zip([0, 7, 15], ramps):
        assert code(up_begin) == band and code(down_end - 0.1 * NS) == band


def test_switches_hold_the_filter_for_the_walk_alone():
    short, lifted = characterise.switch_points()
    end, walk, _ = characterise.session_plan()
    at = lambda points, when: np.interp(when, *np.array(points).T)
    for when, level in ((end - 1 * NS, 1), (walk[0][1], 0), (walk[-1][1], 0), (walk[-1][2] + 1 * NS, 1)):
        assert at(short, when) == level and at(lifted, when) == 1 - level


def two_way_record(path, bands, ramps, low, high):
    """Tank at 3.0 GHz plus 0.1 GHz a band, VCTRL up and down each band's ramps, 1 mA into VCTRL going up."""
    t = np.arange(0, ramps[-1][4] + 1 * NS, 2 * PS)
    frequency = np.full(t.size, 2.9e9)
    vctrl = np.full(t.size, low)
    current = np.zeros(t.size)
    for number, (change, up_begin, up_end, _, down_end) in enumerate(ramps):
        inside = t >= change
        frequency[inside] = 3.0e9 + 0.1e9 * number
        rising = (t >= up_begin) & (t < up_end)
        falling = (t >= up_end) & (t < down_end)
        vctrl[rising] = low + (high - low) * (t[rising] - up_begin) / (up_end - up_begin)
        vctrl[falling] = high - (high - low) * (t[falling] - up_end) / (down_end - up_end)
        current[rising], current[falling] = -1e-3, 1e-3
    phase = 2 * np.pi * np.cumsum(frequency) * 2 * PS
    np.savetxt(path, np.column_stack([t, 0.4 * np.sin(phase), t, vctrl, t, current]))


def test_ramp_readings_give_each_band_its_up_and_down_ramp(tmp_path):
    _, _, ramps = characterise.session_plan()
    two_way_record(tmp_path / "ramps.txt", [0, 6, 15], ramps, 0.25, 1.55)
    found = characterise.ramp_readings(tmp_path / "ramps.txt", [0, 6, 15], ramps)
    assert sorted(found) == [0, 6, 15]
    for number, band in enumerate([0, 6, 15]):
        up, down = found[band]
        assert np.median(up.frequency) == pytest.approx(3.0e9 + 0.1e9 * number, rel=1e-3)
        assert np.median(down.frequency) == pytest.approx(3.0e9 + 0.1e9 * number, rel=1e-3)
        assert np.all(np.diff(up.volts) > 0) and np.all(np.diff(down.volts) < 0)
        assert np.median(up.current) == pytest.approx(1e-3) and np.median(down.current) == pytest.approx(-1e-3)


def test_ramp_readings_without_their_record_fail(tmp_path):
    _, _, ramps = characterise.session_plan()
    with pytest.raises(measure.MeasureError):
        characterise.ramp_readings(tmp_path / "ramps.txt", [0, 6, 15], ramps)
    (tmp_path / "ramps.txt").write_text("0 0.1 0 0.9\n1e-12 garbled 1e-12 0.9\n")
    with pytest.raises(measure.MeasureError):
        characterise.ramp_readings(tmp_path / "ramps.txt", [0, 6, 15], ramps)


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


def ramp(band, growth=0.0, scale=1.0, drag=0.0):
    """An up and a down ramp of a band whose gates lag VCTRL by drag (V) on the way up and lead it on the way down."""
    volts = np.linspace(0.25, 1.55, 400)
    up = SimpleNamespace(volts=volts, frequency=tank(band, volts - drag, growth) * scale)
    down = SimpleNamespace(volts=volts[::-1], frequency=tank(band, volts[::-1] + drag, growth) * scale)
    return up, down


@pytest.mark.parametrize("growth", [0.0, 0.3])
def test_tuning_table_rebuilds_every_band(growth):
    at_reference = {band: tank(band, 0.9, growth) for band in range(16)}
    ramps = {band: ramp(band, growth) for band in (0, 7, 15)}
    table, error = fit.tuning_table(at_reference, ramps, GRID, 0.9)
    exact = np.array([tank(band, GRID, growth) for band in range(16)])
    assert error < 2e-4
    assert np.max(np.abs(table / exact - 1)) < 1e-3


def test_tuning_table_carries_each_band_from_where_it_was_read():
    volts = {band: 0.9 + 0.004 * (band % 5 - 2) for band in range(16)}
    at_reference = {band: tank(band, volts[band]) for band in range(16)}
    ramps = {band: ramp(band) for band in (0, 7, 15)}
    table, _ = fit.tuning_table(at_reference, ramps, GRID, 0.9, volts)
    exact = np.array([tank(band, GRID) for band in range(16)])
    assert np.max(np.abs(table / exact - 1)) < 5e-4

    # read as if every band sat at 0.9 V, the 8 mV spread shows
    table, _ = fit.tuning_table(at_reference, ramps, GRID, 0.9)
    assert np.max(np.abs(table / exact - 1)) > 3e-3


def test_tuning_table_needs_the_vctrl_of_every_band():
    at_reference = {band: tank(band, 0.9) for band in range(16)}
    ramps = {0: ramp(0), 7: ramp(7), 15: ramp(15)}
    with pytest.raises(BenchError):
        fit.tuning_table(at_reference, ramps, GRID, 0.9, {band: 0.9 for band in range(15)})


def test_tuning_fit_error_shows_a_band_that_does_not_follow():
    at_reference = {band: tank(band, 0.9) for band in range(16)}
    ramps = {0: ramp(0), 7: ramp(7), 15: ramp(15)}
    for part in ramps[7]:
        part.frequency = part.frequency * (1 + 0.01 * (part.volts - 0.9))
    _, error = fit.tuning_table(at_reference, ramps, GRID, 0.9)
    assert error == pytest.approx(0.006, rel=0.05)


def test_tuning_table_needs_every_band_and_three_ramps():
    at_reference = {band: tank(band, 0.9) for band in range(15)}
    with pytest.raises(BenchError):
        fit.tuning_table(at_reference, {0: ramp(0), 7: ramp(7), 15: ramp(15)}, GRID, 0.9)
    at_reference[15] = tank(15, 0.9)
    with pytest.raises(BenchError):
        fit.tuning_table(at_reference, {0: ramp(0), 15: ramp(15)}, GRID, 0.9)


@pytest.mark.parametrize("drag", [0.02, -0.02])
def test_tuning_table_takes_the_drag_out(drag):
    at_reference = {band: tank(band, 0.9) for band in range(16)}
    ramps = {band: ramp(band, drag=drag) for band in (0, 7, 15)}
    table, error = fit.tuning_table(at_reference, ramps, GRID, 0.9)
    exact = np.array([tank(band, GRID) for band in range(16)])
    assert error < 1e-3
    assert np.max(np.abs(table / exact - 1)) < 1e-3
    gain = np.diff(table[7]) / np.diff(exact[7])
    assert np.max(np.abs(gain - 1)) < 0.02

    # the up ramps alone read the gain 12 to 15 % off
    ups = {band: (pair[0], pair[0]) for band, pair in ramps.items()}
    with pytest.raises(BenchError):
        fit.tuning_table(at_reference, ups, GRID, 0.9)
    up = fit.frequency_at(ramps[7][0], 0.9)
    assert (up / tank(7, 0.9) - 1) * np.sign(drag) < -2e-3
    assert fit.both_ways_at(ramps[7], 0.9) == pytest.approx(tank(7, 0.9), rel=2e-4)


def test_tuning_table_without_a_down_ramp_fails():
    at_reference = {band: tank(band, 0.9) for band in range(16)}
    ramps = {band: ramp(band) for band in (0, 7, 15)}
    for broken in ((ramps[7][0], None), (ramps[7][0],), ramps[7][0], (ramps[7][1], ramps[7][0])):
        with pytest.raises(BenchError):
            fit.tuning_table(at_reference, {**ramps, 7: broken}, GRID, 0.9)


def test_frequency_off_the_ramp_fails():
    with pytest.raises(measure.MeasureError):
        fit.frequency_at(ramp(3)[0], 1.7)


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


def test_kicked_swaps_the_tank_ic_for_the_kick():
    circuit = oscillator.oscillator_circuit(1.8, 0.9, 4, 8)
    found = characterise.kicked(circuit)
    assert ".ic v(ckp)" not in found and found.count("Istart  ckn ckp pulse(") == 1
    assert found.replace(characterise.tank_kick(), "") == characterise.TANK_IC.sub("", circuit)
    assert characterise.tank_kick("xtop.").startswith("Istart  xtop.ckn xtop.ckp ")


def test_kicked_keeps_the_reference_nodeset():
    found = characterise.kicked(oscillator.oscillator_circuit(1.8, 0.9, 4, 8))
    assert found.count(f".nodeset v(xvco.ia)={oscillator.IA_NODESET}") == 1


def test_kicked_fails_without_a_tank_ic():
    circuit = oscillator.oscillator_circuit(1.8, 0.9, 4, 8)
    with pytest.raises(BenchError):
        characterise.kicked(characterise.kicked(circuit))
