"""Regulator measurement tests"""

import numpy as np
import pytest

from meas import vreg


LEVEL = 1.485


def rail_under_supply(vdd, dropout):
    """A fixed 1.485 V rail down to where the pass runs out, then vdd less the dropout."""
    return np.minimum(LEVEL, vdd - dropout)


def test_dropout_known_answer():
    print("dropout: a 1.485 V rail that the pass holds down to 0.2 V under the supply")
    vdd = np.linspace(1.85, 0.5, 1351)
    rail = rail_under_supply(vdd, 0.2)
    # The rail is 1% low where vdd - 0.2 = 0.99 * 1.485, so vdd - vring is 0.2 V there
    assert vreg.dropout(vdd, rail, LEVEL) == pytest.approx(0.2, abs=0.002)
    assert vreg.dropout(vdd[::-1], rail[::-1], LEVEL) == pytest.approx(0.2, abs=0.002)
    assert vreg.dropout(vdd, rail_under_supply(vdd, 0.1), LEVEL) == pytest.approx(0.1, abs=0.002)


def test_dropout_unbounded_sweep_fails():
    print("dropout: a sweep that never leaves regulation, or starts out of it, must fail")
    vdd = np.linspace(1.85, 1.6, 126)
    with pytest.raises(ValueError):
        vreg.dropout(vdd, np.full_like(vdd, LEVEL), LEVEL)
    with pytest.raises(ValueError):
        vreg.dropout(vdd, 0.5 * vdd, LEVEL)
    with pytest.raises(ValueError):
        vreg.dropout(vdd, vdd[:-1], LEVEL)
    with pytest.raises(ValueError):
        vreg.dropout(vdd, rail_under_supply(vdd, 0.2), float("nan"))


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


def test_settle_time_against_operating_point():
    print("start-up: a rail that stops 2% short of its operating point within the run has not settled")
    t = np.linspace(0, 4e-6, 40001)
    short = np.where(t < 0.1e-6, 0.0, 1.47 * (1 - np.exp(-(t - 0.1e-6) / 0.2e-6)))
    assert vreg.settle_time(t, short, 0.1e-6) == pytest.approx(0.2e-6 * np.log(100), rel=0.01)
    with pytest.raises(ValueError):
        vreg.settle_time(t, short, 0.1e-6, final=1.5)
    assert vreg.settle_time(t, short, 0.1e-6, final=1.475) == pytest.approx(0.2e-6 * np.log(1.47 / (1.47 - 0.99 * 1.475)), rel=0.01)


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


def loaded_rails(vdd, edge):
    """A rail on a line of 30 mV/V, light, and 0.1 mV lower with a load that falls 5 mV per mV of supply under edge."""
    light = 1.62 + 0.03 * (vdd - 1.8)
    return light, light - 0.1e-3 - np.maximum(edge - vdd, 0.0) * 5.0


def test_load_edge_known_answer():
    print("load edge: a loaded rail that leaves the light one at 1.68 V, and one at 1.65 V, in both orders")
    vdd = np.linspace(1.95, 1.5, 451)
    # 1.25 mV more than the load regulation is 0.25 mV of supply under the edge; the line's slope does not count
    assert vreg.load_edge(vdd, *loaded_rails(vdd, 1.68), 1.25e-3) == pytest.approx(1.68 - 0.25e-3, abs=1e-4)
    light, full = loaded_rails(vdd[::-1], 1.65)
    assert vreg.load_edge(vdd[::-1], light, full, 1.25e-3) == pytest.approx(1.65 - 0.25e-3, abs=1e-4)


def test_load_edge_unbounded_fails():
    print("load edge: a sweep that never leaves regulation, one that starts out of it, or garbled input")
    vdd = np.linspace(1.95, 1.5, 451)
    with pytest.raises(ValueError):
        vreg.load_edge(vdd, *loaded_rails(vdd, 1.0), 1.25e-3)
    with pytest.raises(ValueError):
        vreg.load_edge(vdd, *loaded_rails(vdd, 2.5), 1.25e-3)
    light, full = loaded_rails(vdd, 1.68)
    with pytest.raises(ValueError):
        vreg.load_edge(vdd, light, full[:-1], 1.25e-3)


def test_trim_steps_known_answer():
    print("trim: 256 codes of 1.19 mV with one step of 1.30 mV at 127 to 128, in both orders")
    codes = np.arange(256)
    rails = 1.333 + 1.19e-3 * codes + np.where(codes >= 128, 0.11e-3, 0.0)
    found = vreg.trim_steps(codes, rails)
    assert found["step_max"] == pytest.approx(1.30e-3, rel=1e-6)
    assert found["step_min"] == pytest.approx(1.19e-3, rel=1e-6)
    assert found["span"] == pytest.approx(255 * 1.19e-3 + 0.11e-3, rel=1e-9)
    assert found["monotonic"] == 1
    assert found["worst_code"] == 127
    shuffled = np.random.default_rng(1).permutation(256)
    assert vreg.trim_steps(codes[shuffled], rails[shuffled]) == found


def test_trim_steps_reversed_bits_and_gaps():
    print("trim: two bits wired in the wrong order make the rail step down; a missing code must fail")
    codes = np.arange(256)
    swapped = (codes & ~0b11000000) | ((codes >> 7 & 1) << 6) | ((codes >> 6 & 1) << 7)
    rails = 1.333 + 1.19e-3 * swapped
    found = vreg.trim_steps(codes, rails)
    assert found["monotonic"] == 0
    assert found["step_min"] == pytest.approx(-127 * 1.19e-3, rel=1e-6)
    assert found["step_max"] == pytest.approx(65 * 1.19e-3, rel=1e-6)
    with pytest.raises(ValueError):
        vreg.trim_steps(codes[1:], rails[1:])
    with pytest.raises(ValueError):
        vreg.trim_steps(codes, rails * np.nan)


def test_settle_within_known_answer():
    print("trim step: a rise of 76 mV with a 0.1 us time constant, then a fall with 0.3 us, to within 0.5 mV")
    t = np.linspace(0, 6e-6, 60001)
    up = 0.076 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 0.1e-6))
    down = 0.076 * np.exp(-np.clip(t - 3e-6, 0, None) / 0.3e-6)
    rail = 1.485 + np.where(t < 3e-6, up, down)
    assert vreg.settle_within(t, rail, 1e-6, 3e-6, 0.5e-3) == pytest.approx(0.1e-6 * np.log(76 / 0.5), rel=0.01)
    assert vreg.settle_within(t, rail, 3e-6, 6e-6, 0.5e-3) == pytest.approx(0.3e-6 * np.log(76 / 0.5), rel=0.01)


def test_settle_within_unsettled_fails():
    print("trim step: a rail still ramping at the end of its window, or a window outside the run, must fail")
    t = np.linspace(0, 6e-6, 6001)
    with pytest.raises(ValueError):
        vreg.settle_within(t, 1.485 + 1e4 * t, 1e-6, 3e-6, 0.5e-3)
    with pytest.raises(ValueError):
        vreg.settle_within(t, np.full_like(t, 1.485), 1e-6, 7e-6, 0.5e-3)
    with pytest.raises(ValueError):
        vreg.settle_within(t, np.full_like(t, 1.485), 1e-6, 3e-6, 0.0)
