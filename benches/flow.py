#!/usr/bin/env python3
"""Flow bench: the controller through the stock OpenROAD flow, and its slack, routing and size."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "gigainject_ctrl"
PLATFORM = "asap7"
VARIANT = "base"
CORNERS = ("slow", "fast")
SECTIONS = CORNERS + ("slow_fast_ring",)
SLACK_KEYS = ("setup_ws", "hold_ws")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class BenchError(Exception):
    pass


def number(text, what):
    """A finite number, or an error naming what it was meant to be."""
    if not NUMBER.match(text):
        raise BenchError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def ps_to_ns(value):
    """Liberty and SDC times of the kit are in ps."""
    return value / 1000.0


# final corner report (flow/corners.tcl)

def corner_slacks(text):
    """Slacks in ps from the corner report, as {corner: {key: value}}.

    Every line is either 'corner NAME' or 'KEY VALUE' under a corner, and each
    corner must give each key exactly once.
    """
    found = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchError(f"corner report: unreadable line {line!r}")
        key, value = fields
        if key == "corner":
            if value in found:
                raise BenchError(f"corner report: corner {value} twice")
            current = value
            found[current] = {}
        elif current is None:
            raise BenchError(f"corner report: {line!r} before any corner")
        elif key not in SLACK_KEYS:
            raise BenchError(f"corner report: unknown key in {line!r}")
        elif key in found[current]:
            raise BenchError(f"corner report: {key} twice at {current}")
        else:
            found[current][key] = number(value, f"{key} at {current}")
    for corner in SECTIONS:
        if corner not in found:
            raise BenchError(f"corner report: no {corner} corner")
        for key in SLACK_KEYS:
            if key not in found[corner]:
                raise BenchError(f"corner report: no {key} at {corner}")
    return found


# detailed router

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?\s*$")


def route_violations(text):
    """Violations left after the detailed router's last iteration, from its log."""
    counts = []
    for line in text.splitlines():
        match = ROUTE_COUNT.search(line)
        if match:
            value = number(match.group(1).rstrip("."), "route violations")
            if value < 0 or value != int(value):
                raise BenchError(f"route violations: {match.group(1)!r}")
            counts.append(int(value))
        elif "DRT-0199" in line:
            raise BenchError(f"route log: unreadable line {line!r}")
    if not counts:
        raise BenchError("route log: no violation count")
    if "Design has unrouted nets" in text:
        raise BenchError("route log: unrouted nets")
    return counts[-1]


# final metrics

def metric(metrics, key):
    if key not in metrics:
        raise BenchError(f"final metrics: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"final metrics: {key} is {value!r}")
    return float(value)


def design_figures(metrics):
    """Cell count and standard-cell area in um2."""
    return {
        "cells": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
    }


# power tables of the finish report

POWER_HEADER = "finish report_power"


def corner_power(text):
    """Total power in mW of each corner's table in the finish report's power section."""
    lines = text.splitlines()
    if POWER_HEADER not in (line.strip() for line in lines):
        raise BenchError("finish report: no power section")
    start = [line.strip() for line in lines].index(POWER_HEADER) + 2
    found = {}
    current = None
    for line in lines[start:]:
        if line.startswith("====="):
            break
        fields = line.split()
        if line.startswith("Corner:"):
            if len(fields) != 2 or fields[1] in found:
                raise BenchError(f"finish report: unreadable power line {line!r}")
            current = fields[1]
            found[current] = None
        elif fields and fields[0] == "Total":
            if current is None or found[current] is not None or len(fields) != 6:
                raise BenchError(f"finish report: unreadable power line {line!r}")
            found[current] = number(fields[4], f"power at {current}") * 1e3
    for corner in CORNERS:
        if found.get(corner) is None:
            raise BenchError(f"finish report: no total power at {corner}")
    return found


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise BenchError(f"6_report.json: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError("6_report.json is not a table of metrics")
    design = design_figures(metrics)
    design["power_mw"] = corner_power(read(reports / "6_finish.rpt"))
    return slacks, violations, design


def report(slacks, violations, design):
    """Figure lines. Setup at the slow corner is the worse of its own ring's and the fast ring's."""
    slow_setup = min(slacks["slow"]["setup_ws"], slacks["slow_fast_ring"]["setup_ws"])
    lines = [
        f"setup_slack_ns = {ps_to_ns(slow_setup):.6f}",
        f"setup_slack_slow_ring_ns = {ps_to_ns(slacks['slow']['setup_ws']):.6f}",
        f"hold_slack_ns = {ps_to_ns(slacks['fast']['hold_ws']):.6f}",
        f"setup_slack_fast_ns = {ps_to_ns(slacks['fast']['setup_ws']):.6f}",
        f"setup_slack_slow_fast_ring_ns = {ps_to_ns(slacks['slow_fast_ring']['setup_ws']):.6f}",
        f"hold_slack_slow_ns = {ps_to_ns(slacks['slow']['hold_ws']):.6f}",
        f"route_violations = {violations}",
        f"cells = {design['cells']}",
        f"area_um2 = {design['area_um2']:.2f}",
    ]
    power = design["power_mw"]
    lines += [f"power_{corner}_mw = {power[corner]:.4f}" for corner in CORNERS]
    lines.append(f"power_mw = {max(power.values()):.4f}")
    return lines


def run_flow(work, log):
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (time.monotonic() - start) / 60
    cpu_minutes = (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime) / 60
    if result.returncode != 0:
        raise BenchError(f"the flow stopped with exit {result.returncode}, see {log}")
    return minutes, cpu_minutes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default, help="the flow's work folder, emptied first")
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports")
    args = parser.parse_args()
    work = args.work.resolve()

    try:
        if not args.reports_only:
            minutes, cpu_minutes = run_flow(work, work.parent / f"{work.name}.log")
        slacks, violations, design = figures(work)
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for line in report(slacks, violations, design):
        print(line)
    if not args.reports_only:
        print(f"minutes = {minutes:.2f}")
        print(f"cpu_minutes = {cpu_minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
