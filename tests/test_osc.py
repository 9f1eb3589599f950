import numpy as np
import pytest

import osc


def square(frequency, cycles=8, points=50, vdd=0.7, start=0.3):
    t = np.arange(int(cycles * points)) / (frequency * points)
    v = vdd / 2 * (1 + np.sin(2 * np.pi * (frequency * t - start)))
    return t, v


def test_run_frequency_known_sine():
    t, v = square(4e9)
    assert osc.run_frequency(t, v, 0.7) == pytest.approx(4e9, rel=1e-3)


def test_run_frequency_uses_rising_edges_after_skip():
    # first cycle at half speed, as a slow start would be
    t1, v1 = square(2e9, cycles=1)
    t2, v2 = square(4e9, cycles=6)
    t = np.concatenate((t1, t1[-1] + t1[1] + t2))
    v = np.concatenate((v1, v2))
    assert osc.run_frequency(t, v, 0.7, skip=1) == pytest.approx(4e9, rel=1e-2)


def test_run_frequency_too_few_edges():
    t, v = square(4e9, cycles=2)
    with pytest.raises(ValueError):
        osc.run_frequency(t, v, 0.7)


def test_run_frequency_flat_or_bad_supply():
    t = np.linspace(0, 1e-9, 200)
    with pytest.raises(ValueError):
        osc.run_frequency(t, np.zeros_like(t), 0.7)
    t, v = square(4e9)
    with pytest.raises(ValueError):
        osc.run_frequency(t, v, 0.0)


def test_tuning_limits():
    low = [5.0, 4.0, 3.0]
    high = [6.0, 4.8, 3.5]
    assert osc.tuning_limits(low, high) == (3.0, 6.0)


def test_overlap_known_value():
    # band 1 spans 4.0..5.0, band 0 spans 4.5..5.5, shared 0.5 of a width of 1.0
    assert osc.overlap_pct([4.5, 4.0], [5.5, 5.0]) == pytest.approx(50.0)


def test_overlap_uses_narrower_band():
    # shared 0.2, widths 1.0 and 0.4
    assert osc.overlap_pct([4.8, 4.6], [5.8, 5.0]) == pytest.approx(50.0)
    assert osc.overlap_pct([4.6, 4.8], [5.0, 5.8]) == pytest.approx(50.0)


def test_overlap_worst_pair_in_either_order():
    # pairs share 60% and 25%, first one way round and then the other
    poor_last = osc.overlap_pct([5.0, 4.6, 4.0], [6.0, 5.6, 4.8])
    poor_first = osc.overlap_pct([5.2, 4.4, 4.0], [6.0, 5.4, 5.0])
    assert poor_last == pytest.approx(25.0)
    assert poor_first == pytest.approx(25.0)


def test_overlap_gap_is_negative():
    assert osc.overlap_pct([5.0, 4.0], [5.5, 4.5]) == pytest.approx(-100.0)


def test_overlap_ends_in_either_order():
    # a falling tuning slope must give the same spans
    assert osc.overlap_pct([5.5, 5.0], [4.5, 4.0]) == pytest.approx(50.0)


def test_overlap_rejects_garbled_input():
    with pytest.raises(ValueError):
        osc.overlap_pct([5.0], [5.5])
    with pytest.raises(ValueError):
        osc.overlap_pct([5.0, 4.0], [5.5])
    with pytest.raises(ValueError):
        osc.overlap_pct([5.0, float("nan")], [5.5, 4.5])
    with pytest.raises(ValueError):
        osc.overlap_pct([5.0, 4.0], [5.0, 4.5])


def test_local_kvco_sign_and_scale():
    assert osc.local_kvco(3.99e9, 4.01e9) == pytest.approx(1e9)
    assert osc.local_kvco(4.01e9, 3.99e9) == pytest.approx(-1e9)
    with pytest.raises(ValueError):
        osc.local_kvco(3.99e9, 4.01e9, step=0)


def test_kvco_ratio_worst_band_in_either_order():
    assert osc.kvco_ratio_max({0: [1.0, 1.2, 1.5], 16: [1.0, 3.0, 2.0]}) == pytest.approx(3.0)
    assert osc.kvco_ratio_max({0: [2.0, 3.0, 1.0], 16: [1.0, 1.2, 1.5]}) == pytest.approx(3.0)


def test_kvco_ratio_rejects_bad_values():
    with pytest.raises(ValueError):
        osc.kvco_ratio_max({})
    with pytest.raises(ValueError):
        osc.kvco_ratio_max({0: [1.0, -1.0, 2.0]})
    with pytest.raises(ValueError):
        osc.kvco_ratio_max({0: [1.0]})


def test_window_power_sign_and_value():
    t = np.linspace(0, 1e-9, 101)
    current = np.full_like(t, -1e-3)
    assert osc.window_power(t, current, 0.7, 0.2e-9, 0.8e-9) == pytest.approx(0.7e-3)


