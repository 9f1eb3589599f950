import os
import re
import shutil
import subprocess
import types

import numpy as np
import pytest

import loop
import measure
import spice

VCO = 1 / (loop.DIVIDE * loop.REF_HZ)
REF = 1 / loop.REF_HZ


def square(t, edges, width, vdd=0.7):
    """Pulses of the given width starting at each edge, with 5 ps ramps."""
    edges = np.sort(np.asarray(edges))
    times = np.column_stack([edges, edges + 5e-12, edges + width, edges + width + 5e-12]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], edges.size)
    return np.interp(t, times, levels, left=0.0, right=0.0)


def clock(t, period, delay, vdd=0.7):
    edges = np.arange(delay, t[-1], period)
    return square(t, edges, period / 2, vdd)


def test_phase_errors_sign():
    ref = np.arange(5) * REF
    assert loop.phase_errors(ref, ref + 3e-12) == pytest.approx(np.full(5, 3e-12))
    assert loop.phase_errors(ref, ref - 3e-12) == pytest.approx(np.full(5, -3e-12))
    with pytest.raises(ValueError):
        loop.phase_errors(ref[:1], ref)


def test_cycle_charges():
    t = np.linspace(0, 10 * REF, 200001)
    ref_edges = np.arange(1, 10) * REF
    current = np.zeros_like(t)
    for edge in ref_edges:
        current[(t >= edge) & (t < edge + 20e-12)] = -100e-6
    charges = loop.cycle_charges(t, current, ref_edges, 4)
    assert charges == pytest.approx(np.full(4, -2e-15), rel=0.02)
    with pytest.raises(ValueError):
        loop.cycle_charges(t, current, ref_edges[:3], 4)


@pytest.mark.parametrize("amplitude", [10e-12, -7e-12])
@pytest.mark.parametrize("beta", [0.35, 0.6])
def test_fit_decay(beta, amplitude):
    k = np.arange(7)
    errors = 1.5e-12 + amplitude * (1 - beta) ** k
    fitted, settled = loop.fit_decay(errors)
    assert fitted == pytest.approx(beta, abs=0.005)
    assert settled == pytest.approx(1.5e-12, abs=0.02e-12)


def test_fit_decay_refuses_flat_short_and_missing():
    with pytest.raises(ValueError):
        loop.fit_decay(np.full(6, 2e-12))
    with pytest.raises(ValueError):
        loop.fit_decay([10e-12, 5e-12, 2.5e-12])
    with pytest.raises(ValueError):
        loop.fit_decay([10e-12, np.nan, 5e-12, 2.5e-12, 1e-12])
    # at a given beta three errors do, and two do not
    assert loop.fit_decay([11e-12, 6e-12, 3.5e-12], 0.5) == (0.5, pytest.approx(1e-12))
    with pytest.raises(ValueError):
        loop.fit_decay([11e-12, 6e-12], 0.5)


def test_pulse_width():
    t = np.linspace(0, 3e-9, 30001)
    pulse = square(t, [0.5e-9, 1.5e-9, 2.5e-9], 30e-12)
    assert loop.pulse_width(t, pulse, 0.35, 0.0) == pytest.approx(30e-12, rel=0.01)
    assert loop.pulse_width(t, pulse, 0.35, 1e-9) == pytest.approx(30e-12, rel=0.01)
    with pytest.raises(ValueError):
        loop.pulse_width(t, pulse, 0.35, 2.9e-9)


def test_agreement_pct():
    model = np.array([20.0, 10.0, 5.0, 1.0, 0.5]) * 1e-12
    transistor = np.array([19.0, 12.0, 5.5, 3.0, 0.5]) * 1e-12
    # cycles 3 and 4 are under a tenth of the step, so the 2 ps there is not counted
    assert loop.agreement_pct(transistor, model, 20e-12) == pytest.approx(10.0)
    assert loop.agreement_pct(model, transistor, 20e-12) == pytest.approx(10.0)
    assert loop.agreement_pct(-transistor, -model, -20e-12) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        loop.agreement_pct(transistor[:3], model, 20e-12)
    with pytest.raises(ValueError):
        loop.agreement_pct(transistor, model * 0.01, 20e-12)


def test_agreement_refuses_a_record_cut_while_the_model_is_above_its_floor():
    model = np.array([20.0, 11.6, 6.7, 3.9, 2.3, 1.3]) * 1e-12
    transistor = model + 0.5e-12
    assert loop.agreement_pct(transistor, model, 20e-12) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="last recorded cycle"):
        loop.agreement_pct(transistor[:5], model[:5], 20e-12)
    with pytest.raises(ValueError, match="last recorded cycle"):
        loop.agreement_pct(-transistor[:5], -model[:5], -20e-12)


