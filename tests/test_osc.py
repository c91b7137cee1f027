# ----------------------------------------------------------------------------
# test_osc.py    short tests of the oscillator bench's figures
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import bandstep  # noqa: E402
import osc       # noqa: E402

VDD = 1.8
LEVELS = [osc.VL * VDD, osc.VMID * VDD, osc.VH * VDD]


# ----------------------------------------------------------------------------
# half range and alpha
# ----------------------------------------------------------------------------

def test_half_range_takes_the_lower_side():
    assert osc.half_range([90e6, 100e6, 115e6]) == pytest.approx(0.10)
    assert osc.half_range([85e6, 100e6, 108e6]) == pytest.approx(0.08)


def test_half_range_ignores_gate_levels():
    assert osc.half_range([90e6, 100e6, 115e6, 1e6, 2e6]) == pytest.approx(0.10)


def test_half_range_refuses_a_falling_curve():
    with pytest.raises(ValueError):
        osc.half_range([115e6, 100e6, 90e6])


def test_alpha_of_a_power_law():
    tail, more = 200e-6, 212e-6
    freq, faster = 1e9, 1e9 * (more / tail) ** 0.6
    assert osc.alpha(freq, faster, tail, more) == pytest.approx(0.6, rel=1e-9)
    assert osc.alpha(faster, freq, more, tail) == pytest.approx(0.6, rel=1e-9)


def test_alpha_refuses_bad_currents():
    with pytest.raises(ValueError):
        osc.alpha(1e9, 1.01e9, 200e-6, 200e-6)
    with pytest.raises(ValueError):
        osc.alpha(1e9, 1.01e9, -200e-6, 210e-6)


# ----------------------------------------------------------------------------
# gain at 800 MHz
# ----------------------------------------------------------------------------

def test_gains_at_scale_the_slope_to_the_target():
    slope = 500e6                                   # Hz/V, straight band
    start = 700e6
    freqs = [start + slope * (level - LEVELS[0]) for level in LEVELS]
    far = [2e9, 2.1e9, 2.2e9]
    gains = osc.gains_at(800e6, LEVELS, {3: freqs, 7: far})
    assert list(gains) == [3]
    for level, freq, gain in zip(LEVELS, freqs, gains[3]):
        assert gain == pytest.approx(800e6 * slope / freq, rel=1e-6)
    assert gains[3][0] > gains[3][2]


def test_gain_ratio_takes_the_larger_end():
    assert osc.gain_ratio([500e6, 400e6, 400e6]) == pytest.approx(1.25)
    assert osc.gain_ratio([400e6, 450e6, 500e6]) == pytest.approx(1.25)
    with pytest.raises(ValueError):
        osc.gain_ratio([400e6, 300e6, -1e6])


def test_even_log_curve_gives_equal_end_gains():
    freqs = [800e6 * np.exp(0.4 * (level - LEVELS[1])) for level in LEVELS]
    gains = osc.gains_at(800e6, LEVELS, {4: freqs})
    assert osc.gain_ratio(gains[4]) < 1.01


def test_gains_at_fail_when_no_band_reaches_the_target():
    with pytest.raises(osc.BenchError):
        osc.gains_at(800e6, LEVELS, {0: [500e6, 550e6, 600e6]})


def test_nearest_band_prefers_the_centre():
    curves = {2: [700e6, 760e6, 810e6], 3: [750e6, 800e6, 850e6]}
    band, voltage = osc.nearest_band(800e6, LEVELS, curves)
    assert band == 3
    assert voltage == pytest.approx(LEVELS[1])
    curves = {2: [750e6, 800e6, 850e6], 3: [790e6, 860e6, 930e6]}
    assert osc.nearest_band(800e6, LEVELS, curves)[0] == 2


# ----------------------------------------------------------------------------
# spread over the points
# ----------------------------------------------------------------------------

def band_log(path, centres):
    with open(path, "w") as handle:
        for band, mid in enumerate(centres):
            handle.write(f"band {band}: {0.9 * mid:.1f} / {mid:.1f} / {1.1 * mid:.1f} MHz at VL / VMID / VH\n")
        handle.write("fmin_mhz = 1.0\n")


