# ----------------------------------------------------------------------------
# test_loop.py    loop bench measurements on known signals
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loop  # noqa: E402

VDD = 1.8


def clock(t, rising_edges, period, ramp=50e-12):
    """Clock with the given rising edges, high for half a period, with ramps."""
    times, levels = [0.0], [0.0]
    for edge in rising_edges:
        fall = edge + period / 2
        times += [edge - ramp / 2, edge + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(t[-1] + 1)
    levels.append(0.0)
    return np.interp(t, times, levels)


def table_with_offsets(offsets):
    """Reference and feedback clocks whose feedback lags by offsets[k] in cycle k."""
    period = loop.PERIOD
    t = np.arange(0, (len(offsets) + 1) * period, 5e-12)
    ref_edges = [2e-9 + k * period for k in range(len(offsets))]
    fb_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]
    return {"time": t, "v(ref)": clock(t, ref_edges, period),
            "v(fb)": clock(t, fb_edges, period)}


# ----------------------------------------------------------------------------
# lock figures
# ----------------------------------------------------------------------------

def test_lock_figures_known_offsets():
    offsets = [1.2e-9, 0.6e-9] + [40e-12] * 15 + [30e-12, 50e-12, 45e-12] + [40e-12] * 7
    figures, measured = loop.lock_figures(table_with_offsets(offsets), VDD, 0, "test")
    assert figures["start_error_ps"] == pytest.approx(1200, abs=1)
    assert figures["lock_wander_ps"] == pytest.approx(20, abs=1)
    last = offsets[-loop.WINDOW:]
    assert figures["static_phase_error_ps"] == pytest.approx(np.mean(last) * 1e12, abs=1)


def test_lock_figures_feedback_early_is_negative():
    offsets = [-1.5e-9] + [-20e-12] * 24
    figures, _ = loop.lock_figures(table_with_offsets(offsets), VDD, 0, "test")
    assert figures["start_error_ps"] == pytest.approx(-1500, abs=1)
    assert figures["static_phase_error_ps"] == pytest.approx(-20, abs=1)


def test_lock_figures_too_few_cycles_fail():
    with pytest.raises(loop.BenchError):
        loop.lock_figures(table_with_offsets([1e-9] * 5), VDD, 0, "test")


def test_lock_figures_flat_feedback_fails():
    table = table_with_offsets([1e-9] * 25)
    table["v(fb)"] = np.zeros_like(table["time"])
    with pytest.raises(loop.BenchError):
        loop.lock_figures(table, VDD, 0, "test")


# ----------------------------------------------------------------------------
# cycle count and correction sign
# ----------------------------------------------------------------------------

def test_cycle_counts_exact_and_missing_edge():
    vco = np.arange(1, 16 * 4 + 1) * 1.25e-9 - 0.1e-9
    fb = np.arange(0, 5) * 20e-9
    assert loop.cycle_counts(vco, fb) == [16, 16, 16, 16]
    assert loop.cycle_counts(np.delete(vco, 20), fb) == [16, 15, 16, 16]


def test_correction_sign_all_cases():
    assert loop.correction_sign(+1e-3, +300e6, +1e-9) == 1
    assert loop.correction_sign(-1e-3, +300e6, -1e-9) == 1
    assert loop.correction_sign(-1e-3, +300e6, +1e-9) == -1
    assert loop.correction_sign(+1e-3, -300e6, +1e-9) == -1
    assert loop.correction_sign(0.0, +300e6, +1e-9) == -1


def test_fitted_deck_counts_phase_in_feedback_cycles():
    text = loop.fitted_deck("h", "n", "k", (1e8, 8e8, -1e8), 0.9, 1e-6, "d")
    assert f"/ {loop.N_DIV}" in text
    assert ".ic v(vctrl)=0.9" in text
