#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py    phase offset, spur and loop bandwidth of the pump
# ----------------------------------------------------------------------------
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(1, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import cp_track  # noqa: E402
import equations  # noqa: E402
import kitcells  # noqa: E402
import lf_values  # noqa: E402
import measure  # noqa: E402
import netlists  # noqa: E402
import osc  # noqa: E402
import ringstep  # noqa: E402
import vctrl_load  # noqa: E402

FREF = 50e6
PERIOD = 1 / FREF
FIRST_EDGE = 5e-9
LOCK_POINTS = (("vl", osc.VL), ("vmid", osc.VMID), ("vh", osc.VH))

# Oscillator gain, from steps of GAIN_STEP either side of each lock point
# in the band that holds the carrier
CARRIER = 16 * FREF
GAIN_STEP = 0.02
RING_JOBS = 2                 # ngspice sessions of the oscillator runs

# fb source offsets from the ref source, one cycle each. The skew at the
# pins is measured, so these need only bracket the zero-charge point.
SWEEP_OFFSETS_PS = (60, 130, 200)
SWEEP_CYCLES = 1
TONE_CYCLES = 3
WARMUP_CYCLES = 1

# Charge against skew near lock: one cycle a skew, CURVE_STEP apart, either
# side of the zero-charge skew out to CURVE_POINTS steps (+/-260 ps). Near
# lock both pulses flow, so the local slope is the loop's phase detector
# gain. Skews far outside the overlap, where one switch is fully on for the
# extra time, give the source and sink currents as the slope between them.
CURVE_STEP_PS = 20
CURVE_POINTS = 13
LOCAL_SPAN_PS = 130           # span of the local slopes judged against the DC current
ZERO_SPAN_PS = 40             # points either side of the zero-charge skew in its slope fit
FAR_PS = (1000, 1200)

# Slope at a mismatch sample's own zero-charge skew: four cycles 20 ps apart
# about it, all within ZERO_SPAN_PS like the nominal curve's slope_zero
SLOPE_OFFSETS_PS = (-30, -10, 10, 30)

# The offset and curve runs carry no oscillator or window cells, and the
# model bench's curves bring their own context, so they load vctrl with the
# plan's estimate of those inputs. The charge per cycle is read at vcp, and
# the load on vctrl moves it little (0.2 ps of phase offset from 70 to
# 170 fF at ss).
VCTRL_LOAD_ESTIMATE = 70e-15

# The reference reaches the pin with the datasheet's 0.2 ns 10-90% edge at
# the slow corner (0.19 ns at ss, 125 C, 0.16 ns at tt). A clkbuf_1 would
# need less than 4 fF of wire for that edge, so a clkbuf_2 drives 15 fF.
REF_BUFFER = "sky130_fd_sc_hd__clkbuf_2"
REF_WIRE_F = 15e-15

DECK = """pump bench, lock at {point} ({vlock:.4f} V)
.include {header}
.include {netlist}
.include {kitcells}
{includes}* The charge per cycle moves by about 1 fC (20 ps of skew) with the time
* step at the default reltol, and settles at 1e-4.
.options method=trap reltol=1e-4

vdd     vdd    0 {vdd}

* ----------------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------------
vref_src  ref_src 0 pulse(0 {vdd} {ref_delay} 50p 50p 9.95n 20n)
xref_drv  ref_src 0 0 vdd vdd ref {ref_buffer}
cw_ref    ref     0 {ref_wire}

* TSPC divider output stage, driven by a sharp edge
vfb_src   fb_src  0 pwl({fb_pwl})
xfb_p     fb      fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xfb_n     fb      fb_src 0   0   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_fb     fb      0 25f

* ----------------------------------------------------------------------------
* Bias, PFD, pump and filter
* ----------------------------------------------------------------------------
xbias     vdd ibias_cp vdd vdd vdd vl vmid vh vdd 0 bias
xpfdcp    ref fb vdd vdd 0 vmid ibias_cp vcp_out ref_fast fb_fast vdd 0 pfdcp
vsense    vcp_out vcp 0
xlf       vcp vctrl 0 lf

* oscillator and window comparator inputs, the part of C3 outside the filter
cl_vctrl  vctrl   0 {vctrl_load:.5g}

cw_ibias  ibias_cp 0 20f
cw_vmid   vmid     0 15f
cw_vcp    vcp      0 10f
cw_rfast  ref_fast 0 10f
cw_ffast  fb_fast  0 10f

.ic v(vcp)={vlock} v(xlf.nzero)={vlock} v(vctrl)={vlock}

* Only the read vectors are kept, because every node of the extracted block
* over tens of cycles takes about 1 GB a session.
.save i(vsense) v(ref) v(fb) v(vctrl) v(xpfdcp.up) v(xpfdcp.dn)

.control
set num_threads=1
tran 5p {stop} 0 100p
set wr_singlescale
set wr_vecnames
wrdata {table} i(vsense) v(ref) v(fb) v(vctrl) v(xpfdcp.up) v(xpfdcp.dn)
.endc
.end
"""

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def missing_blocks(netlist, names):
    """ip/ files of the blocks that the cells netlist does not define, to include."""
    with open(netlist) as handle:
        text = handle.read().lower()
    return [os.path.join(ROOT, "ip", f"{name}.spice") for name in names
            if f".subckt {name} " not in text]


def fail(message):
    print("pump: " + message, file=sys.stderr)
    sys.exit(1)


def fb_pwl(offsets, vdd):
    """Source of the fb inverter: a falling edge at each fb rising edge."""
    points = [(0.0, vdd)]
    for cycle, offset in enumerate(offsets):
        edge = FIRST_EDGE + cycle * PERIOD + offset
        points += [(edge - 15e-12, vdd), (edge + 15e-12, 0.0),
                   (edge + PERIOD / 2 - 15e-12, 0.0), (edge + PERIOD / 2 + 15e-12, vdd)]
    return " ".join("%.4e %.4f" % point for point in points)


def simulate(name, point, vlock, offsets, context):
    folder = context["folder"]
    table = os.path.join(folder, name + ".txt")
    deck = os.path.join(folder, name + ".sp")
    cycles = len(offsets)
    with open(deck, "w") as handle:
        handle.write(DECK.format(
            point=point, vlock=vlock, vdd=context["vdd"], header=context["header"],
            netlist=context["netlist"], kitcells=context["kitcells"],
            includes="".join(f".include {path}\n" for path in context.get("includes", [])),
            vctrl_load=context.get("vctrl_load", VCTRL_LOAD_ESTIMATE),
            ref_delay=FIRST_EDGE, ref_buffer=REF_BUFFER, ref_wire=REF_WIRE_F,
            fb_pwl=fb_pwl(offsets, context["vdd"]),
            stop=FIRST_EDGE + (cycles - 0.5) * PERIOD + 2e-9, table=table))
    if os.path.exists(table):
        os.remove(table)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or measure.ngspice_error(result.stdout + result.stderr):
        fail(f"ngspice failed on {deck}, see {name}.log")
    try:
        data = measure.read_table(table, ["i(vsense)", "v(ref)", "v(fb)", "v(vctrl)",
                                          "v(xpfdcp.up)", "v(xpfdcp.dn)"])
    except ValueError as error:
        fail(str(error))
    return data


def cycle_charges(data, vdd, count):
    """Net charge into the filter and pin skew, one entry per reference edge."""
    t = data["time"]
    current = data["i(vsense)"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, +1)
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, +1)
    if len(ref_edges) != count or len(fb_edges) != count:
        raise ValueError(f"expected {count} edges, found {len(ref_edges)} ref "
                         f"and {len(fb_edges)} fb")
    skews = measure.edge_offsets(ref_edges, fb_edges)

    # Each window runs from mid-cycle to mid-cycle, where the pump is quiet.
    cumulative = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(t) / 2)))
    starts = ref_edges - PERIOD / 2
    ends = ref_edges + PERIOD / 2
    inside = (starts >= t[0]) & (ends <= t[-1])
    charges = np.interp(ends, t, cumulative) - np.interp(starts, t, cumulative)
    return ref_edges, skews, charges, inside


