# ----------------------------------------------------------------------------
# model.py    loop model bench: block figures, model runs, jitter
# ----------------------------------------------------------------------------
import contextlib
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import equations  # noqa: E402
import kitcells   # noqa: E402
import lf_values  # noqa: E402
import measure    # noqa: E402
import netlists   # noqa: E402
import osc        # noqa: E402
import pump       # noqa: E402
import ringstep   # noqa: E402
import vctrl_load  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
TEMPS       = (-40, 27, 125)
LEAK_TEMP   = 125
LEVELS      = (("VL", osc.VL), ("VMID", osc.VMID), ("VH", osc.VH))
CARRIER     = equations.F_OUT
PERIOD      = 1 / equations.F_REF
STANDBY_US  = (1, 10, 100)
RAMP_ENDS   = (-40, 125)                 # the judged ramp starts cold, the second hot
CORNER_JOBS = 8                      # band-run sessions at the corner temperature
OTHER_JOBS  = 3                      # and at the other two
RAMP_RATE   = 20                     # C per ms
KIT_CELLS   = ["clkbuf_1", "clkbuf_2", "clkbuf_4", "buf_1"]
SESSIONS    = "STILLOCK_SPICE_SESSIONS"   # optional cap on ngspice sessions at once

# Filter fit

# PFD flag delay
FLAG_EDGE   = 5e-9
FLAG_LAG    = 1e-9                   # feedback lag, keeps the two edges apart
FLAG_CYCLE  = 3                      # reference edge measured

# Window comparators, vctrl at 2 mV/us through each threshold
HYST_SPAN   = 0.03
HYST_RATE   = 2e3                    # V/s
HYST_START  = 20e-6

# Band step profiles
PROFILE_SETTLED = 0.005                  # share of the change left at the step's end
PROFILE_POINTS  = (101, 201, 401, 801)   # samples tried, coarsest first
PROFILE_ERROR   = 0.01                   # share of the change

# Wake from standby, en low for WAKE_STANDBY at the lock point
WAKE_STANDBY   = 1e-6
WAKE_EDGE      = 100e-12
WAKE_COARSE    = 100e-12              # largest step of the standby session
WAKE_DELAY     = 5e-9                 # en rise in the wake session
WAKE_AFTER     = 200e-9               # wake session after en, top band, scaled to the band
WAKE_TOLERANCE = 0.01
WAKE_FINAL     = 40                   # last cycles that set the final frequency
WAKE_POINTS    = 11                   # points of the model's wake profile
WAKE_SPAN      = 1.5                  # profile end, in wake times


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def temperature_header(header, temp, workdir):
    """The corner's header with this bench's own temperature after it."""
    vdd = osc.supply(header)
    path = os.path.join(workdir, f"header_{temp:+d}.spice".replace("+", "p").replace("-", "m"))
    with open(path, "w") as handle:
        handle.write(f"* corner header at {temp} C\n.include {os.path.abspath(header)}\n"
                     f".temp {temp}\n.param vdd={vdd}\n")
    return path


SESSION_CPU = {}                     # deck path to the CPU seconds of its session
session_gate = contextlib.nullcontext()


def simulate(deck_path, text):
    """Run one deck, return its log. A failed or stopped run raises."""
    with open(deck_path, "w") as handle:
        handle.write(text)
    with session_gate:
        code, stdout, stderr, cpu = simulator().run_timed(["ngspice", "-b", deck_path],
                                                          os.path.dirname(deck_path))
    SESSION_CPU[deck_path] = cpu
    log = stdout + stderr
    with open(deck_path[:-3] + ".log", "w") as handle:
        handle.write(log)
    lowered = log.lower()

    # ngspice falls back from dynamic to true gmin stepping, and an operating
    # point that the second completes has converged.
    if "true gmin stepping completed" in lowered:
        lowered = lowered.replace("warning: dynamic gmin stepping failed", "")
    for hazard in ("timestep too small", "simulation interrupted", "error", "failed",
                   "singular matrix", "no convergence"):
        if hazard in lowered:
            raise BenchError(f"ngspice: '{hazard}' in {deck_path[:-3]}.log")
    if code != 0:
        raise BenchError(f"ngspice exit {code} on {deck_path}")
    return log


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log, names):
    """Values of 'name = number' lines. A missing or repeated name raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{len(found)} values of {name} in the log, expected 1")
        values[name] = float(found[0])
    return values


def deck_head(title, header, netlist, kit, vdd):
    return f"""{title}
.include {header}
.include {netlist}
.include {kit}

vdd     vdd    0 {vdd}
vbench  vbench 0 {vdd}
"""


def pin(name, high, tag=""):
    """A static logic level through a kit buffer."""
    return (f"xpin_{name}{tag} {'vbench' if high else '0'} 0 0 vbench vbench {name}{tag} "
            "sky130_fd_sc_hd__clkbuf_1")


def bias(tag):
    return (f"xbias{tag} vdd ibcp{tag} ibvco{tag} ibcmp{tag} islew{tag} vl{tag} vmid{tag} vh{tag} "
            f"vdd 0 bias")


# ----------------------------------------------------------------------------
# Pump current and filter-node leakage
# ----------------------------------------------------------------------------
# Each pump is held at the window level by a sense source from vset. The
# drawn block's PFD has no static state with one switch on, so its switch
# drives are exposed as ports and held by sources that override the disabled
# PFD's own output stages.
# The leakage copy is the standby state: pump and PFD disabled, oscillator
# stopped, the window comparators on, all fed by their own bias block.
SWITCH_DRIVES = ("up", "upb", "dn", "dnb")


def pump_copy(tag, up, dn):
    lines = [bias(tag),
             f"rvco{tag}  ibvco{tag} vdd 20k", f"rcmp{tag}  ibcmp{tag} vdd 50k",
             f"rslew{tag} islew{tag} vdd 200k",
             pin("pre", False, tag)]
    levels = {"up": up, "upb": not up, "dn": dn, "dnb": not dn}
    lines += [f"vhold_{net}{tag} {net}{tag} {'vdd' if levels[net] else '0'} 0" for net in SWITCH_DRIVES]
    lines += [f"xpfdcp{tag} 0 0 0 vbench pre{tag} vmid{tag} ibcp{tag} vcp{tag} rf{tag} ff{tag} vdd 0 "
             + " ".join(f"{net}{tag}" for net in SWITCH_DRIVES) + " pfdcp_exposed",
             f"vam{tag} vset vcp{tag} 0"]
    return "\n".join(lines)


def leak_copy():
    tag = "_leak"
    lines = [bias(tag),
             pin("ref", False, tag), pin("fb", False, tag), pin("en", False, tag),
             pin("pre", False, tag),
             pin("b0", False, tag), pin("b1", False, tag), pin("b2", False, tag),
             pin("bf", False, tag), pin("ven", False, tag),
             f"xpfdcp{tag} ref{tag} fb{tag} en{tag} en{tag} pre{tag} vmid{tag} ibcp{tag} vcp{tag} "
             f"rf{tag} ff{tag} vdd 0 pfdcp",
             f"xlf{tag} vcp{tag} vctrl{tag} 0 lf",
             f"xvco{tag} vctrl{tag} b0{tag} b1{tag} b2{tag} bf{tag} ven{tag} ibvco{tag} islew{tag} "
             f"clk{tag} vdd 0 vco",
             f"xwin{tag} vctrl{tag} vl{tag} vh{tag} ibcmp{tag} vdd hi{tag} lo{tag} vdd 0 vwin",
             f"vam{tag} vset vcp{tag} 0"]
    return "\n".join(lines)


def pump_deck(header, netlist, exposed, kit, vdd, leak):
    steps = []
    for name, fraction in LEVELS:
        label = name.lower()
        steps += [f"alter vset dc = {fraction * vdd:.6g}", "op",
                  f"let src_{label} = -i(vam_src)", f"let snk_{label} = i(vam_snk)",
                  f"print src_{label} snk_{label}"]
        if leak:
            steps += [f"let leak_{label} = -i(vam_leak)", f"print leak_{label}"]
    return f"""{deck_head("model bench, pump current and leakage", header, netlist, kit, vdd)}
