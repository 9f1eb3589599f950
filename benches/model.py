#!/usr/bin/env python3
"""Model bench: cold-start lock time of the behavioural loop with the controller, and loop margins."""

import argparse
import math
import os
import resource
import sys
import time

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
RING_STEP = loop.COARSE_STEP

# ring runs: the shape's bands at three control voltages, two more bands for the table at vmid
FIT_BANDS = (0, 16, 31)
TABLE_BANDS = (8, 24)
VCTRL_LOW = 0.25
VCTRL_HIGH = 0.45
# A ring run stops three periods past the skipped edges. Those periods read within
# 0.01% of a 3 ns run at tt, where the first edge came by 0.09 ns.
RING_CYCLES = 3
RING_LEAD = 0.1e-9
RING_MARGIN = 1.1

# preset switches, probed this far above vmid
PRESET_PROBE = 0.01

# cold start
RESET_RELEASE = 10e-9
STOP = 8e-6
HOLD = 1e-6
# cycles before inj_en over which the ring's drift is read
INJ_DRIFT_CYCLES = 16
# The bridges read the divider and the phase decisions at time points, so each can
# be a step late. 25 ps is a tenth of a VCO period, and 12.5 ps gave the same
# sequence and lock time at tt.
MAX_STEP = 25e-12
PRINT_STEP = loop.REF_PERIOD / 8

# sequencer states as the controller's STATUS register gives them
STATES = {0: "OFF", 1: "STARTUP", 2: "SEARCH", 3: "ACQUIRE", 4: "PHASE", 5: "INJECT", 6: "LOCKED", 7: "HOLD",
          8: "FAILED", 9: "RESTART"}

# bias start-up with the ring's nbias filter, preset high
# The final value is the mean of the last tenth of the run, so the run ends well
# after the 173 ns that the filtered nbias took at ss. Cut at 300 ns, the waves of
# the 350 ns runs gave the same settling times at tt, ss and ff, and at 275 ns the
# one at ss came 0.2 ns earlier.
# A 0.3 ns edge on ring_en stopped this run on a time step too small at tt and ff,
# so ring_en rises over 20 ns and the settling is read from the start of that ramp.
STARTUP_DELAY = 5e-9
STARTUP_RAMP = 20e-9
STARTUP_STOP = 300e-9
STARTUP_STEP = 0.1e-9
# A tenth of a count of the band search (1/512 of 4 GHz) at the ring's 12 GHz/V of nbias
NBIAS_TOLERANCE = 65e-6
# the bias wait is shortest at the highest reference
REF_HIGHEST = 300e6

# tracking loop, injection off
CROSSOVER_TARGET = 5e6
MARGIN_POINTS = 21


def set_reference(mhz):
    """The loop bench's reference and this bench's constants that follow it."""
    global REF_HZ, TARGET_HZ, PRINT_STEP
    loop.set_reference(mhz)
    REF_HZ = loop.REF_HZ
    TARGET_HZ = DIVIDE * REF_HZ
    PRINT_STEP = loop.REF_PERIOD / 8


def log(text):
    print("# " + text, flush=True)


def preset_deck(corner):
    """The filter alone with preset on and both its nodes held just above vmid."""
    vdd = corner.vdd
    level = vdd / 2 + PRESET_PROBE
    lines = [corner.preamble(f"* preset switches at {corner.name}")]
    lines += [
        f"vvmid vmid 0 {vdd / 2}",
        f"vpreset preset 0 {vdd}",
        "vpresetb presetb 0 0",
        "xlpf 0 vctrl vmid preset presetb lpf",
        # With vctrl and C1 at one voltage R1 carries nothing, so each source sees its own switch.
        f"vforce vctrl 0 {level}",
        f"vforce_c1 xlpf.c1 0 {level}",
        ".control",
        "op",
        f"let r_vctrl = {PRESET_PROBE} / abs(i(vforce))",
        f"let r_c1 = {PRESET_PROBE} / abs(i(vforce_c1))",
        "echo \"r_vctrl = $&r_vctrl\"",
        "echo \"r_c1 = $&r_c1\"",
        f"echo {spice.DONE_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def preset_switches(corner):
    text, seconds = spice.run(corner, "preset", preset_deck(corner))
    values = spice.value(text, "r_vctrl"), spice.value(text, "r_c1")
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"preset switch resistance {values} is not positive")
    return values, seconds


