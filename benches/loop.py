#!/usr/bin/env python3
"""Loop bench: the fitted model's settling run and the transistor loop at the corner."""

import argparse
import dataclasses
import os
import re
import sys
import time
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import loop_model  # noqa: E402
import measure  # noqa: E402
import pfd  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402

DIVIDE = 16
# The reference is 250 MHz unless --ref-mhz or GIGAINJECT_REF_MHZ gives another, and
# set_reference() then recomputes every constant below that follows from it.
REF_MHZ = 250.0
REF_LOW_MHZ = 200.0
REF_HIGH_MHZ = 300.0
REF_ENVIRONMENT = "GIGAINJECT_REF_MHZ"
REF_HZ = REF_MHZ * 1e6
REF_PERIOD = 1 / REF_HZ
VCO_PERIOD = REF_PERIOD / DIVIDE
REF_EDGE = 20e-12
SOURCE_OHMS = 200.0
CONTROL_OHMS = 1000.0
LANE_LOAD = 10e-15
PARENTS = ("cp", "ring", "lanes", "div16", "gigainject")
BAND_BITS = 5

# ring runs
RING_STOP = 3e-9
RING_SKIP = 2
FIT_SPAN = 0.03

# macro runs
ALIGN_EDGE = 0.3e-9
ALIGN_STOP = ALIGN_EDGE + REF_PERIOD + 0.5e-9
# The equilibrium probe holds vctrl with injection on for HELD_CYCLES at the reference
# period, releases it for RELEASED_CYCLES, holds it again and runs SHIFTED_CYCLES at a
# period longer by DRIFT_STEP. The settled offset moves by about DRIFT_STEP / beta, so
# one run gives beta, the settled charge and its slope against the ring's drift, in
# place of three probes with an operating point, idle lead and priming edge each.
# Held and closed, the pump's charge at the same offset differed by 0.035 to 0.044 fC
# a cycle at ss, so the released cycles give the charge that the closed run will see.
HELD_CYCLES = 2
RELEASED_CYCLES = 2
SHIFTED_CYCLES = 3
DRIFT_STEP = 1e-12
LOCKED_STEP = 1.5e-12
# the last gated edges come within a VCO period of their reference edges
RECORD_TAIL = REF_PERIOD / 8
# A probe or closed run idles from its operating point to the lead-in edge, which only
# primes the injector, so it runs at the coarse step up to this share of a reference
# period before the first counted edge: after the lead-in edge, before inj_en rises
# and vctrl is released.
FINE_LEAD = 0.75
# closed run: after the lead-in edge, cycles 0 and 1 settle the start with vctrl still
# held, cycles 2 to 5 are the jitter window at the equilibrium, and the reference steps
# at cycle 6
# Each falling reference edge kicks vctrl by about +0.2 fC that mostly returns within
# 300 ps. A release on that edge, where it stood, kept up to 0.25 fC on the filter,
# vctrl started the window 23 to 39 uV high, and the first-order loop works that off
# over microseconds, so the window read -0.039 fC a cycle at ss against a 0.037 fC
# gate. The release now comes a quarter period before the window, where the line is
# quiet, and the start's own charge goes into the hold.
WINDOW_START = 2
RELEASE_LEAD = REF_PERIOD / 4
WINDOW = 4
STEP_CYCLE = 6
SETTLED_CYCLES = 3
# Cycles after the step that the recorded responses needed for the lock decision's
# three settled ones. The pull saturates on a 20 ps step, most at ss, where the pulse
# peaks lowest, so the small-signal beta of the probe gives too few there.
AFTER_STEP = {"tt": 7, "ss": 9, "ff": 7}
CLOSED_MAX_STEP = VCO_PERIOD / 200

# Longer caps collapse with "timestep too small" (3 ps does at ff). A step of the cap
# across a fast edge of a lightly loaded inverter output sends Newton where the
# BSIM-CMG evaluation gives NaN, and every retry then starts from that NaN. So the
# runs before the fine probes, and the closed run after the jitter window, use 2 ps.
COARSE_STEP = 2e-12
# The band search at 300 MHz looks at band 11 at ff, whose ring run collapses at 2 ps
# 2.5 ns in, so a band the search only compares, and the alignment run, are run again
# at 1 ps where they collapse after the operating point.
SEARCH_FINE_STEP = 1e-12

# The closed run holds CLOSED_MAX_STEP until this long after the step's reference edge,
# past the last window edge, through a bench element that bounds the step. The ring
# runs about 0.9 MHz slower at 2 ps, so the step response settles about 0.9 ps higher,
# in cycles where the model is under a tenth of the step.
FINE_MARGIN = REF_PERIOD / 4
STEP_BOUND = os.path.join(HERE, "step_bound.va")

# With the bench's usual 10 Gohm shunt the macro's operating point fails gmin stepping
# every time and source stepping now and then (at tt, 368.4457 mV failed and 1 uV more
# did not). With 1 Gohm gmin stepping finds it in every case tried. The shunt puts
# 0.37 nA on vctrl, 1.5 aC a reference cycle against the 40 aC gate on the net charge.
SOLVER = ".options noopiter rshunt=1e9"

# a run whose operating point still fails is run once more with larger iteration limits
OP_RETRY = ".options itl1=1000 itl2=500"

# Both gmin stepping methods fail on the macro at tt and ss before source stepping
# finds the operating point (27 s of the alignment deck's op at tt), and at ss the
# source stepping that follows them failed too, where source stepping alone took 7.5 s.
# At tt the two searches ended within 13 uV of each other on every node. So macro runs
# try source stepping alone first, then with larger iteration limits, which found the
# ss probe's and closed run's operating points where both searches had failed (21 s
# against 85 s for the usual search with those limits), and the usual search last.
SOURCE_FIRST = ".options gminsteps=0"

# Each search above depends on the sparse solver's pivoting. On the pump's present sources
# the ss probe and closed runs have found their points only with a relative pivot
# threshold of 1e-2 (default 1e-3) or with KLU (failure note "Pump: the mismatch run's 30
# seeds hid a tail over 3%"). Both come after the usual searches and before the nudges,
# because they leave the hold where it is.
SOLVER_RETRIES = (("a larger pivot threshold", ".options pivrel=1e-2"), ("the KLU solver", ".options klu"))

# The macro's operating point fails at isolated held voltages: at ss, 325.7825 mV failed
# every search while 1 uV either side and a 100 Mohm shunt each converged, and with the
# wire doubled 354.6435 mV failed from -1 to +2 uV but not 50 uV below. So the last
# tries move the hold by 1 uV and then by -50 uV, 3.5 and 175 kHz of ring frequency.
OP_NUDGES = (1e-6, -50e-6)

# Every run starts from an operating point with the bias and the pump settled and
# ph3 and ph4 set high by .ic, as the start-up hold would leave them. The start-up
# hold itself needs about 20 ns of bias and pump settling before a cycle counts.
# The nodes are set a tenth below the rail, because at the rail the pull-ups of
# stage 0 have drain on source and gmin stepping meets a singular matrix.
START_LEVEL = 0.9

PHASE_STEP = 20e-12
SETTLED = 1e-12
CHARGE_GATE = 0.2e-12

# Pairs of probes read the slope of charge against vctrl 1.4 to 2.7 times flatter than
# Icp, Kvco and beta give, and two probes 0.04 mV apart once 30 times flatter. A slope
# under this share of the expected one is taken as a misreading.
SLOPE_FLOOR = 0.25

# injection-off step, outside CI: about 50 minutes at tt
OFF_STEP_CYCLES = 60
OFF_STEP_SETTLED = 0.1

# model runs
MODEL_INJECTION_ON = 2e-6
MODEL_STOP = 4e-6
AGREEMENT_FLOOR = 0.1


def reference_mhz(text):
    """Reference frequency in MHz from a command-line or environment string, inside the 200 to 300 MHz range."""
    try:
        mhz = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"reference frequency {text!r} is not a number of MHz") from None
    if not REF_LOW_MHZ <= mhz <= REF_HIGH_MHZ:
        raise ValueError(f"reference frequency {text!r} MHz is outside {REF_LOW_MHZ:g} to {REF_HIGH_MHZ:g} MHz")
    return mhz


