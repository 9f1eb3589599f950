#!/usr/bin/env python3
"""Threshold mismatch on the matched reference path over 20 seeds: injector, tap buffers and edge gates."""

import concurrent.futures
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import mismatch  # noqa: E402
import pfd  # noqa: E402
import spice  # noqa: E402

SEEDS = tuple(range(1, 21))
WORKERS = 2

# The band that serves 4 GHz only, found as the pfd bench finds it: a parabola
# through the ring's period at its three anchor bands, then the neighbours. Band 16,
# which this bench took before, runs at 3.0 GHz at tt and 2.2 GHz at ss, outside the
# plan, and three bands do not fit the budget.
TARGET_HZ = pfd.FULL_PLAN_HZ

# mismatch: the injector whole, every tap buffer and every edge gate, by macro name
MISMATCHED = {"xinj": "injector", "xtapc": "phase_buf", "xtapd": "phase_buf",
              "xgate_ref": "edge_gate", "xgate_fb": "edge_gate",
              "xgate_refd": "edge_gate", "xgate_fbd": "edge_gate"}
MISMATCHED.update({f"xtap{phase}": "phase_buf" for phase in range(pfd.PHASES)})
# The band deck names the reference taps after their nets. They take the macro's
# names so that a device draws the same offset in the band deck and the gate deck.
MACRO_NAMES = {"xtap_refc": "xtapc", "xtap_refd": "xtapd"}
BAND_INSTANCES = frozenset(MISMATCHED)
GATE_INSTANCES = frozenset(("xtapc", "xtap0", "xgate_ref", "xgate_fb"))

# run plan
# A 2 ps cap in place of the pfd bench's 1 ps cuts the cost of a run by a third.
# Against 1 ps it read the worst seed's static offset 0.02 ps low at ss and its null
# gap 0.1 ps low at tt.
STEP = 2e-12
RING_SETTLED = 0.4e-9
# Every run primes the replica line with one reference pulse, injection off, as the
# pfd bench does: the line's first edge from its DC state gave a wider pulse than
# every later edge (doc/failures/pfd-injector-first-edge.md). The measured edge
# comes no earlier than PRIMED_EDGE, and the pulse meets the ring's first rising
# crossing that such an edge reaches.
PRIMED_EDGE = 0.8e-9
# The shift after the pulse is steady within 0.01 ps from its third edge on, so
# the runs stop 2.75 periods after the pulse where the pfd bench gives 3 and 150 ps.
STOP_PERIODS = 2.75
# Measured edges 0.45 and 2.0 ns after the priming pulse's fall gave null gaps
# within 0.1 ps of each other at tt and ss, so the run without injection that gives
# refc's lead is short. refc rises 141 ps (tt) and 147 ps (ss) after the edge, and
# the first run also finds the target crossing, a ring period after that at most.
# The step control looks no further than the present step, so a run that stops
# earlier gives the same waves up to its stop.
REFC_EDGE = PRIMED_EDGE
REFC_STOP = REFC_EDGE + 0.25e-9
PLACE_STOP = REFC_EDGE + 0.5e-9
# the free run goes half a period past the injected runs
FREE_MARGIN = 0.5
# keeps the falling reference edge out of the runs without injection
QUIET_FREF = 100e6

# PFD zero, measured once with nominal devices and band 16 sources. This is the pfd
# bench's plan without the offsets beyond the 5 ps that the zero's line uses, and
# it reads the zero 0.025 ps from the whole plan at tt.
PFD_OFFSETS = (0, 0, 0, 2, -2, 5, -5, 0)
# The gate skew comes from one edge pair at zero offset. At the PFD deck's 10 ps cap
# it moved by up to 0.13 ps with the time of the edge. At 1 ps it held within
# 0.002 ps for edges from 0.15 to 0.8 ns at ss, and 0.5 ps moved it by 0.01 ps.
# fbg, the last of its crossings, comes 82 ps (tt) and 92 ps (ss) after the edge.
GATE_EDGE = 0.15e-9
GATE_STOP = 0.28e-9
GATE_MAX_STEP = 1e-12
GATE_PROBES = ("v(tapc)", "v(tap0)", "v(refg)", "v(fbg)")