.include {exposed}
vset    vset   0 dc {0.5 * vdd:.6g}

{pump_copy("_src", True, False)}

{pump_copy("_snk", False, True)}

{leak_copy() if leak else ""}

.control
set num_threads=1
{chr(10).join(steps)}
quit
.endc
.end
"""


def pump_figures(header, netlist, kit, workdir, vdd, leak=False):
    """Source and sink current in A at each level, and the leakage when asked."""
    tag = os.path.basename(header)[:-6]
    try:
        exposed = netlists.expose(netlist, "pfdcp", SWITCH_DRIVES,
                                  os.path.join(workdir, f"pfdcp_exposed_{tag}.spice"))
    except (OSError, ValueError) as error:
        raise BenchError(f"pump: {error}") from None
    log = simulate(os.path.join(workdir, f"pump_{tag}.sp"),
                   pump_deck(header, netlist, exposed, kit, vdd, leak))
    names = [f"{kind}_{name.lower()}" for name, _ in LEVELS
             for kind in (("src", "snk", "leak") if leak else ("src", "snk"))]
    values = printed(log, names)
    figures = {name: {"source": values[f"src_{name.lower()}"], "sink": values[f"snk_{name.lower()}"]}
               for name, _ in LEVELS}
    for name, currents in figures.items():
        for kind, value in currents.items():
            if not 10e-6 < value < 200e-6:
                raise BenchError(f"pump {kind} at {name}: {value * 1e6:.2f} uA is not a pump current")
        if leak:
            currents["leak"] = values[f"leak_{name.lower()}"]
    return figures


def pump_mean(currents):
    return 0.5 * (currents["source"] + currents["sink"])


def mismatch(currents):
    return (currents["sink"] - currents["source"]) / pump_mean(currents)


def worst_leak(figures):
    """The leakage of largest size over the window levels, with its sign."""
    values = [figures[name]["leak"] for name, _ in LEVELS]
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Pump charge against skew near lock
# ----------------------------------------------------------------------------
# The pump bench's runs at each window level: a three-point sweep finds the
# zero-charge skew, and one transient steps the skew through it. Near lock
# both switches conduct together, so the charge per unit of skew there, not
# the DC current, is the phase detector's gain.

def pump_curve(header, netlist, kit, workdir, vdd, name, fraction):
    """The pump bench's charge_curve figures at one window level."""
    folder = os.path.join(workdir, "curve")
    os.makedirs(folder, exist_ok=True)
    context = dict(header=os.path.abspath(header), netlist=os.path.abspath(netlist), folder=folder,
                   vdd=vdd, kitcells=os.path.abspath(kit),
                   includes=pump.missing_blocks(netlist, ("pfdcp", "bias", "lf")))
    tag = os.path.basename(header)[:-6]
    point = f"{name.lower()}_{tag[len('header_'):] if tag.startswith('header_') else tag}"

    # The pump bench ends the process on a failed run, so its exit becomes
    # this bench's error; its reason is on stderr.
    try:
        zero_skew, _, delay = pump.lock_point(point, fraction, context, nominal=False)
        return pump.charge_curve(point, fraction, context, zero_skew - delay)
    except SystemExit:
        raise BenchError(f"pump curve at {name} in {folder}: the pump bench stopped") from None


def pump_gain(figures, level):
    """Phase detector gain of the loop at a level, A: the slope at the
    zero-charge skew, or the DC current of figures without a curve."""
    curve = figures.get("curve", {}).get(level)
    return curve["slope_zero"] if curve else pump_mean(figures["pump"][level])


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------
# The lf cell is driven at vcp with vctrl open. v(nzero) / v(vcp) gives R1 C1
# and v(vctrl) / v(vcp) gives R3 C3, after which the input admittance is
# linear in C1, C2 and C3. The oscillator and comparator inputs that load
# vctrl depend on the lock point, so they are added to C3 once the band
# curves are known (add_vctrl_load). Until then the figures hold no C3.

def fit_filter(f, admittance, to_zero, to_vctrl):
    """R1, C1, C2, R3, C3 of the filter from its input admittance and node ratios."""
    try:
        return lf_values.fit(f, admittance, to_zero, to_vctrl)
    except lf_values.FilterError as error:
        raise BenchError(str(error)) from None


def filter_figures(header, netlist, kit, workdir, vdd):
    """Filter values of the lf cell alone, its C3 as c3_cell."""
    tag = os.path.basename(header)[:-6]
    try:
        values = lf_values.cell_values(header, netlist, os.path.join(workdir, f"filter_{tag}"), vdd)
    except lf_values.FilterError as error:
        raise BenchError(str(error)) from None
    values["c3_cell"] = values.pop("c3")
    return values


def add_vctrl_load(figures, load):
    """C3 of the loop: the cell's own and load, the inputs on vctrl, in F."""
    values = figures["filter"]
    if not (isinstance(load, float) and math.isfinite(load) and 0 < load <= 2 * vctrl_load.LARGEST):
        raise BenchError(f"vctrl load {load!r} F")
    values["c3"] = values["c3_cell"] + load
    values["load"] = load
    return figures


def vctrl_inputs(header, netlist, workdir, vdd, curves):
    """Oscillator and window inputs on vctrl at the lock point of these curves."""
    band, vctrl, _ = lock_gain(curves, vdd)
    folder = os.path.join(workdir, "load")
    try:
        ring = vctrl_load.ring_input(header, netlist, folder, band, vctrl, vdd)
        window = vctrl_load.window_input(header, netlist, folder, vdd, vctrl)
    except vctrl_load.LoadError as error:
        raise BenchError(str(error)) from None
    return {"band": band, "vctrl": vctrl, "ring": ring, "window": window}


# ----------------------------------------------------------------------------
# PFD flag delay and window hysteresis
# ----------------------------------------------------------------------------

