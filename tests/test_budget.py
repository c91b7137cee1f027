# ----------------------------------------------------------------------------
# test_budget.py    short tests of the jitter budget's arithmetic
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import budget  # noqa: E402
import edge_noise  # noqa: E402

CARRIER = 800e6
OFFSETS = np.logspace(4, math.log10(25e6), 240)


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_flat_phase_noise_gives_known_jitter():
    # L = -110 dBc/Hz flat: sigma_phi^2 = 2 L (f2 - f1), 4.448 ps at 800 MHz
    s_phi = np.full_like(OFFSETS, 2 * 10 ** (-110 / 10))
    jitter = budget.jitter_seconds(OFFSETS, s_phi, CARRIER)
    expected = math.sqrt(2e-11 * (25e6 - 1e4)) / (2 * math.pi * CARRIER)
    assert jitter == pytest.approx(expected, rel=2e-3)
    assert jitter == pytest.approx(4.448e-12, rel=2e-3)


def test_falling_phase_noise_gives_known_jitter():
    # S_phi = A / f^2 integrates to A (1/f1 - 1/f2)
    area = 1e-2
    jitter = budget.jitter_seconds(OFFSETS, area / OFFSETS ** 2, CARRIER)
    expected = math.sqrt(area * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * CARRIER)
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_jitter_scales_with_carrier_not_with_division():
    s_phi = np.full_like(OFFSETS, 1e-11)
    at_800 = budget.jitter_seconds(OFFSETS, s_phi, CARRIER)
    at_200 = budget.jitter_seconds(OFFSETS, s_phi / 16, CARRIER / 4)
    assert at_200 == pytest.approx(at_800, rel=1e-9)


def test_ssb_phase_noise_is_half_of_s_phi():
    assert budget.l_dbc(2e-11) == pytest.approx(-110.0, abs=1e-9)


def test_integration_refuses_bad_input():
    with pytest.raises(ValueError):
        budget.jitter_seconds(OFFSETS[::-1], np.ones_like(OFFSETS), CARRIER)
    bad = np.ones_like(OFFSETS)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        budget.jitter_seconds(OFFSETS, bad, CARRIER)


# ----------------------------------------------------------------------------
# Hajimiri-Lee conversion
# ----------------------------------------------------------------------------

def uniform_phases(count=24):
    return (np.arange(count) + 0.5) / count


def test_white_noise_on_known_isf_gives_known_phase_noise():
    # Gamma_rms 0.5, qmax 50 fC, 1e-23 A^2/Hz, one node: -108.97 dBc/Hz at 1 MHz
    phases = uniform_phases()
    qmax = 50e-15
    gamma = 0.5 * math.sqrt(2) * np.cos(2 * np.pi * phases)
    white = np.full(len(phases), 1e-23)
    flicker = np.zeros((len(phases), 1))
    white_part, flicker_part = budget.hajimiri([1e6], phases, gamma / qmax, white, flicker,
                                               nodes=1)
    assert budget.l_dbc(white_part[0]) == pytest.approx(-108.97, abs=0.02)
    assert flicker_part[0] == 0.0

    six, _ = budget.hajimiri([1e6], phases, gamma / qmax, white, flicker)
    assert six[0] == pytest.approx(6 * white_part[0], rel=1e-9)


def test_flicker_reaches_phase_only_through_the_isf_mean():
    phases = uniform_phases()
    offsets = np.array([1e4, 1e5, 1e6])
    a, b, c = 2e12, 5e12, 1e-17
    h = a + b * np.cos(2 * np.pi * phases)
    flicker = np.tile(c / offsets, (len(phases), 1))
    white = np.zeros(len(phases))
    _, flicker_part = budget.hajimiri(offsets, phases, h, white, flicker, nodes=1)
    expected = a ** 2 * (c / offsets) / (2 * np.pi * offsets) ** 2
    assert flicker_part == pytest.approx(expected, rel=1e-6)

    # a sign-symmetric ISF takes no flicker
    _, none = budget.hajimiri(offsets, phases, b * np.cos(2 * np.pi * phases), white, flicker,
                              nodes=1)
    assert np.all(none < 1e-12 * expected)


