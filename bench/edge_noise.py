# ----------------------------------------------------------------------------
# edge_noise.py    edge jitter of the dividers, PFD and output buffer
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import equations  # noqa: E402
import kitcells   # noqa: E402
import measure    # noqa: E402
import netlists   # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
CLOCK_EDGE    = 50e-12               # ring stand-in, as in the divider bench
REF_EDGE      = 200e-12              # the reference pin's slowest allowed edge
CLOCK_DELAY   = 0.3e-9
RELEASE       = 1e-9                 # div_rst falls
REF_DELAY     = 0.5e-9               # reference edge near the first feedback edge
STEP          = 5e-12                # largest time step
WINDOW        = (0.8, 1.2)           # recorded stretch, in reference periods after release
LEAVE         = 0.1                  # share of the swing that starts an edge's window
LOAD          = 0.5e-12              # converter clock input beside its kit clkbuf_8
OUTPUT_RATE   = equations.F_OUT / 4
NOISE_SWEEP   = "dec 2 1k 100meg"    # top point is the white floor
KIT           = ["clkbuf_2", "clkbuf_4", "clkbuf_8", "buf_1"]
CORE_WIRES    = ("clk_vco", "q400", "q200", "q100", "fb", "fbb", "fb_half", "ref", "clk_adc")
SUPPLIES      = {"0", "vdd", "vss", "vbench", "gnd"}
HELD          = ("xdiv400", "xdiv200", "xdiv100", "xdiv50", "xout", "xpfdcp")

# Where each source enters the loop
SHARED, FEEDBACK, OUTPUT = "shared", "reference", "output"
SOURCES = {
    "dividers_shared":   SHARED,     # div400 and div200, on the output and the feedback edge
    "dividers_feedback": FEEDBACK,   # div100 and div50
    "pfd_inputs":        FEEDBACK,   # both input paths through the flops to the pump switches
    "output_buffer":     OUTPUT,
}


class EdgeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def paths(netlist):
    """(source, stage, trigger net, path nets, last net's direction) of every edge counted.

    Every trigger is a rising edge. The last net of a path is the edge that
    matters downstream, and every net before it switches in turn.
    """
    def pfd(*path):
        return netlists.inner_net(netlist, "xpfdcp", *path)

    return [
        ("dividers_shared",   "div400",   "clk_vco", ["xdiv400.state", "q400"], +1),
        ("dividers_shared",   "div200",   "q400",    ["xdiv200.state", "q200"], +1),
        ("dividers_feedback", "div100",   "q200",    ["xdiv100.state", "q100"], +1),
        ("dividers_feedback", "div50",    "q100",    ["xdiv50.state", "fb"], +1),
        ("output_buffer",     "outbuf",   "q200",    ["xout.gate", "xout.h", "xout.k", "clk_adc"], +1),
        ("pfd_inputs", "reference path", "ref",
         [pfd("xpfd", name) for name in ("ref_n", "ref_i", "ref_b", "ref_t1", "ref_t2")]
         + ["xpfdcp.up", pfd("xcp", "gpmain")], -1),
        ("pfd_inputs", "feedback path", "fb",
         [pfd("xpfd", name) for name in ("fb_n", "fb_i", "fb_b", "fb_c1", "fb_c2")]
         + ["xpfdcp.dnb", pfd("xcp", "gnmain")], +1),
    ]


def subcircuits(netlist):
    """{name: (ports, [(element, nets)])} of every subcircuit in the netlist."""
    import budget
    found, current = {}, None
    for line in budget._lines(netlist):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            continue
        if head == ".ends":
            current = None
            continue
        if current is None or head.startswith("."):
            continue
        plain = [word.lower() for word in words if "=" not in word]
        if head[0] == "x":
            nets = plain[1:-1]
            model = plain[-1]
        elif head[0] in "rclvm":
            nets, model = plain[1:3] if head[0] != "m" else plain[1:5], None
        else:
            continue
        found[current][1].append((plain[0], nets, model))
    return found


