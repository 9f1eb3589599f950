#!/usr/bin/env python3
"""Injector timing at bands 0, 16 and 31: pulse, path mismatch and injection strength."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

BANDS = (0, 16, 31)
BAND_BITS = 5
DIVIDE = 16
PHASES = 8

REF_EDGE = 20e-12
SOURCE_OHMS = 200.0
CONTROL_OHMS = 1000.0
LANE_LOAD = 10e-15
KICK_AMPS = 50e-6

# run plan
STEP = 1e-12
FREE_STOP = 3.1e-9
RING_SETTLED = 0.7e-9
PULSE_TARGET = 1.9e-9
OFFSET = 6e-12
PROBES = ("v(ph0)", "v(ph4)", "v(pulse)", "v(refc)", "v(xinj.refcn)", "v(refd)", "v(xinj.refdn)",
          "v(tap0)", "v(tap_refc)")


def band_bits(code):
    if not 0 <= code < 2 ** BAND_BITS:
        raise ValueError(f"band code {code} out of range")
    return [(code >> bit) & 1 for bit in range(BAND_BITS)]


def deck(corner, code, inject, ref_edge, fref, stop):
    vdd = corner.vdd
    bits = band_bits(code)
    period = 1 / fref
    lines = [corner.preamble(f"* injector at {corner.name}, band {code}")]
    lines.append(".options method=trap")
    lines.append(f"vsup vdd 0 {vdd}")
    lines.append("xbias vdd 0 vdd nbias pbias vmid bias")
    lines.append(f"vvctrl vctrl 0 {vdd / 2}")
    for bit in range(BAND_BITS):
        lines.append(f"vb{bit} b{bit}_source 0 {vdd * bits[bit]}")
        lines.append(f"rb{bit} b{bit}_source b{bit} {CONTROL_OHMS}")
    lines.append(f"vinj inj_en_source 0 {vdd if inject else 0}")
    lines.append(f"rinj inj_en_source inj_en {CONTROL_OHMS}")
    lines.append(f"vref ref_source 0 pulse(0 {vdd} {ref_edge:.6e} {REF_EDGE} {REF_EDGE}"
                 f" {period / 2 - REF_EDGE:.6e} {period:.6e})")
    lines.append(f"rref ref_source ref {SOURCE_OHMS}")
    lines.append("xinj vdd 0 ref inj_en vctrl nbias b0 b1 b2 b3 b4 pulse refc refd injector")

    # ring, crossed at stage 0, only stage 0 injected
    lines.append("xs0 vdd 0 ph7 ph3 ph0 ph4 vctrl nbias b0 b1 b2 b3 b4 pulse ring_stage")
    for stage in range(1, 4):
        a, b = stage - 1, stage + 3
        lines.append(f"xs{stage} vdd 0 ph{a} ph{b} ph{stage} ph{stage + 4}"
                     f" vctrl nbias b0 b1 b2 b3 b4 0 ring_stage")
    lines.append(f"ikick 0 ph0 pwl(0 0 10p {KICK_AMPS} 40p {KICK_AMPS} 50p 0)")

    # lane and tap loads as in the macro
    for phase in range(PHASES):
        lines.append(f"xlane{phase} vdd 0 ph{phase} lane{phase} phase_buf")
        lines.append(f"clane{phase} lane{phase} 0 {LANE_LOAD}")
        lines.append(f"xtap{phase} vdd 0 ph{phase} tap{phase} phase_buf")
        lines.append(f"xgate{phase} vdd 0 tap{phase} vdd gate{phase} edge_gate")
    for name in ("refc", "refd"):
        lines.append(f"xtap_{name} vdd 0 {name} tap_{name} phase_buf")
        lines.append(f"xgate_{name} vdd 0 tap_{name} vdd gate_{name} edge_gate")

    lines.append(f".tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}")
    lines.append(".control")
    lines.append("run")
    lines.append(f"wrdata waves.txt {' '.join(PROBES)}")
    lines.append(f"echo {spice.DONE_MARK}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(corner, name, code, inject, ref_edge, fref, stop):
    spice.run(corner, name, deck(corner, code, inject, ref_edge, fref, stop))
    target = corner.path(name + ".txt")
    os.replace(corner.path("waves.txt"), target)
    t, (ph0, ph4, pulse, refc, refcn, refd, refdn, tap0, tap_refc) = measure.read_wrdata(target)
    return {"t": t, "ring": ph0 - ph4, "pulse": pulse, "refc": refc - refcn, "refd": refd - refdn,
            "tap0": tap0, "tap_refc": tap_refc}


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


def measure_band(corner, code):
    tag = f"b{code}"
    half = corner.vdd / 2

    # free run, injection off
    free = simulate(corner, f"free_{tag}", code, False, PULSE_TARGET, 250e6, FREE_STOP)
    t = free["t"]
    window = t >= RING_SETTLED
    f_ring = measure.frequency(t[window], free["ring"][window], 0.0)
    period = 1 / f_ring
    slot = period / PHASES
    fref = f_ring / DIVIDE
    stop = min(FREE_STOP, PULSE_TARGET + 3 * period + 0.15e-9)
    free_edges = all_crossings(t, free["ring"])

    # The dummy's switch is off in this run, so refc here is the crossing that the
    # PFD holds the ring's own undisturbed crossing to.
    refc_lead = first_after(measure.crossings(t, free["refc"], 0.0, "rise"), PULSE_TARGET) - PULSE_TARGET
    refd_lead = first_after(measure.crossings(t, free["refd"], 0.0, "rise"), PULSE_TARGET) - PULSE_TARGET
    target = nearest(measure.crossings(t, free["ring"], 0.0, "rise"), PULSE_TARGET)

    # two pulses at known offsets either side of a ring crossing
    lead = refc_lead
    offsets, shifts, leads, widths, refc_on, gaps = [], [], [], [], [], []
    for run, wanted in enumerate((OFFSET, -OFFSET)):
        edge = target - wanted - lead
        wave = simulate(corner, f"inject_{tag}_{run}", code, True, edge, fref, stop)
        centre, width = pulse_timing(wave["t"], wave["pulse"], half, edge)
        lead = centre - edge
        # The falling reference edge also kicks nbias, so the shift is read before it.
        after = centre + width + period / 2
        before = edge + 0.5 / fref
        offsets.append(nearest(free_edges, centre) - centre)
        shifts.append(phase_shift(free_edges, all_crossings(wave["t"], wave["ring"]), after, before, period))
        leads.append(lead)
        widths.append(width)
        refc_on.append(nearest(measure.crossings(wave["t"], wave["refc"], 0.0, "rise"), centre) - centre)
        # what the PFD compares: ph0 and refc after their tap buffers
        tap_refc = nearest(measure.crossings(wave["t"], wave["tap_refc"], half, "rise"), centre)
        tap_ring = nearest(measure.crossings(wave["t"], wave["tap0"], half, "rise"), tap_refc)
        gaps.append(tap_ring - tap_refc)

    beta, delta = fit_injection(offsets, shifts)
    x_null = null_offset(beta, delta)
    # ring offset at which the PFD sees ph0 and refc together
    x_pfd = zero_offset(offsets, gaps)
    width = float(np.mean(widths))
    return {
        f"f_ring_ghz_{tag}": f_ring / 1e9,
        f"fref_mhz_{tag}": fref / 1e6,
        f"beta_{tag}": beta,
        f"delta_ps_{tag}": delta * 1e12,
        f"x_null_ps_{tag}": x_null * 1e12,
        f"dtau_ps_{tag}": (refc_lead - np.mean(leads)) * 1e12,
        f"dtau_on_ps_{tag}": float(np.mean(refc_on)) * 1e12,
        f"x_pfd_ps_{tag}": x_pfd * 1e12,
        f"null_gap_ps_{tag}": (x_pfd - x_null) * 1e12,
        f"pulse_width_ps_{tag}": width * 1e12,
        f"pulse_width_slots_{tag}": width / slot,
        f"refd_lag_slots_{tag}": (refd_lead - refc_lead) / slot,
    }


def main():
    corner = spice.Corner()
    figures = {}
    for code in BANDS:
        figures.update(measure_band(corner, code))
    figures["dtau_ps_max"] = abs(largest_magnitude(figures[f"dtau_ps_b{code}"] for code in BANDS))
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")
    print("static_err_ps is not measured here: the PFD, pump and filter are not in this bench yet",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
