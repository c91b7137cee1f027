# ----------------------------------------------------------------------------
# test_loop.py    loop bench measurements on known signals
# ----------------------------------------------------------------------------
import math
import os
import shutil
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


def table_with_offsets(offsets, resolution=5e-12):
    """Reference and feedback clocks whose feedback lags by offsets[k] in cycle k."""
    period = loop.PERIOD
    t = np.arange(0, (len(offsets) + 1) * period, resolution)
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
    text = loop.fitted_deck("h", "n", "k", "image", VDD, 4, (1e8, 8e8, -1e8), 0.9, 1e-6, "d", 40e-15)
    assert f"/ {loop.N_DIV}" in text
    assert ".ic v(vctrl)=0.9" in text
    assert "cvin    vctrl 0 4e-14" in text
    assert 'sim_args=["image"]' in text


# ----------------------------------------------------------------------------
# settling drift
# ----------------------------------------------------------------------------

def test_drift_known_slope_and_sign():
    offsets = np.concatenate([np.linspace(2e-9, 50e-12, 40), 30e-12 - 0.5e-12 * np.arange(10)])
    assert loop.drift(offsets) == pytest.approx(-0.5e-12, rel=1e-9)
    assert loop.drift(-offsets) == pytest.approx(0.5e-12, rel=1e-9)
    ripple = 40e-12 + 3e-12 * (-1) ** np.arange(30)
    assert abs(loop.drift(ripple)) < loop.DRIFT_LIMIT


def test_drift_too_short_or_garbled_fails():
    with pytest.raises(loop.BenchError):
        loop.drift(np.zeros(loop.WINDOW - 1))
    with pytest.raises(loop.BenchError):
        loop.drift(np.array([1e-12] * 5 + [np.nan] * 10))


LOCK_AT = 16  # reference cycle at which the stand-in controller declares lock


def logic_columns(t, band=4, lock_at=LOCK_AT, lose_at=None):
    """Controller pins as the loop decks record them: band held, oscillator
    on, lock from the reference cycle lock_at (cycles counted as in
    table_with_offsets), output enabled a cycle later."""
    high = lambda start: np.where(t > 2e-9 + (start - 0.5) * loop.PERIOD, VDD, 0.0)
    lock = high(lock_at)
    if lose_at is not None:
        lock = np.where(t > 2e-9 + (lose_at - 0.5) * loop.PERIOD, 0.0, lock)
    columns = {"v(lock)": lock, "v(lol)": np.zeros_like(t), "v(vco_en)": np.full_like(t, VDD),
               "v(out_en)": high(lock_at + 1)}
    for bit in range(3):
        columns[f"v(band{bit})"] = np.full_like(t, VDD if (band >> bit) & 1 else 0.0)
    return columns


class FakeSession:
    """Stands in for ngspice: writes ref and fb clocks up to each stop time,
    with the feedback lag falling as 2 ns e^(-k/25), and the controller pins.
    Once varm is altered, the reference edges after that time come
    SMALL_STEP later and the feedback closes on them as e^(-j/5). lost names
    a reference edge left out after the step."""

    def __init__(self, deck_path, log_path, lost=None):
        self.stop = 0.0
        self.armed = None
        self.lost = lost
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        words = text.split()
        if words[:3] == ["stop", "when", "time"]:
            self.stop = float(words[-1])
        if words[:2] == ["alter", "varm"]:
            self.armed = self.stop
        if words and words[0] == "wrdata":
            self.write(words[1])
        return ""

    def write(self, path):
        cycles = int(self.stop / loop.PERIOD) + 1
        ref = 2e-9 + np.arange(cycles) * loop.PERIOD
        fb = ref + 2e-9 * np.exp(-np.arange(cycles) / 25.0)
        if self.armed is not None:
            after = ref > self.armed
            ref[after] += loop.SMALL_STEP
            fb[after] = ref[after] - loop.SMALL_STEP * np.exp(-np.arange(after.sum()) / 5.0)
            fb[after] += 2e-9 * np.exp(-np.flatnonzero(~after)[-1] / 25.0)
            if self.lost is not None:
                ref = np.delete(ref, np.flatnonzero(after)[self.lost])
        t = np.arange(0, self.stop + 1e-9, 20e-12)
        columns = {"time": t, "v(ref)": clock(t, ref, loop.PERIOD),
                   "v(fb)": clock(t, fb, loop.PERIOD),
                   "v(vctrl)": np.full_like(t, 0.9), "i(vdd)": np.full_like(t, -1e-3)}
        columns.update(logic_columns(t))
        with open(path, "w") as handle:
            handle.write(" ".join(columns) + "\n")
            for row in zip(*columns.values()):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")

    def close(self):
        pass


def settle_in_fake_session(monkeypatch, tmp_path):
    """settling_run on the fake session, and the sessions it opened."""
    sessions = []
    monkeypatch.setattr(loop, "Session", lambda *args: sessions.append(FakeSession(*args))
                        or sessions[-1])
    result = loop.settling_run("h", "n", "k", str(tmp_path), "image", 4, (0, 8e8, 0), 0.9, VDD, 40e-15,
                               rounds=(50, 100, 150, 200, 250, 300))
    return sessions, result


