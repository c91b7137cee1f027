# ----------------------------------------------------------------------------
# test_model_bench.py    model bench measurements on known inputs
# ----------------------------------------------------------------------------
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import edge_noise  # noqa: E402
import model  # noqa: E402

VDD = 1.8
FILTER = {"r1": 8.2e3, "c1": 100e-12, "c2": 2.6e-12, "r3": 9.3e3, "c3": 0.38e-12}


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def test_printed_reads_print_and_meas_lines():
    log = ("src_vl = 5.047315e-05\n"
           "t_ref               =  5.671322e-09 targ=  5.08e-08 trig=  4.51e-08\n"
           "hi_up = -1.25\n")
    values = model.printed(log, ["src_vl", "t_ref", "hi_up"])
    assert values == {"src_vl": 5.047315e-05, "t_ref": 5.671322e-09, "hi_up": -1.25}


def test_printed_missing_repeated_or_garbled_fails():
    with pytest.raises(model.BenchError):
        model.printed("t_ref = 1e-9\n", ["t_fb"])
    with pytest.raises(model.BenchError):
        model.printed("t_ref = 1e-9\nt_ref = 2e-9\n", ["t_ref"])
    with pytest.raises(model.BenchError):
        model.printed("t_ref = failed\n", ["t_ref"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_simulate_garbled_deck_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    with pytest.raises(model.BenchError):
        model.simulate(str(deck), "garbled\nx1 a b nosuchcell\n.op\n.end\n")


def test_simulate_takes_a_completed_fallback_gmin_stepping(monkeypatch, tmp_path):
    tail = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    outputs = {"converged": tail + "Note: True gmin stepping completed\n", "stuck": tail}
    for name, text in outputs.items():
        monkeypatch.setattr(model.simulator(), "run_timed", lambda command, cwd, text=text: (0, text, "", 1.0))
        deck = str(tmp_path / f"{name}.sp")
        if name == "converged":
            assert "completed" in model.simulate(deck, "* deck\n")
            assert model.SESSION_CPU[deck] == 1.0
        else:
            with pytest.raises(model.BenchError, match="failed"):
                model.simulate(deck, "* deck\n")


def test_ngspice_is_installed():
    assert shutil.which("ngspice") is not None


# ----------------------------------------------------------------------------
# Pump figures
# ----------------------------------------------------------------------------

def test_pump_mean_and_mismatch():
    currents = {"source": 48e-6, "sink": 52e-6}
    assert model.pump_mean(currents) == pytest.approx(50e-6)
    assert model.mismatch(currents) == pytest.approx(0.08)
    assert model.mismatch({"source": 52e-6, "sink": 48e-6}) == pytest.approx(-0.08)


def test_worst_leak_keeps_sign_in_either_order():
    a = {"VL": {"leak": 2e-9}, "VMID": {"leak": -5e-9}, "VH": {"leak": 1e-9}}
    b = {"VL": {"leak": -1e-9}, "VMID": {"leak": 3e-9}, "VH": {"leak": -7e-9}}
    assert model.worst_leak(a) == -5e-9
    assert model.worst_leak(b) == -7e-9


# ----------------------------------------------------------------------------
# Filter fit
# ----------------------------------------------------------------------------

def filter_response(values, f):
    s = 2j * np.pi * np.asarray(f)
    zero = s * values["c1"] / (1 + s * values["r1"] * values["c1"])
    ripple = s * values["c3"] / (1 + s * values["r3"] * values["c3"])
    admittance = zero + s * values["c2"] + ripple
    return (admittance, 1 / (1 + s * values["r1"] * values["c1"]),
            1 / (1 + s * values["r3"] * values["c3"]))


FREQS = np.logspace(3, 8, 26)


def test_fit_filter_recovers_known_values():
    fitted = model.fit_filter(FREQS, *filter_response(FILTER, FREQS))
    for name, value in FILTER.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_fit_filter_tells_a_factor_of_two():
    for name in FILTER:
        changed = dict(FILTER, **{name: 2 * FILTER[name]})
        fitted = model.fit_filter(FREQS, *filter_response(changed, FREQS))
        assert fitted[name] == pytest.approx(2 * FILTER[name], rel=1e-6), name


def test_fit_filter_garbled_input_fails():
    admittance, zero, vctrl = filter_response(FILTER, FREQS)
    with pytest.raises(model.BenchError):
        model.fit_filter(FREQS[:3], admittance[:3], zero[:3], vctrl[:3])
    with pytest.raises(model.BenchError):
        model.fit_filter(FREQS, -admittance, zero, vctrl)
    with pytest.raises(model.BenchError):
        model.fit_filter(FREQS, admittance, np.conj(zero), vctrl)
    noisy = admittance * (1 + 0.2 * np.cos(np.arange(len(FREQS))))
    with pytest.raises(model.BenchError):
        model.fit_filter(FREQS, noisy, zero, vctrl)


# ----------------------------------------------------------------------------
# Load on vctrl
# ----------------------------------------------------------------------------

def cell_filter():
    values = dict(FILTER)
    values["c3_cell"] = values.pop("c3")
    return {"filter": values}


def test_add_vctrl_load_adds_to_the_cell():
    figures = model.add_vctrl_load(cell_filter(), 150e-15)
    assert figures["filter"]["c3"] == pytest.approx(0.38e-12 + 150e-15, rel=1e-12)
    assert figures["filter"]["c3_cell"] == 0.38e-12
    assert figures["filter"]["load"] == 150e-15
    assert model.loop_at(dict(figures, pump={"VMID": {"source": 5e-5, "sink": 5e-5}}), "VMID",
                         300e6).c3 == pytest.approx(0.53e-12, rel=1e-12)


def test_add_vctrl_load_refuses_a_bad_load():
    for load in (0.0, -150e-15, math.nan, 3e-12, None):
        with pytest.raises(model.BenchError):
            model.add_vctrl_load(cell_filter(), load)


def test_filter_without_its_load_has_no_c3():
    figures = block_figures(50e-6, 9e-3)
    figures.update(cell_filter())
    with pytest.raises(KeyError):
        model.parameter_lines(VDD, {27: figures})


def test_vctrl_inputs_read_at_the_lock_point(monkeypatch, tmp_path):
    levels = np.array([0.35, 0.5, 0.65]) * VDD
    curves = {4: [800e6 + 300e6 * (v - 0.95) for v in levels], 2: [500e6, 560e6, 620e6]}
    calls = []

    def ring(header, netlist, workdir, band, vctrl, vdd):
        calls.append(("ring", band, vctrl, vdd))
        return 140e-15

    def window(header, netlist, workdir, vdd, vctrl):
        calls.append(("window", vctrl, vdd))
        return 6e-15

    monkeypatch.setattr(model.vctrl_load, "ring_input", ring)
    monkeypatch.setattr(model.vctrl_load, "window_input", window)
    inputs = model.vctrl_inputs("h", "n", str(tmp_path), VDD, curves)
    assert inputs["band"] == 4 and inputs["vctrl"] == pytest.approx(0.95, abs=1e-9)
    assert (inputs["ring"], inputs["window"]) == (140e-15, 6e-15)
    assert calls == [("ring", 4, inputs["vctrl"], VDD), ("window", inputs["vctrl"], VDD)]

    def broken(*args):
        raise model.vctrl_load.LoadError("no record")

    monkeypatch.setattr(model.vctrl_load, "window_input", broken)
    with pytest.raises(model.BenchError):
        model.vctrl_inputs("h", "n", str(tmp_path), VDD, curves)


# ----------------------------------------------------------------------------
# Oscillator gain at the carrier
# ----------------------------------------------------------------------------

def test_carrier_gains_from_a_known_parabola():
    levels = np.array([0.35, 0.5, 0.65]) * VDD

    # f = 700 MHz + 370 MHz/V (v - VL) + 50 MHz/V^2 (v - VL)^2
    def curve(v):
        return 700e6 + 370e6 * (v - levels[0]) + 50e6 * (v - levels[0]) ** 2

    curves = {3: [curve(v) for v in levels], 0: [400e6, 450e6, 500e6], 6: [1.2e9, 1.3e9, 1.4e9]}
    gains = model.carrier_gains(curves, VDD)
    assert list(gains) == [3]
    for level, gain in zip(levels, gains[3]):
        slope = 370e6 + 100e6 * (level - levels[0])
        assert gain == pytest.approx(800e6 * slope / curve(level), rel=1e-9)


def test_carrier_gains_band_order_and_falling_curve():
    curves = {5: [760e6, 820e6, 880e6], 4: [700e6, 790e6, 850e6]}
    gains = model.carrier_gains(curves, VDD)
    assert sorted(gains) == [4, 5]
    assert gains[5][1] == pytest.approx(800e6 * 60e6 / (0.15 * VDD) / 820e6, rel=1e-9)
    falling = model.carrier_gains({2: [880e6, 820e6, 760e6]}, VDD)
    assert falling == {}


def test_carrier_gains_garbled_curve_fails():
    with pytest.raises(model.BenchError):
        model.carrier_gains({1: [700e6, float("nan"), 900e6]}, VDD)
    with pytest.raises(model.BenchError):
        model.carrier_gains({1: [0.0, 800e6, 900e6]}, VDD)


# ----------------------------------------------------------------------------
# Band step profile
# ----------------------------------------------------------------------------

def test_step_profile_of_a_linear_ramp():
    # 700 to 830 MHz, linear from 3 us to 13 us, code change at 2 us
    t = np.linspace(0, 20e-6, 2001)
    track = np.interp(t, [0, 3e-6, 13e-6, 20e-6], [700e6, 700e6, 830e6, 830e6])
    profile = model.step_profile(t, track, 2e-6)
    shares = np.asarray(profile["shares"])
    times = profile["dt"] * np.arange(len(shares))
    assert len(shares) == model.PROFILE_POINTS[0]
    assert times[-1] == pytest.approx(1e-6 + (1 - model.PROFILE_SETTLED) * 10e-6, rel=1e-3)
    assert shares[0] == 0 and shares[-1] == pytest.approx(1, abs=model.PROFILE_SETTLED)
    assert np.interp(6e-6, times, shares) == pytest.approx(0.5, abs=1e-3)
    assert model.profile_time(profile, 0.1) == pytest.approx(2e-6, rel=1e-3)
    assert model.profile_time(profile, 0.9) == pytest.approx(10e-6, rel=1e-3)


def test_step_profile_keeps_an_overshoot_and_a_wrong_way_start():
    # Up to 40% past the upper band and back, and a step down whose first
    # move is the wrong way; both are shares of the change from 0 to 1
    t = np.linspace(0, 30e-6, 3001)
    up = np.interp(t, [0, 2e-6, 8e-6, 12e-6, 30e-6], [700e6, 700e6, 852e6, 800e6, 800e6])
    profile = model.step_profile(t, up, 1e-6)
    assert max(profile["shares"]) == pytest.approx(1.52, abs=0.01)
    times = profile["dt"] * np.arange(len(profile["shares"]))
    assert times[int(np.argmax(profile["shares"]))] == pytest.approx(7e-6, abs=2 * profile["dt"])
    down = np.interp(t, [0, 2e-6, 5e-6, 12e-6, 30e-6], [800e6, 800e6, 830e6, 700e6, 700e6])
    profile = model.step_profile(t, down, 1e-6)
    assert min(profile["shares"]) == pytest.approx(-0.3, abs=0.01)
    assert profile["shares"][-1] == pytest.approx(1, abs=model.PROFILE_SETTLED)


def test_step_profile_samples_finer_for_a_narrow_peak():
    t = np.linspace(0, 100e-6, 20001)
    track = np.interp(t, [0, 10e-6, 50e-6, 53e-6, 56e-6, 90e-6, 100e-6],
                      [700e6, 700e6, 790e6, 830e6, 790e6, 800e6, 800e6])
    profile = model.step_profile(t, track, 5e-6)
    assert len(profile["shares"]) > model.PROFILE_POINTS[0]
    assert max(profile["shares"]) == pytest.approx(1.3, abs=model.PROFILE_ERROR)

    # A peak narrower than the finest sampling can hold fails
    track = np.interp(t, [0, 10e-6, 50e-6, 50.1e-6, 50.2e-6, 90e-6, 100e-6],
                      [700e6, 700e6, 790e6, 830e6, 790e6, 800e6, 800e6])
    with pytest.raises(model.BenchError):
        model.step_profile(t, track, 5e-6)


def test_step_profile_falling_and_exponential():
    t = np.linspace(0, 50e-6, 50001)
    tau = 4e-6
    track = 900e6 - 130e6 * (1 - np.exp(-(t - 1e-6).clip(0) / tau))
    profile = model.step_profile(t, track, 1e-6)
    assert model.profile_time(profile, 0.5) == pytest.approx(tau * math.log(2), rel=1e-2)
    assert (model.profile_time(profile, 0.9) - model.profile_time(profile, 0.1)
            == pytest.approx(tau * math.log(9), rel=1e-2))


def test_step_profile_bad_input_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(model.BenchError):
        model.step_profile(t, np.full(100, 800e6), 0.0)
    with pytest.raises(model.BenchError):
        model.step_profile(t, np.linspace(700e6, 800e6, 100), 0.5e-6)
    with pytest.raises(model.BenchError):
        model.step_profile(t[:2], np.array([1.0, 2.0]), 0.0)
    with pytest.raises(model.BenchError):
        model.step_profile(t, np.linspace(700e6, 800e6, 100), 2e-6)
    track = np.linspace(700e6, 800e6, 100)
    track[40] = float("nan")
    with pytest.raises(model.BenchError):
        model.step_profile(t, track, 0.0)


# ----------------------------------------------------------------------------
# Window hysteresis stimulus
# ----------------------------------------------------------------------------

def test_hysteresis_wave_crosses_both_thresholds_both_ways():
    points = model.hysteresis_wave(VDD)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    t = np.linspace(0, times[-1], 20001)
    wave = np.interp(t, times, [v for _, v in points])
    for level in (0.35 * VDD, 0.65 * VDD):
        rising = np.count_nonzero((wave[:-1] < level) & (wave[1:] >= level))
        falling = np.count_nonzero((wave[:-1] > level) & (wave[1:] <= level))
        assert rising == 1 and falling == 1


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def block_figures(icp, hyst):
    pump = {name: {"source": icp, "sink": 1.02 * icp} for name, _ in model.LEVELS}
    return {"pump": pump, "filter": dict(FILTER), "flag": {"t_ref": 5.6e-9, "t_fb": 5.4e-9},
            "hyst": {"hi": hyst, "lo": hyst + 2e-3}}


def test_parameter_lines_follow_the_records():
    by_temp = {27: block_figures(50e-6, 9e-3), -40: block_figures(45e-6, 7e-3)}
    bands = {(3, 27): [700e6, 800e6, 900e6]}
    shares = {"up": [0, 0.6, 1.2, 1.0], "down": [0, -0.1, 0.7, 1.0]}
    steps = {27: {kind: {direction: {"dt": dt, "shares": shares[direction]}
                         for direction in ("up", "down")}
                  for kind, dt in (("slow", 1e-6), ("fast", 1e-7))}}
    lines = model.parameter_lines(VDD, by_temp, bands, -2e-9, steps)
    records = {}
    for line in lines:
        words = line.split()
        if words[0] != "band_step":
            records.setdefault(words[0], []).append([float(word) for word in words[1:]])
    assert records["vdd"] == [[1.8]]
    assert records["window"] == [[0.63, 0.9, 1.17]]
    assert records["hyst"] == [[7e-3]]
    assert records["leak"] == [[-2e-9]]
    assert records["icp"] == [[-40, pytest.approx(45.45e-6)], [27, pytest.approx(50.5e-6)]]
    assert records["mismatch"][0][0] == pytest.approx(0.02 / 1.01)
    assert records["filter"][1] == [27, 8.2e3, 100e-12, 2.6e-12, 9.3e3, 0.38e-12]
    assert records["t_flag"][1] == [27, 5.4e-9]
    assert records["band"] == [[3, 27, 700e6, 800e6, 900e6]]
    steps = [line.split() for line in lines if line.startswith("band_step")]
    assert [words[1:4] for words in steps] == [["slow", "up", "27"], ["slow", "down", "27"],
                                              ["fast", "up", "27"], ["fast", "down", "27"]]
    assert [float(word) for word in steps[1][4:]] == [1e-6, 0, -0.1, 0.7, 1.0]
    assert float(steps[2][4]) == 1e-7
    assert "wake_time" not in records


def pump_curves(icp, ratio, knee=100e-12, zero=35e-12):
    """Charge curves at every level: slope ratio x icp within knee of the
    zero-charge skew, icp beyond, 20 ps apart out to 260 ps."""
    offsets = np.arange(-13, 14) * 20e-12
    charges = np.where(np.abs(offsets) < knee, ratio * icp * offsets,
                       np.sign(offsets) * (ratio * icp * knee + icp * (np.abs(offsets) - knee)))
    curve = {"zero": zero, "skews": zero + offsets, "charges": charges, "slope_zero": ratio * icp,
             "dc": icp, "source": icp, "sink": icp, "slope_min": icp, "slope_max": ratio * icp}
    return {name: dict(curve) for name, _ in model.LEVELS}


def test_parameter_lines_carry_the_pump_curve():
    figures = block_figures(50e-6, 9e-3)
    figures["curve"] = pump_curves(50e-6, 2.0)
    figures["curve"]["VH"]["charges"] = 1.1 * figures["curve"]["VH"]["charges"]
    lines = model.parameter_lines(VDD, {27: figures, -40: block_figures(45e-6, 7e-3)})
    rows = [line.split() for line in lines if line.startswith("pump_curve")]
    assert [(float(row[1]), float(row[2])) for row in rows] == [(27, 0.63), (27, 0.9), (27, 1.17)]
    for row, (name, _) in zip(rows, model.LEVELS):
        curve = figures["curve"][name]
        pairs = np.array([[float(value) for value in word.split(":")] for word in row[3:]])
        assert pairs[:, 0] == pytest.approx(curve["skews"] - curve["zero"], abs=1e-18)
        assert pairs[:, 1] == pytest.approx(curve["charges"], rel=1e-5, abs=1e-22)
    plain = model.parameter_lines(VDD, {27: block_figures(50e-6, 9e-3)})
    assert not any(line.startswith("pump_curve") for line in plain)


def test_parameter_lines_carry_the_wake():
    by_temp = {27: block_figures(50e-6, 9e-3)}
    wake = {"times": [20e-9 + 8e-9 * k for k in range(11)], "ratios": [0.3 + 0.07 * k for k in range(11)]}
    lines = model.parameter_lines(VDD, by_temp, wakes={27: wake})
    rows = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in lines}
    assert rows["wake_time"][0] == 27 and rows["wake_time"][1:] == pytest.approx(wake["times"])
    assert rows["wake_ratio"][0] == 27 and rows["wake_ratio"][1:] == pytest.approx(wake["ratios"])


# ----------------------------------------------------------------------------
# Wake from standby
# ----------------------------------------------------------------------------

def wake_traces(start, first, settle, final=800e6, cycles=300):
    """Enable and clock of a ring that starts at first after en and closes
    its frequency error as exp(-t / settle), from half the final frequency."""
    edges = [start + first]
    while len(edges) < cycles:
        after = edges[-1] - start
        edges.append(edges[-1] + 1 / (final * (1 - 0.5 * math.exp(-(after - first) / settle))))
    t = np.sort(np.concatenate([np.linspace(0, edges[-1] + 1e-9, 4000), np.array(edges) - 1e-13,
                                np.array(edges) + 1e-13]))
    phase = np.interp(t, edges, np.arange(len(edges)), left=-1, right=len(edges))
    clk = np.where((phase >= 0) & (phase % 1 < 0.5), VDD, 0.0)
    en = np.clip((t - start) / 1e-10 + 0.5, 0, 1) * VDD
    return t, clk, en


def test_wake_profile_of_an_exponential_recovery():
    start, first, settle = 5e-9, 20e-9, 10e-9
    t, clk, en = wake_traces(start, first, settle)
    profile = model.wake_profile(t, clk, en, VDD)
    # 1% of the final frequency is left at first + settle ln 50
    assert profile["first"] == pytest.approx(first, abs=2e-11)
    assert profile["wake"] == pytest.approx(first + settle * math.log(50), abs=2e-9)
    assert profile["final"] == pytest.approx(800e6, rel=1e-3)
    times, ratios = model.wake_points(profile)
    assert len(times) == model.WAKE_POINTS and times[0] == pytest.approx(profile["first"])
    assert times[-1] == pytest.approx(model.WAKE_SPAN * profile["wake"])
    assert ratios[0] < 0.6 and ratios[-1] == pytest.approx(1, abs=2e-3)
    assert np.all(np.diff(ratios) > -1e-3)


def test_wake_profile_refuses_an_unsettled_ring():
    t, clk, en = wake_traces(5e-9, 20e-9, 200e-9)
    with pytest.raises(model.BenchError, match="still"):
        model.wake_profile(t, clk, en, VDD)


def test_wake_profile_needs_one_enable_edge_and_edges():
    t, clk, en = wake_traces(5e-9, 20e-9, 10e-9)
    with pytest.raises(model.BenchError, match="enable"):
        model.wake_profile(t, clk, np.zeros_like(en), VDD)
    with pytest.raises(model.BenchError, match="edges"):
        model.wake_profile(t, np.zeros_like(clk), en, VDD)


def test_inner_nets_skip_ports_and_parameters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nXM1 a q b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
                       ".subckt vco vctrl en vdd vss\n"
                       "XM1 vg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29\n"
                       "XR1 vs vss vss sky130_fd_pr__res_high_po w=1 l=20\n"
                       "XC1 r1p x11p sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
                       "C1 vg vss 2f\n.ends vco\n")
    assert model.inner_nets(str(netlist), "vco") == ["vg", "vs", "r1p", "x11p"]
    with pytest.raises(model.BenchError):
        model.inner_nets(str(netlist), "bias")