def test_lpf_values(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt other a b\nR1 a b {9k*rfac}\n.ends\n"
                       ".subckt lpf vss vctrl vmid preset presetb\n"
                       "R1 vctrl c1 {4.2k*rfac}\nC1 c1 vss {30p*cfac}\nC2 vctrl vss {2.5p*cfac}\n.ends lpf\n")
    r, c1, c2 = loop.lpf_values(str(netlist), 1.2, 0.8)
    assert r == pytest.approx(5040.0)
    assert c1 == pytest.approx(24e-12)
    assert c2 == pytest.approx(2e-12)
    netlist.write_text(".subckt lpf vss vctrl\nR1 vctrl c1 4.2k\n.ends\n")
    with pytest.raises(ValueError):
        loop.lpf_values(str(netlist), 1.0, 1.0)


AFTER = 11


def lock_case(fb_shift=0.0, jitter=0.0, missing=False, charge_ramp=0.0, response=None, straddle=False,
              declared=AFTER, kicks=()):
    """kicks, as (cycle after the step, volts), raise C1 a quarter period into that cycle."""
    cycles = loop.STEP_CYCLE + AFTER
    t = np.linspace(0, (cycles + 2) * REF, 40000 * (cycles + 2) + 1)
    ref_edges = np.arange(1, cycles + 2) * REF
    if response is None:
        response = np.zeros(AFTER)
    offsets = np.concatenate([np.full(1 + loop.STEP_CYCLE, fb_shift), fb_shift + np.asarray(response)])
    offsets = offsets + jitter * (np.arange(ref_edges.size) % 2)
    ref_gated = square(t, ref_edges, VCO / 2)
    fb_gated = square(t, ref_edges + offsets, VCO / 2)
    phases = []
    for k in range(8):
        # ph0 rises 0.1 ps before each reference edge, as it can in lock
        edges = np.arange(0, (cycles + 2) * REF, VCO) + k * VCO / 8 - 0.1e-12
        if missing and k == 0:
            edges = np.delete(edges, 80)
        edges = edges + (np.abs(((edges + 0.1e-12 - k * VCO / 8) % REF)) < 1e-13) * 2e-12
        if straddle and k == 0:
            # every other edge next to a reference edge lands just after it
            near = np.abs(edges - np.round(edges / REF) * REF) < 1e-12
            edges = edges + near * (np.round(edges / REF) % 2) * 0.2e-12
        phases.append(square(t, edges[edges > 0], VCO / 2))
    vctrl = 0.35 + charge_ramp * t / REF
    c1 = 0.35 + 2 * charge_ramp * t / REF
    for cycle, volts in kicks:
        c1 = c1 + volts * (t > ref_edges[1 + loop.STEP_CYCLE + cycle] + REF / 4)
    supply = np.full_like(t, -10e-3)
    return loop.lock_figures(t, ref_gated, fb_gated, phases, vctrl, c1, supply, 0.7, 30e-12, 2.5e-12, declared)


def test_lock_figures_locked_case():
    response = [-20e-12, -10e-12, -4e-12, -0.8e-12, -0.3e-12, -0.1e-12, 0.0, 0.0, 0.0, 0.0, 0.0]
    figures = lock_case(fb_shift=1.5e-12, response=response)
    assert figures["locked"] == 1
    assert list(figures["counts"]) == [16] * (loop.STEP_CYCLE + AFTER)
    assert figures["baseline"] == pytest.approx(1.5e-12, abs=1e-14)
    assert figures["response"] == pytest.approx(np.array(response), abs=1e-14)
    assert figures["dj"] == pytest.approx(2e-12, rel=0.05)
    lanes = figures["lanes"]
    # each phase has one edge a reference cycle 2 ps late; ph0's is the one at the reference
    assert lanes["rise_pp"] == pytest.approx([2e-12] * 8, rel=0.05)
    assert lanes["fall_pp"] == pytest.approx([2e-12] * 8, rel=0.05)
    assert lanes["lane_jitter"] == pytest.approx(2e-12, rel=0.05)
    assert lanes["injected"]["ph0_rise"] == pytest.approx(2e-12, rel=0.05)
    # ph4's late edge is the second of its cycle, which tilts the line through the others:
    # a least-squares line over indices 1 to 15 with index 1 up 2 ps passes 0.533 ps
    # above index 0
    assert lanes["injected"]["ph4_fall"] == pytest.approx(-0.5333e-12, rel=0.01)
    assert figures["power"] == pytest.approx(7e-3, rel=1e-6)
    assert abs(figures["charge"]) < 1e-20


def test_lock_figures_counts_edges_that_straddle_the_reference():
    assert list(lock_case(straddle=True)["counts"]) == [16] * (loop.STEP_CYCLE + AFTER)


def test_lock_figures_unsettled_and_missing_edge():
    assert lock_case(response=[-20e-12, -16e-12, -14e-12, -12e-12, -10e-12, -7e-12, -5e-12, -3e-12, -2e-12, -1.5e-12, 0.0])["locked"] == 0
    assert lock_case(jitter=3e-12)["locked"] == 0
    figures = lock_case(missing=True)
    assert figures["locked"] == 0
    assert figures["dj"] is None
    assert figures["lanes"] is None


def test_lock_figures_refuses_a_record_of_other_length():
    with pytest.raises(ValueError, match="reference edges"):
        lock_case(declared=AFTER + 1)
    with pytest.raises(ValueError, match="reference edges"):
        lock_case(declared=AFTER - 1)


