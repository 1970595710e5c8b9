# ==============================================================================
# test_div2_alone.py : known answers for the divider bench's figures
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "bench" / "div2_alone.sp").read_text()
FIGURE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$")


def figures(tmp_path, ip, qp):
    """The bench's figures, with ideal sources in place of the divider."""
    tran = re.search(r"(?m)^\.tran .*$", BENCH)[0]
    control = BENCH[BENCH.index(".control"):BENCH.index(".endc") + len(".endc")]
    deck = "\n".join([
        "div2 bench figures on ideal outputs",
        f"Vip ip 0 {ip}",
        "Ein in 0 vol='1.8 - v(ip)'",
        f"Vqp qp 0 {qp}",
        "Eqn qn 0 vol='1.8 - v(qp)'",
        tran, control, ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(tmp_path)})
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}, done.stdout + done.stderr


def sine(frequency, phase):
    return f"sin(0.9 0.5 {frequency} 0 0 {phase})"


def test_half_rate_quadrature(tmp_path):
    found, _ = figures(tmp_path, sine(1.6e9, 0), sine(1.6e9, -90))
    assert found["div_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert found["iq_phase_deg"] == pytest.approx(90.0, abs=0.5)
    assert found["out_swing_v"] == pytest.approx(1.0, abs=0.01)


def test_full_rate_reads_one(tmp_path):
    found, _ = figures(tmp_path, sine(3.2e9, 0), sine(3.2e9, -90))
    assert found["div_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_quarter_rate_runs_out_of_periods(tmp_path):
    found, log = figures(tmp_path, sine(0.8e9, 0), sine(0.8e9, -90))
    assert "div_ratio" not in found
    assert re.search(r"(?i)error|failed|no such vector", log)


def test_q_leading_reads_270(tmp_path):
    found, _ = figures(tmp_path, sine(1.6e9, 0), sine(1.6e9, 90))
    assert found["iq_phase_deg"] == pytest.approx(270.0, abs=0.5)


def test_small_lag_in_both_orders(tmp_path):
    late, _ = figures(tmp_path, sine(1.6e9, 0), sine(1.6e9, -95))
    early, _ = figures(tmp_path, sine(1.6e9, 0), sine(1.6e9, -85))
    assert late["iq_phase_deg"] == pytest.approx(95.0, abs=0.5)
    assert early["iq_phase_deg"] == pytest.approx(85.0, abs=0.5)


def test_stopped_divider_gives_no_figure(tmp_path):
    found, log = figures(tmp_path, "dc 1.2", sine(1.6e9, -90))
    assert "div_ratio" not in found
    assert "iq_phase_deg" not in found
    assert re.search(r"(?i)error|failed|no such vector", log)