def test_wake_deck_sets_every_held_net(tmp_path):
    held = {"ibf": 0.776, "x11p": 0.41}
    deck = model.wake_deck("h.spice", "n.spice", 4, 0.9, VDD, held, str(tmp_path / "w.dat"))
    assert ".ic v(xvco.ibf)=0.776" in deck and ".ic v(xvco.x11p)=0.41" in deck
    assert "set num_threads=1" in deck and "method=trap" in deck
    standby = model.standby_deck("h.spice", "n.spice", 4, 0.9, VDD, list(held), str(tmp_path / "s.dat"))
    assert "v(xvco.ibf) v(xvco.x11p)" in standby and "set num_threads=1" in standby


# ----------------------------------------------------------------------------
# Model and jitter budget
# ----------------------------------------------------------------------------

def test_lock_gain_at_the_carrier():
    levels = np.array([0.35, 0.5, 0.65]) * VDD
    # f = 800 MHz + 300 MHz/V (v - 0.95) + 100 MHz/V^2 (v - 0.95)^2
    curves = {4: [800e6 + 300e6 * (v - 0.95) + 100e6 * (v - 0.95) ** 2 for v in levels],
              2: [500e6, 560e6, 620e6]}
    band, vctrl, kvco = model.lock_gain(curves, VDD)
    assert band == 4
    assert vctrl == pytest.approx(0.95, abs=0.01)
    assert kvco == pytest.approx(300e6 + 200e6 * (vctrl - 0.95), rel=0.01)


