#!/usr/bin/env python3
"""Datasheet plots from the tt runs of the loop and osc benches."""

import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUNS = "build/signoff/gigainject.sim.{bench}/spec/{bench}/tt"


def lock_transient(folder, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(os.path.join(folder, "step_response.csv")) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ValueError("step_response.csv holds no rows")
    cycles = [int(row["cycle"]) for row in rows]
    t, columns = measure.read_wrdata(os.path.join(folder, "closed.txt"))
    vctrl = columns[2]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8))
    top.plot(cycles, [float(row["transistor_ps"]) for row in rows], "o", markersize=4, label="transistor")
    top.plot(cycles, [float(row["model_ps"]) for row in rows], "-", label="fitted model")
    top.set_xlabel("reference cycle after the 20 ps step")
    top.set_ylabel("fb - ref - offset (ps)")
    top.legend(loc="lower right")
    top.grid(True, alpha=0.3)
    bottom.plot(t * 1e9, vctrl * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning_curves(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(os.path.join(folder, "tuning.csv")) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    if not rows:
        raise ValueError("tuning.csv holds no rows")
    figure, axis = plt.subplots(figsize=(6.4, 4.8))
    for row in rows:
        band = int(row["band"])
        axis.plot([float(row["f_025_ghz"]), float(row["f_045_ghz"])], [band, band], color="C0")
    axis.axvspan(3.2, 4.8, color="C1", alpha=0.15, label="3.2 to 4.8 GHz")
    axis.set_xlabel("frequency over vctrl 0.25 to 0.45 V (GHz)")
    axis.set_ylabel("band code")
    axis.set_title("Ring tuning at tt, transistor osc bench")
    axis.legend(loc="upper right")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    lock_transient(RUNS.format(bench="loop"), os.path.join(args.out, "lock_transient.png"),
                   "Closed transistor loop at tt, 20 ps reference step")
    tuning_curves(RUNS.format(bench="osc"), os.path.join(args.out, "tuning_curves.png"))


if __name__ == "__main__":
    main()
