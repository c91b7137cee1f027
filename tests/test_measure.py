# ----------------------------------------------------------------------------
# test_measure.py    short tests of the waveform measurements
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import measure  # noqa: E402

# rc_step.txt is ngspice output of a 1 kohm, 1 pF low-pass driven by a
# 0 to 1.8 V step at 1 ns with 50 ps edges, written through v1.
RC_TAU = 1e-9
RC_VDD = 1.8


def case(name):
    return os.path.join(CASES, name)


def trapezoid(period, duty, edge, cycles, low=0.0, high=1.8):
    points = []
    for k in range(cycles):
        start = k * period
        points += [(start, low), (start + edge, high),
                   (start + duty * period, high), (start + duty * period + edge, low)]
    points.append((cycles * period, low))
    t, v = zip(*points)
    return np.array(t), np.array(v)


# ----------------------------------------------------------------------------
# read_table
# ----------------------------------------------------------------------------

def test_read_table_ngspice_output():
    table = measure.read_table(case("rc_step.txt"), ["v(out)"])
    assert sorted(table) == ["time", "v(out)"]
    assert len(table["time"]) == 255
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(12e-9, rel=1e-12)
    assert table["v(out)"][-1] == pytest.approx(1.79996925, rel=1e-9)


def test_read_table_repeated_time():
    table = measure.read_table(case("repeated_time.txt"), ["v(ref)", "v(fb)"])
    assert list(table["time"]) == pytest.approx([0, 1e-9, 2e-9, 2e-9, 3e-9])
    assert list(table["v(fb)"]) == pytest.approx([1.8, 1.8, 1.8, 0.0, 0.0])


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt", "decreasing.txt",
                                  "one_row.txt", "empty.txt", "nan_value.txt",
                                  "does_not_exist.txt"])
def test_read_table_bad_file(name):
    with pytest.raises(ValueError):
        measure.read_table(case(name), ["v(ref)"])


def test_read_table_missing_column():
    with pytest.raises(ValueError):
        measure.read_table(case("rc_step.txt"), ["v(in)"])


# ----------------------------------------------------------------------------
# crossings and frequency
# ----------------------------------------------------------------------------

def test_crossings_square_wave():
    period, edge = 1e-6, 10e-9
    t, v = trapezoid(period, 0.25, edge, 10)
    rising = measure.crossings(t, v, 0.9, +1)
    falling = measure.crossings(t, v, 0.9, -1)
    assert rising == pytest.approx(np.arange(10) * period + edge / 2, abs=1e-15)
    assert falling - rising == pytest.approx(np.full(10, 0.25 * period), abs=1e-15)


def test_crossings_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.4, 2.0])
    assert measure.crossings(t, v, 1.2) == pytest.approx([1.5])
    assert len(measure.crossings(t, v, 1.2, -1)) == 0


@pytest.mark.parametrize("t, v", [([0, 1, 2], [0, 1]),
                                  ([0], [0]),
                                  ([0, 1, 2], [0, math.nan, 1])])
def test_crossings_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_frequency_square_wave():
    t, v = trapezoid(1e-6, 0.25, 10e-9, 10)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1e6, rel=1e-9)


def test_frequency_skips_start():
    rising = [0, 2e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6]
    t = np.concatenate([[r, r + 1e-9, r + 0.5e-6, r + 0.5e-6 + 1e-9] for r in rising])
    v = np.tile([0.0, 1.0, 1.0, 0.0], len(rising))
    assert measure.frequency(t, v, 0.5) == pytest.approx(1e6, rel=1e-9)
    assert measure.frequency(t, v, 0.5, skip=0) == pytest.approx(0.75e6, rel=1e-9)


def test_frequency_too_few_edges():
    t, v = trapezoid(1e-6, 0.5, 10e-9, 4)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9)


# ----------------------------------------------------------------------------
# edge_offsets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.3e-9, -0.3e-9])
def test_edge_offsets_sign(shift):
    ref = np.arange(8) * 20e-9
    fb = ref + shift
    assert measure.edge_offsets(ref, fb) == pytest.approx(np.full(8, shift), abs=1e-18)


def test_edge_offsets_nearest():
    ref = [100e-9, 120e-9, 140e-9]
    fb = [139e-9, 101e-9, 118e-9, 60e-9]
    assert measure.edge_offsets(ref, fb) == pytest.approx([1e-9, -2e-9, -1e-9], abs=1e-18)