def startup_deck(corner):
    """Bias, pump, injector and the held ring from ring_en rising, preset high: nbias and the ring's
    filtered nbias."""
    vdd = corner.vdd
    enable = f"pwl(0 0 {STARTUP_DELAY:.4e} 0 {STARTUP_DELAY + STARTUP_RAMP:.4e} {vdd})"
    lines = [corner.preamble(f"* bias start-up at {corner.name}", ("cp", "ring"))]
    lines += [".options method=trap", spice.SOLVER_OPTIONS, f"vsup vdd 0 {vdd}"]
    spice.driven(lines, "ring_en", enable, loop.CONTROL_OHMS)
    spice.driven(lines, "preset", vdd, loop.CONTROL_OHMS)
    lines += [
        "xbias vdd 0 ring_en nbias pbias vmid bias",
        f"vvctrl vctrl 0 {vdd / 2}",
        f"vout out 0 {vdd / 2}",
        "xcp vdd 0 0 0 0 out nbias pbias cp",
        "xinj vdd 0 0 0 vctrl nbias 0 0 0 0 vdd pulse refc refd injector",
        # The ring is held by its own start-up devices, so it loads nbias_f without running.
        "xring vdd 0 0 preset vctrl nbias 0 0 0 0 vdd pulse rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7"
        f" {spice.FRONTS} ring",
        f".tran {STARTUP_STEP:.4e} {STARTUP_STOP:.4e} 0 {STARTUP_STEP:.4e}",
    ]
    lines += loop.control_block("startup", ["v(nbias)", "v(xring.nbias_f)"])
    return "\n".join(lines) + "\n"


def settle_time(t, v, start, tolerance, tail=0.1):
    """Time from start until v stays within tolerance of its final value (the mean of its last tail
    of the record)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("need at least ten finite samples with a time each")
    if not (t[0] <= start < t[-1]) or not tolerance > 0:
        raise ValueError("the start must lie inside the record and the tolerance be positive")
    last = t >= t[-1] - tail * (t[-1] - t[0])
    final = float(np.mean(v[last]))
    if np.ptp(v[last]) > tolerance:
        raise ValueError("still moving by more than the tolerance at the end of the record")
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0, final
    return max(float(t[outside[-1]]) - start, 0.0), final


def nbias_startup(corner):
    """Settling of nbias and of the ring's filtered nbias after ring_en, and the run's time."""
    text, seconds = spice.run(corner, "startup", startup_deck(corner))
    t, (nbias, filtered) = measure.read_wrdata(corner.path("startup.txt"))
    bias_time, _ = settle_time(t, nbias, STARTUP_DELAY, NBIAS_TOLERANCE)
    filter_time, final = settle_time(t, filtered, STARTUP_DELAY, NBIAS_TOLERANCE)
    return bias_time, filter_time, final, seconds


def run_with_solver_retry(corner, name, deck):
    """spice.run, and once more with the loop bench's solver options where the operating point fails.

    The injector's operating point has failed at band 11 at tt (node xbias.enb),
    and the loop bench's options found it in every case tried.
    """
    try:
        return spice.run(corner, name, deck)
    except spice.SimulationError as error:
        if not spice.operating_point_failed(error):
            raise
        log(f"{name}: no operating point, run again with '{loop.SOLVER}'")
        return spice.run(corner, name, deck.replace(".options method=trap", ".options method=trap\n" + loop.SOLVER, 1))


def from_first_deck(run_deck):
    """run_deck with every deck after the first searched from the first deck's operating point.

    The injector's decks at one band hold the same circuit and sources up to the
    priming edge, so they share one operating point. Their own search takes about 3 s
    at tt and ff, and at ss goes through both gmin methods before source stepping, 13 s.
    """
    start = {}

    def run(corner, name, text):
        if start:
            return spice.run_from(corner, name, text, pfd.INJECTOR_SOLVER, start, run_deck)
        result = run_deck(corner, name, text)
        start.update(spice.logged_operating_point(corner, name))
        return result

    return run


def injector_runs(corner, code, lead_in=False):
    """The pfd bench's injector measurement at one band, with a second try at the operating point,
    and with lead_in on that bench's coarse lead-in and shorter first free run."""
    run_deck = from_first_deck(run_with_solver_retry)
    if lead_in:
        return pfd.measure_band_lead_in(corner, code, run_deck)
    return pfd.measure_band(corner, code, run_deck)


