#!/usr/bin/env python3
"""Phase-domain model of the tracking loop with injection, run in ngspice."""

import dataclasses
import math
import os
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.append(os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

SOURCES = ("vco_phase", "filter")
OSDI_DIR = os.path.join(HERE, "..", "build", "osdi")
DONE_MARK = spice.DONE_MARK
PS = 1e-12
STEPS_PER_CYCLE = 32
RUN_SECONDS_LIMIT = 300

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
COLUMNS = ["time", "v(e)", "v(s)", "v(vctrl)"]

# The PFD holds its sample from SAMPLE_EDGE after each reference edge for SAMPLE_HOLD,
# and the pump puts that cycle's charge in the PUMP_SLOT after it. Shares of the period.
SAMPLE_EDGE = 1 / 2000
SAMPLE_HOLD = 1 / 250
PUMP_SLOT = 1 / 32


@dataclasses.dataclass(frozen=True, kw_only=True)
class Fit:
    fref: float
    divide: int = 16
    freq_coeffs: tuple
    beta: float
    lock_range: float
    inj_null: float
    pfd_null: float
    icp_up: tuple
    icp_dn: tuple
    r: float
    c1: float
    c2: float
    vdd: float = 0.7
    pulse_lead: float | None = None
    lead_share: float = 0.5
    pump_gain: float = 1.0

    def __post_init__(self):
        object.__setattr__(self, "freq_coeffs", tuple(float(c) for c in self.freq_coeffs))
        object.__setattr__(self, "icp_up", tuple(float(c) for c in self.icp_up))
        object.__setattr__(self, "icp_dn", tuple(float(c) for c in self.icp_dn))

        scalars = ("fref", "beta", "lock_range", "inj_null", "pfd_null", "r", "c1", "c2", "vdd", "pump_gain")
        for name in scalars:
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not a finite number")
        for name in ("fref", "lock_range", "r", "c1", "c2", "vdd", "pump_gain"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if not 0 < self.beta < 1:
            raise ValueError("beta must lie strictly between 0 and 1")
        if isinstance(self.divide, bool) or not isinstance(self.divide, int) or self.divide < 1:
            raise ValueError("divide must be a positive integer")
        if self.pulse_lead is not None:
            object.__setattr__(self, "pulse_lead", float(self.pulse_lead))
            if not 0 <= self.pulse_lead <= self.pulse_width:
                raise ValueError(f"pulse_lead {self.pulse_lead:.4g} s lies outside the {self.pulse_width:.4g} s pulse")
        if not 0 < self.lead_share < 1:
            raise ValueError("lead_share must lie strictly between 0 and 1")

        if not 1 <= len(self.freq_coeffs) <= 4:
            raise ValueError("freq_coeffs needs one to four coefficients")
        if not all(math.isfinite(c) for c in self.freq_coeffs):
            raise ValueError("freq_coeffs are not all finite")

        # Both ends of the control range, so that a steep slope cannot turn a pump off.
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
    def pull_rate(self):
        return -math.log(1 - self.beta) * self.fref

    @property
    def window(self):
        return self.lock_range / (self.pull_rate * self.period)

    @property
    def early_window(self):
        return 2 * (1 - self.lead_share) * self.window

    @property
    def late_window(self):
        return 2 * self.lead_share * self.window

    @property
    def pulse_width(self):
        """The pulse whose whole pull is the lock range at beta / 2 a unit of width."""
        return 2 * self.lock_range / self.beta

    def frequency(self, vctrl):
        return np.polyval(self.freq_coeffs, vctrl)


def wrap(x, period):
    return x - period * np.floor(x / period + 0.5)


def early_pull(fit, e):
    """How far the pulse has moved the ring edge by the time the PFD samples it, less that at the null.

    Only the part of the pulse ahead of the sampled edge has acted by then. That part
    is pulse_lead long at the injection null and grows with e, within the pulse, and
    it pulls at lead_share of beta a unit of its length.
    """
    if fit.pulse_lead is None:
        return np.zeros_like(np.asarray(e, dtype=float))
    offset = wrap(np.asarray(e, dtype=float) - fit.inj_null, fit.vco_period)
    ahead = np.clip(fit.pulse_lead + offset, 0.0, fit.pulse_width)
    return fit.lead_share * fit.beta * (ahead - fit.pulse_lead)


def pfd_sample(fit, e):
    """e as the PFD samples it with injection on."""
    return np.asarray(e, dtype=float) - early_pull(fit, e)


def ring_phase(fit, sample):
    """The e whose PFD sample is the given one, near the injection null."""
    if fit.pulse_lead is None:
        return float(sample)
    offset = sample - fit.inj_null
    lead, width, rate = fit.pulse_lead, fit.pulse_width, fit.lead_share * fit.beta
    # The sample is e less the early pull, which is flat before and after the pulse.
    for ring, low, high in ((offset - rate * lead, -np.inf, -lead),
                            (offset / (1 - rate), -lead, width - lead),
                            (offset + rate * (width - lead), width - lead, np.inf)):
        if low <= ring <= high:
            return fit.inj_null + ring
    raise ValueError(f"no ring phase gives the sample {sample:.4g} s")


def equilibrium(fit):
    """vctrl and e where the pump nets zero and the injection holds the drift."""
    e_eq = ring_phase(fit, fit.pfd_null)
    offset = wrap(e_eq - fit.inj_null, fit.vco_period / 2)
    pull = fit.pull_rate * min(max(offset, -fit.early_window), fit.late_window)
    target = fit.divide * fit.fref * (1 - pull)

    coeffs = np.array(fit.freq_coeffs, dtype=float)
    coeffs[-1] -= target
    roots = np.roots(coeffs) if len(coeffs) > 1 else np.array([])
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-9 and 0 <= root.real <= fit.vdd]
    if len(inside) != 1:
        raise ValueError(f"{len(inside)} control voltages in 0 to vdd give {target:.6g} Hz")
    return inside[0], e_eq


def build_osdi(out_dir=OSDI_DIR):
    """Compile the Verilog-A blocks where missing or stale; return the folder."""
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH")

    for name in SOURCES:
        source = os.path.join(HERE, name + ".va")
        target = os.path.join(out_dir, name + ".osdi")
        if os.path.exists(target) and os.path.getmtime(target) >= os.path.getmtime(source):
            continue

        # Compile to a private name and move it in, so a run elsewhere never loads half a file.
        partial = f"{target}.{os.getpid()}.osdi"
        result = subprocess.run(["openvaf", source, "-o", partial],
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(partial):
            raise RuntimeError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
        os.replace(partial, target)
    return out_dir


def number(x):
    return f"{x:.12g}"


def sample_source(fit):
    """B-source line of node s, e as the PFD samples it, in ps."""
    if fit.pulse_lead is None:
        return "bsample s 0 v=v(e)"
    null, period = fit.inj_null / PS, fit.vco_period / PS
    lead, width = fit.pulse_lead / PS, fit.pulse_width / PS
    offset = f"(v(e)-{number(null)})"
    wrapped = f"({offset}-{number(period)}*floor({offset}/{number(period)}+0.5))"
    ahead = f"min(max({number(lead)}+{wrapped}, 0), {number(width)})"
    return f"bsample s 0 v=v(e)-v(inj_en)*{number(fit.lead_share * fit.beta)}*({ahead}-{number(lead)})"


def write_deck(fit, folder, name, *, vctrl0, v_c1_0, e0, inj_on_at, t_stop, osdi_dir, ring_step=None,
               held_pfd=True):
    """ring_step, as (time, hertz), moves the ring's frequency by that much from that time on.

    The PFD holds its sample for the cycle and the pump puts the cycle's charge into
    one slot after the edge, as the transistor pump's short pulse does. held_pfd false
    gives the cold start's detector instead, which follows e with a current of the
    same mean.
    """
    os.makedirs(folder, exist_ok=True)
    coeffs = (0.0,) * (4 - len(fit.freq_coeffs)) + fit.freq_coeffs
    step = fit.period / STEPS_PER_CYCLE
    rise = fit.period / 100
    if inj_on_at > 0:
        inj_source = f"pwl(0 0 {number(inj_on_at)} 0 {number(inj_on_at + rise)} 1)"
    else:
        inj_source = "dc 1"
    icp = (f"(v(d) > 0 ? {number(fit.icp_up[0])}+{number(fit.icp_up[1])}*v(vctrl)"
           f" : {number(fit.icp_dn[0])}+{number(fit.icp_dn[1])}*v(vctrl))")
    limit = number(fit.period / PS)
    edge, hold, slot = (share * fit.period for share in (SAMPLE_EDGE, SAMPLE_HOLD, PUMP_SLOT))

    lines = [
        f"gigainject phase-domain loop, {name}",
        ".options method=trap",
        "",
        "* ring with injection pulling, e in ps",
        f".model ring vco_phase fref={number(fit.fref)} divide={fit.divide}"
        f" freq3={number(coeffs[0])} freq2={number(coeffs[1])}"
        f" freq1={number(coeffs[2])} freq0={number(coeffs[3])}"
        f" beta={number(fit.beta)} lock_range={number(fit.lock_range)}"
        f" inj_null={number(fit.inj_null)}"
        f" share={number(fit.lead_share)}",
        "nring e vctrl inj_en ring",
        f"vinj inj_en 0 {inj_source}",
        "",
        "* loop filter",
        f".model filter loop_filter r={number(fit.r)} c1={number(fit.c1)} c2={number(fit.c2)}",
        "nfilter vctrl c1 filter",
        "",
        "* detector and pump",
    ]
    if held_pfd:
        lines += [
            "* The PFD follows node s while the clock is high and holds it for the rest of the cycle.",
            sample_source(fit),
            f"vclock clock 0 pulse(0 1 0 {number(edge)} {number(edge)} {number(hold)} {number(fit.period)})",
            "bhold 0 held i=1e-3*v(clock)*(v(s)-v(held))",
            "chold held 0 1e-15",
            "rleak held 0 1e15",
            "* Node d is the held sample past the pump null in ps, within one reference period as a PFD holds it.",
            f"bdetect d 0 v=min(max(v(held)-{number(fit.pfd_null / PS)}, -{limit}), {limit})",
            f"vslot slot 0 pulse(0 1 {number(hold + 2 * edge)} {number(edge)} {number(edge)} {number(slot)}"
            f" {number(fit.period)})",
            f"bpump 0 vctrl i={number(PS * fit.pump_gain / (slot + edge))}*v(slot)*v(d)*{icp}",
        ]
    else:
        lines += [
            sample_source(fit),
            "* Node d is s past the pump null in ps, within one reference period as a PFD holds it.",
            f"bdetect d 0 v=min(max(v(s)-{number(fit.pfd_null / PS)}, -{limit}), {limit})",
            f"bpump 0 vctrl i={number(fit.fref * PS * fit.pump_gain)}*v(d)*{icp}",
        ]
    if ring_step is not None:
        # A current out of node e adds to the ring's drift, f / (divide fref) - 1.
        at, hertz = ring_step
        drift = hertz / (fit.divide * fit.fref)
        lines += ["", "* ring frequency step",
                  f"iring e 0 pwl(0 0 {number(at)} 0 {number(at + rise)} {number(drift)})"]
    initial = f".ic v(vctrl)={number(vctrl0)} v(c1)={number(v_c1_0)} v(e)={number(e0 / PS)}"
    if held_pfd:
        initial += f" v(held)={number(e0 / PS)}"
    lines += [
        "",
        initial,
        f".tran {number(step)} {number(t_stop)} 0 {number(step)}",
        "",
        ".control",
        *(f"pre_osdi {os.path.join(os.path.abspath(osdi_dir), source + '.osdi')}"
          for source in SOURCES),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        # At inj_en's corner the solver takes steps of 1e-19 s, which wrdata's default
        # nine digits print as one time (the loop bench's settling run at 300 MHz, make
        # loop-ends of 2026-12-24); sixteen digits tell them apart.
        "set numdgt=15",
        f"wrdata {name}.txt v(e) v(s) v(vctrl)",
        f"echo {DONE_MARK}",
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(fit, folder, name, **deck_args):
    """Write and run one deck in folder; return time, e in seconds, vctrl and the PFD's sample of e."""
    os.makedirs(folder, exist_ok=True)
    deck_args.setdefault("osdi_dir", OSDI_DIR)
    build_osdi(deck_args["osdi_dir"])
    deck = write_deck(fit, folder, name, **deck_args)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    log_path = os.path.join(folder, name + ".log")
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                timeout=RUN_SECONDS_LIMIT)
    spice.read_log(log_path, result.returncode)
    t, e, sample, vctrl = measure.read_named(os.path.join(folder, name + ".txt"), COLUMNS)
    return t, e * PS, vctrl, sample * PS


def per_cycle(t, e, first_edge, cycles, fref):
    """e at the reference edges first_edge + k / fref, k from 0 to cycles - 1."""
    t = np.asarray(t, dtype=float)
    e = np.asarray(e, dtype=float)
    if cycles < 1 or len(t) < 2 or len(t) != len(e):
        raise ValueError("per_cycle needs at least one cycle and matching t and e")
    edges = first_edge + np.arange(cycles) / fref

    # Edge times are sums of floats, so allow a rounding error at the end of the record.
    slack = 1e-6 / fref
    if edges[0] < t[0] - slack or edges[-1] > t[-1] + slack:
        raise ValueError(f"edges {edges[0]:.4g} to {edges[-1]:.4g} s lie outside the record "
                         f"{t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(edges, t, e)


def settled(samples, tolerance=1e-12, window=8, vco_period=1 / 4e9):
    samples = np.asarray(samples, dtype=float)
    if len(samples) < window or window < 2:
        raise ValueError(f"{len(samples)} samples for a window of {window}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples are not all finite")
    last = samples[-window:]
    if np.any(np.abs(np.diff(last)) >= vco_period / 2):
        return False
    return bool(np.ptp(last) <= tolerance)


def in_lock_basin(e, fit):
    """True when e is nearer inj_null than inj_null + Tv/2, modulo Tv."""
    return bool(abs(wrap(e - fit.inj_null, fit.vco_period)) < fit.vco_period / 4)


def settling_run(fit, folder, *, vmid, inj_on_at, t_stop, phase_error=20e-12):
    """From the preset with a phase error; injection joins the tracking at inj_on_at."""
    start = time.monotonic()
    t, e, vctrl, _ = run(fit, folder, "settle", vctrl0=vmid, v_c1_0=vmid,
                      e0=fit.pfd_null + phase_error, inj_on_at=inj_on_at, t_stop=t_stop)
    seconds = time.monotonic() - start

    cycles = int(math.floor(t_stop * fit.fref + 1e-6)) + 1
    samples = per_cycle(t, e, 0.0, cycles, fit.fref)
    steady = settled(samples, vco_period=fit.vco_period)
    return {
        "samples": samples,
        "vctrl": float(vctrl[-1]),
        "e": float(samples[-1]),
        "settled": steady,
        "locked": steady and in_lock_basin(samples[-1], fit),
        "seconds": seconds,
        "points": len(t),
    }


def step_response(fit, folder, *, vctrl_eq, e_eq, step=20e-12, cycles=10, ring_step=None):
    """Per-cycle PFD sample less that at e_eq, after a phase step at t = 0, injection on throughout."""
    t, _, _, sample = run(fit, folder, "step", vctrl0=vctrl_eq, v_c1_0=vctrl_eq, e0=e_eq + step,
                          inj_on_at=0.0, t_stop=cycles * fit.period, ring_step=ring_step)
    return per_cycle(t, sample, 0.0, cycles, fit.fref) - float(pfd_sample(fit, e_eq))


def example_fit():
    vmid = 0.35
    around_vmid = np.poly1d([1.0, -vmid])
    frequency = np.poly1d([0.5e9, 3.0e9, 4.0e9 * 1.015])(around_vmid)
    fit = Fit(fref=250e6, freq_coeffs=tuple(frequency.coeffs), beta=0.5, lock_range=7e-12,
              inj_null=-2e-12, pfd_null=0.0, icp_up=(100e-6, 0.0), icp_dn=(100e-6, 0.0),
              r=4.2e3, c1=30e-12, c2=2.5e-12)
    return fit, vmid


def main():
    fit, vmid = example_fit()
    folder = os.path.join(HERE, "..", "build", "loop_model")
    vctrl_eq, e_eq = equilibrium(fit)

    result = settling_run(fit, os.path.join(folder, "settle"), vmid=vmid,
                          inj_on_at=2e-6, t_stop=4e-6)
    print(f"f(vmid)             {fit.frequency(vmid) / 1e9:.4f} GHz")
    print(f"expected vctrl, e   {vctrl_eq:.5f} V, {e_eq / PS:.3f} ps")
    print(f"final vctrl, e      {result['vctrl']:.5f} V, {result['e'] / PS:.3f} ps")
    print(f"last 8 cycles       {np.ptp(result['samples'][-8:]) / PS:.4f} ps peak to peak")
    print(f"locked              {result['locked']}")
    print(f"settling run        {result['seconds']:.2f} s wall, {result['points']} points")

    start = time.monotonic()
    response = step_response(fit, os.path.join(folder, "step"), vctrl_eq=vctrl_eq, e_eq=e_eq)
    seconds = time.monotonic() - start
    print("20 ps step, ps      " + " ".join(f"{x / PS:.2f}" for x in response))
    print(f"step response       {seconds:.2f} s wall")


if __name__ == "__main__":
    main()