def test_settling_run_goes_on_until_the_drift_is_small(monkeypatch, tmp_path):
    sessions, result = settle_in_fake_session(monkeypatch, tmp_path)
    figures, cycles, slope = result["figures"], result["cycles"], result["slope"]
    # 2 ns e^(-k/25) falls less than 0.2 ps a cycle from k = 25 ln 400 = 150 on,
    # so the window that ends at 150 still drifts and the one at 200 does not.
    assert cycles == 200
    assert abs(slope) < loop.DRIFT_LIMIT
    runs = [command for command in sessions[0].commands if command in ("run", "resume")]
    assert runs == ["run"] + ["resume"] * 3 + ["resume"] * 2
    # Paired cycles start at the first reference edge after ENABLE
    assert figures["lock_cycle"] == LOCK_AT - int(np.ceil((loop.ENABLE - 2e-9) / loop.PERIOD))


def test_settling_run_stops_at_the_last_round(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "Session", FakeSession)
    result = loop.settling_run("h", "n", "k", str(tmp_path), "image", 4, (0, 8e8, 0), 0.9, VDD, 40e-15,
                               rounds=(50, 100))
    cycles, slope = result["cycles"], result["slope"]
    assert cycles == 100 and abs(slope) > loop.DRIFT_LIMIT


def test_small_step_follows_the_last_settling_pause(monkeypatch, tmp_path):
    sessions, result = settle_in_fake_session(monkeypatch, tmp_path)
    commands = sessions[0].commands
    alter = commands.index("alter varm dc = 1")
    stops = [float(c.split()[-1]) for c in commands if c.startswith("stop when")]
    # Armed in the low half after the pause at 200 cycles, and run for 20 cycles and more
    last = loop.REF_DELAY + 201 * loop.PERIOD
    assert stops[-2] == pytest.approx(last + loop.ARM_POINT * loop.PERIOD, rel=1e-6)
    assert stops[-1] - stops[-2] == pytest.approx((loop.SMALL_CYCLES + 1) * loop.PERIOD)
    assert commands[alter - 2:alter] == ["resume", f"wrdata {tmp_path}/settle.data "
                                         + loop.SETTLE_VECTORS]
    assert commands[alter + 1:alter + 4] == ["delete all", f"stop when time > {stops[-1]:.6g}",
                                             "resume"]

    small = result["small"]
    assert len(small["sequence"]) == loop.SMALL_CYCLES
    # The fake's first stepped edge is the first after the arm time
    assert small["cycle"] == int(np.ceil((stops[-2] - 2e-9) / loop.PERIOD)) \
        - int(np.ceil((loop.ENABLE - 2e-9) / loop.PERIOD))
    settled = 2e-9 * np.exp(-(small["cycle"] + 2) / 25.0)
    expected = settled - loop.SMALL_STEP * np.exp(-np.arange(loop.SMALL_CYCLES) / 5.0)
    assert np.allclose(small["sequence"], expected, atol=1e-12)
    assert small["settled"] == pytest.approx(np.mean(small["before"]))
    assert small["sequence"][0] - small["settled"] == pytest.approx(-loop.SMALL_STEP, abs=2e-12)


@pytest.mark.parametrize("lost", [0, 5])
def test_small_step_with_a_lost_reference_edge_fails(monkeypatch, tmp_path, lost):
    monkeypatch.setattr(loop, "Session", lambda *args: FakeSession(*args, lost=lost))
    with pytest.raises(loop.BenchError, match="lost or doubled"):
        loop.settling_run("h", "n", "k", str(tmp_path), "image", 4, (0, 8e8, 0), 0.9, VDD, 40e-15,
                          rounds=(50, 100, 150, 200))


def test_small_step_sequence_counts_from_the_first_stepped_edge():
    period, step = loop.PERIOD, loop.SMALL_STEP
    ref = 2e-9 + np.arange(50) * period
    ref[25:] += step
    offsets = np.full(50, 5e-12)
    offsets[25:] -= step
    small = loop.small_step_sequence(ref, offsets, ref[24] + 0.75 * period)
    assert small["cycle"] == 25
    assert np.allclose(small["sequence"], offsets[25:45])
    assert small["settled"] == pytest.approx(5e-12)
    with pytest.raises(loop.BenchError, match="paired cycles"):
        loop.small_step_sequence(ref, offsets, ref[35] + 0.75 * period)
    with pytest.raises(loop.BenchError, match="before it"):
        loop.small_step_sequence(ref, offsets, ref[5] + 0.75 * period)
    doubled = np.sort(np.append(ref, ref[27] + period / 2))
    with pytest.raises(loop.BenchError, match="lost or doubled"):
        loop.small_step_sequence(doubled, np.append(offsets, 0.0), ref[24] + 0.75 * period)
    unstepped = 2e-9 + np.arange(50) * period
    with pytest.raises(loop.BenchError, match="lost or doubled"):
        loop.small_step_sequence(unstepped, offsets, ref[24] + 0.75 * period)


def test_armed_reference_switches_between_two_pulses():
    text = loop.fitted_deck("h", "n", "k", "image", VDD, 4, (1e8, 8e8, -1e8), 0.9, 1e-6, "d", 40e-15,
                            paused=True, step=12.5e-12)
    assert "varm    arm      0 dc 0" in text
    assert f"pulse(0 {{vdd}} {loop.REF_DELAY + loop.SMALL_STEP}" in text
    assert ".tran 1p 1e-06 0 1.25e-11" in text
    assert "varm" not in loop.fitted_deck("h", "n", "k", "image", VDD, 4, (1e8, 8e8, -1e8), 0.9,
                                          1e-6, "d", 40e-15)


