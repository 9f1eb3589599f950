#!/usr/bin/env python3
"""Cold start of the phase-domain loop with the controller running in d_cosim."""

import dataclasses
import glob
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.append(os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

SOURCES = ("vco_bands", "filter")
OSDI_DIR = os.path.join(ROOT, "build", "osdi")
HARNESS = os.path.join(HERE, "loop_harness.sv")
HARNESS_TOP = "loop_harness"
DONE_MARK = spice.DONE_MARK
PS = 1e-12
BAND_BITS = 5
CODES = 2 ** BAND_BITS

# The pump's compliance was not measured. Each current fades out over the last
# 100 mV before its rail, which only keeps vctrl between the rails when the
# controller lets the loop run away.
COMPLIANCE = 0.1

# Each ripple stage of the divider is given 12 ps of clock to output. This is a
# typical TSPC delay at tt and was not measured here.
RIPPLE = 12e-12

# vmon's thresholds as fractions of the supply
VMON_LOW = 0.38
VMON_HIGH = 0.60

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"

# controller outputs as the deck sees them, in the harness's port order
OUTPUTS = ("ring_en", "preset", "inj_en", "band4", "band3", "band2", "band1", "band0",
           "locked", "cal_failed", "from_zero", "plus", "minus", "status3", "status2", "status1", "status0",
           "phase_ok")
TRACE = {"e": "v(e)", "p": "v(p)", "vctrl": "v(vctrl)", "code": "v(code)", "ring_en": "v(ring_en_a)",
         "preset": "v(preset_a)", "inj_en": "v(inj_en_a)", "locked": "v(locked_a)",
         "cal_failed": "v(cal_failed_a)", "state": "v(status)", "phase_ok": "v(phase_ok_a)"}


# ring frequency against band and vctrl

def fit_period(codes, vctrls, periods):
    """p[i][j] of period = sum of p_ij code^i vctrl^j with i, j up to 2, by least squares."""
    codes = np.asarray(codes, dtype=float)
    vctrls = np.asarray(vctrls, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if not codes.shape == vctrls.shape == periods.shape or codes.ndim != 1:
        raise ValueError("codes, vctrls and periods must be equal lists")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(vctrls)) and np.all(np.isfinite(periods))):
        raise ValueError("a point is not finite")
    if np.any(periods <= 0):
        raise ValueError("a period is not positive")
    if np.unique(codes).size < 3 or np.unique(vctrls).size < 3:
        raise ValueError("the fit needs at least three codes and three control voltages")

    columns = np.column_stack([codes ** i * vctrls ** j for i in range(3) for j in range(3)])
    # columns span 1 to 1e3, so solve on unit columns
    scale = np.linalg.norm(columns, axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, periods, rcond=None)
    return (solution / scale).reshape(3, 3)


def period_poly(coeffs, code, vctrl):
    coeffs = np.asarray(coeffs, dtype=float)
    return sum(coeffs[i, j] * code ** i * vctrl ** j for i in range(3) for j in range(3))


@dataclasses.dataclass(frozen=True, kw_only=True)
class RingFit:
    """Ring period at vmid for every code, and a fitted shape against vctrl."""

    coeffs: tuple
    vmid: float
    table: tuple

    def __post_init__(self):
        coeffs = np.asarray(self.coeffs, dtype=float)
        if coeffs.shape != (3, 3) or not np.all(np.isfinite(coeffs)):
            raise ValueError("coeffs must be a finite 3 by 3 array")
        table = tuple(float(p) for p in self.table)
        if len(table) != CODES or not all(math.isfinite(p) and p > 0 for p in table):
            raise ValueError(f"table needs {CODES} positive periods")
        if not (math.isfinite(self.vmid) and self.vmid > 0):
            raise ValueError("vmid must be positive")
        if any(period_poly(coeffs, code, self.vmid) <= 0 for code in range(CODES)):
            raise ValueError("the fitted period is not positive at vmid")
        object.__setattr__(self, "coeffs", tuple(tuple(row) for row in coeffs.tolist()))
        object.__setattr__(self, "table", table)

    def period(self, code, vctrl):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
            raise ValueError(f"band code {code} out of range")
        shape = period_poly(self.coeffs, code, vctrl) / period_poly(self.coeffs, code, self.vmid)
        return self.table[code] * shape

    def frequency(self, code, vctrl):
        return 1 / self.period(code, vctrl)

    def kvco(self, code, vctrl, step=1e-3):
        return (self.frequency(code, vctrl + step) - self.frequency(code, vctrl - step)) / (2 * step)


