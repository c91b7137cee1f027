# ----------------------------------------------------------------------------
# osc.py    oscillator sign-off bench: bands, gain and band step
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure      # noqa: E402
import netlists     # noqa: E402
import vctrl_load   # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
VL, VMID, VH  = 0.35, 0.50, 0.65      # drift window, fractions of vdd
BANDS         = 8
STEP_RATIO    = 1.16                  # nominal frequency ratio of adjacent bands
SETTLE        = 12e-9                 # start-up from the operating point, top band
WINDOW        = 8e-9                  # measured part at the end of a run, top band
SETTLE_CYCLES = 8                     # the same in cycles, once the top band is known
WINDOW_CYCLES = 6
TOP_HZ        = 2.8e9                 # ceiling of the top band over the corners
TOP_MARGIN    = 1.15                  # measured top band to the ceiling of its runs
STEPS         = 52                    # time steps a cycle at the band's ceiling
MIN_STEPS     = 50                    # least time steps a cycle, checked on the data
DRIVE         = "1k"                  # source resistance of the band and enable pins
INJECT        = 20e-6                 # extra tail reference current for alpha, large enough
                                      # that reading noise moves alpha little
ALPHA_BANDS   = (0, 4, 7)             # alpha falls with the band, so the ends bound it
CHECK_LENGTH  = 3                     # run length of the settling check
TAIL_NODE     = "tail1"               # drain of the stage tail whose current is read
CARRIER       = 800e6                 # lock point of the input capacitance reading
JOBS          = 2                     # ngspice sessions of one point at once
RANGE_LOW     = 680e6                 # coverage that the bands must hold
RANGE_HIGH    = 920e6
POWER_CORNER  = "tt"
OWN_SUPPLY    = "vddo"                # the vco's own supply and its source, coverage runs
ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Lower bands run slower, so their runs and time steps grow by the band
# ratio and every run holds about the same number of cycles and points.


def scale(band):
    return STEP_RATIO ** (BANDS - 1 - band)


class BenchError(RuntimeError):
    pass


def supply(header):
    with open(header) as handle:
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
    if not match:
        raise BenchError(f"{header}: no .param vdd")
    return float(match.group(1))


def run(deck_path, log_path):
    result = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True,
                            cwd=os.path.dirname(deck_path))
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()

    # ngspice only warns of an .ic on a missing node, such as a ring node that
    # a drawn cell renamed, and the ring left unkicked may start late.
    failed = ("timestep too small", "simulation interrupted", "ic on non-existent node")
    if result.returncode != 0 or any(words in text for words in failed):
        raise BenchError(f"ngspice failed on {deck_path}, see {log_path}")


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------
# A Run is one band at a list of control voltages, optionally followed by a
# list of forced levels on one unit's switch gate (gate = (unit, levels),
# vctrl at VMID). Every level is a transient of its own that starts at the
# operating point of that level, because the ring takes about 10 ns to
# settle after a control step at ss, and only the end of each transient is
# read. All transients of one call share one ngspice session, so the kit
# loads once. Outside its own transients a gate source hangs on 1 Pohm and
# loads nothing.


class Run:
    def __init__(self, band, vctrl, gate=None, speed=1.0, inject=0.0, top=None):
        self.band, self.vctrl, self.gate = band, list(vctrl), gate
        self.speed, self.inject, self.top = speed, inject, top
        if top is None:
            self.settle = SETTLE * scale(band)
            self.window = WINDOW * scale(band)
        else:
            self.settle = SETTLE_CYCLES / top * scale(band)
            self.window = WINDOW_CYCLES / top * scale(band)
        self.stop = self.settle + self.window
        self.step = scale(band) / (STEPS * (top or TOP_HZ)) / speed
        gated = [(None, level) for level in self.vctrl]
        if gate:
            gated += [(level, None) for level in gate[1]]
        self.points = gated
        self.count = len(self.points)

    def longer(self, factor):
        """The same run with its settling time stretched by factor."""
        other = Run(self.band, self.vctrl, self.gate, self.speed, self.inject, self.top)
        other.settle = factor * self.stop - self.window
        other.stop = factor * self.stop
        return other


# Bias, ring and divider load of every ring deck
RING_BLOCK = """* The bias block's other outputs end in resistors to vdd, standing in for the
* diode loads of their own consumers.
xbias    vdd ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd 0   bias
rcp      ibias_cp  vdd   20k
rcmp     ibias_cmp vdd   50k

* ----------------------------------------------------------------------------
* Oscillator and its divider load
* ----------------------------------------------------------------------------
xvco     vctrl band0 band1 band2 band_fast en ibias_vco islew clk vdd 0   vco
xdiv     clk   0     q   qb  vdd 0                                        div2

* A perfectly balanced ring starts only from numerical noise, so one node is
* kicked at the operating point.
.ic v(xvco.r1p)={0.6*vdd}
"""