def test_sweep_plan_covers_every_band_and_kvco_point():
    plan = osc.sweep_plan()
    points = {(band, vctrl) for _, band, vctrl, _, _ in plan}
    for band in range(32):
        assert (band, 0.25) in points and (band, 0.45) in points
    for band in (0, 16, 31):
        for vctrl in (0.24, 0.26, 0.34, 0.36, 0.44, 0.46):
            assert (band, vctrl) in points
    assert len({name for name, *_ in plan}) == len(plan)


OP_PRINT = """
cp_out = 3.500000e-01
nbias = 3.112345e-01
pbias = 3.804000e-01
vdd_bias = 7.000000e-01
xbias.ng = 2.945000e-01
xcp.xcore.ps1 = 6.812000e-01
n.xcp.xcore.nmpu6#t = 6.900000e-01
vbias#branch = -2.500000e-04
"""


def test_node_voltages_keeps_bias_and_pump_nodes():
    found = osc.spice.node_voltages(OP_PRINT, ("nbias", "pbias", "xbias.", "xcp."))
    assert found == {"nbias": 0.3112345, "pbias": 0.3804, "xbias.ng": 0.2945, "xcp.xcore.ps1": 0.6812}


def test_node_voltages_needs_nbias_and_pbias():
    with pytest.raises(RuntimeError):
        osc.spice.node_voltages("xbias.ng = 2.9e-01\npbias = 3.8e-01\n", ("nbias", "pbias", "xbias."))
    with pytest.raises(RuntimeError):
        osc.spice.node_voltages("", ("nbias", "pbias"))



HELD_PRINT = """
b0 = 0.000000e+00
bsrc0 = 0.000000e+00
cp_out = 3.500000e-01
en = 0.000000e+00
ensrc = 0.000000e+00
lane3 = 7.000000e-01
nbias = 3.112345e-01
pbias = 3.804000e-01
ph3 = 6.999000e-01
pulse = 0.000000e+00
tap3 = 1.000000e-05
vcsrc = 4.500000e-01
vctrl = 4.500000e-01
vdd_ring = 7.000000e-01
xring.xstage3.a = 1.200000e-01
n.xring.xstage3.nm1#t = 1.000000e-01
vring#branch = -2.500000e-04
"""


def test_held_nodes_leave_out_the_driven_nodes():
    found = osc.spice.node_voltages(HELD_PRINT, osc.HELD_NODES)
    assert found == {"lane3": 0.7, "nbias": 0.3112345, "pbias": 0.3804, "ph3": 0.6999, "tap3": 1e-05,
                     "xring.xstage3.a": 0.12}


def test_held_nodes_hold_every_net_between_the_sweep_blocks():
    lines = osc.circuit("header.spice", "cells.spice", ".", 0.7, {"nbias": 0.31}, osc.SWEEP_SOLVER)
    driven = {"0", "vctrl", "en", "pulse", "cp_out"} | {f"b{bit}" for bit in range(5)}
    nets = set()
    for line in lines:
        if line[:1].lower() == "x":
            nets.update(net.lower() for net in line.split()[1:-1])
    nets = {net for net in nets if net not in driven and not net.startswith("vdd")}
    assert {net for net in nets if net.startswith("front")}
    printed = "\n".join(f"{net} = 1.0e-01" for net in sorted(nets | {"nbias", "pbias"}))
    assert set(osc.spice.node_voltages(printed, osc.HELD_NODES)) == nets | {"nbias", "pbias"}


def test_the_sweep_tries_newton_before_gmin_stepping():
    assert "noopiter" in osc.SOLVER and "noopiter" not in osc.SWEEP_SOLVER
    lines = osc.circuit("header.spice", "cells.spice", ".", 0.7, {"nbias": 0.31, "xring.a": 0.12}, osc.SWEEP_SOLVER)
    assert osc.SWEEP_SOLVER in lines and osc.SOLVER not in lines
    assert ".nodeset v(nbias)=0.310000 v(xring.a)=0.120000" in lines


def test_a_run_that_stalls_goes_again_with_its_own_band_and_vctrl():
    plan = [("b14_v450", 14, 0.45, "previous", 1.15), ("b15_v450", 15, 0.45, "previous", 1.15)]
    lines = osc.control(plan, 0.7)
    first = lines.index("echo step_collapse_retry b14_v450")
    retry = lines[first:lines.index("end", first)]
    assert retry[1] == "reset"
    assert retry[2:8] == ["alter vb0 dc=0", "alter vb1 dc=0.7", "alter vb2 dc=0.7", "alter vb3 dc=0.7",
                          "alter vb4 dc=0", "alter vvc dc=0.45"]
    assert retry[-1] == "tran $&tmax $&tstop 0 $&tmax"
    assert "echo step_collapse_retry b15_v450" in lines
    assert f"let tmax = {osc.TMAX_CAP:.2e}" in lines and osc.TMAX_CAP == 4e-12
