"""Standby exit and holdover measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import relock  # noqa: E402

PERIOD = 10e-9


def exit_run(errors, lock_cycles=18, exit_index=30, lock_delay=0.35e-9):
    """Reference edges every 10 ns, feedback edges after the exit with the given errors, and the lock flag."""
    refs = np.arange(80) * PERIOD
    exit_edge = refs[exit_index]
    fbs = np.concatenate([refs[:exit_index] + 0.01e-9, refs[exit_index + 1:exit_index + 1 + len(errors)] + errors])
    return refs, fbs, exit_edge, exit_edge + lock_cycles * PERIOD + lock_delay


def test_relock_time_cycles_and_errors():
    print("relock from a known exit")
    errors = np.array([0.8e-9, -1.2e-9, 0.4e-9, 0.1e-9] + [0.02e-9] * 30)
    refs, fbs, exit_edge, lock_rise = exit_run(errors)
    found = relock.relock(refs, fbs, exit_edge, lock_rise, refs[-1], PERIOD)
    assert found["locked"] == 1
    assert found["relock_s"] == pytest.approx(180.35e-9)
    assert found["cycles_beyond_floor"] == 2
    assert found["first_error_s"] == pytest.approx(0.8e-9)
    assert found["largest_error_s"] == pytest.approx(-1.2e-9)

    # The largest is taken by magnitude either way round, and only up to the lock flag
    errors[1], errors[2] = 0.4e-9, -0.3e-9
    errors[25] = 2e-9
    refs, fbs, exit_edge, lock_rise = exit_run(errors, lock_cycles=20)
    found = relock.relock(refs, fbs, exit_edge, lock_rise, refs[-1], PERIOD)
    assert found["largest_error_s"] == pytest.approx(0.8e-9)
    assert found["cycles_beyond_floor"] == 4


def test_relock_without_lock_fails_any_limit():
    print("relock with no lock flag")
    refs, fbs, exit_edge, _ = exit_run(np.full(40, 0.3e-9))
    found = relock.relock(refs, fbs, exit_edge, None, exit_edge + 0.5e-6, PERIOD)
    assert found["locked"] == 0
    assert found["relock_s"] == pytest.approx(1.5e-6)
    assert found["relock_s"] > 1e-6 and found["cycles_beyond_floor"] >= 150 - 16


def test_relock_rejects_garbled_runs():
    print("relock with missing or garbled edges")
    refs, fbs, exit_edge, lock_rise = exit_run(np.full(40, 0.1e-9))
    with pytest.raises(ValueError):
        relock.relock(refs, fbs, exit_edge, exit_edge - 1e-9, refs[-1], PERIOD)
    with pytest.raises(ValueError):
        relock.relock(refs, fbs[fbs < exit_edge], exit_edge, lock_rise, refs[-1], PERIOD)
    with pytest.raises(ValueError):
        relock.relock(refs[::-1], fbs, exit_edge, lock_rise, refs[-1], PERIOD)
    with pytest.raises(ValueError):
        relock.relock(refs, fbs, exit_edge, lock_rise, refs[-1], 0.0)
    with pytest.raises(ValueError):
        relock.relock(refs, fbs, refs[-1], None, refs[-1], PERIOD)


def test_time_average_on_an_uneven_grid():
    print("time average of a ramp and of a ripple")
    t = np.sort(np.concatenate([np.linspace(0, 100e-9, 37), [3.3e-9, 41.7e-9, 77.1e-9]]))
    assert relock.time_average(t, 2 * t / 1e-9, 20e-9, 40e-9) == pytest.approx(60.0)

    # A ripple at the reference period averages to its offset over one cycle
    t = np.linspace(0, 100e-9, 4001)
    ripple = 0.9 + 5e-3 * np.sin(2 * np.pi * t / PERIOD + 0.7)
    assert relock.time_average(t, ripple, 50e-9, 60e-9) == pytest.approx(0.9, abs=1e-6)
    with pytest.raises(ValueError):
        relock.time_average(t, ripple, 95e-9, 105e-9)
    with pytest.raises(ValueError):
        relock.time_average(t, ripple[:-1], 50e-9, 60e-9)


def holdover_wave(trip_after=14e-9):
    """vctrl flat at 0.9 V with ripple, falling 1 mV/ns from 10 ns after the last edge until the trip."""
    last = 500e-9
    t = np.linspace(0, 800e-9, 32001)
    v = 0.9 + 2e-3 * np.sin(2 * np.pi * t / PERIOD)
    v = np.where(t < last, v, 0.9)
    fall = np.clip(t - (last + 10e-9), 0, trip_after - 10e-9)
    return t, v - fall * 1e6, last


def test_holdover_takes_the_earlier_settled_point():
    print("holdover at the trip plus 100 ns and at the lock fall")
    t, v, last = holdover_wave()
    move, moment = relock.holdover(t, v, last, PERIOD, trip=last + 14e-9)
    assert move == pytest.approx(-4e-3, abs=2e-5)
    assert moment == pytest.approx(last + 114e-9)

    # A lock fall before the trip's settled point is taken, and one after it is not
    move, moment = relock.holdover(t, v, last, PERIOD, trip=last + 14e-9, lock_fall=last + 60e-9)
    assert moment == pytest.approx(last + 60e-9) and move == pytest.approx(-4e-3, abs=2e-5)
    _, moment = relock.holdover(t, v, last, PERIOD, trip=last + 14e-9, lock_fall=last + 200e-9)
    assert moment == pytest.approx(last + 114e-9)

    # A late trip moves vctrl further, and no trip at all takes the end of the run
    move, _ = relock.holdover(*holdover_wave(30e-9)[:2], last, PERIOD, trip=last + 30e-9)
    assert move == pytest.approx(-20e-3, abs=2e-5)
    move, moment = relock.holdover(t, v, last, PERIOD)
    assert moment == pytest.approx(t[-1]) and move == pytest.approx(-4e-3, abs=2e-5)


def test_holdover_rejects_impossible_marks():
    print("holdover with marks outside the run")
    t, v, last = holdover_wave()
    with pytest.raises(ValueError):
        relock.holdover(t, v, last, PERIOD, trip=last + 14e-9, lock_fall=last - 1e-9)
    with pytest.raises(ValueError):
        relock.holdover(t, v, last, PERIOD, trip=t[-1] - 50e-9)
    with pytest.raises(ValueError):
        relock.holdover(t, v, 2e-9, PERIOD, trip=last)


def test_missing_cycles_and_tristate_delay():
    print("feedback cycles to the lock fall and the fast path's delay")
    last = 500e-9
    fbs = last + 0.1e-9 + np.arange(-5, 30) * PERIOD
    assert relock.missing_cycles(fbs, last, last + 135e-9, PERIOD) == 13
    assert relock.missing_cycles(fbs, last, last + 10.05e-9, PERIOD) == 0
    with pytest.raises(ValueError):
        relock.missing_cycles(fbs, last, last - 1e-9, PERIOD)

    dn = np.array([last - 9.8e-9, last + 0.2e-9, last + 10.1e-9])
    assert relock.tristate_delay(dn, [last + 12.1e-9], last, PERIOD) == pytest.approx(2.0e-9)
    assert relock.tristate_delay(dn, [last + 13.1e-9], last, PERIOD) == pytest.approx(3.0e-9)
    with pytest.raises(ValueError):
        relock.tristate_delay(dn, [last + 5e-9], last, PERIOD)
    with pytest.raises(ValueError):
        relock.tristate_delay(dn, [], last, PERIOD)
    with pytest.raises(ValueError):
        relock.tristate_delay(dn[:2], [last + 12.1e-9], last, PERIOD)