# mismatch in the deck text

def macro_instance(line):
    """Instance name and subcircuit of a top-level X line, under the macro's name."""
    name, nodes, cell, params = mismatch.split_instance(line)
    name = MACRO_NAMES.get(name.lower(), name.lower())
    return name, cell, " ".join([name] + nodes + [cell] + params)


def selected(path, cell):
    return MISMATCHED.get(path) == cell


def with_mismatch(text, cells, seed, expected):
    """Deck text with the chosen instances on copies of their subcircuits that carry delvtrand.

    expected names every instance that must be found and chosen, so that a deck that
    loses one fails here instead of running without its mismatch.
    """
    draw = mismatch.Draw(cells, seed, selected)
    lines, chosen, block, rewritten, placed = [], [], None, False, False
    for line in text.splitlines():
        word = line.strip().lower()
        follows, rewritten = rewritten, False
        if block is not None:
            if word.startswith(block):
                block = None
        elif word.startswith(".subckt"):
            block = ".ends"
        elif word.startswith(".control"):
            block = ".endc"
        elif word.startswith("+") and follows:
            raise mismatch.MismatchError(f"continuation of a chosen instance: {line}")
        elif word.startswith("x"):
            name, cell, renamed = macro_instance(line)
            if selected(name, cell):
                chosen.append(name)
                line = draw.top([renamed])
                rewritten = True
        elif word.startswith(".tran") and not placed:
            lines.append(draw.netlist())
            placed = True
        lines.append(line)
    if sorted(chosen) != sorted(expected):
        raise mismatch.MismatchError(f"instances given mismatch: {sorted(chosen)}, expected {sorted(expected)}")
    if not placed:
        raise mismatch.MismatchError("deck without a .tran for the copies to go before")
    return "\n".join(lines) + "\n", draw


class SeedCorner(spice.Corner):
    """The bench's corner in a folder of its own, for one seed or for the nominal (seed None).

    band_start and gate_start, where given, are the nominal operating points of the
    band deck and the gate deck, under the names this corner's decks give the nodes.
    """

    def __init__(self, folder, seed, cells, band_start=None, gate_start=None):
        os.makedirs(folder, exist_ok=True)
        environ = dict(os.environ)
        environ["SIGNOFF_DIR"] = folder
        super().__init__(environ)
        self.seed = seed
        self.cells = cells
        self.summary = "nominal"
        self.band_start = band_start
        self.gate_start = gate_start
        self.collapses = pfd.KnownCollapses()


def macro_nodes(voltages):
    """Node voltages with the reference taps under the macro's names, as the seeds' band decks have them."""
    renamed = {}
    for node, volts in voltages.items():
        head, dot, rest = node.partition(".")
        renamed[MACRO_NAMES.get(head, head) + dot + rest] = volts
    return renamed


def source_stepping(text, options):
    """The deck with its operating point found by source stepping alone."""
    if options not in text.splitlines():
        raise ValueError(f"the deck has no line {options!r}")
    return text.replace(options, f"{options} gminsteps=0", 1)


# Every band deck of the corner has the anchor run's operating point at its band, up to
# the seed's offsets, and every gate deck the nominal gate deck's. A search by Newton
# from those nodesets takes about 10 iterations where source stepping took 700 (0.3 s
# against 3 s at tt). Without a nodeset, both gmin stepping methods fail on the band
# deck at ss before source stepping finds the operating point, which cost 12 s of a
# 20 s run, and the same holds for the gate deck at tt and ss, so source stepping
# alone comes next. It fails on some gate decks at ss and ff, and the deck's own
# search comes last.
NODESET = "the nominal operating point"
SOURCE_STEPPING = "source stepping alone"
OWN_SEARCH = "gmin stepping"


def searches(start):
    return (NODESET, SOURCE_STEPPING, OWN_SEARCH) if start is not None else (SOURCE_STEPPING, OWN_SEARCH)


