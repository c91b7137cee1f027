# ----------------------------------------------------------------------------
# phase_noise.py    phase noise by source from a jitter budget run
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
LABELS = {
    "oscillator_ring": "ring devices",
    "oscillator_tuning": "tail bias and V-to-I",
    "filter_r1": "R1",
    "filter_r3": "R3",
    "pump": "pump",
    "reference": "reference (assumed floor)",
    "dividers_shared": "div400 and div200 edges",
    "dividers_feedback": "div100 and div50 edges",
    "pfd_inputs": "PFD input paths to the pump switches",
    "output_buffer": "output buffer edges",
}


def load(path):
    if not os.path.exists(path):
        raise SystemExit(f"missing budget result {path}")
    with open(path) as handle:
        result = json.load(handle)
    for key in ("run", "offsets_hz", "psd", "sources", "rj_ps", "oscillator"):
        if key not in result:
            raise SystemExit(f"{path}: no {key}")
    return result


def plot(result, output):
    offsets = np.asarray(result["offsets_hz"])
    figure, axes = plt.subplots(figsize=(8, 4))
    total = np.zeros_like(offsets)
    for index, (name, values) in enumerate(result["psd"].items()):
        values = np.asarray(values)
        total += 10 ** (values / 10)
        axes.semilogx(offsets, values, color=f"C{index}", linewidth=1,
                      label=f"{LABELS.get(name, name)}, {result['sources'][name]:.2f} ps")
    axes.semilogx(offsets, 10 * np.log10(total), color="k", linewidth=2,
                  label=f"total, {result['rj_ps']:.2f} ps rms")
    axes.semilogx(offsets, result["oscillator"]["free_running_psd"], "k:", linewidth=1,
                  label="oscillator alone, no loop")
    top = math.ceil(10 * np.log10(total).max() / 10) * 10 + 20
    axes.set_ylim(top - 90, top)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from 200 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {result['run'].replace('_', ' ')}, "
                   "schematic estimate", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="phase noise plot from model/budget.py")
    parser.add_argument("result", help="budget.json written by model/budget.py")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    plot(load(args.result), os.path.join(HERE, f"phase_noise_{args.corner}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
