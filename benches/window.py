#!/usr/bin/env python3
"""Divider window timing against ph0 and ph1 on the macro's ring and taps at 3.2 and 4.8 GHz."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import measure  # noqa: E402
import pfd  # noqa: E402
import phases  # noqa: E402
import spice  # noqa: E402

TARGETS = (("3g2", 3.2e9), ("4g8", 4.8e9))
PHASES = 8
BAND_BITS = 5
LANE_LOAD = 10e-15
CONTROL_OHMS = 1000.0

# band and vctrl choice, as the controller and the tracking loop make it
LINE_BANDS = (0, 31)
VCTRL_STEP = 0.02
VCTRL_RANGE = (0.25, 0.45)
TOLERANCE = 2e-3
SECANT_LIMIT = 4
FINE_STEP = 1e-12

# window runs
# The divider is held at count 0 through the operating point and released with the
# ring, so its first window opens within two cycles (2.1 to 2.3 periods at tt), while
# the ring still settles. Windows are measured from SETTLE on, two of them, each with
# both edges. The run ends two periods after the last of them opens, counted from a
# first window at three periods.
RELEASE = 40e-12
SETTLE = 1e-9
WINDOWS = 2
FIRST_WINDOW = 3
MAX_STEP = 1.25e-12
FLOPS = ("xdiv.xbit0", "xdiv.xbit1", "xdiv.xbit2", "xdiv.xbit3", "xdummy_ff_1")
EDGES = ("rise", "fall")
SIDES = ("lead", "lag")


def instances():
    """The ring, its buffers and every tap load of the macro, with the edge gates' own loads."""
    nodes = " ".join(f"rph{phase}" for phase in range(PHASES))
    lanes = " ".join(f"ph{phase}" for phase in range(PHASES))
    lines = [f"xring vdd 0 ring_en 0 vctrl nbias band0 band1 band2 band3 band4 0 {nodes} {spice.FRONTS} ring",
             f"xlanes vdd 0 {spice.FRONTS} {lanes} lanes"]
    for phase in range(PHASES):
        lines.append(f"clane{phase} ph{phase} 0 {LANE_LOAD}")
        lines.append(f"xtap{phase} vdd 0 rph{phase} tap{phase} phase_buf")
    lines.append("xdiv vdd 0 tap0 tap1 ring_en win div_out state0 state1 state2 state3 div16")
    lines.append("xgate_fb vdd 0 tap0 win fbg edge_gate")
    lines.append("xgate_fbd vdd 0 tap1 win fbdg edge_gate")
    lines.append("xdummy_ff_1 vdd 0 tap1 0 dummy_q1 dummy_qb1 tspc_dff")
    for phase in range(2, PHASES):
        lines.append(f"xdummy_load_{phase} vdd 0 tap{phase} tap_load")

    # The gated edges drive the PFD and the lock detector, here with no reference.
    lines.append("xpfd vdd 0 0 fbg up dn pfd")
    lines.append("xlockdet vdd 0 0 fbg 0 fbdg phase_ok lockdet")
    return lines


def run_stop(frequency):
    return (FIRST_WINDOW + 16 * WINDOWS + 2) / frequency


def measure_lines(tag, vdd, frequency, settle=SETTLE):
    """meas lines for one run: each window edge against the ph1 fall before it and the ph0 rise after it.

    Both taps are searched from half a period before the window edge, which finds the
    right tap edges for any margin within a quarter period either side.
    """
    half = vdd / 2
    period = 1 / frequency
    lines = []
    for window in range(1, WINDOWS + 1):
        for edge in EDGES:
            name = f"{tag}_{edge}{window}"
            lines.append(f"meas tran win_{name} when v(win)={half:.4f} {edge}={window} td={settle:.4e}")
            lines.append(f"let from_{name} = win_{name} - {period / 2:.4e}")
            lines.append(f"meas tran ph1_{name} when v(tap1)={half:.4f} fall=1 td=$&from_{name}")
            lines.append(f"meas tran ph0_{name} when v(tap0)={half:.4f} rise=1 td=$&from_{name}")
            lines.append(f"let lead_{name} = (ph0_{name} - win_{name}) * 1e12")
            lines.append(f"let lag_{name} = (win_{name} - ph1_{name}) * 1e12")
            lines.append(f"echo \"lead_ps_{name} = $&lead_{name}\"")
            lines.append(f"echo \"lag_ps_{name} = $&lag_{name}\"")
    return lines


