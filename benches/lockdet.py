#!/usr/bin/env python3
"""Lock detector and window monitor on transistors: phase_ok against the feedback offset, vc_low and vc_high against vctrl."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))

VCO_PERIOD = 250e-12
REF_PERIOD = 4e-9
DELAY = VCO_PERIOD / 8
EDGE = 10e-12
SOURCE_OHMS = 200.0
FIRST_EDGE = 0.5e-9
SETTLE = 0.15e-9
LEAD_CYCLES = 1
CASE_CYCLES = 2
STEP = 2e-12
BURST = 3

# The decks stand still between the clock's active spans, so the step is held to
# STEP only inside spans that come back every reference period, and may grow to
# COARSE_STEP between them. Against STEP throughout, every decision and trip point
# at tt came out the same and no output edge moved by 0.001 ps.
COARSE_STEP = 20e-12
STEP_WINDOW = os.path.join(HERE, "step_window.va")
STEP_BOUND = os.path.join(HERE, "step_bound.va")
# from each reference edge: the clock bursts, the window and the gated edges
CASE_SPANS = ((-0.95e-9, 2.1e-9),)

# case name and feedback offset in VCO periods
CASES = [
    ("phase_ok_0", 0.0),
    ("phase_ok_p_t4", 0.25),
    ("phase_ok_m_t4", -0.25),
    ("phase_ok_p_t2", 0.5),
    ("phase_ok_m_t2", -0.5),
]

# Hold window inside a reference cycle, clear of every sampling edge.
HOLD_START = 0.3e-9
HOLD_END = 0.4e-9

# vmon taps in VDD, and the staircase of vctrl levels run through each of them
VMON_TAPS = {"low": 0.38, "high": 0.60}
VMON_SPAN = 30e-3
VMON_STEP = 2e-3
VMON_HOLD_CYCLES = 3
# decisions with vctrl nearer a tap than this are not judged
VMON_GUARD = 15e-3
VMON_OHMS = 1000.0
VMON_MAX_STEP = 2e-12
VMON_SUPPLY_RAMP = 100e-12
# vctrl moves to its next level this far into the cycle, in the precharge half
VMON_LEVEL_AT = 0.6
VMON_SAMPLE = (0.3, 0.95)
# from each clock edge: the comparators' evaluation, then the precharge and vctrl's move
VMON_SPANS = ((-0.05e-9, 0.5e-9), (REF_PERIOD / 2 - 0.05e-9, 0.65e-9))

# ramp name, tap, direction and the output that must change
VMON_RAMPS = (
    ("low_up", "low", +1, "vc_low"),
    ("low_down", "low", -1, "vc_low"),
    ("high_up", "high", +1, "vc_high"),
    ("high_down", "high", -1, "vc_high"),
)


def expected(offset, period=VCO_PERIOD):
    """phase_ok is due only while the feedback edge is within T/8 of the reference."""
    if not period > 0:
        raise ValueError("period must be positive")
    return int(abs(offset) < period / 8)


def held_level(t, v, start, stop, vdd):
    """Logic level held from start to stop; a level that moves or sits mid-rail raises."""
    t = measure.check_time(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise ValueError("waveform is garbled")
    if not vdd > 0 or not start < stop:
        raise ValueError("bad window or supply")
    inside = (t >= start) & (t <= stop)
    if t[0] > start or t[-1] < stop or np.count_nonzero(inside) < 2:
        raise ValueError("window is outside the record")
    low, high = v[inside].min(), v[inside].max()
    if high < 0.2 * vdd:
        return 0
    if low > 0.8 * vdd:
        return 1
    raise ValueError(f"no steady level: {low:.3f} to {high:.3f} V")


def wrong_count(decisions, expectations):
    if len(decisions) != len(expectations) or not decisions:
        raise ValueError("decisions and expectations do not pair up")
    for value in list(decisions) + list(expectations):
        if value not in (0, 1):
            raise ValueError(f"not a logic value: {value!r}")
    return sum(int(d != e) for d, e in zip(decisions, expectations))


def fine_spans(corner, first, spans, fine, start_up=None):
    """Netlist and control lines that hold the step to fine inside spans every reference period.

    spans are (offset from first, width) pairs. start_up, where given, holds the step
    to fine from zero to that time as well.
    """
    lines = []
    control = [f"pre_osdi {spice.compiled_osdi(corner, STEP_WINDOW)}"]
    for index, (offset, width) in enumerate(spans):
        if not 0 < width < REF_PERIOD:
            raise ValueError(f"span {index} is {width:g} s wide, not inside a reference period")
        lines.append(f"nspan{index} 0 span{index}")
        lines.append(f".model span{index} step_window fine={fine:g} period={REF_PERIOD:g} "
                     f"start={first + offset:.6e} width={width:.6e}")
    if start_up is not None:
        lines += ["nstart 0 start_up", f".model start_up step_bound fine={fine:g} until={start_up:.6e}"]
        control.append(f"pre_osdi {spice.compiled_osdi(corner, STEP_BOUND)}")
    return lines, control


def pulse_points(rises, width, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + width, vdd), (rise + width + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def clock_rises(offsets, stop):
    """Bursts of VCO-like clock around each selected edge, at that cycle's offset.

    Only a few cycles each side of the selected edge are driven, which keeps
    the run short and still shows the gate cutting one edge out of a clock.
    """
    rises = []
    for cycle, offset in enumerate(offsets):
        start = FIRST_EDGE + cycle * REF_PERIOD + offset * VCO_PERIOD
        rises += [start + k * VCO_PERIOD for k in range(-BURST, BURST + 1)]

    # where the phase jumps, drop an edge that would overlap the pulse before it
    kept = []
    for rise in rises:
        if 0 < rise < stop and (not kept or rise - kept[-1] > 0.9 * VCO_PERIOD):
            kept.append(rise)
    return kept


def window_rises(offsets):
    """Window around the selected edge, moving while ph0 and ph1 are both low."""
    return [FIRST_EDGE + cycle * REF_PERIOD + (offset - 3 / 16) * VCO_PERIOD
            for cycle, offset in enumerate(offsets)]


def case_deck(corner, name, offsets):
    vdd = corner.vdd
    cycles = len(offsets)
    stop = FIRST_EDGE + cycles * REF_PERIOD
    ref_rises = [FIRST_EDGE + k * REF_PERIOD for k in range(cycles)]
    sources = {
        "ref": pulse_points(ref_rises, VCO_PERIOD / 2, vdd),
        "refd": pulse_points([r + DELAY for r in ref_rises], VCO_PERIOD / 2, vdd),
        "fb": pulse_points(clock_rises(offsets, stop), VCO_PERIOD / 2, vdd),
        "fbd": pulse_points([r + DELAY for r in clock_rises(offsets, stop)], VCO_PERIOD / 2, vdd),
        "win": pulse_points(window_rises(offsets), VCO_PERIOD, vdd),
    }
    enables = {"ref": "vdd", "refd": "vdd", "fb": "win_drive", "fbd": "win_drive"}

    lines = [corner.preamble(f"* lockdet {name} at {corner.name}")]
    lines.append(".options method=trap")
    lines.append(f"vsup vdd 0 {vdd}")
    for net, wave in sources.items():
        lines.append(f"v{net} {net}_source 0 {wave}")
        lines.append(f"r{net} {net}_source {net}_drive {SOURCE_OHMS}")

    # tap buffer, flop-clock dummy and edge gate on each path, as in the macro
    for net, enable in enables.items():
        lines.append(f"xtap_{net} vdd 0 {net}_drive {net}_tap phase_buf")
        lines.append(f"xdummy_{net} vdd 0 {net}_tap 0 dummy_q_{net} dummy_qb_{net} tspc_dff")
        lines.append(f"xgate_{net} vdd 0 {net}_tap {enable} {net}_gated edge_gate")
    lines.append("xdut vdd 0 ref_gated fb_gated refd_gated fbd_gated phase_ok lockdet")
    lines.append(f"cload phase_ok 0 {1e-15:g}")

    # The operating point of the cross-coupled latches does not converge at ff
    # (-40 C), so we start from zero and let the lead cycle settle them.
    spans, control = fine_spans(corner, FIRST_EDGE, CASE_SPANS, STEP)
    if FIRST_EDGE + CASE_SPANS[0][0] > 0:
        raise ValueError("the first span does not cover the start from zero")
    lines += spans
    lines.append(f".tran {STEP:g} {stop:.6e} 0 {COARSE_STEP:g} uic")
    lines.append(".control")
    lines += control
    lines.append("run")
    lines.append(f"wrdata {name}.txt v(phase_ok) v(fb_gated) v(ref_gated)")
    lines.append(f"echo {spice.DONE_MARK}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_case(corner, name, offset):
    # Start from the opposite answer, so the flops must change state.
    lead = 0.5 if expected(offset * VCO_PERIOD) else 0.0
    offsets = [lead] * LEAD_CYCLES + [offset] * CASE_CYCLES
    spice.run(corner, name, case_deck(corner, name, offsets))
    t, (phase_ok, fb_gated, ref_gated) = measure.read_wrdata(corner.path(name + ".txt"))

    # the gated edges must be one a reference cycle, after the start from zero
    for label, wave in (("ref", ref_gated), ("fb", fb_gated)):
        edges = measure.crossings(t, wave, corner.vdd / 2, "rise")
        count = np.count_nonzero(edges > SETTLE)
        if count != len(offsets):
            raise spice.SimulationError(f"{name}: {count} gated {label} edges, not {len(offsets)}")

    last = FIRST_EDGE + (len(offsets) - 1) * REF_PERIOD
    return held_level(t, phase_ok, last + HOLD_START, last + REF_PERIOD - HOLD_END, corner.vdd)


def vmon_levels(vdd):
    """vctrl level of every reference cycle, with its ramp and the index of its step."""
    steps = int(round(2 * VMON_SPAN / VMON_STEP))
    levels = []
    for ramp, tap, direction, _ in VMON_RAMPS:
        # The run starts from zero, so the first decision is only the latches settling.
        if not levels:
            levels.append(("lead", None, VMON_TAPS[tap] * vdd - direction * VMON_SPAN))
        centre = VMON_TAPS[tap] * vdd
        start = centre - direction * VMON_SPAN
        levels += [(ramp, None, start)] * VMON_HOLD_CYCLES
        levels += [(ramp, k, start + direction * k * VMON_STEP) for k in range(steps + 1)]
    return levels


def vmon_expected(vctrl, vdd):
    """vc_low and vc_high due at a vctrl level, or None for one within the guard band."""
    due = {}
    for output, tap, below in (("vc_low", "low", True), ("vc_high", "high", False)):
        distance = vctrl - VMON_TAPS[tap] * vdd
        if abs(distance) < VMON_GUARD:
            due[output] = None
        else:
            due[output] = int((distance < 0) == below)
    return due


def trip_point(levels, decisions):
    """vctrl halfway between the two levels where a decision changes; exactly one change is allowed."""
    levels = np.asarray(levels, dtype=float)
    decisions = list(decisions)
    if levels.size != len(decisions) or levels.size < 2:
        raise ValueError("levels and decisions do not pair up")
    changes = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if len(changes) != 1:
        raise ValueError(f"the decision changes {len(changes)} times on one ramp, not once")
    k = changes[0]
    return float((levels[k - 1] + levels[k]) / 2)


def vmon_deck(corner, levels):
    vdd = corner.vdd
    stop = FIRST_EDGE + len(levels) * REF_PERIOD
    rises = [FIRST_EDGE + k * REF_PERIOD for k in range(len(levels))]
    points = [(0.0, levels[0][2])]
    for k in range(1, len(levels)):
        change = rises[k - 1] + VMON_LEVEL_AT * REF_PERIOD
        points += [(change, levels[k - 1][2]), (change + EDGE, levels[k][2])]
    vctrl = "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"

    lines = [corner.preamble(f"* vmon thresholds at {corner.name}")]
    lines.append(".options method=trap")
    # With the supply stepped at zero the run stopped at 10 ps at ff (timestep too small
    # on ref), so it ramps up ahead of the first clock edge.
    lines.append(f"vsup vdd 0 pwl(0 0 {VMON_SUPPLY_RAMP:g} {vdd})")
    lines.append(f"vref ref_source 0 {pulse_points(rises, REF_PERIOD / 2, vdd)}")
    lines.append(f"rref ref_source ref {SOURCE_OHMS}")
    spice.driven(lines, "vctrl", vctrl, VMON_OHMS)
    lines.append("xdut vdd 0 ref vctrl vc_low vc_high vmon")
    lines.append(f"cload_low vc_low 0 {1e-15:g}")
    lines.append(f"cload_high vc_high 0 {1e-15:g}")

    # uic for the same reason as the lockdet cases: the latches have no operating point at ff
    spans, control = fine_spans(corner, FIRST_EDGE, VMON_SPANS, VMON_MAX_STEP, FIRST_EDGE + VMON_SPANS[0][0])
    lines += spans
    lines.append(f".tran {VMON_MAX_STEP:g} {stop:.6e} 0 {COARSE_STEP:g} uic")
    lines.append(".control")
    lines += control
    lines.append("run")
    lines.append("wrdata vmon.txt v(vc_low) v(vc_high) v(vctrl)")
    lines.append(f"echo {spice.DONE_MARK}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", rises


def run_vmon(corner):
    vdd = corner.vdd
    levels = vmon_levels(vdd)
    deck, rises = vmon_deck(corner, levels)
    spice.run(corner, "vmon", deck)
    t, (vc_low, vc_high, vctrl) = measure.read_wrdata(corner.path("vmon.txt"))
    outputs = {"vc_low": vc_low, "vc_high": vc_high}

    figures = {}
    decided = {name: [] for name in outputs}
    wrong = judged = 0
    for rise, (ramp, k, level) in zip(rises, levels):
        # the level the comparators saw, after the source resistance
        seen = float(np.interp(rise, t, vctrl))
        if abs(seen - level) > VMON_STEP / 4:
            raise ValueError(f"vctrl at {seen * 1e3:.2f} mV, not at its level of {level * 1e3:.2f} mV")
        if ramp == "lead":
            continue
        due = vmon_expected(level, vdd)
        for name, wave in outputs.items():
            start, stop = (rise + fraction * REF_PERIOD for fraction in VMON_SAMPLE)
            decision = held_level(t, wave, start, stop, vdd)
            decided[name].append((ramp, k, level, decision))
            if due[name] is not None:
                judged += 1
                wrong += int(decision != due[name])

    for ramp, tap, _, output in VMON_RAMPS:
        steps = [(level, decision) for name, k, level, decision in decided[output] if name == ramp and k is not None]
        trip = trip_point([level for level, _ in steps], [decision for _, decision in steps])
        figures[f"vmon_trip_{ramp}_vdd"] = trip / vdd
        figures[f"vmon_trip_{ramp}_mv"] = (trip - VMON_TAPS[tap] * vdd) * 1e3
    figures["vmon_cases"] = judged
    figures["vmon_wrong"] = wrong
    return figures


def main():
    corner = spice.Corner()
    decisions, expectations = [], []
    for name, offset in CASES:
        decision = run_case(corner, name, offset)
        decisions.append(decision)
        expectations.append(expected(offset * VCO_PERIOD))
        print(f"{name} = {decision}")
    print(f"lockdet_cases = {len(CASES)}")
    print(f"lockdet_wrong = {wrong_count(decisions, expectations)}")

    figures = run_vmon(corner)
    for name, number in figures.items():
        print(f"{name} = {number:.4g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"lockdet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
