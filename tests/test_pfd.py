import concurrent.futures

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


def test_zero_from_one_point_on_the_nominal_slope():
    falling, zero = 0.6, 1.5e-12
    for offset in (-2e-12, 0.0, 3e-12):
        value = falling * (zero - offset)
        assert pfd.zero_from(offset, value, falling) == pytest.approx(zero)
    with pytest.raises(ValueError):
        pfd.zero_from(0.0, 1e-12, 0.0)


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


# PFD section

def test_differential_pwl_edges_and_complement():
    text = pfd.differential_pwl(0.7, [1e-9], 125 * PS)
    values = [float(field) for field in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-9, 1.02e-9, 1.125e-9, 1.145e-9])
    assert levels == [0, 0, 0.7, 0.7, 0]
    inverted = pfd.differential_pwl(0.7, [1e-9], 125 * PS, inverted=True)
    assert [float(field) for field in inverted[4:-1].split()][1::2] == [0.7, 0.7, 0, 0, 0.7]


def test_pair_edges_known_offsets():
    ref = np.array([1.0, 5.0, 9.0]) * 1e-9
    fb = ref + np.array([2.0, -3.0, 0.0]) * PS
    assert pfd.pair_edges(ref, fb, 4e-9) == pytest.approx(np.array([2.0, -3.0, 0.0]) * PS)


def test_pair_edges_rejects_missing_or_far_edges():
    ref = np.array([1.0, 5.0, 9.0]) * 1e-9
    with pytest.raises(ValueError):
        pfd.pair_edges(ref, ref[:2], 4e-9)
    with pytest.raises(ValueError):
        pfd.pair_edges(ref, ref + np.array([0, 1.5e-9, 0]), 4e-9)
    with pytest.raises(ValueError):
        pfd.pair_edges([], [], 4e-9)


def test_cycle_windows():
    windows = pfd.cycle_windows([1e-9, 5e-9], 4e-9)
    assert windows[0] == pytest.approx((0.5e-9, 4.5e-9))
    assert windows[1] == pytest.approx((4.5e-9, 8.5e-9))


def test_pulse_widths_known_pulses():
    t = np.arange(0.0, 8e-9, 0.5 * PS)
    v = np.interp(t, [0, 1e-9, 1.01e-9, 1.033e-9, 1.043e-9, 5e-9, 5.01e-9, 5.015e-9, 5.025e-9, 8e-9],
                  [0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0, 0])
    widths = pfd.pulse_widths(t, v, 0.35, [(0.5e-9, 4.5e-9), (4.5e-9, 7.9e-9)])
    assert widths == pytest.approx(np.array([33.0, 15.0]) * PS, abs=0.05 * PS)


def test_pulse_widths_missing_or_double_pulse():
    t = np.arange(0.0, 4e-9, 0.5 * PS)
    flat = np.zeros_like(t)
    with pytest.raises(ValueError):
        pfd.pulse_widths(t, flat, 0.35, [(0.5e-9, 3.5e-9)])
    double = np.interp(t, [0, 1e-9, 1.01e-9, 1.04e-9, 1.05e-9, 2e-9, 2.01e-9, 2.04e-9, 2.05e-9, 4e-9],
                       [0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0, 0])
    with pytest.raises(ValueError):
        pfd.pulse_widths(t, double, 0.35, [(0.5e-9, 3.5e-9)])


ICP = 100e-6
OFFSETS = np.array([0, 1, -1, 2, -2, 5, -5, 10, -10, 20, -20]) * PS


def test_charge_line_zero_and_slope():
    charges = ICP * (OFFSETS - 1.5 * PS)
    zero, slope = pfd.charge_line(OFFSETS, charges)
    assert zero == pytest.approx(1.5 * PS)
    assert slope == pytest.approx(ICP)
    zero, slope = pfd.charge_line(OFFSETS[::-1], 0.8 * ICP * (OFFSETS[::-1] + 2.0 * PS))
    assert zero == pytest.approx(-2.0 * PS)
    assert slope == pytest.approx(0.8 * ICP)


def test_charge_line_uses_points_near_the_zero():
    # saturating far out, linear within 5 ps of the zero
    charges = ICP * np.clip(OFFSETS - 0.5 * PS, -8 * PS, 8 * PS)
    zero, slope = pfd.charge_line(OFFSETS, charges)
    assert zero == pytest.approx(0.5 * PS)
    assert slope == pytest.approx(ICP)


def test_charge_line_rejects_wrong_sign_and_no_zero():
    with pytest.raises(ValueError):
        pfd.charge_line(OFFSETS, -ICP * OFFSETS)
    with pytest.raises(ValueError):
        pfd.charge_line(OFFSETS, ICP * (OFFSETS + 30 * PS))
    with pytest.raises(ValueError):
        pfd.charge_line(OFFSETS[:2], ICP * OFFSETS[:2])


