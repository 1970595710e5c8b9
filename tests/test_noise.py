# ==============================================================================
# test_noise.py : jitter integration, loop shaping, ISF and raw-file reading
# ==============================================================================

import numpy as np
import pytest

from bench import noise as bench
from bench.deck import BenchError
from model import noise

LOOP = noise.Loop(icp=200e-6, kvco=200e6, r=12e3, c1=30e-12, c2=1.9e-12, delay=5.7e-9)
CARRIER = 3.2e9


# ------------------------------------------------------------------------------
# Integration and jitter
# ------------------------------------------------------------------------------

def test_flat_spectrum_gives_textbook_jitter():
    frequency = noise.offsets(points=7)
    flat = np.full_like(frequency, 1e-14)
    expected = np.sqrt(1e-14 * (noise.F_HIGH - noise.F_LOW)) / (2 * np.pi * 1.6e9)
    assert noise.jitter(frequency, flat, 1.6e9) == pytest.approx(expected, rel=1e-9)


def test_falling_spectrum_integrates_exactly_on_a_coarse_grid():
    frequency = noise.offsets(points=5)
    for power, exact in ((2, 1e-2 * (1 / noise.F_LOW - 1 / noise.F_HIGH)),
                         (1, 1e-2 * np.log(noise.F_HIGH / noise.F_LOW))):
        assert noise.integrate(frequency, 1e-2 / frequency ** power) == pytest.approx(exact, rel=1e-9)


def test_divide_by_two_is_six_db_and_keeps_the_jitter_in_seconds():
    frequency = noise.offsets()
    spectrum = 1e-6 / frequency ** 2
    assert noise.dbc(spectrum)[0] - noise.dbc(noise.divided(spectrum))[0] == pytest.approx(20 * np.log10(2))
    at_vco = noise.jitter(frequency, spectrum, CARRIER)
    total, shares = noise.budget(frequency, {"a": spectrum}, CARRIER)
    assert total == pytest.approx(at_vco) and shares["a"] == pytest.approx(at_vco)


def test_sources_add_in_power():
    frequency = noise.offsets()
    one, two = np.full_like(frequency, 1e-14), np.full_like(frequency, 4e-14)
    total, shares = noise.budget(frequency, {"one": one, "two": two}, CARRIER)
    assert total == pytest.approx(np.hypot(shares["one"], shares["two"]))
    assert shares["two"] == pytest.approx(2 * shares["one"])


@pytest.mark.parametrize("frequency, spectrum", [
    ([1e4, 1e5], [1e-12]),
    ([1e5, 1e4], [1e-12, 1e-12]),
    ([1e4, 1e5], [1e-12, -1e-12]),
    ([1e4, 1e5], [1e-12, np.nan]),
])
def test_garbled_spectrum_fails(frequency, spectrum):
    with pytest.raises(BenchError):
        noise.integrate(frequency, spectrum)


def test_no_source_fails():
    with pytest.raises(BenchError):
        noise.budget(noise.offsets(), {}, CARRIER)


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def test_low_pass_passes_dc_and_cuts_far_out():
    near, far = LOOP.low_pass(np.array([1e3, 1e9]))
    assert near == pytest.approx(1, abs=1e-4)
    assert far < 1e-6


def test_high_pass_cuts_dc_and_passes_far_out():
    near, far = LOOP.high_pass(np.array([1e3, 1e9]))
    assert near < 1e-8
    assert far == pytest.approx(1, abs=1e-3)


def test_pump_current_reaches_the_vco_as_two_pi_n_over_icp():
    current = 1e-22
    phase = noise.pump_current(np.array([1e3]), np.array([current]), LOOP)[0]
    assert phase == pytest.approx(current * (2 * np.pi * 32 / 200e-6) ** 2, rel=1e-3)


def test_reference_floor_times_n_squared_in_band():
    phase = noise.reference(np.array([1e3]), LOOP)[0]
    assert noise.dbc(phase) == pytest.approx(-150 + 20 * np.log10(32), abs=1e-3)


def test_pump_share_follows_the_on_time():
    assert noise.pump_average(1.0, 0.0, 1e-9, 10e-9) == pytest.approx(0.1)
    assert noise.pump_average(0.0, 1.0, 1e-9, 10e-9) == pytest.approx(0.9)
    for width in (0.0, 10e-9, -1e-9):
        with pytest.raises(BenchError):
            noise.pump_average(1.0, 0.0, width, 10e-9)


def test_loop_with_no_gain_fails():
    with pytest.raises(BenchError):
        noise.pump_current(np.array([1e3]), np.array([1e-22]),
                           noise.Loop(0.0, 200e6, 12e3, 30e-12, 1.9e-12, 5.7e-9))


