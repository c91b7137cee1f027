# ----------------------------------------------------------------------------
# bandstep.py    full transient of one tracking band step
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import osc      # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
# A whole tracking step is 100 to 250 us of a running ring, some hours of
# CPU, so the ring is resolved only where the gate of the stepping unit
# crosses the switch threshold (SLICE). The drivers reach the slice in a
# coarse run with the ring enabled, and the fine run starts from the node
# voltages at its end.
# At ff the coarse run's ring oscillates at 10 ns steps and costs over 40 s of
# CPU a us, so there the drivers reach the slice with the ring stopped (en
# low, as in the driver run) and the ring starts at the fine run's lead. The
# ff map peaks at the lowest forced gate level, so its slice reaches lower.
#             gate slice, x vdd   ring on before it   fine step ceiling over the upper band
PLANS       = {"ss": ((0.55, 0.35), True,               1.2),
               "ff": ((0.44, 0.27), False,              1.3)}
DEFAULT     = ((0.55, 0.30), True, 1.3)
LEAD         = 0.5e-6                # fine run before the slice, for the ring to settle
COARSE_STEP  = 10e-9
COARSE_OPTS  = "method=gear trtol=50"
SMOOTH       = 300e-9                # boxcar of the period-by-period frequency
PROBES       = ("v(clk)", "v(xvco.sw{unit})")


class BenchError(RuntimeError):
    pass


def pins(first, last, vdd, at=None):
    """Band pins at code first, stepping to last at time at (None: last alone)."""
    lines = []
    for bit in range(3):
        before, after = (first >> bit) & 1, (last >> bit) & 1
        if at is None:
            source = f"dc {after * vdd:.6g}"
        else:
            source = (f"pwl(0 {before * vdd:.6g} {at:.6g} {before * vdd:.6g}"
                      f" {at + 1e-9:.6g} {after * vdd:.6g})")
        lines.append(f"vband{bit}   pb{bit}  0 {source}")
        lines.append(f"rband{bit}   pb{bit}  band{bit}  {osc.DRIVE}")
    return "\n".join(lines)


def deck(title, header, netlist, vdd, band_pins, options, control, state=""):
    return f"""{title}
.include {header}
.include {netlist}

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
vdd      vdd   0 {{vdd}}
vctrl    vctrl 0 dc {osc.VMID * vdd:.6g}
{band_pins}
rfast    band_fast 0   {osc.DRIVE}
ren      en    vdd     {osc.DRIVE}

{osc.RING_BLOCK}
{state}
.options {options}
.control
set num_threads=1
{control}
.endc
.end
"""


# ----------------------------------------------------------------------------
# State at the end of the coarse run
# ----------------------------------------------------------------------------
# Device-internal nodes (names with #) cannot take an .ic, so they are left
# to the operating point, which is solved with every other node held. The
# kicked ring node keeps the ring block's own kick, because the coarse run's
# ring does not oscillate and would otherwise start balanced.

