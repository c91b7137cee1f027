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
CURVE = re.compile(r"^(vl|vmid|vh)_(curve_skews_ps|curve_charges_fc|dc_current_ua|zero_charge_skew_ps): "
                   r"([-\d. ]+)")
LEVELS = ("vl", "vmid", "vh")
LEVEL_STYLES = {"vl": ":", "vmid": "-", "vh": "--"}
CORNER_COLORS = {"tt": "0.2", "ss": "C3", "ff": "C0"}
WINDOW = (0.35, 0.50, 0.65)
CORNERS = ("tt", "ss", "ff")
TEMPS = {-40: "C0", 27: "0.2", 125: "C3"}
TICKS = (300, 400, 500, 680, 800, 920, 1200, 1600, 2000)


def read_log(path):
    if not os.path.exists(path):
        raise SystemExit(f"missing run log {path}")
    with open(path) as handle:
        return handle.read().splitlines()


def read_bands(lines):
    """Band code to its frequencies in MHz at VL, VMID and VH, from an osc log."""
    bands = {}
    for match in filter(None, (BAND.match(line) for line in lines)):
        band = int(match.group(1))
        if band in bands:
            raise SystemExit(f"band {band} appears twice in an oscillator run")
        bands[band] = tuple(float(match.group(k)) for k in (2, 3, 4))
    return bands


def tuning(spec, output, source="schematic"):
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(9, 4.4), sharey=True)
    for corner, axes in zip(CORNERS, panels):
        for temp, color in TEMPS.items():
            log = os.path.join(spec, "osc", f"{corner}_temp_{temp}", "command.log")
            bands = read_bands(read_log(log))
            if not bands:
                raise SystemExit(f"no band lines in {log}")
            for band, freqs in sorted(bands.items()):
                axes.plot(WINDOW, freqs, "-", color=color, linewidth=1,
                          label=f"{temp} C" if band == 0 else None)
                if temp == 27:
                    axes.annotate(str(band), (WINDOW[-1], freqs[-1]), xytext=(3, -3),
                                  textcoords="offset points", fontsize=7)
        axes.axhspan(680, 920, color="0.9", zorder=0)
        axes.set_xlim(WINDOW[0] - 0.02, WINDOW[-1] + 0.05)
        axes.set_title(corner)
        axes.set_xlabel("vctrl / vdd")
    panels[0].set_yscale("log")
    panels[0].set_yticks(TICKS, [str(tick) for tick in TICKS])
    panels[0].minorticks_off()
    panels[0].set_ylabel("frequency (MHz)")
    panels[0].legend(loc="upper left", fontsize=8)
    figure.suptitle(f"Oscillator bands at the nine points, {source} (osc bench)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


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


def read_curves(lines):
    """Level to its skews (ps from the zero-charge skew), charges (fC) and
    DC current (uA), from a pump bench log."""
    found = {}
    for match in filter(None, (CURVE.match(line) for line in lines)):
        values = [float(value) for value in match.group(3).split()]
        found.setdefault(match.group(1), {})[match.group(2)] = values
    curves = {}
    for level, values in found.items():
        if len(values) != 4:
            raise SystemExit(f"the pump log lacks part of the {level} curve")
        zero = values["zero_charge_skew_ps"][0]
        skews = [skew - zero for skew in values["curve_skews_ps"]]
        if len(skews) != len(values["curve_charges_fc"]):
            raise SystemExit(f"the {level} curve has unequal skew and charge lists")
        curves[level] = (skews, values["curve_charges_fc"], values["dc_current_ua"][0])
    return curves


def pump_curve(spec, output, bench="pump"):
    figure, (charge_axes, slope_axes) = plt.subplots(1, 2, figsize=(9, 4))
    for corner in CORNERS:
        curves = read_curves(read_log(os.path.join(spec, bench, corner, "command.log")))
        if set(curves) != set(LEVELS):
            raise SystemExit(f"the {corner} pump log lacks a level's curve")
        for level in LEVELS:
            skews, charges, dc = curves[level]
            style = dict(color=CORNER_COLORS[corner], linestyle=LEVEL_STYLES[level], linewidth=1)
            charge_axes.plot(skews, charges, label=f"{corner}, {level.upper()}", **style)
            middles = [(a + b) / 2 for a, b in zip(skews, skews[1:])]
            ratios = [(q1 - q0) / (s1 - s0) * 1e3 / dc
                      for s0, s1, q0, q1 in zip(skews, skews[1:], charges, charges[1:])]
            slope_axes.plot(middles, ratios, **style)
    charge_axes.axhline(0, color="0.5", linewidth=0.5)
    charge_axes.set_xlabel("skew from the zero-charge skew (ps)")
    charge_axes.set_ylabel("net charge a cycle (fC)")
    charge_axes.legend(fontsize=6, ncol=3)
    slope_axes.axhspan(0.9, 1.1, color="0.9", zorder=0)
    for edge in (-130, 130):
        slope_axes.axvline(edge, color="0.5", linewidth=0.5)
    slope_axes.set_xlabel("skew from the zero-charge skew (ps)")
    slope_axes.set_ylabel("local slope / DC current")
    figure.suptitle("Pump charge against skew near lock, pfdcp extracted (pump bench)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/stillock/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tuning-only", metavar="PNG", help="draw only the band plot, into PNG")
    parser.add_argument("--source", default="schematic", help="what the osc bench simulated, for the title")
    args = parser.parse_args()
    if args.tuning_only:
        tuning(args.spec, args.tuning_only, args.source)
        return 0
    tuning(args.spec, os.path.join(HERE, "tuning.png"))
    lock(args.spec, args.corner, os.path.join(HERE, f"lock_{args.corner}.png"))
    pump_curve(args.spec, os.path.join(HERE, "pump_curve.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
