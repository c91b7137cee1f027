# ----------------------------------------------------------------------------
# osc.py    oscillator sign-off bench: bands, gain and band step
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
VL, VMID, VH = 0.35, 0.50, 0.65      # drift window, fractions of vdd
BANDS        = 8
STEP_RATIO   = 1.15                  # nominal frequency ratio of adjacent bands
START        = 3e-9                  # bias and ring start-up before the first level
HOLD         = 5.5e-9                # time at each level in the top band
SETTLE       = 0.2                   # part of each hold ignored after a level change
TOP_HZ       = 2.2e9                 # ceiling of the top band over the corners
STEPS        = 60                    # time steps a cycle at the band's ceiling
MIN_STEPS    = 50                    # least time steps a cycle, checked on the data
DRIVE        = "1k"                  # source resistance of the band and enable pins

# Lower bands run slower, so their holds and time steps grow by the band
# ratio and every level holds about the same number of cycles and points.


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
    if result.returncode != 0 or "timestep too small" in text or "simulation interrupted" in text:
        raise BenchError(f"ngspice failed on {deck_path}, see {log_path}")


def windows(count, hold=HOLD):
    """Measurement window of each level."""
    return [(START + k * hold + (SETTLE * hold if k else 0), START + (k + 1) * hold)
            for k in range(count)]


def pwl(levels, hold):
    """PWL points holding each level for hold after START, with 100 ps changes."""
    points = [(0.0, levels[0])]
    time = START
    for level in levels[1:]:
        time += hold
        points += [(time, points[-1][1]), (time + 100e-12, level)]
    return " ".join(f"{t:.5g} {v:.5g}" for t, v in points)


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------
# Every run of one call shares one ngspice session, so the kit loads once.
# A run is (band, vctrl levels, gate), where gate is None or (unit, levels)
# and then forces that unit's switch gate through the levels that follow the
# vctrl levels (vctrl back at VMID). Outside its run the gate source hangs
# on 1 Pohm and loads nothing.


class Run:
    def __init__(self, band, vctrl, gate=None, speed=1.0):
        self.band, self.vctrl, self.gate = band, list(vctrl), gate
        self.hold = HOLD * scale(band)
        self.step = scale(band) / (STEPS * TOP_HZ) / speed
        self.count = len(self.vctrl) + (len(gate[1]) if gate else 0)
        self.stop = START + self.count * self.hold


