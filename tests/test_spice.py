import os
import re

import pytest

import spice

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_outside_environment_reads_the_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    environ = spice.outside_environment(str(tmp_path), "cells.sp", "ss")
    header = open(environ["SIGNOFF_HEADER"]).read()
    assert "7nm_SS.pm" in header and ".temp 125" in header and ".param vdd=0.665" in header
    assert environ["SIGNOFF_RFAC"] == "1.2" and environ["SIGNOFF_CFAC"] == "1.2"
    assert spice.Corner(environ).vdd == pytest.approx(0.665)


def test_outside_environment_refuses_an_unknown_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(spice.SimulationError):
        spice.outside_environment(str(tmp_path), "cells.sp", "slow_cold")


def test_check_log_reports_the_error_line_before_the_exit_code():
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n", 1)
    with pytest.raises(spice.SimulationError, match="exit code 1"):
        spice.check_log(f"{spice.DONE_MARK}\n", 1)


def test_a_failed_transient_operating_point_is_a_failed_run():
    # ngspice prints this, exits 0 and writes no rows when the transient's operating point fails
    log = "Warning: Source stepping failed\n\nTransient solution failed -\n\n" + spice.DONE_MARK + "\n"
    with pytest.raises(spice.SimulationError, match="Transient solution failed") as caught:
        spice.check_log(log, 0)
    assert spice.operating_point_failed(caught.value)


GMIN_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xtap2.mid

Note: Dynamic gmin stepping completed
Initial Transient Solution
"""


def test_singular_matrix_inside_completed_gmin_stepping_is_recovered():
    recovered = spice.check_log(GMIN_LOG + f"{spice.DONE_MARK}\n", 0)
    assert recovered == ["Warning: singular matrix:  check node xtap2.mid"]
    assert spice.check_log(f"Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                           f"{spice.DONE_MARK}\n", 0) == []
    # a failed gmin stepping that source stepping then completes
    failed = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xcp.upi\n\n"
              "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
              "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    assert spice.check_log(failed + f"{spice.DONE_MARK}\n", 0) == ["Warning: singular matrix:  check node xcp.upi"]
    # a sweep point whose first Newton try is singular, and the search it opens
    sweep = ("Warning: singular matrix:  check nodes n.xcp.xref.nmpu4#t and vsup#branch\n\n"
             "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert spice.check_log(sweep + f"{spice.DONE_MARK}\n", 0) == [
        "Warning: singular matrix:  check nodes n.xcp.xref.nmpu4#t and vsup#branch"]


@pytest.mark.parametrize("text", [
    # outside gmin stepping
    "Warning: singular matrix:  check node a\n",
    # gmin stepping that never completes
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n",
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n",
    # a completed stepping does not cover a later warning
    GMIN_LOG + "Warning: singular matrix:  check node b\n",
    # a warning followed by something other than a search, or by a search that fails
    "Warning: singular matrix:  check node a\nDoing analysis at TEMP = 25\n",
    "Warning: singular matrix:  check node a\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\n",
])
def test_singular_matrix_elsewhere_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.check_log(text + f"{spice.DONE_MARK}\n", 0)


CLEAN_LOG = """Warning: redefinition of .subckt ring_stage, ignored

Note: No compatibility mode selected!


Circuit: * preset switches at tt

Warning: Model issue on line 35 :
  .model nmos_lvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
r_vctrl = 249.965
deck_finished
Note: Simulation executed from .control section 
"""

ERROR_LINES = [
    "Error: unknown model nmos_nokit",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
    "tran simulation(s) aborted",
    "Warning: singular matrix:  check node xring.n1",
    "Warning: could not find include file nokit.pm",
    "  unknown subckt: xring ring_stage_nokit",
    "wrdata: no such vector v(ph9)",
    "Warning: .ic: non-existent node e2",
    "d_cosim: cannot open loop.vvp",
    "d_cosim failed to start the simulator",
    "XSPICE: time reversal in the event queue",
    "XSPICE: event queue overflow",
    "Transient solution failed -",
]


def test_clean_log_passes():
    assert spice.check_log(CLEAN_LOG, 0) == []


def test_every_error_pattern_has_a_case():
    for pattern in spice.ERROR_PATTERNS:
        assert any(pattern.search(line) for line in ERROR_LINES), pattern.pattern


@pytest.mark.parametrize("line", ERROR_LINES)
def test_each_error_line_fails(line):
    text = CLEAN_LOG.replace("No. of Data Rows", line + "\nNo. of Data Rows")
    with pytest.raises(spice.SimulationError, match=re.escape(line.strip())):
        spice.check_log(text, 0)


def test_a_log_without_its_done_line_fails():
    truncated = CLEAN_LOG[:CLEAN_LOG.index(spice.DONE_MARK)]
    with pytest.raises(spice.SimulationError, match="did not reach its end"):
        spice.check_log(truncated, 0)
    with pytest.raises(spice.SimulationError, match="did not reach its end"):
        spice.check_log(truncated + f"Circuit: * {spice.DONE_MARK} test\n", 0)
    with pytest.raises(spice.SimulationError, match="did not reach its end"):
        spice.check_log("", 0)


def test_read_log(tmp_path, capsys):
    path = tmp_path / "preset.log"
    path.write_text(CLEAN_LOG)
    assert spice.read_log(str(path), 0) == CLEAN_LOG
    with pytest.raises(spice.SimulationError, match="exit code 1"):
        spice.read_log(str(path), 1)

    path.write_text(GMIN_LOG + CLEAN_LOG)
    spice.read_log(str(path), 0)
    assert "note: preset: 1 singular-matrix warning(s)" in capsys.readouterr().out

    path.write_text(CLEAN_LOG[:CLEAN_LOG.index(spice.DONE_MARK)])
    with pytest.raises(spice.SimulationError, match="did not reach its end"):
        spice.read_log(str(path), 0)
    with pytest.raises(spice.SimulationError, match="no log"):
        spice.read_log(str(tmp_path / "missing.log"), 0)


def test_a_run_without_an_operating_point_is_told_from_a_collapse():
    assert spice.operating_point_failed(spice.SimulationError("gates.log: Error: Transient op failed, timestep too small"))
    assert spice.operating_point_failed("ring.log: doAnalyses: TRAN: Timestep too small; initial timepoint")
    assert not spice.operating_point_failed("ring.log: doAnalyses: TRAN: Timestep too small; trouble with node")


OPERATING_POINT_LOG = """Note: Starting source stepping
Note: Source stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xbias.enb                          1.03971e-06
XInj.Q1                               0.262284
vsup#branch                        -0.00152407