def overlaps(data, vdd, ref_edges):
    """Time with UP and DN both high around each reference edge, s."""
    return np.array([measure.both_high_time(data["time"], data["v(xpfdcp.up)"],
                                            data["v(xpfdcp.dn)"], vdd / 2,
                                            edge - PERIOD / 2, edge + PERIOD / 2)
                     for edge in ref_edges])


def pin_edge(data, pin, vdd):
    t = data["time"]
    v = data[f"v({pin})"]
    edge = measure.crossings(t, v, vdd / 2, +1)[WARMUP_CYCLES]
    window = (t > edge - 0.6e-9) & (t < edge + 0.6e-9)
    return measure.rise_time_10_90(t[window], v[window])


def lock_point(point, fraction, context, nominal=True):
    vdd = context["vdd"]
    vlock = fraction * vdd

    # Charge against skew
    offsets = [SWEEP_OFFSETS_PS[0] * 1e-12] * WARMUP_CYCLES
    for offset in SWEEP_OFFSETS_PS:
        offsets += [offset * 1e-12] * SWEEP_CYCLES
    data = simulate(f"sweep_{point}", point, vlock, offsets, context)
    try:
        ref_edges, skews, charges, inside = cycle_charges(data, vdd, len(offsets))
        used = (np.arange(len(offsets)) >= WARMUP_CYCLES) & inside
        overlap = overlaps(data, vdd, ref_edges[used])
    except ValueError as error:
        fail(f"{point} sweep: {error}")
    if used.sum() < 3:
        fail(f"{point} sweep: only {used.sum()} whole cycles")
    slope, intercept = np.polyfit(skews[used], charges[used], 1)

    # The net charge per unit skew is the pump current, so a slope far from
    # 50 uA means the pump or the PFD did not run as intended.
    if not 25e-6 < slope < 100e-6:
        fail(f"{point} sweep: charge slope {slope * 1e6:.1f} uA is not a pump current")
    zero_skew = -intercept / slope
    delay = np.mean(skews[used] - np.array(offsets)[used])
    print(f"{point}_charge_slope_ua: {slope * 1e6:.2f}")
    print(f"{point}_overlap_ps: {overlap.mean() * 1e12:.1f}")
    if point == LOCK_POINTS[0][0]:
        for pin in ("ref", "fb"):
            try:
                edge = pin_edge(data, pin, vdd)
            except ValueError as error:
                fail(f"{pin} pin edge: {error}")
            print(f"{pin}_pin_edge_10_90_ps: {edge * 1e12:.1f}")
    print(f"{point}_sweep_skews_ps: " + " ".join("%.1f" % (s * 1e12) for s in skews[used]))
    print(f"{point}_sweep_charges_fc: " + " ".join("%.3f" % (q * 1e15) for q in charges[used]))

    # Ripple at the zero-charge skew, for the spur of the nominal run alone
    if not nominal:
        return zero_skew, None, delay
    offsets = [zero_skew - delay] * (WARMUP_CYCLES + TONE_CYCLES)
    data = simulate(f"tone_{point}", point, vlock, offsets, context)
    try:
        ref_edges, skews, charges, _ = cycle_charges(data, vdd, len(offsets))
        t = data["time"]
        window = t >= ref_edges[WARMUP_CYCLES] - PERIOD / 2
        ripple = measure.tone_amplitude(t[window], data["v(vctrl)"][window], FREF)
    except ValueError as error:
        fail(f"{point} tone: {error}")
    residual = np.mean(skews[WARMUP_CYCLES:]) - zero_skew
    print(f"{point}_tone_skew_error_ps: {residual * 1e12:.2f}")
    print(f"{point}_ripple_mv: {ripple * 1e3:.4f}")
    return zero_skew, ripple, delay