# ----------------------------------------------------------------------------
# controller figures
# ----------------------------------------------------------------------------

def logic_table(**options):
    table = table_with_offsets([1e-9] * 30, resolution=20e-12)
    table.update(logic_columns(table["time"], **options))
    return table


def test_logic_figures_lock_cycle():
    table = logic_table()
    ref = loop.measure.crossings(table["time"], table["v(ref)"], VDD / 2)
    cycle, at = loop.logic_figures(table, VDD, ref, 4, "test")
    assert cycle == LOCK_AT
    assert at == pytest.approx(2e-9 + (LOCK_AT - 0.5) * loop.PERIOD, abs=30e-12)


@pytest.mark.parametrize("options, band", [
    ({"lose_at": 24}, 4),        # lock fell after it was declared
    ({"lock_at": 99}, 4),        # never declared
    ({}, 5),                     # a band pin differs from the preset band
])
def test_logic_figures_fail(options, band):
    table = logic_table(**options)
    ref = loop.measure.crossings(table["time"], table["v(ref)"], VDD / 2)
    with pytest.raises(loop.LogicError):
        loop.logic_figures(table, VDD, ref, band, "test")


def test_logic_figures_oscillator_off_or_loss_flag_fails():
    for column, value in (("v(vco_en)", 0.0), ("v(lol)", VDD)):
        table = logic_table()
        table[column] = table[column].copy()
        table[column][len(table["time"]) // 2:] = value
        ref = loop.measure.crossings(table["time"], table["v(ref)"], VDD / 2)
        with pytest.raises(loop.LogicError):
            loop.logic_figures(table, VDD, ref, 4, "test")


def test_build_logic_without_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.shutil, "which", lambda name: None)
    with pytest.raises(loop.LogicError):
        loop.build_logic(str(tmp_path), 4)


# Stand-in for the kit's clock buffer, so the controller deck runs without the kit
BUFFER = """.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
bx X VGND v = v(VPWR) / 2 * (1 + tanh(40 * (v(A) - v(VPWR) / 2)))
.ends
"""


def controller_run(tmp_path, band, fast):
    # ngspice lowercases model strings, so the run folder carries capitals
    tmp_path = tmp_path / "Clone"
    tmp_path.mkdir()
    image = loop.build_logic(str(tmp_path), band)
    period = loop.PERIOD
    deck = f"""controller through d_cosim
.param vdd={VDD}
{BUFFER}
vbench vbench 0 {VDD}
vref  ref 0 pulse(0 {VDD} {loop.REF_DELAY} 50p 50p {period / 2 - 50e-12} {period})
vfast ref_fast 0 {VDD if fast else 0}
vfb   fb_fast  0 0
vhi   vctrl_hi 0 0
vlo   vctrl_lo 0 0
vhalf fb_half  0 pulse(0 {VDD} 0 50p 50p {period - 50e-12} {2 * period})
{loop.logic(image, band, VDD)}
.control
set wr_singlescale
set wr_vecnames
tran 10p {loop.ENABLE + 24 * period}
wrdata {tmp_path}/pins.dat v(ref) {" ".join(f"v({pin})" for pin in loop.LOGIC_PINS + loop.LOGIC_STATUS)}
quit
.endc
.end
"""
    (tmp_path / "controller.sp").write_text(deck)
    result = loop.subprocess.run(["ngspice", "-b", "controller.sp"], cwd=tmp_path,
                                 capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    columns = ["v(ref)"] + [f"v({pin})" for pin in loop.LOGIC_PINS + loop.LOGIC_STATUS]
    return loop.measure.read_table(str(tmp_path / "pins.dat"), columns)


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                    reason="needs ngspice and iverilog")
def test_controller_releases_enables_and_locks(tmp_path):
    table = controller_run(tmp_path, 5, fast=False)
    t = table["time"]
    crossings = lambda column, direction=1: loop.measure.crossings(t, table[column], VDD / 2,
                                                                  direction=direction)

    # Preset levels from the operating point on, with no edge at the handover
    for pin, level in loop.preset_levels(5).items():
        if pin in ("band0", "band1", "band2", "vco_en"):
            column = table[f"v({pin})"]
            assert (column.min() > VDD / 2) if level else (column.max() < VDD / 2), pin
    assert table["v(div_rst)"][0] > VDD / 2

    # Release on reference edge RELEASE, PFD and pump on the falling edge after
    edges = crossings("v(ref)")
    released = crossings("v(div_rst)", -1)
    assert len(released) == 1
    assert 0.2e-9 < released[0] - edges[loop.RELEASE] < 1e-9
    for pin in ("pfd_en", "pump_en"):
        enabled = crossings(f"v({pin})")
        assert len(enabled) == 1
        assert 0.2e-9 < enabled[0] - loop.ENABLE < 1e-9

    # Lock after 16 clean cycles, then the output
    paired = edges[edges > loop.ENABLE]
    cycle, _ = loop.logic_figures(table, VDD, paired, 5, "controller")
    assert 15 <= cycle <= 17
    assert len(crossings("v(out_en)")) == 1


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                    reason="needs ngspice and iverilog")
def test_controller_holds_off_lock_while_a_flag_is_up(tmp_path):
    table = controller_run(tmp_path, 4, fast=True)
    assert table["v(lock)"].max() < VDD / 2
    assert table["v(out_en)"].max() < VDD / 2


