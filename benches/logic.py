#!/usr/bin/env python3
"""Logic bench: the controller's Icarus reset test, its logic-only cases, and its closed-loop cases on the fitted model."""

import argparse
import dataclasses
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cold_start  # noqa: E402
import spice  # noqa: E402
STANDIN = ROOT / "tb" / "vco_standin.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"
CASES_TB = ROOT / "tb" / "logic_tb.sv"

# each runs alone as +case=NAME in tb/logic_tb.sv
CASES = [
    "startup_hold",
    "search_centre_200",
    "search_centre_250",
    "search_centre_300",
    "search_half_step_above_250",
    "search_half_step_below_250",
    "search_half_step_above_200",
    "search_half_step_below_300",
    "search_boundary_15_16_200",
    "search_boundary_15_16_250",
    "search_boundary_15_16_300",
    "search_window_64",
    "out_of_range_fast",
    "out_of_range_slow",
    "vmon_step",
    "vmon_fail",
    "count_ripple",
    "sync_coincident_div_out",
    "sync_coincident_bit1_rise",
    "sync_coincident_bit1_fall",
    "sync_coincident_copy",
    "inj_after_phase_ok",
    "restart_order",
    "loss_on_two_fast",
    "loss_on_two_slow",
    "no_loss_on_one_fast",
    "no_loss_on_one_slow",
    "loss_on_phase_ok",
    "hold_on_loss",
    "vmon_drift_while_locked",
    "vmon_drift_step_no_help",
    "vmon_drift_at_band_0",
    "vmon_drift_held",
    "band_step_count",
    "injection_force_off",
    "band_override",
    "registers",
]


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def result_lines(text):
    """The RESULT lines of a testbench run as tuples; one that does not parse raises."""
    found = []
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) == 4 and fields[1] == "case" and fields[3] in ("pass", "fail"):
            found.append(("case", fields[2], fields[3] == "pass"))
        elif len(fields) == 3 and fields[1] == "end":
            found.append(("end", fields[2]))
        elif len(fields) == 3 and fields[1] == "unknown_outputs" and fields[2].isdigit():
            found.append(("unknown_outputs", int(fields[2])))
        else:
            raise BenchError(f"unreadable testbench line: {line!r}")
    return found


def case_passed(text, name):
    """Verdict of one case run, which must end with its own end line."""
    found = result_lines(text)
    if not found or found[-1] != ("end", name):
        raise BenchError(f"case {name} did not reach its end line")
    verdicts = [item for item in found if item[0] == "case"]
    if len(found) != 2 or len(verdicts) != 1 or verdicts[0][1] != name:
        raise BenchError(f"case {name} printed {found}")
    return verdicts[0][2]


def unknown_outputs(text):
    """Output bits seen unknown by the reset test."""
    found = result_lines(text)
    if not found or found[-1] != ("end", "reset"):
        raise BenchError("the reset test did not reach its end line")
    if len(found) != 2 or found[0][0] != "unknown_outputs":
        raise BenchError(f"the reset test printed {found}")
    return found[0][1]


def details(text):
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.startswith("RESULT") and "$finish" not in line]


def case_line(name, checks):
    """Verdict line of a closed-loop case and its failure count, one for each missed
    check or one where there are no checks."""
    missed = sum(1 for check in checks if not check[1])
    verdict = "pass" if checks and not missed else "fail"
    line = f"{name} {verdict}: " + "; ".join(
        f"{expectation} {'ok' if passed else 'FAILED'} ({detail})" for expectation, passed, detail in checks)
    return line, missed if checks else 1


