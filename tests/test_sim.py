# ----------------------------------------------------------------------------
# test_sim.py    model output parsing and logic bench helpers
# ----------------------------------------------------------------------------
import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import logic  # noqa: E402
import reset  # noqa: E402
import sim    # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_params.txt")


# ----------------------------------------------------------------------------
# Scenario output
# ----------------------------------------------------------------------------
def coldstart_text(**changes):
    figures = dict(cold_start_us="93.8590", band="4", cal_fail="0", restarts="0", assert_failures="0")
    figures.update(changes)
    lines = ["trace 41.330 us: trial of band 4, fast 0 slow 0 after 256 cycles, 800.00 MHz"]
    lines += ["%s = %s" % item for item in figures.items() if item[1] is not None]
    lines.append("- Verilator: $finish at 94us; walltime 0.159 s; speed 593.540 us/s")
    return "\n".join(lines)


def test_coldstart_figures():
    figures = sim.check_figures(sim.parse_figures(coldstart_text()), "coldstart", {})
    assert figures == {"cold_start_us": 93.859, "band": 4.0, "cal_fail": 0.0, "restarts": 0.0}


def test_missing_figure_fails():
    with pytest.raises(sim.SimError, match="missing"):
        sim.check_figures(sim.parse_figures(coldstart_text(band=None)), "coldstart", {})


def test_garbled_value_fails():
    with pytest.raises(sim.SimError, match="garbled"):
        sim.parse_figures(coldstart_text(band="four"))


def test_garbled_line_fails():
    with pytest.raises(sim.SimError, match="garbled"):
        sim.parse_figures(coldstart_text() + "\nrelock us = 3")


def test_nan_fails():
    with pytest.raises(sim.SimError, match="finite"):
        sim.parse_figures(coldstart_text(cold_start_us="nan"))


def test_repeated_figure_fails():
    with pytest.raises(sim.SimError, match="twice"):
        sim.parse_figures(coldstart_text() + "\nband = 5")


def test_model_assertion_fails():
    with pytest.raises(sim.SimError, match="assertion"):
        sim.parse_figures("assertion failed at 104.010 us: lock asserted with the loop open\n"
                          + coldstart_text())
    with pytest.raises(sim.SimError, match="assertions failed"):
        sim.check_figures(sim.parse_figures(coldstart_text(assert_failures="2")), "coldstart", {})


def test_simulator_error_fails():
    with pytest.raises(sim.SimError, match="simulation error"):
        sim.parse_figures("%Error: model parameters: band 3 is missing\n" + coldstart_text())


def test_step_needs_every_cycle():
    lines = ["phase_ps_%d = %g" % (k, 2000.0 / (k + 1)) for k in range(3)]
    nodes = ["%s_v_%d = 0.9" % (node, k) for k in range(3) for node in ("c1", "cp", "c3")]
    text = "\n".join(lines + nodes + ["vctrl_end_v = 0.9", "assert_failures = 0"])
    figures = sim.check_figures(sim.parse_figures(text), "step", {"cycles": 3})
    assert figures["phase_ps_0"] == 2000.0 and figures["phase_ps_2"] == pytest.approx(666.667, abs=1e-3)
    assert figures["cp_v_2"] == 0.9
    with pytest.raises(sim.SimError, match="phase_ps_3"):
        sim.check_figures(sim.parse_figures(text), "step", {"cycles": 4})
    with pytest.raises(sim.SimError, match="c3_v_1"):
        sim.check_figures(sim.parse_figures(text.replace("c3_v_1 = 0.9", "")), "step",
                          {"cycles": 3})


def test_unknown_option_and_scenario_fail(tmp_path):
    with pytest.raises(sim.SimError, match="unknown options"):
        sim.run_scenario(PARAMS, "relock", {"standby": 10}, str(tmp_path))
    with pytest.raises(sim.SimError, match="unknown scenario"):
        sim.run_scenario(PARAMS, "warmstart", {}, str(tmp_path))
    with pytest.raises(sim.SimError, match="no parameter file"):
        sim.run_scenario(str(tmp_path / "none.txt"), "relock", {}, str(tmp_path))