def set_reference(mhz):
    """Set the reference frequency and every module constant that follows from it."""
    global REF_HZ, REF_PERIOD, VCO_PERIOD, ALIGN_STOP, RECORD_TAIL, RELEASE_LEAD, CLOSED_MAX_STEP, FINE_MARGIN
    REF_HZ = reference_mhz(mhz) * 1e6
    REF_PERIOD = 1 / REF_HZ
    VCO_PERIOD = REF_PERIOD / DIVIDE
    ALIGN_STOP = ALIGN_EDGE + REF_PERIOD + 0.5e-9
    RECORD_TAIL = REF_PERIOD / 8
    RELEASE_LEAD = REF_PERIOD / 4
    CLOSED_MAX_STEP = VCO_PERIOD / 200
    FINE_MARGIN = REF_PERIOD / 4


def band_bits(code):
    return [(code >> bit) & 1 for bit in range(BAND_BITS)]


def ref_pwl(vdd, edges):
    """Reference source with a rising ramp starting at each given time."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + REF_EDGE, vdd),
                   (edge + REF_PERIOD / 2, vdd), (edge + REF_PERIOD / 2 + REF_EDGE, 0.0)]
    points = [point for point in points if point[0] >= 0]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def control_block(name, vectors):
    return [".control", "run", "let steps = length(time)", "echo \"steps = $&steps\"",
            f"wrdata {name}.txt {' '.join(vectors)}", f"echo {spice.DONE_MARK}", ".endc", ".end"]


def ring_deck(corner, name, code, vctrl, max_step, stop=RING_STOP):
    """The ring with its lane and tap buffers and their loads, injection off."""
    vdd = corner.vdd
    lines = [corner.preamble(f"* gigainject ring free run at {corner.name}", ("ring", "lanes"))]
    lines += [".options method=trap", SOLVER, f"vsup vdd 0 {vdd}"]
    for bit, level in enumerate(band_bits(code)):
        spice.driven(lines, f"band{bit}", vdd * level, CONTROL_OHMS)
    spice.driven(lines, "ring_en", vdd, CONTROL_OHMS)
    lines.append("xbias vdd 0 ring_en nbias pbias vmid bias")
    lines.append(f"vhold vctrl 0 {vctrl:.7f}")
    lines.append("xring vdd 0 ring_en 0 vctrl nbias band0 band1 band2 band3 band4 0"
                 f" rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 {spice.FRONTS} ring")
    lines.append(f"xlanes vdd 0 {spice.FRONTS} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lanes")
    for phase in range(8):
        lines.append(f"clane{phase} ph{phase} 0 {LANE_LOAD}")
        lines.append(f"xtap{phase} vdd 0 rph{phase} tap{phase} phase_buf")
        lines.append(f"xload{phase} vdd 0 tap{phase} tap_load")
    lines.append(f".ic v(rph3)={START_LEVEL * vdd:.4f} v(rph4)={START_LEVEL * vdd:.4f}")
    lines.append(f".tran {max_step:.4e} {stop:.4e} 0 {max_step:.4e}")
    lines += control_block(name, ["v(ph0)"])
    return "\n".join(lines) + "\n"


def step_bound_osdi(corner):
    """The step-bound element compiled into the corner's folder."""
    return spice.compiled_osdi(corner, STEP_BOUND)


def macro_deck(corner, name, code, vhold, ref_edges, inject, stop, max_step, signals, release=None,
               fine=None):
    """The macro with its bench. vctrl is held through a bench switch until release.

    release is a time, or a (release, hold again) pair.

    With inject, inj_en rises half a period after the first reference edge. That edge
    only primes the injector's replica line, whose first edge from its DC state runs
    about 19 ps slower than the later ones. fine, as (step, start, until), caps the
    step tighter than max_step between two times.
    """
    vdd = corner.vdd
    lines = [corner.preamble(f"* gigainject loop at {corner.name}", PARENTS)]
    lines += [".options method=trap", SOLVER, f"vsup vdd 0 {vdd}"]
    spice.driven(lines, "ref", ref_pwl(vdd, ref_edges), SOURCE_OHMS)
    controls = {f"band{bit}": vdd * level for bit, level in enumerate(band_bits(code))}
    controls.update(inj_en=0.0, preset=0.0, ring_en=vdd)
    if inject:
        enable = ref_edges[0] + REF_PERIOD / 2
        controls["inj_en"] = f"pwl(0 0 {enable:.6e} 0 {enable + REF_EDGE:.6e} {vdd})"
    for control, level in controls.items():
        spice.driven(lines, control, level, CONTROL_OHMS)
    for phase in range(8):
        lines.append(f"clane{phase} ph{phase} 0 {LANE_LOAD}")
    lines.append("xgi vdd 0 ref band4 band3 band2 band1 band0 inj_en preset ring_en"
                 " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_out state3 state2 state1 state0"
                 " phase_ok vc_low vc_high vctrl gigainject")
    lines.append(f"vhold hold 0 {vhold:.7f}")
    if release is None:
        lines.append("rhold hold vctrl 1m")
    else:
        opened, closed = (release, None) if np.isscalar(release) else release
        levels = f"0 {vdd} {opened:.6e} {vdd} {opened + 10e-12:.6e} 0"
        if closed is not None:
            levels += f" {closed:.6e} 0 {closed + 10e-12:.6e} {vdd}"
        lines.append(f"vopen open 0 pwl({levels})")
        lines.append("shold hold vctrl open 0 bench_switch")
        lines.append(f".model bench_switch sw vt={vdd / 2} vh=0.01 ron=1m roff=1e15")
    lines.append(f".ic v(xgi.rph3)={START_LEVEL * vdd:.4f} v(xgi.rph4)={START_LEVEL * vdd:.4f}")
    if fine is not None:
        lines.append("nbound 0 step_bound")
        lines.append(f".model step_bound step_bound fine={fine[0]:.4e} start={fine[1]:.6e} until={fine[2]:.6e}")
    lines.append(f".tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e}")
    control = control_block(name, signals)
    if fine is not None:
        control.insert(1, f"pre_osdi {step_bound_osdi(corner)}")
    lines += control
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
        errors.append(nearest - edge if abs(nearest - edge) < period / 2 else np.nan)
    return np.array(errors)


def fit_decay(errors, beta=None):
    """Injection strength and settled offset from errors decaying by (1 - beta) a cycle.

    A least-squares fit of e_k = settled + a (1 - beta)^k over a grid of beta from
    four errors or more, or at the given beta from three or more.
    """
    errors = np.asarray(errors, dtype=float)
    least = 4 if beta is None else 3
    if errors.size < least or not np.all(np.isfinite(errors)):
        raise ValueError(f"need at least {least} finite errors")
    k = np.arange(errors.size)
    best = None
    for beta in np.linspace(0.02, 0.98, 481) if beta is None else [beta]:
        basis = np.column_stack([np.ones_like(k, dtype=float), (1 - beta) ** k])
        solution, residual, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        error = float(np.sum((basis @ solution - errors) ** 2))
        if best is None or error < best[0]:
            best = (error, beta, solution[0], solution[1])
    _, beta, settled, amplitude = best
    if abs(amplitude) < 4 * np.std(errors[-2:]) + 1e-15:
        raise ValueError("the errors do not decay, so beta cannot be fitted")
    return float(beta), float(settled)


