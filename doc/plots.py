# ----------------------------------------------------------------------------
# plots.py    datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
BAND = re.compile(r"^band (\d): ([\d.]+) / ([\d.]+) / ([\d.]+) MHz at VL / VMID / VH")
CYCLES = re.compile(r"^(settle|short) phase error by cycle \(ps\): (.*)$")
WINDOW = (0.35, 0.50, 0.65)


def read_log(path):
    if not os.path.exists(path):
        raise SystemExit(f"missing run log {path}")
    with open(path) as handle:
        return handle.read().splitlines()


def tuning(spec, corner, output):
    figure, axes = plt.subplots(figsize=(6, 4))
    styles = {-40: "--", 27: "-", 125: ":"}
    found = False
    for temp, style in styles.items():
        lines = read_log(os.path.join(spec, "osc", f"{corner}_temp_{temp}", "command.log"))
        bands = [BAND.match(line) for line in lines]
        for match in filter(None, bands):
            found = True
            freqs = [float(match.group(k)) for k in (2, 3, 4)]
            axes.plot(WINDOW, freqs, style, color=f"C{int(match.group(1))}",
                      label=f"{temp} C" if match.group(1) == "0" else None)
    if not found:
        raise SystemExit("no band lines in the oscillator runs")
    axes.axhspan(680, 920, color="0.9", zorder=0)
    axes.set_xlabel("vctrl / vdd")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Oscillator bands at {corner}, schematic (osc bench)")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def lock(spec, corner, output):
    lines = read_log(os.path.join(spec, "loop", corner, "command.log"))
    runs = {}
    for line in lines:
        match = CYCLES.match(line)
        if match:
            runs[match.group(1)] = [float(value) for value in match.group(2).split()]
    if set(runs) != {"settle", "short"}:
        raise SystemExit("the loop run log lacks the phase error lines")
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(range(len(runs["settle"])), runs["settle"], ".-", markersize=3,
              label="settling run (fitted oscillator and dividers)")
    axes.plot(range(len(runs["short"])), runs["short"], "s-", markersize=3,
              label="ten cycles, every block on transistors")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("reference cycle after enable")
    axes.set_ylabel("feedback lag at the PFD (ps)")
    axes.set_title(f"Lock transient at {corner}, pfdcp extracted (loop bench)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/stillock/spec")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    tuning(args.spec, args.corner, os.path.join(HERE, f"tuning_{args.corner}.png"))
    lock(args.spec, args.corner, os.path.join(HERE, f"lock_{args.corner}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
