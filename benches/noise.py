#!/usr/bin/env python3
"""Random jitter at 4 GHz, an estimate from the ring's impulse sensitivity and .noise at its bias points."""

import argparse
import csv
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import cold_start  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pfd  # noqa: E402
import spice  # noqa: E402

DIVIDE = loop.DIVIDE
REF_HZ = loop.REF_HZ
TARGET_HZ = DIVIDE * REF_HZ
PHASES = 8
RING_STEP = loop.COARSE_STEP

# integration band of the specification
BAND_LOW = 10e3
BAND_HIGH = 125e6
GRID_PER_DECADE = 40

# Kicks of +-1 fC on rph0 against -+1 fC in a second run. At tt, 1 and 2 fC gave ISFs
# within 3% of each other point by point and 0.4% in rms. The signs alternate along
# each run so that the two runs stay within one step of each other. With one sign
# throughout, the kicks of the two runs landed up to 15 ps apart on the steep flanks
# of the ISF (doc/failures/noise-kick-drift.md).
KICK_NODE = "rph0"
KICK_CHARGE = 1e-15
# The ISF's rising flank is about a tenth of a cycle wide, and 32 kicks put three or
# four on it. The kicks come a cycle and a half apart, the least that leaves room to
# read the settled shift between them.
KICKS = 32
KICK_SPACING = 1.5
# the ring settles from its .ic within a nanosecond
KICK_START = 1.5e-9
KICK_EDGE = 1e-12
# 200 steps a cycle, the project's rule for jitter
KICK_STEP = 1.25e-12
# the amplitude settles within a cycle after a kick (edge spread under 0.01 ps at tt)
SETTLE_CYCLES = 1.0
SETTLE_SPREAD = 0.05
# the kick runs' finer steps move the ring by about 0.03% from the search's runs
FREQUENCY_TOLERANCE = 0.005

# .noise frequencies: the ring's white and flicker fits, and the spectra of the bias
# and pump, which are folded from far above the reference by the injection
NOISE_SWEEP = "dec 2 10k 100meg"
WIDE_SWEEP = "dec 2 1k 100g"

# The band search only compares each band with the target, so its runs stop once
# they hold two periods after the skipped edges, which read within 0.04% of the
# whole 3 ns run at tt. A band whose reading lies within SEARCH_GUARD of the target,
# or whose choice against a neighbour is that close, is read from the whole run
# again, so the search takes the same path as on whole runs.
SEARCH_GUARD = 2e-3
SEARCH_PERIODS = 2
# A band with no slower band read yet stops at SEARCH_STOP (band 16 at ss, 2.11 GHz,
# rises for the fifth time at 2.00 ns). Any other stops SEARCH_LEAD plus
# SEARCH_SPAN periods of the nearest slower band after the start, because a higher
# code only adds capacitance. The ring's first rise comes within 0.05 ns, and its
# first period is up to a fifth longer than the rest.
SEARCH_STOP = 2.2e-9
SEARCH_LEAD = 0.1e-9
SEARCH_SPAN = loop.RING_SKIP + SEARCH_PERIODS + 0.5

# tracking loop and bias sensitivity
NBIAS_STEP = 5e-3
BIAS_LINE = "xbias vdd 0 ring_en nbias pbias vmid bias"

# The pump's sources reach vctrl only while its switches are on. At lock both are on
# for the PFD's reset pulse, 26 to 48 ps over the corners in the pfd bench, which is
# not run here, so 100 ps a reference cycle bounds it. The on-state density times
# this duty cycle bounds the flicker part too, which gating lowers by the duty again.
PUMP_ON_TIME = 100e-12

# The divider's window does not time the feedback edge, so the PFD sees the jitter of
# the tap buffers, edge gates and its own inputs. It is bounded, not simulated.
DIVIDER_JITTER = 0.3e-12

# By its stage count (two inverters, three and a half ring stages, the pulse gate and
# its driver) the replica line from ref to the pulse centre is well under a VCO
# period, so a whole period bounds it.
INJECTOR_PERIODS = 1.0

# alias sum of the sampled phase, enough for spectra falling as 1/f^2 to within 0.05%
ALIASES = 2000

# Lane path. The front ends are alike, and each moves only its own lane, so one pair
# of runs steps the footer current of front end 0 and the current out of front1 by
# +-2 uA, while lane 2, left alone, gives the slopes and the instant for .noise.
FOOT_STEP_NODE = "xring.xf0.foot"
OUTPUT_STEP_NODE = "front1"
LANE_CURRENT = 2e-6
LANE_PERIODS = 8
QUIET_LANE = 2
QUIET_FOOT = f"xring.xf{QUIET_LANE}.foot"
FOOTER_DEVICES = tuple(f"{kind}.xring.xf{QUIET_LANE}.{name}" for kind, name in (("n", "nmfix"), ("n", "nmtune"),
                                                                                 ("r", "rtune")))
# fine enough to integrate the buffer's first stage, which rolls off near 10 GHz at tt
LANE_SWEEP = "dec 10 1k 100g"

SOURCES = ("ring", "pump", "filter", "injector", "bias", "nbias_filter", "divider", "lanes")

# the ring's nbias low-pass resistor, whose noise .noise reports on its own
NBIAS_RESISTOR = "r.xring.xnbf.rf"


def log(text):
    print("# " + text, flush=True)


def spot_values(density, spots=(1e4, 1e6, 1e8, 1e9, 1e10)):
    return ", ".join(f"{density(f):.3g} at {f:.0e} Hz" for f in spots)


# decks

def ring_body(corner, code, vctrl, max_step, bias_lines=None):
    """The loop bench's ring deck up to its analysis, with the bias output replaced if given."""
    deck = loop.ring_deck(corner, "ring", code, vctrl, max_step)
    body, found, _ = deck.partition("\n.tran ")
    if not found or BIAS_LINE not in body:
        raise ValueError("loop.ring_deck no longer has the form this bench edits")
    if bias_lines is not None:
        body = body.replace(BIAS_LINE, "\n".join(bias_lines), 1)
    return body


def nbias_step_deck(corner, name, code, vctrl, step):
    """Free-running ring with nbias raised by step above what the bias gives."""
    body = ring_body(corner, code, vctrl, RING_STEP,
                     ["xbias vdd 0 ring_en nbias_bias pbias vmid bias", f"vnbias_step nbias nbias_bias {step:.6f}"])
    lines = [body, f".tran {RING_STEP:.4e} {loop.RING_STOP:.4e} 0 {RING_STEP:.4e}"]
    lines += loop.control_block(name, ["v(ph0)"])
    return "\n".join(lines) + "\n"


def kick_times(period):
    """Kick times, each a 1/KICKS of a period later in the cycle than the one before."""
    return KICK_START + np.arange(KICKS) * (KICK_SPACING * period + period / KICKS)


def kick_signs():
    return (-1.0) ** np.arange(KICKS)


def kick_deck(corner, name, code, vctrl, times, charge):
    """The ring with triangular charge kicks on KICK_NODE, alternating in sign from +charge."""
    peak = charge / KICK_EDGE
    points = ["0 0"]
    for time_, sign in zip(times, kick_signs()):
        points += [f"{time_:.6e} 0", f"{time_ + KICK_EDGE:.6e} {sign * peak:.6e}",
                   f"{time_ + 2 * KICK_EDGE:.6e} 0"]
    stop = times[-1] + (KICK_SPACING + 0.2) * (times[1] - times[0]) / KICK_SPACING
    lines = [ring_body(corner, code, vctrl, KICK_STEP), f"ikick 0 {KICK_NODE} pwl({' '.join(points)})",
             f".tran {KICK_STEP:.4e} {stop:.6e} 0 {KICK_STEP:.4e}"]
    lines += loop.control_block(name, [f"v(rph{k})" for k in range(PHASES)] + ["v(nbias)"])
    return "\n".join(lines) + "\n"