# ------------------------------------------------------------------------------
# VCO sources
# ------------------------------------------------------------------------------

def test_white_vco_noise_is_hajimiri_for_a_flat_isf():
    gamma, q_max, current = 0.5, 1e-12, 1e-22
    frequency = np.array([1e6])
    phase = noise.vco_white(frequency, np.full(16, gamma / q_max), np.full(16, current))[0]
    assert phase / 2 == pytest.approx(gamma ** 2 * current / (8 * np.pi ** 2 * 1e12 * q_max ** 2))


def test_white_vco_noise_weights_the_isf_where_the_noise_is():
    phases = np.arange(16) / 16
    gamma = np.where(phases < 0.5, 1.0, 0.0)
    loud_where_sensitive = noise.vco_white(1e6, gamma, np.where(phases < 0.5, 1.0, 0.0))
    loud_elsewhere = noise.vco_white(1e6, gamma, np.where(phases < 0.5, 0.0, 1.0))
    assert loud_where_sensitive > 0 and loud_elsewhere == 0


def test_modulation_noise_falls_as_one_over_f_squared():
    phase = noise.vco_modulation(np.array([1e5, 1e6]), 1e9, np.array([1e-20, 1e-20]))
    assert phase[0] == pytest.approx(1e18 * 1e-20 / 1e10)
    assert phase[0] / phase[1] == pytest.approx(100)


def type_two(icp=100e-6, kvco=100e6, r=20e3, c1=100e-12):
    """A loop with no C2 and no delay: 1 / (1 + G) = s^2 / (s^2 + 2 zeta wn s + wn^2), with its fn and zeta."""
    loop = noise.Loop(icp, kvco, r, c1, 1e-20, 0.0)
    omega = np.sqrt(icp * kvco / (loop.divide * c1))
    return loop, omega / (2 * np.pi), r / 2 * np.sqrt(icp * kvco * c1 / loop.divide)


def test_white_gate_noise_through_a_type_two_loop_has_a_closed_form():
    # (K / f)^2 S_v times f^4 / ((fn^2 - f^2)^2 + (2 zeta fn f)^2) integrates to K^2 S_v pi / (4 zeta fn)
    loop, natural, zeta = type_two()
    gain, density = 150e6, (20e-9) ** 2
    frequency = noise.offsets(points=2000)
    phase = noise.gate_level(frequency, gain, np.full_like(frequency, density), loop)
    expected = np.sqrt(gain ** 2 * density * np.pi / (4 * zeta * natural)) / (2 * np.pi * CARRIER)
    assert 1e5 < natural < 1e6 and 0.5 < zeta < 2
    assert noise.jitter(frequency, phase, CARRIER) == pytest.approx(expected, rel=0.02)


def test_gate_noise_follows_its_gain_and_is_cut_inside_the_loop():
    loop, natural, _ = type_two()
    frequency = noise.offsets()
    flat = np.full_like(frequency, 1e-16)
    one, two = (noise.jitter(frequency, noise.gate_level(frequency, gain, flat, loop), CARRIER)
                for gain in (100e6, 200e6))
    assert two == pytest.approx(2 * one, rel=1e-9)
    free = noise.vco_modulation(frequency, 100e6, flat)
    shaped = noise.gate_level(frequency, 100e6, flat, loop)
    assert shaped[0] < 1e-3 * free[0] and shaped[-1] == pytest.approx(free[-1], rel=0.01)


@pytest.mark.parametrize("gain, density", [
    (np.nan, np.full(400, 1e-16)),
    (1e8, np.full(399, 1e-16)),
    (1e8, np.full(400, -1e-16)),
    (1e8, np.where(np.arange(400) == 7, np.nan, 1e-16)),
])
def test_garbled_gate_noise_fails(gain, density):
    with pytest.raises(BenchError):
        noise.gate_level(noise.offsets(), gain, density, LOOP)


# ------------------------------------------------------------------------------
# ISF from kicks
# ------------------------------------------------------------------------------

PERIOD = 312.5e-12


def kicked_edges(kicks, shifts, count=400):
    """Edges of an oscillator whose phase jumps by shifts[k] (rad) at kicks[k]."""
    edges = np.arange(count) * PERIOD + 5e-12
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] -= shift / (2 * np.pi) * PERIOD
    return edges


def test_kick_response_reads_a_known_advance():
    kick = 20.25 * PERIOD + 5e-12
    edges = kicked_edges([kick], [0.02])
    phase, shift = noise.kick_response(edges, kick)
    assert phase == pytest.approx(0.25, abs=1e-6)
    assert shift == pytest.approx(0.02, rel=1e-6)


def test_kick_response_sign_of_a_delay():
    kick = 20.75 * PERIOD + 5e-12
    _, shift = noise.kick_response(kicked_edges([kick], [-0.01]), kick)
    assert shift == pytest.approx(-0.01, rel=1e-6)


