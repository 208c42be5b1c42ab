#!/usr/bin/env python3
# ============================================================================
# plot_eye.py  eye diagram at the data-slicer input
# ============================================================================
"""Usage: plot_eye.py FOLDED.csv TITLE OUT.png

FOLDED.csv comes from `hl_link fold` (trace, offset_ps, volts).
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    source, title, target = sys.argv[1:]
    traces = {}
    with open(source, newline="") as handle:
        for row in csv.DictReader(handle):
            trace = traces.setdefault(row["trace"], ([], []))
            trace[0].append(float(row["offset_ps"]))
            trace[1].append(1e3 * float(row["volts"]))
    if not traces:
        sys.exit(f"{source}: no traces")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=72)
    for offsets, millivolts in traces.values():
        axes.plot(offsets, millivolts, color="tab:blue", linewidth=0.6, alpha=0.35)
    axes.axvline(0.0, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