def test_dead_zone_shows_in_the_gain():
    # no charge within 3 ps of zero
    dead = ICP * np.sign(OFFSETS) * np.maximum(np.abs(OFFSETS) - 3 * PS, 0)
    dead[OFFSETS == 0] = 0
    dead = dead + 1e-19 * OFFSETS / PS
    _, slope = pfd.charge_line(OFFSETS, dead)
    assert pfd.gain_error_pct(slope, ICP) < -10
    _, slope = pfd.charge_line(OFFSETS, ICP * OFFSETS * 1.04 + 1e-19)
    assert abs(pfd.gain_error_pct(slope, ICP)) < 10


def test_gain_error_pct():
    assert pfd.gain_error_pct(110e-6, ICP) == pytest.approx(10.0)
    assert pfd.gain_error_pct(50e-6, ICP) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        pfd.gain_error_pct(1e-4, 0.0)


def test_worst_charge_error_either_order():
    offsets = np.array([-10, -5, 5, 10]) * PS
    charges = ICP * offsets * np.array([1.02, 0.85, 1.05, 1.01])
    assert pfd.worst_charge_error_pct(offsets, charges, 0.0, ICP) == pytest.approx(-15.0)
    assert pfd.worst_charge_error_pct(offsets[::-1], charges[::-1], 0.0, ICP) == pytest.approx(-15.0)
    with pytest.raises(ValueError):
        pfd.worst_charge_error_pct([0.5 * PS], [0.0], 0.0, ICP)


def test_source_band_nearest_four_gigahertz():
    # period grows by 5 ps a band from 125 ps at band 0
    frequencies = {code: 1 / (125e-12 + 5e-12 * code) for code in (0, 16, 31)}
    assert pfd.source_band(frequencies, 4e9) == 25
    assert pfd.source_band(dict(reversed(list(frequencies.items()))), 4e9) == 25
    assert pfd.source_band(frequencies, 20e9) == 0
    assert pfd.source_band(frequencies, 1e9) == 31
    with pytest.raises(ValueError):
        pfd.source_band({16: 4e9}, 4e9)
    with pytest.raises(ValueError):
        pfd.source_band({0: 3e9, 31: 4e9}, 4e9)


def injected_wave(edge, lead, offset, shift, refc_on, gap, period=250 * PS, stop=3e-9, early_move=0.0):
    """Waves of one injected run: the pulse centred lead after the edge, the ring offset
    after the pulse and shifted from then on, refc and the taps placed around the centre."""
    t = np.arange(0.0, stop, 0.25 * PS)
    centre = edge + lead
    width = 30 * PS
    _, pulse = square_pulse(centre - width / 2 - 5 * PS, centre + width / 2 - 5 * PS, stop, 0.25 * PS)
    # the free ring crosses zero at centre + offset
    phase = 2 * np.pi * (t - centre - offset) / period
    ring = np.sin(phase - 2 * np.pi * np.where(t > centre + width, shift, early_move) / period)
    refc = np.sin(2 * np.pi * (t - centre - refc_on) / (4 * period))
    tap_refc = 0.35 + 0.35 * np.sin(2 * np.pi * (t - centre - 20 * PS) / (4 * period))
    tap0 = 0.35 + 0.35 * np.sin(2 * np.pi * (t - centre - 20 * PS - gap) / (4 * period))
    free_edges = np.sort(np.concatenate([centre + offset + np.arange(-40, 40) * period / 2]))
    free_edges = free_edges[(free_edges > 0) & (free_edges < stop)]
    return {"t": t, "ring": ring, "pulse": pulse, "refc": refc, "tap_refc": tap_refc, "tap0": tap0}, free_edges


def test_injected_timing_known_run():
    period, edge = 250 * PS, 1.0e-9
    wave, free = injected_wave(edge, 190 * PS, 2.5 * PS, -1.5 * PS, -4.0 * PS, 0.8 * PS)
    got = pfd.injected_timing(wave, edge, 1 / (16 * period), free, period, 0.35)
    assert got["lead"] == pytest.approx(190 * PS, abs=0.05 * PS)
    assert got["width"] == pytest.approx(30 * PS, abs=0.05 * PS)
    assert got["offset"] == pytest.approx(2.5 * PS, abs=0.05 * PS)
    assert got["shift"] == pytest.approx(-1.5 * PS, abs=0.05 * PS)
    assert got["refc_on"] == pytest.approx(-4.0 * PS, abs=0.05 * PS)
    assert got["gap"] == pytest.approx(0.8 * PS, abs=0.05 * PS)
    assert got["drift"] == pytest.approx(0.0, abs=0.05 * PS)


def test_injected_timing_signs_follow_the_run():
    period, edge = 250 * PS, 1.0e-9
    wave, free = injected_wave(edge, 190 * PS, -2.5 * PS, 1.5 * PS, 4.0 * PS, -0.8 * PS)
    got = pfd.injected_timing(wave, edge, 1 / (16 * period), free, period, 0.35)
    assert got["offset"] == pytest.approx(-2.5 * PS, abs=0.05 * PS)
    assert got["shift"] == pytest.approx(1.5 * PS, abs=0.05 * PS)
    assert got["refc_on"] == pytest.approx(4.0 * PS, abs=0.05 * PS)
    assert got["gap"] == pytest.approx(-0.8 * PS, abs=0.05 * PS)


