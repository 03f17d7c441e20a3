"""Tests of the window comparator measurements and its bench's plans"""

import numpy as np
import pytest

from benches import vwin as bench
from meas import vwin

NS = 1e-9
VDD = 1.8
PERIOD = 10 * NS


def time_axis(stop, step=5e-12):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def clock(t, first_rise=1 * NS):
    """50% clock with 50 ps edges, rising at first_rise and every period after."""
    phase = np.mod(t - first_rise, PERIOD)
    high = np.clip(phase / 50e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 50e-12, 0, 1)
    return VDD * np.where(t < first_rise, 0.0, high)


# Sampling edges and reads

def test_sampling_edges_pair_each_fall_with_the_next_rise():
    print("falls at 6, 16 and 26 ns read at 11, 21 and 31 ns; the fall at 36 ns has no rise in the run")
    t = time_axis(38 * NS)
    falls, reads = vwin.sampling_edges(t, clock(t), VDD)
    assert falls / NS == pytest.approx([6.025, 16.025, 26.025], abs=1e-3)
    assert reads / NS == pytest.approx([11.025, 21.025, 31.025], abs=1e-3)


def test_sampling_edges_need_a_full_cycle():
    print("a clock that never falls gives no decision")
    t = time_axis(4 * NS)
    with pytest.raises(ValueError):
        vwin.sampling_edges(t, clock(t), VDD)
    with pytest.raises(ValueError):
        vwin.sampling_edges(t, clock(t)[:-1], VDD)


def test_decisions_need_a_full_level_over_the_read_window():
    print("high, low, a level in between and an edge inside the read window")
    t = time_axis(40 * NS)
    out = np.full_like(t, VDD)
    out[(t > 15 * NS) & (t < 25 * NS)] = 0.0
    out[(t >= 25 * NS) & (t < 35 * NS)] = 0.5 * VDD
    out = np.where(t > 38.05 * NS, 0.0, out)
    reads = np.array([10, 20, 30, 38]) * NS + 50e-12
    assert list(vwin.decisions(t, out, VDD, reads, 0.2 * NS, 0.1 * NS)) == [1, 0, vwin.UNCLEAR, vwin.UNCLEAR]
    with pytest.raises(ValueError):
        vwin.decisions(t, out, VDD, [39.95 * NS], 0.2 * NS, 0.1 * NS)
    with pytest.raises(ValueError):
        vwin.decisions(t, out, VDD, reads, -0.1 * NS, 0.1 * NS)


# Trip points

def ramp_decisions(tap, trip, asserted_above, step=1e-3, span=0.024):
    """Decisions of an ideal comparator with its trip at `trip`, on a ramp up and back down through the tap."""
    up = np.arange(tap - span, tap + span + step / 2, step)
    levels = np.concatenate((up, up[::-1]))
    decided = (levels > trip) if asserted_above else (levels < trip)
    return levels, np.full(levels.shape, tap), decided.astype(int)


@pytest.mark.parametrize("offset", [8e-3, -5e-3, 0.3e-3])
@pytest.mark.parametrize("asserted_above", [True, False])
def test_trip_offset_of_a_clean_comparator(offset, asserted_above):
    print(f"trip {offset * 1e3:+.1f} mV from its tap, asserted {'above' if asserted_above else 'below'}")
    tap = 0.9
    levels, taps, decided = ramp_decisions(tap, tap + offset + 0.5e-3, asserted_above)
    found = vwin.trip_offset(levels, taps, decided, asserted_above)
    assert found == pytest.approx(offset + 0.5e-3, abs=0.51e-3)
    # The same decisions in the other order
    assert vwin.trip_offset(levels[::-1], taps[::-1], decided[::-1], asserted_above) == found


def test_trip_offset_follows_its_own_tap():
    print("a tap that sits 4 mV low moves the trip with it")
    levels, taps, decided = ramp_decisions(0.896, 0.896 + 3.5e-3, True)
    assert vwin.trip_offset(levels, taps, decided, True) == pytest.approx(3.5e-3, abs=0.51e-3)


