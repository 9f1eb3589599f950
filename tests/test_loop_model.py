import dataclasses
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_model  # noqa: E402
from loop_model import Fit  # noqa: E402

FREF = 250e6
T = 1 / FREF
TV = T / 16
PS = 1e-12
TINY_PUMP = (1e-15, 0.0)


def quiet_fit(drift=0.0, **changes):
    """Constant ring frequency, offset by drift, and a pump too small to matter."""
    fields = dict(fref=FREF, freq_coeffs=(16 * FREF * (1 + drift),), beta=0.5,
                  lock_range=7e-12, inj_null=-2e-12, pfd_null=0.0,
                  icp_up=TINY_PUMP, icp_dn=TINY_PUMP, r=4.2e3, c1=30e-12, c2=2.5e-12)
    fields.update(changes)
    return Fit(**fields)


def cycles_of(fit, folder, cycles, e0, inject=True, vctrl0=0.35):
    t_stop = cycles * T
    t, e, vctrl, _ = loop_model.run(fit, str(folder), "case", vctrl0=vctrl0, v_c1_0=vctrl0,
                                 e0=e0, inj_on_at=0.0 if inject else 2 * t_stop,
                                 t_stop=t_stop)
    return loop_model.per_cycle(t, e, 0.0, cycles + 1, FREF), t, vctrl


# free-running drift

@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_free_drift(tmp_path, drift):
    fit = quiet_fit(drift)
    samples, _, _ = cycles_of(fit, tmp_path, 10, 0.0, inject=False)
    steps = np.diff(samples)
    assert steps == pytest.approx(np.full(10, -drift * T), rel=0.02)


# injection pulling

