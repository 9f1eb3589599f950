import glob
import os

import numpy as np
import pytest

import mismatch
import pfd
import phases

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS
EDGE = 8 * PS


def clock(rises, highs, stop, step=0.25 * PS):
    """Trapezoid clock crossing vdd/2 at each rise and again high time later."""
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        fall = rise + high
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    times, levels = zip(*points)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, times, levels)


def eight_phases(offsets, duties, cycles=9, first=40 * PS, drop=None):
    """Eight clocks at k/8 of the period plus an offset each; drop=(phase, cycle) leaves one edge out."""
    stop = first + (cycles + 1) * PERIOD
    waves = []
    for phase in range(8):
        rises = first + phase * PERIOD / 8 + offsets[phase] + PERIOD * np.arange(cycles)
        highs = np.full(cycles, duties[phase] * PERIOD)
        if drop is not None and drop[0] == phase:
            rises = np.delete(rises, drop[1])
            highs = np.delete(highs, drop[1])
        t, wave = clock(rises, highs, stop)
        waves.append(wave)
    return t, waves


OFFSETS = np.array([0.4, -1.1, 0.0, 2.3, -0.6, 0.9, -2.0, 1.5]) * PS
DUTIES = np.array([0.50, 0.52, 0.47, 0.505, 0.49, 0.53, 0.515, 0.45])


def test_phase_errors_of_known_offsets_and_duty():
    t, waves = eight_phases(OFFSETS, DUTIES)
    period, errors, duty = phases.phase_errors(t, waves, VDD / 2, 2, 4)
    assert period == pytest.approx(PERIOD, abs=0.01 * PS)
    # measured against phase 0's own edge
    assert errors == pytest.approx(OFFSETS - OFFSETS[0], abs=0.01 * PS)
    assert duty == pytest.approx(DUTIES, abs=1e-4)


def test_phase_errors_use_the_run_period():
    t, waves = eight_phases(np.zeros(8), np.full(8, 0.5))
    stretched = t * 1.02
    period, errors, duty = phases.phase_errors(stretched, waves, VDD / 2, 2, 4)
    assert period == pytest.approx(1.02 * PERIOD, abs=0.01 * PS)
    assert np.abs(errors).max() < 0.01 * PS
    assert duty == pytest.approx(np.full(8, 0.5), abs=1e-4)


def test_a_missing_rising_edge_fails():
    t, waves = eight_phases(OFFSETS, DUTIES, drop=(5, 3))
    with pytest.raises(ValueError, match="phase 5"):
        phases.phase_errors(t, waves, VDD / 2, 2, 4)


def test_a_phase_that_never_falls_fails():
    t, waves = eight_phases(OFFSETS, DUTIES)
    waves[3] = np.where(t > 700 * PS, VDD, waves[3])
    with pytest.raises(ValueError, match="phase 3"):
        phases.phase_errors(t, waves, VDD / 2, 2, 4)


def test_too_few_cycles_fail():
    t, waves = eight_phases(OFFSETS, DUTIES, cycles=5)
    with pytest.raises(ValueError, match="phase 0"):
        phases.phase_errors(t, waves, VDD / 2, 2, 4)


def test_phase_order_in_ring_order_and_swapped():
    t, waves = eight_phases(OFFSETS, DUTIES)
    assert phases.phase_order(t, waves, VDD / 2, 2, 4) == list(range(8))
    swapped = [waves[0], waves[5]] + waves[2:5] + [waves[1]] + waves[6:]
    assert phases.phase_order(t, swapped, VDD / 2, 2, 4) == [0, 5, 2, 3, 4, 1, 6, 7]


def test_phase_order_with_phases_exactly_in_their_slots():
    t, waves = eight_phases(np.zeros(8), np.full(8, 0.5))
    assert phases.phase_order(t, waves, VDD / 2, 2, 4) == list(range(8))


def made_up_frequency(vctrl):
    return 3.3e9 + 3.0e9 * (vctrl - 0.25) + 4.0e9 * (vctrl - 0.35) ** 2


@pytest.mark.parametrize("target", [3.45e9, 3.7e9, 3.85e9])
def test_vctrl_search_reaches_the_target(target):
    points = [(0.35, made_up_frequency(0.35))]
    for _ in range(phases.SECANT_LIMIT):
        if abs(points[-1][1] / target - 1) <= phases.TOLERANCE:
            break
        vctrl = phases.next_vctrl(points, target)
        points.append((vctrl, made_up_frequency(vctrl)))
    assert abs(points[-1][1] / target - 1) <= phases.TOLERANCE
    # the first step goes toward the target by the fixed step
    assert points[1][0] == pytest.approx(0.35 + np.sign(target - points[0][1]) * phases.VCTRL_STEP)


