# ----------------------------------------------------------------------------
# ringstep.py    ring frequency response to a control voltage step
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import osc      # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
STEP        = 10e-3       # control step, V
EDGE        = 100e-12     # step edge at the source
AFTER       = 100e-9      # run after the step
BEFORE      = 15e-9       # edges before the step that set the starting frequency
SOURCE_R    = 9.3e3       # the filter's R3
SOURCE_C    = 0.42e-12    # the filter's C3 less the oscillator's own input
TAUS        = np.geomspace(0.2e-9, 300e-9, 241)
GRID        = 25e-12      # uniform grid of the fit
FIT_LIMIT   = 0.02        # largest rms phase residual of a good fit, cycles
LOCK_HZ     = 800e6       # carrier whose lock point is stepped by default

# The ring starts from its operating point with one node kicked, so the step
# waits two of the oscillator bench's settling times, scaled to the band.


def step_time(band):
    return 2 * osc.SETTLE * osc.scale(band)


def step_deck(header, netlist, band, vctrl, vdd, data):
    at = step_time(band)
    stop = at + AFTER
    step = osc.scale(band) / (osc.STEPS * osc.TOP_HZ)
    bits = [(band >> bit) & 1 for bit in range(3)]
    pins = "\n".join(f"vband{bit}   pb{bit}  0 dc {bits[bit] * vdd}\n"
                     f"rband{bit}   pb{bit}  band{bit}  {osc.DRIVE}" for bit in range(3))
    return f"""ring step bench
.include {header}
.include {netlist}

* ----------------------------------------------------------------------------
* Supply, pins and the control step
* ----------------------------------------------------------------------------
vdd      vdd   0 {{vdd}}
{pins}
rfast    band_fast 0   {osc.DRIVE}
ren      en    vdd     {osc.DRIVE}
vstep    vsrc  0 pwl(0 {vctrl:.6g} {at:.6g} {vctrl:.6g} {at + EDGE:.6g} {vctrl + STEP:.6g})
rsource  vsrc  vctrl   {SOURCE_R:.6g}
csource  vctrl 0       {SOURCE_C:.6g}

{osc.RING_BLOCK}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vctrl)
tran 1p {stop:.6g} 0 {step:.4g}
wrdata {data} v(clk) v(vctrl)
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# The ring is taken as f = f0 + K * H(s) * (vctrl - v0), where
# H(s) = (1 + s ratio tau) / (1 + s tau) = ratio + (1 - ratio) / (1 + s tau).
# A ratio above 1 is a fast path that peaks, below 1 a lag. The ring's phase
# is fitted edge by edge rather than its period by period frequency, so that
# the fit does not depend on how the periods are cut.

def lowpass(t, x, tau):
    """First-order low-pass of x(t) on a non-uniform grid, starting at x[0]."""
    y = np.empty_like(x)
    y[0] = x[0]
    decay = np.exp(-np.diff(t) / tau)
    middle = 0.5 * (x[1:] + x[:-1])
    for k in range(len(decay)):
        y[k + 1] = middle[k] + (y[k] - middle[k]) * decay[k]
    return y


def integral(t, x):
    return np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))


def fit_response(t, vctrl, edges, at):
    """{gain_hz_per_v, fast_ratio, tau_s, f0_hz, rms_cycles, step_v} from the
    control voltage at the ring's input and its rising clock edges."""
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(t) != len(vctrl) or len(t) < 10 or not np.all(np.isfinite(vctrl)):
        raise osc.BenchError("control voltage trace missing or garbled")
    early = (t > at - BEFORE) & (t < at)
    if early.sum() < 2:
        raise osc.BenchError("no control voltage before the step")
    v0 = float(np.mean(vctrl[early]))
    change = vctrl - v0
    step = float(np.mean(change[t > t[-1] - 10e-9]))
    if abs(step) < 1e-4:
        raise osc.BenchError(f"control voltage moved {step * 1e3:.3f} mV, no step to fit")
    used = edges[edges > at - BEFORE]
    if len(used) < 40 or np.count_nonzero(used < at) < 5:
        raise osc.BenchError(f"{len(used)} ring edges around the step, too few to fit")

    grid = np.arange(t[0], t[-1], GRID)
    change = np.interp(grid, t, change)
    t = grid
    # Starting frequency from the edges before the step alone
    before = used < at
    f0, start = np.polyfit(used[before], np.arange(before.sum(), dtype=float), 1)
    count = np.arange(len(used), dtype=float) - (start + f0 * used)

    direct = np.interp(used, t, integral(t, change))
    best = None
    for tau in TAUS:
        slow = np.interp(used, t, integral(t, lowpass(t, change, tau)))
        coefficients, _, _, _ = np.linalg.lstsq(np.column_stack([direct, slow]), count, rcond=None)
        # A negative fast part is a longer lag in disguise, so it is held at zero.
        if coefficients[0] < 0:
            coefficients = np.array([0.0, float(slow @ count / (slow @ slow))])
        rms = float(np.sqrt(np.mean((direct * coefficients[0] + slow * coefficients[1] - count) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, tau, coefficients)
    rms, tau, (fast, lagged) = best
    gain = fast + lagged
    if gain <= 0 or rms > FIT_LIMIT:
        raise osc.BenchError(f"ring step fit failed: gain {gain / 1e6:.1f} MHz/V, "
                             f"rms {rms:.4f} cycles")
    return {"gain_hz_per_v": float(gain), "fast_ratio": float(fast / gain), "tau_s": float(tau),
            "f0_hz": float(f0), "rms_cycles": rms, "step_v": step}


def excess_phase(result):
    """Ring phase gained over a static curve after the step, in cycles."""
    return (result["fast_ratio"] - 1) * result["tau_s"] * result["gain_hz_per_v"] * result["step_v"]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def ring_step(header, netlist, workdir, band, vctrl):
    """Step response parameters of the ring at band and vctrl (see fit_response)."""
    os.makedirs(workdir, exist_ok=True)
    vdd = osc.supply(header)
    tag = f"ringstep_b{band}_{vctrl:.4f}".replace(".", "p")
    deck = os.path.join(workdir, f"{tag}.sp")
    data = os.path.join(workdir, f"{tag}.dat")
    if os.path.exists(data):
        os.remove(data)
    with open(deck, "w") as handle:
        handle.write(step_deck(header, netlist, band, vctrl, vdd, data))
    osc.run(deck, os.path.join(workdir, f"{tag}.log"))
    try:
        table = measure.read_table(data, ["v(clk)", "v(vctrl)"])
    except ValueError as error:
        raise osc.BenchError(str(error)) from None
    at = step_time(band)
    if table["time"][-1] < 0.999 * (at + AFTER):
        raise osc.BenchError(f"{tag}: transient stopped at {table['time'][-1]:.3g} s")
    edges = measure.crossings(table["time"], table["v(clk)"], vdd / 2)
    return fit_response(table["time"], table["v(vctrl)"], edges, at)


def main():
    parser = argparse.ArgumentParser(description="ring response to a control step")
    parser.add_argument("--band", type=int, help="band of the step, with --vctrl")
    parser.add_argument("--vctrl", type=float, help="control voltage before the step")
    options = parser.parse_args()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())

    # Lock point at 800 MHz unless given
    if (options.band is None) != (options.vctrl is None):
        raise osc.BenchError("--band and --vctrl go together")
    if options.band is None:
        band, vctrl = osc.lock_point(LOCK_HZ, header, netlist, workdir)
    else:
        band, vctrl = options.band, options.vctrl

    result = ring_step(header, netlist, workdir, band, vctrl)
    print(f"ring step: band {band} from {vctrl:.4f} V, f0 {result['f0_hz'] / 1e6:.2f} MHz, "
          f"fit rms {result['rms_cycles']:.4f} cycles")
    print(f"ring_step_gain_mhz_per_v = {result['gain_hz_per_v'] / 1e6:.1f}")
    print(f"ring_step_fast_ratio = {result['fast_ratio']:.3f}")
    print(f"ring_step_tau_ns = {result['tau_s'] * 1e9:.2f}")
    print(f"ring_step_excess_ps = {excess_phase(result) / result['f0_hz'] * 1e12:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (osc.BenchError, ValueError, KeyError, OSError) as error:
        print(f"ring step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
