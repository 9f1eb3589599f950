#!/usr/bin/env python3
"""Collects make loop-ends: the loop and model benches at 200 and 300 MHz at every corner."""

import argparse
import datetime
import os
import re
import subprocess
import sys

FREQUENCIES_MHZ = (200, 300)
CORNERS = ("tt", "ss", "ff")
BENCHES = ("loop", "model")

# figures of each bench's summary, in the order of the table
COLUMNS = {
    "loop": ("locked", "transistor_locked", "band", "dj_pp_ps", "lane_jitter_ps", "lock_range_ps", "drift_ps",
             "static_offset_ps",
             "model_err_pct", "beta", "net_charge_fc", "wall_minutes"),
    "model": ("lock_us", "band", "beta", "lock_range_ps", "drift_at_inj_ps", "wall_minutes"),
}


def run_name(bench, mhz, corner):
    return f"{bench}_{mhz}_{corner}"


def figures(text, bench, corner):
    """Figures of the line signoff sim prints for one bench at one corner, or None where it has none.

    signoff sim's line for a bench whose command failed names the failure in place of
    the figures, and gives None too. Any other line that starts like the bench's but
    does not read as name=value pairs is an error.
    """
    found = re.search(rf"(?m)^{bench} {corner}: (.*)$", text)
    if not found or found.group(1).startswith(f"the command of bench {bench} exited with "):
        return None
    values = {}
    for pair in found.group(1).split(", "):
        pair = re.sub(r" and \d+ more$", "", pair)
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"[a-z_0-9]+", name):
            raise ValueError(f"{bench} {corner}: cannot read {pair!r}")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{bench} {corner}: {name} is {value!r}, not a number") from None
    return values


def cell(values, name):
    if values is None or name not in values:
        return "-"
    return f"{values[name]:g}"


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def collect(runs, signoff):
    """Report text and the names of the runs that gave no figures."""
    tables = {bench: [] for bench in BENCHES}
    sections = []
    missing = []
    for bench in BENCHES:
        for mhz in FREQUENCIES_MHZ:
            for corner in CORNERS:
                name = run_name(bench, mhz, corner)
                path = os.path.join(runs, name + ".txt")
                log_path = os.path.join(signoff, f"{bench}_ends_{mhz}_{corner}", "spec", bench, corner, "command.log")
                if os.path.exists(path):
                    with open(path) as handle:
                        text = handle.read()
                else:
                    text = f"no output: {path} is missing, so the run was not made\n"
                if not text.strip():
                    text = f"no output: {path} is empty, so the run did not finish\n"
                values = figures(text, bench, corner)
                if values is None:
                    missing.append(name)
                elif values.get("ref_mhz") != mhz:
                    raise ValueError(f"{name}: the bench ran at {values.get('ref_mhz')} MHz, not {mhz}")
                tables[bench].append([f"{mhz}", corner] + [cell(values, column) for column in COLUMNS[bench]])
                section = [f"## {name}: signoff sim {bench} --corner {corner}, GIGAINJECT_REF_MHZ={mhz}", "", text.rstrip()]
                if os.path.exists(log_path):
                    with open(log_path) as handle:
                        section += ["", f"bench log ({log_path}):", handle.read().rstrip()]
                else:
                    section += ["", f"no bench log at {log_path}"]
                sections.append("\n".join(section))

    lines = []
    for bench in BENCHES:
        header = ["ref_mhz", "corner"] + list(COLUMNS[bench])
        rows = [header] + tables[bench]
        widths = [max(len(row[k]) for row in rows) for k in range(len(header))]
        lines.append(f"{bench} bench")
        lines += ["  ".join(value.rjust(width) for value, width in zip(row, widths)) for row in rows]
        lines.append("")
    if missing:
        lines.append("runs without figures: " + ", ".join(missing))
        lines.append("")
    return "\n".join(lines) + "\n" + "\n\n".join(sections) + "\n", missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/loop_ends", help="folder of the signoff sim outputs")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the signoff sim run folders")
    parser.add_argument("--out", default="doc/loop_ends.txt")
    parser.add_argument("--commit", help="the commits the runs were made on, where not this tree's")
    args = parser.parse_args()
    body, missing = collect(args.runs, args.signoff)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(args.out, "w") as handle:
        handle.write(f"# written by benches/loop_ends.py (make loop-ends), commit {args.commit or commit()}, {stamp}\n")
        handle.write("# loop and model benches on the schematic at 0.15 fF, reference at 200 and 300 MHz\n\n")
        handle.write(body)
    if missing:
        print("runs without figures: " + ", ".join(missing), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"loop_ends failed: {error}", file=sys.stderr)
        sys.exit(1)
