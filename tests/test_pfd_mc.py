import concurrent.futures
import math
import os
import re

import pytest

import mismatch
import pfd
import pfd_mc

# a band near 4 GHz at tt, for the decks the tests build
BAND = 9

CELLS = """* made-up cells
.subckt inv vdd vss a y
NMp y a vdd vdd pmos_lvt l=20n nfin=2
NMn y a vss vss nmos_lvt l=20n nfin=2
.ends inv
.subckt phase_buf vdd vss in out
x1 vdd vss in mid inv
x2 vdd vss mid out inv
.ends phase_buf
.subckt edge_gate vdd vss in en out
NMa nb in vdd vdd pmos_lvt l=20n nfin=2
x1 vdd vss nb out inv
.ends edge_gate
.subckt injector vdd vss ref pulse refc
xr1 vdd vss ref q1 inv
xd vdd vss q1 refc inv
NMd pulse q1 vss vss nmos_lvt l=20n nfin=3
.ends injector
.subckt ring vdd vss ph0 ph4
x0 vdd vss ph4 ph0 inv
x1 vdd vss ph0 ph4 inv
.ends ring
.subckt tspc_dff vdd vss clk d q
x1 vdd vss clk q inv
.ends tspc_dff
"""

DECK = """* made-up band deck
.include header.spice
vsup vdd 0 0.7
xinj vdd 0 ref pulse refc injector
xring vdd 0 ph0 ph4 ring
xlane0 vdd 0 ph0 lane0 phase_buf
xtap0 vdd 0 ph0 tap0 phase_buf
xtap_refc vdd 0 refc tap_refc phase_buf
xtap_refcn vdd 0 refcn tap_refcn phase_buf
xgate_fb vdd 0 tap0 win fbg edge_gate
xdummy_ff vdd 0 tap_refc 0 q tspc_dff
.subckt local a b
xinside a b ph0 ph4 ring
.ends local
.tran 1e-12 1e-9
.control
run
.endc
.end
"""
CHOSEN = {"xinj", "xtap0", "xtapc", "xgate_fb"}


def rewrite(deck=DECK, seed=7, expected=CHOSEN):
    return pfd_mc.with_mismatch(deck, CELLS, seed, expected)


def test_worst_seed_is_signed_and_named():
    assert pfd_mc.worst_seed({1: 0.3, 2: -0.9, 3: 0.5}) == (2, -0.9)
    assert pfd_mc.worst_seed({5: -0.2, 6: 0.25}) == (6, 0.25)


def test_worst_seed_tie_goes_to_the_lower_seed():
    assert pfd_mc.worst_seed({7: 1.0, 4: -1.0, 9: 0.5}) == (4, -1.0)


@pytest.mark.parametrize("values", [{}, {1: 0.2, 2: math.nan}, {1: math.inf}])
def test_worst_seed_refuses_missing_or_broken_values(values):
    with pytest.raises(ValueError):
        pfd_mc.worst_seed(values)


def test_sigma_is_the_sample_deviation():
    assert pfd_mc.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ValueError):
        pfd_mc.sigma([1.0])


@pytest.mark.parametrize("path, cell, chosen", [
    ("xinj", "injector", True),
    ("xtap7", "phase_buf", True),
    ("xtapc", "phase_buf", True),
    ("xgate_refd", "edge_gate", True),
    ("xinj", "phase_buf", False),
    ("xlane0", "phase_buf", False),
    ("xtap_refcn", "phase_buf", False),
    ("xring", "ring", False),
    ("xdiv", "div16", False),
    ("xinj.xd", "ring_stage", False),
])
def test_selection_by_macro_name_and_cell(path, cell, chosen):
    assert pfd_mc.selected(path, cell) is chosen


def test_only_the_chosen_instances_get_offsets():
    text, draw = rewrite()
    devices = {device for device, _, _ in draw.devices}
    assert devices == {"xinj.xr1.nmp", "xinj.xr1.nmn", "xinj.xd.nmp", "xinj.xd.nmn", "xinj.nmd",
                       "xtap0.x1.nmp", "xtap0.x1.nmn", "xtap0.x2.nmp", "xtap0.x2.nmn",
                       "xtapc.x1.nmp", "xtapc.x1.nmn", "xtapc.x2.nmp", "xtapc.x2.nmn",
                       "xgate_fb.nma", "xgate_fb.x1.nmp", "xgate_fb.x1.nmn"}
    assert text.count("delvtrand=") == len(devices)