def noise_control(output, source, name, sweep=NOISE_SWEEP, devices=(), referred=False):
    """A noise analysis writing the whole output density, the input-referred one if asked, and
    after them that of each device given."""
    # each noise analysis leaves two plots; dropping them keeps the spectrum in noise1
    summary = " 1" if devices else ""
    vectors = " ".join(["onoise_spectrum"] + (["inoise_spectrum"] if referred else [])
                       + [f"onoise_{device}" for device in devices])
    return [f"noise v({output}) {source} {sweep}{summary}", "setplot noise1",
            f"wrdata {name}.txt {vectors}", "destroy all"]


def ring_noise_deck(corner, code, vctrl, instants):
    """Every ring node and nbias held at the voltages of each instant, rph0's noise current read.

    The holding sources are ideal, so nbias and vctrl add no noise here and the bias
    and filter are taken separately. H sources turn the held currents into voltages.
    nbias is held ahead of the ring's own low-pass, so its resistor is written out on
    its own and taken off.
    """
    first = instants[0]
    body = ring_body(corner, code, vctrl, RING_STEP,
                     ["xbias vdd 0 ring_en nbias_bias pbias vmid bias", f"vnbias nbias 0 dc {first[-1]:.6f} ac 1"])
    lines = [line for line in body.splitlines() if not line.lower().startswith(".ic")]
    for node in range(PHASES):
        lines.append(f"vnode{node} rph{node} 0 dc {first[node]:.6f}")
    lines.append("hsense sense 0 vnode0 1")
    lines.append(".control")
    for index, volts in enumerate(instants):
        lines += [f"alter vnode{node} dc={volts[node]:.6f}" for node in range(PHASES)]
        lines.append(f"alter vnbias dc={volts[-1]:.6f}")
        lines += noise_control("sense", "vnbias", f"ring_noise_{index:02d}", devices=(NBIAS_RESISTOR,))
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(corner, vctrl):
    """Pump with up and down held on, its output held at vctrl; the output noise current."""
    vdd = corner.vdd
    lines = [corner.preamble(f"* pump output noise at {corner.name}", parents=("cp",))]
    lines += [spice.SOLVER_OPTIONS, f"vsup vdd 0 {vdd}", "xbias vdd 0 vdd nbias pbias vmid bias"]
    spice.driven(lines, "up", vdd, 1000.0)
    spice.driven(lines, "dn", vdd, 1000.0)
    lines += [f"ven en 0 {vdd}", "xcp vdd 0 up dn en out nbias pbias cp",
              f"vout out 0 dc {vctrl:.6f} ac 1", "hsense sense 0 vout 1", ".control"]
    lines += noise_control("sense", "vout", "pump_noise", WIDE_SWEEP)
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_noise_deck(corner):
    """The filter alone, preset off: its open-circuit noise voltage at vctrl."""
    vdd = corner.vdd
    lines = [corner.preamble(f"* filter noise at {corner.name}")]
    lines += [spice.SOLVER_OPTIONS, f"vvmid vmid 0 dc {vdd / 2} ac 1", "vpreset preset 0 0",
              f"vpresetb presetb 0 {vdd}", "xlpf 0 vctrl vmid preset presetb lpf", ".control"]
    lines += noise_control("vctrl", "vvmid", "filter_noise")
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_noise_deck(corner, code, vctrl, volts):
    """The bias with the ring on nbias, the ring's nodes held at one instant: the noise on the
    ring's filtered nbias, and the filter resistor's part of it."""
    body = ring_body(corner, code, vctrl, RING_STEP)
    lines = [line for line in body.splitlines() if not line.lower().startswith(".ic")]
    for node in range(PHASES):
        lines.append(f"vnode{node} rph{node} 0 dc {volts[node]:.6f}" + (" ac 1" if node == 0 else ""))
    lines.append(".control")
    lines += noise_control("xring.nbias_f", "vnode0", "bias_noise", WIDE_SWEEP, devices=(NBIAS_RESISTOR,))
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane_nodes(lane):
    """Nodes of a lane: its front end's inputs, as the ring stage of its phase has them, its outputs
    and the lane pin."""
    return (f"rph{(lane - 1) % PHASES}", f"rph{(lane + 3) % PHASES}", f"front{lane}", f"front{lane + PHASES // 2}",
            f"ph{lane}")