def deck(corner, choices):
    """One run a target frequency, band and vctrl set by alter; meas lines print the margins."""
    vdd = corner.vdd
    lines = [corner.preamble(f"* divider window at {corner.name}", parents=("ring", "lanes", "div16"))]
    lines += [".options method=trap", loop.SOLVER, f"vsup vdd 0 {vdd}"]
    for bit in range(BAND_BITS):
        spice.driven(lines, f"band{bit}", 0, CONTROL_OHMS)
    release = f"pwl(0 0 {0.75 * RELEASE:.3e} 0 {RELEASE:.3e} {vdd})"
    spice.driven(lines, "ring_en", release, CONTROL_OHMS)
    lines.append("xbias vdd 0 vdd nbias pbias vmid bias")
    lines.append(f"vvctrl vctrl 0 {vdd / 2}")
    lines += instances()

    # qbi of a TSPC flop floats while its clock stands still, so it is pinned for the
    # operating point, as in the phases bench.
    lines.append(".ic " + " ".join(f"v({flop}.qbi)=0" for flop in FLOPS))

    lines.append(".control")
    for tag, frequency in TARGETS:
        code, vctrl = choices[tag]
        lines.append(f"* {frequency / 1e9:.1f} GHz: band {code} at {vctrl * 1e3:.3f} mV")
        for bit, level in enumerate(loop.band_bits(code)):
            lines.append(f"alter vband{bit} dc={vdd * level:g}")
        lines.append(f"alter vvctrl dc={vctrl:.7f}")
        stop = run_stop(frequency)
        lines.append(f"tran {MAX_STEP:.4e} {stop:.4e} 0 {MAX_STEP:.4e}")
        lines.append("let steps = length(time)")
        lines.append(f"echo \"steps_{tag} = $&steps\"")
        lines += measure_lines(tag, vdd, frequency)
        lines.append(f"wrdata window_{tag}.txt v(tap0) v(tap1) v(win) v(fbg) v(fbdg) v(div_out) v(state1)")
        lines.append("destroy all")
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# analysis

def printed(text, name):
    """The number of a 'name = number' line; a missing or garbled value raises."""
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no value for {name}")
    try:
        number = float(found[-1])
    except ValueError:
        raise ValueError(f"{name} is not a number: {found[-1]!r}")
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def margins(text, tag):
    """Smallest lead to ph0 and lag behind ph1 over every window edge of a run, in ps."""
    sides = {}
    for side in SIDES:
        values = [printed(text, f"{side}_ps_{tag}_{edge}{window}")
                  for window in range(1, WINDOWS + 1) for edge in EDGES]
        sides[side] = min(values)
    return sides


def check_count(t, tap0, win, fbg, fbdg, div_out, state1, level, settle=SETTLE):
    """The divider still counts sixteen and the gates pass the same ph0 edge as before.

    That edge is the ph0 rise that takes the count from 0001 to 0010, so state1
    rises within half a period after each gated edge, and div_out and win each
    have one rise in sixteen ph0 rises.
    """
    tap0_rises = measure.crossings(t, tap0, level, "rise")
    period = float(np.median(np.diff(tap0_rises[tap0_rises > settle])))
    gated = measure.crossings(t, fbg, level, "rise")
    gated = gated[gated > settle]
    delayed = measure.crossings(t, fbdg, level, "rise")
    delayed = delayed[delayed > settle]
    if gated.size < 2 or delayed.size != gated.size:
        raise ValueError(f"{gated.size} gated ph0 edges and {delayed.size} gated ph1 edges after settling")
    for name, wave in (("div_out", div_out), ("win", win)):
        rises = measure.crossings(t, wave, level, "rise")
        rises = rises[rises > settle]
        if rises.size < 2:
            raise ValueError(f"fewer than two rises of {name}")
        counts = measure.edges_between(tap0_rises, rises)
        if np.any(counts != 16):
            raise ValueError(f"{name} rises {counts.tolist()} ph0 edges apart, not 16")
    counts = measure.edges_between(tap0_rises, gated)
    if np.any(counts != 16):
        raise ValueError(f"gated edges {counts.tolist()} ph0 edges apart, not 16")
    state1_rises = measure.crossings(t, state1, level, "rise")
    for edge in gated:
        after = state1_rises[state1_rises > edge - period / 4]
        if after.size == 0 or after[0] - edge > period / 2:
            raise ValueError("a gated edge is not the ph0 rise that leaves count 0001")
    return gated.size