def inner_nets(cells, cell, prefix):
    """Full names of the nets inside one instance, children's included."""
    if cell not in cells:
        raise EdgeError(f"no subcircuit {cell}")
    ports, elements = cells[cell]
    nets = set()
    for element, element_nets, model in elements:
        nets |= {net for net in element_nets if net not in ports and net not in SUPPLIES}
        if model in cells:
            nets |= inner_nets(cells, model, f"{prefix}.{element}")
    return {net if net.startswith(prefix + ".") else f"{prefix}.{net}" for net in nets}


def core_wires():
    """Estimated wire loads of the nets between blocks, from ip/stillock_core.spice."""
    path = os.path.join(ROOT, "ip", "stillock_core.spice")
    with open(path) as handle:
        text = handle.read()
    wires = {}
    for net in CORE_WIRES:
        match = re.search(rf"^cw_\w+\s+{net}\s+vss\s+(\S+)", text, re.M)
        if not match:
            raise EdgeError(f"{path}: no wire load on {net}")
        wires[net] = match.group(1)
    return wires


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def circuit(header, netlist, kit, vdd, vctrl, title, pfd=True):
    period = 1 / equations.F_OUT
    reference = 1 / equations.F_REF
    first = CLOCK_DELAY + period * math.ceil((RELEASE - CLOCK_DELAY) / period)
    wires = "\n".join(f"cw_{net:<8} {net:<8} 0 {value}" for net, value in core_wires().items())
    front = f"""
* PFD and pump in lock, pump output held at the lock point
xbias    vdd ibcp ibvco ibcmp islew vl vmid vh vdd 0 bias
rvco     ibvco  vdd 20k
rcmp     ibcmp  vdd 50k
rslew    islew  vdd 200k
vvcp     vcp    0 {vctrl:.6g}
xpfdcp   ref fb vbench vbench 0 vmid ibcp vcp ref_fast fb_fast vdd 0 pfdcp
cw_ref_fast ref_fast 0 13f
cw_fb_fast  fb_fast  0 13f
""" if pfd else ""
    return f"""{title}
.include {header}
.include {kit}
.include {netlist}

vdd      vdd    0 {vdd:.6g}
vbench   vbench 0 {vdd:.6g}

* ring stand-in, reference and reset through kit buffers
vclock   clock  0 pulse(0 {vdd:.6g} {CLOCK_DELAY:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})
xclock   clock  0 0 vbench vbench clk_vco sky130_fd_sc_hd__clkbuf_4
vref_src ref_src 0 pulse(0 {vdd:.6g} {first + REF_DELAY:.6g} {REF_EDGE:.4g} {REF_EDGE:.4g} {reference / 2 - REF_EDGE:.6g} {reference:.6g})
xref_drv ref_src 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_2
vrst_src rst_src 0 pwl(0 {vdd:.6g} {RELEASE:.4g} {vdd:.6g} {RELEASE + 50e-12:.4g} 0)
xrst_drv rst_src 0 0 vbench vbench div_rst sky130_fd_sc_hd__buf_1

* divider chain and output buffer, as in the core
xdiv400  clk_vco div_rst q400 q400b vdd 0 div2
xdiv200  q400 div_rst q200 q200b vdd 0 div2
xdiv100  q200 div_rst q100 q100b vdd 0 div2
xdiv50   q100 div_rst fb fbb vdd 0 div2
xdiv25   fbb div_rst fb_half fb_halfb vdd 0 div2
xout     q200 vbench clk_adc vdd 0 outbuf
xadc     clk_adc 0 0 vbench vbench adc_clk sky130_fd_sc_hd__clkbuf_8
cadc     clk_adc 0 {LOAD:.4g}
{front}
{wires}
"""