class FakeBudget:
    def __init__(self, result):
        self.result, self.loop = result, None

    def estimate(self, header, netlist, workdir, loop, tuning_fit=None):
        """Takes the tuning at the end, as the real budget's loop shaping does."""
        self.loop = dict(loop)
        if isinstance(self.result, Exception):
            raise self.result
        if tuning_fit is not None:
            response = tuning_fit()
            self.loop.update(fast=response["fast"], lag=response["lag"])
        return self.result


class Ready:
    """A finished future of a tuning response."""

    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


TUNING = Ready({"band": 4, "vctrl": 0.9, "fast": 0.0, "lag": 6e-9, "gain": 370e6})


def test_jitter_passes_the_measured_loop(monkeypatch, tmp_path):
    figures = block_figures(50e-6, 9e-3)
    curves = {4: [700e6, 800e6, 900e6]}
    fake = FakeBudget({"rj_ps": 6.5, "sources": {"oscillator": 6.0}})
    monkeypatch.setitem(sys.modules, "budget", fake)
    band, vctrl, kvco, result = model.jitter("h", "n", str(tmp_path), VDD, 27, figures, curves,
                                             TUNING)
    assert result["rj_ps"] == 6.5
    assert fake.loop["icp"] == pytest.approx(50.5e-6)
    assert fake.loop["r1"] == FILTER["r1"] and fake.loop["c3"] == FILTER["c3"]
    assert fake.loop["band"] == 4 and fake.loop["temp"] == 27
    assert fake.loop["vctrl"] == pytest.approx(0.9, abs=1e-3)
    assert fake.loop["kvco"] == pytest.approx(100e6 / 0.27, rel=1e-3)
    assert fake.loop["lag"] == 6e-9 and fake.loop["fast"] == 0.0


