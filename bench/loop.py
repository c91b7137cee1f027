# ----------------------------------------------------------------------------
# loop.py    closed stillock loop, settling and transistor runs
# ----------------------------------------------------------------------------
import argparse
import glob
import json
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitcells  # noqa: E402
import measure   # noqa: E402
import model     # noqa: E402
import equations  # noqa: E402  on the path that model sets
import netlists  # noqa: E402
import osc       # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
F_REF       = 50e6
N_DIV       = 16
PERIOD      = 1 / F_REF
REF_DELAY   = 5e-9      # first reference edge at the source
RELEASE     = 2         # reference edge on which the controller releases the dividers
ENABLE      = REF_DELAY + (RELEASE + 0.5) * PERIOD  # PFD and pump enabled on the falling edge after
SETTLE      = tuple(range(100, 401, 25))  # drift checks, reference cycles after enable
DRIFT_LIMIT = 0.2e-12   # settled when the last cycles drift less, s a cycle
SHORT       = 10        # reference cycles judged for count and correction
SHORT_RUN   = 24        # reference cycles of the transistor run, to the lock and output enable
POWER_CYCLES = 3        # reference cycles of the power reading once the output is enabled
WINDOW      = 10        # last cycles judged for lock
START_LAG   = 2.0e-9    # feedback lag at the first paired edge of the settling run
TRANSISTOR_OPTIONS = "method=trap rshunt=1e12 minbreak=1e-13"
STEP_FULL   = 5e-12     # largest step of the whole run, about 250 a ring cycle
STEP_SHORT  = 20e-12    # largest step of the ten-cycle run, about 60 a ring cycle
STEP_FIT    = 25e-12    # largest step with the fitted oscillator, half of it moves no lock figure
LOGIC_VECTORS  = "v(lock) v(lol) v(vco_en) v(band0) v(band1) v(band2) v(out_en)"
SETTLE_VECTORS = "v(ref) v(fb) v(vctrl) i(vdd) " + LOGIC_VECTORS
FILTER_VECTORS = "v(xcore.xfront.xlf.nzero) v(xcore.xfront.vcp) v(xcore.vctrl)"
TRANSISTOR_VECTORS = ("v(ref) v(fb) v(xcore.clk_vco) v(div_rst) i(vdd) " + FILTER_VECTORS + " "
                      + LOGIC_VECTORS)
FULL_ROUNDS = tuple(range(40, 201, 10))  # drift checks of the whole run, cycles after enable
REF_BUFFER  = "clkbuf_2"  # with the core's reference wire, a 0.2 ns edge at ss
LOGIC_SOURCES = ("stillock_loop_logic", "loop_logic.sv")
LOCK_SELECT = 3         # shortest lock count (16 clean cycles), so the transistor run holds it
FIT_SPAN    = 0.03      # control voltage steps of the oscillator fit
RING_JOBS   = 3         # ngspice sessions of the band runs
SMALL_STEP  = 100e-12   # reference phase step in lock, inside the least UP/DN overlap
SMALL_CYCLES = 20       # reference cycles after the small step, compared with the model
ARM_POINT   = 0.75      # share of a period after a reference edge, both references low
EDGE_SLACK  = 10e-12    # allowed spread of the reference period at the PFD pin

# Lock run, every block on transistors from a lock
LOCK_HELD    = 12       # reference cycles held before the small step
LOCK_DRIFT   = 2e-12    # largest drift of the held cycles, s a cycle
LOCK_RELEASE = 300e-9   # divider release of the lock and ring runs, the ring settled
LOCK_FIRST   = 2        # feedback edge of the first paired cycle
RING_DELTA   = 1e-3     # control voltages of the two ring runs, apart
RING_EDGES   = 6        # feedback edges of a ring run
RING_SKIP    = 2        # first edges left out of its period
RING_REACH   = 2e-3     # farthest interpolation outside the two ring runs
STEP_LOCK    = 19e-12   # largest step of the lock side, 20 ps stalled at 75 ns
LOCK_VECTORS = "v(ref) v(fb) i(vdd) " + FILTER_VECTORS
GAIN_SPAN    = (0.3, 3.0)   # search of the fitted pump gain ratio
GAIN_GRID    = 13
GAIN_TOLERANCE = 0.002
SCALE_PROBE  = 1e-4     # relative frequency probe of the held-cycle fit
STATE_LEAD   = 5e-12    # filter state read this long before a cycle's first pin edge
TWIN_SPLIT   = 0.5e-12  # largest difference of the lock run and its twin before the step


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def reference(vdd_node="vbench", armed=False, delay=REF_DELAY, arm=None):
    pulse = f"50p 50p {PERIOD / 2 - 50e-12} {PERIOD}"
    buffer = f"xrefbuf ref_src 0 0 {vdd_node} {vdd_node} ref sky130_fd_sc_hd__{REF_BUFFER}\n"
    if not armed and arm is None:
        return f"vref    ref_src 0 pulse(0 {{vdd}} {delay} {pulse})\n" + buffer
    # The small step is armed by an alter of varm, or at a set time, while
    # both pulses are low, so the source's edges keep their breakpoints and
    # none is lost.
    switch = "dc 0" if arm is None else f"pwl(0 0 {arm:.6g} 0 {arm + 10e-12:.6g} 1)"
    return f"""vref    ref_now  0 pulse(0 {{vdd}} {delay} {pulse})
vlate   ref_late 0 pulse(0 {{vdd}} {delay + SMALL_STEP} {pulse})
varm    arm      0 {switch}
bref    ref_src  0 v = v(ref_now) + v(arm) * (v(ref_late) - v(ref_now))
""" + buffer


def head(title, header, netlist, kit, armed=False, delay=REF_DELAY, arm=None):
    """Title, models, cells, supplies and the reference of a loop deck."""
    return f"""{title}
.include {header}
.include {netlist}
.include {kit}
.include {ROOT}/ip/stillock_core.spice

vdd     vdd    0 {{vdd}}
vbench  vbench 0 {{vdd}}

* ----------------------------------------------------------------------------
* Reference and controller
* ----------------------------------------------------------------------------
{reference(armed=armed, delay=delay, arm=arm)}"""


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


def paused_analysis(options, stop, step):
    return f""".options {options}
.tran 1p {stop} 0 {step}
.end
"""


# Pins of the controller, in the order of its output vector, and their
# levels in the preset state of bench/loop_logic.sv
LOGIC_INPUTS = ("ref", "ref_fast", "fb_fast", "vctrl_hi", "vctrl_lo", "fb_half")
LOGIC_PINS   = ("band2", "band1", "band0", "band_fast", "pump_en", "pfd_en", "preset",
                "vco_en", "div_rst", "out_en")
LOGIC_STATUS = ("lock", "lol")

# ngspice only warns when d_cosim cannot load the image, and the pins then
# read zero, so these lines of its log fail a run
LOGIC_HAZARDS = ("unable to open input file", "mismatched xspice/co-simulator")

# Bridge timing
LOGIC_CLOCK_TO_OUT = "350p"  # the kit's reset flop, clock to output
BRIDGE_SENSE       = "20p"   # analog threshold to a logic edge
BRIDGE_EDGE        = "60p"   # logic level to the kit buffer's input
GLUE_DELAY         = "1p"
HANDOVER           = 1e-9    # pins pass from the preset levels to the controller


class LogicError(RuntimeError):
    pass


def preset_levels(band):
    levels = {"band_fast": 0, "pump_en": 0, "pfd_en": 0, "preset": 0, "vco_en": 1,
              "div_rst": 1, "out_en": 0}
    for bit in range(3):
        levels[f"band{bit}"] = (band >> bit) & 1
    return levels


def build_logic(workdir, band):
    """Icarus image of the controller in its preset state, for d_cosim."""
    if shutil.which("iverilog") is None:
        raise LogicError("iverilog is not on the PATH")
    top, wrapper = LOGIC_SOURCES
    sources = [os.path.join(ROOT, "bench", wrapper)] + sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if len(sources) < 2:
        raise LogicError("no controller sources in rtl/")
    image = os.path.join(workdir, f"loop_logic_band{band}.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", top,
                             "-P", f"{top}.BAND={band}", "-P", f"{top}.LOCK_SELECT={LOCK_SELECT}"]
                            + sources, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise LogicError("iverilog failed on the controller:\n" + result.stdout + result.stderr)
    return image