def report(verdicts, unknown, loop_outcomes=()):
    """Comment lines for the cases, then the two figures.

    loop_outcomes holds (case, checks) for the closed-loop cases, each check being
    (expectation, passed, detail), and every failed check counts as one failure.
    """
    lines = [f"# {name} {'pass' if passed else 'fail'}" for name, passed in verdicts]
    failed = sum(1 for _, passed in verdicts if not passed)
    for name, checks in loop_outcomes:
        line, missed = case_line(name, checks)
        lines.append("# " + line)
        failed += missed
    lines.append(f"unknown_outputs = {unknown}")
    lines.append(f"failures = {failed}")
    return lines


# closed-loop cases on the fitted model

DIVIDE = 16
LOCK_CYCLES = 1000
FAIL_CYCLES = 700
HIT_CYCLE = 750
HIT_CYCLES = 1700
HOLD_CYCLES = 250
HIT_SHIFT = 70e-12
# last cycles that must sit at the injection null after a hit
NULL_CYCLES = 50
PS = 1e-12
PHASE_CYCLES = 16
RESET_RELEASE = 10e-9
MAX_STEP = 25e-12
# vmon's window, which bounds vctrl for a locked band
WINDOW_LOW = cold_start.VMON_LOW
WINDOW_HIGH = cold_start.VMON_HIGH
# out of range by this much beyond band 0 or 31 anywhere between the rails
RANGE_MARGIN = 0.05
RAIL_POINTS = 71
BOUNDARY = (15, 16)


@dataclasses.dataclass(frozen=True)
class LoopCase:
    name: str
    target: float
    kind: str
    bands: tuple = ()
    shift: float = HIT_SHIFT

    @property
    def fref(self):
        return self.target / DIVIDE

    @property
    def cycles(self):
        return {"lock": LOCK_CYCLES, "near": LOCK_CYCLES, "fail": FAIL_CYCLES, "hit": HIT_CYCLES}[self.kind]

    @property
    def hit_time(self):
        # between edges, with the reference low
        return (HIT_CYCLE + 0.75) / self.fref if self.kind == "hit" else None


def rail_frequencies(ring, code, vdd, points=RAIL_POINTS):
    """The model's frequency of one band from 0 V to vdd."""
    return [ring.frequency(code, v) for v in np.linspace(0, vdd, points)]


def loop_cases(ring, vdd, code):
    """The closed-loop cases for a fitted ring and the band picked at 250 MHz."""
    if not 0 < code < cold_start.CODES - 1:
        raise ValueError(f"band {code} has no neighbour on both sides")
    centre = [1 / period for period in ring.table]
    step = (centre[code - 1] - centre[code + 1]) / 2
    fastest = max(rail_frequencies(ring, 0, vdd))
    slowest = min(rail_frequencies(ring, cold_start.CODES - 1, vdd))
    low, high = BOUNDARY
    return [
        *(LoopCase(f"loop_cold_start_{mhz}", DIVIDE * mhz * 1e6, "lock") for mhz in (200, 250, 300)),
        LoopCase(f"loop_half_step_above_{code}", centre[code] + step / 2, "near", (code - 1, code)),
        LoopCase(f"loop_half_step_below_{code}", centre[code] - step / 2, "near", (code, code + 1)),
        LoopCase(f"loop_boundary_{low}_{high}", (centre[low] + centre[high]) / 2, "near", BOUNDARY),
        LoopCase("loop_out_of_range_fast", fastest * (1 + RANGE_MARGIN), "fail"),
        LoopCase("loop_out_of_range_slow", slowest * (1 - RANGE_MARGIN), "fail"),
        LoopCase("loop_reference_hit", DIVIDE * 250e6, "hit"),
    ]


def band_reach(ring, code, vdd):
    """Lowest and highest frequency of a band with vctrl inside vmon's window."""
    ends = [ring.frequency(code, WINDOW_LOW * vdd), ring.frequency(code, WINDOW_HIGH * vdd)]
    return min(ends), max(ends)


