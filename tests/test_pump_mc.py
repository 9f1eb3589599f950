import pytest

import pump_mc

CELLS = """.subckt cp vdd vss up dn en out nbias pbias
NMa out up vdd vdd pmos_lvt l=20n nfin=4
.ends cp
.subckt bias vdd vss en nbias pbias vmid
NMb nbias nbias vss vss nmos_lvt l=20n nfin=2
.ends bias
"""
DECK = """* pump DC sweep at tt
.include header.spice
.include cells.spice
vsup vdd 0 0.7
xbias vdd 0 vdd nbias pbias vmid bias
xcp vdd 0 up dn en out nbias pbias cp
.control
wrdata up.txt i(vout)
wrdata dn.txt i(vout)
wrdata idle.txt i(vout)
.endc
"""


def test_seeded_deck_replaces_both_instances_and_includes_the_copies(tmp_path):
    deck, summary = pump_mc.seeded_deck(DECK, CELLS, 4, str(tmp_path))
    lines = deck.splitlines()
    assert "xbias vdd 0 vdd nbias pbias vmid bias__xbias" in lines
    assert "xcp vdd 0 up dn en out nbias pbias cp__xcp" in lines
    include = f".include {tmp_path}/mismatch_4.sp"
    assert lines.index(include) == lines.index(".include cells.spice") + 1
    assert (tmp_path / "mismatch_4.sp").read_text().count("delvtrand=") == 2
    assert summary.startswith("seed 4: 2 transistors")


def test_seeded_deck_fails_without_the_pump():
    with pytest.raises(Exception):
        pump_mc.seeded_deck(DECK.replace("xcp ", "* xcp "), CELLS, 1, "/nonexistent")


def test_renamed_moves_every_data_file():
    text = pump_mc.renamed(DECK, "seed_3")
    assert "wrdata seed_3_up.txt" in text and "wrdata seed_3_dn.txt" in text and "wrdata seed_3_idle.txt" in text


def test_worst_is_the_largest_figure():
    assert pump_mc.worst([0.5, 2.5, 1.0]) == (1, 2.5)


def test_stats_names_the_worst_seed_in_either_order():
    assert pump_mc.stats([0.5, 3.5, 1.0], (7, 8, 9))[:2] == (8, 3.5)
    assert pump_mc.stats([3.5, 0.5, 1.0], (7, 8, 9))[:2] == (7, 3.5)
    seed, largest, mean, sigma = pump_mc.stats([1.0, 3.0], (1, 2))
    assert mean == pytest.approx(2.0) and sigma == pytest.approx(2 ** 0.5)


def test_stats_fails_without_a_figure_for_every_seed():
    with pytest.raises(ValueError):
        pump_mc.stats([1.0, 2.0], (1, 2, 3))
    with pytest.raises(ValueError):
        pump_mc.stats([1.0], (1,))


class Runs:
    """A stand-in for spice.run that fails the first `failures` decks it is given."""

    def __init__(self, failures):
        self.failures = failures
        self.decks = []

    def __call__(self, corner, name, deck):
        self.decks.append(deck)
        if len(self.decks) <= self.failures:
            raise pump_mc.spice.SimulationError(f"{name}: Error: Transient op failed, timestep too small")


SEEDED = DECK.replace("vsup vdd", pump_mc.spice.SOLVER_OPTIONS + "\nvsup vdd")


def test_run_seed_keeps_the_first_deck_that_converges(capsys):
    runs = Runs(0)
    pump_mc.run_seed(None, "seed_1", SEEDED, runs)
    assert runs.decks == [SEEDED]
    assert capsys.readouterr().out == ""


def test_run_seed_tries_each_retry_in_turn_and_notes_it(capsys):
    runs = Runs(2)
    pump_mc.run_seed(None, "seed_2", SEEDED, runs)
    assert len(runs.decks) == 3
    assert pump_mc.RETRY_OPTIONS[0] in runs.decks[1] and pump_mc.spice.SOLVER_OPTIONS not in runs.decks[1]
    assert pump_mc.RETRY_OPTIONS[1] in runs.decks[2]
    assert capsys.readouterr().out.count("note: seed_2 runs again") == 2


def test_run_seed_fails_once_every_retry_has_failed():
    runs = Runs(3)
    with pytest.raises(pump_mc.spice.SimulationError):
        pump_mc.run_seed(None, "seed_3", SEEDED, runs)
    assert len(runs.decks) == 3


def test_run_seed_fails_on_a_deck_without_the_solver_options():
    with pytest.raises(pump_mc.spice.SimulationError):
        pump_mc.run_seed(None, "seed_4", DECK, Runs(0))