def logic(image, band, vdd):
    """The controller of rtl/ through d_cosim, with every bridge delay set.

    ngspice lowercases the model's strings, so the image is named without
    its folder and the deck must run in the image's folder.

    d_cosim gives all-zero outputs at the operating point, before the logic
    has run, so each pin holds its preset level through digital glue until
    HANDOVER and follows the controller after it. The controller holds
    those same levels from time zero, so the handover makes no edge.
    """
    levels = preset_levels(band)
    lines = [
        f".model logic_sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={BRIDGE_SENSE} fall_delay={BRIDGE_SENSE})",
        f".model logic_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        f"t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})",
        f'.model logic_ctrl d_cosim simulation="ivlng" sim_args=["{os.path.basename(image)}"] '
        f'delay={LOGIC_CLOCK_TO_OUT}',
        f".model glue_and d_and(rise_delay={GLUE_DELAY} fall_delay={GLUE_DELAY})",
        f".model glue_or d_or(rise_delay={GLUE_DELAY} fall_delay={GLUE_DELAY})",
        f".model glue_inv d_inverter(rise_delay={GLUE_DELAY} fall_delay={GLUE_DELAY})",
        "asense [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"d_{n}" for n in LOGIC_INPUTS)
        + "] logic_sense",
        "alogic [" + " ".join(f"d_{n}" for n in LOGIC_INPUTS) + "] ["
        + " ".join(f"d_{n}" for n in LOGIC_PINS + LOGIC_STATUS) + "] logic_ctrl",
        "",
        f"vhand  hand_src 0 pwl(0 0 {HANDOVER} 0 {HANDOVER + 10e-12} {vdd})",
        "ahand  [hand_src] [d_hand] logic_sense",
        "ahold  d_hand d_hold glue_inv",
    ]
    for pin in LOGIC_PINS:
        if levels[pin]:
            lines.append(f"ag_{pin} [d_{pin} d_hold] d_{pin}_pin glue_or")
        else:
            lines.append(f"ag_{pin} [d_{pin} d_hand] d_{pin}_pin glue_and")
    lines.append("adrive [" + " ".join(f"d_{n}_pin" for n in LOGIC_PINS) + "] ["
                 + " ".join(f"l_{n}" for n in LOGIC_PINS) + "] logic_drive")
    for pin in LOGIC_PINS:
        lines.append(f"x{pin} l_{pin} 0 0 vbench vbench {pin} sky130_fd_sc_hd__clkbuf_1")
    lines.append("astatus [" + " ".join(f"d_{n}" for n in LOGIC_STATUS) + "] ["
                 + " ".join(LOGIC_STATUS) + "] logic_drive")
    return "\n".join(lines) + "\n"


def logic_figures(table, vdd, ref, band, tag):
    """Reference cycle at which the controller declared lock (ref holds the
    paired reference edges), after checking that it held its band, kept the
    oscillator on and never lost lock after it."""
    t = table["time"]
    after = t >= HANDOVER
    for bit in range(3):
        column = table[f"v(band{bit})"][after]
        want = (band >> bit) & 1
        if (column.min() < vdd / 2) if want else (column.max() > vdd / 2):
            raise LogicError(f"{tag}: the controller left band {band}")
    if table["v(vco_en)"][after].min() < vdd / 2:
        raise LogicError(f"{tag}: the controller turned the oscillator off")
    if table["v(lol)"].max() > vdd / 2:
        raise LogicError(f"{tag}: the controller flagged a loss of lock")
    rising = measure.crossings(t, table["v(lock)"], vdd / 2)
    falling = measure.crossings(t, table["v(lock)"], vdd / 2, direction=-1)
    if len(rising) == 0:
        raise LogicError(f"{tag}: the controller never declared lock")
    if len(rising) > 1 or len(falling) > 0:
        raise LogicError(f"{tag}: lock fell after it was declared")
    return int(np.count_nonzero(ref < rising[0])), float(rising[0])


def core(vctrl):
    """The core on transistors with its load, started at vctrl."""
    return f"""
* ----------------------------------------------------------------------------
* Core and converter clock load
* ----------------------------------------------------------------------------
xcore ref band0 band1 band2 band_fast pump_en pfd_en preset vco_en div_rst out_en
+ clk_adc fb fb_half ref_fast fb_fast vctrl_hi vctrl_lo vdd 0 stillock_core
xload clk_adc 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_8
cload clk_adc 0 0.5p

* A balanced ring starts only from numerical noise, so one node is kicked.
.ic v(xcore.vctrl)={vctrl} v(xcore.xfront.vcp)={vctrl} v(xcore.xfront.xlf.nzero)={vctrl}
+ v(xcore.xvco.r1p)={{0.6 * vdd}}
"""


def transistor_deck(header, netlist, kit, image, vdd, band, vctrl, stop, step, data, paused=False):
    return f"""{head("stillock closed loop on transistors", header, netlist, kit, paused)}
{logic(image, band, vdd)}
{core(vctrl)}
* At ss, 125 C, trap stopped with a time step too small in the bias block's
* slew stack. A 1 Tohm shunt on every node (1 pA at 1 V) lets it through.
* The controller's events can set two breakpoints less than a rounding step
* apart, and the time step then collapses to 1e-23 s (whole run at tt, 5 ps
* step, 405.5 ns). Breakpoints closer than 0.1 ps are merged.
{paused_analysis(TRANSISTOR_OPTIONS, stop, step) if paused else
 analysis(TRANSISTOR_OPTIONS, stop, step, data, TRANSISTOR_VECTORS)}"""


def fitted_deck(header, netlist, kit, image, vdd, band, coefficients, vctrl, stop, data,
                vco_input, paused=False, step=STEP_FIT):
    """Front end on transistors, oscillator and dividers as a fitted phase model.

    A paused deck leaves the transient to a pipe session (Session), and its
    reference can be stepped by SMALL_STEP from a chosen cycle on.
    """
    c0, c1, c2 = coefficients
    phase0 = -((REF_DELAY + START_LAG) / PERIOD) % 1.0
    return f"""{head("stillock settling run with a fitted oscillator", header, netlist, kit, paused)}
{logic(image, band, vdd)}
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
* cvin is the ring's own input, measured at the lock point.
* The phase is counted in feedback cycles on a 1 F node. Its rate is the
* oscillator's measured band curve at this corner divided by 16, and the
* feedback edge leaves through two kit inverters, as sharp as a TSPC output.
* The fitted chain has no reset, so the controller's divider release and
* band pins drive nothing here.
cvin    vctrl 0 {vco_input:.4g}
bphase  0 phase i = ({c0} + {c1} * v(vctrl) + {c2} * v(vctrl) * v(vctrl)) / {N_DIV}
cphase  phase 0 1
bfb     fb_raw 0 v = {{vdd}} / 2 * (1 + tanh(40 * sin(2 * pi * v(phase))))
xfb1    fb_raw 0 0 vbench vbench fb_mid sky130_fd_sc_hd__inv_2
xfb2    fb_mid 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2
bhalf   fb_half 0 v = {{vdd}} / 2 * (1 + tanh(40 * sin(pi * v(phase))))

.ic v(vctrl)={vctrl} v(xfront.vcp)={vctrl} v(xfront.xlf.nzero)={vctrl} v(phase)={phase0}

{paused_analysis("method=trap", stop, step) if paused else
 analysis("method=trap", stop, step, data, SETTLE_VECTORS)}"""


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

class StepTooSmall(BenchError):
    pass


class NotInLock(BenchError):
    pass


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
    if "timestep too small" in lowered:
        raise StepTooSmall(f"timestep too small in {deck_path}, see {log_path}")
    if (result.returncode != 0 or not os.path.exists(data)
            or any(hazard in lowered for hazard in ("simulation interrupted",) + LOGIC_HAZARDS)):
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


def fit_oscillator(header, netlist, workdir, band, vctrl, target, top, jobs=RING_JOBS):
    """Quadratic band curve around the lock point, and its control voltage at target.

    Every level is a transient of its own from the operating point there,
    because the ring takes up to 10 ns to settle after a control step, with
    the length and time step of the band runs (ceiling top). The fit is
    taken again around its own root when that lies outside the span.
    """
    for attempt in range(2):
        levels = [vctrl - FIT_SPAN, vctrl, vctrl + FIT_SPAN]
        runs = [osc.Run(band, [level], top=top) for level in levels]
        freqs = [run[0] for run in osc.ring_runs(f"fit{attempt}", runs, header, netlist, workdir,
                                                   min(jobs, len(runs)))]
        c2, c1, c0 = np.polyfit(levels, freqs, 2)
        roots = [root.real for root in np.roots([c2, c1, c0 - target]) if abs(root.imag) < 1e-9]
        if not roots:
            raise BenchError(f"fitted band {band} never reaches {target / 1e6:.1f} MHz")
        root = min(roots, key=lambda value: abs(value - vctrl))
        if abs(root - vctrl) <= FIT_SPAN:
            return (c0, c1, c2), root
        vctrl = root
    return (c0, c1, c2), root