def read_state(path):
    """{node: voltage} of the last point of an ngspice ascii raw file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    head, found, values = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    if not found or not count:
        raise BenchError(f"{path}: not an ascii raw file")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1], re.M)
    if len(names) != int(count.group(1)):
        raise BenchError(f"{path}: {len(names)} variables listed, {count.group(1)} declared")
    numbers = values.split()
    points = []
    while numbers:
        if len(numbers) < len(names) + 1:
            raise BenchError(f"{path}: a point is cut short")
        points.append([float(value) for value in numbers[1:len(names) + 1]])
        numbers = numbers[len(names) + 1:]
    if not points:
        raise BenchError(f"{path}: no point")
    state = {}
    for name, value in zip(names, points[-1]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match.group(1):
            state[match.group(1)] = value
    if not state:
        raise BenchError(f"{path}: no node voltage")
    return state


def state_lines(state, kicked="xvco.r1p"):
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(state.items())
                     if node != kicked)


# ----------------------------------------------------------------------------
# Frequency against time
# ----------------------------------------------------------------------------

def smoothed_frequency(t, clk, vdd, span=SMOOTH):
    """(times, frequencies): rising edges at vdd/2 counted over span, one
    point an edge."""
    edges = measure.crossings(t, clk, vdd / 2, +1)
    if len(edges) < 4:
        raise BenchError(f"only {len(edges)} ring edges")
    period = np.median(np.diff(edges))
    cycles = max(1, int(round(span / period)))
    if len(edges) <= cycles + 1:
        raise BenchError(f"{len(edges)} ring edges, fewer than one {span * 1e9:.0f} ns span")
    first, last = edges[:-cycles], edges[cycles:]
    return (first + last) / 2, cycles / (last - first)


def steps_a_cycle(t, clk, vdd, after=0.0):
    """Least number of time points in one ring cycle from time after on."""
    edges = measure.crossings(t, clk, vdd / 2, +1)
    edges = edges[edges >= after]
    if len(edges) < 2:
        raise BenchError("fewer than two ring edges")
    counts = np.diff(np.searchsorted(t, edges))
    return int(counts.min())


def compare(times, ring, mapped, start, end):
    """Largest difference of ring and mapped and each one's excursion beyond
    the change from start to end, all in shares of the change."""
    ring, mapped = np.asarray(ring, dtype=float), np.asarray(mapped, dtype=float)
    if len(ring) == 0 or len(ring) != len(mapped) or len(times) != len(ring):
        raise BenchError("nothing to compare")
    if end == start:
        raise BenchError("no change between the bands")
    change = end - start
    difference = (ring - mapped) / change
    worst = int(np.argmax(np.abs(difference)))
    return {"difference": float(difference[worst]), "at": float(times[worst]),
            "ring_peak": osc.excursion(ring, start, end),
            "map_peak": osc.excursion(mapped, start, end),
            "ring_top": float(times[int(np.argmax(ring * np.sign(change)))]),
            "map_top": float(times[int(np.argmax(mapped * np.sign(change)))])}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    try:
        osc.run(path, path[:-3] + ".log")
    except osc.BenchError as error:
        raise BenchError(str(error)) from None


def driver_probe(code, direction):
    cases, probes, _ = osc.driver_deck("", "", "")
    return probes[cases.index((code, False, direction))]


def full_step(header, netlist, workdir, code, direction, table, curves, plan=DEFAULT):
    vdd = osc.supply(header)
    unit = code + 1
    first, last = (code, code + 1) if direction == "up" else (code + 1, code)
    slice_levels, ring_on, ceiling = plan
    t, gate = table["time"], table[driver_probe(code, direction)]
    falling = direction == "up"
    passed = [np.nonzero(gate < level * vdd if falling else gate > level * vdd)[0]
              for level in (slice_levels if falling else slice_levels[::-1])]
    if any(len(found) == 0 for found in passed):
        raise BenchError(f"driver gate of step {code} {direction} never crosses the slice")
    begin = float(t[passed[0][0]]) - LEAD
    finish = float(t[passed[1][0]])
    if begin <= osc.STEP_DELAY:
        raise BenchError("slice starts before the code change")

    # Coarse run to the slice, ring enabled
    coarse = os.path.join(workdir, "coarse.sp")
    raw = os.path.join(workdir, "coarse.raw")
    control = (f"save all\ntran {COARSE_STEP:.4g} {begin:.6g} {begin - 2 * COARSE_STEP:.6g}"
               f" {COARSE_STEP:.4g}\nset filetype=ascii\nwrite {raw}")
    text = deck("band step, drivers to the slice", header, netlist, vdd,
                pins(first, last, vdd, osc.STEP_DELAY), COARSE_OPTS, control)
    if not ring_on:
        text = text.replace("ren      en    vdd ", "ren      en    0   ")
    run_deck(coarse, text)
    state = read_state(raw)

    # Fine run through the slice
    top = ceiling * max(curves[code][1], curves[code + 1][1])
    step = 1 / (osc.STEPS * top)
    fine = os.path.join(workdir, "fine.sp")
    data = os.path.join(workdir, "fine.dat")
    columns = [name.format(unit=unit) for name in PROBES]
    control = (f"set wr_singlescale\nset wr_vecnames\nsave {' '.join(columns)}\n"
               f"tran 1p {finish - begin:.6g} 0 {step:.4g}\nwrdata {data} {' '.join(columns)}")
    run_deck(fine, deck("band step through the slice", header, netlist, vdd,
                        pins(first, last, vdd), "method=trap", control, state_lines(state)))
    record = measure.read_table(data, columns)
    record["time"] = record["time"] + begin
    return record, columns, begin, finish, step


def main():
    parser = argparse.ArgumentParser(description="full transient of one tracking band step")
    parser.add_argument("--code", type=int, default=osc.STEP_CODES[0], choices=osc.STEP_CODES)
    parser.add_argument("--direction", default="up", choices=osc.DIRECTIONS)
    options = parser.parse_args()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    os.makedirs(workdir, exist_ok=True)
    vdd = osc.supply(header)
    code, direction = options.code, options.direction
    plan = PLANS.get(os.environ.get("SIGNOFF_CORNER", ""), DEFAULT)

    # Quasi-static map, as the osc bench builds it
    table = osc.driver_table(header, netlist, os.path.join(workdir, "driver"))
    top = osc.top_frequency(header, netlist, os.path.join(workdir, "map"))
    curves = osc.band_curves(header, netlist, os.path.join(workdir, "map"),
                             bands=[code, code + 1], gates=osc.gate_plan(vdd), top=top)
    start, end = curves[code][1], curves[code + 1][1]
    if direction == "down":
        start, end = end, start
    track = osc.step_track(table[driver_probe(code, direction)], vdd, curves[code],
                           curves[code + 1][1])
    print(f"map of step {code} {direction}: {start / 1e6:.1f} to {end / 1e6:.1f} MHz at VMID, "
          "gate levels " + ", ".join(f"{level:.2f}" for level in osc.GATE_LEVELS) + " vdd at "
          + ", ".join(f"{value / 1e6:.1f}" for value in curves[code][3:]) + " MHz")

    record, columns, begin, finish, step = full_step(header, netlist, workdir, code, direction,
                                                     table, curves, plan)
    clk, own_gate = record[columns[0]], record[columns[1]]
    least = steps_a_cycle(record["time"], clk, vdd, begin + LEAD)
    if least < osc.MIN_STEPS:
        raise BenchError(f"{least} time points in a ring cycle, fewer than {osc.MIN_STEPS}")

    # Ring against the map, on the driver run's gate and on the run's own
    times, ring = smoothed_frequency(record["time"], clk, vdd)
    settled = times >= begin + LEAD
    times, ring = times[settled], ring[settled]
    on_driver = np.interp(times, table["time"], track)
    own = osc.step_track(np.interp(times, record["time"], own_gate), vdd, curves[code],
                         curves[code + 1][1])
    driver_gate = np.interp(times, table["time"], table[driver_probe(code, direction)])
    run_gate = np.interp(times, record["time"], own_gate)
    print(f"slice: {begin * 1e6:.2f} to {finish * 1e6:.2f} us after the start, gate "
          f"{plan[0][0]:.2f} to {plan[0][1]:.2f} vdd in the driver run, ring "
          f"{'enabled' if plan[1] else 'stopped'} at {COARSE_STEP * 1e9:.0f} ns steps "
          f"({COARSE_OPTS}) before it, {step * 1e12:.1f} ps "
          f"steps in it, at least {least} points a cycle")
    print(f"gate of the run less the driver run's: {(run_gate - driver_gate).min() * 1e3:.1f} to "
          f"{(run_gate - driver_gate).max() * 1e3:.1f} mV over the slice")
    for name, mapped in (("driver run's gate", on_driver), ("run's own gate", own)):
        found = compare(times, ring, mapped, start, end)
        print(f"ring against the map on the {name}: largest difference "
              f"{found['difference'] * 100:+.1f}% of the change at {found['at'] * 1e6:.2f} us, "
              f"excursion {found['ring_peak'] * 100:.1f}% in the ring (top at "
              f"{found['ring_top'] * 1e6:.2f} us) and {found['map_peak'] * 100:.1f}% in the map "
              f"(top at {found['map_top'] * 1e6:.2f} us)")
    found = compare(times, ring, on_driver, start, end)
    print(f"ring peak {ring.max() / 1e6:.1f} MHz, map peak {on_driver.max() / 1e6:.1f} MHz, "
          f"upper band {max(start, end) / 1e6:.1f} MHz")
    print(f"bandstep_difference_pct = {abs(found['difference']) * 100:.2f}")
    print(f"bandstep_ring_excursion_pct = {found['ring_peak'] * 100:.2f}")
    print(f"bandstep_map_excursion_pct = {found['map_peak'] * 100:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, osc.BenchError, ValueError, KeyError, OSError) as error:
        print(f"band step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