def curve_offsets(centre):
    """fb source offsets of the curve run: a warm-up cycle, the near-lock
    skews in rising order, then the far skews on either side, in s."""
    near = [centre + k * CURVE_STEP_PS * 1e-12 for k in range(-CURVE_POINTS, CURVE_POINTS + 1)]
    far = [centre + sign * value * 1e-12 for sign in (-1, 1) for value in
           (FAR_PS if sign > 0 else FAR_PS[::-1])]
    return [near[0]] * WARMUP_CYCLES + near + far


def curve_figures(skews, charges, far_skews, far_charges):
    """Zero-charge skew, slopes and DC current of a charge-against-skew run.

    skews and charges are the near-lock cycles in rising skew; far_skews and
    far_charges the four far cycles, two below and two above. The local
    slopes are those of adjacent points, placed at their middle, and only
    those whose interval lies within LOCAL_SPAN of the zero-charge skew are
    judged. Everything in s, C and A.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    far_skews = np.asarray(far_skews, dtype=float)
    far_charges = np.asarray(far_charges, dtype=float)
    if len(skews) < 4 or len(skews) != len(charges) or len(far_skews) != 4 \
            or len(far_charges) != 4:
        raise ValueError("a curve needs at least four near points and four far points")
    values = np.concatenate([skews, charges, far_skews, far_charges])
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN in the charge curve")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("curve skews do not rise")
    crossing = np.nonzero((charges[:-1] <= 0) & (charges[1:] > 0))[0]
    if len(crossing) != 1:
        raise ValueError(f"the charge crosses zero {len(crossing)} times in the curve")
    k = crossing[0]
    zero = skews[k] - charges[k] * (skews[k + 1] - skews[k]) / (charges[k + 1] - charges[k])
    if zero - skews[0] < LOCAL_SPAN_PS * 1e-12 or skews[-1] - zero < LOCAL_SPAN_PS * 1e-12:
        raise ValueError(f"the curve does not reach {LOCAL_SPAN_PS} ps either side of its "
                         f"zero-charge skew {zero * 1e12:.1f} ps")
    near = np.abs(skews - zero) <= ZERO_SPAN_PS * 1e-12
    if near.sum() < 2:
        raise ValueError("fewer than two points near the zero-charge skew")
    slope_zero = np.polyfit(skews[near], charges[near], 1)[0]
    local = np.diff(charges) / np.diff(skews)
    inside = (skews[:-1] >= zero - LOCAL_SPAN_PS * 1e-12) & (skews[1:] <= zero + LOCAL_SPAN_PS * 1e-12)
    sink = (far_charges[1] - far_charges[0]) / (far_skews[1] - far_skews[0])
    source = (far_charges[3] - far_charges[2]) / (far_skews[3] - far_skews[2])
    dc = 0.5 * (source + sink)
    if not 10e-6 < dc < 200e-6:
        raise ValueError(f"far-skew current {dc * 1e6:.2f} uA is not a pump current")
    return dict(zero=zero, slope_zero=slope_zero, local=local[inside],
                local_at=0.5 * (skews[:-1] + skews[1:])[inside],
                slope_min=local[inside].min(), slope_max=local[inside].max(),
                source=source, sink=sink, dc=dc)


def charge_curve(point, fraction, context, centre):
    """Charge against skew around the fb source offset centre, at one level.

    Returns the figures of curve_figures with the measured points as well
    (skews and charges, in s and C)."""
    vdd = context["vdd"]
    offsets = curve_offsets(centre)
    data = simulate(f"curve_{point}", point, fraction * vdd, offsets, context)
    try:
        _, skews, charges, inside = cycle_charges(data, vdd, len(offsets))
        if not inside[WARMUP_CYCLES:].all():
            raise ValueError("a curve cycle lies outside the run")
        near = slice(WARMUP_CYCLES, len(offsets) - 4)
        figures = curve_figures(skews[near], charges[near], skews[-4:], charges[-4:])
    except ValueError as error:
        fail(f"{point} curve: {error}")
    figures.update(skews=skews[near], charges=charges[near])
    return figures


def print_curve(point, figures):
    dc = figures["dc"]
    print(f"{point}_curve_skews_ps: " + " ".join("%.1f" % (s * 1e12) for s in figures["skews"]))
    print(f"{point}_curve_charges_fc: " + " ".join("%.4f" % (q * 1e15) for q in figures["charges"]))
    print(f"{point}_curve_local_ua: " + " ".join(
        "%.1f:%.2f" % (at * 1e12, value * 1e6) for at, value in zip(figures["local_at"], figures["local"]))
        + " (ps of skew : uA)")
    print(f"{point}_dc_current_ua: {dc * 1e6:.2f} (source {figures['source'] * 1e6:.2f}, "
          f"sink {figures['sink'] * 1e6:.2f}, from skews of {FAR_PS[0]} to {FAR_PS[1]} ps)")
    print(f"{point}_zero_charge_skew_ps: {figures['zero'] * 1e12:.2f}")
    print(f"{point}_slope_zero_ua: {figures['slope_zero'] * 1e6:.2f} "
          f"(ratio {figures['slope_zero'] / dc:.3f})")
    print(f"{point}_slope_local_ua: {figures['slope_min'] * 1e6:.2f} to {figures['slope_max'] * 1e6:.2f} "
          f"over +/-{LOCAL_SPAN_PS} ps (ratio {figures['slope_min'] / dc:.3f} to "
          f"{figures['slope_max'] / dc:.3f})")


def carrier_gains(freqs, vdd):
    """Gain in Hz/V at the carrier at each lock point of one band, from its
    frequencies there: the slope of the parabola through them, scaled to the
    carrier by the frequency at each level."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (len(LOCK_POINTS),) or not np.all(np.isfinite(freqs)) \
            or not np.all(np.diff(freqs) > 0) or not freqs[0] > 0:
        raise ValueError(f"band curve {freqs} does not rise from VL to VH")
    levels = np.array([fraction * vdd for _, fraction in LOCK_POINTS])
    slope = np.polyder(np.polyfit(levels, freqs, 2))
    gains = [float(equations.kvco_at_carrier(freq, np.polyval(slope, level), CARRIER))
             for level, freq in zip(levels, freqs)]
    if not all(gain > 0 for gain in gains):
        raise ValueError(f"band curve {freqs} falls within the window")
    return gains


