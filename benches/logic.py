#!/usr/bin/env python3
"""holdpll logic bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "holdpll_ctrl.sv"
TESTS = ROOT / "tests" / "logic"
CASES_MODULE = "ctrl_cases"
RESET_BENCH = TESTS / "reset_tb.sv"
HARNESS = TESTS / "ctrl_harness.sv"

# The main build runs the tracking wait at 1/100 of the logic's default, and the cases named unscaled_ run on a
# second build with the default itself
TRACK_SCALE = 100
UNSCALED = re.compile(r"unscaled_\w+")


class BenchError(Exception):
    pass


def progress(message):
    print(f"# {message}", file=sys.stderr, flush=True)


def require_tool(name):
    if shutil.which(name) is None:
        raise BenchError(f"missing tool: {name}")


def expected_cases(module_path):
    """Names of the cocotb tests that the module declares."""
    text = Path(module_path).read_text()
    names = re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", text)
    if not names:
        raise BenchError(f"no cocotb tests found in {module_path}")
    return names


def scaled_wait(text):
    """The main build's tracking wait, from the logic's default TRACK_WAIT_CYCLES."""
    found = re.findall(r"parameter int TRACK_WAIT_CYCLES = (\d+)\b", text)
    if len(found) != 1:
        raise BenchError("the logic gives no single default for TRACK_WAIT_CYCLES")
    wait = int(found[0])
    if wait % TRACK_SCALE or wait < 2 * TRACK_SCALE:
        raise BenchError(f"TRACK_WAIT_CYCLES {wait} does not scale by 1/{TRACK_SCALE}")
    return wait // TRACK_SCALE


def case_builds(names, wait, whole=True):
    """(build name, defines, cases) of each build; with `whole`, each build must have a case."""
    builds = [("scaled", {"TRACK_WAIT_CYCLES": wait}, [name for name in names if not UNSCALED.fullmatch(name)]),
              ("unscaled", {}, [name for name in names if UNSCALED.fullmatch(name)])]
    for build, _, cases in builds:
        if whole and not cases:
            raise BenchError(f"no case for the {build} build")
    return [build for build in builds if build[2]]


def case_filter(names):
    """cocotb's test filter for exactly these cases, which it matches against module.name."""
    return r"\.(?:" + "|".join(re.escape(name) for name in names) + r")$"


def parse_results(results_xml, expected):
    """Failing case names from cocotb's JUnit file; every expected case must have run."""
    path = Path(results_xml)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled results file {path}: {error}") from error
    seen = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if name is None:
            raise BenchError(f"test case without a name in {path}")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        seen[name] = failed or skipped
    missing = [name for name in expected if name not in seen]
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    return [name for name in expected if seen[name]]


def parse_reset_log(text):
    values = re.findall(r"^reset_unknowns = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError("reset test printed no reset_unknowns line")
    return int(values[0])


def run_reset_test(work):
    require_tool("iverilog")
    require_tool("vvp")
    image = work / "reset_tb.vvp"
    progress("reset test: compiling with Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_BENCH)], check=True)
    progress("reset test: running")
    completed = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset_tb.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise BenchError(f"reset test exited with {completed.returncode}")
    for line in completed.stdout.splitlines():
        if line.startswith("#"):
            progress(line[1:].strip())
    return parse_reset_log(completed.stdout)


def run_cases(work, testcase=None):
    require_tool("iverilog")
    require_tool("vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError("cocotb is not installed") from error
    expected = expected_cases(TESTS / f"{CASES_MODULE}.py")
    if testcase:
        expected = [name for name in expected if re.fullmatch(testcase, name)]
    wait = scaled_wait(RTL.read_text())
    runner = get_runner("icarus")
    failing = []
    for name, defines, cases in case_builds(expected, wait, whole=not testcase):
        wait_text = f"a wait of {defines['TRACK_WAIT_CYCLES']} cycles" if defines else "the logic's own wait"
        progress(f"cocotb: {len(cases)} cases on Icarus, {name} build with {wait_text}")
        build = work / f"cocotb_{name}"
        try:
            runner.build(sources=[RTL, HARNESS], hdl_toplevel="ctrl_harness", build_dir=build, defines=defines,
                         timescale=("1ns", "1ps"), always=True, log_file=work / f"cocotb_build_{name}.log")
        except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
            raise BenchError(f"cocotb {name} build failed: {error}") from error
        results = work / f"results_{name}.xml"
        log = work / f"cocotb_{name}.log"
        results.unlink(missing_ok=True)
        log.unlink(missing_ok=True)
        try:
            runner.test(test_module=CASES_MODULE, hdl_toplevel="ctrl_harness", build_dir=build, test_dir=TESTS,
                        results_xml=str(results), timescale=("1ns", "1ps"), seed=1, test_filter=case_filter(cases),
                        log_file=log)
        except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
            raise BenchError(f"cocotb {name} run failed: {error}") from error
        failing += parse_results(results, cases)
    return failing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", help="run only the cocotb cases whose names match this pattern")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    children_start = os.times()
    try:
        failing = run_cases(work, args.case)
        for name in failing:
            progress(f"failing case: {name}")
        print(f"failures = {len(failing)}", flush=True)
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        progress(f"error: {error}")
        return 1

    # Keep the case count when the reset test stops on a check: its missing figure fails the reset row
    try:
        unknowns = run_reset_test(work)
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        progress(f"error: {error}, so reset_unknowns is not printed")
        unknowns = None

    times = os.times()
    cpu = time.process_time() - start + (times.children_user - children_start.children_user) + (
        times.children_system - children_start.children_system)
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
