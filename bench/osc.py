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
START        = 6e-9                  # bias and ring start-up before the first level
HOLD         = 10e-9                 # time at each control level
SETTLE       = 1.5e-9                # ignored after each level change
MAX_STEP     = 10e-12                # at least 60 steps a cycle up to 1.6 GHz
BANDS        = 8
STEP_RATIO   = 1.11                  # nominal frequency ratio of adjacent bands
DRIVE        = "1k"                  # source resistance of the band and enable pins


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


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_text(header, netlist, band, vctrl_source, gate_source, stop, data):
    bits = [(band >> bit) & 1 for bit in range(3)]
    return f"""oscillator bench
.include {header}
.include {netlist}

* ----------------------------------------------------------------------------
* Supply, bias and pins
* ----------------------------------------------------------------------------
vdd      vdd   0 {{vdd}}
{vctrl_source}
vband0   pb0   0 {{{bits[0]}*vdd}}
vband1   pb1   0 {{{bits[1]}*vdd}}
vband2   pb2   0 {{{bits[2]}*vdd}}
rband0   pb0   band0     {DRIVE}
rband1   pb1   band1     {DRIVE}
rband2   pb2   band2     {DRIVE}
rfast    band_fast 0     {DRIVE}
ren      en    vdd       {DRIVE}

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
{gate_source}

* A perfectly balanced ring starts only from numerical noise, so one node is
* kicked at the operating point.
.ic v(xvco.r1p)={{0.6*vdd}}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 {MAX_STEP}
wrdata {data} v(clk) v(vctrl)
.endc
.end
"""


def levels_source(name, node, levels, vdd):
    """PWL holding each level for HOLD after START, with 100 ps changes."""
    points = [(0.0, levels[0])]
    time = START
    for level in levels[1:]:
        time += HOLD
        points += [(time, points[-1][1]), (time + 100e-12, level)]
    text = " ".join(f"{t:.4g} {v:.5g}" for t, v in points)
    return f"{name:<8} {node:<5} 0 pwl({text})"


def windows(count):
    """Measurement window of each level."""
    return [(START + k * HOLD + (SETTLE if k else 0), START + (k + 1) * HOLD)
            for k in range(count)]


def frequencies(tag, band, vctrl_levels, header, netlist, workdir, gate=None):
    """Ring frequency in Hz at each vctrl level (volts), from one transient.

    gate, if given, is (node, [volts]) and forces that switch gate level by
    level instead of vctrl (vctrl then holds its first value).
    """
    os.makedirs(workdir, exist_ok=True)
    vdd = supply(header)
    count = len(gate[1]) if gate else len(vctrl_levels)
    vctrl = vctrl_levels if not gate else [vctrl_levels[0]] * count
    gate_source = levels_source("vgate", gate[0], gate[1], vdd) if gate else ""
    stop = START + count * HOLD
    deck = os.path.join(workdir, f"{tag}.sp")
    data = os.path.join(workdir, f"{tag}.dat")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, band, levels_source("vctrl", "vctrl", vctrl, vdd),
                               gate_source, f"{stop:.4g}", data))
    if os.path.exists(data):
        os.remove(data)
    run(deck, os.path.join(workdir, f"{tag}.log"))
    table = measure.read_table(data, ["v(clk)"])
    t, clk = table["time"], table["v(clk)"]
    if t[-1] < 0.999 * stop:
        raise BenchError(f"{tag}: transient stopped at {t[-1]:.3g} s of {stop:.3g} s")
    result = []
    for start, end in windows(count):
        inside = (t >= start) & (t <= end)
        result.append(measure.frequency(t[inside], clk[inside], vdd / 2, skip=1))
    return result


def frequency(band, vctrl, header, netlist, workdir):
    """Frequency in Hz of one band at one control voltage, from one short transient."""
    tag = f"freq_b{band}_{vctrl:.4f}".replace(".", "p")
    return frequencies(tag, band, [vctrl], header, netlist, workdir)[0]


def band_curves(header, netlist, workdir, bands=range(BANDS)):
    """Frequencies at VL, VMID and VH for every band."""
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    return {band: frequencies(f"band{band}", band, levels, header, netlist, workdir)
            for band in bands}


def vctrl_at(target_hz, levels, freqs):
    """Control voltage at target by interpolation, None when outside the curve."""
    freqs = np.asarray(freqs)
    if not (freqs.min() <= target_hz <= freqs.max()):
        return None
    return float(np.interp(target_hz, freqs, levels))


def lock_point(target_hz, header, netlist, workdir, curves=None):
    """(band, vctrl) of the band whose control voltage at target lies nearest VMID.

    Without curves, the search starts in the middle band and moves by the
    nominal 11% band step until the bands on both sides of the best one have
    been measured or do not exist.
    """
    vdd = supply(header)
    levels = [VL * vdd, VMID * vdd, VH * vdd]
    curves = dict(curves or {})

    def measured(band):
        if band not in curves:
            curves[band] = frequencies(f"band{band}", band, levels, header, netlist, workdir)
        return curves[band]

    band = BANDS // 2 - 1
    for _ in range(BANDS):
        guess = band + round(np.log(target_hz / measured(band)[1]) / np.log(STEP_RATIO))
        guess = int(min(max(guess, 0), BANDS - 1))
        if guess == band:
            break
        band = guess
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour < BANDS:
            measured(neighbour)

    found = []
    for candidate, freqs in curves.items():
        voltage = vctrl_at(target_hz, levels, freqs)
        if voltage is not None:
            found.append((abs(voltage - VMID * vdd), candidate, voltage))
    if not found:
        raise BenchError(f"no band reaches {target_hz / 1e6:.1f} MHz in the drift window")
    _, band, voltage = min(found)

    # One secant step on the chosen band, with the slope of its curve there.
    freqs = np.asarray(curves[band])
    slope = np.interp(voltage, levels, np.gradient(freqs, levels))
    voltage += (target_hz - frequency(band, voltage, header, netlist, workdir)) / slope
    return band, float(voltage)


