#!/usr/bin/env python3
"""Transistor loop: band pick, injection-on equilibrium, closed-loop lock."""

import argparse
import os
import re
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

DIVIDE = 16
REF_HZ = 250e6
REF_EDGE = 20e-12
SOURCE_OHMS = 200.0
CONTROL_OHMS = 1000.0
LANE_LOAD = 10e-15
RING_START = "pwl(0 0 20p 0 40p {vdd})"
PARENTS = ("cp", "ring", "div16", "gigainject")
BAND_BITS = 5

# run lengths, in reference cycles
PROBE_CYCLES = 7
PROBE_AVERAGE = 3
HOLD_CYCLES = 4
FREE_CYCLES = 21
WINDOW = 8
FREE_RUN_NS = 2.0

# accuracy; ASAP7 runs stall on longer steps once a tap buffer's edges are a few ps
STEPS_PROBE = 100
STEPS_LOCK = 200
MAX_STEP = 2e-12
SECANT_TOLERANCE = 0.1e-3
SECANT_LIMIT = 6
SECANT_START = 2e-3
ALIGN_LIMIT = 3
KVCO_STEP = 20e-3
SETTLED_PS = 1.0
DRIFT_LIMIT = 0.15e-3
PHASE_ERROR = 20e-12


def band_bits(code):
    return [(code >> bit) & 1 for bit in range(BAND_BITS)]