def ring_table(coeffs, vmid, measured):
    """Periods at vmid for every code: measured where given, elsewhere the fit scaled by
    the ratio of ring to fit interpolated between the nearest measured codes."""
    fitted = np.array([period_poly(coeffs, code, vmid) for code in range(CODES)])
    codes = sorted(measured)
    if codes:
        if not all(isinstance(code, (int, np.integer)) and 0 <= code < CODES for code in codes):
            raise ValueError("a measured band code is out of range")
        ratios = [measured[code] / fitted[code] for code in codes]
        fitted = fitted * np.interp(np.arange(CODES), codes, ratios)
    return RingFit(coeffs=coeffs, vmid=vmid, table=fitted)


def search_band(frequency_at, target, bits=BAND_BITS):
    """Binary search from the top bit, then the nearer of the result and its neighbours.

    A set bit adds capacitance, so a trial still at or above the target keeps its bit.
    Returns the code and the codes looked at, in order.
    """
    seen = {}

    def look(code):
        if code not in seen:
            value = float(frequency_at(code))
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"band {code} has no positive frequency")
            seen[code] = value
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if look(trial) >= target:
            code = trial
    chosen = code
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < 2 ** bits and abs(look(neighbour) - target) < abs(look(chosen) - target):
            chosen = neighbour
    return chosen, list(seen)


# tracking loop with injection off

def filter_impedance(f, r, c1, c2):
    """vctrl over the pump current into the second-order filter at frequency f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))


def open_loop(f, icp, kvco, r, c1, c2, divide=16):
    """Loop gain of the PFD, pump, second-order filter, ring and divider at frequency f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * filter_impedance(f, r, c1, c2) / (divide * s)