def test_chosen_lines_move_to_copies_and_the_rest_stay():
    text, _ = rewrite()
    lines = text.splitlines()
    assert "xinj vdd 0 ref pulse refc injector__xinj" in lines
    assert "xtapc vdd 0 refc tap_refc phase_buf__xtapc" in lines
    for kept in ("xring vdd 0 ph0 ph4 ring", "xlane0 vdd 0 ph0 lane0 phase_buf",
                 "xtap_refcn vdd 0 refcn tap_refcn phase_buf", "xdummy_ff vdd 0 tap_refc 0 q tspc_dff",
                 "xinside a b ph0 ph4 ring"):
        assert kept in lines
    assert lines.index(".subckt injector__xinj vdd vss ref pulse refc") < lines.index(".tran 1e-12 1e-9")


def test_a_tap_draws_the_same_offsets_under_its_net_name_and_its_macro_name():
    _, band = rewrite()
    gate_deck = DECK.replace("xtap_refc vdd", "xtapc vdd")
    _, gate = rewrite(gate_deck)
    assert [item for item in band.devices if item[0].startswith("xtapc.")] == \
        [item for item in gate.devices if item[0].startswith("xtapc.")]
    _, other = rewrite(seed=8)
    assert band.devices != other.devices


@pytest.mark.parametrize("deck, expected", [
    (DECK, CHOSEN | {"xtap1"}),
    (DECK.replace("xgate_fb vdd 0 tap0 win fbg edge_gate", "xgate_fb vdd 0 tap0 win fbg phase_buf"), CHOSEN),
    (DECK.replace(".tran 1e-12 1e-9\n", ""), CHOSEN),
    (DECK.replace("xtap0 vdd 0 ph0 tap0 phase_buf", "xtap0 vdd 0 ph0 tap0 phase_buf\n+ extra=1"), CHOSEN),
])
def test_a_deck_that_does_not_match_the_selection_fails(deck, expected):
    with pytest.raises(mismatch.MismatchError):
        rewrite(deck, expected=expected)


class StubCorner:
    name = "tt"
    vdd = 0.7
    seed = None

    def preamble(self, title, parents=()):
        return title + "\n"


def project_cells():
    root = os.path.join(os.path.dirname(__file__), "..", "cells")
    parts = []
    for cell in ("ring_stage", "branch_stage", "ring_start", "phase_buf", "lane_front", "lane_buf", "edge_gate",
                 "injector"):
        with open(os.path.join(root, cell + ".sp")) as handle:
            parts.append(re.sub(r"^M", "NM", handle.read(), flags=re.MULTILINE))
    return "\n".join(parts)


def test_the_pfd_bench_decks_hold_exactly_the_chosen_instances():
    corner = StubCorner()
    band = pfd.deck(corner, BAND, True, 1e-9, 2e8, 2e-9)
    gates = pfd.pfd_deck(corner, BAND, 0.35, [3e-10], [3e-10], 6e-10)
    cells = project_cells()
    _, band_draw = pfd_mc.with_mismatch(band, cells, 3, pfd_mc.BAND_INSTANCES)
    _, gate_draw = pfd_mc.with_mismatch(gates, cells, 3, pfd_mc.GATE_INSTANCES)
    tops = {device.split(".")[0] for device, _, _ in band_draw.devices}
    assert tops == set(pfd_mc.BAND_INSTANCES)
    assert any(device.startswith("xinj.xd.") for device, _, _ in band_draw.devices)
    shared = [item for item in band_draw.devices if item[0].split(".")[0] in pfd_mc.GATE_INSTANCES]
    assert sorted(shared) == sorted(gate_draw.devices)


def test_source_stepping_edits_exactly_the_solver_line():
    deck = "* deck\n.options noopiter rshunt=1e9\nvsup vdd 0 0.7\n.tran 1e-12 1e-9\n"
    assert pfd_mc.source_stepping(deck, ".options noopiter rshunt=1e9").splitlines()[1] == \
        ".options noopiter rshunt=1e9 gminsteps=0"
    with pytest.raises(ValueError):
        pfd_mc.source_stepping(deck, ".options noopiter rshunt=1e10")


NO_OP_GATES = "gates.log: Error: Transient op failed, timestep too small"
WITH_NODESET = pfd_mc.searches({"vdd": 0.7})


def test_the_nodeset_comes_first_where_there_is_one():
    assert WITH_NODESET == (pfd_mc.NODESET, pfd_mc.SOURCE_STEPPING, pfd_mc.OWN_SEARCH)
    assert pfd_mc.searches(None) == (pfd_mc.SOURCE_STEPPING, pfd_mc.OWN_SEARCH)


def test_a_failed_operating_point_runs_again_with_each_search_in_turn(capsys):
    tries = []

    def job(search):
        tries.append(search)
        if search != pfd_mc.OWN_SEARCH:
            raise pfd_mc.spice.SimulationError(NO_OP_GATES)
        return "done"

    assert pfd_mc.with_fallback("gates", job, WITH_NODESET) == "done"
    assert tries == list(WITH_NODESET)
    notes = capsys.readouterr().out.splitlines()
    assert len(notes) == 2 and all(note.startswith("note: gates: no operating point from ") for note in notes)


