import math
import types

import numpy as np
import pytest

import model
import spice


def known_period(code, vctrl):
    return (133.9e-12 + 10.9e-12 * code + 0.035e-12 * code ** 2) * (1 - 0.9 * (vctrl - 0.35) + 0.5 * (vctrl - 0.35) ** 2)


class FakeRuns:
    """Ring runs from a known period surface, with an optional change at one band."""

    def __init__(self, changed=None, factor=1.0, broken=None):
        self.changed = changed
        self.factor = factor
        self.broken = broken
        self.asked = []

    def ring_frequency(self, code, vctrl, max_step):
        self.asked.append((code, round(vctrl, 6)))
        if code == self.broken:
            return float("nan")
        period = known_period(code, vctrl)
        if code == self.changed and abs(vctrl - 0.35) > 1e-6:
            period *= self.factor
        return 1 / period

    def search_frequency(self, code, vctrl, max_step):
        return self.ring_frequency(code, vctrl, max_step)


def nearest_band(vmid=0.35):
    return min(range(32), key=lambda c: abs(1 / known_period(c, vmid) - 4e9))


def test_ring_points_fit_search_and_check():
    runs = FakeRuns()
    ring, code, looked, check, error = model.ring_points(runs, 0.35)
    assert code == nearest_band()
    assert check == code and check not in model.FIT_BANDS
    assert error == pytest.approx(0, abs=1e-6)
    assert ring.frequency(code, 0.41) == pytest.approx(1 / known_period(code, 0.41), rel=1e-6)
    assert (code, 0.25) in runs.asked and (code, 0.45) in runs.asked
    assert looked[0] == 16


@pytest.mark.parametrize("factor, sign", [(1.01, 1), (0.99, -1)])
def test_ring_points_check_shows_a_band_off_the_fit(factor, sign):
    code = nearest_band()
    _, _, _, check, error = model.ring_points(FakeRuns(changed=code, factor=factor), 0.35)
    assert check == code
    # a ring 1% slower than the fit shows the fit 1% fast
    assert error == pytest.approx(sign * 1.0, rel=0.02)


def test_ring_points_refuse_a_missing_frequency():
    with pytest.raises(ValueError):
        model.ring_points(FakeRuns(broken=16), 0.35)


def fake_corner():
    return types.SimpleNamespace(vdd=0.7, name="tt", preamble=lambda title, parents=(): title + "\n")


def test_preset_deck_holds_both_nodes_above_vmid():
    deck = model.preset_deck(fake_corner())
    assert "xlpf 0 vctrl vmid preset presetb lpf" in deck
    assert "vforce vctrl 0 0.36" in deck
    assert "vforce_c1 xlpf.c1 0 0.36" in deck
    assert "vpreset preset 0 0.7" in deck and "vpresetb presetb 0 0" in deck


def test_preset_switches_read_the_run(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda corner, name, deck: ("r_vctrl = 250.5\nr_c1 = 125.25\n", 0.1))
    values, _ = model.preset_switches(fake_corner())
    assert values == pytest.approx((250.5, 125.25))


@pytest.mark.parametrize("text, error", [("r_vctrl = -250\nr_c1 = 125\n", ValueError),
                                         ("r_vctrl = 250\n", spice.SimulationError),
                                         ("r_vctrl = nan\nr_c1 = 125\n", spice.SimulationError)])
def test_preset_switches_refuse_bad_runs(monkeypatch, text, error):
    monkeypatch.setattr(spice, "run", lambda corner, name, deck: (text, 0.1))
    with pytest.raises(error):
        model.preset_switches(fake_corner())


def test_injector_runs_retry_only_a_failed_operating_point(monkeypatch):
    decks = []
    spans = []

    def measure_band(corner, code, run_deck, lead_in=None, free_stop=None, null=True):
        spans.append((lead_in, free_stop))
        return run_deck(corner, "free", ".options method=trap\nrest\n")

    def run(corner, name, deck):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError("free.log: Error: Transient op failed, timestep too small")
        return "done", 1.0

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "logged_operating_point", lambda corner, name: {"nbias": 0.3, "pbias": 0.4})
    monkeypatch.setattr(model.pfd, "measure_band", measure_band)
    assert model.injector_runs(fake_corner(), 11) == ("done", 1.0)
    assert model.loop.SOLVER in decks[1] and model.loop.SOLVER not in decks[0]
    assert spice.run is run
    assert spans == [(None, None)]

    decks.clear()
    spans.clear()
    assert model.injector_runs(fake_corner(), 11, lead_in=True) == ("done", 1.0)
    assert spans == [(model.pfd.LEAD_IN, model.pfd.FREE_RUN_STOP)]

    decks.clear()

    def other(corner, name, deck):
        decks.append(deck)
        raise spice.SimulationError("free.log: Error: no such vector v(ph0)")

    monkeypatch.setattr(spice, "run", other)
    with pytest.raises(spice.SimulationError):
        model.injector_runs(fake_corner(), 11)
    assert len(decks) == 1