def test_trip_offset_takes_the_far_end_of_an_overlap():
    print("an unclear read and a wrong decision widen the trip to the end farther from the tap")
    levels, taps, decided = ramp_decisions(0.8, 0.8 + 2.5e-3, True)
    decided[np.argmin(np.abs(levels - 0.8 + 6e-3))] = vwin.UNCLEAR
    assert vwin.trip_offset(levels, taps, decided, True) == pytest.approx(-6e-3, abs=0.1e-3)
    decided[np.argmin(np.abs(levels - 0.8 - 11e-3))] = 0
    assert vwin.trip_offset(levels, taps, decided, True) == pytest.approx(11e-3, abs=0.1e-3)


def test_swapped_outputs_read_as_a_large_offset():
    print("above wired to the below comparator: asserted below vlo, released near vhi")
    vhi, vlo = 0.9, 0.8
    levels = np.concatenate(([0.5] * 3, [1.2] * 3, np.arange(vhi - 0.024, vhi + 0.0245, 0.002)))
    decided = (levels < vlo).astype(int)
    found = vwin.trip_offset(levels, np.full(levels.shape, vhi), decided, True)
    assert abs(found) == pytest.approx(0.4, abs=1e-6)
    assert abs(found) > 0.02


def test_trip_offset_rejects_bad_input():
    print("a comparator that never asserts, unequal lengths and a garbled decision must fail")
    levels, taps, decided = ramp_decisions(0.8, 0.8, True)
    with pytest.raises(ValueError):
        vwin.trip_offset(levels, taps, np.zeros_like(decided), True)
    with pytest.raises(ValueError):
        vwin.trip_offset(levels, taps, np.ones_like(decided), True)
    with pytest.raises(ValueError):
        vwin.trip_offset(levels[:-1], taps, decided, True)
    bad = decided.copy()
    bad[3] = 2
    with pytest.raises(ValueError):
        vwin.trip_offset(levels, taps, bad, True)
    with pytest.raises(ValueError):
        vwin.trip_offset(np.where(levels > 0.81, np.nan, levels), taps, decided, True)


# Charge, kickback and load

def kicks(t, charge, falls, width=0.5 * NS):
    """A current that moves `charge` into the node over `width` after each fall and takes it back half a period
    later."""
    current = np.zeros_like(t)
    for fall in falls:
        current += charge / width * (((t >= fall) & (t < fall + width)).astype(float)
                                     - ((t >= fall + PERIOD / 2) & (t < fall + PERIOD / 2 + width)).astype(float))
    return current


@pytest.mark.parametrize("sign", [1, -1])
def test_kickback_of_a_known_pulse(sign):
    print(f"{sign * 3} fC out and back each cycle reads as 3 fC, either sign")
    t = time_axis(45 * NS)
    falls = np.array([6, 16, 26]) * NS
    current = kicks(t, sign * 3e-15, falls)
    assert vwin.kickback(t, current, falls, PERIOD) == pytest.approx(3e-15, rel=0.01)
    assert vwin.charge(t, current)[-1] == pytest.approx(0.0, abs=1e-18)


def test_kickback_takes_the_largest_cycle():
    print("2 fC, then 5 fC, then 2 fC: the largest is 5 fC in either order")
    t = time_axis(45 * NS)
    current = (kicks(t, 2e-15, [6 * NS]) + kicks(t, 5e-15, [16 * NS]) + kicks(t, 2e-15, [26 * NS]))
    falls = np.array([6, 16, 26]) * NS
    assert vwin.kickback(t, current, falls, PERIOD) == pytest.approx(5e-15, rel=0.01)
    assert vwin.kickback(t, current, falls[::-1], PERIOD) == pytest.approx(5e-15, rel=0.01)
    with pytest.raises(ValueError):
        vwin.kickback(t, current, [40 * NS], PERIOD)
    with pytest.raises(ValueError):
        vwin.kickback(t, current, [], PERIOD)


def test_load_capacitance_of_a_step_with_kicks():
    print("15 fF charged by a 50 mV step, under the same 4 fC kick every cycle")
    t = time_axis(60 * NS)
    step_at = 21 * NS
    current = 15e-15 * 0.05 / 0.5e-9 * ((t >= step_at) & (t < step_at + 0.5 * NS))
    current += kicks(t, 4e-15, np.arange(6, 56, 10) * NS)
    before = (2.5 * NS, 12.5 * NS)
    after = (32.5 * NS, 42.5 * NS)
    assert vwin.load_capacitance(t, current, before, after, 0.05) == pytest.approx(15e-15, rel=0.01)
    assert vwin.load_capacitance(t, -current, after, before, 0.05) == pytest.approx(15e-15, rel=0.01)
    with pytest.raises(ValueError):
        vwin.load_capacitance(t, current, before, after, 0.0)
    with pytest.raises(ValueError):
        vwin.load_capacitance(t, current, (12.5 * NS, 2.5 * NS), after, 0.05)


