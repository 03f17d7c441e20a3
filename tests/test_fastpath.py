"""Tests of the fast-path measurements"""

import numpy as np
import pytest

from meas import fastpath

NS = 1e-9


def pulse_train(pulses, stop=100 * NS, points=20001, high=1.8):
    """Piecewise-linear pulses with 10 ps edges, each (start, width) in seconds."""
    t = np.linspace(0, stop, points)
    v = np.zeros_like(t)
    for start, width in pulses:
        rise = np.clip((t - start) / 10e-12, 0, 1)
        fall = np.clip((t - start - width) / 10e-12, 0, 1)
        v += high * (rise - fall)
    return t, v


# Edges and pulses

def test_first_edge():
    print("the first rise after 15 ns is the one at 20 ns, and the first fall after it at 21 ns")
    t, v = pulse_train([(10 * NS, 1 * NS), (20 * NS, 1 * NS)])
    assert fastpath.first_edge(t, v, 0.9, "rise", 15 * NS) == pytest.approx(20.005 * NS, abs=1e-12)
    assert fastpath.first_edge(t, v, 0.9, "fall", 20 * NS) == pytest.approx(21.005 * NS, abs=1e-12)


def test_first_edge_missing():
    t, v = pulse_train([(10 * NS, 1 * NS)])
    with pytest.raises(ValueError):
        fastpath.first_edge(t, v, 0.9, "rise", 15 * NS)


def test_count_rises():
    print("three pulses, two of them inside 15 to 45 ns")
    t, v = pulse_train([(10 * NS, 1 * NS), (20 * NS, 1 * NS), (40 * NS, 1 * NS)])
    assert fastpath.count_rises(t, v, 0.9, 15 * NS, 45 * NS) == 2
    assert fastpath.count_rises(t, v, 0.9, 0, 100 * NS) == 3
    with pytest.raises(ValueError):
        fastpath.count_rises(t, v, 0.9, 45 * NS, 15 * NS)


@pytest.mark.parametrize("widths", [(1.4, 0.4), (0.4, 1.4)])
def test_pulse_widths(widths):
    print(f"pulses of {widths} ns read back in order, the longest whichever comes first")
    t, v = pulse_train([(10 * NS, widths[0] * NS), (20 * NS, widths[1] * NS)])
    found = fastpath.pulse_widths(t, v, 0.9, 0, 50 * NS)
    assert found == pytest.approx(np.array(widths) * NS, abs=1e-12)
    assert np.max(found) == pytest.approx(1.4 * NS, abs=1e-12)


def test_pulse_never_falls():
    t, v = pulse_train([(90 * NS, 20 * NS)])
    with pytest.raises(ValueError):
        fastpath.pulse_widths(t, v, 0.9, 0, 100 * NS)


# Trip

def dn_and_gate():
    """DN from 30 to 32.3 ns and its nfet switch gate from 30.05 to 32.2 ns."""
    t, dn = pulse_train([(30 * NS, 2.3 * NS)])
    _, gate = pulse_train([(30.05 * NS, 2.15 * NS)])
    return t, dn, gate

def test_trip_nfet_gate():
    print("DN rises at 30 ns and its switch gate falls at 32.2 ns: a trip of 2.2 ns")
    t, dn, gate = dn_and_gate()
    start, trip, tripped = fastpath.trip(t, dn, gate, 0.9, 25 * NS, "fall", 80 * NS)
    assert start == pytest.approx(30.005 * NS, abs=1e-12)
    assert trip == pytest.approx(2.2 * NS, abs=2e-12)
    assert tripped


def test_trip_pfet_gate():
    print("UP rises at 30 ns, its pfet gate low from 30.05 to 31.25 ns: a trip of 1.25 ns on the rising gate")
    t, up = pulse_train([(30 * NS, 1.3 * NS)])
    _, low = pulse_train([(30.05 * NS, 1.2 * NS)])
    _, trip, tripped = fastpath.trip(t, up, 1.8 - low, 0.9, 25 * NS, "rise", 80 * NS)
    assert trip == pytest.approx(1.25 * NS, abs=2e-12)
    assert tripped


def test_trip_wrong_gate_edge():
    print("the nfet gate read on the wrong edge gives its turn-on, not the 2.2 ns trip")
    t, dn, gate = dn_and_gate()
    _, trip, _ = fastpath.trip(t, dn, gate, 0.9, 25 * NS, "rise", 80 * NS)
    assert trip == pytest.approx(0.05 * NS, abs=2e-12)


def test_trip_never_off():
    print("a switch still on at the 70 ns limit reads 40 ns from its start at 30 ns, and not tripped")
    t, dn = pulse_train([(30 * NS, 60 * NS)])
    start, trip, tripped = fastpath.trip(t, dn, dn, 0.9, 25 * NS, "fall", 70 * NS)
    assert trip == pytest.approx(70 * NS - start)
    assert trip == pytest.approx(40 * NS, abs=0.01 * NS)
    assert not tripped


def test_trip_no_pulse():
    t, dn = pulse_train([(10 * NS, 1 * NS)])
    with pytest.raises(ValueError):
        fastpath.trip(t, dn, dn, 0.9, 25 * NS, "fall", 80 * NS)


def test_trip_limit_before_pulse():
    t, dn = pulse_train([(30 * NS, 2 * NS)])
    with pytest.raises(ValueError):
        fastpath.trip(t, dn, dn, 0.9, 25 * NS, "fall", 28 * NS)


# Holdover move

def test_holdover_move():
    print("vctrl 850 mV over the last cycle, 838 mV settled: a move of -12 mV")
    t = np.linspace(0, 200 * NS, 2001)
    vctrl = np.where(t < 90 * NS, 0.850, 0.838)
    move = fastpath.holdover_move(t, vctrl, 80 * NS, 10 * NS, 150 * NS)
    assert move == pytest.approx(-0.012, abs=1e-6)


def test_holdover_move_averages_ripple():
    print("a ramp over the last cycle is averaged, not sampled at the edge")
    t = np.linspace(0, 200 * NS, 20001)
    vctrl = np.where(t < 80 * NS, 0.85 + 0.002 * (t - 70 * NS) / (10 * NS), 0.85)
    move = fastpath.holdover_move(t, vctrl, 80 * NS, 10 * NS, 150 * NS)
    assert move == pytest.approx(-0.001, abs=1e-5)


@pytest.mark.parametrize("last_edge, period, settled_at", [(80 * NS, 10 * NS, 70 * NS), (80 * NS, 0.0, 150 * NS),
                                                           (80 * NS, 10 * NS, 250 * NS)])
def test_holdover_move_bad(last_edge, period, settled_at):
    t = np.linspace(0, 200 * NS, 2001)
    with pytest.raises(ValueError):
        fastpath.holdover_move(t, np.full_like(t, 0.85), last_edge, period, settled_at)


def test_value_at_garbled():
    with pytest.raises(ValueError):
        fastpath.value_at(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5)
