"""Tests of the duty and skew measurements"""

import numpy as np
import pytest

from meas import duty

LEVEL = 0.9


def square(period, high_share, delay=0.0, cycles=20, steps=200, rise=20e-12):
    """Trapezoid clock from 0 to 1.8 V with the given high share, starting high at `delay`."""
    t = np.linspace(0, cycles * period, cycles * steps + 1)
    phase = np.mod(t - delay, period)
    high = high_share * period
    v = np.where(phase < high, 1.8, 0.0)

    # Ramp the edges so that the crossings fall between samples
    v = np.where(phase < rise, 1.8 * phase / rise, v)
    down = (phase >= high) & (phase < high + rise)
    v = np.where(down, 1.8 * (1 - (phase - high) / rise), v)
    return t, v


# Band choice

def test_band_frequency_probed_and_between():
    probes = {7: 0.5e9, 15: 1.0e9}
    assert duty.band_frequency(probes, 7) == pytest.approx(0.5e9)
    assert duty.band_frequency(probes, 15) == pytest.approx(1.0e9)

    # Period 1.5 ns halfway between 2 ns and 1 ns, and 2.5 ns four steps below band 7
    assert duty.band_frequency(probes, 11) == pytest.approx(1 / 1.5e-9)
    assert duty.band_frequency(probes, 3) == pytest.approx(1 / 2.5e-9)


def test_band_frequency_order_of_probes():
    assert duty.band_frequency({15: 1.0e9, 7: 0.5e9}, 11) == pytest.approx(1 / 1.5e-9)


def test_nearest_band_known():
    # Periods linear in the code from 0.4283 to 0.9722 GHz, as the typical corner at vmid
    periods = np.linspace(1 / 0.4283e9, 1 / 0.9722e9, 16)
    probes = {7: 1 / periods[7], 15: 1 / periods[15]}
    for band in (0, 3, 8, 12, 15):
        target = 1 / periods[band]
        print(f"target {target / 1e9:.4f} GHz, expecting band {band}")
        assert duty.nearest_band(probes, target) == band
    assert duty.nearest_band(probes, 0.6e9) == 8
    assert duty.nearest_band(probes, 0.8e9) == 12


def test_nearest_band_clamps_to_the_ends():
    assert duty.nearest_band({7: 0.6e9, 15: 0.78e9}, 0.8e9) == 15
    assert duty.nearest_band({7: 0.9e9, 15: 1.2e9}, 0.6e9) == 0


@pytest.mark.parametrize("probes, target", [
    ({7: 0.9e9, 15: 0.4e9}, 0.6e9),
    ({7: 0.5e9, 15: 0.5e9}, 0.6e9),
    ({7: 0.0, 15: 1e9}, 0.6e9),
    ({7: float("nan"), 15: 1e9}, 0.6e9),
    ({7: 0.4e9, 15: 1e9}, -0.6e9),
    ({7: 0.4e9}, 0.6e9),
    ({7: 0.4e9, 16: 1e9}, 0.6e9),
    ({0: 0.1e9, 1: 1e9}, 0.6e9),
])
def test_nearest_band_bad_input(probes, target):
    print(f"probes {probes}, target {target}")
    with pytest.raises(ValueError):
        duty.nearest_band(probes, target)


def test_band_frequency_no_such_band():
    with pytest.raises(ValueError, match="no band"):
        duty.band_frequency({7: 0.4e9, 15: 1e9}, 16)


# Duty cycle

@pytest.mark.parametrize("share", [0.47, 0.5, 0.53])
def test_duty_known(share):
    t, v = square(1.25e-9, share)
    measured = duty.duty_pct(t, v, LEVEL, 1e-9, 10)
    print(f"high share {share}: measured {measured:.3f}%")
    assert measured == pytest.approx(100 * share, abs=0.05)


def test_duty_inverted_wave():
    t, v = square(1.25e-9, 0.45)
    assert duty.duty_pct(t, 1.8 - v, LEVEL, 1e-9, 10) == pytest.approx(55, abs=0.05)


def test_duty_too_few_periods():
    t, v = square(1.25e-9, 0.5, cycles=8)
    with pytest.raises(ValueError, match="whole periods"):
        duty.duty_pct(t, v, LEVEL, 0.0, 10)


def test_duty_flat_wave():
    t = np.linspace(0, 20e-9, 1001)
    with pytest.raises(ValueError):
        duty.duty_pct(t, np.full_like(t, 1.8), LEVEL, 0.0, 10)


def test_duty_garbled():
    t, v = square(1.25e-9, 0.5)
    with pytest.raises(ValueError):
        duty.duty_pct(t, v[:-1], LEVEL, 0.0, 10)
    v = v.copy()
    v[500] = np.nan
    with pytest.raises(ValueError):
        duty.duty_pct(t, v, LEVEL, 0.0, 10)


# Skew of outp against outn

def test_skew_known_sign():
    # outn 30 ps after the complement of outp: outp is early, so the skew is negative
    period = 1.25e-9
    t, p = square(period, 0.5)
    _, n = square(period, 0.5, delay=period / 2 + 30e-12)
    assert duty.skew_ps(t, p, n, LEVEL, 1e-9) == pytest.approx(-30, abs=0.5)
    assert duty.skew_ps(t, n, p, LEVEL, 1e-9) == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("p_share, expected", [(0.52, 25.0), (0.48, -25.0)])
def test_skew_picks_the_larger_pair(p_share, expected):
    # A longer high time on outp moves only its fall: 2% of 1.25 ns is 25 ps
    period = 1.25e-9
    t, p = square(period, p_share)
    _, n = square(period, 0.5, delay=period / 2)
    measured = duty.skew_ps(t, p, n, LEVEL, 1e-9)
    print(f"outp high share {p_share}: skew {measured:.2f} ps, expecting {expected}")
    assert measured == pytest.approx(expected, abs=0.5)


def test_skew_both_pairs_unequal_in_both_orders():
    # Rise pair at +40 ps and fall pair at -10 ps, then swapped
    period = 1.0e-9
    t, p = square(period, 0.5)
    _, n = square(period, 0.45, delay=period / 2 + 10e-12)
    early = duty.skew_ps(t, p, n, LEVEL, 1e-9)
    late = duty.skew_ps(t, n, p, LEVEL, 1e-9)
    print(f"skew p against n {early:.2f} ps, n against p {late:.2f} ps")
    assert early == pytest.approx(40, abs=0.5)
    assert late == pytest.approx(-40, abs=0.5)


def test_skew_in_phase_pair_fails():
    period = 1.25e-9
    t, p = square(period, 0.5)
    with pytest.raises(ValueError, match="complementary"):
        duty.skew_ps(t, p, p.copy(), LEVEL, 1e-9)


def test_skew_missing_edges():
    t, p = square(1.25e-9, 0.5)
    with pytest.raises(ValueError):
        duty.skew_ps(t, p, np.zeros_like(p), LEVEL, 1e-9)
    with pytest.raises(ValueError):
        duty.skew_ps(t, p, p[:-1], LEVEL, 1e-9)
