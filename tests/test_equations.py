# ----------------------------------------------------------------------------
# test_equations.py    loop equations against the plan and known answers
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import equations  # noqa: E402


# ----------------------------------------------------------------------------
# Plan figures
# ----------------------------------------------------------------------------
# 50 uA, 300 MHz/V, N = 16 and the nominal filter give a crossover of
# 1.18 MHz, 64 degrees and a closed-loop bandwidth of 1.9 MHz, and loop
# gains of 0.84 and 1.44 put the bandwidth at 1.53 and 2.95 MHz.

def test_plan_loop_figures():
    figures = equations.figures(equations.plan_loop())
    assert figures["crossover"] / 1e6 == pytest.approx(1.18, abs=0.01)
    assert figures["phase_margin"] == pytest.approx(64, abs=0.5)
    assert figures["bandwidth"] / 1e6 == pytest.approx(1.9, abs=0.05)


def test_window_edges():
    low = equations.plan_loop(kvco=0.84 * 300e6)
    high = equations.plan_loop(kvco=1.44 * 300e6)
    assert equations.bandwidth(low) / 1e6 == pytest.approx(1.53, abs=0.02)
    assert equations.bandwidth(high) / 1e6 == pytest.approx(2.95, abs=0.03)
    assert equations.phase_margin(high) > 57.6


def test_sampling_delay_costs_phase():
    # Half a reference period at 1.18 MHz is 360 x 1.18e6 x 10e-9 = 4.25 deg.
    with_delay = equations.plan_loop()
    without = equations.Loop(50e-6, 8.2e3, 100e-12, 2.6e-12, 9.3e3, 0.45e-12, 300e6, delay=0)
    lost = equations.phase_margin(without) - equations.phase_margin(with_delay)
    assert lost == pytest.approx(4.25, abs=0.3)


def test_bandwidth_grows_with_pump_current():
    assert equations.bandwidth(equations.plan_loop(icp=100e-6)) > \
        1.4 * equations.bandwidth(equations.plan_loop())
    assert equations.bandwidth(equations.plan_loop(icp=25e-6)) < \
        0.75 * equations.bandwidth(equations.plan_loop())


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_second_order_limit():
    # With C2 and C3 near zero and no delay, the open-loop gain is
    # K (1 + s R1 C1) / (s^2 C1) with K = Icp Kvco / N, so at the zero's
    # frequency its magnitude is K sqrt(2) / (w^2 C1) and its phase -135 deg.
    loop = equations.Loop(50e-6, 8.2e3, 100e-12, 1e-20, 1.0, 1e-20, 300e6, delay=0)
    w = 1 / (8.2e3 * 100e-12)
    gain = equations.open_loop(w / (2 * math.pi), loop)
    k = 50e-6 * 300e6 / 16
    assert abs(gain) == pytest.approx(k * math.sqrt(2) / (w ** 2 * 100e-12), rel=1e-6)
    assert math.degrees(np.angle(gain)) == pytest.approx(-135, abs=1e-6)


def test_filter_impedance_low_frequency():
    # Far below the zero the three capacitors add up.
    loop = equations.plan_loop()
    f = 1e2
    assert abs(equations.filter_impedance(f, loop)) == pytest.approx(
        1 / (2 * math.pi * f * (100e-12 + 2.6e-12 + 0.45e-12)), rel=1e-3)


@pytest.mark.parametrize("f", [1e4, 3e5, 2e6, 4e7])
def test_filter_impedance_against_nodal_solve(f):
    loop = equations.plan_loop()
    assert abs(equations.filter_impedance(f, loop)) == pytest.approx(
        abs(nodal_vctrl(f, loop, "pump")), rel=1e-9)


def nodal_vctrl(f, loop, source):
    """vctrl by a direct two-node solve: unit pump current, or a unit source in R1 or R3."""
    s = 2j * math.pi * f
    g1 = 1 / (loop.r1 + 1 / (s * loop.c1))
    g3 = 1 / loop.r3
    matrix = np.array([[g1 + s * loop.c2 + g3, -g3], [-g3, g3 + s * loop.c3]])
    if source == "pump":
        current = np.array([1, 0])
    elif source == "r1":
        current = np.array([g1, 0])
    else:
        current = np.array([-g3, g3])
    return np.linalg.solve(matrix, current)[1]


@pytest.mark.parametrize("f", [1e4, 3e5, 2e6, 4e7])
def test_resistor_paths_against_nodal_solve(f):
    loop = equations.plan_loop()
    from_r1, from_r3 = equations.resistor_to_vctrl(f, loop)
    assert abs(from_r1) == pytest.approx(abs(nodal_vctrl(f, loop, "r1")), rel=1e-9)
    assert abs(from_r3) == pytest.approx(abs(nodal_vctrl(f, loop, "r3")), rel=1e-9)


def test_transfers_at_low_and_high_frequency():
    loop = equations.plan_loop()
    assert abs(equations.jitter_transfer(1e3, loop)) == pytest.approx(1, abs=1e-3)
    assert abs(equations.error_transfer(1e3, loop)) < 1e-3
    assert abs(equations.error_transfer(1e8, loop)) == pytest.approx(1, abs=0.01)
    assert abs(equations.pump_transfer(1e3, loop)) == pytest.approx(2 * math.pi * 16 / 50e-6,
                                                                  rel=1e-3)


# ----------------------------------------------------------------------------
# Loop gain and carrier gain
# ----------------------------------------------------------------------------

def test_loop_gain_normalised():
    assert equations.loop_gain(50e-6, 8.2e3, 300e6) == pytest.approx(1.0)
    assert equations.loop_gain(100e-6, 8.2e3, 300e6) == pytest.approx(2.0)
    assert equations.loop_gain(50e-6, 8.2e3, 150e6) == pytest.approx(0.5)


def test_kvco_at_carrier_scales_by_frequency():
    assert equations.kvco_at_carrier(800e6, 300e6) == pytest.approx(300e6)
    assert equations.kvco_at_carrier(400e6, 300e6) == pytest.approx(600e6)
    with pytest.raises(ValueError):
        equations.kvco_at_carrier(0, 300e6)


@pytest.mark.parametrize("name", ["icp", "r1", "c1", "c2", "r3", "c3", "kvco"])
def test_bad_loop_values_fail(name):
    for bad in (0.0, -1.0, float("nan"), None):
        with pytest.raises(ValueError):
            equations.plan_loop(**{name: bad})


def test_loop_without_crossover_fails():
    loop = equations.plan_loop(icp=1e-30)
    with pytest.raises(ValueError):
        equations.crossover(loop)


def test_tuning_lag_costs_its_phase_at_crossover():
    plain = equations.plan_loop()
    lagged = equations.plan_loop(lag=8e-9)
    crossing = equations.crossover(plain)
    cost = math.degrees(math.atan(2 * math.pi * crossing * 8e-9))
    assert equations.phase_margin(plain) - equations.phase_margin(lagged) == pytest.approx(cost, rel=0.1)


def test_tuning_fast_part_and_no_lag_are_plain():
    plain = equations.plan_loop()
    assert equations.phase_margin(equations.plan_loop(fast=1.0, lag=8e-9)) \
        == pytest.approx(equations.phase_margin(plain))
    assert equations.tuning(1e6, equations.plan_loop(fast=2.0, lag=1e-6)) \
        == pytest.approx(2.0 + (1 - 2.0) / (1 + 2j * math.pi * 1e6 * 1e-6))
    with pytest.raises(ValueError):
        equations.plan_loop(lag=-1e-9)