def injection_order(t, inj_en, phase_ok, fref, cycles=PHASE_CYCLES):
    """(passed, detail): every inj_en rise follows phase_ok high at the cycles reference
    edges before it, read half a cycle after each edge."""
    rises, _ = cold_start.edges(t, inj_en)
    late = []
    for rise in rises:
        edge = math.floor(rise * fref + 1e-6)
        times = (edge - np.arange(1, cycles + 1) + 0.5) / fref
        if times[-1] < t[0] or np.any(np.interp(times, t, phase_ok) < 0.5):
            late.append(rise)
    if late:
        return False, "inj_en rose without 16 cycles of phase_ok at " + ", ".join(f"{x * 1e6:.4f} us" for x in late)
    return True, f"{len(rises)} inj_en rise(s), each after 16 cycles of phase_ok"


def final_band(trace):
    return int(round(trace["code"][-1]))


def check_case(case, trace, ring, vdd, fit=None):
    """(expectation, passed, detail) for each expected outcome of a case.

    With the fit, a hit case also checks that the ring ends at the injection null
    and not at the second lock point half a VCO period away.
    """
    t = trace["time"]
    hold = HOLD_CYCLES / case.fref
    checks = []
    cal_rises, _ = cold_start.edges(t, trace["cal_failed"])
    inj_rises, _ = cold_start.edges(t, trace["inj_en"])
    band = final_band(trace)

    if case.kind in ("lock", "near"):
        rise = cold_start.lock_time(t, trace["locked"], hold)
        checks.append(("locked", rise is not None,
                       f"from {rise * 1e6:.3f} us" if rise is not None else "not held to the end"))
        if case.kind == "lock":
            low, high = band_reach(ring, band, vdd)
            checks.append(("band reach", low <= case.target <= high,
                           f"band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz in vmon's window, "
                           f"target {case.target / 1e9:.4f} GHz"))
        else:
            checks.append(("band", band in case.bands,
                           f"band {band}, expected {' or '.join(str(b) for b in case.bands)}"))
        checks.append(("cal_failed low", len(cal_rises) == 0 and trace["cal_failed"].max() < 0.5,
                       f"{len(cal_rises)} rise(s)"))

    elif case.kind == "fail":
        checks.append(("cal_failed", len(cal_rises) > 0 and trace["cal_failed"][-1] >= 0.5,
                       f"rises at {cal_rises[0] * 1e6:.3f} us on band {band}" if len(cal_rises) else "never rises"))
        checks.append(("locked low", trace["locked"].max() < 0.5, "stays low" if trace["locked"].max() < 0.5
                       else "rises"))
        checks.append(("inj_en low", len(inj_rises) == 0 and trace["inj_en"].max() < 0.5,
                       f"{len(inj_rises)} rise(s)"))

    elif case.kind == "hit":
        hit = case.hit_time
        before = t < hit
        _, falls = cold_start.edges(t, trace["locked"])
        after = falls[falls > hit]
        rise = cold_start.lock_time(t, trace["locked"], hold)
        checks.append(("locked before the hit", bool(trace["locked"][before][-1] >= 0.5),
                       f"hit at {hit * 1e6:.4f} us"))
        checks.append(("lock lost", after.size > 0,
                       f"locked falls at {after[0] * 1e6:.4f} us" if after.size else "locked never falls"))
        checks.append(("relocked", rise is not None and rise > hit,
                       f"from {rise * 1e6:.3f} us on band {band}" if rise is not None and rise > hit
                       else "not relocked and held to the end"))
        checks.append(("cal_failed low", len(cal_rises) == 0, f"{len(cal_rises)} rise(s)"))
        if fit is not None:
            _, samples = cold_start.per_cycle(t, trace["e"] * PS, case.fref, t[-1] - NULL_CYCLES / case.fref, t[-1])
            offset = cold_start.wrap(samples[-1] - fit.inj_null, fit.vco_period)
            checks.append(("at the null", cold_start.injection_held(samples, fit),
                           f"{offset * 1e12:+.2f} ps from the injection null at the end"))

    else:
        raise ValueError(f"unknown case kind {case.kind}")

    checks.append(("injection order", *injection_order(t, trace["inj_en"], trace["phase_ok"], case.fref)))
    return checks