def flag_deck(header, netlist, kit, vdd):
    stop = FLAG_EDGE + (FLAG_CYCLE - 0.5) * PERIOD
    half = 0.5 * vdd
    ref_clock = netlists.inner_net(netlist, "xpfdcp", "xpfd", "ref_dck")
    fb_clock = netlists.inner_net(netlist, "xpfdcp", "xpfd", "fb_dck")
    return f"""{deck_head("model bench, PFD flag delay", header, netlist, kit, vdd)}
vref_src ref_src 0 pulse(0 {vdd} {FLAG_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
vfb_src  fb_src  0 pulse(0 {vdd} {FLAG_EDGE + FLAG_LAG} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
ven_src  en_src  0 pwl(0 0 2n 0 2.05n {vdd})
xref_drv ref_src 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_2
xfb_drv  fb_src  0 0 vbench vbench fb  sky130_fd_sc_hd__clkbuf_4
xen_drv  en_src  0 0 vbench vbench en  sky130_fd_sc_hd__buf_1
cw_ref   ref     0 15f
cw_fb    fb      0 25f

{bias("")}
rvco     ibvco   vdd 20k
rcmp     ibcmp   vdd 50k
rslew    islew   vdd 200k
vvcp     vcp     0 {half}
xpfdcp ref fb en vbench 0 vmid ibcp vcp ref_fast fb_fast vdd 0 pfdcp
cl_reffast ref_fast 0 13f
cl_fbfast  fb_fast  0 13f

.options method=trap
.control
set num_threads=1
tran 5p {stop:.6g} 0 20p
meas tran t_ref trig v(ref) val={half} rise={FLAG_CYCLE} targ v({ref_clock}) val={half} rise={FLAG_CYCLE}
meas tran t_fb  trig v(fb)  val={half} rise={FLAG_CYCLE} targ v({fb_clock})  val={half} rise={FLAG_CYCLE}
quit
.endc
.end
"""


def flag_delay(header, netlist, kit, workdir, vdd):
    """Flag delays of the reference and feedback sides, s."""
    tag = os.path.basename(header)[:-6]
    log = simulate(os.path.join(workdir, f"flag_{tag}.sp"), flag_deck(header, netlist, kit, vdd))
    values = printed(log, ["t_ref", "t_fb"])
    for name, value in values.items():
        if not 1e-9 < value < PERIOD / 2:
            raise BenchError(f"flag delay {name} = {value * 1e9:.3f} ns")
    return values


def hysteresis_wave(vdd):
    """PWL points of vctrl up and down through VH, then down and up through VL."""
    ramp = 2 * HYST_SPAN / HYST_RATE
    high, low = osc.VH * vdd, osc.VL * vdd
    points = [(0, high - HYST_SPAN), (HYST_START, high - HYST_SPAN)]
    t = HYST_START
    for level in (high + HYST_SPAN, high - HYST_SPAN):
        t += ramp
        points.append((t, level))
    t += 5e-6
    points.append((t, low + HYST_SPAN))
    t += 5e-6
    points.append((t, low + HYST_SPAN))
    for level in (low - HYST_SPAN, low + HYST_SPAN):
        t += ramp
        points.append((t, level))
    return points


def hysteresis_deck(header, netlist, kit, vdd):
    points = hysteresis_wave(vdd)
    wave = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    half = 0.5 * vdd
    start = HYST_START
    return f"""{deck_head("model bench, window comparator hysteresis", header, netlist, kit, vdd)}
{bias("")}
rcp     ibcp    vdd 20k
rvco    ibvco   vdd 20k
rslew   islew   vdd 200k
vvctrl  vctrl   0 pwl({wave})
xwin    vctrl vl vh ibcmp vdd hi lo vdd 0 vwin
cwhi    hi      0 20f
cwlo    lo      0 20f

.options method=trap
.control
set num_threads=1
tran 20n {points[-1][0]:.6g} 0 50n
meas tran hi_up find v(vctrl) when v(hi)={half} rise=1 td={start}
meas tran hi_dn find v(vctrl) when v(hi)={half} fall=1 td={start}
meas tran lo_dn find v(vctrl) when v(lo)={half} rise=1 td={start}
meas tran lo_up find v(vctrl) when v(lo)={half} fall=1 td={start}
meas tran vh_level avg v(vh) from={start} to={points[3][0]:.6g}
meas tran vl_level avg v(vl) from={points[4][0]:.6g} to={points[-1][0]:.6g}
quit
.endc
.end
"""


def hysteresis(header, netlist, kit, workdir, vdd):
    """Hysteresis of the hi and lo comparators, V."""
    tag = os.path.basename(header)[:-6]
    log = simulate(os.path.join(workdir, f"hyst_{tag}.sp"), hysteresis_deck(header, netlist, kit, vdd))
    values = printed(log, ["hi_up", "hi_dn", "lo_dn", "lo_up", "vh_level", "vl_level"])
    return {"hi": values["hi_up"] - values["hi_dn"], "lo": values["lo_up"] - values["lo_dn"],
            "hi_offset": 0.5 * (values["hi_up"] + values["hi_dn"]) - values["vh_level"],
            "lo_offset": 0.5 * (values["lo_up"] + values["lo_dn"]) - values["vl_level"]}


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def carrier_gains(curves, vdd, carrier=CARRIER):
    """{band: [Kvco at the carrier at VL, VMID, VH]} for bands that hold the carrier.

    A band holds the carrier when its VL to VH range covers it. The slope is
    that of the parabola through the band's three levels, scaled to the
    carrier by the frequency at each level.
    """
    levels = np.array([fraction for _, fraction in LEVELS]) * vdd
    found = {}
    for band, freqs in sorted(curves.items()):
        freqs = np.asarray(freqs[:3], dtype=float)
        if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
            raise BenchError(f"band {band}: curve {freqs}")
        if not freqs[0] <= carrier <= freqs[2]:
            continue
        slope = np.polyder(np.polyfit(levels, freqs, 2))
        found[band] = [equations.kvco_at_carrier(freq, np.polyval(slope, level), carrier)
                       for level, freq in zip(levels, freqs)]
    return found


def step_profile(t, track, start):
    """Share of the change of track at even times after start, to the step's end.

    The share may leave 0 to 1 on the way, where a half-on switch runs the
    ring past either band. The step has ended once the track stays within
    PROFILE_SETTLED of the change from its last value. The sampling is the
    coarsest of PROFILE_POINTS that follows the track within PROFILE_ERROR
    of the change. Returns {"dt": seconds, "shares": [...]}.
    """
    t, track = np.asarray(t, dtype=float), np.asarray(track, dtype=float)
    if len(t) < 3 or len(t) != len(track) or not np.all(np.isfinite(track)) \
            or np.any(np.diff(t) <= 0):
        raise BenchError("step profile: bad track")
    change = track[-1] - track[0]
    if change == 0:
        raise BenchError("step profile: no change")
    if not t[0] <= start < t[-1]:
        raise BenchError("step profile: code change outside the track")
    share = (track - track[0]) / change
    if np.any(np.abs(share[t <= start]) > PROFILE_SETTLED):
        raise BenchError("step profile: the track moves before the code change")
    outside = np.nonzero(np.abs(share - 1) > PROFILE_SETTLED)[0]
    if outside[-1] + 1 >= len(t):
        raise BenchError("step profile: the step has not ended at the end of the track")
    span = t[outside[-1] + 1] - start
    inside = (t >= start) & (t <= start + span)
    for points in PROFILE_POINTS:
        times = start + np.linspace(0.0, span, points)
        shares = np.interp(times, t, share)
        error = np.max(np.abs(np.interp(t[inside], times, shares) - share[inside]))
        if error <= PROFILE_ERROR:
            return {"dt": float(span / (points - 1)), "shares": [float(value) for value in shares]}
    raise BenchError(f"step profile: {PROFILE_POINTS[-1]} points follow the track only within "
                     f"{error * 100:.1f}% of the change")


def profile_time(profile, share):
    """First time at which a profile's share reaches share (a rising crossing)."""
    shares = np.asarray(profile["shares"])
    times = profile["dt"] * np.arange(len(shares))
    edges = measure.crossings(times, shares, share, +1)
    if len(edges) == 0:
        raise BenchError(f"step profile: no {share * 100:.0f}% crossing")
    return float(edges[0])


