import dataclasses
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import cold_start  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PS = 1e-12


def known_period(code, vctrl):
    return 130e-12 + 11e-12 * code + 0.08e-12 * code ** 2 - 90e-12 * (vctrl - 0.35) + 40e-12 * (vctrl - 0.35) ** 2


def grid(codes=(0, 8, 16, 24, 31), vctrls=(0.25, 0.35, 0.45)):
    points = [(c, v, known_period(c, v)) for c in codes for v in vctrls]
    return [np.array(column) for column in zip(*points)]


def simple_fit(**changes):
    coeffs = cold_start.fit_period(*grid())
    ring = cold_start.ring_table(coeffs, 0.35, {})
    values = dict(fref=250e6, ring=ring, beta=0.5, lock_range=8e-12, inj_null=0.0, pfd_null=0.0,
                  icp_up=(100e-6, 0.0), icp_dn=(100e-6, 0.0), r=1350.0, c1=95e-12, c2=6e-12,
                  switch_vctrl=500.0, switch_c1=300.0, vdd=0.7)
    values.update(changes)
    return cold_start.ColdFit(**values)


# period fit and band table

def test_fit_period_recovers_a_known_surface():
    coeffs = cold_start.fit_period(*grid())
    for code in (3, 11, 27):
        for vctrl in (0.27, 0.41):
            assert cold_start.period_poly(coeffs, code, vctrl) == pytest.approx(known_period(code, vctrl), rel=1e-9)


def test_fit_period_refuses_thin_or_bad_input():
    codes, vctrls, periods = grid(codes=(0, 31))
    with pytest.raises(ValueError):
        cold_start.fit_period(codes, vctrls, periods)
    codes, vctrls, periods = grid()
    bad = periods.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        cold_start.fit_period(codes, vctrls, bad)
    bad[3] = -1e-12
    with pytest.raises(ValueError):
        cold_start.fit_period(codes, vctrls, bad)
    with pytest.raises(ValueError):
        cold_start.fit_period(codes[:-1], vctrls, periods)


def test_table_keeps_measured_codes_and_fills_the_rest():
    coeffs = cold_start.fit_period(*grid())
    ring = cold_start.ring_table(coeffs, 0.35, {11: 250e-12})
    assert ring.period(11, 0.35) == pytest.approx(250e-12)
    # the measured code keeps the fitted shape against vctrl
    shape = known_period(11, 0.45) / known_period(11, 0.35)
    assert ring.period(11, 0.45) == pytest.approx(250e-12 * shape, rel=1e-9)
    with pytest.raises(ValueError):
        ring.period(32, 0.35)
    # between measured codes the fit is scaled by the interpolated ratio
    ring = cold_start.ring_table(coeffs, 0.35, {8: known_period(8, 0.35) * 1.02,
                                                16: known_period(16, 0.35) * 1.04})
    assert ring.period(12, 0.35) == pytest.approx(known_period(12, 0.35) * 1.03, rel=1e-9)
    assert ring.period(2, 0.35) == pytest.approx(known_period(2, 0.35) * 1.02, rel=1e-9)
    assert ring.period(30, 0.35) == pytest.approx(known_period(30, 0.35) * 1.04, rel=1e-9)
    assert cold_start.ring_table(coeffs, 0.35, {}).period(12, 0.35) == pytest.approx(known_period(12, 0.35))
    with pytest.raises(ValueError):
        cold_start.ring_table(coeffs, 0.35, {32: 300e-12})


def test_kvco_of_a_known_surface():
    ring = cold_start.ring_table(cold_start.fit_period(*grid()), 0.35, {})
    expected = 90e-12 / known_period(16, 0.35) ** 2
    assert ring.kvco(16, 0.35) == pytest.approx(expected, rel=1e-4)
    assert ring.kvco(16, 0.35) > 0


def test_ring_table_refuses_a_short_or_bad_table():
    coeffs = cold_start.fit_period(*grid())
    with pytest.raises(ValueError):
        cold_start.RingFit(coeffs=coeffs, vmid=0.35, table=[200e-12] * 31)
    with pytest.raises(ValueError):
        cold_start.RingFit(coeffs=coeffs, vmid=0.35, table=[200e-12] * 31 + [float("nan")])