def test_the_first_search_that_works_is_kept():
    tries = []
    assert pfd_mc.with_fallback("band", lambda search: tries.append(search) or "done", WITH_NODESET) == "done"
    assert tries == [pfd_mc.NODESET]


def test_the_last_search_failing_fails_the_run():
    def job(search):
        raise pfd_mc.spice.SimulationError(NO_OP_GATES)

    with pytest.raises(pfd_mc.spice.SimulationError):
        pfd_mc.with_fallback("gates", job, pfd_mc.searches(None))


def test_other_failures_are_not_retried():
    tries = []

    def job(search):
        tries.append(search)
        raise pfd_mc.spice.SimulationError("inject.log: Error: no such vector v(refc)")

    with pytest.raises(pfd_mc.spice.SimulationError):
        pfd_mc.with_fallback("band", job, WITH_NODESET)
    assert tries == [pfd_mc.NODESET]


def test_the_seeds_take_the_nominal_nodes_under_the_macros_tap_names():
    nominal = {"xtap_refc.mid": 0.1, "xtap_refd.mid": 0.2, "tap_refc": 0.3, "xtap0.mid": 0.4, "xinj.q1": 0.5}
    assert pfd_mc.macro_nodes(nominal) == {"xtapc.mid": 0.1, "xtapd.mid": 0.2, "tap_refc": 0.3,
                                           "xtap0.mid": 0.4, "xinj.q1": 0.5}


def test_the_gate_deck_takes_a_finer_step_and_its_own_probes():
    lines = pfd_mc.gate_deck(StubCorner(), BAND).splitlines()
    assert f".tran 1e-12 {pfd_mc.GATE_STOP:.6e} 0 {pfd_mc.GATE_MAX_STEP:.3e}" in lines
    assert "wrdata gate_waves.txt v(tapc) v(tap0) v(refg) v(fbg)" in lines
    assert not any(line.startswith("wrdata pfd_waves.txt") for line in lines)


def test_the_band_deck_takes_the_benchs_step():
    text = pfd.deck(StubCorner(), BAND, True, 1e-9, 2e8, 2e-9, step=pfd_mc.STEP)
    assert f".tran {pfd_mc.STEP:.3e} {2e-9:.4e} 0 {pfd_mc.STEP:.3e}" in text.splitlines()


class SeedStub(StubCorner):
    def __init__(self, seed, band_start=None):
        self.seed = seed
        self.cells = project_cells()
        self.summary = "nominal"
        self.band_start = band_start
        self.collapses = pfd.KnownCollapses()


def test_the_band_edit_adds_the_search_and_the_seeds_offsets():
    text = pfd.deck(StubCorner(), BAND, True, 1e-9, 2e8, 2e-9)
    corner = SeedStub(4, {"xinj.q1": 0.35, "pulse": 0.0})
    edited = pfd_mc.band_edit(corner, pfd_mc.SOURCE_STEPPING)(text)
    assert f"{pfd.INJECTOR_SOLVER} gminsteps=0" in edited.splitlines()
    assert "delvtrand=" in edited
    assert corner.summary.startswith("seed 4: ")
    started = pfd_mc.band_edit(corner, pfd_mc.NODESET)(text).splitlines()
    assert ".nodeset v(xinj.q1)=0.35" in started and "delvtrand=" in "\n".join(started)
    assert ".options rshunt=1e9" in started and not any("noopiter" in line for line in started)
    slow = pfd_mc.band_edit(corner, pfd_mc.OWN_SEARCH)(text)
    assert pfd.INJECTOR_SOLVER in slow.splitlines() and "gminsteps" not in slow and ".nodeset" not in slow


def test_the_nominal_band_edit_leaves_the_devices_alone():
    text = pfd.deck(StubCorner(), BAND, True, 1e-9, 2e8, 2e-9)
    assert pfd_mc.band_edit(SeedStub(None), pfd_mc.OWN_SEARCH)(text) == text


def fake_band_runs(monkeypatch, failures):
    """pfd.simulate raising the given errors in turn, then returning the step it ran at."""
    calls = []

    def simulate(corner, name, code, inject, ref_edge, fref, stop, step, edit, **rest):
        assert rest == {"run_deck": corner.collapses}, "the band runs take the pfd bench's priming pulse"
        calls.append(step)
        if len(calls) <= len(failures):
            raise pfd_mc.spice.SimulationError(failures[len(calls) - 1])
        return step

    monkeypatch.setattr(pfd_mc.pfd, "simulate", simulate)
    return calls