def test_noise_where_the_isf_is_large_counts_more():
    # Noise in the first half only, where h is 3 against 1 in the second half
    phases = uniform_phases()
    h = np.where(phases < 0.5, 3.0, 1.0)
    early = np.where(phases < 0.5, 2.0, 0.0)
    late = early[::-1]
    flicker = np.zeros((len(phases), 1))
    first, _ = budget.hajimiri([1.0], phases, h, early, flicker, nodes=1)
    second, _ = budget.hajimiri([1.0], phases, h, late, flicker, nodes=1)
    omega2 = (2 * np.pi) ** 2
    assert first[0] * omega2 == pytest.approx(9.0, rel=1e-9)
    assert second[0] * omega2 == pytest.approx(1.0, rel=1e-9)


def stage_tables(count, own, mate, both):
    return [{"tail": own}] * count, [{"tail": mate}] * count, [{"tail": both}] * count


@pytest.mark.parametrize("together, expected", [(4.0, 4 * 2e12 ** 2),
                                                (2.0, 2 * 2e12 ** 2 + 5e12 ** 2),
                                                (0.0, 2 * 5e12 ** 2)])
def test_noise_into_both_outputs_adds_with_its_correlation(together, expected):
    # Equal white noise into both outputs: in phase, uncorrelated, opposed
    phases = uniform_phases(20)
    h = 2e12 + 5e12 * np.cos(2 * np.pi * phases)
    sweep = np.array([1e3, 1e8])
    power = np.array([1e-23, 1e-23])
    none = np.zeros(2)
    own, mate, both = stage_tables(len(phases), (power, none), (power, none),
                                   (together * power, none))
    found = budget.differential([1.0], sweep, phases, h, own, mate, both, copies=1)
    white, flicker = found["tail"]
    assert white[0] * (2 * np.pi) ** 2 == pytest.approx(expected * 1e-23, rel=1e-6)
    assert flicker[0] == 0.0


def test_tail_flicker_counts_coherently_on_both_outputs():
    phases = uniform_phases(20)
    h = 2e12 + 5e12 * np.cos(2 * np.pi * phases)
    sweep = np.array([1e3, 1e5, 1e8])
    flicker = 1e-17 / sweep
    total = flicker + 1e-30
    own, mate, both = stage_tables(len(phases), (total, flicker), (total, flicker),
                                   (4 * total, 4 * flicker))
    offsets = np.array([1e4, 1e6])
    found = budget.differential(offsets, sweep, phases, h, own, mate, both, copies=3)
    _, part = found["tail"]
    expected = 3 * (2 * 2e12) ** 2 * (1e-17 / offsets) / (2 * np.pi * offsets) ** 2
    assert part == pytest.approx(expected, rel=1e-3)


def test_cycle_weights():
    weights = budget.cycle_weights([0.1, 0.2, 0.6])
    assert weights.sum() == pytest.approx(1.0)
    assert weights == pytest.approx([0.3, 0.25, 0.45])
    with pytest.raises(budget.BudgetError):
        budget.cycle_weights([0.1, 0.1, 0.5])


def test_tuning_path_is_referred_with_its_low_frequency_gain():
    # the gain peaks by 8 inside the band, as a compensation current would make it
    frequency = np.array([1e3, 1e5, 1e7, 1e8])
    gain = np.array([0.07, 0.07, 0.56, 0.3])
    output = np.full(4, 1e-8)
    tuning = {"frequency": frequency, "onoise_spectrum": output, "inoise_spectrum": output / gain}
    assert budget.tuning_gain(tuning) == pytest.approx(0.07)
    tuning["inoise_spectrum"] = output / gain[::-1]
    assert budget.tuning_gain(tuning) == pytest.approx(0.3)


