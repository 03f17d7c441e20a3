"""Standby bench plan, droop and temperature"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loopdeck, standby  # noqa: E402


def fake_start():
    return SimpleNamespace(band=11, code=7, vlock=0.83, ratio=8, pair=("bottom", "mid"), cal_fail=False)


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