def test_injector_decks_go_through_the_given_run(tmp_path):
    corner = types.SimpleNamespace(vdd=0.7, name="tt", path=lambda name: str(tmp_path / name),
                                   preamble=lambda title, parents=(): title + "\n")
    names = []

    def run_deck(corner, name, deck):
        names.append(name)
        columns = " ".join(f"0 {k}" for k in range(9))
        later = " ".join(f"1e-9 {k + 1}" for k in range(9))
        (tmp_path / "waves.txt").write_text(columns + "\n" + later + "\n")
        return "", 0.0

    wave = model.pfd.simulate(corner, "free_b11", 11, False, 1e-9, 250e6, 2e-9, run_deck=run_deck)
    assert names == ["free_b11"]
    assert list(wave["ring"]) == [-1, -1] and list(wave["tap_refc"]) == [8, 9]


def test_summary_reads_a_trace(capsys):
    fit = types.SimpleNamespace(fref=250e6, period=4e-9, vco_period=250e-12, inj_null=0.0)
    t = np.arange(0, 2e-6, 0.5e-9)
    trace = {"time": t, "e": np.full_like(t, 1.5), "vctrl": 0.35 + 0.2 * (t > 1.0002e-6) * (t < 1.1998e-6),
             "code": np.where(t < 0.3e-6, 16, 11), "ring_en": (t > 12e-9).astype(float),
             "preset": (t < 1e-6).astype(float), "inj_en": np.zeros_like(t), "locked": np.zeros_like(t),
             "cal_failed": np.zeros_like(t), "state": np.where(t < 0.3e-6, 2, 12)}
    model.summary(trace, fit)
    out = capsys.readouterr().out
    assert "band codes: 16 from 0.0000 us, 11 from 0.3000 us" in out
    assert "preset: falls at 1.0000 us" in out
    assert "locked: stays low" in out
    assert "states: SEARCH from 0.0000 us, 12 from 0.3000 us" in out
    assert "vctrl outside the fitted 0.25 to 0.45 V from 1.0005 to 1.1995 us" in out
    assert "1.500" in out


# bias start-up with the ring's nbias filter

def test_startup_deck_holds_preset_and_the_ring():
    deck = model.startup_deck(fake_corner())
    assert "vpreset preset_source 0 0.7" in deck
    assert "xring vdd 0 0 preset vctrl nbias" in deck
    assert "v(xring.nbias_f)" in deck


def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 1e-6, 10001)
    start, tau = 5e-9, 30e-9
    v = 0.3 - 0.2 * np.exp(-np.clip(t - start, 0, None) / tau)
    settled, final = model.settle_time(t, v, start, 65e-6)
    assert final == pytest.approx(0.3, abs=1e-6)
    assert settled == pytest.approx(tau * math.log(0.2 / 65e-6), rel=0.01)


def test_settle_time_catches_a_late_excursion():
    t = np.linspace(0, 1e-6, 10001)
    v = np.full_like(t, 0.3)
    v[(t > 400e-9) & (t < 410e-9)] += 1e-3
    settled, _ = model.settle_time(t, v, 0.0, 65e-6)
    assert settled == pytest.approx(410e-9, abs=1e-9)


def test_settle_time_refuses_a_record_still_moving_or_bad():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        model.settle_time(t, 0.3 - 0.2 * np.exp(-t / 300e-9), 0.0, 65e-6)
    with pytest.raises(ValueError):
        model.settle_time(t, np.full_like(t, np.nan), 0.0, 65e-6)
    with pytest.raises(ValueError):
        model.settle_time(t, np.zeros_like(t), 2e-6, 65e-6)
    with pytest.raises(ValueError):
        model.settle_time(t[:5], np.zeros(5), 0.0, 65e-6)


