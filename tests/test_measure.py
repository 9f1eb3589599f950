import numpy as np
import pytest

import measure


def sine(frequency, phase=0.0, stop=10e-9, points=20001):
    t = np.linspace(0, stop, points)
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * t + phase)


def test_crossings_rise_and_fall():
    t, v = sine(1e9)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=1e-14)
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 0.5], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)


def test_frequency_known_answer():
    t, v = sine(4e9, 0.3)
    assert measure.frequency(t, v, 0.35, skip=2) == pytest.approx(4e9, rel=1e-5)
    with pytest.raises(ValueError):
        measure.frequency(t[:10], v[:10], 0.35)


def test_charge_sign_and_value():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t > 1e-9) & (t < 2e-9), 100e-6, 0.0)
    assert measure.charge(t, current, 0, 4e-9) == pytest.approx(100e-15, rel=2e-3)
    assert measure.charge(t, -current, 0, 4e-9) == pytest.approx(-100e-15, rel=2e-3)
    assert measure.charge(t, current, 1.5e-9, 4e-9) == pytest.approx(50e-15, rel=2e-3)
    with pytest.raises(ValueError):
        measure.charge(t, current, 0, 5e-9)


def test_edges_between():
    edges = np.arange(0, 64) * 0.25e-9 + 0.01e-9
    starts = np.arange(0, 5) * 4e-9
    assert list(measure.edges_between(edges, starts)) == [16, 16, 16, 16]
    assert list(measure.edges_between(edges[:-3], starts)) == [16, 16, 16, 13]
    with pytest.raises(ValueError):
        measure.edges_between(edges, starts[::-1])


def test_tie_peak_to_peak():
    period = 250e-12
    edges = np.arange(32) * period
    edges[::16] += 2e-12
    error = measure.tie(edges, period)
    assert np.ptp(error) == pytest.approx(2e-12, rel=1e-9)
    assert abs(error.sum()) < 1e-20
    with pytest.raises(ValueError):
        measure.tie(np.delete(edges, 5), period)


def test_worst_tie_pp_either_order():
    period = 250e-12
    quiet = np.arange(32) * period
    noisy = quiet.copy()
    noisy[3] += 3e-12
    assert measure.worst_tie_pp([quiet, noisy], period) == pytest.approx(3e-12, rel=1e-6)
    assert measure.worst_tie_pp([noisy, quiet], period) == pytest.approx(3e-12, rel=1e-6)
    with pytest.raises(ValueError):
        measure.worst_tie_pp([], period)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    t, columns = measure.read_wrdata(path)
    assert list(t) == [0, 1e-9]
    assert list(columns[1]) == [2, 4]
    path.write_text("0 1 0\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)
    path.write_text("0 x\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "missing.txt")


def test_read_named(tmp_path):
    good = "time v(e) v(vctrl)\n0 20 0.35\n1e-12 19.9 0.36\n"
    path = tmp_path / "good.txt"
    path.write_text(good)
    t, e, vctrl = measure.read_named(path, ["time", "v(e)", "v(vctrl)"])
    assert list(t) == [0, 1e-12]
    assert list(e) == [20, 19.9]
    assert list(vctrl) == [0.35, 0.36]

    for text in [good.replace("19.9", "19.9x"), good.replace(" 0.36\n", "\n"),
                 good.replace("v(e)", "v(d)"), "time v(e) v(vctrl)\n0 20 0.35\n",
                 good + "2e-12 nan 0.35\n", good + "1e-12 19.8 0.35\n", ""]:
        path.write_text(text)
        with pytest.raises(ValueError):
            measure.read_named(path, ["time", "v(e)", "v(vctrl)"])
    with pytest.raises(OSError):
        measure.read_named(tmp_path / "missing.txt", ["time", "v(e)", "v(vctrl)"])


def test_line_offset_finds_an_early_edge():
    period = 250e-12
    edges = 1e-9 + np.arange(16) * period
    edges[0] -= 3e-12
    assert measure.line_offset(edges, period, 0) == pytest.approx(-3e-12, abs=1e-16)
    late = 1e-9 + np.arange(16) * period
    late[5] += 2e-12
    assert measure.line_offset(late, period, 5) == pytest.approx(2e-12, abs=1e-15)
    # a slow clock is a line, not an offset
    slow = 1e-9 + np.arange(16) * period * 1.001
    assert abs(measure.line_offset(slow, period, 0)) < 1e-16
    with pytest.raises(ValueError):
        measure.line_offset(np.delete(edges, 3), period, 0)
    with pytest.raises(ValueError):
        measure.line_offset(edges[:3], period, 0)
    with pytest.raises(ValueError):
        measure.line_offset(edges, period, 16)


def test_worst_line_offset_either_order():
    period = 250e-12
    first = 1e-9 + np.arange(16) * period
    second = first + 16 * period
    early, lateish = first.copy(), second.copy()
    early[0] -= 3e-12
    lateish[0] += 1e-12
    edges = np.concatenate([early, lateish])
    assert measure.worst_line_offset(edges, period, [first[0] - 10e-12, second[0] - 10e-12], 16) == \
        pytest.approx(-3e-12, abs=1e-15)
    early, lateish = first.copy(), second.copy()
    early[0] += 1e-12
    lateish[0] -= 3e-12
    edges = np.concatenate([early, lateish])
    assert measure.worst_line_offset(edges, period, [first[0] - 10e-12, second[0] - 10e-12], 16) == \
        pytest.approx(-3e-12, abs=1e-15)
    with pytest.raises(ValueError):
        measure.worst_line_offset(edges[:20], period, [first[0], second[0]], 16)
    with pytest.raises(ValueError):
        measure.worst_line_offset(edges, period, [], 16)


def test_approx_has_no_absolute_floor_here():
    # tests/conftest.py takes away pytest's default 1e-12 absolute tolerance
    assert 2e-13 != pytest.approx(1e-13)
    assert -4e-13 != pytest.approx(4e-13, rel=0.01)
    assert 1e-13 == pytest.approx(1e-13 * (1 + 1e-7))
    assert 1e-20 == pytest.approx(0.0, abs=1e-19)
