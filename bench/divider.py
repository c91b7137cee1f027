#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py    converter clock duty and divider reach testbench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import kitcells  # noqa: E402
import measure   # noqa: E402
import osc       # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

F_OSC       = 800e6
EDGE        = 50e-12
T_RELEASE   = 2e-9
T_DUTY      = (10e-9, 116e-9)
T_STOP      = 155e-9
STEP        = 20e-12
C_LOAD      = 0.5e-12
C_WIRE_OUT  = 20e-15

# en toggles at unrelated phases of the 200 MHz clock, one of them close to a
# rising edge, to show that clk_out never carries a short pulse
EN_EDGES    = [(117.30e-9, 0), (131.13e-9, 1), (138.47e-9, 0), (146.02e-9, 1),
               (147.61e-9, 0), (150.08e-9, 1)]

# shortest clk_out high or low time accepted while en toggles, of a 5 ns period
MIN_PHASE   = 2.0e-9

# ----------------------------------------------------------------------------
# Reach: the chain's highest clock against the ring's fastest band
# ----------------------------------------------------------------------------

STAGES      = 4
REACH_LOW   = 1.0e9
REACH_HIGH  = 6.0e9
REACH_STEPS = 7              # halvings of the log range, 1.4% resolution
SETTLE      = 8              # clock cycles after reset release, not judged
JUDGED      = 64             # clock cycles judged, four periods of the last stage
POINTS_A_CYCLE = 60
TOP_BAND    = 7
PERIOD_TOLERANCE = 0.05

# wire estimates of the core, and the feedback pin's wire
CHAIN_WIRES = ("8f", "6f", "15f", "6f", "25f")