def ring_frequency(runs, code, vctrl):
    """The ring's frequency at the coarse step, or at 1 ps where the coarse step collapses."""
    # At ff band 11 collapsed at the 2 ps cap 2.5 ns in, after its operating point.
    return pfd.again_if_collapsed(f"ring, band {code} at {vctrl * 1e3:.2f} mV",
                                  lambda step: runs.ring_frequency(code, vctrl, step),
                                  loop.COARSE_STEP, FINE_STEP, report=log)


def choose(runs, target, line):
    """Band nearest the target at vmid, as the band search leaves it, then vctrl for the target."""
    vmid = runs.corner.vdd / 2
    slope, intercept = line
    code = int(np.clip(np.rint((1 / target - intercept) / slope), 0, 2 ** BAND_BITS - 1))

    # step to the nearest band, since the period is not quite linear in the band
    code = pfd.refine_band(lambda candidate: ring_frequency(runs, candidate, vmid), code, target)

    # a fixed step toward the target, then secant steps, as the phases bench searches
    points = [(vmid, ring_frequency(runs, code, vmid))]
    for _ in range(1 + SECANT_LIMIT):
        try:
            vctrl = phases.next_vctrl(points, target, VCTRL_STEP, VCTRL_RANGE)
        except ValueError as error:
            raise ValueError(f"band {code} for {target / 1e9:.2f} GHz: {error}") from error
        points.append((vctrl, ring_frequency(runs, code, vctrl)))
        if abs(points[-1][1] / target - 1) < TOLERANCE:
            return code, vctrl
    raise ValueError(f"vctrl search on band {code} did not reach {target / 1e9:.2f} GHz")


def log(text):
    print("# " + text, flush=True)


def main():
    corner = spice.Corner()
    runs = loop.Runs(corner, log)
    vmid = corner.vdd / 2
    line_points = {code: ring_frequency(runs, code, vmid) for code in LINE_BANDS}
    line = np.polyfit(list(line_points), [1 / f for f in line_points.values()], 1)
    choices = {tag: choose(runs, target, line) for tag, target in TARGETS}

    text, seconds = spice.run(corner, "window", deck(corner, choices))
    figures = {}
    for tag, target in TARGETS:
        t, waves = measure.read_wrdata(corner.path(f"window_{tag}.txt"))
        if len(waves) != 7:
            raise ValueError(f"window_{tag}: {len(waves)} signals in the record")
        tap0, _, win, fbg, fbdg, div_out, state1 = waves
        check_count(t, tap0, win, fbg, fbdg, div_out, state1, corner.vdd / 2)
        code, vctrl = choices[tag]
        rises = measure.crossings(t, tap0, corner.vdd / 2, "rise")
        rises = rises[rises > SETTLE]
        sides = margins(text, tag)
        figures.update({
            f"band_{tag}": code,
            f"vctrl_mv_{tag}": vctrl * 1e3,
            f"f_ghz_{tag}": (rises.size - 1) / (rises[-1] - rises[0]) / 1e9,
            f"lead_ps_{tag}": sides["lead"],
            f"lag_ps_{tag}": sides["lag"],
        })
    figures["margin_ps"] = min(figures[f"{side}_ps_{tag}"] for side in SIDES for tag, _ in TARGETS)
    figures["window_minutes"] = seconds / 60
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
