# ==============================================================================
# test_results.py : datasheet results table from a values table
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402

ROWS = {"bank_hold": {"name": "bank_hold", "min": 0},
        "lock_time": {"name": "lock_time", "max": 20},
        "jitter_stretch": {"name": "jitter_stretch", "max": 1.2, "stretch": True},
        "pfd_offset": {"name": "pfd_offset", "min": -5, "max": 5}}


def values_file(tmp_path, records, header="row,where,value,unit,netlist"):
    path = tmp_path / "values.csv"
    path.write_text(header + "\n" + "\n".join(records) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_temperature_ends_either_order(tmp_path, order):
    records = ["bank_hold,slow temp=-40,40.0,mV,schematic", "bank_hold,slow temp=125,-12.5,mV,schematic"][::order]
    lines = results.table_rows(results.read_values(values_file(tmp_path, records)), ROWS, set())
    label, cells, limit, slack, source, name = lines[0]
    assert cells == ["–", "-12.5", "–"]
    assert slack == "-12.5"
    assert limit == "at least 0"


@pytest.mark.parametrize("order", [1, -1])
def test_maximum_row_takes_greatest_either_order(tmp_path, order):
    records = ["lock_time,tt,13.8,us,schematic", "lock_time,fast,16.2,us,schematic"][::order]
    lines = results.table_rows(results.read_values(values_file(tmp_path, records)), ROWS, {"lock_time"})
    label, cells, limit, slack, source, name = lines[0]
    assert cells == ["13.8", "–", "16.2"]
    assert slack == "3.800"
    assert name == "lock_time (pending)"
    assert source == "model"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pair, cell, slack", [(("-7.25", "3.5"), "-7.250", "-2.250"), (("6.5", "-2.5"), "6.500", "-1.500"),
                                               (("-4.5", "2.25"), "-4.500", "0.500")])
def test_two_sided_row_takes_the_value_nearest_a_limit_either_order(tmp_path, order, pair, cell, slack):
    records = [f"pfd_offset,tt,{value},ps,schematic" for value in pair][::order]
    lines = results.table_rows(results.read_values(values_file(tmp_path, records)), ROWS, set())
    label, cells, limit, found, source, name = lines[0]
    assert cells == [cell, "–", "–"]
    assert found == slack
    assert limit == "-5 to 5"


def test_row_without_a_limit_fails():
    with pytest.raises(results.ResultsError):
        results.worst([1.0], {"name": "x"})


def test_stretch_row_is_tagged(tmp_path):
    lines = results.table_rows(results.read_values(values_file(tmp_path, ["jitter_stretch,slow,1.0,ps,schematic"])),
                               ROWS, set())
    assert lines[0][-1] == "jitter_stretch (stretch)"


def test_garbled_value_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(values_file(tmp_path, ["lock_time,tt,fast,us,schematic"]))


def test_wrong_columns_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(values_file(tmp_path, ["lock_time,tt,1"], header="row,place,figure"))


def test_empty_table_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(values_file(tmp_path, []))


def test_unlabelled_row_fails(tmp_path):
    table = results.read_values(values_file(tmp_path, ["nokit_row,tt,1.0,x,schematic"]))
    with pytest.raises(results.ResultsError):
        results.table_rows(table, {"nokit_row": {"name": "nokit_row", "max": 2}}, set())


def test_missing_file_fails(tmp_path):
    assert results.main([str(tmp_path / "absent.csv"), "run", "--out", str(tmp_path / "out.rst")]) == 1


def test_readme_block_replaced_and_markers_required(tmp_path):
    lines = [("Lock (us)", ["13.8", "–", "16.2"], "at most 20", "3.800", "model", "lock_time")]
    text = "intro\n" + results.README_START + "\nold\n" + results.README_END + "\nafter\n"
    done = results.replace_block(text, results.render_markdown(lines))
    assert "| Lock (us) | 13.8 | – | 16.2 | at most 20 | 3.800 | model | lock_time |" in done
    assert "old" not in done and done.startswith("intro") and done.endswith("after\n")
    with pytest.raises(results.ResultsError):
        results.replace_block("no markers", "x")


@pytest.mark.parametrize("order", [1, -1])
def test_selftest_table_takes_worst_errors_either_order(tmp_path, order):
    records = ["fmon_selftest,tt,0,errors,model", "fmon_selftest,slow,2,errors,model",
               "fmon_selftest,slow,0,errors,model", "fmon_selftest,fast,0,errors,model",
               "lock_time,tt,13.9,us,model", "lock_time,slow,13.7,us,model", "lock_time,fast,13.4,us,model"]
    text = results.render_selftest(results.read_values(values_file(tmp_path, records[::order])), "run")
    lines = text.splitlines()
    slow = lines.index("   * - slow")
    assert lines[slow + 1:slow + 3] == ["     - 2", "     - 13.7"]


def test_selftest_table_needs_every_corner(tmp_path):
    records = ["fmon_selftest,tt,0,errors,model", "lock_time,tt,13.9,us,model"]
    with pytest.raises(results.ResultsError):
        results.render_selftest(results.read_values(values_file(tmp_path, records)), "run")


def test_phase_margin_at_both_ends_names_its_source():
    assert results.source_of("vco_phase_margin").startswith("model")
    assert results.source_of("vco_kvco_min") == "schematic, divider extracted"
