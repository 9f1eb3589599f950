#!/usr/bin/env python3
"""Phase spacing and duty cycle of the eight lane outputs at 4.00 GHz, with threshold mismatch."""

import concurrent.futures
import os
import resource
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import mismatch  # noqa: E402
import pfd  # noqa: E402
import spice  # noqa: E402

PHASES = 8
BAND_BITS = 5
TARGET_HZ = 4.00e9
LANE_LOAD = 10e-15
CONTROL_OHMS = 1000.0
SEEDS = tuple(range(1, 21))
WORKERS = 2

# band search at vdd/2, then a secant on vctrl
# The slow search band shows few cycles at ss, so its frequency is read after one
# edge. That is good to 0.1%, plenty for the line through the bands. Bands 16 and 14
# gave three edges in the run, one too few, once the lane front ends loaded the ring.
SEARCH_BANDS = (4, 12)
VCTRL_STEP = 0.02
VCTRL_RANGE = (0.2, 0.5)
TOLERANCE = 1e-3
SECANT_LIMIT = 4

# The ring starts from its own hold, released after the operating point, with the
# bias enabled from the start so that it has settled by then.
RELEASE = 40e-12

# the 1 Gohm shunt of the pfd and loop benches, whose decks also carry the divider
SOLVER = ".options noopiter rshunt=1e9"
# Gmin stepping took about 770 Newton iterations for each seed's operating point, a
# tenth of the run at tt. The seeds start from every node of the nominal operating
# point instead and try Newton first, with gmin stepping as the fallback.
SEED_SOLVER = ".options rshunt=1e9"
# nodes of the nominal operating point given to the seeds; the sources' own nodes are left out
HELD_NODES = ("nbias", "pbias", "vmid", "rph", "ph", "front", "tap", "pulse", "win", "div_out", "state", "fbg", "fbdg",
              "dummy", "x")

# A TSPC flop leaves qbi floating while its clock stands still, and leakage then set
# the divider's nodes near mid-rail. At ss the operating point failed for some seeds
# (gmin and source stepping both), so qbi of every flop is pinned low for it.
FLOPS = ("xdiv.xbit0", "xdiv.xbit1", "xdiv.xbit2", "xdiv.xbit3", "xdummy_ff_1")

# run plan
# After the release the phases settle within 0.03 ps by the fourth cycle at ss (the
# second at tt), and later cycles agree to 0.02 ps, so three cycles are skipped and
# two measured. Against 0.5 ps steps a 2 ps cap moved the phases by 0.02 ps, but
# caps of 3 ps and more collapse at ff (doc/failures/loop-step-collapse.md), so the
# runs take the loop bench's 1.25 ps: about 1,450 steps a run. The tail leaves room
# for ph7's fall after the last measured cycle and for a search band slower than the
# target.
MAX_STEP = 1.25e-12
SKIP = 3
MEASURED_CYCLES = 2
TAIL = 0.15e-9

# Duty cycle without mismatch at the ends and middle of the band range, at vdd/2.
# The runs last long enough for the slowest of them, with a margin on the period
# that the band search's line gives.
DUTY_BANDS = (0, 16, 31)
PERIOD_MARGIN = 1.3

# the macro's own parents of the ring and its loads
PARENTS = ("ring", "lanes", "div16")

# the ring's own switch driver, read from the injector
DRIVER = "switch_driver"
DRIVER_DEVICES = ("mpd1", "mnd1")


def switch_driver(netlist_text):
    """A subcircuit holding the injector's driver for the ring's switch, and its wire.

    The devices keep the injector's sizes and names (signoff renames Mpd1 to NMpd1).
    """
    cells = mismatch.subcircuits(netlist_text)
    if "injector" not in cells:
        raise ValueError("no injector subcircuit in the netlist")
    _, body = cells["injector"]
    devices, wires = {}, []
    for line in body:
        tokens = line.split()
        name = tokens[0].lower()
        bare = name[1:] if name.startswith("nm") else name
        if bare in DRIVER_DEVICES:
            if bare in devices:
                raise ValueError(f"driver device {bare} appears twice in the injector")
            if len(tokens) < 6 or tokens[1].lower() != "pulse" or tokens[2].lower() != "pulse_n":
                raise ValueError(f"driver device not from pulse_n to pulse: {line}")
            devices[bare] = line
        elif name.startswith("c") and len(tokens) >= 4 and "pulse" in (tokens[1].lower(), tokens[2].lower()):
            wires.append(line)
    missing = [name for name in DRIVER_DEVICES if name not in devices]
    if missing:
        raise ValueError("injector has no driver device " + ", ".join(missing))
    lines = [f".subckt {DRIVER} vdd vss pulse_n pulse"]
    lines += [devices[name] for name in DRIVER_DEVICES] + wires
    lines.append(f".ends {DRIVER}")
    return "\n".join(lines) + "\n"