# band search

def frequencies(step=0.045):
    """A higher code is slower, 4.5% a code, band 11 nearest 4 GHz."""
    return {code: 4e9 * (1 + step) ** (11.3 - code) for code in range(32)}


def test_search_band_finds_the_nearest_band():
    table = frequencies()
    code, looked = cold_start.search_band(table.get, 4e9)
    assert code == min(table, key=lambda c: abs(table[c] - 4e9))
    assert looked[:2] == [16, 8]
    assert set(looked) >= {code - 1, code + 1}


@pytest.mark.parametrize("lower, upper, expected", [(4.10e9, 3.99e9, 11), (4.01e9, 3.90e9, 10)])
def test_search_band_keeps_the_nearer_neighbour(lower, upper, expected):
    table = frequencies()
    table[10], table[11] = lower, upper
    code, _ = cold_start.search_band(table.get, 4e9)
    assert code == expected


def test_search_band_refuses_a_missing_frequency():
    table = frequencies()
    table[16] = float("nan")
    with pytest.raises(ValueError):
        cold_start.search_band(table.get, 4e9)


# loop margins

def test_margins_known_answer():
    icp, kvco, r, c1, c2 = 100e-6, 3.6e9, 1350.0, 95e-12, 6e-12
    crossover, margin = cold_start.margins(icp, kvco, r, c1, c2, 16)
    assert abs(cold_start.open_loop(crossover, icp, kvco, r, c1, c2, 16)) == pytest.approx(1, rel=1e-6)
    w = 2 * math.pi * crossover
    series = c1 * c2 / (c1 + c2)
    assert margin == pytest.approx(math.degrees(math.atan(w * r * c1) - math.atan(w * r * series)), abs=1e-6)
    # between the zero and the pole the gain is about Icp Kvco R / (2 pi N f)
    assert crossover == pytest.approx(icp * kvco * r / (2 * math.pi * 16), rel=0.1)
    assert 55 < margin < 70


def test_margins_follow_the_gain():
    low, _ = cold_start.margins(50e-6, 3.6e9, 1350.0, 95e-12, 6e-12)
    high, _ = cold_start.margins(100e-6, 3.6e9, 1350.0, 95e-12, 6e-12)
    assert high / low == pytest.approx(2, rel=0.25)


def test_margins_refuse_bad_input():
    with pytest.raises(ValueError):
        cold_start.margins(-100e-6, 3.6e9, 1350.0, 95e-12, 6e-12)
    with pytest.raises(ValueError):
        cold_start.margins(100e-6, float("nan"), 1350.0, 95e-12, 6e-12)


@pytest.mark.parametrize("points", [[(4e6, 60.0), (7e6, 50.0), (5.5e6, 58.0)],
                                    [(5.5e6, 58.0), (7e6, 50.0), (4e6, 60.0)]])
def test_worst_margins_in_both_orders(points):
    assert cold_start.worst_margins(points, 5e6) == (7e6, 50.0)


@pytest.mark.parametrize("points", [[(3e6, 62.0), (7e6, 52.0)], [(7e6, 52.0), (3e6, 62.0)]])
def test_worst_crossover_is_the_farthest_ratio(points):
    assert cold_start.worst_margins(points, 5e6) == (3e6, 52.0)


def test_worst_margins_refuse_empty_or_bad():
    with pytest.raises(ValueError):
        cold_start.worst_margins([], 5e6)
    with pytest.raises(ValueError):
        cold_start.worst_margins([(float("nan"), 50.0)], 5e6)


# fit checks

def test_cold_fit_refuses_bad_parameters():
    with pytest.raises(ValueError):
        simple_fit(beta=1.2)
    with pytest.raises(ValueError):
        simple_fit(icp_up=(-1e-6, 0.0))
    with pytest.raises(ValueError):
        simple_fit(switch_c1=0.0)
    assert simple_fit().icp(0.35) == pytest.approx(100e-6)


# reading the run

def test_lock_time_takes_the_last_rise_that_holds():
    t = np.linspace(0, 8e-6, 8001)
    locked = ((t > 1e-6) & (t < 1.5e-6)) | (t > 2.5e-6)
    assert cold_start.lock_time(t, locked.astype(float), 1e-6) == pytest.approx(2.5e-6, abs=2e-9)