def test_jitter_takes_the_slope_at_lock(monkeypatch, tmp_path):
    figures = block_figures(50e-6, 9e-3)
    figures["curve"] = pump_curves(50.5e-6, 1.8)
    figures["curve"]["VMID"]["slope_zero"] = 97e-6
    curves = {4: [700e6, 800e6, 900e6]}
    fake = FakeBudget({"rj_ps": 6.5, "sources": {"oscillator": 6.0}})
    monkeypatch.setitem(sys.modules, "budget", fake)
    model.jitter("h", "n", str(tmp_path), VDD, 27, figures, curves, TUNING)
    assert fake.loop["icp"] == 97e-6


def test_jitter_without_a_total_fails(monkeypatch, tmp_path):
    figures = block_figures(50e-6, 9e-3)
    curves = {4: [700e6, 800e6, 900e6]}
    for result in ({"sources": {}}, {"rj_ps": float("nan")}, {"rj_ps": -1.0}, None,
                   RuntimeError("no ring")):
        monkeypatch.setitem(sys.modules, "budget", FakeBudget(result))
        with pytest.raises(model.BenchError):
            model.jitter("h", "n", str(tmp_path), VDD, 27, figures, curves, TUNING)
    monkeypatch.setitem(sys.modules, "budget", object())
    with pytest.raises(model.BenchError):
        model.jitter("h", "n", str(tmp_path), VDD, 27, figures, curves, TUNING)


