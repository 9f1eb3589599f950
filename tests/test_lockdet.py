import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import numpy as np
import pytest

import lockdet

T = lockdet.VCO_PERIOD


def test_expected_window_is_one_eighth():
    assert lockdet.expected(0.0) == 1
    assert lockdet.expected(0.1 * T) == 1
    assert lockdet.expected(-0.1 * T) == 1
    assert lockdet.expected(0.15 * T) == 0
    assert lockdet.expected(-0.15 * T) == 0
    assert lockdet.expected(0.5 * T) == 0
    # a period taken twice too long would accept 0.2 T
    assert lockdet.expected(0.2 * T) == 0
    assert lockdet.expected(0.2 * T, 2 * T) == 1
    with pytest.raises(ValueError):
        lockdet.expected(0.0, 0.0)


def step(level_before, level_after, edge=1e-9, stop=4e-9, points=4001):
    t = np.linspace(0, stop, points)
    return t, np.where(t < edge, level_before, level_after)


def test_held_level_reads_high_and_low():
    t, v = step(0.0, 0.7)
    assert lockdet.held_level(t, v, 1.5e-9, 3.5e-9, 0.7) == 1
    t, v = step(0.7, 0.0)
    assert lockdet.held_level(t, v, 1.5e-9, 3.5e-9, 0.7) == 0


def test_held_level_rejects_a_level_that_moves_or_sits_mid_rail():
    t, v = step(0.0, 0.7, edge=2e-9)
    with pytest.raises(ValueError):
        lockdet.held_level(t, v, 1.5e-9, 3.5e-9, 0.7)
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        lockdet.held_level(t, np.full_like(t, 0.35), 1e-9, 3e-9, 0.7)


def test_held_level_rejects_missing_or_garbled_input():
    t, v = step(0.0, 0.7)
    with pytest.raises(ValueError):
        lockdet.held_level(t, v, 3e-9, 5e-9, 0.7)
    with pytest.raises(ValueError):
        lockdet.held_level(t, v[:-1], 1.5e-9, 3.5e-9, 0.7)
    v = v.copy()
    v[10] = np.nan
    with pytest.raises(ValueError):
        lockdet.held_level(t, v, 1.5e-9, 3.5e-9, 0.7)
    with pytest.raises(ValueError):
        lockdet.held_level([], [], 0.0, 1e-9, 0.7)


def test_wrong_count():
    assert lockdet.wrong_count([1, 0, 0, 0, 0], [1, 0, 0, 0, 0]) == 0
    assert lockdet.wrong_count([0, 0, 0, 0, 0], [1, 0, 0, 0, 0]) == 1
    assert lockdet.wrong_count([1, 1, 0, 0, 1], [1, 0, 0, 0, 0]) == 2
    with pytest.raises(ValueError):
        lockdet.wrong_count([1, 0], [1, 0, 0])
    with pytest.raises(ValueError):
        lockdet.wrong_count([], [])
    with pytest.raises(ValueError):
        lockdet.wrong_count([1, 0.5], [1, 0])


def test_window_moves_while_both_phases_are_low():
    # ph0 of the selected edge rises at offset*T; the window must rise after
    # the previous ph1 fall (-3T/8) and before that edge
    for offset in (0.0, 0.25, -0.5):
        rise = lockdet.window_rises([offset])[0] - lockdet.FIRST_EDGE
        assert offset * T - 3 * T / 8 < rise < offset * T


def test_clock_bursts_never_overlap():
    rises = lockdet.clock_rises([0.0, 0.5, 0.0, -0.5], 20e-9)
    assert np.all(np.diff(rises) > 0.9 * T)


def test_vmon_levels_cross_each_tap_both_ways():
    vdd = 0.7
    levels = lockdet.vmon_levels(vdd)
    assert levels[0][0] == "lead"
    assert [ramp for ramp, _, _ in levels].count("lead") == 1
    for ramp, tap, direction, _ in lockdet.VMON_RAMPS:
        steps = [level for name, k, level in levels if name == ramp and k is not None]
        centre = lockdet.VMON_TAPS[tap] * vdd
        assert steps[0] == pytest.approx(centre - direction * lockdet.VMON_SPAN)
        assert steps[-1] == pytest.approx(centre + direction * lockdet.VMON_SPAN)
        assert np.all(np.sign(np.diff(steps)) == direction)
        assert np.diff(steps) == pytest.approx(direction * lockdet.VMON_STEP)