def test_lock_time_needs_the_hold_and_a_high_end():
    t = np.linspace(0, 8e-6, 8001)
    assert cold_start.lock_time(t, (t > 7.5e-6).astype(float), 1e-6) is None
    assert cold_start.lock_time(t, ((t > 1e-6) & (t < 7e-6)).astype(float), 1e-6) is None
    with pytest.raises(ValueError):
        cold_start.lock_time(t, np.ones_like(t), 1e-6)
    with pytest.raises(ValueError):
        cold_start.lock_time(t, np.zeros(10), 1e-6)


def test_per_cycle_samples_at_reference_edges():
    t = np.linspace(0, 100e-9, 1001)
    times, values = cold_start.per_cycle(t, t * 2, 250e6, 10e-9, 30e-9)
    assert times == pytest.approx([12e-9, 16e-9, 20e-9, 24e-9, 28e-9])
    assert values == pytest.approx(2 * times)
    with pytest.raises(ValueError):
        cold_start.per_cycle(t, t, 250e6, 90e-9, 120e-9)


def test_injection_held_checks_window_and_basin():
    fit = simple_fit(inj_null=2e-12)
    window = fit.window
    assert cold_start.injection_held(2e-12 + np.array([0.0, 0.5, -0.8]) * window, fit)
    assert not cold_start.injection_held(2e-12 + np.array([0.0, 1.5 * window + 1e-12]), fit)
    # the second lock point, half a VCO period away
    assert not cold_start.injection_held(np.full(4, 2e-12 + fit.vco_period / 2), fit)
    # whole reference periods away is the same lock point
    assert cold_start.injection_held(np.full(4, 2e-12 + 3 * fit.period), fit)
    with pytest.raises(ValueError):
        cold_start.injection_held([2e-12, float("nan")], fit)


def test_code_history_and_edges():
    t = np.arange(10) * 1e-9
    code = np.array([0, 0, 16, 16, 16, 8, 8, 12, 12, 12], dtype=float)
    history = cold_start.code_history(t, code)
    assert [c for _, c in history] == [0, 16, 8, 12]
    assert [start for start, _ in history] == pytest.approx([0.0, 2e-9, 5e-9, 7e-9])
    rises, falls = cold_start.edges(t, np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0], dtype=float))
    assert rises == pytest.approx([2e-9, 6e-9])
    assert falls == pytest.approx([4e-9, 9e-9])


def write_trace(path, rows, header=None):
    header = header or " ".join(["time", *cold_start.TRACE.values()])
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(str(x) for x in row) + "\n")


def test_read_trace(tmp_path):
    path = tmp_path / "trace.txt"
    width = len(cold_start.TRACE)
    write_trace(path, [[0.0] + [1.0] * width, [1e-9] + [2.0] * width])
    trace = cold_start.read_trace(path)
    assert trace["time"] == pytest.approx([0, 1e-9])
    assert trace["vctrl"] == pytest.approx([1, 2])


def test_read_trace_refuses_garbled_or_wrong_files(tmp_path):
    width = len(cold_start.TRACE)
    path = tmp_path / "trace.txt"
    write_trace(path, [[0.0] + [1.0] * width, [1e-9] + [2.0] * (width - 1)])
    with pytest.raises(ValueError):
        cold_start.read_trace(path)
    write_trace(path, [[0.0] + [1.0] * width, [1e-9] + ["x"] * width])
    with pytest.raises(ValueError):
        cold_start.read_trace(path)
    write_trace(path, [[0.0] + [1.0] * width, [1e-9] + [2.0] * width], header="time v(e)")
    with pytest.raises(ValueError):
        cold_start.read_trace(path)
    with pytest.raises(FileNotFoundError):
        cold_start.read_trace(tmp_path / "missing.txt")


# the harness and the deck, with test stand-ins for the controller

