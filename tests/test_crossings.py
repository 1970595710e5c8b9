# ==============================================================================
# test_crossings.py : log reading and judging of the crossing runs
# ==============================================================================

import numpy as np
import pytest

from bench import corner, crossings, measure

# ------------------------------------------------------------------------------
# Crossing definitions
# ------------------------------------------------------------------------------

def test_crossings_from_locked_corners():
    table = corner.crossings()
    assert table["slow_cold"]["process"] == "ss" and table["slow_cold"]["temp"] == -40
    assert table["slow_cold"]["res"] == "high" and table["slow_cold"]["vdd"] == 1.71
    assert table["fast_hot"]["process"] == "ff" and table["fast_hot"]["vdd"] == 1.71
    assert table["fast_hot"]["temp"] == 125 and table["fast_hot"]["res"] == "low"
    assert table["slow_rc_low"]["process"] == "ss" and table["slow_rc_low"]["cap"] == "low"
    assert table["fast_rc_high"]["process"] == "ff" and table["fast_rc_high"]["cap"] == "high"
    assert table["slow_cold"]["params"]["coil_q"] == 10 and table["fast_hot"]["params"]["coil_q"] == 12


def test_crossing_header_swaps_passives():
    text = corner.header("slow_rc_low")
    assert "parameters_fet_ss" in text and "parameters_res_low" in text and "res_low__cap_low" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text and "res_nom" not in text


def test_unknown_crossing_raises():
    with pytest.raises(KeyError):
        corner.header("nokit")


# ------------------------------------------------------------------------------
# Log records
# ------------------------------------------------------------------------------

LOG = """Note: something = else here
run = 0
ratio = 2.0e+00
ta                  =  1.5e-08 targ=  1.5e-08
tb = 2.0e-08 plus words
run = 1
ratio = 1.5
"""


def test_records_in_order_and_groups():
    found = crossings.records(LOG)
    assert found == [("run", 0.0), ("ratio", 2.0), ("ta", 1.5e-8), ("run", 1.0), ("ratio", 1.5)]
    cut = crossings.groups(found, "run")
    assert [entry["ratio"] for entry in cut] == [2.0, 1.5]
    assert crossings.last(found, "ratio") == 1.5


@pytest.mark.parametrize("text", ["ratio = nan\n", "ratio = 2.0x\n", "ratio = inf\n"])
def test_garbled_value_raises(text):
    with pytest.raises(crossings.CrossingError):
        crossings.records(text)


def test_missing_value_raises():
    with pytest.raises(crossings.CrossingError):
        crossings.last(crossings.records(LOG), "duty_ip")
    with pytest.raises(crossings.CrossingError):
        crossings.groups(crossings.records(LOG), "lag_ps")


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def test_row_limits():
    assert crossings.row("cp", "x", 4.9, high=5)[4]
    assert not crossings.row("cp", "x", 5.1, high=5)[4]
    assert not crossings.row("cml2cmos", "x", 46.9, low=47, high=53)[4]
    assert crossings.row("cml2cmos", "x", 47.0, low=47, high=53, unit="%")[3] == "47 to 53 %"
    with pytest.raises(crossings.CrossingError):
        crossings.row("cp", "x", 1.0)


def test_worst_in_both_orders():
    assert crossings.worst([49.0, 54.0, 47.5], 50) == 54.0
    assert crossings.worst([47.5, 54.0, 49.0], 50) == 54.0
    assert crossings.worst([45.0, 52.0], 50) == 45.0
    assert crossings.worst([52.0, 45.0], 50) == 45.0


def test_cp_mismatch_worst_sign_both_orders():
    def log(values):
        return "".join(f"vctrl_v = {v}\nmismatch_pct = {m}\n" for v, m in zip((0.45, 0.9, 1.35), values)) + \
            "pin_settle_95pct_ns = 300\npin_final_error_mv = -12\n"
    for values in ([1.0, -6.0, 2.0], [2.0, 1.0, -6.0]):
        rows = crossings.judge_cp(crossings.records(log(values)), None)
        assert rows[0][2] == 6.0 and not rows[0][4]
    rows = crossings.judge_cp(crossings.records(log([1.0, -2.5, 2.0])), None)
    assert rows[0][2] == 2.5 and rows[0][4]
    assert [entry[2] for entry in rows[1:]] == [-12, 300]


