"""Tests of the flow bench's report reading"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases" / "flow"
BENCH = Path(__file__).parent.parent / "benches" / "flow.py"


def finished_run(folder, swaps=None):
    """A work folder laid out as the flow leaves it, from the case files; swaps name other case files."""
    files = {
        "reports/6_corner_slack.rpt": "corner_slack.rpt",
        "logs/5_2_route.json": "5_2_route.json",
        "logs/6_report.json": "6_report.json",
        "logs/1_2_yosys.log": "1_2_yosys.log",
        "logs/5_2_route.log": "5_2_route.log",
        "logs/6_report.log": "6_report.log",
    }
    files.update(swaps or {})
    for target, case in files.items():
        kind, name = target.split("/")
        path = folder / kind / flow.STEP / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if case is not None:
            shutil.copy(CASES / case, path)
    return folder


# Corner slack

def test_corner_slack_known():
    slack = flow.parse_corner_slack((CASES / "corner_slack.rpt").read_text())
    assert slack[("setup", "slow")] == pytest.approx(-0.184)
    assert slack[("hold", "fast")] == pytest.approx(0.1365)
    assert flow.worst_slack(slack, "setup") == (pytest.approx(-0.184), "slow")
    assert flow.worst_slack(slack, "hold") == (pytest.approx(0.1365), "fast")


def test_worst_corner_in_the_other_order():
    slack = flow.parse_corner_slack((CASES / "corner_slack_swapped.rpt").read_text())
    assert flow.worst_slack(slack, "setup") == (pytest.approx(-0.05), "fast")
    assert flow.worst_slack(slack, "hold") == (pytest.approx(0.02), "slow")


@pytest.mark.parametrize("case", ["corner_slack_garbled.rpt", "corner_slack_no_fast.rpt",
                                  "corner_slack_unconstrained.rpt"])
def test_bad_corner_slack_fails(case):
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slack((CASES / case).read_text())


# Step times

def test_elapsed_hours_minutes_seconds():
    wall, cpu = flow.parse_elapsed((CASES / "5_2_route.log").read_text(), "route")
    assert wall == pytest.approx(3930.0)
    assert cpu == pytest.approx(4020.5)


def test_unfinished_step_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_elapsed((CASES / "5_2_route_unfinished.log").read_text(), "route")


# Whole run

def test_collect_known(tmp_path):
    figures = flow.collect(finished_run(tmp_path))
    assert figures == {
        "setup_slack_ns": "-0.1840",
        "hold_slack_ns": "0.1365",
        "route_violations": "3",
        "cells": "1358",
        "area_um2": "12275.5",
        "core_area_um2": "26058.7",
        "flow_seconds": "3951.8",
    }


@pytest.mark.parametrize("swaps", [
    {"reports/6_corner_slack.rpt": None},
    {"logs/5_2_route.json": None},
    {"logs/6_report.json": "6_report_garbled.json"},
    {"logs/6_report.json": "6_report_no_core.json"},
    {"logs/6_report.log": None},
    {"logs/5_2_route.log": "5_2_route_unfinished.log"},
])
def test_missing_or_garbled_input_fails(tmp_path, swaps):
    with pytest.raises(flow.BenchError):
        flow.collect(finished_run(tmp_path, swaps))


def test_bench_prints_figures_and_fails_without_a_run(tmp_path):
    good = subprocess.run([sys.executable, str(BENCH), "--run", str(finished_run(tmp_path / "good"))],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "setup_slack_ns = -0.1840" in good.stdout.splitlines()
    assert "route_violations = 3" in good.stdout.splitlines()

    empty = subprocess.run([sys.executable, str(BENCH), "--run", str(tmp_path / "none")],
                           capture_output=True, text=True)
    assert empty.returncode != 0
    assert empty.stdout == ""
    assert "missing file" in empty.stderr