def test_spread_is_largest_over_smallest(tmp_path):
    slow = [300.0 * 1.18 ** band for band in range(osc.BANDS)]
    fast = [750.0 * 1.18 ** band for band in range(osc.BANDS)]
    typical = [500.0 * 1.18 ** band for band in range(osc.BANDS)]
    paths = []
    for name, centres in (("a", fast), ("b", slow), ("c", typical)):
        band_log(tmp_path / name, centres)
        paths.append(str(tmp_path / name))
    spreads = osc.spread(paths)
    assert spreads[0] == pytest.approx(2.5, rel=1e-3)
    assert osc.spread(paths[::-1])[7] == pytest.approx(2.5, rel=1e-3)


def test_spread_fails_on_a_missing_band(tmp_path):
    band_log(tmp_path / "a", [500.0] * osc.BANDS)
    band_log(tmp_path / "b", [600.0] * (osc.BANDS - 1))
    with pytest.raises(osc.BenchError):
        osc.spread([str(tmp_path / "a"), str(tmp_path / "b")])
    with pytest.raises(osc.BenchError):
        osc.spread([str(tmp_path / "a")])


# ----------------------------------------------------------------------------
# band step map
# ----------------------------------------------------------------------------

def test_step_time_of_a_linear_map():
    ramp = 10e-6
    t = np.linspace(0, 20e-6, 2001)
    gate = np.clip(VDD * (1 - (t - 2e-6) / ramp), 0, VDD)
    low, high = 600e6, 700e6

    def freq(level):
        return high + (low - high) * level / VDD
    curve = [0, freq(VDD), 0] + [freq(level * VDD) for level in osc.GATE_LEVELS]
    assert osc.step_time(t, gate, VDD, curve, high) == pytest.approx(0.8 * ramp, rel=1e-3)


def test_step_time_needs_the_gate_levels():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(osc.BenchError):
        osc.step_time(t, np.linspace(VDD, 0, 11), VDD, [1, 2, 3], 4)


def test_driver_deck_steps_each_way():
    cases, probes, deck = osc.driver_deck("h.spice", "n.spice", "d.dat")
    assert cases == osc.step_cases()
    assert (6, False, "down") in cases and (osc.FAST_CODE, True, "down") in cases
    index = cases.index((6, False, "down"))
    assert probes[index] == f"v(xvco{index}.sw7)"
    # code 7 before the change, 6 after: bit 0 falls, bits 1 and 2 stay high
    assert f"vb{index}_0  pb{index}_0  0 pwl(0 {{1*vdd}} 2e-06 {{1*vdd}} 2.001e-06 {{0*vdd}})" in deck
    assert f"vb{index}_2  pb{index}_2  0 pwl(0 {{1*vdd}} 2e-06 {{1*vdd}} 2.001e-06 {{1*vdd}})" in deck
    up = cases.index((6, False, "up"))
    assert f"vb{up}_0  pb{up}_0  0 pwl(0 {{0*vdd}} 2e-06 {{0*vdd}} 2.001e-06 {{1*vdd}})" in deck


def gate_table(t, falling, rising):
    cases, probes, _ = osc.driver_deck("", "", "")
    table = {"time": t}
    for (code, fast, direction), probe in zip(cases, probes):
        table[probe] = falling if direction == "up" else rising
    return table


def overshoot_curves():
    # band 0 at 600 MHz, band 1 at 700, and a half-on switch at 0.41 vdd
    # running the ring at 760 MHz
    gate = [0.0] * len(osc.GATE_LEVELS)
    gate[osc.GATE_LEVELS.index(0.41)] = 760e6
    for level in (0.72, 0.54, 0.46, 0.35):
        gate[osc.GATE_LEVELS.index(level)] = 600e6 + 100e6 * (1 - level)
    return {code: [0, centre, 0] + gate for code, centre in ((0, 600e6), (6, 600e6))} | {
        1: [0, 700e6, 0], 7: [0, 700e6, 0]}


