# ----------------------------------------------------------------------------
# test_crossings.py    crossing runs: figures and deck headers
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import crossings  # noqa: E402


def test_both_figure_forms_are_read_in_order():
    text = "fmin_mhz = 254.7\nflag_delay_ref_ns: 5.869\nreach_ratio = -2.13e-1\n"
    assert crossings.figures(text) == [("fmin_mhz", 254.7), ("flag_delay_ref_ns", 5.869),
                                       ("reach_ratio", -0.213)]


def test_lines_that_are_not_one_figure_are_skipped():
    text = "idle_up_max_v: 0.000  idle_dn_max_v: 0.000\nstep 0: 295.8 to 353.8 MHz\nname = word\n"
    assert crossings.figures(text) == []


def test_deck_without_its_corner_lines_fails(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("title\n.temp 27\n.end\n")
    with pytest.raises(crossings.CrossingError):
        crossings.deck_at(str(deck), "header.spice", str(tmp_path))


def test_deck_gets_the_point_header(tmp_path):
    deck = tmp_path / "check.sp"
    deck.write_text("title\n.lib kit.spice tt\n.temp 27\n.param vdd=1.8\nr1 a 0 1k\n.end\n")
    (tmp_path / "out").mkdir()
    path = crossings.deck_at(str(deck), "/point/header.spice", str(tmp_path / "out"))
    lines = open(path).read().split("\n")
    assert lines[:2] == ["title", ".include /point/header.spice"]
    assert ".temp 27" not in lines and "r1 a 0 1k" in lines


def test_missing_earlier_run_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.logged("slow_cold", crossings.BENCHES[0], str(tmp_path))