def test_lock_figures_charge_from_both_capacitors():
    # 1 uV a cycle on vctrl and 2 uV on C1: 2.5 pF x 1 uV + 30 pF x 2 uV a cycle
    assert lock_case(charge_ramp=1e-6)["charge"] == pytest.approx(62.5e-18, rel=1e-3)
    assert lock_case(charge_ramp=-1e-6)["charge"] == pytest.approx(-62.5e-18, rel=1e-3)
    assert lock_case(charge_ramp=-1e-6)["step_charge"] == pytest.approx(-62.5e-18, rel=1e-3)


def test_lock_figures_step_charge_is_the_step_cycles_alone():
    # 50 uV on C1 in the step's cycle is 1.5 fC, and the kicks before and after it stay
    # out; the one before falls in the window's last cycle, 0.6 fC over four cycles
    figures = lock_case(kicks=[(-1, 20e-6), (0, -50e-6), (1, 30e-6)])
    assert figures["step_charge"] == pytest.approx(-1.5e-15, rel=1e-3)
    assert figures["charge"] == pytest.approx(0.15e-15, rel=1e-3)


def test_ref_pwl_edges():
    text = loop.ref_pwl(0.7, [1e-9, 1e-9 + REF])
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert times[1:5] == pytest.approx([1e-9, 1e-9 + 20e-12, 1e-9 + REF / 2, 1e-9 + REF / 2 + 20e-12])
    assert levels[1:5] == [0.0, 0.7, 0.7, 0.0]


class FakeCorner:
    vdd = 0.7
    name = "tt"

    def preamble(self, title, parents=()):
        return title + "\n"


def test_macro_deck_enables_injection_after_the_lead_in_edge():
    edges = [1e-9, 1e-9 + REF]
    deck = loop.macro_deck(FakeCorner(), "probe", 11, 0.368, edges, True, 10e-9, 3e-12, ["v(vctrl)"])
    enable = re.search(r"^vinj_en inj_en_source 0 pwl\(0 0 (\S+) 0 (\S+) 0.7\)", deck, re.MULTILINE)
    assert enable and float(enable.group(1)) == pytest.approx(1e-9 + REF / 2)
    assert "rhold hold vctrl 1m" in deck
    assert re.search(r"^\.ic v\(xgi.rph3\)=0.6300 v\(xgi.rph4\)=0.6300$", deck, re.MULTILINE)
    released = loop.macro_deck(FakeCorner(), "closed", 11, 0.368, edges, True, 10e-9, 1.25e-12,
                               ["v(vctrl)"], release=3e-9)
    assert "shold hold vctrl open 0 bench_switch" in released
    quiet = loop.macro_deck(FakeCorner(), "align", 11, 0.368, edges, False, 10e-9, 3e-12, ["v(vctrl)"])
    assert re.search(r"^vinj_en inj_en_source 0 0.0$", quiet, re.MULTILINE)


class FolderCorner(FakeCorner):
    def __init__(self, folder):
        self.folder = folder

    def path(self, name):
        return os.path.join(self.folder, name)


def test_macro_deck_bounds_the_step_between_two_times(tmp_path):
    edges = [1e-9, 1e-9 + REF]
    deck = loop.macro_deck(FolderCorner(str(tmp_path)), "closed", 11, 0.368, edges, True, 10e-9, 2e-12,
                           ["v(vctrl)"], release=3e-9, fine=(1.25e-12, 2e-9, 7e-9))
    assert re.search(r"^\.tran 2\.0000e-12 1\.000000e-08 0 2\.0000e-12$", deck, re.MULTILINE)
    assert "nbound 0 step_bound" in deck
    assert re.search(r"^\.model step_bound step_bound fine=1\.2500e-12 start=2\.000000e-09 until=7\.000000e-09$",
                     deck, re.MULTILINE)
    control = deck[deck.index(".control"):].splitlines()
    assert control[1] == f"pre_osdi {tmp_path / 'step_bound.osdi'}" and control[2] == "run"
    assert os.path.exists(tmp_path / "step_bound.osdi")
    plain = loop.macro_deck(FakeCorner(), "probe", 11, 0.368, edges, True, 10e-9, 1.25e-12, ["v(vctrl)"])
    assert "step_bound" not in plain and "pre_osdi" not in plain