class Session:
    """ngspice in pipe mode, so that one transient can be paused and resumed."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck_path], cwd=os.path.dirname(deck_path),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)

    def command(self, text):
        """Send one command and return its output, up to a marker echoed after it."""
        self.count += 1
        marker = f"pipe_mark_{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise BenchError(f"ngspice ended during '{text}', see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        lowered = output.lower()
        if any(hazard in lowered for hazard in ("timestep too small", "error", "no such command")
               + LOGIC_HAZARDS):
            self.close()
            raise BenchError(f"ngspice failed during '{text}', see {self.log.name}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def settling_run(header, netlist, kit, workdir, image, band, coefficients, vctrl, vdd,
                 vco_input, rounds=SETTLE, step=STEP_FIT):
    """One settling transient, paused at each count of rounds, that goes on
    until the last WINDOW cycles drift less than DRIFT_LIMIT a cycle. The
    reference then steps by SMALL_STEP, and the run goes on for SMALL_CYCLES
    more cycles."""
    end = REF_DELAY + (rounds[-1] + SMALL_CYCLES + 4) * PERIOD
    data = os.path.join(workdir, "settle.data")
    deck = os.path.join(workdir, "settle.sp")
    with open(deck, "w") as handle:
        handle.write(fitted_deck(header, netlist, kit, image, vdd, band, coefficients, vctrl, end,
                                 data, vco_input, paused=True, step=step))
    start = time.time()
    session = Session(deck, os.path.join(workdir, "settle.log"))
    try:
        for command in ("set num_threads=1", "set wr_singlescale", "set wr_vecnames"):
            session.command(command)
        for index, cycles in enumerate(rounds):
            stop = REF_DELAY + (cycles + 1) * PERIOD
            table = pause(session, "run" if index == 0 else "resume", stop, data)
            figures, offsets = lock_figures(table, vdd, ENABLE, "settling run")
            slope = drift(offsets)
            if abs(slope) < DRIFT_LIMIT:
                break
        settle_elapsed = time.time() - start

        # Small step in lock
        arm, step_end = small_step_times(cycles)
        pause(session, "resume", arm, data)
        session.command("alter varm dc = 1")
        stepped = pause(session, "resume", step_end, data)
    finally:
        session.close()
    elapsed = time.time() - start

    t = table["time"]
    ref, _, _ = phase_errors(table, "v(ref)", "v(fb)", vdd, ENABLE)
    figures["lock_cycle"], _ = logic_figures(table, vdd, ref, band, "settling run")
    settled = float(np.mean(table["v(vctrl)"][t > t[-1] - WINDOW * PERIOD]))
    edge = measure.crossings(t, table["v(ref)"], vdd / 2)[4]
    near = (t > edge - 0.5e-9) & (t < edge + 0.5e-9)
    figures["reference_edge_ps"] = measure.rise_time_10_90(t[near], table["v(ref)"][near]) * 1e12

    ref, _, stepped_offsets = phase_errors(stepped, "v(ref)", "v(fb)", vdd, ENABLE)
    logic_figures(stepped, vdd, ref, band, "settling run after the small step")
    small = small_step_sequence(ref, stepped_offsets, arm)
    small.update(arm=arm)
    return {"figures": figures, "offsets": offsets, "settled": settled, "elapsed": elapsed,
            "settle_elapsed": settle_elapsed, "stop": stop, "cycles": cycles, "slope": slope,
            "small": small}


def pause(session, command, stop, data, vectors=SETTLE_VECTORS, name="settling run"):
    """Run or resume the session to the first time point past stop, and
    read its vectors from the start."""
    session.command("delete all")
    session.command(f"stop when time > {stop:.6g}")
    session.command(command)
    if os.path.exists(data):
        os.remove(data)
    session.command(f"wrdata {data} {vectors}")
    table = measure.read_table(data, vectors.split())
    if table["time"][-1] < stop:
        raise BenchError(f"{name} stopped at {table['time'][-1] * 1e9:.1f} ns")
    return table


def small_step_times(cycles, after=None):
    """Time at which the small step is armed, in the low half of the
    reference after the last pause (the settling run's, at cycles, unless
    after is given), and the end of the run that holds SMALL_CYCLES paired
    cycles after it."""
    if after is None:
        after = REF_DELAY + (cycles + 1) * PERIOD
    edges = math.ceil((after - REF_DELAY) / PERIOD - ARM_POINT - 1e-6)
    arm = REF_DELAY + (edges + ARM_POINT) * PERIOD
    return arm, arm + (SMALL_CYCLES + 1) * PERIOD


def small_step_sequence(ref, offsets, arm, step=SMALL_STEP, cycles=SMALL_CYCLES):
    """Phase errors of the SMALL_CYCLES reference cycles from the first
    stepped edge on, and the settled offset of the WINDOW cycles before it.

    Every reference interval at the PFD pin from WINDOW cycles before the
    step on must be one period, except the stepped one, which is longer by
    the step; a lost or doubled edge fails the run.
    """
    ref = np.asarray(ref, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    first = int(np.searchsorted(ref, arm))
    if first < WINDOW + 1:
        raise BenchError(f"small step: {first} reference cycles before it, {WINDOW + 1} needed")
    if len(offsets) < first + cycles:
        raise BenchError(f"small step: {len(offsets) - first} paired cycles after it, "
                         f"{cycles} needed")
    intervals = np.diff(ref[first - WINDOW - 1:first + cycles])
    expected = np.full(len(intervals), PERIOD)
    expected[WINDOW] += step
    worst = float(np.max(np.abs(intervals - expected)))
    if worst > EDGE_SLACK:
        raise BenchError(f"small step: a reference interval is {worst * 1e12:.1f} ps off its "
                         "expected length, an edge was lost or doubled")
    return {"cycle": first, "sequence": offsets[first:first + cycles],
            "settled": float(np.mean(offsets[first - WINDOW:first])),
            "before": offsets[first - WINDOW:first]}


def drift(offsets, window=WINDOW):
    """Slope of the phase error over the last window cycles, s a cycle."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < window or window < 2 or not np.all(np.isfinite(offsets)):
        raise BenchError(f"drift needs {window} finite cycles, got {len(offsets)}")
    return float(np.polyfit(np.arange(window), offsets[-window:], 1)[0])


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def settled_offset(offsets, window=WINDOW):
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < window:
        raise BenchError(f"{len(offsets)} cycles, {window} needed for a settled offset")
    return float(np.mean(offsets[-window:]))


def model_error_pct(reference, model_run, reference_settled, model_settled):
    """Largest difference of two phase-error sequences, each less its settled
    offset, over the cycles both hold, in percent of the reference's step."""
    reference = np.asarray(reference, dtype=float)
    model_run = np.asarray(model_run, dtype=float)
    count = min(len(reference), len(model_run))
    if count < 2:
        raise BenchError(f"only {count} shared cycles to compare")
    values = np.concatenate([reference[:count], model_run[:count],
                             [reference_settled, model_settled]])
    if not np.all(np.isfinite(values)):
        raise BenchError("NaN in a phase-error sequence")
    step = reference[0] - reference_settled
    if step == 0:
        raise BenchError("reference run starts at its settled offset")
    difference = (reference[:count] - reference_settled) - (model_run[:count] - model_settled)
    return float(100 * np.max(np.abs(difference)) / abs(step))


def model_sequence(result, cycles):
    """phase_ps_0 ... of a model step run, in s. A missing cycle raises."""
    values = []
    for index in range(cycles):
        value = result.get(f"phase_ps_{index}")
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise BenchError(f"model step run has no phase_ps_{index}")
        values.append(value * 1e-12)
    return np.array(values)


def model_parameters(workdir, vdd, temp, band, coefficients, blocks, curves):
    """Parameter file of the model at this corner's temperature.

    Every record comes from this bench's own runs of the model bench's
    functions at this temperature, except the record of the locked band,
    which is the fitted oscillator's curve that the settling run used. Only
    the bands around the carrier are held, and no band step profile: the
    model's oscillator stops on a band or a step that its file lacks.
    """
    c0, c1, c2 = coefficients
    levels = [fraction * vdd for _, fraction in model.LEVELS]
    bands = {(code, temp): freqs for code, freqs in curves.items()}
    bands[(band, temp)] = [c0 + c1 * level + c2 * level * level for level in levels]
    lines = model.parameter_lines(vdd, {temp: blocks}, bands, model.worst_leak(blocks["pump"]))
    return model.write_parameters(os.path.join(workdir, "loop.params"), lines)


def model_step(params, workdir, tag, band, vctrl, start, cycles):
    options = {"band": band, "vctrl_v": round(vctrl, 6), "phase_ps": round(start * 1e12, 3),
               "cycles": cycles}
    result = model.scenario(params, "step", options, workdir, ["vctrl_end_v"])
    return model_sequence(result, cycles)


def model_agreement(params, workdir, tag, band, vctrl, reference, reference_settled):
    """model_error_pct of a transistor sequence, and the model's own sequence.

    The model runs to the settling run's longest count, so that its settled
    offset is read from a settled tail.
    """
    cycles = max(SETTLE[-1], len(reference))
    sequence = model_step(params, workdir, tag, band, vctrl, reference[0], cycles)
    return model_error_pct(reference, sequence, reference_settled, settled_offset(sequence)), sequence


