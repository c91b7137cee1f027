#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# budget.py    random jitter estimate from sensitivities and device noise
# ----------------------------------------------------------------------------
"""Usage: budget.py --corner tt|ss|ff [--temp C] [--workdir DIR] [--linearity]"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import edge_noise  # noqa: E402
import equations  # noqa: E402
import measure  # noqa: E402
import netlists  # noqa: E402
import points  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
BOLTZMANN     = 1.380649e-23
OUTPUT_DIV    = 4                    # ring to converter clock
BAND_LOW      = 10e3                 # integration band of the jitter row
BAND_HIGH     = 25e6
OFFSETS       = 240                  # log-spaced offsets across the band

RING          = ("r1p", "r1n", "r2p", "r2n", "r3p", "r3n")
KICK_NODE     = "r1p"
MATE_NODE     = "r1n"                # the kicked node's differential partner
KICKS         = 20                   # kicks spread over one cycle
SPACING       = 3                    # whole cycles between kicks
KICK_CHARGE   = 1e-15
KICK_WIDTH    = 10e-12               # triangle base
START_CYCLES  = 12                   # start-up before the first kick
STEPS         = 200                  # least time steps a cycle, the jitter rule
STEP_MARGIN   = 1.02                 # ring may run this much above the carrier
SPAN_MARGIN   = 1.04                 # and this much below it

NOISE_SWEEP   = "dec 2 1k 100meg"    # .noise points, the top one is the white floor
NOISE_DECKS   = 2                    # ring noise decks that run side by side
REF_FLOOR_DBC = -150.0               # crystal-class reference at 50 MHz, flat
OVERLAP       = 300e-12              # PFD reset overlap, pump noise reaches the filter
PUMP_WHITE_AT = 10e6                 # the pump's output node rolls off above this
DRIVE         = "1k"                 # band and enable pin source resistance
C3_OUTSIDE    = 70e-15               # oscillator, comparator and wire load on vctrl


class BudgetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def _lines(path):
    try:
        return netlists.netlist_lines(path)
    except ValueError as error:
        raise BudgetError(str(error)) from None


def subckt_devices(netlist, name):
    """MOSFETs of one subcircuit as (name, drain, gate, source, bulk, model)."""
    devices, inside, found = [], False, False
    for line in _lines(netlist):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, found = True, True
            continue
        if inside and head == ".ends":
            break
        if inside and head[0] in "xm" and len(words) >= 6 and "fet" in words[5].lower():
            devices.append(tuple(word.lower() for word in words[:6]))
    if not found:
        raise BudgetError(f"{netlist}: no subcircuit {name}")
    return devices


def tail_bias_net(devices):
    """Gate net of the ring's tail sources, found from the ring's input pairs."""
    nets = {net for device in devices for net in device[1:5]}
    missing = [node for node in RING if node not in nets]
    if missing:
        raise BudgetError(f"vco has no ring node {', '.join(missing)}")
    pairs = [d for d in devices if d[1] in RING and d[2] in RING and d[3] not in RING]
    tails = {d[3] for d in pairs} - {"vdd", "vss"}
    if not tails:
        raise BudgetError("no input pair with a tail node found in the ring")
    gates = {d[2] for d in devices if (d[1] in tails or d[3] in tails)
             and d not in pairs and d[2] not in RING}
    if len(gates) != 1:
        raise BudgetError(f"ring tails have gate nets {sorted(gates)}, expected one")
    return gates.pop()


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def supply(header):
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise BudgetError(f"cannot read header {header} ({error})") from None
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not match:
        raise BudgetError(f"{header}: no .param vdd")
    return float(match.group(1))


def run(deck, log):
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                            cwd=os.path.dirname(deck))
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    lowered = text.lower()
    for sign in ("timestep too small", "simulation interrupted", "singular matrix",
                 "no convergence", "aborted", "fatal"):
        if sign in lowered:
            raise BudgetError(f"ngspice: '{sign}' in {log}")
    if result.returncode != 0:
        raise BudgetError(f"ngspice exit {result.returncode} on {deck}, see {log}")


def read_raw(path):
    """Vectors of one real ngspice binary raw file, by name."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise BudgetError(f"{path}: cannot read ({error})") from None
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise BudgetError(f"{path}: no binary section")
    fields, names, listing = {}, [], False
    for line in blob[:at].decode("ascii", errors="replace").splitlines():
        if line.startswith("Variables:"):
            listing = True
            continue
        parts = line.split()
        if listing and len(parts) >= 2 and parts[0].isdigit():
            names.append(parts[1])
            continue
        listing = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BudgetError(f"{path}: header has no variable or point count") from None
    if fields.get("Flags") != "real" or len(names) != count or points < 2:
        raise BudgetError(f"{path}: expected real data, {count} names and 2 or more points")
    body = blob[at + len(marker):]
    if len(body) != 8 * count * points:
        raise BudgetError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: NaN or inf in the data")
    vectors = {name: data[:, index].copy() for index, name in enumerate(names)}
    frequency = vectors.get("frequency")
    if frequency is None or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{path}: frequencies are missing or not rising")
    return vectors


NOISE_KINDS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
               "rd", "rg", "rs", "thermal"}


def device_noise(vectors):
    """{device: (total, flicker)} output noise powers by frequency, units^2/Hz.

    ngspice names a transistor's parts onoise.ELEMENT.KIND and a resistor's
    onoise_ELEMENT_KIND. Every element's contributions must add up to the
    simulator's total.
    """
    elements = {}
    for name in vectors:
        if name.startswith("onoise.") or (name.startswith("onoise_") and name != "onoise_spectrum"):
            elements[name[7:]] = (name[6], vectors[name])
    devices = {}
    for element, (separator, values) in sorted(elements.items()):
        head, _, kind = element.rpartition(separator)
        if kind in NOISE_KINDS and head in elements:
            continue
        parts = element.split(".")
        if parts[0] in ("m", "r", "c", "d", "q") and len(parts) > 1:
            parts = parts[1:]
        if len(parts) > 1 and ("sky130" in parts[-1] or parts[-1] in ("rbody", "rhead")):
            parts = parts[:-1]
        total = values ** 2
        flicker = elements.get(element + separator + "1overf", (None, 0 * values))[1] ** 2
        label = ".".join(parts)
        if label in devices:
            total, flicker = total + devices[label][0], flicker + devices[label][1]
        devices[label] = (total, flicker)
    if "onoise_spectrum" not in vectors or not devices:
        raise BudgetError("noise data holds no total or no device")
    summed = sum(total for total, _ in devices.values())
    expected = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(summed - expected) > 0.02 * expected):
        raise BudgetError("device noise does not add up to the total")
    return devices