def missing_logic_deck(tmp_path, data):
    return f"""controller image missing
{loop.logic(str(tmp_path / "none.vvp"), 4, VDD)}
vref  ref 0 pulse(0 {VDD} 1n 50p 50p 10n 20n)
.control
set wr_vecnames
tran 10p 5n
wrdata {data} v(ref)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_missing_controller_image_fails_a_run(tmp_path):
    data = str(tmp_path / "pins.dat")
    with pytest.raises(loop.BenchError):
        loop.simulate(str(tmp_path / "missing.sp"), missing_logic_deck(tmp_path, data),
                      str(tmp_path / "missing.log"), data)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_missing_controller_image_fails_a_session(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text(missing_logic_deck(tmp_path, str(tmp_path / "pins.dat")).replace(
        ".control\nset wr_vecnames\ntran 10p 5n\n", ".tran 10p 5n\n.control\n"))
    session = loop.Session(str(deck), str(tmp_path / "missing.log"))
    with pytest.raises(loop.BenchError):
        session.command("set num_threads=1")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_pauses_and_resumes_one_transient(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc step\nv1 in 0 pulse(0 1 0 1n 1n 10n 20n)\nr1 in out 1k\nc1 out 0 1p\n"
                    ".tran 0.1n 100n\n.end\n")
    session = loop.Session(str(deck), str(tmp_path / "rc.log"))
    data = str(tmp_path / "rc.dat")
    session.command("set wr_vecnames")
    session.command("stop when time > 30n")
    session.command("run")
    session.command(f"wrdata {data} v(out)")
    first = loop.measure.read_table(data, ["v(out)"])["time"][-1]
    session.command("delete all")
    session.command("stop when time > 60n")
    session.command("resume")
    session.command(f"wrdata {data} v(out)")
    table = loop.measure.read_table(data, ["v(out)"])
    session.close()
    assert first == pytest.approx(30e-9, abs=0.2e-9)
    assert table["time"][-1] == pytest.approx(60e-9, abs=0.2e-9)
    assert table["time"][0] == 0


def test_armed_reference_steps_once_in_ngspice(tmp_path):
    source = loop.reference(armed=True).replace("xrefbuf", "* xrefbuf")
    deck = tmp_path / "ref.sp"
    deck.write_text(f"armed reference\n.param vdd=1.8\n{source}rload ref_src 0 1k\n"
                    f".options method=trap\n.tran 1p 1.2u 0 {loop.STEP_FIT}\n.end\n")
    session = loop.Session(str(deck), str(tmp_path / "ref.log"))
    data = str(tmp_path / "ref.dat")
    arm, end = loop.small_step_times(30)
    session.command("set wr_vecnames")
    session.command(f"stop when time > {arm:.6g}")
    session.command("run")
    session.command("alter varm dc = 1")
    session.command("delete all")
    session.command(f"stop when time > {end:.6g}")
    session.command("resume")
    session.command(f"wrdata {data} v(ref_src)")
    session.close()
    table = loop.measure.read_table(data, ["v(ref_src)"])
    ref = loop.measure.crossings(table["time"], table["v(ref_src)"], VDD / 2)
    falls = loop.measure.crossings(table["time"], table["v(ref_src)"], VDD / 2, direction=-1)
    small = loop.small_step_sequence(ref, np.zeros(len(ref)), arm)
    assert ref[small["cycle"]] == pytest.approx(loop.REF_DELAY + 32 * loop.PERIOD
                                                + loop.SMALL_STEP + 25e-12, abs=1e-12)
    assert len(ref) - small["cycle"] == loop.SMALL_CYCLES + 1
    # The falling edge before the step is the unstepped one
    last_fall = falls[falls < ref[small["cycle"]]][-1]
    assert last_fall == pytest.approx(loop.REF_DELAY + 31.5 * loop.PERIOD + 25e-12, abs=1e-12)


def test_session_reports_a_failed_command(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nr1 a 0 1k\n.end\n")
    session = loop.Session(str(deck), str(tmp_path / "bad.log"))
    with pytest.raises(loop.BenchError):
        session.command("nosuchcommand_here")
    session.close()


# ----------------------------------------------------------------------------
# model agreement metric
# ----------------------------------------------------------------------------

def test_model_error_removes_each_settled_offset():
    k = np.arange(60)
    reference = 2e-9 * np.exp(-k / 8) + 100e-12
    model_run = 2e-9 * np.exp(-k / 8)
    assert loop.model_error_pct(reference, model_run, 100e-12, 0.0) == pytest.approx(0, abs=1e-9)


def test_model_error_known_answer_and_sign():
    k = np.arange(40)
    reference = 2e-9 * np.exp(-k / 8)
    late = 2e-9 * np.exp(-k / 8) + 300e-12 * (k == 5)
    assert loop.model_error_pct(reference, late, 0.0, 0.0) == pytest.approx(15.0)
    early = reference - 300e-12 * (k == 5)
    assert loop.model_error_pct(reference, early, 0.0, 0.0) == pytest.approx(15.0)
    # the step is taken from the reference less its settled offset
    assert loop.model_error_pct(reference + 1e-9, late + 1e-9, 1e-9, 1e-9) == pytest.approx(15.0)
    assert loop.model_error_pct(-reference, -late, 0.0, 0.0) == pytest.approx(15.0)


def test_model_error_uses_shared_cycles_only():
    reference = np.array([2e-9, 1e-9, 0.5e-9])
    model_run = np.array([2e-9, 1e-9, 0.5e-9, 5e-9, 5e-9])
    assert loop.model_error_pct(reference, model_run, 0.0, 0.0) == pytest.approx(0.0)


def test_model_error_of_a_slow_model_is_large():
    # A loop whose gain is halved decays at about half the rate.
    k = np.arange(60)
    reference = 2e-9 * 0.80 ** k
    slow = 2e-9 * 0.90 ** k
    assert loop.model_error_pct(reference, slow, 0.0, 0.0) > 20


def test_model_error_garbled_input_fails():
    with pytest.raises(loop.BenchError):
        loop.model_error_pct([2e-9], [2e-9], 0.0, 0.0)
    with pytest.raises(loop.BenchError):
        loop.model_error_pct([2e-9, np.nan], [2e-9, 1e-9], 0.0, 0.0)
    with pytest.raises(loop.BenchError):
        loop.model_error_pct([1e-9, 1e-9], [2e-9, 1e-9], 1e-9, 0.0)


def test_model_sequence_reads_every_cycle():
    result = {"phase_ps_0": 2000.0, "phase_ps_1": 1500.0, "phase_ps_2": -20.0, "vctrl_end_v": 0.9}
    assert np.allclose(loop.model_sequence(result, 3), [2e-9, 1.5e-9, -20e-12])
    with pytest.raises(loop.BenchError):
        loop.model_sequence(result, 4)
    with pytest.raises(loop.BenchError):
        loop.model_sequence({"phase_ps_0": float("nan")}, 1)


# ----------------------------------------------------------------------------
# model agreement with the real step scenario
# ----------------------------------------------------------------------------
# settle_tt.txt holds a settling run of the loop bench at tt and
# loop_tt.params the parameter file that the same run wrote for the model.
# A model whose pump current or oscillator gain is off by a factor of 2
# must fail the 20% row against that sequence.
ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
AGREEMENT_LIMIT = 20


def settle_case():
    values = {}
    with open(os.path.join(CASES, "settle_tt.txt")) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                values[words[0]] = words[1:]
    return {"band": int(values["band"][0]), "vctrl": float(values["vctrl"][0]),
            "offsets": np.array([float(word) for word in values["offsets_ps"]]) * 1e-12}


def scaled_parameters(source, target, band, vctrl, icp=1.0, kvco=1.0):
    """The case's parameter file with Icp scaled, and the locked band's gain
    scaled about its frequency at the starting control voltage."""
    lines = []
    with open(source) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "icp":
                line = f"icp {words[1]} {float(words[2]) * icp:.6g}\n"
            elif words and words[0] == "band" and int(words[1]) == band:
                levels = [float(value) for value in open_window(source)]
                freqs = [float(word) for word in words[3:6]]
                centre = np.polyval(np.polyfit(levels, freqs, 2), vctrl)
                freqs = [centre + kvco * (freq - centre) for freq in freqs]
                line = f"band {words[1]} {words[2]} " + " ".join(f"{f:.6g}" for f in freqs) + "\n"
            lines.append(line)
    with open(target, "w") as handle:
        handle.writelines(lines)
    return target


def open_window(path):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "window":
                return words[1:4]
    raise ValueError(f"{path}: no window record")


@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    """One folder for every step run, so that the model is built once."""
    return str(tmp_path_factory.mktemp("model"))


def step_error(params, case, workdir):
    """model_error_pct of a parameter file against the recorded settling run,
    through the loop bench's own step runs."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import sim  # noqa: F401  a missing model fails here, it is never skipped

    offsets = case["offsets"]
    error, _ = loop.model_agreement(params, workdir, "case", case["band"], case["vctrl"], offsets,
                                    loop.settled_offset(offsets))
    return error