def small_step_agreement(params, workdir, band, vctrl, sequence, reference_settled):
    """small_step_error_pct of the settling run's cycles after the small
    step, and the model's own sequence.

    The model does not carry the static offset of the pump and PFD, so it
    takes the step as the transistor run saw it against its settled offset,
    from the model's own settled offset, which a first run gives.
    """
    step = sequence[0] - reference_settled
    first = model_step(params, workdir, "small", band, vctrl, step, SETTLE[-1])
    model_run = model_step(params, workdir, "small", band, vctrl, step + settled_offset(first),
                           SETTLE[-1])
    error = model_error_pct(sequence[:SMALL_CYCLES], model_run, reference_settled,
                            settled_offset(model_run))
    return error, model_run


def transistor_run(header, netlist, kit, workdir, image, band, vctrl, vdd, cycles, tag, step):
    stop = ENABLE + (cycles + 1) * PERIOD
    data = os.path.join(workdir, f"{tag}.data")

    # ngspice can stall on a step of the V-to-I's folding device at one
    # largest step and run through at a slightly smaller one, so the run is
    # taken once more at 95% of the step before it counts as failed.
    try:
        elapsed = simulate(os.path.join(workdir, f"{tag}.sp"),
                           transistor_deck(header, netlist, kit, image, vdd, band, vctrl, stop,
                                           step, data),
                           os.path.join(workdir, f"{tag}.log"), data)
    except StepTooSmall as error:
        print(f"run {tag}: {error}; run again with a largest step of {0.95 * step * 1e12:.1f} ps")
        elapsed = simulate(os.path.join(workdir, f"{tag}_again.sp"),
                           transistor_deck(header, netlist, kit, image, vdd, band, vctrl, stop,
                                           0.95 * step, data),
                           os.path.join(workdir, f"{tag}_again.log"), data)
    table = measure.read_table(data, TRANSISTOR_VECTORS.split())
    figures = transistor_figures(table, vdd, band, cycles, SHORT, tag)
    figures.update(elapsed=elapsed, stop=stop)
    return figures


def transistor_figures(table, vdd, band, cycles, judged, tag):
    """Figures of a transistor run: the count and correction over its first
    judged cycles, and the power over its cycles once the controller had
    enabled the output."""
    t = table["time"]
    ref, fb, offsets = phase_errors(table, "v(ref)", "v(fb)", vdd, ENABLE)
    if len(offsets) < cycles:
        raise BenchError(f"{tag}: only {len(offsets)} paired reference cycles of {cycles}")

    # First feedback edge after the divider release
    released = measure.crossings(t, table["v(div_rst)"], vdd / 2, direction=-1)
    if len(released) != 1:
        raise BenchError(f"{tag}: {len(released)} divider releases, expected 1")
    release_fb = fb[fb > released[0]][0] - released[0]

    # Oscillator cycles between feedback edges after enable
    vco = measure.crossings(t, table["v(xcore.clk_vco)"], vdd / 2)
    counts = cycle_counts(vco, fb[fb > ENABLE])
    if len(counts) < cycles - 1:
        raise BenchError(f"{tag}: {len(counts)} feedback intervals counted")
    count_error = sum(1 for count in counts[:judged] if count != N_DIV)

    # Control voltage over the judged cycles, against the preset error
    vctrl_wave = table["v(xcore.vctrl)"]
    last = min(judged, len(ref) - 1)
    moved = np.interp(ref[last], t, vctrl_wave) - np.interp(ref[0], t, vctrl_wave)

    # Lock, and the power once the output runs
    lock_cycle, _ = logic_figures(table, vdd, ref, band, tag)
    enabled = measure.crossings(t, table["v(out_en)"], vdd / 2)
    if len(enabled) != 1:
        raise BenchError(f"{tag}: the output was enabled {len(enabled)} times, expected once")
    edges = ref[ref > enabled[0]]
    if len(edges) < POWER_CYCLES + 1:
        raise BenchError(f"{tag}: {len(edges) - 1} whole cycles after the output enable, "
                         f"{POWER_CYCLES} needed for the power")
    window = (t >= edges[0]) & (t <= edges[-1])
    power = measure.mean_power(t[window], table["i(vdd)"][window], vdd)
    return {
        "offsets": offsets, "moved": moved, "count_error": count_error,
        "release_fb_ns": release_fb * 1e9, "power_mw": power * 1e3, "table": table,
        "lock_cycle": lock_cycle, "power_cycles": len(edges) - 1,
    }


# ----------------------------------------------------------------------------
# Lock run
# ----------------------------------------------------------------------------
# Every block on transistors, started in lock: the filter at the control
# voltage where the transistor ring and divider chain give a 20.000 ns
# feedback period, and the reference placed at the pump's zero-charge skew.
# The controller's pins come from sources through the kit buffers that
# drive them in the other runs, because its release cannot place the first
# edges in lock.

def pin_sources(band, vdd, enable):
    """Controller pins of a lock or ring run; enable None keeps the pump off."""
    levels = {"band_fast": "dc 0", "preset": "dc 0", "vco_en": f"dc {vdd}", "out_en": f"dc {vdd}",
              "div_rst": f"pwl(0 {vdd} {LOCK_RELEASE:.6g} {vdd} {LOCK_RELEASE + 50e-12:.6g} 0)"}
    on = "dc 0" if enable is None else f"pwl(0 0 {enable:.6g} 0 {enable + 50e-12:.6g} {vdd})"
    levels["pump_en"] = levels["pfd_en"] = on
    for bit in range(3):
        levels[f"band{bit}"] = f"dc {vdd if (band >> bit) & 1 else 0}"
    lines = []
    for pin in LOGIC_PINS:
        lines.append(f"v{pin:<9} l_{pin} 0 {levels[pin]}")
        lines.append(f"x{pin:<9} l_{pin} 0 0 vbench vbench {pin} sky130_fd_sc_hd__clkbuf_1")
    return "\n".join(lines) + "\n"


def lock_deck(header, netlist, kit, vdd, band, vctrl, delay, enable, arm, stop, step, data):
    return f"""{head("stillock lock run on transistors", header, netlist, kit, delay=delay, arm=arm)}
{pin_sources(band, vdd, enable)}
{core(vctrl)}
{analysis(TRANSISTOR_OPTIONS, stop, step, data, LOCK_VECTORS)}"""


def ring_edges(header, netlist, kit, workdir, vdd, band, vctrl, tag, step=STEP_LOCK):
    """Feedback edges of the ring and divider chain with the pump off, and the
    reference's delay from its source's pulse to the PFD pin."""
    stop = LOCK_RELEASE + (RING_EDGES + 0.5) * PERIOD
    data = os.path.join(workdir, f"{tag}.data")
    elapsed = simulate(os.path.join(workdir, f"{tag}.sp"),
                       lock_deck(header, netlist, kit, vdd, band, vctrl, REF_DELAY, None, None,
                                 stop, step, data),
                       os.path.join(workdir, f"{tag}.log"), data)
    table = measure.read_table(data, LOCK_VECTORS.split())
    t = table["time"]
    fb = measure.crossings(t, table["v(fb)"], vdd / 2)
    ref = measure.crossings(t, table["v(ref)"], vdd / 2)
    if len(fb) < RING_EDGES or len(ref) < 2:
        raise BenchError(f"{tag}: {len(fb)} feedback and {len(ref)} reference edges")
    pulses = REF_DELAY + PERIOD * np.round((ref - REF_DELAY) / PERIOD)
    return fb[:RING_EDGES], float(np.mean(ref - pulses)), elapsed