def with_fallback(name, job, order, after_collapse=True):
    """job(search) for each search of order in turn, until one finds the operating point.

    A run from the nodeset whose step collapses goes on to the next search as well,
    unless after_collapse is false, when the collapse is raised for the caller.
    """
    for index, search in enumerate(order):
        try:
            return job(search)
        except spice.SimulationError as error:
            if index + 1 == len(order):
                raise
            if search == NODESET and pfd.collapsed(error):
                if not after_collapse:
                    raise
                # ngspice's message stays out of the note, which signoff would read as a failed run
                print(f"note: {name}: the step collapsed after the operating point from {search}, run again "
                      f"with {order[index + 1]}", flush=True)
            elif spice.operating_point_failed(error):
                print(f"note: {name}: no operating point from {search} ({error}), run again with "
                      f"{order[index + 1]}", flush=True)
            else:
                raise
    raise ValueError("no search to run")


def band_edit(corner, search):
    """The deck edit of one run: the operating point search, and the seed's offsets."""
    def edit(text):
        if search == NODESET:
            text = spice.with_nodeset(text, pfd.INJECTOR_SOLVER, corner.band_start)
        elif search == SOURCE_STEPPING:
            text = source_stepping(text, pfd.INJECTOR_SOLVER)
        if corner.seed is None:
            return text
        text, draw = with_mismatch(text, corner.cells, corner.seed, BAND_INSTANCES)
        corner.summary = draw.summary()
        return text

    return edit


def simulate(corner, name, code, inject, ref_edge, fref, stop):
    def job(search, step):
        return pfd.simulate(corner, name, code, inject, ref_edge, fref, stop, step=step,
                            edit=band_edit(corner, search), run_deck=corner.collapses)

    # At ff seed 8's run without injection collapsed at the 2 ps cap 0.16 ns after the
    # reference edge (trouble at xbias.enb) and ran through at the pfd bench's 1 ps.
    # In the fresh-clone CI run of 2026-12-24 on 27c534f all 20 band runs at ff that
    # collapsed from the nominal point collapsed again under source stepping at the
    # same step (seed 3's no-injection run at 0.275 ns, 7.6 s of a 16.8 s run), so a
    # collapse goes straight to the finer step, from the nominal point again. The
    # runs of a folder share their sources up to inj_en at 0.55 ns, and at ff they
    # collapse near 0.27 ns, so after the first collapse the others go straight to
    # the finer step as well (pfd.KnownCollapses).
    label = f"{os.path.basename(corner.folder)}/{name}"
    order = searches(corner.band_start)
    return pfd.again_if_collapsed(label,
                                  lambda step: with_fallback(label, lambda search: job(search, step), order,
                                                             after_collapse=False),
                                  STEP)


# reductions

def worst_seed(values):
    """Seed and signed value of the largest magnitude in {seed: value}; the lower seed wins a tie."""
    if not values:
        raise ValueError("no seeds")
    for seed, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"seed {seed}: value is not finite")
    seed = min(values, key=lambda key: (-abs(values[key]), key))
    return seed, values[seed]


def sigma(values):
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("sigma needs two or more finite values")
    return float(values.std(ddof=1))


# runs

def refc_lead(corner, band):
    """Lead of refc over the reference edge, injection off."""
    wave = simulate(corner, "refc", band, False, REFC_EDGE, QUIET_FREF, REFC_STOP)
    return pfd.first_after(measure.crossings(wave["t"], wave["refc"], 0.0, "rise"), REFC_EDGE) - REFC_EDGE


def injected(corner, name, plan, lead, offsets):
    """Injected runs with the pulse placed offsets before the target crossing from one lead."""
    return pfd.injection_runs(corner, name, plan["band"], plan["target"], lead, plan["fref"], plan["stop"],
                              plan["free_edges"], plan["period"], offsets, track_lead=False, run=simulate)