def settled_charge(errors, charges, icp, beta=None):
    """Settled offset and the net charge a cycle at that offset.

    The charges are those of the cycles of errors[-3] and errors[-2]. What is left of
    the injection's decay there is carried over to the settled offset at the pump's
    gain Icp. beta is fitted unless given. Returns (beta or None, settled offset,
    charge), with None where the errors do not decay.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if charges.size < 1 or errors.size < charges.size + 2:
        raise ValueError("too few cycles for the settled charge")
    try:
        beta, settled = fit_decay(errors, beta)
    except ValueError:
        beta, settled = None, float(np.mean(errors[-2:]))
    seen = float(np.mean(errors[-(charges.size + 1):-1]))
    return beta, settled, float(np.mean(charges) + icp * (settled - seen))


def placed(first_edge, offset, frequency, aligned_hz, coarse=None):
    """First counted reference edge that meets the gated feedback edge at the given offset.

    first_edge is the edge that met it in the alignment run, where the ring ran at
    aligned_hz. A ring running at another frequency has moved by the time of that
    edge, and the reference follows it. coarse, as (until, frequency), is a lead
    run at longer steps, where the ring runs at that frequency up to that time.
    """
    until, lead_hz = (0.0, frequency) if coarse is None else coarse
    if not (frequency > 0 and aligned_hz > 0 and lead_hz > 0):
        raise ValueError("frequencies must be positive")
    if not 0 <= until <= first_edge:
        raise ValueError("the lead run must end before the edge")
    return first_edge - offset - ((frequency - aligned_hz) * first_edge - (frequency - lead_hz) * until) / frequency


def doubled_feedback(fb_edges):
    """Shortest gap between gated feedback edges, where it is under half a reference period.

    The divider window passes one ph0 edge a reference cycle. Two gated edges that close
    mean the window is open across a second ph0 edge, so the PFD counts that cycle twice
    and its down output stays on for the rest of it. Returns None where no gap is short.
    """
    edges = np.sort(np.asarray(fb_edges, dtype=float))
    gaps = np.diff(edges)
    short = gaps[gaps < REF_PERIOD / 2]
    return float(short.min()) if short.size else None


def refuse_doubled_feedback(name, fb_edges):
    gap = doubled_feedback(fb_edges)
    if gap is not None:
        raise spice.SimulationError(f"{name}: gated feedback edges {gap * 1e12:.1f} ps apart, so the divider "
                                    "window passes two ph0 edges a reference cycle")


def probe_edges(first_edge, period, drift_step):
    """Reference edges of the equilibrium probe.

    The lead-in edge and HELD_CYCLES + RELEASED_CYCLES + 1 edges a period apart, then
    SHIFTED_CYCLES edges a period plus drift_step apart.
    """
    level = first_edge + period * np.arange(-1, HELD_CYCLES + RELEASED_CYCLES + 1)
    shifted = level[-1] + (period + drift_step) * np.arange(1, SHIFTED_CYCLES + 1)
    return np.concatenate([level, shifted])


def equilibrium(errors, charges, closed_charge, icp, drift_step):
    """The probe's three segments, and the drift that nulls the charge of the closed loop.

    errors are fb - ref at the injected edges e0 to e(HELD + RELEASED + SHIFTED). charges
    are those into the hold of the pulses at e0 up to the last edge but one, and
    closed_charge the charge on the filter of the released segment's first pulse.
    The shifted segment decays from its first edge to its own settled offset, which
    gives beta, and the other two are read at that beta. The drift is the ring's
    (f / target - 1) times the reference period, so the shifted segment's is larger by
    drift_step. The slope of charge against drift comes from the two held segments; a
    slope of the wrong sign, or under SLOPE_FLOOR of the one that Icp and beta give,
    is replaced by that one. The step from the released segment along that slope
    nulls its charge.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != HELD_CYCLES + RELEASED_CYCLES + SHIFTED_CYCLES + 1 or charges.size != errors.size - 1:
        raise ValueError(f"{errors.size} offsets and {charges.size} charges do not fit the probe's segments")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges)) and np.isfinite(closed_charge)):
        raise ValueError("an offset or charge of the probe is not finite")
    if drift_step == 0:
        raise ValueError("the drift step must not be zero")
    released = HELD_CYCLES + RELEASED_CYCLES
    beta, settled_shifted, charge_shifted = settled_charge(errors[released:], charges[-1:], icp)
    if beta is None:
        raise ValueError("the shifted segment's offsets do not decay, so beta is unknown")
    _, settled_held, charge_held = settled_charge(errors[:HELD_CYCLES + 1], charges[HELD_CYCLES - 1:HELD_CYCLES],
                                                  icp, beta)
    _, settled_closed, charge_closed = settled_charge(errors[HELD_CYCLES:HELD_CYCLES + 3], [closed_charge], icp, beta)
    slope = (charge_shifted - charge_held) / drift_step
    expected = -icp / beta
    trusted = slope / expected >= SLOPE_FLOOR
    used = slope if trusted else expected
    shift = -charge_closed / used
    settled = settled_closed + shift * (settled_shifted - settled_held) / drift_step
    return {"beta": beta, "settled_held": settled_held, "charge_held": charge_held,
            "settled_closed": settled_closed, "charge_closed": charge_closed,
            "settled_shifted": settled_shifted, "charge_shifted": charge_shifted,
            "slope": slope, "expected_slope": expected, "trusted": bool(trusted),
            "drift_shift": shift, "settled": settled}


def after_step_cycles(beta, process):
    """Closed cycles from the phase step on.

    The step's decay to SETTLED at (1 - beta) a cycle, then SETTLED_CYCLES, and never
    fewer than the recorded responses needed at the process.
    """
    if not 0 < beta < 1:
        raise ValueError(f"beta {beta} is outside 0 to 1")
    if process not in AFTER_STEP:
        raise ValueError(f"no recorded step response at process {process!r}")
    decay = int(np.ceil(np.log(SETTLED / PHASE_STEP) / np.log(1 - beta)))
    return max(AFTER_STEP[process], decay + SETTLED_CYCLES)


def cycle_charges(t, current, ref_edges, count):
    """Charge of a current in each of the last count cycles.

    Each cycle runs from half a reference period before one reference edge to
    half a period before the next, so that a pump pulse is never split.
    """
    edges = np.asarray(ref_edges, dtype=float)[-(count + 1):] - REF_PERIOD / 2
    if edges.size < count + 1:
        raise ValueError("too few reference edges for the charge average")
    return np.array([measure.charge(t, current, edges[k], edges[k + 1]) for k in range(count)])


def filter_charge(t, vctrl, c1, start, stop, filter_farad):
    """Charge gained by the filter's C1 and C2 from start to stop."""
    c1_farad, c2_farad = filter_farad
    return float(c1_farad * (np.interp(stop, t, c1) - np.interp(start, t, c1))
                 + c2_farad * (np.interp(stop, t, vctrl) - np.interp(start, t, vctrl)))


def pulse_width(t, pulse, level, after):
    """Mean width of the injection pulses that start after a time."""
    rises = measure.crossings(t, pulse, level, "rise")
    falls = measure.crossings(t, pulse, level, "fall")
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no whole injection pulse in the record")
    return float(np.mean(widths))


def pulse_leads(t, pulse, ring, level, fb_edges):
    """Time from each injection pulse's rise to the ph0 rise that the PFD samples, one for each feedback edge.

    The tap buffer switches where ph0 crosses mid-rail, and it and the edge gate
    carry that crossing to the gated feedback edge. So the sampled edge is the last
    ph0 rise before each feedback edge, and its pulse the nearest pulse rise.
    """
    pulse_rises = measure.crossings(t, pulse, level, "rise")
    ring_rises = measure.crossings(t, ring, level, "rise")
    leads = []
    for fb_edge in np.asarray(fb_edges, dtype=float):
        before = ring_rises[ring_rises <= fb_edge]
        if before.size == 0 or fb_edge - before[-1] > VCO_PERIOD / 2:
            raise ValueError(f"no ph0 rise within half a VCO period before the feedback edge at {fb_edge:.4e} s")
        if pulse_rises.size == 0:
            raise ValueError("no injection pulse in the record")
        nearest = pulse_rises[np.argmin(np.abs(pulse_rises - before[-1]))]
        if abs(before[-1] - nearest) > VCO_PERIOD / 4:
            raise ValueError(f"no injection pulse within a quarter VCO period of the ph0 rise at {before[-1]:.4e} s")
        leads.append(before[-1] - nearest)
    return np.array(leads)