def alone_block():
    """RING_BLOCK with the vco on a supply of its own."""
    ring = " islew clk vdd 0 "
    if RING_BLOCK.count(ring) != 1:
        raise BenchError("ring block has no single vco supply to move")
    return RING_BLOCK.replace(ring, f" islew clk {OWN_SUPPLY} 0 ")


def tail_unit(netlist):
    """Probe path of one device of the first stage tail, and the tail's width over its own.

    A drawn tail is extracted finger by finger under numbered names, so one
    finger is read and its current scaled by the tail's whole width.
    """
    inside, found = False, []
    try:
        lines = netlists.netlist_lines(netlist)
    except ValueError as error:
        raise BenchError(str(error)) from None
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "vco"
            continue
        if inside and words[0] == ".ends":
            break
        if inside and words[0][0] == "x" and len(words) > 5 and "nfet" in words[5] and words[1] == TAIL_NODE:
            width = [float(word[2:]) for word in words[6:] if word.startswith("w=")]
            if not width:
                raise BenchError(f"{netlist}: tail device {words[0]} has no width")
            found.append((words[0], words[2], words[3], words[5], width[0]))
    if not found:
        raise BenchError(f"{netlist}: no vco device drains {TAIL_NODE}")
    name, gate, source, model, width = found[0]
    total = sum(entry[4] for entry in found if entry[1:4] == (gate, source, model))
    return f"xvco.{name}.m{model}", total / width


def probes(alone, tail=None):
    if alone:
        return ["v(clk)", f"i({OWN_SUPPLY})"]
    return ["v(clk)", f"@m.{tail}[vds]", f"@m.{tail}[id]", f"@m.{tail}[vdsat]"]


def ring_deck(header, netlist, runs, vdd, data, alone=False, tail=None):
    """Deck of every point of runs.

    alone puts the vco on its own supply and reads that current in place of
    the tail's, because a drawn ring's devices are renumbered and the tail
    cannot be named.
    """
    units = sorted({run.gate[0] for run in runs if run.gate})
    gates = "\n".join(f"vgate{unit}   pg{unit}  0 dc {vdd}\nrgate{unit}   pg{unit}  xvco.sw{unit} 1e15"
                      for unit in units)
    steps = []
    index = 0
    for item in runs:
        bits = [(item.band >> bit) & 1 for bit in range(3)]
        for gate_level, vctrl in item.points:
            steps += [f"alter @vband{bit}[dc] = {bits[bit] * vdd}" for bit in range(3)]
            steps.append(f"alter @vctrl[dc] = {VMID * vdd if vctrl is None else vctrl:.6g}")
            steps.append(f"alter @iinject[dc] = {item.inject:.6g}")
            for unit in units:
                forced = gate_level is not None and item.gate[0] == unit
                if forced:
                    steps.append(f"alter @vgate{unit}[dc] = {gate_level:.6g}")
                steps.append(f"alter @rgate{unit}[resistance] = {1 if forced else 1e15}")
            steps += [f"tran 1p {item.stop:.5g} {item.stop - item.window:.5g} {item.step:.4g}",
                      f"wrdata {data}{index}.dat {' '.join(probes(alone, tail))}"]
            index += 1
    saves = "save " + " ".join(probes(alone, tail))
    control = "\n".join(steps)
    own = f"{OWN_SUPPLY}     {OWN_SUPPLY}  0 {{vdd}}\n" if alone else ""
    return f"""oscillator bench
.include {header}
.include {netlist}

* ----------------------------------------------------------------------------
* Supply, bias and pins
* ----------------------------------------------------------------------------
vdd      vdd   0 {{vdd}}
{own}vctrl    vctrl 0 dc {VMID * vdd:.5g}
vband0   pb0   0 dc 0
vband1   pb1   0 dc 0
vband2   pb2   0 dc 0
rband0   pb0   band0     {DRIVE}
rband1   pb1   band1     {DRIVE}
rband2   pb2   band2     {DRIVE}
rfast    band_fast 0     {DRIVE}
ren      en    vdd       {DRIVE}
iinject  vdd   xvco.vbn  dc 0
{gates}

{alone_block() if alone else RING_BLOCK}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{saves}
{control}
.endc
.end
"""


class Reading:
    """Frequency, mean tail current, tail headroom and steps a cycle of one
    transient, or, for a vco on its own supply, its power in place of the tail."""

    def __init__(self, freq, tail_amps, headroom, steps, power=None):
        self.freq, self.tail_amps, self.headroom, self.steps = freq, tail_amps, headroom, steps
        self.power = power