def period_bound(seen, code, vctrl):
    """Upper bound on a band's period at vctrl from the ring runs seen, or None.

    seen maps (code, vctrl, step) to frequency. The bound is the period at the lowest
    control voltage seen, linear between the nearest bands run on either side, or the
    nearest band above where none was run below.
    """
    if not seen:
        return None
    lowest = min(key[1] for key in seen)
    if lowest > vctrl + 1e-9:
        return None
    periods = {}
    for (band, volts, _), frequency in seen.items():
        if volts == lowest:
            periods[band] = max(periods.get(band, 0.0), 1 / frequency)
    above = [band for band in periods if band >= code]
    if not above:
        return None
    upper = min(above)
    below = [band for band in periods if band <= code]
    if not below or max(below) == upper:
        return periods[upper]
    lower = max(below)
    return periods[lower] + (code - lower) * (periods[upper] - periods[lower]) / (upper - lower)


class ShortRingRuns(loop.Runs):
    """Ring runs stopped RING_CYCLES periods after the skipped edges, from the bound on the period."""

    def ring_stop(self, code, vctrl):
        edges = loop.RING_SKIP + RING_CYCLES + 1
        bound = period_bound(self.ring_seen, code, vctrl)
        if bound is None:
            return loop.RING_STOP, edges
        return min(loop.RING_STOP, RING_LEAD + (edges - 0.5) * RING_MARGIN * bound), edges


def ring_points(runs, vmid, check=True):
    """Ring runs for the fit, the search and its check.

    Returns the RingFit, the band picked, the bands looked at, the check band and
    the check's larger error in percent, the last two None without the check.
    """
    # the outer bands first, so that they bound the periods of the runs between them
    # Band 0 at 450 mV collapsed at the coarse step at ff once the lane front ends were
    # in (CI run of 2026-12-24 on ad8e2fe), so a collapsed fit run is read at 1 ps too.
    points = []
    for code in sorted(FIT_BANDS, key=lambda c: (c not in (min(FIT_BANDS), max(FIT_BANDS)), c)):
        for vctrl in (VCTRL_LOW, vmid, VCTRL_HIGH):
            points.append((code, vctrl, 1 / runs.search_frequency(code, vctrl, RING_STEP)))
    coeffs = cold_start.fit_period(*zip(*points))

    # the search on the ring itself, measured band by band at vmid
    # a band that collapses at the coarse step is read at 1 ps (band 11 at ff, looked at for 300 MHz)
    code, looked = cold_start.search_band(lambda c: runs.search_frequency(c, vmid, RING_STEP), TARGET_HZ)
    codes = set(looked) | set(FIT_BANDS) | set(TABLE_BANDS)
    measured = {c: 1 / runs.search_frequency(c, vmid, RING_STEP) for c in codes}
    ring = cold_start.ring_table(coeffs, vmid, measured)
    if not check:
        return ring, code, looked, None, None

    # The fit gives the shape against vctrl, so check it where it was not fitted.
    check = code if code not in FIT_BANDS else min(code + 1, cold_start.CODES - 1)
    if check in FIT_BANDS:
        check = code - 1
    errors = []
    for vctrl in (VCTRL_LOW, VCTRL_HIGH):
        seen = runs.search_frequency(check, vctrl, RING_STEP)
        fitted = ring.frequency(check, vctrl)
        errors.append((fitted / seen - 1) * 100)
        log(f"check at band {check}, {vctrl * 1e3:.1f} mV: ring {seen / 1e9:.5f} GHz, fit {fitted / 1e9:.5f} GHz "
            f"({errors[-1]:+.3f}%)")
    fit_only = [(c, (cold_start.period_poly(coeffs, c, vmid) / p - 1) * 100)
                for c, p in sorted(measured.items()) if c not in FIT_BANDS]
    log("period fit at vmid against bands measured outside it, %: "
        + " ".join(f"{c}:{e:+.2f}" for c, e in fit_only)
        + " (the table takes the measured periods and scales the fit between them)")
    return ring, code, looked, check, max(errors, key=abs)


