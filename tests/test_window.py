import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spice  # noqa: E402
import window  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
EDGE = 10e-12
HIGH = 0.45
PS = 1e-12


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def clock(delay, cycles=60):
    """Rising crossings at delay + k T, falling crossings HIGH T later."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = delay + k * PERIOD - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, VDD), (rise + HIGH * PERIOD, VDD),
                   (rise + HIGH * PERIOD + EDGE, 0.0)]
    return pwl(points)


def ph1_fall(cycle):
    return cycle * PERIOD + PERIOD / 8 + HIGH * PERIOD


def known_deck(open_lag, close_lag):
    """Taps at 4 GHz and a window opening and closing at given lags behind ph1 falling."""
    points = [(0.0, 0.0)]
    for start in (2, 18, 34):
        rise = ph1_fall(start) + open_lag - EDGE / 2
        fall = ph1_fall(start + 1) + close_lag - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    lines = ["* window margins, known answer", f"vtap0 tap0 0 {clock(0.0)}",
             f"vtap1 tap1 0 {clock(PERIOD / 8)}", f"vwin win 0 {pwl(points)}",
             "rtap0 tap0 0 1k", "rtap1 tap1 0 1k", "rwin win 0 1k",
             ".control", "set num_threads=1", "tran 1p 12n"]
    lines += window.measure_lines("k", VDD, 1 / PERIOD)
    lines += [f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = os.path.join(folder, "known.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr, result.returncode


# meas lines on known taps and window

def test_margins_of_a_known_window(tmp_path):
    text, code = run_deck(str(tmp_path), known_deck(20 * PS, 30 * PS))
    spice.check_log(text, code)
    sides = window.margins(text, "k")
    # ph0 rises 3T/8 - HIGH T + T/2 = 0.425 T after ph1 falls
    gap = (1 - 1 / 8 - HIGH) * PERIOD
    assert sides["lag"] == pytest.approx(20, abs=0.2)
    assert sides["lead"] == pytest.approx((gap - 30 * PS) / PS, abs=0.2)


def test_a_late_window_gives_a_negative_lead(tmp_path):
    late = (1 - 1 / 8 - HIGH) * PERIOD + 15 * PS
    text, code = run_deck(str(tmp_path), known_deck(20 * PS, late))
    spice.check_log(text, code)
    assert window.margins(text, "k")["lead"] == pytest.approx(-15, abs=0.2)


def test_an_early_window_gives_a_negative_lag(tmp_path):
    text, code = run_deck(str(tmp_path), known_deck(-12 * PS, 30 * PS))
    spice.check_log(text, code)
    assert window.margins(text, "k")["lag"] == pytest.approx(-12, abs=0.2)


def test_a_window_that_never_moves_fails(tmp_path):
    text = known_deck(20 * PS, 30 * PS)
    text = "\n".join("vwin win 0 0" if line.startswith("vwin") else line for line in text.splitlines())
    output, code = run_deck(str(tmp_path), text + "\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log(output, code)
    with pytest.raises(ValueError):
        window.margins(output, "k")


# reading the printed values

def printed_run(values):
    return "\n".join(f"{side}_ps_k_{edge}{n} = {value}"
                     for (side, edge, n), value in values.items()) + "\n"


def all_edges(lead, lag):
    values = {}
    for n in range(1, window.WINDOWS + 1):
        for edge in window.EDGES:
            values[("lead", edge, n)] = lead
            values[("lag", edge, n)] = lag
    return values


@pytest.mark.parametrize("first, second", [(12.5, 30.0), (30.0, 12.5)])
def test_the_worst_edge_is_kept_in_either_order(first, second):
    values = all_edges(40.0, 40.0)
    values[("lead", "rise", 1)] = first
    values[("lead", "fall", 2)] = second
    values[("lag", "fall", 1)] = second
    values[("lag", "rise", 2)] = first
    sides = window.margins(printed_run(values), "k")
    assert sides == {"lead": 12.5, "lag": 12.5}


def test_lead_and_lag_are_not_swapped():
    sides = window.margins(printed_run(all_edges(50.0, 20.0)), "k")
    assert sides == {"lead": 50.0, "lag": 20.0}


def test_a_missing_edge_fails():
    values = all_edges(40.0, 40.0)
    del values[("lag", "fall", 2)]
    with pytest.raises(ValueError):
        window.margins(printed_run(values), "k")


@pytest.mark.parametrize("garbage", ["", "nan", "1.2.3"])
def test_a_garbled_value_fails(garbage):
    values = all_edges(40.0, 40.0)
    values[("lead", "rise", 2)] = garbage
    with pytest.raises(ValueError):
        window.margins(printed_run(values), "k")


# divider count on known waves

def count_waves(skip_gate=None, shift=0):
    """tap0 at 4 GHz; state1 rising after ph0 edges 2, 18, 34; gates on those edges."""
    t = np.arange(0, 12e-9, 1 * PS)
    phase = (t / PERIOD) % 1
    tap0 = np.where(phase < 0.5, VDD, 0.0)
    tap1 = np.where(((t - PERIOD / 8) / PERIOD) % 1 < 0.5, VDD, 0.0)

    def pulses(starts, width):
        wave = np.zeros_like(t)
        for start in starts:
            wave[(t >= start) & (t < start + width)] = VDD
        return wave

    edges = [k * PERIOD for k in (2, 18, 34)]
    gated_at = [edge + shift * PERIOD for n, edge in enumerate(edges) if n != skip_gate]
    fbg = pulses([e + 5 * PS for e in gated_at], PERIOD / 2)
    fbdg = pulses([e + PERIOD / 8 + 5 * PS for e in gated_at], PERIOD / 2)
    win = pulses([e - 0.3 * PERIOD for e in edges], PERIOD)
    div_out = pulses([e + 20 * PS for e in edges], 8 * PERIOD)
    state1 = pulses([e + 20 * PS for e in edges], PERIOD)
    return t, tap0, win, fbg, fbdg, div_out, state1


def test_the_count_of_sixteen_passes():
    assert window.check_count(*count_waves(), VDD / 2, settle=0.2e-9) == 3


def test_a_missing_gated_edge_fails():
    with pytest.raises(ValueError):
        window.check_count(*count_waves(skip_gate=1), VDD / 2, settle=0.2e-9)


def test_a_gated_edge_one_cycle_late_fails():
    with pytest.raises(ValueError):
        window.check_count(*count_waves(shift=1), VDD / 2, settle=0.2e-9)


class CollapsingRuns:
    """Ring runs that collapse at the coarse step for the bands given."""

    def __init__(self, collapsing, message="ring.log: doAnalyses: TRAN: Timestep too small; trouble with node"):
        self.collapsing, self.message, self.steps = collapsing, message, []

    def ring_frequency(self, code, vctrl, max_step):
        self.steps.append(max_step)
        if code in self.collapsing and max_step == window.loop.COARSE_STEP:
            raise window.spice.SimulationError(self.message)
        return 4e9 + code * 1e6


def test_a_collapsed_ring_run_goes_again_at_the_fine_step(capsys):
    runs = CollapsingRuns({11})
    assert window.ring_frequency(runs, 11, 0.35) == 4.011e9
    assert runs.steps == [window.loop.COARSE_STEP, window.FINE_STEP]
    assert "Timestep" not in capsys.readouterr().out
    runs = CollapsingRuns({11})
    assert window.ring_frequency(runs, 12, 0.35) == 4.012e9
    assert runs.steps == [window.loop.COARSE_STEP]


def test_a_ring_run_without_an_operating_point_is_not_run_again():
    runs = CollapsingRuns({11}, "ring.log: Error: Transient op failed, timestep too small")
    with pytest.raises(window.spice.SimulationError):
        window.ring_frequency(runs, 11, 0.35)
    assert runs.steps == [window.loop.COARSE_STEP]


class LinearRuns:
    """A ring whose frequency rises by 2 GHz/V with vctrl and falls by 0.1 GHz a band."""

    def __init__(self):
        self.corner = type("Corner", (), {"vdd": 0.7})()
        self.asked = []

    def ring_frequency(self, code, vctrl, max_step):
        self.asked.append((code, vctrl))
        return 5.5e9 - 0.1e9 * code + 2e9 * (vctrl - 0.35)


def test_choose_takes_the_nearest_band_then_the_vctrl_for_the_target():
    runs = LinearRuns()
    code, vctrl = window.choose(runs, 4.0e9, (0.2e-12 / 15, 1 / 5.5e9))
    assert code == 15
    assert 5.5e9 - 0.1e9 * code + 2e9 * (vctrl - 0.35) == pytest.approx(4.0e9, rel=window.TOLERANCE)


def test_choose_fails_where_the_band_needs_vctrl_outside_the_pumps_range():
    runs = LinearRuns()
    runs.ring_frequency = lambda code, vctrl, max_step: 5.5e9 - 0.1e9 * code + 0.05e9 * (vctrl - 0.35)
    with pytest.raises(ValueError, match="band"):
        window.choose(runs, 4.04e9, (0.2e-12 / 15, 1 / 5.5e9))
