# ==============================================================================
# test_lor.py : known answers for the loss-of-reference measures
# ==============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from bench import cosim, lor, measure, oscillator
from bench.deck import BenchError

PERIOD = 10e-9


def pulses(pairs, stop, step=1e-12, swing=1.8):
    """A wave high from each (start, width) pair, low elsewhere."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start, width in pairs:
        v[(t >= start) & (t < start + width)] = swing
    return t, v


def square(high, low, stop, start=1e-9):
    period = high + low
    return pulses([(edge, high) for edge in np.arange(start, stop, period)], stop)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def test_square_wave_widths_known():
    t, v = square(3e-9, 7e-9, 100e-9)
    high, low = measure.phase_widths(t, v, 0.9, 0, 100e-9)
    assert high == pytest.approx(np.full(high.size, 3e-9), abs=2e-12)
    assert low == pytest.approx(np.full(low.size, 7e-9), abs=2e-12)


def test_high_and_low_not_swapped():
    t, v = square(2e-9, 8e-9, 60e-9)
    high, low = measure.phase_widths(t, v, 0.9, 0, 60e-9)
    assert high.max() < 2.1e-9 and low.min() > 7.9e-9


def test_shortest_pulse_either_line_either_order():
    wide_low = pulses([(1e-9, 5e-9), (7.5e-9, 5e-9), (14e-9, 5e-9)], 25e-9)   # low of 1.5 ns
    narrow_high = pulses([(1e-9, 5e-9), (8e-9, 2e-9), (12e-9, 5e-9)], 25e-9)  # high of 2 ns
    for waves in ([wide_low, narrow_high], [narrow_high, wide_low]):
        assert measure.shortest_pulse(waves, 0.9, 0, 25e-9) == pytest.approx(1.5e-9, abs=2e-12)
    assert measure.shortest_pulse([narrow_high], 0.9, 0, 25e-9) == pytest.approx(2e-9, abs=2e-12)


def test_shortest_pulse_keeps_to_its_window():
    t, v = pulses([(1e-9, 0.2e-9), (10e-9, 5e-9), (20e-9, 5e-9), (30e-9, 5e-9)], 40e-9)
    assert measure.shortest_pulse([(t, v)], 0.9, 5e-9, 40e-9) == pytest.approx(5e-9, abs=2e-12)
    assert measure.shortest_pulse([(t, v)], 0.9, 0, 40e-9) == pytest.approx(0.2e-9, abs=2e-12)


def test_missing_or_garbled_waves_fail():
    t = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.shortest_pulse([(t, np.zeros_like(t))], 0.9, 0, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.shortest_pulse([], 0.9, 0, 50e-9)
    t, v = square(3e-9, 7e-9, 50e-9)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.shortest_pulse([(t, v)], 0.9, 0, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_widths(t, v, 0.9, 30e-9, 20e-9)


# ------------------------------------------------------------------------------
# Flag
# ------------------------------------------------------------------------------

REF = np.arange(30) * PERIOD             # last edge at 290 ns, the first missing at 300 ns
FB = np.arange(45) * PERIOD + 0.1e-9


def test_missing_edge_known():
    assert measure.missing_edge(REF) == pytest.approx(300e-9)


def test_flag_periods_known():
    assert measure.flag_periods(REF, [355e-9], FB) == pytest.approx(5.5)


def test_late_flag_counted_exactly():
    assert measure.flag_periods(REF, [375e-9, 500e-9], FB) == pytest.approx(7.5)
    assert measure.flag_periods(REF, [381e-9], FB) == pytest.approx(8.1)


def test_flag_scales_with_feedback_period():
    assert measure.flag_periods(REF, [340e-9], np.arange(45) * 8e-9) == pytest.approx(5.0)


def test_flag_while_reference_ran_fails():
    with pytest.raises(measure.MeasureError):
        measure.flag_periods(REF, [150e-9, 355e-9], FB)


def test_no_flag_or_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.flag_periods(REF, [], FB)
    with pytest.raises(measure.MeasureError):
        measure.flag_periods(REF[:2], [355e-9], FB)
    with pytest.raises(measure.MeasureError):
        measure.flag_periods(REF, [355e-9], FB[:2])
    with pytest.raises(measure.MeasureError):
        measure.missing_edge(REF[::-1])


def test_bypass_clock_running():
    rises = np.arange(10) * 9.97e-9 + 400e-9
    assert measure.clock_running(rises, 395e-9, 9.97e-9, 4)
    assert not measure.clock_running(rises, 395e-9, 5e-9, 4)
    assert not measure.clock_running(rises[:3], 395e-9, 9.97e-9, 4)


# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

def test_logic_log_checked():
    with pytest.raises(BenchError):
        cosim.check("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 6/0.")
    with pytest.raises(BenchError):
        cosim.check("logic: Unable to open input file.")
    assert cosim.check("No. of Data Rows : 10") == "No. of Data Rows : 10"


def test_bridges_set_their_delays():
    text = cosim.lines(1.8, "build/logic.vvp", [0] * 14)
    assert "rise_delay=1e-12" in text and "delay=3e-10" in text and "t_rise=1e-10" in text
    with pytest.raises(BenchError):
        cosim.lines(1.8, "build/logic.vvp", [0] * 14, inputs=["ref"])


def test_preset_levels_invert_the_high_lines():
    levels = cosim.preset_levels(5, 4)
    assert dict(zip(cosim.OUTPUTS, levels)) == {"en": 1, "pump_en": 0, "pin": 0, "sel": 0, "stop": 0, "b3": 0,
                                                 "b2": 1, "b1": 0, "b0": 1, "a2": 1, "a1": 0, "a0": 0,
                                                 "lor": 0, "locked": 1}
    text = cosim.lines(1.8, "logic.vvp", levels)
    assert "~d_en " in text and "~d_b2 " in text and " d_b3 " in text and "~d_pump_en" not in text
    with pytest.raises(BenchError):
        cosim.preset_levels(16, 0)


def wave(pulses, stop, ramp=20e-12, swing=1.8):
    """A piecewise-linear wave high for each (start, width), with its crossings at exactly those times."""
    points = [(0.0, 0.0)]
    for start, width in pulses:
        points += [(start - ramp / 2, 0.0), (start + ramp / 2, swing), (start + width - ramp / 2, swing),
                   (start + width + ramp / 2, 0.0)]
    points.append((stop, 0.0))
    t, v = np.array(points).T
    return t, v


def handover(switch=150e-9, stop=260e-9):
    """Waves of a deck in lock whose reference stops after its edge at 60 ns: flag at 122 ns, SEL at 142 ns."""
    ref = [(11e-9, 1e-9)] + [(edge * PERIOD, PERIOD / 2) for edge in range(2, 7)]
    fb = [(edge * PERIOD, PERIOD / 2) for edge in range(1, 26)]
    pll = [(edge * 1.25e-9, 0.625e-9) for edge in range(8, int(switch / 1.25e-9) - 1)]
    byp = [(155e-9 + edge * 9.97e-9, 4.985e-9) for edge in range(10)]
    waves = {name: wave([], stop) for name in lor.SAVED}
    waves.update({"v(ref)": wave(ref, stop), "v(fb)": wave(fb, stop), "v(lor)": wave([(122e-9, 130e-9)], stop),
                  "v(sel)": wave([(142e-9, 110e-9)], stop), "v(oip)": wave(pll + byp, stop)})
    t, v = waves["v(oip)"]
    waves["v(oin)"] = (t, 1.8 - v)
    return waves


def test_figures_known():
    found = lor.figures(handover(), 1.8, 5)
    assert found["missing_ns"] == pytest.approx(70, abs=1e-6)
    assert found["flag_periods"] == pytest.approx(5.2, abs=1e-6)
    assert found["sel_periods"] == pytest.approx(7.2, abs=1e-6)
    assert found["lock_error_ps"] == pytest.approx(0, abs=0.1)
    assert found["min_pulse_ps"] == pytest.approx(625, abs=0.1)


def test_figures_see_a_runt_at_the_handover():
    waves = handover()
    t, v = wave([(edge * 1.25e-9, 0.625e-9) for edge in range(8, 119)] + [(149.5e-9, 0.2e-9)]
                + [(155e-9 + edge * 9.97e-9, 4.985e-9) for edge in range(10)], 260e-9)
    waves.update({"v(oip)": (t, v), "v(oin)": (t, 1.8 - v)})
    assert lor.figures(waves, 1.8, 5)["min_pulse_ps"] == pytest.approx(200, abs=0.1)


def test_figures_need_the_handover():
    waves = handover()
    pll = wave([(edge * 1.25e-9, 0.625e-9) for edge in range(8, 200)], 260e-9)
    with pytest.raises(BenchError):
        lor.figures(dict(waves, **{"v(oip)": pll}), 1.8, 5)


def test_figures_need_the_planned_reference():
    waves = handover()
    extra = wave([(11e-9, 1e-9)] + [(edge * PERIOD, PERIOD / 2) for edge in range(2, 8)], 260e-9)
    with pytest.raises(BenchError):
        lor.figures(dict(waves, **{"v(ref)": extra}), 1.8, 5)
    with pytest.raises(BenchError):
        lor.figures(dict(waves, **{"v(ref)": wave([], 260e-9)}), 1.8, 5)


def test_figures_fail_a_fast_feedback_clock():
    waves = handover()
    fast = wave([(edge * PERIOD, PERIOD / 2) for edge in range(1, 8)] + [(76e-9, 2e-9)]
                + [(edge * PERIOD, PERIOD / 2) for edge in range(8, 26)], 260e-9)
    with pytest.raises(BenchError):
        lor.figures(dict(waves, **{"v(fb)": fast}), 1.8, 5)


def test_reference_edges_known():
    plan = np.array([11e-9] + [edge * PERIOD for edge in range(2, 7)])
    assert lor.reference_edges(plan, 5) == pytest.approx(plan[1:])
    with pytest.raises(BenchError):
        lor.reference_edges(plan, 4)
    skewed = plan.copy()
    skewed[3] += 10e-12
    with pytest.raises(BenchError):
        lor.reference_edges(skewed, 5)


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def test_secant_known_either_order():
    low, high = (0.9, 3.18e9), (1.0, 3.2e9)
    for first, second in ((low, high), (high, low)):
        volts, gain = lor.secant(first, second, 3.19e9)
        assert volts == pytest.approx(0.95) and gain == pytest.approx(200e6)
    assert lor.secant(low, high, 3.22e9)[0] == pytest.approx(1.1)


def test_secant_fails_flat_falling_or_garbled():
    with pytest.raises(measure.MeasureError):
        lor.secant((0.9, 3.2e9), (1.0, 3.18e9), 3.19e9)
    with pytest.raises(measure.MeasureError):
        lor.secant((0.9, 3.2e9), (1.0, 3.2001e9), 3.19e9)
    with pytest.raises(measure.MeasureError):
        lor.secant((0.9, 3.2e9), (0.9, 3.21e9), 3.19e9)
    with pytest.raises(measure.MeasureError):
        lor.secant((0.9, np.nan), (1.0, 3.21e9), 3.19e9)


def test_sweep_frequency_reads_the_held_code(tmp_path):
    t = np.arange(0, 70e-9, 5e-12)
    end = oscillator.AMP_START_UP + 4 * oscillator.DWELL
    frequency = np.where(t < end, 3.1e9, 3.3e9)
    tank = np.sin(2 * np.pi * np.cumsum(frequency) * 5e-12)
    np.savetxt(tmp_path / "amplitude.txt", np.column_stack([t, tank] + [t, np.zeros_like(t)] * 3))
    deck = SimpleNamespace(folder=tmp_path)
    assert lor.sweep_frequency(deck, 4) == pytest.approx(3.1e9, rel=2e-3)
    assert lor.sweep_frequency(deck, 5) == pytest.approx(3.3e9, rel=2e-3)
    (tmp_path / "amplitude.txt").write_text("garbled\n")
    with pytest.raises(measure.MeasureError):
        lor.sweep_frequency(deck, 4)


def test_near_codes_around_the_guess():
    assert lor.near_codes(lor.TARGET * lor.BANK_STEP ** 3, slow=0) == [9, 10, 11, 12, 13]
    assert lor.near_codes(lor.TARGET / lor.BANK_STEP ** 2, slow=0) == [4, 5, 6, 7, 8]
    assert lor.near_codes(lor.TARGET * lor.BANK_STEP ** 12, slow=0) == [11, 12, 13, 14, 15]
    assert lor.near_codes(lor.TARGET / lor.BANK_STEP ** 12, slow=0) == [0, 1, 2, 3, 4]


def test_near_codes_take_the_sweep_slow():
    reading = lor.TARGET * lor.BANK_STEP ** 2.6
    assert lor.near_codes(reading, slow=0) == [9, 10, 11, 12, 13]
    assert lor.near_codes(reading / 1.006, slow=0.006) == [9, 10, 11, 12, 13]
    assert lor.near_codes(reading / 1.006, slow=0) == [8, 9, 10, 11, 12]


def test_near_codes_fail_a_garbled_frequency():
    for frequency in (np.nan, 0.0, -3.2e9):
        with pytest.raises(measure.MeasureError):
            lor.near_codes(frequency)


def test_nearest_inside_known_and_at_the_edge():
    bands = {9: 3.26e9, 10: 3.23e9, 11: 3.205e9, 12: 3.17e9}
    assert lor.nearest_inside(bands, 3.2e9) == 11
    with pytest.raises(BenchError):
        lor.nearest_inside({10: 3.23e9, 11: 3.21e9}, 3.2e9)
    with pytest.raises(BenchError):
        lor.nearest_inside({10: 3.19e9, 11: 3.17e9}, 3.2e9)
    assert lor.nearest_inside({14: 3.23e9, 15: 3.21e9}, 3.2e9) == 15
    with pytest.raises(BenchError):
        lor.nearest_inside({}, 3.2e9)


def test_band_steps_hold_each_code():
    sources = lor.band_steps(1.8, [5, 10, 15], 5e-9, 12e-9)
    assert len(sources) == 4
    msb, lsb = sources[0], sources[3]
    assert msb.startswith("pwl(0 0.0 ") and "1.700000e-08 1.8" in msb and "2.900000e-08 1.8" in msb
    assert lsb.startswith("pwl(0 1.8 ") and "1.700000e-08 0.0" in lsb and "2.900000e-08 1.8" in lsb
    with pytest.raises(BenchError):
        lor.band_steps(1.8, [5, 16], 5e-9, 12e-9)
    with pytest.raises(BenchError):
        lor.band_steps(1.8, [], 5e-9, 12e-9)


def test_reference_parameters_in_picoseconds():
    assert cosim.reference_parameters(None) == {"REF_EDGES": 0}
    found = cosim.reference_parameters(cosim.Reference(5, 5e-9, 50e-9))
    assert found["REF_EDGES"] == 5 and found["REF_PERIOD"] == pytest.approx(10000)
    assert found["REF_SETTLE"] == pytest.approx(5000) and found["FINISH_AFTER_SEL"] == pytest.approx(50000)
    assert found["REF_LEAD"] == pytest.approx(351)
    with pytest.raises(BenchError):
        cosim.reference_parameters(cosim.Reference(0, 5e-9))
    with pytest.raises(BenchError):
        cosim.reference_parameters(cosim.Reference(5, 5e-9, period=1e-9))


# ------------------------------------------------------------------------------
# The logic in an ideal deck
# ------------------------------------------------------------------------------

def test_logic_flags_a_stopped_reference(tmp_path):
    """Ideal clocks, REF stopped after its edge at 290 ns: the preset holds and lor rises 5 to 7 periods on."""
    import subprocess

    logic = cosim.build(tmp_path, 5, 4)
    ref = " ".join(f"{edge}n 0 {edge + 0.1}n 1.8 {edge + 5}n 1.8 {edge + 5.1}n 0" for edge in range(10, 300, 10))
    names = ["v(en)", "v(b2)", "v(pump_en)", "v(ref)", "v(fb)", "v(lor)", "v(sel)"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "ideal.sp").write_text(f"""* logic with ideal clocks
