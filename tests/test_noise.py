import math
import types

import numpy as np
import pytest

import noise
import test_phases

PERIOD = 250e-12
FREF = 250e6


# integration

def test_flat_phase_noise_known_jitter():
    f = noise.offset_grid()
    flat = np.full_like(f, 2 * 10 ** (-100 / 10))
    expected = math.sqrt(2 * 1e-10 * (125e6 - 10e3)) / (2 * math.pi * 4e9)
    assert noise.jitter_seconds(f, flat, 4e9) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(6.29e-12, abs=0.01e-12)


def test_integration_exact_for_power_laws():
    f = np.logspace(4, 8, 9)
    assert noise.integrate(f, 1e-4 / f ** 2) == pytest.approx(1e-4 * (1 / 1e4 - 1 / 1e8), rel=1e-9, abs=0)
    assert noise.integrate(f, 3e-6 / f) == pytest.approx(3e-6 * math.log(1e4), rel=1e-9)


def test_integration_rejects_bad_input():
    with pytest.raises(ValueError):
        noise.integrate([1e4, 1e3], [1.0, 1.0])
    with pytest.raises(ValueError):
        noise.integrate([1e3, 1e4], [1.0, -1.0])


def test_dbc_is_half_the_one_sided_density():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


# impulse sensitivity from edge times

def true_isf(x):
    return 2e13 * np.sin(2 * np.pi * x) + 3e12 * np.cos(4 * np.pi * x) - 2e12


def synthetic_edges(times, signs, charge, stop):
    """Edge lists of a ring whose kicks follow true_isf, kicked with signs * charge."""
    steps = true_isf((times / PERIOD) % 1) * signs * charge
    lists = []
    for node in range(4):
        for offset in (0.0, 0.5):
            ideal = np.arange(0, stop, PERIOD) + (node / 8 + offset) * PERIOD
            # phase from the kicks before each edge, a positive phase moving the edge earlier
            phase = np.array([steps[times < edge].sum() for edge in ideal])
            lists.append(ideal - phase / (2 * np.pi) * PERIOD)
    return lists