# ----------------------------------------------------------------------------
# Band step
# ----------------------------------------------------------------------------
# A slewed band step lasts 8 to 40 us, far too many ring cycles for one
# transient. The step is built quasi-statically instead. The switch drivers
# are simulated alone with the ring stopped (en low), which gives the gate of
# the stepping unit against time. The ring frequency is measured separately
# at fixed levels of that gate, and f(t) = f(vgate(t)).
GATE_LEVELS  = (1.0, 0.70, 0.55, 0.48, 0.43, 0.39, 0.35, 0.31, 0.26, 0.18, 0.0)  # x vdd where 1.0
STEP_DELAY   = 2e-6
STEP_STOP    = 150e-6
STEP_CODES   = (0, 3, 6)             # first code of each measured step


def driver_deck(header, netlist, code_from, code_to, unit, data):
    bits_from = [(code_from >> bit) & 1 for bit in range(3)]
    bits_to = [(code_to >> bit) & 1 for bit in range(3)]
    pins = "\n".join(
        f"vband{bit}   pb{bit}   0 pwl(0 {{{bits_from[bit]}*vdd}} {STEP_DELAY:.4g} {{{bits_from[bit]}*vdd}}"
        f" {STEP_DELAY + 1e-9:.4g} {{{bits_to[bit]}*vdd}})\n"
        f"rband{bit}   pb{bit}   band{bit}     {DRIVE}" for bit in range(3))
    return f"""oscillator band step, switch drivers alone
.include {header}
.include {netlist}

vdd      vdd   0 {{vdd}}
vctrl    vctrl 0 {{{VMID}*vdd}}
{pins}
rfast    band_fast 0     {DRIVE}
ren      en    0         {DRIVE}
xbias    vdd ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd 0   bias
rcp      ibias_cp  vdd   20k
rcmp     ibias_cmp vdd   50k
xvco     vctrl band0 band1 band2 band_fast en ibias_vco islew clk vdd 0   vco
xdiv     clk   0     q   qb  vdd 0                                        div2

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {STEP_STOP:.4g} 0 100n
wrdata {data} v(xvco.sw{unit})
.endc
.end
"""


def band_step(code, header, netlist, workdir):
    """10 to 90% time in seconds of the frequency in a step from code to code + 1."""
    vdd = supply(header)
    unit = code + 1
    node = f"v(xvco.sw{unit})"

    deck = os.path.join(workdir, f"driver{code}.sp")
    data = os.path.join(workdir, f"driver{code}.dat")
    with open(deck, "w") as handle:
        handle.write(driver_deck(header, netlist, code, code + 1, unit, data))
    if os.path.exists(data):
        os.remove(data)
    run(deck, os.path.join(workdir, f"driver{code}.log"))
    table = measure.read_table(data, [node])
    t, gate = table["time"], table[node]
    if gate[0] < 0.9 * vdd or gate[-1] > 0.1 * vdd:
        raise BenchError(f"step {code}: gate went from {gate[0]:.3f} V to {gate[-1]:.3f} V")

    levels = [level * vdd for level in GATE_LEVELS]
    freqs = frequencies(f"gate{code}", code, [VMID * vdd], header, netlist, workdir,
                        gate=(f"xvco.sw{unit}", levels))
    order = np.argsort(levels)
    track = np.interp(gate, np.asarray(levels)[order], np.asarray(freqs)[order])
    print(f"step {code}: {freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz")
    return measure.rise_time_10_90(t, track)


# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = supply(header)
    levels = np.array([VL, VMID, VH]) * vdd

    curves = band_curves(header, netlist, workdir)
    for band in range(BANDS):
        low, mid, high = (value / 1e6 for value in curves[band])
        print(f"band {band}: {low:.1f} / {mid:.1f} / {high:.1f} MHz at VL / VMID / VH")

    ranges = [(curves[band][0], curves[band][2]) for band in range(BANDS)]
    print(f"fmin_mhz = {curves[0][0] / 1e6:.1f}")
    print(f"fmax_mhz = {curves[BANDS - 1][2] / 1e6:.1f}")
    print(f"overlap_pct = {measure.band_overlap_pct(ranges):.1f}")

    # Gain in the band that holds 800 MHz nearest VMID, from a parabola
    # through its three levels.
    target = 800e6
    band, voltage = lock_point(target, header, netlist, workdir, curves)
    fit = np.polyfit(levels, curves[band], 2)
    slope = np.polyder(fit)
    print(f"lock: band {band}, vctrl {voltage:.3f} V")
    for name, level in zip(("vl", "vmid", "vh"), levels):
        print(f"kvco_{name}_mhz_per_v = {np.polyval(slope, level) / 1e6:.1f}")

    steps = [band_step(code, header, netlist, workdir) for code in STEP_CODES]
    print(f"band_step_us = {min(steps) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
