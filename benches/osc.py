#!/usr/bin/env python3
"""Ring oscillator bench: band coverage, overlap, local Kvco and power."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

BANDS = range(32)
VCTRL_LOW = 0.25
VCTRL_HIGH = 0.45
KVCO_BANDS = (0, 16, 31)
KVCO_POINTS = (0.25, 0.35, 0.45)
KVCO_STEP = 0.01
POWER_BAND = 16
POWER_VCTRL = 0.35
STEPS_PER_CYCLE = 50
STEPS_PER_CYCLE_FLOOR = 45
SKIP_EDGES = 1
MEASURED_PERIODS = 2
RELEASE = 40e-12
FIRST_TMAX = 1.6e-12
# Longer steps leave the buffer edges unresolved, and the solver then stalls with
# "timestep too small" (reported at nbias, vctrl or xbias.enb) in the slow bands.
# With the differential lane buffers 6 ps stalled in ten runs at ff, and with the
# lane front ends 4 ps stalled in three (CI run of 2026-12-24 on ffadd0a), each
# within 0.75 ns of its start. A 2 ps cap on every run tripled the bench's time
# (34.3 CPU-minutes over three corners in CI on 27c534f, against 11.6 at 4 ps
# before the front ends), so the cap stays 4 ps and a run that stalls goes again
# at half its step inside the deck (spice.retry_lines).
TMAX_CAP = 4e-12
FIRST_PERIOD = 200e-12
PARENTS = ("ring", "lanes", "cp")
# At ff, band 31 and 0.24 V, gmin stepping met a singular matrix at the lane buffers'
# inner nodes under the usual 10 Gohm shunt (source stepping then found the point).
# The loop bench's 1 Gohm shunt converges there at once, to within 10 uV of it.
SOLVER = ".options noopiter rshunt=1e9"
# Gmin stepping took about 750 Newton iterations for every run's operating point,
# nearly half of each run at tt. The sweep's runs differ only in the band bits and
# vctrl, so they start from every node of one held operating point and try Newton
# first, which takes about five iterations. Gmin stepping remains the fallback.
SWEEP_SOLVER = ".options rshunt=1e9"
# nodes of the held operating point given to the sweep; the sources' own nodes are left out
HELD_NODES = ("nbias", "pbias", "vmid", "ph", "lane", "front", "tap", "x")
PUMP_OUT = 0.35


def run_frequency(t, v, vdd, skip=SKIP_EDGES, periods=MEASURED_PERIODS):
    """Frequency in Hz from rising crossings of vdd/2, after the start-up edges."""
    if not vdd > 0:
        raise ValueError("supply must be positive")
    edges = measure.crossings(t, v, vdd / 2, "rise")[skip:]
    if edges.size < periods + 1:
        raise ValueError(f"only {edges.size} rising edges after skipping {skip}")
    return measure.frequency(t, v, vdd / 2, skip)


def band_spans(f_low, f_high):
    """Lowest and highest frequency of each band from its two end points."""
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise ValueError("need equal lists of at least two bands")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise ValueError("frequency is not finite")
    return np.minimum(f_low, f_high), np.maximum(f_low, f_high)


def tuning_limits(f_low, f_high):
    """Lowest and highest frequency reached by any band."""
    bottom, top = band_spans(f_low, f_high)
    return bottom.min(), top.max()


def overlap_pct(f_low, f_high):
    """Least overlap of adjacent bands, in percent of the narrower band's width.

    A gap between two bands comes out negative.
    """
    bottom, top = band_spans(f_low, f_high)
    width = top - bottom
    if np.any(width <= 0):
        raise ValueError("a band has no tuning width")
    shared = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    narrower = np.minimum(width[:-1], width[1:])
    return float(np.min(shared / narrower) * 100)


def local_kvco(f_minus, f_plus, step=KVCO_STEP):
    """Central difference of frequency over vctrl +- step, in units of f per volt."""
    if not step > 0:
        raise ValueError("step must be positive")
    return (f_plus - f_minus) / (2 * step)


def kvco_ratio_max(kvco_by_band):
    """Largest max/min of local Kvco within one band."""
    if not kvco_by_band:
        raise ValueError("no bands")
    worst = 0.0
    for values in kvco_by_band.values():
        values = np.asarray(values, dtype=float)
        if values.size < 2:
            raise ValueError("need at least two Kvco points in a band")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError("local Kvco is not positive")
        worst = max(worst, values.max() / values.min())
    return worst


def window_power(t, current, vdd, t0, t1):
    """Average power in watts from a supply, given its branch current."""
    return -vdd * measure.charge(t, current, t0, t1) / (t1 - t0)


def volt_tag(v):
    return f"{round(v * 1000):03d}"


def sweep_plan():
    """(name, band, vctrl, estimate, margin) for every sweep run, in order.

    The estimate says which earlier period bounds this run. Runs go from fast to
    slow within each pass, so the previous period is a safe step size.
    """
    plan = []
    for band in BANDS:
        estimate = "first" if band == 0 else "previous"
        plan.append((f"b{band}_v{volt_tag(VCTRL_HIGH)}", band, VCTRL_HIGH, estimate, 1.15))
    for band in BANDS:
        if band == 0:
            # the 0.25 V end can be a third slower than 0.45 V
            plan.append((f"b0_v{volt_tag(VCTRL_LOW)}", 0, VCTRL_LOW, "high_end", 1.4))
        else:
            plan.append((f"b{band}_v{volt_tag(VCTRL_LOW)}", band, VCTRL_LOW, "previous", 1.1))
    for band in KVCO_BANDS:
        for centre in KVCO_POINTS:
            for offset in (-KVCO_STEP, KVCO_STEP):
                vctrl = round(centre + offset, 3)
                plan.append((f"b{band}_v{volt_tag(vctrl)}", band, vctrl, "between", 1.12))
    plan.append((f"b{POWER_BAND}_v{volt_tag(POWER_VCTRL)}", POWER_BAND, POWER_VCTRL,
                 "between", 1.12))
    return plan


BIAS_AND_PUMP = [
    "Xbias vdd_bias 0 vdd_bias nbias pbias vmid bias",
    # the pump as in the macro, its switches off and its output held
    f"Vcp cp_out 0 {PUMP_OUT}",
    "Xcp vdd_bias 0 0 0 vdd_bias cp_out nbias pbias cp",
]


def circuit(header, netlist, root, vdd, bias_state, solver=SOLVER):
    lines = [
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {os.path.join(root, 'cells', parent + '.sp')}" for parent in PARENTS]
    lines += [
        "",
        "* supplies, one per group for power",
        f"Vring vdd_ring 0 {vdd}",
        f"Vlane vdd_lane 0 {vdd}",
        f"Vtap vdd_tap 0 {vdd}",
        f"Vbias vdd_bias 0 {vdd}",
        "",
        "* bias, with the pump on nbias and pbias",
    ]
    lines += BIAS_AND_PUMP
    lines += [
        "",
        "* vctrl source",
        # The capacitor goes to the source node, not ground, so that ripple sees a
        # low impedance and an alter of the source still moves vctrl at once.
        f"Vvc vcsrc 0 {VCTRL_HIGH}",
        "Rvc vcsrc vctrl {1k*rfac}",
        "Cvc vcsrc vctrl {2.5p*cfac}",
        "",
        "* band bits, enable and pulse",
    ]
    for bit in range(5):
        lines.append(f"Vb{bit} bsrc{bit} 0 0")
        lines.append(f"Rb{bit} bsrc{bit} b{bit} {{1k*rfac}}")
    lines += [
        f"Ven ensrc 0 pwl 0 0 {RELEASE * 0.75:.3e} 0 {RELEASE:.3e} {vdd}",
        "Ren ensrc en {1k*rfac}",
        "Rpulse pulse 0 {10k*rfac}",
        "",
        f"Xring vdd_ring 0 en 0 vctrl nbias b0 b1 b2 b3 b4 pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {spice.FRONTS} ring",
        "",
        "* lane buffers and tap buffers",
    ]
    lines.append(f"Xlanes vdd_lane 0 {spice.FRONTS} lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7"
                 " lanes")
    for k in range(8):
        lines.append(f"Clane{k} lane{k} 0 {{10f*cfac}}")
        lines.append(f"Xtap{k} vdd_tap 0 ph{k} tap{k} phase_buf")
        lines.append(f"Ctap{k} tap{k} 0 {{10f*cfac}}")
    lines += [
        "",
        ".nodeset " + " ".join(f"v({node})={volts:.6f}" for node, volts in sorted(bias_state.items())),
        ".options method=trap",
        solver,
    ]
    return lines


def control(plan, vdd):
    """Control block that runs every entry of plan from an operating point, ring held.

    Under uic the ring's start kicked nbias about 40 mV high and the bias cell took
    some 3 ns to settle, so these short runs read band 16 about 6% fast at tt.
    """
    half = vdd / 2
    first = SKIP_EDGES + 1
    last = SKIP_EDGES + MEASURED_PERIODS + 1
    lines = [".control", "let period = 0", "let period_high = vector(32)",
             "let period_low = vector(32)"]
    for name, band, vctrl, estimate, margin in plan:
        setup = [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5)]
        setup.append(f"alter vvc dc={vctrl}")
        lines += setup
        if estimate == "first":
            lines.append(f"let estimate = {FIRST_PERIOD:.3e}")
            lines.append(f"let tmax = {FIRST_TMAX:.3e}")
        else:
            if estimate == "high_end":
                lines.append(f"let estimate = period_high[{band}]")
            elif estimate == "between":
                share = (VCTRL_HIGH - vctrl) / (VCTRL_HIGH - VCTRL_LOW)
                lines.append(f"let estimate = period_high[{band}] + {share:.4f}"
                             f" * (period_low[{band}] - period_high[{band}])")
            else:
                lines.append("let estimate = period")
            lines.append(f"let tmax = estimate / {STEPS_PER_CYCLE}")
            lines.append(f"if tmax > {TMAX_CAP:.2e}")
            lines.append(f"let tmax = {TMAX_CAP:.2e}")
            lines.append("end")
        # ph0 rises within a stage delay of the release, so edge n comes near (n - 1) periods
        lines.append(f"let tstop = {RELEASE:.3e} + {last - 0.6:.1f} * estimate * {margin}")
        lines.append("tran $&tmax $&tstop 0 $&tmax")
        lines += spice.retry_lines(name, setup)
        lines.append(f"wrdata {name}.txt v(ph0) i(vring) i(vlane)")
        lines.append(f"meas tran edge_a when v(ph0)={half:.4f} rise={first}")
        lines.append(f"meas tran edge_b when v(ph0)={half:.4f} rise={last}")
        lines.append(f"let period = (edge_b - edge_a) / {MEASURED_PERIODS}")
        if estimate in ("first", "previous", "high_end") and vctrl == VCTRL_HIGH:
            lines.append(f"let period_high[{band}] = period")
        elif estimate in ("previous", "high_end"):
            lines.append(f"let period_low[{band}] = period")
        lines.append("reset")
    lines += ["echo deck_finished", ".endc", ".end", ""]
    return lines


def bias_state(corner):
    """Operating point of the bias and the pump, a first guess for every run."""
    lines = [
        "bias and pump",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {os.path.join(corner.root, 'cells', 'cp.sp')}",
        SOLVER,
        f"Vbias vdd_bias 0 {corner.vdd}",
    ]
    lines += BIAS_AND_PUMP
    lines += [".control", "op", "print all", "echo deck_finished", ".endc", ".end", ""]
    text, _ = spice.run(corner, "bias", "\n".join(lines))
    return spice.node_voltages(text, ("nbias", "pbias", "vmid", "xbias.", "xcp.", "cp_out"))


def held_state(corner, bias):
    """Operating point of the whole sweep circuit with the ring held, band 0 and vctrl high."""
    lines = ["held ring"]
    lines += circuit(corner.header, corner.netlist, corner.root, corner.vdd, bias)
    lines += [".control", "op", "print all", "echo deck_finished", ".endc", ".end", ""]
    text, _ = spice.run(corner, "held", "\n".join(lines))
    return spice.node_voltages(text, HELD_NODES)


class Record:
    """Frequency, power and step count of one run."""

    def __init__(self, folder, name, vdd):
        t, (v, i_ring, i_lane) = measure.read_wrdata(os.path.join(folder, f"{name}.txt"))
        self.frequency = run_frequency(t, v, vdd)
        edges = measure.crossings(t, v, vdd / 2, "rise")[SKIP_EDGES:]
        self.steps = t.size
        inside = np.count_nonzero((t >= edges[0]) & (t <= edges[-1]))
        self.steps_per_cycle = inside / (edges.size - 1)
        self.ring_power = window_power(t, i_ring, vdd, edges[0], edges[-1])
        self.lane_power = window_power(t, i_lane, vdd, edges[0], edges[-1])


def main():
    corner = spice.Corner()
    root, folder, vdd = corner.root, corner.folder, corner.vdd
    header, netlist = corner.header, corner.netlist
    state = held_state(corner, bias_state(corner))

    # Tap buffers carry 10 fF like the lanes, not the macro's divider, flop and edge
    # gate inputs (about 0.55 fF). Into that light load their edges take 2 ps, and at
    # 50 steps a cycle the solver stalls. A charge tolerance tight enough to follow
    # those edges ran this sweep past 11 minutes at tt. The ring sees only the buffer
    # input, which the output load moved by about 1e-5 in frequency at tt.
    print("note: tap buffers drive 10 fF in place of the divider, flop and edge-gate inputs")
    plan = sweep_plan()
    lines = ["osc sweep: ring with lane buffers and tap buffers"]
    lines += circuit(header, netlist, root, vdd, state, SWEEP_SOLVER)
    lines += control(plan, vdd)
    spice.run(corner, "sweep", "\n".join(lines), retries=True)
    records = {(band, vctrl): Record(folder, name, vdd) for name, band, vctrl, _, _ in plan}
    for name, value in figures(records, folder):
        print(f"{name} = {value:.6g}")


def figures(records, folder):
    f_low = [records[(band, VCTRL_LOW)].frequency for band in BANDS]
    f_high = [records[(band, VCTRL_HIGH)].frequency for band in BANDS]
    f_min, f_max = tuning_limits(f_low, f_high)
    with open(os.path.join(folder, "tuning.csv"), "w") as handle:
        handle.write("# band frequencies at vctrl 0.25 and 0.45 V, written by benches/osc.py\n")
        handle.write("band,f_025_ghz,f_045_ghz\n")
        for band in BANDS:
            handle.write(f"{band},{f_low[band] / 1e9:.5f},{f_high[band] / 1e9:.5f}\n")
    centre = records[(POWER_BAND, POWER_VCTRL)]
    out = [
        ("f_min_ghz", f_min / 1e9),
        ("f_max_ghz", f_max / 1e9),
        ("overlap_pct", overlap_pct(f_low, f_high)),
        ("f_b0_v045_ghz", records[(0, VCTRL_HIGH)].frequency / 1e9),
        ("f_b31_v025_ghz", records[(31, VCTRL_LOW)].frequency / 1e9),
        ("f_b16_v035_ghz", centre.frequency / 1e9),
    ]
    kvco = {}
    for band in KVCO_BANDS:
        kvco[band] = []
        for point in KVCO_POINTS:
            minus = records[(band, round(point - KVCO_STEP, 3))].frequency
            plus = records[(band, round(point + KVCO_STEP, 3))].frequency
            value = local_kvco(minus, plus) / 1e9
            kvco[band].append(value)
            out.append((f"kvco_b{band}_v{volt_tag(point)}_ghz_per_v", value))
    out.append(("kvco_ratio_max", kvco_ratio_max(kvco)))
    out.append(("ring_power_mw", centre.ring_power * 1e3))
    out.append(("lane_buf_power_mw", centre.lane_power * 1e3))
    every = list(records.values())
    steps_min = min(record.steps_per_cycle for record in every)
    if steps_min < STEPS_PER_CYCLE_FLOOR:
        raise RuntimeError(f"only {steps_min:.1f} time steps a cycle in one run")
    out.append(("sim_runs", len(every)))
    out.append(("sim_steps_total", sum(record.steps for record in every)))
    out.append(("sim_steps_per_cycle_min", steps_min))
    return out


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