Vref ref 0 pwl(0 0 {ref})
Vfb  fb  0 pulse(0 1.8 10.2n 100p 100p 4.9n 10n)
Vbyp byp 0 pulse(0 1.8 3.3n 100p 100p 4.885n 9.97n)
Vok  ok  0 1.8
Vup  up  0 0
Vdn  dn  0 0
{cosim.lines(1.8, *logic)}
.tran 10p 420n 0 50p
.control
run
wrdata ideal.txt {" ".join(names)}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, capture_output=True, text=True)
    cosim.check(done.stdout + done.stderr)
    assert done.returncode == 0
    waves = measure.read_wrdata(tmp_path / "ideal.txt", names)
    assert waves["v(en)"][1][0] == pytest.approx(1.8) and waves["v(b2)"][1][0] == pytest.approx(1.8)
    assert waves["v(pump_en)"][1][0] == pytest.approx(0)
    rises = {name: measure.crossings(*waves[name], 0.9, "rise") for name in names}
    flag = measure.flag_periods(rises["v(ref)"], rises["v(lor)"], rises["v(fb)"])
    assert 5 <= flag <= 7
    assert measure.flag_periods(rises["v(ref)"], rises["v(sel)"], rises["v(fb)"]) > flag


def test_shell_reference_follows_the_feedback_clock(tmp_path):
    """The shell's reference: a clear pulse 1 ns after the first FB edge past 5 ns, then 5 edges on FB's, then FINISHED."""
    import subprocess

    logic = cosim.build(tmp_path, 5, 4, reference=cosim.Reference(5, 5e-9, 50e-9))
    names = ["v(ref)", "v(fb)", "v(lor)", "v(sel)", "v(finished)"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "shell.sp").write_text(f"""* the shell's reference with ideal clocks
Rref ref_bench ref 100
Vfb  fb  0 pulse(0 1.8 3.2n 100p 100p 4.9n 10n)
Vbyp byp 0 pulse(0 1.8 3.3n 100p 100p 4.885n 9.97n)
Vok  ok  0 1.8
Vup  up  0 0
Vdn  dn  0 0
{cosim.lines(1.8, *logic)}
.tran 10p 400n 0 10p
.control
stop when v(finished) > 0.9
run
wrdata shell.txt {" ".join(names)}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "shell.sp"], cwd=tmp_path, capture_output=True, text=True)
    cosim.check(done.stdout + done.stderr)
    assert done.returncode == 0
    waves = measure.read_wrdata(tmp_path / "shell.txt", names)
    rises = {name: measure.crossings(*waves[name], 0.9, "rise") for name in names}
    ref, fb = rises["v(ref)"], rises["v(fb)"]
    assert ref[0] == pytest.approx(fb[1] + 1e-9, abs=20e-12)
    regular = lor.reference_edges(ref, 5)
    assert regular == pytest.approx(fb[2:7], abs=20e-12)
    assert 5 <= measure.flag_periods(regular, rises["v(lor)"], fb) <= 7
    assert waves["v(ref)"][0][-1] == pytest.approx(rises["v(sel)"][0] + 50e-9, abs=1e-9)


def test_amplitude_sweep_keeps_its_own_step(monkeypatch):
    taken = {}

    def sweep(deck, name, margin=False, step=None):
        taken["step"] = step
        raise BenchError("stopped after the sweep")

    monkeypatch.setattr(oscillator, "amplitude_sweep", sweep)
    with pytest.raises(BenchError):
        lor.preset(SimpleNamespace(vdd=1.8))
    assert taken["step"] == pytest.approx(1 / (40 * 1.03 * 3.2e9), rel=1e-3)
    assert lor.STEP == pytest.approx(1 / (30 * 1.03 * 3.2e9), rel=1e-3)