def ring_deck(header, netlist, runs, vdd, data):
    units = sorted({run.gate[0] for run in runs if run.gate})
    gates = "\n".join(f"vgate{unit}   pg{unit}  0 dc {vdd}\nrgate{unit}   pg{unit}  xvco.sw{unit} 1e15"
                      for unit in units)
    steps = []
    for index, run in enumerate(runs):
        bits = [(run.band >> bit) & 1 for bit in range(3)]
        steps += [f"alter @vband{bit}[dc] = {bits[bit] * vdd}" for bit in range(3)]
        vctrl = run.vctrl + ([VMID * vdd] * len(run.gate[1]) if run.gate else [])
        steps.append(f"alter @vctrl[pwl] = [ {pwl(vctrl, run.hold)} ]")
        for unit in units:
            if run.gate and run.gate[0] == unit:
                levels = [vdd] * len(run.vctrl) + list(run.gate[1])
                steps += [f"alter @vgate{unit}[pwl] = [ {pwl(levels, run.hold)} ]",
                          f"alter @rgate{unit}[resistance] = 1"]
            else:
                steps.append(f"alter @rgate{unit}[resistance] = 1e15")
        steps += [f"tran 1p {run.stop:.5g} 0 {run.step:.4g}",
                  f"wrdata {data}{index}.dat v(clk)"]
    control = "\n".join(steps)
    return f"""oscillator bench
.include {header}
.include {netlist}

* ----------------------------------------------------------------------------
* Supply, bias and pins
* ----------------------------------------------------------------------------
vdd      vdd   0 {{vdd}}
vctrl    vctrl 0 pwl(0 {VMID * vdd:.5g} 1 {VMID * vdd:.5g})
vband0   pb0   0 dc 0
vband1   pb1   0 dc 0
vband2   pb2   0 dc 0
rband0   pb0   band0     {DRIVE}
rband1   pb1   band1     {DRIVE}
rband2   pb2   band2     {DRIVE}
rfast    band_fast 0     {DRIVE}
ren      en    vdd       {DRIVE}
{gates}

* The bias block's other outputs end in resistors to vdd, standing in for the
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
.ic v(xvco.r1p)={{0.6*vdd}}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def ring_session(tag, runs, header, netlist, workdir):
    """Frequencies in Hz at every level of every run."""
    os.makedirs(workdir, exist_ok=True)
    vdd = supply(header)
    deck = os.path.join(workdir, f"{tag}.sp")
    data = os.path.join(workdir, f"{tag}_")
    for index in range(len(runs)):
        if os.path.exists(f"{data}{index}.dat"):
            os.remove(f"{data}{index}.dat")
    with open(deck, "w") as handle:
        handle.write(ring_deck(header, netlist, runs, vdd, data))
    run(deck, os.path.join(workdir, f"{tag}.log"))

    results, coarse = [], []
    for index, item in enumerate(runs):
        table = measure.read_table(f"{data}{index}.dat", ["v(clk)"])
        t, clk = table["time"], table["v(clk)"]
        if t[-1] < 0.999 * item.stop:
            raise BenchError(f"{tag} run {index}: transient stopped at {t[-1]:.3g} s")
        freqs, least = [], np.inf
        for start, end in windows(item.count, item.hold):
            inside = (t >= start) & (t <= end)
            freq = measure.frequency(t[inside], clk[inside], vdd / 2, skip=0)
            freqs.append(freq)
            least = min(least, inside.sum() / ((end - start) * freq))
        results.append(freqs)
        coarse.append(least)
    return results, coarse


def ring_runs(tag, runs, header, netlist, workdir):
    """ring_session, repeated once with finer steps for runs below MIN_STEPS a cycle."""
    results, coarse = ring_session(tag, runs, header, netlist, workdir)
    again = [index for index, least in enumerate(coarse) if least < MIN_STEPS]
    if again:
        finer = [Run(runs[i].band, runs[i].vctrl, runs[i].gate, 1.2 * STEPS / coarse[i])
                 for i in again]
        redone, coarse_again = ring_session(f"{tag}_fine", finer, header, netlist, workdir)
        if min(coarse_again) < MIN_STEPS:
            raise BenchError(f"{tag}: fewer than {MIN_STEPS} steps a cycle after refining")
        for i, freqs in zip(again, redone):
            results[i] = freqs
    return results


def frequency(band, vctrl, header, netlist, workdir):
    """Frequency in Hz of one band at one control voltage, from one short transient."""
    tag = f"freq_b{band}_{vctrl:.4f}".replace(".", "p")
    return ring_runs(tag, [Run(band, [vctrl])], header, netlist, workdir)[0][0]


def band_curves(header, netlist, workdir, bands=range(BANDS), gates=None):
    """Frequencies at VL, VMID and VH for every band.

    gates maps a band to (unit, levels); that band's run then goes on to
    measure at VMID with the unit's gate forced to each level, and the curve
    gets those frequencies after its three.
    """
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    gates = gates or {}
    bands = list(bands)
    runs = [Run(band, levels, gates.get(band)) for band in bands]
    results = ring_runs("bands", runs, header, netlist, workdir)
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


def target_curves(target_hz, header, netlist, workdir):
    """Curves of the bands around target, for the lock search.

    The middle band gives a first guess at the target's band from the
    nominal band ratio, and only that guess and its neighbours are measured,
    which saves the search most of the eight band runs.
    """
    probe = BANDS // 2
    curves = band_curves(header, netlist, workdir, bands=[probe])
    guess = probe + round(np.log(target_hz / curves[probe][1]) / np.log(STEP_RATIO))
    guess = int(min(max(guess, 0), BANDS - 1))
    others = [band for band in (guess - 1, guess, guess + 1)
              if 0 <= band < BANDS and band not in curves]
    curves.update(band_curves(header, netlist, os.path.join(workdir, "near"), bands=others))
    return curves


def lock_point(target_hz, header, netlist, workdir, curves=None):
    """(band, vctrl) of the band whose control voltage at target lies nearest VMID.

    Without curves the bands around target are measured first.
    """
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    curves = curves or target_curves(target_hz, header, netlist, workdir)
    band, voltage = nearest_band(target_hz, levels, curves)

    # One secant step on the chosen band, with the slope of its curve there.
    freqs = np.asarray(curves[band][:3])
    slope = np.interp(voltage, levels, np.gradient(freqs, levels))
    voltage += (target_hz - frequency(band, voltage, header, netlist, workdir)) / slope
    return band, float(voltage)


# ----------------------------------------------------------------------------
# Band step
# ----------------------------------------------------------------------------
# A slewed band step lasts 8 to 40 us, far too many ring cycles for one
# transient. The step is built quasi-statically instead. The switch drivers
# are simulated with the ring stopped (en low), which gives the gate of the
# stepping unit against time. The ring frequency is measured at fixed levels
# of that gate in the band runs, and f(t) = f(vgate(t)). The ends of the map
# are the two bands' own frequencies at VMID.
GATE_LEVELS  = (0.72, 0.54, 0.46, 0.41, 0.35)         # x vdd, around the switch threshold
STEP_DELAY   = 2e-6
STEP_STOP    = 400e-6
STEP_CODES   = (0, 6)                # largest and smallest unit
FAST_CODE    = 0                     # step also run with band_fast high


def gate_plan(vdd):
    """Forced gate levels for the band runs, keyed by the step's first code."""
    return {code: (code + 1, [level * vdd for level in GATE_LEVELS]) for code in STEP_CODES}