def test_vmon_expected_outputs_and_guard_band():
    vdd = 0.665
    low, high = 0.38 * vdd, 0.60 * vdd
    assert lockdet.vmon_expected(low - 0.02, vdd) == {"vc_low": 1, "vc_high": 0}
    assert lockdet.vmon_expected(low + 0.02, vdd) == {"vc_low": 0, "vc_high": 0}
    assert lockdet.vmon_expected(high + 0.02, vdd) == {"vc_low": 0, "vc_high": 1}
    assert lockdet.vmon_expected(high - 0.02, vdd) == {"vc_low": 0, "vc_high": 0}
    assert lockdet.vmon_expected(low + 0.01, vdd)["vc_low"] is None
    assert lockdet.vmon_expected(high - 0.01, vdd)["vc_high"] is None
    # taps taken as 0.4 and 0.6 VDD would read 0.255 V as above the low tap
    assert lockdet.vmon_expected(0.2527 - 0.016, vdd)["vc_low"] == 1
    assert lockdet.vmon_expected(0.4 * vdd, vdd)["vc_high"] == 0


def test_trip_point_rising_and_falling():
    levels = [0.25, 0.253, 0.256, 0.259]
    assert lockdet.trip_point(levels, [1, 1, 0, 0]) == pytest.approx(0.2545)
    assert lockdet.trip_point(levels[::-1], [0, 1, 1, 1]) == pytest.approx(0.2575)
    assert lockdet.trip_point(levels, [0, 0, 0, 1]) == pytest.approx(0.2575)


def test_trip_point_needs_exactly_one_change():
    levels = [0.25, 0.253, 0.256, 0.259]
    with pytest.raises(ValueError, match="0 times"):
        lockdet.trip_point(levels, [1, 1, 1, 1])
    with pytest.raises(ValueError, match="3 times"):
        lockdet.trip_point(levels, [1, 0, 1, 0])
    with pytest.raises(ValueError):
        lockdet.trip_point(levels, [1, 0])


def test_fine_spans_repeat_every_reference_period(monkeypatch):
    monkeypatch.setattr(lockdet.spice, "compiled_osdi", lambda corner, source: os.path.basename(source) + ".osdi")
    lines, control = lockdet.fine_spans(None, 0.5e-9, ((-0.05e-9, 0.5e-9), (1.95e-9, 0.65e-9)), 2e-12, 0.45e-9)
    assert lines == [
        "nspan0 0 span0",
        ".model span0 step_window fine=2e-12 period=4e-09 start=4.500000e-10 width=5.000000e-10",
        "nspan1 0 span1",
        ".model span1 step_window fine=2e-12 period=4e-09 start=2.450000e-09 width=6.500000e-10",
        "nstart 0 start_up",
        ".model start_up step_bound fine=2e-12 until=4.500000e-10",
    ]
    assert control == ["pre_osdi step_window.va.osdi", "pre_osdi step_bound.va.osdi"]
    with pytest.raises(ValueError):
        lockdet.fine_spans(None, 0.5e-9, ((0.0, lockdet.REF_PERIOD),), 2e-12)


def inside(times, first, spans, period=lockdet.REF_PERIOD):
    phases = [np.mod(np.asarray(times) - first - offset, period) for offset, _ in spans]
    return np.any([phase < width for phase, (_, width) in zip(phases, spans)], axis=0)


def case_edges(offset):
    """Every source edge of a case: the clock bursts, their delayed copies and the window."""
    offsets = [0.0, offset, offset]
    stop = lockdet.FIRST_EDGE + len(offsets) * lockdet.REF_PERIOD
    rises = np.array(lockdet.clock_rises(offsets, stop))
    return np.concatenate([rises, rises + T / 2, rises + lockdet.DELAY + T / 2 + lockdet.EDGE,
                           np.array(lockdet.window_rises(offsets)) + T + lockdet.EDGE])


def test_every_case_edge_lies_in_a_fine_span():
    (start, width), = lockdet.CASE_SPANS
    for offset in (0.5, -0.5):
        assert np.all(inside(case_edges(offset), lockdet.FIRST_EDGE, lockdet.CASE_SPANS))
    # a span 0.15 ns shorter at either end leaves an edge outside
    assert not np.all(inside(case_edges(0.5), lockdet.FIRST_EDGE, [(start, width - 0.15e-9)]))
    assert not np.all(inside(case_edges(-0.5), lockdet.FIRST_EDGE, [(start + 0.15e-9, width - 0.15e-9)]))


def test_every_vmon_edge_lies_in_a_fine_span():
    period = lockdet.REF_PERIOD
    rises = lockdet.FIRST_EDGE + period * np.arange(5)
    edges = np.concatenate([rises, rises + lockdet.EDGE, rises + period / 2 + lockdet.EDGE,
                            rises + lockdet.VMON_LEVEL_AT * period + lockdet.EDGE])
    assert np.all(inside(edges, lockdet.FIRST_EDGE, lockdet.VMON_SPANS))
    assert not np.any(inside(rises + period / 4, lockdet.FIRST_EDGE, lockdet.VMON_SPANS))