@pytest.mark.parametrize("error, passed", [(-62, False), (62, False), (-49, True)])
def test_cp_precharge_error_both_signs(error, passed):
    text = "".join(f"vctrl_v = {v}\nmismatch_pct = 1\n" for v in (0.45, 0.9, 1.35)) + f"pin_final_error_mv = {error}\n"
    rows = crossings.judge_cp(crossings.records(text), None)
    assert len(rows) == 2 and rows[1][4] is passed


def test_vco_band_ends_known():
    text = ("f_code0_v0p45_ghz = 3.35\nf_code15_v0p45_ghz = 2.85\nf_code15_v1p35_ghz = 3.00\n"
            "f_code0_v1p35_ghz = 3.57\nbank8_a7_swing_v = 0.4\n")
    rows = crossings.judge_vco(crossings.records(text), None)
    assert [entry[2] for entry in rows] == [2.85, 3.57, 0.4]
    assert [entry[4] for entry in rows] == [True, True, False]


def test_div2_ratio_and_missing_run():
    runs = "".join(f"run = {n}\nfin_ghz = {f}\namp_v = {a}\nratio = {r}\nphase_err = 0.5\n"
                   for n, (f, a, r) in enumerate([(3.2e9, 0.4, 2), (3.2e9, 0.4, 2), (3.2e9, 0.4, 2), (2.8e9, 0.4, 2),
                                                   (3.6e9, 0.4, 1), (3.2e9, 0.3, 2), (2.8e9, 0.3, 2), (3.6e9, 0.3, 2)]))
    duty = "duty_ip = 50\nduty_in = 50\nduty_qp = 55\nduty_qn = 50\n"
    text = runs.replace("phase_err = 0.5\n", "phase_err = 0.5\n" + duty, 1)
    rows = crossings.judge_div2(crossings.records(text), None)
    assert [entry[4] for entry in rows] == [True, False, True, True, True, False]
    assert rows[-1][2] == 55
    with pytest.raises(crossings.CrossingError):
        crossings.judge_div2(crossings.records(text.split("run = 7")[0]), None)


def test_clksw_phases_from_waves(tmp_path):
    t = np.arange(0, 20e-9, 1e-12)
    line = np.where((t % 1e-9) < 0.5e-9, 1.8, 0.0)
    line[(t > 10e-9) & (t < 10.2e-9)] = 0.0
    columns = []
    for wave in (line, line, np.zeros_like(t), np.zeros_like(t) + 0.05, np.zeros_like(t)):
        columns += [t, wave]
    np.savetxt(tmp_path / "clksw_wave.txt", np.column_stack(columns))
    (tmp_path / "vdd").write_text("1.8")
    text = "yqp_byp_max = 0.0\nyqn_byp_max = 0.05\n"
    with pytest.raises(measure.MeasureError):
        crossings.judge_clksw(crossings.records(text), tmp_path)
    columns[5], columns[7] = line, line
    np.savetxt(tmp_path / "clksw_wave.txt", np.column_stack(columns))
    rows = crossings.judge_clksw(crossings.records(text), tmp_path)
    assert rows[0][2] == pytest.approx(300, abs=2) and rows[0][4]
    assert rows[1][2] == 0.05 and rows[1][4]


def test_clksw_missing_wave_raises(tmp_path):
    (tmp_path / "vdd").write_text("1.8")
    with pytest.raises(measure.MeasureError):
        crossings.judge_clksw(crossings.records("yqp_byp_max = 0\nyqn_byp_max = 0\n"), tmp_path)


def test_start_swing_known_answer():
    t = np.linspace(0, 20e-9, 4001)
    plus = 0.9 + 0.25 * np.sin(2 * np.pi * 3.2e9 * t) * (t > 10e-9)
    minus = 0.9 - 0.25 * np.sin(2 * np.pi * 3.2e9 * t) * (t > 10e-9)
    assert crossings.start_swing(t, plus, minus, 15e-9) == pytest.approx(0.5, rel=0.01)
    assert crossings.start_swing(t, plus, minus, 5e-9) == pytest.approx(0.5, rel=0.01)
    assert crossings.start_swing(t, plus, plus, 15e-9) == pytest.approx(0.0, abs=1e-12)


def test_start_swing_short_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(crossings.CrossingError):
        crossings.start_swing(t, t, t, 15e-9)