@pytest.mark.parametrize("icp, kvco", [(2.0, 1.0), (0.5, 1.0), (1.0, 2.0), (1.0, 0.5)])
def test_model_off_by_two_fails_the_agreement_row(tmp_path, model_folder, icp, kvco):
    case = settle_case()
    params = scaled_parameters(os.path.join(CASES, "loop_tt.params"), str(tmp_path / "p.params"),
                               case["band"], case["vctrl"], icp, kvco)
    assert step_error(params, case, model_folder) > AGREEMENT_LIMIT


def test_measured_model_meets_the_agreement_row(model_folder):
    case = settle_case()
    assert step_error(os.path.join(CASES, "loop_tt.params"), case, model_folder) <= AGREEMENT_LIMIT


def test_scaled_parameters_keep_the_lock_frequency(tmp_path):
    source = tmp_path / "s.params"
    source.write_text("vdd 1.8\nwindow 0.63 0.9 1.17\nicp 27 5e-05\n"
                      "band 3 27 7e+08 8e+08 9.2e+08\nband 4 27 8e+08 9e+08 1e+09\n")
    target = scaled_parameters(str(source), str(tmp_path / "t.params"), 3, 0.9, icp=2, kvco=2)
    records = [line.split() for line in open(target)]
    assert records[2] == ["icp", "27", "0.0001"]
    assert [float(x) for x in records[3][3:]] == pytest.approx([6e8, 8e8, 10.4e8])
    assert records[4] == ["band", "4", "27", "8e+08", "9e+08", "1e+09"]