def read_wave(path, columns):
    try:
        return measure.read_table(path, columns)
    except ValueError as error:
        raise BudgetError(str(error)) from None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _circuit(header, netlist, loop, vdd, title):
    band = int(loop["band"])
    if not 0 <= band <= 7:
        raise BudgetError(f"band code {band} outside 0 to 7")
    pins = "\n".join(f"vband{bit}   pb{bit}  0 {((band >> bit) & 1) * vdd:.4g}\n"
                     f"rband{bit}   pb{bit}  band{bit} {DRIVE}" for bit in range(3))
    return f"""{title}
.include {header}
.include {netlist}

vdd      vdd   0 {vdd:.6g}
vddo     vddo  0 {vdd:.6g}
vctrl    vctrl 0 dc {loop["vctrl"]:.6g} ac 1
{pins}
rfast    band_fast 0 {DRIVE}
ren      en    vdd   {DRIVE}

* bias outputs that feed other blocks end in their diode-like loads
xbias    vdd ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd 0   bias
rcp      ibias_cp  vdd   20k
rcmp     ibias_cmp vdd   50k

* the oscillator on a supply of its own, to read its power
xvco     vctrl band0 band1 band2 band_fast en ibias_vco islew clk vddo 0  vco
xdiv     clk   0     q   qb  vdd 0                                        div2
"""


def ring_deck(header, netlist, loop, vdd, stop, step, kicks, charge, data):
    """Free-running ring, with triangular charge kicks into one node."""
    text = _circuit(header, netlist, loop, vdd, "ring impulse sensitivity")
    if kicks:
        peak = 2 * charge / KICK_WIDTH
        points = ["0 0"]
        for centre in kicks:
            points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {peak:.6e}",
                       f"{centre + KICK_WIDTH / 2:.6e} 0"]
        text += f"ikick    0 xvco.{KICK_NODE} pwl({' '.join(points)})\n"
    probes = " ".join(f"v(xvco.{node})" for node in RING + (loop["_bias_net"],)) + " i(vddo)"
    text += f"""
* a balanced ring starts only from numerical noise, so one node is set
.ic v(xvco.r1p)={0.6 * vdd:.4g}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {step:.4e}
wrdata {data} {probes}
.endc
.end
"""
    return text


def noise_deck(header, netlist, loop, vdd, snapshots, prefix, first_index=0, tuning=True):
    """Ring held at each snapshot, then the tuning path with the tail bias free.

    Snapshots are numbered from first_index in the file names, so that a
    long list can be split over several decks.
    """
    bias_net = loop["_bias_net"]
    text = _circuit(header, netlist, loop, vdd, "device noise at the ring's bias points")
    first = snapshots[0]
    text += ("\n* ring nodes held by ideal sources, the kicked stage's two outputs through\n"
             "* current senses, so that the noise each device sends to both is known\n")
    for node in RING:
        if node in (KICK_NODE, MATE_NODE):
            text += (f"vf_{node}  f_{node} 0 dc {first[node]:.6f}\n"
                     f"vs_{node}  f_{node} xvco.{node} 0\n")
        else:
            text += f"vf_{node}  xvco.{node} 0 dc {first[node]:.6f}\n"
    text += (f"hsense_p sense_p 0 vs_{KICK_NODE} 1\n"
             f"hsense_n sense_n 0 vs_{MATE_NODE} 1\n"
             f"hsum_p   sum_p 0 vs_{KICK_NODE} 1\n"
             f"hsum_n   sense_s sum_p vs_{MATE_NODE} 1\n")
    text += ("\n* tail bias held through a noiseless switchable resistor\n"
             f"vf_bias  f_bias 0 dc {first[bias_net]:.6f}\n"
             f"rf_bias  f_bias xvco.{bias_net} 1m noisy=0\n")

    text += """
.options sparse
.control
set num_threads=1
set filetype=binary
"""
    plot = 0
    for index, snapshot in enumerate(snapshots, start=first_index):
        for node in RING:
            text += f"alter @vf_{node}[dc] = {snapshot[node]:.6f}\n"
        text += f"alter @vf_bias[dc] = {snapshot[bias_net]:.6f}\n"
        for side in "pns":
            text += f"noise v(sense_{side}) vctrl {NOISE_SWEEP} 1\n"
            plot += 1
            text += f"setplot noise{2 * plot - 1}\nwrite {prefix}_ring{index}{side}.raw\n"
    if tuning:
        text += "alter @rf_bias[resistance] = 1e15\n"
        text += f"noise v(xvco.{bias_net}) vctrl {NOISE_SWEEP} 1\n"
        plot += 1
        text += f"setplot noise{2 * plot - 1}\nwrite {prefix}_tuning.raw\n"
    text += ".endc\n.end\n"
    return text


def pump_deck(header, netlist, exposed, loop, vdd, prefix):
    """Pump with both switches on and its output held at vctrl.

    It has a deck of its own because the pump and a second bias block in
    the ring's deck send every operating point through gmin stepping. The
    drawn block's switch drives are exposed and held on, with its PFD
    disabled, because a PFD has no static state with both on.
    """
    return f"""pump noise with both sources on the filter
.include {header}
.include {netlist}
.include {exposed}

vdd      vdd   0 {vdd:.6g}
vin      vin   0 dc 0 ac 1
rin      vin   0 1k
xbias    vdd ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd 0   bias
rvco     ibias_vco vdd   20k
rcmp     ibias_cmp vdd   50k
rslew    islew     vdd   200k
vhold_up  up  vdd 0
vhold_upb upb 0   0
vhold_dn  dn  vdd 0
vhold_dnb dnb 0   0
xpfdcp   0 0 0 vdd 0 vmid ibias_cp out ref_fast fb_fast vdd 0 up upb dn dnb   pfdcp_exposed
vs_pump  f_pump out 0
vf_pump  f_pump 0 dc {loop["vctrl"]:.6g}
hpump    sense 0 vs_pump 1

.options sparse
.control
set num_threads=1
set filetype=binary
noise v(sense) vin {NOISE_SWEEP}
setplot noise1
write {prefix}_pump.raw
.endc
.end
"""


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def crossings_both(t, v):
    """Rising and falling zero crossings, as two arrays."""
    return measure.crossings(t, v, 0.0, +1), measure.crossings(t, v, 0.0, -1)