class FakeSimulator:
    def __init__(self, result):
        self.result = result

    def run_scenario(self, params, scenario, options, workdir):
        if isinstance(self.result, Exception):
            raise self.result
        return self.result


def test_scenario_without_its_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "simulator", lambda: FakeSimulator({"band": 3.0}))
    with pytest.raises(model.BenchError):
        model.scenario("p", "relock", {"standby_us": 1}, str(tmp_path), ["relock_us"])
    monkeypatch.setattr(model, "simulator", lambda: FakeSimulator({"relock_us": float("nan")}))
    with pytest.raises(model.BenchError):
        model.scenario("p", "relock", {"standby_us": 1}, str(tmp_path), ["relock_us"])
    monkeypatch.setattr(model, "simulator", lambda: FakeSimulator(RuntimeError("model run failed")))
    with pytest.raises(model.BenchError):
        model.scenario("p", "relock", {"standby_us": 1}, str(tmp_path), ["relock_us"])
    monkeypatch.setattr(model, "simulator", lambda: FakeSimulator({"relock_us": 1.5}))
    assert model.scenario("p", "relock", {"standby_us": 1}, str(tmp_path),
                          ["relock_us"])["relock_us"] == 1.5


def test_tuning_response_takes_the_fit_at_the_lock_point(monkeypatch, tmp_path):
    curves = {4: [700e6, 800e6, 900e6]}
    seen = {}

    def fit(header, netlist, workdir, band, vctrl):
        seen.update(band=band, vctrl=vctrl)
        return {"fast_ratio": 0.0, "tau_s": 5e-9, "gain_hz_per_v": 380e6}

    monkeypatch.setattr(model.ringstep, "ring_step", fit)
    tuning = model.tuning_response("h", "n", str(tmp_path), VDD, curves)
    assert seen["band"] == 4 and seen["vctrl"] == pytest.approx(0.9, abs=1e-3)
    assert tuning["lag"] == 5e-9 and tuning["fast"] == 0.0
    loop = model.loop_at(block_figures(50e-6, 9e-3), "VMID", 300e6, tuning)
    assert loop.lag == 5e-9