@pytest.mark.parametrize("ref, fb", [([], [1e-9]), ([1e-9], [])])
def test_edge_offsets_empty(ref, fb):
    with pytest.raises(ValueError):
        measure.edge_offsets(ref, fb)


# ----------------------------------------------------------------------------
# both_high_time
# ----------------------------------------------------------------------------

def pulse(t, rise, fall):
    """1.8 V pulse from rise to fall with 20 ps edges."""
    return 1.8 * np.clip(np.minimum((t - rise) / 20e-12, (fall - t) / 20e-12) + 0.5, 0, 1)


@pytest.mark.parametrize("early, late", [((1.0e-9, 1.5e-9), (1.2e-9, 1.45e-9)),
                                         ((1.2e-9, 1.45e-9), (1.0e-9, 1.5e-9))])
def test_both_high_time_either_order(early, late):
    t = np.linspace(0, 4e-9, 4001)
    overlap = measure.both_high_time(t, pulse(t, *early), pulse(t, *late), 0.9, 0.2e-9, 3e-9)
    assert overlap == pytest.approx(0.25e-9, abs=2e-12)


def test_both_high_time_adds_pulses_and_ignores_lone_ones():
    t = np.linspace(0, 10e-9, 10001)
    first = pulse(t, 1e-9, 1.3e-9) + pulse(t, 5e-9, 5.2e-9) + pulse(t, 8e-9, 8.5e-9)
    second = pulse(t, 1.1e-9, 1.4e-9) + pulse(t, 4.9e-9, 5.3e-9)
    assert measure.both_high_time(t, first, second, 0.9, 0.5e-9, 9.5e-9) == \
        pytest.approx(0.4e-9, abs=3e-12)


@pytest.mark.parametrize("start, end", [(1.1e-9, 3e-9), (0.2e-9, 1.2e-9), (0.2e-9, 5e-9)])
def test_both_high_time_cut_pulse_or_bad_window(start, end):
    t = np.linspace(0, 4e-9, 4001)
    wave = pulse(t, 1e-9, 1.5e-9)
    with pytest.raises(ValueError):
        measure.both_high_time(t, wave, wave, 0.9, start, end)


def test_both_high_time_garbled_input():
    t = np.linspace(0, 4e-9, 11)
    wave = np.zeros(11)
    wave[4] = np.nan
    with pytest.raises(ValueError):
        measure.both_high_time(t, wave, np.zeros(11), 0.9, 0.5e-9, 3e-9)


# ----------------------------------------------------------------------------
# band_overlap_pct
# ----------------------------------------------------------------------------

def test_band_overlap_worst_first():
    bands = [(100e6, 120e6), (115e6, 135e6), (125e6, 145e6)]
    assert measure.band_overlap_pct(bands) == pytest.approx(25.0)


def test_band_overlap_worst_last():
    bands = [(100e6, 120e6), (110e6, 130e6), (125e6, 145e6)]
    assert measure.band_overlap_pct(bands) == pytest.approx(25.0)


def test_band_overlap_any_order():
    bands = [(120e6, 100e6), (110e6, 130e6), (145e6, 125e6)]
    assert measure.band_overlap_pct(bands) == pytest.approx(25.0)
    assert measure.band_overlap_pct(bands[::-1]) == pytest.approx(25.0)


def test_band_overlap_narrower_band_and_gap():
    assert measure.band_overlap_pct([(100e6, 140e6), (130e6, 150e6)]) == pytest.approx(50.0)
    assert measure.band_overlap_pct([(100e6, 120e6), (125e6, 145e6)]) == pytest.approx(-25.0)


@pytest.mark.parametrize("bands", [[(100e6, 120e6)],
                                   [(100e6, 120e6), (130e6, 130e6)],
                                   [(100e6, math.nan), (110e6, 130e6)]])
def test_band_overlap_bad_input(bands):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(bands)


# ----------------------------------------------------------------------------
# rise_time_10_90
# ----------------------------------------------------------------------------

def test_rise_time_rc_step():
    table = measure.read_table(case("rc_step.txt"), ["v(out)"])
    rise = measure.rise_time_10_90(table["time"], table["v(out)"])
    assert rise == pytest.approx(RC_TAU * math.log(9), rel=0.01)


def test_rise_time_fall():
    tau = 4e-6
    t = np.linspace(0, 20 * tau, 20001)
    y = 900e6 + 100e6 * np.exp(-t / tau)
    assert measure.rise_time_10_90(t, y) == pytest.approx(tau * math.log(9), rel=1e-3)


