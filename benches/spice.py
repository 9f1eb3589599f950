"""Running ngspice from the command benches."""

import os
import re
import subprocess
import time
import tomllib

DONE_MARK = "deck_finished"

# the ring cell's lane front-end outputs, which the lanes cell reads
FRONTS = " ".join(f"front{phase}" for phase in range(8))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""

ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error",
        r"timestep too small",
        r"aborted",
        r"singular matrix",
        r"could not find",
        r"unknown subckt",
        r"no such vector",
        r"non-existent node",
        r"cannot open",
        r"d_cosim failed",
        r"time reversal",
        r"event queue overflow",
        r"transient solution failed",
    )
]


# Start the op from gmin stepping with a 10 Gohm shunt on every node. The inner nodes of
# the pump's source stacks are almost floating when cold, and either option alone
# still left singular matrices at some corner. The shunt adds 35 pA at 0.35 V.
SOLVER_OPTIONS = ".options noopiter rshunt=1e10"


def driven(lines, name, level, ohms):
    """A bench source feeding node name through a resistor."""
    lines.append(f"v{name} {name}_source 0 {level}")
    lines.append(f"r{name} {name}_source {name} {ohms}")


class SimulationError(RuntimeError):
    pass


def compiled_osdi(corner, source):
    """A bench's Verilog-A element compiled by openvaf into the corner's folder, once."""
    target = corner.path(os.path.splitext(os.path.basename(source))[0] + ".osdi")
    if not os.path.exists(target):
        result = subprocess.run(["openvaf", source, "-o", target], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(target):
            raise SimulationError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
    return target


def operating_point_failed(error):
    """A run that stopped before its transient began: no operating point, or none at its first time point."""
    text = str(error).lower()
    return any(words in text for words in ("op failed", "operating point", "initial timepoint",
                                           "transient solution failed"))


HEADER = """* {name}
.include {pdk}/asap7/models/ngspice/7nm_{process}.pm
.temp {temp}
.param vdd={vdd}
.param rfac={rfac}
.param cfac={cfac}
.param cwire={cwire}f
"""
LIMITS = "signoff/gigainject.limits.toml"


def outside_environment(folder, netlist, name="tt", wire_ff=0.15, temp=None, vdd=None):
    """The variables signoff would set at a corner of the limits file, for runs outside it.

    temp and vdd, where given, take the place of the corner's own.
    """
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name} in {LIMITS}")
    corner = dict(corners[name])
    if temp is not None:
        corner["temp"] = temp
    if vdd is not None:
        corner["vdd"] = vdd
    params = corner["params"]
    os.makedirs(folder, exist_ok=True)
    header = os.path.abspath(os.path.join(folder, "header.spice"))
    with open(header, "w") as handle:
        handle.write(HEADER.format(name=name, pdk=os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   process=corner["process"].upper(), temp=corner["temp"], vdd=corner["vdd"],
                                   rfac=params["rfac"], cfac=params["cfac"], cwire=wire_ff))
    environ = dict(os.environ)
    environ.update(SIGNOFF_DIR=os.path.abspath(folder), SIGNOFF_HEADER=header,
                   SIGNOFF_NETLIST=os.path.abspath(netlist), SIGNOFF_VDD=str(corner["vdd"]),
                   SIGNOFF_CORNER=name, SIGNOFF_PROCESS=corner["process"], SIGNOFF_TEMP=str(corner["temp"]),
                   SIGNOFF_RFAC=str(params["rfac"]), SIGNOFF_CFAC=str(params["cfac"]))
    return environ


