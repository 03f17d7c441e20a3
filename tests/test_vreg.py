"""Regulator measurement tests"""

import numpy as np
import pytest

from meas import vreg


def rail_under_supply(vdd, dropout):
    """6/7 of vdd down to where the pass runs out, then vdd less the dropout."""
    return np.minimum(vreg.RATIO * vdd, vdd - dropout)


def test_dropout_known_answer():
    print("dropout: a rail that leaves 6/7 of vdd 0.2 V under the supply")
    vdd = np.linspace(1.85, 0.5, 1351)
    rail = rail_under_supply(vdd, 0.2)
    # The rail is 1% low where vdd - 0.2 = 0.99 * 6/7 * vdd, about 0.21 V under vdd
    assert vreg.dropout(vdd, rail) == pytest.approx(0.2, abs=0.002)
    assert vreg.dropout(vdd[::-1], rail[::-1]) == pytest.approx(0.2, abs=0.002)
    assert vreg.dropout(vdd, rail_under_supply(vdd, 0.1)) == pytest.approx(0.1, abs=0.002)


def test_dropout_unbounded_sweep_fails():
    print("dropout: a sweep that never leaves regulation, or starts out of it, must fail")
    vdd = np.linspace(1.85, 1.6, 126)
    with pytest.raises(ValueError):
        vreg.dropout(vdd, vreg.RATIO * vdd)
    with pytest.raises(ValueError):
        vreg.dropout(vdd, 0.5 * vdd)
    with pytest.raises(ValueError):
        vreg.dropout(vdd, vdd[:-1])


def test_slope_sign_and_size():
    print("slope: 0.857 V/V and its negative")
    vdd = np.linspace(1.7, 1.9, 101)
    assert vreg.slope(vdd, 0.857 * vdd + 0.01, 1.8, 0.05) == pytest.approx(0.857, rel=1e-6)
    assert vreg.slope(vdd, -0.4 * vdd, 1.8, 0.05) == pytest.approx(-0.4, rel=1e-6)
    with pytest.raises(ValueError):
        vreg.slope(vdd, vdd, 2.5, 0.05)


def test_at_frequency_and_band_max():
    print("PSRR: a one-pole curve, its value at a point and its worst over a band")
    frequency = np.logspace(3, 8, 201)
    curve = -40 + 10 * np.log10(1 + (frequency / 1e6) ** 2)
    assert vreg.at_frequency(frequency, curve, 1e6) == pytest.approx(-40 + 10 * np.log10(2), abs=0.01)
    assert vreg.band_max(frequency, curve, 1e5, 1e7) == pytest.approx(-40 + 10 * np.log10(101), abs=0.01)
    falling = curve[::-1].copy()
    assert vreg.band_max(frequency, falling, 1e5, 1e7) == pytest.approx(vreg.at_frequency(frequency, falling, 1e5))
    with pytest.raises(ValueError):
        vreg.at_frequency(frequency, curve, 1e9)
    with pytest.raises(ValueError):
        vreg.at_frequency(frequency[::-1], curve, 1e6)
    with pytest.raises(ValueError):
        vreg.band_max(frequency, curve * np.nan, 1e5, 1e7)


def test_settle_time_known_answer():
    print("start-up: an exponential rise of 0.2 us from 0.1 us reaches 1% after 4.6 time constants")
    t = np.linspace(0, 4e-6, 40001)
    rail = np.where(t < 0.1e-6, 0.0, 1.54 * (1 - np.exp(-(t - 0.1e-6) / 0.2e-6)))
    assert vreg.settle_time(t, rail, 0.1e-6) == pytest.approx(0.2e-6 * np.log(100), rel=0.01)
    slower = np.where(t < 0.1e-6, 0.0, 1.54 * (1 - np.exp(-(t - 0.1e-6) / 0.4e-6)))
    assert vreg.settle_time(t, slower, 0.1e-6) == pytest.approx(0.4e-6 * np.log(100), rel=0.01)


def test_settle_time_unsettled_fails():
    print("start-up: a rail still ramping at the end of the run must fail")
    t = np.linspace(0, 4e-6, 4001)
    with pytest.raises(ValueError):
        vreg.settle_time(t, 0.5e6 * t, 0.1e-6)
    with pytest.raises(ValueError):
        vreg.settle_time(t, np.ones_like(t), 5e-6)


def ring_rail(t, ripple, ringing, decay):
    """A rail with the ring's own ripple at 1 GHz and a slower ringing at 20 MHz."""
    return 1.54 + ripple / 2 * np.sin(2 * np.pi * 1e9 * t) + ringing * np.exp(-t / decay) * np.sin(2 * np.pi * 20e6 * t)


def test_rail_state_settled_and_ripple():
    print("rail: 0.4 mV of ring ripple and a ringing that dies away")
    t = np.linspace(0, 0.45e-6, 90001)
    rises = np.arange(1, 450) * 1e-9 + 0.25e-9
    state = vreg.rail_state(t, ring_rail(t, 0.4e-3, 5e-3, 30e-9), rises, (0.1e-6, 0.2e-6), (0.35e-6, 0.45e-6), 1e-3)
    assert not state["unsettled"]
    assert state["ripple"] == pytest.approx(0.4e-3, rel=0.05)
    assert state["moving_late"] < state["moving_early"]


def test_rail_state_sustained_ringing():
    print("rail: a ringing of 2 mV that does not decay, and one that grows")
    t = np.linspace(0, 0.45e-6, 90001)
    rises = np.arange(1, 450) * 1e-9 + 0.25e-9
    windows = ((0.1e-6, 0.2e-6), (0.35e-6, 0.45e-6))
    sustained = vreg.rail_state(t, ring_rail(t, 0.4e-3, 1e-3, 1.0), rises, *windows, 1e-3)
    assert sustained["unsettled"]
    assert sustained["moving_late"] == pytest.approx(2e-3, rel=0.05)
    growing = vreg.rail_state(t, ring_rail(t, 0.4e-3, 0.2e-3, -0.2e-6), rises, *windows, 1e-3)
    assert growing["unsettled"]
    assert growing["moving_late"] > growing["moving_early"]


def test_rail_state_missing_edges_fail():
    print("rail: too few ring periods in a window must fail")
    t = np.linspace(0, 0.45e-6, 9001)
    with pytest.raises(ValueError):
        vreg.rail_state(t, np.full_like(t, 1.54), np.array([0.36e-6, 0.37e-6]), (0.1e-6, 0.2e-6),
                        (0.35e-6, 0.45e-6), 1e-3)
    with pytest.raises(ValueError):
        vreg.period_means(t, np.full_like(t, 1.54), np.array([0.1e-6]))