def gate_deck(corner, band):
    """The PFD deck with one edge pair at zero offset, a finer step and the gate probes."""
    text = pfd.pfd_deck(corner, band, corner.vdd / 2, [GATE_EDGE], [GATE_EDGE], GATE_STOP)
    tran = f".tran 1e-12 {GATE_STOP:.6e} 0"
    edits = ((f"{tran} {pfd.PFD_MAX_STEP:.3e}", f"{tran} {GATE_MAX_STEP:.3e}"),
             (f"wrdata pfd_waves.txt {' '.join(pfd.PFD_PROBES)}", f"wrdata gate_waves.txt {' '.join(GATE_PROBES)}"))
    for old, new in edits:
        if old not in text.splitlines():
            raise ValueError(f"the PFD deck has no line {old!r}")
        text = text.replace(old, new)
    if corner.seed is not None:
        text, _ = with_mismatch(text, corner.cells, corner.seed, GATE_INSTANCES)
    return text


def gate_skew(corner, band):
    """Feedback edge gate delay minus reference edge gate delay, from the taps, at one edge pair."""
    half = corner.vdd / 2
    text = gate_deck(corner, band)

    def job(search):
        if search == NODESET:
            spice.run(corner, "gates", spice.with_nodeset(text, spice.SOLVER_OPTIONS, corner.gate_start))
        elif search == SOURCE_STEPPING:
            spice.run(corner, "gates", source_stepping(text, spice.SOLVER_OPTIONS))
        else:
            pfd.run_pfd_deck(corner, "gates", text)

    with_fallback(f"{os.path.basename(corner.folder)}/gates", job, searches(corner.gate_start))
    t, waves = measure.read_wrdata(corner.path("gate_waves.txt"))
    tapc, tap0, refg, fbg = (pfd.first_after(measure.crossings(t, wave, half, "rise"), GATE_EDGE)
                             for wave in waves)
    return (fbg - tap0) - (refg - tapc)


def nominal_plan(corner, band):
    """Free ring, then injection either side of its crossing for beta and the slope of the tap gap."""
    # Even with injection off, the reference edge moves the ring by about -0.2 ps at tt
    # through nbias, which the replica stages share with it, and the move fades over
    # nanoseconds. So the free run takes its reference edge where the injected runs
    # do, and the shift read against it is the injection's alone, as in the pfd bench.
    first = simulate(corner, "place", band, False, REFC_EDGE, QUIET_FREF, PLACE_STOP)
    rises = measure.crossings(first["t"], first["ring"], 0.0, "rise")
    lead = pfd.first_after(measure.crossings(first["t"], first["refc"], 0.0, "rise"), REFC_EDGE) - REFC_EDGE
    reached = np.flatnonzero(rises - lead >= PRIMED_EDGE)
    if reached.size == 0 or reached[0] == 0:
        raise ValueError("the ring has not reached its target crossing in the placing run")
    rise = rises[reached[0]]
    edge = rise - lead
    rough_period = rise - rises[reached[0] - 1]
    free_stop = rise + (STOP_PERIODS + FREE_MARGIN) * rough_period

    free = simulate(corner, "free", band, False, edge, QUIET_FREF, free_stop)
    t = free["t"]
    window = t >= RING_SETTLED
    f_ring = measure.frequency(t[window], free["ring"][window], 0.0)
    period = 1 / f_ring
    target = pfd.nearest(measure.crossings(t, free["ring"], 0.0, "rise"), rise)
    plan = {"band": band, "f_ring": f_ring, "period": period, "fref": f_ring / pfd.DIVIDE,
            "free_edges": pfd.all_crossings(t, free["ring"]), "target": target,
            "stop": target + STOP_PERIODS * period, "refc_lead": lead}
    if plan["stop"] > free_stop:
        raise ValueError("the free run ends before the injected runs")

    runs = injected(corner, "plan", plan, lead, (pfd.OFFSET, -pfd.OFFSET))
    offsets = [run["offset"] for run in runs]
    plan["beta"], plan["delta"] = pfd.fit_injection(offsets, [run["shift"] for run in runs])
    plan["gap_falling"], _ = pfd.fit_injection(offsets, [run["gap"] for run in runs])
    plan["x_null_fit"] = pfd.null_offset(plan["beta"], plan["delta"])
    plan["x_pfd_fit"] = pfd.zero_offset(offsets, [run["gap"] for run in runs])
    plan["lead"] = float(np.mean([run["lead"] for run in runs]))
    return plan