def test_tuning_gain_refuses_a_late_sweep_or_no_gain():
    output = np.full(2, 1e-8)
    late = {"frequency": np.array([1e5, 1e7]), "onoise_spectrum": output,
            "inoise_spectrum": output / 0.07}
    with pytest.raises(budget.BudgetError):
        budget.tuning_gain(late)
    dead = {"frequency": np.array([1e3, 1e7]), "onoise_spectrum": 0 * output,
            "inoise_spectrum": output}
    with pytest.raises(budget.BudgetError):
        budget.tuning_gain(dead)


# ----------------------------------------------------------------------------
# Impulse sensitivity from crossings
# ----------------------------------------------------------------------------

def kicked_pair(steps, period=1.25e-9, first=15e-9, chirp=0.0):
    """A kicked sine and its unkicked twin, both with a slowly shrinking period."""
    kicks = [first + (0.1 + k * (budget.SPACING + 0.25)) * period for k in range(len(steps))]
    t = np.linspace(0, kicks[-1] + (budget.SPACING + 0.5) * period, 200001)
    twin = 2 * np.pi * (t / period + chirp * (t / period) ** 2)
    kicked = twin.copy()
    for kick, step in zip(kicks, steps):
        kicked += np.where(t > kick, step, 0.0)
    return t, np.sin(kicked), np.sin(twin), kicks


@pytest.mark.parametrize("chirp", [0.0, 2e-5])
def test_phase_steps_are_read_with_their_sign(chirp):
    charge, period = 1e-15, 1.25e-9
    steps = [0.03, -0.01, 0.002, -0.02]
    t, kicked, twin, kicks = kicked_pair(steps, chirp=chirp)
    phases, found, settling = budget.sensitivity(t, kicked, t[::3], twin[::3], kicks, charge,
                                                 period)
    assert found * charge == pytest.approx(steps, abs=1e-4)
    assert phases == pytest.approx([0.1, 0.35, 0.6, 0.85], abs=0.02)
    assert np.all(settling < 1e-15)

    t, kicked, twin, kicks = kicked_pair(steps[::-1], chirp=chirp)
    _, found, _ = budget.sensitivity(t, kicked, t, twin, kicks, charge, period)
    assert found * charge == pytest.approx(steps[::-1], abs=1e-4)


def test_reference_grid_finds_the_period():
    t = np.linspace(0, 20e-9, 40001)
    period, anchor, fall = budget.reference_grid(t, np.sin(2 * np.pi * t / 1.25e-9))
    assert period == pytest.approx(1.25e-9, rel=1e-5)
    assert fall == pytest.approx(0.625e-9, rel=1e-3)
    with pytest.raises(budget.BudgetError):
        budget.reference_grid(t[:8000], np.sin(2 * np.pi * t[:8000] / 1.25e-9))


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------
# noise_divider.spice writes ngspice .noise output (binary) of two 1 kohm
# resistors from a source to ground at 27 C, output at their middle, with the
# per-element summary. Each gives half of 4kT (500 ohm), 2.878 nV/rtHz in all.

@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_divider")
    deck = folder / "noise_divider.spice"
    with open(case("noise_divider.spice")) as handle:
        deck.write_text(handle.read())
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, check=True)
    return str(folder / "noise_divider.raw")


def test_divider_noise_is_read_and_split(divider_raw):
    vectors = budget.read_raw(divider_raw)
    devices = budget.device_noise(vectors)
    assert sorted(devices) == ["rbottom", "rtop"]
    total = 4 * budget.BOLTZMANN * 300.15 * 500
    assert vectors["onoise_spectrum"] ** 2 == pytest.approx(total, rel=1e-3)
    for power, flicker in devices.values():
        assert power == pytest.approx(total / 2, rel=1e-3)
        assert np.all(flicker == 0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_raw(str(tmp_path / "none.raw"))


def test_truncated_raw_fails(tmp_path, divider_raw):
    with open(divider_raw, "rb") as handle:
        blob = handle.read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-12])
    with pytest.raises(budget.BudgetError):
        budget.read_raw(str(cut))
    text = tmp_path / "text.raw"
    text.write_bytes(blob.split(b"Binary:")[0])
    with pytest.raises(budget.BudgetError):
        budget.read_raw(str(text))