No. of Data Rows : 461
"""


def test_the_operating_point_is_read_from_the_log():
    voltages = spice.operating_point(OPERATING_POINT_LOG)
    assert voltages == {"vdd": 0.7, "xbias.enb": 1.03971e-06, "xinj.q1": 0.262284}


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 461\n",
    OPERATING_POINT_LOG.replace("0.262284", "0.26x"),
    OPERATING_POINT_LOG.replace("xbias.enb                          1.03971e-06", "xbias.enb"),
    "Initial Transient Solution\n--------------------------\n\n",
])
def test_a_missing_or_garbled_operating_point_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.operating_point(text)


def test_the_nodeset_replaces_noopiter_on_the_solver_line_only():
    deck = f"* deck\n{spice.SOLVER_OPTIONS}\nvsup vdd 0 0.7\n.tran 1e-12 1e-9\n"
    lines = spice.with_nodeset(deck, spice.SOLVER_OPTIONS, {"xinj.q1": 0.262284, "vdd": 0.7}).splitlines()
    assert lines[:4] == ["* deck", ".options rshunt=1e10", ".nodeset v(vdd)=0.7", ".nodeset v(xinj.q1)=0.262284"]
    assert lines[4:] == ["vsup vdd 0 0.7", ".tran 1e-12 1e-9"]
    with pytest.raises(ValueError):
        spice.with_nodeset(deck, ".options noopiter rshunt=1e9", {"vdd": 0.7})
    with pytest.raises(ValueError):
        spice.with_nodeset(deck, spice.SOLVER_OPTIONS, {})


COLLAPSED_RUN = """vring#branch                       -0.00341997

doAnalyses: TRAN:  Timestep too small; time = 3.7e-10, timestep = 5e-24: trouble with node "xbias.enb"


tran simulation(s) aborted
No. of Data Rows : 125
"""


def test_a_collapse_the_deck_ran_again_is_noted_and_left_out_of_the_check(tmp_path, capsys):
    path = tmp_path / "sweep.log"
    path.write_text(COLLAPSED_RUN + f"{spice.RETRY_MARK} b29_v450\n" + CLEAN_LOG)
    assert spice.read_log(str(path), 0, retries=True).startswith(COLLAPSED_RUN)
    out = capsys.readouterr().out
    assert out.startswith("note: sweep: run b29_v450's step collapsed, and the deck ran it again")
    assert "Timestep" not in out
    text, names = spice.retried_collapses(COLLAPSED_RUN + f"{spice.RETRY_MARK} b29_v450\n" + CLEAN_LOG)
    assert names == ["b29_v450"] and "too small" not in text and "aborted" not in text
    assert "vring#branch" in text


def test_a_collapse_is_an_error_without_the_retry_or_its_mark(tmp_path):
    path = tmp_path / "sweep.log"
    path.write_text(COLLAPSED_RUN + f"{spice.RETRY_MARK} b29_v450\n" + CLEAN_LOG)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.read_log(str(path), 0)
    for log in (COLLAPSED_RUN + CLEAN_LOG,
                COLLAPSED_RUN + "edge_a = 1e-10\n" + f"{spice.RETRY_MARK} b29_v450\n" + CLEAN_LOG,
                COLLAPSED_RUN + f"{spice.RETRY_MARK} b29_v450\n" + COLLAPSED_RUN + CLEAN_LOG):
        path.write_text(log)
        with pytest.raises(spice.SimulationError, match="Timestep too small|aborted"):
            spice.read_log(str(path), 0, retries=True)


def test_the_retry_lines_halve_the_step_and_run_again():
    lines = spice.retry_lines("b29_v450", ["alter vb0 dc=0.7", "alter vvc dc=0.45"])
    assert lines[0] == "if time[length(time) - 1] < tstop - tmax" and lines[-1] == "end"
    assert f"echo {spice.RETRY_MARK} b29_v450" in lines and "let tmax = tmax / 2" in lines
    # reset drops every alter, so the run's own come again before the second transient
    assert lines.index("reset") < lines.index("alter vb0 dc=0.7") < lines.index("alter vvc dc=0.45") \
        < lines.index("tran $&tmax $&tstop 0 $&tmax")