def lead_and_skew(corner, band):
    """The runs of a seed that need no plan: refc's lead without injection, and the gate skew."""
    return {"refc_lead": refc_lead(corner, band), "skew": gate_skew(corner, band)}


def measure_seed(corner, plan, before):
    """The injected run at the nominal null, with the lead and skew of lead_and_skew."""
    run, = injected(corner, "inject", plan, plan["lead"], (0.0,))
    return dict(run, **before, summary=corner.summary)


def measure_seed_after(corner, plan, early):
    """measure_seed once the seed's lead_and_skew job is done.

    The injected run waits for it because the seed's band runs share one wave file.
    """
    return measure_seed(corner, plan, early.result())


def seed_figures(raw, plan, pfd_zero, nominal_skew):
    """dtau, x_null, the PFD zero and the static offset of one seed.

    The seed's run meets the free ring near the nominal null, and its x_null and
    x_pfd come from that one point on the nominal slopes. At tt, for the nominal and
    three seeds, x_pfd agreed within 0.04 ps with each one's own line through runs
    6 ps either side. x_null read 0.09 to 0.18 ps above that line, which bends
    between the two offsets, so the point near the null is the closer reading.
    """
    x_null = pfd.zero_from(raw["offset"], raw["shift"], plan["beta"])
    x_pfd = pfd.zero_from(raw["offset"], raw["gap"], plan["gap_falling"])
    # The edge gates sit after the taps, where the band deck reads the gap, so their
    # mismatch moves the PFD zero and not dtau. The pump and PFD carry none, so the
    # zero is measured once and each seed moves it by its own gate skew. Whole PFD
    # runs with the offsets of seeds 6 and 11 at tt gave zeros within 0.06 ps of this.
    zero = pfd_zero - (raw["skew"] - nominal_skew)
    return {
        "dtau": raw["refc_lead"] - raw["lead"],
        "dtau_on": raw["refc_on"],
        "x_null": x_null,
        "x_pfd": x_pfd,
        "null_gap": x_pfd - x_null,
        "gate_skew": raw["skew"],
        "pfd_zero": zero,
        "static_offset": x_pfd - x_null + zero,
        "pulse_width": raw["width"],
        "drift": raw["drift"],
        "summary": raw["summary"],
    }


# The PFD zero keeps its own search. At ss that search fails under the 10 Gohm shunt
# and finds the point under 1 Gohm, while Newton from the gate deck's nodeset finds
# it under 10 Gohm, and the zero then read 0.11 ps lower (-0.442 against -0.330 ps).
def pfd_zero(corner, band):
    return pfd.measure_pfd(corner, band, PFD_OFFSETS, TARGET_HZ)["pfd_offset_tap_ps"] * 1e-12


def band_for_target(corner, pool):
    """The band nearest TARGET_HZ, from the anchor bands run side by side and then its neighbours."""
    # The anchors start from one operating point, as in the pfd bench.
    solver = pfd.BandSolver()
    run_deck = pfd.started(solver, pfd.operating_start(corner, solver))
    jobs = {code: pool.submit(pfd.anchor_frequency, corner, code, run_deck) for code in pfd.ANCHORS}
    frequencies = {code: job.result() for code, job in jobs.items()}
    band = pfd.bands_for(corner, frequencies, (TARGET_HZ,), run_deck)[pfd.target_tag(TARGET_HZ)]
    return band, frequencies