def lead_share(before, after, beta, drift_step):
    """Share of the injection's small-signal pull that acts ahead of the PFD's sample.

    before and after are the offsets at the last edge of one period and the first
    edge a period longer by drift_step. The pulse follows the reference, so it moves
    drift_step later against the ring, and the sample moves with it less what the
    pulse's part ahead of the edge no longer pulls.
    """
    if not all(np.isfinite(x) for x in (before, after, beta, drift_step)) or drift_step == 0:
        raise ValueError("offsets, beta and the drift step must be finite, and the step not zero")
    if not 0 < beta < 1:
        raise ValueError(f"beta {beta} is outside 0 to 1")
    share = (1 + (after - before) / drift_step) / beta
    if not 0 < share < 1:
        raise ValueError(f"the pull ahead of the sample comes out at {share:.3f} of beta, outside 0 to 1")
    return float(share)


def kick_gain(step_charge, window_charge, step_error, icp):
    """Charge on the filter in the step's cycle against what the pump's DC current gives for its error.

    step_error is the step cycle's offset less the one before the step, and
    window_charge the mean charge a cycle before it, which is taken off.
    """
    values = (step_charge, window_charge, step_error, icp)
    if not all(np.isfinite(x) for x in values) or icp <= 0 or step_error == 0:
        raise ValueError("charges, the step's error and the pump current must be finite, the current positive")
    gain = (step_charge - window_charge) / (step_error * icp)
    if not 0.5 < gain < 1.5:
        raise ValueError(f"the step cycle's charge is {gain:.3f} of the pump's DC current times its error")
    return float(gain)