def test_isf_from_a_known_sine_response():
    charge = 20e-15
    phases = (np.arange(24) + 0.5) / 24
    shifts = 0.01 * np.sin(2 * np.pi * phases) + 0.002
    # each kick lands at its phase of the edges as earlier kicks left them
    moved = np.concatenate([[0.0], np.cumsum(shifts)[:-1]]) / (2 * np.pi) * PERIOD
    kicks = (np.arange(24) * 32 + 10 + phases) * PERIOD + 5e-12 - moved
    found_phases, gamma = noise.sensitivity(kicked_edges(kicks, shifts, 820), kicks, charge)
    assert found_phases == pytest.approx(phases, abs=1e-6)
    assert gamma == pytest.approx(shifts / charge, rel=1e-5)


def test_isf_needs_edges_round_each_kick():
    kick = 3 * PERIOD
    with pytest.raises(BenchError):
        noise.kick_response(kicked_edges([kick], [0.01], 40), kick)
    with pytest.raises(BenchError):
        noise.sensitivity(kicked_edges([], [], 400), [100 * PERIOD] * 4, 20e-15)


def test_periodic_interpolation_wraps():
    assert noise.periodic([0.0, 0.5], [0.0, 2.0], 0.75) == pytest.approx(1.0)
    assert noise.periodic([0.0, 0.5], [0.0, 2.0], 1.25) == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Bench helpers
# ------------------------------------------------------------------------------

RAW = """Title: * pump noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt\tvoltage-density
\t3\tonoise_m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt_id\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+04
\t1.0e-06
\t3.0e-12
\t1.0e-12
\t5.0e-12
 1\t1.0e+05
\t1.0e-06
\t0.0e+00
\t0.0e+00
\t2.0e-12
"""


def test_raw_file_and_device_removal(tmp_path):
    path = tmp_path / "tail.raw"
    path.write_text(RAW)
    frequency, density = bench.spectrum(bench.read_raw(path))
    assert frequency == pytest.approx([1e4, 1e5])
    assert density == pytest.approx([25e-24, 4e-24])
    _, without = bench.spectrum(bench.read_raw(path), leave=("xvco.xmn1.",))
    assert without == pytest.approx([16e-24, 4e-24])
    with pytest.raises(BenchError):
        bench.spectrum(bench.read_raw(path), leave=("xvco.xmn9.",))


def test_nan_entry_fails_unless_allowed(tmp_path):
    path = tmp_path / "fast.raw"
    path.write_text(RAW.replace("\t1.0e-12\n", "\tnan\n", 1))
    with pytest.raises(BenchError):
        bench.read_raw(path)
    raw = bench.read_raw(path, ("xvco.xmn1.",))
    assert bench.unread(raw) == ["onoise_m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt_id"]
    assert bench.spectrum(raw)[1] == pytest.approx([25e-24, 4e-24])
    total = tmp_path / "total.raw"
    total.write_text(RAW.replace("\t5.0e-12\n", "\tnan\n"))
    with pytest.raises(BenchError):
        bench.spectrum(bench.read_raw(total, ("onoise",)))


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text(RAW[:RAW.index(" 1\t1.0e+05")])
    with pytest.raises(BenchError):
        bench.read_raw(path)
    with pytest.raises(BenchError):
        bench.read_raw(tmp_path / "missing.raw")


def ripple_run(extra, frequency):
    """A run with a 1 mA ripple at the tank frequency on i(vctl) and extra(t) drawn into VCTRL."""
    t = np.linspace(0, 20e-9, 40001)
    tank = np.sin(2 * np.pi * frequency * (t - 1e-12))
    current = 1e-3 * np.cos(2 * np.pi * frequency * t) - extra(t)
    return {"tank": (t, tank), "current": (t, current)}


def test_step_charge_cancels_the_ripple_over_whole_periods():
    # the stepped run draws 2 uA more for 5 ns (i(vctl) reads it as negative) and runs 0.3 % faster
    base = ripple_run(lambda t: 0.0 * t, 3.2e9)
    stepped = ripple_run(lambda t: np.where((t > 10e-9) & (t < 15e-9), 2e-6, 0.0), 3.2e9 * 1.003)
    assert bench.step_charge(base, stepped, 10e-9, 8e-9) == pytest.approx(10e-15, rel=0.03)
    assert bench.step_charge(stepped, base, 10e-9, 8e-9) == pytest.approx(-10e-15, rel=0.03)
    with pytest.raises(BenchError):
        bench.step_charge(base, stepped, 30e-9, 8e-9)


def largest_gap(phases):
    ordered = np.sort(np.asarray(phases) % 1)
    return np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]])))


