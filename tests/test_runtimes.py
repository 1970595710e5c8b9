# ==============================================================================
# test_runtimes.py : CPU-minutes read from bench logs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import runtimes  # noqa: E402


def test_minutes_printed():
    assert runtimes.cpu_minutes("f = 1\ncpu_minutes = 3.50\n") == pytest.approx(3.5)


def test_seconds_are_converted():
    assert runtimes.cpu_minutes("run_cpu_s = 120.0\n") == pytest.approx(2.0)


@pytest.mark.parametrize("text", ["cpu_minutes = 2.0\ncpu_total_s = 600\n", "cpu_total_s = 600\ncpu_minutes = 2.0\n"])
def test_minutes_win_over_seconds_either_order(text):
    assert runtimes.cpu_minutes(text) == pytest.approx(2.0)


def test_untimed_run_is_none():
    assert runtimes.cpu_minutes("lock_us = 13.8\n") is None


def test_garbled_time_fails():
    with pytest.raises(runtimes.RuntimeTableError):
        runtimes.cpu_minutes("cpu_minutes = many\n")


def test_folder_and_faults(tmp_path):
    for path, text in (("spec/lor/tt", "cpu_minutes = 3.0\n"), ("spec/lor/slow", "cpu_minutes = 4.0\n"),
                       ("spec/vco/tt_temp_-40", "f_low_ghz = 2.9\n"),
                       ("faults/bank/run/spec/model/tt", "cpu_minutes = 4.5\n")):
        (tmp_path / path).mkdir(parents=True)
        (tmp_path / path / "command.log").write_text(text)
    found = runtimes.collect(tmp_path)
    assert found["spec"]["lor"] == {"slow": 4.0, "tt": 3.0}
    assert found["spec"]["vco"] == {"tt_temp_-40": None}
    assert found["fault bank"]["model"] == {"tt": 4.5}
    text = runtimes.render(found, "run")
    assert "tt_temp_-40" in text and "11.5" in text
    assert "``slow`` 4.0, ``tt`` 3.0" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(runtimes.RuntimeTableError):
        runtimes.collect(tmp_path)


def test_run_names_are_literals():
    text = runtimes.render({"spec": {"vco": {"fast_temp_-40": 24.1, "tt_temp_125": None}}}, "nokit")
    assert "``fast_temp_-40`` 24.1" in text and "     - ``tt_temp_125``" in text
