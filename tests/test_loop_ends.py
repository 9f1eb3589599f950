import os

import pytest

import loop_ends

LINE = ("loop ff: locked=1, ref_mhz=300, band=13, static_offset_ps=0.412, lock_range_ps=7.5, drift_ps=-0.8, "
        "model_err_pct=12.5, dj_pp_ps=3.25 and 4 more\n")


def test_figures_known_line():
    values = loop_ends.figures("# log\n" + LINE + "row locked, met\n", "loop", "ff")
    assert values["dj_pp_ps"] == 3.25
    assert values["drift_ps"] == -0.8
    assert values["ref_mhz"] == 300
    assert loop_ends.figures(LINE, "loop", "tt") is None
    assert loop_ends.figures(LINE, "model", "ff") is None


@pytest.mark.parametrize("line", ["loop ff: locked=yes\n", "loop ff: locked 1, band=3\n", "loop ff: =1\n"])
def test_figures_garbled(line):
    with pytest.raises(ValueError):
        loop_ends.figures(line, "loop", "ff")


def fill(folder, skip=(), frequency=None):
    os.makedirs(folder, exist_ok=True)
    for bench in loop_ends.BENCHES:
        for mhz in loop_ends.FREQUENCIES_MHZ:
            for corner in loop_ends.CORNERS:
                name = loop_ends.run_name(bench, mhz, corner)
                if name in skip:
                    continue
                with open(os.path.join(folder, name + ".txt"), "w") as handle:
                    handle.write(f"{bench} {corner}: locked=1, ref_mhz={frequency or mhz}, dj_pp_ps={mhz / 100:g}\n")


def test_collect_table_and_missing(tmp_path):
    runs = str(tmp_path / "runs")
    fill(runs, skip={"loop_300_ss"})
    text, missing = loop_ends.collect(runs, str(tmp_path / "signoff"))
    assert missing == ["loop_300_ss"]
    assert "loop_300_ss.txt is missing" in text
    rows = [line.split() for line in text.splitlines() if line.split()[:1] in (["200"], ["300"])]
    loop_rows = rows[:6]
    assert [row[:2] for row in loop_rows] == [["200", c] for c in ("tt", "ss", "ff")] + [["300", c] for c in ("tt", "ss", "ff")]
    assert loop_rows[0][5] == "2" and loop_rows[5][5] == "3"
    assert loop_rows[4][2] == "-"


def test_collect_refuses_wrong_frequency(tmp_path):
    runs = str(tmp_path / "runs")
    fill(runs, frequency=250)
    with pytest.raises(ValueError):
        loop_ends.collect(runs, str(tmp_path / "signoff"))


def test_collect_empty_output_has_no_figures(tmp_path):
    runs = str(tmp_path / "runs")
    fill(runs)
    open(os.path.join(runs, "loop_200_ff.txt"), "w").close()
    text, missing = loop_ends.collect(runs, str(tmp_path / "signoff"))
    assert missing == ["loop_200_ff"]
    assert "loop_200_ff.txt is empty" in text


def test_a_failed_bench_is_a_run_without_figures(tmp_path):
    failed = ("loop tt: the command of bench loop exited with 1: loop bench failed: settle.txt: time does not "
              "increase; see command.log\nrow det_jitter, not measured: 1 of 1 runs gave no value\n")
    assert loop_ends.figures(failed, "loop", "tt") is None
    runs = str(tmp_path / "runs")
    fill(runs)
    with open(os.path.join(runs, "loop_300_tt.txt"), "w") as handle:
        handle.write(failed)
    text, missing = loop_ends.collect(runs, str(tmp_path / "signoff"))
    assert missing == ["loop_300_tt"] and "time does not increase" in text
    # a failure of another bench's command is not this bench's
    with pytest.raises(ValueError):
        loop_ends.figures("loop tt: the command of bench model exited with 1\n", "loop", "tt")