# ----------------------------------------------------------------------------
# Pump charge curve in the model
# ----------------------------------------------------------------------------
STEP = {"band": 4, "vctrl_v": 0.9, "cycles": 40}

# The model before the pump curve, 300 ps step at 27 C of model_params.txt
BEFORE = [300.000, 277.262, 242.298, 204.213, 167.554, 134.371, 105.384, 80.623, 59.793, 42.463,
          28.168, 16.465, 6.948, -0.738, -6.893, -11.767, -15.572, -18.495, -20.694, -22.300]


@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def curve_record(temp, level, charge):
    skews = [20e-12 * k for k in range(-13, 14)]
    return "pump_curve %g %g %s\n" % (temp, level, " ".join(
        "%.6g:%.6g" % (skew, charge(skew)) for skew in skews))


def with_curves(tmp_path, name, charge, levels=(0.63, 0.9, 1.17)):
    path = tmp_path / name
    path.write_text(open(PARAMS).read() + "".join(curve_record(27, level, charge) for level in levels))
    return str(path)


def steep(skew, icp=50e-6, knee=100e-12):
    """Twice the DC current within knee of the zero-charge skew, the DC current beyond."""
    if abs(skew) < knee:
        return 2 * icp * skew
    return math.copysign(2 * icp * knee + icp * (abs(skew) - knee), skew)


def phases(params, folder, start_ps):
    figures = sim.run_scenario(params, "step", dict(STEP, phase_ps=start_ps), folder)
    return [figures["phase_ps_%d" % k] for k in range(STEP["cycles"])]


def test_file_without_curves_runs_as_before(model_folder):
    assert phases(PARAMS, model_folder, 300)[:len(BEFORE)] == pytest.approx(BEFORE, abs=2e-3)


def test_curve_of_the_dc_current_adds_nothing(tmp_path, model_folder):
    params = with_curves(tmp_path, "dc.txt", lambda skew: 50e-6 * skew)
    for start in (300, -2000):
        assert phases(params, model_folder, start) == pytest.approx(phases(PARAMS, model_folder, start),
                                                                    abs=1e-3)


def test_steep_curve_corrects_a_small_step_faster(tmp_path, model_folder):
    plain = phases(PARAMS, model_folder, 300)
    fast = phases(with_curves(tmp_path, "steep.txt", steep), model_folder, 300)
    # Each cycle inside the knee moves the phase by twice as much charge
    assert 300 - fast[1] > 1.2 * (300 - plain[1])
    first = next(k for k, value in enumerate(plain) if value < 30)
    assert next(k for k, value in enumerate(fast) if value < 30) < first


def test_steep_curve_adds_its_held_excess_to_a_large_step(tmp_path, model_folder):
    plain = phases(PARAMS, model_folder, -2000)
    fast = phases(with_curves(tmp_path, "steep.txt", steep), model_folder, -2000)
    # Beyond the table the excess is held at 100 ps x 50 uA, 5 fC a cycle
    assert fast != pytest.approx(plain, abs=1.0)
    assert fast[1] - fast[0] > plain[1] - plain[0]


def test_curve_between_levels_and_outside_them(tmp_path, model_folder):
    # A steep curve at VH alone holds for every level; with the DC current
    # at VL as well, vctrl at VMID takes half the excess.
    alone = phases(with_curves(tmp_path, "vh.txt", steep, levels=(1.17,)), model_folder, 300)
    every = phases(with_curves(tmp_path, "every.txt", steep), model_folder, 300)
    assert alone == pytest.approx(every, abs=1e-3)
    path = tmp_path / "half.txt"
    path.write_text(open(PARAMS).read() + curve_record(27, 0.63, lambda skew: 50e-6 * skew)
                    + curve_record(27, 1.17, steep))
    half = phases(str(path), model_folder, 300)
    plain = phases(PARAMS, model_folder, 300)
    assert 300 - plain[1] < 300 - half[1] < 300 - every[1]


