import os
import stat
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pytest

import logic

RESET_OUTPUT = """  20008 edges sampled, sequencer states visited 0000001111111111
  unknown bits 00000000000000000000000001000000000000000100
RESULT unknown_outputs 2
RESULT end reset
tb/reset_tb.sv:155: $finish called at 80030000 (1ps)
"""

CASE_OUTPUT = """  band 11, locked 1.99 us after reset
RESULT case search_centre_250 {verdict}
RESULT end search_centre_250
"""


def test_reset_count_is_read():
    assert logic.unknown_outputs(RESET_OUTPUT) == 2
    assert logic.unknown_outputs(RESET_OUTPUT.replace("unknown_outputs 2", "unknown_outputs 0")) == 0
    assert logic.unknown_outputs(RESET_OUTPUT.replace("unknown_outputs 2", "unknown_outputs 17")) == 17


def test_case_verdicts_are_read():
    assert logic.case_passed(CASE_OUTPUT.format(verdict="pass"), "search_centre_250") is True
    assert logic.case_passed(CASE_OUTPUT.format(verdict="fail"), "search_centre_250") is False


@pytest.mark.parametrize("line", [
    "RESULT unknown_outputs two",
    "RESULT unknown_outputs -1",
    "RESULT unknown_outputs 2 3",
    "RESULT unknown outputs 2",
    "RESULTunknown_outputs 2",
])
def test_garbled_reset_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(RESET_OUTPUT.replace("RESULT unknown_outputs 2", line))


@pytest.mark.parametrize("line", [
    "RESULT case search_centre_250 pas",
    "RESULT case search_centre_250",
    "RESULT cas search_centre_250 pass",
    "RESULT error unknown case search_centre_250",
])
def test_garbled_case_line_fails(line):
    text = CASE_OUTPUT.format(verdict="pass").replace("RESULT case search_centre_250 pass", line)
    with pytest.raises(logic.BenchError):
        logic.case_passed(text, "search_centre_250")


def test_missing_end_line_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(RESET_OUTPUT.replace("RESULT end reset\n", ""))
    with pytest.raises(logic.BenchError):
        logic.case_passed(CASE_OUTPUT.format(verdict="pass").replace("RESULT end search_centre_250\n", ""),
                          "search_centre_250")
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("")


def test_case_must_be_its_own():
    text = CASE_OUTPUT.format(verdict="pass")
    # end line of another case
    with pytest.raises(logic.BenchError):
        logic.case_passed(text, "search_centre_200")
    # verdict of another case under this end line
    with pytest.raises(logic.BenchError):
        logic.case_passed(text.replace("case search_centre_250", "case search_centre_200"), "search_centre_250")
    # two verdicts
    with pytest.raises(logic.BenchError):
        logic.case_passed(text.replace("RESULT end", "RESULT case search_centre_250 fail\nRESULT end"),
                          "search_centre_250")
    # no verdict
    with pytest.raises(logic.BenchError):
        logic.case_passed("RESULT end search_centre_250\n", "search_centre_250")


def test_report_counts_failures():
    lines = logic.report([("a", True), ("b", False), ("c", True), ("d", False), ("e", False)], 4)
    assert lines[:5] == ["# a pass", "# b fail", "# c pass", "# d fail", "# e fail"]
    assert lines[5:] == ["unknown_outputs = 4", "failures = 3"]
    assert logic.report([("a", True)], 0)[-1] == "failures = 0"


def test_missing_tool_fails():
    with pytest.raises(logic.BenchError):
        logic.tool("nokit-iverilog")


def stand_in_tool(tmp_path, name, code):
    path = tmp_path / name
    path.write_text(f"#!/bin/sh\necho 'stand-in {name}' >&2\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_failed_compile_or_run_fails(tmp_path):
    source = tmp_path / "a.sv"
    source.write_text("module a; endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.compile_image(stand_in_tool(tmp_path, "iverilog", 1), tmp_path / "a.vvp", [source])
    # exits cleanly but writes no image
    with pytest.raises(logic.BenchError):
        logic.compile_image(stand_in_tool(tmp_path, "iverilog0", 0), tmp_path / "b.vvp", [source])
    with pytest.raises(logic.BenchError):
        logic.compile_image(stand_in_tool(tmp_path, "iverilog0", 0), tmp_path / "c.vvp", [tmp_path / "none.sv"])
    with pytest.raises(logic.BenchError):
        logic.simulate(stand_in_tool(tmp_path, "vvp", 2), tmp_path / "a.vvp", ["+case=x"])
