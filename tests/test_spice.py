import os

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
