import math

import numpy as np
import pytest

import mismatch

CELLS = """* two-level test netlist
.subckt inv vdd vss a y
NMp y a vdd vdd pmos_lvt l=20n nfin=2
NMn y a vss vss nmos_lvt l=20n
+ nfin=8
Cw_y y vss {cwire*cfac}
.ends inv
.subckt chain vdd vss a y
x1 vdd vss a m inv
x2 vdd vss m y inv
.ends chain
"""
TOP = ["xdut vdd 0 in out chain", "xload vdd 0 out end inv"]


def offsets(seed, selected=None):
    draw = mismatch.Draw(CELLS, seed, selected)
    draw.top(TOP)
    return draw.devices


def test_a_seed_gives_the_same_offsets_twice():
    assert offsets(11) == offsets(11)
    assert offsets(11) != offsets(12)


def test_every_instance_has_its_own_copy_and_offset():
    draw = mismatch.Draw(CELLS, 3)
    top = draw.top(TOP)
    assert "chain__xdut" in top and "inv__xload" in top
    text = draw.netlist()
    for copy in ("inv__xdut_x1", "inv__xdut_x2", "inv__xload"):
        assert f".subckt {copy} vdd vss a y" in text and f".ends {copy}" in text
    paths = [device for device, _, _ in draw.devices]
    assert len(paths) == len(set(paths)) == 6
    assert text.count("delvtrand=") == 6


def test_selection_limits_the_offsets_to_the_chosen_instances():
    devices = offsets(5, lambda path, cell: path == "xdut.x2")
    assert {device for device, _, _ in devices} == {"xdut.x2.nmp", "xdut.x2.nmn"}


@pytest.mark.parametrize("fins", [1, 4, 96])
def test_sigma_over_many_draws(fins):
    shifts = np.array([mismatch.offset(seed, "xdut.x1.nmn", fins) for seed in range(4000)])
    expected = 0.012 / math.sqrt(fins)
    assert abs(shifts.std() / expected - 1) < 0.05
    assert abs(shifts.mean()) < 4 * expected / math.sqrt(shifts.size)


@pytest.mark.parametrize("garbled", [
    "NMn y a vss vss nmos_lvt l=20n",
    "NMn y a vss nmos_lvt l=20n nfin=4",
    "NMn y a vss vss nmos_lvt l=20n nfin=two",
    "NMn y a vss vss nmos_lvt l=20n nfin=4 delvtrand=0.01",
    "Qn y a vss npn",
    "xn y a vss missing_cell",
])
def test_a_garbled_netlist_line_fails(garbled):
    text = CELLS.replace("NMn y a vss vss nmos_lvt l=20n\n+ nfin=8", garbled)
    with pytest.raises(mismatch.MismatchError):
        mismatch.Draw(text, 1).top(TOP)


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.subcircuits(".subckt inv a y\nNMn y a 0 0 nmos_lvt l=20n nfin=2\n")
