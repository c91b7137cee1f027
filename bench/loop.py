# ----------------------------------------------------------------------------
# loop.py    closed stillock loop, settling and transistor runs
# ----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitcells  # noqa: E402
import measure   # noqa: E402
import osc       # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
F_REF       = 50e6
N_DIV       = 16
PERIOD      = 1 / F_REF
REF_DELAY   = 5e-9      # first reference edge at the source
RELEASE     = 1         # reference edge that releases the dividers
SETTLE      = 100       # reference cycles of the settling run after enable
SHORT       = 10        # reference cycles of the transistor run after enable
WINDOW      = 10        # last cycles judged for lock
START_LAG   = 1.8e-9    # feedback lag at the first paired edge of the settling run
STEP_FULL   = 5e-12     # largest step of the whole run, about 250 a ring cycle
STEP_SHORT  = 20e-12    # largest step of the ten-cycle run, about 60 a ring cycle
STEP_FIT    = 50e-12    # largest step with the fitted oscillator
REF_BUFFER  = "clkbuf_2"  # with the core's reference wire, a 0.2 ns edge at ss
VCO_INPUT   = "30f"     # gate load of the ring's control input
FIT_SPAN    = 0.03      # control voltage steps of the oscillator fit


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def reference(vdd_node="vbench"):
    return f"""vref    ref_src 0 pulse(0 {{vdd}} {REF_DELAY} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
xrefbuf ref_src 0 0 {vdd_node} {vdd_node} ref sky130_fd_sc_hd__{REF_BUFFER}
"""


def head(title, header, netlist, kit):
    """Title, models, cells, supplies and the reference of a loop deck."""
    return f"""{title}
.include {header}
.include {netlist}
.include {kit}
.include {ROOT}/ip/stillock_core.spice

vdd     vdd    0 {{vdd}}
vbench  vbench 0 {{vdd}}

* ----------------------------------------------------------------------------
* Reference, preset codes and sequencer outputs
* ----------------------------------------------------------------------------
{reference()}"""


def analysis(options, stop, step, data, vectors):
    return f""".options {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 {step}
wrdata {data} {vectors}
quit
.endc
.end
"""


def controls(release, enable, band):
    """Preset codes tied through kit buffers, released controls from edges."""
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = []
    for index, bit in enumerate(bits):
        lines.append(f"xb{index}  {'vbench' if bit else '0'} 0 0 vbench vbench band{index} "
                     "sky130_fd_sc_hd__clkbuf_1")
    lines += [
        "xbf  0 0 0 vbench vbench band_fast sky130_fd_sc_hd__clkbuf_1",
        "xpre 0 0 0 vbench vbench preset sky130_fd_sc_hd__clkbuf_1",
        "xven vbench 0 0 vbench vbench vco_en sky130_fd_sc_hd__clkbuf_1",
        "xoen vbench 0 0 vbench vbench out_en sky130_fd_sc_hd__clkbuf_1",
        f"vrst rst_src 0 pwl(0 {{vdd}} {release} {{vdd}} {release + 0.1e-9} 0)",
        f"ven  en_src  0 pwl(0 0 {enable} 0 {enable + 0.1e-9} {{vdd}})",
        "xrst rst_src 0 0 vbench vbench div_rst sky130_fd_sc_hd__clkbuf_1",
        "xpen en_src  0 0 vbench vbench pfd_en sky130_fd_sc_hd__clkbuf_1",
        "xcen en_src  0 0 vbench vbench pump_en sky130_fd_sc_hd__clkbuf_1",
    ]
    return "\n".join(lines) + "\n"


def transistor_deck(header, netlist, kit, band, vctrl, stop, step, data):
    release = REF_DELAY + RELEASE * PERIOD
    enable = release + PERIOD / 2
    return f"""{head("stillock closed loop on transistors", header, netlist, kit)}
{controls(release, enable, band)}

* ----------------------------------------------------------------------------
* Core and converter clock load
* ----------------------------------------------------------------------------
xcore ref band0 band1 band2 band_fast pump_en pfd_en preset vco_en div_rst out_en
+ clk_adc fb ref_fast fb_fast vctrl_hi vctrl_lo vdd 0 stillock_core
xload clk_adc 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_8
cload clk_adc 0 0.5p

* A balanced ring starts only from numerical noise, so one node is kicked.
.ic v(xcore.vctrl)={vctrl} v(xcore.xfront.vcp)={vctrl} v(xcore.xfront.xlf.nzero)={vctrl}
+ v(xcore.xvco.r1p)={{0.6 * vdd}}

* At ss, 125 C, trap stopped with a time step too small in the bias block's
* slew stack. A 1 Tohm shunt on every node (1 pA at 1 V) lets it through.
{analysis("method=trap rshunt=1e12", stop, step, data,
          "v(ref) v(fb) v(xcore.clk_vco) v(xcore.vctrl) v(div_rst) i(vdd)")}"""