def main():
    start = time.monotonic()
    corner = spice.Corner()
    with open(corner.netlist) as handle:
        cells = handle.read()

    # Every run goes into the two workers, except the nominal gate deck, which runs
    # alone after the anchors because its operating point starts the seeds' gate
    # decks. The runs of the seeds that need no plan are queued behind the nominal
    # plan and the PFD zero.
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        bands = SeedCorner(corner.path("bands"), None, cells)
        band, frequencies = band_for_target(bands, pool)
        band_start = spice.logged_operating_point(bands, pfd.anchor_name(band))
        nominal = SeedCorner(corner.path("nominal"), None, cells, band_start)
        nominal_skew = gate_skew(nominal, band)
        gate_start = spice.logged_operating_point(nominal, "gates")
        plan_job = pool.submit(nominal_plan, nominal, band)
        zero_job = pool.submit(pfd_zero, SeedCorner(corner.path("pfd"), None, cells), band)
        seed_start = macro_nodes(band_start)
        seed_corners = {seed: SeedCorner(corner.path(f"seed{seed:02d}"), seed, cells, seed_start, gate_start)
                        for seed in SEEDS}
        early = {seed: pool.submit(lead_and_skew, seed_corners[seed], band) for seed in SEEDS}
        plan = plan_job.result()
        # the nominal's lead comes from its placing run
        nominal_job = pool.submit(measure_seed, nominal, plan,
                                  {"refc_lead": plan["refc_lead"], "skew": nominal_skew})
        jobs = {seed: pool.submit(measure_seed_after, seed_corners[seed], plan, early[seed]) for seed in SEEDS}
        zero = zero_job.result()
        nominal_raw = nominal_job.result()
        raws = {seed: job.result() for seed, job in jobs.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    nominal_figures = seed_figures(nominal_raw, plan, zero, nominal_raw["skew"])
    seeds = {seed: seed_figures(raw, plan, zero, nominal_raw["skew"]) for seed, raw in raws.items()}

    print(f"note: band {band} only, threshold mismatch on the injector, tap buffers and edge gates; "
          "the ring, divider, PFD and pump carry none")
    columns = ("dtau", "dtau_on", "x_null", "x_pfd", "null_gap", "gate_skew", "pfd_zero", "static_offset",
               "pulse_width", "drift")
    with open(corner.path("pfd_mc_seeds.csv"), "w") as handle:
        handle.write("seed," + ",".join(f"{name}_ps" for name in columns) + "\n")
        for seed, result in [("nominal", nominal_figures)] + list(seeds.items()):
            handle.write(f"{seed}," + ",".join(f"{result[name] * 1e12:.4f}" for name in columns) + "\n")
    for seed, result in seeds.items():
        print(f"note: {result['summary']}; dtau {result['dtau'] * 1e12:.3f} ps, "
              f"x_null {result['x_null'] * 1e12:.3f} ps, PFD zero {result['pfd_zero'] * 1e12:.3f} ps, "
              f"static offset {result['static_offset'] * 1e12:.3f} ps")
    figures = {
        "band": band,
        "band_f_error_pct": (frequencies[band] / TARGET_HZ - 1) * 100,
        "seeds": len(SEEDS),
        "f_ring_ghz": plan["f_ring"] / 1e9,
        "beta": plan["beta"],
        "x_null_fit_ps": plan["x_null_fit"] * 1e12,
        "x_pfd_fit_ps": plan["x_pfd_fit"] * 1e12,
    }
    for name in ("dtau", "x_null", "pfd_zero", "static_offset"):
        values = {seed: result[name] * 1e12 for seed, result in seeds.items()}
        seed, value = worst_seed(values)
        figures[f"{name}_nominal_ps"] = nominal_figures[name] * 1e12
        figures[f"{name}_worst_ps"] = value
        figures[f"{name}_worst_seed"] = seed
        figures[f"{name}_sigma_ps"] = sigma(values.values())
    figures["static_offset_signed_ps"] = figures.pop("static_offset_worst_ps")
    figures["static_offset_ps"] = abs(figures["static_offset_signed_ps"])
    figures["static_offset_seed"] = figures.pop("static_offset_worst_seed")
    figures["ring_drift_ps"] = max(result["drift"] for result in seeds.values()) * 1e12
    figures["minutes"] = (time.monotonic() - start) / 60
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"pfd_mc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