def driver_deck(header, netlist, data):
    """One stopped oscillator, with its own bias, for every measured step."""
    cases = [(code, 0) for code in STEP_CODES] + [(FAST_CODE, 1)]
    blocks, probes = [], []
    for index, (code, fast) in enumerate(cases):
        pins = []
        for bit in range(3):
            before, after = (code >> bit) & 1, ((code + 1) >> bit) & 1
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


def band_steps(curves, header, netlist, workdir):
    """10 to 90% frequency times in seconds: {code: slow step} and the fast step."""
    vdd = supply(header)
    deck = os.path.join(workdir, "driver.sp")
    data = os.path.join(workdir, "driver.dat")
    cases, probes, text = driver_deck(header, netlist, data)
    with open(deck, "w") as handle:
        handle.write(text)
    if os.path.exists(data):
        os.remove(data)
    run(deck, os.path.join(workdir, "driver.log"))
    table = measure.read_table(data, probes)

    slow, fast = {}, None
    for (code, is_fast), probe in zip(cases, probes):
        t, gate = table["time"], table[probe]
        if gate[0] < 0.9 * vdd or gate[-1] > 0.1 * vdd:
            raise BenchError(f"step {code}: gate went from {gate[0]:.3f} V to {gate[-1]:.3f} V")
        levels = [vdd] + [level * vdd for level in GATE_LEVELS] + [0.0]
        freqs = [curves[code][1]] + list(curves[code][3:]) + [curves[code + 1][1]]
        order = np.argsort(levels)
        track = np.interp(gate, np.asarray(levels)[order], np.asarray(freqs)[order])
        time = measure.rise_time_10_90(t, track)
        if is_fast:
            fast = time
        else:
            slow[code] = time
            print(f"step {code}: {freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz, "
                  f"{time * 1e6:.2f} us")
    return slow, fast


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = supply(header)
    levels = np.array([VL, VMID, VH]) * vdd

    curves = band_curves(header, netlist, workdir, gates=gate_plan(vdd))
    for band in range(BANDS):
        low, mid, high = (value / 1e6 for value in curves[band][:3])
        print(f"band {band}: {low:.1f} / {mid:.1f} / {high:.1f} MHz at VL / VMID / VH")

    ranges = [(curves[band][0], curves[band][2]) for band in range(BANDS)]
    print(f"fmin_mhz = {curves[0][0] / 1e6:.1f}")
    print(f"fmax_mhz = {curves[BANDS - 1][2] / 1e6:.1f}")
    print(f"overlap_pct = {measure.band_overlap_pct(ranges):.1f}")

    # Gain in the band that holds 800 MHz nearest VMID, from a parabola
    # through its three levels.
    band, voltage = nearest_band(800e6, list(levels), curves)
    fit = np.polyfit(levels, curves[band][:3], 2)
    slope = np.polyder(fit)
    print(f"lock: band {band}, vctrl {voltage:.3f} V")
    for name, level in zip(("vl", "vmid", "vh"), levels):
        print(f"kvco_{name}_mhz_per_v = {np.polyval(slope, level) / 1e6:.1f}")

    slow, fast = band_steps(curves, header, netlist, workdir)
    print(f"band_fast step {FAST_CODE}: {fast * 1e6:.2f} us")
    print(f"band_step_us = {min(slow.values()) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