@pytest.mark.parametrize("record", [
    "pump_curve 27 0.9 -2e-11:-1e-15 2e-11:1e-15 1e-11:2e-15",
    "pump_curve 27 0.9 -2e-11:-1e-15 2e-11",
    "pump_curve 27 0.9 -2e-11:-1e-15",
    "pump_curve 27 0.9 -2e-11:-1e-15 2e-11:1e-15\npump_curve 27 0.9 -2e-11:-1e-15 2e-11:1e-15",
])
def test_bad_curve_record_stops_the_model(tmp_path, model_folder, record):
    path = tmp_path / "bad.txt"
    path.write_text(open(PARAMS).read() + record + "\n")
    with pytest.raises(sim.SimError):
        phases(str(path), model_folder, 300)


# ----------------------------------------------------------------------------
# Band step profiles in the model oscillator
# ----------------------------------------------------------------------------
TESTBENCH = os.path.join(ROOT, "tests", "cases", "osc_step_tb.sv")
UP   = [0, 0.5, 1.3, 1.1, 1.0]      # 100 ns apart, an overshoot past the upper band
DOWN = [0, -0.2, 0.5, 1.0, 1.0]     # a first move the wrong way


def band_mid(band, temp=27.0):
    for line in open(PARAMS):
        words = line.split()
        if words[:3] == ["band", str(band), "%g" % temp]:
            return float(words[4])
    raise KeyError(band)


def step_records(up=UP, down=DOWN, dt=100e-9, temps=(27,)):
    lines = []
    for temp in temps:
        for kind in ("slow", "fast"):
            for direction, shares in (("up", up), ("down", down)):
                lines.append("band_step %s %s %g %g %s" % (kind, direction, temp, dt,
                                                          " ".join("%g" % value for value in shares)))
    return "\n".join(lines) + "\n"


def without_steps():
    return "".join(line for line in open(PARAMS) if not line.startswith(("band_step", "step_")))


def osc_samples(path, folder):
    binary = sim.build(folder, top="osc_step_tb", extra=[TESTBENCH])
    code, stdout, stderr, _ = sim.run_timed([binary, "+params=" + str(path)], folder)
    if code != 0:
        raise sim.SimError("osc_step_tb exit %d: %s" % (code, (stderr or stdout)[-300:]))
    figures = sim.parse_figures(stdout)
    return [figures["freq_%d" % k] for k in range(13)]


@pytest.fixture(scope="module")
def osc_folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("osc"))


def test_step_takes_the_profile_of_its_direction(tmp_path, osc_folder):
    path = tmp_path / "steps.txt"
    path.write_text(without_steps() + step_records())
    low, high = band_mid(3), band_mid(4)
    got = osc_samples(path, osc_folder)
    up = [low + share * (high - low) for share in (0.25, 0.9, 1.3, 1.2, 1.0)]
    down = [high + share * (low - high) for share in (-0.1, 0.15, 0.5, 0.75, 1.0)]
    assert got[:5] == pytest.approx(up, rel=1e-6)
    assert got[5:10] == pytest.approx(down, rel=1e-6)
    assert max(got[:5]) > high and got[5] > high


def test_step_turned_back_starts_where_the_last_had_got_to(tmp_path, osc_folder):
    path = tmp_path / "steps.txt"
    path.write_text(without_steps() + step_records())
    low, high = band_mid(3), band_mid(4)
    got = osc_samples(path, osc_folder)
    # Turned back at a share of 0.9, then down along its own profile
    start = {3: 0.1, 4: 0.9}
    for value, share in zip(got[10:], (-0.1, 0.15, 1.0)):
        weights = {band: (1 - share) * weight + (share if band == 3 else 0.0)
                   for band, weight in start.items()}
        assert value == pytest.approx(weights[3] * low + weights[4] * high, rel=1e-6)


