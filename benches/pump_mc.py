#!/usr/bin/env python3
"""Pump mismatch run: the pump bench's DC sweep over seeded threshold mismatch."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import mismatch  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402

# The short run is the first 30 seeds. The whole run of 200 reaches tails of about one
# pump in a hundred, which 30 seeds can miss.
SEEDS = tuple(range(1, 201))
SHORT_RUN = SEEDS[:30]
MISMATCHED = ("xbias ", "xcp ")

# About one seeded deck in a hundred loses its operating point at ff: gmin and source
# stepping fail and the transient fallback stops on xbias.enb. Which seeds fail changes
# with any small change to the deck, and a nodeset on any node, even enb at its own 0 V,
# lets the same deck converge. Such a deck is run again with Newton first, then with a
# tenfold shunt (0.45 nA from a node at 0.45 V), and the run that converges is noted.
RETRY_OPTIONS = (".options rshunt=1e10", ".options noopiter rshunt=1e9")


def parent_text(corner):
    texts = [open(corner.netlist).read()]
    texts += [open(os.path.join(corner.root, "cells", name + ".sp")).read() for name in ("cp",)]
    return "\n".join(texts)


def seeded_deck(deck, cells, seed, folder):
    """The pump's DC deck with its bias and pump instances replaced by seeded copies."""
    draw = mismatch.Draw(cells, seed)
    lines = deck.splitlines()
    targets = [index for index, line in enumerate(lines) if line.startswith(MISMATCHED)]
    if len(targets) != len(MISMATCHED):
        raise spice.SimulationError(f"the DC deck has {len(targets)} of the {len(MISMATCHED)} instances to mismatch")
    for index in targets:
        lines[index] = draw.top([lines[index]])
    netlist = os.path.join(folder, f"mismatch_{seed}.sp")
    with open(netlist, "w") as handle:
        handle.write(f"* threshold mismatch, seed {seed}, written by benches/pump_mc.py\n" + draw.netlist())
    last_include = max(index for index, line in enumerate(lines) if line.startswith(".include"))
    lines.insert(last_include + 1, f".include {netlist}")
    return "\n".join(lines) + "\n", draw.summary()


def sweep_mismatch(corner, name):
    """Largest up/down mismatch in percent from the three sweeps a DC deck wrote under name."""
    sweep, (iout_up, _, _) = measure.read_wrdata(corner.path(f"{name}_up.txt"))
    sweep_dn, (iout_dn,) = measure.read_wrdata(corner.path(f"{name}_dn.txt"))
    if not np.allclose(sweep, sweep_dn):
        raise ValueError(f"{name}: up and down sweeps do not line up")
    return pump.pump_mismatch_pct(iout_up, -iout_dn)


def renamed(deck, name):
    """The same deck writing its data files under its own name."""
    for data in ("up", "dn", "idle"):
        deck = deck.replace(f"wrdata {data}.txt", f"wrdata {name}_{data}.txt")
    return deck


def run_seed(corner, name, deck, run=spice.run):
    """Run one seeded deck, and again under each retry's options while its operating point fails."""
    if spice.SOLVER_OPTIONS not in deck:
        raise spice.SimulationError(f"{name}: the deck does not set {spice.SOLVER_OPTIONS}")
    decks = [deck] + [deck.replace(spice.SOLVER_OPTIONS, options) for options in RETRY_OPTIONS]
    for attempt, text in enumerate(decks):
        try:
            run(corner, name, text)
        except spice.SimulationError as error:
            if attempt == len(decks) - 1:
                raise
            print(f"note: {name} runs again with {RETRY_OPTIONS[attempt]} after: {error}", flush=True)
        else:
            return


def stats(figures, seeds):
    """Worst seed, worst figure, mean and sample sigma of the figures of one run."""
    figures = np.asarray(figures, dtype=float)
    if figures.size < 2 or figures.size != len(seeds):
        raise ValueError("a mismatch run needs a figure for each of two or more seeds")
    index, largest = worst(figures)
    return seeds[index], largest, float(figures.mean()), float(figures.std(ddof=1))


def worst(values):
    """Index and value of the largest figure."""
    index = int(np.argmax(values))
    return index, float(values[index])


def main():
    started = time.monotonic()
    corner = spice.Corner()
    cells = parent_text(corner)
    base = pump.dc_deck(corner)

    jobs = [("nominal", renamed(base, "nominal"))]
    for seed in SEEDS:
        deck, summary = seeded_deck(base, cells, seed, corner.folder)
        jobs.append((f"seed_{seed}", renamed(deck, f"seed_{seed}")))
        print(f"note: {summary}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        for future in [pool.submit(run_seed, corner, name, deck) for name, deck in jobs]:
            future.result()

    figures = np.array([sweep_mismatch(corner, f"seed_{seed}") for seed in SEEDS])
    print(f"note: threshold mismatch sigma 12 mV/sqrt(fins) on every transistor of the pump and its bias, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}, vctrl 0.25 to 0.45 V")
    for seed, figure in zip(SEEDS, figures):
        print(f"note: seed {seed}: mismatch {figure:.3f}%")
    print(f"mismatch_nominal_pct = {sweep_mismatch(corner, 'nominal'):.4g}")

    # short run
    seed, largest, mean, sigma = stats(figures[:len(SHORT_RUN)], SHORT_RUN)
    print(f"mismatch_pct = {largest:.4g}")
    print(f"mismatch_mean_pct = {mean:.4g}")
    print(f"mismatch_sigma_pct = {sigma:.4g}")
    print(f"worst_seed = {seed}")

    # every seed
    seed, largest, mean, sigma = stats(figures, SEEDS)
    print(f"mismatch_wide_pct = {largest:.4g}")
    print(f"mismatch_wide_mean_pct = {mean:.4g}")
    print(f"mismatch_wide_sigma_pct = {sigma:.4g}")
    print(f"worst_seed_wide = {seed}")
    print(f"minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, mismatch.MismatchError, ValueError, OSError) as error:
        print(f"pump_mc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