def cycle_power(t, clk, current, vdd):
    """Mean power drawn from a supply at vdd over the whole clk cycles of a record."""
    edges = measure.crossings(t, clk, vdd / 2, +1)
    if len(edges) < 2:
        raise BenchError(f"{len(edges)} rising clk edges, no whole cycle for the power")
    t, current = np.asarray(t), np.asarray(current)
    held = (t >= edges[0]) & (t <= edges[-1])
    return measure.mean_power(t[held], current[held], vdd)


def read_point(path, item, vdd, label, alone=False, tail=None, share=1.0):
    table = measure.read_table(path, probes(alone, tail))
    t = table["time"]
    if t[-1] < 0.999 * item.stop:
        raise BenchError(f"{label}: transient stopped at {t[-1]:.3g} s")
    inside = t >= item.stop - item.window
    if inside.sum() < 10:
        raise BenchError(f"{label}: {inside.sum()} points in the measured window")
    t = t[inside]

    freq = measure.frequency(t, table["v(clk)"][inside], vdd / 2, skip=0)
    span = t[-1] - t[0]
    steps = len(t) / (span * freq)
    if alone:
        power = cycle_power(t, table["v(clk)"][inside], table[f"i({OWN_SUPPLY})"][inside], vdd)
        return Reading(freq, None, None, steps, power)

    # Headroom is the mean drain-source voltage of a stage tail less its mean
    # saturation voltage over the measured cycles; the tail's source sits on
    # its degeneration resistor, not on vss.
    weights = np.gradient(t)
    current = share * float(np.sum(table[f"@m.{tail}[id]"][inside] * weights) / np.sum(weights))
    vds = float(np.sum(table[f"@m.{tail}[vds]"][inside] * weights) / np.sum(weights))
    vdsat = float(np.sum(table[f"@m.{tail}[vdsat]"][inside] * weights) / np.sum(weights))
    return Reading(freq, current, vds - vdsat, steps)


def chunks(runs, jobs):
    """runs split into at most jobs contiguous parts of about equal point counts."""
    jobs = max(1, min(jobs, len(runs)))
    total = sum(item.count for item in runs)
    parts, part, held = [], [], 0
    for item in runs:
        part.append(item)
        held += item.count
        if len(parts) < jobs - 1 and held >= total * (len(parts) + 1) / jobs:
            parts.append(part)
            part = []
    if part:
        parts.append(part)
    return parts


def ring_session(tag, runs, header, netlist, workdir, jobs=1, alone=False):
    """Readings of every point of every run.

    With jobs above one, the runs are split into that many ngspice sessions
    that run at once. Every point is a transient from its own operating
    point, so the split does not change a reading.
    """
    os.makedirs(workdir, exist_ok=True)
    vdd = supply(header)
    tail, share = (None, 1.0) if alone else tail_unit(netlist)
    parts = chunks(runs, jobs)
    names = [tag if len(parts) == 1 else f"{tag}{number}" for number in range(len(parts))]
    for name, part in zip(names, parts):
        data = os.path.join(workdir, f"{name}_")
        for index in range(sum(item.count for item in part)):
            if os.path.exists(f"{data}{index}.dat"):
                os.remove(f"{data}{index}.dat")
        with open(os.path.join(workdir, f"{name}.sp"), "w") as handle:
            handle.write(ring_deck(header, netlist, part, vdd, data, alone, tail))

    def session(name):
        run(os.path.join(workdir, f"{name}.sp"), os.path.join(workdir, f"{name}.log"))

    if len(parts) == 1:
        session(names[0])
    else:
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            for done in [pool.submit(session, name) for name in names]:
                done.result()

    results = []
    for name, part in zip(names, parts):
        data, index = os.path.join(workdir, f"{name}_"), 0
        for item in part:
            readings = []
            for _ in item.points:
                readings.append(read_point(f"{data}{index}.dat", item, vdd,
                                           f"{name} run {len(results)}", alone, tail, share))
                index += 1
            results.append(readings)
    return results


def ring_readings(tag, runs, header, netlist, workdir, jobs=1, alone=False):
    """ring_session, repeated once with finer steps for runs below MIN_STEPS a cycle."""
    results = ring_session(tag, runs, header, netlist, workdir, jobs, alone)
    coarse = [min(reading.steps for reading in readings) for readings in results]
    again = [index for index, least in enumerate(coarse) if least < MIN_STEPS]
    if again:
        finer = []
        for i in again:
            item = Run(runs[i].band, runs[i].vctrl, runs[i].gate,
                       runs[i].speed * 1.2 * MIN_STEPS / coarse[i], runs[i].inject, runs[i].top)
            if runs[i].stop != item.stop:
                item = item.longer(runs[i].stop / item.stop)
            finer.append(item)
        redone = ring_session(f"{tag}_fine", finer, header, netlist, workdir, jobs, alone)
        for i, readings in zip(again, redone):
            if min(reading.steps for reading in readings) < MIN_STEPS:
                raise BenchError(f"{tag}: fewer than {MIN_STEPS} steps a cycle after refining")
            results[i] = readings
    return results


