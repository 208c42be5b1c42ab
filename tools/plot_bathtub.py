#!/usr/bin/python3
# ============================================================================
# plot_bathtub.py  statistical bathtub at full and half line amplitude
# ============================================================================
"""Usage: plot_bathtub.py BATHTUB.csv TITLE OUT.png

BATHTUB.csv comes from hl_train (offset_ui, rate, rate_half_amplitude).
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

TARGET = 1e-12
FLOOR = 1e-30


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    source, title, target = sys.argv[1:]
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"offset_ui", "rate", "rate_half_amplitude"} <= set(rows[0]):
        sys.exit(f"{source}: no rows or missing columns")

    offsets = [float(row["offset_ui"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=72)
    for column, label in (("rate", "full amplitude"), ("rate_half_amplitude", "half amplitude")):
        axes.semilogy(offsets, [max(float(row[column]), FLOOR) for row in rows], label=label, linewidth=1.0)
    axes.axhline(TARGET, color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(FLOOR, 1.0)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("error rate (estimate)")
    axes.set_title(title)
    axes.legend(loc="lower right", fontsize="small")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