def summary(trace, fit):
    """What the controller did, as comment lines."""
    t = trace["time"]
    for name in ("ring_en", "preset", "inj_en", "locked", "cal_failed"):
        rises, falls = cold_start.edges(t, trace[name])
        times = [(x, "rises") for x in rises] + [(x, "falls") for x in falls]
        log(f"{name}: " + (", ".join(f"{what} at {x * 1e6:.4f} us" for x, what in sorted(times))
                           or f"stays {'high' if trace[name][0] >= 0.5 else 'low'}"))
    history = cold_start.code_history(t, trace["code"])
    log("band codes: " + ", ".join(f"{code} from {start * 1e6:.4f} us" for start, code in history))
    history = cold_start.code_history(t, trace["state"])
    log("states: " + ", ".join(f"{STATES.get(code, code)} from {start * 1e6:.4f} us" for start, code in history))
    vctrl = trace["vctrl"]
    log(f"vctrl: {vctrl.min() * 1e3:.2f} to {vctrl.max() * 1e3:.2f} mV, {vctrl[-1] * 1e3:.2f} mV at the end")
    for start, end in cold_start.outside(t, vctrl, VCTRL_LOW, VCTRL_HIGH):
        log(f"vctrl outside the fitted {VCTRL_LOW} to {VCTRL_HIGH} V from {start * 1e6:.4f} to {end * 1e6:.4f} us, "
            "where the ring is extrapolated")
    _, samples = cold_start.per_cycle(t, trace["e"] * cold_start.PS, fit.fref, t[-1] - 8 * fit.period, t[-1])
    offsets = cold_start.wrap(samples - fit.inj_null, fit.vco_period)
    log("e less the injection null over the last 8 reference cycles, ps: "
        + " ".join(f"{x * 1e12:.3f}" for x in offsets))