def test_vctrl_search_secant_step():
    points = [(0.35, 3.6e9), (0.37, 3.66e9)]
    assert phases.next_vctrl(points, 4.0e9) == pytest.approx(0.37 + 0.34e9 / 3.0e9)


def test_vctrl_search_refuses_flat_falling_and_far_steps():
    with pytest.raises(ValueError):
        phases.next_vctrl([(0.35, 3.6e9), (0.37, 3.6e9)], 4e9)
    with pytest.raises(ValueError):
        phases.next_vctrl([(0.35, 3.6e9), (0.37, 3.5e9)], 4e9)
    with pytest.raises(ValueError):
        phases.next_vctrl([(0.35, 3.0e9), (0.37, 3.01e9)], 4e9)
    with pytest.raises(ValueError):
        phases.next_vctrl([], 4e9)


def test_nearest_band_from_a_period_line():
    def frequency(code):
        return 1 / (180 * PS + code * 6 * PS)
    assert pfd.source_band({4: frequency(4), 24: frequency(24)}, frequency(11) * 1.01) == 11
    assert pfd.source_band({4: frequency(4), 24: frequency(24)}, 10e9) == 0
    with pytest.raises(ValueError):
        pfd.source_band({4: frequency(24), 24: frequency(4)}, 4e9)


def test_spread_is_the_largest_column_deviation():
    errors = np.array([[0.0, 1.0, 0.0], [0.0, -1.0, 2.0], [0.0, 0.0, -2.0]])
    assert phases.spread(errors) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        phases.spread(errors[:1])


INJECTOR = """.subckt injector vdd vss ref inj_en vctrl nbias b0 b1 b2 b3 b4 pulse refc refd
NMpg1 pulse_n q3 vdd vdd pmos_lvt l=20n nfin=16
NMpd1 pulse pulse_n vdd vdd pmos_lvt l=20n nfin=5
NMnd1 pulse pulse_n vss vss nmos_lvt l=20n nfin=4
NMpd2 dummy_inj pulse_n vdd vdd pmos_lvt l=20n nfin=4
NMnd2 dummy_inj pulse_n vss vss nmos_lvt l=20n nfin=3
Cw_pulse_n pulse_n vss {cwire*cfac}
Cw_pulse pulse vss {cwire*cfac}
.ends injector
"""


def test_switch_driver_follows_the_injector():
    text = phases.switch_driver(INJECTOR)
    cells = mismatch.subcircuits(text)
    header, body = cells[phases.DRIVER]
    assert header[2:] == ["vdd", "vss", "pulse_n", "pulse"]
    assert body == ["NMpd1 pulse pulse_n vdd vdd pmos_lvt l=20n nfin=5",
                    "NMnd1 pulse pulse_n vss vss nmos_lvt l=20n nfin=4",
                    "Cw_pulse pulse vss {cwire*cfac}"]


def test_switch_driver_missing_device_fails():
    with pytest.raises(ValueError, match="mnd1"):
        phases.switch_driver(INJECTOR.replace("NMnd1", "NMnx1"))
    with pytest.raises(ValueError):
        phases.switch_driver(INJECTOR.replace(".subckt injector", ".subckt other").replace(".ends injector",
                                                                                          ".ends other"))


def test_every_bench_device_gets_an_offset_from_the_cells():
    cells = os.path.join(os.path.dirname(__file__), "..", "cells")
    text = "\n".join(open(path).read() for path in sorted(glob.glob(os.path.join(cells, "*.sp"))))
    draw = mismatch.Draw(text + phases.switch_driver(text), 7)
    draw.top(phases.bench_instances())
    devices = {device for device, _, _ in draw.devices}
    assert {"xdriver.mpd1", "xdriver.mnd1", "xring.xs0.minj", "xring.xh3.mhold", "xlanes.xlane7.mn2",
            "xtap0.mp1", "xdiv.xbit0.mn3", "xgate_fbd.mna", "xdummy_ff_1.mp1",
            "xdummy_load_7.mgate_p"} <= devices
    assert not any(device.startswith("xbias") for device in devices)


def lane_inputs(text, cell="lane_buf"):
    """(inp, inn) of every lane_buf instance in text."""
    pairs = []
    for line in mismatch.logical_lines(text):
        if line[0] in "xX":
            name, nodes, found, _ = mismatch.split_instance(line)
            if found == cell:
                pairs.append((nodes[2].lower(), nodes[3].lower()))
    return pairs


def read_cell(name):
    with open(os.path.join(os.path.dirname(__file__), "..", "cells", name + ".sp")) as handle:
        return handle.read()