def ring_runs(tag, runs, header, netlist, workdir, jobs=1, alone=False):
    """Frequencies in Hz at every level of every run."""
    results = ring_readings(tag, runs, header, netlist, workdir, jobs, alone)
    return [[reading.freq for reading in readings] for readings in results]


def frequency(band, vctrl, header, netlist, workdir, top=None):
    """Frequency in Hz of one band at one control voltage, from one transient,
    whose length and time step follow top when it is given."""
    tag = f"freq_b{band}_{vctrl:.4f}".replace(".", "p")
    return ring_runs(tag, [Run(band, [vctrl], top=top)], header, netlist, workdir)[0][0]


def top_frequency(header, netlist, workdir, alone=False):
    """Ceiling for the runs of one point: band 7 at VH with margin."""
    vdd = supply(header)
    probe = Run(BANDS - 1, [VH * vdd])
    return TOP_MARGIN * ring_runs("probe", [probe], header, netlist, workdir, alone=alone)[0][0]


def band_curves(header, netlist, workdir, bands=range(BANDS), gates=None, jobs=1, top=None,
                alone=False):
    """Frequencies at VL, VMID and VH for every band.

    gates maps a band to (unit, levels); that band's curve then goes on with
    its frequencies at VMID with the unit's gate forced to each level. The
    runs' length and time step follow top, the ceiling of top_frequency;
    without it, for more than two bands, a first run of the top band sets it.
    """
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    gates = gates or {}
    bands = list(bands)
    if top is None and len(bands) > 2:
        top = top_frequency(header, netlist, workdir, alone)
    runs = [Run(band, levels, gates.get(band), top=top) for band in bands]
    results = ring_runs("bands", runs, header, netlist, workdir, jobs, alone)
    return dict(zip(bands, results))


def vctrl_at(target_hz, levels, freqs):
    """Control voltage at target by interpolation, None when outside the curve."""
    freqs = np.asarray(freqs)
    if not (freqs.min() <= target_hz <= freqs.max()):
        return None
    return float(np.interp(target_hz, freqs, levels))


def nearest_band(target_hz, levels, curves):
    """(band, vctrl) of the band whose control voltage at target lies nearest VMID."""
    found = []
    for candidate, freqs in curves.items():
        voltage = vctrl_at(target_hz, levels, freqs[:3])
        if voltage is not None:
            found.append((abs(voltage - levels[1]), candidate, voltage))
    if not found:
        raise BenchError(f"no band reaches {target_hz / 1e6:.1f} MHz in the drift window")
    _, band, voltage = min(found)
    return band, voltage


def target_curves(target_hz, header, netlist, workdir, jobs=1):
    """Curves of the bands around target, for the lock search, and the ceiling
    that set their runs.

    The middle band gives a first guess at the target's band from the
    nominal band ratio, and only that guess and its neighbours are measured,
    which saves the search most of the eight band runs. Every run follows the
    ceiling of top_frequency, as the oscillator bench's own band runs do.
    """
    top = top_frequency(header, netlist, workdir)
    probe = BANDS // 2
    curves = band_curves(header, netlist, workdir, bands=[probe], jobs=jobs, top=top)
    guess = probe + round(np.log(target_hz / curves[probe][1]) / np.log(STEP_RATIO))
    guess = int(min(max(guess, 0), BANDS - 1))
    others = [band for band in (guess - 1, guess, guess + 1)
              if 0 <= band < BANDS and band not in curves]
    if others:
        curves.update(band_curves(header, netlist, os.path.join(workdir, "near"), bands=others,
                                  jobs=jobs, top=top))
    return curves, top


def lock_point(target_hz, header, netlist, workdir, curves=None, top=None):
    """(band, vctrl) of the band whose control voltage at target lies nearest VMID.

    Without curves the bands around target are measured first. top is the
    ceiling that the curves' runs followed, for the secant step's run.
    """
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    if curves is None:
        curves, top = target_curves(target_hz, header, netlist, workdir)
    band, voltage = nearest_band(target_hz, levels, curves)

    # One secant step on the chosen band, with the slope of its curve there.
    freqs = np.asarray(curves[band][:3])
    slope = np.interp(voltage, levels, np.gradient(freqs, levels))
    voltage += (target_hz - frequency(band, voltage, header, netlist, workdir, top)) / slope
    return band, float(voltage)


# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

def half_range(freqs):
    """Least share of f(VMID) that a band tunes either way, from f at VL, VMID, VH."""
    low, mid, high = freqs[:3]
    if not (0 < low < mid < high):
        raise ValueError(f"band curve not rising: {low:.4g}, {mid:.4g}, {high:.4g}")
    return min((high - mid) / mid, (mid - low) / mid)