def locked_band_only(source, target, band):
    """The case's parameter file with the locked band alone and no step profile,
    as the loop bench writes it."""
    with open(source) as handle:
        kept = [line for line in handle
                if not line.startswith(("step_", "band_step"))
                and not (line.split()[:1] == ["band"] and int(line.split()[1]) != band)]
    with open(target, "w") as handle:
        handle.writelines(kept)
    return target


def test_locked_band_alone_gives_the_same_step_run(tmp_path, model_folder):
    case = settle_case()
    full = os.path.join(CASES, "loop_tt.params")
    alone = locked_band_only(full, str(tmp_path / "alone.params"), case["band"])
    start = case["offsets"][0]
    assert np.array_equal(loop.model_step(full, model_folder, "full", case["band"], case["vctrl"],
                                          start, 50),
                          loop.model_step(alone, model_folder, "alone", case["band"], case["vctrl"],
                                          start, 50))


def test_search_into_a_missing_band_stops_the_model(tmp_path, model_folder):
    case = settle_case()
    alone = locked_band_only(os.path.join(CASES, "loop_tt.params"), str(tmp_path / "alone.params"),
                             case["band"])
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import sim

    with pytest.raises(sim.SimError, match="no curve"):
        sim.run_scenario(alone, "coldstart", {}, os.path.join(model_folder, "model"))


# ----------------------------------------------------------------------------
# small step in lock
# ----------------------------------------------------------------------------
# The model's 100 ps step with the case's parameters stands in for the
# settling run. A model whose pump gain is 1.5 times too high must fail the
# row against it.

@pytest.fixture(scope="module")
def small_step_case(model_folder):
    case = settle_case()
    sequence = loop.model_step(os.path.join(CASES, "loop_tt.params"), model_folder, "small",
                               case["band"], case["vctrl"], -loop.SMALL_STEP, loop.SETTLE[-1])
    return case, sequence


def test_small_step_model_against_itself_is_zero(small_step_case):
    _, sequence = small_step_case
    settled = loop.settled_offset(sequence)
    assert loop.model_error_pct(sequence[:loop.SMALL_CYCLES], sequence, settled,
                                settled) == 0
    assert sequence[0] == pytest.approx(-loop.SMALL_STEP)


def test_small_step_pump_gain_off_by_half_again_fails_the_row(tmp_path, model_folder,
                                                             small_step_case):
    case, sequence = small_step_case
    params = scaled_parameters(os.path.join(CASES, "loop_tt.params"), str(tmp_path / "p.params"),
                               case["band"], case["vctrl"], icp=1.5)
    strong = loop.model_step(params, model_folder, "strong", case["band"], case["vctrl"],
                             -loop.SMALL_STEP, loop.SETTLE[-1])
    error = loop.model_error_pct(sequence[:loop.SMALL_CYCLES], strong,
                                 loop.settled_offset(sequence), loop.settled_offset(strong))
    assert error > AGREEMENT_LIMIT

    # The same through the bench's own comparison, which starts the model
    # from the step less the settled offset
    settled = loop.settled_offset(sequence)
    error, _ = loop.small_step_agreement(params, model_folder, case["band"], case["vctrl"],
                                         sequence[:loop.SMALL_CYCLES], settled)
    assert error > AGREEMENT_LIMIT
    error, _ = loop.small_step_agreement(os.path.join(CASES, "loop_tt.params"), model_folder,
                                         case["band"], case["vctrl"],
                                         sequence[:loop.SMALL_CYCLES], settled)
    assert error < 1


# ----------------------------------------------------------------------------
# lock run with every block on transistors
# ----------------------------------------------------------------------------

def test_lock_voltage_interpolates_to_the_reference_period():
    edges = [np.array([1e-9, 21.01e-9, 41.02e-9]), np.array([1e-9, 20.99e-9, 40.98e-9])]
    periods = [20.01e-9, 19.99e-9]
    vctrl, placed = loop.lock_voltage((0.900, 0.901), periods, edges)
    assert vctrl == pytest.approx(0.9005, abs=1e-9)
    assert placed == pytest.approx([1e-9, 21e-9, 41e-9], abs=1e-15)

    # Periods in the other order: the slope's sign goes with them
    vctrl, _ = loop.lock_voltage((0.900, 0.901), [19.99e-9, 20.03e-9], edges)
    assert vctrl == pytest.approx(0.90025, abs=1e-9)


def test_lock_voltage_of_equal_or_garbled_periods_fails():
    edges = [np.zeros(3), np.zeros(3)]
    with pytest.raises(loop.BenchError):
        loop.lock_voltage((0.9, 0.901), [20e-9, 20e-9], edges)
    with pytest.raises(loop.BenchError):
        loop.lock_voltage((0.9, 0.901), [float("nan"), 20e-9], edges)


def test_feedback_period_leaves_out_the_first_edges():
    assert loop.feedback_period([0.0, 3e-9, 23e-9, 43e-9, 63e-9], skip=1) == pytest.approx(20e-9)
    assert loop.feedback_period([0.0, 3e-9, 23e-9, 43e-9, 63e-9], skip=2) == pytest.approx(20e-9)
    assert loop.feedback_period([0.0, 3e-9, 23e-9, 43e-9, 63e-9], skip=0) == pytest.approx(15.75e-9)
    with pytest.raises(loop.BenchError):
        loop.feedback_period([0.0, 3e-9, 23e-9], skip=2)
    with pytest.raises(loop.BenchError):
        loop.feedback_period([0.0, 23e-9, 3e-9, 43e-9], skip=1)


