import json
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
METRICS = json.loads((CASES / "flow_metrics.json").read_text())
FINISH = (CASES / "flow_finish.rpt").read_text()


def figure(lines, name):
    found = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1
    return float(found[0])


def test_slacks_known_answer():
    slacks = flow.corner_slacks(CORNERS)
    assert slacks["slow"] == {"setup_ws": 11.826, "hold_ws": 36.987}
    assert slacks["fast"] == {"setup_ws": 26.404, "hold_ws": 13.112}
    assert slacks["slow_fast_ring"] == {"setup_ws": -8.659, "hold_ws": 35.404}


def design():
    figures = flow.design_figures(METRICS)
    figures["power_mw"] = flow.corner_power(FINISH)
    return figures


def test_setup_from_slow_and_hold_from_fast_in_ns():
    lines = flow.report(flow.corner_slacks(CORNERS), 0, design())
    assert figure(lines, "setup_slack_ns") == pytest.approx(-0.008659)
    assert figure(lines, "setup_slack_slow_ring_ns") == pytest.approx(0.011826)
    assert figure(lines, "hold_slack_ns") == pytest.approx(0.013112)
    assert figure(lines, "setup_slack_fast_ns") == pytest.approx(0.026404)
    assert figure(lines, "hold_slack_slow_ns") == pytest.approx(0.036987)
    assert figure(lines, "setup_slack_slow_fast_ring_ns") == pytest.approx(-0.008659)


def test_slow_setup_is_the_worse_ring_in_either_order():
    slacks = flow.corner_slacks(CORNERS)
    flipped = {**slacks, "slow": slacks["slow_fast_ring"], "slow_fast_ring": slacks["slow"]}
    for case in (slacks, flipped):
        lines = flow.report(case, 0, design())
        assert figure(lines, "setup_slack_ns") == pytest.approx(-0.008659)


def test_corner_order_does_not_matter():
    lines = CORNERS.splitlines()
    swapped = "\n".join(lines[6:] + lines[3:6] + lines[:3])
    assert flow.corner_slacks(swapped) == flow.corner_slacks(CORNERS)


def test_ps_to_ns():
    assert flow.ps_to_ns(1000.0) == 1.0
    assert flow.ps_to_ns(-12.5) == -0.0125


@pytest.mark.parametrize("text", [
    CORNERS.replace("corner fast", "corner typical"),
    CORNERS.replace("corner slow_fast_ring", "corner slow_ring"),
    CORNERS.replace("hold_ws 13.112\n", ""),
    CORNERS.replace("11.826", "-1O.929"),
    CORNERS.replace("11.826", "nan"),
    CORNERS.replace("11.826", "11.826ps"),
    CORNERS.replace("hold_ws 36.987", "hold_ws 36.987 ps"),
    CORNERS.replace("hold_ws 36.987", "hold_ws 36.987\nhold_ws 1.0"),
    CORNERS.replace("hold_ws 36.987", "hold_tns 0.0"),
    "setup_ws 1.0\n" + CORNERS,
    CORNERS + "corner slow\n",
    "",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(text)


def test_route_violations_after_last_iteration():
    assert flow.route_violations(ROUTE) == 3
    assert flow.route_violations(ROUTE.replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("text", [
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE.replace("= 3.", "= three."),
    ROUTE.replace("= 3.", "= -3."),
    ROUTE.replace("Number of violations = 3.", "Number of violation: 3"),
    ROUTE + "[ERROR] Design has unrouted nets.\n",
])
def test_garbled_route_log_fails(text):
    with pytest.raises(flow.BenchError):
        flow.route_violations(text)


def test_design_figures_known_answer():
    figures = flow.design_figures(METRICS)
    assert figures["cells"] == 2895
    assert figures["area_um2"] == pytest.approx(332.264)


def test_power_of_each_corner_and_the_worst():
    power = flow.corner_power(FINISH)
    assert power == {"slow": pytest.approx(0.504), "fast": pytest.approx(0.810)}
    lines = flow.report(flow.corner_slacks(CORNERS), 0, design())
    assert figure(lines, "power_slow_mw") == pytest.approx(0.504)
    assert figure(lines, "power_mw") == pytest.approx(0.810)


def test_worst_power_in_either_order():
    head, slow_fast = FINISH.split("Corner: slow\n")
    slow, fast = slow_fast.split("Corner: fast\n")
    tail = fast[fast.index("=====") :]
    fast = fast[: fast.index("=====")]
    swapped = head + "Corner: fast\n" + fast + "Corner: slow\n" + slow + tail
    assert flow.corner_power(swapped) == flow.corner_power(FINISH)
    lines = flow.report(flow.corner_slacks(CORNERS), 0, {**design(), "power_mw": flow.corner_power(swapped)})
    assert figure(lines, "power_mw") == pytest.approx(0.810)


@pytest.mark.parametrize("text", [
    FINISH.replace("finish report_power", "finish report_energy"),
    FINISH.replace("Corner: fast", "Corner: typical"),
    FINISH.replace("8.10e-04 100.0%", "8.10e-O4 100.0%"),
    FINISH.replace("8.10e-04 100.0%", "100.0%"),
    FINISH.replace("Total                  5.26e-04", "Sum                    5.26e-04"),
])
def test_garbled_power_fails(text):
    with pytest.raises(flow.BenchError):
        flow.corner_power(text)


@pytest.mark.parametrize("key, value", [
    ("finish__design__instance__count__stdcell", None),
    ("finish__design__instance__area__stdcell", "332.993"),
    ("finish__design__instance__area__stdcell", float("nan")),
])
def test_garbled_metrics_fail(key, value):
    metrics = dict(METRICS)
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with pytest.raises(flow.BenchError):
        flow.design_figures(metrics)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.figures(tmp_path)