def feedback_period(edges, skip=RING_SKIP):
    """Mean feedback period of a ring run, its first skip edges left out.

    The ring's bias and tuning nets settle slowly after its start: released
    at 5 ns its period still shrank by 3 to 7 ps a cycle after 150 ns at ss,
    so the dividers are released at LOCK_RELEASE.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < skip + 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError(f"feedback edges of a ring run: {edges}")
    return float((edges[-1] - edges[skip]) / (len(edges) - 1 - skip))


def lock_voltage(levels, periods, edges):
    """Control voltage of a 20.000 ns feedback period, and the feedback edges
    there, interpolated between two ring runs."""
    (low, high), (p_low, p_high) = levels, periods
    if not p_low != p_high or not all(np.isfinite([low, high, p_low, p_high])):
        raise BenchError(f"ring runs at {low:.4f} and {high:.4f} V give {p_low} and {p_high} s")
    share = (PERIOD - p_low) / (p_high - p_low)
    vctrl = low + share * (high - low)
    return vctrl, np.asarray(edges[0]) + share * (np.asarray(edges[1]) - np.asarray(edges[0]))


def zero_skew_at(curves, vdd, vctrl):
    """Zero-charge skew of the pump curves at a control voltage, s."""
    levels = [fraction * vdd for _, fraction in model.LEVELS]
    zeros = [curves[name]["zero"] for name, _ in model.LEVELS]
    if not np.all(np.isfinite(zeros)):
        raise BenchError(f"pump curve zeros {zeros}")
    return float(np.interp(vctrl, levels, zeros))


def lock_run(header, netlist, kit, workdir, vdd, band, vctrl, blocks, step=STEP_LOCK):
    """lock_attempt, taken once more at 95% of the largest step where ngspice
    stalls, as the short run is. Every run of an attempt keeps one step,
    because the ring's period depends on it."""
    try:
        return lock_attempt(header, netlist, kit, workdir, vdd, band, vctrl, blocks, step)
    except StepTooSmall as error:
        print(f"run lock: {error}; every lock run again with a largest step of "
              f"{0.95 * step * 1e12:.1f} ps")
        folder = os.path.join(workdir, "lock_again")
        os.makedirs(folder, exist_ok=True)
        return lock_attempt(header, netlist, kit, folder, vdd, band, vctrl, blocks, 0.95 * step)


def lock_attempt(header, netlist, kit, workdir, vdd, band, vctrl, blocks, step):
    """Lock voltage from two ring runs, then the lock run with its small step."""
    start = time.time()
    ring_cpu = 0.0
    for attempt in range(2):
        levels = (vctrl, vctrl + RING_DELTA)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(ring_edges, header, netlist, kit, workdir, vdd, band, level,
                                f"ring{attempt}_{index}", step)
                    for index, level in enumerate(levels)]
            runs = [job.result() for job in jobs]
        ring_cpu += sum(run[2] for run in runs)
        periods = [feedback_period(run[0]) for run in runs]
        locked, edges = lock_voltage(levels, periods, [run[0] for run in runs])
        if levels[0] - RING_REACH <= locked <= levels[1] + RING_REACH:
            break
        vctrl = locked
    else:
        raise BenchError(f"ring runs do not bracket the lock voltage: {locked:.4f} V")
    buffer = float(np.mean([run[1] for run in runs]))
    zero = zero_skew_at(blocks["curve"], vdd, locked)

    # Reference pin at the zero-charge skew from the first paired edge on
    enable = edges[LOCK_FIRST - 1] + ARM_POINT * PERIOD
    target = edges[LOCK_FIRST] - zero
    delay = (target - buffer - REF_DELAY) % PERIOD + REF_DELAY
    arm = target + (LOCK_HELD - 1 + ARM_POINT) * PERIOD
    stop = target + (LOCK_HELD + SMALL_CYCLES + 0.5) * PERIOD + 1e-9
    data = os.path.join(workdir, "lock.data")
    # The same deck with its step armed after the end runs beside it. The
    # held cycles still move by about 1 ps a cycle, because the pump bench's
    # zero-charge skew is not exactly the loop's own, so the step is read
    # against this twin rather than against a held offset.
    twin_data = os.path.join(workdir, "twin.data")
    with ThreadPoolExecutor(max_workers=2) as pool:
        lock_job = pool.submit(simulate, os.path.join(workdir, "lock.sp"),
                               lock_deck(header, netlist, kit, vdd, band, locked, delay, enable,
                                         arm, stop, step, data),
                               os.path.join(workdir, "lock.log"), data)
        twin_job = pool.submit(simulate, os.path.join(workdir, "twin.sp"),
                               lock_deck(header, netlist, kit, vdd, band, locked, delay, enable,
                                         2 * stop, stop, step, twin_data),
                               os.path.join(workdir, "twin.log"), twin_data)
        elapsed, twin_elapsed = lock_job.result(), twin_job.result()
    table = measure.read_table(data, LOCK_VECTORS.split())
    held = stepped_state(table, vdd, enable, arm, LOCK_HELD)
    if abs(held["drift"]) > LOCK_DRIFT:
        raise NotInLock(f"lock run not in lock: its held cycles drift {held['drift'] * 1e12:.2f} "
                        f"ps a cycle against {LOCK_DRIFT * 1e12:.0f}, phase error by cycle (ps): "
                        + " ".join(f"{x * 1e12:.1f}" for x in held["sequence"]))
    twin = measure.read_table(twin_data, LOCK_VECTORS.split())
    _, _, offsets = phase_errors(twin, "v(ref)", "v(fb)", vdd, enable)
    first = held["cycle"]
    if len(offsets) < first + SMALL_CYCLES:
        raise BenchError(f"twin run: {len(offsets)} paired cycles, {first + SMALL_CYCLES} needed")
    held["twin"] = offsets[first - LOCK_HELD:first + SMALL_CYCLES]
    split = float(np.max(np.abs(held["twin"][:LOCK_HELD] - held["sequence"][:LOCK_HELD])))
    if split > TWIN_SPLIT:
        raise BenchError(f"the twin run leaves the lock run by {split * 1e12:.2f} ps before the step")
    held.update(vctrl=locked, zero=zero, periods=periods, levels=levels, delay=delay,
                buffer=buffer, elapsed=elapsed, twin_elapsed=twin_elapsed, ring_cpu=ring_cpu,
                wall=time.time() - start, largest_step=step, stop=stop, split=split)
    return held


def stepped_state(table, vdd, after, arm, held, vctrl_column="v(xcore.vctrl)"):
    """Held cycles, the small step's sequence and the filter's state at each
    reference edge of a run stepped in lock.

    sequence runs from the first held cycle to the last compared one, with
    the step at index held; states are (C1, vcp, vctrl) of each of its
    cycles, read just before the first edge of the pair, ahead of any pulse.
    """
    t = table["time"]
    ref, fb, offsets = phase_errors(table, "v(ref)", "v(fb)", vdd, after)
    small = small_step_sequence(ref, offsets, arm)
    first = small["cycle"]
    if first < held:
        raise BenchError(f"{first} cycles before the small step, {held} held needed")
    cycles = range(first - held, first + SMALL_CYCLES)
    columns = ("v(xcore.xfront.xlf.nzero)", "v(xcore.xfront.vcp)", vctrl_column)
    states = np.array([[np.interp(min(ref[k], ref[k] + offsets[k]) - STATE_LEAD, t, table[column])
                        for column in columns] for k in cycles])
    sequence = offsets[first - held:first + SMALL_CYCLES]
    return {"sequence": sequence, "states": states, "held": held, "cycle": first,
            "drift": drift(sequence[:held], held), "settled": small["settled"],
            "alternation": alternation(ref[first - held:first] + offsets[first - held:first]),
            "arm": arm}


def held_line(run):
    """Unstepped twin of a run settled before its step: the line through its
    held cycles, carried on over the cycles after the step."""
    held = run["held"]
    cycles = np.arange(len(run["sequence"]))
    slope, start = np.polyfit(cycles[:held], run["sequence"][:held], 1)
    return start + slope * cycles


def keep_state(run, path):
    """A stepped run's sequence and states in a JSON file, so that its model
    comparison can be made again without the run (--compare)."""
    with open(path, "w") as handle:
        json.dump({key: (value.tolist() if isinstance(value, np.ndarray) else value)
                   for key, value in run.items()}, handle)


