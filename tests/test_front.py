# ----------------------------------------------------------------------------
# test_front.py    short tests of the PFD, comparator, pump and divider benches
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import cp_track      # noqa: E402
import divider       # noqa: E402
import netlists      # noqa: E402
import pfd_check     # noqa: E402
import points        # noqa: E402
import pump          # noqa: E402
import vwin_points   # noqa: E402

VDD = 1.8


def square(period, stop, delay=0.0, points_a_cycle=60):
    """0 to VDD square wave with sharp edges, first rise at delay."""
    t = np.arange(0.0, stop, period / points_a_cycle)
    phase = np.mod(t - delay, period) / period
    return t, np.where((t >= delay) & (phase < 0.5), VDD, 0.0)


def chain(period, release, stop, stages=4, fault=None):
    """Ideal divider outputs; fault = (stage, 'stuck' | 'double')."""
    waves = []
    for stage in range(1, stages + 1):
        divided = period * 2 ** stage
        if fault and fault[0] == stage and fault[1] == "double":
            divided /= 2
        t, wave = square(divided, stop, delay=release + period / 2, points_a_cycle=60 * 2 ** stage)
        waves.append(np.interp(np.arange(0.0, stop, period / 60), t, wave))
        if fault and fault[0] == stage and fault[1] == "stuck":
            waves[-1] = np.zeros_like(waves[-1])
    return np.arange(0.0, stop, period / 60), waves


# ----------------------------------------------------------------------------
# points
# ----------------------------------------------------------------------------

def test_header_picks_corner_files():
    text = points.header_text("ss", -40)
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.71" in text
    fast = points.header_text("ff", 125)
    assert "res_low__cap_low.spice" in fast and ".param vdd=1.89" in fast
    assert "parameters_res_nom.spice" in points.header_text("tt", 27)


def test_header_refuses_unknown_corner_and_missing_kit(tmp_path):
    with pytest.raises(ValueError):
        points.header_text("sf", 27)
    with pytest.raises(FileNotFoundError):
        points.header_text("tt", 27, kit=str(tmp_path / "nokit"))


def test_nine_points():
    assert len(points.POINTS) == 9
    assert ("ff", -40) in points.POINTS and ("ss", 125) in points.POINTS


# ----------------------------------------------------------------------------
# pfd_check
# ----------------------------------------------------------------------------

def test_overlap_is_both_high_time():
    figures = dict(up_rise_at=10.0e-9, dn_rise_at=10.05e-9, up_fall_at=10.30e-9, dn_fall_at=10.32e-9)
    assert pfd_check.overlap(figures) == pytest.approx(0.25e-9)
    swapped = dict(up_rise_at=10.05e-9, dn_rise_at=10.0e-9, up_fall_at=10.32e-9, dn_fall_at=10.30e-9)
    assert pfd_check.overlap(swapped) == pytest.approx(0.25e-9)


def test_overlap_needs_every_edge():
    with pytest.raises(KeyError):
        pfd_check.overlap(dict(up_rise_at=1e-9, dn_rise_at=1e-9, up_fall_at=2e-9))


# ----------------------------------------------------------------------------
# vwin_points
# ----------------------------------------------------------------------------

def test_point_deck_replaces_corner_lines():
    text = "title\n.lib /kit/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n.include ip/vwin.spice\n"
    deck = vwin_points.point_deck(text, "/tmp/header.spice")
    assert ".include /tmp/header.spice" in deck
    assert ".lib" not in deck and ".temp" not in deck and ".param vdd" not in deck
    assert f".include {vwin_points.ROOT}/ip/vwin.spice" in deck


def test_point_deck_refuses_deck_without_corner_lines():
    with pytest.raises(ValueError):
        vwin_points.point_deck("title\n.temp 27\n.include ip/vwin.spice\n", "/tmp/header.spice")


def test_parse_reads_signed_figures_and_fails_on_missing():
    log = "hi_hys = 1.000000e-02\nlo_hys = 5.500000e-03\nhi_mid = -5.0e-05\nlo_mid = 4.0e-05\n"
    figures = vwin_points.parse(log)
    assert figures["hi_hys"] == pytest.approx(0.010)
    assert figures["lo_hys"] == pytest.approx(0.0055)
    assert figures["hi_mid"] < 0 < figures["lo_mid"]
    with pytest.raises(ValueError):
        vwin_points.parse(log.replace("lo_hys", "lo_hysteresis"))


# ----------------------------------------------------------------------------
# cp_track
# ----------------------------------------------------------------------------

def test_levels_read_the_error_curve():
    level = np.linspace(0.45, 1.35, 51)
    error = 0.01 - 0.02 * (level - 0.45) / 0.9
    marks = cp_track.at_levels(level, error, [0.45, 0.9, 1.35])
    assert marks == pytest.approx([0.01, 0.0, -0.01], abs=1e-9)