def reference_grid(t, v):
    """Period, a late rising crossing and the falling offset of a settled run."""
    rising, falling = crossings_both(t, v)
    if len(rising) < 8 or len(falling) < 8:
        raise BudgetError(f"the ring made only {len(rising)} cycles")
    late = rising[len(rising) // 2:]
    period = np.polyfit(np.arange(len(late)), late, 1)[0]
    spread = np.max(np.abs(np.diff(late) - period))
    if spread > 1e-3 * period:
        raise BudgetError(f"ring period still moves by {spread * 1e12:.2f} ps a cycle")
    anchor = late[-2]
    fall = falling[falling > anchor][0] - anchor
    return period, anchor, fall


def delay_against(window, kicked, reference, period):
    """Mean delay of the kicked ring's crossings in a window behind the twin's."""
    low, high = window
    delays = []
    for edges, twins in zip(kicked, reference):
        for edge in edges[(edges >= low) & (edges < high)]:
            nearest = twins[np.argmin(np.abs(twins - edge))]
            if abs(edge - nearest) > 0.25 * period:
                raise BudgetError(f"crossing at {edge * 1e9:.3f} ns has no twin")
            delays.append(edge - nearest)
    if len(delays) < 2:
        raise BudgetError(f"fewer than 2 crossings between {low * 1e9:.3f} and {high * 1e9:.3f} ns")
    return float(np.mean(delays))


def kick_plan(grid, first):
    """Kick centre times, SPACING cycles apart and stepping through the cycle."""
    period, anchor, _ = grid
    # Half a kick step after the crossing, so that no kick window starts
    # and ends on a crossing, where a few ps of period drift lose both.
    start = anchor + math.ceil((first - anchor) / period) * period + 0.5 / KICKS * period
    return [start + k * (SPACING + 1.0 / KICKS) * period for k in range(KICKS)]


def sensitivity(t, kicked, t_twin, twin, kicks, charge, period):
    """Phase per charge (rad/C) at each kick's phase, and the settling error.

    A kick's phase step is the change of the kicked run's delay behind the
    unkicked run, read in the last cycle before the next kick. A slow drift
    of the period, such as a bias node still settling, is common to both
    runs and cancels. The same
    reading one cycle earlier shows whether the step has settled. Phases
    count from the twin's rising crossing of the differential output.
    """
    kicked_edges = crossings_both(t, kicked)
    twin_edges = crossings_both(t_twin, twin)
    rising = twin_edges[0]
    before = delay_against((kicks[0] - 1.2 * period, kicks[0] - 0.2 * period),
                           kicked_edges, twin_edges, period)
    phases, steps, settling = [], [], []
    for centre in kicks:
        late = delay_against((centre + (SPACING - 1) * period, centre + SPACING * period),
                             kicked_edges, twin_edges, period)
        early = delay_against((centre + (SPACING - 2) * period, centre + (SPACING - 1) * period),
                              kicked_edges, twin_edges, period)
        previous = rising[rising <= centre]
        if len(previous) == 0:
            raise BudgetError("a kick comes before the first crossing")
        phases.append(((centre - previous[-1] - before) / period) % 1.0)
        steps.append(-2 * np.pi * (late - before) / period / charge)
        settling.append(abs(late - early))
        before = late
    return np.array(phases), np.array(steps), np.array(settling)


def cycle_weights(phases):
    """Periodic trapezoid weights of points spread over one cycle, summing to 1."""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    ordered = phases[order]
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))
    if np.any(gaps <= 0):
        raise BudgetError("two kicks share a phase")
    weights = np.empty_like(phases)
    weights[order] = 0.5 * (gaps + np.roll(gaps, 1))
    return weights


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

def phase_noise(offsets, phases, white, flicker, copies):
    """Oscillator S_phi (rad^2/Hz) from effective ISF-weighted noise.

    white holds Gamma_eff^2 times the white current noise at each phase,
    shape (..., phase), in rad^2/Hz, and flicker the signed sum of ISF times
    flicker amplitude at each phase and offset, shape (..., phase, offset),
    in rad/rtHz. White noise adds over the whole cycle (Gamma_rms), flicker
    only through the cycle mean (Gamma_dc). copies counts the identical
    parts of the ring that carry the same noise shifted in phase. Returns the
    white and flicker parts, shape (..., offset).
    """
    offsets = np.asarray(offsets, dtype=float)
    weights = cycle_weights(phases)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape[-1] != len(weights) or flicker.shape[-2:] != (len(weights), len(offsets)):
        raise ValueError("noise arrays do not match the phases and offsets")
    omega2 = (2 * np.pi * offsets) ** 2
    white_part = copies * np.sum(weights * white, axis=-1)[..., None] / omega2
    dc = np.sum(weights[:, None] * flicker, axis=-2)
    return white_part, copies * dc ** 2 / omega2


