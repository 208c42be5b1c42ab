#!/usr/bin/env python3
# ============================================================================
# plot_channel.py  insertion loss plot of both channels
# ============================================================================
"""Usage: plot_channel.py LONG.csv SHORT.csv OUT.png

The CSV files are written by `hl_channel response long|short`.
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

NYQUIST_HZ = 6.25e9
TOP_HZ = 20e9


def read_response(path):
    frequency, loss = [], []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            f = float(row["frequency_hz"])
            if f <= TOP_HZ:
                frequency.append(f / 1e9)
                loss.append(float(row["s21_db"]))
    if not frequency:
        sys.exit(f"plot_channel: no data in {path}")
    return frequency, loss


def value_at(frequency, loss, target_ghz):
    nearest = min(range(len(frequency)), key=lambda k: abs(frequency[k] - target_ghz))
    return frequency[nearest], loss[nearest]


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for path, label, colour in ((argv[1], "long, 20 in", "tab:blue"),
                                (argv[2], "short, 8 in", "tab:orange")):
        frequency, loss = read_response(path)
        axes.plot(frequency, loss, color=colour, label=label)

        # Nyquist marker
        f, value = value_at(frequency, loss, NYQUIST_HZ / 1e9)
        axes.plot(f, value, "o", color=colour)
        axes.annotate(f"{value:.1f} dB", (f, value), textcoords="offset points",
                      xytext=(8, 4), color=colour)

    axes.axvline(NYQUIST_HZ / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(0, TOP_HZ / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel insertion loss, 50 ohm ports, connectors included")
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(argv[3], dpi=100)


if __name__ == "__main__":
    main(sys.argv)