def test_step_tracks_keep_the_overshoot_both_ways(tmp_path):
    t = np.linspace(0, 100e-6, 10001)
    falling = np.clip(VDD * (1 - (t - 2e-6) / 50e-6), 0, VDD)
    rising = np.clip(VDD * (t - 2e-6) / 25e-6, 0, VDD)
    tracks = osc.step_tracks(overshoot_curves(), VDD, gate_table(t, falling, rising))
    up, down = tracks[(0, False, "up")], tracks[(0, False, "down")]
    assert up.max() == pytest.approx(760e6) and down.max() == pytest.approx(760e6)
    assert t[np.argmax(up)] == pytest.approx(2e-6 + 0.59 * 50e-6, abs=1e-7)
    assert t[np.argmax(down)] == pytest.approx(2e-6 + 0.41 * 25e-6, abs=1e-7)
    assert osc.excursion(up, 600e6, 700e6) == pytest.approx(0.6)
    assert osc.excursion(down, 700e6, 600e6) == pytest.approx(0.6)
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    slow, fast = osc.band_steps(overshoot_curves(), str(header), "", "", gate_table(t, falling, rising))
    assert slow[(0, "down")] < slow[(0, "up")] and set(fast) == {"up", "down"}


def test_step_tracks_refuse_a_gate_that_stops_short():
    t = np.linspace(0, 100e-6, 101)
    falling = np.clip(VDD * (1 - t / 50e-6), 0, VDD)
    rising = np.clip(VDD * t / 200e-6, 0, VDD)
    with pytest.raises(osc.BenchError):
        osc.step_tracks(overshoot_curves(), VDD, gate_table(t, falling, rising))
    with pytest.raises(osc.BenchError):
        osc.step_tracks(overshoot_curves(), VDD, gate_table(t, rising, falling))


def test_excursion_either_way_and_none():
    track = np.array([600.0, 580.0, 650.0, 700.0])
    assert osc.excursion(track, 600.0, 700.0) == pytest.approx(0.2)
    assert osc.excursion(track[::-1], 700.0, 600.0) == pytest.approx(0.2)
    assert osc.excursion(np.array([700.0, 650.0, 600.0]), 700.0, 600.0) == 0.0
    assert osc.excursion(np.array([700.0, 720.0, 600.0]), 700.0, 600.0) == pytest.approx(0.2)


# ----------------------------------------------------------------------------
# full band step
# ----------------------------------------------------------------------------

def ring(freq_of_t, stop, step):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * np.cumsum(freq_of_t(t)) * step
    return t, VDD / 2 * (1 + np.sin(phase))


def test_smoothed_frequency_follows_a_frequency_step():
    t, clk = ring(lambda t: np.where(t < 2e-6, 400e6, 500e6), 4e-6, 25e-12)
    times, freqs = bandstep.smoothed_frequency(t, clk, VDD)
    assert freqs[times < 1.7e-6] == pytest.approx(400e6, rel=1e-3)
    assert freqs[times > 2.3e-6] == pytest.approx(500e6, rel=1e-3)
    middle = np.argmin(np.abs(times - 2e-6))
    assert freqs[middle] == pytest.approx(450e6, rel=0.02)
    assert bandstep.steps_a_cycle(t, clk, VDD) in (79, 80, 100)
    assert bandstep.steps_a_cycle(t, clk, VDD, 2.5e-6) in (79, 80, 81)


def test_smoothed_frequency_needs_edges():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(bandstep.BenchError):
        bandstep.smoothed_frequency(t, np.zeros_like(t), VDD)


def test_compare_picks_the_largest_difference_and_both_peaks():
    times = np.arange(5) * 1e-6
    ring_track = np.array([600.0, 650.0, 730.0, 700.0, 700.0])
    mapped = np.array([600.0, 690.0, 710.0, 700.0, 700.0])
    found = bandstep.compare(times, ring_track, mapped, 600.0, 700.0)
    assert found["difference"] == pytest.approx(-0.4) and found["at"] == 1e-6
    assert found["ring_peak"] == pytest.approx(0.3) and found["map_peak"] == pytest.approx(0.1)
    assert found["ring_top"] == 2e-6
    other = bandstep.compare(times, mapped, ring_track, 600.0, 700.0)
    assert other["difference"] == pytest.approx(0.4)
    assert other["ring_peak"] == pytest.approx(0.1) and other["map_peak"] == pytest.approx(0.3)
    down = bandstep.compare(times, ring_track[::-1], mapped[::-1], 700.0, 600.0)
    assert down["ring_top"] == 4e-6
    with pytest.raises(bandstep.BenchError):
        bandstep.compare(times, ring_track, mapped[:3], 600.0, 700.0)


