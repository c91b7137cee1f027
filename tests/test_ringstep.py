# ----------------------------------------------------------------------------
# test_ringstep.py    ring step fit on synthetic edges
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import osc       # noqa: E402
import ringstep  # noqa: E402

AT = 40e-9
F0 = 800e6
GAIN = 375e6


def synthetic(ratio, tau, step=10e-3, gain=GAIN, source_tau=4e-9, stop=140e-9, resolution=5e-12):
    """Control trace and ring edges of f = F0 + gain * H(s) * (vctrl - v0)."""
    t = np.arange(0, stop, resolution)
    vctrl = 0.944 + step * np.where(t > AT, 1 - np.exp(-(t - AT) / source_tau), 0.0)
    change = vctrl - 0.944
    freq = F0 + gain * (ratio * change + (1 - ratio) * ringstep.lowpass(t, change, tau))
    phase = ringstep.integral(t, freq) + 0.3
    edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
    return t, vctrl, edges


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

def test_lowpass_of_a_step_at_one_time_constant():
    t = np.linspace(0, 50e-9, 5001)
    y = ringstep.lowpass(t, np.ones_like(t) * (t > 0), 10e-9)
    assert y[1000] == pytest.approx(1 - np.exp(-1), abs=2e-3)


def test_integral_of_a_ramp():
    t = np.linspace(0, 2, 201)
    assert ringstep.integral(t, t)[-1] == pytest.approx(2.0, rel=1e-6)


# ----------------------------------------------------------------------------
# fit
# ----------------------------------------------------------------------------

def test_fit_finds_a_peaking_fast_path():
    result = ringstep.fit_response(*synthetic(6.0, 13e-9), AT)
    assert result["gain_hz_per_v"] == pytest.approx(GAIN, rel=0.02)
    assert result["fast_ratio"] == pytest.approx(6.0, rel=0.05)
    assert result["tau_s"] == pytest.approx(13e-9, rel=0.1)
    assert result["f0_hz"] == pytest.approx(F0, rel=1e-5)
    assert ringstep.excess_phase(result) == pytest.approx(5 * 13e-9 * GAIN * 10e-3, rel=0.1)


def test_fit_finds_a_lag():
    result = ringstep.fit_response(*synthetic(0.0, 5e-9), AT)
    assert result["gain_hz_per_v"] == pytest.approx(GAIN, rel=0.02)
    assert result["fast_ratio"] == pytest.approx(0.0, abs=0.05)
    assert result["tau_s"] == pytest.approx(5e-9, rel=0.1)
    assert ringstep.excess_phase(result) == pytest.approx(-5e-9 * GAIN * 10e-3, rel=0.1)


def test_fit_of_a_downward_step_keeps_the_gain_and_sign():
    result = ringstep.fit_response(*synthetic(3.0, 20e-9, step=-10e-3), AT)
    assert result["step_v"] == pytest.approx(-10e-3, rel=0.01)
    assert result["gain_hz_per_v"] == pytest.approx(GAIN, rel=0.02)
    assert result["fast_ratio"] == pytest.approx(3.0, rel=0.05)
    assert ringstep.excess_phase(result) < 0


def test_fit_tells_half_and_double_gain_apart():
    low = ringstep.fit_response(*synthetic(1.0, 5e-9, gain=GAIN / 2), AT)
    high = ringstep.fit_response(*synthetic(1.0, 5e-9, gain=GAIN * 2), AT)
    assert low["gain_hz_per_v"] == pytest.approx(GAIN / 2, rel=0.02)
    assert high["gain_hz_per_v"] == pytest.approx(GAIN * 2, rel=0.02)
    assert abs(ringstep.excess_phase(low)) < 0.005


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------

def test_no_step_fails():
    t, vctrl, edges = synthetic(1.0, 5e-9, step=0.0)
    with pytest.raises(osc.BenchError):
        ringstep.fit_response(t, vctrl, edges, AT)


def test_too_few_edges_fail():
    t, vctrl, edges = synthetic(1.0, 5e-9)
    with pytest.raises(osc.BenchError):
        ringstep.fit_response(t, vctrl, edges[:30], AT)


def test_garbled_control_trace_fails():
    t, vctrl, edges = synthetic(1.0, 5e-9)
    vctrl[100] = np.nan
    with pytest.raises(osc.BenchError):
        ringstep.fit_response(t, vctrl, edges, AT)
    with pytest.raises(osc.BenchError):
        ringstep.fit_response(t[:-5], vctrl, edges, AT)


def test_edges_that_do_not_follow_the_control_fail():
    t, vctrl, edges = synthetic(1.0, 5e-9)
    rng = np.random.default_rng(7)
    jittered = np.sort(edges + rng.normal(0, 100e-12, len(edges)))
    with pytest.raises(osc.BenchError):
        ringstep.fit_response(t, vctrl, jittered, AT)


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def test_deck_steps_the_control_through_the_filter_impedance():
    text = ringstep.step_deck("h.spice", "n.spice", 5, 0.944, 1.8, "out.dat")
    at = ringstep.step_time(5)
    assert f"pwl(0 0.944 {at:.6g} 0.944 {at + ringstep.EDGE:.6g} 0.954)" in text
    assert "rsource  vsrc  vctrl   9300" in text
    assert "vband0   pb0  0 dc 1.8" in text
    assert "vband1   pb1  0 dc 0" in text
    assert "vband2   pb2  0 dc 1.8" in text
    assert "set num_threads=1" in text