def print_lock(band, vctrl, carrier):
    print(f"lock_band: {band}")
    print(f"lock_vctrl_v: {vctrl:.4f}")
    for (point, _), gain in zip(LOCK_POINTS, carrier):
        print(f"{point}_kvco800_mhz_per_v: {gain / 1e6:.1f}")


def oscillator_gains(context):
    """Band that holds the carrier, its control voltage there, its gain in Hz/V
    at each lock point from steps there (gains) and from its curve scaled to
    the carrier (carrier)."""
    header, netlist, vdd = context["header"], context["netlist"], context["vdd"]
    workdir = os.path.join(context["folder"], "osc")

    try:
        curves, top = osc.target_curves(CARRIER, header, netlist, workdir, jobs=RING_JOBS)
        band, vctrl = osc.lock_point(CARRIER, header, netlist, workdir, curves, top)
        carrier = carrier_gains(curves[band][:len(LOCK_POINTS)], vdd)

        # Every level is a transient of its own that starts from the operating
        # point at that control voltage. After a control step the ring takes
        # several ns to settle (near 10 ns at ss, 125 C), longer than a level's
        # hold, so steps within one transient would read part of the lag as
        # gain. Length and time step follow the ceiling of the band runs.
        runs = [osc.Run(band, [fraction * vdd + sign * GAIN_STEP], top=top)
                for _, fraction in LOCK_POINTS for sign in (-1, 1)]
        freqs = [levels[0] for levels in osc.ring_runs(f"gain_b{band}", runs, header,
                                                        netlist, workdir, RING_JOBS)]
    except (osc.BenchError, ValueError) as error:
        fail(f"oscillator gain: {error}")
    print_lock(band, vctrl, carrier)

    gains = {}
    for index, (point, _) in enumerate(LOCK_POINTS):
        low, high = freqs[2 * index], freqs[2 * index + 1]
        gain = (high - low) / (2 * GAIN_STEP)
        if not gain > 0:
            fail(f"oscillator gain at {point}: {low / 1e6:.2f} to {high / 1e6:.2f} MHz")
        print(f"{point}_kvco_mhz_per_v: {gain / 1e6:.1f}")
        gains[point] = gain
    return dict(band=band, vctrl=vctrl, gains=gains, carrier=carrier)