RAW = """Title: t
Plotname: Transient Analysis
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	v(clk)	voltage
	2	v(m.x1.m1#body)	voltage
	3	i(vdd)	current
Values:
 0	0.000000e+00
	1.0
	0.5
	-1e-3
 1	1.000000e-09
	1.7
	0.6
	-2e-3
"""


def test_read_state_takes_the_last_point_of_every_node(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert bandstep.read_state(str(path)) == {"clk": 1.7}
    assert bandstep.state_lines({"clk": 1.7, "xvco.r1p": 0.3}) == ".ic v(clk)=1.7"


def test_read_state_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.replace("\t-2e-3\n", ""))
    with pytest.raises(bandstep.BenchError):
        bandstep.read_state(str(path))
    path.write_text(RAW.replace("No. Variables: 4", "No. Variables: 5"))
    with pytest.raises(bandstep.BenchError):
        bandstep.read_state(str(path))
    with pytest.raises(bandstep.BenchError):
        bandstep.read_state(str(tmp_path / "none.raw"))


# ----------------------------------------------------------------------------
# ring deck and readings
# ----------------------------------------------------------------------------

def test_every_level_is_a_transient_of_its_own():
    runs = [osc.Run(3, LEVELS), osc.Run(0, [LEVELS[1]], gate=(1, [0.9, 0.7])),
            osc.Run(5, [LEVELS[2]], inject=osc.INJECT)]
    deck = osc.ring_deck("header.spice", "cells.spice", runs, VDD, "data_")
    assert deck.count("\ntran ") == 7
    assert deck.count("wrdata data_") == 7
    for level in LEVELS:
        assert f"alter @vctrl[dc] = {level:.6g}" in deck
    assert "alter @vgate1[dc] = 0.7" in deck
    assert f"alter @iinject[dc] = {osc.INJECT:.6g}" in deck


def test_a_longer_run_keeps_its_window():
    item = osc.Run(7, [1.0], top=1e9)
    other = item.longer(3)
    assert other.stop == pytest.approx(3 * item.stop)
    assert other.window == pytest.approx(item.window)
    assert other.step == pytest.approx(item.step)


TAIL = "xvco.xmt1.msky130_fd_pr__nfet_01v8"


def test_tail_unit_of_a_schematic_is_the_whole_tail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco a b tail1\n"
                     "XMd1p r1n r3n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15\n"
                     "XMt1 tail1 vbn ts1 vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 ad=92.8\n"
                     ".ends vco\n")
    assert osc.tail_unit(str(cells)) == (TAIL, 1.0)


def test_tail_unit_of_an_extracted_tail_scales_one_finger(tmp_path):
    (tmp_path / "vco.spice").write_text(
        ".subckt vco a b\n"
        "X3 tail2 vbn ts2 vss sky130_fd_pr__nfet_01v8 ad=2.24 w=16 l=0.5\n"
        "X7 tail1 vbn ts1 vss sky130_fd_pr__nfet_01v8 ad=2.24 pd=16.28 w=16 l=0.5\n"
        "X9 r1n r3n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15\n"
        + "".join(f"X{10 + k} tail1 vbn ts1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5\n" for k in range(18))
        + "X40 tail1 vbn ts1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5\n"
        ".ends vco\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {tmp_path / 'vco.spice'}\n")
    path, share = osc.tail_unit(str(cells))
    assert path == "xvco.x7.msky130_fd_pr__nfet_01v8"
    assert share == pytest.approx(21.0)


def test_tail_unit_refuses_a_ring_without_tail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco a b\nX1 r1n r3n tail9 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15\n.ends vco\n")
    with pytest.raises(osc.BenchError):
        osc.tail_unit(str(cells))
    cells.write_text(".subckt div2 a b\nX1 tail1 vbn ts1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5\n.ends div2\n")
    with pytest.raises(osc.BenchError):
        osc.tail_unit(str(cells))


