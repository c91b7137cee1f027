#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cp_track.py    pump dummy-node tracking over the compliance range
# ----------------------------------------------------------------------------
"""Usage: cp_track.py [WORKDIR] [--jobs N]

DC sweep of vcp from 0.25 to 0.75 vdd with the pump idle, both currents on
the dummy node and the bias block in place, at the nine points.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure   # noqa: E402
import netlists  # noqa: E402
import points    # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOW, HIGH, STEPS = 0.25, 0.75, 50

DECK = """pump dummy-node tracking
.include {header}
.include {netlist}

vdd      vdd     0  {vdd}
vvcp     vcp     0  {low:.5g}

* ----------------------------------------------------------------------------
* idle pump: the PFD held in reset, both currents on the dummy node
* ----------------------------------------------------------------------------
xbias    vdd ibias_cp vdd vdd vdd vl vmid vh vdd 0  bias
xpfdcp   0 0 0 vdd 0 vmid ibias_cp vcp ref_fast fb_fast vdd 0  pfdcp

.control
set num_threads=1
dc vvcp {low:.5g} {high:.5g} {step:.5g}
set wr_singlescale
set wr_vecnames
wrdata {table} v({dummy})
quit
.endc
.end
"""


def tracking(header, netlist, folder, vdd):
    """vcp levels and the dummy node's error against each, in volts."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "track.sp")
    table = os.path.join(folder, "track.txt")
    if os.path.exists(table):
        os.remove(table)
    dummy = netlists.inner_net(netlist, "xpfdcp", "xcp", "vdum")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, vdd=vdd, table=table, dummy=dummy,
                                 low=LOW * vdd, high=HIGH * vdd,
                                 step=(HIGH - LOW) * vdd / STEPS))
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "track.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise RuntimeError(f"ngspice failed on {deck}")
    data = measure.read_table(table, ["v-sweep", f"v({dummy})"])
    level = data["v-sweep"]
    if len(level) < STEPS or abs(level[0] - LOW * vdd) > 1e-6 or abs(level[-1] - HIGH * vdd) > 1e-6:
        raise ValueError(f"{table}: the sweep did not cover {LOW} to {HIGH} vdd")
    return level, data[f"v({dummy})"] - level


def at_levels(level, error, voltages):
    return [float(np.interp(voltage, level, error)) for voltage in voltages]


def main():
    arguments = sys.argv[1:]
    jobs = 1
    if "--jobs" in arguments:
        jobs = int(arguments[arguments.index("--jobs") + 1])
        del arguments[arguments.index("--jobs"):arguments.index("--jobs") + 2]
    folder = os.path.abspath(arguments[0] if arguments else "/tmp/cp_track")
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in ("pfdcp", "pfd", "cp", "bias"):
            handle.write(f".include {ROOT}/ip/{cell}.spice\n")

    def one(point):
        process, temp = point
        header = points.write_header(process, temp, folder)
        vdd = points.CORNERS[process][0]
        level, error = tracking(header, netlist, os.path.join(folder, f"{process}_{temp}"), vdd)
        return vdd, level, error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, points.POINTS))

    print("point      min_mv   max_mv   vl_mv  vmid_mv   vh_mv")
    worst = 0.0
    for (process, temp), (vdd, level, error) in zip(points.POINTS, results):
        marks = at_levels(level, error, [0.35 * vdd, 0.50 * vdd, 0.65 * vdd])
        print("%-3s %4d C %7.2f %8.2f %7.2f %8.2f %7.2f" % (
            process, temp, 1e3 * error.min(), 1e3 * error.max(), *(1e3 * m for m in marks)))
        worst = max(worst, float(np.max(np.abs(error))))
    print("tracking_mv = %.2f" % (worst * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
