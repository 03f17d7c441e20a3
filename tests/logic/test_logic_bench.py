"""Tests of the logic bench's result reading"""

import re

import pytest

from benches import logic

RESULTS = """<?xml version="1.0" encoding="utf-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="first" classname="ctrl_cases" time="1.0" />
    <testcase name="second" classname="ctrl_cases" time="1.0"><failure message="band 7, model 6" /></testcase>
    <testcase name="third" classname="ctrl_cases" time="1.0"><error message="crash" /></testcase>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Cocotb results

def test_failing_cases_known_answer(tmp_path):
    path = write(tmp_path, RESULTS)
    assert logic.parse_results(path, ["first", "second", "third"]) == ["second", "third"]
    assert logic.parse_results(path, ["third", "first"]) == ["third"]


def test_case_without_result_fails(tmp_path):
    path = write(tmp_path, RESULTS)
    with pytest.raises(logic.BenchError, match="fourth"):
        logic.parse_results(path, ["first", "fourth"])


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no results file"):
        logic.parse_results(tmp_path / "absent.xml", ["first"])


def test_garbled_results_file_fails(tmp_path):
    path = write(tmp_path, RESULTS[:200])
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_results(path, ["first"])


def test_expected_cases_read_from_module(tmp_path):
    path = write(tmp_path, "@cocotb.test()\nasync def alpha(dut):\n    pass\n\n\n@cocotb.test()\nasync def beta(dut):\n"
                           "    pass\n\n\nasync def helper(dut):\n    pass\n", "cases.py")
    assert logic.expected_cases(path) == ["alpha", "beta"]
    with pytest.raises(logic.BenchError):
        logic.expected_cases(write(tmp_path, "def nothing():\n    pass\n", "empty.py"))


# Reset test output

def test_reset_unknowns_known_answer():
    assert logic.parse_reset_log("# reset test: 53 checks\nreset_unknowns = 7\n") == 7
    assert logic.parse_reset_log("reset_unknowns = 0\n") == 0


def test_reset_log_without_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log("# reset test: 53 checks\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log("reset_unknowns = x\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log("reset_unknowns = 1\nreset_unknowns = 0\n")


def test_reset_test_counts_a_register_without_reset(tmp_path, monkeypatch):
    text = logic.RTL.read_text()
    assert "      icp <= 4'd0;\n" in text
    broken = write(tmp_path, text.replace("      icp <= 4'd0;\n", ""), "holdpll_ctrl.sv")
    monkeypatch.setattr(logic, "RTL", broken)
    assert logic.run_reset_test(tmp_path) > 0


# Bench output when a part stops

def run_main(monkeypatch, tmp_path, cases, reset):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_cases", cases)
    monkeypatch.setattr(logic, "run_reset_test", reset)
    monkeypatch.setattr("sys.argv", ["logic.py"])
    return logic.main()


def test_reset_test_stop_keeps_the_case_count(monkeypatch, tmp_path, capsys):
    print("a reset test that stops on a check: failures printed, reset_unknowns left out")

    def stopped(work):
        raise logic.BenchError("reset test exited with 1")

    assert run_main(monkeypatch, tmp_path, lambda work, case: ["first", "second"], stopped) == 0
    out = capsys.readouterr().out
    assert "failures = 2" in out
    assert "reset_unknowns =" not in out


def test_case_run_stop_fails_the_bench(monkeypatch, tmp_path, capsys):
    print("a cocotb run that stops: the bench fails with no figure")

    def stopped(work, case):
        raise logic.BenchError("cocotb run failed")

    assert run_main(monkeypatch, tmp_path, stopped, lambda work: 0) == 1
    assert "failures" not in capsys.readouterr().out


def test_clean_run_prints_both_figures(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, lambda work, case: [], lambda work: 3) == 0
    out = capsys.readouterr().out
    assert "failures = 0" in out and "reset_unknowns = 3" in out


# Two builds of the logic

def test_scaled_wait_known_answer():
    assert logic.scaled_wait("  parameter int TRACK_WAIT_CYCLES = 36000\n") == 360
    assert logic.scaled_wait(logic.RTL.read_text()) * logic.TRACK_SCALE == 36000


@pytest.mark.parametrize("text", ["", "parameter int TRACK_WAIT_CYCLES = 36050\n",
                                  "parameter int TRACK_WAIT_CYCLES = 100\n",
                                  "parameter int TRACK_WAIT_CYCLES = 36000\nparameter int TRACK_WAIT_CYCLES = 36000\n"])
def test_scaled_wait_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.scaled_wait(text)


def test_cases_split_between_the_builds():
    names = ["cold_start", "unscaled_tracking_wait", "ramp", "unscaled_other"]
    builds = logic.case_builds(names, 360)
    assert builds == [("scaled", {"TRACK_WAIT_CYCLES": 360}, ["cold_start", "ramp"]),
                      ("unscaled", {}, ["unscaled_tracking_wait", "unscaled_other"])]
    assert logic.case_builds(["ramp"], 360, whole=False) == [("scaled", {"TRACK_WAIT_CYCLES": 360}, ["ramp"])]


def test_a_build_without_cases_fails():
    with pytest.raises(logic.BenchError, match="unscaled"):
        logic.case_builds(["cold_start", "ramp"], 360)
    with pytest.raises(logic.BenchError, match="scaled"):
        logic.case_builds(["unscaled_tracking_wait"], 360)


def test_case_filter_matches_exact_names():
    pattern = re.compile(logic.case_filter(["ramp", "unscaled_tracking_wait"]))
    assert pattern.search("ctrl_cases.ramp") and pattern.search("ctrl_cases.unscaled_tracking_wait")
    assert not pattern.search("ctrl_cases.ramp_two") and not pattern.search("ctrl_cases.temperature_ramp")
    assert not pattern.search("ctrl_cases.cold_start")


def test_bench_declares_both_builds():
    names = logic.expected_cases(logic.TESTS / f"{logic.CASES_MODULE}.py")
    builds = logic.case_builds(names, logic.scaled_wait(logic.RTL.read_text()))
    assert [build for build, _, _ in builds] == ["scaled", "unscaled"]
