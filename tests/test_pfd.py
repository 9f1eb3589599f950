import numpy as np
import pytest

import pfd

PS = 1e-12


def square_pulse(rise, fall, stop=1e-9, step=0.5 * PS, edge=10 * PS, vdd=0.7):
    t = np.arange(0.0, stop, step)
    v = np.interp(t, [0, rise, rise + edge, fall, fall + edge, stop], [0, 0, vdd, vdd, 0, 0])
    return t, v


def test_pulse_timing_known_pulse():
    t, v = square_pulse(300 * PS, 331.25 * PS)
    centre, width = pfd.pulse_timing(t, v, 0.35, 0.0)
    assert centre == pytest.approx(320.625 * PS, abs=0.05 * PS)
    assert width == pytest.approx(31.25 * PS, abs=0.05 * PS)


def test_pulse_timing_skips_pulse_before_start():
    t, v = square_pulse(300 * PS, 331.25 * PS)
    with pytest.raises(ValueError):
        pfd.pulse_timing(t, v, 0.35, 400 * PS)


def test_pulse_timing_unfinished_pulse():
    t = np.arange(0.0, 1e-9, PS)
    v = np.where(t > 500 * PS, 0.7, 0.0)
    with pytest.raises(ValueError):
        pfd.pulse_timing(t, v, 0.35, 0.0)


def test_all_crossings_both_directions():
    t = np.linspace(0, 1e-9, 20001)
    v = np.sin(2 * np.pi * 4e9 * t + 0.3)
    edges = pfd.all_crossings(t, v)
    expected = (np.arange(1, 9) * np.pi - 0.3) / (2 * np.pi * 4e9)
    assert edges.size == expected.size
    assert np.allclose(edges, expected, atol=0.01 * PS)


def test_phase_shift_of_delayed_clock():
    period = 250 * PS
    free = np.arange(20) * period / 2
    shifted = free + 3.1 * PS
    assert pfd.phase_shift(free, shifted, 1e-9, 5e-9, period) == pytest.approx(3.1 * PS)
    assert pfd.phase_shift(free, free - 2.0 * PS, 1e-9, 5e-9, period) == pytest.approx(-2.0 * PS)


def test_phase_shift_needs_edges_after_the_pulse():
    period = 250 * PS
    free = np.arange(10) * period / 2
    with pytest.raises(ValueError):
        pfd.phase_shift(free, free, 2e-9, 5e-9, period)


def test_phase_shift_rejects_unsteady_shift():
    period = 250 * PS
    free = np.arange(20) * period / 2
    shifted = free + np.linspace(0, 10 * PS, free.size)
    with pytest.raises(ValueError):
        pfd.phase_shift(free, shifted, 0.0, 5e-9, period)


def test_fit_injection_recovers_beta_and_delta():
    beta, delta = 0.4, 1.2 * PS
    offsets = np.array([6.0, -6.0]) * PS
    shifts = delta - beta * offsets
    fitted_beta, fitted_delta = pfd.fit_injection(offsets, shifts)
    assert fitted_beta == pytest.approx(0.4)
    assert fitted_delta == pytest.approx(1.2 * PS)
    swapped_beta, swapped_delta = pfd.fit_injection(offsets[::-1], shifts[::-1])
    assert swapped_beta == pytest.approx(0.4)
    assert swapped_delta == pytest.approx(1.2 * PS)


def test_fit_injection_rejects_bad_input():
    with pytest.raises(ValueError):
        pfd.fit_injection([5 * PS], [1 * PS])
    with pytest.raises(ValueError):
        pfd.fit_injection([5 * PS, 5 * PS], [1 * PS, 2 * PS])
    with pytest.raises(ValueError):
        pfd.fit_injection([5 * PS, -5 * PS], [1 * PS])


def test_zero_offset():
    offsets = np.array([6.0, -6.0]) * PS
    assert pfd.zero_offset(offsets, 0.9 * (offsets - 1.5 * PS)) == pytest.approx(1.5 * PS)
    assert pfd.zero_offset(offsets[::-1], -0.9 * (offsets[::-1] + 2.0 * PS)) == pytest.approx(-2.0 * PS)
    with pytest.raises(ValueError):
        pfd.zero_offset(offsets, np.array([1.0, 1.0]) * PS)


def test_null_offset():
    assert pfd.null_offset(0.4, 1.2 * PS) == pytest.approx(3.0 * PS)
    assert pfd.null_offset(0.4, -1.2 * PS) == pytest.approx(-3.0 * PS)
    with pytest.raises(ValueError):
        pfd.null_offset(0.0, 1.0 * PS)
    with pytest.raises(ValueError):
        pfd.null_offset(-0.3, 1.0 * PS)


def test_largest_magnitude_either_order():
    assert pfd.largest_magnitude([0.5, -1.4, 1.1]) == -1.4
    assert pfd.largest_magnitude([1.1, -1.4, 0.5]) == -1.4
    assert pfd.largest_magnitude([-0.2, 0.9]) == 0.9
    assert pfd.largest_magnitude([0.9, -0.2]) == 0.9
    with pytest.raises(ValueError):
        pfd.largest_magnitude([])


def test_first_after_and_nearest():
    edges = np.array([1.0e-9, 2.0e-9, 3.0e-9])
    assert pfd.first_after(edges, 1.5e-9) == 2.0e-9
    assert pfd.nearest(edges, 2.6e-9) == 3.0e-9
    with pytest.raises(ValueError):
        pfd.first_after(edges, 3.5e-9)
    with pytest.raises(ValueError):
        pfd.nearest([], 1e-9)


def test_band_bits():
    assert pfd.band_bits(0) == [0, 0, 0, 0, 0]
    assert pfd.band_bits(16) == [0, 0, 0, 0, 1]
    assert pfd.band_bits(5) == [1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        pfd.band_bits(32)
