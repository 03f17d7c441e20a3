"""Standby bench plan, droop and temperature"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopdeck, standby  # noqa: E402


def fake_start():
    return SimpleNamespace(band=11, code=7, vlock=0.83, ratio=8, pair=("bottom", "mid"), cal_fail=False, trim=128)


def test_header_at_replaces_the_one_temperature(tmp_path):
    print("header copy at 125 C")
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n.option seed=1\n.temp -40\n.param vdd=1.89\n")
    text = standby.header_at(header, 125, tmp_path / "hot.spice").read_text()
    assert ".temp 125\n" in text and ".temp -40" not in text and ".param vdd=1.89" in text

    # A header without a temperature, or with two, can't be trusted
    header.write_text(".lib models tt\n.param vdd=1.8\n")
    with pytest.raises(ValueError):
        standby.header_at(header, 125, tmp_path / "hot.spice")
    header.write_text(".temp 27\n.temp 27\n")
    with pytest.raises(ValueError):
        standby.header_at(header, 125, tmp_path / "hot.spice")


def test_plan_holds_standby_for_twenty_cycles_and_stops_after_the_relock():
    print("sequence of the standby run")
    seq = standby.plan(fake_start())
    assert seq.locked and seq.vlock == pytest.approx(0.83) and seq.pair == ("bottom", "mid")
    enter, leave = seq.standby_edge + 1, seq.release_edge + 2
    assert leave - enter >= 20
    assert seq.stop_edge - leave == standby.RELOCK_EDGES
    assert seq.stop >= loopdeck.logic_ref_edge(seq.stop_edge, seq) + standby.HOLDOVER


def test_droop_window_carries_the_charge_of_a_hundred_microseconds():
    print("droop current over the standby window")
    seq = standby.plan(fake_start())
    for leakage in (1.5e-9, -0.4e-9):
        seq.droop = standby.droop_window(seq, leakage)
        begin, end, amperes = seq.droop
        assert loopdeck.logic_ref_edge(seq.standby_edge + 1, seq) < begin < end
        assert end <= loopdeck.logic_ref_edge(seq.release_edge, seq)
        assert loopdeck.droop_charge(seq) == pytest.approx(leakage * 100e-6)
        assert amperes * leakage > 0


def test_supply_plan_steps_in_lock_and_changes_with_the_droop():
    print("supply step in lock and change in standby")
    seq = standby.plan(fake_start())
    for droop, sign in ((0.05e-3, 1), (-0.07e-3, -1)):
        supplied = standby.supply_plan(seq, droop, 100e-12, 6 / 7, 150e-6)
        assert supplied.change == pytest.approx(sign * 10e-3)
        assert supplied.charge == pytest.approx(sign * 100e-12 * 6 / 7 * 10e-3 * (1 - math.exp(-100 / 150)))
        before = loopdeck.logic_ref_edge(standby.STEP_EDGE - standby.STEP_BEFORE, seq)
        assert before > loopdeck.release_time(seq)
        assert supplied.step_time < loopdeck.logic_ref_edge(standby.STEP_EDGE + 1, seq)
        assert loopdeck.logic_ref_edge(seq.standby_edge, seq) - supplied.step_time > 190e-9
        assert loopdeck.logic_ref_edge(seq.standby_edge + 1, seq) < supplied.change_begin
        assert supplied.change_end < loopdeck.logic_ref_edge(seq.release_edge, seq)


def test_with_supply_replaces_only_the_ip_supply(tmp_path):
    print("IP supply replaced in the loop deck")
    seq = standby.plan(fake_start())
    supplied = standby.supply_plan(seq, 0.05e-3, 100e-12, 6 / 7, 150e-6)
    deck = tmp_path / "standby.sp"
    deck.write_text("* loop\nVdd vdd 0 {vdd}\nVdrv vdrv 0 {vdd}\nVlink vlink 0 {vdd}\n.end\n")
    standby.with_supply(deck, supplied, 1.8)
    text = deck.read_text()
    assert "Vdrv vdrv 0 {vdd}\nVlink vlink 0 {vdd}" in text
    supply_line = next(line for line in text.splitlines() if line.startswith("Vdd "))
    levels = [float(word) for word in supply_line.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels[0] == pytest.approx(1.8) and levels[2] == pytest.approx(1.81) and levels[-1] == pytest.approx(1.82)
    pulse = next(line for line in text.splitlines() if line.startswith("Ireference "))
    assert pulse.split()[1:3] == ["0", standby.REFERENCE_NODE]
    points = np.array([float(word) for word in pulse.split("pwl(")[1].rstrip(")").split()]).reshape(-1, 2)
    charge = np.sum(0.5 * (points[1:, 1] + points[:-1, 1]) * np.diff(points[:, 0]))
    assert charge == pytest.approx(supplied.charge, rel=1e-6)

    # A deck without the supply line, or with two, is refused
    deck.write_text("* loop\nVdrv vdrv 0 {vdd}\n.end\n")
    with pytest.raises(ValueError):
        standby.with_supply(deck, supplied, 1.8)
    deck.write_text("Vdd vdd 0 {vdd}\nVdd vdd 0 {vdd}\n")
    with pytest.raises(ValueError):
        standby.with_supply(deck, supplied, 1.8)