def step_profiles(curves, header, netlist, workdir, vdd, table):
    """Profiles of the fastest tracking step and of the band_fast step, up and down.

    table is the record of osc.driver_table, the switch gates against time.
    It is mapped to frequency through the band runs' forced gate levels, as
    osc does for its 10 to 90% times, and the fastest tracking step of
    each direction is the one with the shortest 10 to 90% time.
    """
    slow, fast = osc.band_steps(curves, header, netlist, workdir, table)
    tracks = osc.step_tracks(curves, vdd, table)
    profiles = {"slow": {}, "slow_code": {}, "fast": {}, "slow_10_90": slow, "fast_10_90": fast}
    for direction in osc.DIRECTIONS:
        code = min(osc.STEP_CODES, key=lambda code: slow[(code, direction)])
        profiles["slow_code"][direction] = code
        profiles["slow"][direction] = step_profile(table["time"], tracks[(code, False, direction)],
                                                   osc.STEP_DELAY)
        profiles["fast"][direction] = step_profile(table["time"],
                                                   tracks[(osc.FAST_CODE, True, direction)],
                                                   osc.STEP_DELAY)
    return profiles


# ----------------------------------------------------------------------------
# Wake from standby
# ----------------------------------------------------------------------------
# The ring stops at the lock point and stays in standby for WAKE_STANDBY, a
# transient with coarse steps because nothing oscillates. A second session
# starts from its end, with every inner net of the vco set to its value
# there, and raises en. The held filter and the open units' switch nodes
# keep charge through standby, so a start from the standby operating point
# would read them wrong. The period is read edge by edge, and the wake ends
# where the ring enters the tolerance for good.
def inner_nets(netlist, cell):
    """Nets of a subcircuit that are not its ports, in the order met."""
    ports, nets, inside = [], [], False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if not inside and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                ports, inside = words[2:], True
            elif inside and words[0].lower() == ".ends":
                return nets
            elif inside and words[0][0].lower() in "xcrm":
                count = {"c": 2, "r": 2, "m": 4}.get(words[0][0].lower(), len(words))
                for word in words[1:1 + count]:
                    if "=" in word or word.startswith("sky130_"):
                        break
                    if word not in ports and word not in nets:
                        nets.append(word)
    raise BenchError(f"{netlist}: no whole subcircuit {cell}")


def wake_pins(band, vctrl, vdd, wave):
    bits = [(band >> bit) & 1 for bit in range(3)]
    pins = "\n".join(f"vband{bit}   pb{bit}  0 dc {bits[bit] * vdd}\n"
                     f"rband{bit}   pb{bit}  band{bit}  {osc.DRIVE}" for bit in range(3))
    return f"""vdd      vdd   0 {{vdd}}
{pins}
rfast    band_fast 0   {osc.DRIVE}
ven      pen   0 pwl({wave})
ren      pen   en      {osc.DRIVE}
vhold    vsrc  0 {vctrl:.6g}
rsource  vsrc  vctrl   {ringstep.SOURCE_R:.6g}
csource  vctrl 0       {ringstep.SOURCE_C:.6g}

{osc.RING_BLOCK}"""


def standby_deck(header, netlist, band, vctrl, vdd, nets, data):
    falls = ringstep.step_time(band)
    stop = falls + WAKE_STANDBY
    wave = f"0 {vdd} {falls:.6g} {vdd} {falls + WAKE_EDGE:.6g} 0"
    probes = " ".join(f"v(xvco.{net})" for net in nets)
    return f"""model bench, ring standby before a wake
.include {header}
.include {netlist}

{wake_pins(band, vctrl, vdd, wave)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran 1p {stop:.6g} {stop - 4 * WAKE_COARSE:.6g} {WAKE_COARSE:.4g}
wrdata {data} {probes}
quit
.endc
.end
"""


def wake_deck(header, netlist, band, vctrl, vdd, held, data):
    """held maps each inner net of the vco to its value at the end of standby."""
    rises = WAKE_DELAY
    stop = rises + WAKE_AFTER * osc.scale(band)
    step = osc.scale(band) / (osc.STEPS * osc.TOP_HZ)
    wave = f"0 0 {rises:.6g} 0 {rises + WAKE_EDGE:.6g} {vdd}"
    start = "\n".join(f".ic v(xvco.{net})={value:.6g}" for net, value in held.items())
    return f"""model bench, ring wake from standby
.include {header}
.include {netlist}

{wake_pins(band, vctrl, vdd, wave)}
{start}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(xvco.vg) v(xvco.vbn)
tran 1p {stop:.6g} 0 {step:.4g}
wrdata {data} v(clk) v(en) v(xvco.vg) v(xvco.vbn)
quit
.endc
.end
"""


def wake_profile(t, clk, en, vdd):
    """Wake of the ring from its clock and enable traces.

    Returns the time after en at which the ring stays within WAKE_TOLERANCE
    of its final frequency, the first edge, the final frequency, and the
    period-by-period frequency against time after en.
    """
    t, clk, en = (np.asarray(x, dtype=float) for x in (t, clk, en))
    rises = measure.crossings(t, en, vdd / 2, +1)
    if len(rises) != 1:
        raise BenchError(f"wake: {len(rises)} rising enable edges")
    start = float(rises[0])
    after = measure.crossings(t, clk, vdd / 2, +1) - start
    after = after[after > 0]
    if len(after) < WAKE_FINAL + 10:
        raise BenchError(f"wake: {len(after)} ring edges after en")
    freq = 1 / np.diff(after)
    middle = 0.5 * (after[1:] + after[:-1])
    final = float(np.mean(freq[-WAKE_FINAL:]))
    half = WAKE_FINAL // 2
    drift = (np.mean(freq[-half:]) - np.mean(freq[-WAKE_FINAL:-half])) / final
    if abs(drift) > WAKE_TOLERANCE / 5:
        raise BenchError(f"wake: the ring is still moving, {drift:+.2%} over its last "
                         f"{WAKE_FINAL} cycles")
    outside = np.flatnonzero(np.abs(freq / final - 1) > WAKE_TOLERANCE)
    if len(outside) and outside[-1] >= len(freq) - WAKE_FINAL:
        raise BenchError(f"wake: the ring is still {freq[outside[-1]] / final - 1:+.2%} off "
                         "in its last cycles")
    settled = float(after[outside[-1] + 1]) if len(outside) else float(after[0])
    return {"wake": settled, "first": float(after[0]), "final": final,
            "time": middle, "ratio": freq / final}


def wake_points(profile):
    """WAKE_POINTS times after en and the ring's frequency there, relative to
    its final frequency, for the model.

    The points run evenly from the first edge to WAKE_SPAN times the wake,
    and the first holds the first cycle's frequency.
    """
    first, end = profile["first"], WAKE_SPAN * profile["wake"]
    if not end > first:
        raise BenchError(f"wake at {profile['wake'] * 1e9:.1f} ns, first edge "
                         f"at {first * 1e9:.1f} ns")
    times = first + (end - first) * np.arange(WAKE_POINTS) / (WAKE_POINTS - 1)
    ratios = np.interp(times, profile["time"], profile["ratio"])
    return [float(value) for value in times], [float(value) for value in ratios]