def bench_instances():
    """The ring and what it drives in the macro; every device here gets mismatch."""
    nodes = " ".join(f"rph{phase}" for phase in range(PHASES))
    lines = [f"xring vdd 0 ring_en 0 vctrl nbias band0 band1 band2 band3 band4 pulse {nodes} {spice.FRONTS} ring",
             f"xdriver vdd 0 vdd pulse {DRIVER}"]
    lanes = " ".join(f"ph{phase}" for phase in range(PHASES))
    lines.append(f"xlanes vdd 0 {spice.FRONTS} {lanes} lanes")
    for phase in range(PHASES):
        lines.append(f"xtap{phase} vdd 0 rph{phase} tap{phase} phase_buf")

    # tap loads: divider and edge gate on tap 0, window clock, edge gate and dummy flop on tap 1
    lines.append("xdiv vdd 0 tap0 tap1 ring_en win div_out state0 state1 state2 state3 div16")
    lines.append("xgate_fb vdd 0 tap0 win fbg edge_gate")
    lines.append("xgate_fbd vdd 0 tap1 win fbdg edge_gate")
    lines.append("xdummy_ff_1 vdd 0 tap1 0 dummy_q1 dummy_qb1 tspc_dff")
    for phase in range(2, PHASES):
        lines.append(f"xdummy_load_{phase} vdd 0 tap{phase} tap_load")
    return lines