LANE_VECTORS = ([f"rph{node}" for node in range(PHASES)] + [f"front{node}" for node in range(PHASES)]
                + [f"ph{lane}" for lane in range(PHASES // 2)] + [QUIET_FOOT])


def lane_step_deck(corner, name, code, vctrl, current):
    """The ring with current drawn out of front end 0's footer node and out of front1."""
    stop = KICK_START + LANE_PERIODS / TARGET_HZ
    lines = [ring_body(corner, code, vctrl, KICK_STEP), f"ifoot {FOOT_STEP_NODE} 0 dc {current:.4e}",
             f"ioutput {OUTPUT_STEP_NODE} 0 dc {current:.4e}", f".tran {KICK_STEP:.4e} {stop:.6e} 0 {KICK_STEP:.4e}"]
    lines += loop.control_block(name, [f"v({node})" for node in LANE_VECTORS])
    return "\n".join(lines) + "\n"


def lane_noise_deck(corner, code, vctrl, volts):
    """The ring's nodes, the quiet lane's front-end outputs and its footer node held at one instant:
    the noise currents into the rising output, the falling output and, by device, the footer."""
    body = ring_body(corner, code, vctrl, RING_STEP)
    lines = [line for line in body.splitlines() if not line.lower().startswith(".ic")]
    _, _, rising, falling, _ = lane_nodes(QUIET_LANE)
    held = [f"rph{node}" for node in range(PHASES)] + [rising, falling, QUIET_FOOT]
    for index, node in enumerate(held):
        lines.append(f"vlane{index} {node} 0 dc {volts[node]:.6f}" + (" ac 1" if node == rising else ""))
    source = f"vlane{held.index(rising)}"
    analyses = [("rise", rising, ()), ("fall", falling, ()), ("foot", QUIET_FOOT, FOOTER_DEVICES)]
    for part, node, _ in analyses:
        lines.append(f"hsense_{part} sense_{part} 0 vlane{held.index(node)} 1")
    lines.append(".control")
    for part, _, devices in analyses:
        lines += noise_control(f"sense_{part}", source, f"lane_noise_{part}", devices=devices)
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane_buffer_deck(corner, level):
    """A lane buffer with both inputs at the crossing level: the noise at its first stage's output."""
    lines = [corner.preamble(f"* lane buffer noise at balance at {corner.name}")]
    lines += [spice.SOLVER_OPTIONS, f"vsup vdd 0 {corner.vdd}", f"vinp inp 0 dc {level:.6f} ac 1",
              f"vinn inn 0 dc {level:.6f}", "xlane vdd 0 inp inn out lane_buf", f"cout out 0 {loop.LANE_LOAD}",
              ".control"]
    lines += noise_control("xlane.d2", "vinp", "lane_buffer_noise", LANE_SWEEP, referred=True)
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_noise(corner, name, deck):
    """Run a noise deck; KLU gives wrong .noise results, so the sparse solver is checked for."""
    text, seconds = spice.run(corner, name, deck)
    if re.search(r"using\s+klu", text, re.IGNORECASE):
        raise spice.SimulationError(f"{name}: the deck ran on KLU, which breaks .noise")
    return seconds


def read_spectrum(corner, name):
    frequencies, (density,) = measure.read_wrdata(corner.path(name + ".txt"))
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError(f"{name}: noise density is negative or not finite")
    return frequencies, density ** 2


def split_spectrum(corner, name):
    """Frequencies, the density less one device's part, and that part, from a two-vector wrdata."""
    frequencies, (total, part) = measure.read_wrdata(corner.path(name + ".txt"))
    return (frequencies,) + remove_part(total ** 2, part ** 2, name)


def remove_part(total, part, name="spectrum"):
    """total less part, both densities; part must be a share of total at every point."""
    total = np.asarray(total, dtype=float)
    part = np.asarray(part, dtype=float)
    if total.shape != part.shape or not (np.all(np.isfinite(total)) and np.all(np.isfinite(part))):
        raise ValueError(f"{name}: the two densities differ in length or are not finite")
    if np.any(part < 0) or not np.all(part < total):
        raise ValueError(f"{name}: a device's part is negative or not below the whole density")
    if not np.any(part > 0):
        raise ValueError(f"{name}: the device's part is zero throughout, so it was not found")
    return total - part, part


# edges and the impulse sensitivity

# A kick that lands on a crossing can push the pair back across it for a picosecond
# or two (at ss, 1.6 ps at 10.69 ns in the CI run of 2026-12-24), which adds a rise
# and a fall that the other run lacks.
GLITCH_SPAN = 10e-12


def without_glitches(rises, falls, span=GLITCH_SPAN):
    """Rises and falls less each opposite pair that comes within span, earliest pair first."""
    marked = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    kept = []
    for moment, direction in marked:
        if kept and kept[-1][1] != direction and moment - kept[-1][0] < span:
            kept.pop()
            continue
        kept.append((moment, direction))
    return (np.array([x for x, d in kept if d > 0]), np.array([x for x, d in kept if d < 0]))


def differential_edges(t, waves):
    """Zero crossings of ph_k - ph_k+4 for k = 0..3, rising and falling: eight lists.

    List 0 holds the rising crossings of rph0 - rph4, the phase reference.
    """
    if len(waves) < PHASES:
        raise ValueError("need the eight ring nodes")
    lists = []
    for node in range(PHASES // 2):
        difference = np.asarray(waves[node]) - np.asarray(waves[node + PHASES // 2])
        lists += without_glitches(measure.crossings(t, difference, 0.0, "rise"),
                                  measure.crossings(t, difference, 0.0, "fall"))
    return lists


def pair_runs(first, second, after, period):
    """Edges of two runs paired one to one, list by list, from the given time on."""
    pairs = []
    for ours, theirs in zip(first, second):
        ours = np.asarray(ours, dtype=float)
        theirs = np.asarray(theirs, dtype=float)
        if theirs.size < 2:
            raise ValueError("too few edges to pair the two kick runs")
        # an edge at either end of the record may lack its partner
        ours = ours[(ours >= after) & (ours > theirs[0] - period / 4) & (ours < theirs[-1] + period / 4)]
        if ours.size < 2:
            raise ValueError("too few edges to pair the two kick runs")
        nearest = np.clip(np.searchsorted(theirs, ours), 1, theirs.size - 1)
        nearest -= np.abs(theirs[nearest - 1] - ours) < np.abs(theirs[nearest] - ours)
        if np.any(np.abs(theirs[nearest] - ours) > period / 4) or np.unique(nearest).size != nearest.size:
            raise ValueError("the two kick runs moved more than a quarter period apart")
        pairs.append(np.column_stack((ours, theirs[nearest])))
    pairs = np.concatenate(pairs)
    return pairs[np.argsort(pairs[:, 0])]


def free_period(rises, before, cycles=3):
    """Mean period of the last few reference crossings before a time."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises < before]
    if rises.size < cycles + 1:
        raise ValueError("too few cycles before the first kick")
    return float(np.mean(np.diff(rises[-(cycles + 1):])))


def isf_from_edges(first, second, times, signs, charge):
    """Impulse sensitivity of the kicked node, in rad per coulomb, at the kicks' phases.

    first and second are the eight edge lists of two runs whose kicks carry
    signs * charge and -signs * charge. The lasting time shift between the runs is
    read in each gap between kicks from a cycle after the kick on, so each kick's
    phase step is the change of that shift over 2 * charge. A positive value means
    that charge into the node advances the ring. Phases run from 0 to 1 over the
    cycle, from the rising crossing of rph0 - rph4.

    Returns phases, isf, period and the largest spread of the shift inside a gap
    as a share of the largest step.
    """
    times = np.asarray(times, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if times.size < 2 or signs.shape != times.shape or np.any(np.diff(times) <= 0):
        raise ValueError("need at least two increasing kick times with a sign each")
    if not charge > 0:
        raise ValueError("charge must be positive")
    period = free_period(first[0], times[0])
    if np.min(np.diff(times)) < (SETTLE_CYCLES + 0.5) * period:
        raise ValueError("kicks are too close to settle between them")

    # lasting shift before the first kick and after each kick
    pairs = pair_runs(first, second, times[0] - 2 * period, period)
    starts = np.concatenate(([times[0] - 2 * period], times + SETTLE_CYCLES * period))
    # An edge just before a kick in one run can come just after it in the other.
    ends = np.concatenate((times - period / 16, [pairs[-1, 0] + period / 100]))
    levels, spreads = [], []
    for start, end in zip(starts, ends):
        inside = (pairs[:, 0] >= start) & (pairs[:, 0] < end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two edges between {start:.4e} and {end:.4e} s")
        shift = pairs[inside, 0] - pairs[inside, 1]
        levels.append(shift.mean())
        spreads.append(np.ptp(shift))
    steps = np.diff(levels)
    isf = -2 * np.pi / period * steps / (2 * signs * charge)

    # phase of each kick against the ring's own rph0 crossings, the two runs averaged
    rises = pair_runs(first[:1], second[:1], times[0] - 2 * period, period).mean(axis=1)
    phases = []
    for kick in times:
        before = rises[rises <= kick]
        if before.size == 0:
            raise ValueError("a kick comes before the first reference crossing")
        phases.append(((kick - before[-1]) / period) % 1.0)
    spread = max(spreads) / max(np.max(np.abs(steps)), 1e-18)
    return np.array(phases), isf, period, float(spread)


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at phases in [0, 1)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or phases.shape != values.shape:
        raise ValueError("need at least two samples with a value each")
    order = np.argsort(phases)
    x = np.concatenate((phases[order], [phases[order][0] + 1.0]))
    y = np.concatenate((values[order], [values[order][0]]))
    if np.any(np.diff(x) <= 0) or phases.min() < 0 or phases.max() >= 1:
        raise ValueError("phases must be distinct and lie in [0, 1)")
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def white_flicker(frequencies, psd):
    """A and B of psd = A + B / f, fitted to equal relative weight at every point.

    B is clipped at zero, since a source with no flicker can fit a small negative B.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.size < 2 or frequencies.shape != psd.shape:
        raise ValueError("need at least two frequencies with a density each")
    if np.any(frequencies <= 0) or np.any(psd <= 0):
        raise ValueError("frequencies and densities must be positive")
    basis = np.column_stack((np.ones_like(frequencies), 1 / frequencies)) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(psd), rcond=None)
    if not white > 0:
        raise ValueError("the white part of the fit is not positive")
    return float(white), float(max(flicker, 0.0))


def spectrum_function(frequencies, psd):
    """A density as a function of frequency, interpolated on log scales.

    Below the first point it rises as 1/f and above the last it falls as 1/f^2.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.size < 2 or frequencies.shape != psd.shape or np.any(np.diff(frequencies) <= 0):
        raise ValueError("need increasing frequencies with a density each")
    if frequencies[0] <= 0 or np.any(psd <= 0):
        raise ValueError("frequencies and densities must be positive")
    x, y = np.log(frequencies), np.log(psd)

    def density(f):
        f = np.asarray(f, dtype=float)
        inside = np.exp(np.interp(np.log(f), x, y))
        below = psd[0] * frequencies[0] / f
        above = psd[-1] * (frequencies[-1] / f) ** 2
        return np.where(f < frequencies[0], below, np.where(f > frequencies[-1], above, inside))

    return density


def fit_error(frequencies, psd, white, flicker):
    """Largest relative misfit of A + B / f."""
    model_ = white + flicker / np.asarray(frequencies, dtype=float)
    return float(np.max(np.abs(model_ / np.asarray(psd, dtype=float) - 1)))


# conventions: every S is one-sided, in rad^2/Hz of the VCO's phase or in A^2/Hz and
# V^2/Hz for the sources, and L = S_phi / 2 in dBc/Hz

def ring_rates(phases, isf, white, flicker, nodes=PHASES):
    """Phase-rate densities of the ring from one node's ISF and noise current.

    The nodes are alike up to a shift of T/8 (checked at tt by kicks on rph1 and
    rph4, within 5 and 6% rms of rph0's shifted ISF), so each node's cycle average
    equals rph0's. White: sum over nodes of <h^2 A>. Flicker, modulated by the cycle: sum
    over nodes of <h sqrt(B)>^2. Noise shared between nodes (a device between two
    nodes, the footer's current returning through the other side) is taken as
    independent at each node. Returns (W, F) with S_phi(f) = (W + F / f) / (2 pi f)^2.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not (isf.shape == white.shape == flicker.shape):
        raise ValueError("ISF and noise samples differ in number")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    rate_white = nodes * cycle_mean(phases, isf ** 2 * white)
    rate_flicker = nodes * cycle_mean(phases, isf * np.sqrt(flicker)) ** 2
    return rate_white, rate_flicker


def phase_from_rate(f, rate):
    """S_phi of a phase whose rate (rad/s) has the given density."""
    f = np.asarray(f, dtype=float)
    return rate / (2 * np.pi * f) ** 2


def sampled_phase(f, fref):
    return np.exp(2j * np.pi * np.asarray(f, dtype=float) / fref)


def correction(f, beta, fref):
    """P G: the held correction of each pulse against the phase sampled at the pulses.

    G(z) = beta / (1 - (1 - beta) z^-1) sums the fractions beta removed at the
    pulses, and P = sinc(f T) exp(-j pi f T) holds each correction for a
    reference period.
    """
    if not 0 < beta <= 1:
        raise ValueError("beta must lie in (0, 1]")
    f = np.asarray(f, dtype=float)
    z = sampled_phase(f, fref)
    hold = np.sinc(f / fref) * np.exp(-1j * np.pi * f / fref)
    return hold * beta / (1 - (1 - beta) / z)


def injection_highpass(f, beta, fref):
    """|1 - P G|^2: what injection leaves of the ring's phase at its own frequency.

    A first-order high-pass with its corner at beta fref / (2 pi (1 - beta / 2))
    for small beta, near 1 towards fref / 2.
    """
    return np.abs(1 - correction(f, beta, fref)) ** 2


def sampled_error(f, beta, fref):
    """H(z) = (1 - z^-1) / (1 - (1 - beta) z^-1): the ring's offset at each pulse."""
    z = sampled_phase(f, fref)
    return (1 - 1 / z) / (1 - (1 - beta) / z)


def injected_output(f, free, beta, fref, aliases=ALIASES):
    """Output phase density, time-averaged over the reference cycle, of a free-running phase.

    out(t) = free(t) minus the held sum of the corrections, so
    S_out(f) = |1 - P G|^2 S(f) + |P G|^2 sum over k != 0 of S(|f - k fref|),
    the second term being the ring's phase between pulses that the sampling folds
    down. free is a function of offset frequency.
    """
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or np.any(f > fref / 2):
        raise ValueError("offsets must lie in (0, fref / 2]")
    shaped = correction(f, beta, fref)
    harmonics = fref * np.arange(1, aliases + 1)
    folded = (free(harmonics[None, :] - f[:, None]) + free(harmonics[None, :] + f[:, None])).sum(axis=1)
    return injection_highpass(f, beta, fref) * free(f) + np.abs(shaped) ** 2 * folded


def held_sequence(f, variance, fref):
    """One-sided density of a white sequence of the given variance, held for each period."""
    return 2 * variance / fref * np.sinc(np.asarray(f, dtype=float) / fref) ** 2


def resistor_shape(f, r, c1, c2):
    """vctrl over the resistor's series noise voltage, with the pump's output open."""
    return c1 / (c1 + c2 + 2j * np.pi * np.asarray(f, dtype=float) * r * c1 * c2)


def tracking_gain(f, icp, kvco, r, c1, c2, beta, fref, divide=DIVIDE):
    """Tracking-loop gain with injection on.

    The PFD sees the ring's offset at each pulse, H(z) times its free-running
    phase, so the injection-off loop gain of cold_start.open_loop is multiplied by
    H. At low offsets this is Icp Kvco T / (N beta C s), the first-order loop.
    The free-running phase of every source is divided by 1 + this gain.
    """
    return cold_start.open_loop(f, icp, kvco, r, c1, c2, divide) * sampled_error(f, beta, fref)


def integrate(f, psd):
    """Integral of a density over f, each interval taken as a power law between its ends."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.size < 2 or f.shape != psd.shape or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("need increasing positive frequencies with a density each")
    if np.any(psd < 0):
        raise ValueError("a density is negative")
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], psd[:-1], psd[1:]):
        if s0 == 0 or s1 == 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


# lane path

def edge_delays(inputs, outputs):
    """Time from the latest input edge to each output edge; output edges before the first input edge are dropped."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0 or np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise ValueError("edge times must be increasing, with at least one input edge")
    outputs = outputs[outputs > inputs[0]]
    if outputs.size == 0:
        raise ValueError("no output edge after the first input edge")
    latest = inputs[np.searchsorted(inputs, outputs) - 1]
    return outputs - latest


def step_sensitivity(plus, minus, current):
    """Change of the mean delay per ampere between runs with +current and -current drawn."""
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.size < 2 or minus.size < 2 or not current > 0:
        raise ValueError("need two delays or more from each run and a positive current")
    return float((plus.mean() - minus.mean()) / (2 * current))


def crossing_slopes(t, v, edge):
    """Slope of v where it crosses zero in the given direction, from the two samples either side."""
    t = measure.check_time(t)
    v = np.asarray(v, dtype=float)
    after = np.searchsorted(t, measure.crossings(t, v, 0.0, edge))
    return (v[after] - v[after - 1]) / (t[after] - t[after - 1])


def window_variance(sensitivity, white, window):
    """Variance of an edge moved by a white noise current of one-sided density white.

    The edge is taken to integrate the current evenly over the window, with
    sensitivity in s/A to a steady current, so h = sensitivity / window and the
    variance is white / 2 times the integral of h^2.
    """
    if not window > 0 or white < 0:
        raise ValueError("the window must be positive and the density not negative")
    return white / 2 * sensitivity ** 2 / window


def balance_noise(frequencies, output, referred, band=(10e3, 100e6)):
    """A comparator's input-referred noise at balance: white variance (V^2) and flicker B (V^2).

    output and referred are the output and input-referred one-sided densities.
    A + B / f is fitted to the input-referred density inside the band. The output
    density less the flicker part, integrated over the whole sweep and divided by
    the squared gain of the lowest frequency, is the white variance.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    output = np.asarray(output, dtype=float)
    referred = np.asarray(referred, dtype=float)
    if not (frequencies.shape == output.shape == referred.shape) or np.any(referred <= 0) or np.any(output <= 0):
        raise ValueError("need positive densities, one of each for each frequency")
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if np.count_nonzero(inside) < 2 or frequencies[-1] < 100 * band[1]:
        raise ValueError("the sweep must cover the fit band and reach far above it")
    _, flicker = white_flicker(frequencies[inside], referred[inside])
    power_gain = output / referred
    white = np.clip(output - power_gain * flicker / frequencies, 0.0, None)
    return integrate(frequencies, white) / power_gain[0], flicker


def lane_parts(sensitivity, currents, window, buffer, slope):
    """Per-edge white variance and flicker coefficient, both in s^2, of a lane's footer, outputs and buffer.

    sensitivity is the edge shift per ampere drawn, keyed by ("foot" or "output",
    "rise" or "fall"). currents holds the (white, flicker) fits of the footer's
    noise current and of the rising and falling outputs' at the middle of a rising
    edge, buffer the lane buffer's input white variance and flicker B in V^2, and
    slope the differential slope at its inputs. The two outputs are alike up to the
    sign of the edge, so the falling output moves a rising edge as an output moves
    its own falling edge.
    """
    edges = ("rise", "fall")
    if not slope > 0:
        raise ValueError("the crossing slope must be positive")
    foot_white, foot_flicker = currents["foot"]
    return {
        "footer": (float(np.mean([window_variance(sensitivity["foot", edge], foot_white, window) for edge in edges])),
                   foot_flicker * float(np.mean([sensitivity["foot", edge] ** 2 for edge in edges]))),
        "outputs": (sum(window_variance(sensitivity["output", edge], currents[edge][0], window) for edge in edges),
                    sum(currents[edge][1] * sensitivity["output", edge] ** 2 for edge in edges)),
        "buffer": (buffer[0] / slope ** 2, buffer[1] / slope ** 2),
    }


def lane_phase(f, carrier, edge_variance, flicker):
    """Output phase density of a lane's own timing noise.

    Each edge has a white part of edge_variance (s^2), one sample a period, and a
    slow part of density flicker / f (s^2/Hz), which the edges follow at offsets far
    below the carrier.
    """
    f = np.asarray(f, dtype=float)
    if edge_variance < 0 or flicker < 0:
        raise ValueError("variances must not be negative")
    omega = 2 * np.pi * carrier
    return held_sequence(f, omega ** 2 * edge_variance, carrier) + omega ** 2 * flicker / f


def jitter_seconds(f, psd, carrier):
    """rms jitter: sqrt of the integrated one-sided S_phi over 2 pi f0."""
    return math.sqrt(integrate(f, psd)) / (2 * np.pi * carrier)


def dbc(psd):
    """L in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(np.asarray(psd, dtype=float) / 2)


def offset_grid(low=BAND_LOW, high=BAND_HIGH, per_decade=GRID_PER_DECADE):
    count = int(math.ceil(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def shares(variances):
    total = sum(variances.values())
    if not total > 0:
        raise ValueError("no phase noise at all")
    return {name: 100 * value / total for name, value in variances.items()}


def write_spectra(path, f, spectra, free, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write("offset_hz," + ",".join(f"l_{name}_dbc" for name in spectra) + ",l_total_dbc,l_free_ring_dbc\n")
        total = sum(spectra.values())
        for index, offset in enumerate(f):
            row = [dbc(spectra[name][index]) for name in spectra] + [dbc(total[index]), dbc(free[index])]
            handle.write(f"{offset:.6e}," + ",".join(f"{value:.3f}" for value in row) + "\n")


def plot(csv_path, out, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(csv_path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{csv_path} holds no rows")
    f = np.array([float(row["offset_hz"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    # the total goes underneath, since one source can lie on it
    axes.semilogx(f, [float(row["l_total_dbc"]) for row in rows], color="0.7", linewidth=5, label="total")
    axes.semilogx(f, [float(row["l_free_ring_dbc"]) for row in rows], ":", color="0.3",
                  label="ring, free running")
    # the default cycle's grey (C7) would sit on the total
    colours = [f"C{index}" for index in range(10) if index != 7]
    for name, colour in zip(SOURCES, colours):
        axes.semilogx(f, [float(row[f"l_{name}_dbc"]) for row in rows], color=colour, label=name)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(bottom=-180)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    axes.set_title(title or "Output phase noise by source at tt, schematic (noise bench)\n"
                            "an estimate from impulse sensitivity and .noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


# transistor runs

def close_calls(frequencies, target, guard=SEARCH_GUARD):
    """Bands whose short reading could turn a step of cold_start.search_band.

    That is a band within guard of the target, since the binary search compares it
    with the target, and both bands of a neighbouring pair whose distances from the
    target differ by less than guard times the target.
    """
    if not (0 < guard < 1 and target > 0):
        raise ValueError("the guard must lie in (0, 1) and the target be positive")
    for code, value in frequencies.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"band {code} has no positive frequency")
    close = {code for code, value in frequencies.items() if abs(value / target - 1) < guard}
    for code, value in frequencies.items():
        neighbour = frequencies.get(code + 1)
        if neighbour is not None and abs(abs(neighbour - target) - abs(value - target)) < guard * target:
            close |= {code, code + 1}
    return close


def search_stop(code, frequencies):
    """End of a search run at band code, from the frequencies of bands already read at its vctrl."""
    slower = [value for other, value in frequencies.items() if other > code]
    if any(not (math.isfinite(value) and value > 0) for value in slower):
        raise ValueError("a band read before has no positive frequency")
    if not slower:
        return SEARCH_STOP
    return min(SEARCH_STOP, SEARCH_LEAD + SEARCH_SPAN / max(slower))


class SearchRuns(loop.Runs):
    """loop.Runs with the band search on short runs."""

    def __init__(self, corner, log):
        super().__init__(corner, log)
        self.short = {}

    def short_frequency(self, code, vctrl):
        """The ring's frequency from a short run, or None where it holds too few edges."""
        key = (code, round(vctrl, 7))
        if key not in self.short:
            slower = {other: value for (other, volts), value in self.short.items()
                      if volts == key[1] and value is not None}
            stop = search_stop(code, slower)
            name = f"search_b{code:02d}_{vctrl * 1e3:.3f}mv"
            self.run(name, loop.ring_deck(self.corner, name, code, vctrl, RING_STEP, stop))
            t, (ph0,) = measure.read_wrdata(self.corner.path(name + ".txt"))
            level = self.corner.vdd / 2
            edges = measure.crossings(t, ph0, level, "rise").size
            self.short[key] = (measure.frequency(t, ph0, level, skip=loop.RING_SKIP)
                               if edges > loop.RING_SKIP + SEARCH_PERIODS else None)
            if self.short[key] is None:
                self.log(f"ring, band {code} at {vctrl * 1e3:.2f} mV: {edges} rising edges by "
                         f"{stop * 1e9:.2f} ns, read from the whole run")
            else:
                self.log(f"ring, band {code:2d} at {vctrl * 1e3:.2f} mV to {stop * 1e9:.2f} ns: "
                         f"{self.short[key] / 1e9:.5f} GHz")
        return self.short[key]

    def search(self, vctrl, target):
        """cold_start.search_band on short runs, with every close call read from the whole run."""
        whole = set()
        while True:
            read = {}

            def frequency(code):
                quick = None if code in whole else self.short_frequency(code, vctrl)
                read[code] = self.ring_frequency(code, vctrl, RING_STEP) if quick is None else quick
                return read[code]

            code, looked = cold_start.search_band(frequency, target)
            close = close_calls(read, target) - whole
            if not close:
                return code, looked
            whole |= close


def operating_point(runs, vmid):
    """Band by the controller's search at vmid, then vctrl for 4.00 GHz from a fit over three runs."""
    code, looked = runs.search(vmid, TARGET_HZ)
    points = [vmid - loop.FIT_SPAN, vmid, vmid + loop.FIT_SPAN]
    fit = np.polyfit(points, [runs.ring_frequency(code, v, RING_STEP) for v in points], 2)
    roots = np.roots(fit - np.array([0.0, 0.0, TARGET_HZ]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots > 0) & (roots < runs.corner.vdd)]
    if roots.size == 0:
        raise ValueError(f"band {code} does not reach {TARGET_HZ / 1e9:.2f} GHz on the ring's fit")
    vctrl = float(roots[np.argmin(np.abs(roots - vmid))])
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    log(f"search at vmid looked at bands {' '.join(str(c) for c in looked)} and picked {code}; "
        f"4.00 GHz at {vctrl * 1e3:.2f} mV, local Kvco {kvco / 1e9:.3f} GHz/V")
    return code, vctrl, kvco


def bias_sensitivity(runs, code, vmid):
    """Ring frequency per volt of nbias, at vmid."""
    name = f"ring_b{code:02d}_nbias_step"
    runs.run(name, nbias_step_deck(runs.corner, name, code, vmid, NBIAS_STEP))
    t, (ph0,) = measure.read_wrdata(runs.corner.path(name + ".txt"))
    stepped = measure.frequency(t, ph0, runs.corner.vdd / 2, skip=loop.RING_SKIP)
    return (stepped - runs.ring_frequency(code, vmid, RING_STEP)) / NBIAS_STEP


def run_pair(corner, jobs):
    """Two (name, deck) runs side by side: their waves, their steps together and the longer wall time."""
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: spice.run(corner, *job), jobs))
    waves = [measure.read_wrdata(corner.path(name + ".txt")) for name, _ in jobs]
    steps = sum(int(spice.value(text, "steps")) for text, _ in results)
    return waves, steps, max(seconds for _, seconds in results)


def kick_runs(corner, code, vctrl):
    times = kick_times(1 / TARGET_HZ)
    jobs = [(name, kick_deck(corner, name, code, vctrl, times, charge))
            for name, charge in (("kick_plus", KICK_CHARGE), ("kick_minus", -KICK_CHARGE))]
    return (times,) + run_pair(corner, jobs)


def lane_edges(t, columns, lane, level):
    """Rising and falling edges of one lane after the ring has settled: its inputs' crossings, its
    front end's crossings and its pin's."""
    if len(columns) != len(LANE_VECTORS):
        raise ValueError(f"the lane runs wrote {len(columns)} vectors, not {len(LANE_VECTORS)}")
    wave = dict(zip(LANE_VECTORS, columns))
    plus_input, minus_input, rising, falling, pin = lane_nodes(lane)
    edges = {}
    for edge in ("rise", "fall"):
        inputs = measure.crossings(t, wave[plus_input] - wave[minus_input], 0.0, edge)
        fronts = measure.crossings(t, wave[rising] - wave[falling], 0.0, edge)
        pins = measure.crossings(t, wave[pin], level, edge)
        edges[edge] = (inputs, fronts[fronts > KICK_START], pins[pins > KICK_START])
    return edges


def lane_timing(waves, level):
    """Edge shifts per ampere drawn and the quiet lane's timing, from the lane runs, +current first.

    Returns the shifts keyed by ("foot" or "output", "rise" or "fall"), the quiet
    lane's front-end delay, the slope and level of its front end's crossing, and its
    node voltages at the middle of its last rising edge.
    """
    if len(waves) != 2:
        raise ValueError("need the two lane runs")
    edges = [[lane_edges(t, columns, lane, level) for lane in range(PHASES // 2)] for t, columns in waves]

    sensitivity = {}
    for part, lane in (("foot", 0), ("output", 1)):
        for edge in ("rise", "fall"):
            delays = [edge_delays(run[lane][edge][0], run[lane][edge][2]) for run in edges]
            sensitivity[part, edge] = step_sensitivity(*delays, LANE_CURRENT)

    windows, slopes, levels = [], [], []
    _, _, rising, falling, _ = lane_nodes(QUIET_LANE)
    for (t, columns), run in zip(waves, edges):
        wave = dict(zip(LANE_VECTORS, columns))
        settled = t > KICK_START
        difference = wave[rising] - wave[falling]
        for edge, (inputs, fronts, _) in run[QUIET_LANE].items():
            windows.append(edge_delays(inputs, fronts))
            slopes.append(np.abs(crossing_slopes(t[settled], difference[settled], edge)))
            levels.append(np.interp(fronts, t, (wave[rising] + wave[falling]) / 2))

    t, columns = waves[0]
    inputs, fronts, _ = edges[0][QUIET_LANE]["rise"]
    middle = fronts[-1] - edge_delays(inputs, fronts)[-1] / 2
    volts = {node: float(np.interp(middle, t, wave)) for node, wave in zip(LANE_VECTORS, columns)}
    return (sensitivity, float(np.mean(np.concatenate(windows))), float(np.mean(np.concatenate(slopes))),
            float(np.mean(np.concatenate(levels))), volts)


def lane_budget(corner, code, vctrl):
    """Per-edge white variance (s^2) and slow timing density times f (s^2) of one lane's own noise.

    A steady current drawn from a front end's footer node or from an output moves
    the lane's edges by an amount per ampere that two short runs give, and slow
    noise currents move them the same way. We take white currents as acting evenly
    over the front end's delay, from its input crossing to its own. The lane buffer
    adds its input noise at balance over the crossing slope.
    """
    jobs = [(name, lane_step_deck(corner, name, code, vctrl, current))
            for name, current in (("lane_plus", LANE_CURRENT), ("lane_minus", -LANE_CURRENT))]
    waves, steps, seconds = run_pair(corner, jobs)
    sensitivity, window, slope, crossing, volts = lane_timing(waves, corner.vdd / 2)
    log(f"lane runs: {steps} steps, {seconds:.0f} s; per uA drawn, front end 0's footer moves lane 0's edges by "
        f"{sensitivity['foot', 'rise'] * 1e6:+.4f} ps rising and {sensitivity['foot', 'fall'] * 1e6:+.4f} ps "
        f"falling, front1 moves lane 1's by {sensitivity['output', 'rise'] * 1e6:+.4f} and "
        f"{sensitivity['output', 'fall'] * 1e6:+.4f} ps")
    log(f"lane {QUIET_LANE}: front end delay {window * 1e12:.2f} ps, crossing at {crossing * 1e3:.1f} mV "
        f"with slope {slope * 1e-9:.2f} mV/ps")

    # noise currents at the middle of a rising edge
    run_noise(corner, "lane_noise", lane_noise_deck(corner, code, vctrl, volts))
    fits, misfit = {}, 0.0
    for part in ("rise", "fall"):
        frequencies, psd = read_spectrum(corner, f"lane_noise_{part}")
        fits[part] = white_flicker(frequencies, psd)
        misfit = max(misfit, fit_error(frequencies, psd, *fits[part]))
    frequencies, vectors = measure.read_wrdata(corner.path("lane_noise_foot.txt"))
    if len(vectors) != 1 + len(FOOTER_DEVICES):
        raise ValueError("lane_noise_foot: the footer's devices are missing")
    _, footer = remove_part(vectors[0] ** 2, sum(vector ** 2 for vector in vectors[1:]), "lane_noise_foot")
    fits["foot"] = white_flicker(frequencies, footer)
    misfit = max(misfit, fit_error(frequencies, footer, *fits["foot"]))
    log("lane noise currents, white A^2/Hz and flicker corner: " + ", ".join(
        f"{part} {white:.3g} and {flicker / white / 1e6:.2f} MHz" for part, (white, flicker) in fits.items())
        + f"; worst A + B/f misfit {misfit * 100:.1f}%")

    # the lane buffer at its balance point
    run_noise(corner, "lane_buffer_noise", lane_buffer_deck(corner, crossing))
    frequencies, (output, referred) = measure.read_wrdata(corner.path("lane_buffer_noise.txt"))
    buffer_white, buffer_flicker = balance_noise(frequencies, output ** 2, referred ** 2)
    log(f"lane buffer at balance: {math.sqrt(buffer_white) * 1e3:.3f} mV rms white at its input, flicker "
        f"{buffer_flicker:.3g} V^2")

    parts = lane_parts(sensitivity, fits, window, (buffer_white, buffer_flicker), slope)
    span = math.log(BAND_HIGH / BAND_LOW)
    log("lane per edge, white rms and flicker rms in the band: " + ", ".join(
        f"{part} {math.sqrt(white) * 1e15:.1f} and {math.sqrt(flicker * span) * 1e15:.1f} fs"
        for part, (white, flicker) in parts.items()))
    return sum(white for white, _ in parts.values()), sum(flicker for _, flicker in parts.values())


def bias_instants(t, columns, phases, period, first_kick):
    """Ring node and nbias voltages at the given phases of the last whole cycle before the kicks."""
    rises = differential_edges(t, columns)[0]
    rises = rises[rises + period < first_kick - period / 4]
    if rises.size == 0:
        raise ValueError("no whole cycle before the first kick")
    instants = rises[-1] + np.asarray(phases) * period
    return np.array([[np.interp(moment, t, wave) for wave in columns] for moment in instants])


def main():
    started = time.monotonic()
    corner = spice.Corner()
    rfac = float(os.environ.get("SIGNOFF_RFAC", "nan"))
    cfac = float(os.environ.get("SIGNOFF_CFAC", "nan"))
    if not (math.isfinite(rfac) and math.isfinite(cfac)):
        raise ValueError("SIGNOFF_RFAC and SIGNOFF_CFAC are not set")
    vmid = corner.vdd / 2
    note = (f"estimate at {corner.name} from the ring's impulse sensitivity (charge kicks in a transient) and .noise "
            "at its bias points, schematic; not a periodic noise analysis, which ngspice lacks")

    # operating point, pump and filter
    runs = SearchRuns(corner, log)
    up, down = loop.pump_fit(corner, log)
    code, vctrl, kvco = operating_point(runs, vmid)
    icp = (np.polyval(up[::-1], vctrl) + np.polyval(down[::-1], vctrl)) / 2
    r, c1, c2 = loop.lpf_values(corner.netlist, rfac, cfac)
    kbias = bias_sensitivity(runs, code, vmid)
    log(f"ring against nbias at band {code}, vmid: {kbias / 1e9:.3f} GHz/V")

    # impulse sensitivity of rph0
    times, waves, kick_steps, kick_seconds = kick_runs(corner, code, vctrl)
    (t_plus, plus), (t_minus, minus) = waves
    phases, isf, period, spread = isf_from_edges(differential_edges(t_plus, plus),
                                                 differential_edges(t_minus, minus),
                                                 times, kick_signs(), KICK_CHARGE)
    if spread > SETTLE_SPREAD:
        raise ValueError(f"the shift between kicks spreads by {spread * 100:.1f}% of the largest step, "
                         "so the ring has not settled between kicks")
    f_ring = 1 / period
    if abs(f_ring / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise ValueError(f"the kick runs' ring runs at {f_ring / 1e9:.4f} GHz, not {TARGET_HZ / 1e9:.2f} GHz")
    log(f"kick runs: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC on {KICK_NODE}, {kick_steps} steps, "
        f"{kick_seconds:.0f} s; ring at {f_ring / 1e9:.4f} GHz; shift spread within gaps "
        f"{spread * 100:.2f}% of the largest step")
    log("ISF of rph0, phase: rad/pC " + " ".join(f"{x:.3f}:{h * 1e-12:+.2f}" for x, h in zip(phases, isf)))

    # noise currents at the kick phases
    instants = bias_instants(t_plus, plus, phases, period, times[0])
    seconds = run_noise(corner, "ring_noise", ring_noise_deck(corner, code, vctrl, instants))
    white, flicker, misfit = [], [], 0.0
    for index in range(len(instants)):
        frequencies, psd, _ = split_spectrum(corner, f"ring_noise_{index:02d}")
        a, b = white_flicker(frequencies, psd)
        misfit = max(misfit, fit_error(frequencies, psd, a, b))
        white.append(a)
        flicker.append(b)
    white, flicker = np.array(white), np.array(flicker)
    rate_white, rate_flicker = ring_rates(phases, isf, white, flicker)
    log(f"ring noise at {len(instants)} instants ({seconds:.0f} s): rph0's white current "
        f"{white.min():.3g} to {white.max():.3g} A^2/Hz, flicker corner up to {np.max(flicker / white) / 1e6:.2f} MHz, "
        f"worst A + B/f misfit {misfit * 100:.1f}%")
    corner_hz = rate_flicker / rate_white
    log(f"ring phase rate: white {rate_white:.4g} rad^2/s^2/Hz, flicker {rate_flicker:.4g} rad^2/s^2, "
        f"1/f^3 corner {corner_hz / 1e3:.1f} kHz")

    # other sources
    run_noise(corner, "pump_noise", pump_noise_deck(corner, vctrl))
    pump_noise = spectrum_function(*read_spectrum(corner, "pump_noise"))
    log("pump output noise, switches on, A^2/Hz: " + spot_values(pump_noise))
    run_noise(corner, "filter_noise", filter_noise_deck(corner))
    frequencies, psd = read_spectrum(corner, "filter_noise")
    resistor = float(np.median(psd / np.abs(resistor_shape(frequencies, r, c1, c2)) ** 2))
    kelvin = corner.temp + 273.15
    log(f"filter: R {r:.0f} ohm, C1 {c1 * 1e12:.1f} pF, C2 {c2 * 1e12:.2f} pF; resistor noise from .noise "
        f"{resistor:.4g} V^2/Hz against 4kTR {4 * 1.380649e-23 * kelvin * r:.4g}")
    run_noise(corner, "bias_noise", bias_noise_deck(corner, code, vctrl, instants[0]))
    frequencies, bias_psd, resistor_psd = split_spectrum(corner, "bias_noise")
    nbias_noise = spectrum_function(frequencies, bias_psd)
    nbias_resistor_noise = spectrum_function(frequencies, resistor_psd)
    log("ring's filtered nbias with the ring on it, bias part, V^2/Hz: " + spot_values(nbias_noise))
    log("and its filter resistor's part, V^2/Hz: " + spot_values(nbias_resistor_noise))

    # Injection strength at the band, from the pfd bench's decks. Beta needs no run at
    # the null, so that run is left out.
    injection = pfd.measure_band_lead_in(corner, code, pfd.BandSolver(), null=False)
    beta = float(injection[f"beta_b{code}"])
    log(f"injector at band {code}: beta {beta:.4f}, pulse {injection[f'pulse_width_ps_b{code}']:.1f} ps")

    # the lanes come after the injection, so nothing shapes their noise
    lane_variance, lane_flicker = lane_budget(corner, code, vctrl)

    # free-running phase of each source, then the tracking loop and the injection
    def closed(spectrum):
        return lambda f: spectrum(f) / np.abs(1 + tracking_gain(f, icp, kvco, r, c1, c2, beta, REF_HZ)) ** 2

    def ring_free(f):
        return phase_from_rate(f, rate_white + rate_flicker / f)

    def pump_free(f):
        vctrl_noise = pump_noise(f) * PUMP_ON_TIME * REF_HZ * np.abs(cold_start.filter_impedance(f, r, c1, c2)) ** 2
        return phase_from_rate(f, (2 * np.pi * kvco) ** 2 * vctrl_noise)

    def filter_free(f):
        return phase_from_rate(f, (2 * np.pi * kvco) ** 2 * resistor * np.abs(resistor_shape(f, r, c1, c2)) ** 2)

    # The ring follows nbias quasi-statically where the folding matters: at tt, 2 mV of
    # nbias at 250 MHz, 1 and 2 GHz moved its phase by 0.98, 0.95 and 0.92 of Kbias's figure.
    def bias_free(f):
        return phase_from_rate(f, (2 * np.pi * kbias) ** 2 * nbias_noise(f))

    def nbias_filter_free(f):
        return phase_from_rate(f, (2 * np.pi * kbias) ** 2 * nbias_resistor_noise(f))

    # the divider's edge jitter in VCO radians, through the pump into the ring
    divider_variance = (2 * np.pi * TARGET_HZ * DIVIDER_JITTER) ** 2

    def divider_free(f):
        gain = cold_start.open_loop(f, icp, kvco, r, c1, c2, DIVIDE)
        loop_gain = tracking_gain(f, icp, kvco, r, c1, c2, beta, REF_HZ)
        return held_sequence(f, divider_variance, REF_HZ) * np.abs(gain / (1 + loop_gain)) ** 2

    # The replica line's white part is the ring's diffusion over its delay, and its
    # flicker moves the delay by that time the ring's flicker frequency error.
    line = INJECTOR_PERIODS / TARGET_HZ
    injector_variance = rate_white / 2 * line

    grid = offset_grid()
    spectra = {
        "ring": injected_output(grid, closed(ring_free), beta, REF_HZ),
        "pump": injected_output(grid, closed(pump_free), beta, REF_HZ),
        "filter": injected_output(grid, closed(filter_free), beta, REF_HZ),
        "injector": np.abs(correction(grid, beta, REF_HZ)) ** 2
        * (held_sequence(grid, injector_variance, REF_HZ) + line ** 2 * rate_flicker / grid),
        "bias": injected_output(grid, closed(bias_free), beta, REF_HZ),
        "nbias_filter": injected_output(grid, closed(nbias_filter_free), beta, REF_HZ),
        "divider": injected_output(grid, divider_free, beta, REF_HZ),
        "lanes": lane_phase(grid, TARGET_HZ, lane_variance, lane_flicker),
    }
    free = ring_free(grid)
    total = sum(spectra.values())
    variances = {name: integrate(grid, spectrum) for name, spectrum in spectra.items()}
    share = shares(variances)
    rj = jitter_seconds(grid, total, TARGET_HZ)
    rj_free = jitter_seconds(grid, free, TARGET_HZ)
    write_spectra(corner.path("phase_noise.csv"), grid, spectra, free, note)
    log(f"spectra by source in {corner.path('phase_noise.csv')}")

    print(f"note: {note}")
    print(f"note: pump noise counted for {PUMP_ON_TIME * 1e12:.0f} ps a reference cycle, a bound on the "
          "PFD's reset pulse, which is not simulated here")
    print(f"note: divider and PFD bounded at {DIVIDER_JITTER * 1e12:.1f} ps rms a reference edge, white, "
          "not simulated")
    print(f"note: injector taken as the ring's own white diffusion over {INJECTOR_PERIODS:g} VCO period, "
          "a bound on the replica line, not simulated as a line")
    print("note: the reference is taken as ideal")
    print("note: lanes estimated from a front end's edge shift per uA drawn from its footer and an output (two "
          "short runs) times the noise currents there from .noise mid-edge, white noise spread evenly over the "
          "front end's delay, and the lane buffer's input noise at balance over the crossing slope; schematic")
    print(f"rj_ps = {rj * 1e12:.4f}")
    for name in SOURCES:
        print(f"share_{name}_pct = {share[name]:.3f}")
    print(f"rj_free_ring_ps = {rj_free * 1e12:.3f}")
    print(f"lane_edge_white_fs = {math.sqrt(lane_variance) * 1e15:.2f}")
    print(f"l_1mhz_dbc = {dbc(ring_free(np.array(1e6))):.2f}")
    print(f"l_10mhz_dbc = {dbc(ring_free(np.array(10e6))):.2f}")
    print(f"l_total_1mhz_dbc = {float(np.interp(6.0, np.log10(grid), dbc(total))):.2f}")
    print(f"beta = {beta:.4f}")
    print(f"band = {code}")
    print(f"vctrl_mv = {vctrl * 1e3:.3f}")
    print(f"f_ring_ghz = {f_ring / 1e9:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"kbias_ghz_per_v = {kbias / 1e9:.4f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"isf_rms_rad_per_pc = {math.sqrt(cycle_mean(phases, isf ** 2)) * 1e-12:.4f}")
    print(f"flicker_corner_khz = {corner_hz / 1e3:.3f}")
    print(f"kicks = {KICKS}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", nargs=2, metavar=("CSV", "PNG"), help="draw the phase noise by source")
    args = parser.parse_args()
    try:
        if args.plot:
            plot(*args.plot)
        else:
            main()
    except (spice.SimulationError, ValueError, RuntimeError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