def alpha(freq, freq_more, tail, tail_more):
    """Exponent of f ~ I^alpha from two tail currents and their frequencies."""
    if not (freq > 0 and freq_more > 0 and tail > 0 and tail_more > 0):
        raise ValueError("alpha needs positive frequencies and currents")
    if abs(tail_more / tail - 1) < 1e-3:
        raise ValueError("tail currents too close for alpha")
    return float(np.log(freq_more / freq) / np.log(tail_more / tail))


def gains_at(target_hz, levels, curves):
    """{band: [gain at VL, VMID, VH]} in Hz/V scaled to target, for bands that reach it.

    The gain is target x (df/dv) / f, with the slope of a parabola through
    the band's three levels, which is the gain the loop sees at target when
    that level's ratio holds.
    """
    found = {}
    for band, freqs in curves.items():
        freqs = np.asarray(freqs[:3], dtype=float)
        if not (freqs.min() <= target_hz <= freqs.max()):
            continue
        slope = np.polyder(np.polyfit(levels, freqs, 2))
        found[band] = [target_hz * np.polyval(slope, level) / freq
                       for level, freq in zip(levels, freqs)]
    if not found:
        raise BenchError(f"no band reaches {target_hz / 1e6:.1f} MHz in the drift window")
    return found


def gain_ratio(values):
    """Larger over smaller of the gains at VL and VH, from [VL, VMID, VH]."""
    low, high = values[0], values[2]
    if not (low > 0 and high > 0):
        raise ValueError(f"gain at 800 MHz not positive: {low:.4g}, {high:.4g}")
    return max(low, high) / min(low, high)


BAND_LINE = re.compile(r"^band (\d+): ([0-9.]+) / ([0-9.]+) / ([0-9.]+) MHz at VL / VMID / VH")


def spread(logs):
    """{band: f(VMID) max over min} over the printed band lines of several bench logs."""
    centres = {}
    for path in logs:
        with open(path) as handle:
            found = {}
            for line in handle:
                match = BAND_LINE.match(line.strip())
                if match:
                    found[int(match.group(1))] = float(match.group(3))
        if sorted(found) != list(range(BANDS)):
            raise BenchError(f"{path}: band lines for {sorted(found)}, not all {BANDS}")
        for band, mid in found.items():
            centres.setdefault(band, []).append(mid)
    if len(logs) < 2:
        raise BenchError("spread needs at least two logs")
    return {band: max(values) / min(values) for band, values in centres.items()}


# ----------------------------------------------------------------------------
# Band step
# ----------------------------------------------------------------------------
# A slewed band step lasts 10 to 60 us, far too many ring cycles for one
# transient. The step is built quasi-statically instead. The switch drivers
# are simulated with the ring stopped (en low), which gives the gate of the
# stepping unit against time. The ring frequency is measured at fixed levels
# of that gate in the band runs, and f(t) = f(vgate(t)). The ends of the map
# are the two bands' own frequencies at VMID. The map is not monotonic: near
# threshold a half-on switch can run the ring faster than the next band, so
# the whole f(t) is kept, and a step down crosses the same point the other way.
GATE_LEVELS  = (0.72, 0.54, 0.46, 0.41, 0.35)         # x vdd, around the switch threshold
STEP_DELAY   = 2e-6
STEP_STOP    = 400e-6
STEP_CODES   = (0, 6)                # largest and smallest unit
FAST_CODE    = 0                     # step also run with band_fast high
DIRECTIONS   = ("up", "down")        # code to code + 1, and back


def gate_plan(vdd):
    """Forced gate levels for the band runs, keyed by the step's lower code."""
    return {code: (code + 1, [level * vdd for level in GATE_LEVELS]) for code in STEP_CODES}


def step_cases():
    """(lower code, band_fast, direction) of every step of the driver run."""
    return ([(code, False, direction) for code in STEP_CODES for direction in DIRECTIONS]
            + [(FAST_CODE, True, direction) for direction in DIRECTIONS])