def main():
    parser = argparse.ArgumentParser()
    loop.add_reference_argument(parser)
    set_reference(parser.parse_args().ref_mhz)
    started = time.monotonic()
    corner = spice.Corner()
    rfac = float(os.environ.get("SIGNOFF_RFAC", "nan"))
    cfac = float(os.environ.get("SIGNOFF_CFAC", "nan"))
    if not (math.isfinite(rfac) and math.isfinite(cfac)):
        raise ValueError("SIGNOFF_RFAC and SIGNOFF_CFAC are not set")
    vmid = corner.vdd / 2
    transistor_seconds = 0.0

    # pump, filter and preset
    start = time.monotonic()
    up, down = loop.pump_fit(corner, log)
    transistor_seconds += time.monotonic() - start
    r, c1, c2 = loop.lpf_values(corner.netlist, rfac, cfac)
    (switch_vctrl, switch_c1), seconds = preset_switches(corner)
    transistor_seconds += seconds

    # bias start-up against the controller's wait
    bias_time, filter_time, nbias_final, seconds = nbias_startup(corner)
    transistor_seconds += seconds
    wait = cold_start.startup_cycles() / REF_HIGHEST
    log(f"bias start-up, preset high: nbias within {NBIAS_TOLERANCE * 1e6:.0f} uV of its final value "
        f"{bias_time * 1e9:.1f} ns after ring_en starts to rise, the ring's filtered nbias "
        f"({nbias_final * 1e3:.2f} mV) {filter_time * 1e9:.1f} ns; the bias wait is {wait * 1e9:.1f} ns "
        f"at {REF_HIGHEST / 1e6:.0f} MHz")

    # ring over the bands
    runs = ShortRingRuns(corner, log)
    ring, code, looked, check, check_error = ring_points(runs, vmid)
    transistor_seconds += runs.seconds

    # injection at the band the search picks
    start = time.monotonic()
    injection = injector_runs(corner, code, lead_in=True)
    transistor_seconds += time.monotonic() - start
    beta = float(injection[f"beta_b{code}"])
    width = float(injection[f"pulse_width_ps_b{code}"]) * 1e-12
    inj_null = (float(injection[f"x_null_ps_b{code}"]) - float(injection[f"x_pfd_ps_b{code}"])) * 1e-12

    fit = cold_start.ColdFit(fref=REF_HZ, divide=DIVIDE, ring=ring, beta=beta, lock_range=beta * width / 2,
                             inj_null=inj_null, pfd_null=0.0, icp_up=up, icp_dn=down, r=r, c1=c1, c2=c2,
                             switch_vctrl=switch_vctrl, switch_c1=switch_c1, vdd=corner.vdd)
    log(f"fitted at {corner.name}: ring period at vmid {vmid * 1e3:.1f} mV for bands 0 to 31, ps: "
        + " ".join(f"{p * 1e12:.2f}" for p in ring.table))
    log("ring shape against vctrl, period = sum p_ij code^i vctrl^j relative to vmid, p_ij: "
        + " ".join(f"{x:.6g}" for row in ring.coeffs for x in row))
    log(f"fitted: pump up {up[0] * 1e6:.3f} + {up[1] * 1e6:.3f}/V uA, down {down[0] * 1e6:.3f} + "
        f"{down[1] * 1e6:.3f}/V uA; R {r:.1f} ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF; "
        f"preset switches {switch_vctrl:.0f} ohm (vctrl), {switch_c1:.0f} ohm (C1)")
    log(f"fitted at band {code}: beta {beta:.4f}, pulse {width * 1e12:.2f} ps, lock range "
        f"{fit.lock_range * 1e12:.3f} ps a cycle, injection null {inj_null * 1e12:+.3f} ps from the PFD null; "
        "the PFD null is taken as zero offset, as no pump charge offset is measured here")
    log(f"search on the ring alone looked at bands {' '.join(str(c) for c in looked)} and picked {code}")

    # cold start
    start = time.monotonic()
    model_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    trace, steps = cold_start.run(fit, corner.path("cold_start"), "cold", cold_start.rtl_files(),
                                  t_stop=STOP, max_step=MAX_STEP, print_step=PRINT_STEP,
                                  reset_release=RESET_RELEASE)
    model_seconds = time.monotonic() - start
    log(f"cold start: reset released at {RESET_RELEASE * 1e9:.0f} ns, {REF_HZ / 1e6:.0f} MHz reference, "
        f"run to {STOP * 1e6:.1f} us in {steps} steps of at most {MAX_STEP * 1e12:.0f} ps ({model_seconds:.0f} s)")
    summary(trace, fit)

    t = trace["time"]
    final_code = int(round(trace["code"][-1]))
    rise = cold_start.lock_time(t, trace["locked"], HOLD)
    lock_us = None
    if rise is None:
        log(f"the controller did not hold locked for {HOLD * 1e6:.1f} us before {STOP * 1e6:.1f} us, "
            "so lock_us is not given")
    else:
        _, samples = cold_start.per_cycle(t, trace["e"] * cold_start.PS, REF_HZ, rise, t[-1])
        if cold_start.injection_held(samples, fit):
            lock_us = rise * 1e6
        else:
            worst = np.max(np.abs(cold_start.wrap(samples - fit.inj_null, fit.vco_period)))
            log(f"locked rose at {rise * 1e6:.4f} us but the ring left the injection's hold after it "
                f"(worst offset {worst * 1e12:.2f} ps against a window of {fit.window * 1e12:.2f} ps, or the "
                "wrong lock point), so lock_us is not given")
    if trace["cal_failed"][-1] >= 0.5:
        log("cal_failed is high at the end of the run")

    # ring drift when injection comes on, against the lock range
    injection_rises, _ = cold_start.edges(t, trace["inj_en"])
    drift_ps = None
    if injection_rises.size:
        first = injection_rises[0]
        _, samples = cold_start.per_cycle(t, trace["e"] * cold_start.PS, REF_HZ, first - INJ_DRIFT_CYCLES / REF_HZ,
                                          first)
        drift_ps = float(np.max(np.abs(np.diff(samples)))) * 1e12
        log(f"inj_en rose at {first * 1e6:.4f} us; over the {INJ_DRIFT_CYCLES} cycles before it the ring drifted at "
            f"most {drift_ps:.3f} ps a cycle against a lock range of {fit.lock_range * 1e12:.3f} ps a cycle")
    else:
        log("inj_en never rose, so the drift at injection is not given")
    if final_code != code:
        log(f"the controller ended on band {final_code}, while beta and the lock range come from band {code}")

    # tracking loop margins, injection off, at the band the controller ended on
    vctrls = np.linspace(VCTRL_LOW, VCTRL_HIGH, MARGIN_POINTS)
    points = [cold_start.margins(fit.icp(v), ring.kvco(final_code, v), r, c1, c2, DIVIDE) for v in vctrls]
    crossover, margin = cold_start.worst_margins(points, CROSSOVER_TARGET)
    kvcos = [ring.kvco(final_code, v) for v in vctrls]
    log(f"injection-off loop at band {final_code}, vctrl {VCTRL_LOW} to {VCTRL_HIGH} V: local Kvco "
        f"{min(kvcos) / 1e9:.3f} to {max(kvcos) / 1e9:.3f} GHz/V, crossover "
        f"{min(p[0] for p in points) / 1e6:.3f} to {max(p[0] for p in points) / 1e6:.3f} MHz, phase margin "
        f"{min(p[1] for p in points):.1f} to {max(p[1] for p in points):.1f} degrees")
    log("targets (not rows): crossover 5 MHz, phase margin at least 55 degrees at tt and 45 at ss and ff; "
        "crossover_mhz is the crossover farthest from 5 MHz over the range, phase_margin_deg the least margin")
    log("runs: lock_us from the model cold start (cold_start/cold.sp, the controller of rtl/ in d_cosim with "
        "the phase-domain ring, filter and pump), fitted from this bench's schematic runs ring_b*.sp (ring over "
        f"the bands), pump_dc.sp, preset.sp and free_b{code}.sp with inject_b{code}_*.sp (injector); "
        "crossover_mhz and phase_margin_deg computed from the same fit, injection off; beta and lock_range_ps "
        "from the injector runs; nbias_settle_ns and nbias_wait_margin_ns from startup.sp (bias, pump, injector "
        "and the held ring from ring_en, preset high), the margin against the bias wait at "
        f"{REF_HIGHEST / 1e6:.0f} MHz")

    if lock_us is not None:
        print(f"lock_us = {lock_us:.4f}")
    print(f"ref_mhz = {REF_HZ / 1e6:g}")
    print(f"nbias_settle_ns = {filter_time * 1e9:.2f}")
    print(f"nbias_wait_margin_ns = {(wait - filter_time) * 1e9:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"band = {final_code}")
    print(f"ring_band = {code}")
    print(f"beta = {beta:.4f}")
    print(f"lock_range_ps = {fit.lock_range * 1e12:.3f}")
    if drift_ps is not None:
        print(f"drift_at_inj_ps = {drift_ps:.4f}")
    print(f"vctrl_final_mv = {trace['vctrl'][-1] * 1e3:.3f}")
    print(f"fit_check_pct = {check_error:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"transistor_minutes = {transistor_seconds / 60:.2f}")
    print(f"model_minutes = {model_seconds / 60:.2f}")
    print(f"model_cpu_minutes = {(cpu.ru_utime + cpu.ru_stime - model_cpu.ru_utime - model_cpu.ru_stime) / 60:.2f}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