def test_isf_recovered_from_synthetic_edges():
    kicks = 24
    times = 1e-9 + np.arange(kicks) * (2 * PERIOD + PERIOD / kicks) + 0.3 * PERIOD
    signs = (-1.0) ** np.arange(kicks)
    stop = times[-1] + 3 * PERIOD
    first = synthetic_edges(times, signs, 1e-15, stop)
    second = synthetic_edges(times, -signs, 1e-15, stop)
    phases, isf, period, spread = noise.isf_from_edges(first, second, times, signs, 1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert spread < 1e-6
    np.testing.assert_allclose(phases, (times / PERIOD) % 1, atol=1e-9)
    np.testing.assert_allclose(isf, true_isf(phases), rtol=1e-6, atol=1e6)


def test_isf_rejects_kicks_too_close():
    times = 1e-9 + np.arange(4) * PERIOD
    signs = (-1.0) ** np.arange(4)
    edges = synthetic_edges(times, signs, 1e-15, 3e-9)
    with pytest.raises(ValueError):
        noise.isf_from_edges(edges, edges, times, signs, 1e-15)


def test_pairing_rejects_runs_far_apart():
    first = [np.arange(10) * PERIOD]
    second = [np.arange(10) * PERIOD + 0.4 * PERIOD]
    with pytest.raises(ValueError):
        noise.pair_runs(first, second, 0.0, PERIOD)


def test_cycle_mean_of_a_sine_squared():
    x = (np.arange(32) + 0.5) / 32
    assert noise.cycle_mean(x, np.sin(2 * np.pi * x) ** 2) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(ValueError):
        noise.cycle_mean([0.1, 1.2], [1.0, 2.0])


# white and flicker parts

def test_white_flicker_fit_known_parts():
    f = np.logspace(4, 8, 9)
    white, flicker = noise.white_flicker(f, 1e-22 + 5e-16 / f)
    assert white == pytest.approx(1e-22, rel=1e-6, abs=0)
    assert flicker == pytest.approx(5e-16, rel=1e-6, abs=0)
    assert noise.fit_error(f, 1e-22 + 5e-16 / f, white, flicker) < 1e-6


def test_white_flicker_fit_without_flicker():
    f = np.logspace(4, 8, 9)
    white, flicker = noise.white_flicker(f, np.full_like(f, 3e-23))
    assert white == pytest.approx(3e-23, rel=1e-9, abs=0)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_ring_rates_from_node_samples():
    x = (np.arange(16) + 0.5) / 16
    isf = np.where(x < 0.5, 1e13, -1e13)
    white = np.full_like(x, 2e-22)
    flicker = np.where(x < 0.5, 4e-16, 0.0)
    rate_white, rate_flicker = noise.ring_rates(x, isf, white, flicker)
    assert rate_white == pytest.approx(8 * 1e26 * 2e-22)
    assert rate_flicker == pytest.approx(8 * (0.5 * 1e13 * 2e-8) ** 2)


# injection and tracking

def test_injection_highpass_on_a_flat_spectrum():
    beta = 0.02
    knee = beta * FREF / (2 * math.pi * (1 - beta / 2))
    assert noise.injection_highpass(knee, beta, FREF) == pytest.approx(0.5, rel=0.01)
    assert noise.injection_highpass(knee / 10, beta, FREF) == pytest.approx(0.01 / 1.01, rel=0.01)
    assert noise.injection_highpass(FREF / 4, beta, FREF) == pytest.approx(1.0, abs=0.03)


def test_injection_resets_a_random_walk():
    # With beta = 1 every pulse resets the phase. For white frequency noise,
    # S = a / f^2, the folded sum has the closed form 2 a (1 - sinc(2 f / fref)) / f^2,
    # whose integral over all offsets is the reset walk's mean variance a pi^2 / fref.
    a = 1e5 / (2 * math.pi) ** 2

    def free(f):
        return a / f ** 2

    f = np.array([1e4, 1e6, 3e7, 1e8, FREF / 2])
    expected = 2 * a * (1 - np.sinc(2 * f / FREF)) / f ** 2
    np.testing.assert_allclose(noise.injected_output(f, free, 1.0, FREF), expected, rtol=2e-3)


def test_correction_follows_the_pulses_at_low_offsets():
    assert abs(noise.correction(1e3, 0.5, FREF)) == pytest.approx(1.0, rel=1e-4)
    assert abs(noise.sampled_error(1e3, 0.5, FREF)) == pytest.approx(2 * math.pi * 1e3 / FREF / 0.5, rel=1e-3)


def test_injected_output_of_white_frequency_noise_is_flat_at_low_offsets():
    def free(f):
        return 1e5 / (2 * np.pi * f) ** 2

    low = noise.injected_output(np.array([1e4, 1e5]), free, 0.5, FREF)
    assert low[0] == pytest.approx(low[1], rel=0.01)


def test_tracking_loop_first_order_with_injection():
    icp, kvco, r, c1, c2, beta = 100e-6, 3.5e9, 1350.0, 95e-12, 6e-12, 0.5
    tau = beta * 16 * FREF * (c1 + c2) / (kvco * icp)
    f = 1e3
    gain = noise.tracking_gain(f, icp, kvco, r, c1, c2, beta, FREF)
    assert abs(gain) == pytest.approx(1 / (2 * math.pi * f * tau), rel=0.01)


def test_held_sequence_keeps_its_variance():
    f = np.logspace(0, 12, 4000)
    assert noise.integrate(f, noise.held_sequence(f, 1e-4, FREF)) == pytest.approx(1e-4, rel=0.01)


def test_shares_in_percent():
    assert noise.shares({"ring": 3.0, "pump": 1.0}) == {"ring": 75.0, "pump": 25.0}
    with pytest.raises(ValueError):
        noise.shares({"ring": 0.0})


def test_plot_from_csv(tmp_path):
    f = noise.offset_grid(per_decade=5)
    spectra = {name: np.full_like(f, 1e-12) for name in noise.SOURCES}
    path = tmp_path / "spectra.csv"
    noise.write_spectra(path, f, spectra, 1e3 / f ** 2, "made-up spectra")
    out = tmp_path / "plot.png"
    noise.plot(path, out)
    assert out.stat().st_size > 1000


def test_spectrum_function_interpolates_and_extends():
    f = np.array([1e3, 1e5, 1e7])
    density = noise.spectrum_function(f, np.array([1e-12, 1e-14, 1e-14]))
    assert density(1e4) == pytest.approx(1e-13, rel=1e-9, abs=0)
    assert density(1e6) == pytest.approx(1e-14, rel=1e-9, abs=0)
    assert density(1e2) == pytest.approx(1e-11, rel=1e-9, abs=0)
    assert density(1e8) == pytest.approx(1e-16, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.spectrum_function(f, np.array([1e-12, 0.0, 1e-14]))


# a device's part taken out of a .noise spectrum

def test_remove_part_known_answer():
    rest, part = noise.remove_part([4e-16, 2e-16], [1e-16, 0.5e-16])
    assert rest == pytest.approx([3e-16, 1.5e-16], rel=1e-9, abs=0)
    assert part == pytest.approx([1e-16, 0.5e-16], rel=1e-9, abs=0)


def test_remove_part_rejects_a_part_at_or_above_the_whole():
    with pytest.raises(ValueError):
        noise.remove_part([1e-16, 2e-16], [1e-16, 0.5e-16])
    with pytest.raises(ValueError):
        noise.remove_part([1e-16, 2e-16], [0.5e-16, 3e-16])


def test_remove_part_rejects_a_missing_device():
    with pytest.raises(ValueError):
        noise.remove_part([1e-16, 2e-16], [0.0, 0.0])
    with pytest.raises(ValueError):
        noise.remove_part([1e-16, 2e-16], [0.5e-16])
    with pytest.raises(ValueError):
        noise.remove_part([1e-16, np.nan], [0.5e-16, 0.5e-16])


def test_split_spectrum_reads_densities_and_squares_them(tmp_path):
    class Folder:
        def path(self, name):
            return str(tmp_path / name)

    (tmp_path / "two.txt").write_text("1e3 2e-8 1e3 1e-8\n1e4 4e-8 1e4 2e-8\n")
    frequencies, rest, part = noise.split_spectrum(Folder(), "two")
    assert frequencies == pytest.approx([1e3, 1e4])
    assert part == pytest.approx([1e-16, 4e-16], rel=1e-9, abs=0)
    assert rest == pytest.approx([3e-16, 12e-16], rel=1e-9, abs=0)
    (tmp_path / "one.txt").write_text("1e3 2e-8\n1e4 4e-8\n")
    with pytest.raises(ValueError):
        noise.split_spectrum(Folder(), "one")


def test_noise_control_writes_the_device_after_the_whole():
    lines = noise.noise_control("out", "vin", "name", "dec 2 1k 1meg", devices=("r.x1.rf",))
    assert lines[0] == "noise v(out) vin dec 2 1k 1meg 1"
    assert lines[2] == "wrdata name.txt onoise_spectrum onoise_r.x1.rf"
    assert noise.noise_control("out", "vin", "name")[0].endswith("100meg")


# lane path

def test_edge_delays_from_the_latest_input_edge():
    inputs = np.array([1.0, 2.0, 3.0]) * 1e-9
    outputs = np.array([0.5, 1.2, 2.3, 3.05]) * 1e-9
    np.testing.assert_allclose(noise.edge_delays(inputs, outputs), [0.2e-9, 0.3e-9, 0.05e-9], rtol=1e-9)
    with pytest.raises(ValueError):
        noise.edge_delays([], outputs)
    with pytest.raises(ValueError):
        noise.edge_delays(inputs, [0.1e-9, 0.2e-9])


def test_step_sensitivity_keeps_its_sign():
    # drawing current makes the edges early
    plus = np.full(6, 49.0e-12)
    minus = np.full(6, 49.4e-12)
    assert noise.step_sensitivity(plus, minus, 2e-6) == pytest.approx(-0.1e-6, rel=1e-9, abs=0)
    assert noise.step_sensitivity(minus, plus, 2e-6) == pytest.approx(0.1e-6, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.step_sensitivity(plus[:1], minus, 2e-6)
    with pytest.raises(ValueError):
        noise.step_sensitivity(plus, minus, -2e-6)


def test_crossing_slopes_of_a_triangle():
    t = np.arange(0, 100e-12, 1e-12)
    v = np.where(t < 50e-12, -0.3 + 0.02e12 * t, 0.7 - 0.03e12 * (t - 50e-12))
    np.testing.assert_allclose(noise.crossing_slopes(t, v, "rise"), [0.02e12], rtol=1e-6)
    np.testing.assert_allclose(noise.crossing_slopes(t, v, "fall"), [-0.03e12], rtol=1e-6)
    with pytest.raises(ValueError):
        noise.crossing_slopes(t, v[:-1], "rise")
    with pytest.raises(ValueError):
        noise.crossing_slopes(t, v, "up")


def test_window_variance_of_an_even_window():
    # h = H / T over T: variance S / 2 * H^2 / T
    assert noise.window_variance(-7e-8, 2e-23, 30e-12) == pytest.approx(1e-23 * 49e-16 / 30e-12, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.window_variance(7e-8, 2e-23, 0.0)


def first_order_comparator(white=3e-17, flicker=1e-11, gain=10.0, pole=10e9):
    f = np.logspace(3, 11, 161)
    referred = white + flicker / f
    output = gain ** 2 / (1 + (f / pole) ** 2) * referred
    return f, output, referred


def test_balance_noise_of_a_first_order_stage():
    # White variance A times the noise bandwidth, pi / 2 times the pole less the tail
    # above 100 GHz. The flicker corner is set high so that leaving the flicker in
    # would add a third.
    f, output, referred = first_order_comparator(flicker=1e-8)
    white, flicker = noise.balance_noise(f, output, referred)
    bandwidth = 10e9 * math.atan(100e9 / 10e9)
    assert white == pytest.approx(3e-17 * bandwidth, rel=0.01, abs=0)
    assert flicker == pytest.approx(1e-8, rel=1e-6, abs=0)


def test_balance_noise_rejects_a_short_sweep_or_a_bad_density():
    f, output, referred = first_order_comparator()
    keep = f <= 1e9
    with pytest.raises(ValueError):
        noise.balance_noise(f[keep], output[keep], referred[keep])
    referred[5] = 0.0
    with pytest.raises(ValueError):
        noise.balance_noise(f, output, referred)
    with pytest.raises(ValueError):
        noise.balance_noise(f, output[:-1], referred[:-1] + 1)


def test_lane_parts_known_answer():
    sensitivity = {("foot", "rise"): -6e-8, ("foot", "fall"): -8e-8,
                   ("output", "rise"): 4e-8, ("output", "fall"): -8e-8}
    currents = {"foot": (2e-23, 2e-17), "rise": (6e-23, 2e-16), "fall": (4e-23, 2e-17)}
    parts = noise.lane_parts(sensitivity, currents, 30e-12, (4e-7, 2e-11), 3e10)
    footer_white = 1e-23 * (36e-16 + 64e-16) / 2 / 30e-12
    assert parts["footer"][0] == pytest.approx(footer_white, rel=1e-9, abs=0)
    assert parts["footer"][1] == pytest.approx(2e-17 * 50e-16, rel=1e-9, abs=0)
    assert parts["outputs"][0] == pytest.approx((3e-23 * 16e-16 + 2e-23 * 64e-16) / 30e-12, rel=1e-9, abs=0)
    assert parts["outputs"][1] == pytest.approx(2e-16 * 16e-16 + 2e-17 * 64e-16, rel=1e-9, abs=0)
    assert parts["buffer"] == pytest.approx((4e-7 / 9e20, 2e-11 / 9e20), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.lane_parts(sensitivity, currents, 30e-12, (4e-7, 2e-11), 0.0)


def test_lane_phase_white_edges_and_flicker():
    carrier = 4e9
    omega = 2 * math.pi * carrier
    # white: 2 sigma^2 / f0 in phase far below the carrier
    white = 2 * omega ** 2 * 1e-26 / carrier
    assert noise.lane_phase(1e4, carrier, 1e-26, 0.0) == pytest.approx(white, rel=1e-6, abs=0)
    assert noise.lane_phase(1e6, carrier, 0.0, 1e-30) == pytest.approx(omega ** 2 * 1e-30 / 1e6, rel=1e-9, abs=0)
    f = noise.offset_grid()
    rms = noise.jitter_seconds(f, noise.lane_phase(f, carrier, 1e-26, 0.0), carrier)
    assert rms == pytest.approx(1e-13 * math.sqrt(2 * (125e6 - 10e3) / carrier), rel=0.01, abs=0)
    with pytest.raises(ValueError):
        noise.lane_phase(f, carrier, -1e-26, 0.0)


def test_lane_nodes_follow_the_ring_stages():
    assert noise.lane_nodes(0) == ("rph7", "rph3", "front0", "front4", "ph0")
    assert noise.lane_nodes(2) == ("rph1", "rph5", "front2", "front6", "ph2")


def test_noise_control_can_write_the_input_referred_density():
    lines = noise.noise_control("xlane.d2", "vinp", "buffer", "dec 10 1k 100g", referred=True)
    assert lines[2] == "wrdata buffer.txt onoise_spectrum inoise_spectrum"


def fake_corner():
    return types.SimpleNamespace(vdd=0.7, name="tt", preamble=lambda title, parents=(): title + "\n")


def test_lane_step_deck_draws_the_current_from_both_nodes():
    deck = noise.lane_step_deck(fake_corner(), "lane_minus", 8, 0.352, -2e-6)
    assert "ifoot xring.xf0.foot 0 dc -2.0000e-06" in deck
    assert "ioutput front1 0 dc -2.0000e-06" in deck
    assert "v(xring.xf2.foot)" in deck and "v(ph2)" in deck


def test_lane_noise_deck_holds_the_quiet_lane():
    volts = {node: 0.1 + 0.01 * index for index, node in enumerate(noise.LANE_VECTORS)}
    deck = noise.lane_noise_deck(fake_corner(), 8, 0.352, volts)
    assert f"front2 0 dc {volts['front2']:.6f} ac 1" in deck
    assert f"xring.xf2.foot 0 dc {volts['xring.xf2.foot']:.6f}" in deck
    assert "onoise_n.xring.xf2.nmfix onoise_n.xring.xf2.nmtune onoise_r.xring.xf2.rtune" in deck
    assert ".ic" not in deck
    with pytest.raises(KeyError):
        noise.lane_noise_deck(fake_corner(), 8, 0.352, {"front2": 0.3})


def synthetic_lane_waves(pin_delays=(50e-12,) * 4, front_delay=30e-12, stop=4e-9):
    """Sine waves in which every lane's front end and pin follow its inputs by fixed delays."""
    t = np.arange(0, stop, 1e-12)
    wave = {f"rph{node}": 0.35 + 0.35 * np.sin(2 * np.pi * (t / PERIOD - node / 8)) for node in range(8)}
    for lane in range(4):
        plus, minus, rising, falling, pin = noise.lane_nodes(lane)
        difference = wave[plus] - wave[minus]
        wave[rising] = 0.35 + np.interp(t - front_delay, t, difference) / 2
        wave[falling] = 0.35 - np.interp(t - front_delay, t, difference) / 2
        wave[pin] = 0.35 + np.interp(t - pin_delays[lane], t, difference)
    wave["xring.xf2.foot"] = np.full_like(t, 0.3)
    return t, [wave[name] for name in noise.LANE_VECTORS]


def test_lane_edges_give_the_front_end_and_pin_delays():
    t, columns = synthetic_lane_waves()
    edges = noise.lane_edges(t, columns, 1, 0.35)
    for edge in ("rise", "fall"):
        inputs, fronts, pins = edges[edge]
        assert fronts.min() > noise.KICK_START and pins.min() > noise.KICK_START
        np.testing.assert_allclose(noise.edge_delays(inputs, fronts), 30e-12, atol=0.05e-12)
        np.testing.assert_allclose(noise.edge_delays(inputs, pins), 50e-12, atol=0.05e-12)
    with pytest.raises(ValueError):
        noise.lane_edges(t, columns[:-1], 1, 0.35)


def test_lane_timing_from_two_synthetic_runs():
    # drawing 2 uA makes lane 0's edges 0.2 ps early and lane 1's 0.1 ps late
    plus = synthetic_lane_waves((49.8e-12, 50.1e-12, 50e-12, 50e-12))
    minus = synthetic_lane_waves((50.0e-12, 50.0e-12, 50e-12, 50e-12))
    sensitivity, window, slope, level, volts = noise.lane_timing([plus, minus], 0.35)
    for edge in ("rise", "fall"):
        assert sensitivity["foot", edge] == pytest.approx(-0.05e-6, rel=0.01, abs=0)
        assert sensitivity["output", edge] == pytest.approx(0.025e-6, rel=0.01, abs=0)
    assert window == pytest.approx(30e-12, rel=1e-3, abs=0)
    # the difference of two 0.35 V sines in antiphase crosses at 0.7 * 2 pi / T
    assert slope == pytest.approx(0.7 * 2 * math.pi / PERIOD, rel=1e-3, abs=0)
    assert level == pytest.approx(0.35, abs=1e-6)
    # the middle of a rising edge, 15 ps after rph1 crosses rph5 upwards
    assert volts["front2"] < 0.35 < volts["front6"]
    assert volts["rph1"] > volts["rph5"]
    assert volts["xring.xf2.foot"] == pytest.approx(0.3)
    with pytest.raises(ValueError):
        noise.lane_timing([plus], 0.35)


def test_a_kick_on_a_crossing_leaves_one_edge():
    rises = [100e-12, 350e-12]
    falls = [225e-12, 225.7e-12 + 0.9e-12]
    glitch_rise = 225.7e-12
    kept_rises, kept_falls = noise.without_glitches(rises + [glitch_rise], falls)
    assert list(kept_rises) == rises
    assert list(kept_falls) == [226.6e-12]
    # the same in a falling-then-rising glitch on a rise
    kept_rises, kept_falls = noise.without_glitches([100e-12, 101e-12 + 0.5e-12], [101e-12, 225e-12])
    assert list(kept_rises) == [101.5e-12]
    assert list(kept_falls) == [225e-12]
    # edges half a period apart are kept
    kept_rises, kept_falls = noise.without_glitches([0.0, 250e-12], [125e-12])
    assert list(kept_rises) == [0.0, 250e-12] and list(kept_falls) == [125e-12]


def test_lane_nodes_name_the_front_end_wiring_of_the_ring_cell():
    # noise.lane_nodes writes the front ends' inputs again; read them from cells/ring.sp
    fronts = test_phases.front_end_inputs()
    assert len(fronts) == 4
    for lane in range(4):
        inp, inn, rising, falling, pin = noise.lane_nodes(lane)
        # the macro names the ring cell's ph ports rph, as the noise deck does
        assert inp.startswith("r") and inn.startswith("r"), lane
        assert fronts[(rising, falling)] == (inp[1:], inn[1:]), lane
        assert pin == f"ph{lane}"


# band search on short runs

def test_close_calls_known_answer():
    target = 4e9
    assert noise.close_calls({6: 4.41e9, 7: 4.214e9, 8: 3.984e9}, target) == set()
    # within 0.2% of the target
    assert noise.close_calls({8: 3.984e9, 9: 4.005e9}, target) == {9}
    # a neighbour choice decided by 5 MHz, under 0.2% of 4 GHz
    assert noise.close_calls({3: 4.1e9, 4: 3.905e9}, target) == {3, 4}
    # bands two codes apart are never compared
    assert noise.close_calls({3: 4.1e9, 5: 3.905e9}, target) == set()


def test_close_calls_rejects_bad_input():
    with pytest.raises(ValueError):
        noise.close_calls({3: -4.1e9}, 4e9)
    with pytest.raises(ValueError):
        noise.close_calls({3: float("nan")}, 4e9)
    with pytest.raises(ValueError):
        noise.close_calls({3: 4.1e9}, 4e9, guard=0)


class FakeRuns(noise.SearchRuns):
    """Whole runs from a table, short runs off by a fixed relative error."""

    def __init__(self, whole, error):
        super().__init__(None, lambda text: None)
        self.whole = whole
        self.error = error
        self.read_whole = []

    def short_frequency(self, code, vctrl):
        return self.whole[code] * (1 + self.error)

    def ring_frequency(self, code, vctrl, max_step):
        self.read_whole.append(code)
        return self.whole[code]


def test_search_on_short_runs_takes_the_whole_runs_path():
    target = 4e9
    whole = {code: 5.5e9 / (1 + 0.04 * code) for code in range(32)}
    # bands 9 and 10 are 50 and 49.5 MHz from the target, and readings 0.1% low turn the choice
    whole[9], whole[10] = 4.05e9, 3.9505e9
    expected = noise.cold_start.search_band(lambda code: whole[code], target)
    assert expected[0] == 10
    assert noise.cold_start.search_band(lambda code: whole[code] * (1 - 1e-3), target)[0] == 9
    runs = FakeRuns(whole, -1e-3)
    assert runs.search(0.35, target) == expected
    assert {9, 10} <= set(runs.read_whole)
    # far from every close call, no whole run is read
    far = FakeRuns({code: 5.5e9 / (1 + 0.04 * code) for code in range(32)}, -1e-3)
    assert far.search(0.35, target) == noise.cold_start.search_band(lambda code: far.whole[code], target)
    assert far.read_whole == []


def test_search_stop_from_the_nearest_slower_band():
    # band 8 after band 16 at 2.88 GHz: 0.1 ns and 4.5 periods of 347 ps
    assert noise.search_stop(8, {16: 2.88e9}) == pytest.approx(0.1e-9 + 4.5 / 2.88e9)
    # the fastest band above the code bounds it, faster bands below do not
    assert noise.search_stop(6, {16: 2.88e9, 8: 3.98e9, 4: 4.88e9}) == pytest.approx(0.1e-9 + 4.5 / 3.98e9)
    # nothing slower read yet, or a bound past the fixed stop
    assert noise.search_stop(16, {8: 3.98e9}) == noise.SEARCH_STOP
    assert noise.search_stop(8, {16: 1.5e9}) == noise.SEARCH_STOP
    with pytest.raises(ValueError):
        noise.search_stop(8, {16: -2.88e9})
