# ----------------------------------------------------------------------------
# test_pump_mismatch.py    short tests of the pump bench's loop in lock
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import lf_values  # noqa: E402
import pump       # noqa: E402

VDD = 1.8


def cycles_near(zero, slope, offsets_ps=(-30, -10, 10, 30)):
    skews = zero + np.array(offsets_ps) * 1e-12
    return skews, slope * (skews - zero)


def first_order(slope, kvco, r1, delay):
    """-3 dB frequency in Hz and phase margin in degrees of a loop whose
    filter is R1 alone: open-loop gain K exp(-s delay) / s, K = Icp Kvco R1 / N.

    |G / (1 + G)| = 1 / sqrt(2) gives x^2 + 2 x sin(w delay) = 1 with x = K / w.
    """
    gain = slope * kvco * r1 / 16
    w = gain
    for _ in range(200):
        sine = math.sin(w * delay)
        w = gain / (math.sqrt(sine ** 2 + 1) - sine)
    return w / (2 * math.pi), 90 - math.degrees(gain * delay)


# The zero branch's C1 so large and C2, R3 and C3 so small that the filter
# is R1 alone over the loop's band
PLAIN_R1 = dict(r1=8.2e3, c1=1.0, c2=1e-21, r3=1.0, c3=1e-21)


# ----------------------------------------------------------------------------
# Slope at a sample's own zero-charge skew
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zero, slope", [(37e-12, 35e-6), (103.8e-12, 70e-6), (-12e-12, 17.5e-6)])
def test_slope_of_a_straight_charge_line(zero, slope):
    found_zero, found_slope = pump.near_slope(*cycles_near(zero, slope))
    assert found_slope == pytest.approx(slope, rel=1e-9)
    assert found_zero == pytest.approx(zero, abs=1e-15)


def test_slope_leaves_out_cycles_beyond_the_zero_span():
    skews, charges = cycles_near(50e-12, 35e-6, (-30, -10, 10, 30, 90))
    charges[-1] *= 2
    zero, slope = pump.near_slope(skews, charges)
    assert slope == pytest.approx(35e-6, rel=1e-9)
    assert zero == pytest.approx(50e-12, abs=1e-15)


def test_slope_reads_a_curved_line_at_its_zero():
    skews = 20e-12 + np.array([-30, -10, 10, 30]) * 1e-12
    x = skews - 20e-12
    charges = 35e-6 * x + 0.5 * 35e-6 / 100e-12 * x ** 2
    _, slope = pump.near_slope(skews, charges)
    assert slope == pytest.approx(35e-6, rel=1e-6)


@pytest.mark.parametrize("skews, charges", [
    ([0.0, 10e-12], [-0.35e-15, 0.0]),
    ([0.0, 10e-12, 20e-12], [-0.35e-15, 0.0]),
    ([0.0, 10e-12, np.nan], [-0.35e-15, 0.0, 0.35e-15]),
    ([0.0, 20e-12, 10e-12], [-0.35e-15, 0.35e-15, 0.0]),
    ([0.0, 10e-12, 20e-12], [0.35e-15, 0.0, -0.35e-15]),
    ([0.0, 10e-12, 20e-12], [1e-15, 1.35e-15, 1.7e-15]),
    ([0.0, 10e-12, 20e-12], [-10e-15, 0.0, 10e-15]),
    ([0.0, 10e-12, 20e-12], [-1e-18, 0.0, 1e-18])])
def test_garbled_cycles_near_lock_fail(skews, charges):
    with pytest.raises(ValueError):
        pump.near_slope(skews, charges)


def test_slope_offsets_stay_within_the_zero_span():
    assert len(pump.SLOPE_OFFSETS_PS) >= 3
    assert max(abs(offset) for offset in pump.SLOPE_OFFSETS_PS) < pump.ZERO_SPAN_PS
    assert list(pump.SLOPE_OFFSETS_PS) == sorted(pump.SLOPE_OFFSETS_PS)


# ----------------------------------------------------------------------------
# Oscillator gain at the carrier
# ----------------------------------------------------------------------------

def test_carrier_gain_of_a_straight_band():
    levels = np.array([fraction for _, fraction in pump.LOCK_POINTS]) * VDD
    freqs = 700e6 + 400e6 * (levels - levels[0])
    gains = pump.carrier_gains(freqs, VDD)
    assert gains == pytest.approx(list(800e6 * 400e6 / freqs), rel=1e-9)


def test_carrier_gain_follows_a_curved_band():
    levels = np.array([fraction for _, fraction in pump.LOCK_POINTS]) * VDD
    freqs = 800e6 + 300e6 * (levels - levels[1]) + 500e6 * (levels - levels[1]) ** 2
    gains = pump.carrier_gains(freqs, VDD)
    slopes = 300e6 + 1000e6 * (levels - levels[1])
    assert gains == pytest.approx(list(800e6 * slopes / freqs), rel=1e-9)
    assert gains[1] == pytest.approx(300e6, rel=1e-9)