def fit_model(corner, log):
    """The model bench's fit at this corner, with the ring also measured where the cases need it.

    Returns the fit at 250 MHz and the band the search on the ring picked.
    """
    import loop
    import model as model_bench

    rfac = float(os.environ.get("SIGNOFF_RFAC", "nan"))
    cfac = float(os.environ.get("SIGNOFF_CFAC", "nan"))
    if not (math.isfinite(rfac) and math.isfinite(cfac)):
        raise ValueError("SIGNOFF_RFAC and SIGNOFF_CFAC are not set")
    vmid = corner.vdd / 2

    up, down = loop.pump_fit(corner, log)
    r, c1, c2 = loop.lpf_values(corner.netlist, rfac, cfac)
    (switch_vctrl, switch_c1), _ = model_bench.preset_switches(corner)

    runs = model_bench.ShortRingRuns(corner, log)
    ring, code, looked, _, _ = model_bench.ring_points(runs, vmid, check=False)

    # measured bands where the other cases lock
    def at_vmid(c):
        return runs.ring_frequency(c, vmid, model_bench.RING_STEP)

    extra = set(BOUNDARY) | {code - 1, code + 1}
    for mhz in (200, 300):
        chosen, seen = cold_start.search_band(at_vmid, DIVIDE * mhz * 1e6)
        extra |= set(seen)
    measured = {c: 1 / at_vmid(c) for c in sorted(extra | set(looked) | set(model_bench.FIT_BANDS)
                                                  | set(model_bench.TABLE_BANDS))}
    ring = cold_start.ring_table(ring.coeffs, vmid, measured)
    log("ring measured at vmid for bands " + " ".join(str(c) for c in measured))

    injection = model_bench.injector_runs(corner, code, lead_in=True)
    beta = float(injection[f"beta_b{code}"])
    width = float(injection[f"pulse_width_ps_b{code}"]) * 1e-12
    inj_null = (float(injection[f"x_null_ps_b{code}"]) - float(injection[f"x_pfd_ps_b{code}"])) * 1e-12
    fit = cold_start.ColdFit(fref=loop.REF_HZ, divide=DIVIDE, ring=ring, beta=beta, lock_range=beta * width / 2,
                             inj_null=inj_null, pfd_null=0.0, icp_up=up, icp_dn=down, r=r, c1=c1, c2=c2,
                             switch_vctrl=switch_vctrl, switch_c1=switch_c1, vdd=corner.vdd)
    log(f"fitted at {corner.name}: ring period at vmid for bands 0 to 31, ps: "
        + " ".join(f"{p * 1e12:.2f}" for p in ring.table))
    log(f"fitted at band {code}: beta {beta:.4f}, lock range {fit.lock_range * 1e12:.3f} ps a cycle, "
        f"injection null {inj_null * 1e12:+.3f} ps; every case uses these, whatever band it locks on")
    return fit, code


def run_case(case, fit, folder):
    """Run one case on the model; return the trace."""
    case_fit = dataclasses.replace(fit, fref=case.fref)
    hit = (case.hit_time, case.shift) if case.kind == "hit" else None
    trace, _ = cold_start.run(case_fit, folder, case.name, cold_start.rtl_files(str(ROOT / "rtl")),
                              t_stop=case.cycles / case.fref, max_step=min(MAX_STEP, case_fit.vco_period / 10),
                              print_step=case_fit.period / 8, reset_release=RESET_RELEASE, reference_hit=hit)
    return trace