def deck(corner, name, code, vctrl, stop, instances, includes=(), nodeset=None):
    """The run at a band and vctrl; with nodeset, a dict of node voltages, it starts from them by Newton.

    A stop of None gives the operating point alone, its node voltages printed.
    """
    vdd = corner.vdd
    lines = [corner.preamble(f"* ring phases at {corner.name}, {name}", parents=PARENTS)]
    lines += [f".include {path}" for path in includes]
    lines += [".options method=trap", SOLVER if nodeset is None else SEED_SOLVER, f"vsup vdd 0 {vdd}"]
    for bit, level in enumerate(pfd.band_bits(code)):
        spice.driven(lines, f"band{bit}", vdd * level, CONTROL_OHMS)
    release = f"pwl(0 0 {0.75 * RELEASE:.3e} 0 {RELEASE:.3e} {vdd})"
    spice.driven(lines, "ring_en", release, CONTROL_OHMS)
    lines.append("xbias vdd 0 vdd nbias pbias vmid bias")
    lines.append(f"vvctrl vctrl 0 {vctrl:.7f}")
    lines += instances
    for phase in range(PHASES):
        lines.append(f"clane{phase} ph{phase} 0 {LANE_LOAD}")
    lines.append(".ic " + " ".join(f"v({flop}.qbi)=0" for flop in FLOPS))
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={volts:.6f}" for node, volts in sorted(nodeset.items())))
    if stop is None:
        lines += [".control", "op", "print all", f"echo {spice.DONE_MARK}", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines.append(f".tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}")
    lines += [".control", "run", "let steps = length(time)", "echo \"steps = $&steps\"",
              f"wrdata {name}.txt {' '.join(f'v(ph{phase})' for phase in range(PHASES))}",
              f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# analysis

def cycle_starts(t, wave, level, skip, cycles):
    """Rising edges of phase 0 that bound the measured cycles, after skip edges."""
    starts = measure.crossings(t, wave, level, "rise")[skip:]
    if starts.size < cycles + 1:
        raise ValueError(f"phase 0 rises {starts.size} times after the first {skip}, {cycles + 1} needed")
    return starts[:cycles + 1]


def cycle_edges(t, waves, level, skip, cycles):
    """Per phase, its rising edge in each measured cycle and the falling edge after it.

    A cycle runs between rising edges of phase 0, and its window opens a sixteenth
    of a period early so that phase 0 sits inside it. Every phase must rise exactly
    once in every window and fall again within the cycle's length.
    """
    if len(waves) < 2:
        raise ValueError("need at least two phases")
    starts = cycle_starts(t, waves[0], level, skip, cycles)
    lengths = np.diff(starts)
    opens = starts[:-1] - lengths.mean() / 16
    edges = np.empty((len(waves), cycles))
    highs = np.empty((len(waves), cycles))
    for phase, wave in enumerate(waves):
        rises = measure.crossings(t, wave, level, "rise")
        falls = measure.crossings(t, wave, level, "fall")
        for cycle in range(cycles):
            low, high = opens[cycle], opens[cycle] + lengths[cycle]
            inside = rises[(rises >= low) & (rises < high)]
            if inside.size != 1:
                raise ValueError(f"phase {phase} rises {inside.size} times in measured cycle {cycle}")
            after = falls[falls > inside[0]]
            if after.size == 0 or after[0] - inside[0] >= lengths[cycle]:
                raise ValueError(f"phase {phase} does not fall after its edge in measured cycle {cycle}")
            edges[phase, cycle] = inside[0]
            highs[phase, cycle] = after[0] - inside[0]
    return starts, edges, highs


def phase_errors(t, waves, level, skip, cycles):
    """Period, each phase's distance from its slot and each phase's duty cycle.

    Phase k's slot lies k/n of the period after phase 0's rising edge. The distance
    is its mean position over the cycles less the slot, taken with the mean period.
    """
    starts, edges, highs = cycle_edges(t, waves, level, skip, cycles)
    period = (starts[-1] - starts[0]) / cycles
    positions = (edges - starts[:-1]).mean(axis=1)
    slots = np.arange(len(waves)) * period / len(waves)
    return period, positions - slots, highs.mean(axis=1) / period


def phase_order(t, waves, level, skip, cycles):
    """Slot of each phase in the period, counted from phase 0's rising edge."""
    starts = cycle_starts(t, waves[0], level, skip, cycles)
    period = (starts[-1] - starts[0]) / cycles
    # counted from a sixteenth of a period early, so that phase 0 does not wrap
    early = period / 16
    slots = []
    for phase, wave in enumerate(waves):
        rises = measure.crossings(t, wave, level, "rise")
        rises = rises[(rises >= starts[0] - early) & (rises < starts[-1] - early)]
        if rises.size != cycles:
            raise ValueError(f"phase {phase} rises {rises.size} times in {cycles} cycles")
        lag = (np.mod(rises - starts[0] + early, period) - early).mean()
        slots.append(int(np.rint(lag / period * len(waves))) % len(waves))
    return slots


def next_vctrl(points, target, step=VCTRL_STEP, span=VCTRL_RANGE):
    """Next vctrl of the search from the runs so far, as (vctrl, frequency) pairs.

    One run gives a fixed step toward the target (frequency rises with vctrl);
    after that, a secant through the two latest runs. The result stays within span.
    """
    if not points:
        raise ValueError("no run to step from")
    vctrl, frequency = points[-1]
    if len(points) == 1:
        following = vctrl + step if frequency < target else vctrl - step
    else:
        previous_vctrl, previous_frequency = points[-2]
        if frequency == previous_frequency or vctrl == previous_vctrl:
            raise ValueError("two runs give the same frequency: the secant cannot proceed")
        slope = (frequency - previous_frequency) / (vctrl - previous_vctrl)
        if not slope > 0:
            raise ValueError("frequency does not rise with vctrl")
        following = vctrl + (target - frequency) / slope
    if not span[0] <= following <= span[1]:
        raise ValueError(f"vctrl {following:.4f} V is outside {span[0]} to {span[1]} V")
    return following


def spread(errors):
    """Largest standard deviation over seeds of any column (seeds are rows)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2:
        raise ValueError("need at least two seeds")
    return float(errors.std(axis=0, ddof=1).max())


# runs

class Runs:
    def __init__(self, corner):
        self.corner = corner
        self.includes = [corner.path(DRIVER + ".sp")]
        with open(corner.netlist) as handle:
            self.netlist_text = handle.read()
        self.driver_text = switch_driver(self.netlist_text)
        with open(self.includes[0], "w") as handle:
            handle.write(self.driver_text)
        parents = []
        for parent in PARENTS:
            with open(os.path.join(corner.root, "cells", parent + ".sp")) as handle:
                parents.append(handle.read())
        self.cells_text = "\n".join([self.netlist_text] + parents + [self.driver_text])
        self.steps = 0
        self.lock = threading.Lock()

    def stop(self, period=1 / TARGET_HZ):
        return (SKIP + MEASURED_CYCLES + 1.5) * period + TAIL

    def simulate(self, name, code, vctrl, instances, includes, stop=None, nodeset=None):
        stop = self.stop() if stop is None else stop
        text, _ = spice.run(self.corner, name, deck(self.corner, name, code, vctrl, stop, instances, includes,
                                                     nodeset))
        with self.lock:
            self.steps += int(spice.value(text, "steps"))
        t, waves = measure.read_wrdata(self.corner.path(name + ".txt"))
        if len(waves) != PHASES:
            raise ValueError(f"{name}: {len(waves)} phases in the record")
        return t, waves

    def nominal(self, name, code, vctrl, stop=None):
        return self.simulate(name, code, vctrl, bench_instances(), self.includes, stop)

    def band_duty(self, code, period):
        """Each phase's duty cycle at band code and vdd/2, without mismatch."""
        vmid = self.corner.vdd / 2
        t, waves = self.nominal(f"duty_b{code:02d}", code, vmid, self.stop(PERIOD_MARGIN * period))
        _, _, duty = phase_errors(t, waves, vmid, SKIP, MEASURED_CYCLES)
        return duty

    def frequency(self, name, code, vctrl, skip=SKIP):
        t, waves = self.nominal(name, code, vctrl)
        starts = measure.crossings(t, waves[0], self.corner.vdd / 2, "rise")[skip:]
        if starts.size < 3:
            raise ValueError(f"{name}: only {starts.size} rising edges of ph0 after settling")
        return (starts.size - 1) / (starts[-1] - starts[0]), (t, waves)

    def held(self, code, vctrl):
        """Node voltages of the nominal operating point, the ring held."""
        text, _ = spice.run(self.corner, "held", deck(self.corner, "held", code, vctrl, None, bench_instances(),
                                                      self.includes))
        return spice.node_voltages(text, HELD_NODES)

    def seed(self, seed, code, vctrl, nodeset=None):
        draw = mismatch.Draw(self.cells_text, seed)
        instances = draw.top(bench_instances()).splitlines()
        path = self.corner.path(f"mismatch_{seed:02d}.sp")
        with open(path, "w") as handle:
            handle.write(draw.netlist())
        t, waves = self.simulate(f"seed_{seed:02d}", code, vctrl, instances, self.includes + [path],
                                 nodeset=nodeset)
        return draw.summary(), t, waves


def search(runs, pool, log):
    """Band nearest 4 GHz at vdd/2, then vctrl by secant; returns the nominal run too."""
    vmid = runs.corner.vdd / 2
    seen = {}

    def frequency(code, vctrl, skip=SKIP):
        name = f"nominal_b{code:02d}_{vctrl * 1e3:.3f}mv"
        seen[(code, vctrl)] = runs.frequency(name, code, vctrl, skip)
        log(f"band {code} at {vctrl * 1e3:.2f} mV: {seen[(code, vctrl)][0] / 1e9:.5f} GHz")
        return seen[(code, vctrl)][0]

    list(pool.map(lambda code: frequency(code, vmid, 1), SEARCH_BANDS))
    code = pfd.source_band({band: seen[(band, vmid)][0] for band in SEARCH_BANDS}, TARGET_HZ)
    if (code, vmid) not in seen:
        frequency(code, vmid)

    # The neighbour on the target's side is tried where the band misses the target by
    # more than 0.4 of a step. The step is the line's mean, so 0.4 leaves a margin.
    slope, intercept = pfd.period_line({band: seen[(band, vmid)][0] for band in SEARCH_BANDS})
    miss = 1 / TARGET_HZ - 1 / seen[(code, vmid)][0]
    neighbour = code + 1 if miss > 0 else code - 1
    if abs(miss) > 0.4 * slope and 0 <= neighbour < 2 ** BAND_BITS:
        if (neighbour, vmid) not in seen:
            frequency(neighbour, vmid)
        if abs(seen[(neighbour, vmid)][0] - TARGET_HZ) < abs(seen[(code, vmid)][0] - TARGET_HZ):
            code = neighbour

    points = [(vmid, seen[(code, vmid)][0])]
    while abs(points[-1][1] / TARGET_HZ - 1) > TOLERANCE:
        if len(points) > SECANT_LIMIT:
            raise ValueError(f"vctrl search at band {code} ended at {points[-1][1] / 1e9:.5f} GHz after "
                             f"{SECANT_LIMIT} steps")
        vctrl = round(next_vctrl(points, TARGET_HZ), 6)
        points.append((vctrl, frequency(code, vctrl)))
    vctrl, found = points[-1]
    return code, vctrl, found, seen[(code, vctrl)][1], slope, intercept


def main():
    began = time.monotonic()
    corner = spice.Corner()
    runs = Runs(corner)
    level = corner.vdd / 2

    def log(text):
        print(f"note: {text}", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        code, vctrl, _, (t, waves), slope, intercept = search(runs, pool, log)
        band_duties = dict(zip(DUTY_BANDS, pool.map(
            lambda band: runs.band_duty(band, slope * band + intercept), DUTY_BANDS)))
        for band, duty in band_duties.items():
            log(f"band {band} at vdd/2 without mismatch, duty cycle "
                + " ".join(f"{value * 100:.2f}" for value in duty) + "% (ph0 to ph7)")
        order = phase_order(t, waves, level, SKIP, MEASURED_CYCLES)
        log("phase order around the period: " + " ".join(f"ph{phase}" for phase in np.argsort(order)))
        if order != list(range(PHASES)):
            raise ValueError(f"lane outputs are not in ph0..ph7 order: slots {order}")
        period, nominal_errors, nominal_duty = phase_errors(t, waves, level, SKIP, MEASURED_CYCLES)

        log(f"seeds {SEEDS[0]} to {SEEDS[-1]}, delvtrand sigma 12 mV/sqrt(fins) on every transistor of the "
            "ring, holds, lane and tap buffers, tap loads and switch driver, no trim")
        held = runs.held(code, vctrl)
        results = list(pool.map(lambda seed: (seed, runs.seed(seed, code, vctrl, held)), SEEDS))

    rows = []
    for seed, (summary, seed_t, seed_waves) in results:
        seed_period, errors, duty = phase_errors(seed_t, seed_waves, level, SKIP, MEASURED_CYCLES)
        rows.append((seed, seed_period, errors, duty))
        late, skewed = np.abs(errors).argmax(), np.abs(duty - 0.5).argmax()
        log(f"{summary}, worst phase ph{late} {errors[late] * 1e12:+.2f} ps, "
            f"worst duty ph{skewed} {duty[skewed] * 100:.2f}%")
    with open(corner.path("phases.csv"), "w") as handle:
        handle.write("seed,f_ghz," + ",".join(f"err_ps_ph{k}" for k in range(PHASES)) + ","
                     + ",".join(f"duty_pct_ph{k}" for k in range(PHASES)) + "\n")
        for seed, seed_period, errors, duty in [(0, period, nominal_errors, nominal_duty)] + rows:
            handle.write(f"{seed},{1e-9 / seed_period:.6f},"
                         + ",".join(f"{e * 1e12:.4f}" for e in errors) + ","
                         + ",".join(f"{d * 100:.4f}" for d in duty) + "\n")

    errors = np.array([row[2] for row in rows])
    duty_errors = np.array([row[3] for row in rows]) - 0.5
    phase_worst = np.abs(errors).max(axis=1)
    # each phase against the mean of all eight, which leaves out phase 0's own share
    own = errors - errors.mean(axis=1, keepdims=True)
    duty_worst = np.abs(duty_errors).max(axis=1)
    frequencies = np.array([1 / row[1] for row in rows])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "band": code,
        "vctrl_mv": vctrl * 1e3,
        "f_ghz": 1e-9 / period,
        "phase_err_ps": phase_worst.max() * 1e12,
        "duty_err_pct": duty_worst.max() * 100,
        "phase_err_nominal_ps": np.abs(nominal_errors).max() * 1e12,
        "duty_err_nominal_pct": np.abs(nominal_duty - 0.5).max() * 100,
        **{f"duty_err_nominal_b{band}_pct": np.abs(duty - 0.5).max() * 100 for band, duty in band_duties.items()},
        "phase_sigma_ps": spread(errors) * 1e12,
        "phase_sigma_own_ps": spread(own) * 1e12,
        "duty_sigma_pct": spread(duty_errors) * 100,
        "phase_worst_seed": SEEDS[int(phase_worst.argmax())],
        "phase_worst_phase": int(np.abs(errors).max(axis=0).argmax()),
        "duty_worst_seed": SEEDS[int(duty_worst.argmax())],
        "f_seed_min_ghz": frequencies.min() / 1e9,
        "f_seed_max_ghz": frequencies.max() / 1e9,
        "seeds": len(SEEDS),
        "sim_steps_total": runs.steps,
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
        "minutes": (time.monotonic() - began) / 60,
    }
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, mismatch.MismatchError, ValueError, OSError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