# ----------------------------------------------------------------------------
# divider reach
# ----------------------------------------------------------------------------

PERIOD = 1 / 3e9
RELEASE = 3 * PERIOD
STOP = RELEASE + (divider.SETTLE + divider.JUDGED + 1) * PERIOD


def test_correct_chain_divides():
    t, waves = chain(PERIOD, RELEASE, STOP)
    assert divider.divides(t, waves, VDD, PERIOD, RELEASE)


@pytest.mark.parametrize("stage", [1, 2, 3, 4])
def test_stuck_stage_fails(stage):
    t, waves = chain(PERIOD, RELEASE, STOP, fault=(stage, "stuck"))
    assert not divider.divides(t, waves, VDD, PERIOD, RELEASE)


@pytest.mark.parametrize("stage", [1, 4])
def test_stage_at_twice_its_rate_fails(stage):
    t, waves = chain(PERIOD, RELEASE, STOP, fault=(stage, "double"))
    assert not divider.divides(t, waves, VDD, PERIOD, RELEASE)


def test_chain_judged_at_the_wrong_clock_fails():
    t, waves = chain(PERIOD, RELEASE, STOP)
    assert not divider.divides(t, waves, VDD, PERIOD / 2, RELEASE)
    assert not divider.divides(t, waves, VDD, 2 * PERIOD, RELEASE)


def bisect_against(monkeypatch, limit):
    """The reach search against a chain that divides up to limit, and its runs."""
    calls = []

    def fake(folder, header, netlist, kit, vdd, freq):
        calls.append(freq)
        return freq <= limit

    monkeypatch.setattr(divider, "chain_runs", fake)
    return divider.chain_reach("", "", "", "", VDD), calls


def test_reach_bisection(monkeypatch):
    reach, calls = bisect_against(monkeypatch, 3.3e9)
    assert reach <= 3.3e9 < reach * 1.015
    assert len(calls) == divider.REACH_STEPS


@pytest.mark.parametrize("limit", [1.2e9, 1.02e9, 5.9e9, 2.4e9, 2.5e9])
def test_reach_bisection_runs_an_end_only_when_left_open(monkeypatch, limit):
    reach, calls = bisect_against(monkeypatch, limit)
    assert reach <= limit < reach * 1.015
    assert (divider.REACH_LOW in calls) == (limit < calls[0])
    assert divider.REACH_HIGH not in calls


def test_reach_is_zero_when_the_floor_fails(monkeypatch):
    monkeypatch.setattr(divider, "chain_runs", lambda *arguments: False)
    assert divider.chain_reach("", "", "", "", VDD) == 0.0


def test_reach_stops_at_the_top(monkeypatch):
    monkeypatch.setattr(divider, "chain_runs", lambda *arguments: True)
    assert divider.chain_reach("", "", "", "", VDD) == divider.REACH_HIGH