def fitted_deck(header, netlist, kit, coefficients, vctrl, stop, data):
    """Front end on transistors, oscillator and dividers as a fitted phase model."""
    enable = REF_DELAY + PERIOD / 2
    c0, c1, c2 = coefficients
    phase0 = -((REF_DELAY + START_LAG) / PERIOD) % 1.0
    return f"""{head("stillock settling run with a fitted oscillator", header, netlist, kit)}
xpre 0 0 0 vbench vbench preset sky130_fd_sc_hd__clkbuf_1
ven  en_src  0 pwl(0 0 {enable} 0 {enable + 0.1e-9} {{vdd}})
xpen en_src  0 0 vbench vbench pfd_en sky130_fd_sc_hd__clkbuf_1
xcen en_src  0 0 vbench vbench pump_en sky130_fd_sc_hd__clkbuf_1

* ----------------------------------------------------------------------------
* Front end on transistors
* ----------------------------------------------------------------------------
xfront ref fb pump_en pfd_en preset vctrl ibias_vco islew
+ ref_fast fb_fast vctrl_hi vctrl_lo vdd 0 stillock_front
rvco    ibias_vco vdd 20k
rslew   islew     vdd 200k

* ----------------------------------------------------------------------------
* Fitted oscillator and divider chain
* ----------------------------------------------------------------------------
* The phase is counted in feedback cycles on a 1 F node. Its rate is the
* oscillator's measured band curve at this corner divided by 16, and the
* feedback edge leaves through two kit inverters, as sharp as a TSPC output.
cvin    vctrl 0 {VCO_INPUT}
bphase  0 phase i = ({c0} + {c1} * v(vctrl) + {c2} * v(vctrl) * v(vctrl)) / {N_DIV}
cphase  phase 0 1
bfb     fb_raw 0 v = {{vdd}} / 2 * (1 + tanh(40 * sin(2 * pi * v(phase))))
xfb1    fb_raw 0 0 vbench vbench fb_mid sky130_fd_sc_hd__inv_2
xfb2    fb_mid 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2

.ic v(vctrl)={vctrl} v(xfront.vcp)={vctrl} v(xfront.xlf.nzero)={vctrl} v(phase)={phase0}

{analysis("method=trap", stop, STEP_FIT, data, "v(ref) v(fb) v(vctrl) i(vdd)")}"""


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

def simulate(deck_path, text, log_path, data):
    with open(deck_path, "w") as handle:
        handle.write(text)
    if os.path.exists(data):
        os.remove(data)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=os.path.dirname(deck_path),
                            capture_output=True, text=True)
    elapsed = time.time() - start
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    lowered = log.lower()
    if (result.returncode != 0 or not os.path.exists(data)
            or "timestep too small" in lowered or "simulation interrupted" in lowered):
        raise BenchError(f"ngspice failed on {deck_path}, see {log_path}")
    return elapsed


def phase_errors(table, ref_column, fb_column, vdd, after):
    t = table["time"]
    ref = measure.crossings(t, table[ref_column], vdd / 2)
    fb = measure.crossings(t, table[fb_column], vdd / 2)
    ref = ref[ref > after]
    if len(ref) < 2 or len(fb) < 2:
        raise BenchError("too few reference or feedback edges")
    # A reference edge after the last feedback edge has no partner yet.
    ref = ref[ref < fb[-1] + PERIOD / 2]
    return ref, fb, measure.edge_offsets(ref, fb)


def cycle_counts(vco_edges, fb_edges):
    """Oscillator rising edges in each interval between feedback edges."""
    vco_edges = np.asarray(vco_edges)
    return [int(np.count_nonzero((vco_edges > a) & (vco_edges <= b)))
            for a, b in zip(fb_edges, fb_edges[1:])]


def correction_sign(moved, gain, start_error):
    """1 where the control voltage moved so as to cut the start error, else -1.

    A late feedback edge (positive error) needs a higher frequency.
    """
    if moved == 0 or gain == 0 or start_error == 0:
        return -1
    return 1 if np.sign(moved) * np.sign(gain) * np.sign(start_error) > 0 else -1