def write_point(path, item, freq, vds=0.35, vdsat=0.15, tail=2e-4):
    t = np.arange(0, item.stop * 1.0001, 1 / (80 * freq))
    clk = VDD / 2 * (1 + np.sin(2 * np.pi * freq * t))
    names = ["time", "v(clk)", f"@m.{TAIL}[vds]", f"@m.{TAIL}[id]", f"@m.{TAIL}[vdsat]"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for time, value in zip(t, clk):
            handle.write(f"{time:.9e} {value:.6e} {vds} {tail} {vdsat}\n")


def test_read_point_gives_frequency_current_and_headroom(tmp_path):
    item = osc.Run(7, [0.9], top=1e9)
    path = tmp_path / "point.dat"
    write_point(path, item, 1.3e9)
    reading = osc.read_point(str(path), item, VDD, "test", tail=TAIL)
    assert reading.freq == pytest.approx(1.3e9, rel=1e-4)
    assert reading.tail_amps == pytest.approx(2e-4)
    scaled = osc.read_point(str(path), item, VDD, "test", tail=TAIL, share=20.0)
    assert scaled.tail_amps == pytest.approx(4e-3)
    assert scaled.headroom == pytest.approx(0.20)
    assert reading.headroom == pytest.approx(0.20)
    assert reading.steps == pytest.approx(80, rel=0.05)


def test_read_point_refuses_a_short_transient(tmp_path):
    item = osc.Run(7, [0.9], top=1e9)
    path = tmp_path / "point.dat"
    write_point(path, osc.Run(7, [0.9], top=2e9), 1.3e9)
    with pytest.raises(osc.BenchError):
        osc.read_point(str(path), item, VDD, "test", tail=TAIL)


def test_read_point_refuses_a_missing_column(tmp_path):
    path = tmp_path / "point.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 1\n")
    with pytest.raises(ValueError):
        osc.read_point(str(path), osc.Run(7, [0.9]), VDD, "test", tail=TAIL)


# ----------------------------------------------------------------------------
# session split
# ----------------------------------------------------------------------------

def split_counts(counts, jobs):
    runs = [osc.Run(0, [0.9] * count) for count in counts]
    parts = osc.chunks(runs, jobs)
    assert [item for part in parts for item in part] == runs
    return [sum(item.count for item in part) for part in parts]


def test_chunks_keep_every_run_in_order():
    assert split_counts([3, 3, 3, 3, 3, 3], 2) == [9, 9]
    assert split_counts([3, 3, 3, 3, 3, 3], 3) == [6, 6, 6]


def test_chunks_balance_unequal_runs():
    assert split_counts([8, 3, 3, 3, 3], 2) == [11, 9]
    assert split_counts([3, 3, 3, 3, 8], 2) == [12, 8]


def test_chunks_never_exceed_the_runs():
    assert split_counts([3, 3], 4) == [3, 3]
    assert split_counts([3, 3, 3], 1) == [9]


# ----------------------------------------------------------------------------
# drawn oscillator coverage
# ----------------------------------------------------------------------------

CASES = os.path.join(HERE, "cases")


def test_coverage_margin_takes_the_lesser_side_either_way():
    # top band short of the range by less than the bottom band
    assert osc.coverage_margin(600e6, 1000e6) == pytest.approx(100 * 80 / 920, rel=1e-9)
    # bottom band short by less than the top band
    assert osc.coverage_margin(650e6, 1100e6) == pytest.approx(100 * 30 / 680, rel=1e-9)


def test_coverage_margin_of_the_last_sign_off_points():
    # fmin and fmax of the models configuration's osc bench, ss, 125 C and ff, -40 C
    assert osc.coverage_margin(242.5e6, 1090.3e6) == pytest.approx(18.5109, abs=1e-4)
    assert osc.coverage_margin(516.2e6, 2043.6e6) == pytest.approx(24.0882, abs=1e-4)


def test_coverage_margin_goes_negative_when_a_side_is_uncovered():
    assert osc.coverage_margin(700e6, 1500e6) == pytest.approx(-100 * 20 / 680, rel=1e-9)
    assert osc.coverage_margin(500e6, 900e6) == pytest.approx(-100 * 20 / 920, rel=1e-9)