def test_zero_skew_follows_the_control_voltage():
    curves = {"VL": {"zero": 30e-12}, "VMID": {"zero": 40e-12}, "VH": {"zero": 60e-12}}
    assert loop.zero_skew_at(curves, 1.8, 0.9) == pytest.approx(40e-12)
    assert loop.zero_skew_at(curves, 1.8, 1.035) == pytest.approx(50e-12)
    curves["VH"]["zero"] = float("nan")
    with pytest.raises(loop.BenchError):
        loop.zero_skew_at(curves, 1.8, 1.0)


def test_alternation_is_odd_less_even():
    edges = np.cumsum([0.0] + [20e-9 + 1.2e-12, 20e-9 - 1.2e-12] * 5)
    assert loop.alternation(edges) == pytest.approx(-2.4e-12, abs=1e-16)
    assert loop.alternation(edges[1:]) == pytest.approx(2.4e-12, abs=1e-16)
    with pytest.raises(loop.BenchError):
        loop.alternation(edges[:3])


def stepped_table(held_offsets, after, late_cycle, resolution=2e-12):
    """Clocks whose reference is SMALL_STEP late from late_cycle on, and filter nodes."""
    period = loop.PERIOD
    count = len(held_offsets) + len(after)
    t = np.arange(0, (count + 1) * period, resolution)
    ref = np.array([2e-9 + k * period + (loop.SMALL_STEP if k >= late_cycle else 0.0)
                    for k in range(count)])
    fb = np.array([2e-9 + k * period for k in range(count)]) + np.concatenate([held_offsets, after])
    table = {"time": t, "v(ref)": clock(t, ref, period), "v(fb)": clock(t, fb, period)}
    for name, level in (("nzero", 0.92), ("vcp", 0.91)):
        table[f"v(xcore.xfront.{'xlf.' if name == 'nzero' else ''}{name})"] = level + t * 1e3
    table["v(xcore.vctrl)"] = 0.90 + t * 1e3
    arm = 2e-9 + (late_cycle - 1 + loop.ARM_POINT) * period
    return table, arm, ref, fb


def test_stepped_state_reads_held_cycles_step_and_state():
    held = 30e-12 + np.array([0.0, 1.0, 0.0, 1.0] * 3) * 1e-12
    after = 30e-12 + np.zeros(loop.SMALL_CYCLES + 2)
    table, arm, ref, fb = stepped_table(held, after, len(held))
    run = loop.stepped_state(table, VDD, 0.0, arm, len(held))
    assert run["cycle"] == len(held)
    assert run["settled"] == pytest.approx(30.5e-12, abs=0.2e-12)
    assert run["sequence"][:len(held)] == pytest.approx(held, abs=0.2e-12)
    assert run["sequence"][len(held)] == pytest.approx(30e-12 - loop.SMALL_STEP, abs=0.2e-12)
    assert run["alternation"] == pytest.approx(-2e-12, abs=0.2e-12)
    assert abs(run["drift"]) < 0.1e-12

    # States come before the cycle's first edge: here the reference's
    first = ref[0] - loop.STATE_LEAD
    assert run["states"][0] == pytest.approx([0.92 + first * 1e3, 0.91 + first * 1e3,
                                              0.90 + first * 1e3], abs=1e-6)

    # A feedback edge that leads reads the state before it
    early = np.full(len(held), -50e-12)
    table, arm, ref, fb = stepped_table(early, after, len(held))
    run = loop.stepped_state(table, VDD, 0.0, arm, len(held))
    assert run["states"][0][2] == pytest.approx(0.90 + (fb[0] - loop.STATE_LEAD) * 1e3, abs=1e-6)


def test_stepped_state_with_too_few_held_cycles_fails():
    held = np.full(8, 30e-12)
    table, arm, _, _ = stepped_table(held, np.full(loop.SMALL_CYCLES + 2, 30e-12), len(held))
    with pytest.raises(loop.BenchError):
        loop.stepped_state(table, VDD, 0.0, arm, len(held))


def test_kept_state_reads_back_and_a_garbled_one_fails(tmp_path):
    run = {"sequence": np.arange(4.0) * 1e-12, "states": np.ones((4, 3)), "held": 2, "cycle": 12,
           "drift": 0.1e-12, "settled": 1e-12, "alternation": 0.0, "arm": 2e-7}
    path = str(tmp_path / "state.json")
    loop.keep_state(run, path)
    back = loop.read_state(path)
    assert np.array_equal(back["states"], run["states"]) and back["held"] == 2
    (tmp_path / "bad.json").write_text('{"sequence": [1, 2], "states": [[1, 2, 3]]}')
    with pytest.raises(loop.BenchError):
        loop.read_state(str(tmp_path / "bad.json"))


def test_fit_gain_finds_the_least_and_refuses_an_edge():
    assert loop.fit_gain(lambda gain: (math.log(gain) - math.log(0.8)) ** 2) == \
        pytest.approx(0.8, rel=0.005)
    assert loop.fit_gain(lambda gain: (math.log(gain) - math.log(1.7)) ** 2) == \
        pytest.approx(1.7, rel=0.005)
    with pytest.raises(loop.BenchError):
        loop.fit_gain(lambda gain: gain)