def lock_figures(table, vdd, enable, name):
    """Wander, start error and mean offset of a settled run."""
    ref, _, offsets = phase_errors(table, "v(ref)", "v(fb)", vdd, enable)
    if len(offsets) < 2 * WINDOW:
        raise BenchError(f"{name}: only {len(offsets)} paired reference cycles")
    last = offsets[-WINDOW:]
    return {
        "start_error_ps": offsets[0] * 1e12,
        "lock_wander_ps": (last.max() - last.min()) * 1e12,
        "static_phase_error_ps": last.mean() * 1e12,
    }, offsets


def fit_oscillator(header, netlist, workdir, band, vctrl, target):
    """Quadratic band curve around the lock point, and its control voltage at target.

    Every level is a transient of its own from the operating point there,
    because the ring takes up to 10 ns to settle after a control step. The
    fit is taken again around its own root when that lies outside the span.
    """
    for attempt in range(2):
        levels = [vctrl - FIT_SPAN, vctrl, vctrl + FIT_SPAN]
        runs = [osc.Run(band, [level]) for level in levels]
        freqs = [run[0] for run in osc.ring_runs(f"fit{attempt}", runs, header, netlist, workdir)]
        c2, c1, c0 = np.polyfit(levels, freqs, 2)
        roots = [root.real for root in np.roots([c2, c1, c0 - target]) if abs(root.imag) < 1e-9]
        if not roots:
            raise BenchError(f"fitted band {band} never reaches {target / 1e6:.1f} MHz")
        root = min(roots, key=lambda value: abs(value - vctrl))
        if abs(root - vctrl) <= FIT_SPAN:
            return (c0, c1, c2), root
        vctrl = root
    return (c0, c1, c2), root


def settling_run(header, netlist, kit, workdir, coefficients, vctrl, vdd):
    stop = REF_DELAY + (SETTLE + 1) * PERIOD
    data = os.path.join(workdir, "settle.data")
    elapsed = simulate(os.path.join(workdir, "settle.sp"),
                       fitted_deck(header, netlist, kit, coefficients, vctrl, stop, data),
                       os.path.join(workdir, "settle.log"), data)
    table = measure.read_table(data, ["v(ref)", "v(fb)", "v(vctrl)", "i(vdd)"])
    figures, offsets = lock_figures(table, vdd, REF_DELAY + PERIOD / 2, "settling run")
    t = table["time"]
    settled = float(np.mean(table["v(vctrl)"][t > t[-1] - WINDOW * PERIOD]))
    edge = measure.crossings(t, table["v(ref)"], vdd / 2)[4]
    near = (t > edge - 0.5e-9) & (t < edge + 0.5e-9)
    figures["reference_edge_ps"] = measure.rise_time_10_90(t[near], table["v(ref)"][near]) * 1e12
    return figures, offsets, settled, elapsed, stop


def transistor_run(header, netlist, kit, workdir, band, vctrl, vdd, cycles, tag, step):
    release = REF_DELAY + RELEASE * PERIOD
    enable = release + PERIOD / 2
    stop = enable + (cycles + 1) * PERIOD
    data = os.path.join(workdir, f"{tag}.data")
    elapsed = simulate(os.path.join(workdir, f"{tag}.sp"),
                       transistor_deck(header, netlist, kit, band, vctrl, stop, step, data),
                       os.path.join(workdir, f"{tag}.log"), data)
    table = measure.read_table(data, ["v(ref)", "v(fb)", "v(xcore.clk_vco)", "v(xcore.vctrl)",
                                      "v(div_rst)", "i(vdd)"])
    t = table["time"]
    ref, fb, offsets = phase_errors(table, "v(ref)", "v(fb)", vdd, enable)
    if len(offsets) < cycles:
        raise BenchError(f"{tag}: only {len(offsets)} paired reference cycles of {cycles}")

    # First feedback edge after the divider release
    released = measure.crossings(t, table["v(div_rst)"], vdd / 2, direction=-1)
    if len(released) != 1:
        raise BenchError(f"{tag}: {len(released)} divider releases, expected 1")
    release_fb = fb[fb > released[0]][0] - released[0]

    # Oscillator cycles between feedback edges after enable
    vco = measure.crossings(t, table["v(xcore.clk_vco)"], vdd / 2)
    counts = cycle_counts(vco, fb[fb > enable])
    if len(counts) < cycles - 1:
        raise BenchError(f"{tag}: {len(counts)} feedback intervals counted")
    count_error = sum(1 for count in counts[:cycles] if count != N_DIV)

    # Control voltage over the cycles, against the preset error
    vctrl_wave = table["v(xcore.vctrl)"]
    last = min(cycles, len(ref) - 1)
    moved = np.interp(ref[last], t, vctrl_wave) - np.interp(ref[0], t, vctrl_wave)

    window = t >= ref[max(0, last - WINDOW)]
    power = measure.mean_power(t[window], table["i(vdd)"][window], vdd)
    return {
        "offsets": offsets, "moved": moved, "count_error": count_error,
        "release_fb_ns": release_fb * 1e9, "power_mw": power * 1e3,
        "elapsed": elapsed, "stop": stop, "table": table,
    }