def driver_deck(header, netlist, data):
    """One stopped oscillator, with its own bias, for every measured step."""
    cases = step_cases()
    blocks, probes = [], []
    for index, (code, fast, direction) in enumerate(cases):
        first, last = (code, code + 1) if direction == "up" else (code + 1, code)
        pins = []
        for bit in range(3):
            before, after = (first >> bit) & 1, (last >> bit) & 1
            pins.append(f"vb{index}_{bit}  pb{index}_{bit}  0 pwl(0 {{{before}*vdd}} {STEP_DELAY:.4g}"
                        f" {{{before}*vdd}} {STEP_DELAY + 1e-9:.4g} {{{after}*vdd}})")
            pins.append(f"rb{index}_{bit}  pb{index}_{bit}  b{index}_{bit}  {DRIVE}")
        blocks.append("\n".join(pins) + f"""
rf{index}     f{index}  {"vdd" if fast else "0"}  {DRIVE}
ren{index}    en{index} 0       {DRIVE}
xbias{index}  vdd cp{index} ib{index} cmp{index} sl{index} vl{index} vmid{index} vh{index} vdd 0   bias
rcp{index}    cp{index}  vdd   20k
rcmp{index}   cmp{index} vdd   50k
xvco{index}   vctrl b{index}_0 b{index}_1 b{index}_2 f{index} en{index} ib{index} sl{index} clk{index} vdd 0   vco
xdiv{index}   clk{index} 0 q{index} qb{index} vdd 0   div2""")
        probes.append(f"v(xvco{index}.sw{code + 1})")
    body = "\n\n".join(blocks)
    return cases, probes, f"""oscillator band step, switch drivers alone
.include {header}
.include {netlist}

vdd      vdd   0 {{vdd}}
vctrl    vctrl 0 {{{VMID}*vdd}}

{body}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {STEP_STOP:.4g} 0 300n
wrdata {data} {" ".join(probes)}
.endc
.end
"""


def gate_map(vdd, curve, next_centre):
    """Gate levels, rising, and the ring frequency at each, for the step
    between the band of curve and the band above (next_centre at VMID)."""
    levels = [vdd] + [level * vdd for level in GATE_LEVELS] + [0.0]
    freqs = [curve[1]] + list(curve[3:3 + len(GATE_LEVELS)]) + [next_centre]
    if len(freqs) != len(levels):
        raise BenchError("band curve lacks its forced-gate levels")
    order = np.argsort(levels)
    return np.asarray(levels)[order], np.asarray(freqs, dtype=float)[order]


def step_track(gate, vdd, curve, next_centre):
    """Ring frequency along a gate trajectory, through the forced-gate map."""
    levels, freqs = gate_map(vdd, curve, next_centre)
    return np.interp(gate, levels, freqs)


def step_time(t, gate, vdd, curve, next_centre):
    """10 to 90% time of f(vgate(t)) through the forced-gate map of one band."""
    return measure.rise_time_10_90(t, step_track(gate, vdd, curve, next_centre))


def driver_table(header, netlist, workdir):
    """Switch gates against time of every measured step, from the driver run."""
    deck = os.path.join(workdir, "driver.sp")
    data = os.path.join(workdir, "driver.dat")
    os.makedirs(workdir, exist_ok=True)
    cases, probes, text = driver_deck(header, netlist, data)
    with open(deck, "w") as handle:
        handle.write(text)
    if os.path.exists(data):
        os.remove(data)
    run(deck, os.path.join(workdir, "driver.log"))
    return measure.read_table(data, probes)


def step_tracks(curves, vdd, table):
    """{(code, band_fast, direction): ring frequency against table's time}.

    The gate must travel from rail to rail within the driver run, high for
    the lower code and low for the code above.
    """
    cases, probes, _ = driver_deck("", "", "")
    tracks = {}
    for (code, fast, direction), probe in zip(cases, probes):
        gate = table[probe]
        ends = (gate[0], gate[-1]) if direction == "up" else (gate[-1], gate[0])
        if ends[0] < 0.9 * vdd or ends[1] > 0.1 * vdd:
            raise BenchError(f"step {code} {direction}: gate went from {gate[0]:.3f} V"
                             f" to {gate[-1]:.3f} V")
        tracks[(code, fast, direction)] = step_track(gate, vdd, curves[code], curves[code + 1][1])
    return tracks


def band_steps(curves, header, netlist, workdir, table=None):
    """10 to 90% frequency times in seconds: {(code, direction): slow step}
    and {direction: fast step}.

    table is the driver run's record when it has been run already.
    """
    vdd = supply(header)
    if table is None:
        table = driver_table(header, netlist, workdir)
    slow, fast = {}, {}
    for (code, is_fast, direction), track in step_tracks(curves, vdd, table).items():
        time = measure.rise_time_10_90(table["time"], track)
        if is_fast:
            fast[direction] = time
        else:
            slow[(code, direction)] = time
    return slow, fast


def excursion(track, start, end):
    """Largest share of the change from start to end by which track leaves
    the span between them, either way (0 for a monotonic step)."""
    share = (np.asarray(track, dtype=float) - start) / (end - start)
    return float(max(share.max() - 1.0, -share.min(), 0.0))


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

def plan(header, netlist, workdir):
    """Runs of one point: every band at the three levels, its forced gate
    levels, and the bands of ALPHA_BANDS once more at VH with extra tail
    current for alpha."""
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    top = top_frequency(header, netlist, workdir)
    gates = gate_plan(vdd)
    return ([Run(band, levels, gates.get(band), top=top) for band in range(BANDS)]
            + [Run(band, [levels[2]], inject=INJECT, top=top) for band in ALPHA_BANDS])