def fail(message):
    print(f"divider: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name, default):
    return os.environ.get(name, default)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def en_source(vdd):
    points = [(0.0, vdd)]
    for time, level in EN_EDGES:
        before = points[-1][1]
        points.append((time, before))
        points.append((time + 100e-12, vdd * level))
    return " ".join(f"{time:.5g} {value:.4g}" for time, value in points)


def write_deck(folder, header, netlist, kit, vdd):
    period = 1 / F_OSC
    deck = f"""divider sign-off: two div2 stages and outbuf at 800 MHz
.include {header}
.include {kit}
.include {netlist}

* ----------------------------------------------------------------------------
* supplies, separate for power
* ----------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vdiv     vdiv     0  {vdd}
vbuf     vbuf     0  {vdd}

* ----------------------------------------------------------------------------
* oscillator stand-in through a kit buffer
* ----------------------------------------------------------------------------
vosc     osc      0  pulse(0 {vdd} 0.1n {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})
xosc     osc 0 0 vdd vdd clk  sky130_fd_sc_hd__clkbuf_4
vrst     rst      0  pwl(0 {vdd} {T_RELEASE:.4g} {vdd} {T_RELEASE + 100e-12:.4g} 0)
ven      en       0  pwl({en_source(vdd)})

* ----------------------------------------------------------------------------
* chain: 800 to 400 to 200 MHz, third stage as load
* ----------------------------------------------------------------------------
x1       clk  rst q1 qb1  vdiv 0  div2
x2       q1   rst q2 qb2  vdiv 0  div2
x3       q2   rst q3 qb3  vdd  0  div2
cw_q1    q1   0  {CHAIN_WIRES[1]}
cw_q2    q2   0  {CHAIN_WIRES[2]}

* ----------------------------------------------------------------------------
* output buffer into the converter clock input
* ----------------------------------------------------------------------------
xout     q2 en clk_out vbuf 0  outbuf
cw_out   clk_out 0  {C_WIRE_OUT:.4g}
xadc     clk_out 0 0 vdd vdd adc_clk  sky130_fd_sc_hd__clkbuf_8
cadc     clk_out 0  {C_LOAD:.4g}

.options method=trap
.control
set num_threads=1
tran {STEP:.4g} {T_STOP:.4g} 0
set wr_singlescale
set wr_vecnames
wrdata {folder}/divider.txt v(clk_out) v(q2) v(en) i(vdiv) i(vbuf)
quit
.endc
.end
"""
    path = os.path.join(folder, "divider.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def duty_pct(t, v, level, start, stop):
    rising = measure.crossings(t, v, level, +1)
    falling = measure.crossings(t, v, level, -1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 21:
        raise ValueError(f"only {len(rising)} rising edges in the duty window")
    duties = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if len(fall) != 1:
            raise ValueError(f"{len(fall)} falling edges in the period at {first:.4g} s")
        duties.append((fall[0] - first) / (second - first))
    return 100 * float(np.mean(duties)), len(duties)


def gating_check(t, clk_out, en, level, start):
    """Shortest clk_out phase after start, and the longest high time while en is low."""
    edges = np.sort(np.concatenate([measure.crossings(t, clk_out, level, +1),
                                    measure.crossings(t, clk_out, level, -1)]))
    edges = edges[edges > start]
    if len(edges) < 4:
        raise ValueError("clk_out stopped while en toggled")
    shortest = float(np.min(np.diff(edges)))

    # clk_out may finish the cycle it is in, so allow one 200 MHz period after en falls
    held = []
    times = [time for time, _ in EN_EDGES]
    for (time, level_en), following in zip(EN_EDGES, times[1:] + [t[-1]]):
        if level_en == 0:
            window = (t > time + 5e-9 + 100e-12) & (t < following)
            if np.any(window):
                held.append(float(np.max(clk_out[window])))
    return shortest, max(held) if held else 0.0


def reach_deck(folder, header, netlist, kit, vdd, freq):
    period = 1 / freq
    edge = 0.2 * period
    release = 3 * period
    stop = release + (SETTLE + JUDGED + 1) * period
    clocks = ["clk", "q1", "q2", "q3", "q4"]
    stages = "\n".join(f"x{k + 1}       {clocks[k]:<4} rst {clocks[k + 1]} qb{k + 1}  vdd 0  div2"
                        for k in range(STAGES))
    wires = "\n".join(f"cw_{name:<6} {name:<4} 0  {load}" for name, load in zip(clocks, CHAIN_WIRES))
    deck = f"""divider reach: four div2 stages at {freq / 1e9:.4f} GHz
.include {header}
.include {kit}
.include {netlist}

vdd      vdd      0  {vdd}
vrst     rst      0  pwl(0 {vdd} {release:.5g} {vdd} {release + edge:.5g} 0)

* ----------------------------------------------------------------------------
* clock: kit buffer into a copy of the oscillator's clock gate and driver
* ----------------------------------------------------------------------------
vosc     osc      0  pulse(0 {vdd} {period / 2:.5g} {edge:.5g} {edge:.5g} {period / 2 - edge:.5g} {period:.5g})
xbuf     osc 0 0 vdd vdd oscb  sky130_fd_sc_hd__clkbuf_2
xgatep0  clkn oscb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep1  clkn vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten0  clkn oscb gate 0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten1  gate vdd  0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkp    clk  clkn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclkn    clk  clkn 0   0   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* chain with the core's wires, converter tap into the output buffer
* ----------------------------------------------------------------------------
{stages}
{wires}
xout     q2 vdd clk_out vdd 0  outbuf
cout     clk_out 0  {C_LOAD:.4g}

.options method=trap
.control
set num_threads=1
tran {period / POINTS_A_CYCLE:.4g} {stop:.5g} 0 {period / POINTS_A_CYCLE:.4g}
set wr_singlescale
set wr_vecnames
wrdata {folder}/reach.txt v(clk) v(q1) v(q2) v(q3) v(q4)
quit
.endc
.end
"""
    path = os.path.join(folder, "reach.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path, release


def divides(t, waves, vdd, period, release):
    """True when every stage toggles at exactly half its clock over the judged cycles."""
    start = release + SETTLE * period
    stop = start + JUDGED * period
    for stage, wave in enumerate(waves, start=1):
        expected = period * 2 ** stage
        rising = measure.crossings(t, wave, vdd / 2, +1)
        rising = rising[(rising >= start) & (rising <= stop)]
        count = JUDGED // 2 ** stage
        if not count - 1 <= len(rising) <= count + 1 or len(rising) < 2:
            return False
        if np.max(np.abs(np.diff(rising) / expected - 1)) > PERIOD_TOLERANCE:
            return False
    return True


def chain_runs(folder, header, netlist, kit, vdd, freq):
    deck, release = reach_deck(folder, header, netlist, kit, vdd, freq)
    table = os.path.join(folder, "reach.txt")
    if os.path.exists(table):
        os.remove(table)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "reach.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "timestep too small" in log.lower() \
            or any(line.lower().startswith("error") for line in log.splitlines()):
        raise RuntimeError(f"ngspice failed at {freq / 1e9:.4f} GHz, see {folder}/reach.log")
    names = [f"v(q{k})" for k in range(1, STAGES + 1)]
    data = measure.read_table(table, ["time", "v(clk)"] + names)
    return divides(data["time"], [data[name] for name in names], vdd, 1 / freq, release)


def chain_reach(folder, header, netlist, kit, vdd):
    """Highest clock at which the chain divides, by bisection in log frequency.

    Zero when it fails at the bottom of the range already. The ends of the
    range are run only where the bisection leaves them open: the bottom
    when the first midpoint fails, the top when every midpoint divides.
    """
    low, high = REACH_LOW, REACH_HIGH
    divided = []
    for step in range(REACH_STEPS):
        middle = np.sqrt(low * high)
        divided.append(chain_runs(folder, header, netlist, kit, vdd, middle))
        if step == 0 and not divided[0] and not chain_runs(folder, header, netlist, kit, vdd, low):
            return 0.0
        if divided[-1]:
            low = middle
        else:
            high = middle
    if all(divided) and chain_runs(folder, header, netlist, kit, vdd, REACH_HIGH):
        return REACH_HIGH
    return low


def main():
    header = setting("SIGNOFF_HEADER", "")
    if not header:
        fail("SIGNOFF_HEADER (models, temperature, vdd) is not set")
    netlist = setting("SIGNOFF_NETLIST", "")
    folder = os.path.abspath(setting("SIGNOFF_DIR", os.path.join(ROOT, "build", "divider")))
    vdd = float(setting("SIGNOFF_VDD", "1.8"))
    os.makedirs(folder, exist_ok=True)

    if not netlist:
        netlist = os.path.join(folder, "cells.spice")
        with open(netlist, "w") as handle:
            for cell in ("div2", "outbuf", "vco", "bias"):
                handle.write(f".include {ROOT}/ip/{cell}.spice\n")
    kit = kitcells.extract(["clkbuf_2", "clkbuf_4", "clkbuf_8"], os.path.join(folder, "kitcells.spice"))
    deck = write_deck(folder, header, netlist, kit, vdd)

    # The reach runs go beside the duty run; a mismatch sample judges the
    # duty cycle alone, and the reach is a corner figure.
    sample = bool(setting("SIGNOFF_SEED", ""))
    pool = ThreadPoolExecutor(max_workers=2)
    if not sample:
        ring_run = pool.submit(osc.frequency, TOP_BAND, osc.VH * vdd, header, netlist,
                               os.path.join(folder, "ring"))
        chain_run = pool.submit(chain_reach, folder, header, netlist, kit, vdd)

    table = os.path.join(folder, "divider.txt")
    if os.path.exists(table):
        os.remove(table)
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "divider.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        fail("ngspice failed: " + ("; ".join(errors[:3]) or f"exit {result.returncode}"))

    # A chain that does not divide at the converter clock is a design
    # failure, not a failed simulation: no duty figure is printed, so that row
    # gets no value, and the reach below still shows how far the chain falls short.
    try:
        data = measure.read_table(table, ["time", "v(clk_out)", "v(q2)", "v(en)",
                                          "i(vdiv)", "i(vbuf)"])
    except ValueError as error:
        fail(f"measurement failed: {error}")
    t = data["time"]
    clk_out = data["v(clk_out)"]
    try:
        duty, periods = duty_pct(t, clk_out, vdd / 2, *T_DUTY)
        tap_duty, _ = duty_pct(t, data["v(q2)"], vdd / 2, *T_DUTY)
    except ValueError as error:
        duty = None
        print(f"duty: the chain does not divide at the converter clock ({error}), "
              "so no duty is printed")
    if duty is not None:
        try:
            window = (t >= T_DUTY[0]) & (t <= T_DUTY[1])
            div_power = measure.mean_power(t[window], data["i(vdiv)"][window], vdd)
            buf_power = measure.mean_power(t[window], data["i(vbuf)"][window], vdd)
            shortest, held = gating_check(t, clk_out, data["v(en)"], vdd / 2, T_DUTY[1])
        except ValueError as error:
            fail(f"measurement failed: {error}")

        print(f"periods: {periods}")
        print(f"tap_duty_pct: {tap_duty:.3f}")
        print(f"div2_two_stages_power_mw: {div_power * 1e3:.4f}")
        print(f"outbuf_power_mw: {buf_power * 1e3:.4f}")
        print(f"shortest_phase_ns: {shortest * 1e9:.3f}")
        print(f"clk_out_max_while_en_low_v: {held:.3f}")
        if shortest < MIN_PHASE:
            fail(f"clk_out phase of {shortest * 1e9:.3f} ns while en toggled")
        if held > 0.1 * vdd:
            fail(f"clk_out reached {held:.3f} V with en low")
        print(f"duty_pct = {duty:.3f}")

    if sample:
        return 0
    try:
        ring, chain = ring_run.result(), chain_run.result()
    except (osc.BenchError, RuntimeError, ValueError) as error:
        fail(f"reach: {error}")
    pool.shutdown()
    print(f"ring_fmax_mhz: {ring / 1e6:.1f}")
    print(f"chain_fmax_mhz: {chain / 1e6:.1f}")
    if chain >= REACH_HIGH:
        print(f"chain divides at the top of the search, {REACH_HIGH / 1e9:.1f} GHz")
    print(f"reach_ratio = {chain / ring:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