def test_noise_that_does_not_add_up_fails(divider_raw):
    vectors = budget.read_raw(divider_raw)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.5
    with pytest.raises(budget.BudgetError):
        budget.device_noise(vectors)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_wave(str(tmp_path / "none.dat"), ["v(x)"])
    with pytest.raises(budget.BudgetError):
        budget.read_wave(case("garbled.txt"), ["v(fb)"])


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
# ring_sketch.spice is a three-stage differential ring with its tails on
# nbias, and a copy (vco_broken) whose third stage drives r3x instead of r3n.

def test_tail_bias_net_is_found():
    devices = budget.subckt_devices(case("ring_sketch.spice"), "vco")
    assert budget.tail_bias_net(devices) == "nbias"


def test_missing_ring_node_fails():
    devices = budget.subckt_devices(case("ring_sketch.spice"), "vco_broken")
    with pytest.raises(budget.BudgetError):
        budget.tail_bias_net(devices)
    with pytest.raises(budget.BudgetError):
        budget.subckt_devices(case("ring_sketch.spice"), "nosuch")


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

LOOP = dict(icp=50e-6, r1=8.2e3, c1=40e-12, c2=2e-12, r3=4e3, c3=0.3e-12, kvco=300e6,
            n=16, f_ref=50e6, temp=27.0, fast=0.0, lag=0.0)


def quiet_edges():
    return {name: {"entry": entry, "white_s2": 0.0, "rate_hz": 200e6,
                   "flicker_s2_per_hz": [0.0] * len(OFFSETS)}
            for name, entry in edge_noise.SOURCES.items()}


def ring_only(level=1e-16):
    """A free-running ring of 1/f^2 noise alone, no tuning, pump or edge noise."""
    return {"offsets_hz": list(OFFSETS), "ring": list(level * 1e12 / OFFSETS ** 2),
            "tuning": [0.0] * len(OFFSETS), "pump": [0.0] * len(OFFSETS),
            "edges": quiet_edges()}