def test_injected_timing_reads_the_drift_before_the_edge():
    period, edge = 250 * PS, 1.0e-9
    wave, free = injected_wave(edge, 190 * PS, 2.5 * PS, -1.5 * PS, -4.0 * PS, 0.8 * PS, early_move=0.3 * PS)
    got = pfd.injected_timing(wave, edge, 1 / (16 * period), free, period, 0.35)
    assert got["drift"] == pytest.approx(0.3 * PS, abs=0.05 * PS)


def test_injected_timing_without_a_pulse_fails():
    period, edge = 250 * PS, 1.0e-9
    wave, free = injected_wave(edge, 190 * PS, 2.5 * PS, -1.5 * PS, -4.0 * PS, 0.8 * PS)
    wave["pulse"] = np.zeros_like(wave["t"])
    with pytest.raises(ValueError):
        pfd.injected_timing(wave, edge, 1 / (16 * period), free, period, 0.35)


class FakeCorner:
    vdd = 0.7


def fake_runs(leads, target):
    """A run function whose pulse lead is taken in turn from leads, with the edges it was given."""
    edges, names = [], []

    def run(corner, name, code, inject, edge, fref, stop):
        assert inject
        lead = leads[len(edges)]
        edges.append(edge)
        names.append(name)
        return injected_wave(edge, lead, target - edge - lead, 0.0, 0.0, 0.0)[0]

    return run, edges, names


@pytest.mark.parametrize("track, second", [(True, 2.0e-9 + 6 * PS - 180 * PS), (False, 2.0e-9 + 6 * PS - 190 * PS)])
def test_injection_runs_place_the_edges_from_the_lead(track, second):
    run, edges, names = fake_runs([180 * PS, 185 * PS], 2.0e-9)
    period = 250 * PS
    free = 2.0e-9 + np.arange(-12, 9) * period / 2
    runs = pfd.injection_runs(FakeCorner(), "inject_b16", 16, 2.0e-9, 190 * PS, 1 / (16 * period), 3e-9,
                              free, period, track_lead=track, run=run)
    assert names == ["inject_b16_0", "inject_b16_1"]
    assert edges[0] == pytest.approx(2.0e-9 - 6 * PS - 190 * PS)
    assert edges[1] == pytest.approx(second)
    assert [item["lead"] for item in runs] == [pytest.approx(180 * PS, abs=0.05 * PS),
                                               pytest.approx(185 * PS, abs=0.05 * PS)]


class BandModel:
    """A free ring, the move every reference edge gives it, and an injection whose lasting
    shift bends with the offset: shift = delta - beta * x + bend * x**2."""

    period = 320 * PS
    phase = 37 * PS
    lead = 190 * PS
    refc_lead = 192 * PS
    width = 40 * PS
    delta, beta, bend = -0.15 * PS, 0.6, 0.004 / PS
    # the move builds up over two periods after the edge and then fades
    kick, kick_rise, kick_fade = -0.4 * PS, 640 * PS, 4e-9

    def __init__(self):
        self.names = []
        self.offsets = []
        self.stops = {}

    def shift(self, x):
        return self.delta - self.beta * x + self.bend * x ** 2

    def null(self):
        a, b, c = self.bend, -self.beta, self.delta
        return (-b - np.sqrt(b * b - 4 * a * c)) / (2 * a)

    def move(self, t, edge):
        after = np.clip((t - edge) / self.kick_rise, 0.0, 1.0)
        return self.kick * after * np.exp(-np.clip(t - edge - self.kick_rise, 0.0, None) / self.kick_fade)

    def simulate(self, corner, name, code, inject, ref_edge, fref, stop, run_deck=None, lead_in=None):
        self.names.append(name)
        self.stops[name] = stop
        t = np.arange(0.0, stop, 0.5 * PS)
        delay = self.move(t, ref_edge)
        centre = ref_edge + self.lead
        if inject:
            rises = self.phase + np.arange(0, 40) * self.period / 2
            rises = rises + self.move(rises, ref_edge)
            x = rises[np.argmin(np.abs(rises - centre))] - centre
            self.offsets.append(x)
            delay = delay + np.where(t > centre + self.width, self.shift(x), 0.0)
        ring = np.sin(2 * np.pi * (t - self.phase - delay) / self.period)
        tap0 = 0.35 + 0.35 * np.sin(2 * np.pi * (t - self.phase - 20 * PS - delay) / self.period)
        slow = 4 * self.period

        def at(time, low=-1.0, high=1.0):
            return (low + high) / 2 + (high - low) / 2 * np.sin(2 * np.pi * (t - time) / slow)

        _, pulse = square_pulse(centre - self.width / 2 - 5 * PS, centre + self.width / 2 - 5 * PS, stop, 0.5 * PS)
        if not inject:
            pulse = np.zeros_like(t)
        return {"t": t, "ring": ring, "pulse": pulse, "refc": at(ref_edge + self.refc_lead),
                "refd": at(ref_edge + self.refc_lead + 45 * PS), "tap0": tap0,
                "tap_refc": at(ref_edge + self.refc_lead + 20 * PS, 0.0, 0.7)}