@pytest.mark.parametrize("f_low, f_high", [
    (None, 1e9), (600e6, None), (float("nan"), 1e9), (600e6, float("inf")),
    (0.0, 1e9), (-600e6, 1e9), ("600e6", 1e9), (True, 1e9),
    (1000e6, 600e6), (800e6, 800e6),
])
def test_coverage_margin_refuses_a_missing_or_garbled_reading(f_low, f_high):
    with pytest.raises(ValueError):
        osc.coverage_margin(f_low, f_high)


def supply_record(freq, idle, ripple, cycles=7.3, points=80):
    t = np.arange(0, cycles / freq, 1 / (points * freq))
    clk = VDD / 2 * (1 + np.sin(2 * np.pi * freq * t))
    current = -(idle + ripple * np.sin(2 * np.pi * 3 * freq * t))
    return t, clk, current


def test_cycle_power_is_the_mean_over_whole_cycles():
    t, clk, current = supply_record(800e6, 6.8e-3, 3e-3)
    assert osc.cycle_power(t, clk, current, VDD) == pytest.approx(VDD * 6.8e-3, rel=2e-3)


def test_cycle_power_refuses_a_sinking_supply_and_a_stopped_ring():
    t, clk, current = supply_record(800e6, 6.8e-3, 3e-3)
    with pytest.raises(ValueError):
        osc.cycle_power(t, clk, -current, VDD)
    with pytest.raises(osc.BenchError):
        osc.cycle_power(t, np.full_like(t, VDD), current, VDD)


def test_alone_deck_feeds_the_vco_from_its_own_source():
    runs = [osc.Run(4, [LEVELS[1]])]
    deck = osc.ring_deck("header.spice", "cells.spice", runs, VDD, "data_", alone=True)
    assert "vddo     vddo  0 {vdd}" in deck
    assert " islew clk vddo 0   vco" in deck
    assert "xdiv     clk   0     q   qb  vdd 0" in deck
    assert "xbias    vdd ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd 0   bias" in deck
    assert "wrdata data_0.dat v(clk) i(vddo)" in deck
    assert TAIL not in deck
    shared = osc.ring_deck("header.spice", "cells.spice", runs, VDD, "data_", tail=TAIL)
    assert "vddo" not in shared and f"@m.{TAIL}[id]" in shared


def write_supply_point(path, item, freq, idle, columns=("v(clk)", "i(vddo)")):
    t = np.arange(0, item.stop * 1.0001, 1 / (80 * freq))
    clk = VDD / 2 * (1 + np.sin(2 * np.pi * freq * t))
    current = -(idle + 2e-3 * np.sin(2 * np.pi * 3 * freq * t))
    values = {"v(clk)": clk, "i(vddo)": current}
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + columns) + "\n")
        for index, time in enumerate(t):
            handle.write(f"{time:.9e} " + " ".join(f"{values[name][index]:.6e}" for name in columns)
                         + "\n")


def test_read_point_alone_gives_the_power(tmp_path):
    item = osc.Run(4, [0.9], top=1.5e9)
    path = tmp_path / "point.dat"
    write_supply_point(path, item, 8e8, 7.1e-3)
    reading = osc.read_point(str(path), item, VDD, "test", alone=True)
    assert reading.freq == pytest.approx(8e8, rel=1e-4)
    assert reading.power == pytest.approx(VDD * 7.1e-3, rel=2e-3)
    assert reading.tail_amps is None and reading.headroom is None


def test_read_point_alone_refuses_a_record_without_the_supply(tmp_path):
    item = osc.Run(4, [0.9], top=1.5e9)
    path = tmp_path / "point.dat"
    write_supply_point(path, item, 8e8, 7.1e-3, columns=("v(clk)",))
    with pytest.raises(ValueError):
        osc.read_point(str(path), item, VDD, "test", alone=True)


def included(path):
    with open(path) as handle:
        return [line.split()[1] for line in handle if line.startswith(".include")]


