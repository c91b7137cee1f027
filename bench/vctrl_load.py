# ----------------------------------------------------------------------------
# vctrl_load.py    oscillator and window inputs on vctrl
# ----------------------------------------------------------------------------
import argparse
import hashlib
import math
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import osc      # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
# The load is read by a small-signal ac run at the operating point, where the
# ring sits balanced and does not oscillate. That is cheap (about 2 s of CPU)
# and holds because vctrl drives only the tuning shaper's input gates, whose
# drains sit on the mirror diode and on vss, so the ring's swing barely
# reaches the pin. The ac figure was checked once against charge_input, the
# current that a small sine on vctrl draws with the ring running: at tt,
# 27 C, band 4 at 0.951 V, 143.4 fF by ac and 144.0 fF by charge.
AC_FREQ      = 1e6                   # frequency of the capacitance reading
AC_SPAN      = (1e5, 1e8)            # ac sweep, up to the charge check's sine
AC_POINTS    = 5                     # points a decade
LARGEST      = 1e-12                 # more than any input on vctrl
SINE_FREQ    = 20e6                  # vctrl sine of the charge check
SINE_SWING   = 10e-3                 # its amplitude, V
SINE_PERIODS = 2                     # periods read


class LoadError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def physical(value, label):
    """value when it is a capacitance that vctrl can carry, else LoadError."""
    if not isinstance(value, float) or not math.isfinite(value) or not 0 < value <= LARGEST:
        raise LoadError(f"{label}: {value!r} F is not an input capacitance")
    return value