def test_measure_band_reads_the_null_of_a_bent_shift(monkeypatch):
    model = BandModel()
    monkeypatch.setattr(pfd, "simulate", model.simulate)
    figures = pfd.measure_band(FakeCorner(), 16)
    assert model.names == ["free_b16", "free_b16_placed", "inject_b16_0", "inject_b16_1", "null_b16_0"]
    assert figures["f_ring_ghz_b16"] == pytest.approx(1 / model.period / 1e9, rel=1e-3)
    assert figures["beta_b16"] == pytest.approx(model.beta, abs=0.01)
    # The line through the two runs misses the null by about 0.2 ps.
    offsets = np.array(model.offsets[:2])
    assert offsets / PS == pytest.approx([8.0, -6.0], abs=0.2)
    slope, intercept = np.polyfit(offsets, model.shift(offsets), 1)
    assert figures["x_null_line_ps_b16"] == pytest.approx(-intercept / slope / PS, abs=0.02)
    assert abs(figures["x_null_line_ps_b16"] - model.null() / PS) > 0.15
    assert figures["x_null_ps_b16"] == pytest.approx(model.null() / PS, abs=0.02)


def test_free_ring_runs_half_a_period_past_the_injected_runs(monkeypatch):
    model = BandModel()
    monkeypatch.setattr(pfd, "simulate", model.simulate)
    pfd.measure_band(FakeCorner(), 16)
    injected = max(stop for name, stop in model.stops.items() if not name.startswith("free"))
    assert model.stops["free_b16_placed"] == pytest.approx(injected + model.period / 2, rel=1e-3)


def test_a_pfd_deck_without_an_operating_point_runs_again_under_the_second_shunt(monkeypatch, capsys):
    decks = []

    def run(corner, name, text):
        decks.append(text)
        if len(decks) == 1:
            raise pfd.spice.SimulationError("pfd.log: Error: Transient op failed, timestep too small")
        return "done", 1.0

    monkeypatch.setattr(pfd.spice, "run", run)
    deck = f"* deck\n{pfd.spice.SOLVER_OPTIONS}\n.tran 1e-12 1e-9\n"
    assert pfd.run_pfd_deck(None, "pfd", deck) == ("done", 1.0)
    assert decks[1].splitlines()[1] == pfd.PFD_SOLVER_AGAIN != pfd.spice.SOLVER_OPTIONS
    assert capsys.readouterr().out.startswith("note: pfd: ")


def test_a_pfd_deck_that_fails_otherwise_is_not_run_again(monkeypatch):
    decks = []

    def run(corner, name, text):
        decks.append(text)
        raise pfd.spice.SimulationError("pfd.log: Error: timestep too small")

    monkeypatch.setattr(pfd.spice, "run", run)
    with pytest.raises(pfd.spice.SimulationError):
        pfd.run_pfd_deck(None, "pfd", f"* deck\n{pfd.spice.SOLVER_OPTIONS}\n")
    assert len(decks) == 1


def test_a_pfd_deck_without_the_shunt_line_fails(monkeypatch):
    def run(corner, name, text):
        raise pfd.spice.SimulationError("pfd.log: Error: Transient op failed")

    monkeypatch.setattr(pfd.spice, "run", run)
    with pytest.raises(ValueError):
        pfd.run_pfd_deck(None, "pfd", "* deck\n.options noopiter\n")


def test_target_tag():
    assert pfd.target_tag(3.2e9) == "3g2"
    assert pfd.target_tag(4.0e9) == "4g0"
    assert pfd.target_tag(4.8e9) == "4g8"
    with pytest.raises(ValueError):
        pfd.target_tag(4.05e9)


def test_plan_bands_from_anchor_parabola():
    # period grows by 20 ps a band from 150 ps at band 0
    frequencies = {code: 1 / (150e-12 + 20e-12 * code) for code in (4, 16, 30)}
    bands = pfd.plan_bands(frequencies)
    assert bands == {"3g2": 8, "4g0": 5, "4g8": 3}
    assert pfd.plan_bands(dict(reversed(list(frequencies.items())))) == bands
    # a line so steep that two targets land on one band
    with pytest.raises(ValueError):
        pfd.plan_bands({code: 1 / (150e-12 + 200e-12 * code) for code in (4, 16, 30)})


def test_nearest_band_follows_the_curvature():
    # period 134 ps + 10.2 ps a band + 0.07 ps a band squared: 3.2 GHz lies at band 16.1
    def period(code):
        return 134e-12 + 10.2e-12 * code + 0.07e-12 * code ** 2
    frequencies = {code: 1 / period(code) for code in (4, 16, 30)}
    expected = int(np.argmin([abs(1 / period(code) - 3.2e9) for code in range(32)]))
    assert pfd.nearest_band(frequencies, 3.2e9) == expected == 16
    with pytest.raises(ValueError):
        pfd.nearest_band({4: 5e9, 30: 3e9}, 4e9)
    with pytest.raises(ValueError):
        pfd.nearest_band({4: 3e9, 16: 4e9, 30: 5e9}, 4e9)


