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


RESULT_ROWS = [
    {"name": "jitter", "figure": "loop.dj_pp_ps", "max": 5, "unit": "ps"},
    {"name": "lock_time", "figure": "model.lock_us", "max": 3, "unit": "us"},
    {"name": "power", "figure": "loop.power_mw", "max": 12, "unit": "mW", "corners": ["tt"]},
    {"name": "offset", "figure": "pfd_mc.static_offset_ps", "max": 3.5, "unit": "ps"},
]


def result_lines(table, name):
    """The eight cells of one row of the results table."""
    lines = table.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start:start + 8]]


def test_results_table_gives_both_loads_the_worst_margin_and_the_run():
    base = {("jitter", "tt"): (4.0, "ps"), ("jitter", "ss"): (2.0, "ps"), ("jitter", "ff"): (4.5, "ps"),
            ("lock_time", "tt"): (2.0, "us"), ("power", "tt"): (3.0, "mW")}
    doubled = {("jitter", "tt"): (5.5, "ps"), ("lock_time", "tt"): (2.1, "us"), ("power", "tt"): (2.0, "mW")}
    table = margins.results_table(RESULT_ROWS, base, doubled, pending={"offset"})
    assert result_lines(table, "jitter") == ["jitter", "at most 5 ps", "4 / 5.5", "2 / -", "4.5 / -", "-10",
                                             "schematic", "met at 0.15 fF only"]
    assert result_lines(table, "lock_time")[5:] == ["30", "model, fitted at the corner", "met"]
    assert result_lines(table, "power")[2:6] == ["3 / 2", "", "", "75"]
    assert result_lines(table, "offset")[2:] == ["- / -", "- / -", "- / -", "", "schematic", "listed as not met"]


def test_a_figure_outside_its_limit_at_the_base_load_is_not_met():
    table = margins.results_table(RESULT_ROWS[:1], {("jitter", "ss"): (6.0, "ps")}, {})
    assert result_lines(table, "jitter")[-1] == "not met"


def test_the_datasheet_table_goes_between_its_markers_only():
    sheet = f"Results\n\n{margins.START}\nold\n{margins.END}\n\nAfter\n"
    out = margins.with_results(sheet, f"{margins.START}\nnew\n{margins.END}\n")
    assert out == f"Results\n\n{margins.START}\nnew\n{margins.END}\n\nAfter\n"
    with pytest.raises(ValueError):
        margins.with_results("no markers\n", "table\n")


def test_pending_rows_are_the_spec_keys_only(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gigainject:spec:flow_setup   not built\nlock_range   short at tt\n\n"
                    "gigainject:faults   one missing\n")
    assert margins.pending_rows(path) == {"flow_setup"}


def test_a_figure_with_its_own_run_kind_overrides_its_bench():
    assert margins.run_kind({"figure": "model.lock_us"}) == "model, fitted at the corner"
    assert margins.run_kind({"figure": "model.nbias_wait_margin_ns"}) == "schematic, start-up run"
    assert margins.run_kind({"figure": "pfd_mc.static_offset_ps"}) == "schematic"


def test_readme_table_names_the_worst_corner_at_each_load():
    base = {("jitter", "tt"): (4.0, "ps"), ("jitter", "ss"): (2.0, "ps"), ("jitter", "ff"): (4.5, "ps"),
            ("power", "tt"): (3.0, "mW")}
    doubled = {("jitter", "tt"): (5.5, "ps"), ("jitter", "ff"): (4.2, "ps")}
    table = margins.readme_table(RESULT_ROWS, base, doubled, pending={"offset"})
    lines = {line.split(" | ")[0].lstrip("| "): line for line in table.splitlines() if line.startswith("| ")}
    assert lines["jitter"] == "| jitter | at most 5 ps | 4.5 (ff) | 5.5 (tt) | schematic | not met |"
    assert "| 3 (tt) |  |" in lines["power"]
    assert lines["offset"].endswith("| listed as not met |")
    assert table.startswith(margins.README_START) and table.rstrip().endswith(margins.README_END)


def test_readme_table_worst_of_a_lower_limit_is_the_least():
    row = {"name": "reach", "min": 4.8, "unit": "GHz", "figure": "osc.f_max_ghz"}
    found = margins.worst(row, {("reach", "tt"): (6.0, "GHz"), ("reach", "ss"): (5.0, "GHz"),
                                ("reach", "ff"): (7.0, "GHz")})
    assert found == (5.0, "ss")
    assert margins.worst(row, {}) is None


def bench_folder(tmp_path, texts):
    for (bench, corner), text in texts.items():
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "bench_time.txt").write_text(text)
    return str(tmp_path)


def test_bench_times_read_wall_and_cpu_of_each_run(tmp_path):
    folder = bench_folder(tmp_path, {("loop", "tt"): "wall_s 1200.50 cpu_s 1150.25 20.75\n",
                                     ("loop", "ss"): "Command exited with non-zero status 1\nwall_s 60.00 cpu_s 30.00 6.00\n",
                                     ("flow", "tt"): "wall_s 600.00 cpu_s 540.00 60.00\n"})
    times = margins.bench_times(folder)
    assert times["loop"]["tt"] == pytest.approx((1200.5, 1171.0))
    assert times["loop"]["ss"] == pytest.approx((60.0, 36.0))
    table = margins.times_table(times)
    assert "| loop | 20.0 / 19.5 | 1.0 / 0.6 | 20.1 |" in table
    assert "| flow | 10.0 / 10.0 |  | 10.0 |" in table
    assert table.splitlines()[2].startswith("| Bench | tt, wall / CPU minutes | ss, wall / CPU minutes |")
    assert "| all benches |  |  | 30.1 |" in table


def test_bench_times_refuse_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        margins.bench_times(bench_folder(tmp_path / "a", {("loop", "tt"): None}))
    with pytest.raises(ValueError):
        margins.bench_times(bench_folder(tmp_path / "b", {("loop", "tt"): "0:20.50elapsed 1.2user\n"}))
    with pytest.raises(ValueError):
        margins.bench_times(bench_folder(tmp_path / "c", {("loop", "tt"): ""}))
    (tmp_path / "d").mkdir()
    with pytest.raises(ValueError):
        margins.bench_times(str(tmp_path / "d"))