def settle_check(header, netlist, workdir):
    """Largest change in percent of any reading when its transient runs three times as long."""
    runs = plan(header, netlist, workdir)
    short = ring_runs("check", runs, header, netlist, workdir, JOBS)
    long = ring_runs("check_long", [item.longer(CHECK_LENGTH) for item in runs],
                     header, netlist, workdir, JOBS)
    worst = 0.0
    for item, freqs, again in zip(runs, short, long):
        for freq, other in zip(freqs, again):
            worst = max(worst, abs(other / freq - 1) * 100)
        print(f"band {item.band}: " + ", ".join(f"{freq / 1e6:.2f}/{other / 1e6:.2f}"
                                                 for freq, other in zip(freqs, again)) + " MHz")
    print(f"settle_diff_pct = {worst:.3f}")
    return worst


def sign_off(header, netlist, workdir):
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    runs = plan(header, netlist, workdir)
    with ThreadPoolExecutor(max_workers=1) as pool:
        driver = pool.submit(driver_table, header, netlist, workdir)
        readings = ring_readings("bands", runs, header, netlist, workdir, JOBS)
        table = driver.result()
    curves = {band: [reading.freq for reading in readings[band]] for band in range(BANDS)}

    shares, alphas, headrooms = [], [], []
    more = dict(zip(ALPHA_BANDS, readings[BANDS:]))
    for band in range(BANDS):
        high = readings[band][2]
        share = half_range(curves[band])
        low, mid, top = (value / 1e6 for value in curves[band][:3])
        print(f"band {band}: {low:.1f} / {mid:.1f} / {top:.1f} MHz at VL / VMID / VH")
        power = ""
        if band in more:
            alphas.append(alpha(high.freq, more[band][0].freq, high.tail_amps, more[band][0].tail_amps))
            power = f", alpha {alphas[-1]:.3f}"
        print(f"band {band}: a {share:.4f}{power}, tail {high.tail_amps * 1e6:.1f} uA,"
              f" headroom {high.headroom:.3f} V at VH")
        shares.append(share)
        headrooms.append(high.headroom)

    ranges = [(curves[band][0], curves[band][2]) for band in range(BANDS)]
    print(f"fmin_mhz = {curves[0][0] / 1e6:.1f}")
    print(f"fmax_mhz = {curves[BANDS - 1][2] / 1e6:.1f}")
    print(f"overlap_pct = {measure.band_overlap_pct(ranges):.1f}")
    print(f"half_range_min = {min(shares):.4f}")
    print(f"half_range_max = {max(shares):.4f}")
    print(f"alpha_min = {min(alphas):.3f}")
    print(f"alpha_max = {max(alphas):.3f}")
    print(f"tail_headroom_v = {min(headrooms):.3f}")

    gains = gains_at(800e6, levels, curves)
    for band, values in sorted(gains.items()):
        print(f"band {band}: gain at 800 MHz " + " / ".join(f"{value / 1e6:.1f}" for value in values)
              + f" MHz/V at VL / VMID / VH, ratio {gain_ratio(values):.3f}")
    for index, name in enumerate(("vl", "vmid", "vh")):
        values = [entry[index] for entry in gains.values()]
        print(f"kvco800_{name}_min_mhz_per_v = {min(values) / 1e6:.1f}")
        print(f"kvco800_{name}_max_mhz_per_v = {max(values) / 1e6:.1f}")
    print(f"kvco800_ratio_max = {max(gain_ratio(values) for values in gains.values()):.3f}")

    # Control input at the lock point
    band, vctrl = nearest_band(CARRIER, levels, curves)
    load = vctrl_load.ring_input(header, netlist, os.path.join(workdir, "load"), band, vctrl, vdd)
    print(f"vco_input_ff: {load * 1e15:.1f} at band {band}, {vctrl:.4f} V")

    slow, fast = band_steps(curves, header, netlist, workdir, table)
    tracks = step_tracks(curves, vdd, table)
    for (code, is_fast, direction), track in sorted(tracks.items()):
        start, end = curves[code][1], curves[code + 1][1]
        if direction == "down":
            start, end = end, start
        time = fast[direction] if is_fast else slow[(code, direction)]
        print(f"step {code} {direction}{', band_fast' if is_fast else ''}: {start / 1e6:.1f} to "
              f"{end / 1e6:.1f} MHz, {time * 1e6:.2f} us, excursion "
              f"{excursion(track, start, end) * 100:.1f}% of the change")
    print(f"band_fast_step_us = {min(fast.values()) * 1e6:.2f}")
    print(f"band_step_us = {min(slow.values()) * 1e6:.2f}")
    print(f"band_step_max_us = {max(slow.values()) * 1e6:.2f}")