def test_renamed_moves_band_to_target():
    figures = pfd.renamed({"beta_b12": 0.4, "x_null_ps_b12": -0.3}, 12, "4g0")
    assert figures == {"beta_4g0": 0.4, "x_null_ps_4g0": -0.3}
    with pytest.raises(ValueError):
        pfd.renamed({"beta_b1": 0.4}, 12, "4g0")


def test_reference_pwl_primes_then_measures():
    text = pfd.reference_pwl(0.7, 1.9e-9, 4e-9, 0.35e-9)
    values = [float(field) for field in text[len("pwl("):-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    rises = [times[k - 1] for k in range(1, len(levels)) if levels[k] > levels[k - 1]]
    falls = [times[k - 1] for k in range(1, len(levels)) if levels[k] < levels[k - 1]]
    assert rises == pytest.approx([pfd.PRIME_RISE, 1.9e-9])
    assert falls == pytest.approx([0.35e-9, 1.9e-9 + 2e-9])
    with pytest.raises(ValueError):
        pfd.reference_pwl(0.7, 0.3e-9, 4e-9, 0.35e-9)


def test_deck_enables_injection_after_the_priming_edge():
    class FakeCorner:
        name, vdd = "tt", 0.7

        def preamble(self, title, parents=()):
            return title + "\n"

    text = pfd.deck(FakeCorner(), 10, True, 1.8e-9, 250e6, 2.5e-9)
    enable = [line for line in text.splitlines() if line.startswith("vinj ")][0]
    times = [float(field) for field in enable.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert pfd.PRIME_FALL + pfd.REF_EDGE < times[1] < 1.8e-9
    off = pfd.deck(FakeCorner(), 10, False, 1.8e-9, 250e6, 2.5e-9)
    assert [line for line in off.splitlines() if line.startswith("vinj ")][0].split()[-1] == "0"
    with pytest.raises(ValueError):
        pfd.deck(FakeCorner(), 10, True, 0.5e-9, 250e6, 2.5e-9)


def test_deck_without_priming_keeps_the_single_edge():
    class FakeCorner:
        name, vdd = "tt", 0.7

        def preamble(self, title, parents=()):
            return title + "\n"

    text = pfd.deck(FakeCorner(), 10, True, 0.25e-9, 250e6, 0.65e-9, prime=False)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("vinj ")][0].split()[-1] == "0.7"
    assert [line for line in lines if line.startswith("vref ")][0].split()[3].startswith("pulse(0")


def test_short_offset_plan_fits_the_charge_line():
    plan = np.array(pfd.PFD_SHORT_OFFSETS[pfd.PFD_SETTLE:], dtype=float) * PS
    assert list(pfd.PFD_SHORT_OFFSETS).count(0) - pfd.PFD_SHORT_OFFSETS[:pfd.PFD_SETTLE].count(0) >= 2
    charges = 100e-6 * (plan - 0.5 * PS)
    zero, slope = pfd.charge_line(plan, charges)
    assert zero == pytest.approx(0.5 * PS)
    assert slope == pytest.approx(100e-6)


def test_peak_after_ignores_earlier_samples():
    t, v = square_pulse(300 * PS, 331.25 * PS, vdd=0.64)
    v = v + np.where((t > 50 * PS) & (t < 100 * PS), 0.9, 0.0)
    assert pfd.peak_after(t, v, 200 * PS) == pytest.approx(0.64)
    assert pfd.peak_after(t, v, 0.0) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        pfd.peak_after(t, v, 2e-9)


def test_refine_band_steps_to_the_nearer_neighbour():
    def frequency(code):
        return 1 / (150e-12 + 20e-12 * code)

    # 4.0 GHz lies at band 5 exactly; a start either side walks there
    assert pfd.refine_band(frequency, 3, 4.0e9) == 5
    assert pfd.refine_band(frequency, 8, 4.0e9) == 5
    assert pfd.refine_band(frequency, 5, 4.0e9) == 5
    # the ends of the bank
    assert pfd.refine_band(frequency, 2, 20e9) == 0
    assert pfd.refine_band(frequency, 29, 1e9) == 31


def test_plan_bands_refines_a_missed_pick():
    def frequency(code):
        return 1 / (150e-12 + 20e-12 * code + 1.5e-12 * max(0, 8 - code) ** 2)

    anchors = {code: frequency(code) for code in (4, 16, 30)}
    refined = pfd.plan_bands(anchors, frequency=frequency)
    for tag, target in (("3g2", 3.2e9), ("4g0", 4.0e9), ("4g8", 4.8e9)):
        best = min(range(32), key=lambda code: abs(frequency(code) - target))
        assert refined[tag] == best


def test_bands_for_runs_only_the_neighbours_it_needs(monkeypatch):
    def frequency(code):
        return 1 / (150e-12 + 20e-12 * code + 1.5e-12 * max(0, 8 - code) ** 2)

    runs = []

    def anchor_frequency(corner, code, run_deck):
        assert run_deck is pfd.spice.run
        runs.append(code)
        return frequency(code)

    monkeypatch.setattr(pfd, "anchor_frequency", anchor_frequency)
    frequencies = {code: frequency(code) for code in pfd.ANCHORS}
    bands = pfd.bands_for(FakeCorner(), frequencies)
    assert bands == pfd.plan_bands({code: frequency(code) for code in pfd.ANCHORS}, frequency=frequency)
    assert runs and not set(runs) & set(pfd.ANCHORS)
    assert set(runs) <= set(frequencies)


def test_an_anchor_run_that_collapses_goes_again_at_the_band_step(monkeypatch, capsys):
    steps = []
    period = 250 * PS

    def simulate(corner, name, code, inject, ref_edge, fref, stop, step, run_deck=None):
        steps.append(step)
        if len(steps) == 1:
            raise pfd.spice.SimulationError("anchor_b29.log: doAnalyses: TRAN: Timestep too small; "
                                            "trouble with node \"xbias.enb\"")
        t = np.arange(0.0, 3e-9, 0.25 * PS)
        return {"t": t, "ring": np.sin(2 * np.pi * t / period)}

    monkeypatch.setattr(pfd, "simulate", simulate)
    frequency = pfd.anchor_frequency(FakeCorner(), 29)
    assert steps == [pfd.ANCHOR_STEP, pfd.STEP]
    assert frequency == pytest.approx(1 / period, rel=1e-3)
    assert capsys.readouterr().out.startswith("note: anchor_b29: the step collapsed")


def test_an_anchor_run_without_an_operating_point_is_not_run_again(monkeypatch):
    steps = []

    def simulate(corner, name, code, inject, ref_edge, fref, stop, step, run_deck=None):
        steps.append(step)
        raise pfd.spice.SimulationError("anchor_b29.log: Error: Transient op failed, timestep too small")

    monkeypatch.setattr(pfd, "simulate", simulate)
    with pytest.raises(pfd.spice.SimulationError):
        pfd.anchor_frequency(FakeCorner(), 29)
    assert steps == [pfd.ANCHOR_STEP]


def test_bands_side_by_side_match_bands_for(monkeypatch):
    def frequency(code):
        return 1 / (150e-12 + 20e-12 * code + 1.5e-12 * max(0, 8 - code) ** 2)

    runs = []

    def anchor_frequency(corner, code, run_deck=None):
        runs.append(code)
        return frequency(code)

    monkeypatch.setattr(pfd, "anchor_frequency", anchor_frequency)
    monkeypatch.setattr(pfd, "worker_corner", lambda corner, name: None)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        bands = pfd.bands_side_by_side(FakeCorner(), pool, None)
    assert bands == pfd.plan_bands({code: frequency(code) for code in pfd.ANCHORS}, frequency=frequency)
    assert sorted(runs) == sorted(set(runs))
    assert set(pfd.ANCHORS) <= set(runs)


def test_band_solver_goes_to_source_stepping_after_gmin_fails(monkeypatch, capsys):
    decks = []
    logs = ["Warning: True gmin stepping failed\nNote: Source stepping completed\n",
            "Note: Source stepping completed\n",
            "Transient solution failed -\nNo. of Data Rows : 0\n",
            "Warning: True gmin stepping failed\nNote: Source stepping completed\n"]

    def run(corner, name, text):
        decks.append(text)
        pfd.spice.check_log(logs[len(decks) - 1] + pfd.spice.DONE_MARK + "\n", 0, name)
        return logs[len(decks) - 1], 1.0

    monkeypatch.setattr(pfd.spice, "run", run)
    solver = pfd.BandSolver()
    text = f"* deck\n{pfd.INJECTOR_SOLVER}\n.end\n"
    solver(None, "first", text)
    assert decks == [text] and solver.source_only
    solver(None, "second", text)
    assert "gminsteps=0" in decks[1]
    solver(None, "third", text)
    assert "gminsteps=0" in decks[2] and decks[3] == text
    assert "third: source stepping alone found no operating point" in capsys.readouterr().out


def test_measure_band_without_the_null_run_keeps_beta(monkeypatch):
    model = BandModel()
    monkeypatch.setattr(pfd, "simulate", model.simulate)
    figures = pfd.measure_band(FakeCorner(), 16, null=False)
    assert model.names == ["free_b16", "free_b16_placed", "inject_b16_0", "inject_b16_1"]
    assert figures["beta_b16"] == pytest.approx(model.beta, abs=0.01)
    assert "x_null_ps_b16" not in figures and "null_gap_ps_b16" not in figures
    whole = pfd.measure_band(FakeCorner(), 16)
    assert [name for name in whole if name in figures] == list(figures)
    assert {name: whole[name] for name in figures} == figures


def test_measure_band_lead_in_runs_the_band_again_at_the_fine_step_after_a_collapse(monkeypatch):
    calls = []

    def measure_band(corner, code, run_deck, lead_in=None, free_stop=None, null=True):
        calls.append((lead_in, free_stop, null))
        if lead_in is not None:
            raise pfd.spice.SimulationError("free_b13.log: Error: Timestep too small")
        return {"beta_b13": 0.5}

    monkeypatch.setattr(pfd, "measure_band", measure_band)
    assert pfd.measure_band_lead_in(None, 13, None, null=False) == {"beta_b13": 0.5}
    assert calls == [(pfd.LEAD_IN, pfd.FREE_RUN_STOP, False), (None, pfd.FREE_RUN_STOP, False)]


class FolderCorner:
    def __init__(self, folder):
        self.folder = str(folder)

    def path(self, name):
        return f"{self.folder}/{name}"


ANCHOR_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
xinj.q1                               0.262284
vsup#branch                        -0.00152407

"""


def test_band_decks_start_from_their_anchors_operating_point(tmp_path, monkeypatch, capsys):
    (tmp_path / "anchor_b9.log").write_text(ANCHOR_LOG)
    decks, fallbacks = [], []

    def run(corner, name, text):
        decks.append(text)
        if name == "stuck":
            raise pfd.spice.SimulationError("stuck.log: Error: Transient op failed, timestep too small")
        return "done", 1.0

    monkeypatch.setattr(pfd.spice, "run", run)
    run_deck = pfd.from_anchor(FolderCorner(tmp_path), 9, lambda corner, name, text: fallbacks.append(text) or "own")
    text = f"* deck\n{pfd.INJECTOR_SOLVER}\n.end\n"
    assert run_deck(None, "free_b9", text) == ("done", 1.0)
    assert decks[0].splitlines()[1:3] == [".options rshunt=1e9", ".nodeset v(xinj.q1)=0.262284"]
    assert fallbacks == []
    assert run_deck(None, "stuck", text) == "own" and fallbacks == [text]
    assert "note: stuck: no operating point from the nodeset" in capsys.readouterr().out


def test_a_band_deck_that_collapses_from_the_nodeset_goes_to_its_own_search(tmp_path, monkeypatch, capsys):
    (tmp_path / "anchor_b9.log").write_text(ANCHOR_LOG)

    def run(corner, name, text):
        raise pfd.spice.SimulationError("free_b9.log: doAnalyses: TRAN:  Timestep too small; time = 4.0675e-10")

    monkeypatch.setattr(pfd.spice, "run", run)
    fallbacks = []
    run_deck = pfd.from_anchor(FolderCorner(tmp_path), 9, lambda corner, name, text: fallbacks.append(text) or "own")
    text = f"* deck\n{pfd.INJECTOR_SOLVER}\n.end\n"
    assert run_deck(None, "free_b9", text) == "own" and fallbacks == [text]
    out = capsys.readouterr().out
    assert out.startswith("note: free_b9: the step collapsed after the operating point from the nodeset")
    assert "Timestep" not in out


def test_a_band_deck_failing_otherwise_from_the_nodeset_fails(tmp_path, monkeypatch):
    (tmp_path / "anchor_b9.log").write_text(ANCHOR_LOG)

    def run(corner, name, text):
        raise pfd.spice.SimulationError("free_b9.log: Error: no such vector v(ph0)")

    monkeypatch.setattr(pfd.spice, "run", run)
    run_deck = pfd.from_anchor(FolderCorner(tmp_path), 9, lambda corner, name, text: "own")
    with pytest.raises(pfd.spice.SimulationError):
        run_deck(None, "free_b9", f"* deck\n{pfd.INJECTOR_SOLVER}\n.end\n")


def test_a_band_without_its_anchor_log_fails(tmp_path):
    with pytest.raises(pfd.spice.SimulationError, match="no log"):
        pfd.from_anchor(FolderCorner(tmp_path), 9, None)


def test_the_start_run_is_the_middle_anchor_stopped_at_once(tmp_path, monkeypatch):
    runs = []

    def simulate(corner, name, code, inject, ref_edge, fref, stop, step, run_deck):
        runs.append((name, code, inject, stop, step, run_deck))
        (tmp_path / f"{name}.log").write_text(ANCHOR_LOG)

    monkeypatch.setattr(pfd, "simulate", simulate)
    solver = pfd.BandSolver()
    assert pfd.operating_start(FolderCorner(tmp_path), solver) == {"xinj.q1": 0.262284}
    assert runs == [("start", 16, False, pfd.START_STOP, pfd.ANCHOR_STEP, solver)]
    assert pfd.START_STOP < pfd.RING_RELEASE


class DeckCorner(FolderCorner):
    vdd = 0.7
    name = "tt"

    def preamble(self, title, parents=()):
        return f"{title}\n.include header.spice\n"


REFC_DECK = dict(code=16, inject=False, ref_edge=0.8e-9, fref=1e8, stop=1.05e-9, step=2e-12)
INJECTED_DECK = dict(code=16, inject=True, ref_edge=0.93e-9, fref=2.5e8, stop=1.77e-9, step=2e-12)


def test_a_refc_run_and_an_injected_run_share_their_start_up_to_inj_en(tmp_path):
    corner = DeckCorner(tmp_path)
    refc, injected = pfd.deck(corner, **REFC_DECK), pfd.deck(corner, **INJECTED_DECK)
    enable = pfd.PRIME_FALL + pfd.ENABLE_AFTER
    assert pfd.shared_until(refc, injected) == pytest.approx(enable, rel=1e-9)
    assert pfd.shared_until(injected, refc) == pytest.approx(enable, rel=1e-9)
    assert pfd.shared_until(refc, refc) == float("inf")
    assert pfd.step_cap(refc) == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        pfd.step_cap("* no transient\n.end\n")


def test_decks_at_other_bands_or_steps_share_nothing(tmp_path):
    corner = DeckCorner(tmp_path)
    refc = pfd.deck(corner, **REFC_DECK)
    assert pfd.shared_until(refc, pfd.deck(corner, **dict(REFC_DECK, code=17))) == 0.0
    assert pfd.shared_until(refc, pfd.deck(corner, **dict(REFC_DECK, step=1e-12))) == 0.0
    assert pfd.shared_until(refc, pfd.deck(corner, **dict(REFC_DECK, stop=0.1e-9))) == 0.0


def test_source_waves_agree_until_one_leaves_the_common_level():
    held = [(0.0, 0.0), (1e-9, 0.0), (3e-9, 0.0)]
    assert pfd.waves_agree_until(held, [(0.0, 0.0), (2e-9, 0.0), (2.1e-9, 0.7)]) == pytest.approx(1e-9)
    assert pfd.waves_agree_until(held, [(0.0, 0.7)]) == 0.0
    assert pfd.waves_agree_until(held[:2] + [(2e-9, 0.7)], held) == pytest.approx(1e-9)
    assert pfd.waves_agree_until(held[:2] + [(2e-9, 0.0)], held) == pytest.approx(2e-9)
    assert pfd.waves_agree_until([(0.0, 0.0)], held[:2] + [(1.5e-9, 0.7)]) == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        pfd.wave_points("pwl(0 0 1e-9)")


STEP_COLLAPSE = 'refc.log: doAnalyses: TRAN:  Timestep too small; time = 2.73e-10, timestep = 2.5e-24: trouble with node "xbias.enb"'


def test_the_collapse_time_comes_from_ngspices_message():
    assert pfd.collapse_time(pfd.spice.SimulationError(STEP_COLLAPSE)) == pytest.approx(2.73e-10)
    assert pfd.collapse_time(pfd.spice.SimulationError("refc.log: Error: Transient op failed")) is None
    with pytest.raises(ValueError):
        pfd.collapse_time(pfd.spice.SimulationError("refc.log: Timestep too small; trouble with node"))


def test_a_deck_that_repeats_an_earlier_collapse_is_not_run(tmp_path, capsys):
    corner = DeckCorner(tmp_path)
    ran = []

    def run(corner, name, text):
        ran.append(name)
        raise pfd.spice.SimulationError(STEP_COLLAPSE)

    collapses = pfd.KnownCollapses(run)
    for name, deck in (("refc", REFC_DECK), ("inject_0", INJECTED_DECK)):
        with pytest.raises(pfd.spice.SimulationError) as caught:
            collapses(corner, name, pfd.deck(corner, **deck))
        assert pfd.collapsed(caught.value) and pfd.collapse_time(caught.value) == pytest.approx(2.73e-10)
    assert ran == ["refc"]
    assert f"note: {tmp_path.name}/inject_0: not run at this step" in capsys.readouterr().out

    # a collapse too near the first difference proves nothing, and another band shares nothing
    late = pfd.KnownCollapses(run)
    late.collapses.append(({"name": "refc", "text": pfd.deck(corner, **REFC_DECK)}, 0.53e-9, STEP_COLLAPSE))
    for deck in (INJECTED_DECK, dict(INJECTED_DECK, code=17)):
        with pytest.raises(pfd.spice.SimulationError):
            late(corner, "inject_0", pfd.deck(corner, **deck))
    assert ran == ["refc", "inject_0", "inject_0"]


def test_a_band_whose_anchor_went_to_the_finer_step_skips_the_lead_in(tmp_path, monkeypatch):
    for code, step in ((17, pfd.STEP), (26, pfd.ANCHOR_STEP)):
        (tmp_path / f"b{code}").mkdir()
        (tmp_path / f"b{code}" / f"anchor_b{code}.sp").write_text(
            f"* anchor\n.tran {step:.3e} 2.0000e-09 0 {step:.3e}\n.end\n")
    assert pfd.anchor_collapsed(FolderCorner(tmp_path / "b17"), 17)
    assert not pfd.anchor_collapsed(FolderCorner(tmp_path / "b26"), 26)
    with pytest.raises(pfd.spice.SimulationError, match="no anchor deck"):
        pfd.anchor_collapsed(FolderCorner(tmp_path), 11)

    calls = []
    monkeypatch.setattr(pfd, "worker_corner", lambda corner, name: FolderCorner(tmp_path / name))
    monkeypatch.setattr(pfd, "from_anchor", lambda band, code, run_deck: "from the anchor")
    monkeypatch.setattr(pfd, "pulse_peak", lambda band, code: 0.5)
    monkeypatch.setattr(pfd, "measure_band", lambda band, code, run, free_stop: calls.append(("1 ps", code)) or {})
    monkeypatch.setattr(pfd, "measure_band_lead_in", lambda band, code, run: calls.append(("lead-in", code)) or {})
    assert pfd.band_figures(None, 17, None) == {"pulse_peak_mv_b17": 500.0}
    pfd.band_figures(None, 26, None)
    assert calls == [("1 ps", 17), ("lead-in", 26)]