@pytest.mark.parametrize("beta", [0.3, 0.5])
@pytest.mark.parametrize("start", [12e-12, -12e-12])
def test_injection_decay(tmp_path, beta, start):
    fit = quiet_fit(beta=beta, lock_range=20e-12)
    samples, _, _ = cycles_of(fit, tmp_path, 5, fit.inj_null + start)
    offsets = samples - fit.inj_null
    assert offsets[1:] / offsets[:-1] == pytest.approx(np.full(5, 1 - beta), rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_past_lock_range_slips(tmp_path, sign):
    fit = quiet_fit(sign * 1.5 * 7e-12 / T, inj_null=0.0)
    samples, _, _ = cycles_of(fit, tmp_path, 50, 0.0)
    slowest = np.min(-sign * np.diff(samples))
    assert slowest == pytest.approx(1.5 * 7e-12 - 7e-12, rel=0.02)
    assert sign * samples[-1] < -TV


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_inside_lock_range_holds(tmp_path, sign):
    fit = quiet_fit(sign * 0.8 * 7e-12 / T)
    samples, _, _ = cycles_of(fit, tmp_path, 30, fit.inj_null)
    expected = fit.inj_null - sign * 0.8 * fit.window
    assert fit.window == pytest.approx(7e-12 / np.log(2))
    assert samples[-1] == pytest.approx(expected, rel=0.02)
    assert loop_model.settled(samples, tolerance=0.01 * PS, vco_period=TV)


def test_second_lock_point(tmp_path):
    fit = quiet_fit()
    samples, _, _ = cycles_of(fit, tmp_path, 20, fit.inj_null + TV / 2 + 3e-12)
    assert samples[-1] == pytest.approx(fit.inj_null + TV / 2, abs=0.01 * PS)
    assert loop_model.settled(samples, vco_period=TV)
    assert not loop_model.in_lock_basin(samples[-1], fit)


def test_lock_basin():
    fit = quiet_fit()
    for e, inside in [(fit.inj_null, True), (fit.inj_null + 0.2 * TV, True),
                      (fit.inj_null - 0.2 * TV, True), (fit.inj_null + TV + 1e-12, True),
                      (fit.inj_null - 3 * TV, True), (fit.inj_null + 0.3 * TV, False),
                      (fit.inj_null - 0.3 * TV, False), (fit.inj_null - TV / 2, False)]:
        assert loop_model.in_lock_basin(e, fit) is inside, e


# pump

def pump_rise(fit, charge, t):
    """vctrl's rise at t from one charge a cycle, each put on C2 in the pump slot and shared with C1 through R."""
    ctotal = fit.c1 + fit.c2
    tau = fit.r * fit.c1 * fit.c2 / ctotal
    middle = (loop_model.SAMPLE_HOLD + 2 * loop_model.SAMPLE_EDGE + loop_model.PUMP_SLOT / 2) * T
    kicks = np.arange(0.0, t, T) + middle
    kicks = kicks[kicks < t]
    return charge * (kicks.size / ctotal + fit.c1 / (fit.c2 * ctotal) * np.sum(np.exp(-(t - kicks) / tau)))


@pytest.mark.parametrize("gain", [1.0, 0.5])
@pytest.mark.parametrize("offset", [10e-12, -10e-12])
def test_pump_direction_and_edges(tmp_path, offset, gain):
    # Kvco of 1 MHz/V keeps e within 0.3% of its start while the pump runs.
    v0 = 0.35
    fit = quiet_fit(freq_coeffs=(1e6, 16 * FREF - 1e6 * v0), pfd_null=3e-12,
                    icp_up=(80e-6, 40e-6), icp_dn=(50e-6, -20e-6), pump_gain=gain)
    _, t, vctrl = cycles_of(fit, tmp_path, 25, fit.pfd_null + offset, inject=False,
                            vctrl0=v0)
    assert t[0] == 0 and vctrl[0] == pytest.approx(v0, abs=1e-9)
    icp = 94e-6 if offset > 0 else 43e-6
    expected = pump_rise(fit, gain * icp * offset, t[-1])
    assert vctrl[-1] - v0 == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("offset", [2 * T, -3 * T])
def test_pump_saturates_past_a_period(tmp_path, offset):
    fit = quiet_fit(freq_coeffs=(1e6, 16 * FREF - 1e6 * 0.35), pfd_null=3e-12,
                    icp_up=(90e-6, 0.0), icp_dn=(60e-6, 0.0))
    _, t, vctrl = cycles_of(fit, tmp_path, 2, fit.pfd_null + offset, inject=False)
    charge = (90e-6 if offset > 0 else -60e-6) * T
    assert vctrl[-1] - 0.35 == pytest.approx(pump_rise(fit, charge, t[-1]), rel=0.02)


# step response and equilibrium

def test_step_response(tmp_path):
    # The pump null sits 2 ps late of the injection null, so the ring must run slow by
    # the pull that 2 ps gives, 1.386 mV below where f is 4 GHz.
    fit = quiet_fit(freq_coeffs=(1e9, 16 * FREF - 1e9 * 0.35), inj_null=-1e-12, pfd_null=1e-12)
    vctrl_eq, e_eq = loop_model.equilibrium(fit)
    assert vctrl_eq == pytest.approx(0.35 - 16 * FREF * fit.pull_rate * 2e-12 / 1e9, abs=1e-7)
    assert e_eq == fit.pfd_null

    response = loop_model.step_response(fit, str(tmp_path), vctrl_eq=vctrl_eq, e_eq=e_eq,
                                        step=5e-12, cycles=8)
    assert len(response) == 8
    expected = 5e-12 * 0.5 ** np.arange(8)
    assert response == pytest.approx(expected, rel=0.02, abs=0.01 * PS)


def test_example_settles_in_the_right_basin(tmp_path):
    fit, vmid = loop_model.example_fit()
    result = loop_model.settling_run(fit, str(tmp_path), vmid=vmid, inj_on_at=2e-6,
                                     t_stop=4e-6)
    assert len(result["samples"]) == 1001
    assert result["locked"]
    assert result["vctrl"] == pytest.approx(loop_model.equilibrium(fit)[0], abs=1e-3)


# the PFD's sample against the pulse

def sampled_fit(**changes):
    """A 40 ps pulse, 10 ps of it ahead of the sampled edge at the null, with 0.6 of the pull."""
    fields = dict(beta=0.5, lock_range=10e-12, inj_null=-1e-12, pulse_lead=10e-12, lead_share=0.6)
    fields.update(changes)
    return quiet_fit(**fields)


def test_early_pull():
    fit = sampled_fit()
    assert fit.pulse_width == pytest.approx(40e-12)
    null = fit.inj_null
    # 0.3 ps a ps of the pulse ahead of the edge, which is none 10 ps early and all 30 ps late
    for offset, pull in [(0.0, 0.0), (5e-12, 1.5e-12), (-5e-12, -1.5e-12), (-20e-12, -3e-12),
                         (-10e-12, -3e-12), (30e-12, 9e-12), (45e-12, 9e-12), (TV - 20e-12, -3e-12)]:
        assert loop_model.early_pull(fit, null + offset) == pytest.approx(pull, abs=1e-18), offset
        assert loop_model.pfd_sample(fit, null + offset) == pytest.approx(null + offset - pull, abs=1e-18)
    plain = dataclasses.replace(fit, pulse_lead=None)
    assert loop_model.pfd_sample(plain, np.array([3e-12, -20e-12])) == pytest.approx([3e-12, -20e-12])


def test_the_deck_sample_source_gives_the_early_pull_of_the_python_model():
    # sample_source writes early_pull again as a B-source expression; evaluate it here
    fit = sampled_fit()
    line = loop_model.sample_source(fit)
    prefix = "bsample s 0 v="
    assert line.startswith(prefix)
    expression = line[len(prefix):]
    for offset in (-45e-12, -25e-12, -10e-12, -3e-12, 0.0, 4e-12, 30e-12, 40e-12, TV - 20e-12):
        e = fit.inj_null + offset
        for inj_en in (0.0, 1.0):
            text = expression.replace("v(e)", repr(e / PS)).replace("v(inj_en)", repr(inj_en))
            value = eval(text, {"__builtins__": {}}, {"floor": np.floor, "min": min, "max": max})
            expected = (e - inj_en * float(loop_model.early_pull(fit, e))) / PS
            assert value == pytest.approx(expected, abs=1e-9), (offset, inj_en)


def test_ring_phase_undoes_the_sample():
    fit = sampled_fit()
    for offset in (-25e-12, -10e-12, -3e-12, 0.0, 4e-12, 30e-12, 40e-12):
        e = fit.inj_null + offset
        assert loop_model.ring_phase(fit, loop_model.pfd_sample(fit, e)) == pytest.approx(e, abs=1e-18)


def test_step_response_carries_the_early_pull(tmp_path):
    # Ring and null as in test_step_response. The pulse is 10 ps ahead of the edge at the
    # null and more at the equilibrium, 2.86 ps late of it, and a 20 ps early step leaves
    # all of it behind, so the first sample is short by 0.3 ps a ps of that.
    fit = sampled_fit(freq_coeffs=(1e9, 16 * FREF - 1e9 * 0.35), pfd_null=1e-12)
    vctrl_eq, e_eq = loop_model.equilibrium(fit)
    assert loop_model.pfd_sample(fit, e_eq) == pytest.approx(fit.pfd_null, abs=1e-18)
    response = loop_model.step_response(fit, str(tmp_path), vctrl_eq=vctrl_eq, e_eq=e_eq,
                                        step=-20e-12, cycles=12)
    assert e_eq - fit.inj_null == pytest.approx(2e-12 / 0.7)
    assert response[0] == pytest.approx(-20e-12 + 0.3 * (10e-12 + e_eq - fit.inj_null), abs=0.01 * PS)
    assert abs(response[-1]) < 0.02 * PS


@pytest.mark.parametrize("share, slips", [(0.75, True), (0.25, False)])
def test_early_ring_meets_the_later_part_of_the_pulse_alone(tmp_path, share, slips):
    # A ring 5 ps a cycle fast against a lock range of 7 ps that splits 3.5 and 10.5 or 10.5 and 3.5
    fit = quiet_fit(5e-12 / T, inj_null=0.0, lead_share=share)
    samples, _, _ = cycles_of(fit, tmp_path, 40, 0.0)
    if slips:
        assert np.min(-np.diff(samples)) == pytest.approx(5e-12 - 3.5e-12, rel=0.02)
    else:
        assert samples[-1] == pytest.approx(-5e-12 / (fit.pull_rate * T), rel=0.02)


def test_ring_step_moves_the_drift(tmp_path):
    # 1 MHz slower from the third cycle on is 1 ps a cycle later
    fit = quiet_fit()
    t, e, _, _ = loop_model.run(fit, str(tmp_path), "case", vctrl0=0.35, v_c1_0=0.35, e0=0.0, inj_on_at=1e-6,
                                t_stop=6 * T, ring_step=(2 * T, -1e6))
    samples = loop_model.per_cycle(t, e, 0.0, 7, FREF)
    assert np.diff(samples) == pytest.approx([0, 0, 1e-12, 1e-12, 1e-12, 1e-12], abs=0.03e-12)


# fit checks

VALID = dict(fref=FREF, freq_coeffs=(3e9, 3e9), beta=0.5, lock_range=7e-12, inj_null=0.0,
             pfd_null=0.0, icp_up=(100e-6, 0.0), icp_dn=(100e-6, 0.0),
             r=4.2e3, c1=30e-12, c2=2.5e-12)


def test_valid_fit():
    fit = Fit(**VALID)
    assert fit.divide == 16
    assert fit.pull_rate * T == pytest.approx(np.log(2))


@pytest.mark.parametrize("change", [
    dict(beta=0.0), dict(beta=1.0), dict(beta=-0.2), dict(beta=float("nan")),
    dict(lock_range=0.0), dict(lock_range=-7e-12), dict(fref=0.0), dict(fref=-250e6),
    dict(r=0.0), dict(c1=-30e-12), dict(c2=0.0), dict(vdd=0.0),
    dict(icp_up=(0.0, 0.0)), dict(icp_dn=(-100e-6, 0.0)), dict(icp_up=(100e-6, -1e-3)),
    dict(icp_dn=(100e-6,)), dict(freq_coeffs=()), dict(freq_coeffs=(1, 2, 3, 4, 5)),
    dict(freq_coeffs=(float("inf"), 1.0)), dict(divide=0), dict(divide=16.0),
    dict(inj_null=float("nan")),
    dict(pulse_lead=-1e-12), dict(pulse_lead=30e-12), dict(pulse_lead=float("nan")),
    dict(lead_share=0.0), dict(lead_share=1.0), dict(lead_share=float("nan")),
    dict(pump_gain=0.0), dict(pump_gain=-1.0), dict(pump_gain=float("inf")),
])
def test_invalid_fit(change):
    with pytest.raises(ValueError):
        Fit(**{**VALID, **change})
    with pytest.raises(ValueError):
        dataclasses.replace(Fit(**VALID), **change)


# per-cycle sampling and settling

def test_per_cycle():
    t = np.linspace(0, 100e-9, 1001)
    e = 3e-12 + 1e-3 * t
    samples = loop_model.per_cycle(t, e, 2e-9, 5, FREF)
    assert samples == pytest.approx(3e-12 + 1e-3 * (2e-9 + 4e-9 * np.arange(5)))
    assert loop_model.per_cycle(t, e, 0.0, 26, FREF)[-1] == pytest.approx(e[-1])
    for first_edge, cycles in [(-1e-9, 3), (0.0, 27), (99e-9, 2), (0.0, 0)]:
        with pytest.raises(ValueError):
            loop_model.per_cycle(t, e, first_edge, cycles, FREF)


def test_settled():
    quiet = np.zeros(8)
    assert loop_model.settled(np.r_[50e-12, 0.9e-12, quiet[1:]])
    for spread in [0.9e-12, -0.9e-12]:
        samples = np.r_[quiet[:-1], spread]
        assert loop_model.settled(samples)
        assert loop_model.settled(samples[::-1])
    for spread in [1.1e-12, -1.1e-12]:
        samples = np.r_[quiet[:-1], spread]
        assert not loop_model.settled(samples)
        assert not loop_model.settled(samples[::-1])
        assert not loop_model.settled(np.r_[quiet[:3], spread, quiet[:4]])

    slip = np.r_[np.zeros(4), np.full(4, TV / 2)]
    assert not loop_model.settled(slip, tolerance=1e-9, vco_period=TV)
    assert loop_model.settled(slip * 0.99, tolerance=1e-9, vco_period=TV)
    with pytest.raises(ValueError):
        loop_model.settled(np.zeros(7))
    with pytest.raises(ValueError):
        loop_model.settled(np.r_[np.zeros(7), np.nan])


def test_a_trace_through_the_injection_corner_at_300_mhz_reads_in_order(tmp_path):
    # At 300 MHz inj_en's corner at 2 us falls on the step grid, and the solver's
    # 1e-19 s steps there printed as one time with wrdata's default digits
    fref = 300e6
    fit = quiet_fit(fref=fref, freq_coeffs=(16 * fref,))
    t, e, vctrl, _ = loop_model.run(fit, str(tmp_path), "corner", vctrl0=0.35, v_c1_0=0.35, e0=20e-12,
                                    inj_on_at=2e-6, t_stop=2.02e-6)
    assert np.all(np.diff(t) > 0) and t[-1] == pytest.approx(2.02e-6)
