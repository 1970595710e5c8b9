# ==============================================================================
# test_stretch.py : known moves of the VCO bench's stretch check
# ==============================================================================

import pytest

from bench import stretch

PLAIN = """vco: starting
band_100_code = 3
f_low_ghz = 2.70
f_high_ghz = 3.42
overlap_min_pct = 78.6
hold_margin_mv = 20.0
kvco_min_mhz_v = 100
kvco_max_mhz_v = 300
pushing_mhz_v = -47.4
switch_node_min_v = 1.24
iq_phase_deg = 90.08
pm_deg = 60.0
stretch = 1
"""


def stretched(**changes):
    found = stretch.figures(PLAIN)
    found.update(changes, stretch=2)
    return found


def test_figures_read_every_named_number():
    found = stretch.figures(PLAIN)
    assert found["band_100_code"] == 3 and found["pushing_mhz_v"] == -47.4 and "vco" not in found
    with pytest.raises(ValueError):
        stretch.figures("kvco_min_mhz_v = nan%\n")


def test_moves_known_in_both_directions():
    found = stretch.moves(stretch.figures(PLAIN), stretched(kvco_min_mhz_v=103.0, kvco_max_mhz_v=291.0))
    assert found["kvco_min_mhz_v"][2] == pytest.approx(3.0)
    assert found["kvco_max_mhz_v"][2] == pytest.approx(-3.0)
    assert found["f_low_ghz"][2] == 0
    # a negative figure moves by its own size, not by a sign flip
    assert stretch.moves(stretch.figures(PLAIN), stretched(pushing_mhz_v=-46.4))["pushing_mhz_v"][2] == \
        pytest.approx(100 / 47.4)
    back = stretch.moves(stretched(kvco_min_mhz_v=103.0), stretch.figures(PLAIN))
    assert back["kvco_min_mhz_v"][2] == pytest.approx(-300 / 103)


def test_a_small_margin_moves_against_its_floor():
    found = stretch.moves(stretch.figures(PLAIN), stretched(hold_margin_mv=22.0))
    assert found["hold_margin_mv"][2] == pytest.approx(2.0)
    found = stretch.moves(stretched(hold_margin_mv=400.0), stretched(hold_margin_mv=412.0))
    assert found["hold_margin_mv"][2] == pytest.approx(3.0)


def test_missing_or_useless_figures_fail():
    plain = stretch.figures(PLAIN)
    with pytest.raises(ValueError):
        stretch.moves(plain, {name: value for name, value in stretched().items() if name != "pm_deg"})
    with pytest.raises(ValueError):
        stretch.moves({name: value for name, value in plain.items() if name != "f_low_ghz"}, stretched())
    with pytest.raises(ValueError):
        stretch.moves(plain, stretched(pm_deg=float("inf")))
    with pytest.raises(ValueError):
        stretch.moves(dict(plain, kvco_min_mhz_v=0.0), stretched(kvco_min_mhz_v=0.0))


def test_main_flags_a_move_over_the_bound(tmp_path, monkeypatch, capsys):
    plain, long = tmp_path / "plain.log", tmp_path / "long.log"
    plain.write_text(PLAIN)
    long.write_text(PLAIN.replace("kvco_min_mhz_v = 100", "kvco_min_mhz_v = 104").replace("stretch = 1", "stretch = 2"))
    monkeypatch.setattr("sys.argv", ["stretch.py", str(plain), str(long)])
    assert stretch.main() == 1
    assert "stretch_over = 1" in capsys.readouterr().out
    long.write_text(PLAIN.replace("stretch = 1", "stretch = 2"))
    assert stretch.main() == 0
    monkeypatch.setattr("sys.argv", ["stretch.py", str(long), str(plain)])
    with pytest.raises(ValueError):
        stretch.main()