def describe(case, trace):
    """What the controller did in a case, as text lines."""
    t = trace["time"]
    lines = [f"target {case.target / 1e9:.4f} GHz, reference {case.fref / 1e6:.2f} MHz, run to "
             f"{t[-1] * 1e6:.3f} us"]
    for name in ("preset", "inj_en", "locked", "cal_failed"):
        rises, falls = cold_start.edges(t, trace[name])
        times = sorted([(x, "rises") for x in rises] + [(x, "falls") for x in falls])
        lines.append(f"{name}: " + (", ".join(f"{what} at {x * 1e6:.4f} us" for x, what in times)
                                    or f"stays {'high' if trace[name][0] >= 0.5 else 'low'}"))
    lines.append("band codes: " + ", ".join(f"{code} from {start * 1e6:.4f} us"
                                            for start, code in cold_start.code_history(t, trace["code"])))
    lines.append("states: " + ", ".join(f"{code} from {start * 1e6:.4f} us"
                                        for start, code in cold_start.code_history(t, trace["state"])))
    lines.append(f"vctrl {trace['vctrl'].min() * 1e3:.1f} to {trace['vctrl'].max() * 1e3:.1f} mV, "
                 f"{trace['vctrl'][-1] * 1e3:.1f} mV at the end")
    return lines


def closed_loop(work):
    """Fit once, then run every closed-loop case; return (case, checks) pairs and the minutes taken."""
    def log(text):
        print("# " + text, flush=True)

    corner = spice.Corner()
    start = time.monotonic()
    fit, code = fit_model(corner, log)
    fit_minutes = (time.monotonic() - start) / 60

    start = time.monotonic()
    outcomes = []
    folder = str(work / "closed_loop")
    for case in loop_cases(fit.ring, fit.vdd, code):
        try:
            trace = run_case(case, fit, folder)
        except (RuntimeError, ValueError) as error:
            # a run that breaks is a failed case, never a skipped one
            outcomes.append((case.name, [("model run", False, str(error).splitlines()[0])]))
            continue
        for line in describe(case, trace):
            print(f"# {case.name}: {line}", flush=True)
        outcomes.append((case.name, check_case(case, trace, fit.ring, fit.vdd, fit)))
    return outcomes, fit_minutes, (time.monotonic() - start) / 60


def compile_image(iverilog, image, sources):
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")
    command = [iverilog, "-g2012", "-o", str(image)] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"compile of {image.name} failed:\n{done.stderr}")


def simulate(vvp, image, arguments):
    done = subprocess.run([vvp, "-n", str(image)] + arguments, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise BenchError(f"{image.name} {' '.join(arguments)} exited with {done.returncode}:\n{done.stderr}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases-only", action="store_true",
                        help="the reset test and the logic-only cases, without the closed-loop cases")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        iverilog = tool("iverilog")
        vvp = tool("vvp")
        rtl = sorted((ROOT / "rtl").glob("*.sv"))
        if not rtl:
            raise BenchError("no SystemVerilog in rtl/")

        reset_image = work / "reset_tb.vvp"
        cases_image = work / "logic_tb.vvp"
        compile_image(iverilog, reset_image, rtl + [STANDIN, RESET_TB])
        compile_image(iverilog, cases_image, rtl + [STANDIN, CASES_TB])

        text = simulate(vvp, reset_image, [])
        for line in details(text):
            print(f"# reset: {line}")
        unknown = unknown_outputs(text)

        verdicts = []
        for name in CASES:
            text = simulate(vvp, cases_image, [f"+case={name}"])
            passed = case_passed(text, name)
            verdicts.append((name, passed))
            for line in details(text):
                print(f"# {name}: {line}")

        if not args.cases_only:
            outcomes, fit_minutes, model_minutes = closed_loop(work)
    except (BenchError, spice.SimulationError, RuntimeError, ValueError, KeyError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    if args.cases_only:
        for line in report(verdicts, unknown):
            print(line)
        return 0
    for line in report(verdicts, unknown, outcomes):
        print(line)
    print(f"transistor_minutes = {fit_minutes:.2f}")
    print(f"model_minutes = {model_minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