# ----------------------------------------------------------------------------
# Loop at each sample's own slope in lock
# ----------------------------------------------------------------------------
# Mismatch moves the lock point along the pump's curve, so each sample's
# loop is evaluated at its own slope there. A sample shares nothing with the
# nominal run and measures in its own netlist all that the loop equations
# take. An ac run gives the lf cell's values. The bands around the carrier
# give the lock band and its gain at the carrier. Ac runs at that lock point
# give the oscillator and window inputs on vctrl, which join C3 and load
# vctrl in every pump run. One control step there gives the ring's fast part
# and lag, and four cycles about the sample's own zero-charge skew give the
# slope at each level. The nominal run takes its slope from its charge
# curve, over the same span.

def sample_lock(context):
    """Band that holds the carrier nearest VMID, its control voltage there and
    its gain at the carrier at each lock point, for a mismatch sample.

    Only the bands around the carrier are run, on one core, with no secant
    step. The control voltage places only the input reading and the ring
    step, and neither moves much over the few mV that the secant corrects.
    """
    header, netlist, vdd = context["header"], context["netlist"], context["vdd"]
    levels = [fraction * vdd for _, fraction in LOCK_POINTS]
    try:
        curves, _ = osc.target_curves(CARRIER, header, netlist,
                                      os.path.join(context["folder"], "osc"))
        band, vctrl = osc.nearest_band(CARRIER, levels, curves)
        carrier = carrier_gains(curves[band][:len(LOCK_POINTS)], vdd)
    except (osc.BenchError, ValueError) as error:
        fail(f"oscillator lock point: {error}")
    print_lock(band, vctrl, carrier)
    return dict(band=band, vctrl=vctrl, carrier=carrier)


