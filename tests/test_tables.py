import numpy as np
import pytest

import tables

VT = 0.3
K = 2e-4


def square_law(vgs):
    return K * np.clip(vgs - VT, 0, None) ** 2


def test_slope_of_a_square_law():
    vgs = np.linspace(0.35, 0.7, 71)
    gm = tables.central_slope(vgs, square_law(vgs))
    assert gm == pytest.approx(2 * K * (vgs - VT), rel=1e-9)


def test_slope_of_a_linear_output_curve():
    vds = 0.35
    conductance = 3e-6
    gds = tables.two_point_slope(conductance * (vds - 0.005), conductance * (vds + 0.005), 0.01)
    assert gds == pytest.approx(conductance)


def test_slope_rejects_bad_input():
    with pytest.raises(ValueError):
        tables.central_slope([0, 0.1, 0.1], [1, 2, 3])
    with pytest.raises(ValueError):
        tables.central_slope([0, 0.1, 0.2], [1, 2])
    with pytest.raises(ValueError):
        tables.central_slope([0, 0.1, 0.2], [1, np.nan, 3])
    with pytest.raises(ValueError):
        tables.two_point_slope([1, 2], [1, 2, 3], 0.01)
    with pytest.raises(ValueError):
        tables.two_point_slope([1, 2], [1, 3], -0.01)


def test_rows_of_an_exponential_device():
    slope = 25.0
    gain = 40.0
    cgg = 50e-18
    vgs = np.round(np.arange(0, 0.7 + 1e-9, tables.FINE_STEP), 4)
    current = 1e-9 * np.exp(slope * vgs)
    gm_expected = slope * current
    gds = gm_expected / gain
    low = current - gds * tables.VDS_DELTA / 2
    high = current + gds * tables.VDS_DELTA / 2
    gm, _, rows = tables.gmid_rows(vgs, current, low, high, np.full(vgs.size, cgg))

    assert len(rows) == 29
    assert gm[1:-1] == pytest.approx(gm_expected[1:-1], rel=1e-2)
    table = np.array(rows, dtype=float)
    assert table[:, 0] == pytest.approx(np.arange(29) * 0.025)
    assert table[:, 4] == pytest.approx(slope, rel=1e-2)
    assert table[:, 5] == pytest.approx(gain, rel=1e-2)
    ft = table[:, 2] / (2 * np.pi * cgg) / 1e9
    assert table[:, 7] == pytest.approx(ft, rel=1e-2)


def test_current_at_gm_id_on_a_square_law():
    vgs = np.linspace(0.32, 0.7, 381)
    current = square_law(vgs)
    ratio = 2 / (vgs - VT)
    assert tables.current_at_gm_id(current, ratio, 12) == pytest.approx(K / 36, rel=1e-3)
    assert tables.current_at_gm_id(current, ratio, 15) == pytest.approx(K / 56.25, rel=1e-3)
    assert tables.gm_id_at_current(current, ratio, 10e-6) == pytest.approx(2 / np.sqrt(10e-6 / K), rel=1e-3)


def test_lookups_reject_out_of_range():
    vgs = np.linspace(0.32, 0.7, 39)
    current = square_law(vgs)
    ratio = 2 / (vgs - VT)
    with pytest.raises(ValueError):
        tables.current_at_gm_id(current, ratio, 200)
    with pytest.raises(ValueError):
        tables.gm_id_at_current(current, ratio, 1.0)
    with pytest.raises(ValueError):
        tables.gm_id_at_current(current[::-1], ratio, 10e-6)


def edge_pair(t, first, second, first_width, second_width, start_high):
    """Piecewise-linear wave with a 0-100% edge centred at each given time."""
    low, high = (1.0, 0.0) if start_high else (0.0, 1.0)
    knots = [0, first - first_width / 2, first + first_width / 2,
             second - second_width / 2, second + second_width / 2, t[-1]]
    return 0.7 * np.interp(t, knots, [low, low, high, high, low, low])


@pytest.mark.parametrize("fall_width, rise_width", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_inverter_delay_edges(fall_width, rise_width):
    t = np.linspace(0, 300e-12, 3001)
    vin = edge_pair(t, 50e-12, 200e-12, 10e-12, 10e-12, start_high=False)
    vout = edge_pair(t, 55e-12, 208e-12, fall_width, rise_width, start_high=True)
    rise, fall, slew = tables.inverter_delay(t, vin, vout, 0.7)
    assert rise == pytest.approx(8e-12, abs=1e-14)
    assert fall == pytest.approx(5e-12, abs=1e-14)
    assert slew == pytest.approx(0.6 * 20e-12, abs=1e-14)


def test_inverter_delay_rejects_a_missing_edge():
    t = np.linspace(0, 300e-12, 3001)
    vin = edge_pair(t, 50e-12, 200e-12, 10e-12, 10e-12, start_high=False)
    with pytest.raises(ValueError):
        tables.inverter_delay(t, vin, np.full(t.size, 0.7), 0.7)
    with pytest.raises(ValueError):
        tables.inverter_delay(t, vin, vin, 0.7)


def test_worst_in_both_orders():
    assert tables.worst([3.0, 7.0]) == 7.0
    assert tables.worst([7.0, 3.0]) == 7.0
    with pytest.raises(ValueError):
        tables.worst([])
    with pytest.raises(ValueError):
        tables.worst([1.0, np.nan])


def test_number_format():
    assert tables.number(1.0224e-5) == "1.02e-5"
    assert tables.number(37.95) == "38"
    assert tables.number(0.325, 4) == "0.325"
    with pytest.raises(ValueError):
        tables.number(float("inf"))


def test_csv_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    tables.write_csv(path, "nmos_lvt test", ["vgs", "gm_id"], [["0.3", "19"], ["0.35", "12.8"]])
    comments, columns, table = tables.read_csv(path)
    assert comments[0] == tables.HEADER
    assert columns == ["vgs", "gm_id"]
    assert table["gm_id"] == pytest.approx([19, 12.8])


def test_csv_rejects_garbled_files(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("vgs,gm_id\n0.3,19\n")
    with pytest.raises(ValueError):
        tables.read_csv(path)
    path.write_text(tables.HEADER + "\nvgs,gm_id\n0.3,19,4\n")
    with pytest.raises(ValueError):
        tables.read_csv(path)
    path.write_text(tables.HEADER + "\nvgs,gm_id\n")
    with pytest.raises(ValueError):
        tables.read_csv(path)


def test_sweep_file_checks(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("0 1e-9 0 2e-9\n0.005 3e-9 0.005 4e-9\n")
    scale, vectors = tables.read_sweep(path, ["a[ids]", "b[ids]"], 2)
    assert scale == pytest.approx([0, 0.005])
    assert vectors["b[ids]"] == pytest.approx([2e-9, 4e-9])
    with pytest.raises(ValueError):
        tables.read_sweep(path, ["a[ids]"], 2)
    with pytest.raises(ValueError):
        tables.read_sweep(path, ["a[ids]", "b[ids]"], 141)
    path.write_text("0 1e-9 0 2e-9\n0.005 nan? 0.005 4e-9\n")
    with pytest.raises(ValueError):
        tables.read_sweep(path, ["a[ids]", "b[ids]"], 2)