def test_rise_time_ramp_both_ways():
    t = np.array([0.0, 1.0, 11.0, 12.0])
    assert measure.rise_time_10_90(t, [0, 0, 1, 1]) == pytest.approx(8.0)
    assert measure.rise_time_10_90(t, [1, 1, 0, 0]) == pytest.approx(8.0)


@pytest.mark.parametrize("t, y", [([0, 1, 2], [1, 2, 1]),
                                  ([0, 1, 2], [0, math.nan, 1]),
                                  ([0, 1], [0, 1, 2])])
def test_rise_time_bad_input(t, y):
    with pytest.raises(ValueError):
        measure.rise_time_10_90(t, y)


# ----------------------------------------------------------------------------
# tone_amplitude and spur_dbc
# ----------------------------------------------------------------------------

def two_tones():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.5e-9, 1.5e-9, 1230))
    v = (0.3 + 0.05 * np.sin(2 * np.pi * 10e6 * t + 0.7)
         + 0.5 * np.sin(2 * np.pi * 30e6 * t))
    return t, v


def test_tone_amplitude_beside_larger_tone():
    t, v = two_tones()
    assert measure.tone_amplitude(t, v, 10e6) == pytest.approx(0.05, rel=0.02)
    assert measure.tone_amplitude(t, v, 30e6) == pytest.approx(0.5, rel=0.02)


def test_tone_amplitude_absent_tone():
    t, v = two_tones()
    assert measure.tone_amplitude(t, v, 20e6) < 0.002


def test_tone_amplitude_short_record():
    t = np.linspace(0, 50e-9, 101)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.sin(2 * np.pi * 10e6 * t), 10e6)


def test_spur_dbc():
    assert measure.spur_dbc(1e-3, 1e9, 50e6) == pytest.approx(-40.0)
    assert measure.spur_dbc(1e-3, 300e6, 50e6) == pytest.approx(20 * math.log10(0.003))


@pytest.mark.parametrize("args", [(0, 300e6, 50e6), (1e-3, -300e6, 50e6), (1e-3, 300e6, 0)])
def test_spur_dbc_bad_input(args):
    with pytest.raises(ValueError):
        measure.spur_dbc(*args)


# ----------------------------------------------------------------------------
# mean_power
# ----------------------------------------------------------------------------

def test_mean_power_pulsed_current():
    t, duty = trapezoid(20e-9, 0.25, 1e-9, 5, low=0.0, high=1.0)
    current = -1e-3 * duty
    assert measure.mean_power(t, current, 1.8) == pytest.approx(0.45e-3, rel=1e-9)


def test_mean_power_rc_charge():
    table = measure.read_table(case("rc_step.txt"), ["v(out)", "i(v1)"])
    t = table["time"]
    charge = 1e-12 * table["v(out)"][-1]
    expected = RC_VDD * charge / (t[-1] - t[0])
    assert measure.mean_power(t, table["i(v1)"], RC_VDD) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("t, current, vdd", [([0, 1, 2], [1e-3, 1e-3, 1e-3], 1.8),
                                             ([0, 1, 2], [-1e-3, math.nan, -1e-3], 1.8),
                                             ([0, 1], [-1e-3], 1.8),
                                             ([0, 1, 2], [-1e-3, -1e-3, -1e-3], 0.0)])
def test_mean_power_bad_input(t, current, vdd):
    with pytest.raises(ValueError):
        measure.mean_power(t, current, vdd)


# ----------------------------------------------------------------------------
# ngspice_error
# ----------------------------------------------------------------------------

OVERFLOW = "Error: 1.02654e+162, 2 out of range for ^\n    in line b.x1.x0.brbody\n"


def test_ngspice_error_passes_an_overflow_that_gmin_stepping_recovered():
    log = ("Note: Starting dynamic gmin stepping\n" + OVERFLOW + "Warning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert measure.ngspice_error(log) is None


@pytest.mark.parametrize("log", [
    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + OVERFLOW,
    OVERFLOW + "Warning: gmin stepping failed\n",
    "Error: no such vector v(x1.up)\nNote: True gmin stepping completed\n",
    "ERROR: fatal error in ngspice, exit(1)\n"])
def test_ngspice_error_keeps_every_other_error(log):
    assert measure.ngspice_error(log)


def test_ngspice_error_clean_log():
    assert measure.ngspice_error("Note: Starting true gmin stepping\nNo. of Data Rows : 12\n") is None