def tuning_lag(context, band, vctrl):
    """Fast part and lag in s of the ring's answer to a control step at the lock point."""
    try:
        fit = ringstep.ring_step(context["header"], context["netlist"],
                                 os.path.join(context["folder"], "ringstep"), band, vctrl)
    except (osc.BenchError, ValueError) as error:
        fail(f"ring step: {error}")
    fast, lag = fit["fast_ratio"], fit["tau_s"]
    if not (np.isfinite(fast) and fast >= 0 and np.isfinite(lag) and lag >= 0):
        fail(f"ring step at band {band}, {vctrl:.4f} V: fast part {fast!r}, lag {lag!r}")
    print(f"ring_step_fast_ratio: {fast:.3f}")
    print(f"ring_step_tau_ns: {lag * 1e9:.2f}")
    return fast, lag


def vctrl_inputs(context, band, vctrl):
    """Oscillator and window comparator inputs on vctrl at the lock point, F."""
    header, netlist, vdd = context["header"], context["netlist"], context["vdd"]
    workdir = os.path.join(context["folder"], "load")
    try:
        ring = vctrl_load.ring_input(header, netlist, workdir, band, vctrl, vdd)
        window = vctrl_load.window_input(header, netlist, workdir, vdd, vctrl)
    except vctrl_load.LoadError as error:
        fail(f"vctrl load: {error}")
    print(f"vco_input_ff: {ring * 1e15:.1f} at band {band}, {vctrl:.4f} V")
    print(f"window_input_ff: {window * 1e15:.1f} at {vctrl:.4f} V")
    return ring + window