def hajimiri(offsets, phases, sensitivity_rad_per_c, white, flicker, nodes=len(RING)):
    """S_phi of noise on single nodes: white (..., phase) in A^2/Hz, flicker
    (..., phase, offset) in A^2/Hz, sensitivity Gamma / qmax in rad/C."""
    h = np.asarray(sensitivity_rad_per_c, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.clip(np.asarray(flicker, dtype=float), 0, None)
    return phase_noise(offsets, phases, h ** 2 * white, h[:, None] * np.sqrt(flicker), nodes)


def differential(offsets, frequency, phases, h, own, mate, both, copies):
    """S_phi of devices that reach both outputs of one stage.

    own, mate and both are {device: (total, flicker)} output powers at the
    kicked node, its partner and their sum, by snapshot, over the noise
    sweep frequency (its top point is taken as the white floor). The partner's ISF
    is the kicked node's half a cycle on. Cross terms come from the sum, so
    a tail device that pulls both outputs together counts coherently.
    Returns {device: (white, flicker)} parts.
    """
    phases = np.asarray(phases, dtype=float)
    h = np.asarray(h, dtype=float)
    order = np.argsort(phases)
    h_mate = np.interp((phases + 0.5) % 1.0, phases[order], h[order], period=1.0)
    result = {}
    for name in own[0]:
        white, flicker = [], []
        for k in range(len(phases)):
            p_total, p_flicker = own[k][name]
            n_total, n_flicker = mate[k][name]
            s_total, s_flicker = both[k][name]
            p_white = max(p_total[-1] - p_flicker[-1], 0.0)
            n_white = max(n_total[-1] - n_flicker[-1], 0.0)
            s_white = max(s_total[-1] - s_flicker[-1], 0.0)
            cross = 0.5 * (s_white - p_white - n_white)
            white.append(max(h[k] ** 2 * p_white + h_mate[k] ** 2 * n_white
                             + 2 * h[k] * h_mate[k] * cross, 0.0))
            sign = np.sign(s_flicker - p_flicker - n_flicker)
            flicker.append(h[k] * np.sqrt(p_flicker) + h_mate[k] * sign * np.sqrt(n_flicker))
        result[name] = (np.array(white), np.array(flicker))
    names = list(result)
    white = np.array([result[name][0] for name in names])
    flicker = np.array([[_at_signed(frequency, row, offsets) for row in result[name][1]]
                        for name in names])
    parts = phase_noise(offsets, phases, white, flicker, copies)
    return {name: (parts[0][index], parts[1][index]) for index, name in enumerate(names)}


def tuning_gain(tuning):
    """Gain from vctrl to the tail bias net, at the lowest frequency of the sweep.

    The ring follows its tail bias at once, so the bias net's noise reaches
    the frequency through Kvco over this gain at every offset. The gain at
    each offset would not do, because a compensation current through the
    pass device can raise it well above its low-frequency value in the band.
    """
    frequency = tuning["frequency"]
    if frequency[0] > 0.2 * BAND_LOW:
        raise BudgetError(f"tuning sweep starts at {frequency[0]:.3g} Hz, not below the band")
    gain = tuning["onoise_spectrum"][0] / tuning["inoise_spectrum"][0]
    if not (np.isfinite(gain) and gain > 0):
        raise BudgetError(f"gain from vctrl to the tail bias net is {gain}")
    return float(gain)


def l_dbc(s_phi):
    """Single-sideband phase noise from S_phi, dBc/Hz."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def jitter_seconds(offsets, s_phi, carrier):
    """rms jitter from S_phi (rad^2/Hz) at a carrier, trapezoids in log frequency."""
    offsets = np.asarray(offsets, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if offsets.shape != s_phi.shape or len(offsets) < 2:
        raise ValueError("offsets and S_phi differ in shape or hold under 2 points")
    if np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise ValueError("offsets must rise and S_phi be finite and not negative")

    # Integrand f S(f) over d(ln f) is smooth for power-law spectra.
    x = np.log(offsets)
    y = offsets * s_phi
    variance = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))
    return math.sqrt(variance) / (2 * np.pi * carrier)


def _at_signed(frequency, values, offsets):
    """Signed amplitudes over the noise sweep, interpolated at the offsets."""
    magnitude = _at(frequency, np.abs(values) ** 2, offsets)
    sign = np.sign(np.interp(np.log(offsets), np.log(frequency), values))
    return sign * np.sqrt(magnitude)


def _at(frequency, power, offsets):
    """Noise power interpolated in log-log at the offsets, zero above the sweep."""
    floor = np.clip(power, 1e-60, None)
    value = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(floor)))
    value[offsets > frequency[-1]] = 0.0
    return value


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def _loop(loop):
    return equations.Loop(icp=loop["icp"], r1=loop["r1"], c1=loop["c1"], c2=loop["c2"],
                          r3=loop["r3"], c3=loop["c3"], kvco=loop["kvco"], n=loop["n"],
                          delay=0.5 / loop["f_ref"], fast=loop.get("fast", 0.0),
                          lag=loop.get("lag", 0.0))


def ring_runs(header, netlist, workdir, loop, vdd, charge, tag):
    """Unkicked and kicked transients; returns the ISF figures and snapshots."""
    carrier = loop["n"] * loop["f_ref"]
    nominal = 1.0 / carrier
    first = START_CYCLES * nominal
    step = nominal / (STEPS * STEP_MARGIN)
    stop = first + (KICKS * (SPACING + 1.0 / KICKS) + SPACING + 1) * nominal * SPAN_MARGIN
    columns = [f"v(xvco.{node})" for node in RING + (loop["_bias_net"],)] + ["i(vddo)"]

    # Both runs share one deck, step and stop, and differ by the kicks alone.
    def transient(name, kicks, end=stop):
        deck = os.path.join(workdir, f"ring_{name}.sp")
        data = os.path.join(workdir, f"ring_{name}.dat")
        with open(deck, "w") as handle:
            handle.write(ring_deck(header, netlist, loop, vdd, end, step, kicks, charge, data))
        run(deck, os.path.join(workdir, f"ring_{name}.log"))
        waves = read_wave(data, columns)
        if waves["time"][-1] < 0.999 * end:
            raise BudgetError(f"{name} run stopped at {waves['time'][-1] * 1e9:.2f} ns")
        return waves

    def grid_of(waves):
        t = waves["time"]
        diff = waves["v(xvco.r1p)"] - waves["v(xvco.r1n)"]
        grid = reference_grid(t[t < first], diff[t < first])
        if not nominal / STEP_MARGIN < grid[0] < nominal * SPAN_MARGIN:
            raise BudgetError(f"ring runs at {1e-6 / grid[0]:.1f} MHz, over "
                              f"{100 * (STEP_MARGIN - 1):.0f}% above or "
                              f"{100 * (1 - 1 / SPAN_MARGIN):.0f}% below the carrier")
        return grid

    # The kicks are placed from a run of the start-up alone, so that the
    # free and kicked runs can go side by side.
    kicks = kick_plan(grid_of(transient("start", [], first)), first)
    with ThreadPoolExecutor(max_workers=2) as pool:
        free_run = pool.submit(transient, "free", [])
        kicked = transient(tag, kicks)
        free = free_run.result()
    t = free["time"]
    diff = free["v(xvco.r1p)"] - free["v(xvco.r1n)"]
    grid = grid_of(free)
    period, anchor = grid[0], grid[1]
    node = f"v(xvco.{KICK_NODE})"
    swing = float(np.ptp(free[node][(t > anchor - period) & (t < first)]))
    if kicks[-1] + (SPACING + 0.5) * period > stop:
        raise BudgetError("the runs end before the last kick has settled")

    tk = kicked["time"]
    bias = f"v(xvco.{loop['_bias_net']})"
    settled_free = free[bias][(t > anchor) & (t < kicks[0])].mean()
    settled_kicked = kicked[bias][(tk > anchor) & (tk < kicks[0])].mean()
    if abs(settled_free - settled_kicked) > 1e-3:
        raise BudgetError(f"the runs start from different operating points ({bias} "
                          f"{settled_free:.4f} V and {settled_kicked:.4f} V)")
    phases, steps, settling = sensitivity(tk, kicked["v(xvco.r1p)"] - kicked["v(xvco.r1n)"],
                                          t, diff, kicks, charge, period)

    # Node charge swing from the first kick's voltage step
    after = kicks[0] + KICK_WIDTH
    jump = np.interp(after, tk, kicked[node]) - np.interp(after, t, free[node])
    if jump <= 0 or swing <= 0:
        raise BudgetError(f"kick step {jump:.3g} V or swing {swing:.3g} V not positive")
    capacitance = charge / jump
    qmax = capacitance * swing

    # Snapshots of every ring node at the kick phases, in the cycle before the kicks
    snapshots = []
    for phase in phases:
        moment = anchor + phase * period
        snapshots.append({name[7:-1]: float(np.interp(moment, t, free[name])) for name in columns})
    weights = cycle_weights(phases)
    gamma = steps * qmax

    # Oscillator power over whole cycles of the free run, before the kicks
    window = (t >= anchor) & (t <= anchor + math.floor((kicks[0] - anchor) / period) * period)
    current, moments = free["i(vddo)"][window], t[window]
    power = -vdd * float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(moments))
                         / np.ptp(moments))
    if not power > 0:
        raise BudgetError(f"oscillator power {power:.3g} W not positive")
    return {
        "period": period, "phases": phases, "steps": steps, "settling": settling, "power": power,
        "capacitance": capacitance, "swing": swing, "qmax": qmax,
        "gamma_rms": float(math.sqrt(np.sum(weights * gamma ** 2))),
        "gamma_dc": float(np.sum(weights * gamma)),
        "snapshots": snapshots,
    }


def estimate(header, netlist, workdir, loop, tuning_fit=None):
    """Random jitter of the 200 MHz clock by source.

    loop holds icp (A), r1, r3 (ohm), c1, c2, c3 (F), kvco (Hz/V at the
    carrier), n, f_ref (Hz), temp (C), band (code) and vctrl (V), and
    optionally overlap (s), fast and lag (the V-to-I's fast part and lag).
    tuning_fit, when given, is called before the loop shaping and returns
    fast and lag, so that the ring and noise runs need not wait for the ring
    step fit. Returns the sources and total in ps rms, the offsets and each
    source's phase noise at the 200 MHz output (dBc/Hz), with the
    oscillator's own figures under "oscillator".
    """
    started = time.process_time() + _children_cpu()
    for key in ("icp", "r1", "c1", "c2", "r3", "c3", "kvco", "n", "f_ref", "temp", "band", "vctrl"):
        if key not in loop:
            raise BudgetError(f"loop has no {key}")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    loop = dict(loop)
    loop["_bias_net"] = tail_bias_net(subckt_devices(netlist, "vco"))
    vdd = supply(header)
    offsets = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), OFFSETS)

    # Edge jitter of the dividers, PFD and output buffer, beside the ring runs
    edge_pool = ThreadPoolExecutor(max_workers=1)
    edge_run = edge_pool.submit(edge_noise.estimate, header, netlist, os.path.join(workdir, "edges"),
                                vdd, loop["vctrl"], offsets, run)

    # Impulse sensitivity and snapshots
    ring = ring_runs(header, netlist, workdir, loop, vdd, KICK_CHARGE, "kicked")

    # Device noise at the snapshots, the tuning path and the pump, in
    # NOISE_DECKS ring decks and a pump deck that run side by side
    prefix = os.path.join(workdir, "noise")
    for name in os.listdir(workdir):
        if name.startswith("noise_") and name.endswith(".raw"):
            os.remove(os.path.join(workdir, name))
    snapshots = ring["snapshots"]
    share = math.ceil(len(snapshots) / NOISE_DECKS)
    decks = []
    for part in range(NOISE_DECKS):
        first = part * share
        deck = f"{prefix}{part}.sp"
        with open(deck, "w") as handle:
            handle.write(noise_deck(header, netlist, loop, vdd, snapshots[first:first + share], prefix,
                                    first_index=first, tuning=(part == NOISE_DECKS - 1)))
        decks.append(deck)
    try:
        exposed = netlists.expose(netlist, "pfdcp", ("up", "upb", "dn", "dnb"),
                                  prefix + "_pfdcp_exposed.spice")
    except (OSError, ValueError) as error:
        raise BudgetError(f"pump noise: {error}") from None
    with open(prefix + "_pump.sp", "w") as handle:
        handle.write(pump_deck(header, netlist, exposed, loop, vdd, prefix))
    decks.append(prefix + "_pump.sp")
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for done in [pool.submit(run, deck, deck[:-3] + ".log") for deck in decks]:
            done.result()

    count = len(ring["snapshots"])
    tables = {side: [device_noise(read_raw(f"{prefix}_ring{index}{side}.raw"))
                     for index in range(count)] for side in "pns"}
    names = sorted(tables["p"][0])
    if any(sorted(table) != names for side in "pns" for table in tables[side]):
        raise BudgetError("snapshots list different devices")
    frequency = read_raw(f"{prefix}_ring0p.raw")["frequency"]
    by_device = differential(offsets, frequency, ring["phases"], ring["steps"], tables["p"], tables["n"],
                             tables["s"], len(RING) // 2)
    names = sorted(by_device)
    white_dev = np.array([by_device[name][0] for name in names])
    flicker_dev = np.array([by_device[name][1] for name in names])
    white_phi, flicker_phi = white_dev.sum(axis=0), flicker_dev.sum(axis=0)

    tuning = read_raw(f"{prefix}_tuning.raw")
    per_volt = loop["kvco"] / tuning_gain(tuning)
    tuning_dev = {name: per_volt ** 2 * _at(tuning["frequency"], total, offsets)
                  / offsets ** 2 for name, (total, _) in device_noise(tuning).items()}
    tuning_phi = sum(tuning_dev.values())

    pump = read_raw(f"{prefix}_pump.raw")
    pump_power = pump["onoise_spectrum"] ** 2
    pump_white = pump_power[np.argmin(np.abs(pump["frequency"] - PUMP_WHITE_AT))]
    pump_flicker = _at(pump["frequency"], np.clip(pump_power - pump_white, 0, None), offsets)
    duty = loop.get("overlap", OVERLAP) * loop["f_ref"]
    pump_current = duty * pump_white + duty ** 2 * pump_flicker

    # Devices ranked by their share of the free-running noise at 1 MHz
    at = int(np.argmin(np.abs(offsets - 1e6)))
    free_running = white_phi + flicker_phi + tuning_phi
    shares = {f"ring {name} (x{len(RING) // 2} stages)": (white_dev[k] + flicker_dev[k])[at]
              for k, name in enumerate(names)}
    shares.update({f"tuning {name}": value[at] for name, value in tuning_dev.items()})
    ranked = sorted(shares.items(), key=lambda item: -item[1])[:10]
    devices = [(name, float(100 * value / free_running[at])) for name, value in ranked]

    try:
        edges, edge_table = edge_run.result()
    except RuntimeError as error:
        raise BudgetError(f"edge jitter: {error}") from None
    finally:
        edge_pool.shutdown()

    # Loop shaping, all at the carrier
    if tuning_fit is not None:
        response = tuning_fit()
        loop.update(fast=response["fast"], lag=response["lag"])
    noise = {"offsets_hz": list(offsets), "ring": list(white_phi + flicker_phi),
             "tuning": list(tuning_phi), "pump": list(pump_current), "edges": edges}
    shaped = shape(noise, loop)

    at_1m = float(np.interp(6.0, np.log10(offsets), l_dbc(free_running)))
    difference = np.log(flicker_phi + 1e-300) - np.log(white_phi)
    crossing = np.nonzero(difference < 0)[0]
    corner = float(offsets[crossing[0]]) if len(crossing) else float("nan")
    scale = 20 * math.log10(OUTPUT_DIV)

    oscillator = {
        "frequency_hz": 1.0 / ring["period"],
        "gamma_rms": ring["gamma_rms"], "gamma_dc": ring["gamma_dc"],
        "qmax_c": ring["qmax"], "node_capacitance_f": ring["capacitance"],
        "swing_v": ring["swing"], "settling_ps": float(np.max(ring["settling"]) * 1e12),
        "l_1mhz_dbc": at_1m, "flicker_corner_hz": corner,
        "free_running_psd": list(l_dbc(free_running) - scale),
        "phases": [float(value) for value in ring["phases"]],
        "sensitivity_rad_per_c": [float(value) for value in ring["steps"]],
        "bias_net": loop["_bias_net"], "duty": duty, "devices": devices, "power_w": ring["power"],
        "ring_l_1mhz_dbc": float(l_dbc(white_phi + flicker_phi)[at]),
        "ring_white_l_1mhz_dbc": float(l_dbc(white_phi)[at]),
        "tuning_l_1mhz_dbc": float(l_dbc(tuning_phi)[at]),
    }
    return {**shaped, "offsets_hz": list(offsets), "oscillator": oscillator, "noise": noise,
            "edges": edge_table, "cpu_s": time.process_time() + _children_cpu() - started}


def shape(noise, loop):
    """Sources and total in ps rms, and the output's phase noise by source
    (dBc/Hz), of estimate's unshaped noise in the loop given.

    noise holds the offsets, the free-running ring, tuning-path and pump
    spectra and the edge jitter by source; loop holds the keys of estimate's
    loop, with temp setting the filter resistors' noise.
    """
    offsets = np.asarray(noise["offsets_hz"], dtype=float)
    ring, tuning, pump = (np.asarray(noise[key], dtype=float) for key in ("ring", "tuning", "pump"))
    if not (len(offsets) == len(ring) == len(tuning) == len(pump) > 1):
        raise BudgetError("noise spectra of different lengths")
    carrier = loop["n"] * loop["f_ref"]
    model = _loop(loop)
    error = np.abs(equations.error_transfer(offsets, model)) ** 2
    from_r1, from_r3 = equations.resistor_transfers(offsets, model)
    kelvin = loop["temp"] + 273.15
    reference_phi = 2 * 10 ** (REF_FLOOR_DBC / 10)
    shaped = {
        "oscillator_ring": error * ring,
        "oscillator_tuning": error * tuning,
        "filter_r1": np.abs(from_r1) ** 2 * 4 * BOLTZMANN * kelvin * loop["r1"],
        "filter_r3": np.abs(from_r3) ** 2 * 4 * BOLTZMANN * kelvin * loop["r3"],
        "pump": np.abs(equations.pump_transfer(offsets, model)) ** 2 * pump,
        "reference": (loop["n"] * np.abs(equations.jitter_transfer(offsets, model))) ** 2
                     * reference_phi,
    }
    edges = noise.get("edges")
    if not edges:
        raise BudgetError("noise holds no edge jitter of the dividers, PFD and buffer")
    transfer = equations.jitter_transfer(offsets, model)
    for name, edge in sorted(edges.items()):
        shaped[name] = edge_phase_noise(offsets, edge, transfer, carrier, loop["f_ref"])
    sources = {name: jitter_seconds(offsets, s_phi, carrier) * 1e12
               for name, s_phi in shaped.items()}
    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    scale = 20 * math.log10(OUTPUT_DIV)
    return {"sources": sources, "rj_ps": total,
            "psd": {name: list(l_dbc(s_phi) - scale) for name, s_phi in shaped.items()}}


def edge_phase_noise(offsets, edge, transfer, carrier, f_ref):
    """S_phi at the carrier (rad^2/Hz) of one source of edge jitter.

    Each event's white time jitter spreads over half its rate, and flicker
    comes as a time density. Reference-side jitter passes as the reference
    does and output-side jitter unshaped. A shared stage is on every output
    edge and on one in rate / f_ref of them also on the feedback edge, so
    the loop adds that share back low-passed, with its correlation.
    """
    offsets = np.asarray(offsets, dtype=float)
    flicker = np.asarray(edge["flicker_s2_per_hz"], dtype=float)
    rate, variance = float(edge["rate_hz"]), float(edge["white_s2"])
    if flicker.shape != offsets.shape or not (rate > 0 and variance >= 0):
        raise BudgetError(f"edge jitter of rate {rate!r} and variance {variance!r} or "
                          f"{len(flicker)} flicker points for {len(offsets)} offsets")
    white = np.where(offsets < rate / 2, 2 * variance / rate, 0.0)
    passed = np.abs(transfer) ** 2
    if edge["entry"] == edge_noise.FEEDBACK:
        white_gain, flicker_gain = passed, passed
    elif edge["entry"] == edge_noise.OUTPUT:
        white_gain, flicker_gain = 1.0, 1.0
    elif edge["entry"] == edge_noise.SHARED:
        white_gain = 1 - 2 * np.real(transfer) + rate / f_ref * passed
        flicker_gain = np.abs(1 - transfer) ** 2
    else:
        raise BudgetError(f"edge jitter enters at {edge['entry']!r}")
    return (2 * np.pi * carrier) ** 2 * (white * white_gain + flicker * flicker_gain)


def linearity(header, netlist, workdir, loop):
    """ISF at half the kick charge against the full one.

    The kicks land at slightly different phases in the two runs, because
    the phase steps add up, so the half-charge ISF is interpolated to the
    full run's phases first. Returns both runs and the worst difference as
    a share of the largest value.
    """
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    loop = dict(loop)
    loop["_bias_net"] = tail_bias_net(subckt_devices(netlist, "vco"))
    vdd = supply(header)
    full = ring_runs(header, netlist, workdir, loop, vdd, KICK_CHARGE, "kicked")
    half = ring_runs(header, netlist, workdir, loop, vdd, KICK_CHARGE / 2, "half")
    order = np.argsort(half["phases"])
    moved = np.interp(full["phases"], half["phases"][order], half["steps"][order], period=1.0)
    worst = float(np.max(np.abs(moved - full["steps"])) / np.max(np.abs(full["steps"])))
    return full, half, worst


def edge_line(edge):
    """One printed line of an edge's figures."""
    return (f"edge {edge['stage']}, {edge['net']} {'rising' if edge['direction'] > 0 else 'falling'}: "
            f"{edge['slope'] / 1e9:.2f} V/ns, {edge['capacitance_f'] * 1e15:.2f} fF, "
            f"window {edge['window'] * 1e12:.1f} ps, "
            f"{math.sqrt(edge['white_a2_per_hz']) * 1e12:.2f} pA/rtHz white, "
            f"{edge['sigma_s'] * 1e15:.2f} fs rms ({edge['source']})")


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


# ----------------------------------------------------------------------------
# Development entry
# ----------------------------------------------------------------------------
SIGNOFF_TEMPS = {"tt": 27, "ss": 125, "ff": -40}
CELLS = ("vco", "bias", "div2", "pfdcp", "pfd", "cp", "lf", "outbuf")
ICP = 50e-6


def kit_header(corner, temp, path):
    try:
        text = points.header_text(corner, temp)
    except (ValueError, FileNotFoundError) as error:
        raise BudgetError(str(error)) from None
    with open(path, "w") as handle:
        handle.write(text + ".option seed=1\n")
    return path


def filter_values(header, workdir):
    """R1, C1, C2, R3 and C3 of ip/lf.spice at the header's corner."""
    groups = {"r1": ("xr1",), "r3": ("xr3",), "c1": ("xc1_",), "c2": ("xc2",), "c3": ("xc3",)}
    elements = []
    inside = False
    for line in _lines(os.path.join(ROOT, "ip", "lf.spice")):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            break
        if inside and words[0].lower().startswith("x"):
            elements.append(words)
    body, probes, owners = [], [], []
    for index, words in enumerate(elements):
        name = words[0].lower()
        group = next((key for key, heads in groups.items()
                      if any(name == head or (head.endswith("_") and name.startswith(head))
                             for head in heads)), None)
        if group is None:
            continue
        model = next(word for word in words if word.startswith("sky130"))
        params = " ".join(word for word in words if "=" in word)
        if "res" in model:
            body.append(f"v{index} a{index} 0 dc 1\nx{index} a{index} 0 0 {model} {params}")
        else:
            body.append(f"v{index} a{index} 0 dc 0 ac 1\nx{index} a{index} 0 {model} {params}")
        probes.append(f"i(v{index})")
        owners.append((group, "res" in model))
    for group in groups:
        if group not in {owner for owner, _ in owners}:
            raise BudgetError(f"ip/lf.spice: no element of {group}")
    deck = os.path.join(workdir, "filter.sp")
    data = os.path.join(workdir, "filter")
    with open(deck, "w") as handle:
        handle.write(f"loop filter elements\n.include {header}\n" + "\n".join(body) + f"""
.control
set num_threads=1
set wr_singlescale
op
wrdata {data}_dc.dat {' '.join(probes)}
ac lin 1 1meg 1meg
wrdata {data}_ac.dat {' '.join(probes)}
.endc
.end
""")
    run(deck, os.path.join(workdir, "filter.log"))
    dc = np.loadtxt(data + "_dc.dat", ndmin=1)
    ac = np.loadtxt(data + "_ac.dat", ndmin=1)
    values = dict.fromkeys(groups, 0.0)
    for k, (group, is_resistor) in enumerate(owners):
        if is_resistor:
            values[group] = 1.0 / abs(dc[1 + k])
        else:
            # ac rows hold frequency, then real and imaginary parts of each probe
            values[group] += abs(ac[1 + 2 * k + 1]) / (2 * np.pi * 1e6)
    values["c3"] += C3_OUTSIDE
    return values


def lock_loop(header, netlist, workdir):
    """Band, vctrl and Kvco (Hz/V) at 800 MHz from the oscillator bench's functions."""
    import osc
    carrier = equations.F_OUT
    band, vctrl = osc.lock_point(carrier, header, netlist, os.path.join(workdir, "lock"))
    step = 0.02
    low = osc.frequency(band, vctrl - step, header, netlist, os.path.join(workdir, "kvco"))
    high = osc.frequency(band, vctrl + step, header, netlist, os.path.join(workdir, "kvco"))
    slope = (high - low) / (2 * step)

    # One more secant step, because the search can leave the ring a few percent off
    vctrl += (carrier - 0.5 * (low + high)) / slope
    return band, vctrl, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter budget at one corner")
    parser.add_argument("--corner", choices=sorted(SIGNOFF_TEMPS), required=True)
    parser.add_argument("--temp", type=float, help="C, the corner's sign-off temperature by default")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--linearity", action="store_true",
                        help="also run the kicks at half charge and compare")
    parser.add_argument("--band", type=int, help="skip the lock search (needs --vctrl and --kvco)")
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--kvco", type=float, help="Hz/V at the carrier")
    parser.add_argument("--icp", type=float, default=ICP, help="pump current, A")
    parser.add_argument("--lag", type=float, default=0.0, help="V-to-I lag, s")
    parser.add_argument("--netlist", help="cells file to use in place of the schematic leaves, "
                        "such as a model bench's with pfdcp extracted")
    args = parser.parse_args(argv)
    temp = args.temp if args.temp is not None else SIGNOFF_TEMPS[args.corner]
    label = f"{args.corner}_{temp:g}C"
    workdir = os.path.abspath(args.workdir or os.path.join("build", "budget", label))
    os.makedirs(workdir, exist_ok=True)

    # ngspice reads the kit's compatibility settings from this folder, as in sign-off
    if "SPICE_USERINIT_DIR" not in os.environ:
        init = os.path.join(workdir, "spice")
        os.makedirs(init, exist_ok=True)
        with open(os.path.join(init, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                         "set ngbehavior=hsa\n")
        os.environ["SPICE_USERINIT_DIR"] = init

    header = kit_header(args.corner, temp, os.path.join(workdir, "header.spice"))
    # The leaves are copied first, so that every run of this call sees one revision.
    netlist = os.path.join(workdir, "cells.spice")
    with open(netlist, "w") as handle:
        if args.netlist:
            with open(args.netlist) as source:
                handle.write(source.read())
        else:
            for cell in CELLS:
                with open(os.path.join(ROOT, "ip", f"{cell}.spice")) as source:
                    handle.write(f"* {cell}\n" + source.read() + "\n")

    filter_loop = filter_values(header, workdir)
    if args.band is None:
        band, vctrl, kvco = lock_loop(header, netlist, workdir)
        print(f"lock point: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    else:
        if args.vctrl is None or args.kvco is None:
            parser.error("--band needs --vctrl and --kvco")
        band, vctrl, kvco = args.band, args.vctrl, args.kvco
    loop = dict(filter_loop, icp=args.icp, kvco=kvco, n=equations.N_DIV, f_ref=equations.F_REF,
                temp=temp, band=band, vctrl=vctrl, lag=args.lag)
    print("loop: " + ", ".join(f"{key} {value:.4g}" for key, value in loop.items()))
    print(f"loop gain {equations.loop_gain(args.icp, loop['r1'], kvco):.3f}, bandwidth "
          f"{equations.bandwidth(_loop(loop)) / 1e6:.2f} MHz")

    result = estimate(header, netlist, workdir, loop)
    ring = result["oscillator"]
    view = netlists.described(netlist) if args.netlist else "schematic"
    print(f"run: {label}, {view}, estimate from simulated sensitivities and device noise")
    print(f"ring_mhz = {ring['frequency_hz'] / 1e6:.2f}")
    print(f"gamma_rms = {ring['gamma_rms']:.4f}")
    print(f"gamma_dc = {ring['gamma_dc']:.4f}")
    print(f"qmax_fc = {ring['qmax_c'] * 1e15:.2f}")
    print(f"kick_settling_ps = {ring['settling_ps']:.4f}")
    print(f"osc_l_1mhz_dbc = {ring['l_1mhz_dbc']:.1f}")
    print(f"osc_flicker_corner_khz = {ring['flicker_corner_hz'] / 1e3:.0f}")
    print(f"ring_l_1mhz_dbc = {ring['ring_l_1mhz_dbc']:.1f}")
    print(f"ring_white_l_1mhz_dbc = {ring['ring_white_l_1mhz_dbc']:.1f}")
    print(f"tuning_l_1mhz_dbc = {ring['tuning_l_1mhz_dbc']:.1f}")
    for name, share in ring["devices"]:
        print(f"device {name}: {share:.1f}% of the free-running noise at 1 MHz")
    for edge in result["edges"]:
        print(edge_line(edge))
    for name, value in result["sources"].items():
        print(f"jitter_{name}_ps = {value:.3f}")
    print(f"rj_ps = {result['rj_ps']:.3f}")
    print(f"budget_cpu_s = {result['cpu_s']:.0f}")

    with open(os.path.join(workdir, "budget.json"), "w") as handle:
        json.dump({"run": label, "loop": {key: value for key, value in loop.items()
                                          if not key.startswith("_")}, **result}, handle, indent=1)

    if args.linearity:
        loop["_bias_net"] = ring["bias_net"]
        full, half, worst = linearity(header, netlist, os.path.join(workdir, "linearity"), loop)
        print(f"linearity: gamma_rms {full['gamma_rms']:.4f} at {KICK_CHARGE * 1e15:g} fC, "
              f"{half['gamma_rms']:.4f} at {KICK_CHARGE * 0.5e15:g} fC")
        print(f"linearity: gamma_dc {full['gamma_dc']:.4f} and {half['gamma_dc']:.4f}")
        print(f"isf_linearity_pct = {100 * worst:.2f}")
    return result


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, ValueError, KeyError, OSError) as error:
        print(f"jitter budget failed: {error}", file=sys.stderr)
        sys.exit(1)
