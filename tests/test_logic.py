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


# closed-loop cases on the fitted model

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import numpy as np  # noqa: E402

import cold_start  # noqa: E402


def stub_ring():
    """tt-like ring: 7.47 GHz at band 0 down to 2.0 GHz at band 31, about 3.5 GHz/V."""
    measured = {code: 133.94e-12 + 10.9e-12 * code + 0.035e-12 * code ** 2 for code in range(32)}
    codes, vctrls, periods = zip(*[(c, v, measured[c] * (1 - 0.9 * (v - 0.35) + 0.5 * (v - 0.35) ** 2))
                                   for c in (0, 8, 16, 24, 31) for v in (0.25, 0.35, 0.45)])
    return cold_start.ring_table(cold_start.fit_period(codes, vctrls, periods), 0.35, measured)


def test_loop_cases_targets():
    ring = stub_ring()
    cases = {case.name: case for case in logic.loop_cases(ring, 0.7, 11)}
    assert [cases[f"loop_cold_start_{mhz}"].fref for mhz in (200, 250, 300)] == pytest.approx([200e6, 250e6, 300e6])
    centre = [1 / p for p in ring.table]
    step = (centre[10] - centre[12]) / 2
    assert cases["loop_half_step_above_11"].target == pytest.approx(centre[11] + step / 2)
    assert cases["loop_half_step_above_11"].bands == (10, 11)
    assert cases["loop_half_step_below_11"].bands == (11, 12)
    assert cases["loop_boundary_15_16"].target == pytest.approx((centre[15] + centre[16]) / 2)
    # out of range beyond every vctrl of the end bands
    assert cases["loop_out_of_range_fast"].target > max(ring.frequency(0, v) for v in np.linspace(0, 0.7, 71))
    assert cases["loop_out_of_range_slow"].target < min(ring.frequency(31, v) for v in np.linspace(0, 0.7, 71))
    hit = cases["loop_reference_hit"]
    assert hit.kind == "hit" and hit.cycles > logic.HIT_CYCLE
    # the hit falls between reference edges
    assert (hit.hit_time * hit.fref) % 1 == pytest.approx(0.75)
    with pytest.raises(ValueError):
        logic.loop_cases(ring, 0.7, 0)
    with pytest.raises(ValueError):
        logic.loop_cases(ring, 0.7, 31)


def trace_of(t, **levels):
    """A trace with every signal low but those given as (time, level) steps."""
    trace = {"time": t, "code": np.full(t.size, 11.0)}
    for name in ("inj_en", "locked", "cal_failed", "phase_ok", "preset"):
        trace[name] = np.zeros(t.size)
    for name, steps in levels.items():
        for start, level in steps:
            trace[name][t >= start] = level
    return trace


def verdicts(checks):
    return {expectation: bool(passed) for expectation, passed, _ in checks}


FREF = 250e6
T = np.arange(0, 8000) / FREF / 8


def test_lock_case_checks():
    ring = stub_ring()
    case = logic.LoopCase("loop_cold_start_250", 16 * FREF, "lock")
    good = trace_of(T, phase_ok=[(1e-6, 1)], inj_en=[(1.2e-6, 1)], locked=[(1.3e-6, 1)])
    checks = verdicts(logic.check_case(case, good, ring, 0.7))
    assert checks == {"locked": True, "band reach": True, "cal_failed low": True, "injection order": True}
    # injection before 16 cycles of phase_ok, lock lost at the end, calibration failed
    bad = trace_of(T, phase_ok=[(1e-6, 1)], inj_en=[(1.03e-6, 1)], locked=[(1.3e-6, 1), (3.9e-6, 0)],
                   cal_failed=[(0.5e-6, 1), (0.6e-6, 0)])
    checks = verdicts(logic.check_case(case, bad, ring, 0.7))
    assert checks == {"locked": False, "band reach": True, "cal_failed low": False, "injection order": False}
    # a band whose reach misses the target
    far = dict(good, code=np.full(T.size, 20.0))
    assert verdicts(logic.check_case(case, far, ring, 0.7))["band reach"] is False


def test_near_and_fail_case_checks():
    ring = stub_ring()
    near = logic.LoopCase("loop_half_step_above_11", 16 * FREF, "near", (10, 11))
    trace = trace_of(T, phase_ok=[(1e-6, 1)], inj_en=[(1.2e-6, 1)], locked=[(1.3e-6, 1)])
    assert verdicts(logic.check_case(near, trace, ring, 0.7))["band"] is True
    trace["code"][:] = 12
    assert verdicts(logic.check_case(near, trace, ring, 0.7))["band"] is False

    fail = logic.LoopCase("loop_out_of_range_fast", 16 * FREF, "fail")
    raised = trace_of(T, cal_failed=[(1e-6, 1)])
    assert all(verdicts(logic.check_case(fail, raised, ring, 0.7)).values())
    # calibration that never says it failed, and a lock that should not be there
    quiet = trace_of(T, locked=[(1e-6, 1)])
    checks = verdicts(logic.check_case(fail, quiet, ring, 0.7))
    assert checks["cal_failed"] is False and checks["locked low"] is False