class Corner:
    """What signoff passes to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: missing " + ", ".join(missing))
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", self.name).lower()
        self.temp = float(environ.get("SIGNOFF_TEMP", "25"))
        self.root = os.getcwd()
        self.pdk = environ.get("PDK_ROOT", "/opt/pdk")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(pdk=self.pdk))

    def preamble(self, title, parents=()):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {os.path.join(self.root, 'cells', parent + '.sp')}" for parent in parents]
        return "\n".join(lines) + "\n"

    def path(self, name):
        return os.path.join(self.folder, name)


def run(corner, name, deck, retries=False):
    """Run one deck; return the log text and the wall time in seconds.

    retries passes collapses that the deck ran again itself (read_log).
    """
    deck_path = corner.path(name + ".sp")
    log_path = corner.path(name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=corner.folder,
                                stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    return read_log(log_path, result.returncode, retries), seconds


def read_log(path, returncode, retries=False):
    """The text of a run's log, once check_log has passed it.

    With retries, a collapse that the deck itself ran again (see retried_collapses)
    is noted and left out of the check.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SimulationError(f"{path}: no log ({error.strerror})")
    name = os.path.splitext(os.path.basename(path))[0]
    checked = text
    if retries:
        checked, runs = retried_collapses(text)
        for run_name in runs:
            # ngspice's message stays out of the note, which signoff would read as a failed run
            print(f"note: {name}: run {run_name}'s step collapsed, and the deck ran it again at half "
                  "the step", flush=True)
    recovered = check_log(checked, returncode, path)
    if recovered:
        print(f"note: {name}: {len(recovered)} singular-matrix warning(s) inside an operating-point search "
              f"that completed (first: {recovered[0]})", flush=True)
    return text


RETRY_MARK = "step_collapse_retry"
COLLAPSE = re.compile(r"timestep too small", re.IGNORECASE)
AFTER_COLLAPSE = re.compile(r"^\s*$|^\s*tran simulation\(s\) aborted\s*$|^\s*no\. of data rows\s*:", re.IGNORECASE)


def retry_lines(name, setup):
    """Control lines that run a transient again at half its step where it stopped short of tstop.

    The deck keeps the run's step and stop time in the vectors tmax and tstop. A
    transient that stops on "timestep too small" leaves its plot ending early; the
    lines echo RETRY_MARK and the run's name, reset the circuit, give it the run's
    setup lines again (reset drops every alter), halve the step and run it again.
    """
    return (["if time[length(time) - 1] < tstop - tmax", f"echo {RETRY_MARK} {name}", "reset"]
            + list(setup)
            + ["let tmax = tmax / 2", "tran $&tmax $&tstop 0 $&tmax", "end"])


def retried_collapses(text):
    """The log with each collapse that its deck ran again taken out, and the names of those runs.

    A collapse is the "timestep too small" line, the abort and row-count lines and blank
    lines after it. It is taken out only where RETRY_MARK and a run name come next;
    any other collapse stays in the text for check_log.
    """
    kept, names, held = [], [], []
    for line in text.splitlines():
        if held:
            words = line.split()
            if len(words) == 2 and words[0] == RETRY_MARK:
                names.append(words[1])
                held = []
                continue
            if AFTER_COLLAPSE.search(line):
                held.append(line)
                continue
            kept += held
            held = []
        if COLLAPSE.search(line):
            held = [line]
            continue
        kept.append(line)
    kept += held
    return "\n".join(kept), names


STEPPING_START = re.compile(r"starting (dynamic gmin|true gmin|source) stepping", re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)


def check_log(text, returncode, where="log"):
    """Raise on the first error line; return the singular-matrix warnings that were recovered.

    The operating-point search tries gmin values, and then source steps, that can
    leave the matrix singular, and backs off or moves on to the next method. So a
    singular-matrix warning between the start of the search and a "stepping
    completed" note is a recovered step, and so is the warning of a sweep point's
    first Newton try when the next line starts that search. Anywhere else it is an
    error, and so is one in a search that never completes.
    """
    recovered = []
    held = []
    inside = False
    trigger = None
    # the log's own error line first, because it says more than the exit code
    for line in text.splitlines():
        if trigger is not None and line.strip():
            if not STEPPING_START.search(line):
                raise SimulationError(f"{where}: {trigger}")
            held.append(trigger)
            trigger = None
        if STEPPING_START.search(line):
            inside = True
            continue
        if STEPPING_DONE.search(line) and inside:
            recovered += held
            held = []
            inside = False
            continue
        if inside and SINGULAR.search(line):
            held.append(line.strip())
            continue
        # A DC sweep point whose Newton start is singular opens its own gmin search.
        if SINGULAR.search(line):
            trigger = line.strip()
            continue
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{where}: {line.strip()}")
    if held or trigger is not None:
        raise SimulationError(f"{where}: {(held or [trigger])[0]}")
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exit code {returncode}")
    if not any(line.strip() == DONE_MARK for line in text.splitlines()):
        raise SimulationError(f"{where}: no {DONE_MARK} line, the run did not reach its end")
    return recovered