# ----------------------------------------------------------------------------
# pump bench on the drawn block
# ----------------------------------------------------------------------------
def test_blocks_missing_from_the_cells_are_included(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* extracted\n.SUBCKT pfdcp ref fb pfd_en\n.ends\n.subckt lfx a b\n.ends\n")
    paths = pump.missing_blocks(str(cells), ("pfdcp", "bias", "lf"))
    assert [os.path.basename(path) for path in paths] == ["bias.spice", "lf.spice"]
    assert all(os.path.isfile(path) for path in paths)


def test_pump_deck_holds_the_drawn_block_without_wire_estimates():
    assert "pfdcp" in pump.DECK
    assert not any(f"cw_{net} " in pump.DECK for net in ("up", "upb", "dn", "dnb"))


@pytest.mark.parametrize("text, name", [
    (".subckt pfdcp a b\nxpfd a b pfd\n.ends\n.subckt pfd a b\n.ends\n.subckt cp a\n.ends\n",
     "xpfdcp.xcp.vdum"),
    ("* pfdcp, extracted by Magic\n.subckt pfdcp a b\nX0 a xcp_vdum b b nfet\n.ends\n",
     "xpfdcp.xcp_vdum")])
def test_inner_net_follows_the_hierarchy_of_the_cells(tmp_path, text, name):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    assert netlists.inner_net(str(cells), "xpfdcp", "xcp", "vdum") == name
    assert netlists.inner_net(str(cells), "xpfdcp", "up") == "xpfdcp.up"


def test_inner_net_needs_a_net(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pfdcp a\n.ends\n")
    with pytest.raises(ValueError):
        netlists.inner_net(str(cells), "xpfdcp")


@pytest.mark.parametrize("text, words", [
    (".subckt pfdcp a\nxpfd a pfd\n.ends\n.subckt pfd a\n.ends\n", "schematic netlists"),
    ("* pfdcp, extracted by Magic\n.subckt pfdcp a\nX0 a b c d nfet\n.ends\n",
     "pfdcp extracted, the other blocks schematic")])
def test_described_names_the_view_of_pfdcp(tmp_path, text, words):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    assert netlists.described(str(cells)) == words


def test_described_fails_without_pfdcp(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pfd a\n.ends\n")
    with pytest.raises(ValueError):
        netlists.described(str(cells))


def test_expose_adds_ports_after_a_continued_header(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* x\n.subckt lf a\n.ends\n.subckt pfdcp ref fb\n+ vdd vss\n"
                     "X0 up ref dn vss nfet\n.ends pfdcp\n.subckt cp a\n.ends\n")
    path = netlists.expose(str(cells), "pfdcp", ("up", "dn"), str(tmp_path / "exposed.spice"))
    lines = open(path).read().splitlines()
    assert lines[:2] == [".subckt pfdcp_exposed ref fb", "+ vdd vss up dn"]
    assert lines[-1] == ".ends pfdcp" and len(lines) == 4


@pytest.mark.parametrize("text", [
    ".subckt pfdcp ref fb\nX0 up ref fb fb nfet\n.ends\n",
    ".subckt pfdcp ref fb\nX0 up ref dn fb nfet\n",
    ".subckt cp ref fb\nX0 up ref dn fb nfet\n.ends\n"])
def test_expose_fails_on_a_missing_net_or_cell(tmp_path, text):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    with pytest.raises(ValueError):
        netlists.expose(str(cells), "pfdcp", ("up", "dn"), str(tmp_path / "exposed.spice"))


# ----------------------------------------------------------------------------
# pump charge against skew
# ----------------------------------------------------------------------------
def ideal_curve(source, sink, zero, excess=0.0, span=20e-12):
    """Near-lock skews and charges of a pump whose gain is (1 + excess) times
    its current within span of the zero-charge skew, and four far points."""
    skews = zero + np.arange(-13, 14) * 20e-12

    def charge(x):
        gain = np.where(x > 0, source, sink)
        extra = excess * 0.5 * (source + sink) * np.clip(x, -span, span)
        return gain * x + extra

    far = zero + np.array([-1200e-12, -1000e-12, 1000e-12, 1200e-12])
    return skews, charge(skews - zero), far, charge(far - zero)


def test_curve_reads_slope_and_dc_current_of_an_ideal_pump():
    figures = pump.curve_figures(*ideal_curve(42e-6, 38e-6, 12e-12))
    assert figures["zero"] == pytest.approx(12e-12, abs=0.5e-12)
    assert figures["dc"] == pytest.approx(40e-6, rel=1e-6)
    assert figures["source"] == pytest.approx(42e-6, rel=1e-6)
    assert figures["sink"] == pytest.approx(38e-6, rel=1e-6)
    assert figures["slope_min"] == pytest.approx(38e-6, rel=1e-6)
    assert figures["slope_max"] == pytest.approx(42e-6, rel=1e-6)
    assert np.all(np.abs(figures["local_at"] - 12e-12) <= 130e-12)


def test_curve_shows_excess_gain_near_lock():
    figures = pump.curve_figures(*ideal_curve(40e-6, 40e-6, -5e-12, excess=1.0))
    assert figures["slope_max"] / figures["dc"] == pytest.approx(2.0, rel=1e-3)
    assert figures["slope_min"] / figures["dc"] == pytest.approx(1.0, rel=1e-3)
    assert figures["slope_zero"] / figures["dc"] > 1.3


def test_curve_that_does_not_cross_zero_fails():
    skews, charges, far, far_charges = ideal_curve(40e-6, 40e-6, 0.0)
    with pytest.raises(ValueError):
        pump.curve_figures(skews, charges + 1e-13, far, far_charges)


def test_curve_too_short_around_its_zero_fails():
    skews, charges, far, far_charges = ideal_curve(40e-6, 40e-6, 0.0)
    with pytest.raises(ValueError):
        pump.curve_figures(skews[:14], charges[:14] + 2e-15, far, far_charges)


def test_curve_offsets_rise_then_reach_far():
    offsets = pump.curve_offsets(10e-12)
    near = offsets[pump.WARMUP_CYCLES:-4]
    assert len(near) == 2 * pump.CURVE_POINTS + 1
    assert np.all(np.diff(near) > 0)
    assert near[pump.CURVE_POINTS] == pytest.approx(10e-12)
    assert offsets[-4:] == pytest.approx([10e-12 - 1200e-12, 10e-12 - 1000e-12,
                                          10e-12 + 1000e-12, 10e-12 + 1200e-12])