def test_step_bound_holds_the_fine_step_only_between_its_times(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    osdi = loop.step_bound_osdi(FolderCorner(str(tmp_path)))
    deck = ["* step bound, known answer", "vin in 0 sin(0 1 1g)", "r1 in out 1k", "c1 out 0 10f",
            "nbound 0 step_bound", ".model step_bound step_bound fine=1.25e-12 start=0.5e-9 until=2e-9",
            ".tran 5e-12 3e-9 0 5e-12", ".control", f"pre_osdi {osdi}", "set num_threads=1", "run",
            "wrdata known.txt v(out)", f"echo {spice.DONE_MARK}", ".endc", ".end"]
    (tmp_path / "known.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    spice.check_log(result.stdout + result.stderr, result.returncode)
    t, _ = measure.read_wrdata(str(tmp_path / "known.txt"))
    steps = np.diff(t)
    lead = steps[t[1:] < 0.49e-9]
    inside = steps[(t[1:] > 0.51e-9) & (t[1:] < 2e-9)]
    after = steps[t[1:] > 2.01e-9]
    assert lead.max() == pytest.approx(5e-12, rel=1e-3)
    assert inside.max() == pytest.approx(1.25e-12, rel=1e-3)
    assert after.max() == pytest.approx(5e-12, rel=1e-3)
    assert inside.size == pytest.approx(1200, abs=10)


def test_step_bound_refuses_a_missing_source(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "STEP_BOUND", str(tmp_path / "nothing.va"))
    with pytest.raises(RuntimeError):
        loop.step_bound_osdi(FolderCorner(str(tmp_path)))


def test_settled_charge_carries_the_decay_to_the_settled_offset():
    k = np.arange(6)
    errors = 2e-12 - 8e-12 * 0.5 ** k
    charges = 100e-6 * (errors[-3:-1] - 0.5e-12)
    beta, settled, charge = loop.settled_charge(errors, charges, 100e-6)
    assert beta == pytest.approx(0.5, abs=0.005)
    assert settled == pytest.approx(2e-12, abs=0.01e-12)
    assert charge == pytest.approx(100e-6 * 1.5e-12, rel=0.01)
    flat = np.full(4, 1e-12)
    beta, settled, charge = loop.settled_charge(flat, [0.2e-15, 0.2e-15], 100e-6)
    assert beta is None and settled == pytest.approx(1e-12) and charge == pytest.approx(0.2e-15)
    with pytest.raises(ValueError):
        loop.settled_charge(errors[:3], charges, 100e-6)


def test_fit_decay_at_a_given_beta():
    k = np.arange(4)
    errors = -1e-12 + 3e-12 * 0.55 ** k
    beta, settled = loop.fit_decay(errors, 0.45)
    assert beta == 0.45
    assert settled == pytest.approx(-1e-12, abs=0.01e-12)
    # the wrong beta moves the settled offset, so the fit does use it
    assert loop.fit_decay(errors, 0.2)[1] < -1.5e-12


def test_placed_with_a_coarse_lead_counts_each_part_at_its_own_frequency():
    # the ring at 4.004 GHz after 2 ns at 4.0 GHz, where the alignment ran at 4.0 GHz: it
    # gains 0.001 of a cycle on each ns after the lead, 3 ns in all by 5 ns
    assert loop.placed(5e-9, 0.0, 4.004e9, 4.0e9, coarse=(2e-9, 4.0e9)) == pytest.approx(5e-9 - 3e-12, rel=1e-4)
    assert loop.placed(5e-9, 0.0, 4.004e9, 4.0e9, coarse=(0.0, 4.0e9)) == pytest.approx(
        loop.placed(5e-9, 0.0, 4.004e9, 4.0e9))
    # the lead itself off the aligned frequency moves the edge the other way
    assert loop.placed(5e-9, 0.0, 4.0e9, 4.0e9, coarse=(2e-9, 3.996e9)) == pytest.approx(5e-9 + 2e-12, rel=1e-4)
    with pytest.raises(ValueError):
        loop.placed(5e-9, 0.0, 4.0e9, 4.0e9, coarse=(6e-9, 4.0e9))
    with pytest.raises(ValueError):
        loop.placed(5e-9, 0.0, 4.0e9, 4.0e9, coarse=(2e-9, 0.0))


def test_placed_follows_the_ring():
    # a ring 0.1% fast reaches the 5 ns edge 5 ps early, so the reference goes 5 ps early too
    assert loop.placed(5e-9, 0.0, 4.004e9, 4.0e9) == pytest.approx(5e-9 - 5e-12, rel=1e-4)
    # a positive offset (feedback late) puts the reference earlier
    assert loop.placed(5e-9, 2e-12, 4.0e9, 4.0e9) == pytest.approx(5e-9 - 2e-12)
    assert loop.placed(5e-9, 0.0, 3.996e9, 4.0e9) > 5e-9
    with pytest.raises(ValueError):
        loop.placed(5e-9, 0.0, 0.0, 4.0e9)


def test_nudged_hold_moves_only_the_held_voltage():
    deck = "* loop\nvhold hold 0 0.3257825\nrhold hold vctrl 1m\n"
    assert loop.nudged_hold(deck, 1e-6) == "* loop\nvhold hold 0 0.3257835\nrhold hold vctrl 1m\n"
    assert loop.nudged_hold("* ring\nvvctrl vctrl 0 0.35\n", 1e-6) == "* ring\nvvctrl vctrl 0 0.35\n"


def test_doubled_feedback_finds_a_second_edge_in_one_window():
    single = 2.36e-9 + REF * np.arange(4)
    assert loop.doubled_feedback(single) is None
    assert loop.doubled_feedback(single[:1]) is None
    # the ss alignment run at 0.30 fF: the late window passed the next ph0 edge 229 ps on
    doubled = np.sort(np.append(single, single[1] + 229.3e-12))
    assert loop.doubled_feedback(doubled) == pytest.approx(229.3e-12)
    assert loop.doubled_feedback(doubled[::-1]) == pytest.approx(229.3e-12)


@pytest.fixture
def reference():
    yield loop.set_reference
    loop.set_reference(loop.REF_MHZ)


@pytest.mark.parametrize("mhz, period, vco_period", [(200, 5e-9, 312.5e-12), (300, 10e-9 / 3, 625e-12 / 3)])
def test_set_reference_derived(reference, mhz, period, vco_period):
    reference(mhz)
    assert loop.REF_HZ == pytest.approx(mhz * 1e6)
    assert loop.REF_PERIOD == pytest.approx(period)
    assert loop.VCO_PERIOD == pytest.approx(vco_period)
    assert loop.CLOSED_MAX_STEP == pytest.approx(vco_period / 200)
    assert loop.ALIGN_STOP == pytest.approx(loop.ALIGN_EDGE + period + 0.5e-9)
    assert loop.FINE_MARGIN == pytest.approx(period / 4)
    # a function that reads the period at call time follows it
    assert loop.doubled_feedback([0.0, 0.45 * period]) == pytest.approx(0.45 * period)
    assert loop.doubled_feedback([0.0, 0.55 * period]) is None


def test_set_reference_back_to_default(reference):
    reference(300)
    reference("250")
    assert loop.REF_PERIOD == pytest.approx(4e-9)
    assert loop.CLOSED_MAX_STEP == pytest.approx(1.25e-12)


@pytest.mark.parametrize("text", ["", "fast", "250MHz", "nan", "inf", "199.9", "300.1", "-250", None])
def test_reference_refused(reference, text):
    with pytest.raises(ValueError):
        reference(text)
    assert loop.REF_HZ == pytest.approx(250e6)


def test_reference_argument(monkeypatch):
    import argparse

    def parsed(*words):
        parser = argparse.ArgumentParser()
        loop.add_reference_argument(parser)
        return parser.parse_args(list(words)).ref_mhz

    monkeypatch.delenv(loop.REF_ENVIRONMENT, raising=False)
    assert parsed() == 250
    assert parsed("--ref-mhz", "200") == 200
    monkeypatch.setenv(loop.REF_ENVIRONMENT, "300")
    assert parsed() == 300
    assert parsed("--ref-mhz", "200") == 200
    with pytest.raises(SystemExit):
        parsed("--ref-mhz", "2e8")
    monkeypatch.setenv(loop.REF_ENVIRONMENT, "3OO")
    with pytest.raises(ValueError):
        parsed()


class CollapsingRuns(loop.Runs):
    """Ring frequencies falling 0.15 GHz a band from 6.4 GHz, band 11 collapsing at the coarse step."""

    def __init__(self, error="doAnalyses: TRAN:  Timestep too small; time = 2.53e-09: trouble with node \"band0\""):
        super().__init__(types.SimpleNamespace(vdd=0.7), lambda text: self.notes.append(text))
        self.notes = []
        self.error = error

    def ring_frequency(self, code, vctrl, max_step):
        if code == 11 and max_step > loop.SEARCH_FINE_STEP:
            raise spice.SimulationError(self.error)
        return 6.4e9 - 0.15e9 * code


def test_band_search_reruns_collapsed_band(reference):
    reference(300)
    runs = CollapsingRuns()
    assert runs.band_search(loop.COARSE_STEP) == 11
    assert any("band 11" in note and "1 ps" in note for note in runs.notes)


def test_band_search_operating_point_failure_fails(reference):
    reference(300)
    runs = CollapsingRuns("doAnalyses: DC operating point: gmin stepping failed; Timestep too small")
    with pytest.raises(spice.SimulationError):
        runs.band_search(loop.COARSE_STEP)


class AligningRuns(CollapsingRuns):
    """A ring of 4.36 GHz/V about 368 mV at every band, and an alignment run that collapses at the coarse step."""

    def __init__(self, error="doAnalyses: TRAN:  Timestep too small; time = 5.485e-09: trouble with node \"ref\""):
        super().__init__(error)
        self.aligned_at = []

    def ring_frequency(self, code, vctrl, max_step):
        return 4.8e9 + 4.36e9 * (vctrl - 0.368) - 0.2e9 * (code - 13)

    def align(self, code, vhold, max_step):
        if max_step > loop.SEARCH_FINE_STEP:
            raise spice.SimulationError(self.error)
        self.aligned_at.append(max_step)
        return 130e-12, 0.47e-9, 4.8e9


def test_first_guess_aligns_again_at_fine_step(reference):
    reference(300)
    runs = AligningRuns()
    start = loop.first_guess(runs, loop.COARSE_STEP)
    assert runs.aligned_at == [loop.SEARCH_FINE_STEP]
    assert start["code"] == 13
    assert start["vhold"] == pytest.approx(0.368, abs=1e-5)
    assert any("alignment run" in note for note in runs.notes)


def test_first_guess_align_operating_point_failure_fails(reference):
    reference(300)
    with pytest.raises(spice.SimulationError):
        loop.first_guess(AligningRuns("no operating point: gmin stepping failed"), loop.COARSE_STEP)


def probe_record(beta, settled_held, drift_step, x_pfd, icp, start, closed_shift=0.0):
    """Offsets, charges into the hold and the released pulse's charge of a probe on the linear injection model.

    The reference period steps by drift_step for the shifted segment; closed_shift is
    how much further the released cycles' charge sits than the held cycles' at the
    same offset, as the closed loop's is at ss.
    """
    errors = [start]
    cycles = loop.HELD_CYCLES + loop.RELEASED_CYCLES + loop.SHIFTED_CYCLES
    for k in range(cycles):
        shifted = k >= loop.HELD_CYCLES + loop.RELEASED_CYCLES
        target = settled_held - drift_step / beta if shifted else settled_held
        errors.append(target + (1 - beta) * (errors[-1] - target))
    errors = np.array(errors)
    charges = icp * (errors[:-1] - x_pfd)
    # the hold opens a quarter period before the edge after the held cycles
    released = range(loop.HELD_CYCLES + 1, loop.HELD_CYCLES + loop.RELEASED_CYCLES + 1)
    closed = charges[loop.HELD_CYCLES + 1] + closed_shift
    charges[list(released)] = 0.0
    return errors, charges, closed


@pytest.mark.parametrize("beta, settled_held, x_pfd", [(0.55, 0.8e-12, 0.3e-12), (0.42, -0.6e-12, 0.4e-12),
                                                      (0.63, 0.2e-12, 0.9e-12)])
def test_equilibrium_on_the_linear_model(beta, settled_held, x_pfd):
    icp = 100e-6
    errors, charges, closed = probe_record(beta, settled_held, 1e-12, x_pfd, icp, settled_held + 1.5e-12)
    found = loop.equilibrium(errors, charges, closed, icp, 1e-12)
    assert found["beta"] == pytest.approx(beta, abs=0.002)
    assert found["settled_held"] == pytest.approx(settled_held, abs=1e-15)
    assert found["settled_closed"] == pytest.approx(settled_held, abs=1e-15)
    assert found["settled_shifted"] == pytest.approx(settled_held - 1e-12 / beta, abs=5e-15)
    assert found["charge_held"] == pytest.approx(icp * (settled_held - x_pfd), abs=1e-20)
    assert found["charge_closed"] == pytest.approx(icp * (settled_held - x_pfd), abs=1e-20)
    assert found["trusted"]
    # the drift that brings the settled offset onto the PFD null, and that offset: a longer
    # reference period (more drift) moves the settled offset down by drift over beta
    assert found["drift_shift"] == pytest.approx(beta * (settled_held - x_pfd), rel=0.01)
    assert found["settled"] == pytest.approx(x_pfd, abs=5e-15)


def test_equilibrium_nulls_the_released_charge_not_the_held_one():
    icp, beta = 100e-6, 0.6
    # the closed loop's charge 0.04 fC a cycle below the hold's, as at ss
    errors, charges, closed = probe_record(beta, 0.0, 1e-12, 0.0, icp, 0.5e-12, closed_shift=-0.04e-15)
    found = loop.equilibrium(errors, charges, closed, icp, 1e-12)
    assert found["charge_held"] == pytest.approx(0.0, abs=1e-20)
    assert found["charge_closed"] == pytest.approx(-0.04e-15, abs=1e-20)
    # slope -icp / beta, so the drift moves by -0.04 fC x beta / icp, and the offset by minus
    # that over beta: up by 0.4 ps, where icp x 0.4 ps makes up the 0.04 fC
    assert found["drift_shift"] == pytest.approx(-0.04e-15 * beta / icp, rel=0.01)
    assert found["settled"] == pytest.approx(0.4e-12, rel=0.01)
    held, _, _ = probe_record(beta, 0.0, 1e-12, 0.0, icp, 0.5e-12)
    assert loop.equilibrium(held, charges, closed + 0.04e-15, icp, 1e-12)["drift_shift"] == pytest.approx(0.0, abs=1e-16)


def test_equilibrium_with_a_flat_or_reversed_slope_steps_on_icp_and_beta():
    icp, beta = 100e-6, 0.5
    errors, _, _ = probe_record(beta, 1e-12, 1e-12, 0.0, icp, 1e-12)
    # pulse charges that hardly follow the offset: the slope reads under a quarter of Icp / beta
    flat = np.full(errors.size - 1, 0.05e-15)
    found = loop.equilibrium(errors, flat, 0.05e-15, icp, 1e-12)
    assert not found["trusted"]
    assert found["drift_shift"] == pytest.approx(0.05e-15 * beta / icp, rel=1e-6)
    shifted = loop.HELD_CYCLES + loop.RELEASED_CYCLES
    reversed_charges = flat + np.where(np.arange(flat.size) >= shifted, 0.2e-15, 0.0)
    found = loop.equilibrium(errors, reversed_charges, 0.05e-15, icp, 1e-12)
    assert found["slope"] > 0
    assert not found["trusted"]


def test_equilibrium_refuses_short_missing_and_flat_records():
    icp = 100e-6
    errors, charges, closed = probe_record(0.5, 0.0, 1e-12, 0.0, icp, 0.0)
    with pytest.raises(ValueError):
        loop.equilibrium(errors[:-1], charges[:-1], closed, icp, 1e-12)
    with pytest.raises(ValueError):
        loop.equilibrium(errors, charges[:-1], closed, icp, 1e-12)
    broken = errors.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        loop.equilibrium(broken, charges, closed, icp, 1e-12)
    with pytest.raises(ValueError):
        loop.equilibrium(errors, charges, np.nan, icp, 1e-12)
    with pytest.raises(ValueError):
        loop.equilibrium(errors, charges, closed, icp, 0.0)
    # no drift step seen in the offsets: the shifted segment does not decay
    flat, flat_charges, flat_closed = probe_record(0.5, 0.0, 0.0, 0.0, icp, 0.0)
    with pytest.raises(ValueError, match="beta"):
        loop.equilibrium(flat, flat_charges, flat_closed, icp, 1e-12)


def test_probe_edges():
    edges = loop.probe_edges(5e-9, 4e-9, 1e-12)
    level = loop.HELD_CYCLES + loop.RELEASED_CYCLES + 1
    assert edges.size == level + loop.SHIFTED_CYCLES + 1
    assert edges[1] == pytest.approx(5e-9)
    gaps = np.diff(edges)
    assert gaps[:level] == pytest.approx(np.full(level, 4e-9), abs=1e-18)
    assert gaps[level:] == pytest.approx(np.full(loop.SHIFTED_CYCLES, 4.001e-9), abs=1e-18)


def test_filter_charge_counts_both_capacitors():
    t = np.linspace(0, 4e-9, 401)
    vctrl = 0.35 + 1e-6 * t / 4e-9
    c1 = 0.35 + 2e-6 * t / 4e-9
    assert loop.filter_charge(t, vctrl, c1, 1e-9, 3e-9, (30e-12, 2.5e-12)) == pytest.approx(31.25e-18)
    assert loop.filter_charge(t, vctrl, c1, 3e-9, 1e-9, (30e-12, 2.5e-12)) == pytest.approx(-31.25e-18)


@pytest.mark.parametrize("beta, process, after", [(0.642, "tt", 7), (0.592, "ff", 7), (0.592, "ss", 9),
                                                   (0.8, "tt", 7), (0.526, "tt", 8), (0.42, "ff", 9),
                                                   (0.30, "ss", 12)])
def test_after_step_cycles(beta, process, after):
    assert loop.after_step_cycles(beta, process) == after


def test_after_step_cycles_refuses_beta_outside_zero_to_one_and_an_unknown_process():
    for beta in (0.0, 1.0, -0.2, np.nan):
        with pytest.raises(ValueError):
            loop.after_step_cycles(beta, "tt")
    with pytest.raises(ValueError):
        loop.after_step_cycles(0.5, "nokit")


def scripted_runs(monkeypatch, failures):
    """Runs whose spice.run fails the operating point for the first decks, recording every deck tried."""
    tried = []

    def run(corner, name, deck):
        tried.append(deck)
        if len(tried) <= failures:
            raise spice.SimulationError("doAnalyses: DC operating point: source stepping failed")
        return "steps = 120\n", 1.5

    monkeypatch.setattr(spice, "run", run)
    return loop.Runs(types.SimpleNamespace(vdd=0.7), lambda text: None), tried


def test_macro_runs_try_source_stepping_alone_first(monkeypatch):
    deck = f"* loop\n{loop.SOLVER}\nvhold hold 0 0.3370000\n.tran 1e-12 1e-9\n"
    runs, tried = scripted_runs(monkeypatch, 0)
    assert runs.run("probe", deck, source_first=True) == (120, 1.5)
    assert loop.SOURCE_FIRST in tried[0]
    runs, tried = scripted_runs(monkeypatch, 2)
    runs.run("probe", deck, source_first=True)
    assert [loop.SOURCE_FIRST in text for text in tried] == [True, True, False]
    assert [loop.OP_RETRY in text for text in tried] == [False, True, False]
    assert tried[2] == deck
    runs, tried = scripted_runs(monkeypatch, 0)
    runs.run("ring", deck)
    assert tried == [deck]


def test_macro_runs_start_from_the_last_search_that_worked(monkeypatch):
    deck = f"* loop\n{loop.SOLVER}\nvhold hold 0 0.3370000\n.tran 1e-12 1e-9\n"
    runs, tried = scripted_runs(monkeypatch, 2)
    runs.run("probe", deck, source_first=True)
    runs.run("closed", deck, source_first=True)
    assert len(tried) == 4
    assert tried[3] == deck
    runs.run("ring", deck)
    assert tried[4] == deck


def test_macro_runs_go_back_to_earlier_searches(monkeypatch):
    deck = f"* loop\n{loop.SOLVER}\nvhold hold 0 0.3370000\n.tran 1e-12 1e-9\n"
    runs, tried = scripted_runs(monkeypatch, 3)
    runs.macro_search = 4 + len(loop.SOLVER_RETRIES)
    runs.run("closed", deck, source_first=True)
    assert "0.3370010" in tried[0] and "0.3369500" in tried[1]
    assert loop.SOURCE_FIRST in tried[2] and loop.OP_RETRY not in tried[2]
    assert loop.SOURCE_FIRST in tried[3] and loop.OP_RETRY in tried[3]
    assert runs.macro_search == 1


def test_macro_runs_end_after_every_retry_fails(monkeypatch):
    deck = f"* loop\n{loop.SOLVER}\nvhold hold 0 0.3370000\n.tran 1e-12 1e-9\n"
    runs, tried = scripted_runs(monkeypatch, 99)
    with pytest.raises(spice.SimulationError):
        runs.run("closed", deck, source_first=True)
    nudged = 4 + len(loop.SOLVER_RETRIES)
    assert len(tried) == nudged + len(loop.OP_NUDGES)
    assert "0.3370010" in tried[nudged] and "0.3369500" in tried[nudged + 1]


def test_macro_runs_try_other_solver_settings_before_moving_the_hold(monkeypatch):
    deck = f"* loop\n{loop.SOLVER}\nvhold hold 0 0.3370000\n.tran 1e-12 1e-9\n"
    runs, tried = scripted_runs(monkeypatch, 5)
    runs.run("probe", deck, source_first=True)
    assert len(tried) == 6
    for text, (_, options) in zip(tried[4:], loop.SOLVER_RETRIES):
        assert options in text and loop.OP_RETRY in text and loop.SOURCE_FIRST not in text
        assert "0.3370000" in text
    assert loop.SOLVER_RETRIES[1][1] not in tried[4]
    assert runs.macro_search == 5


# where the PFD samples against the pulse, and the pump's kick

def test_pulse_leads():
    t = np.linspace(0, 3 * REF, 600001)
    ring_edges = np.arange(VCO / 4, 3 * REF, VCO)
    ring = square(t, ring_edges, VCO / 2)
    # a pulse 9 ps ahead of the ring edge at each reference edge, and the gated edge 17 ps after it
    sampled = ring_edges[[8, 24, 40]]
    pulse = square(t, sampled - 9e-12, 36e-12)
    leads = loop.pulse_leads(t, pulse, ring, 0.35, sampled + 17e-12)
    assert leads == pytest.approx([9e-12] * 3, abs=0.02e-12)

    with pytest.raises(ValueError, match="injection pulse"):
        loop.pulse_leads(t, np.zeros_like(t), ring, 0.35, sampled + 17e-12)
    with pytest.raises(ValueError, match="quarter VCO period"):
        loop.pulse_leads(t, square(t, sampled - VCO / 2, 36e-12), ring, 0.35, sampled + 17e-12)
    with pytest.raises(ValueError, match="ph0 rise"):
        loop.pulse_leads(t, pulse, np.zeros_like(t), 0.35, sampled + 17e-12)


def test_lead_share():
    # The tt probe of the fresh-clone run: -0.40 ps, then -1.03 ps a picosecond later.
    assert loop.lead_share(-0.40e-12, -1.03e-12, 0.59, 1e-12) == pytest.approx(0.37 / 0.59)
    assert loop.lead_share(0.3e-12, -0.2e-12, 0.8, 1e-12) == pytest.approx(0.625)
    for before, after, beta, step in [(-0.40e-12, -1.03e-12, 0.59, -1e-12), (0.0, 0.0, 0.5, 1e-12),
                                      (0.0, -1e-12, 0.5, 1e-12), (float("nan"), 0.0, 0.5, 1e-12),
                                      (0.0, -0.6e-12, 1.2, 1e-12), (0.0, -0.6e-12, 0.5, 0.0)]:
        with pytest.raises(ValueError):
            loop.lead_share(before, after, beta, step)


def test_kick_gain():
    # 1.535 fC for -16.65 ps at 99.7 uA, with 0.001 fC a cycle before the step
    assert loop.kick_gain(-1.535e-15, 0.001e-15, -16.65e-12, 99.7e-6) == pytest.approx(1.536 / (16.65 * 99.7e-3))
    assert loop.kick_gain(0.8e-15, 0.0, 10e-12, 100e-6) == pytest.approx(0.8)
    for values in [(1.535e-15, 0.0, -16.65e-12, 99.7e-6), (-1.535e-15, 0.0, -16.65e-12, 0.0),
                   (-1.535e-15, 0.0, 0.0, 99.7e-6), (float("nan"), 0.0, -16.65e-12, 99.7e-6),
                   (-3.4e-15, 0.0, -16.65e-12, 99.7e-6)]:
        with pytest.raises(ValueError):
            loop.kick_gain(*values)