def node_voltages(text, prefixes):
    """Node voltages that 'print all' listed, for nodes with one of the prefixes; nbias and pbias must be there."""
    found = {}
    for name, number in re.findall(r"^\s*([a-z0-9_.#]+)\s*=\s*([-+0-9.e]+)\s*$", text, re.M | re.I):
        name = name.lower()
        if "#" in name or not name.startswith(prefixes):
            continue
        found[name] = float(number)
    if "nbias" not in found or "pbias" not in found:
        raise SimulationError("nbias or pbias missing from the operating point")
    return found


OPERATING_POINT_TITLE = "Initial Transient Solution"


def operating_point(text):
    """Node voltages of the operating point that a transient started from, from its log."""
    lines = text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == OPERATING_POINT_TITLE)
    except StopIteration:
        raise SimulationError(f"no {OPERATING_POINT_TITLE!r} table in the log")
    voltages = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            if voltages:
                break
            continue
        if fields[0] in ("Node", "----") or set(fields[0]) == {"-"}:
            continue
        if len(fields) != 2:
            raise SimulationError(f"operating point line not read: {line.strip()!r}")
        try:
            number = float(fields[1])
        except ValueError:
            raise SimulationError(f"operating point line not read: {line.strip()!r}")
        if "#" not in fields[0]:
            voltages[fields[0].lower()] = number
    if not voltages:
        raise SimulationError(f"empty {OPERATING_POINT_TITLE!r} table in the log")
    return voltages


def logged_operating_point(corner, name):
    """operating_point of the run name in the corner's folder."""
    path = corner.path(name + ".log")
    try:
        with open(path) as handle:
            return operating_point(handle.read())
    except OSError as error:
        raise SimulationError(f"{path}: no log ({error.strerror})")


def with_nodeset(text, options, voltages):
    """The deck with its operating point searched from the given node voltages.

    noopiter goes from the options line, because it skips the Newton try from the
    nodeset that makes this search cheap. Where Newton fails, ngspice still goes on
    to gmin and source stepping.
    """
    if options not in text.splitlines():
        raise ValueError(f"the deck has no line {options!r}")
    if not voltages:
        raise ValueError("no node voltages for the nodeset")
    kept = " ".join(word for word in options.split() if word.lower() != "noopiter")
    nodeset = "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in sorted(voltages.items()))
    return text.replace(options, f"{kept}\n{nodeset}", 1)


def run_from(corner, name, text, options, start, otherwise):
    """Run the deck from the nodeset start.

    Where that finds no operating point, or its step collapses after one, the deck as
    it was goes to otherwise(corner, name, text).
    """
    try:
        return run(corner, name, with_nodeset(text, options, start))
    except SimulationError as error:
        if operating_point_failed(error):
            print(f"note: {name}: no operating point from the nodeset ({error}), run again with the deck's own "
                  "search", flush=True)
        elif "timestep too small" in str(error).lower():
            # At ff some pfd_mc runs from a nodeset collapsed where the same run from the
            # deck's own search did not. ngspice's message stays out of the note, which
            # signoff would read as a failed run.
            print(f"note: {name}: the step collapsed after the operating point from the nodeset, run again with "
                  "the deck's own search", flush=True)
        else:
            raise
    return otherwise(corner, name, text)


def value(text, name):
    """Last 'name = number' that ngspice printed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"no value for {name}")
    return float(found[-1])