def test_shape_passes_the_ring_above_the_loop_only():
    found = budget.shape(ring_only(), LOOP)
    free = budget.jitter_seconds(OFFSETS, 1e-4 / OFFSETS ** 2, CARRIER) * 1e12
    assert 0 < found["sources"]["oscillator_ring"] < 0.5 * free
    assert found["sources"]["oscillator_tuning"] == 0
    assert found["sources"]["pump"] == 0
    assert found["rj_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in found["sources"].values())))


def test_shape_ring_jitter_scales_with_its_noise():
    low = budget.shape(ring_only(1e-16), LOOP)["sources"]["oscillator_ring"]
    high = budget.shape(ring_only(4e-16), LOOP)["sources"]["oscillator_ring"]
    assert high == pytest.approx(2 * low, rel=1e-6)


def test_shape_less_loop_gain_passes_more_ring_noise():
    weak = budget.shape(ring_only(), dict(LOOP, icp=25e-6))["sources"]["oscillator_ring"]
    strong = budget.shape(ring_only(), dict(LOOP, icp=100e-6))["sources"]["oscillator_ring"]
    assert weak > 1.3 * strong


def test_shape_uneven_spectra_fail():
    noise = ring_only()
    noise["pump"] = noise["pump"][:-1]
    with pytest.raises(budget.BudgetError):
        budget.shape(noise, LOOP)


def test_shape_without_edge_jitter_fails():
    noise = ring_only()
    del noise["edges"]
    with pytest.raises(budget.BudgetError):
        budget.shape(noise, LOOP)
    noise["edges"] = quiet_edges()
    noise["edges"]["output_buffer"]["entry"] = "nowhere"
    with pytest.raises(budget.BudgetError):
        budget.shape(noise, LOOP)


# ----------------------------------------------------------------------------
# Edge jitter
# ----------------------------------------------------------------------------

def test_edge_jitter_known_answer():
    # 1e-23 A^2/Hz over 50 ps into 250 uA: 1e-23 * 50e-12 / (2 * 250e-6^2) = 4e-27 s^2
    variance, density = edge_noise.edge_jitter(1e-23, [1e-20, 1e-22], 50e-12, 250e-6, 15e9)
    assert variance == pytest.approx(4e-27, rel=1e-9)
    assert math.sqrt(variance) == pytest.approx(63.25e-15, rel=1e-3)
    assert density == pytest.approx([1e-20 * (50e-12 / 250e-6) ** 2, 1e-22 * (50e-12 / 250e-6) ** 2])


def test_edge_jitter_of_a_falling_edge_is_the_same():
    rising = edge_noise.edge_jitter(1e-23, [0.0], 50e-12, 250e-6, 15e9)[0]
    falling = edge_noise.edge_jitter(1e-23, [0.0], 50e-12, -250e-6, -15e9)[0]
    assert falling == rising
    double = edge_noise.edge_jitter(1e-23, [0.0], 50e-12, 125e-6, 15e9)[0]
    assert double == pytest.approx(4 * rising)


@pytest.mark.parametrize("window, current, slope, white", [
    (50e-12, 250e-6, -15e9, 1e-23),       # current against the slope
    (50e-12, -250e-6, 15e9, 1e-23),
    (0.0, 250e-6, 15e9, 1e-23),
    (50e-12, 250e-6, 15e9, -1e-23),
    (50e-12, float("nan"), 15e9, 1e-23),
])
def test_edge_jitter_refuses_garbled_figures(window, current, slope, white):
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.edge_jitter(white, [0.0], window, current, slope)


def output_edges(name, entry, sigma, rate):
    edges = quiet_edges()
    edges[name] = {"entry": entry, "white_s2": sigma ** 2, "rate_hz": rate,
                   "flicker_s2_per_hz": [0.0] * len(OFFSETS)}
    return edges


def test_output_edge_jitter_reaches_the_output_unshaped():
    # white edge jitter at 200 MHz spreads over 100 MHz, a quarter of it in the band
    noise = dict(ring_only(0.0), edges=output_edges("output_buffer", edge_noise.OUTPUT, 100e-15,
                                                    200e6))
    found = budget.shape(noise, LOOP)["sources"]["output_buffer"]
    expected = 100e-15 * math.sqrt(2 * (25e6 - 1e4) / 200e6) * 1e12
    assert found == pytest.approx(expected, rel=3e-3)


def test_feedback_edge_jitter_is_shaped_like_the_reference():
    transfer = np.ones(len(OFFSETS))
    edge = {"entry": edge_noise.FEEDBACK, "white_s2": 1e-26, "rate_hz": 50e6,
            "flicker_s2_per_hz": [0.0] * len(OFFSETS)}
    passed = budget.edge_phase_noise(OFFSETS, edge, transfer, CARRIER, 50e6)
    blocked = budget.edge_phase_noise(OFFSETS, edge, 0 * transfer, CARRIER, 50e6)
    assert passed == pytest.approx((2 * math.pi * CARRIER) ** 2 * 2e-26 / 50e6, rel=1e-9)
    assert np.all(blocked == 0)
    found = budget.shape(dict(ring_only(0.0), edges=output_edges(
        "pfd_inputs", edge_noise.FEEDBACK, 100e-15, 50e6)), LOOP)["sources"]["pfd_inputs"]
    grid = np.linspace(1e4, 25e6, 200001)
    model = budget._loop(LOOP)
    passed_band = np.trapezoid(np.abs(budget.equations.jitter_transfer(grid, model)) ** 2, grid)
    assert found == pytest.approx(100e-15 * math.sqrt(2 * passed_band / 50e6) * 1e12, rel=5e-3)


def test_shared_edge_jitter_counts_its_feedback_share_with_its_sign():
    edge = {"entry": edge_noise.SHARED, "white_s2": 1e-26, "rate_hz": 200e6,
            "flicker_s2_per_hz": [1e-30] * len(OFFSETS)}
    white = (2 * math.pi * CARRIER) ** 2 * 2e-26 / 200e6
    tracked = budget.edge_phase_noise(OFFSETS, edge, np.ones(len(OFFSETS)), CARRIER, 50e6)
    free = budget.edge_phase_noise(OFFSETS, edge, np.zeros(len(OFFSETS)), CARRIER, 50e6)
    # in the loop: 1 - 2 + 4 of the white, flicker removed; outside: both unshaped
    assert tracked == pytest.approx(3 * white, rel=1e-9)
    assert free == pytest.approx(white + (2 * math.pi * CARRIER) ** 2 * 1e-30, rel=1e-9)


def test_edge_spectra_of_the_wrong_length_fail():
    edge = {"entry": edge_noise.OUTPUT, "white_s2": 1e-26, "rate_hz": 200e6,
            "flicker_s2_per_hz": [0.0] * (len(OFFSETS) - 1)}
    with pytest.raises(budget.BudgetError):
        budget.edge_phase_noise(OFFSETS, edge, np.ones(len(OFFSETS)), CARRIER, 50e6)


def path_waves():
    """A trigger rising at 1 ns, a node falling 50 ps later, then an output rising."""
    t = np.linspace(0, 3e-9, 3001)

    def ramp(start, width, rising):
        share = np.clip((t - start) / width, 0, 1)
        return 1.8 * (share if rising else 1 - share)

    return t, {"v(trigger)": ramp(0.95e-9, 100e-12, True),
               "v(node)": ramp(1.0e-9, 100e-12, False),
               "v(out)": ramp(1.05e-9, 200e-12, True)}


def test_edge_times_find_each_net_in_turn():
    t, waves = path_waves()
    start, found = edge_noise.edge_times(t, waves, "trigger", ["node", "out"], +1)
    assert start["time"] == pytest.approx(1.0e-9, abs=1e-13)
    node, out = found
    assert node["direction"] == -1 and out["direction"] == +1
    assert node["time"] == pytest.approx(1.05e-9, abs=1e-13)
    assert node["slope"] == pytest.approx(-18e9, rel=1e-6)
    assert node["window"] == pytest.approx(40e-12, abs=1e-13)
    assert out["time"] == pytest.approx(1.15e-9, abs=1e-13)
    assert out["slope"] == pytest.approx(9e9, rel=1e-6)
    assert out["window"] == pytest.approx(80e-12, abs=1e-13)


def test_edge_times_refuse_a_missing_or_flat_edge():
    t, waves = path_waves()
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.edge_times(t, waves, "trigger", ["node", "out"], -1)
    waves["v(node)"] = np.full_like(t, 0.9)
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.edge_times(t, waves, "trigger", ["node", "out"], +1)


def test_edge_times_refuse_a_falling_trigger():
    t, waves = path_waves()
    waves["v(trigger)"] = 1.8 - waves["v(trigger)"]
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.edge_times(t, waves, "trigger", ["node", "out"], +1)


def test_inner_nets_follow_the_hierarchy():
    cells = edge_noise.subcircuits(case("edge_cells.spice"))
    nets = edge_noise.inner_nets(cells, "pair", "xpair")
    assert nets == {"xpair.mid", "xpair.xa.n1", "xpair.xb.n1"}
    with pytest.raises(edge_noise.EdgeError):
        edge_noise.inner_nets(cells, "nosuch", "xpair")
