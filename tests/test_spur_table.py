# ==============================================================================
# test_spur_table.py : datasheet reference spur table from spur bench logs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import spur_table  # noqa: E402

POINT = """band_{label} = {band}
vctrl_v_{label} = {vctrl}
kvco_mhz_v_{label} = 300
ripple_uv_{label} = {ripple}
lag_ps_{label} = 2.5
up_width_ps_{label} = 280
dn_width_ps_{label} = 270
ref_dbc_{label} = {dbc}
"""


def log(points, worst=None, pair=True, cpu=360.0):
    text = "# spur bench, schematic\n"
    for label, (band, vctrl, ripple, dbc) in points.items():
        text += POINT.format(label=label, band=band, vctrl=vctrl, ripple=ripple, dbc=dbc)
    if worst is None:
        worst = max(dbc for _, _, _, dbc in points.values())
    text += f"ref_dbc = {worst}\n"
    if pair:
        text += "pair_gain_ratio = 1.05\npair_offset_ps = -3.25\n"
    return text + f"cpu_total_s = {cpu}\n"


def write(folder, name, text):
    path = folder / "spec" / "spur" / name
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def three_corners(folder):
    for corner in spur_table.CORNERS:
        write(folder, corner, log({"97_5": (8, 0.85, 60, -88.0), "102_5": (4, 0.93, 80, -84.0)}))


def test_worst_point_either_order():
    # the worst is picked whether it comes first or last in the log
    first = spur_table.figures(log({"97_5": (8, 0.85, 90, -70.0), "102_5": (4, 0.93, 80, -84.0)}))
    last = spur_table.figures(log({"97_5": (8, 0.85, 60, -88.0), "102_5": (4, 0.93, 80, -74.0)}))
    assert spur_table.worst_point(first) == ("97_5", -70.0)
    assert spur_table.worst_point(last) == ("102_5", -74.0)


def test_table_rows_in_order(tmp_path):
    three_corners(tmp_path)
    write(tmp_path, "tt_sample_10", log({"100": (6, 0.9, 100, -80.0)}, pair=False))
    write(tmp_path, "tt_sample_2", log({"100": (6, 0.9, 100, -75.5)}, pair=False, cpu=120.0))
    table = spur_table.collect(tmp_path)
    assert [name for name, _ in table] == ["tt", "slow", "fast", "tt_sample_2", "tt_sample_10"]
    lines = spur_table.render(table, "run x").splitlines()
    assert "run x" in lines[0]
    row = lines.index("   * - tt, no mismatch")
    assert lines[row + 1:row + 12] == ["     - -84.0", "     - 102.5", "     - 4", "     - 0.930", "     - 300",
                                       "     - 80", "     - 2.5", "     - 280, 270", "     - 1.050",
                                       "     - -3.25", "     - 6.00"]
    sample = lines.index("   * - tt, sample 2")
    assert lines[sample + 1] == "     - -75.5" and lines[sample + 9:sample + 12] == [
        "     - not run", "     - not run", "     - 2.00"]


def test_ref_dbc_not_the_worst_fails():
    found = spur_table.figures(log({"97_5": (8, 0.85, 90, -70.0), "102_5": (4, 0.93, 80, -84.0)}, worst=-84.0))
    with pytest.raises(spur_table.SpurTableError):
        spur_table.worst_point(found)


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "tt", log({"100": (6, 0.9, 100, -80.0)}))
    write(tmp_path, "slow", log({"100": (6, 0.9, 100, -80.0)}))
    with pytest.raises(spur_table.SpurTableError):
        spur_table.collect(tmp_path)


def test_unknown_run_fails(tmp_path):
    three_corners(tmp_path)
    write(tmp_path, "typical", log({"100": (6, 0.9, 100, -80.0)}))
    with pytest.raises(spur_table.SpurTableError):
        spur_table.collect(tmp_path)


def test_garbled_value_fails():
    with pytest.raises(spur_table.SpurTableError):
        spur_table.figures("ref_dbc_100 = loud\n")


def test_missing_figure_fails():
    text = log({"100": (6, 0.9, 100, -80.0)}).replace("ripple_uv_100 = 100\n", "")
    with pytest.raises(spur_table.SpurTableError):
        spur_table.row("tt", spur_table.figures(text))


def test_log_without_lock_point_fails():
    with pytest.raises(spur_table.SpurTableError):
        spur_table.worst_point(spur_table.figures("ref_dbc = -80\ncpu_total_s = 60\n"))


def test_corner_without_the_pair_fails():
    with pytest.raises(spur_table.SpurTableError):
        spur_table.row("slow", spur_table.figures(log({"100": (6, 0.9, 100, -80.0)}, pair=False)))


def test_sample_with_the_pair_fails():
    with pytest.raises(spur_table.SpurTableError):
        spur_table.row("tt_sample_3", spur_table.figures(log({"100": (6, 0.9, 100, -80.0)})))


def test_failed_table_writes_nothing(tmp_path):
    out = tmp_path / "spur.rst"
    assert spur_table.main([str(tmp_path / "missing"), "run", "--out", str(out)]) == 1
    assert not out.exists()