def main():
    parser = argparse.ArgumentParser(description="closed stillock loop")
    parser.add_argument("--full", type=int, default=0, metavar="CYCLES",
                        help="run the whole loop on transistors for this many reference cycles")
    args = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = osc.supply(header)
    kit = kitcells.extract(["clkbuf_1", REF_BUFFER, "clkbuf_8", "inv_2"], os.path.join(workdir, "kit.spice"))

    # Lock point of the oscillator at this corner
    band, vctrl = osc.lock_point(N_DIV * F_REF, header, netlist, workdir)
    coefficients, vctrl = fit_oscillator(header, netlist, workdir, band, vctrl, N_DIV * F_REF)
    gain = coefficients[1] + 2 * coefficients[2] * vctrl
    print(f"lock point: band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e6:.0f} MHz/V, "
          f"oscillator bench at {corner}")

    if args.full:
        run = transistor_run(header, netlist, kit, workdir, band, vctrl, vdd, args.full, "full",
                             STEP_FULL)
        offsets = run["offsets"]
        last = offsets[-WINDOW:]
        print(f"run full: every block on transistors, schematic netlists, {corner}, "
              f"{run['stop'] * 1e9:.0f} ns in {run['elapsed']:.0f} s")
        print(f"start_error_ps = {offsets[0] * 1e12:.1f}")
        print(f"lock_wander_ps = {(last.max() - last.min()) * 1e12:.2f}")
        print(f"static_phase_error_ps = {last.mean() * 1e12:.2f}")
        print(f"power_mw = {run['power_mw']:.3f}")
        print(f"count_error = {run['count_error']}")
        print("full phase error by cycle (ps): " + " ".join(f"{x * 1e12:.0f}" for x in offsets))
        return 0

    # Settling run: front end on transistors, fitted oscillator and dividers
    figures, offsets, settled, elapsed, stop = settling_run(header, netlist, kit, workdir,
                                                            coefficients, vctrl, vdd)
    print(f"run settle: pfd, cp, lf, bias and vwin on transistors, oscillator and dividers "
          f"fitted to the oscillator bench at {corner}, schematic netlists, "
          f"{stop * 1e9:.0f} ns in {elapsed:.0f} s")
    for name in ("start_error_ps", "lock_wander_ps", "static_phase_error_ps"):
        print(f"{name} = {figures[name]:.2f}")
    print("settle phase error by cycle (ps): " + " ".join(f"{x * 1e12:.0f}" for x in offsets))
    print(f"settle vctrl in lock: {settled:.4f} V")
    print(f"settle reference edge at the PFD pin, 10-90%: {figures['reference_edge_ps']:.0f} ps")

    # Ten cycles on transistors, started at the settled control voltage
    run = transistor_run(header, netlist, kit, workdir, band, settled, vdd, SHORT, "short",
                         STEP_SHORT)
    correction = correction_sign(run["moved"], gain, run["offsets"][0])
    print(f"run short: every block on transistors, schematic netlists, {corner}, "
          f"{SHORT} reference cycles after enable, {run['stop'] * 1e9:.0f} ns in "
          f"{run['elapsed']:.0f} s")
    print(f"count_error = {run['count_error']}")
    print(f"correction_sign = {correction}")
    print(f"release_fb_ns = {run['release_fb_ns']:.3f}")
    print(f"power_mw = {run['power_mw']:.3f}")
    print("short phase error by cycle (ps): " + " ".join(f"{x * 1e12:.0f}" for x in run["offsets"]))
    print(f"short vctrl moved: {run['moved'] * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, osc.BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