def agreement_pct(transistor, model, step):
    """Largest difference of two step responses over the cycles above a tenth of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise ValueError("responses of different length")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a response is not finite")
    large = np.abs(model) > AGREEMENT_FLOOR * abs(step)
    if not np.any(large):
        raise ValueError("the model's response never exceeds a tenth of the step")
    if large[-1]:
        raise ValueError("the model's response is still above a tenth of the step at the last recorded cycle, "
                         "so the record is too short to compare")
    return float(np.max(np.abs(transistor[large] - model[large])) / abs(step) * 100)


def lane_figures(t, phases, half, window_edges):
    """Each lane's own jitter over the window, and the edge at the injected crossing.

    Each lane's rising and falling edges between the first and last window edges
    give a peak-to-peak TIE each. ph0 rises, and ph4 falls, within picoseconds of
    each gated reference edge, where the injection acts, so that edge of each
    window cycle is set against the line through the cycle's other edges, and the
    largest offset is kept. None when an output missed or gained an edge.
    """
    start, stop = window_edges[0], window_edges[-1]
    cycle_starts = window_edges[:-1] - VCO_PERIOD / 2
    rise_pp, fall_pp, edges = [], [], {}
    try:
        for k, wave in enumerate(phases):
            for edge, pp in (("rise", rise_pp), ("fall", fall_pp)):
                found = measure.crossings(t, wave, half, edge)
                edges[k, edge] = found
                pp.append(float(np.ptp(measure.tie(found[(found >= start) & (found < stop)], VCO_PERIOD))))
        injected = {
            "ph0_rise": measure.worst_line_offset(edges[0, "rise"], VCO_PERIOD, cycle_starts, DIVIDE),
            "ph4_fall": measure.worst_line_offset(edges[4, "fall"], VCO_PERIOD, cycle_starts, DIVIDE),
        }
    except ValueError:
        return None
    return {"rise_pp": rise_pp, "fall_pp": fall_pp, "injected": injected,
            "lane_jitter": max(rise_pp + fall_pp)}


def lock_figures(t, ref_gated, fb_gated, phases, vctrl, c1, supply, vdd, c1_farad, c2_farad, after):
    """Lock decision and figures of the closed run.

    Reference edge 0 is the lead-in. Cycles WINDOW_START to WINDOW_START + WINDOW - 1
    give the jitter, net charge and power at the equilibrium, and the after cycles
    from STEP_CYCLE on the response to the phase step. The step's cycle also gives
    the charge on the filter from half a period before its edge to half a period
    before the next.
    """
    half = vdd / 2
    ref_edges = measure.crossings(t, ref_gated, half, "rise")
    fb_edges = measure.crossings(t, fb_gated, half, "rise")
    if ref_edges.size != STEP_CYCLE + after + 1:
        raise ValueError(f"{ref_edges.size} reference edges, not {STEP_CYCLE + after + 1}")
    errors = phase_errors(ref_edges, fb_edges)[1:]

    # ph0 rises within picoseconds of the gated reference, so each count runs from
    # half a VCO period after one reference edge to half a period after the next
    ph0_edges = measure.crossings(t, phases[0], half, "rise")
    counts = measure.edges_between(ph0_edges, ref_edges + VCO_PERIOD / 2)
    response = errors[STEP_CYCLE:]
    settled = bool(np.all(np.isfinite(response)) and np.ptp(response[-SETTLED_CYCLES:]) <= SETTLED)
    locked = bool(np.all(counts == DIVIDE) and settled)

    start, stop = ref_edges[1 + WINDOW_START], ref_edges[1 + WINDOW_START + WINDOW]
    lanes = lane_figures(t, phases, half, ref_edges[1 + WINDOW_START:1 + WINDOW_START + WINDOW + 1])
    dj = None if lanes is None else max(lanes["rise_pp"])
    # net pump charge a cycle, from the charge gained by C1 and C2
    charge = filter_charge(t, vctrl, c1, start, stop, (c1_farad, c2_farad)) / WINDOW
    power = -vdd * measure.charge(t, supply, start, stop) / (stop - start)
    baseline = float(np.mean(errors[WINDOW_START:WINDOW_START + WINDOW]))
    step_edges = ref_edges[1 + STEP_CYCLE:3 + STEP_CYCLE] - REF_PERIOD / 2
    step_charge = filter_charge(t, vctrl, c1, step_edges[0], step_edges[1], (c1_farad, c2_farad))
    return {"locked": int(locked), "counts": counts, "errors": errors, "dj": dj, "lanes": lanes,
            "charge": float(charge), "power": power, "baseline": baseline,
            "response": response - baseline, "step_charge": step_charge}


# transistor runs

class Runs:
    """The corner's transistor runs, in the order the bench needs them."""

    def __init__(self, corner, log):
        self.corner = corner
        self.log = log
        self.ring_seen = {}
        self.steps = 0
        self.seconds = 0.0
        self.macro_search = 0

    def run(self, name, deck, source_first=False):
        retry = deck.replace(SOLVER, SOLVER + "\n" + OP_RETRY, 1)
        tries = [("gmin stepping before source stepping", deck), ("larger iteration limits", retry)]
        tries += [(label, retry.replace(OP_RETRY, OP_RETRY + "\n" + options, 1)) for label, options in SOLVER_RETRIES]
        tries += [(f"the hold moved by {volts * 1e6:+.0f} uV", nudged_hold(retry, volts)) for volts in OP_NUDGES]
        if source_first:
            tries[:0] = [("source stepping alone", deck.replace(SOLVER, SOLVER + "\n" + SOURCE_FIRST, 1)),
                         ("source stepping alone with larger iteration limits",
                          deck.replace(SOLVER, SOLVER + "\n" + SOURCE_FIRST + "\n" + OP_RETRY, 1))]
        # The closed run has needed its probe's search or a later one, so each macro
        # deck starts from the search that found the last one's point. At tt that
        # skips two failed searches, about 80 s.
        first = self.macro_search if source_first else 0
        order = list(range(first, len(tries))) + list(range(first))
        for place, attempt in enumerate(order):
            label, text = tries[attempt]
            try:
                text, seconds = spice.run(self.corner, name, text)
                break
            except spice.SimulationError as error:
                if place < len(order) - 1 and spice.operating_point_failed(error):
                    self.log(f"{name}: no operating point, run again with {tries[order[place + 1]][0]}")
                    continue
                raise
        if source_first:
            self.macro_search = attempt
        steps = int(spice.value(text, "steps"))
        self.steps += steps
        self.seconds += seconds
        return steps, seconds

    def ring_stop(self, code, vctrl):
        """End of a ring run, and the rising edges it must hold to be read."""
        return RING_STOP, RING_SKIP + 2

    def ring_frequency(self, code, vctrl, max_step):
        key = (code, round(vctrl, 7), max_step)
        if key not in self.ring_seen:
            name = f"ring_b{code:02d}_{vctrl * 1e3:.3f}mv_{max_step * 1e12:.2f}ps"
            stop, edges = self.ring_stop(code, vctrl)
            self.run(name, ring_deck(self.corner, name, code, vctrl, max_step, stop))
            t, (ph0,) = measure.read_wrdata(self.corner.path(name + ".txt"))
            seen = measure.crossings(t, ph0, self.corner.vdd / 2, "rise").size
            if seen < edges and stop < RING_STOP:
                self.log(f"ring, band {code} at {vctrl * 1e3:.2f} mV: {seen} rising edges by {stop * 1e9:.2f} ns, "
                         f"run again to {RING_STOP * 1e9:.1f} ns")
                self.run(name, ring_deck(self.corner, name, code, vctrl, max_step))
                t, (ph0,) = measure.read_wrdata(self.corner.path(name + ".txt"))
            self.ring_seen[key] = measure.frequency(t, ph0, self.corner.vdd / 2, skip=RING_SKIP)
            self.log(f"ring, band {code:2d} at {vctrl * 1e3:.2f} mV: {self.ring_seen[key] / 1e9:.5f} GHz")
        return self.ring_seen[key]

    def search_frequency(self, code, vctrl, max_step):
        """ring_frequency, or at SEARCH_FINE_STEP where the run at max_step collapsed after its operating point."""
        return pfd.again_if_collapsed(f"ring, band {code} at {vctrl * 1e3:.2f} mV",
                                      lambda step: self.ring_frequency(code, vctrl, step),
                                      max_step, SEARCH_FINE_STEP, report=self.log)

    def band_search(self, max_step):
        """Binary search on the ring at vmid, then the nearer neighbour."""
        target = DIVIDE * REF_HZ
        vmid = self.corner.vdd / 2
        code = 0
        for bit in reversed(range(BAND_BITS)):
            trial = code | (1 << bit)
            # a set bit adds capacitance, so a trial still above the target keeps the bit
            if self.search_frequency(trial, vmid, max_step) >= target:
                code = trial
        for neighbour in (code - 1, code + 1):
            if 0 <= neighbour < 2 ** BAND_BITS:
                nearer = self.search_frequency(neighbour, vmid, max_step) - target
                if abs(nearer) < abs(self.search_frequency(code, vmid, max_step) - target):
                    code = neighbour
        return code

    def align(self, code, vhold, max_step):
        """Injection off, one reference edge: path delay, feedback edges and the macro's frequency."""
        signals = ("v(ref)", "v(xgi.refg)", "v(xgi.fbg)", "v(xgi.rph0)")
        edges = [ALIGN_EDGE, ALIGN_EDGE + REF_PERIOD]
        deck = macro_deck(self.corner, "align", code, vhold, edges, False, ALIGN_STOP, max_step, signals)
        steps, seconds = self.run("align", deck, source_first=True)
        t, (ref, ref_gated, fb_gated, rph0) = measure.read_wrdata(self.corner.path("align.txt"))
        half = self.corner.vdd / 2
        ref_rise = measure.crossings(t, ref, half, "rise")
        ref_gated_rise = measure.crossings(t, ref_gated, half, "rise")
        fb_rise = measure.crossings(t, fb_gated, half, "rise")
        ring_rise = measure.crossings(t, rph0, half, "rise")
        if ref_rise.size < 2 or ref_gated_rise.size < 2 or fb_rise.size < 1 or ring_rise.size < 8:
            raise ValueError("the alignment run lacks a reference, gated or ring edge")
        # A window that changes while ph0 is high also passes the next ph0 edge, and the
        # first gated edge, which places the reference, is then the window's own.
        refuse_doubled_feedback("align", fb_rise)
        frequency = (ring_rise.size - 1 - RING_SKIP) / (ring_rise[-1] - ring_rise[RING_SKIP])
        delay = ref_gated_rise[1] - edges[1]
        self.log(f"alignment run: source to gated reference {delay * 1e12:.2f} ps, "
                 f"gated feedback at {fb_rise[0] * 1e9:.4f} ns, macro free-running {frequency / 1e9:.5f} GHz "
                 f"({seconds:.0f} s, {steps} steps)")
        return delay, fb_rise[0], frequency

    def probe(self, name, code, vhold, edges, fine_from, filter_farad):
        """Injection on: offsets at the injected edges, pulse charges and pulse width.

        edges start with the lead-in edge. vctrl is held but for RELEASED_CYCLES after
        the first HELD_CYCLES, where the loop runs closed on its filter. The run goes
        at the closed run's steps from fine_from on, and at the coarse step before.
        Returns the offsets, the charges into the hold of the pulses at every injected
        edge but the last, the charge on the filter (C1 and C2 of filter_farad) of the
        first released pulse, C1's mean voltage over that cycle, the pulse width, and
        each injected edge's pulse lead over its sampled ring edge.
        """
        stop = edges[-1] + RECORD_TAIL
        signals = ("v(xgi.refg)", "v(xgi.fbg)", "i(vhold)", "v(xgi.pulse)", "v(vctrl)", "v(xgi.xlpf.c1)",
                   "v(xgi.rph0)")
        released = (edges[2 + HELD_CYCLES] - RELEASE_LEAD, edges[2 + HELD_CYCLES + RELEASED_CYCLES] - RELEASE_LEAD)
        if fine_from > 0:
            deck = macro_deck(self.corner, name, code, vhold, edges, True, stop, COARSE_STEP, signals,
                              release=released, fine=(CLOSED_MAX_STEP, fine_from, stop + REF_PERIOD))
        else:
            deck = macro_deck(self.corner, name, code, vhold, edges, True, stop, CLOSED_MAX_STEP, signals,
                              release=released)
        steps, seconds = self.run(name, deck, source_first=True)
        t, (ref_gated, fb_gated, hold, pulse, vctrl, c1, ring) = measure.read_wrdata(self.corner.path(name + ".txt"))
        half = self.corner.vdd / 2
        ref_edges = measure.crossings(t, ref_gated, half, "rise")
        fb_edges = measure.crossings(t, fb_gated, half, "rise")
        if ref_edges.size != len(edges):
            raise ValueError(f"{name}: {ref_edges.size} gated reference edges, not {len(edges)}")
        refuse_doubled_feedback(name, fb_edges)
        errors = phase_errors(ref_edges, fb_edges)[1:]
        if not np.all(np.isfinite(errors)):
            raise spice.SimulationError(f"{name}: a reference edge has no feedback edge within half a period")
        if np.any(np.abs(errors) > VCO_PERIOD / 4):
            raise spice.SimulationError(f"{name}: the gated feedback edge is a quarter VCO period or more "
                                        "from the reference, so the divider or the ring started elsewhere")
        charges = cycle_charges(t, hold, ref_edges, errors.size - 1)
        opened, next_edge = ref_edges[1 + HELD_CYCLES + 1], ref_edges[1 + HELD_CYCLES + 2]
        closed = filter_charge(t, vctrl, c1, opened, next_edge, filter_farad)
        inside = (t >= opened) & (t <= next_edge)
        base = float(np.trapezoid(c1[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        width = pulse_width(t, pulse, half, edges[1])
        leads = pulse_leads(t, pulse, ring, half, ref_edges[1:] + errors)
        self.log(f"{name}: vctrl {vhold * 1e3:.3f} mV, fb - ref per cycle "
                 + " ".join(f"{e * 1e12:.2f}" for e in errors)
                 + " ps, charge into the hold " + " ".join(f"{q * 1e15:+.3f}" for q in charges)
                 + f" fC, released {closed * 1e15:+.3f} fC at {base * 1e3:.4f} mV, pulse {width * 1e12:.1f} ps,"
                 + " pulse ahead of the ring edge " + " ".join(f"{x * 1e12:.2f}" for x in leads)
                 + f" ps ({seconds:.0f} s, {steps} steps)")
        return errors, charges, closed, base, width, leads


def nudged_hold(deck, volts):
    """The deck with its held vctrl moved by volts; a deck without a held vctrl is returned as it is."""
    found = re.search(r"(?m)^(vhold (?:hold|vctrl) 0 )([-+0-9.eE]+)$", deck)
    if not found:
        return deck
    return deck[:found.start(2)] + f"{float(found.group(2)) + volts:.7f}" + deck[found.end(2):]


def lpf_values(netlist, rfac, cfac):
    """R, C1 and C2 of the filter from the netlist, scaled to the corner."""
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"(?ims)^\.subckt\s+lpf\b(.*?)^\.ends", text)
    if not body:
        raise ValueError("no lpf subcircuit in the netlist")
    values = {}
    for name in ("R1", "C1", "C2"):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpf]?)\*(rfac|cfac)\}}", body.group(1))
        if not found:
            raise ValueError(f"no {name} line of the expected form in lpf")
        scale = {"k": 1e3, "p": 1e-12, "f": 1e-15, "": 1.0}[found.group(2).lower()]
        values[name] = float(found.group(1)) * scale * (rfac if found.group(3) == "rfac" else cfac)
    return values["R1"], values["C1"], values["C2"]


