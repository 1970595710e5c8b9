# ==============================================================================
# test_lor.py : known answers for the loss-of-reference measures
# ==============================================================================

import numpy as np
import pytest

from bench import cosim, lor, measure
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


def test_figures_need_the_handover():
    t = np.arange(0, 600e-9, 20e-12)
    ref = np.where((t < 295e-9) & ((t % PERIOD) < PERIOD / 2), 1.8, 0.0)
    fb = np.where((t % PERIOD) < PERIOD / 2, 1.8, 0.0)
    flag = np.where(t > 352e-9, 1.8, 0.0)
    sel = np.where(t > 372e-9, 1.8, 0.0)
    pll = (t % 1.25e-9) < 0.625e-9
    byp = (t % 9.97e-9) < 4.985e-9
    oip = np.where(np.where(t < 380e-9, pll, byp), 1.8, 0.0)
    waves = {name: (t, np.zeros_like(t)) for name in lor.SAVED}
    waves.update({"v(ref)": (t, ref), "v(fb)": (t, fb), "v(lor)": (t, flag), "v(sel)": (t, sel),
                  "v(oip)": (t, oip), "v(oin)": (t, 1.8 - oip)})
    found = lor.figures(waves, 1.8, 290e-9)
    assert found["flag_periods"] == pytest.approx(5.2, abs=0.01)
    assert found["min_pulse_ps"] == pytest.approx(625, abs=25)
    stuck = dict(waves, **{"v(oip)": (t, np.where(pll, 1.8, 0.0))})
    with pytest.raises(BenchError):
        lor.figures(stuck, 1.8, 290e-9)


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