def test_nbias_startup_reads_both_nodes(monkeypatch, tmp_path):
    t = np.linspace(0, 600e-9, 601)
    nbias = 0.33 - 0.2 * np.exp(-np.clip(t - 5e-9, 0, None) / 20e-9)
    filtered = 0.33 - 0.2 * np.exp(-np.clip(t - 5e-9, 0, None) / 25e-9)
    (tmp_path / "startup.txt").write_text("".join(f"{a:.6e} {b:.9e} {a:.6e} {c:.9e}\n"
                                                  for a, b, c in zip(t, nbias, filtered)))
    corner = types.SimpleNamespace(vdd=0.7, name="tt", preamble=lambda title, parents=(): title + "\n",
                                   path=lambda name: str(tmp_path / name))
    monkeypatch.setattr(spice, "run", lambda corner, name, deck: ("", 1.0))
    bias_time, filter_time, final, _ = model.nbias_startup(corner)
    assert final == pytest.approx(0.33, abs=1e-6)
    assert filter_time == pytest.approx(25e-9 * math.log(0.2 / 65e-6), rel=0.02)
    assert bias_time < filter_time


@pytest.mark.parametrize("mhz", [200, 300])
def test_set_reference_follows_loop(mhz):
    try:
        model.set_reference(mhz)
        assert model.REF_HZ == pytest.approx(mhz * 1e6)
        assert model.TARGET_HZ == pytest.approx(16 * mhz * 1e6)
        assert model.PRINT_STEP == pytest.approx(1 / (8 * mhz * 1e6))
        assert model.loop.REF_HZ == model.REF_HZ
    finally:
        model.set_reference(250)
    assert model.TARGET_HZ == pytest.approx(4e9)


def test_ring_points_without_the_check_runs_no_check():
    runs = FakeRuns()
    ring, code, looked, check, error = model.ring_points(runs, 0.35, check=False)
    assert check is None and error is None
    assert (code, 0.25) not in runs.asked and (code, 0.45) not in runs.asked
    assert ring.frequency(code, 0.35) == pytest.approx(1 / known_period(code, 0.35), rel=1e-6)


def test_ring_points_run_the_outer_bands_first():
    runs = FakeRuns()
    model.ring_points(runs, 0.35)
    outer = {min(model.FIT_BANDS), max(model.FIT_BANDS)}
    first = [code for code, _ in runs.asked[:6]]
    assert set(first) == outer


def test_period_bound_between_bands_at_the_lowest_control():
    seen = {(0, 0.25, 2e-12): 1 / 0.2e-9, (31, 0.25, 2e-12): 1 / 0.8e-9, (16, 0.45, 2e-12): 1 / 0.1e-9}
    assert model.period_bound(seen, 16, 0.35) == pytest.approx(0.2e-9 + 16 / 31 * 0.6e-9)
    assert model.period_bound(seen, 31, 0.45) == pytest.approx(0.8e-9)
    assert model.period_bound(seen, 0, 0.25) == pytest.approx(0.2e-9)


def test_period_bound_only_from_above():
    seen = {(20, 0.25, 2e-12): 1 / 0.6e-9}
    assert model.period_bound(seen, 10, 0.35) == pytest.approx(0.6e-9)
    assert model.period_bound(seen, 21, 0.35) is None
    assert model.period_bound(seen, 10, 0.2) is None
    assert model.period_bound({}, 10, 0.35) is None


class StoppedRuns(model.ShortRingRuns):
    """Ring runs whose waves are a 4 GHz square wave up to the deck's stop."""

    def __init__(self, period=0.25e-9):
        self.corner = types.SimpleNamespace(vdd=0.7, path=lambda name: name)
        self.log = lambda text: None
        self.ring_seen = {}
        self.steps = 0
        self.seconds = 0.0
        self.period = period
        self.stops = []

    def run(self, name, deck):
        self.stops.append(float(deck))
        return 1, 0.0


def square_wave(stop, period, first=0.05e-9):
    t = np.arange(0, stop, 1e-12)
    return t, [np.where(((t - first) % period) < period / 2, 0.7, 0.0)]


