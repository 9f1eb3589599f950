#!/usr/bin/env python3
"""Logic bench: the controller's Icarus reset test and its logic-only cases."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tb" / "vco_standin.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"
CASES_TB = ROOT / "tb" / "logic_tb.sv"

# each runs alone as +case=NAME in tb/logic_tb.sv
CASES = [
    "startup_hold",
    "search_centre_200",
    "search_centre_250",
    "search_centre_300",
    "search_half_step_above_250",
    "search_half_step_below_250",
    "search_half_step_above_200",
    "search_half_step_below_300",
    "search_boundary_15_16_200",
    "search_boundary_15_16_250",
    "search_boundary_15_16_300",
    "search_window_64",
    "out_of_range_fast",
    "out_of_range_slow",
    "vmon_step",
    "vmon_fail",
    "count_ripple",
    "sync_coincident_div_out",
    "sync_coincident_bit1_rise",
    "sync_coincident_bit1_fall",
    "sync_coincident_copy",
    "inj_after_phase_ok",
    "restart_order",
    "loss_on_two_fast",
    "loss_on_two_slow",
    "no_loss_on_one_fast",
    "no_loss_on_one_slow",
    "loss_on_phase_ok",
    "hold_on_loss",
    "vmon_drift_while_locked",
    "injection_force_off",
    "band_override",
    "registers",
]


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def result_lines(text):
    """The RESULT lines of a testbench run as tuples; one that does not parse raises."""
    found = []
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) == 4 and fields[1] == "case" and fields[3] in ("pass", "fail"):
            found.append(("case", fields[2], fields[3] == "pass"))
        elif len(fields) == 3 and fields[1] == "end":
            found.append(("end", fields[2]))
        elif len(fields) == 3 and fields[1] == "unknown_outputs" and fields[2].isdigit():
            found.append(("unknown_outputs", int(fields[2])))
        else:
            raise BenchError(f"unreadable testbench line: {line!r}")
    return found


def case_passed(text, name):
    """Verdict of one case run, which must end with its own end line."""
    found = result_lines(text)
    if not found or found[-1] != ("end", name):
        raise BenchError(f"case {name} did not reach its end line")
    verdicts = [item for item in found if item[0] == "case"]
    if len(found) != 2 or len(verdicts) != 1 or verdicts[0][1] != name:
        raise BenchError(f"case {name} printed {found}")
    return verdicts[0][2]


def unknown_outputs(text):
    """Output bits seen unknown by the reset test."""
    found = result_lines(text)
    if not found or found[-1] != ("end", "reset"):
        raise BenchError("the reset test did not reach its end line")
    if len(found) != 2 or found[0][0] != "unknown_outputs":
        raise BenchError(f"the reset test printed {found}")
    return found[0][1]


def details(text):
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.startswith("RESULT") and "$finish" not in line]


def report(verdicts, unknown):
    """Comment lines for the cases, then the two figures."""
    lines = [f"# {name} {'pass' if passed else 'fail'}" for name, passed in verdicts]
    lines.append(f"unknown_outputs = {unknown}")
    lines.append(f"failures = {sum(1 for _, passed in verdicts if not passed)}")
    return lines


def compile_image(iverilog, image, sources):
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")
    command = [iverilog, "-g2012", "-o", str(image)] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"compile of {image.name} failed:\n{done.stderr}")


def simulate(vvp, image, arguments):
    done = subprocess.run([vvp, "-n", str(image)] + arguments, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise BenchError(f"{image.name} {' '.join(arguments)} exited with {done.returncode}:\n{done.stderr}")
    return done.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        iverilog = tool("iverilog")
        vvp = tool("vvp")
        rtl = sorted((ROOT / "rtl").glob("*.sv"))
        if not rtl:
            raise BenchError("no SystemVerilog in rtl/")

        reset_image = work / "reset_tb.vvp"
        cases_image = work / "logic_tb.vvp"
        compile_image(iverilog, reset_image, rtl + [STANDIN, RESET_TB])
        compile_image(iverilog, cases_image, rtl + [STANDIN, CASES_TB])

        text = simulate(vvp, reset_image, [])
        for line in details(text):
            print(f"# reset: {line}")
        unknown = unknown_outputs(text)

        verdicts = []
        for name in CASES:
            text = simulate(vvp, cases_image, [f"+case={name}"])
            passed = case_passed(text, name)
            verdicts.append((name, passed))
            for line in details(text):
                print(f"# {name}: {line}")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in report(verdicts, unknown):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