def frozen_circuit(header, netlist, vdd, vctrl, title):
    """The held blocks alone, without drivers, bias or loads.

    Every net of theirs is held at an operating point, so nothing else
    changes the noise into a held net, and the bias block's start-up would
    otherwise send every operating point through gmin stepping.
    """
    return f"""{title}
.include {header}
.include {netlist}

vdd      vdd    0 {vdd:.6g}
vbench   vbench 0 {vdd:.6g}
vrst     div_rst 0 0
vvcp     vcp    0 {vctrl:.6g}
xdiv400  clk_vco div_rst q400 q400b vdd 0 div2
xdiv200  q400 div_rst q200 q200b vdd 0 div2
xdiv100  q200 div_rst q100 q100b vdd 0 div2
xdiv50   q100 div_rst fb fbb vdd 0 div2
xout     q200 vbench clk_adc vdd 0 outbuf
xpfdcp   ref fb vbench vbench 0 vmid ibcp vcp ref_fast fb_fast vdd 0 pfdcp
"""


def transient_deck(text, nets, data):
    period = 1 / equations.F_REF
    start, stop = (RELEASE + share * period for share in WINDOW)
    probes = " ".join(f"v({net})" for net in nets)
    return text + f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} {start:.6g} {STEP:.4g}
wrdata {data} {probes}
.endc
.end
"""


def noise_deck(text, held, sensed, points, prefix):
    """Every held net at each point's values, the point's own net through a sense."""
    first = points[0]["levels"]
    text += "\n* nets held at the edge, the switching nets through current senses\n"
    for index, net in enumerate(sensed):
        text += (f"vf_{index} f_{index} 0 dc {first[net]:.6f}\n"
                 f"vs_{index} f_{index} {net} 0\n"
                 f"hsense_{index} sense_{index} 0 vs_{index} 1\n")
    plain = [net for net in held if net not in sensed]
    for index, net in enumerate(plain):
        text += f"vh_{index} {net} 0 dc {first[net]:.6f}\n"
    text += "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n"
    text += "\n.options sparse\n.control\nset num_threads=1\nset filetype=binary\n"
    for number, point in enumerate(points, start=1):
        levels = point["levels"]
        for index, net in enumerate(sensed):
            text += f"alter @vf_{index}[dc] = {levels[net]:.6f}\n"
        for index, net in enumerate(plain):
            text += f"alter @vh_{index}[dc] = {levels[net]:.6f}\n"
        index = sensed.index(point["net"])
        # Plots are dropped after each write, because every later analysis
        # slows with the plots that are kept, and their names then restart
        text += (f"op\nprint i(vs_{index})\n"
                 f"noise v(sense_{index}) vnin {NOISE_SWEEP} 1\n"
                 f"setplot noise1\nwrite {prefix}{number}.raw\ndestroy all\n")
    return text + ".endc\n.end\n"


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edge_times(t, waves, trigger, path, final):
    """Crossing time, direction, slope and window of each net of one path.

    The last net's last complete crossing is taken, and each net before it
    is the last crossing of that net before the next one. A net's level is
    taken at the midpoint of its own swing, and its window runs from where
    it has left LEAVE of the swing to that crossing.
    """
    found = []
    later = None
    for net in reversed([trigger] + path):
        v = waves[f"v({net})"]
        low, high = float(np.min(v)), float(np.max(v))
        if high - low <= 0:
            raise EdgeError(f"{net} does not switch")
        middle = 0.5 * (low + high)
        rising, falling = measure.crossings(t, v, middle, +1), measure.crossings(t, v, middle, -1)
        edges = sorted([(time, +1) for time in rising] + [(time, -1) for time in falling])
        if later is not None:
            edges = [edge for edge in edges if edge[0] < later]
        else:
            edges = [edge for edge in edges if edge[0] < t[-1] - 0.2e-9 and edge[1] == final]
        if not edges:
            raise EdgeError(f"{net} has no crossing before {later if later else t[-1]:.4g} s")
        crossing, direction = edges[-1]
        start_level = high if direction < 0 else low
        leave = start_level + direction * LEAVE * (high - low)
        before = measure.crossings(t[t <= crossing], v[t <= crossing], leave, direction)
        if not len(before):
            raise EdgeError(f"{net} crosses at {crossing:.4g} s without leaving its level first")
        slope = float(np.interp(crossing, t[1:], np.diff(v) / np.diff(t)))
        found.append({"net": net, "time": float(crossing), "direction": direction,
                      "slope": slope, "window": float(crossing - before[-1])})
        later = crossing
    found.reverse()
    trigger_edge, edges = found[0], found[1:]
    if trigger_edge["direction"] < 0:
        raise EdgeError(f"{path[0]} switches after a falling edge of {trigger}")
    if edges[-1]["time"] - trigger_edge["time"] > 2e-9:
        raise EdgeError(f"{path[-1]} follows {trigger} by "
                        f"{(edges[-1]['time'] - trigger_edge['time']) * 1e9:.2f} ns")
    return trigger_edge, edges


def edge_jitter(white, flicker, window, current, slope):
    """Edge time variance (s^2) and flicker time density (s^2/Hz) of one node.

    white and flicker are the one-sided noise current densities (A^2/Hz)
    into the node held at its crossing, current the devices' current there
    and slope its dv/dt. A charge q on the node in the window moves the
    crossing by q / current, and white noise adds white / 2 of charge
    variance a second. Flicker moves slowly against the window, so it adds
    its current times the window.
    """
    window = float(window)
    flicker = np.asarray(flicker, dtype=float)
    if not (window > 0 and math.isfinite(window)):
        raise EdgeError(f"edge window {window!r} is not positive")
    if not (math.isfinite(current) and math.isfinite(slope)) or current * slope <= 0:
        raise EdgeError(f"current {current!r} A and slope {slope!r} V/s disagree in sign")
    if not (math.isfinite(white) and white >= 0) or np.any(~np.isfinite(flicker)) \
            or np.any(flicker < 0):
        raise EdgeError("noise density is negative or not finite")
    return white * window / (2 * current ** 2), flicker * (window / current) ** 2


def levels_at(t, waves, moment):
    return {name[2:-1]: float(np.interp(moment, t, values))
            for name, values in waves.items() if name.startswith("v(")}


# Each counted edge is read in one transient of the blocks in place. At every
# switching net's crossing the blocks alone are held at the transient's levels,
# and .noise of the current into that net gives the noise of the devices that
# conduct there. That noise gathered over the window in which the net moves to
# its crossing, over the devices' current, is the edge's time jitter.

def estimate(header, netlist, workdir, vdd, vctrl, offsets, run):
    """Edge jitter by source: per-event variance, rate, flicker density and entry.

    run(deck, log) runs one ngspice deck and raises on a failure.
    """
    import budget
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    kit = kitcells.extract(KIT, os.path.join(workdir, "kit.spice"))
    try:
        edges_of = paths(netlist)
    except (OSError, ValueError) as error:
        raise EdgeError(str(error)) from None
    cells = subcircuits(netlist)
    held = set()
    for instance, cell in zip(HELD, ("div2",) * 4 + ("outbuf", "pfdcp")):
        held |= inner_nets(cells, cell, instance)
    held |= {"clk_vco", "q400", "q400b", "q200", "q200b", "q100", "q100b", "fb", "fbb", "ref",
             "clk_adc", "ref_fast", "fb_fast", "vmid", "ibcp"}
    sensed = sorted({net for _, _, _, path, _ in edges_of for net in path})
    missing = [net for net in sensed if net not in held]
    if missing:
        raise EdgeError(f"path nets {', '.join(missing)} are not in the held blocks")
    held = sorted(held)

    # Transient in place
    text = circuit(header, netlist, kit, vdd, vctrl, "edge jitter of dividers, PFD and buffer")
    deck = os.path.join(workdir, "edges.sp")
    data = os.path.join(workdir, "edges.dat")
    with open(deck, "w") as handle:
        handle.write(transient_deck(text, held, data))
    run(deck, os.path.join(workdir, "edges.log"))
    try:
        waves = measure.read_table(data, [f"v({net})" for net in held])
    except ValueError as error:
        raise EdgeError(str(error)) from None
    t = waves.pop("time")

    points = []
    for source, stage, trigger, path, direction in edges_of:
        _, found = edge_times(t, waves, trigger, path, direction)
        for edge in found:
            points.append(dict(edge, source=source, stage=stage,
                               levels=levels_at(t, waves, edge["time"])))

    # Frozen noise at each crossing
    prefix = os.path.join(workdir, "edge_noise")
    deck = os.path.join(workdir, "edge_noise.sp")
    with open(deck, "w") as handle:
        handle.write(noise_deck(frozen_circuit(header, netlist, vdd, vctrl,
                                               "edge noise at the crossings"),
                                held, sensed, points, prefix))
    log = os.path.join(workdir, "edge_noise.log")
    run(deck, log)
    with open(log) as handle:
        currents = re.findall(r"^i\(vs_\d+\)\s*=\s*(\S+)", handle.read(), re.M)
    if len(currents) != len(points):
        raise EdgeError(f"{log}: {len(currents)} operating currents for {len(points)} edges")

    sources = {name: {"entry": entry, "white_s2": 0.0, "flicker_s2_per_hz": np.zeros(len(offsets)),
                      "rate_hz": OUTPUT_RATE if entry != FEEDBACK else equations.F_REF}
               for name, entry in SOURCES.items()}
    table = []
    for number, (point, sensed_current) in enumerate(zip(points, currents), start=1):
        vectors = budget.read_raw(f"{prefix}{number}.raw")
        devices = budget.device_noise(vectors)
        frequency = vectors["frequency"]
        total = sum(value[0] for value in devices.values())
        flicker = sum(value[1] for value in devices.values())
        white = max(float(total[-1] - flicker[-1]), 0.0)

        # The sense carries the held node's current from the node into its source
        current = -float(sensed_current)
        variance, density = edge_jitter(white, budget._at(frequency, flicker, offsets),
                                        point["window"], current, point["slope"])
        entry = sources[point["source"]]
        entry["white_s2"] += variance
        entry["flicker_s2_per_hz"] = entry["flicker_s2_per_hz"] + density
        table.append({key: point[key] for key in ("source", "stage", "net", "time", "direction",
                                                  "slope", "window")}
                     | {"current_a": current, "capacitance_f": current / point["slope"],
                        "white_a2_per_hz": white, "sigma_s": math.sqrt(variance)})
    for entry in sources.values():
        entry["flicker_s2_per_hz"] = [float(value) for value in entry["flicker_s2_per_hz"]]
    return sources, table


# ----------------------------------------------------------------------------
# Check of the window against charge kicks
# ----------------------------------------------------------------------------
KICK_CHARGE   = 0.5e-15
KICK_WIDTH    = 5e-12
KICK_SPAN     = (-150e-12, 50e-12)   # kick times around the node's own crossing
KICK_POINTS   = 16
KICK_SETTLE   = 8                    # output edges before the first kick
KICK_STEP     = 2e-12


def kick_check(header, netlist, workdir, vdd):
    """Time shift per charge at kicks around the first divider's rising edges.

    Each kick goes into one of the stage's switching nets at one output
    edge, at a time that steps across KICK_SPAN around that net's crossing,
    and the output crossing is read against an unkicked run. Returns, for
    each net, the integral of h^2 against the window over current squared
    that the estimate uses, and the same for h against window over current.
    """
    import budget
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    kit = kitcells.extract(KIT, os.path.join(workdir, "kit.spice"))
    trigger, path = "clk_vco", ["xdiv400.state", "q400"]
    output = path[-1]
    text = circuit(header, netlist, kit, vdd, 0.0, "edge kicks on the first divider", pfd=False)
    period = 2 / equations.F_OUT
    count = len(path) * KICK_POINTS
    stop = RELEASE + (KICK_SETTLE + count + 2) * period
    nets = [trigger] + path

    def transient(name, kicks):
        deck = os.path.join(workdir, f"kick_{name}.sp")
        data = os.path.join(workdir, f"kick_{name}.dat")
        body = text
        for index, (net, points) in enumerate(kicks.items()):
            body += f"ikick_{index} 0 {net} pwl({' '.join(points)})\n"
        body += f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {KICK_STEP:.4g}
wrdata {data} {' '.join(f"v({net})" for net in nets)}
.endc
.end
"""
        with open(deck, "w") as handle:
            handle.write(body)
        budget.run(deck, os.path.join(workdir, f"kick_{name}.log"))
        try:
            return measure.read_table(data, [f"v({net})" for net in nets])
        except ValueError as error:
            raise EdgeError(str(error)) from None

    free = transient("free", {})
    t = free["time"]
    level = 0.5 * vdd
    edges = measure.crossings(t, free[f"v({output})"], level, +1)
    edges = edges[edges > RELEASE][KICK_SETTLE:KICK_SETTLE + count]
    if len(edges) < count:
        raise EdgeError(f"{output} made {len(edges)} rising edges, {count} needed")

    # Kick plan and the estimate's own figures at the same edge
    plan, figures = {}, {}
    offsets = np.linspace(*KICK_SPAN, KICK_POINTS)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for index, net in enumerate(path):
        window = (t > edges[0] - period / 2) & (t <= edges[0] + 0.3e-9)
        waves = {f"v({name})": free[f"v({name})"][window] for name in nets}
        _, found = edge_times(t[window], waves, trigger, path, +1)
        edge = found[index]
        figures[net] = edge
        points = ["0 0"]
        for k, offset in enumerate(offsets):
            centre = edge["time"] - edges[0] + edges[index * KICK_POINTS + k] + offset
            points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {peak:.6e}",
                       f"{centre + KICK_WIDTH / 2:.6e} 0"]
        plan[net] = points
    kicked = transient("kicked", plan)
    moved = measure.crossings(kicked["time"], kicked[f"v({output})"], level, +1)
    moved = moved[moved > RELEASE][KICK_SETTLE:KICK_SETTLE + count]
    if len(moved) != count or np.max(np.abs(moved - edges)) > 0.1 * period:
        raise EdgeError("kicked edges do not pair with the unkicked run's")
    result = {}
    for index, net in enumerate(path):
        shift = (moved - edges)[index * KICK_POINTS:(index + 1) * KICK_POINTS]
        sensitivity = -shift / KICK_CHARGE * np.sign(figures[net]["slope"])
        result[net] = {"offsets_s": list(offsets), "h_s_per_c": list(sensitivity),
                       "h2_integral": float(np.trapezoid(sensitivity ** 2, offsets)),
                       "h_integral": float(np.trapezoid(sensitivity, offsets)),
                       "slope": figures[net]["slope"], "window": figures[net]["window"]}
    return result