def test_hit_case_checks():
    ring = stub_ring()
    case = logic.LoopCase("loop_reference_hit", 16 * FREF, "hit")
    t = np.arange(0, int(case.cycles * 8)) / FREF / 8
    hit = case.hit_time
    relock = trace_of(t, phase_ok=[(1e-6, 1), (hit + 20e-9, 0), (hit + 1e-6, 1)],
                      inj_en=[(1.2e-6, 1), (hit + 20e-9, 0), (hit + 1.2e-6, 1)],
                      locked=[(1.3e-6, 1), (hit + 20e-9, 0), (hit + 1.3e-6, 1)])
    assert all(verdicts(logic.check_case(case, relock, ring, 0.7)).values())
    # lock never lost after the hit
    kept = trace_of(t, phase_ok=[(1e-6, 1)], inj_en=[(1.2e-6, 1)], locked=[(1.3e-6, 1)])
    checks = verdicts(logic.check_case(case, kept, ring, 0.7))
    assert checks["lock lost"] is False and checks["locked before the hit"] is True


def test_report_counts_each_failed_check():
    outcomes = [("loop_a", [("locked", True, "x"), ("band", False, "y"), ("cal_failed low", False, "z")]),
                ("loop_b", [("locked", True, "x")]),
                ("loop_c", [])]
    lines = logic.report([("a", True), ("b", False)], 0, outcomes)
    assert lines[-1] == "failures = 4"
    assert lines[2].startswith("# loop_a fail: locked ok (x); band FAILED (y)")
    assert lines[3].startswith("# loop_b pass")
    assert lines[4].startswith("# loop_c fail")


def test_hit_case_ends_at_the_null_not_the_second_point():
    ring = stub_ring()
    fit = cold_start.ColdFit(fref=FREF, ring=ring, beta=0.6, lock_range=12e-12, inj_null=-1e-12, pfd_null=0.0,
                             icp_up=(100e-6, 0.0), icp_dn=(100e-6, 0.0), r=1350.0, c1=95e-12, c2=6e-12,
                             switch_vctrl=500.0, switch_c1=300.0, vdd=0.7)
    case = logic.LoopCase("loop_half_period_hit", 16 * FREF, "hit", shift=fit.vco_period / 2)
    t = np.arange(0, int(case.cycles * 8)) / FREF / 8
    hit = case.hit_time
    trace = trace_of(t, phase_ok=[(1e-6, 1), (hit + 20e-9, 0), (hit + 1e-6, 1)],
                     inj_en=[(1.2e-6, 1), (hit + 20e-9, 0), (hit + 1.2e-6, 1)],
                     locked=[(1.3e-6, 1), (hit + 20e-9, 0), (hit + 1.3e-6, 1)])
    # e in ps, as the deck writes it
    trace["e"] = np.full(t.size, -1.2)
    assert verdicts(logic.check_case(case, trace, ring, 0.7, fit))["at the null"] is True
    trace["e"] = np.full(t.size, -1.2 + fit.vco_period / 2 * 1e12)
    assert verdicts(logic.check_case(case, trace, ring, 0.7, fit))["at the null"] is False


def test_case_line():
    line, missed = logic.case_line("loop_a", [("locked", True, "x"), ("band", False, "y")])
    assert line == "loop_a fail: locked ok (x); band FAILED (y)" and missed == 1
    assert logic.case_line("loop_b", [("locked", True, "x")]) == ("loop_b pass: locked ok (x)", 0)
    assert logic.case_line("loop_c", []) == ("loop_c fail: ", 1)


def cases_only_run(monkeypatch, tmp_path, capsys, failing):
    def simulate(vvp, image, arguments):
        if not arguments:
            return RESET_OUTPUT.replace("unknown_outputs 2", "unknown_outputs 0")
        name = arguments[0].split("=", 1)[1]
        verdict = "fail" if name in failing else "pass"
        return f"RESULT case {name} {verdict}\nRESULT end {name}\n"

    def closed_loop(work):
        raise AssertionError("the closed-loop cases ran")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["logic.py", "--cases-only"])
    monkeypatch.setattr(logic, "tool", lambda name: name)
    monkeypatch.setattr(logic, "compile_image", lambda iverilog, image, sources: None)
    monkeypatch.setattr(logic, "simulate", simulate)
    monkeypatch.setattr(logic, "closed_loop", closed_loop)
    code = logic.main()
    return code, capsys.readouterr().out.splitlines()


def test_cases_only_counts_the_logic_cases_alone(monkeypatch, tmp_path, capsys):
    code, lines = cases_only_run(monkeypatch, tmp_path, capsys, {"no_loss_on_one_fast", "registers"})
    assert code == 0
    assert "failures = 2" in lines and "unknown_outputs = 0" in lines
    assert "# no_loss_on_one_fast fail" in lines
    assert not any(line.startswith(("transistor_minutes", "model_minutes")) for line in lines)


def test_cases_only_passes_a_clean_run(monkeypatch, tmp_path, capsys):
    _, lines = cases_only_run(monkeypatch, tmp_path, capsys, set())
    assert "failures = 0" in lines
    assert sum(1 for line in lines if line.startswith("# ") and line.endswith(" pass")) == len(logic.CASES)