def test_coverage_cells_add_the_blocks_that_the_netlist_lacks(tmp_path):
    netlist = os.path.join(CASES, "vco_flat.spice")
    files = included(osc.coverage_cells(netlist, str(tmp_path)))
    assert files == [netlist, os.path.join(osc.ROOT, "ip", "bias.spice"),
                     os.path.join(osc.ROOT, "ip", "div2.spice")]
    netlist = os.path.join(CASES, "vco_with_div2.spice")
    files = included(osc.coverage_cells(netlist, str(tmp_path)))
    assert files == [netlist, os.path.join(osc.ROOT, "ip", "bias.spice")]


def test_coverage_cells_refuse_a_netlist_without_the_vco(tmp_path):
    with pytest.raises(osc.BenchError):
        osc.coverage_cells(os.path.join(CASES, "edge_cells.spice"), str(tmp_path))
    with pytest.raises(OSError):
        osc.coverage_cells(str(tmp_path / "none.spice"), str(tmp_path))
    own = tmp_path / "coverage_cells.spice"
    own.write_text(open(os.path.join(CASES, "vco_flat.spice")).read())
    with pytest.raises(osc.BenchError):
        osc.coverage_cells(str(own), str(tmp_path))


def header_file(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f".param vdd={VDD}\n")
    return str(path)


def stub_runs(monkeypatch, readings):
    def ring_runs(tag, runs, *args, **kwargs):
        assert kwargs.get("alone") or args[-1] is True
        assert [(item.band, item.vctrl) for item in runs] == [(0, [LEVELS[0]]), (7, [LEVELS[2]])]
        return readings
    monkeypatch.setattr(osc, "ring_runs", ring_runs)


def test_coverage_prints_one_margin_at_an_extreme_corner(tmp_path, monkeypatch, capsys):
    stub_runs(monkeypatch, [[516.2e6], [2043.6e6]])
    netlist = os.path.join(CASES, "vco_flat.spice")
    osc.coverage(header_file(tmp_path), netlist, str(tmp_path), "ff")
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if " = " in line]
    assert figures == ["coverage_margin_pct = 24.09"]
    assert "f_low: 516.2 MHz, band 0 at VL, 0.6300 V" in lines
    assert "f_high: 2043.6 MHz, band 7 at VH, 1.1700 V" in lines


@pytest.mark.parametrize("readings", [[[516.2e6]], [[516.2e6], []], [[float("nan")], [2043.6e6]],
                                      [[2043.6e6], [516.2e6]]])
def test_coverage_fails_on_a_missing_or_garbled_reading(tmp_path, monkeypatch, capsys, readings):
    stub_runs(monkeypatch, readings)
    netlist = os.path.join(CASES, "vco_flat.spice")
    with pytest.raises(ValueError):
        osc.coverage(header_file(tmp_path), netlist, str(tmp_path), "ss")
    assert "coverage_margin_pct" not in capsys.readouterr().out


def test_coverage_mode_exits_non_zero_without_its_inputs(tmp_path):
    script = os.path.join(osc.ROOT, "bench", "osc.py")
    base = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env = dict(base, SIGNOFF_HEADER=header_file(tmp_path), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_NETLIST=os.path.join(CASES, "edge_cells.spice"), SIGNOFF_CORNER="ss")
    for broken in (env, dict(env, SIGNOFF_NETLIST=str(tmp_path / "none.spice")),
                   {key: value for key, value in env.items() if key != "SIGNOFF_CORNER"}):
        result = subprocess.run([sys.executable, script, "--coverage"], env=broken,
                                capture_output=True, text=True, cwd=osc.ROOT)
        assert result.returncode == 1
        assert "coverage_margin_pct" not in result.stdout


def test_run_fails_on_an_initial_condition_that_lands_nowhere(tmp_path):
    deck = os.path.join(CASES, "ic_missing_node.spice")
    with pytest.raises(osc.BenchError):
        osc.run(deck, str(tmp_path / "missing.log"))
    assert "non-existent node" in (tmp_path / "missing.log").read_text()
    fixed = tmp_path / "fixed.spice"
    fixed.write_text(open(deck).read().replace("x1.gone", "x1.mid"))
    osc.run(str(fixed), str(tmp_path / "fixed.log"))