def test_every_front_end_output_carries_two_lane_inputs_in_opposite_roles():
    pairs = lane_inputs(read_cell("lanes"))
    assert sorted(pairs) == sorted((f"front{k}", f"front{(k + 4) % 8}") for k in range(8))
    for k in range(8):
        assert [pair.index(f"front{k}") for pair in pairs if f"front{k}" in pair] in ([0, 1], [1, 0])


def ring_instances(cell):
    """(inp, inn, outp, outn) of every instance of cell in cells/ring.sp, in the file's order."""
    found_nodes = []
    for line in mismatch.logical_lines(read_cell("ring")):
        if line[0] in "xX":
            _, nodes, found, _ = mismatch.split_instance(line)
            if found == cell:
                found_nodes.append(tuple(node.lower() for node in nodes[2:6]))
    return found_nodes


def front_end_inputs():
    """{(outp, outn): (inp, inn)} of the ring cell's lane front ends."""
    return {(outp, outn): (inp, inn) for inp, inn, outp, outn in ring_instances("lane_front")}


def test_every_front_end_is_fed_like_the_ring_stage_of_its_phase():
    fronts = front_end_inputs()
    stages = ring_instances("ring_stage")
    assert len(fronts) == len(stages) == 4
    for stage in stages:
        k = int(stage[2][2:])
        assert fronts[(f"front{k}", f"front{k + 4}")] == stage[:2]


def test_the_dummy_stage_carries_the_same_lane_front_end():
    assert lane_inputs(read_cell("injector"), cell="lane_front") == [("refc", "refcn")]
    assert sorted(lane_inputs(read_cell("injector"))) == [("front_n", "front_p"), ("front_p", "front_n")]


def test_the_macro_and_the_phases_bench_place_the_same_lanes():
    macro = [line for line in mismatch.logical_lines(read_cell("gigainject")) if line.split()[-1] == "lanes"]
    bench = [line for line in phases.bench_instances() if line.split()[-1] == "lanes"]
    assert len(macro) == len(bench) == 1
    assert macro[0].replace("vss", "0").split()[1:] == bench[0].split()[1:]
    assert "phase_buf" not in " ".join(line for line in mismatch.logical_lines(read_cell("gigainject"))
                                       if line.lower().startswith("xlane"))


class DeckCorner:
    name = "tt"
    vdd = 0.7

    def preamble(self, title, parents=()):
        return title + "\n"


def test_seeds_start_from_the_nominal_nodes_by_newton():
    held = {"nbias": 0.31, "xring.xs0.a": 0.12}
    text = phases.deck(DeckCorner(), "seed_01", 9, 0.34, 1e-9, phases.bench_instances(), nodeset=held)
    assert phases.SEED_SOLVER in text.splitlines() and phases.SOLVER not in text.splitlines()
    assert ".nodeset v(nbias)=0.310000 v(xring.xs0.a)=0.120000" in text.splitlines()
    plain = phases.deck(DeckCorner(), "nominal", 9, 0.34, 1e-9, phases.bench_instances())
    assert phases.SOLVER in plain.splitlines() and ".nodeset" not in plain


def test_the_held_deck_prints_its_operating_point_alone():
    text = phases.deck(DeckCorner(), "held", 9, 0.34, None, phases.bench_instances())
    assert "op" in text.splitlines() and "print all" in text.splitlines()
    assert ".tran" not in text and "wrdata" not in text


def test_held_nodes_hold_every_net_between_the_bench_instances():
    text = phases.deck(DeckCorner(), "held", 9, 0.34, None, phases.bench_instances())
    driven = {"0", "vdd", "vctrl", "ring_en"} | {f"band{bit}" for bit in range(5)}
    nets = set()
    for line in text.splitlines():
        if line[:1].lower() == "x":
            nets.update(net.lower() for net in line.split()[1:-1])
    nets -= driven
    assert {net for net in nets if net.startswith("front")}
    printed = "\n".join(f"{net} = 1.0e-01" for net in sorted(nets))
    assert set(phases.spice.node_voltages(printed, phases.HELD_NODES)) == nets


def test_held_nodes_leave_out_the_bench_sources():
    printed = "\n".join(["vdd = 7.0e-01", "band0 = 7.0e-01", "band0_source = 7.0e-01", "ring_en = 0.0e+00",
                         "ring_en_source = 0.0e+00", "vctrl = 3.4e-01", "nbias = 3.1e-01", "pbias = 3.8e-01",
                         "rph3 = 7.0e-01", "ph3 = 7.0e-01", "tap3 = 0.0e+00", "state1 = 0.0e+00",
                         "xdiv.xbit1.qbi = 0.0e+00"])
    found = phases.spice.node_voltages(printed, phases.HELD_NODES)
    assert sorted(found) == ["nbias", "pbias", "ph3", "rph3", "state1", "tap3", "xdiv.xbit1.qbi"]