def pump_fit(corner, log):
    """Up and down currents from a DC sweep of the transistor pump, as linear fits."""
    spice.run(corner, "pump_dc", pump.dc_deck(corner))
    sweep, (iout_up, _, _) = measure.read_wrdata(corner.path("up.txt"))
    sweep_dn, (iout_dn,) = measure.read_wrdata(corner.path("dn.txt"))
    if not np.allclose(sweep, sweep_dn):
        raise ValueError("pump sweeps do not line up")
    up = np.polyfit(sweep, iout_up, 1)
    down = np.polyfit(sweep, -iout_dn, 1)
    log(f"pump: up {np.polyval(up, 0.35) * 1e6:.2f} uA, down {np.polyval(down, 0.35) * 1e6:.2f} uA at 0.35 V")
    return (float(up[1]), float(up[0])), (float(down[1]), float(down[0]))


def cell_netlist(path):
    """Leaf cells of the configuration and the parents below the macro, in one file.

    Device lines are renamed from M to N, as signoff does, because ngspice takes
    OSDI devices only under N.
    """
    with open("signoff/gigainject.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    parts = []
    for cell in list(cells) + ["cp", "ring", "lanes", "div16"]:
        with open(os.path.join("cells", cell + ".sp")) as handle:
            parts.append(re.sub(r"^M", "NM", handle.read(), flags=re.MULTILINE))
    with open(path, "w") as handle:
        handle.write("\n".join(parts))
    return path


def first_guess(runs, cap):
    """Band, frequency fit and alignment, every run at one step cap."""
    corner, log = runs.corner, runs.log
    vmid = corner.vdd / 2
    target = DIVIDE * REF_HZ

    # band and first guess on the ring
    code = runs.band_search(cap)
    points = [vmid - FIT_SPAN, vmid, vmid + FIT_SPAN]
    ring_fit = np.polyfit(points, [runs.ring_frequency(code, v, cap) for v in points], 2)
    roots = np.roots(ring_fit - np.array([0.0, 0.0, target]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise ValueError(f"band {code} does not reach {target / 1e9:.3f} GHz on the ring's fit")
    guess = float(roots[np.argmin(np.abs(roots - vmid))])
    kvco = float(np.polyval(np.polyder(ring_fit), guess))
    log(f"band {code}, ring fit gives {target / 1e9:.3f} GHz at {guess * 1e3:.3f} mV, local Kvco {kvco / 1e9:.3f} GHz/V")

    # the macro runs a little off the ring alone, so scale the fit by the alignment run
    # At 200 MHz at ff (band 28) the alignment run collapsed at 2 ps 5.5 ns in, after its
    # operating point. The 1 ps rerun's frequency is the one the probes then correct.
    delay, fb_edge, macro_hz = pfd.again_if_collapsed("alignment run", lambda step: runs.align(code, guess, step),
                                                      cap, SEARCH_FINE_STEP, report=log)
    scale = macro_hz / np.polyval(ring_fit, guess)
    kvco *= scale
    vhold = guess + (target - macro_hz) / kvco

    # first counted reference edge, putting the gated reference onto the gated feedback
    # edge, with room for the lead-in edge before it
    first_edge = fb_edge - delay
    while first_edge < ALIGN_EDGE + REF_PERIOD:
        first_edge += REF_PERIOD
    return {"cap": cap, "code": code, "freq_fit": ring_fit * scale, "kvco": kvco, "scale": scale,
            "vhold": vhold, "first_edge": first_edge, "aligned_hz": macro_hz}


def injection_off_step(runs, up, down, rfac, cfac, out):
    """The tracking loop alone, released with a phase error, against the model.

    Injection stays off, so the error decays only through the pump and filter at the
    loop's own bandwidth, which shows crossover and damping on transistors.
    """
    corner, log = runs.corner, runs.log
    start = first_guess(runs, COARSE_STEP)
    code, vhold, freq_fit = start["code"], start["vhold"], start["freq_fit"]
    edge = placed(start["first_edge"], -PHASE_STEP, np.polyval(freq_fit, vhold), start["aligned_hz"])
    edges = edge + REF_PERIOD * np.arange(-1, OFF_STEP_CYCLES)
    signals = ["v(xgi.refg)", "v(xgi.fbg)", "v(vctrl)"]
    deck = macro_deck(corner, "off_step", code, vhold, edges, False, edges[-1] + REF_PERIOD / 2,
                      COARSE_STEP, signals, release=edges[1] - REF_PERIOD / 2)
    steps, seconds = runs.run("off_step", deck, source_first=True)
    t, (ref_gated, fb_gated, vctrl) = measure.read_wrdata(corner.path("off_step.txt"))
    half = corner.vdd / 2
    ref_edges = measure.crossings(t, ref_gated, half, "rise")
    if ref_edges.size != OFF_STEP_CYCLES + 1:
        raise ValueError(f"{ref_edges.size} reference edges, not {OFF_STEP_CYCLES + 1}")
    errors = phase_errors(ref_edges, measure.crossings(t, fb_gated, half, "rise"))[1:]
    if not np.all(np.isfinite(errors)):
        raise spice.SimulationError("a reference edge has no feedback edge within half a period")
    log(f"injection-off run: {seconds:.0f} s, {steps} steps")

    # Injection stays off in the model too, so beta and the lock range do not enter.
    r, c1, c2 = lpf_values(corner.netlist, rfac, cfac)
    fit = loop_model.Fit(fref=REF_HZ, divide=DIVIDE, freq_coeffs=tuple(float(c) for c in freq_fit),
                         beta=0.5, lock_range=10e-12, inj_null=0.0, pfd_null=0.0,
                         icp_up=up, icp_dn=down, r=r, c1=c1, c2=c2, vdd=corner.vdd)
    stop = OFF_STEP_CYCLES * REF_PERIOD
    model_t, model_e, _, _ = loop_model.run(fit, corner.path("model"), "off_step", vctrl0=vhold, v_c1_0=vhold,
                                            e0=errors[0], inj_on_at=2 * stop, t_stop=stop)
    model = loop_model.per_cycle(model_t, model_e, 0.0, OFF_STEP_CYCLES, REF_HZ)
    agreement = agreement_pct(errors, model, PHASE_STEP)

    # overshoot past zero, and the first cycle from which the error stays within a tenth
    overshoot = float(max(0.0, np.max(-np.sign(errors[0]) * errors)))
    outside = np.nonzero(np.abs(errors) > OFF_STEP_SETTLED * PHASE_STEP)[0]
    settle = int(outside[-1] + 1) if outside.size else 0
    log("fb - ref per cycle, ps: " + " ".join(f"{e * 1e12:.2f}" for e in errors))
    log("model, ps: " + " ".join(f"{e * 1e12:.2f}" for e in model))
    with open(out, "w") as handle:
        handle.write(f"# written by benches/loop.py --injection-off-step at {corner.name}: fb - ref at the PFD,"
                     " transistor macro (schematic) and the fitted model, injection off\n")
        handle.write("cycle,transistor_ps,model_ps\n")
        for cycle, (ours, theirs) in enumerate(zip(errors, model)):
            handle.write(f"{cycle},{ours * 1e12:.4f},{theirs * 1e12:.4f}\n")
    print(f"band = {code}")
    print(f"vctrl_mv = {vhold * 1e3:.4f}")
    print(f"first_error_ps = {errors[0] * 1e12:.3f}")
    print(f"overshoot_ps = {overshoot * 1e12:.3f}")
    print(f"settle_cycles = {settle}")
    print(f"model_err_pct = {agreement:.2f}")
    print(f"transistor_steps = {runs.steps}")
    print(f"transistor_minutes = {runs.seconds / 60:.2f}")


def add_reference_argument(parser):
    """--ref-mhz, whose default comes from GIGAINJECT_REF_MHZ where that is set."""
    default = os.environ.get(REF_ENVIRONMENT, str(REF_MHZ))
    parser.add_argument("--ref-mhz", type=reference_mhz, default=reference_mhz(default),
                        help=f"reference frequency, {REF_LOW_MHZ:g} to {REF_HIGH_MHZ:g} MHz "
                             f"(default {REF_ENVIRONMENT} or {REF_MHZ:g})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", action="store_true",
                        help="the transistor cells of cells/, outside signoff")
    parser.add_argument("--corner", default="tt", help="corner of the limits file, with --cells")
    parser.add_argument("--injection-off-step", metavar="CSV",
                        help="run the tracking loop's phase step with injection off instead, writing CSV")
    add_reference_argument(parser)
    args = parser.parse_args()
    set_reference(args.ref_mhz)
    if args.cells:
        folder = f"build/{'off_step' if args.injection_off_step else 'loop_cells'}_{args.corner}"
        environ = spice.outside_environment(folder, cell_netlist(folder + "/cells.sp"), args.corner)
        corner = spice.Corner(environ)
    else:
        environ = os.environ
        corner = spice.Corner()
    rfac = float(environ.get("SIGNOFF_RFAC", "nan"))
    cfac = float(environ.get("SIGNOFF_CFAC", "nan"))
    if not (np.isfinite(rfac) and np.isfinite(cfac)):
        raise ValueError("SIGNOFF_RFAC and SIGNOFF_CFAC are not set")
    started = time.monotonic()

    def log(text):
        print("# " + text, flush=True)

    runs = Runs(corner, log)
    vmid = corner.vdd / 2
    target = DIVIDE * REF_HZ

    up, down = pump_fit(corner, log)
    if args.injection_off_step:
        injection_off_step(runs, up, down, rfac, cfac, args.injection_off_step)
        return
    start = first_guess(runs, COARSE_STEP)
    code, freq_fit, kvco, scale = start["code"], start["freq_fit"], start["kvco"], start["scale"]
    vhold, first_edge = start["vhold"], start["first_edge"]

    # The ring runs faster at the closed run's shorter steps (0.02% from 2 to 1.25 ps
    # at tt), which moves the equilibrium by about 0.25 mV. The shift is taken from
    # the ring alone, and the probe runs at the closed run's steps.
    fine = runs.ring_frequency(code, vhold, CLOSED_MAX_STEP)
    coarse = runs.ring_frequency(code, vhold, start["cap"])
    shift = (fine - coarse) * scale
    log(f"shorter steps move the free-running frequency by {shift / 1e6:+.3f} MHz")
    fine_fit = np.array(freq_fit, dtype=float)
    fine_fit[-1] += shift
    vhold -= shift / kvco
    icp = (np.polyval(up[::-1], vhold) + np.polyval(down[::-1], vhold)) / 2

    lead_until = first_edge - FINE_LEAD * REF_PERIOD

    def lead(step, vctrl, offset):
        """First counted edge at an offset, and the time from which the run goes at the closed run's steps.

        At the coarse step the run leads in at that step, and at the closed run's
        steps it runs at them from the start.
        """
        fine_hz = np.polyval(fine_fit, vctrl)
        if step <= CLOSED_MAX_STEP:
            return placed(first_edge, offset, fine_hz, start["aligned_hz"]), 0.0
        coarse = (lead_until, np.polyval(freq_fit, vctrl))
        return placed(first_edge, offset, fine_hz, start["aligned_hz"], coarse=coarse), lead_until

    # equilibrium probe
    f_probe = np.polyval(fine_fit, vhold)
    r, c1, c2 = lpf_values(corner.netlist, rfac, cfac)

    def probe_at(step):
        edge, fine_from = lead(step, vhold, 0.0)
        return runs.probe("probe", code, vhold, probe_edges(edge, REF_PERIOD, DRIFT_STEP), fine_from, (c1, c2))

    errors, charges, closed, closed_vctrl, width, leads = pfd.again_if_collapsed("probe", probe_at, COARSE_STEP,
                                                                                 CLOSED_MAX_STEP, report=log)
    ends = np.cumsum([HELD_CYCLES, RELEASED_CYCLES, SHIFTED_CYCLES])
    for segment, end in zip(("held", "released", "shifted"), ends):
        if abs(errors[end] - errors[end - 1]) > LOCKED_STEP:
            raise spice.SimulationError(f"the probe's {segment} segment did not lock to the injection")
    found = equilibrium(errors, charges, closed, icp, DRIFT_STEP)
    beta = found["beta"]
    log(f"probe: beta {beta:.3f}; settled offset and charge a cycle held {found['settled_held'] * 1e12:.2f} ps, "
        f"{found['charge_held'] * 1e15:+.4f} fC, released {found['settled_closed'] * 1e12:.2f} ps, "
        f"{found['charge_closed'] * 1e15:+.4f} fC, shifted {found['settled_shifted'] * 1e12:.2f} ps, "
        f"{found['charge_shifted'] * 1e15:+.4f} fC; slope {found['slope'] * 1e3:.3f} against "
        f"{found['expected_slope'] * 1e3:.3f} fC/ps from Icp and beta")
    if not found["trusted"]:
        log("the probe's slope is not trusted, so the step follows Icp and beta")

    # the drift that nulls the closed loop's charge, reached by vctrl on the macro's Kvco
    step = found["drift_shift"] * target / (REF_PERIOD * np.polyval(np.polyder(fine_fit), vhold))
    expected = found["settled"]
    vhold = closed_vctrl + step
    log(f"equilibrium vctrl {vhold * 1e3:.4f} mV, {step * 1e6:+.1f} uV from the released cycle's, "
        f"expected offset {expected * 1e12:.2f} ps")

    # static offsets for the model, from the held segments
    settled = np.array([found["settled_held"], found["settled_shifted"]])
    segment_charges = np.array([found["charge_held"], found["charge_shifted"]])
    pfd_null = float(np.mean(settled - segment_charges / icp))
    periods = np.array([REF_PERIOD, REF_PERIOD + DRIFT_STEP])
    drifts = (f_probe * periods / DIVIDE - 1) * periods
    inj_null = float(np.mean(settled + drifts / beta))

    # The pulse's part ahead of the sampled ring edge, at the injection null, from the
    # probe's cycles at one period, and its share of the pull from the first longer one.
    level = slice(1, HELD_CYCLES + RELEASED_CYCLES + 1)
    pulse_lead = float(np.mean(leads[level] - errors[level])) + inj_null
    last = HELD_CYCLES + RELEASED_CYCLES
    share = lead_share(errors[last], errors[last + 1], beta, DRIFT_STEP)

    # the model runs on the ring as the closed run sees it, at the short steps
    fit = loop_model.Fit(fref=REF_HZ, divide=DIVIDE, freq_coeffs=tuple(float(c) for c in fine_fit),
                         beta=beta, lock_range=beta * width / 2, inj_null=inj_null, pfd_null=pfd_null,
                         icp_up=up, icp_dn=down, r=r, c1=c1, c2=c2, vdd=corner.vdd,
                         pulse_lead=pulse_lead, lead_share=share)
    log(f"model fit: beta {beta:.3f}, lock range {fit.lock_range * 1e12:.2f} ps a cycle, injection null "
        f"{inj_null * 1e12:.2f} ps, PFD null {pfd_null * 1e12:.2f} ps, R {r:.0f} ohm, C1 {c1 * 1e12:.1f} pF, "
        f"C2 {c2 * 1e12:.2f} pF; pulse {pulse_lead * 1e12:.2f} of {fit.pulse_width * 1e12:.2f} ps ahead of the "
        f"sampled ring edge at the injection null, with {share:.3f} of the pull, so the pull on a ring early by "
        f"the whole pulse stops at {fit.early_window * fit.pull_rate * REF_PERIOD * 1e12:.2f} ps a cycle")

    # closed transistor run from the equilibrium, then the phase step
    after = after_step_cycles(beta, corner.process)
    shifts = np.where(np.arange(-1, STEP_CYCLE + after) >= STEP_CYCLE, PHASE_STEP, 0.0)
    signals = (["v(xgi.refg)", "v(xgi.fbg)", "v(vctrl)", "v(xgi.xlpf.c1)", "i(vsup)"]
               + [f"v(ph{k})" for k in range(8)])

    def closed_at(step):
        edge, fine_from = lead(step, vhold, expected)
        edges = edge + REF_PERIOD * np.arange(-1, STEP_CYCLE + after) + shifts
        fine_until = edges[1 + STEP_CYCLE] + FINE_MARGIN
        deck = macro_deck(corner, "closed", code, vhold, edges, True, edges[-1] + RECORD_TAIL, COARSE_STEP, signals,
                          release=edges[1 + WINDOW_START] - RELEASE_LEAD,
                          fine=(CLOSED_MAX_STEP, fine_from, fine_until))
        return runs.run("closed", deck, source_first=True) + (fine_from, fine_until)

    steps, seconds, fine_from, fine_until = pfd.again_if_collapsed("closed run", closed_at, COARSE_STEP,
                                                                   CLOSED_MAX_STEP, report=log)
    t, columns = measure.read_wrdata(corner.path("closed.txt"))
    fine = (t >= fine_from) & (t < fine_until)
    log(f"closed run: {np.count_nonzero(fine)} steps at {CLOSED_MAX_STEP * 1e12:.2f} ps from "
        f"{fine_from * 1e9:.3f} to {fine_until * 1e9:.3f} ns, {np.count_nonzero(~fine)} at "
        f"{COARSE_STEP * 1e12:.2f} ps outside")
    ref_gated, fb_gated, vctrl, c1_node, supply = columns[:5]
    figures = lock_figures(t, ref_gated, fb_gated, columns[5:], vctrl, c1_node, supply, corner.vdd, c1, c2, after)
    log(f"closed run: {seconds:.0f} s, {steps} steps")
    log("VCO cycles per reference cycle: " + " ".join(str(c) for c in figures["counts"]))
    log("fb - ref per injected cycle, ps: " + " ".join(f"{e * 1e12:.2f}" for e in figures["errors"]))

    # the pump's kick in the step's cycle, against its DC current at the equilibrium
    response = figures["response"]
    side = down if response[0] < 0 else up
    gain = kick_gain(figures["step_charge"], figures["charge"], response[0], np.polyval(side[::-1], vhold))
    fit = dataclasses.replace(fit, pump_gain=gain)
    log(f"step cycle: {(figures['step_charge'] - figures['charge']) * 1e15:+.3f} fC on the filter for "
        f"{response[0] * 1e12:+.2f} ps, {gain:.3f} of the pump's DC current; the model's pump takes that gain")

    # settling run on the model
    model_folder = corner.path("model")
    os.makedirs(model_folder, exist_ok=True)
    settling = loop_model.settling_run(fit, model_folder, vmid=vmid, inj_on_at=MODEL_INJECTION_ON,
                                       t_stop=MODEL_STOP, phase_error=PHASE_STEP)
    log(f"model settling run from vmid: locked {int(settling['locked'])}, final vctrl "
        f"{settling['vctrl'] * 1e3:.3f} mV, last offsets "
        + " ".join(f"{e * 1e12:.2f}" for e in settling["samples"][-4:]) + " ps")

    # The step's response against the model's, each from its own equilibrium. The
    # closed run goes to the coarse step FINE_MARGIN after the step's edge, where the
    # ring runs slower by the shift measured on the ring alone, and so does the model.
    falls = bool(abs(response[1]) < abs(response[0]) and np.sign(response[0]) == np.sign(-PHASE_STEP))
    model_vctrl, model_e = loop_model.equilibrium(fit)
    model = loop_model.step_response(fit, model_folder, vctrl_eq=model_vctrl, e_eq=model_e, step=-PHASE_STEP,
                                     cycles=response.size, ring_step=(FINE_MARGIN, -shift))
    agreement = agreement_pct(response, model, PHASE_STEP)
    log("response to the step, ps: " + " ".join(f"{e * 1e12:.2f}" for e in response))
    log("model response, ps: " + " ".join(f"{e * 1e12:.2f}" for e in model))
    with open(corner.path("step_response.csv"), "w") as handle:
        handle.write("# written by benches/loop.py: fb - ref at the PFD less the offset before the step\n")
        handle.write("cycle,transistor_ps,model_ps\n")
        for cycle, (ours, theirs) in enumerate(zip(response, model)):
            handle.write(f"{cycle},{ours * 1e12:.4f},{theirs * 1e12:.4f}\n")

    locked = int(figures["locked"] and falls and settling["locked"])
    gate = icp * CHARGE_GATE / beta
    print(f"ref_mhz = {REF_HZ / 1e6:g}")
    print(f"locked = {locked}")
    print(f"transistor_locked = {figures['locked']}")
    print(f"model_locked = {int(settling['locked'])}")
    print(f"band = {code}")
    print(f"vctrl_eq_mv = {vhold * 1e3:.4f}")
    print(f"static_offset_ps = {pfd_null * 1e12:.3f}")
    print(f"lock_range_ps = {fit.lock_range * 1e12:.3f}")
    print(f"drift_ps = {(np.polyval(fine_fit, vhold) / target - 1) * REF_PERIOD * 1e12:.4f}")
    print(f"beta = {beta:.4f}")
    print(f"net_charge_fc = {figures['charge'] * 1e15:.4f}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    print(f"model_err_pct = {agreement:.2f}")
    if figures["dj"] is None:
        log("a phase output missed or gained an edge in the window, so no deterministic jitter is given")
    elif abs(figures["charge"]) > gate:
        log(f"net charge {figures['charge'] * 1e15:.4f} fC a cycle is over the {gate * 1e15:.4f} fC gate, "
            f"so the offset has not settled and no deterministic jitter is given "
            f"(the jitter read would be {figures['dj'] * 1e12:.3f} ps)")
    else:
        lanes = figures["lanes"]
        log("each lane's TIE over the window, rising edges, ps: "
            + " ".join(f"ph{k} {pp * 1e12:.3f}" for k, pp in enumerate(lanes["rise_pp"])))
        log("each lane's TIE over the window, falling edges, ps: "
            + " ".join(f"ph{k} {pp * 1e12:.3f}" for k, pp in enumerate(lanes["fall_pp"])))
        log("edge at the injected crossing against its cycle's line, worst of the window, ps: "
            + ", ".join(f"{name.replace('_', ' ')} {offset * 1e12:+.3f}"
                        for name, offset in lanes["injected"].items()))
        print(f"dj_pp_ps = {figures['dj'] * 1e12:.4f}")
        print(f"lane_jitter_ps = {lanes['lane_jitter'] * 1e12:.4f}")
    print(f"transistor_steps = {runs.steps}")
    print(f"transistor_minutes = {runs.seconds / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