def test_crossing_times_give_one_profile_both_ways(tmp_path, osc_folder):
    times = " ".join("%g" % (k * 40e-9) for k in range(11))
    path = tmp_path / "legacy.txt"
    path.write_text(without_steps() + "step_slow 27 %s\nstep_fast 27 %s\n" % (times, times))
    low, high = band_mid(3), band_mid(4)
    got = osc_samples(path, osc_folder)
    shares = [0.125, 0.375, 0.5, 0.625, 1.0]
    assert got[:5] == pytest.approx([low + share * (high - low) for share in shares], rel=1e-6)
    assert got[5:10] == pytest.approx([high + share * (low - high) for share in shares], rel=1e-6)


@pytest.mark.parametrize("records", [
    step_records().replace("slow down", "slow sideways"),
    step_records().replace("fast up", "medium up"),
    step_records(dt=0.0),
    step_records(up=[0, 0.5, 0.7]),
    step_records(up=[0.3, 0.5, 1.0]),
    step_records().replace("1.3 1.1", "1.3 x"),
    "\n".join(line for line in step_records().splitlines() if "fast down" not in line) + "\n",
    step_records() + step_records().splitlines()[0] + "\n",
    step_records() + "step_slow 27 0 1 2 3 4 5 6 7 8 9 10\n",
])
def test_bad_step_record_stops_the_model(tmp_path, osc_folder, records):
    path = tmp_path / "bad.txt"
    path.write_text(without_steps() + records)
    with pytest.raises(sim.SimError):
        osc_samples(path, osc_folder)


# ----------------------------------------------------------------------------
# Logic bench helpers
# ----------------------------------------------------------------------------
def test_right_band_follows_the_shift():
    bands = logic.read_bands(PARAMS)
    assert logic.right_band(bands, 1.0) == 4
    assert logic.right_band(bands, 1.05) == 4
    assert logic.right_band(bands, 0.95) == 4
    # A slower band set needs a higher code, a faster one a lower code
    assert logic.right_band(bands, 1 / 1.19) == 5
    assert logic.right_band(bands, 1.19) == 3
    assert logic.right_band(bands, 1.25) == 3
    # Hot rings are slower
    assert logic.right_band(bands, 1.0, temp=125.0) == 5


def test_midway_splits_the_error_evenly():
    bands = {3: [(27.0, 640e6)], 4: [(27.0, 800e6)], 5: [(27.0, 1000e6)]}
    scale = logic.midway(bands, 3)
    assert scale == pytest.approx(800 / 640 ** 0.5 / 800 ** 0.5)
    assert 800e6 / (640e6 * scale) == pytest.approx(800e6 * scale / 800e6)
    # Unequal neighbours either way round
    assert logic.midway(bands, 4) == pytest.approx(800 / 1000 ** 0.5 / 800 ** 0.5)
    assert logic.midway(bands, 4) < 1.0 < logic.midway(bands, 3)
    with pytest.raises(KeyError):
        logic.midway(bands, 5)


def test_centre_interpolates_in_temperature():
    records = [(-40.0, 900e6), (27.0, 800e6), (125.0, 700e6)]
    assert logic.centre(records, 27.0) == 800e6
    assert logic.centre(records, 76.0) == pytest.approx(750e6)
    assert logic.centre(list(reversed(records)), -6.5) == pytest.approx(850e6)
    assert logic.centre(records, 150.0) == 700e6


def test_band_file_without_a_band_fails(tmp_path):
    broken = tmp_path / "params.txt"
    broken.write_text("".join(line for line in open(PARAMS) if not line.startswith("band     3")))
    with pytest.raises(ValueError):
        logic.read_bands(str(broken))