# ----------------------------------------------------------------------------
# Drawn oscillator coverage
# ----------------------------------------------------------------------------
# The drawn ring is signed off alone, so its cells netlist holds the vco and
# nothing else, and the bias block and divider load of RING_BLOCK come from
# the project's own files. Every run puts the vco on a supply of its own.

def coverage_margin(f_low, f_high):
    """Least margin in percent of the bands over RANGE_LOW to RANGE_HIGH, from
    band 0 at VL (f_low) and band 7 at VH (f_high) in Hz."""
    for name, value in (("f_low", f_low), ("f_high", f_high)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} is not a number: {value!r}")
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is not a positive frequency: {value!r}")
    if f_low >= f_high:
        raise ValueError(f"band 0 at VL ({f_low:.4g} Hz) is not below band {BANDS - 1}"
                         f" at VH ({f_high:.4g} Hz)")
    return min(100 * (RANGE_LOW - f_low) / RANGE_LOW, 100 * (f_high - RANGE_HIGH) / RANGE_HIGH)


def coverage_cells(netlist, workdir):
    """Cells file of the coverage runs: netlist's vco, and the project's bias
    and div2 where netlist lacks them."""
    with open(netlist) as handle:
        text = handle.read()
    if not re.search(r"^\s*\.subckt\s+vco\s", text, re.M | re.I):
        raise BenchError(f"{netlist}: no subcircuit vco")
    lines = [f".include {os.path.abspath(netlist)}"]
    for name in ("bias", "div2"):
        if re.search(rf"^\s*\.subckt\s+{name}\s", text, re.M | re.I):
            continue
        own = os.path.join(ROOT, "ip", f"{name}.spice")
        if not os.path.isfile(own):
            raise BenchError(f"{own}: no such file")
        lines.append(f".include {own}")
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(os.path.abspath(workdir), "coverage_cells.spice")
    if path == os.path.abspath(netlist):
        raise BenchError(f"{netlist}: the cells netlist would include itself")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def coverage(header, netlist, workdir, corner):
    header = os.path.abspath(header)
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    cells = coverage_cells(netlist, workdir)
    print(f"vco netlist: {os.path.abspath(netlist)}")

    # Band edges, from the whole band curves at the power corner
    if corner == POWER_CORNER:
        top = top_frequency(header, cells, workdir, alone=True)
        curves = band_curves(header, cells, workdir, jobs=JOBS, top=top, alone=True)
        for band in range(BANDS):
            low, mid, high = (value / 1e6 for value in curves[band][:3])
            print(f"band {band}: {low:.1f} / {mid:.1f} / {high:.1f} MHz at VL / VMID / VH")
        f_low, f_high = curves[0][0], curves[BANDS - 1][2]
    else:
        edges = [Run(0, [levels[0]]), Run(BANDS - 1, [levels[2]])]
        (f_low,), (f_high,) = ring_runs("edges", edges, header, cells, workdir, JOBS, alone=True)
    print(f"f_low: {f_low / 1e6:.1f} MHz, band 0 at VL, {levels[0]:.4f} V")
    print(f"f_high: {f_high / 1e6:.1f} MHz, band {BANDS - 1} at VH, {levels[2]:.4f} V")
    print(f"coverage_margin_pct = {coverage_margin(f_low, f_high):.2f}")
    if corner != POWER_CORNER:
        return

    # Power at the lock point
    band, vctrl = nearest_band(CARRIER, levels, curves)
    lock = Run(band, [vctrl], top=top)
    reading = ring_readings("power", [lock], header, cells, workdir, alone=True)[0][0]
    print(f"lock point: band {band} at {vctrl:.4f} V, {reading.freq / 1e6:.1f} MHz")
    print(f"vco_power_mw = {reading.power * 1e3:.2f}")


def main():
    parser = argparse.ArgumentParser(description="oscillator bench")
    parser.add_argument("--settle-check", action="store_true",
                        help="compare every reading with a run three times as long")
    parser.add_argument("--coverage", action="store_true",
                        help="band coverage of the vco alone, and its power at tt")
    parser.add_argument("--spread", nargs="+", metavar="LOG",
                        help="spread of each band's centre over the logs of several points")
    options = parser.parse_args()

    if options.spread:
        spreads = spread(options.spread)
        for band, value in sorted(spreads.items()):
            print(f"band {band}: spread {value:.3f}")
        print(f"spread_max = {max(spreads.values()):.3f}")
        return 0

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    if options.settle_check:
        worst = settle_check(header, netlist, workdir)
        status = 0 if worst <= 0.5 else 1
    elif options.coverage:
        coverage(header, netlist, workdir, os.environ["SIGNOFF_CORNER"])
        status = 0
    else:
        sign_off(header, netlist, workdir)
        status = 0
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, vctrl_load.LoadError, ValueError, KeyError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