def main(argv=None):
    import argparse
    import json
    import budget
    parser = argparse.ArgumentParser(description="charge kicks on the first divider's edges")
    parser.add_argument("--corner", choices=sorted(budget.SIGNOFF_TEMPS), required=True)
    parser.add_argument("--workdir", required=True)
    args = parser.parse_args(argv)
    temp = budget.SIGNOFF_TEMPS[args.corner]
    workdir = os.path.abspath(args.workdir)
    os.makedirs(workdir, exist_ok=True)
    header = budget.kit_header(args.corner, temp, os.path.join(workdir, "header.spice"))
    netlist = os.path.join(workdir, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in ("div2", "outbuf"):
            with open(os.path.join(ROOT, "ip", f"{cell}.spice")) as source:
                handle.write(source.read() + "\n")
    result = kick_check(header, netlist, workdir, budget.supply(header))
    print(f"run: kicks on div400 at {args.corner}, {temp} C, schematic")
    for net, figures in result.items():
        print(f"kicks into {net}: integral of h^2 {figures['h2_integral']:.4g} s^3/C^2, "
              f"of h {figures['h_integral']:.4g} s^2/C, peak h {max(figures['h_s_per_c']):.4g} s/C, "
              f"window {figures['window'] * 1e12:.1f} ps, slope {figures['slope'] / 1e9:.2f} V/ns")
    with open(os.path.join(workdir, "kicks.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EdgeError, ValueError, OSError) as error:
        print(f"edge kicks failed: {error}", file=sys.stderr)
        sys.exit(1)