def filter_values(context):
    """The lf cell's values, ohm and F."""
    try:
        values = lf_values.cell_values(context["header"], context["netlist"],
                                       os.path.join(context["folder"], "lf"), context["vdd"])
    except lf_values.FilterError as error:
        fail(str(error))
    print(f"lf_values: R1 {values['r1'] / 1e3:.3f} kohm, C1 {values['c1'] * 1e12:.2f} pF, "
          f"C2 {values['c2'] * 1e12:.3f} pF, R3 {values['r3'] / 1e3:.3f} kohm, "
          f"C3 {values['c3'] * 1e12:.3f} pF in the cell")
    return values


def near_slope(skews, charges):
    """Zero-charge skew and the charge per unit of skew there, s and A.

    A straight line through the cycles within ZERO_SPAN_PS of its own zero,
    at least three of them, which must lie on both sides of it.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or len(skews) < 3 or len(skews) != len(charges):
        raise ValueError("a slope needs at least three cycles of skew and charge")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise ValueError("NaN in the skews or charges near lock")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("skews near lock do not rise")
    used = np.ones(len(skews), dtype=bool)
    for _ in range(2):
        slope, intercept = np.polyfit(skews[used], charges[used], 1)
        if not slope > 0:
            raise ValueError(f"charge falls with skew near lock ({slope * 1e6:.2f} uA)")
        zero = -intercept / slope
        used = np.abs(skews - zero) <= ZERO_SPAN_PS * 1e-12
        if used.sum() < 3:
            raise ValueError(f"{used.sum()} cycles within {ZERO_SPAN_PS} ps of the zero-charge "
                             f"skew {zero * 1e12:.1f} ps")
    slope, intercept = np.polyfit(skews[used], charges[used], 1)
    zero = -intercept / slope
    if not skews[used].min() < zero < skews[used].max():
        raise ValueError(f"the cycles near lock do not lie on both sides of {zero * 1e12:.1f} ps")
    if not 10e-6 < slope < 200e-6:
        raise ValueError(f"slope {slope * 1e6:.2f} uA near lock is not a pump current")
    return float(zero), float(slope)


def slope_at_lock(point, fraction, context, centre):
    """near_slope of a short run about the fb source offset centre."""
    vdd = context["vdd"]
    offsets = [centre + SLOPE_OFFSETS_PS[0] * 1e-12] * WARMUP_CYCLES
    offsets += [centre + offset * 1e-12 for offset in SLOPE_OFFSETS_PS]
    data = simulate(f"slope_{point}", point, fraction * vdd, offsets, context)
    try:
        _, skews, charges, inside = cycle_charges(data, vdd, len(offsets))
        used = (np.arange(len(offsets)) >= WARMUP_CYCLES) & inside
        return near_slope(skews[used], charges[used])
    except ValueError as error:
        fail(f"{point} slope near lock: {error}")


def loop_figures(slope, kvco, values, fast=0.0, lag=0.0):
    """Closed-loop -3 dB frequency in Hz and phase margin in degrees of the
    loop equations with slope as the pump's gain, kvco the oscillator's at
    the carrier, and its answer to vctrl fast + (1 - fast) / (1 + s lag)."""
    loop = equations.Loop(slope, values["r1"], values["c1"], values["c2"], values["r3"],
                          values["c3"], kvco, fast=fast, lag=lag)
    return equations.bandwidth(loop), equations.phase_margin(loop)


def dummy_tracking(context):
    """Dummy node minus vcp at each lock point, idle pump, in volts."""
    try:
        level, error = cp_track.tracking(context["header"], context["netlist"],
                                         os.path.join(context["folder"], "track"), context["vdd"])
    except (RuntimeError, ValueError) as error_text:
        fail(f"dummy tracking: {error_text}")
    marks = cp_track.at_levels(level, error, [fraction * context["vdd"] for _, fraction in LOCK_POINTS])
    for (point, _), mark in zip(LOCK_POINTS, marks):
        print(f"{point}_dummy_error_mv: {mark * 1e3:.2f}")
    print(f"dummy_error_range_mv: {error.min() * 1e3:.2f} to {error.max() * 1e3:.2f}")
    return max(abs(mark) for mark in marks)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        fail("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is missing or not a number")
    os.makedirs(folder, exist_ok=True)
    context = dict(header=os.path.abspath(header), netlist=os.path.abspath(netlist),
                   folder=os.path.abspath(folder), vdd=vdd,
                   kitcells=kitcells.extract([REF_BUFFER],
                                             os.path.join(os.path.abspath(folder), "kitcells.spice")))

    # The drawn block alone, with the filter as its load: phase offsets only
    context["includes"] = missing_blocks(context["netlist"], ("pfdcp", "bias", "lf"))
    try:
        print(f"pfdcp view: {netlists.described(context['netlist'])}")
    except (OSError, ValueError) as error:
        fail(str(error))
    if "--offset" in sys.argv[1:]:
        for point, fraction in LOCK_POINTS:
            zero_skew, _, _ = lock_point(point, fraction, context, nominal=False)
            print(f"phase_offset_ps = {zero_skew * 1e12:.2f}")
        return 0
    if "--curve" in sys.argv[1:]:
        for point, fraction in LOCK_POINTS:
            zero_skew, _, delay = lock_point(point, fraction, context, nominal=False)
            figures = charge_curve(point, fraction, context, zero_skew - delay)
            print_curve(point, figures)
            for key in ("slope_min", "slope_max"):
                print(f"pump_gain_ratio = {figures[key] / figures['dc']:.4f}")
        return 0

    # The oscillator's lock point sets the inputs on vctrl before the pump
    # runs. A mismatch sample skips the secant step and the step gains, and
    # leaves the spur to the nominal run of each corner.
    nominal = not os.environ.get("SIGNOFF_SEED")
    values = filter_values(context)
    lock = oscillator_gains(context) if nominal else sample_lock(context)
    context["vctrl_load"] = vctrl_inputs(context, lock["band"], lock["vctrl"])
    values["c3"] += context["vctrl_load"]
    fast, lag = tuning_lag(context, lock["band"], lock["vctrl"])

    tracking = dummy_tracking(context)
    results = [lock_point(point, fraction, context, nominal) for point, fraction in LOCK_POINTS]
    for zero_skew, _, _ in results:
        print(f"phase_offset_ps = {zero_skew * 1e12:.2f}")
    print(f"dummy_tracking_mv = {tracking * 1e3:.2f}")

    # Pump gain in lock: the nominal curve's slope at its zero, or a
    # sample's from a short run about its own zero
    slopes = []
    for (point, fraction), (zero_skew, _, delay) in zip(LOCK_POINTS, results):
        if nominal:
            figures = charge_curve(point, fraction, context, zero_skew - delay)
            print_curve(point, figures)
            for key in ("slope_min", "slope_max"):
                print(f"pump_gain_ratio = {figures[key] / figures['dc']:.4f}")
            slopes.append(figures["slope_zero"])
        else:
            zero, slope = slope_at_lock(point, fraction, context, zero_skew - delay)
            print(f"{point}_zero_sample_ps: {zero * 1e12:.2f}")
            slopes.append(slope)
    if nominal:
        for (point, _), (_, ripple, _) in zip(LOCK_POINTS, results):
            try:
                spur = measure.spur_dbc(ripple, lock["gains"][point], FREF)
            except ValueError as error:
                fail(f"{point} spur: {error}")
            print(f"spur_dbc = {spur:.2f}")

    # Loop at each level's slope, with the filter, the lock band's gain at
    # the carrier and the ring's lag, all measured in this run
    for (point, _), slope, kvco in zip(LOCK_POINTS, slopes, lock["carrier"]):
        try:
            bandwidth, margin = loop_figures(slope, kvco, values, fast, lag)
        except ValueError as error:
            fail(f"{point} loop: {error}")
        print(f"{point}_slope_sample_ua: {slope * 1e6:.2f}")
        print(f"{point}_pm_sample_deg: {margin:.2f}")
        print(f"bandwidth_sample_mhz = {bandwidth / 1e6:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s: {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
