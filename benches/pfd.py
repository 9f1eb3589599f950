#!/usr/bin/env python3
"""Injector timing and the PFD into the pump and filter, at the bands that serve 3.2, 4.0 and 4.8 GHz."""

import concurrent.futures
import os
import re
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402

# The bands come from a parabola through the ring's period at three anchor bands,
# which span the plan's bands at every corner (band 3 at ss to band 30 at ff). A line
# through two of them picked a band one off at tt.
TARGETS_HZ = (3.2e9, 4.0e9, 4.8e9)
ANCHORS = (4, 16, 30)
ANCHOR_STOP = 2.0e-9
ANCHOR_STEP = 2e-12
START_BAND = ANCHORS[1]
START_STOP = 10e-12
BAND_BITS = 5
DIVIDE = 16
PHASES = 8
# Decks that need no result of each other run two at a time, each band and each PFD
# deck in a folder of its own.
WORKERS = 2

REF_EDGE = 20e-12
SOURCE_OHMS = 200.0
CONTROL_OHMS = 1000.0
LANE_LOAD = 10e-15

# With the divider and the start-up holds in the deck, gmin and source stepping both
# failed at tt under the usual 10 Gohm shunt. The loop bench's 1 Gohm serves.
INJECTOR_SOLVER = ".options noopiter rshunt=1e9"

# run plan
STEP = 1e-12
RING_RELEASE = 40e-12
FREE_STOP = 3.1e-9
RING_SETTLED = 0.7e-9
FREE_MARGIN = 0.5
PULSE_TARGET = 1.9e-9
OFFSET = 6e-12
# The bench's band decks take a 2 ps cap up to 1.4 ns, before anything is read from
# them, and the first free run stops 0.6 ns after PULSE_TARGET, where refc and refd
# have risen. That cut the five decks of a band by about a fifth. Against the 1 ps
# decks to 3.1 ns at tt, x_null moved by at most 0.002 ps, the null gap and static
# offset by 0.005 ps, beta and the pulse not at all, and f_ring by 0.016% of its
# target. At ss and ff the null gap moved by 0.014 and 0.029 ps, under a tenth of
# the static offset's margin to its 3.5 ps budget.
LEAD_IN = (2e-12, 1.4e-9)
FREE_RUN_STOP = 2.5e-9
LEAD_IN_CLEAR = 0.2e-9
STEP_AFTER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "step_after.va")
# The replica line's first edge from its DC state made a wider pulse than the later
# edges (27.5 against 15.7 ps at ss, band 4), so a priming edge with inj_en low comes
# first, and its fall lies half a reference period before the measured edge where
# the run allows.
PRIME_RISE = 0.1e-9
PRIME_FALL = 0.35e-9
ENABLE_AFTER = 0.2e-9
PROBES = ("v(ph0)", "v(ph4)", "v(pulse)", "v(refc)", "v(xinj.refcn)", "v(refd)", "v(xinj.refdn)",
          "v(tap0)", "v(tap_refc)")

# PFD section: the detector, pump and filter with the macro's taps, gates and loads
PFD_REF_HZ = 250e6
PFD_VCO_HZ = 4e9
PFD_FIRST_EDGE = 0.8e-9
# The default charge tolerance of 10 fC is far above the charge on these nodes, so
# the step never shrank through the 2 ps edges of the tap buffers and edge gates.
# At the 10 ps cap that ended in "timestep too small" at the first edge.
PFD_OPTIONS = ".options chgtol=1e-18"
# The PFD deck's operating point at ss fails under one shunt or the other as cells
# change (10 Gohm with 8:6-fin tap inputs, 1 Gohm with 4:3), with "trouble with node
# xbias.enb". A deck whose search fails runs again under the band deck's 1 Gohm,
# whose 0.35 nA out of the held vctrl moved the charge zero by about 0.014 ps. The
# pfd_mc bench's 8-cycle deck at ss (band 5) read its tap zero 0.11 ps higher under
# 1 Gohm than under 10 Gohm, the latter found by Newton from a nodeset.
PFD_SOLVER_AGAIN = INJECTOR_SOLVER
PFD_MAX_STEP = 10e-12
SOURCE_EDGE = 20e-12
# The first two cycles settle the detector out of its DC state. Zero offset comes
# again at the end, so a drift over the run shows against the third cycle.
PFD_OFFSETS = (0, 0, 0, 1, -1, 2, -2, 5, -5, 10, -10, 20, -20, 0)
PFD_SETTLE = 2
# The bands at 3.2 and 4.8 GHz take the offsets near zero only, which give the
# charge gain through zero; the band at 4.0 GHz takes the whole plan.
PFD_SHORT_OFFSETS = (0, 0, 0, 1, -1, 2, -2, 5, -5, 0)
FULL_PLAN_HZ = 4.0e9
LINE_SPAN = 5e-12
PFD_PROBES = ("v(refc)", "v(refcn)", "v(rph0)", "v(rph4)", "v(tapc)", "v(tap0)", "v(up)", "v(dn)",
              "i(vhold)")


def band_bits(code):
    if not 0 <= code < 2 ** BAND_BITS:
        raise ValueError(f"band code {code} out of range")
    return [(code >> bit) & 1 for bit in range(BAND_BITS)]


