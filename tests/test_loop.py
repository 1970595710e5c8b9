# ==============================================================================
# test_loop.py : start plans, runs and figures of the loop benches
# ==============================================================================

import subprocess

import numpy as np
import pytest

from bench import deck, loop
from model import design


def test_swapped_subcircuits_are_taken_out():
    text = ".subckt vco a b\nr1 a b 1\n.ends vco\n.subckt cp c d\nr2 c d 1\n.ends\nx1 a b vco\n"
    kept = deck.without_subcircuits(text, {"vco"})
    assert ".subckt vco" not in kept and "r1" not in kept
    assert ".subckt cp c d" in kept and "x1 a b vco" in kept


def test_log_values_must_all_be_there():
    log = "cycles_time_0 = 6.25e-09 targ= 1e-8\ni_ctl_0 = -2.0e-06\n"
    assert deck.values(log, ["cycles_time_0", "i_ctl_0"]) == {"cycles_time_0": 6.25e-09, "i_ctl_0": -2.0e-06}
    with pytest.raises(deck.BenchError):
        deck.values(log, ["cycles_time_1"])
    with pytest.raises(deck.BenchError):
        deck.values("cycles_time_0 = failed\n", ["cycles_time_0"])


# ------------------------------------------------------------------------------
# Start of the closed loop
# ------------------------------------------------------------------------------

NS = 1e-9


def test_clean_start_needs_no_clearing_edge():
    clear, first, enable = loop.start_plan([6 * NS, 16 * NS, 26 * NS, 36 * NS])
    assert clear == []
    assert first == pytest.approx(5.5 * NS)
    assert enable < first


def test_early_feedback_edges_are_cleared_with_the_pump_off():
    edges = [0.243 * NS, 2.085 * NS, 10.594 * NS, 20.844 * NS, 31.095 * NS]
    clear, first, enable = loop.start_plan(edges)
    assert clear == [pytest.approx(3.085 * NS)]
    assert first == pytest.approx(10.094 * NS)
    assert clear[0] + 1 * NS < enable < first


def test_start_skips_an_edge_too_near_the_one_before():
    clear, first, enable = loop.start_plan([3 * NS, 6 * NS, 16 * NS, 26 * NS, 36 * NS])
    assert first == pytest.approx(15.5 * NS)
    assert clear == [pytest.approx(7 * NS)]


def test_start_waits_out_the_settling_run():
    edges = [6 * NS + k * 10 * NS for k in range(45)]
    clear, first, enable = loop.start_plan(edges, settle=405 * NS)
    assert first == pytest.approx(405.5 * NS)
    assert clear == [pytest.approx(397 * NS)]
    with pytest.raises(loop.BenchError):
        loop.start_plan(edges[:40], settle=405 * NS)


def test_irregular_feedback_fails():
    with pytest.raises(loop.BenchError):
        loop.start_plan([6 * NS, 9 * NS, 20 * NS, 25 * NS, 38 * NS])


def pwl_points(text):
    numbers = [float(word) for word in text[4:-1].split()]
    return numbers[0::2], numbers[1::2]


def test_reference_pwl_rises_through_the_edge_times():
    from bench import measure
    times, volts = pwl_points(loop.clock_pwl(1.8, [(3 * NS, 1 * NS), (5.5 * NS, 5 * NS), (15.5 * NS, 5 * NS)], 30 * NS))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert measure.crossings(times, volts, 0.9, "rise") == pytest.approx([3 * NS, 5.5 * NS, 15.5 * NS])
    assert measure.crossings(times, volts, 0.9, "fall") == pytest.approx([4 * NS, 10.5 * NS, 20.5 * NS])


def test_reference_pwl_drops_a_pulse_that_the_run_would_cut():
    text = loop.clock_pwl(1.8, [(5 * NS, 5 * NS), (25 * NS, 5 * NS)], 28 * NS)
    assert text.count(" 1.8") == 2


def test_overlapping_pulses_fail():
    with pytest.raises(loop.BenchError):
        loop.clock_pwl(1.8, [(3 * NS, 5 * NS), (6 * NS, 5 * NS)], 30 * NS)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

PS = 1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_model_gap_is_the_largest_cycle_gap(order):
    model = np.linspace(500, 0, 30) * PS
    transistors = model.copy()
    transistors[5] += 60 * PS
    transistors[12] -= 20 * PS
    first, second = (model, transistors)[::order]
    assert loop.model_gap(first, second) == pytest.approx(12.0)