@pytest.fixture
def stopped(monkeypatch):
    runs = StoppedRuns()
    monkeypatch.setattr(model.loop, "ring_deck", lambda corner, name, code, vctrl, step, stop=model.loop.RING_STOP:
                        repr(stop))
    monkeypatch.setattr(model.measure, "read_wrdata", lambda path: square_wave(runs.stops[-1], runs.period))
    return runs


def test_short_ring_run_stops_from_the_bound(stopped):
    stopped.ring_seen[(0, 0.25, 2e-12)] = 1 / 0.2e-9
    stopped.ring_seen[(31, 0.25, 2e-12)] = 1 / 0.3e-9
    frequency = stopped.ring_frequency(10, 0.35, 2e-12)
    bound = 0.2e-9 + 10 / 31 * 0.1e-9
    assert stopped.stops == [pytest.approx(model.RING_LEAD + 5.5 * model.RING_MARGIN * bound)]
    assert stopped.stops[0] < model.loop.RING_STOP
    assert frequency == pytest.approx(4e9, rel=1e-3)


def test_short_ring_run_without_a_bound_goes_the_whole_span(stopped):
    stopped.ring_frequency(0, 0.25, 2e-12)
    assert stopped.stops == [model.loop.RING_STOP]


def test_short_ring_run_too_short_runs_again(stopped):
    # a bound that is half the real period gives too few edges
    stopped.ring_seen[(0, 0.25, 2e-12)] = 1 / 0.12e-9
    stopped.ring_seen[(31, 0.25, 2e-12)] = 1 / 0.12e-9
    frequency = stopped.ring_frequency(10, 0.35, 2e-12)
    assert len(stopped.stops) == 2 and stopped.stops[1] == model.loop.RING_STOP
    assert frequency == pytest.approx(4e9, rel=1e-3)


OPERATING_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
nbias                                 0.327528
xbias.enb                          1.03973e-06

"""


def test_later_injector_decks_start_from_the_first(monkeypatch, tmp_path):
    corner = types.SimpleNamespace(path=lambda name: str(tmp_path / name))
    own = []
    started = []

    def run_deck(corner, name, text):
        own.append(name)
        (tmp_path / (name + ".log")).write_text(OPERATING_LOG)
        return "own", 1.0

    def run(corner, name, text):
        started.append(text)
        if name == "null_b8_0":
            raise spice.SimulationError("null_b8_0.log: Error: Transient op failed")
        return "from the nodeset", 0.5

    monkeypatch.setattr(spice, "run", run)
    deck = ".options method=trap\n" + model.pfd.INJECTOR_SOLVER + "\n.tran 1e-12 1e-9\n"
    shared = model.from_first_deck(run_deck)
    assert shared(corner, "free_b8", deck) == ("own", 1.0)
    assert shared(corner, "inject_b8_0", deck) == ("from the nodeset", 0.5)
    assert shared(corner, "null_b8_0", deck) == ("own", 1.0)
    assert own == ["free_b8", "null_b8_0"]
    assert ".nodeset v(nbias)=0.327528" in started[0] and ".nodeset v(xbias.enb)=1.03973e-06" in started[0]
    assert "noopiter" not in started[0]


def test_injector_decks_need_the_first_deck_operating_point(tmp_path):
    corner = types.SimpleNamespace(path=lambda name: str(tmp_path / name))

    def run_deck(corner, name, text):
        (tmp_path / (name + ".log")).write_text("Doing analysis at TEMP = 25\nNo. of Data Rows : 1833\n")
        return "own", 1.0

    with pytest.raises(spice.SimulationError):
        model.from_first_deck(run_deck)(corner, "free_b8", model.pfd.INJECTOR_SOLVER + "\n")


def test_a_first_deck_that_fails_leaves_the_next_on_its_own_search(tmp_path):
    corner = types.SimpleNamespace(path=lambda name: str(tmp_path / name))
    own = []

    def run_deck(corner, name, text):
        own.append(name)
        if len(own) == 1:
            raise spice.SimulationError("free_b17.log: Warning: timestep too small")
        (tmp_path / (name + ".log")).write_text(OPERATING_LOG)
        return "own", 1.0

    shared = model.from_first_deck(run_deck)
    with pytest.raises(spice.SimulationError):
        shared(corner, "free_b17", model.pfd.INJECTOR_SOLVER + "\n")
    assert shared(corner, "free_b17", model.pfd.INJECTOR_SOLVER + "\n") == ("own", 1.0)
    assert own == ["free_b17", "free_b17"]
