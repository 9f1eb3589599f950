#!/usr/bin/env python3
"""Tables of the porting note from the output that make porting keeps."""

import argparse
import re
import sys

CORNERS = ("tt", "ss", "ff")
POINTS = ("250", "350", "450")
GAIN_POINTS = ("250", "450")

LABELS = {
    "present": "present cells",
    "sources": "up source as the down source",
    "matching": "sources at four ninths of the area",
    "inputs": "LVT input pairs",
    "amp_load": "amplifier first cut",
    "switches": "first switch set",
    "smoothing": "capacitor without resistor",
    "no_smoothing": "no smoothing capacitor",
    "carried": "every change undone",
}

HEADER = re.compile(r"^\* make porting: .*commit (?P<commit>\S+), (?P<date>\d{4}-\d{2}-\d{2})\s*$")
RUN = re.compile(r"^\* form (?P<form>\w+), corner (?P<corner>\w+): (?P<command>.+)$")
UNAPPLIED = re.compile(r"^\* form (?P<form>\w+): (?P<reason>.+)$")
RESULT = re.compile(r"^pump (?P<corner>\w+): (?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
MORE = re.compile(r"\s+and \d+ more$")


class Run:
    def __init__(self, form, corner, command):
        self.form = form
        self.corner = corner
        self.command = command
        self.figures = {}
        self.failure = None


def parse_figures(body):
    """k=v pairs of one signoff result line; a garbled pair raises."""
    figures = {}
    for item in body.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise ValueError(f"cannot read figure {item!r}")
        figures[match["name"]] = float(match["value"])
    return figures


def parse(text):
    """Commit, date, runs and unapplied forms from the output of make porting."""
    lines = text.splitlines()
    if not lines or not HEADER.match(lines[0]):
        raise ValueError("the output does not begin with the make porting header")
    header = HEADER.match(lines[0])
    runs = []
    unapplied = {}
    for line in lines[1:]:
        run_match = RUN.match(line)
        if run_match:
            runs.append(Run(run_match["form"], run_match["corner"], run_match["command"]))
            continue
        unapplied_match = UNAPPLIED.match(line)
        if unapplied_match:
            unapplied[unapplied_match["form"]] = unapplied_match["reason"]
            continue
        result = RESULT.match(line)
        if result:
            if not runs or result["corner"] != runs[-1].corner:
                raise ValueError(f"result line outside its run: {line!r}")
            run = runs[-1]
            body = MORE.sub("", result["body"])
            if FIGURE.match(body.split(", ")[0]):
                run.figures = parse_figures(body)
            else:
                run.failure = body
            continue
        if line.startswith("signoff sim exited with") and runs and runs[-1].failure is None \
                and not runs[-1].figures:
            runs[-1].failure = line
    if not runs and not unapplied:
        raise ValueError("no run in the output")
    for run in runs:
        if run.failure is None and not run.figures:
            run.failure = "signoff printed no pump line"
    return header["commit"], header["date"], runs, unapplied


def worst_magnitude(figures, names):
    """The value of largest magnitude among names, sign kept; None if any is missing."""
    values = [figures.get(name) for name in names]
    if any(value is None for value in values):
        return None
    return max(values, key=abs)


def lowest(figures, names):
    values = [figures.get(name) for name in names]
    if any(value is None for value in values):
        return None
    return min(values)


def number(value, digits=3):
    if value is None:
        return "not printed"
    return f"{value:.{digits}g}"


def decibels(value):
    return "not printed" if value is None else f"{value:.1f}"


def columns(figures):
    iup, idn = figures.get("iup_ua"), figures.get("idn_ua")
    currents = "not printed" if iup is None or idn is None else f"{iup:.1f} / {idn:.1f}"
    gm_up, gm_dn = figures.get("gm_id_up"), figures.get("gm_id_dn")
    gm = f"{number(gm_up)} / {number(gm_dn)}"
    return [
        number(figures.get("mismatch_pct")),
        currents,
        number(worst_magnitude(figures, [f"vrep_minus_vctrl_mv_{point}" for point in POINTS])),
        number(figures.get("qnet_worst_fc")),
        gm,
        decibels(lowest(figures, [f"amp_gain_db_{point}" for point in GAIN_POINTS])),
        decibels(lowest(figures, [f"buf_gain_db_{point}" for point in GAIN_POINTS])),
    ]


TITLES = ["Form", "Corner", "Mismatch (%)", "Iup / Idn (uA)", "Vrep - vctrl (mV)",
          "Qnet (fC)", "gm/ID up / down (1/V)", "Amp gain (dB)", "Buffer gain (dB)"]
REFERENCE = "present"


def row(form, corner, run):
    cells = [LABELS.get(form, form), corner]
    if run is None:
        cells += ["not run"] + [""] * (len(TITLES) - 3)
    elif run.failure:
        cells += ["no figures"] + [""] * (len(TITLES) - 3)
    else:
        cells += columns(run.figures)
    return "   * - " + "\n     - ".join(cells)


def table(commit, date, runs, unapplied):
    """One table a form, each corner's run beside the present cells', between begin and end comments."""
    by_key = {(run.form, run.corner): run for run in runs}
    forms = []
    for run in runs:
        if run.form != REFERENCE and run.form not in forms:
            forms.append(run.form)
    forms += [form for form in unapplied if form not in forms]
    if not forms:
        raise ValueError("no earlier form in the output")
    out = [f".. Generated by benches/porting.py from doc/porting_run.txt (make porting, "
           f"commit {commit}, {date}). Do not edit.", ""]
    for form in forms:
        out += [f".. begin {form}", "", ".. list-table::", "   :header-rows: 1", ""]
        out.append("   * - " + "\n     - ".join(TITLES))
        notes = []
        for corner in CORNERS:
            for name in (form, REFERENCE):
                run = by_key.get((name, corner))
                out.append(row(name, corner, run))
                if run is not None and run.failure:
                    notes.append(f"- {LABELS.get(name, name)} at {corner}: {run.failure}")
        out.append("")
        if form in unapplied:
            notes.append(f"- {LABELS.get(form, form)}: {unapplied[form]}")
        if notes:
            out += ["Runs that gave no figures:", ""] + notes + [""]
        out += [f".. end {form}", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="output kept by make porting")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    with open(args.log) as handle:
        commit, date, runs, unapplied = parse(handle.read())
    with open(args.out, "w") as handle:
        handle.write(table(commit, date, runs, unapplied))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"porting table failed: {error}", file=sys.stderr)
        sys.exit(1)