def test_pin_sources_keep_the_pump_off_or_enable_it():
    off = loop.pin_sources(3, VDD, None)
    assert "vpump_en   l_pump_en 0 dc 0" in off and "vband0" in off
    assert f"vband2     l_band2 0 dc 0\n" in off and f"vband0     l_band0 0 dc {VDD}" in off
    on = loop.pin_sources(3, VDD, 41e-9)
    assert f"l_pfd_en 0 pwl(0 0 4.1e-08 0 4.105e-08 {VDD})" in on


# The model stands in for the transistors: a lock run is the model's own
# step run with its held cycles, a pump gain, a start error and a
# frequency offset of its ring. The comparison must return the gain, and
# read the start error and the offset as no disagreement.

def stand_in(params, workdir, band, vctrl, coefficients, gain=1.0, start=0.0, offset=1.0):
    c0, c1, c2 = coefficients
    held = loop.LOCK_HELD
    cycles = held + loop.SMALL_CYCLES
    scale = offset * loop.N_DIV * loop.F_REF / (c0 + c1 * vctrl + c2 * vctrl * vctrl)
    options = loop.state_options(band, (vctrl, vctrl, vctrl), start, cycles,
                                 freq_scale=round(scale, 10), pump_scale=gain)
    result = loop.model.scenario(params, "step", dict(options, ref_step_ps=loop.SMALL_STEP * 1e12,
                                                      ref_step_cycle=held),
                                 workdir, ["vctrl_end_v"])
    zero = 35e-12  # the pump's static offset, which the model does not carry
    sequence = loop.model_sequence(result, cycles) + zero
    states = np.array([[result[f"{node}_v_{k}"] for node in ("c1", "cp", "c3")]
                       for k in range(cycles)])
    return {"sequence": sequence, "states": states, "held": held, "zero": zero,
            "twin": loop.model_run(params, workdir, options) + zero,
            "settled": float(np.mean(sequence[held - loop.WINDOW:held])),
            "drift": loop.drift(sequence[:held], held)}


@pytest.fixture(scope="module")
def lock_case():
    case = settle_case()
    params = os.path.join(CASES, "loop_tt.params")
    levels = [float(value) for value in open_window(params)]
    with open(params) as handle:
        freqs = [[float(word) for word in line.split()[3:6]] for line in handle
                 if line.startswith("band") and int(line.split()[1]) == case["band"]][0]
    c2, c1, c0 = np.polyfit(levels, freqs, 2)
    return params, case["band"], case["vctrl"], (c0, c1, c2)


@pytest.mark.parametrize("gain", [0.65, 0.8, 1.0, 1.25])
def test_lock_agreement_returns_the_stand_in_gain(model_folder, lock_case, gain):
    params, band, vctrl, coefficients = lock_case
    run = stand_in(params, model_folder, band, vctrl, coefficients, gain=gain)
    agreement = loop.lock_agreement(params, model_folder, band, coefficients, run)
    assert agreement["gain"] == pytest.approx(gain, abs=0.02)
    if gain == 0.65:
        assert agreement["error"] > 19


@pytest.mark.parametrize("start, offset", [(20e-12, 1.0), (-20e-12, 1.0), (0.0, 1.0005),
                                           (0.0, 0.9995)])
def test_lock_agreement_reads_a_start_error_or_frequency_offset_as_agreement(
        model_folder, lock_case, start, offset):
    params, band, vctrl, coefficients = lock_case
    run = stand_in(params, model_folder, band, vctrl, coefficients, start=start, offset=offset)
    agreement = loop.lock_agreement(params, model_folder, band, coefficients, run)
    assert agreement["error"] < 3
    assert agreement["scale"] * (coefficients[0] + coefficients[1] * vctrl
                                 + coefficients[2] * vctrl * vctrl) == \
        pytest.approx(offset * loop.N_DIV * loop.F_REF, rel=2e-5)


def test_model_reference_step_moves_the_phase_by_the_step(model_folder, lock_case):
    params, band, vctrl, _ = lock_case
    options = {"band": band, "vctrl_v": vctrl, "phase_ps": 0.0, "cycles": 6}
    plain = loop.model_run(params, model_folder, options)
    late = loop.model_run(params, model_folder, dict(options, ref_step_ps=100.0, ref_step_cycle=3))
    assert late[:3] == pytest.approx(plain[:3], abs=1e-15)
    assert late[3] - plain[3] == pytest.approx(-loop.SMALL_STEP, abs=0.01e-12)


def test_held_line_carries_the_held_cycles_on():
    run = {"held": 4, "sequence": np.array([10.0, 9.0, 8.0, 7.0, -90.0, -80.0]) * 1e-12}
    assert loop.held_line(run) == pytest.approx(np.array([10, 9, 8, 7, 6, 5]) * 1e-12)


def test_step_answer_is_stepped_less_twin_and_needs_every_cycle():
    held = 3
    sequence = np.concatenate([np.full(held, 20e-12), np.linspace(-80e-12, 0, loop.SMALL_CYCLES)])
    twin = np.concatenate([np.full(held, 20e-12), np.full(loop.SMALL_CYCLES, 15e-12)])
    answer = loop.step_answer({"held": held, "sequence": sequence, "twin": twin})
    assert answer[0] == pytest.approx(-95e-12) and answer[-1] == pytest.approx(-15e-12)
    with pytest.raises(loop.BenchError):
        loop.step_answer({"held": held, "sequence": sequence[:-1], "twin": twin[:-1]})
    twin[held + 2] = float("nan")
    with pytest.raises(loop.BenchError):
        loop.step_answer({"held": held, "sequence": sequence, "twin": twin})

