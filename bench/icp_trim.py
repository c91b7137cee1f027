#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# icp_trim.py    pump current for the window's centre bandwidth
# ----------------------------------------------------------------------------
"""Usage: icp_trim.py RUN

Reads the model bench's log at tt, ss and ff under RUN (a sign-off run's
build/signoff/stillock/spec/model) and recomputes each point's bandwidth and
phase margin from the loop equations with the pump's slope at lock scaled by
one factor. Prints the factor that puts the geometric mean of the points'
bandwidths at the window's geometric centre, and each point's figures there.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import equations  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CENTRE  = 2.12e6           # geometric centre of 1.5 to 3 MHz
LOW, HIGH = 1.575e6, 2.86e6  # 5% inside both ends of the row
PM_LEAST = 60.0

FILTER = re.compile(r"filter at (-?\d+) C, from ac runs of the lf cell: R1 ([\d.]+) kohm, "
                    r"C1 ([\d.]+) pF, C2 ([\d.]+) pF, R3 ([\d.]+) kohm, C3 ([\d.]+) pF")
TUNING = re.compile(r"V-to-I at (-?\d+) C, band \d at [\d.]+ V: gain [\d.]+ MHz/V, "
                    r"fast part ([\d.]+), lag ([\d.]+) ns")
POINT  = re.compile(r"band (\d) at (V\w+), (-?\d+) C: Kvco ([\d.]+) MHz/V, Kpd ([\d.]+) uA")


def points(text, corner):
    """Loops of every point that a model bench log prints, by name."""
    filters = {int(m[1]): (float(m[2]) * 1e3, float(m[3]) * 1e-12, float(m[4]) * 1e-12,
                           float(m[5]) * 1e3, float(m[6]) * 1e-12) for m in FILTER.finditer(text)}
    tunings = {int(m[1]): (float(m[2]), float(m[3]) * 1e-9) for m in TUNING.finditer(text)}
    found = {}
    for m in POINT.finditer(text):
        temp = int(m[3])
        if temp not in filters or temp not in tunings:
            raise ValueError(f"{corner}: no filter or V-to-I line at {temp} C")
        r1, c1, c2, r3, c3 = filters[temp]
        fast, lag = tunings[temp]
        name = f"{corner} band {m[1]} {m[2]} {temp} C"
        found[name] = (float(m[5]) * 1e-6, r1, c1, c2, r3, c3, float(m[4]) * 1e6, fast, lag)
    if not found:
        raise ValueError(f"{corner}: no point in the log")
    return found


def evaluate(loops, scale):
    result = {}
    for name, (icp, r1, c1, c2, r3, c3, kvco, fast, lag) in loops.items():
        figures = equations.figures(equations.Loop(scale * icp, r1, c1, c2, r3, c3, kvco,
                                                   fast=fast, lag=lag))
        result[name] = (figures["bandwidth"], figures["phase_margin"])
    return result


def geometric_mean(values):
    return math.exp(sum(math.log(value) for value in values) / len(values))


def centre_scale(loops, low=0.2, high=5.0, count=60):
    for _ in range(count):
        middle = math.sqrt(low * high)
        mean = geometric_mean([bw for bw, _ in evaluate(loops, middle).values()])
        low, high = (middle, high) if mean < CENTRE else (low, middle)
    return math.sqrt(low * high)


def main(args):
    if len(args) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    loops = {}
    for corner in CORNERS:
        path = os.path.join(args[0], corner, "command.log")
        with open(path) as handle:
            loops.update(points(handle.read(), corner))

    now = evaluate(loops, 1.0)
    scale = centre_scale(loops)
    trimmed = evaluate(loops, scale)
    bandwidths = [bw for bw, _ in trimmed.values()]
    margins = [pm for _, pm in trimmed.values()]
    print(f"{len(loops)} points; as run, bandwidth {min(bw for bw, _ in now.values()) / 1e6:.3f} to "
          f"{max(bw for bw, _ in now.values()) / 1e6:.3f} MHz, geometric mean "
          f"{geometric_mean([bw for bw, _ in now.values()]) / 1e6:.3f} MHz")
    print(f"pump current scale for a {CENTRE / 1e6:.2f} MHz geometric mean: {scale:.4f}")
    for name, (bw, pm) in trimmed.items():
        print(f"{name:24s} {bw / 1e6:6.3f} MHz {pm:6.2f} deg")
    inside = all(LOW <= bw <= HIGH for bw in bandwidths) and min(margins) > PM_LEAST
    print(f"trimmed: bandwidth {min(bandwidths) / 1e6:.3f} to {max(bandwidths) / 1e6:.3f} MHz, "
          f"phase margin {min(margins):.2f} deg at least, "
          + ("inside" if inside else "outside") + f" {LOW / 1e6:.3f} to {HIGH / 1e6:.2f} MHz "
          f"and above {PM_LEAST:.0f} deg")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