def ring_wake(header, netlist, workdir, vdd, curves):
    """Wake at the lock point of these curves: band, vctrl and profile."""
    band, vctrl, _ = lock_gain(curves, vdd)
    os.makedirs(workdir, exist_ok=True)
    point = f"b{band}_{vctrl:.4f}".replace(".", "p")
    nets = inner_nets(netlist, "vco")
    data = os.path.join(workdir, f"standby_{point}.dat")
    if os.path.exists(data):
        os.remove(data)
    decks = [os.path.join(workdir, f"standby_{point}.sp"), os.path.join(workdir, f"wake_{point}.sp")]
    simulate(decks[0], standby_deck(header, netlist, band, vctrl, vdd, nets, data))
    columns = [f"v(xvco.{net})" for net in nets]
    table = measure.read_table(data, columns)
    held = {net: float(table[column][-1]) for net, column in zip(nets, columns)}

    data = os.path.join(workdir, f"wake_{point}.dat")
    if os.path.exists(data):
        os.remove(data)
    simulate(decks[1], wake_deck(header, netlist, band, vctrl, vdd, held, data))
    table = measure.read_table(data, ["v(clk)", "v(en)", "v(xvco.vg)", "v(xvco.vbn)"])
    stop = WAKE_DELAY + WAKE_AFTER * osc.scale(band)
    if table["time"][-1] < 0.999 * stop:
        raise BenchError(f"wake_{point}: transient stopped at {table['time'][-1]:.3g} s")
    profile = wake_profile(table["time"], table["v(clk)"], table["v(en)"], vdd)
    profile["times"], profile["ratios"] = wake_points(profile)

    # Bias nets at en and at the end, for the record
    at = np.searchsorted(table["time"], WAKE_DELAY)
    profile["nets"] = {name: (float(table[f"v(xvco.{name})"][at]), float(table[f"v(xvco.{name})"][-1]))
                       for name in ("vg", "vbn")}
    profile.update(band=band, vctrl=vctrl, held=held, cpu=sum(SESSION_CPU[deck] for deck in decks))
    return profile


# ----------------------------------------------------------------------------
# Block figures at one temperature
# ----------------------------------------------------------------------------

def blocks(header, netlist, kit, workdir, vdd, leak=False):
    """Pump, filter, flag delay, hysteresis and the pump's charge curves at
    the header's temperature.

    The three curves run one after the other in a single session beside the
    other decks. Run side by side in every model bench of the faults check
    they took the machine out of memory.
    """
    def curves():
        return {name: pump_curve(header, netlist, kit, workdir, vdd, name, fraction)
                for name, fraction in LEVELS}

    with ThreadPoolExecutor(max_workers=1) as pool:
        curve_job = pool.submit(curves)
        figures = {"pump": pump_figures(header, netlist, kit, workdir, vdd, leak),
                   "filter": filter_figures(header, netlist, kit, workdir, vdd),
                   "flag": flag_delay(header, netlist, kit, workdir, vdd),
                   "hyst": hysteresis(header, netlist, kit, workdir, vdd)}
        figures["curve"] = curve_job.result()
    return figures


