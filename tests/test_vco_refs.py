# ==============================================================================
# test_vco_refs.py : known answers for the gate reference settling reader
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("vco_refs", Path(__file__).resolve().parent.parent / "bench" / "blocks" / "vco_refs.py")
vco_refs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_refs)


def decay(tau, step=0.1e-9, stop=800e-9, size=0.1):
    starts = np.arange(0, stop, step)
    return starts, starts + step, 1.2 + size * np.exp(-starts / tau)


@pytest.mark.parametrize("tau", [15e-9, 60e-9])
def test_settling_of_an_exponential(tau):
    starts, stops, values = decay(tau)
    when, final = vco_refs.settled_at(starts, stops, values, 0.0, 800e-9, 1e-3)
    assert final == pytest.approx(1.2, abs=1e-4)
    assert when == pytest.approx(tau * np.log(100), abs=1e-9)


def test_a_longer_decay_settles_later():
    early = vco_refs.settled_at(*decay(15e-9), 0.0, 800e-9, 1e-3)[0]
    late = vco_refs.settled_at(*decay(30e-9), 0.0, 800e-9, 1e-3)[0]
    assert late == pytest.approx(2 * early, rel=0.02)


def test_a_falling_start_counts_as_unsettled():
    starts, stops, values = decay(20e-9, size=-0.1)
    assert vco_refs.settled_at(starts, stops, values, 0.0, 800e-9, 1e-3)[0] == pytest.approx(20e-9 * np.log(100), abs=1e-9)


def test_periods_past_the_segment_are_left_out():
    starts, stops, values = decay(20e-9)
    values[starts > 300e-9] = 5.0
    when, final = vco_refs.settled_at(starts, stops, values, 0.0, 300e-9, 1e-3)
    assert final == pytest.approx(1.2, abs=1e-3) and when < 100e-9


def test_a_segment_without_periods_fails():
    starts, stops, values = decay(20e-9)
    with pytest.raises(vco_refs.measure.MeasureError):
        vco_refs.settled_at(starts, stops, values, 900e-9, 950e-9, 1e-3)


def test_the_vco_gets_a_supply_of_its_own():
    circuit = vco_refs.own_supply("Vdd     vdd 0 1.8\nXvco    vdd 0 vctrl b3 vco\nXamp    vdd 0 ckp ampdet\n", 1.71)
    assert "Xvco    vdd_vco 0 vctrl" in circuit and "Vddvco  vdd_vco 0 1.71" in circuit
    assert "Xamp    vdd 0 ckp" in circuit


def test_a_circuit_without_the_vco_line_fails():
    with pytest.raises(vco_refs.measure.MeasureError):
        vco_refs.own_supply("Vdd     vdd 0 1.8\nXamp    vdd 0 ckp ampdet\n", 1.8)


def test_the_settling_deck_reads_the_vco_supply():
    body = vco_refs.settle_body(1.8, 6, 8, 7, 0.9, 25)
    assert body.count("Xvco    vdd_vco 0 ") == 1 and "i(vddvco)" in body


def test_a_netlist_of_cells_runs_under_the_corner_header(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.setenv(name, "")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt div2 VDD VSS\n.ends div2\n")
    vco_refs.use_netlist(cells, "fast", tmp_path)
    header = (tmp_path / "header.spice").read_text()
    assert "parameters_fet_ff" in header and ".param vdd=1.89" in header
    assert vco_refs.os.environ["SIGNOFF_NETLIST"] == str(cells.resolve())
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_an_unknown_corner_for_the_netlist_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.setenv(name, "")
    with pytest.raises((KeyError, SystemExit)):
        vco_refs.use_netlist(tmp_path / "cells.spice", "nokit", tmp_path)


def test_forced_nodes_sit_inside_the_vco_cell():
    circuit = ".subckt vco VDD VSS\nXm a b c\n.ends vco\n.subckt bias VDD\n.ends bias\n"
    held = vco_refs.forced(circuit, {"vhigh": 1.2, "vlow": 0.7})
    cell = held[:held.index(".ends vco")]
    assert "Vforce_vhigh vhigh VSS 1.2" in cell and "Vforce_vlow vlow VSS 0.7" in cell
    assert vco_refs.forced(circuit, {}) == circuit


def test_forcing_without_a_vco_cell_fails():
    with pytest.raises(vco_refs.measure.MeasureError):
        vco_refs.forced(".subckt bias VDD\n.ends bias\n", {"vhigh": 1.2})


def test_the_reference_table_keeps_each_node_in_its_column():
    rows = [[-40, 1.2, -40, 0.7], [42.5, 1.1, 42.5, 0.6], [125, 1.0, 125, 0.5]]
    table = vco_refs.reference_table(rows, ["vhigh", "vlow"], (-40, 42.5, 125))
    assert list(table["vhigh"]) == [1.2, 1.1, 1.0] and list(table["vlow"]) == [0.7, 0.6, 0.5]


@pytest.mark.parametrize("rows", [[[-40, 1.2, -40, 0.7]], [[-40, 1.2], [42.5, 1.1], [125, 1.0]],
                                  [[25, 1.2, 25, 0.7], [42.5, 1.1, 42.5, 0.6], [125, 1.0, 125, 0.5]],
                                  [[-40, np.nan, -40, 0.7], [42.5, 1.1, 42.5, 0.6], [125, 1.0, 125, 0.5]]])
def test_a_short_shifted_or_garbled_sweep_fails(rows):
    with pytest.raises(vco_refs.measure.MeasureError):
        vco_refs.reference_table(rows, ["vhigh", "vlow"], (-40, 42.5, 125))
