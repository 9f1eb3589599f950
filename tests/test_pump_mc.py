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