def measure_temperature(header, netlist, kit, workdir, vdd, temp, leak=False, jobs=1):
    """Header, block figures, band curves and step profiles at one temperature.

    The block runs and the switch-driver run go beside the band runs, which
    take jobs ngspice sessions of their own. The inputs on vctrl are read at
    the lock point of the band curves and added to the filter's C3.
    """
    folder = os.path.join(workdir, f"t{temp:+d}")
    oscdir = os.path.join(folder, "osc")
    os.makedirs(oscdir, exist_ok=True)
    theader = temperature_header(header, temp, folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        driver = pool.submit(osc.driver_table, theader, netlist, oscdir)
        block_figures = pool.submit(blocks, theader, netlist, kit, folder, vdd, leak)
        curves = osc.band_curves(theader, netlist, oscdir, gates=osc.gate_plan(vdd), jobs=jobs)
        inputs = vctrl_inputs(theader, netlist, folder, vdd, curves)
        figures, table = block_figures.result(), driver.result()
    figures["inputs"] = inputs
    add_vctrl_load(figures, inputs["ring"] + inputs["window"])
    steps = step_profiles(curves, theader, netlist, oscdir, vdd, table)
    return theader, figures, curves, steps


def loop_at(figures, level, kvco, tuning=None, dc=False):
    """The loop at a level, on the pump's slope at lock or, with dc, on its DC current."""
    values = figures["filter"]
    tuning = tuning or {}
    icp = pump_mean(figures["pump"][level]) if dc else pump_gain(figures, level)
    return equations.Loop(icp, values["r1"], values["c1"],
                          values["c2"], values["r3"], values["c3"], kvco,
                          fast=tuning.get("fast", 0.0), lag=tuning.get("lag", 0.0))


def tuning_response(header, netlist, workdir, vdd, curves):
    """The ring's answer to a control step at the lock point: band, vctrl, fast part and lag."""
    band, vctrl, _ = lock_gain(curves, vdd)
    fit = ringstep.ring_step(header, netlist, os.path.join(workdir, "ringstep"), band, vctrl)
    fast, lag = fit["fast_ratio"], fit["tau_s"]
    if not (math.isfinite(fast) and fast >= 0 and math.isfinite(lag) and lag >= 0):
        raise BenchError(f"ring step at band {band}, {vctrl:.4f} V: fast part {fast!r}, lag {lag!r}")
    return {"band": band, "vctrl": vctrl, "fast": fast, "lag": lag,
            "gain": fit["gain_hz_per_v"]}


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def parameter_lines(vdd, by_temp, bands=None, leak=None, steps=None, wakes=None):
    """Records of the model's parameter file.

    by_temp maps a temperature to its block figures, bands maps (band, temp)
    to the frequencies at VL, VMID and VH, steps maps a temperature to its
    step profiles, and wakes a temperature to its ring wake. Block figures
    with pump curves give a pump_curve record a level, each point the skew
    from the zero-charge skew and the cycle's charge.
    """
    lines = [f"vdd      {vdd:.6g}",
             "window   " + " ".join(f"{fraction * vdd:.6g}" for _, fraction in LEVELS)]
    temps = sorted(by_temp)
    middle = temps[len(temps) // 2]
    lines.append(f"mismatch {mismatch(by_temp[middle]['pump']['VMID']):.6g}")
    lines.append("hyst     %.6g" % min(min(by_temp[temp]["hyst"]["hi"], by_temp[temp]["hyst"]["lo"])
                                    for temp in temps))
    if leak is not None:
        lines.append(f"leak     {leak:.6g}")
    for temp in temps:
        figures = by_temp[temp]
        values = figures["filter"]
        lines.append(f"icp      {temp} {pump_mean(figures['pump']['VMID']):.6g}")
        lines.append(f"filter   {temp} " + " ".join(f"{values[key]:.6g}"
                                                    for key in ("r1", "c1", "c2", "r3", "c3")))
        lines.append(f"t_flag   {temp} {min(figures['flag'].values()):.6g}")
        for name, fraction in LEVELS:
            curve = figures.get("curve", {}).get(name)
            if curve:
                lines.append(f"pump_curve {temp} {fraction * vdd:.6g} " + " ".join(
                    f"{skew - curve['zero']:.6g}:{charge:.6g}"
                    for skew, charge in zip(curve["skews"], curve["charges"])))
    for (band, temp), freqs in sorted((bands or {}).items()):
        lines.append(f"band     {band} {temp} " + " ".join(f"{value:.6g}" for value in freqs[:3]))
    for temp, profiles in sorted((steps or {}).items()):
        for kind in ("slow", "fast"):
            for direction in osc.DIRECTIONS:
                profile = profiles[kind][direction]
                lines.append(f"band_step {kind} {direction} {temp} {profile['dt']:.6g} "
                             + " ".join(f"{value:.5g}" for value in profile["shares"]))
    for temp, wake in sorted((wakes or {}).items()):
        lines.append(f"wake_time {temp} " + " ".join(f"{value:.6g}" for value in wake["times"]))
        lines.append(f"wake_ratio {temp} " + " ".join(f"{value:.6g}" for value in wake["ratios"]))
    return lines


def write_parameters(path, lines):
    with open(path, "w") as handle:
        handle.write("# stillock loop model parameters, SI units\n")
        handle.write("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Model and jitter budget
# ----------------------------------------------------------------------------

def simulator():
    try:
        import sim
    except ImportError as error:
        raise BenchError(f"model/sim.py cannot be imported ({error})") from None
    return sim


def scenario(params, name, options, workdir, expected):
    """One model run. Every run shares one folder, so the model is built once,
    and its log is kept under the run's own name (model_NAME_OPTIONS.log)."""
    folder = os.path.join(workdir, "model")
    os.makedirs(folder, exist_ok=True)
    try:
        result = simulator().run_scenario(params, name, options, folder)
    except RuntimeError as error:
        raise BenchError(f"model {name} {options}: {error}") from None
    for key in expected:
        value = result.get(key) if isinstance(result, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"model {name}: no figure {key} in {result!r}")
    return result


def lock_gain(curves, vdd, carrier=CARRIER):
    """(band, vctrl, Kvco) of the band that holds the carrier nearest VMID."""
    levels = [fraction * vdd for _, fraction in LEVELS]
    band, vctrl = osc.nearest_band(carrier, levels, curves)
    fit = np.polyfit(levels, curves[band][:3], 2)
    return band, vctrl, equations.kvco_at_carrier(np.polyval(fit, vctrl),
                                                  np.polyval(np.polyder(fit), vctrl), carrier)


def jitter(header, netlist, workdir, vdd, temp, figures, curves, response):
    """Jitter budget at the lock point of this temperature: sources and total, ps.

    response is the future of this temperature's tuning_response.
    """
    try:
        import budget
        estimate = budget.estimate
    except (ImportError, AttributeError) as error:
        raise BenchError(f"the jitter budget cannot be run ({error})") from None
    band, vctrl, kvco = lock_gain(curves, vdd)
    values = figures["filter"]
    loop = {key: values[key] for key in ("r1", "c1", "c2", "r3", "c3")}
    loop.update(icp=pump_gain(figures, "VMID"), kvco=kvco, n=equations.N_DIV,
                f_ref=equations.F_REF, temp=temp, band=band, vctrl=vctrl)
    folder = os.path.join(workdir, "budget")
    os.makedirs(folder, exist_ok=True)
    try:
        # The ring and noise runs go beside the ring step fit, whose fast
        # part and lag the loop shaping takes at the end
        result = estimate(header, netlist, folder, loop, tuning_fit=response.result)
    except RuntimeError as error:
        raise BenchError(f"jitter budget: {error}") from None
    total = result.get("rj_ps") if isinstance(result, dict) else None
    if not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise BenchError(f"jitter budget gave no total: {result!r}")
    return band, vctrl, kvco, result


def jitter_points(result, by_temp, curves_by_temp, tunings, vdd, dc=False):
    """The budget's noise shaped by the loop at every point of the corner.

    The ring, tuning-path and pump noise are those of the lock point at the
    corner's own temperature. Each point takes its own pump gain, filter
    values, Kvco, lag and temperature, the gain being the slope at lock or,
    with dc, the DC current. Returns (temp, band, level, loop gain, shaped)
    for each point, in the order of the bandwidth lines.
    """
    import budget
    found = []
    for temp in TEMPS:
        for band, kvcos in carrier_gains(curves_by_temp[temp], vdd).items():
            for (name, _), kvco in zip(LEVELS, kvcos):
                loop = loop_at(by_temp[temp], name, kvco, tunings[temp], dc)
                values = {"icp": loop.icp, "r1": loop.r1, "c1": loop.c1, "c2": loop.c2,
                          "r3": loop.r3, "c3": loop.c3, "kvco": kvco, "n": equations.N_DIV,
                          "f_ref": equations.F_REF, "temp": temp, "fast": loop.fast,
                          "lag": loop.lag}
                try:
                    shaped = budget.shape(result["noise"], values)
                except (RuntimeError, KeyError) as error:
                    raise BenchError(f"jitter budget at band {band}, {name}, {temp} C: {error}") from None
                found.append((temp, band, name, equations.loop_gain(loop.icp, loop.r1, kvco), shaped))
    if not found:
        raise BenchError("jitter budget: no point holds the carrier")
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cap_sessions(count):
    """Hold the bench's threads to count ngspice sessions at once.

    Every reading comes from a session of its own, so a cap changes the wall
    time and nothing else. It serves machines that other runs share.
    """
    global session_gate
    gate = threading.BoundedSemaphore(count)
    session_gate = gate
    plain = subprocess.run

    def run(command, *args, **kwargs):
        if command and os.path.basename(str(command[0])) == "ngspice":
            with gate:
                return plain(command, *args, **kwargs)
        return plain(command, *args, **kwargs)

    subprocess.run = run


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    os.makedirs(workdir, exist_ok=True)
    vdd = osc.supply(header)
    kit = kitcells.extract(KIT_CELLS, os.path.join(workdir, "kit.spice"))
    started, began = cpu_seconds(), time.monotonic()
    if os.environ.get(SESSIONS):
        cap_sessions(int(os.environ[SESSIONS]))

    # Blocks and oscillator at each temperature, the corner's own first
    own = int(round(float(os.environ.get("SIGNOFF_TEMP", "27"))))
    if own not in TEMPS:
        raise BenchError(f"corner temperature {own} C is not one of {TEMPS}")
    order = [own] + [other for other in TEMPS if other != own]
    pool = ThreadPoolExecutor(max_workers=3 * len(TEMPS) + 1)
    runs = {point: pool.submit(measure_temperature, header, netlist, kit, workdir, vdd, point,
                               point == LEAK_TEMP, CORNER_JOBS if point == own else OTHER_JOBS)
            for point in order}
    by_temp, curves_by_temp, steps, headers, responses, wake_runs = {}, {}, {}, {}, {}, {}
    for point in order:
        headers[point], by_temp[point], curves_by_temp[point], steps[point] = runs[point].result()
        responses[point] = pool.submit(tuning_response, headers[point], netlist,
                                       os.path.join(workdir, f"t{point:+d}"), vdd, curves_by_temp[point])
        wake_runs[point] = pool.submit(ring_wake, headers[point], netlist,
                                       os.path.join(workdir, f"t{point:+d}", "wake"), vdd,
                                       curves_by_temp[point])
        if point == own:
            budget_run = pool.submit(jitter, headers[own], netlist, workdir, vdd, own,
                                     by_temp[own], curves_by_temp[own], responses[own])

    # Parameter file, and the model scenarios side by side from it, beside
    # the ring steps and the jitter budget
    leak = worst_leak(by_temp[LEAK_TEMP]["pump"])
    bands = {(band, temp): freqs for temp in TEMPS for band, freqs in curves_by_temp[temp].items()}
    wakes = {point: wake_runs[point].result() for point in order}
    params = write_parameters(os.path.join(workdir, "stillock.params"),
                              parameter_lines(vdd, by_temp, bands, leak, steps, wakes))
    scenarios = ThreadPoolExecutor(max_workers=len(STANDBY_US) * (1 + len(RAMP_ENDS)) + 1
                                   + 2 * len(RAMP_ENDS))
    relock_runs = [scenarios.submit(scenario, params, "relock", {"standby_us": standby}, workdir,
                                    ["relock_us"]) for standby in STANDBY_US]
    cold_run = scenarios.submit(scenario, params, "coldstart", {}, workdir, ["cold_start_us"])
    # Standby entered halfway through a tracking step, so that the ring wakes
    # in the new band with the filter charged for the old one
    step_relock_runs = [(end, standby, scenarios.submit(
                            scenario, params, "relock_step",
                            {"standby_us": standby, "ramp_start_c": end, "ramp_c_per_ms": RAMP_RATE},
                            workdir, ["relock_us"]))
                        for end in RAMP_ENDS for standby in STANDBY_US]
    ramp_runs = [scenarios.submit(scenario, params, "ramp",
                                  {"ramp_c_per_ms": RAMP_RATE, "ramp_start_c": end}, workdir,
                                  ["ramp_flags", "ramp_band_steps", "range_limit", "cpu_s"])
                 for end in RAMP_ENDS]
    # The same ramps from a lock placed at the window's edge in the drift's
    # direction, so that tracking must step (the search's lock may not need to)
    edge_runs = [scenarios.submit(scenario, params, "ramp",
                                  {"ramp_c_per_ms": RAMP_RATE, "ramp_start_c": end, "ramp_edge": 1},
                                  workdir, ["ramp_flags", "ramp_band_steps", "range_limit", "cpu_s"])
                 for end in RAMP_ENDS]
    tunings = {point: responses[point].result() for point in order}

    for temp in TEMPS:
        figures = by_temp[temp]
        values = figures["filter"]
        print(f"blocks at {temp} C ({corner}): Icp source / sink at "
              + ", ".join(f"{name} {figures['pump'][name]['source'] * 1e6:.2f} / "
                          f"{figures['pump'][name]['sink'] * 1e6:.2f} uA" for name, _ in LEVELS))
        for name, _ in LEVELS:
            curve = figures["curve"][name]
            print(f"pump curve at {name}, {temp} C: slope {curve['slope_zero'] * 1e6:.2f} uA within "
                  f"{pump.ZERO_SPAN_PS} ps of the zero-charge skew {curve['zero'] * 1e12:.1f} ps, "
                  f"DC current {pump_mean(figures['pump'][name]) * 1e6:.2f} uA with the switches "
                  f"held on and {curve['dc'] * 1e6:.2f} uA from far skews (slope over DC "
                  f"{curve['slope_zero'] / pump_mean(figures['pump'][name]):.3f}), local slopes "
                  f"{curve['slope_min'] * 1e6:.2f} to {curve['slope_max'] * 1e6:.2f} uA within "
                  f"{pump.LOCAL_SPAN_PS} ps")
        print(f"filter at {temp} C, from ac runs of the lf cell: R1 {values['r1'] / 1e3:.3f} kohm, "
              f"C1 {values['c1'] * 1e12:.2f} pF, C2 {values['c2'] * 1e12:.3f} pF, "
              f"R3 {values['r3'] / 1e3:.3f} kohm, C3 {values['c3'] * 1e12:.3f} pF "
              f"({values['c3_cell'] * 1e12:.3f} pF in the cell, {values['load'] * 1e15:.1f} fF "
              "of oscillator and comparator inputs)")
        inputs = figures["inputs"]
        print(f"vco_input_ff at {temp} C: {inputs['ring'] * 1e15:.1f} at band {inputs['band']}, "
              f"{inputs['vctrl']:.4f} V")
        print(f"window_input_ff at {temp} C: {inputs['window'] * 1e15:.1f} at {inputs['vctrl']:.4f} V")
        print(f"flag delay at {temp} C: ref {figures['flag']['t_ref'] * 1e9:.3f} ns, "
              f"fb {figures['flag']['t_fb'] * 1e9:.3f} ns")
        print(f"hysteresis at {temp} C: hi {figures['hyst']['hi'] * 1e3:.2f} mV, "
              f"lo {figures['hyst']['lo'] * 1e3:.2f} mV")
        for band in sorted(curves_by_temp[temp]):
            low, mid, high = (value / 1e6 for value in curves_by_temp[temp][band][:3])
            print(f"band {band} at {temp} C: {low:.1f} / {mid:.1f} / {high:.1f} MHz at VL / VMID / VH")
        for direction in osc.DIRECTIONS:
            for kind, name in (("slow", f"tracking step {steps[temp]['slow_code'][direction]}"),
                               ("fast", "band_fast step")):
                profile = steps[temp][kind][direction]
                print(f"{name} {direction} at {temp} C: 10 to 90% from "
                      f"{profile_time(profile, 0.1) * 1e6:.2f} to {profile_time(profile, 0.9) * 1e6:.2f} us, "
                      f"share {min(profile['shares']):.3f} to {max(profile['shares']):.3f}, "
                      f"{len(profile['shares'])} points every {profile['dt'] * 1e6:.3f} us")
    print(f"filter-node leakage at {LEAK_TEMP} C, pump disabled: "
          + ", ".join(f"{name} {by_temp[LEAK_TEMP]['pump'][name]['leak'] * 1e9:.3f} nA"
                      for name, _ in LEVELS))
    for temp in TEMPS:
        wake = wakes[temp]
        print(f"wake at {temp} C, band {wake['band']} at {wake['vctrl']:.4f} V after "
              f"{WAKE_STANDBY * 1e6:.0f} us of standby: first edge {wake['first'] * 1e9:.1f} ns, "
              f"final {wake['final'] / 1e6:.1f} MHz, "
              f"within {WAKE_TOLERANCE:.0%} from {wake['wake'] * 1e9:.1f} ns, "
              f"vg {wake['nets']['vg'][0]:.3f} to {wake['nets']['vg'][1]:.3f} V, "
              f"vbn {wake['nets']['vbn'][0]:.3f} to {wake['nets']['vbn'][1]:.3f} V, "
              f"{wake['cpu']:.0f} s of CPU")
        print(f"wake profile at {temp} C: "
              + " ".join(f"{t * 1e9:.1f}:{ratio:.4f}" for t, ratio in zip(wake["times"], wake["ratios"]))
              + " (ns after en : share of the final frequency)")
    print(f"wake_ns = {max(wake['wake'] for wake in wakes.values()) * 1e9:.1f}")
    print(f"model parameters: {params}")

    # Bandwidth and phase margin
    missing = []
    for temp in TEMPS:
        gains = carrier_gains(curves_by_temp[temp], vdd)
        if not gains:
            missing.append(temp)
            print(f"no band holds {CARRIER / 1e6:.0f} MHz between VL and VH at {temp} C")
        tuning = tunings[temp]
        print(f"V-to-I at {temp} C, band {tuning['band']} at {tuning['vctrl']:.4f} V: "
              f"gain {tuning['gain'] / 1e6:.1f} MHz/V, fast part {tuning['fast']:.3f}, "
              f"lag {tuning['lag'] * 1e9:.2f} ns")
        for band, kvcos in gains.items():
            for (name, _), kvco in zip(LEVELS, kvcos):
                loop = loop_at(by_temp[temp], name, kvco, tuning)
                figures = equations.figures(loop)
                gain = equations.loop_gain(loop.icp, loop.r1, kvco)
                plain = equations.figures(loop_at(by_temp[temp], name, kvco, tuning, dc=True))
                print(f"band {band} at {name}, {temp} C: Kvco {kvco / 1e6:.1f} MHz/V, "
                      f"Kpd {loop.icp * 1e6:.2f} uA at the zero-charge skew (DC current "
                      f"{pump_mean(by_temp[temp]['pump'][name]) * 1e6:.2f} uA), "
                      f"loop gain {gain:.3f} (window 0.84 to 1.44), "
                      f"crossover {figures['crossover'] / 1e6:.3f} MHz; on the DC current, "
                      f"bandwidth {plain['bandwidth'] / 1e6:.3f} MHz and phase margin "
                      f"{plain['phase_margin']:.2f} deg")
                print(f"bw_mhz = {figures['bandwidth'] / 1e6:.3f}")
                print(f"pm_deg = {figures['phase_margin']:.2f}")

    # Model scenarios
    for standby, run in zip(STANDBY_US, relock_runs):
        result = run.result()
        print(f"relock after {standby} us of standby, band {result.get('band')}, "
              f"{result.get('lol_after_wake')} loss-of-lock events after wake")
        print(f"relock_us = {result['relock_us']:.3f}")
    for end, standby, run in step_relock_runs:
        result = run.result()
        print(f"relock after {standby} us of standby entered halfway through a tracking "
              f"step on the ramp from {end} C, band {result.get('band'):.0f}, "
              f"{result.get('lol_after_wake'):.0f} loss-of-lock events after wake, "
              f"{result.get('restarts'):.0f} restarts")
        print(f"relock_us = {result['relock_us']:.3f}")
    result = cold_run.result()
    print(f"cold start: band {result.get('band')}, cal_fail {result.get('cal_fail')}, "
          f"restarts {result.get('restarts')}")
    print(f"cold_start_us = {result['cold_start_us']:.3f}")
    cold, hot = (run.result() for run in ramp_runs)
    edge_cold, edge_hot = (run.result() for run in edge_runs)
    scenarios.shutdown()
    print(f"ramp at {RAMP_RATE} C/ms from {RAMP_ENDS[0]} C and from {RAMP_ENDS[1]} C, side by side: "
          f"range_limit {cold['range_limit'] + hot['range_limit']:.0f}, "
          f"{cold['cpu_s']:.1f} and {hot['cpu_s']:.1f} s of CPU")
    print(f"ramp from {RAMP_ENDS[0]} C and back from the search's lock: {cold['ramp_band_steps']:.0f} band steps")
    print(f"ramp from {RAMP_ENDS[1]} C and back from the search's lock: {hot['ramp_band_steps']:.0f} band steps")
    print(f"ramp from {RAMP_ENDS[0]} C and back from the window's edge: range_limit "
          f"{edge_cold['range_limit']:.0f}, {edge_cold['ramp_band_steps']:.0f} band steps, "
          f"{edge_cold['cpu_s']:.1f} s of CPU")
    print(f"ramp from {RAMP_ENDS[1]} C and back from the window's edge: range_limit "
          f"{edge_hot['range_limit']:.0f}, {edge_hot['ramp_band_steps']:.0f} band steps, "
          f"{edge_hot['cpu_s']:.1f} s of CPU")

    # Phase error moved by the band steps, read from each ramp's log
    half_flag = min(min(by_temp[temp]["flag"].values()) for temp in TEMPS) / 2
    for end in RAMP_ENDS:
        for start, extra in (("the search's lock", {}), ("the window's edge", {"ramp_edge": 1})):
            options = {"ramp_c_per_ms": RAMP_RATE, "ramp_start_c": end, **extra}
            with open(simulator().log_path(os.path.join(workdir, "model"), "ramp", options)) as handle:
                moved = re.findall(r"phase error moved by at most (\S+) ns during band steps",
                                   handle.read())
            if len(moved) != 1:
                raise BenchError(f"ramp from {end} C: {len(moved)} phase error lines in its log")
            print(f"ramp from {end} C and back from {start}: phase error moved by at most "
                  f"{float(moved[0]):.3f} ns during band steps, half the least flag delay "
                  f"{half_flag * 1e9:.3f} ns")
    # Flags count over every ramp; band steps over the cold ramp from the edge
    print(f"ramp_flags = {sum(run['ramp_flags'] for run in (cold, hot, edge_cold, edge_hot)):.0f}")
    print(f"ramp_band_steps = {edge_cold['ramp_band_steps']:.0f}")

    # Jitter budget: noise at the lock point of the corner's own temperature,
    # judged at the worst of the corner's points
    band, vctrl, kvco, result = budget_run.result()
    pool.shutdown()
    ring = result["oscillator"]
    print(f"oscillator at {own} C, band {band}, vctrl {vctrl:.4f} V: "
          f"{ring['frequency_hz'] / 1e6:.1f} MHz, {ring['power_w'] * 1e3:.2f} mW, "
          f"free-running {ring['l_1mhz_dbc']:.1f} dBc/Hz at 1 MHz (ring "
          f"{ring['ring_l_1mhz_dbc']:.1f}, tuning path {ring['tuning_l_1mhz_dbc']:.1f})")
    print(f"jitter budget at the lock point, {own} C, band {band}, vctrl {vctrl:.4f} V, "
          f"Kvco {kvco / 1e6:.1f} MHz/V, Kpd {pump_gain(by_temp[own], 'VMID') * 1e6:.2f} uA at VMID: "
          f"{result['rj_ps']:.3f} ps")
    shaped = jitter_points(result, by_temp, curves_by_temp, tunings, vdd)
    plain = jitter_points(result, by_temp, curves_by_temp, tunings, vdd, dc=True)
    for (temp, point_band, name, gain, values), dc_point in zip(shaped, plain):
        print(f"jitter budget at band {point_band}, {name}, {temp} C: loop gain {gain:.3f}, "
              f"{values['rj_ps']:.3f} ps; on the DC current, loop gain {dc_point[3]:.3f}, "
              f"{dc_point[4]['rj_ps']:.3f} ps")
    print("jitter budget at the worst point on the DC current: "
          f"{max(point[4]['rj_ps'] for point in plain):.3f} ps")
    least = min(shaped, key=lambda point: point[3])
    worst = max(shaped, key=lambda point: point[4]["rj_ps"])
    print(f"jitter budget at the least loop gain, band {least[1]}, {least[2]}, {least[0]} C: "
          f"{least[4]['rj_ps']:.3f} ps")
    temp, point_band, name, gain, values = worst
    print(f"jitter budget at the worst point, band {point_band}, {name}, {temp} C, loop gain "
          f"{gain:.3f}: " + ", ".join(f"{source} {value:.3f} ps"
                                      for source, value in sorted(values["sources"].items())))
    with open(os.path.join(workdir, "budget", "budget.json"), "w") as handle:
        json.dump({"run": f"{corner}_band{point_band}_{name}_{temp}C", **result, **values}, handle,
                  indent=1)
    print(f"rj_ps = {values['rj_ps']:.3f}")
    print(f"cpu: {cpu_seconds() - started:.0f} s of simulation in all, "
          f"{time.monotonic() - began:.0f} s of wall time")
    if missing:
        raise BenchError("no band holds the carrier at " + ", ".join(f"{t} C" for t in missing))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, osc.BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