def test_loop_at_takes_the_slope_at_the_zero_charge_skew():
    figures = block_figures(50e-6, 9e-3)
    plain = model.loop_at(figures, "VL", 300e6)
    assert plain.icp == pytest.approx(50.5e-6)
    figures["curve"] = pump_curves(50.5e-6, 2.0)
    figures["curve"]["VL"]["slope_zero"] = 90e-6
    steep = model.loop_at(figures, "VL", 300e6)
    assert steep.icp == 90e-6
    assert model.loop_at(figures, "VMID", 300e6).icp == pytest.approx(101e-6)
    assert model.loop_at(figures, "VL", 300e6, dc=True).icp == pytest.approx(50.5e-6)
    assert model.equations.bandwidth(steep) > 1.4 * model.equations.bandwidth(plain)


def test_blocks_hold_a_curve_a_level(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(model, "pump_figures", lambda *args: {"VL": {}})
    for name in ("filter_figures", "flag_delay", "hysteresis"):
        monkeypatch.setattr(model, name, lambda *args: {})

    def curve(header, netlist, kit, workdir, vdd, name, fraction):
        seen.append((name, fraction))
        return {"slope_zero": fraction}

    monkeypatch.setattr(model, "pump_curve", curve)
    figures = model.blocks("header_p27.spice", "n", "k", str(tmp_path), VDD)
    assert sorted(seen) == sorted(model.LEVELS)
    assert {name: value["slope_zero"] for name, value in figures["curve"].items()} == dict(model.LEVELS)


def test_pump_curve_turns_the_pump_bench_exit_into_an_error(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfdcp a b\n.ends\n.subckt bias a\n.ends\n.subckt lf a\n.ends\n")
    seen = {}

    def stop(point, fraction, context, nominal=True):
        seen.update(point=point, context=context, nominal=nominal)
        model.pump.fail("vl sweep: only 1 whole cycles")

    monkeypatch.setattr(model.pump, "lock_point", stop)
    with pytest.raises(model.BenchError, match="VL"):
        model.pump_curve(str(tmp_path / "header_m40.spice"), str(netlist), "kit.spice", str(tmp_path),
                         VDD, "VL", 0.35)
    assert seen["point"] == "vl_m40" and seen["nominal"] is False
    assert seen["context"]["includes"] == [] and seen["context"]["vdd"] == VDD


def test_tuning_response_refuses_a_broken_fit(monkeypatch, tmp_path):
    curves = {4: [700e6, 800e6, 900e6]}
    for fast, lag in ((0.0, float("nan")), (-0.5, 5e-9), (0.0, -1e-9)):
        monkeypatch.setattr(model.ringstep, "ring_step",
                            lambda *args, f=fast, t=lag: {"fast_ratio": f, "tau_s": t,
                                                          "gain_hz_per_v": 380e6})
        with pytest.raises(model.BenchError):
            model.tuning_response("h", "n", str(tmp_path), VDD, curves)


# ----------------------------------------------------------------------------
# Jitter budget over the corner's points
# ----------------------------------------------------------------------------

def quiet_edges(offsets):
    """Edge sources of the budget with no noise, so that the ring alone counts."""
    return {name: {"entry": entry, "white_s2": 0.0, "rate_hz": 200e6,
                   "flicker_s2_per_hz": [0.0] * len(offsets)}
            for name, entry in edge_noise.SOURCES.items()}


def test_jitter_points_cover_every_point_and_rise_as_gain_falls():
    offsets = np.logspace(4, math.log10(25e6), 240)
    # about -92 dBc/Hz at 1 MHz, so that the ring leads the budget
    noise = {"offsets_hz": list(offsets), "ring": list(1.3e3 / offsets ** 2),
             "tuning": [0.0] * len(offsets), "pump": [0.0] * len(offsets),
             "edges": quiet_edges(offsets)}
    pump = {name: {"source": 50e-6, "sink": 50e-6} for name, _ in model.LEVELS}
    by_temp = {temp: {"filter": FILTER, "pump": pump} for temp in model.TEMPS}
    levels = np.array([0.35, 0.5, 0.65]) * VDD
    # loop gains of 0.84 to 1.26, inside the window
    steep = {4: list(700e6 + 330e6 * (levels - levels[0]))}
    shallow = {4: list(760e6 + 240e6 * (levels - levels[0]))}
    curves = {-40: steep, 27: shallow, 125: steep}
    tunings = {temp: {"fast": 0.0, "lag": 0.0} for temp in model.TEMPS}
    found = model.jitter_points({"noise": noise}, by_temp, curves, tunings, VDD)
    assert [(temp, band, name) for temp, band, name, _, _ in found] == [
        (temp, 4, name) for temp in model.TEMPS for name, _ in model.LEVELS]
    least = min(found, key=lambda point: point[3])
    worst = max(found, key=lambda point: point[4]["rj_ps"])
    assert least[0] == 27 and worst[:3] == least[:3]


def test_jitter_points_without_a_band_fail():
    pump = {name: {"source": 50e-6, "sink": 50e-6} for name, _ in model.LEVELS}
    by_temp = {temp: {"filter": FILTER, "pump": pump} for temp in model.TEMPS}
    curves = {temp: {0: [400e6, 450e6, 500e6]} for temp in model.TEMPS}
    tunings = {temp: {} for temp in model.TEMPS}
    with pytest.raises(model.BenchError):
        model.jitter_points({"noise": {}}, by_temp, curves, tunings, VDD)


def test_jitter_points_take_the_slope_and_the_dc_current_on_request():
    offsets = np.logspace(4, math.log10(25e6), 240)
    noise = {"offsets_hz": list(offsets), "ring": list(1.3e3 / offsets ** 2),
             "tuning": [0.0] * len(offsets), "pump": list(1e-24 * np.ones(len(offsets))),
             "edges": quiet_edges(offsets)}
    pump = {name: {"source": 50e-6, "sink": 50e-6} for name, _ in model.LEVELS}
    by_temp = {temp: {"filter": FILTER, "pump": pump, "curve": pump_curves(50e-6, 1.5)}
               for temp in model.TEMPS}
    levels = np.array([0.35, 0.5, 0.65]) * VDD
    curves = {temp: {4: list(760e6 + 240e6 * (levels - levels[0]))} for temp in model.TEMPS}
    tunings = {temp: {"fast": 0.0, "lag": 0.0} for temp in model.TEMPS}
    steep = model.jitter_points({"noise": noise}, by_temp, curves, tunings, VDD)
    plain = model.jitter_points({"noise": noise}, by_temp, curves, tunings, VDD, dc=True)
    for point, dc_point in zip(steep, plain):
        assert point[:3] == dc_point[:3]
        assert point[3] == pytest.approx(1.5 * dc_point[3])
        assert point[4]["sources"]["pump"] < dc_point[4]["sources"]["pump"]
