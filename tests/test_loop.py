import numpy as np
import pytest

import loop

VCO = 1 / (loop.DIVIDE * loop.REF_HZ)
REF = 1 / loop.REF_HZ


def square(t, edges, width, vdd=0.7):
    """Pulses of the given width starting at each edge, with 5 ps ramps."""
    edges = np.sort(np.asarray(edges))
    times = np.column_stack([edges, edges + 5e-12, edges + width, edges + width + 5e-12]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], edges.size)
    return np.interp(t, times, levels, left=0.0, right=0.0)


def clock(t, period, delay, vdd=0.7):
    edges = np.arange(delay, t[-1], period)
    return square(t, edges, period / 2, vdd)


def test_phase_errors_sign():
    ref = np.arange(5) * REF
    assert loop.phase_errors(ref, ref + 3e-12) == pytest.approx(np.full(5, 3e-12))
    assert loop.phase_errors(ref, ref - 3e-12) == pytest.approx(np.full(5, -3e-12))
    with pytest.raises(ValueError):
        loop.phase_errors(ref[:1], ref)


def test_alignment_whole_and_half_periods():
    shift, wrong = loop.alignment(3 * VCO + 2e-12, VCO)
    assert shift == pytest.approx(3 * VCO) and not wrong
    shift, wrong = loop.alignment(-2 * VCO - 0.5 * VCO - 3e-12, VCO)
    assert shift == pytest.approx(-2.5 * VCO) and wrong
    shift, wrong = loop.alignment(1e-12, VCO)
    assert shift == 0 and not wrong


def test_secant_finds_root_of_line():
    line = lambda v: 2e-15 * (v - 0.3612)
    points = [(0.35, line(0.35)), (0.355, line(0.355))]
    assert loop.secant(points) == pytest.approx(0.3612)
    with pytest.raises(ValueError):
        loop.secant([(0.35, 1e-15), (0.36, 1e-15)])


def test_pump_charge_per_cycle():
    t = np.linspace(0, 10 * REF, 200001)
    ref_edges = np.arange(1, 10) * REF
    current = np.zeros_like(t)
    for edge in ref_edges:
        current[(t >= edge) & (t < edge + 20e-12)] = -100e-6
    q = loop.pump_charge_per_cycle(t, current, ref_edges, 4)
    assert q == pytest.approx(-2e-15, rel=0.02)
    with pytest.raises(ValueError):
        loop.pump_charge_per_cycle(t, current, ref_edges[:3], 4)


def lock_case(fb_shift=0.0, jitter=0.0, missing=False, drift=0.0):
    t = np.linspace(0, 12 * REF, 480001)
    ref_edges = np.arange(1, 12) * REF
    ref_gated = square(t, ref_edges, VCO / 2)
    fb_gated = square(t, ref_edges + fb_shift + jitter * (np.arange(ref_edges.size) % 2), VCO / 2)
    phases = []
    for k in range(8):
        edges = np.arange(0, 12 * REF, VCO) + k * VCO / 8 + 10e-12
        if missing and k == 0:
            edges = np.delete(edges, 100)
        edges = edges + (np.abs(((edges - 10e-12 - k * VCO / 8) % REF)) < 1e-13) * 2e-12
        phases.append(square(t, edges, VCO / 2))
    vctrl = 0.35 + drift * t / t[-1]
    supply = np.full_like(t, -10e-3)
    return loop.lock_figures(t, ref_gated, fb_gated, phases, vctrl, supply, 0.7, 2 * REF)


def test_lock_figures_locked_case():
    figures = lock_case(fb_shift=1.5e-12)
    assert figures["locked"] == 1
    assert list(figures["counts"]) == [16] * 8
    assert figures["errors"] == pytest.approx(np.full(8, 1.5e-12), abs=1e-14)
    assert figures["dj"] == pytest.approx(2e-12, rel=0.05)
    assert figures["power"] == pytest.approx(7e-3, rel=1e-6)
    assert abs(figures["drift"]) < 1e-9


def test_lock_figures_unsettled_and_missing_edge():
    assert lock_case(jitter=3e-12)["locked"] == 0
    figures = lock_case(missing=True)
    assert figures["locked"] == 0
    assert figures["dj"] is None


def test_lock_figures_drift_sign():
    assert lock_case(drift=1e-3)["drift"] > 0
    assert lock_case(drift=-1e-3)["drift"] < 0


def test_ref_pwl_step():
    text = loop.ref_pwl(0.7, 1e-9, 3, step_cycle=2, step=20e-12)
    values = [float(x) for x in text[4:-1].split()]
    times = values[0::2]
    assert times == sorted(times)
    assert 1e-9 + 2 * REF + 20e-12 in [pytest.approx(x) for x in times]