def margins(icp, kvco, r, c1, c2, divide=16):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    for name, value in (("icp", icp), ("kvco", kvco), ("r", r), ("c1", c1), ("c2", c2)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive")
    low, high = 1e3, 1e11
    if abs(open_loop(low, icp, kvco, r, c1, c2, divide)) < 1 or abs(open_loop(high, icp, kvco, r, c1, c2, divide)) > 1:
        raise ValueError("no crossover between 1 kHz and 100 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, icp, kvco, r, c1, c2, divide)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    phase = math.degrees(np.angle(open_loop(crossover, icp, kvco, r, c1, c2, divide)))
    return crossover, 180 + phase


def worst_margins(points, target):
    """Crossover farthest from the target, as a ratio, and the least phase margin.

    points are (crossover, margin) pairs over the control range.
    """
    points = list(points)
    if not points:
        raise ValueError("no points")
    for crossover, margin in points:
        if not (math.isfinite(crossover) and crossover > 0 and math.isfinite(margin)):
            raise ValueError("a point is not finite")
    crossover = max((p[0] for p in points), key=lambda f: abs(math.log(f / target)))
    return crossover, min(p[1] for p in points)


# the model with the controller

@dataclasses.dataclass(frozen=True, kw_only=True)
class ColdFit:
    fref: float
    divide: int = 16
    ring: RingFit
    beta: float
    lock_range: float
    inj_null: float
    pfd_null: float
    icp_up: tuple
    icp_dn: tuple
    r: float
    c1: float
    c2: float
    switch_vctrl: float
    switch_c1: float
    vdd: float

    def __post_init__(self):
        object.__setattr__(self, "icp_up", tuple(float(c) for c in self.icp_up))
        object.__setattr__(self, "icp_dn", tuple(float(c) for c in self.icp_dn))
        for name in ("fref", "beta", "lock_range", "inj_null", "pfd_null", "r", "c1", "c2",
                     "switch_vctrl", "switch_c1", "vdd"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not a finite number")
        for name in ("fref", "lock_range", "r", "c1", "c2", "switch_vctrl", "switch_c1", "vdd"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if not 0 < self.beta < 1:
            raise ValueError("beta must lie strictly between 0 and 1")
        if isinstance(self.divide, bool) or not isinstance(self.divide, int) or self.divide < 1:
            raise ValueError("divide must be a positive integer")
        for name in ("icp_up", "icp_dn"):
            pair = getattr(self, name)
            if len(pair) != 2 or not all(math.isfinite(c) for c in pair):
                raise ValueError(f"{name} must be a pair of finite numbers")
            if min(pair[0], pair[0] + pair[1] * self.vdd) <= 0:
                raise ValueError(f"{name} must stay positive from 0 V to vdd")

    @property
    def period(self):
        return 1 / self.fref

    @property
    def vco_period(self):
        return self.period / self.divide

    @property
    def window(self):
        return self.lock_range / (-math.log(1 - self.beta))

    def icp(self, vctrl):
        return (self.icp_up[0] + self.icp_up[1] * vctrl + self.icp_dn[0] + self.icp_dn[1] * vctrl) / 2


def wrap(x, period):
    return x - period * np.floor(x / period + 0.5)


def build_osdi(out_dir=OSDI_DIR):
    """Compile the cold start's Verilog-A blocks where missing or stale; return the folder."""
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH")
    for name in SOURCES:
        source = os.path.join(HERE, name + ".va")
        target = os.path.join(out_dir, name + ".osdi")
        if os.path.exists(target) and os.path.getmtime(target) >= os.path.getmtime(source):
            continue
        # a private name first, so that a run elsewhere never loads half a file
        partial = f"{target}.{os.getpid()}.osdi"
        result = subprocess.run(["openvaf", source, "-o", partial], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(partial):
            raise RuntimeError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
        os.replace(partial, target)
    return out_dir


def rtl_files(folder=os.path.join(ROOT, "rtl")):
    files = sorted(glob.glob(os.path.join(folder, "*.sv")))
    if not files:
        raise RuntimeError(f"no SystemVerilog files in {folder}")
    return files


def startup_cycles(path=os.path.join(ROOT, "rtl", "ctrl_sequencer.sv")):
    """The sequencer's bias wait in reference cycles, from its STARTUP_CYCLES."""
    with open(path) as handle:
        found = re.findall(r"localparam\s+logic\s*\[[^]]*\]\s*STARTUP_CYCLES\s*=\s*\d+'d(\d+)\s*;", handle.read())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one STARTUP_CYCLES, found {len(found)}")
    cycles = int(found[0])
    if cycles < 1:
        raise ValueError(f"{path}: STARTUP_CYCLES is {cycles}")
    return cycles


def build_harness(sources, out_path):
    """Compile the harness and the controller for Icarus; return the vvp file."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on PATH")
    command = ["iverilog", "-g2012", "-s", HARNESS_TOP, "-o", out_path, HARNESS, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(out_path):
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return out_path


def number(x):
    return f"{x:.12g}"


def hit_lines(reference_hit, width=100e-12, edge=1e-12):
    """Deck lines for a one-time shift of the reference edges, (time, shift) in seconds."""
    if reference_hit is None:
        return []
    start, shift = reference_hit
    if not (math.isfinite(start) and start > 0 and math.isfinite(shift) and shift != 0):
        raise ValueError("a reference hit needs a positive time and a non-zero shift")
    level = number(shift / width)
    return [
        "",
        f"* reference hit of {number(shift / PS)} ps at {number(start)} s",
        "* The deck's time axis is the reference and e is the ring's edge less the reference",
        "* edge, so later reference edges are a step of minus the shift in e, made by a",
        "* charge pulled out of its integrator.",
        f"ihit e 0 pwl(0 0 {number(start)} 0 {number(start + edge)} {level} {number(start + width)} {level}"
        f" {number(start + width + edge)} 0)",
    ]


def ramp_lines(fit, ramp):
    """Deck lines for a ramp from fit to a second fit, (fit, start, stop), and the
    expressions of vdd and of the period at vmid that the rest of the deck uses."""
    if ramp is None:
        return [f"acode_table %v(code) %v(pmid) code_table"], number(fit.vdd)
    other, start, stop = ramp
    if not (math.isfinite(start) and math.isfinite(stop) and 0 < start < stop):
        raise ValueError("a ramp needs 0 < start < stop")
    if other.fref != fit.fref or other.divide != fit.divide:
        raise ValueError("the two ends of a ramp need the same reference and divide")
    table = " ".join(number(p / PS) for p in other.ring.table)
    codes = " ".join(str(code) for code in range(CODES))
    vdd = f"((1-v(ramp))*{number(fit.vdd)}+v(ramp)*{number(other.vdd)})"
    return [
        f"* ramp from the first fit to the second, {number(start)} s to {number(stop)} s",
        "* The period at vmid, the supply and the pump move with it. The ring's shape against",
        "* vctrl, beta, lock range and the injection null stay at the first fit.",
        f"bramp ramp 0 v=min(max((time-{number(start)})/{number(stop - start)},0),1)",
        "acode_start %v(code) %v(pmid_start) code_table",
        "acode_end %v(code) %v(pmid_end) code_table_end",
        f".model code_table_end pwl(x_array=[{codes}] y_array=[{table}] input_domain=0.01 fraction=true)",
        "bpmid pmid 0 v=(1-v(ramp))*v(pmid_start)+v(ramp)*v(pmid_end)",
    ], vdd


def write_deck(fit, folder, name, *, vvp, t_stop, max_step, print_step, reset_release, osdi_dir,
               reference_hit=None, ramp=None):
    coeffs = np.asarray(fit.ring.coeffs)
    period_ps = fit.period / PS
    vco_ps = fit.vco_period / PS
    edge = 1e-12
    table = " ".join(number(p / PS) for p in fit.ring.table)
    codes = " ".join(str(code) for code in range(CODES))

    def current(pair, headroom):
        return (f"({number(pair[0])}+{number(pair[1])}*v(vctrl))"
                f"*min(max(({headroom})/{number(COMPLIANCE)},0),1)")

    code_lines, vdd = ramp_lines(fit, ramp)
    pump_up = current(fit.icp_up, f"{number(fit.vdd)}-v(vctrl)")
    pump_down = current(fit.icp_dn, "v(vctrl)")
    if ramp is not None:
        other = ramp[0]
        pump_up = f"((1-v(ramp))*{pump_up}+v(ramp)*{current(other.icp_up, f'{number(other.vdd)}-v(vctrl)')})"
        pump_down = f"((1-v(ramp))*{pump_down}+v(ramp)*{current(other.icp_dn, 'v(vctrl)')})"

    parameters = " ".join(f"p{i}{j}={number(coeffs[i, j])}" for i in range(3) for j in range(3))
    lines = [
        f"gigainject cold start with the controller, {name}",
        ".options method=trap",
        "",
        "* reference and reset",
        "* Every bridge and the co-simulation are given 1 ps, as XSPICE would add 1 ns.",
        f"vref ref 0 pulse(0 1 0 {number(edge)} {number(edge)} {number(fit.period / 2 - edge)}"
        f" {number(fit.period)})",
        # Reset falls just after time zero. A reset that is low from the start reaches the
        # controller as its initial value, with no falling edge, and flops clocked only
        # by the ring would then stay unknown.
        f"vrst rst 0 pwl(0 1 {number(edge)} 1 {number(2 * edge)} 0 {number(reset_release)} 0"
        f" {number(reset_release + edge)} 1)",
        "abridge_in [ref rst] [clk rst_n] bridge",
        f".model bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay={number(edge)}"
        f" fall_delay={number(edge)}",
        "",
        "* ring with injection pulling, e in ps, period at vmid by code from the table",
        *code_lines,
        f".model code_table pwl(x_array=[{codes}] y_array=[{table}] input_domain=0.01 fraction=true)",
        f".model ring vco_bands fref={number(fit.fref)} divide={fit.divide} vmid={number(fit.ring.vmid)}"
        f" {parameters} beta={number(fit.beta)} lock_range={number(fit.lock_range)}"
        f" inj_null={number(fit.inj_null)}",
        "nring e vctrl inj_en_a code ring_en_a pmid ring",
        "bcode code 0 v=16*v(band4_a)+8*v(band3_a)+4*v(band2_a)+2*v(band1_a)+v(band0_a)",
        "bstatus status 0 v=8*v(status3_a)+4*v(status2_a)+2*v(status1_a)+v(status0_a)",
        "",
        "* divider: VCO cycles since the divided edge, each stage one ripple later",
        f"bcount count 0 v=floor(16*((time-v(e)*{number(PS)})*{number(fit.fref)}"
        f"-floor((time-v(e)*{number(PS)})*{number(fit.fref)})))",
        "bstate0 state0 0 v=v(count)-2*floor(v(count)/2)",
        "bstate1 state1 0 v=floor(v(count)/2)-2*floor(v(count)/4)",
        "bstate2 state2 0 v=floor(v(count)/4)-2*floor(v(count)/8)",
        "bstate3 state3 0 v=floor(v(count)/8)",
        "bdivided divided 0 v=1-floor(v(count)/8)",
    ]
    for stage, node in enumerate(("state0", "state1", "state2", "state3")):
        delay = number((stage + 1) * RIPPLE)
        lines.append(f"a{node} [{node}] [{node}_d] ripple{stage}")
        lines.append(f".model ripple{stage} adc_bridge in_low=0.5 in_high=0.5 rise_delay={delay}"
                     f" fall_delay={delay}")
    lines += [
        "adivided [divided] [div_out] ripple3",
        "",
        "* divided phase, quadrant, lockdet and vmon decisions",
        f"bphase phase 0 v=v(e)-{number(period_ps)}*floor(v(e)/{number(period_ps)})",
        f"bcentred centred 0 v=v(e)-{number(period_ps)}*floor(v(e)/{number(period_ps)}+0.5)",
        f"bhigh high 0 v=v(phase)>={number(period_ps / 2)} ? 1 : 0",
        f"bmiddle middle 0 v=(v(phase)>={number(period_ps / 4)} && v(phase)<{number(3 * period_ps / 4)}) ? 1 : 0",
        f"bnear near 0 v=abs(v(centred))<{number(vco_ps / 8)} ? 1 : 0",
        f"bbelow below 0 v=v(vctrl)<{number(VMON_LOW)}*{vdd} ? 1 : 0",
        f"babove above 0 v=v(vctrl)>{number(VMON_HIGH)}*{vdd} ? 1 : 0",
        "abridge_phase [high middle near below above] [high_d middle_d near_d below_d above_d] bridge",
        "",
        "* controller and harness, which also reads the sequencer's state from STATUS",
        "aharness [clk rst_n div_out state3_d state2_d state1_d state0_d near_d below_d above_d"
        " high_d middle_d] [" + " ".join(OUTPUTS) + "] harness",
        f".model harness d_cosim simulation=\"ivlng\" sim_args=[\"{os.path.basename(vvp)}\"] delay={number(edge)}",
        "abridge_out [" + " ".join(OUTPUTS) + "] [" + " ".join(f"{o}_a" for o in OUTPUTS) + "] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={number(edge)}"
        f" t_fall={number(edge)}",
        "",
        "* PFD phase from the copy the harness selects, plus its slips. It stays within a",
        "* period and keeps its sign through a slip, so the phase that gathers through the",
        "* band search is never unwound after preset releases.",
        f"bpfd p 0 v=(v(from_zero_a)>0.5 ? v(phase) : v(centred))+{number(period_ps)}*(v(plus_a)-v(minus_a))",
        "",
        "* pump, off while preset holds the filter",
        f"bpump 0 vctrl i=(1-v(preset_a))*{number(fit.fref * PS)}*(v(p)-{number(fit.pfd_null / PS)})"
        f"*(v(p)>{number(fit.pfd_null / PS)} ? {pump_up} : {pump_down})",
        *hit_lines(reference_hit),
        "",
        "* loop filter and preset switches",
        f".model filter loop_filter r={number(fit.r)} c1={number(fit.c1)} c2={number(fit.c2)}",
        "nfilter vctrl c1 filter",
        f"bvmid vmid 0 v={vdd}/2",
        "spreset_vctrl vctrl vmid preset_a 0 preset_vctrl",
        "spreset_c1 c1 vmid preset_a 0 preset_c1",
        f".model preset_vctrl sw vt=0.5 vh=0.1 ron={number(fit.switch_vctrl)} roff=1e12",
        f".model preset_c1 sw vt=0.5 vh=0.1 ron={number(fit.switch_c1)} roff=1e12",
        "",
        # The held ring starts half a VCO cycle into state 0, because at a whole cycle
        # the rounding of time less e would flip the divider state between 0 and 15.
        f".ic v(vctrl)={number(fit.vdd / 2)} v(c1)={number(fit.vdd / 2)} v(e)={number(-vco_ps / 2)}",
        # Only the traced vectors are kept. Keeping every node over the 8 us cold
        # start's 370,000 steps took a quarter of its CPU time, for the same trace.
        ".save " + " ".join(TRACE.values()),
        f".tran {number(print_step)} {number(t_stop)} 0 {number(max_step)}",
        "",
        ".control",
        *(f"pre_osdi {os.path.join(os.path.abspath(osdi_dir), source + '.osdi')}" for source in SOURCES),
        "run",
        "let steps = length(time)",
        "echo \"steps = $&steps\"",
        "linearize " + " ".join(TRACE.values()),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(TRACE.values()),
        f"echo {DONE_MARK}",
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def read_trace(path):
    """Time and the columns of TRACE from the deck's wrdata file, by the names of TRACE."""
    columns = measure.read_named(path, ["time", *TRACE.values()])
    return dict(zip(["time", *TRACE], columns))


def run(fit, folder, name, sources, *, osdi_dir=OSDI_DIR, **deck_args):
    """Compile, write and run one cold-start deck in folder; return the trace and the step count."""
    os.makedirs(folder, exist_ok=True)
    build_osdi(osdi_dir)
    vvp = build_harness(sources, os.path.join(folder, name + ".vvp"))
    deck = write_deck(fit, folder, name, vvp=vvp, osdi_dir=osdi_dir, **deck_args)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = spice.read_log(log_path, result.returncode)
    return read_trace(os.path.join(folder, name + ".txt")), step_count(text, log_path)


def step_count(text, where="log"):
    """The step count the deck echoes, which ngspice prints in exponent form past a million."""
    found = re.findall(r"^\s*steps\s*=\s*([0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?)\s*$", text, re.MULTILINE)
    if not found:
        raise RuntimeError(f"{where}: no step count")
    return int(round(float(found[-1])))


# reading the run

def edges(t, level, threshold=0.5):
    """Times of rising and falling crossings of a 0 to 1 signal."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float) >= threshold
    rises = t[1:][~level[:-1] & level[1:]]
    falls = t[1:][level[:-1] & ~level[1:]]
    return rises, falls


def lock_time(t, locked, hold):
    """Rise of locked after which it stays high to the end of the record, held at least hold.

    Returns None where locked is low at the end or has not been high for hold.
    """
    t = np.asarray(t, dtype=float)
    locked = np.asarray(locked, dtype=float)
    if t.size < 2 or t.shape != locked.shape or not np.all(np.isfinite(locked)):
        raise ValueError("time and locked must be equal finite records")
    if not hold > 0:
        raise ValueError("hold must be positive")
    high = locked >= 0.5
    if not high[-1]:
        return None
    low = np.nonzero(~high)[0]
    if low.size == 0:
        raise ValueError("locked is high from the start of the record")
    rise = t[low[-1] + 1]
    return float(rise) if t[-1] - rise >= hold else None


def per_cycle(t, values, fref, start, stop):
    """Values at the reference edges k / fref from start to stop."""
    t = np.asarray(t, dtype=float)
    k = np.arange(math.ceil(start * fref - 1e-9), math.floor(stop * fref + 1e-9) + 1)
    if k.size == 0:
        raise ValueError("no reference edge in the window")
    times = k / fref
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("window outside the record")
    return times, np.interp(times, t, values)


def injection_held(e_samples, fit, tolerance=0.5e-12):
    """True when every sample of e (in seconds) sits in the right basin and inside the linear pull.

    Beyond the window the pull saturates and the ring slips, and a sample near
    inj_null + Tv/2 is the second lock point.
    """
    e_samples = np.asarray(e_samples, dtype=float)
    if e_samples.size < 2 or not np.all(np.isfinite(e_samples)):
        raise ValueError("need at least two finite samples")
    offsets = wrap(e_samples - fit.inj_null, fit.vco_period)
    return bool(np.all(np.abs(offsets) <= fit.window + tolerance))


def code_history(t, code):
    """(time, code) at the start and at every change of a code such as the band."""
    t = np.asarray(t, dtype=float)
    rounded = np.rint(np.asarray(code, dtype=float)).astype(int)
    history = [(float(t[0]), int(rounded[0]))]
    for index in np.nonzero(np.diff(rounded))[0]:
        history.append((float(t[index + 1]), int(rounded[index + 1])))
    return history


def outside(t, values, low, high):
    """(start, end) of each stretch where values leave low to high."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.shape != values.shape or t.size < 2:
        raise ValueError("time and values must be equal records")
    out = (values < low) | (values > high)
    stretches = []
    index = 0
    while index < out.size:
        if out[index]:
            end = index
            while end + 1 < out.size and out[end + 1]:
                end += 1
            stretches.append((float(t[index]), float(t[end])))
            index = end + 1
        else:
            index += 1
    return stretches
