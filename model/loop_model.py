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
COLUMNS = ["time", "v(e)", "v(vctrl)"]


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

    def __post_init__(self):
        object.__setattr__(self, "freq_coeffs", tuple(float(c) for c in self.freq_coeffs))
        object.__setattr__(self, "icp_up", tuple(float(c) for c in self.icp_up))
        object.__setattr__(self, "icp_dn", tuple(float(c) for c in self.icp_dn))

        scalars = ("fref", "beta", "lock_range", "inj_null", "pfd_null", "r", "c1", "c2", "vdd")
        for name in scalars:
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not a finite number")
        for name in ("fref", "lock_range", "r", "c1", "c2", "vdd"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if not 0 < self.beta < 1:
            raise ValueError("beta must lie strictly between 0 and 1")
        if isinstance(self.divide, bool) or not isinstance(self.divide, int) or self.divide < 1:
            raise ValueError("divide must be a positive integer")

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

    def frequency(self, vctrl):
        return np.polyval(self.freq_coeffs, vctrl)


def wrap(x, period):
    return x - period * np.floor(x / period + 0.5)


def equilibrium(fit):
    """vctrl and e where the pump nets zero and the injection holds the drift."""
    e_eq = fit.pfd_null
    offset = wrap(e_eq - fit.inj_null, fit.vco_period / 2)
    pull = fit.pull_rate * min(max(offset, -fit.window), fit.window)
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


def write_deck(fit, folder, name, *, vctrl0, v_c1_0, e0, inj_on_at, t_stop, osdi_dir):
    os.makedirs(folder, exist_ok=True)
    coeffs = (0.0,) * (4 - len(fit.freq_coeffs)) + fit.freq_coeffs
    step = fit.period / STEPS_PER_CYCLE
    rise = fit.period / 100
    if inj_on_at > 0:
        inj_source = f"pwl(0 0 {number(inj_on_at)} 0 {number(inj_on_at + rise)} 1)"
    else:
        inj_source = "dc 1"

    lines = [
        f"gigainject phase-domain loop, {name}",
        ".options method=trap",
        "",
        "* ring with injection pulling, e in ps",
        f".model ring vco_phase fref={number(fit.fref)} divide={fit.divide}"
        f" freq3={number(coeffs[0])} freq2={number(coeffs[1])}"
        f" freq1={number(coeffs[2])} freq0={number(coeffs[3])}"
        f" beta={number(fit.beta)} lock_range={number(fit.lock_range)}"
        f" inj_null={number(fit.inj_null)}",
        "nring e vctrl inj_en ring",
        f"vinj inj_en 0 {inj_source}",
        "",
        "* loop filter",
        f".model filter loop_filter r={number(fit.r)} c1={number(fit.c1)} c2={number(fit.c2)}",
        "nfilter vctrl c1 filter",
        "",
        "* detector and pump",
        "* Node d is e past the pump null in ps, held within one reference period as a PFD does.",
        f"bdetect d 0 v=min(max(v(e)-{number(fit.pfd_null / PS)}, {number(-fit.period / PS)}),"
        f" {number(fit.period / PS)})",
        f"bpump 0 vctrl i={number(fit.fref * PS)}*v(d)*(v(d) > 0"
        f" ? {number(fit.icp_up[0])}+{number(fit.icp_up[1])}*v(vctrl)"
        f" : {number(fit.icp_dn[0])}+{number(fit.icp_dn[1])}*v(vctrl))",
        "",
        f".ic v(vctrl)={number(vctrl0)} v(c1)={number(v_c1_0)} v(e)={number(e0 / PS)}",
        f".tran {number(step)} {number(t_stop)} 0 {number(step)}",
        "",
        ".control",
        *(f"pre_osdi {os.path.join(os.path.abspath(osdi_dir), source + '.osdi')}"
          for source in SOURCES),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(e) v(vctrl)",
        f"echo {DONE_MARK}",
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(fit, folder, name, **deck_args):
    """Write and run one deck in folder; return time, e in seconds and vctrl."""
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
    t, e, vctrl = measure.read_named(os.path.join(folder, name + ".txt"), COLUMNS)
    return t, e * PS, vctrl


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
    t, e, vctrl = run(fit, folder, "settle", vctrl0=vmid, v_c1_0=vmid,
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


def step_response(fit, folder, *, vctrl_eq, e_eq, step=20e-12, cycles=10):
    """Per-cycle e minus e_eq after a phase step at t = 0, injection on throughout."""
    t, e, _ = run(fit, folder, "step", vctrl0=vctrl_eq, v_c1_0=vctrl_eq, e0=e_eq + step,
                  inj_on_at=0.0, t_stop=cycles * fit.period)
    return per_cycle(t, e, 0.0, cycles, fit.fref) - e_eq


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