class FolderStub(SeedStub):
    folder = "/runs/seed08"


COLLAPSE = "refc.log: doAnalyses: TRAN:  Timestep too small; time = 4.0675e-10, timestep = 2.5e-24"
NO_OP = "refc.log: Error: Transient op failed, timestep too small"


def test_a_collapsed_band_run_goes_again_at_the_finer_step(monkeypatch, capsys):
    calls = fake_band_runs(monkeypatch, [COLLAPSE])
    assert pfd_mc.simulate(FolderStub(8), "refc", 16, False, 1e-10, 1e8, 6e-10) == pfd.STEP
    assert calls == [pfd_mc.STEP, pfd.STEP] and pfd.STEP < pfd_mc.STEP
    out = capsys.readouterr().out
    assert out.startswith("note: seed08/refc: the step collapsed") and "Timestep" not in out


def test_a_band_run_without_an_operating_point_is_not_taken_for_a_collapse(monkeypatch):
    calls = fake_band_runs(monkeypatch, [NO_OP, NO_OP])
    with pytest.raises(pfd_mc.spice.SimulationError):
        pfd_mc.simulate(FolderStub(8), "refc", 16, False, 1e-10, 1e8, 6e-10)
    assert calls == [pfd_mc.STEP, pfd_mc.STEP]


def test_a_band_run_from_the_nominal_point_falls_back_to_both_searches(monkeypatch):
    calls = fake_band_runs(monkeypatch, [NO_OP, NO_OP])
    corner = FolderStub(8, {"xinj.q1": 0.35})
    assert pfd_mc.simulate(corner, "refc", 16, False, 1e-10, 1e8, 6e-10) == pfd_mc.STEP
    assert calls == [pfd_mc.STEP] * 3


def test_a_band_run_that_collapses_at_both_steps_fails(monkeypatch):
    calls = fake_band_runs(monkeypatch, [COLLAPSE, COLLAPSE])
    with pytest.raises(pfd_mc.spice.SimulationError):
        pfd_mc.simulate(FolderStub(8), "refc", 16, False, 1e-10, 1e8, 6e-10)
    assert calls == [pfd_mc.STEP, pfd.STEP]


def test_the_band_is_the_one_nearest_4_ghz_from_the_anchors_and_its_neighbours(monkeypatch):
    asked = []

    def anchor_frequency(corner, code, run_deck):
        assert run_deck.__qualname__ == "started.<locals>.run"
        asked.append(code)
        return 8e9 / (1 + 0.11 * code)

    monkeypatch.setattr(pfd_mc.pfd, "anchor_frequency", anchor_frequency)
    monkeypatch.setattr(pfd_mc.pfd, "operating_start", lambda corner, run_deck: {"vdd": 0.7})
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        band, frequencies = pfd_mc.band_for_target(StubCorner(), pool)
    best = min(range(32), key=lambda code: abs(8e9 / (1 + 0.11 * code) - 4e9))
    assert band == best
    assert sorted(asked[:3]) == sorted(pfd.ANCHORS)
    assert band in frequencies and set(frequencies) == set(asked)


def test_a_collapse_from_the_nodeset_goes_straight_to_the_finer_step(monkeypatch, capsys):
    calls = fake_band_runs(monkeypatch, [COLLAPSE])
    corner = FolderStub(8, {"xinj.q1": 0.35})
    assert pfd_mc.simulate(corner, "refc", 16, False, 1e-10, 1e8, 6e-10) == pfd.STEP
    assert calls == [pfd_mc.STEP, pfd.STEP]
    out = capsys.readouterr().out
    assert out.startswith("note: seed08/refc: the step collapsed at the 2 ps cap")
    assert "source stepping" not in out and "Timestep" not in out


def test_a_collapse_at_both_steps_from_the_nodeset_fails(monkeypatch):
    calls = fake_band_runs(monkeypatch, [COLLAPSE, COLLAPSE])
    with pytest.raises(pfd_mc.spice.SimulationError):
        pfd_mc.simulate(FolderStub(8, {"xinj.q1": 0.35}), "refc", 16, False, 1e-10, 1e8, 6e-10)
    assert calls == [pfd_mc.STEP, pfd.STEP]


def test_the_gate_deck_still_tries_source_stepping_after_a_collapse(capsys):
    tries = []

    def job(search):
        tries.append(search)
        if search == pfd_mc.NODESET:
            raise pfd_mc.spice.SimulationError(COLLAPSE)
        return "done"

    assert pfd_mc.with_fallback("gates", job, WITH_NODESET) == "done"
    assert tries == [pfd_mc.NODESET, pfd_mc.SOURCE_STEPPING]
    assert capsys.readouterr().out.startswith("note: gates: the step collapsed after the operating point")