@pytest.mark.parametrize("error", [0.0, 0.002, -0.002])
def test_kicks_spread_over_the_cycle_with_the_period_off(error):
    times = bench.kick_times(PERIOD)
    assert largest_gap((times - times[0]) / (PERIOD * (1 + error))) < 0.2


def test_band_between_the_ends():
    # 1 / f^2 linear in the code: code 5 of 0 to 15 sits at 1 / f^2 one third of the way
    lowest, highest = 3.5e9, 2.9e9
    wanted = 1 / np.sqrt(lowest ** -2 + (highest ** -2 - lowest ** -2) * 5 / 15)
    band, frequency = bench.band_between(lowest, highest, wanted)
    assert band == 5 and frequency == pytest.approx(wanted)
    assert bench.band_between(lowest, highest, 4e9)[0] == 0
    assert bench.band_between(lowest, highest, 2e9)[0] == 15
    with pytest.raises(BenchError):
        bench.band_between(highest, lowest, wanted)


def test_kicks_at_the_bench_spacing_each_read_their_own_shift():
    # each kick's edges before it are the last kick's edges after its recovery
    charge = 20e-15
    kicks = bench.kick_times(PERIOD)
    shifts = 0.01 * np.sin(2 * np.pi * np.arange(bench.KICKS) / 7) + 0.002
    count = int((kicks[-1] + bench.KICK_TAIL * PERIOD) / PERIOD)
    phases, gamma = noise.sensitivity(kicked_edges(kicks, shifts, count), kicks, charge)
    order = np.argsort(((kicks - 5e-12) / PERIOD) % 1)
    assert gamma == pytest.approx(shifts[order] / charge, rel=1e-6)
    with pytest.raises(BenchError):
        noise.sensitivity(kicked_edges(kicks, shifts, count - 2), kicks, charge)


def gate_run(frequency, levels):
    """A run whose tank runs at frequency and whose gates sit at levels {node: V}, with a 4 GHz ripple on each."""
    t = np.linspace(0, bench.SETTLE + bench.SENSE_TIME, 200001)
    waves = {"tank": (t, np.sin(2 * np.pi * frequency * t))}
    for node in bench.GATES:
        waves[node] = (t, levels.get(node, 1.0) + 0.3 * np.sin(2 * np.pi * 4e9 * t))
    return waves


def test_gate_gain_from_a_known_step():
    base = gate_run(3.2e9, {})
    # both upper gates 20 mV up and 2 MHz down: -100 MHz/V, the mean of both gates counted
    stepped = gate_run(3.198e9, {"ghp": 1.02, "ghn": 1.02})
    assert bench.gate_gain(base, stepped, "high") == pytest.approx(-100e6, rel=1e-3)
    assert bench.gate_gain(stepped, base, "high") == pytest.approx(-100e6, rel=1e-3)
    # one gate alone moves the mean by half, so the gain reads twice as high
    one = gate_run(3.198e9, {"ghp": 1.02})
    assert bench.gate_gain(base, one, "high") == pytest.approx(-200e6, rel=1e-3)
    with pytest.raises(BenchError):
        bench.gate_gain(base, stepped, "low")


def gate_raw_text(rows):
    """An ngspice noise plot with a total and the entries of one gate resistor and one nfet."""
    names = ["frequency", "onoise_r.xvco.xrvhp.rbody", "onoise_r.xvco.xrvhp.rbody_thermal",
             "onoise_r.xvco.xrvhp.rbody_1overf", "onoise_r.xvco.xrvhp.rhead", "onoise_r.xvco.xrvhp.rhead_thermal",
             "onoise.m.xvco.xmh1.msky130_fd_pr__nfet_01v8_lvt", "onoise.m.xvco.xmh1.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise_spectrum"]
    lines = ["Title: * gate", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_gate_split_takes_the_resistors_out_once(tmp_path):
    # resistor body 3 and head 4 (thermal and flicker parts under them), nfet 12: total 13
    path = tmp_path / "gate.raw"
    path.write_text(gate_raw_text([[1e4, 3e-9, 2e-9, 2.2e-9, 4e-9, 4e-9, 12e-9, 12e-9, 13e-9],
                                   [1e5, 0.0, 0.0, 0.0, 0.0, 0.0, 5e-9, 5e-9, 5e-9]]))
    frequency, reference, resistors = bench.gate_split(bench.read_raw(path), ("xrvhp",))
    assert frequency == pytest.approx([1e4, 1e5])
    assert resistors["xrvhp"] == pytest.approx([25e-18, 0.0])
    assert reference == pytest.approx([144e-18, 25e-18])
    with pytest.raises(BenchError):
        bench.gate_split(bench.read_raw(path), ("xrvhp", "xrvhn"))
