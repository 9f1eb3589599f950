import pytest

import margins

ROWS = [
    {"name": "reach", "min": 4.8, "unit": "GHz"},
    {"name": "jitter", "max": 5, "corners": ["tt", "ss"]},
    {"name": "failures", "max": 0, "corners": ["tt"]},
    {"name": "window", "min": -1, "max": 1},
]


def test_margin_is_the_distance_inside_the_nearer_limit():
    assert margins.margin_pct(6.0, ROWS[0]) == pytest.approx(25.0)
    assert margins.margin_pct(6.0, ROWS[1]) == pytest.approx(-20.0)
    assert margins.margin_pct(0.0, ROWS[2]) is None
    assert margins.margin_pct(0.5, ROWS[3]) == pytest.approx(50.0)


def test_values_keep_the_first_file_and_refuse_a_foreign_file(tmp_path):
    first = tmp_path / "a.csv"
    second = tmp_path / "b.csv"
    first.write_text("row,where,value,unit,netlist\nreach,tt,5.0,GHz,schematic\n")
    second.write_text("row,where,value,unit,netlist\nreach,tt,9.0,GHz,schematic\nreach,ss,5.5,GHz,schematic\n")
    values = margins.read_values([str(first), str(second)])
    assert values[("reach", "tt")] == (5.0, "GHz") and values[("reach", "ss")] == (5.5, "GHz")
    foreign = tmp_path / "c.csv"
    foreign.write_text("name,value\nreach,5\n")
    with pytest.raises(ValueError):
        margins.read_values([str(foreign)])


def test_report_marks_the_worst_margin_and_leaves_unmeasured_blank():
    base = {("reach", "tt"): (6.0, "GHz"), ("reach", "ss"): (5.0, "GHz"), ("jitter", "tt"): (2.5, "ps")}
    doubled = {("reach", "tt"): (5.5, "GHz"), ("jitter", "tt"): (3.0, "ps"), ("jitter", "ss"): (4.0, "ps")}
    text = margins.report(ROWS[:2], base, doubled, [("0.15 fF", ["a"]), ("0.30 fF", ["b"])])
    assert "     - 4.167*" in text
    assert "     - 20*" in text
    reach_ff = text.split("   * - reach\n     - ff\n")[1].split("   * -")[0]
    assert reach_ff.splitlines()[:2] == ["     - ", "     - "]


def test_figures_fill_rows_that_values_csv_left_out(tmp_path):
    log = tmp_path / "run.txt"
    log.write_text("loop tt: locked=1, dj_pp_ps=2.639, power_mw=1.93\n"
                   "loop ss: the command of bench loop exited with 1\n"
                   "row lock, not measured: 1 of 3 runs gave no value\n")
    spec_rows = [{"name": "lock", "figure": "loop.locked", "min": 1},
                 {"name": "det_jitter", "figure": "loop.dj_pp_ps", "max": 5, "unit": "ps"},
                 {"name": "power", "figure": "loop.power_mw", "max": 12, "corners": ["ss"]}]
    figures = margins.read_figures([str(log)], spec_rows)
    assert figures == {("lock", "tt"): (1.0, ""), ("det_jitter", "tt"): (2.639, "ps")}
    assert margins.merged({("lock", "tt"): (0.0, "")}, figures)[("lock", "tt")] == (0.0, "")