def read_state(path):
    try:
        with open(path) as handle:
            run = json.load(handle)
        run["sequence"] = np.array(run["sequence"], dtype=float)
        run["states"] = np.array(run["states"], dtype=float)
        for key in ("held", "cycle"):
            run[key] = int(run[key])
        for key in ("drift", "settled", "alternation", "arm"):
            run[key] = float(run[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: not a stepped run ({error})") from None
    if run["states"].shape != (len(run["sequence"]), 3):
        raise BenchError(f"{path}: states do not match the sequence")
    return run


def alternation(fb_edges):
    """Odd less even periods of successive feedback edges, s."""
    periods = np.diff(np.asarray(fb_edges, dtype=float))
    if len(periods) < 4 or not np.all(np.isfinite(periods)):
        raise BenchError(f"{len(periods)} feedback periods for the alternation, 4 needed")
    return float(np.mean(periods[1::2]) - np.mean(periods[0::2]))


# ----------------------------------------------------------------------------
# Model against a run stepped in lock
# ----------------------------------------------------------------------------
# The step is compared as a difference: the stepped run less its unstepped
# twin on transistors, against the model's stepped run less its own
# unstepped one, both models started from the run's filter state one cycle
# before the step. What the run was still doing before the step then drops
# out. The model's phase frame is the pump curve's zero-charge skew, and its
# ring, which runs on the fitted band curve and is off the transistor ring
# by the fit's error, is scaled so that it replays the held cycles.

def state_options(band, state, phase, cycles, **extra):
    c1, cp, c3 = state
    options = {"band": band, "vctrl_v": round(float(c3), 7), "c1_v": round(float(c1), 7),
               "cp_v": round(float(cp), 7), "phase_ps": round(phase * 1e12, 4), "cycles": cycles}
    options.update(extra)
    return options


def model_run(params, workdir, options):
    result = model.scenario(params, "step", options, workdir, ["vctrl_end_v"])
    return model_sequence(result, options["cycles"])


def fit_scale(params, workdir, band, coefficients, run, rounds=4):
    """Frequency scale of the model that replays the held cycles from the
    state at their start, the guess from their drift alone, and the rms of
    what is left, s."""
    held, sequence, states, zero = run["held"], run["sequence"], run["states"], run["zero"]
    c0, c1, c2 = coefficients
    vctrl = states[0][2]
    guess = N_DIV / (PERIOD + run["drift"]) / (c0 + c1 * vctrl + c2 * vctrl * vctrl)
    target = sequence[:held]

    def residual(scale):
        options = state_options(band, states[0], target[0] - zero, held,
                                freq_scale=round(scale, 10))
        return model_run(params, workdir, options) + zero - target

    scale = guess
    for _ in range(rounds):
        here = residual(scale)
        slope = (residual(scale * (1 + SCALE_PROBE)) - here) / (scale * SCALE_PROBE)
        if not np.dot(slope, slope) > 0:
            raise BenchError("the held cycles do not move with the model's frequency scale")
        change = -float(np.dot(slope, here) / np.dot(slope, slope))
        scale += change
        if abs(change) < 1e-8 * scale:
            break
    return scale, guess, float(np.sqrt(np.mean(residual(scale) ** 2)))


def stepped_model(params, workdir, band, run, scale, gain):
    """The model's answer to the step, stepped less unstepped, from the state
    one cycle before the step, over the step cycle and the cycles after it."""
    held = run["held"]
    options = state_options(band, run["states"][held - 1], run["sequence"][held - 1] - run["zero"],
                            SMALL_CYCLES + 1, freq_scale=round(scale, 10), pump_scale=round(gain, 6))
    plain = model_run(params, workdir, options)
    stepped = model_run(params, workdir, dict(options, ref_step_ps=round(SMALL_STEP * 1e12, 3),
                                              ref_step_cycle=1))
    return (stepped - plain)[1:]


def step_answer(run):
    """The run's answer to the step, stepped less twin, s."""
    held = run["held"]
    answer = (np.asarray(run["sequence"][held:held + SMALL_CYCLES], dtype=float)
              - np.asarray(run["twin"][held:held + SMALL_CYCLES], dtype=float))
    if len(answer) < SMALL_CYCLES or not np.all(np.isfinite(answer)):
        raise BenchError(f"{len(answer)} finite cycles after the step, {SMALL_CYCLES} needed")
    return answer


def fit_gain(evaluate, span=GAIN_SPAN, points=GAIN_GRID, tolerance=GAIN_TOLERANCE):
    """Gain ratio with the least evaluate(gain), a grid then a golden search."""
    grid = np.geomspace(span[0], span[1], points)
    values = [evaluate(gain) for gain in grid]
    best = int(np.argmin(values))
    if best in (0, points - 1):
        raise BenchError(f"the best pump gain ratio lies at the end of {span[0]} to {span[1]}")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = evaluate(math.exp(a)), evaluate(math.exp(b))
    while high - low > tolerance:
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = evaluate(math.exp(a))
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = evaluate(math.exp(b))
    return math.exp(0.5 * (low + high))


def lock_agreement(params, workdir, band, coefficients, run):
    """The largest difference of the run's and the model's answers to the
    step in percent of the step, the fitted gain ratio, the fitted scale and
    the answers."""
    answer = step_answer(run)
    scale, guess, rms = fit_scale(params, workdir, band, coefficients, run)
    sequence = stepped_model(params, workdir, band, run, scale, 1.0)
    error = 100 * float(np.max(np.abs(answer - sequence))) / SMALL_STEP

    def misfit(gain):
        return float(np.sum((answer - stepped_model(params, workdir, band, run, scale, gain)) ** 2))

    gain = fit_gain(misfit)
    fitted = stepped_model(params, workdir, band, run, scale, gain)
    return {"error": error, "gain": gain, "scale": scale, "guess": guess, "held_rms": rms,
            "answer": answer, "sequence": sequence, "fitted": fitted,
            "fitted_error": 100 * float(np.max(np.abs(answer - fitted))) / SMALL_STEP}


def bandwidths_in_lock(blocks, curves, tuning, vdd, gain):
    """(band, level, bandwidth, phase margin) at every carrier point of the
    corner's temperature, with the pump's slope at lock scaled by gain."""
    points = []
    for band, kvcos in model.carrier_gains(curves, vdd).items():
        for (name, _), kvco in zip(model.LEVELS, kvcos):
            loop = model.loop_at(blocks, name, kvco, tuning)
            loop = equations.Loop(gain * loop.icp, loop.r1, loop.c1, loop.c2, loop.r3, loop.c3,
                                  kvco, fast=loop.fast, lag=loop.lag)
            points.append((band, name, equations.bandwidth(loop), equations.phase_margin(loop)))
    if not points:
        raise BenchError("no band holds the carrier for the bandwidth in lock")
    return points


def full_run(header, netlist, kit, workdir, image, band, vctrl, vdd, rounds=FULL_ROUNDS,
             step=STEP_FULL):
    """Every block on transistors in one transient, paused at each count of
    rounds, that goes on until the last WINDOW cycles drift less than
    DRIFT_LIMIT a cycle. The reference then steps by SMALL_STEP, and the run
    goes on for SMALL_CYCLES more cycles. Each round prints its figures, so
    that a run cut short still leaves its record."""
    end = ENABLE + (rounds[-1] + SMALL_CYCLES + 4) * PERIOD
    data = os.path.join(workdir, "full.data")
    deck = os.path.join(workdir, "full.sp")
    with open(deck, "w") as handle:
        handle.write(transistor_deck(header, netlist, kit, image, vdd, band, vctrl, end, step, data,
                                     paused=True))
    start = time.time()
    session = Session(deck, os.path.join(workdir, "full.log"))
    try:
        for command in ("set num_threads=1", "set wr_singlescale", "set wr_vecnames"):
            session.command(command)
        for index, cycles in enumerate(rounds):
            stop = ENABLE + (cycles + 1) * PERIOD
            table = pause(session, "run" if index == 0 else "resume", stop, data,
                          TRANSISTOR_VECTORS, "whole run")
            figures = transistor_figures(table, vdd, band, cycles, cycles, "full")
            slope = drift(figures["offsets"])
            print(f"full round: {cycles} cycles after enable, {stop * 1e9:.0f} ns after "
                  f"{time.time() - start:.0f} s, drift {slope * 1e12:.3f} ps a cycle, "
                  f"count errors {figures['count_error']}, phase error by cycle (ps): "
                  + " ".join(f"{x * 1e12:.0f}" for x in figures["offsets"]), flush=True)
            if abs(slope) < DRIFT_LIMIT:
                break
        small = None
        if abs(slope) < DRIFT_LIMIT:
            arm, step_end = small_step_times(cycles, after=stop)
            pause(session, "resume", arm, data, TRANSISTOR_VECTORS, "whole run")
            session.command("alter varm dc = 1")
            stepped = pause(session, "resume", step_end, data, TRANSISTOR_VECTORS, "whole run")
            ref, _, stepped_offsets = phase_errors(stepped, "v(ref)", "v(fb)", vdd, ENABLE)
            np.savez(os.path.join(workdir, "full_stepped.npz"), arm=arm, **stepped)
            logic_figures(stepped, vdd, ref, band, "whole run after the small step")
            small = stepped_state(stepped, vdd, ENABLE, arm, WINDOW)
            small["twin"] = held_line(small)
            keep_state(small, os.path.join(workdir, "full_state.json"))
    finally:
        session.close()
    t = table["time"]
    settled = float(np.mean(table["v(xcore.vctrl)"][t > t[-1] - WINDOW * PERIOD]))
    figures.update(elapsed=time.time() - start, stop=stop, cycles=cycles, slope=slope,
                   small=small, settled=settled)
    return figures


def main():
    parser = argparse.ArgumentParser(description="closed stillock loop")
    parser.add_argument("--full", type=int, default=0, metavar="CYCLES",
                        help="run the whole loop on transistors for this many reference cycles")
    parser.add_argument("--settle-only", action="store_true",
                        help="leave out the short transistor run, while designing")
    parser.add_argument("--settle-step", type=float, default=0, metavar="PS",
                        help="largest step of the settling run in place of STEP_FIT, while designing")
    parser.add_argument("--ring-jobs", type=int, default=RING_JOBS, metavar="JOBS",
                        help="ngspice sessions of the band runs, while designing beside other runs")
    parser.add_argument("--lock-only", action="store_true",
                        help="run the lock run alone, while designing")
    parser.add_argument("--compare", metavar="FOLDER",
                        help="compare the stepped whole run kept in FOLDER with the model again")
    args = parser.parse_args()
    if args.compare:
        return compare_again(args.compare)

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = osc.supply(header)
    view = netlists.described(netlist)
    kit = kitcells.extract(["clkbuf_1", REF_BUFFER, "clkbuf_8", "inv_2"], os.path.join(workdir, "kit.spice"))

    # Band curves and block figures at this corner's temperature, for the
    # lock point and for the model
    target = N_DIV * F_REF
    temp = int(round(float(os.environ.get("SIGNOFF_TEMP", "27"))))
    # The bands around the carrier beside the pump, filter, flag and
    # hysteresis runs. The model holds the locked band alone (bypass), so
    # the other bands and the band step profiles are not measured here.
    model_kit = kitcells.extract(model.KIT_CELLS, os.path.join(workdir, "model_kit.spice"))
    folder = os.path.join(workdir, "model_blocks")
    os.makedirs(folder, exist_ok=True)
    theader = model.temperature_header(header, temp, folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks_job = pool.submit(model.blocks, theader, netlist, model_kit, folder, vdd, True)
        curves, top = osc.target_curves(target, theader, netlist, os.path.join(folder, "osc"),
                                        jobs=args.ring_jobs)
        blocks = blocks_job.result()
    band, vctrl = osc.lock_point(target, header, netlist, workdir, curves, top)

    # The oscillator's and comparators' inputs on vctrl, measured at the lock
    # point as the model bench measures them, load C3 in the model and the
    # fitted oscillator's input in the settling run
    inputs = model.vctrl_inputs(theader, netlist, folder, vdd, curves)
    model.add_vctrl_load(blocks, inputs["ring"] + inputs["window"])
    print(f"vctrl load: ring input {inputs['ring'] * 1e15:.1f} fF and window input "
          f"{inputs['window'] * 1e15:.1f} fF at band {inputs['band']}, {inputs['vctrl']:.4f} V")
    coefficients, vctrl = fit_oscillator(header, netlist, workdir, band, vctrl, target, top,
                                         args.ring_jobs)
    gain = coefficients[1] + 2 * coefficients[2] * vctrl
    print(f"lock point: band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e6:.0f} MHz/V, "
          f"oscillator bench at {corner}")
    image = build_logic(workdir, band)
    print(f"controller: rtl/ in Icarus through d_cosim, preset to WAKE on band {band} with "
          f"lock count select {LOCK_SELECT}, clock to output {LOGIC_CLOCK_TO_OUT}s")

    if args.full:
        rounds = tuple(cycles for cycles in FULL_ROUNDS if cycles < args.full) + (args.full,)
        run = full_run(header, netlist, kit, workdir, image, band, vctrl, vdd, rounds)
        offsets = run["offsets"]
        last = offsets[-WINDOW:]
        print(f"run full: every block on transistors, {view}, {corner}, "
              f"{run['cycles']} reference cycles after enable, "
              f"{run['stop'] * 1e9:.0f} ns in {run['elapsed']:.0f} s, drift over the last "
              f"{WINDOW} {run['slope'] * 1e12:.3f} ps a cycle against {DRIFT_LIMIT * 1e12:.1f}"
              + ("" if abs(run["slope"]) < DRIFT_LIMIT else ", still drifting at the last round"))
        print(f"start_error_ps = {offsets[0] * 1e12:.1f}")
        print(f"lock_wander_ps = {(last.max() - last.min()) * 1e12:.2f}")
        print(f"static_phase_error_ps = {last.mean() * 1e12:.2f}")
        print(f"power_mw = {run['power_mw']:.3f}")
        print(f"count_error = {run['count_error']}")
        print(f"full logic: lock declared at reference cycle {run['lock_cycle']} after enable, "
              "held to the end with no loss of lock")
        print("full phase error by cycle (ps): " + " ".join(f"{x * 1e12:.0f}" for x in offsets))

        # Model from the same band, control voltage and start
        params = model_parameters(workdir, vdd, temp, band, coefficients, blocks, curves)
        zero = zero_skew_at(blocks["curve"], vdd, run["settled"])
        with open(os.path.join(workdir, "full_model.json"), "w") as handle:
            json.dump({"params": params, "band": band, "coefficients": list(coefficients),
                       "zero": zero}, handle)
        error, sequence = model_agreement(params, workdir, "full", band, vctrl, offsets,
                                          settled_offset(offsets))
        print(f"model against run full: {len(offsets)} cycles from {offsets[0] * 1e12:.0f} ps at "
              f"{vctrl:.4f} V, settled offsets {settled_offset(offsets) * 1e12:.1f} ps "
              f"(transistors) and {settled_offset(sequence) * 1e12:.1f} ps (model), {params}")
        print("full model phase error by cycle (ps): "
              + " ".join(f"{x * 1e12:.0f}" for x in sequence[:len(offsets)]))
        print(f"full model error: {error:.2f}% of the start")
        small = run["small"]
        if small is None:
            print("full small step: not run, the drift limit was not met")
            return 0
        print(f"full small step: reference {SMALL_STEP * 1e12:.0f} ps later from reference cycle "
              f"{small['cycle']} after enable, armed at {small['arm'] * 1e9:.1f} ns, lock held")
        small["zero"] = zero
        report_lock(params, workdir, band, coefficients, small, "full", view, corner)
        print(f"full run: {run['elapsed']:.0f} s in all")
        return 0

    if args.lock_only:
        locked, tuning = lock_side(header, theader, netlist, kit, workdir, folder, vdd, band, vctrl,
                                   blocks, curves)
        params = model_parameters(workdir, vdd, temp, band, coefficients, blocks, curves)
        report_in_lock(params, workdir, band, coefficients, locked, view, corner, blocks, curves,
                       tuning, vdd)
        return 0

    # Settling run (front end on transistors, fitted oscillator and dividers)
    # beside a short run and a lock run with every block on transistors, each
    # on its own core and from figures that exist before the settling run
    step = args.settle_step * 1e-12 if args.settle_step else STEP_FIT
    with ThreadPoolExecutor(max_workers=3) as pool:
        settle_job = pool.submit(settling_run, header, netlist, kit, workdir, image, band,
                                 coefficients, vctrl, vdd, inputs["ring"], step=step)
        short_job = None if args.settle_only else pool.submit(
            transistor_run, header, netlist, kit, workdir, image, band, vctrl, vdd, SHORT_RUN,
            "short", STEP_SHORT)
        lock_job = None if args.settle_only else pool.submit(
            lock_side, header, theader, netlist, kit, workdir, folder, vdd, band, vctrl, blocks,
            curves)
        settle = settle_job.result()
        run = short_job.result() if short_job else None

        # A lock run that does not hold lock gives no comparison, so its two
        # rows go unmeasured at this corner while the others stand.
        try:
            locked, tuning = lock_job.result() if lock_job else (None, None)
        except NotInLock as error:
            print(f"run lock: {error}; transistor_small_step and bandwidth_in_lock not measured")
            locked, tuning = None, None
    figures, offsets, settled = settle["figures"], settle["offsets"], settle["settled"]
    slope, small = settle["slope"], settle["small"]
    print(f"run settle: pfdcp, lf, bias and vwin on transistors, oscillator and dividers "
          f"fitted to the oscillator bench at {corner}, {view}, largest step "
          f"{step * 1e12:g} ps, {settle['stop'] * 1e9:.0f} ns in {settle['settle_elapsed']:.0f} s, "
          f"{settle['elapsed']:.0f} s with the small step")
    print(f"settle ran {settle['cycles']} reference cycles, drift over the last {WINDOW} "
          f"{slope * 1e12:.3f} ps a cycle against {DRIFT_LIMIT * 1e12:.1f}"
          + ("" if abs(slope) < DRIFT_LIMIT else ", still drifting at the last round"))
    for name in ("start_error_ps", "lock_wander_ps", "static_phase_error_ps"):
        print(f"{name} = {figures[name]:.2f}")
    print("settle phase error by cycle (ps): " + " ".join(f"{x * 1e12:.0f}" for x in offsets))
    print(f"settle vctrl in lock: {settled:.4f} V")
    print(f"settle reference edge at the PFD pin, 10-90%: {figures['reference_edge_ps']:.0f} ps")
    print(f"settle logic: lock declared at reference cycle {figures['lock_cycle']} after enable, "
          "held to the end with no loss of lock")
    print(f"small step: reference {SMALL_STEP * 1e12:.0f} ps later from reference cycle "
          f"{small['cycle']} after enable, armed at {small['arm'] * 1e9:.1f} ns, every reference "
          f"interval within {EDGE_SLACK * 1e12:.0f} ps of its length, lock held")
    print("small step phase error before it (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in small["before"]))
    print("small step phase error by cycle (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in small["sequence"]))

    if run:
        correction = correction_sign(run["moved"], gain, run["offsets"][0])
        print(f"run short: every block on transistors, {view}, {corner}, "
              f"{SHORT_RUN} reference cycles after enable, count and correction over the first "
              f"{SHORT}, {run['stop'] * 1e9:.0f} ns in {run['elapsed']:.0f} s")
        print(f"count_error = {run['count_error']}")
        print(f"correction_sign = {correction}")
        print(f"release_fb_ns = {run['release_fb_ns']:.3f}")
        print(f"power_mw = {run['power_mw']:.3f}")
        print(f"short logic: lock declared at reference cycle {run['lock_cycle']} after enable, "
              f"held to the end with no loss of lock, power over {run['power_cycles']} cycles "
              "with the output enabled")
        print("short phase error by cycle (ps): "
              + " ".join(f"{x * 1e12:.0f}" for x in run["offsets"]))
        print(f"short vctrl moved: {run['moved'] * 1e3:.2f} mV")

    # Model against both runs, from the same band, control voltage and start
    params = model_parameters(workdir, vdd, temp, band, coefficients, blocks, curves)
    print(f"model parameters at {temp:g} C: Icp {model.pump_mean(blocks['pump']['VMID']) * 1e6:.2f} uA, "
          f"R1 {blocks['filter']['r1'] / 1e3:.3f} kohm, band {band} from the fitted oscillator, "
          f"{params}")
    # The short run is judged on its first ten cycles, as the specification's
    # ten-cycle run; its later cycles serve the controller's lock and output.
    settle_settled = settled_offset(offsets)
    runs = [("settle", offsets, vctrl, settle_settled)]
    if run:
        runs.append(("short", run["offsets"][:SHORT + 1], vctrl, settle_settled))
    for tag, reference, start_vctrl, reference_settled in runs:
        error, sequence = model_agreement(params, workdir, tag, band, start_vctrl, reference,
                                          reference_settled)
        shared = min(len(reference), len(sequence))
        print(f"model against run {tag}: {shared} cycles from {reference[0] * 1e12:.0f} ps at "
              f"{start_vctrl:.4f} V, settled offsets {reference_settled * 1e12:.1f} ps "
              f"(transistors) and {settled_offset(sequence) * 1e12:.1f} ps (model)")
        print(f"{tag} model phase error by cycle (ps): "
              + " ".join(f"{x * 1e12:.0f}" for x in sequence[:shared]))
        print(f"model_error_pct = {error:.2f}")
    if run:
        whole = model_error_pct(run["offsets"], sequence, settle_settled, settled_offset(sequence))
        print(f"model against the whole short run, {len(run['offsets'])} cycles, not judged: "
              f"{whole:.2f}%")

    # Model against the small step, from the settled control voltage
    error, sequence = small_step_agreement(params, workdir, band, settled, small["sequence"],
                                           small["settled"])
    print(f"small step model: {SMALL_CYCLES} cycles from {settled:.4f} V, settled offsets "
          f"{small['settled'] * 1e12:.1f} ps (transistors, the {WINDOW} cycles before the step) "
          f"and {settled_offset(sequence) * 1e12:.1f} ps (model)")
    print("small step model phase error by cycle (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in sequence[:SMALL_CYCLES]))
    print(f"small_step_error_pct = {error:.2f}")

    if locked:
        report_in_lock(params, workdir, band, coefficients, locked, view, corner, blocks, curves,
                       tuning, vdd)
    return 0


def report_in_lock(params, workdir, band, coefficients, locked, view, corner, blocks, curves,
                   tuning, vdd):
    """The lock run against the model, and the bandwidth at the fitted gain."""
    report_lock(params, workdir, band, coefficients, locked, "lock", view, corner)
    gain = locked["agreement"]["gain"]
    print(f"tuning in lock: fast part {tuning['fast']:.3f}, lag {tuning['lag'] * 1e9:.2f} ns "
          f"(ring step at band {tuning['band']}, {tuning['vctrl']:.4f} V)")
    for point_band, level, bandwidth, margin in bandwidths_in_lock(blocks, curves, tuning, vdd,
                                                                   gain):
        print(f"in lock: band {point_band}, {level}, pump slope times {gain:.3f}, "
              f"{bandwidth / 1e6:.3f} MHz, {margin:.1f} deg")
        print(f"bandwidth_in_lock_mhz = {bandwidth / 1e6:.3f}")
        print(f"pm_in_lock_deg = {margin:.2f}")


def compare_again(folder):
    """The model comparison of a kept whole run, made again from its files."""
    try:
        with open(os.path.join(folder, "full_model.json")) as handle:
            kept = json.load(handle)
        params, band = kept["params"], int(kept["band"])
        coefficients = tuple(float(value) for value in kept["coefficients"])
        zero = float(kept["zero"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{folder}: no kept model of a whole run ({error})") from None
    run = read_state(os.path.join(folder, "full_state.json"))
    run.update(zero=zero, twin=held_line(run))
    workdir = os.path.join(folder, "compare")
    os.makedirs(workdir, exist_ok=True)
    report_lock(params, workdir, band, coefficients, run, "full", "kept whole run", folder)
    return 0


def lock_side(header, theader, netlist, kit, workdir, folder, vdd, band, vctrl, blocks, curves):
    """The ring's tuning response, then the lock run, on one core."""
    tuning = model.tuning_response(theader, netlist, folder, vdd, curves)
    return lock_run(header, netlist, kit, workdir, vdd, band, vctrl, blocks), tuning


def report_lock(params, workdir, band, coefficients, run, tag, view, corner):
    """Prints a run stepped in lock against the model, and keeps the
    comparison in run["agreement"]."""
    agreement = lock_agreement(params, workdir, band, coefficients, run)
    run["agreement"] = agreement
    held = run["held"]
    sequence = run["sequence"]
    if tag == "lock":
        print(f"run lock: every block on transistors from a lock, {view}, {corner}, ring runs "
              f"at {run['levels'][0]:.4f} and {run['levels'][1]:.4f} V gave feedback periods of "
              + " and ".join(f"{p * 1e9:.5f}" for p in run["periods"])
              + f" ns, lock voltage {run['vctrl']:.5f} V, zero-charge skew {run['zero'] * 1e12:.1f} ps,"
              f" reference pulse delay {run['delay'] * 1e9:.4f} ns, largest step "
              f"{run['largest_step'] * 1e12:g} ps, {run['stop'] * 1e9:.0f} ns in "
              f"{run['elapsed']:.0f} s and its twin in {run['twin_elapsed']:.0f} s, ring runs "
              f"{run['ring_cpu']:.0f} s, {run['wall']:.0f} s in all")
        print(f"lock twin: unstepped, within {run['split'] * 1e12:.3f} ps of the run before the "
              f"step, phase error by cycle (ps): "
              + " ".join(f"{x * 1e12:.1f}" for x in run["twin"]))
    print(f"{tag} held: {held} cycles, drift {run['drift'] * 1e12:.3f} ps a cycle against "
          f"{LOCK_DRIFT * 1e12:.0f}, held offset {run['settled'] * 1e12:.2f} ps")
    print(f"{tag} held phase error by cycle (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in sequence[:held]))
    print(f"{tag} small step phase error by cycle (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in sequence[held:]))
    c1, cp, c3 = run["states"][held - 1]
    print(f"{tag} state before the step: C1 {c1:.5f} V, vcp {cp:.5f} V, vctrl {c3:.5f} V")
    print(f"{tag} model: frequency scale {agreement['scale']:.7f} fitted to the held cycles "
          f"(held drift alone gives {agreement['guess']:.7f}) from the zero-charge skew of "
          f"{run['zero'] * 1e12:.1f} ps, {agreement['held_rms'] * 1e12:.3f} ps rms left over the "
          "held cycles")
    print(f"{tag} answer to the step, stepped less unstepped (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in agreement["answer"]))
    print(f"{tag} model's answer (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in agreement["sequence"]))
    print(f"{tag} model's answer at the fitted gain (ps): "
          + " ".join(f"{x * 1e12:.1f}" for x in agreement["fitted"]))
    print(f"{tag} gain ratio: {agreement['gain']:.4f}, the model then within "
          f"{agreement['fitted_error']:.2f}% of the step")
    if tag == "lock":
        print(f"lock_drift_ps = {run['drift'] * 1e12:.3f}")
        print(f"fb_alternation_ps = {run['alternation'] * 1e12:.3f}")
        print(f"gain_ratio = {agreement['gain']:.4f}")
        print(f"transistor_small_step_pct = {agreement['error']:.2f}")
    else:
        print(f"{tag} fb alternation: {run['alternation'] * 1e12:.3f} ps")
        print(f"{tag} small step model error: {agreement['error']:.2f}% of the step")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, LogicError, model.BenchError, osc.BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