def deck(corner, code, inject, ref_edge, fref, stop, step=STEP, prime=True, lead_in=None):
    """One band deck; lead_in, as (cap, until), caps the step at cap instead of step up to until."""
    vdd = corner.vdd
    bits = band_bits(code)
    period = 1 / fref
    lines = [corner.preamble(f"* injector at {corner.name}, band {code}", parents=("ring", "lanes", "div16"))]
    lines.append(".options method=trap")
    lines.append(INJECTOR_SOLVER)
    lines.append(f"vsup vdd 0 {vdd}")
    lines.append("xbias vdd 0 vdd nbias pbias vmid bias")
    lines.append(f"vvctrl vctrl 0 {vdd / 2}")
    for bit in range(BAND_BITS):
        lines.append(f"vb{bit} b{bit}_source 0 {vdd * bits[bit]}")
        lines.append(f"rb{bit} b{bit}_source b{bit} {CONTROL_OHMS}")
    if prime:
        fall = max(PRIME_FALL, ref_edge - period / 2)
        enable = fall + ENABLE_AFTER
        if ref_edge < enable + REF_EDGE:
            raise ValueError(f"reference edge at {ref_edge:.3e} s leaves no room for the priming edge")
        enable_wave = f"pwl(0 0 {enable:.6e} 0 {enable + REF_EDGE:.6e} {vdd})" if inject else "0"
        reference = reference_pwl(vdd, ref_edge, period, fall)
    else:
        enable_wave = vdd if inject else 0
        reference = (f"pulse(0 {vdd} {ref_edge:.6e} {REF_EDGE} {REF_EDGE}"
                     f" {period / 2 - REF_EDGE:.6e} {period:.6e})")
    lines.append(f"vinj inj_en_source 0 {enable_wave}")
    lines.append(f"rinj inj_en_source inj_en {CONTROL_OHMS}")
    lines.append(f"vref ref_source 0 {reference}")
    lines.append(f"rref ref_source ref {SOURCE_OHMS}")
    lines.append("xinj vdd 0 ref inj_en vctrl nbias b0 b1 b2 b3 b4 pulse refc refd injector")

    # The macro's ring starts from its start-up hold. With the hold off at the
    # operating point the ring sits at mid-rail, and at ss neither gmin nor source
    # stepping found that point.
    release = f"pwl(0 0 {0.75 * RING_RELEASE:.3e} 0 {RING_RELEASE:.3e} {vdd})"
    spice.driven(lines, "ring_en", release, CONTROL_OHMS)
    lines.append("xring vdd 0 ring_en 0 vctrl nbias b0 b1 b2 b3 b4 pulse"
                 f" {' '.join(f'ph{phase}' for phase in range(PHASES))} {spice.FRONTS} ring")

    # lane buffers and tap buffers
    lines.append(f"xlanes vdd 0 {spice.FRONTS}"
                 f" {' '.join(f'lane{phase}' for phase in range(PHASES))} lanes")
    for phase in range(PHASES):
        lines.append(f"clane{phase} lane{phase} 0 {LANE_LOAD}")
        lines.append(f"xtap{phase} vdd 0 ph{phase} tap{phase} phase_buf")
    for name in ("refc", "refd"):
        lines.append(f"xtap_{name} vdd 0 {name} tap_{name} phase_buf")

    # tap loads as in the macro: the divider, the edge gates and the dummy flops
    lines.append("xdiv vdd 0 tap0 tap1 ring_en win div_out state0 state1 state2 state3 div16")
    lines.append("xgate_fb vdd 0 tap0 win fbg edge_gate")
    lines.append("xgate_fbd vdd 0 tap1 win fbdg edge_gate")
    lines.append("xgate_ref vdd 0 tap_refc vdd refg edge_gate")
    lines.append("xgate_refd vdd 0 tap_refd vdd refdg edge_gate")
    for name in ("1", "_refc", "_refd"):
        lines.append(f"xdummy_ff{name} vdd 0 tap{name} 0 dummy_q{name} dummy_qb{name} tspc_dff")
    for phase in range(2, PHASES):
        lines.append(f"xdummy_load{phase} vdd 0 tap{phase} tap_load")

    control = [".control", "run", f"wrdata waves.txt {' '.join(PROBES)}"]
    if lead_in is None:
        lines.append(f".tran {step:.3e} {stop:.4e} 0 {step:.3e}")
    else:
        cap, until = lead_in
        if ref_edge - until < LEAD_IN_CLEAR:
            raise ValueError(f"reference edge at {ref_edge:.3e} s falls inside the lead-in to {until:.3e} s")
        lines.append("nfine 0 fine_step")
        lines.append(f".model fine_step step_after fine={step:.3e} start={until:.6e}")
        lines.append(f".tran {step:.3e} {stop:.4e} 0 {cap:.3e}")
        control.insert(1, f"pre_osdi {step_after_osdi(corner)}")
    lines += control
    lines.append(f"echo {spice.DONE_MARK}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def reference_pwl(vdd, edge, period, prime_fall):
    """Priming pulse from PRIME_RISE to prime_fall, then the measured edge, high for half a period."""
    if not PRIME_RISE + REF_EDGE < prime_fall < edge - REF_EDGE:
        raise ValueError("the priming pulse does not fit before the measured edge")
    points = [(0.0, 0.0), (PRIME_RISE, 0.0), (PRIME_RISE + REF_EDGE, vdd), (prime_fall, vdd),
              (prime_fall + REF_EDGE, 0.0), (edge, 0.0), (edge + REF_EDGE, vdd),
              (edge + period / 2, vdd), (edge + period / 2 + REF_EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def simulate(corner, name, code, inject, ref_edge, fref, stop, step=STEP, edit=None, run_deck=spice.run, prime=True,
             lead_in=None):
    """One band deck; edit, where given, changes the deck text before the run."""
    text = deck(corner, code, inject, ref_edge, fref, stop, step, prime, lead_in)
    if edit is not None:
        text = edit(text)
    run_deck(corner, name, text)
    target = corner.path(name + ".txt")
    os.replace(corner.path("waves.txt"), target)
    t, (ph0, ph4, pulse, refc, refcn, refd, refdn, tap0, tap_refc) = measure.read_wrdata(target)
    return {"t": t, "ring": ph0 - ph4, "pulse": pulse, "refc": refc - refcn, "refd": refd - refdn,
            "tap0": tap0, "tap_refc": tap_refc}


def differential_pwl(vdd, edges, width, inverted=False):
    """Ramp up at each edge and down width later; inverted gives the complement."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for edge in edges:
        points += [(edge, low), (edge + SOURCE_EDGE, high),
                   (edge + width, high), (edge + width + SOURCE_EDGE, low)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def ring_source(lines, side, positive, negative, vdd, edges, width):
    """Two ring stages from a bench ramp, loaded like ring stage 0 by the next stage.

    The output pair carries two lane buffers with their 10 fF, each reading the pair
    in its own order, and an idle start-up hold on each side, and a tap buffer with a
    tap load on the negative side, as rph4 does.
    """
    bits = " ".join(f"sb{bit}" for bit in range(BAND_BITS))
    spice.driven(lines, f"{side}a_p", differential_pwl(vdd, edges, width), SOURCE_OHMS)
    spice.driven(lines, f"{side}a_n", differential_pwl(vdd, edges, width, inverted=True), SOURCE_OHMS)
    lines.append(f"x{side}a vdd 0 {side}a_p {side}a_n {side}b_p {side}b_n svctrl snbias {bits} 0 ring_stage")
    lines.append(f"x{side}b vdd 0 {side}b_p {side}b_n {positive} {negative} svctrl snbias {bits} 0 ring_stage")
    lines.append(f"x{side}c vdd 0 {positive} {negative} {side}c_p {side}c_n svctrl snbias {bits} 0 ring_stage")
    for node, other in ((positive, negative), (negative, positive)):
        lines.append(f"xlane_{node} vdd 0 {node} {other} lane_{node} lane_buf")
        lines.append(f"clane_{node} lane_{node} 0 {LANE_LOAD}")
        lines.append(f"xhold_{node} vdd vdd {node} ring_start")
    lines.append(f"xtap_{negative} vdd 0 {negative} tap_{negative} phase_buf")
    lines.append(f"xload_{negative} vdd 0 tap_{negative} tap_load")


def run_pfd_deck(corner, name, text):
    """Run a PFD deck, and once more under the second shunt where its operating point fails."""
    try:
        return spice.run(corner, name, text)
    except spice.SimulationError as error:
        if not spice.operating_point_failed(error):
            raise
        print(f"note: {name}: no operating point under {spice.SOLVER_OPTIONS!r}, run again under "
              f"{PFD_SOLVER_AGAIN!r}", flush=True)
    if spice.SOLVER_OPTIONS not in text.splitlines():
        raise ValueError(f"the PFD deck has no line {spice.SOLVER_OPTIONS!r}")
    return spice.run(corner, name, text.replace(spice.SOLVER_OPTIONS, PFD_SOLVER_AGAIN, 1))


def pfd_deck(corner, code, vhold, ref_edges, fb_edges, stop, vco_hz=PFD_VCO_HZ):
    """PFD into pump and filter, vctrl held, driven from the macro's taps and gates."""
    vdd = corner.vdd
    lines = [corner.preamble(f"* PFD, pump and filter at {corner.name}, source band {code}",
                             parents=("cp", "div16"))]
    lines += [".options method=trap", spice.SOLVER_OPTIONS, PFD_OPTIONS, f"vsup vdd 0 {vdd}"]

    # bias, pump and filter, vctrl held
    lines.append("xbias vdd 0 vdd nbias pbias vmid bias")
    lines.append("vpreset preset 0 0")
    lines.append("xpresetb vdd 0 preset presetb ctl_inv")
    lines.append("xcp vdd 0 up dn presetb vctrl nbias pbias cp")
    lines.append("xlpf 0 vctrl vmid preset presetb lpf")
    lines.append(f"vhold hold 0 {vhold:.6f}")
    lines.append("rhold hold vctrl 1m")

    # detector with the lock detector on its inputs
    # refd and fbd rise T/8 after the edges the PFD sees, so holding them low leaves
    # both lockdet masters transparent, as they are at those edges.
    lines.append("xpfd vdd 0 refg fbg up dn pfd")
    lines.append("xlockdet vdd 0 refg fbg 0 0 phase_ok lockdet")

    # edge gates, tap buffers and what else the taps drive
    spice.driven(lines, "win", vdd, CONTROL_OHMS)
    lines.append("xgate_ref vdd 0 tapc vdd refg edge_gate")
    lines.append("xgate_fb vdd 0 tap0 win fbg edge_gate")
    lines.append("xtapc vdd 0 refc tapc phase_buf")
    lines.append("xtap0 vdd 0 rph0 tap0 phase_buf")
    lines.append("xdummy_ff_c vdd 0 tapc 0 dummy_qc dummy_qbc tspc_dff")
    # The divider is parked at count 0 so that tap0 meets the same divider state at
    # every edge. Counting one edge a cycle moved tap0 by up to 0.12 ps between cycles.
    # Its window clock belongs to tap1, which this deck leaves out.
    lines.append("xdiv vdd 0 tap0 0 0 div_win div_out state0 state1 state2 state3 div16")

    # Ring-like edges on a bias and vctrl of their own, so that the sources put no
    # charge into the held vctrl or the pump's nbias. The bench capacitor keeps the
    # two sources from pulling each other through the shared footer bias.
    lines.append("xsbias vdd 0 vdd snbias spbias svmid bias")
    lines.append("csnbias snbias 0 10p")
    lines.append(f"vsvctrl svctrl 0 {vhold:.6f}")
    for bit, level in enumerate(band_bits(code)):
        spice.driven(lines, f"sb{bit}", vdd * level, CONTROL_OHMS)
    ring_source(lines, "r", "refc", "refcn", vdd, ref_edges, 0.5 / PFD_REF_HZ)
    ring_source(lines, "f", "rph0", "rph4", vdd, fb_edges, 0.5 / vco_hz)

    # Without a set state the operating point leaves a PFD latch at mid-rail or dn on.
    # The levels stay a tenth off the rails, where a latch device would have drain on
    # source and gmin stepping meets a singular matrix.
    low, high = 0.1 * vdd, 0.9 * vdd
    lines.append(f".ic v(xpfd.qu)={low:.4f} v(xpfd.qbu)={high:.4f} v(xpfd.qd)={low:.4f} v(xpfd.qbd)={high:.4f}")
    lines.append(f".tran 1e-12 {stop:.6e} 0 {PFD_MAX_STEP:.3e}")
    lines.append(".control")
    lines.append("run")
    lines.append("let steps = length(time)")
    lines.append("echo \"steps = $&steps\"")
    lines.append(f"wrdata pfd_waves.txt {' '.join(PFD_PROBES)}")
    lines.append(f"echo {spice.DONE_MARK}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def step_after_osdi(corner):
    """The step-bound element compiled into the corner's folder."""
    return spice.compiled_osdi(corner, STEP_AFTER)


# analysis

def pulse_timing(t, v, level, start):
    """Centre and width of the first pulse that rises after start."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises >= start]
    if rises.size == 0:
        raise ValueError("no pulse after the start time")
    falls = measure.crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError("the pulse does not end")
    return (rises[0] + falls[0]) / 2, falls[0] - rises[0]


def all_crossings(t, v):
    """Zero crossings of a differential signal in both directions, in time order."""
    return np.sort(np.concatenate((measure.crossings(t, v, 0.0, "rise"),
                                   measure.crossings(t, v, 0.0, "fall"))))


def nearest(edges, time):
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no edges")
    return edges[np.argmin(np.abs(edges - time))]


def phase_shift(free_edges, shifted_edges, after, before, period):
    """Lasting time shift of the edges after a given time, each against the nearest free edge.

    The ring's amplitude takes a few cycles to recover from the pulse, so only the
    later half of the edges is averaged.
    """
    free_edges = np.asarray(free_edges, dtype=float)
    shifted = np.asarray(shifted_edges, dtype=float)
    shifted = shifted[(shifted >= after) & (shifted < before)]
    if shifted.size < 2 or free_edges.size == 0:
        raise ValueError("too few edges after the pulse")
    shifts = np.array([edge - nearest(free_edges, edge) for edge in shifted])
    if np.any(np.abs(shifts) > period / 8):
        raise ValueError("shift is too large to pair the edges")
    settled = shifts[shifts.size // 2:]
    if np.ptp(settled) > 0.01 * period:
        raise ValueError("the shift is not steady after the pulse")
    return settled.mean()


def fit_injection(offsets, shifts):
    """Injection strength and null shift from shift = delta - beta * offset."""
    offsets = np.asarray(offsets, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if offsets.size < 2 or offsets.shape != shifts.shape:
        raise ValueError("need at least two offsets with a shift each")
    if np.ptp(offsets) < 1e-12:
        raise ValueError("offsets are too close to fit")
    slope, intercept = np.polyfit(offsets, shifts, 1)
    return -slope, intercept


def zero_offset(offsets, differences):
    """Offset at which a difference that is linear in it passes through zero."""
    falling, intercept = fit_injection(offsets, differences)
    if falling == 0:
        raise ValueError("the difference does not change with the offset")
    return intercept / falling


def zero_from(offset, value, falling):
    """Offset where a quantity that falls with the offset at the given rate reaches zero."""
    if falling == 0:
        raise ValueError("the slope is zero")
    return offset + value / falling


def null_offset(beta, delta):
    if not beta > 0:
        raise ValueError("injection strength is not positive")
    return delta / beta


def largest_magnitude(values):
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def first_after(edges, time):
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > time]
    if edges.size == 0:
        raise ValueError("no edge after the given time")
    return edges[0]


def pair_edges(ref_edges, fb_edges, period):
    """Feedback edge minus reference edge, one pair a reference cycle."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size != ref_edges.size:
        raise ValueError(f"{ref_edges.size} reference edges against {fb_edges.size} feedback edges")
    offsets = fb_edges - ref_edges
    if np.any(np.abs(offsets) > period / 4):
        raise ValueError("an edge pair is more than a quarter period apart")
    return offsets


def cycle_windows(ref_edges, period):
    """One reference period a cycle, starting an eighth of a period before its edge."""
    starts = np.asarray(ref_edges, dtype=float) - period / 8
    return [(start, start + period) for start in starts]


def pulse_widths(t, v, level, windows):
    """Width of the single pulse above level inside each window."""
    widths = []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        rises = measure.crossings(t[inside], v[inside], level, "rise")
        falls = measure.crossings(t[inside], v[inside], level, "fall")
        if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
            raise ValueError(f"expected one pulse between {start:.4e} and {stop:.4e} s")
        widths.append(falls[0] - rises[0])
    return np.array(widths)


def charge_line(offsets, charges, span=LINE_SPAN):
    """Zero-charge offset and slope of the charge near it.

    The slope and the zero come from a straight line through the points within span
    of the first estimate, which is where the charge first changes sign.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 3 or offsets.shape != charges.shape:
        raise ValueError("need at least three offsets with a charge each")
    order = np.argsort(offsets)
    x, q = offsets[order], charges[order]
    change = np.nonzero(np.sign(q[:-1]) != np.sign(q[1:]))[0]
    if change.size == 0:
        raise ValueError("the net charge does not change sign over the offsets")
    k = change[0]
    guess = x[k] - q[k] * (x[k + 1] - x[k]) / (q[k + 1] - q[k])
    near = np.abs(x - guess) <= span
    if np.count_nonzero(near) < 3 or np.ptp(x[near]) < 1e-12:
        raise ValueError("too few offsets near the zero of the net charge")
    slope, intercept = np.polyfit(x[near], q[near], 1)
    if not slope > 0:
        raise ValueError("the net charge does not rise with the feedback delay")
    return -intercept / slope, slope


def gain_error_pct(slope, icp):
    """Charge gain against Icp, in percent; a dead zone reads far below zero."""
    if not icp > 0:
        raise ValueError("pump current must be positive")
    return (slope / icp - 1) * 100


def worst_charge_error_pct(offsets, charges, zero, icp, floor=2e-12):
    """Largest departure of a point's charge from Icp times its distance to the zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if not icp > 0:
        raise ValueError("pump current must be positive")
    distance = offsets - zero
    used = np.abs(distance) >= floor
    if not np.any(used):
        raise ValueError("no offset far enough from the zero")
    errors = (charges[used] / (icp * distance[used]) - 1) * 100
    return largest_magnitude(errors)


def pump_current(corner, vhold):
    """Mean of the up and down currents at vhold, from the pump bench's DC sweep."""
    spice.run(corner, "pump_dc", pump.dc_deck(corner))
    sweep, (iout_up, _, _) = measure.read_wrdata(corner.path("up.txt"))
    sweep_dn, (iout_dn,) = measure.read_wrdata(corner.path("dn.txt"))
    if sweep.shape != sweep_dn.shape or not np.allclose(sweep, sweep_dn):
        raise ValueError("pump sweeps do not line up")
    up = float(np.interp(vhold, sweep, iout_up))
    down = float(-np.interp(vhold, sweep, iout_dn))
    if not (up > 0 and down > 0):
        raise ValueError("a pump current is not positive")
    return up, down


def period_line(frequencies):
    """Slope and intercept of a line through the ring's period against band."""
    codes = np.array(sorted(frequencies), dtype=float)
    if codes.size < 2:
        raise ValueError("need ring frequencies at two bands")
    periods = np.array([1 / frequencies[int(code)] for code in codes])
    slope, intercept = np.polyfit(codes, periods, 1)
    if not slope > 0:
        raise ValueError("the ring does not slow down with the band")
    return slope, intercept


def source_band(frequencies, target):
    """Band whose ring runs nearest the target, from a line through period against band."""
    slope, intercept = period_line(frequencies)
    return int(np.clip(np.rint((1 / target - intercept) / slope), 0, 2 ** BAND_BITS - 1))


def measure_pfd(corner, code, plan=PFD_OFFSETS, vco_hz=PFD_VCO_HZ, name="pfd", pump=None):
    """Net charge against the offset of the plan (ps) with the source band's edges.

    pump, where given, takes the place of pump_current as a function of vhold.
    """
    pump = pump or (lambda vhold: pump_current(corner, vhold))
    vdd = corner.vdd
    vhold = vdd / 2
    period = 1 / PFD_REF_HZ
    ref_edges = PFD_FIRST_EDGE + period * np.arange(len(plan))
    fb_edges = ref_edges + np.array(plan) * 1e-12
    stop = ref_edges[-1] + period
    text, seconds = run_pfd_deck(corner, name, pfd_deck(corner, code, vhold, ref_edges, fb_edges, stop, vco_hz))
    t, (refc, refcn, rph0, rph4, tapc, tap0, up, dn, hold) = measure.read_wrdata(corner.path("pfd_waves.txt"))

    # offsets at the tap-buffer inputs and outputs, charge into the held vctrl
    ref_seen = measure.crossings(t, refc - refcn, 0.0, "rise")
    offsets = pair_edges(ref_seen, measure.crossings(t, rph0 - rph4, 0.0, "rise"), period)
    tap_offsets = pair_edges(measure.crossings(t, tapc, vdd / 2, "rise"),
                             measure.crossings(t, tap0, vdd / 2, "rise"), period)
    windows = cycle_windows(ref_seen, period)
    charges = np.array([measure.charge(t, hold, start, end) for start, end in windows])
    up_widths = pulse_widths(t, up, vdd / 2, windows)
    dn_widths = pulse_widths(t, dn, vdd / 2, windows)
    with open(corner.path(f"{name}_charge.csv"), "w") as handle:
        handle.write("# net pump charge a reference cycle against fb - ref at the tap-buffer inputs\n")
        handle.write("offset_ps,tap_offset_ps,charge_fc,up_ps,dn_ps\n")
        for k in range(len(plan)):
            handle.write(f"{offsets[k] * 1e12:.4f},{tap_offsets[k] * 1e12:.4f},{charges[k] * 1e15:.5f},"
                         f"{up_widths[k] * 1e12:.3f},{dn_widths[k] * 1e12:.3f}\n")

    # the cycles that settle the detector are left out
    used = slice(PFD_SETTLE, None)
    zero, slope = charge_line(offsets[used], charges[used])
    tap_zero, _ = charge_line(tap_offsets[used], charges[used])
    icp_up, icp_dn = pump(vhold)
    icp = (icp_up + icp_dn) / 2
    at_zero = [k for k in range(PFD_SETTLE, len(plan)) if plan[k] == 0]
    if len(at_zero) < 2:
        raise ValueError("the offset plan needs zero offset twice after the settling cycles")
    return {
        "pfd_source_band": code,
        "pfd_vctrl_mv": vhold * 1e3,
        "up_width_ps": float(np.mean(up_widths[at_zero])) * 1e12,
        "dn_width_ps": float(np.mean(dn_widths[at_zero])) * 1e12,
        "icp_ua": icp * 1e6,
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
        "charge_gain_ua": slope * 1e6,
        "charge_gain_err_pct": gain_error_pct(slope, icp),
        "charge_worst_err_pct": worst_charge_error_pct(offsets[used], charges[used], zero, icp),
        "charge_at_zero_fc": float(np.mean(charges[at_zero])) * 1e15,
        "charge_drift_fc": (charges[at_zero[-1]] - charges[at_zero[0]]) * 1e15,
        "pfd_offset_ps": zero * 1e12,
        "pfd_offset_tap_ps": tap_zero * 1e12,
        "static_err_ps": abs(zero) * 1e12,
        "pfd_steps": spice.value(text, "steps"),
        "pfd_minutes": seconds / 60,
    }


def injected_timing(wave, edge, fref, free_edges, period, half):
    """Pulse, lasting shift and tap gap of one injected run against the free ring's crossings."""
    t = wave["t"]
    centre, width = pulse_timing(t, wave["pulse"], half, edge)
    ring_edges = all_crossings(t, wave["ring"])
    # The falling reference edge also kicks nbias, so the shift is read before it.
    shift = phase_shift(free_edges, ring_edges, centre + width + period / 2, edge + 0.5 / fref, period)

    # Before the reference edge the ring should repeat the free run.
    before = ring_edges[ring_edges < edge]
    if before.size == 0:
        raise ValueError("no ring crossing before the reference edge")
    drift = max(abs(crossing - nearest(free_edges, crossing)) for crossing in before)

    # what the PFD compares: ph0 and refc after their tap buffers
    tap_refc = nearest(measure.crossings(t, wave["tap_refc"], half, "rise"), centre)
    tap_ring = nearest(measure.crossings(t, wave["tap0"], half, "rise"), tap_refc)
    return {
        "lead": centre - edge,
        "width": width,
        "offset": nearest(free_edges, centre) - centre,
        "shift": shift,
        "gap": tap_ring - tap_refc,
        "refc_on": nearest(measure.crossings(t, wave["refc"], 0.0, "rise"), centre) - centre,
        "drift": drift,
    }


def injection_runs(corner, name, code, target, lead, fref, stop, free_edges, period,
                   offsets=(OFFSET, -OFFSET), track_lead=True, run=None):
    """Injected runs with the pulse centre placed offsets before the target crossing.

    The edge of each run is placed from the pulse lead given, or with track_lead from
    the lead the run before measured. run(corner, name, code, inject, edge, fref, stop)
    gives the waves, so a bench can change the deck or its step.
    """
    run = run or simulate
    runs = []
    for index, wanted in enumerate(offsets):
        edge = target - wanted - lead
        wave = run(corner, f"{name}_{index}", code, True, edge, fref, stop)
        runs.append(injected_timing(wave, edge, fref, free_edges, period, corner.vdd / 2))
        if track_lead:
            lead = runs[-1]["lead"]
    return runs


def measure_band(corner, code, run_deck=spice.run, lead_in=None, free_stop=FREE_STOP, null=True):
    """Ring frequency, injection strength, null and reference timing at one band.

    lead_in goes to every deck. free_stop ends the first free run, which needs the
    ring's crossing nearest PULSE_TARGET and refc's and refd's first rise after it.
    Without null the run at the line's null is left out, and with it x_null and the
    null gap.
    """
    tag = f"b{code}"

    # free run, injection off
    def band_run(corner, name, code, inject, edge, fref, stop):
        return simulate(corner, name, code, inject, edge, fref, stop, run_deck=run_deck, lead_in=lead_in)

    free = band_run(corner, f"free_{tag}", code, False, PULSE_TARGET, 250e6, free_stop)
    t = free["t"]
    window = t >= RING_SETTLED
    f_ring = measure.frequency(t[window], free["ring"][window], 0.0)
    period = 1 / f_ring
    if free_stop < PULSE_TARGET + period:
        raise ValueError(f"the free run ends {free_stop:.3e} s, less than a ring period after the target")
    slot = period / PHASES
    fref = f_ring / DIVIDE
    stop = min(FREE_STOP, PULSE_TARGET + 3 * period + 0.15e-9)

    # The dummy's switch is off in this run, so refc here is the crossing that the
    # PFD holds the ring's own undisturbed crossing to.
    refc_lead = first_after(measure.crossings(t, free["refc"], 0.0, "rise"), PULSE_TARGET) - PULSE_TARGET
    refd_lead = first_after(measure.crossings(t, free["refd"], 0.0, "rise"), PULSE_TARGET) - PULSE_TARGET
    target = nearest(measure.crossings(t, free["ring"], 0.0, "rise"), PULSE_TARGET)

    # Every reference edge moves the ring a little through nbias, even with injection
    # off, so the free ring that the shifts are read against takes its edge where
    # the injected runs take theirs. It also runs on past their stop, because an
    # injected crossing that the pulse moved earlier can fall just before the stop
    # while its free crossing falls just after it. At ss, -40 C and 0.735 V, band 6,
    # the last crossing moved by -4.6 ps then paired with the free crossing before,
    # half a period away.
    placed = band_run(corner, f"free_{tag}_placed", code, False, target - refc_lead, fref,
                      stop + FREE_MARGIN * period)
    free_edges = all_crossings(placed["t"], placed["ring"])

    # two pulses at known offsets either side of a ring crossing
    runs = injection_runs(corner, f"inject_{tag}", code, target, refc_lead, fref, stop, free_edges, period,
                          run=band_run)
    offsets = [run["offset"] for run in runs]
    leads = [run["lead"] for run in runs]
    refc_on = [run["refc_on"] for run in runs]
    beta, delta = fit_injection(offsets, [run["shift"] for run in runs])
    x_line = null_offset(beta, delta)

    # The shift bends between the two offsets, so the null is read from a third
    # pulse placed at the line's null, on the line's slope.
    if null:
        near, = injection_runs(corner, f"null_{tag}", code, target, float(np.mean(leads)), fref, stop, free_edges,
                               period, offsets=(x_line,), track_lead=False, run=band_run)
        x_null = zero_from(near["offset"], near["shift"], beta)
    # ring offset at which the PFD sees ph0 and refc together
    x_pfd = zero_offset(offsets, [run["gap"] for run in runs])
    width = float(np.mean([run["width"] for run in runs]))
    figures = {
        f"f_ring_ghz_{tag}": f_ring / 1e9,
        f"fref_mhz_{tag}": fref / 1e6,
        f"beta_{tag}": beta,
        f"delta_ps_{tag}": delta * 1e12,
        f"x_null_ps_{tag}": x_null * 1e12 if null else None,
        f"x_null_line_ps_{tag}": x_line * 1e12,
        f"dtau_ps_{tag}": (refc_lead - np.mean(leads)) * 1e12,
        f"dtau_on_ps_{tag}": float(np.mean(refc_on)) * 1e12,
        f"x_pfd_ps_{tag}": x_pfd * 1e12,
        f"null_gap_ps_{tag}": (x_pfd - x_null) * 1e12 if null else None,
        f"pulse_width_ps_{tag}": width * 1e12,
        f"pulse_width_slots_{tag}": width / slot,
        f"refd_lag_slots_{tag}": (refd_lead - refc_lead) / slot,
    }
    return {name: value for name, value in figures.items() if value is not None}


def target_tag(target):
    """Figure suffix of a target frequency, 4.8e9 giving 4g8."""
    tenths = int(round(target / 1e8))
    if abs(tenths * 1e8 - target) > 1e6:
        raise ValueError(f"target {target:g} Hz is not a whole tenth of a GHz")
    return f"{tenths // 10}g{tenths % 10}"


def collapsed(error):
    """A transient that stopped on "timestep too small" after its operating point was found."""
    return "timestep too small" in str(error).lower() and not spice.operating_point_failed(error)


def again_if_collapsed(label, job, coarse, fine=STEP, report=None):
    """job(coarse), or job(fine) where the run at the coarse step collapsed after its operating point.

    report takes the note; it names the run rather than quoting ngspice, whose message
    reads as a failed run. By default the note is printed.
    """
    try:
        return job(coarse)
    except spice.SimulationError as error:
        if not collapsed(error):
            raise
    note = (f"{label}: the step collapsed at the {coarse * 1e12:g} ps cap after the operating point, "
            f"run again at {fine * 1e12:g} ps")
    if report is None:
        print(f"note: {note}", flush=True)
    else:
        report(note)
    return job(fine)


COLLAPSE_TIME = re.compile(r"timestep too small; time = ([-+0-9.e]+)", re.IGNORECASE)
# A breakpoint can shorten the steps up to ten step caps ahead of it (ngspice limits the
# first step after a breakpoint to a tenth of the gap to the next one), so a repeated
# collapse must lie well clear of the first difference.
SHARED_MARGIN_CAPS = 20


def collapse_time(error):
    """Time at which a collapsed run stopped, from ngspice's message; None for any other failure."""
    if not collapsed(error):
        return None
    found = COLLAPSE_TIME.search(str(error))
    if found is None:
        raise ValueError(f"no time in the collapse message: {error}")
    return float(found.group(1))


def wave_points(value):
    """Corners of a source's wave, one (0, level) for a constant level."""
    value = value.strip()
    if value.lower().startswith("pwl(") and value.endswith(")"):
        numbers = [float(word) for word in value[4:-1].split()]
        if not numbers or len(numbers) % 2:
            raise ValueError(f"odd pwl: {value}")
        return list(zip(numbers[0::2], numbers[1::2]))
    return [(0.0, float(value))]


def waves_agree_until(points, other):
    """Time up to which two source waves have the same level and the same corners."""
    common = 0
    while common < min(len(points), len(other)) and points[common] == other[common]:
        common += 1
    if common == len(points) == len(other):
        return float("inf")
    if common == 0:
        return 0.0
    level = points[common - 1][1]
    nexts = [wave[common] for wave in (points, other) if common < len(wave)]
    if any(corner[1] != level for corner in nexts):
        return points[common - 1][0]
    return min(corner[0] for corner in nexts)


def shared_until(text, other):
    """Time up to which two decks run the same circuit from the same sources at the same step.

    The decks may differ only in source waves and the transient's stop time; any other
    difference, or a stop short enough to set the first step, shares nothing.
    """
    lines, others = text.splitlines(), other.splitlines()
    if len(lines) != len(others):
        return 0.0
    until = float("inf")
    for line, theirs in zip(lines, others):
        if line == theirs:
            continue
        words, their_words = line.split(), theirs.split()
        if len(words) < 4 or len(their_words) < 4 or words[0] != their_words[0]:
            return 0.0
        if words[0].lower() == ".tran":
            step = float(words[1])
            if (len(words) != len(their_words) or words[1:2] + words[3:] != their_words[1:2] + their_words[3:]
                    or min(float(words[2]), float(their_words[2])) < 100 * step):
                return 0.0
            continue
        if not words[0].lower().startswith("v") or words[:3] != their_words[:3]:
            return 0.0
        try:
            agree = waves_agree_until(wave_points(" ".join(words[3:])), wave_points(" ".join(their_words[3:])))
        except ValueError:
            return 0.0
        until = min(until, agree)
    return until


def step_cap(text):
    """The largest step that a deck's .tran line allows."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".tran":
            return float(words[4] if len(words) > 4 else words[1])
    raise ValueError("the deck has no .tran line")


class KnownCollapses:
    """run_deck that does not run a deck whose step must collapse where an earlier deck's did.

    Two decks that share their circuit, sources and step up to some time take the same
    time points up to it. So where an earlier deck of this run collapsed well before
    that time, the later deck would collapse at the same point, and the earlier error
    is raised again without running it.
    """

    def __init__(self, run_deck=spice.run):
        self.run_deck = run_deck
        self.collapses = []
        self.lock = threading.Lock()

    def __call__(self, corner, name, text):
        margin = SHARED_MARGIN_CAPS * step_cap(text)
        with self.lock:
            known = list(self.collapses)
        for earlier, stopped, error in known:
            shared = shared_until(earlier["text"], text)
            if stopped < shared - margin:
                label = f"{os.path.basename(corner.folder)}/{name}"
                print(f"note: {label}: not run at this step, because its sources match {earlier['name']}'s "
                      f"up to {shared * 1e9:.3f} ns and {earlier['name']}'s step collapsed at "
                      f"{stopped * 1e9:.3f} ns", flush=True)
                raise spice.SimulationError(f"{corner.path(name + '.log')}: as {earlier['name']}: {error}")
        try:
            return self.run_deck(corner, name, text)
        except spice.SimulationError as error:
            try:
                stopped = collapse_time(error)
            except ValueError:
                stopped = None
            if stopped is not None:
                with self.lock:
                    self.collapses.append(({"name": name, "text": text}, stopped, str(error)))
            raise


def anchor_name(code):
    return f"anchor_b{code}"


def anchor_frequency(corner, code, run_deck=spice.run):
    """Free-running ring frequency at one band, vctrl at mid-rail."""
    name = anchor_name(code)

    def run(step):
        return simulate(corner, name, code, False, PULSE_TARGET, 250e6, ANCHOR_STOP, step=step, run_deck=run_deck)

    # At ff band 29 collapsed at the 2 ps cap 0.29 ns in (trouble at xbias.enb) and
    # the band decks' own 1 ps runs through.
    free = again_if_collapsed(name, run, ANCHOR_STEP)
    window = free["t"] >= RING_SETTLED
    return measure.frequency(free["t"][window], free["ring"][window], 0.0)


def nearest_band(frequencies, target):
    """Band whose frequency, from a parabola through the period at three bands, is nearest the target."""
    codes = np.array(sorted(frequencies), dtype=float)
    if codes.size != 3:
        raise ValueError("need ring frequencies at exactly three bands")
    periods = np.array([1 / frequencies[int(code)] for code in codes])
    if not np.all(np.diff(periods) > 0):
        raise ValueError("the ring does not slow down with the band")
    curve = np.polyfit(codes, periods, 2)
    grid = np.arange(2 ** BAND_BITS)
    return int(grid[np.argmin(np.abs(1 / np.polyval(curve, grid) - target))])


def refine_band(frequency, code, target):
    """Step from code to a neighbour while the neighbour runs nearer the target.

    frequency(code) gives the ring's frequency at a band. A faster band is left
    toward higher codes, which add capacitance.
    """
    for _ in range(2 ** BAND_BITS):
        here = frequency(code)
        neighbour = code + 1 if here > target else code - 1
        if not 0 <= neighbour < 2 ** BAND_BITS:
            return code
        if abs(frequency(neighbour) - target) >= abs(here - target):
            return code
        code = neighbour
    raise ValueError("the band search does not settle")


def plan_bands(frequencies, targets=TARGETS_HZ, frequency=None):
    """Band for each target from the anchor frequencies, refined by frequency where given.

    The bands must differ.
    """
    bands = {}
    for target in targets:
        code = nearest_band(frequencies, target)
        bands[target_tag(target)] = code if frequency is None else refine_band(frequency, code, target)
    if len(set(bands.values())) != len(bands):
        raise ValueError(f"two targets share a band: {bands}")
    return bands


def bands_for(corner, frequencies, targets=TARGETS_HZ, run_deck=spice.run):
    """Band for each target from the anchor frequencies, with neighbours run as needed.

    Every band run on the way is added to frequencies.
    """
    def frequency(code):
        if code not in frequencies:
            frequencies[code] = anchor_frequency(corner, code, run_deck)
        return frequencies[code]

    return plan_bands({code: frequencies[code] for code in ANCHORS}, targets, frequency)


def peak_after(t, v, start):
    """Highest value of v after start."""
    after = np.asarray(t) >= start
    if not np.any(after):
        raise ValueError("no samples after the start time")
    return float(np.max(np.asarray(v)[after]))


def pulse_peak(corner, code):
    """Lower of the switch-gate peaks in the band's two injected runs."""
    peaks = []
    for run in range(2):
        t, columns = measure.read_wrdata(corner.path(f"inject_b{code}_{run}.txt"))
        peaks.append(peak_after(t, columns[PROBES.index("v(pulse)")], PULSE_TARGET - 0.5e-9))
    return min(peaks)


def renamed(figures, code, tag):
    suffix = f"_b{code}"
    out = {}
    for name, number in figures.items():
        if not name.endswith(suffix):
            raise ValueError(f"figure {name} does not belong to band {code}")
        out[name[:-len(suffix)] + f"_{tag}"] = number
    return out


class BandSolver:
    """spice.run for the band decks, which goes to source stepping at once after a run whose gmin stepping failed.

    At ss both gmin stepping methods fail on the band decks before source stepping
    finds the operating point, about 17 of a 20 s search. Source stepping alone moved
    no ring, pulse or reference crossing by more than 0.01 fs at ss on a 2.2 ns deck
    (band 4, injection on). At tt and ff gmin stepping works and stays.
    """

    GMIN_FAILED = "true gmin stepping failed"

    def __init__(self):
        self.source_only = False

    def __call__(self, corner, name, text):
        if self.source_only:
            if INJECTOR_SOLVER not in text.splitlines():
                raise ValueError(f"the band deck has no line {INJECTOR_SOLVER!r}")
            try:
                return spice.run(corner, name, text.replace(INJECTOR_SOLVER, f"{INJECTOR_SOLVER} gminsteps=0", 1))
            except spice.SimulationError as error:
                if not spice.operating_point_failed(error):
                    raise
            print(f"note: {name}: source stepping alone found no operating point, run again with gmin stepping",
                  flush=True)
        result = spice.run(corner, name, text)
        if self.GMIN_FAILED in result[0].lower():
            self.source_only = True
        return result


class MissingBand(Exception):
    """A band whose anchor run the band plan still needs."""

    def __init__(self, code):
        super().__init__(code)
        self.code = code


def worker_corner(corner, name):
    """The corner in a subfolder of its own, so that runs side by side share no files."""
    folder = corner.path(name)
    os.makedirs(folder, exist_ok=True)
    environ = dict(os.environ)
    environ["SIGNOFF_DIR"] = folder
    return spice.Corner(environ)


def band_folder(code):
    return f"b{code:02d}"


def bands_side_by_side(corner, pool, run_deck, targets=TARGETS_HZ):
    """The bands of plan_bands, with the anchor runs that each round of refine_band needs run side by side."""
    def anchor(code):
        return pool.submit(anchor_frequency, worker_corner(corner, band_folder(code)), code, run_deck)

    frequencies = {code: job.result() for code, job in {code: anchor(code) for code in ANCHORS}.items()}

    def known(code):
        if code not in frequencies:
            raise MissingBand(code)
        return frequencies[code]

    anchors = {code: frequencies[code] for code in ANCHORS}
    while True:
        bands, missing = {}, set()
        for target in targets:
            try:
                bands[target_tag(target)] = refine_band(known, nearest_band(anchors, target), target)
            except MissingBand as need:
                missing.add(need.code)
        if not missing:
            break
        jobs = {code: anchor(code) for code in sorted(missing)}
        frequencies.update({code: job.result() for code, job in jobs.items()})
    if len(set(bands.values())) != len(bands):
        raise ValueError(f"two targets share a band: {bands}")
    return bands


def started(run_deck, start):
    """run_deck with each band deck's search started from the node voltages start."""
    def run(corner, name, text):
        return spice.run_from(corner, name, text, INJECTOR_SOLVER, start, run_deck)

    return run


def operating_start(corner, run_deck=spice.run):
    """The band deck's operating point at the middle anchor band, from a run that stops almost at once.

    The bands differ in their band lines and bank switches only, and Newton from band
    4's point found band 16's in 6 iterations, where the deck's own search takes about
    700 at tt, and at ss goes through two failing gmin methods first.
    """
    simulate(corner, "start", START_BAND, False, PULSE_TARGET, 250e6, START_STOP, step=ANCHOR_STEP,
             run_deck=run_deck)
    return spice.logged_operating_point(corner, "start")


def from_anchor(band, code, run_deck):
    """run_deck with each deck's search started from the band's anchor operating point.

    Every band deck has the anchor run's circuit and sources up to the priming edge,
    so they share its operating point, and Newton from it takes about 10 iterations.
    """
    return started(run_deck, spice.logged_operating_point(band, anchor_name(code)))


def measure_band_lead_in(corner, code, run_deck=spice.run, null=True):
    """measure_band with the coarse lead-in and the shorter first free run."""
    # At ff band 13's first free run collapsed in the lead-in (0.66 ns, trouble at
    # xbias.enb). The whole band then goes again at STEP, because a shift read against
    # a free run whose lead-in differs from the injected run's carries the step's phase error.
    try:
        return measure_band(corner, code, run_deck, lead_in=LEAD_IN, free_stop=FREE_RUN_STOP, null=null)
    except spice.SimulationError as error:
        if not collapsed(error):
            raise
        print(f"note: band {code}: a deck's step collapsed in the {LEAD_IN[0] * 1e12:g} ps lead-in, "
              f"the band runs again at {STEP * 1e12:g} ps", flush=True)
        return measure_band(corner, code, run_deck, free_stop=FREE_RUN_STOP, null=null)


def anchor_collapsed(band, code):
    """Whether the band's anchor run went to the finer step, from the deck it left in the band's folder."""
    path = band.path(anchor_name(code) + ".sp")
    try:
        with open(path) as handle:
            return step_cap(handle.read()) < ANCHOR_STEP
    except OSError as error:
        raise spice.SimulationError(f"{path}: no anchor deck ({error.strerror})")


def band_figures(corner, code, run_deck):
    band = worker_corner(corner, band_folder(code))
    run = from_anchor(band, code, run_deck)
    # At ff band 17's anchor run collapsed at 2 ps under both searches, and so did the
    # band's first free run in the 2 ps lead-in, which cost two runs before the band
    # went to 1 ps. A band whose anchor went to 1 ps now starts there.
    if anchor_collapsed(band, code):
        print(f"note: band {code}: its anchor run went to {STEP * 1e12:g} ps, so the band runs at "
              f"{STEP * 1e12:g} ps without the {LEAD_IN[0] * 1e12:g} ps lead-in", flush=True)
        figures = measure_band(band, code, run, free_stop=FREE_RUN_STOP)
    else:
        figures = measure_band_lead_in(band, code, run)
    figures[f"pulse_peak_mv_b{code}"] = pulse_peak(band, code) * 1e3
    return figures


def pfd_figures(corner, code, target, pump):
    plan = PFD_OFFSETS if target == FULL_PLAN_HZ else PFD_SHORT_OFFSETS
    tag = target_tag(target)
    figures = measure_pfd(worker_corner(corner, f"pfd_{tag}"), code, plan, target, name=f"pfd_{tag}",
                          pump=pump)
    figures.pop("pfd_source_band")
    return figures


def main():
    corner = spice.Corner()
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        # The parabola can miss by a band near band 4 at ss, so each pick is checked
        # against its neighbours with the same short runs.
        band_solver = BandSolver()
        start = operating_start(worker_corner(corner, "start"), band_solver)
        bands = bands_side_by_side(corner, pool, started(band_solver, start))

        # Every PFD deck holds vctrl at mid-rail, so the pump's DC sweep runs once.
        vmid = corner.vdd / 2
        currents = pump_current(worker_corner(corner, "pump"), vmid)

        def pump(vhold):
            if vhold != vmid:
                raise ValueError("the pump currents were taken at mid-rail only")
            return currents

        band_jobs = {target: pool.submit(band_figures, corner, bands[target_tag(target)], band_solver)
                     for target in TARGETS_HZ}
        pfd_jobs = {target: pool.submit(pfd_figures, corner, bands[target_tag(target)], target, pump)
                    for target in TARGETS_HZ}
        figures = {}
        for target in TARGETS_HZ:
            tag = target_tag(target)
            code = bands[tag]
            figures[f"band_{tag}"] = code
            band = renamed(band_jobs[target].result(), code, tag)
            pulse_peak_mv = band.pop(f"pulse_peak_mv_{tag}")
            figures.update(band)
            figures[f"f_error_pct_{tag}"] = (figures[f"f_ring_ghz_{tag}"] * 1e9 / target - 1) * 100
            figures[f"pulse_peak_mv_{tag}"] = pulse_peak_mv

            # PFD, its sources on this band at the target frequency
            figures.update({f"{name}_{tag}": number for name, number in pfd_jobs[target].result().items()})

            # The loop settles where the tap outputs are pfd_offset_tap_ps apart, so the
            # static offset against the injection null is the null gap plus that.
            figures[f"static_offset_ps_{tag}"] = figures[f"null_gap_ps_{tag}"] + figures[f"pfd_offset_tap_ps_{tag}"]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    tags = [target_tag(target) for target in TARGETS_HZ]
    figures["beta_min"] = min(figures[f"beta_{tag}"] for tag in tags)
    figures["pulse_peak_mv_min"] = min(figures[f"pulse_peak_mv_{tag}"] for tag in tags)
    figures["beta_max"] = max(figures[f"beta_{tag}"] for tag in tags)
    for name in ("dtau_ps", "x_null_ps", "null_gap_ps", "static_offset_ps", "charge_gain_err_pct"):
        figures[f"{name}_max"] = abs(largest_magnitude(figures[f"{name}_{tag}"] for tag in tags))
    figures["static_err_ps"] = max(figures[f"static_err_ps_{tag}"] for tag in tags)
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