def ref_pwl(vdd, first_edge, cycles, step_cycle=None, step=0.0):
    """Reference edges through a PWL, with an optional phase step."""
    period = 1 / REF_HZ
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        edge = first_edge + k * period + (step if step_cycle is not None and k >= step_cycle else 0.0)
        points += [(edge, 0.0), (edge + REF_EDGE, vdd),
                   (edge + period / 2, vdd), (edge + period / 2 + REF_EDGE, 0.0)]
    points = [p for p in points if p[0] >= 0]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def loop_deck(corner, name, code, vhold, first_edge, cycles, steps, inject=True,
              release_cycle=None, step_cycle=None, step=0.0, signals=()):
    """The macro with its bench; vctrl is held through a bench switch until release."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    stop = first_edge + cycles * period
    tmax = min(1 / (DIVIDE * REF_HZ) / steps, MAX_STEP)
    bits = band_bits(code)
    lines = [corner.preamble(f"* gigainject loop at {corner.name}", PARENTS)]
    lines.append(".options method=trap")
    lines.append(spice.SOLVER_OPTIONS)
    lines.append(f"vsup vdd 0 {vdd}")
    spice.driven(lines, "ref", ref_pwl(vdd, first_edge, cycles + 1, step_cycle, step), SOURCE_OHMS)
    controls = {f"band{bit}": vdd * bits[bit] for bit in range(BAND_BITS)}
    controls.update(inj_en=vdd if inject else 0.0, preset=0.0)
    for control, level in controls.items():
        spice.driven(lines, control, level, CONTROL_OHMS)
    spice.driven(lines, "ring_en", RING_START.format(vdd=vdd), CONTROL_OHMS)
    for phase in range(8):
        lines.append(f"clane{phase} ph{phase} 0 {LANE_LOAD}")
    lines.append("xgi vdd 0 ref band4 band3 band2 band1 band0 inj_en preset ring_en"
                 " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_out state3 state2 state1 state0"
                 " phase_ok vc_low vc_high vctrl gigainject")
    lines.append(f"vhold hold 0 {vhold:.7f}")
    if release_cycle is None:
        lines.append("rhold hold vctrl 1m")
    else:
        release = first_edge + release_cycle * period
        lines.append(f"vopen open 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 10e-12:.6e} 0)")
        lines.append("shold hold vctrl open 0 bench_switch")
        lines.append(f".model bench_switch sw vt={vdd / 2} vh=0.01 ron=1m roff=1e15")
    lines.append(f".tran {tmax:.4e} {stop:.6e} 0 {tmax:.4e}")
    vectors = " ".join(signals)
    lines.append(".control")
    lines.append("run")
    lines.append("let steps = length(time)")
    lines.append("echo \"steps = $&steps\"")
    lines.append(f"wrdata {name}.txt {vectors}")
    lines.append(f"echo {spice.DONE_MARK}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def free_run_deck(corner, name, code, vctrl):
    """The ring with its lane and tap buffers and their loads, injection off."""
    vdd = corner.vdd
    parents = ("ring",) if "ring" in PARENTS else ()
    lines = [corner.preamble(f"* gigainject ring free run at {corner.name}", parents)]
    lines.append(".options method=trap")
    lines.append(spice.SOLVER_OPTIONS)
    lines.append(f"vsup vdd 0 {vdd}")
    bits = band_bits(code)
    for bit in range(BAND_BITS):
        spice.driven(lines, f"band{bit}", vdd * bits[bit], CONTROL_OHMS)
    spice.driven(lines, "ring_en", RING_START.format(vdd=vdd), CONTROL_OHMS)
    lines.append("xbias vdd 0 ring_en nbias pbias vmid bias")
    lines.append(f"vhold vctrl 0 {vctrl:.7f}")
    lines.append("xring vdd 0 ring_en vctrl nbias band0 band1 band2 band3 band4 0"
                 " rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 ring")
    for phase in range(8):
        lines.append(f"xlane{phase} vdd 0 rph{phase} ph{phase} phase_buf")
        lines.append(f"clane{phase} ph{phase} 0 {LANE_LOAD}")
        lines.append(f"xtap{phase} vdd 0 rph{phase} tap{phase} phase_buf")
        lines.append(f"xload{phase} vdd 0 tap{phase} tap_load")
    lines.append(f".tran {MAX_STEP:.4e} {FREE_RUN_NS * 1e-9:.4e} 0 {MAX_STEP:.4e}")
    lines.append(".control")
    lines.append("run")
    lines.append(f"wrdata {name}.txt v(ph0)")
    lines.append(f"echo {spice.DONE_MARK}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# analysis

def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus reference edge, paired one to one per reference cycle."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise ValueError("too few edges to pair")
    period = np.median(np.diff(ref_edges))
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
        else:
            errors.append(np.nan)
    return np.array(errors)


def alignment(offset, vco_period):
    """Reference delay change that puts the gated feedback edge onto the reference edge.

    Returns (shift, wrong_basin): a whole number of VCO periods, plus half a period
    when the ring sits in the injection's second lock point.
    """
    cycles = offset / vco_period
    whole = np.round(cycles)
    rest = cycles - whole
    wrong_basin = abs(rest) > 0.25
    shift = whole * vco_period
    if wrong_basin:
        shift += np.sign(rest) * vco_period / 2
    return shift, wrong_basin


def secant(points):
    """Next vctrl from (vctrl, charge) pairs, the last two used."""
    (v0, q0), (v1, q1) = points[-2], points[-1]
    if q1 == q0:
        raise ValueError("flat charge: the secant cannot proceed")
    return v1 - q1 * (v1 - v0) / (q1 - q0)


def lock_figures(t, ref_gated, fb_gated, phases, vctrl, supply_current, vdd, window_start):
    """Lock decision and figures over the cycles after window_start."""
    half = vdd / 2
    ref_edges = measure.crossings(t, ref_gated, half, "rise")
    ref_edges = ref_edges[ref_edges >= window_start]
    if ref_edges.size < WINDOW + 1:
        raise ValueError("fewer reference edges than the window needs")
    ref_edges = ref_edges[-(WINDOW + 1):]
    start, stop = ref_edges[0], ref_edges[-1]
    fb_edges = measure.crossings(t, fb_gated, half, "rise")
    errors = phase_errors(ref_edges[:-1], fb_edges)
    ph0_edges = measure.crossings(t, phases[0], half, "rise")
    counts = measure.edges_between(ph0_edges, ref_edges)
    settled = bool(np.all(np.isfinite(errors)) and np.ptp(errors) <= SETTLED_PS * 1e-12)
    locked = bool(np.all(counts == DIVIDE) and settled)
    vco_period = 1 / (DIVIDE * REF_HZ)
    sets = []
    for wave in phases:
        edges = measure.crossings(t, wave, half, "rise")
        sets.append(edges[(edges >= start) & (edges < stop)])
    try:
        dj = measure.worst_tie_pp(sets, vco_period)
    except ValueError:
        dj = None
    cycle = 1 / REF_HZ
    drift = (window_mean(t, vctrl, stop - cycle, stop) - window_mean(t, vctrl, start, start + cycle))
    power = -vdd * measure.charge(t, supply_current, start, stop) / (stop - start)
    return {
        "locked": int(locked),
        "counts": counts,
        "errors": errors,
        "dj": dj,
        "drift": drift,
        "power": power,
    }


def window_mean(t, v, start, stop):
    return measure.charge(t, v, start, stop) / (stop - start)


# bench

def free_frequency(corner, log, code, vctrl):
    name = f"band{code:02d}_{vctrl * 1e3:.0f}mv"
    text, seconds = spice.run(corner, name, free_run_deck(corner, name, code, vctrl))
    t, (ph0,) = measure.read_wrdata(corner.path(name + ".txt"))
    frequency = measure.frequency(t, ph0, corner.vdd / 2, skip=3)
    log(f"band {code:2d} at {vctrl * 1e3:.1f} mV: {frequency / 1e9:.4f} GHz ({seconds:.0f} s)")
    return frequency


def band_search(corner, log):
    """Binary search on the free-running ring at vmid, then the nearer neighbour."""
    target = DIVIDE * REF_HZ
    vmid = corner.vdd / 2
    seen = {}

    def frequency(code):
        if code not in seen:
            seen[code] = free_frequency(corner, log, code, vmid)
        return seen[code]

    code = 0
    for bit in reversed(range(BAND_BITS)):
        trial = code | (1 << bit)
        # a set bit adds capacitance, so a trial still above the target keeps the bit
        if frequency(trial) >= target:
            code = trial
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < 2 ** BAND_BITS and abs(frequency(neighbour) - target) < abs(frequency(code) - target):
            code = neighbour
    return code, frequency(code)


def probe(corner, name, code, vhold, first_edge, cycles, steps):
    signals = ("v(xgi.refg)", "v(xgi.fbg)", "i(vhold)")
    deck = loop_deck(corner, name, code, vhold, first_edge, cycles, steps, signals=signals)
    text, seconds = spice.run(corner, name, deck)
    t, (ref_gated, fb_gated, hold_current) = measure.read_wrdata(corner.path(name + ".txt"))
    half = corner.vdd / 2
    ref_edges = measure.crossings(t, ref_gated, half, "rise")
    fb_edges = measure.crossings(t, fb_gated, half, "rise")
    steps_run = int(spice.value(text, "steps"))
    return t, ref_edges, fb_edges, hold_current, seconds, steps_run


def pump_charge_per_cycle(t, hold_current, ref_edges, count):
    """Net charge the loop puts onto vctrl in each of the last cycles.

    Each cycle runs from half a reference period before one reference edge to
    half a period before the next, so a pump pulse is never split. The hold
    source's current flows into its positive node, so charge pushed onto vctrl
    by the pump shows as positive current through vhold.
    """
    edges = ref_edges[-(count + 1):] - 0.5 / REF_HZ
    if edges.size < count + 1:
        raise ValueError("too few reference edges for the charge average")
    charges = [measure.charge(t, hold_current, edges[k], edges[k + 1]) for k in range(count)]
    return float(np.mean(charges))


def cell_netlist(path):
    """Leaf cells of the configuration and the parents below the macro, in one file.

    Device lines are renamed from M to N, as signoff does, because ngspice takes
    OSDI devices only under N.
    """
    with open("signoff/gigainject.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    parts = []
    for cell in list(cells) + ["cp", "ring", "div16"]:
        with open(os.path.join("cells", cell + ".sp")) as handle:
            parts.append(re.sub(r"^M", "NM", handle.read(), flags=re.MULTILINE))
    with open(path, "w") as handle:
        handle.write("\n".join(parts))
    return path


def main():
    global PARENTS
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true",
                        help="phase-domain blocks from model/ in place of the cells, at tt")
    parser.add_argument("--netlist", help="every block but gigainject from this file, at tt")
    parser.add_argument("--cells", action="store_true",
                        help="the transistor cells of cells/, at tt, outside signoff")
    args = parser.parse_args()
    if args.cells:
        args.netlist = cell_netlist("build/loop_cells.sp")
    if args.behavioural or args.netlist:
        PARENTS = ("gigainject",)
        netlist = args.netlist or "model/behavioural.sp"
        folder = "build/loop_" + os.path.splitext(os.path.basename(netlist))[0]
        corner = spice.Corner(spice.typical_environment(folder, netlist))
    else:
        corner = spice.Corner()
    started = time.monotonic()
    lines = []

    def log(text):
        lines.append(text)
        print("# " + text, flush=True)

    vco_period = 1 / (DIVIDE * REF_HZ)
    code, free_hz = band_search(corner, log)
    log(f"band {code} chosen, free-running {free_hz / 1e9:.4f} GHz at vmid")

    # first guess from the local Kvco at vmid
    vmid = corner.vdd / 2
    kvco = (free_frequency(corner, log, code, vmid + KVCO_STEP) - free_hz) / KVCO_STEP
    vhold = float(np.clip(vmid + (DIVIDE * REF_HZ - free_hz) / kvco, 0.2, 0.5))
    log(f"local Kvco {kvco / 1e9:.3f} GHz/V, first guess {vhold * 1e3:.2f} mV")

    # Each probe first checks that the gated feedback edge sits on the reference
    # edge. A whole VCO period off is the divider's start; half a period is the
    # injection's second lock point. Either moves the reference and runs again.
    first_edge = 1.0e-9
    points = []
    shifts = 0
    for attempt in range(SECANT_LIMIT + ALIGN_LIMIT):
        t, ref_edges, fb_edges, current, seconds, steps = probe(
            corner, f"probe{attempt}", code, vhold, first_edge, PROBE_CYCLES, STEPS_PROBE)
        offset = phase_errors(ref_edges, fb_edges)[-1]
        if not np.isfinite(offset):
            raise spice.SimulationError("no feedback edge near the last reference edge")
        shift, wrong = alignment(offset, vco_period)
        if shift != 0:
            shifts += 1
            if shifts > ALIGN_LIMIT:
                raise spice.SimulationError("the feedback edge did not align")
            log(f"probe {attempt}: feedback minus reference {offset * 1e12:.1f} ps, moving the "
                f"reference {shift * 1e12:.1f} ps (second lock point {int(wrong)}) ({seconds:.0f} s, {steps} steps)")
            first_edge += shift
            continue
        charge = pump_charge_per_cycle(t, current, ref_edges, PROBE_AVERAGE)
        points.append((vhold, charge))
        log(f"probe {attempt}: vctrl {vhold * 1e3:.3f} mV, feedback minus reference {offset * 1e12:.2f} ps, "
            f"net charge {charge * 1e15:+.4f} fC a cycle ({seconds:.0f} s, {steps} steps)")
        if len(points) == 1:
            vnext = vhold + SECANT_START
        else:
            vnext = secant(points)
        if len(points) > 1 and abs(vnext - vhold) < SECANT_TOLERANCE:
            vhold = vnext
            break
        vhold = float(np.clip(vnext, 0.2, 0.5))
    else:
        raise spice.SimulationError("the equilibrium search did not converge")
    log(f"equilibrium vctrl {vhold * 1e3:.3f} mV")

    # closed loop
    cycles = HOLD_CYCLES + FREE_CYCLES
    signals = ["v(xgi.refg)", "v(xgi.fbg)", "v(vctrl)", "i(vsup)"] + [f"v(ph{k})" for k in range(8)]
    deck = loop_deck(corner, "lock", code, vhold, first_edge, cycles, STEPS_LOCK,
                     release_cycle=HOLD_CYCLES, step_cycle=HOLD_CYCLES, step=PHASE_ERROR, signals=signals)
    text, seconds = spice.run(corner, "lock", deck)
    steps = int(spice.value(text, "steps"))
    t, columns = measure.read_wrdata(corner.path("lock.txt"))
    ref_gated, fb_gated, vctrl, supply = columns[:4]
    phases = columns[4:]
    window_start = first_edge + (cycles - WINDOW - 1) * (1 / REF_HZ)
    figures = lock_figures(t, ref_gated, fb_gated, phases, vctrl, supply, corner.vdd, window_start)
    log(f"closed loop: {seconds:.0f} s, {steps} steps")
    log("VCO cycles per reference cycle, last eight: " + " ".join(str(c) for c in figures["counts"]))
    log("phase error per cycle, ps: " + " ".join(f"{e * 1e12:.2f}" for e in figures["errors"]))

    print(f"locked = {figures['locked']}")
    print(f"band = {code}")
    print(f"vctrl_eq_mv = {vhold * 1e3:.4f}")
    print(f"vctrl_drift_mv = {figures['drift'] * 1e3:.4f}")
    print(f"phase_error_ps = {np.nanmean(figures['errors']) * 1e12:.3f}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    print(f"lock_steps = {steps}")
    if figures["dj"] is None:
        log("a phase output missed or gained an edge in the window, so no deterministic jitter is given")
    elif abs(figures["drift"]) <= DRIFT_LIMIT:
        print(f"dj_pp_ps = {figures['dj'] * 1e12:.4f}")
    else:
        log(f"vctrl drifted {figures['drift'] * 1e3:.3f} mV over the window, "
            f"over the {DRIFT_LIMIT * 1e3:.2f} mV allowed, so no deterministic jitter is given")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
