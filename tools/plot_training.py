#!/usr/bin/python3
# ============================================================================
# plot_training.py  tap codes and errors during training
# ============================================================================
"""Usage: plot_training.py TRAINING.csv TITLE OUT.png

TRAINING.csv comes from hl_train (one row every few clk_div cycles, both
training runs). The cycle axis runs on across the second run.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_rows(source):
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{source}: no rows")
    needed = {"run", "cycle", "w0", "w1", "w2", "w3", "dly", "dlev", "data_errors", "data_bits"}
    missing = needed - set(rows[0])
    if missing:
        sys.exit(f"{source}: missing columns {', '.join(sorted(missing))}")
    return rows


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    source, title, target = sys.argv[1:]
    rows = read_rows(source)

    # cycles counted on from the end of the previous run
    cycles, offset, last_run, last_cycle = [], 0, None, 0
    for row in rows:
        run, cycle = row["run"], int(row["cycle"])
        if last_run is not None and run != last_run:
            offset += last_cycle
        cycles.append(offset + cycle)
        last_run, last_cycle = run, cycle

    figure, (codes, errors) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=72, sharex=True)
    for tap in range(4):
        codes.step(cycles, [int(row[f"w{tap}"]) for row in rows], where="post", label=f"w{tap}", linewidth=0.9)
    codes.step(cycles, [int(row["dlev"]) for row in rows], where="post", label="dLev", color="black",
               linestyle=":", linewidth=0.9)
    codes.set_ylabel("code")
    codes.set_ylim(-16, 40)
    codes.legend(loc="upper center", ncol=5, fontsize="x-small")
    codes.grid(True, alpha=0.3)
    codes.set_title(title)

    rates = [max(int(row["data_errors"]), 0.5) / max(int(row["data_bits"]), 1) for row in rows]
    errors.step(cycles, rates, where="post", color="tab:red", linewidth=0.9)
    errors.set_yscale("log")
    errors.set_ylabel("data errors per bit")
    errors.set_xlabel("clk_div cycle")
    errors.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