def ac_capacitance(freq, conductance, susceptance, at=AC_FREQ):
    """Capacitance in F at frequency at, from the pin's admittance G + jB."""
    freq = np.asarray(freq, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    if freq.ndim != 1 or len(freq) < 2 or not (len(conductance) == len(susceptance) == len(freq)):
        raise LoadError("ac record: too few or uneven points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(susceptance))
            and np.all(np.isfinite(conductance))):
        raise LoadError("ac record holds NaN or inf")
    if np.any(np.diff(freq) <= 0) or not freq[0] <= at <= freq[-1]:
        raise LoadError(f"ac record from {freq[0]:.3g} to {freq[-1]:.3g} Hz lacks {at:.3g} Hz")
    return float(np.interp(np.log(at), np.log(freq), susceptance / (2 * np.pi * freq)))


def sine_capacitance(t, vctrl, current, freq, start, periods):
    """Capacitance in F from a sine on vctrl and the current into the pin.

    The current is taken at the sine's own frequency, in phase with the sine's
    slope, over whole periods after start. The ring's ripple and the mean
    current fall out of that product.
    """
    t, vctrl, current = (np.asarray(x, dtype=float) for x in (t, vctrl, current))
    if t.ndim != 1 or len(t) < 10 or not (len(vctrl) == len(current) == len(t)):
        raise LoadError("transient record: too few or uneven points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(current))):
        raise LoadError("transient record holds NaN or inf")
    end = start + periods / freq
    if t[0] > start or t[-1] < end - 1e-3 / freq:
        raise LoadError(f"transient from {t[0]:.3g} to {t[-1]:.3g} s lacks {start:.3g} to {end:.3g} s")
    inside = (t > start) & (t < end)
    grid = np.concatenate(([start], t[inside], [end]))
    phase = 2 * np.pi * freq * (grid - start)
    swing = 2 * np.trapezoid(np.interp(grid, t, vctrl) * np.sin(phase), grid) / (end - start)
    if not abs(swing) > 1e-4:
        raise LoadError(f"no sine on vctrl, {swing * 1e3:.3g} mV")
    inphase = 2 * np.trapezoid(np.interp(grid, t, current) * np.cos(phase), grid) / (end - start)
    return float(inphase / (2 * np.pi * freq * swing))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def folder(workdir, kind, header, netlist, *values):
    """Subfolder of one call, named by its arguments."""
    key = "|".join([os.path.abspath(header), os.path.abspath(netlist)] + [repr(v) for v in values])
    digest = hashlib.sha1(key.encode()).hexdigest()[:10]
    path = os.path.join(os.path.abspath(workdir), f"{kind}_{digest}")
    os.makedirs(path, exist_ok=True)
    return path


def ring_pins(band, vdd, source):
    bits = [(band >> bit) & 1 for bit in range(3)]
    pins = "\n".join(f"vband{bit}   pb{bit}  0 dc {bits[bit] * vdd:.6g}\n"
                     f"rband{bit}   pb{bit}  band{bit}  {osc.DRIVE}" for bit in range(3))
    return f"""vdd      vdd   0 {vdd:.6g}
vctrl    vctrl 0 {source}
{pins}
rfast    band_fast 0     {osc.DRIVE}
ren      en    vdd       {osc.DRIVE}

{osc.RING_BLOCK}"""


def ac_control(data):
    start, stop = AC_SPAN
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {AC_POINTS} {start:g} {stop:g}
let g = real(-i(vctrl))
let b = imag(-i(vctrl))
wrdata {data} g b
quit
.endc
.end
"""


def ring_ac_deck(header, netlist, band, vctrl, vdd, data):
    return f"""oscillator input on vctrl, ac
.include {os.path.abspath(header)}
.include {os.path.abspath(netlist)}

{ring_pins(band, vdd, f"dc {vctrl:.6g} ac 1")}
{ac_control(data)}"""


def window_ac_deck(header, netlist, vctrl, vdd, data):
    return f"""window comparator inputs on vctrl, ac
.include {os.path.abspath(header)}
.include {os.path.abspath(netlist)}

vdd      vdd   0 {vdd:.6g}
vctrl    vctrl 0 dc {vctrl:.6g} ac 1
xbias    vdd ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd 0   bias
rcp      ibias_cp  vdd   20k
rvco     ibias_vco vdd   20k
rslew    islew     vdd   200k
xwin     vctrl vl vh ibias_cmp vdd hi lo vdd 0   vwin
cwhi     hi    0 20f
cwlo     lo    0 20f

{ac_control(data)}"""


def ring_sine_deck(header, netlist, band, vctrl, vdd, start, stop, step, data):
    source = f"dc {vctrl:.6g} sin({vctrl:.6g} {SINE_SWING:.6g} {SINE_FREQ:.6g} {start:.6g})"
    return f"""oscillator input on vctrl, sine with the ring running
.include {os.path.abspath(header)}
.include {os.path.abspath(netlist)}

{ring_pins(band, vdd, source)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) i(vctrl) v(clk)
tran 1p {stop:.6g} 0 {step:.4g}
let iin = -i(vctrl)
wrdata {data} v(vctrl) iin v(clk)
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(path, text):
    """Run one deck, return its CPU seconds. A failed or stopped run raises."""
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                            cwd=os.path.dirname(path))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    lowered = log.lower()
    error = measure.ngspice_error(log)
    if result.returncode != 0 or error or "timestep too small" in lowered \
            or "simulation interrupted" in lowered or "singular matrix" in lowered:
        raise LoadError(f"ngspice failed on {path}: {error or 'see its log'}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def ac_input(place, deck, label):
    data = os.path.join(place, "ac.dat")
    if os.path.exists(data):
        os.remove(data)
    simulate(os.path.join(place, "ac.sp"), deck(data))
    try:
        table = measure.read_table(data, ["g", "b"])
    except ValueError as error:
        raise LoadError(f"{label}: {error}") from None
    return physical(ac_capacitance(table["frequency"], table["g"], table["b"]), label)


def check_band(band, vctrl, vdd):
    if band not in range(osc.BANDS):
        raise LoadError(f"band {band!r} is not one of 0 to {osc.BANDS - 1}")
    if not (isinstance(vctrl, (int, float)) and 0 <= vctrl <= vdd):
        raise LoadError(f"vctrl {vctrl!r} V outside 0 to {vdd} V")


def ring_input(header, netlist, workdir, band, vctrl, vdd):
    """Capacitance in F of the vco cell's vctrl pin, ring enabled on band at vctrl."""
    check_band(band, vctrl, vdd)
    place = folder(workdir, "ring", header, netlist, band, float(vctrl), float(vdd))
    label = f"oscillator input at band {band}, {vctrl:.4f} V"
    return ac_input(place, lambda data: ring_ac_deck(header, netlist, band, vctrl, vdd, data), label)


def window_input(header, netlist, workdir, vdd, vctrl):
    """Capacitance in F of both comparator inputs of the vwin cell at vctrl."""
    check_band(0, vctrl, vdd)
    place = folder(workdir, "window", header, netlist, float(vctrl), float(vdd))
    label = f"window comparator inputs at {vctrl:.4f} V"
    return ac_input(place, lambda data: window_ac_deck(header, netlist, vctrl, vdd, data), label)


def charge_input(header, netlist, workdir, band, vctrl, vdd, top=None):
    """Capacitance in F of the vctrl pin from a transient with the ring running,
    and the CPU seconds of that run.

    The sine starts after twice the oscillator bench's settling time and is read
    over SINE_PERIODS.
    The time step is the oscillator bench's for the band under ceiling top.
    """
    check_band(band, vctrl, vdd)
    top = top or osc.TOP_HZ
    place = folder(workdir, "charge", header, netlist, band, float(vctrl), float(vdd), top)
    start = osc.SETTLE_CYCLES / top * osc.scale(band) * 2
    stop = start + SINE_PERIODS / SINE_FREQ
    step = osc.scale(band) / (osc.STEPS * top)
    data = os.path.join(place, "sine.dat")
    if os.path.exists(data):
        os.remove(data)
    cpu = simulate(os.path.join(place, "sine.sp"),
                   ring_sine_deck(header, netlist, band, vctrl, vdd, start, stop, step, data))
    label = f"oscillator input by charge at band {band}, {vctrl:.4f} V"
    try:
        table = measure.read_table(data, ["v(vctrl)", "iin", "v(clk)"])
    except ValueError as error:
        raise LoadError(f"{label}: {error}") from None
    edges = measure.crossings(table["time"], table["v(clk)"], vdd / 2, +1)
    if np.count_nonzero(edges > start) < 20 * SINE_PERIODS:
        raise LoadError(f"{label}: the ring is not running ({len(edges)} edges)")
    value = sine_capacitance(table["time"], table["v(vctrl)"], table["iin"], SINE_FREQ, start,
                             SINE_PERIODS)
    return physical(value, label), cpu


# ----------------------------------------------------------------------------
# Check of the ac reading
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="oscillator input on vctrl, ac against charge")
    parser.add_argument("band", type=int)
    parser.add_argument("vctrl", type=float)
    parser.add_argument("--top", type=float,
                        help="ceiling of the band runs, Hz, for the transient's step")
    options = parser.parse_args()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = osc.supply(header)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    small = ring_input(header, netlist, workdir, options.band, options.vctrl, vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    ac_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    charge, charge_cpu = charge_input(header, netlist, workdir, options.band, options.vctrl, vdd,
                                      options.top)
    print(f"vco_input_ac_ff: {small * 1e15:.2f} at {AC_FREQ / 1e6:g} MHz, {ac_cpu:.1f} s of CPU")
    print(f"vco_input_charge_ff: {charge * 1e15:.2f} at {SINE_FREQ / 1e6:g} MHz, "
          f"{charge_cpu:.1f} s of CPU")
    print(f"vco_input_ratio: {small / charge:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoadError, osc.BenchError, KeyError, OSError) as error:
        print(f"vctrl load check failed: {error}", file=sys.stderr)
        sys.exit(1)