def test_slow_profile_copy(tmp_path):
    out = logic.slow_profile(PARAMS, str(tmp_path / "slow.txt"), 6e-6)
    rows = [line.split() for line in open(out) if line.startswith("step_fast")]
    assert len(rows) == 3
    for row in rows:
        times = [float(value) for value in row[2:]]
        assert len(times) == 11 and times[0] == 0.0 and times[-1] == pytest.approx(6e-6)
        assert times == sorted(times) and times[5] == pytest.approx(3e-6, rel=1e-3)


def test_wake_profile_copy(tmp_path):
    times = [20e-9 + 8e-9 * k for k in range(11)]
    ratios = [0.3 + 0.07 * k for k in range(11)]
    first = logic.wake_profile(PARAMS, str(tmp_path / "wake.txt"), times, ratios)
    again = logic.wake_profile(first, str(tmp_path / "again.txt"), times, ratios)
    for path in (first, again):
        rows = [line.split() for line in open(path) if line.startswith("wake_")]
        assert sorted(row[0] for row in rows) == ["wake_ratio"] * 3 + ["wake_time"] * 3
        assert sorted(float(row[1]) for row in rows if row[0] == "wake_time") == [-40, 27, 125]
        for row in rows:
            values = [float(value) for value in row[2:]]
            assert values == pytest.approx(times if row[0] == "wake_time" else ratios, rel=1e-3)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def reset_text(**counts):
    values = {name: 0 for name in reset.OUTPUTS}
    values.update(counts)
    lines = ["unknown %s = %d" % item for item in values.items() if item[1] is not None]
    return "\n".join(lines + ["samples = 5210"])


def test_reset_counts_outputs_not_samples():
    assert reset.parse(reset_text())[0] == 0
    assert reset.parse(reset_text(lock=7))[0] == 1
    assert reset.parse(reset_text(band=1, lol=300))[0] == 2


def test_reset_output_gap_fails():
    with pytest.raises(ValueError):
        reset.parse(reset_text(pfd_en=None))
    with pytest.raises(ValueError):
        reset.parse(reset_text().replace("samples = 5210", ""))


def test_reset_catches_a_flop_without_reset(tmp_path, capsys, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus is not installed")
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    top = rtl / "stillock_ctrl.sv"
    text = top.read_text()
    flop = "always_ff @(posedge clk_ref or negedge rst_sync_n) begin\n        if (!rst_sync_n) out_en <= 1'b0;\n        else             out_en"
    assert flop in text
    top.write_text(text.replace(flop, "always_ff @(posedge clk_ref) begin\n        out_en"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert reset.main(str(rtl)) == 0
    assert "unknown_outputs = 1" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Logic bench case runs, with a stand-in simulator
# ----------------------------------------------------------------------------
def stand_in(tmp_path, text, code=0):
    script = tmp_path / "bench"
    script.write_text("#!/bin/sh\ncat <<'END'\n%s\nEND\nexit %d\n" % (text, code))
    script.chmod(0o755)
    return str(script)


def test_case_run_reads_misses(tmp_path):
    binary = stand_in(tmp_path, "note: band 4\nmiss: no step up\nmiss: stepped down\ncase_errors = 2")
    misses, notes = logic.run_case(binary, str(tmp_path), "drift_up", PARAMS, {"case": "drift"})
    assert misses == ["no step up", "stepped down"] and notes == ["band 4"]
    binary = stand_in(tmp_path, "note: band 4\ncase_errors = 0")
    assert logic.run_case(binary, str(tmp_path), "search", PARAMS, {}) == ([], ["band 4"])


def test_case_run_failures_raise(tmp_path):
    for text, code in (("note: band 4", 0), ("case_errors = 0", 1), ("case_errors = 1", 0),
                       ("case_errors = one", 0)):
        binary = stand_in(tmp_path, text, code)
        with pytest.raises(sim.SimError):
            logic.run_case(binary, str(tmp_path), "search", PARAMS, {})


def test_build_without_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim.shutil, "which", lambda name: None)
    with pytest.raises(sim.SimError, match="verilator"):
        sim.build(str(tmp_path))