def harness_lines(tmp_path):
    vvp = tmp_path / "harness_tb.vvp"
    sources = [cold_start.HARNESS, os.path.join(CASES, "ctrl_stub_track.sv"), os.path.join(CASES, "harness_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "harness_tb", "-o", str(vvp), *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def test_harness_slip_state(tmp_path):
    seen = [line.split()[1:] for line in harness_lines(tmp_path) if line.startswith("quadrant")]
    states = [(q, z, p, m) for q, _, z, _, p, _, m in seen]
    assert states == [
        # upward: the copy from zero takes over at T/4, a slip is pending past 3T/4 and clears at the wrap
        ("01", "1", "0", "0"), ("11", "1", "0", "0"), ("10", "0", "1", "0"), ("00", "0", "0", "0"),
        # downward: the same the other way, down to a slip at -T
        ("10", "0", "0", "0"), ("11", "1", "0", "1"), ("01", "1", "0", "1"), ("00", "0", "0", "1"),
        ("10", "0", "0", "0"),
        # a jump of two quadrants starts afresh
        ("01", "1", "0", "0"), ("00", "0", "0", "0"), ("11", "1", "0", "0"),
    ]


def test_harness_lockdet_sampler(tmp_path):
    lines = [line for line in harness_lines(tmp_path) if line.startswith("sampler")]
    assert [line.split()[-1] for line in lines] == ["0", "1", "1"]


def test_harness_reads_the_state(tmp_path):
    assert "status state 5" in harness_lines(tmp_path)


def stub_fit(**changes):
    """tt-like ring: band 11 at 3.934 GHz at vmid, about 3.5 GHz/V."""
    measured = {code: 133.94e-12 + 10.9e-12 * code + 0.035e-12 * code ** 2 for code in range(32)}
    codes, vctrls, periods = zip(*[(c, v, measured[c] * (1 - 0.9 * (v - 0.35) + 0.5 * (v - 0.35) ** 2))
                                   for c in (0, 8, 16, 24, 31) for v in (0.25, 0.35, 0.45)])
    ring = cold_start.ring_table(cold_start.fit_period(codes, vctrls, periods), 0.35, measured)
    values = dict(ring=ring, beta=0.6, lock_range=12e-12, inj_null=-1e-12)
    values.update(changes)
    return simple_fit(**values)


def stub_run(tmp_path, stub, stop, fit):
    return cold_start.run(fit, str(tmp_path), "stub", [os.path.join(CASES, stub)], t_stop=stop,
                          max_step=25e-12, print_step=0.5e-9, reset_release=10e-9)


def test_divider_count_and_state(tmp_path):
    fit = stub_fit()
    trace, _ = stub_run(tmp_path, "ctrl_stub_count.sv", 0.4e-6, fit)
    assert trace["cal_failed"][-1] > 0.5
    count = int(round(trace["code"][-1])) + 40
    expected = 64 * fit.ring.frequency(11, 0.35) / (16 * fit.fref)
    assert abs(count - expected) <= 1
    # every divider state read at its bit edges was right
    assert trace["locked"][-1] > 0.5


def test_tracking_then_injection(tmp_path):
    fit = stub_fit()
    trace, _ = stub_run(tmp_path, "ctrl_stub_track.sv", 2e-6, fit)
    t = trace["time"]

    # with preset on, e drifts by the ring's own frequency error
    window = (t > 100e-9) & (t < 190e-9)
    slope = np.polyfit(t[window], trace["e"][window] * PS, 1)[0]
    assert slope == pytest.approx(1 - fit.ring.frequency(11, 0.35) / (16 * fit.fref), rel=0.01)

    # the tracking loop alone brings the ring to 16 times the reference
    vctrl = np.interp(1.15e-6, t, trace["vctrl"])
    assert fit.ring.frequency(11, vctrl) == pytest.approx(16 * fit.fref, rel=2e-4)
    assert abs(np.interp(1.15e-6, t, trace["p"])) < 1

    # and injection then holds it at the injection null, with phase_ok seen by the controller
    _, samples = cold_start.per_cycle(t, trace["e"] * PS, fit.fref, 1.8e-6, 2e-6)
    assert cold_start.injection_held(samples, fit)
    assert trace["locked"][-1] > 0.5
    assert trace["state"][-1] == pytest.approx(5)

    # while e drifts, phase_ok follows e at each reference edge, one cycle later
    times, samples = cold_start.per_cycle(t, trace["e"] * PS, fit.fref, 20e-9, 190e-9)
    centred = np.abs(cold_start.wrap(samples, fit.period))
    clear = np.abs(centred - fit.vco_period / 8) > 2e-12
    seen = np.interp(times + 1.5 * fit.period, t, trace["locked"]) > 0.5
    assert np.any(seen) and not np.all(seen)
    assert np.array_equal(seen[clear], (centred < fit.vco_period / 8)[clear])


def test_pump_stops_at_the_rail(tmp_path):
    trace, _ = stub_run(tmp_path, "ctrl_stub_runaway.sv", 1e-6, stub_fit())
    assert trace["vctrl"].min() > -1e-3
    assert trace["vctrl"][-1] < cold_start.COMPLIANCE
    # the PFD keeps its sign, slipping, while the ring stays fast
    late = trace["time"] > 0.5e-6
    assert np.all(trace["p"][late] < 0)


def test_outside_stretches():
    t = np.arange(10.0)
    values = np.array([0.3, 0.2, 0.2, 0.3, 0.3, 0.5, 0.3, 0.3, 0.3, 0.6])
    assert cold_start.outside(t, values, 0.25, 0.45) == [(1.0, 2.0), (5.0, 5.0), (9.0, 9.0)]
    assert cold_start.outside(t, np.full(10, 0.3), 0.25, 0.45) == []
    with pytest.raises(ValueError):
        cold_start.outside(t, values[:5], 0.25, 0.45)


def test_tracking_agrees_with_the_loop_bench_model(tmp_path):
    import loop_model

    # band 11 right on 4 GHz, so the ring holds its phase through the preset
    table = list(stub_fit().ring.table)
    table[11] = 250e-12
    ring = cold_start.RingFit(coeffs=stub_fit().ring.coeffs, vmid=0.35, table=table)
    fit = simple_fit(ring=ring, beta=0.6, lock_range=12e-12, inj_null=-1e-12)
    trace, _ = cold_start.run(fit, str(tmp_path), "stub", [os.path.join(CASES, "ctrl_stub_track.sv")],
                              t_stop=1e-6, max_step=25e-12, print_step=0.05e-9, reset_release=10e-9)
    t = trace["time"]
    release = np.floor(cold_start.edges(t, trace["preset"])[1][0] * fit.fref) / fit.fref + 2e-12
    start = np.interp(release, t, trace["p"]) * PS

    # the same loop in the loop bench's model, from the PFD phase at the release, with the cold start's detector
    vctrls = np.linspace(0.2, 0.5, 31)
    coeffs = np.polyfit(vctrls, [ring.frequency(11, v) for v in vctrls], 3)
    other = loop_model.Fit(fref=fit.fref, freq_coeffs=tuple(coeffs), beta=fit.beta, lock_range=fit.lock_range,
                           inj_null=fit.inj_null, pfd_null=0.0, icp_up=fit.icp_up, icp_dn=fit.icp_dn,
                           r=fit.r, c1=fit.c1, c2=fit.c2, vdd=fit.vdd)
    other_t, other_e, other_vctrl, _ = loop_model.run(other, str(tmp_path / "loop_model"), "release",
                                                      vctrl0=0.35, v_c1_0=0.35, e0=start, inj_on_at=1e-5,
                                                      t_stop=0.6e-6, held_pfd=False)
    assert abs(start) > 1e-9
    for after in (20e-9, 50e-9, 100e-9, 200e-9, 400e-9):
        ours = np.interp(release + after, t, trace["p"]) * PS
        theirs = np.interp(after, other_t, other_e)
        assert abs(ours - theirs) < 0.01 * abs(start)
        assert np.interp(release + after, t, trace["vctrl"]) == pytest.approx(
            np.interp(after, other_t, other_vctrl), abs=1e-3)


def test_reference_hit_lines():
    assert cold_start.hit_lines(None) == []
    lines = cold_start.hit_lines((3e-6, 70e-12))
    source = [line for line in lines if line.startswith("ihit")]
    assert len(source) == 1
    # 70 ps over 100 ps of 0.7 A, starting at 3 us
    assert "3e-06 0 3.000001e-06 0.7 3.0001e-06 0.7 3.000101e-06 0)" in source[0]
    for bad in ((0.0, 70e-12), (3e-6, 0.0), (float("nan"), 70e-12), (3e-6, float("inf"))):
        with pytest.raises(ValueError):
            cold_start.hit_lines(bad)


def test_reference_hit_steps_e(tmp_path):
    fit = stub_fit()
    hit = 1.90075e-6
    trace, _ = cold_start.run(fit, str(tmp_path), "stub_hit", [os.path.join(CASES, "ctrl_stub_track.sv")],
                              t_stop=2e-6, max_step=25e-12, print_step=0.5e-9, reset_release=10e-9,
                              reference_hit=(hit, 70e-12))
    t, e = trace["time"], trace["e"]
    before = np.interp(hit - 1e-9, t, e)
    after = np.interp(hit + 1e-9, t, e)
    # later reference edges are 70 ps later, so the ring's edge less the reference falls by 70 ps
    assert after - before == pytest.approx(-70, abs=3)


def test_ramp_lines():
    fit = stub_fit()
    lines, vdd = cold_start.ramp_lines(fit, None)
    assert lines == ["acode_table %v(code) %v(pmid) code_table"] and float(vdd) == 0.7
    hot = stub_fit(vdd=0.665)
    lines, vdd = cold_start.ramp_lines(fit, (hot, 1e-6, 2e-6))
    assert any(line.startswith("bramp ramp 0 v=min(max((time-1e-06)/1e-06,0),1)") for line in lines)
    assert any(line.startswith("bpmid pmid 0") for line in lines)
    assert vdd == "((1-v(ramp))*0.7+v(ramp)*0.665)"
    for bad in ((hot, 2e-6, 1e-6), (hot, 0.0, 1e-6), (stub_fit(fref=200e6), 1e-6, 2e-6)):
        with pytest.raises(ValueError):
            cold_start.ramp_lines(fit, bad)


def test_ramp_to_a_slower_ring_raises_vctrl(tmp_path):
    fit = stub_fit()
    slower = dataclasses.replace(fit.ring, table=tuple(p * 1.005 for p in fit.ring.table))
    hot = dataclasses.replace(fit, ring=slower)
    trace, _ = cold_start.run(fit, str(tmp_path), "stub_ramp", [os.path.join(CASES, "ctrl_stub_track.sv")],
                              t_stop=1.15e-6, max_step=25e-12, print_step=0.5e-9, reset_release=10e-9,
                              ramp=(hot, 0.6e-6, 0.8e-6))
    t, vctrl = trace["time"], trace["vctrl"]
    # the tracking loop alone takes up the slower ring, by 0.5% of 4 GHz over its Kvco
    step = np.interp(1.15e-6, t, vctrl) - np.interp(0.59e-6, t, vctrl)
    expected = 0.005 * 16 * fit.fref / fit.ring.kvco(11, 0.388)
    assert step == pytest.approx(expected, rel=0.1)


def test_step_count_in_either_form():
    assert cold_start.step_count("x\nsteps = 312828\ndeck_finished\n") == 312828
    assert cold_start.step_count("steps = 4.91441E+06\n") == 4914410
    with pytest.raises(RuntimeError):
        cold_start.step_count("steps = lots\n")


def test_startup_cycles_read_from_the_sequencer(tmp_path):
    assert cold_start.startup_cycles() >= 16
    path = tmp_path / "seq.sv"
    path.write_text("    localparam logic [11:0] STARTUP_CYCLES = 12'd48;\n")
    assert cold_start.startup_cycles(str(path)) == 48
    path.write_text("    localparam logic [11:0] STARTUP = 12'd48;\n")
    with pytest.raises(ValueError):
        cold_start.startup_cycles(str(path))
    path.write_text("    localparam logic [11:0] STARTUP_CYCLES = 12'd0;\n")
    with pytest.raises(ValueError):
        cold_start.startup_cycles(str(path))


def test_cold_start_keeps_only_the_traced_vectors(tmp_path):
    stub_run(tmp_path, "ctrl_stub_count.sv", 0.1e-6, stub_fit())
    lines = (tmp_path / "stub.sp").read_text().splitlines()
    saved = next(k for k, line in enumerate(lines) if line.startswith(".save "))
    assert lines[saved].split()[1:] == list(cold_start.TRACE.values())
    assert saved < next(k for k, line in enumerate(lines) if line.startswith(".tran "))