@pytest.mark.parametrize("freqs", [
    [700e6, 800e6], [700e6, 800e6, 900e6, 1000e6], [700e6, np.nan, 900e6],
    [900e6, 800e6, 700e6], [700e6, 700e6, 900e6], [-100e6, 800e6, 900e6]])
def test_garbled_band_curve_fails(freqs):
    with pytest.raises(ValueError):
        pump.carrier_gains(freqs, VDD)


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [35e-6, 70e-6])
def test_loop_with_a_plain_resistor_filter(slope):
    bandwidth, margin = pump.loop_figures(slope, 300e6, PLAIN_R1)
    expected, expected_margin = first_order(slope, 300e6, PLAIN_R1["r1"], 0.5 / 50e6)
    assert bandwidth == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_loop_lag_takes_its_phase_at_crossover():
    gain, lag, delay = 35e-6 * 300e6 * PLAIN_R1["r1"] / 16, 10e-9, 0.5 / 50e6
    w = math.sqrt((math.sqrt(1 + 4 * gain ** 2 * lag ** 2) - 1) / (2 * lag ** 2))
    expected = 90 - math.degrees(w * delay) - math.degrees(math.atan(w * lag))
    _, margin = pump.loop_figures(35e-6, 300e6, PLAIN_R1, fast=0.0, lag=lag)
    assert margin == pytest.approx(expected, abs=0.05)


def test_loop_whose_answer_is_all_fast_has_no_lag():
    plain = pump.loop_figures(35e-6, 300e6, PLAIN_R1)
    assert pump.loop_figures(35e-6, 300e6, PLAIN_R1, fast=1.0, lag=20e-9) == pytest.approx(plain)


def test_bandwidth_rises_with_the_slope_and_the_gain():
    values = dict(r1=8.2e3, c1=60e-12, c2=0.8e-12, r3=9.3e3, c3=0.43e-12)
    low, _ = pump.loop_figures(29e-6, 430e6, values)
    high, _ = pump.loop_figures(36e-6, 430e6, values)
    faster, _ = pump.loop_figures(29e-6, 530e6, values)
    assert 1.2e6 < low < high < 3e6
    assert faster > low


@pytest.mark.parametrize("slope, kvco", [(np.nan, 300e6), (-35e-6, 300e6), (35e-6, 0.0),
                                         (35e-6, np.inf)])
def test_loop_refuses_a_garbled_gain(slope, kvco):
    with pytest.raises(ValueError):
        pump.loop_figures(slope, kvco, PLAIN_R1)


@pytest.mark.parametrize("fast, lag", [(np.nan, 5e-9), (0.5, -5e-9), (0.5, np.inf)])
def test_loop_refuses_a_garbled_lag(fast, lag):
    with pytest.raises(ValueError):
        pump.loop_figures(35e-6, 300e6, PLAIN_R1, fast=fast, lag=lag)


def test_loop_refuses_missing_filter_values():
    values = dict(PLAIN_R1)
    del values["c3"]
    with pytest.raises(KeyError):
        pump.loop_figures(35e-6, 300e6, values)


# ----------------------------------------------------------------------------
# Filter values and the vctrl load
# ----------------------------------------------------------------------------

def filter_record(r1, c1, c2, r3, c3):
    f = np.logspace(3, 8, 26)
    s = 2j * np.pi * f
    zero = s * c1 / (1 + s * r1 * c1)
    ripple = s * c3 / (1 + s * r3 * c3)
    return f, zero + s * c2 + ripple, 1 / (1 + s * r1 * c1), 1 / (1 + s * r3 * c3)


def test_filter_fit_returns_the_cell_values():
    known = dict(r1=8.2e3, c1=60e-12, c2=0.8e-12, r3=9.3e3, c3=0.21e-12)
    values = lf_values.fit(*filter_record(**known))
    for name, value in known.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name


@pytest.mark.parametrize("spoil", ["nan", "short", "sign"])
def test_garbled_filter_record_fails(spoil):
    f, admittance, to_zero, to_vctrl = filter_record(8.2e3, 60e-12, 0.8e-12, 9.3e3, 0.21e-12)
    if spoil == "nan":
        admittance[5] = np.nan
    elif spoil == "short":
        f, admittance, to_zero, to_vctrl = f[:3], admittance[:3], to_zero[:3], to_vctrl[:3]
    else:
        admittance = -admittance
    with pytest.raises(lf_values.FilterError):
        lf_values.fit(f, admittance, to_zero, to_vctrl)


def test_pump_deck_takes_the_vctrl_load():
    line = [text for text in pump.DECK.splitlines() if text.startswith("cl_vctrl")]
    assert line == ["cl_vctrl  vctrl   0 {vctrl_load:.5g}"]
