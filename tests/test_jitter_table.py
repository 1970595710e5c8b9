# ==============================================================================
# test_jitter_table.py : datasheet jitter table from noise bench logs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import jitter  # noqa: E402

LOG = """# estimate from .noise at bias points and the ISF of a noiseless transient, schematic
band_code = 6
amp_code = 4
kvco_mhz_per_v = 284.31
icp_ua = 199.2
pump_ps = {pump}
filter_ps = 0.1450
jitter_ps = {total}
run_cpu_s = 180.0
"""


def write_run(folder, values):
    for corner, (pump, total) in values.items():
        path = folder / "spec" / "noise" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(LOG.format(pump=pump, total=total))


def test_table_by_corner(tmp_path):
    write_run(tmp_path, {"tt": (0.789, 0.932), "slow": (0.956, 1.161), "fast": (0.641, 0.905)})
    text = jitter.render(jitter.collect(tmp_path), "run x")
    lines = text.splitlines()
    total = lines.index("   * - Jitter of the I output, 10 kHz to 50 MHz (ps rms)")
    assert lines[total + 1:total + 4] == ["     - 0.932", "     - 1.161", "     - 0.905"]
    pump = lines.index("   * - Pump (ps rms)")
    assert lines[pump + 1:pump + 4] == ["     - 0.789", "     - 0.956", "     - 0.641"]
    assert "   * - Band at lock" in lines and "run x" in lines[0]


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, {"tt": (0.7, 0.9), "slow": (0.8, 1.0)})
    with pytest.raises(jitter.JitterTableError):
        jitter.collect(tmp_path)


def test_garbled_value_fails():
    with pytest.raises(jitter.JitterTableError):
        jitter.figures("pump_ps = lots\njitter_ps = 1.0\n")


def test_log_without_total_fails():
    with pytest.raises(jitter.JitterTableError):
        jitter.figures("pump_ps = 0.5\n")


def test_unknown_source_fails():
    table = {corner: {"jitter_ps": 1.0, "mystery_ps": 0.1} for corner in jitter.CORNERS}
    with pytest.raises(jitter.JitterTableError):
        jitter.render(table, "run")


def test_sources_must_agree_across_corners():
    table = {corner: {"jitter_ps": 1.0, "pump_ps": 0.5} for corner in jitter.CORNERS}
    table["fast"]["filter_ps"] = 0.1
    with pytest.raises(jitter.JitterTableError):
        jitter.render(table, "run")


def test_gate_sources_and_resistors_are_labelled():
    table = {corner: {"jitter_ps": 1.0, "gate_reference_ps": 0.1, "gate_resistors_ps": 0.05,
                      "jitter_gate_ps": 0.112, "gate_xrvhp_ps": 0.03} for corner in jitter.CORNERS}
    lines = jitter.render(table, "run").splitlines()
    assert "   * - Varactor gate references (ps rms)" in lines
    assert "   * - Gate resistor XRVHP alone (ps rms)" in lines
    assert lines.index("   * - Varactor gate references (ps rms)") < lines.index("   * - Gate resistor XRVHP alone (ps rms)")


def test_reset_width_is_a_condition_not_a_source():
    table = {corner: {"jitter_ps": 1.0, "pump_ps": 0.5, "pfd_reset_ps": 305.6} for corner in jitter.CORNERS}
    lines = jitter.render(table, "run").splitlines()
    assert "   * - UP and DN overlap at lock (ps)" in lines
    assert not any("pfd_reset" in line for line in lines)
