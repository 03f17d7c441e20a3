#!/usr/bin/env python3
"""holdpll_ctrl flow bench"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
STEP = Path("sky130hd") / "holdpll_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ELAPSED = re.compile(r"^Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)", re.MULTILINE)


class BenchError(Exception):
    pass


def progress(message):
    print(f"# {message}", file=sys.stderr, flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{what}: '{text}' is not a number") from error
    if not math.isfinite(value) or abs(value) > 1e6:
        raise BenchError(f"{what}: {text} is no timed figure (unconstrained or infinite)")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing file {path}")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled metrics {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError(f"garbled metrics {path}: not an object")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise BenchError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{path}: {key} is {value!r}, not a number")
    return number(str(value), key)


def parse_corner_slack(text):
    """{(check, corner): slack} from the lines 'setup slow -0.1234' that the flow's last step writes."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CHECKS:
            raise BenchError(f"garbled corner slack line: '{line}'")
        key = (fields[0], fields[1])
        if key in slack:
            raise BenchError(f"corner slack line repeated: '{line}'")
        slack[key] = number(fields[2], f"{fields[0]} slack at {fields[1]}")
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise BenchError(f"no corner slack for {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    """Worst slack of one check over the slow and fast corners, and the corner that sets it."""
    corner = min(CORNERS, key=lambda name: slack[(check, name)])
    return slack[(check, corner)], corner


def parse_elapsed(text, name):
    """Wall and CPU seconds of one flow step from the timing line at the end of its log."""
    found = ELAPSED.findall(text)
    if not found:
        raise BenchError(f"{name} has no elapsed-time line; the step did not finish")
    wall, user, system = found[-1]
    seconds = 0.0
    for part in wall.split(":"):
        seconds = seconds * 60 + number(part, f"{name} elapsed time")
    return seconds, number(user, f"{name} CPU time") + number(system, f"{name} CPU time")


def collect(work):
    """The bench's figures from a finished flow under the work folder."""
    logs = Path(work) / "logs" / STEP
    reports = Path(work) / "reports" / STEP

    slack = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    for check in CHECKS:
        for corner in CORNERS:
            progress(f"{check} slack at {corner}: {slack[(check, corner)]:.4f} ns")

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    violations = metric(route, "detailedroute__route__drc_errors", route_path)

    finish_path = logs / "6_report.json"
    finish = read_metrics(finish_path)
    count = metric(finish, "finish__design__instance__count__stdcell", finish_path)
    taps = metric(finish, "finish__design__instance__count__class:tap_cell", finish_path)
    area = metric(finish, "finish__design__instance__area__stdcell", finish_path)
    tap_area = metric(finish, "finish__design__instance__area__class:tap_cell", finish_path)
    core = metric(finish, "finish__design__core__area", finish_path)

    step_logs = sorted(logs.glob("[0-9]_*.log"))
    if not any(path.name == "6_report.log" for path in step_logs):
        raise BenchError(f"no final report log in {logs}")
    wall = cpu = 0.0
    for path in step_logs:
        seconds, processor = parse_elapsed(path.read_text(), path.name)
        wall += seconds
        cpu += processor
    progress(f"flow steps: {len(step_logs)}, CPU time {cpu:.0f} s")

    setup, setup_corner = worst_slack(slack, "setup")
    hold, hold_corner = worst_slack(slack, "hold")
    progress(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    return {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "route_violations": f"{violations:.0f}",
        "cells": f"{count - taps:.0f}",
        "area_um2": f"{area - tap_area:.1f}",
        "core_area_um2": f"{core:.1f}",
        "flow_seconds": f"{wall:.1f}",
    }


def run_flow(work):
    """Run the whole flow afresh in the work folder."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    progress(f"running {RUN_SCRIPT.relative_to(ROOT)} into {work}")
    environment = dict(os.environ, HOLDPLL_FLOW_WORK=str(work))
    with open(work / "flow.log", "w") as log:
        completed = subprocess.run(["bash", str(RUN_SCRIPT)], stdout=log, stderr=subprocess.STDOUT,
                                   env=environment, cwd=ROOT)
    if completed.returncode != 0:
        raise BenchError(f"the flow exited with {completed.returncode}; see {work / 'flow.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="read a finished flow's work folder instead of running the flow")
    args = parser.parse_args()

    try:
        if args.run:
            work = args.run.resolve()
        else:
            base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
            work = (base / "flow").resolve()
            run_flow(work)
        figures = collect(work)
    except (BenchError, OSError) as error:
        progress(f"error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
