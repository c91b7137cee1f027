# ----------------------------------------------------------------------------
# test_vctrl_load.py    input capacitance readings on known signals
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import vctrl_load  # noqa: E402

VDD = 1.8
C_PIN = 145e-15
FREQS = np.logspace(5, 8, 16)


# ----------------------------------------------------------------------------
# Admittance readings
# ----------------------------------------------------------------------------

def test_ac_capacitance_of_a_known_capacitor():
    w = 2 * np.pi * FREQS
    conductance = -1e-9 * (FREQS / 1e6) ** 2
    assert vctrl_load.ac_capacitance(FREQS, conductance, w * C_PIN) == pytest.approx(C_PIN, rel=1e-9)
    assert vctrl_load.ac_capacitance(FREQS, conductance, w * 2 * C_PIN) == pytest.approx(2 * C_PIN,
                                                                                       rel=1e-9)


def test_ac_capacitance_between_points_and_at_another_frequency():
    freqs = np.array([1e5, 3e5, 3e6, 1e7])
    susceptance = 2 * np.pi * freqs * C_PIN
    assert vctrl_load.ac_capacitance(freqs, 0 * freqs, susceptance) == pytest.approx(C_PIN, rel=1e-9)
    assert vctrl_load.ac_capacitance(freqs, 0 * freqs, susceptance, at=5e6) == pytest.approx(C_PIN,
                                                                                            rel=1e-9)


def test_ac_capacitance_garbled_record_fails():
    susceptance = 2 * np.pi * FREQS * C_PIN
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.ac_capacitance(FREQS[:1], susceptance[:1], susceptance[:1])
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.ac_capacitance(FREQS, susceptance, susceptance[:-1])
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.ac_capacitance(FREQS, susceptance, np.where(FREQS > 1e6, np.nan, susceptance))
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.ac_capacitance(FREQS[FREQS > 2e6], susceptance[FREQS > 2e6],
                                  susceptance[FREQS > 2e6])
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.ac_capacitance(FREQS[::-1], susceptance, susceptance)


def test_physical_refuses_a_sign_slip_and_a_large_value():
    assert vctrl_load.physical(C_PIN, "pin") == C_PIN
    for value in (-C_PIN, 0.0, 2e-12, math.nan, math.inf):
        with pytest.raises(vctrl_load.LoadError):
            vctrl_load.physical(value, "pin")


# ----------------------------------------------------------------------------
# Charge from a sine
# ----------------------------------------------------------------------------

def sine_record(capacitance, ripple=1e-6, start=10e-9, freq=20e6, periods=2):
    """A sine on vctrl after start, and the pin current of capacitance with a
    ring ripple and a leak, on an uneven grid."""
    rng = np.random.default_rng(7)
    stop = start + periods / freq
    t = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, 20000))))
    tau = np.clip(t - start, 0, None)
    swing = 10e-3
    vctrl = 0.944 + swing * np.sin(2 * np.pi * freq * tau)
    slope = np.where(t > start, swing * 2 * np.pi * freq * np.cos(2 * np.pi * freq * tau), 0.0)
    current = capacitance * slope + ripple * np.sin(2 * np.pi * 798.9e6 * t) + 1e-9
    return t, vctrl, current


def test_sine_capacitance_of_a_known_capacitor():
    t, vctrl, current = sine_record(C_PIN)
    found = vctrl_load.sine_capacitance(t, vctrl, current, 20e6, 10e-9, 2)
    assert found == pytest.approx(C_PIN, rel=0.02)
    t, vctrl, current = sine_record(2 * C_PIN)
    found = vctrl_load.sine_capacitance(t, vctrl, current, 20e6, 10e-9, 2)
    assert found == pytest.approx(2 * C_PIN, rel=0.02)


def test_sine_capacitance_keeps_the_sign():
    t, vctrl, current = sine_record(C_PIN, ripple=0.0)
    found = vctrl_load.sine_capacitance(t, vctrl, -current, 20e6, 10e-9, 2)
    assert found == pytest.approx(-C_PIN, rel=0.01)


