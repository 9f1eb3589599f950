#!/usr/bin/env python3
"""Datasheet plots from the tt runs of the loop, osc and noise benches and the controller's flow."""

import argparse
import csv
import datetime
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUNS = "build/signoff/gigainject.sim.{bench}/spec/{bench}/tt"


def run_stamp(paths):
    """The commit checked out and the UTC date of the newest of the run's files, for a plot's title."""
    times = []
    for path in paths:
        if os.path.isdir(path):
            times += [entry.stat().st_mtime for entry in os.scandir(path) if entry.is_file()]
        elif os.path.exists(path):
            times.append(os.path.getmtime(path))
        else:
            raise FileNotFoundError(path)
    if not times:
        raise ValueError(f"no files in {', '.join(paths)}")
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RuntimeError(f"git describe failed: {result.stderr.strip()}")
    day = datetime.datetime.fromtimestamp(max(times), datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"commit {result.stdout.strip()}, run of {day}"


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
    figure.suptitle(f"{title}\n{run_stamp([folder])}", fontsize=10)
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
    axis.set_title(f"Ring tuning at tt, transistor osc bench\n{run_stamp([folder])}", fontsize=10)
    axis.legend(loc="upper right")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def phase_noise(csv_path, out):
    import noise

    noise.plot(csv_path, out, title="Output phase noise by source at tt, schematic (noise bench)\n"
                                    "an estimate from impulse sensitivity and .noise; "
                                    + run_stamp([os.path.dirname(csv_path)]))


def captioned(picture, out, gds):
    """The layout picture with a title naming the flow run that drew it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image
    import matplotlib.pyplot as plt

    pixels = matplotlib.image.imread(picture)
    height, width = pixels.shape[:2]
    figure = plt.figure(figsize=(width / 90, height / 90 + 0.5), dpi=90)
    axis = figure.add_axes((0, 0, 1, height / (height + 45)))
    axis.imshow(pixels)
    axis.axis("off")
    figure.suptitle(f"Controller after the stock OpenROAD flow, asap7\n{run_stamp([gds])}", fontsize=9)
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc")
    parser.add_argument("--loop-run", default=RUNS.format(bench="loop"), help="the loop bench's tt run folder")
    parser.add_argument("--osc-run", default=RUNS.format(bench="osc"), help="the osc bench's tt run folder")
    parser.add_argument("--noise", metavar="CSV", help="only the phase noise plot, from the noise bench's spectra")
    parser.add_argument("--layout", nargs=2, metavar=("PNG", "GDS"),
                        help="only the layout picture, given a title from its GDS")
    args = parser.parse_args()
    if args.noise:
        phase_noise(args.noise, os.path.join(args.out, "phase_noise.png"))
    elif args.layout:
        captioned(args.layout[0], os.path.join(args.out, "controller_layout.png"), args.layout[1])
    else:
        lock_transient(args.loop_run, os.path.join(args.out, "lock_transient.png"),
                       "Closed transistor loop at tt, 20 ps reference step")
        tuning_curves(args.osc_run, os.path.join(args.out, "tuning_curves.png"))


if __name__ == "__main__":
    main()
