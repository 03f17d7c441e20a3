"""Tests of the duty and skew measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import duty as bench  # noqa: E402
from meas import duty  # noqa: E402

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


# Start from the enable

STEP = 1e-12


def ramp(t, start, stop, low, high):
    """Level `low` before start, `high` after stop, linear between."""
    return low + (high - low) * np.clip((t - start) / (stop - start), 0.0, 1.0)


def start_waves(rail=1.5, p_rise=0.6e-9, n_fall=0.59e-9, edge=100e-12):
    """Enable from 0 to 1.8 V crossing 0.9 V at 0.525 ns, p rising and n falling to the rail.

    p crosses half a 1.5 V rail 50 ps after p_rise, n 50 ps after n_fall.
    """
    t = np.arange(0, 2e-9, STEP)
    en = ramp(t, 0.5e-9, 0.55e-9, 0.0, 1.8)
    p = ramp(t, p_rise, p_rise + edge, 0.0, rail)
    n = ramp(t, n_fall, n_fall + edge, rail, 0.0)
    return t, en, p, n


def test_start_known():
    t, en, p, n = start_waves()
    start = duty.start_edges(t, en, p, n, 0.9, 1.5)
    print(f"start edges {[f'{edge * 1e12:.1f}' for edge in start]} ps")
    assert start[0] == pytest.approx(0.525e-9, abs=0.5e-12)
    assert duty.first_edge_ps(start) == pytest.approx(125.0, abs=0.5)
    assert duty.start_skew_ps(start) == pytest.approx(10.0, abs=0.5)


def test_start_skew_sign_when_p_leads():
    t, en, p, n = start_waves(p_rise=0.58e-9, n_fall=0.61e-9)
    start = duty.start_edges(t, en, p, n, 0.9, 1.5)
    assert duty.first_edge_ps(start) == pytest.approx(105.0, abs=0.5)
    assert duty.start_skew_ps(start) == pytest.approx(-30.0, abs=0.5)


def test_start_judged_at_half_the_rail():
    # Outputs that swing 1.5 V, judged against a 1.2 V rail: 0.6 V lies 40 ps into p's edge and 60 ps into n's
    t, en, p, n = start_waves(rail=1.5, n_fall=0.6e-9)
    start = duty.start_edges(t, en, p, n, 0.9, 1.2)
    assert duty.first_edge_ps(start) == pytest.approx(115.0, abs=0.5)
    assert duty.start_skew_ps(start) == pytest.approx(-20.0, abs=0.5)


def test_start_follows_a_moving_rail():
    # The rail steps from 1.2 to 1.6 V before p's edge: p crosses 0.8 V at 0.6533 ns
    t, en, p, n = start_waves(rail=1.6)
    rail = ramp(t, 0.3e-9, 0.4e-9, 1.2, 1.6)
    start = duty.start_edges(t, en, p, n, 0.9, rail)
    assert duty.first_edge_ps(start) == pytest.approx(125.0, abs=0.5)
    rail = ramp(t, 1.0e-9, 1.1e-9, 1.2, 1.6)
    start = duty.start_edges(t, en, p, n, 0.9, rail)
    print(f"first edge on a rail still at 1.2 V: {duty.first_edge_ps(start):.1f} ps")
    assert duty.first_edge_ps(start) == pytest.approx(112.5, abs=0.5)


def test_start_swapped_outputs_fail():
    t, en, p, n = start_waves()
    with pytest.raises(ValueError, match="expected p low and n high"):
        duty.start_edges(t, en, n, p, 0.9, 1.5)


def test_start_missing_edges_fail():
    t, en, p, n = start_waves()
    with pytest.raises(ValueError, match="never rises"):
        duty.start_edges(t, np.zeros_like(en), p, n, 0.9, 1.5)
    with pytest.raises(ValueError, match="no rise"):
        duty.start_edges(t, en, np.zeros_like(p), n, 0.9, 1.5)
    with pytest.raises(ValueError, match="no fall"):
        duty.start_edges(t, en, p, np.full_like(n, 1.5), 0.9, 1.5)


def test_start_garbled_fail():
    t, en, p, n = start_waves()
    with pytest.raises(ValueError):
        duty.start_edges(t, en, p[:-1], n, 0.9, 1.5)
    with pytest.raises(ValueError):
        duty.start_edges(t, en, p, n, 0.9, np.full(10, 1.5))
    p = p.copy()
    p[700] = np.nan
    with pytest.raises(ValueError):
        duty.start_edges(t, en, p, n, 0.9, 1.5)


# Worst of a sample's runs

@pytest.mark.parametrize("values, expected", [
    ([5.0, -12.0], -12.0), ([-12.0, 5.0], -12.0),
    ([-5.0, 12.0], 12.0), ([12.0, -5.0], 12.0),
    ([3.0, 7.5], 7.5), ([7.5, 3.0], 7.5),
])
def test_worst_magnitude(values, expected):
    assert duty.worst_magnitude(values) == expected


@pytest.mark.parametrize("values, expected", [
    ([140.0, 185.0], 185.0), ([185.0, 140.0], 185.0),
    ([160.0, 120.0], 120.0), ([120.0, 160.0], 120.0),
    ([90.0, 180.0], 90.0), ([180.0, 90.0], 90.0),
    ([155.0, 170.0], 170.0), ([170.0, 155.0], 170.0),
])
def test_worst_from_centre(values, expected):
    assert duty.worst_from(values, 150.0) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_worst_bad_input(values):
    with pytest.raises(ValueError):
        duty.worst_magnitude(values)
    with pytest.raises(ValueError):
        duty.worst_from(values, 150.0)


# The bench's levels

def bench_wave(rail=1.5, vdd=1.8, period=1.25e-9, edge=100e-12):
    """A run as the duty bench writes it: outp from the enable with slow edges to the rail, outn its complement
    10 ps late, dcbuf's output and the driver's at 50% and 48% on vdd."""
    t = np.arange(0, 20e-9, 1e-12)
    start = 0.6e-9
    phase = np.mod(t - start, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    outp = np.where(t < start, 0.0, rail * (rising - falling))
    late = np.mod(t - start - 10e-12, period)
    outn = np.where(t < start + 10e-12, rail,
                    rail * (1 - np.clip(late / edge, 0, 1) + np.clip((late - period / 2) / edge, 0, 1)))
    _, dcout = square(period, 0.5, delay=start, cycles=16, steps=1250)
    _, clkout = square(period, 0.48, delay=start, cycles=16, steps=1250)
    return {"time": t, "vco_en": ramp(t, 0.5e-9, 0.55e-9, 0.0, vdd), "outp": outp, "outn": outn,
            "dcout": np.interp(t, np.linspace(0, 20e-9, dcout.size), dcout),
            "clkout": np.interp(t, np.linspace(0, 20e-9, clkout.size), clkout), "vring": np.full_like(t, rail)}


def test_bench_levels():
    values = bench.measure(bench_wave(), 1.8)
    print({name: round(value, 3) for name, value in values.items()})
    assert values["duty_outp_pct"] == pytest.approx(50.0, abs=0.1)
    assert values["skew_ps"] == pytest.approx(-10.0, abs=0.5)
    assert values["first_edge_ps"] == pytest.approx(125.0, abs=0.5)
    assert values["start_skew_ps"] == pytest.approx(-10.0, abs=0.5)
    assert values["duty_dcbuf_pct"] == pytest.approx(50.0, abs=0.1)
    assert values["duty_pct"] == pytest.approx(48.0, abs=0.1)
    assert values["vring_v"] == pytest.approx(1.5)


def test_bench_needs_the_rail():
    wave = bench_wave()
    del wave["vring"]
    with pytest.raises(KeyError):
        bench.measure(wave, 1.8)