def test_sine_capacitance_garbled_record_fails():
    t, vctrl, current = sine_record(C_PIN)
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.sine_capacitance(t, vctrl, current[:-1], 20e6, 10e-9, 2)
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.sine_capacitance(t, vctrl, np.where(t > 50e-9, np.nan, current), 20e6, 10e-9, 2)
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.sine_capacitance(t, vctrl, current, 20e6, 10e-9, 3)
    with pytest.raises(vctrl_load.LoadError):
        vctrl_load.sine_capacitance(t, 0 * vctrl + 0.944, current, 20e6, 10e-9, 2)


# ----------------------------------------------------------------------------
# Calls
# ----------------------------------------------------------------------------

def fake_run(monkeypatch, rows):
    """simulate that writes rows as the ac record beside the deck."""
    def simulate(path, text):
        with open(path, "w") as handle:
            handle.write(text)
        if rows is not None:
            with open(os.path.join(os.path.dirname(path), "ac.dat"), "w") as handle:
                handle.write(rows)
        return 0.1
    monkeypatch.setattr(vctrl_load, "simulate", simulate)


def ac_rows(capacitance):
    lines = [" frequency g b"]
    lines += [f" {f:.8e} 0 {2 * np.pi * f * capacitance:.8e}" for f in FREQS]
    return "\n".join(lines) + "\n"


def test_ring_input_reads_its_record(monkeypatch, tmp_path):
    fake_run(monkeypatch, ac_rows(C_PIN))
    found = vctrl_load.ring_input("header.spice", "cells.spice", str(tmp_path), 4, 0.944, VDD)
    assert found == pytest.approx(C_PIN, rel=1e-6)
    deck = next(tmp_path.glob("ring_*/ac.sp")).read_text()
    assert "vband2   pb2  0 dc 1.8" in deck and "vband0   pb0  0 dc 0" in deck
    assert "vctrl    vctrl 0 dc 0.944 ac 1" in deck and "xvco" in deck


def test_window_input_reads_its_record(monkeypatch, tmp_path):
    fake_run(monkeypatch, ac_rows(6e-15))
    found = vctrl_load.window_input("header.spice", "cells.spice", str(tmp_path), VDD, 0.944)
    assert found == pytest.approx(6e-15, rel=1e-6)
    assert "xwin" in next(tmp_path.glob("window_*/ac.sp")).read_text()


def test_missing_or_garbled_record_fails(monkeypatch, tmp_path):
    for rows in (None, "", " frequency g\n 1e5 0\n 1e8 0\n", ac_rows(C_PIN).replace("0 ", "nan ", 1),
                 ac_rows(-C_PIN), ac_rows(3e-12)):
        fake_run(monkeypatch, rows)
        with pytest.raises(vctrl_load.LoadError):
            vctrl_load.ring_input("header.spice", "cells.spice", str(tmp_path), 4, 0.944, VDD)


def test_bad_arguments_fail(tmp_path):
    for band, vctrl in ((8, 0.9), (-1, 0.9), (4, 2.5), (4, -0.1)):
        with pytest.raises(vctrl_load.LoadError):
            vctrl_load.ring_input("header.spice", "cells.spice", str(tmp_path), band, vctrl, VDD)


def test_calls_with_other_arguments_use_other_folders(tmp_path):
    first = vctrl_load.folder(str(tmp_path), "ring", "h.spice", "n.spice", 4, 0.944, VDD)
    assert first == vctrl_load.folder(str(tmp_path), "ring", "h.spice", "n.spice", 4, 0.944, VDD)
    others = [vctrl_load.folder(str(tmp_path), "ring", "h.spice", "n.spice", 4, 0.94401, VDD),
              vctrl_load.folder(str(tmp_path), "ring", "h.spice", "n.spice", 5, 0.944, VDD),
              vctrl_load.folder(str(tmp_path), "ring", "h2.spice", "n.spice", 4, 0.944, VDD),
              vctrl_load.folder(str(tmp_path), "ring", "h.spice", "n.spice", 4, 0.944, 1.71)]
    assert len({first, *others}) == 5