# Runs written by ngspice

def test_read_run_keeps_the_last_row_of_a_repeated_time(tmp_path):
    print("a time written twice keeps its last row; a time that goes back fails")
    path = tmp_path / "run.txt"
    path.write_text("time v(a) i(b)\n0 0.1 1\n1e-9 0.2 2\n1e-9 0.25 3\n2e-9 0.3 4\n")
    run = vwin.read_run(path)
    assert list(run["time"]) == [0, 1e-9, 2e-9]
    assert list(run["v(a)"]) == [0.1, 0.25, 0.3]
    assert list(run["i(b)"]) == [1, 3, 4]
    path.write_text("time v(a)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(ValueError):
        vwin.read_run(path)
    path.write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(ValueError):
        vwin.read_run(path)
    path.write_text("time v(a)\n0 0.1 7\n1e-9 0.2 8\n")
    with pytest.raises(ValueError):
        vwin.read_run(path)


# Bench plans

def test_offset_schedule_reaches_both_taps_and_both_window_ends():
    print("the offset run's source passes both window ends and ramps through each tap and back")
    points, cycles = bench.offset_schedule(VDD)
    times = np.array([p[0] for p in points])
    levels = np.array([p[1] for p in points])
    assert np.all(np.diff(times) > 0)
    assert times[-1] < bench.rise(cycles)
    assert levels.min() == pytest.approx(bench.WINDOW_ENDS[0]) and levels.max() == pytest.approx(bench.WINDOW_ENDS[1])
    for share in bench.TAP_SHARES.values():
        tap = share * VDD
        near = levels[np.abs(levels - tap) <= bench.SPAN + 1e-9]
        assert near.min() == pytest.approx(tap - bench.SPAN) and near.max() == pytest.approx(tap + bench.SPAN)
    # The ramps move no faster than their step a cycle
    slopes = np.abs(np.diff(levels)) / np.diff(times) * bench.PERIOD
    assert np.sum(slopes > 1.01 * bench.RAMP_STEP) == 4
    assert bench.SPAN > 0.02


def test_load_schedule_steps_inside_and_outside_the_window():
    print("load holds: a step about vmid and one beyond each tap, then the taps")
    points, starts, cycles = bench.load_schedule(VDD)
    times = np.array([p[0] for p in points])
    assert np.all(np.diff(times) > 0)
    levels = [level for level, _ in starts]
    vmid, vhi, vlo = bench.VMID_SHARE * VDD, bench.TAP_SHARES["vhi"] * VDD, bench.TAP_SHARES["vlo"] * VDD
    assert levels[0] == pytest.approx(vmid - bench.LOAD_STEP / 2) and levels[1] - levels[0] == pytest.approx(0.05)
    assert max(levels[3:6]) == pytest.approx(vlo - bench.LOAD_OFFSET)
    assert min(levels[6:9]) == pytest.approx(vhi + bench.LOAD_OFFSET)
    assert levels[9:] == pytest.approx([vlo, vhi])
    assert [first for _, first in starts] == list(range(1, 1 + bench.LOAD_HOLD * len(starts), bench.LOAD_HOLD))
    assert cycles == 1 + bench.LOAD_HOLD * len(starts) + 1


def test_loop_deck_bridges_the_window_outputs():
    print("the transistor loop gives holdpll's above and below their own nodes, each into the logic's bridge")
    from benches import loopdeck
    lines = loopdeck._loop(loopdeck.Sequence(band=11, icp=6), 1.8, loopdeck.SAVED, "loop.txt")
    pll = next(line for line in lines if line.startswith("Xpll "))
    assert " above below vdd 0 holdpll" in pll
    for port in ("above", "below"):
        assert f"C{port} {port} 0 2f" in lines
    assert loopdeck.INPUTS[:2] == ["above", "below"]
