#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vwin_points.py    window comparator check at the nine points
# ----------------------------------------------------------------------------
"""Usage: vwin_points.py [WORKDIR] [--jobs N]

Runs bench/vwin_check.sp with its kit, temperature and supply lines replaced
by each point's, and prints both comparators' hysteresis and centre offset.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import points  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "vwin_check.sp")
FIGURES = ("hi_hys", "lo_hys", "hi_mid", "lo_mid")


def point_deck(text, header):
    """The check deck with its own corner lines replaced by the header's."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if re.match(r"\s*\.(lib|temp|param\s+vdd)\b", line, re.I)]
    if len(found) != 3:
        raise ValueError(f"expected .lib, .temp and .param vdd lines, found {len(found)}")
    for index in reversed(found[1:]):
        del lines[index]
    lines[found[0]] = f".include {header}"
    text = "\n".join(lines) + "\n"
    return text.replace(".include ip/", f".include {ROOT}/ip/")


def parse(log):
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise ValueError(f"no {name} in the log")
        figures[name] = float(match.group(1))
    return figures


def run_point(point, folder, text):
    process, temp = point
    header = points.write_header(process, temp, folder)
    deck = os.path.join(folder, f"vwin_{process}_{temp}.sp")
    with open(deck, "w") as handle:
        handle.write(point_deck(text, header))
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"timestep too small|failed", log, re.I):
        raise RuntimeError(f"ngspice failed at {process}, {temp} C, see {deck[:-3]}.log")
    return parse(log)


def main():
    arguments = sys.argv[1:]
    jobs = 1
    if "--jobs" in arguments:
        jobs = int(arguments[arguments.index("--jobs") + 1])
        del arguments[arguments.index("--jobs"):arguments.index("--jobs") + 2]
    folder = os.path.abspath(arguments[0] if arguments else "/tmp/vwin_points")
    os.makedirs(folder, exist_ok=True)
    with open(DECK) as handle:
        text = handle.read()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda point: run_point(point, folder, text), points.POINTS))

    print("point       hi_hys_mv  lo_hys_mv  hi_mid_mv  lo_mid_mv")
    for (process, temp), f in zip(points.POINTS, results):
        print("%-3s %4d C %10.2f %10.2f %10.2f %10.2f" % (
            process, temp, *(1e3 * f[name] for name in FIGURES)))
    least = min(min(f["hi_hys"], f["lo_hys"]) for f in results)
    print("hysteresis_min_mv = %.2f" % (least * 1e3))
    print("hysteresis_max_mv = %.2f" % (1e3 * max(max(f["hi_hys"], f["lo_hys"]) for f in results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
