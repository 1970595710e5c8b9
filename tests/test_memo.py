# ==============================================================================
# test_memo.py : kept ngspice runs and their keys
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, memo, session  # noqa: E402
from bench.deck import BenchError, Deck  # noqa: E402

CIRCUIT = """.subckt stage in out
R1 in out 1k
C1 out 0 1p
.ends stage
.subckt pair in out
X1 in mid stage
X2 mid out stage
.ends pair
.subckt spare in out
R1 in out 5k
.ends spare
"""

BODY = """V1 in 0 pwl(0 0 1n 1)
Xdut in out pair
.control
tran 10p 5n
wrdata rc.txt v(out)
.endc
"""


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(memo, "STORE", tmp_path / "memo")
    return tmp_path / "memo"


def plain_deck(folder, circuit=CIRCUIT):
    deck = object.__new__(Deck)
    deck.folder, deck.header, deck.circuit = folder, "", circuit
    deck.environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder)}
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return deck


def forbid(monkeypatch, name):
    def refuse(*args, **kwargs):
        raise AssertionError(f"{name} was called on a kept run")
    monkeypatch.setattr(subprocess, name, refuse)


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------

def test_used_text_keeps_what_is_instantiated_and_what_that_instantiates():
    text = memo.used_text(CIRCUIT + BODY)
    assert ".subckt stage" in text and ".subckt pair" in text
    assert ".subckt spare" not in text


def test_key_follows_used_blocks_and_not_unused(tmp_path):
    environment = {"SPICE_USERINIT_DIR": str(tmp_path)}
    base = memo.key(CIRCUIT + BODY, tmp_path, environment)
    assert memo.key(CIRCUIT.replace("5k", "6k") + BODY, tmp_path, environment) == base
    assert memo.key(CIRCUIT.replace("1k", "2k") + BODY, tmp_path, environment) != base
    assert memo.key(CIRCUIT + BODY.replace("5n", "6n"), tmp_path, environment) != base


def test_key_follows_a_named_file_and_not_the_folder(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    for folder in (first, second):
        folder.mkdir()
        (folder / "extra.sp").write_text("R9 out 0 1meg\n")
    text = CIRCUIT + ".include extra.sp\n" + BODY
    assert memo.key(text, first, {}) == memo.key(text, second, {})
    (second / "extra.sp").write_text("R9 out 0 2meg\n")
    assert memo.key(text, first, {}) != memo.key(text, second, {})


def test_outputs_are_the_written_files():
    assert memo.outputs(BODY + "write all.raw v(out)\n") == ["all.raw", "rc.txt"]
    assert memo.outputs("* no control lines\n") == []


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

def test_a_kept_run_gives_the_same_log_and_outputs(tmp_path, store, monkeypatch):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    log = plain_deck(first).run("rc", BODY)
    written = (first / "rc.txt").read_bytes()

    forbid(monkeypatch, "run")
    again = plain_deck(second).run("rc", BODY)
    assert again == log
    assert (second / "rc.txt").read_bytes() == written
    t, v = measure.read_wrdata(second / "rc.txt", ["out"])["out"]
    assert 0.5 < v[-1] < 1.0


def test_a_changed_block_simulates_again(tmp_path, store):
    plain_deck(tmp_path).run("rc", BODY)
    slow = plain_deck(tmp_path, CIRCUIT.replace("1k", "10k")).run("rc", BODY)
    _, v = measure.read_wrdata(tmp_path / "rc.txt", ["out"])["out"]
    assert "rc" in slow and v[-1] < 0.5


def test_a_garbled_entry_is_simulated_again_and_dropped(tmp_path, store):
    deck = plain_deck(tmp_path)
    deck.run("rc", BODY)
    kept = list(store.rglob("*.pickle.gz"))
    assert len(kept) == 1
    kept[0].write_bytes(b"not a kept run")
    (tmp_path / "rc.txt").unlink()
    deck.run("rc", BODY)
    assert (tmp_path / "rc.txt").is_file()
    assert not kept[0].exists()


def test_a_failed_run_is_not_kept(tmp_path, store):
    with pytest.raises(BenchError):
        plain_deck(tmp_path).run("bad", BODY.replace("Xdut in out pair", "Xdut in out nosuch"))
    assert not list(store.rglob("*.pickle.gz"))


def test_a_run_without_its_output_is_not_kept(tmp_path, store):
    plain_deck(tmp_path).run("quiet", BODY.replace("wrdata rc.txt v(out)", "wrdata sub/rc.txt v(out)"))
    assert not list(store.rglob("*.pickle.gz"))


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

SESSION_BODY = """V1 in 0 pwl(0 0 1n 1)
Xdut in out pair
"""


def stepped(deck, upto=(2e-9, 4e-9)):
    with session.Session(deck, "walk", SESSION_BODY, 10e-12, 5e-9) as run:
        found = []
        for time in upto:
            run.run_to(time)
            found.append(run.waves(f"{time * 1e9:.0f}", ["out"], ["v(out)"])["out"][1][-1])
    return found


def test_a_kept_session_replays_without_ngspice(tmp_path, store, monkeypatch):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    levels = stepped(plain_deck(first))
    assert 0.2 < levels[0] < levels[1] < 1.0

    forbid(monkeypatch, "Popen")
    assert stepped(plain_deck(second)) == levels
    assert (second / "walk_4.txt").read_bytes() == (first / "walk_4.txt").read_bytes()


def test_a_session_that_leaves_the_kept_commands_goes_on_live(tmp_path, store, monkeypatch):
    stepped(plain_deck(tmp_path))
    other = tmp_path / "other"
    other.mkdir()
    live = stepped(plain_deck(other), upto=(2e-9, 3e-9))
    fresh = tmp_path / "fresh"
    fresh.mkdir()
    monkeypatch.setattr(memo, "STORE", store.parent / "elsewhere")
    assert stepped(plain_deck(fresh), upto=(2e-9, 3e-9)) == live


def test_comments_blank_lines_and_repeated_blocks_leave_the_key_alone(tmp_path):
    plain = memo.key(CIRCUIT + BODY, tmp_path, {})
    noted = "* the cells of one bench\n\n" + CIRCUIT.replace(".ends stage\n", ".ends stage\n* stage\n\n") + BODY
    repeated = CIRCUIT + CIRCUIT.split(".subckt pair")[0] + BODY
    assert memo.key(noted, tmp_path, {}) == plain
    assert memo.key(repeated, tmp_path, {}) == plain
    assert memo.key(CIRCUIT.replace("1k", "1k\nR2 out 0 1meg", 1) + BODY, tmp_path, {}) != plain
