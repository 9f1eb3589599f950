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