def test_model_gap_compares_only_the_common_cycles():
    model = np.zeros(25)
    transistors = np.zeros(40)
    transistors[30] = 400 * PS
    assert loop.model_gap(model, transistors) == 0


def test_model_gap_of_a_short_record_fails():
    with pytest.raises(loop.BenchError):
        loop.model_gap(np.zeros(10), np.zeros(40))
    with pytest.raises(loop.BenchError):
        loop.model_gap(np.full(30, np.nan), np.zeros(40))


def test_step_record_reads_back(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("".join(f"{k * 1e-8:.9e} {(500 - 10 * k) * 1e-12:.9e}\n" for k in range(25)))
    times, errors = loop.step_errors(path)
    assert times[3] == pytest.approx(3e-8)
    assert errors[0] == pytest.approx(500 * PS)


@pytest.mark.parametrize("text", ["", "1e-8 5e-10\n" * 30 + "garbled\n", "1e-8 5e-10 3\n" * 30, "1e-8 nan\n" * 30])
def test_garbled_step_record_fails(tmp_path, text):
    path = tmp_path / "step.txt"
    path.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.step_errors(path)


def test_missing_step_record_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.step_errors(tmp_path / "none.txt")


def test_model_settling_is_read_and_a_nan_fails():
    assert loop.model_settling("phase_err_start_ps = 499.50\nsettle_ns = 860.0\n") == pytest.approx(860.0)
    with pytest.raises(loop.BenchError):
        loop.model_settling("settle_ns = nan\n")
    with pytest.raises(loop.BenchError):
        loop.model_settling("static_ps = 1.0\n")


def test_band_choice_is_the_nearest_at_vpin():
    bands = {5: 3.23e9, 6: 3.19e9}
    assert design.nearest_band(bands, 3.2e9) == 6
    with pytest.raises(loop.BenchError):
        design.nearest_band({}, 3.2e9)


def fake_harness(tmp_path, text, code=0):
    program = tmp_path / "harness" / "model_run"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {code}\n")
    program.chmod(0o755)
    return program


def test_model_run_returns_its_log(tmp_path):
    program = fake_harness(tmp_path, "lock_us = 14.2\\n")
    log, out = loop.model_run(program, tmp_path / "model.params", "lock", 100e6, "lock_100")
    assert deck.values(log, ["lock_us"]) == {"lock_us": 14.2}
    assert out == tmp_path / "lock_100.txt"


@pytest.mark.parametrize("text, code", [("lock_us = 14.2\\n", 1), ("%%Fatal: vco_model.sv:75: Assertion failed\\n", 0),
                                        ("%%Error: tb_model.sv:10\\n", 0)])
def test_failed_model_run_fails(tmp_path, text, code):
    program = fake_harness(tmp_path, text, code)
    with pytest.raises(loop.BenchError):
        loop.model_run(program, tmp_path / "model.params", "lock", 100e6, "lock_100")


def test_cpu_minutes_counts_a_finished_child():
    import subprocess
    import sys
    before = deck.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = deck.cpu_minutes() - before
    assert 0.1 / 60 < spent < 20 / 60


# ------------------------------------------------------------------------------
# Reference after the lead-in
# ------------------------------------------------------------------------------

def test_pause_plan_leads_the_next_feedback_edge():
    edges = [(8 + 10 * k) * NS for k in range(40)]
    clear, first, period = loop.pause_plan(edges, 400 * NS)
    assert period == pytest.approx(10 * NS)
    assert clear == pytest.approx(400.2 * NS)
    assert first == pytest.approx(407.5 * NS)


def test_pause_plan_waits_a_period_when_the_next_edge_is_near():
    edges = [(3 + 10 * k) * NS for k in range(40)]
    clear, first, period = loop.pause_plan(edges, 400 * NS)
    assert clear == pytest.approx(404 * NS)
    assert first == pytest.approx(412.5 * NS)


def test_pause_plan_takes_the_feedback_period():
    edges = [(8 + 10.02 * k) * NS for k in range(39)]
    clear, first, period = loop.pause_plan(edges, 390 * NS)
    assert period == pytest.approx(10.02 * NS)
    assert first == pytest.approx(edges[-1] + 10.02 * NS - 0.5 * NS)


@pytest.mark.parametrize("edges, pause", [
    ([(8 + 10 * k) * NS for k in range(4)], 40 * NS),
    ([(8 + 10 * k) * NS for k in range(30)] + [305 * NS, 311 * NS], 320 * NS),
    ([(8 + 10 * k) * NS for k in range(40)], 380 * NS),
    ([(8 + 10 * k) * NS for k in range(30)], 400 * NS),
])
def test_pause_plan_of_bad_edges_fails(edges, pause):
    with pytest.raises(loop.BenchError):
        loop.pause_plan(edges, pause)


def test_reference_alters_centre_the_edges():
    clear, ref = loop.reference_alters(1.8, 400.2 * NS, 407.5 * NS, 10 * NS)
    words = clear.split("= [")[1].split()
    assert clear.startswith("alter @vclear[pulse] = [")
    assert float(words[2]) == pytest.approx(400.15 * NS)
    assert float(words[5]) == pytest.approx(0.9 * NS)
    words = ref.split("= [")[1].split()
    assert float(words[1]) == 1.8
    assert float(words[2]) == pytest.approx(407.45 * NS)
    assert float(words[6]) == pytest.approx(10 * NS)
    assert float(words[5]) == pytest.approx(4.9 * NS)
    with pytest.raises(loop.BenchError):
        loop.reference_alters(1.8, 407 * NS, 407.5 * NS, 10 * NS)


# ------------------------------------------------------------------------------
# Behavioural oscillator and dividers
# ------------------------------------------------------------------------------

def oscillator_params(band=3, megahertz=3200.0, delay=700e-12):
    params = {"nv": 3, "vctrl_0": 0.5, "vctrl_1": 0.9, "vctrl_2": 1.3, "div_delay_s": delay,
              "cvar_0": 1.2e-12, "cvar_1": 1.0e-12, "cvar_2": 0.8e-12}
    for k, volts in enumerate((0.5, 0.9, 1.3)):
        params[f"f_{band}_{k}"] = (megahertz + 200 * (volts - 0.9)) * 1e6
    return params


def test_pwl_goes_on_along_the_end_segments_or_holds():
    grid, values = np.array([0.5, 0.9]), np.array([1.0, 3.0])
    assert loop.pwl_text("v(x)", grid, values, 0.0, 1.8, True) == "pwl(v(x), 0, -1.5, 0.5, 1, 0.9, 3, 1.8, 7.5)"
    assert loop.pwl_text("v(x)", grid, values, 0.0, 1.8, False) == "pwl(v(x), 0, 1, 0.5, 1, 0.9, 3, 1.8, 3)"


@pytest.mark.parametrize("change", [{"nv": 0}, {"f_3_1": float("nan")}, {"vctrl_1": 0.4}, {"div_delay_s": 0.0},
                                    {"cvar_2": -1e-13}])
def test_oscillator_model_of_bad_parameters_fails(change):
    params = oscillator_params()
    params.update(change)
    with pytest.raises(loop.BenchError):
        loop.oscillator_model(params, 3, 1.8, 0.9)
    params = oscillator_params()
    del params["f_3_2"]
    with pytest.raises(loop.BenchError):
        loop.oscillator_model(params, 3, 1.8, 0.9)
    with pytest.raises(loop.BenchError):
        loop.oscillator_model(oscillator_params(), 16, 1.8, 0.9)


def test_oscillator_model_holds_the_capacitance_at_the_preset():
    assert "Cvar    VCTRL VSS 9.000000e-13" in loop.oscillator_model(oscillator_params(), 3, 1.8, 1.1)
    assert "Cvar    VCTRL VSS 1.200000e-12" in loop.oscillator_model(oscillator_params(), 3, 1.8, 0.5)
    with pytest.raises(loop.BenchError):
        loop.oscillator_model(oscillator_params(), 3, 1.8, 1.4)


def test_oscillator_model_runs_at_its_table_and_delay(tmp_path):
    """FB of the behavioural model at 0.9 V and 1.3 V: 32 tank periods apart, first edge at the phase's delay."""
    rates = {}
    for volts, megahertz in ((0.9, 3200.0), (1.3, 3280.0)):
        phase, _, _ = loop.settle_plan(megahertz * 1e6, 700e-12)
        deck = f"""* oscillator model
{loop.oscillator_model(oscillator_params(), 3, 1.8, 0.9)}
Vctrl ctrl 0 {volts}
Ven   en 0 1.8
Xosc  0 0 ctrl 0 0 0 0 0 0 0 en fb pitquad_oscdiv
Cfb   fb 0 10f
.ic v(xosc.phase)={phase}
.options method=trap
.tran 1p 60n 0 20p
.control
run
wrdata fb.txt v(fb)
.endc
.end
"""
        (tmp_path / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        from bench import measure
        waves = measure.read_wrdata(tmp_path / "fb.txt", ["v(fb)"])
        edges = measure.crossings(*waves["v(fb)"], 0.9, "rise")
        assert edges[0] == pytest.approx(loop.FIRST_FB, abs=15e-12)
        rates[volts] = 1 / np.diff(edges).mean()
    assert rates[0.9] == pytest.approx(100e6, rel=1e-5)
    assert rates[1.3] == pytest.approx(102.5e6, rel=1e-5)


def test_settle_plan_places_the_first_edges():
    phase, clear, first = loop.settle_plan(3.2e9, 700e-12)
    assert phase == pytest.approx(-0.43)
    assert clear == pytest.approx(6 * NS)
    assert first == pytest.approx(14.5 * NS)
    with pytest.raises(loop.BenchError):
        loop.settle_plan(3.2e9, 3 * NS)
    with pytest.raises(loop.BenchError):
        loop.settle_plan(0.0, 700e-12)


TOP = """* top
.subckt pitquad VDD VSS REF FB UP DN OK EN
Xbias   VDD VSS EN ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xpfd    VDD VSS REF FB UP upb DN dnb pfd
Xcp     VDD VSS UP upb DN dnb PUMP_EN PIN vpin ib_cp ib_ugb vctrl   cp
Xlpf    vctrl VSS lpf
Xvco    VDD VSS vctrl B3 B2 B1 B0 A2 A1 A0 EN ckp ckn vco
Xdiv16  VDD VSS clk_ip FB tspc_div16
Cw_ckp  ckp VSS 15f
Cw_vctrl vctrl VSS 20f
Cw_fb   FB VSS 10f
.ends pitquad
"""


def test_settle_top_keeps_the_loop_blocks_and_their_wires():
    text = loop.settle_top(TOP)
    assert text.startswith(".subckt pitquad_settle VDD VSS REF FB UP DN OK EN")
    assert "Xpfd" in text and "Xcp" in text and "Xlpf" in text and "Xbias" in text
    assert "Xvco" not in text and "Xdiv16" not in text and "Cw_ckp" not in text
    assert "Cw_vctrl" in text and "Cw_fb" in text and "pitquad_oscdiv" in text


def test_settle_top_without_a_block_fails():
    with pytest.raises(loop.BenchError):
        loop.settle_top(TOP.replace("Xlpf    vctrl VSS lpf\n", ""))
    with pytest.raises(loop.BenchError):
        loop.settle_top(TOP.replace(".ends pitquad\n", ""))


# ------------------------------------------------------------------------------
# Ten cycles on transistors
# ------------------------------------------------------------------------------

def test_cycle_count_counts_feedback_edges_in_the_cycles():
    ref = np.arange(12) * 10 * NS + 100 * NS
    fb = ref + 0.5 * NS
    assert loop.cycle_count(ref, fb, 100 * NS, 10 * NS) == 10
    assert loop.cycle_count(ref, np.delete(fb, 4), 100 * NS, 10 * NS) == 9
    assert loop.cycle_count(ref, np.sort(np.append(fb, 131 * NS)), 100 * NS, 10 * NS) == 11
    with pytest.raises(loop.BenchError):
        loop.cycle_count(np.delete(ref, 3), fb, 100 * NS, 10 * NS)


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_sign(sign):
    towards = sign * np.linspace(500, 300, 11) * PS
    away = sign * np.linspace(500, 700, 11) * PS
    assert loop.correction_sign(towards) == 1
    assert loop.correction_sign(away) == -1
    assert loop.correction_sign(sign * np.linspace(500, 490, 11) * PS) == 0
    assert loop.correction_sign(sign * np.array([500, 100, -200]) * PS) == 1


@pytest.mark.parametrize("errors", [[], [500e-12], [500e-12, np.nan], [0.0, 1e-12]])
def test_correction_sign_of_a_bad_record_fails(errors):
    with pytest.raises(loop.BenchError):
        loop.correction_sign(errors)


@pytest.mark.parametrize("order", [1, -1])
def test_step_gap_is_the_largest_gap_in_the_first_cycles(order):
    model = np.linspace(500, 0, 30) * PS
    transistors = model.copy()
    transistors[3] += 40 * PS
    transistors[7] -= 15 * PS
    transistors[11] += 200 * PS
    first, second = (model, transistors)[::order]
    assert loop.step_gap(first, second) == pytest.approx(8.0)
    assert loop.step_gap(first, second, cycles=11) == pytest.approx(40.0)


def test_step_gap_of_a_short_or_garbled_record_fails():
    with pytest.raises(loop.BenchError):
        loop.step_gap(np.zeros(10), np.zeros(40))
    with pytest.raises(loop.BenchError):
        loop.step_gap(np.zeros(40), np.zeros(10))
    with pytest.raises(loop.BenchError):
        loop.step_gap(np.full(11, np.nan), np.zeros(11))


def test_held_and_band_code_read_the_logic():
    t = np.linspace(0, 100 * NS, 101)
    high, low = np.full(101, 1.8), np.zeros(101)
    dip = high.copy()
    dip[60] = 0.2
    waves = {"v(locked)": (t, dip), "v(b0)": (t, high), "v(b1)": (t, low), "v(b2)": (t, high), "v(b3)": (t, low)}
    assert loop.held(waves, "v(locked)", 1.8, 70 * NS) == 1
    assert loop.held(waves, "v(locked)", 1.8, 50 * NS) == 0
    assert loop.band_code(waves, 1.8, 10 * NS) == 5
    waves["v(b3)"] = (t, np.where(t > 50 * NS, 1.8, 0.0))
    with pytest.raises(loop.BenchError):
        loop.band_code(waves, 1.8, 10 * NS)
    assert loop.band_code(waves, 1.8, 60 * NS) == 13


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("periods", [loop.DRIFT_PERIODS, 4])
def test_frequency_drift_reads_a_frequency_ramp(sign, periods):
    # frequency 100 MHz rising (or falling) by 5 ppm/ns: phase in cycles is f0 t + r t^2 / 2
    rate = sign * 5e-6 * 100e6 / 1e-9
    cycles = np.arange(1, 30)
    edges = (-100e6 + np.sqrt(100e6 ** 2 + 2 * rate * cycles)) / rate
    assert loop.frequency_drift(edges, periods) == pytest.approx(sign * 5.0, rel=0.02)
    assert loop.frequency_drift(np.arange(30) * 10 * NS, periods) == pytest.approx(0.0, abs=1e-9)


def test_frequency_drift_of_bad_edges_fails():
    with pytest.raises(loop.BenchError):
        loop.frequency_drift(np.arange(8) * 10 * NS)
    with pytest.raises(loop.BenchError):
        loop.frequency_drift(np.arange(4) * 10 * NS, 2)
    with pytest.raises(loop.BenchError):
        loop.frequency_drift(np.array([0, 10, 20, 30, 25, 50, 60, 70, 80, 90]) * NS)


def decaying_edges(first_share, ratio, count=12, period=10 * NS):
    """Feedback edges whose period changes by first_share, then by ratio times the change before, each period."""
    periods, share = [period], first_share
    for _ in range(count - 1):
        periods.append(periods[-1] * (1 + share))
        share *= ratio
    return np.concatenate(([0.0], np.cumsum(periods))), np.array(periods)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("ratio", [0.5, 0.7])
def test_expected_periods_carry_on_a_decay(sign, ratio):
    edges, periods = decaying_edges(sign * 400e-6, ratio, count=20)
    ahead = loop.expected_periods(edges[:9], 11)
    assert ahead == pytest.approx(periods[8:19], rel=1e-9)
    assert np.all(np.diff(ahead) * sign > 0)


def test_expected_periods_of_a_settled_vco_hold_still():
    edges = np.arange(12) * 10 * NS + 1e-16 * np.array([0, 1, -1, 0, 1, 0, -1, 0, 1, 0, 0, 1])
    assert loop.expected_periods(edges, 5) == pytest.approx(np.full(5, 10 * NS), rel=1e-6)


@pytest.mark.parametrize("shares", [(-300e-6, -400e-6, -300e-6), (-300e-6, 200e-6, -100e-6), (-400e-6, -300e-6, -100e-6)])
def test_expected_periods_of_an_irregular_drift_are_none(shares):
    periods = np.cumprod([10 * NS, *(1 + np.array(shares))])
    edges = np.concatenate(([0.0], np.cumsum(np.concatenate(([10 * NS], periods)))))
    assert loop.expected_periods(edges, 5) is None


def test_expected_periods_of_bad_edges_fail():
    with pytest.raises(loop.BenchError):
        loop.expected_periods(np.arange(4) * 10 * NS, 5)
    with pytest.raises(loop.BenchError):
        loop.expected_periods(np.array([0, 10, 20, 15, 40, 50]) * NS, 5)


def test_drift_phase_of_a_period_ramp():
    # periods 10 ns +- 1 ps in steps: the phase against the mean peaks in the middle
    periods = 10 * NS + np.linspace(-1, 1, 11) * PS
    assert loop.drift_phase(periods) == pytest.approx(3.0 * PS, rel=1e-6)
    assert loop.drift_phase(periods[::-1]) == pytest.approx(3.0 * PS, rel=1e-6)
    assert loop.drift_phase(np.full(11, 10 * NS)) == pytest.approx(0.0, abs=1e-21)
    with pytest.raises(loop.BenchError):
        loop.drift_phase([10 * NS])


def test_pause_plan_places_the_step_by_the_expected_periods():
    edges, periods = decaying_edges(-300e-6, 0.7, count=30)
    pause = edges[12] + 1 * NS
    ahead = loop.expected_periods(edges[:13], loop.CYCLES + 2)
    clear, first, period = loop.pause_plan(edges[:13], pause, ahead=ahead)
    assert first == pytest.approx(edges[13] - loop.PHASE_STEP, abs=1e-15)
    assert period == pytest.approx(periods[13:13 + loop.CYCLES].mean(), rel=1e-9)
    with pytest.raises(loop.BenchError):
        loop.pause_plan(edges[:13], pause, ahead=ahead[:5])


# ------------------------------------------------------------------------------
# Length of the ten cycles
# ------------------------------------------------------------------------------

def ten_record(stop, first=100 * NS, period=10 * NS, lag=-40 * PS, vdd=1.8):
    """Waves of a ten-cycle run in lock from the step edge at first, with feedback edges lag after the later ones."""
    t = np.arange(0, stop, 10 * PS)
    ref_edges = first + period * np.arange(12)
    fb_edges = ref_edges + np.where(np.arange(12) == 0, loop.PHASE_STEP, lag)

    def clock(edges):
        return np.where(np.any([(t >= edge) & (t < edge + period / 2) for edge in edges], axis=0), vdd, 0.0)

    high, low = np.full(t.size, vdd), np.zeros(t.size)
    waves = {"v(ref)": (t, clock(ref_edges)), "v(fb)": (t, clock(fb_edges)), "v(xtop.vctrl)": (t, np.full(t.size, 0.9)),
             "i(vdd)": (t, np.full(t.size, -10e-3)), "v(locked)": (t, high), "v(pump_en)": (t, high)}
    waves.update({f"v(b{bit})": (t, low) for bit in range(4)})
    plan = {"first": first, "period": period, "lead_in": 80 * NS, "drift": 1.0, "drift_phase": 3 * PS}
    return waves, plan


def test_ten_cycles_end_with_their_eleventh_phase_error():
    waves, plan = ten_record(100 * NS + loop.CYCLES * 10 * NS + loop.TEN_TAIL)
    model = np.array([500] + [-40] * 9 + [10]) * PS
    found = loop.ten_figures(waves, 1.8, plan, model)
    assert found["ten_phase_end_ps"] == pytest.approx(-40, abs=0.5)
    assert found["count_error"] == 0
    assert found["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert found["model_err_pct"] == pytest.approx(10, abs=0.2)


def test_ten_cycles_cut_before_the_eleventh_edge_fail():
    waves, plan = ten_record(100 * NS + loop.CYCLES * 10 * NS - 0.2 * NS)
    with pytest.raises(loop.BenchError):
        loop.ten_figures(waves, 1.8, plan, np.array([500] + [-40] * 10) * PS)
