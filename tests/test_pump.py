"""Tests of the pump measurements"""

import numpy as np
import pytest

from meas import pump


def code_table(scale=1.0, unit=8e-6, points=3):
    return np.outer(np.array(pump.PUMP_RATIO) * unit * scale, np.ones(points))


# Nominal currents

def test_pump_ratio_values():
    print("checking the nominal code ratios")
    assert len(pump.PUMP_RATIO) == 16
    assert pump.PUMP_RATIO[0] == pytest.approx(3.5)
    assert pump.PUMP_RATIO[1] == pytest.approx(3.85)
    assert pump.PUMP_RATIO[4] == pytest.approx(4.9)
    assert pump.PUMP_RATIO[15] == pytest.approx(3.5 * 1.4 ** 3 * 1.3)
    assert pump.nominal(8e-6)[5] == pytest.approx(43.12e-6)
    assert pump.nominal(8e-6)[15] == pytest.approx(99.8816e-6)


def test_pump_ratio_steps():
    print("checking that every step is at most 10% and the span at least 3x")
    steps = np.diff(pump.PUMP_RATIO) / np.array(pump.PUMP_RATIO[:-1])
    assert np.all(steps > 0)
    assert np.all(steps <= 0.1 + 1e-12)
    assert pump.PUMP_RATIO[-1] / pump.PUMP_RATIO[0] >= 3


@pytest.mark.parametrize("unit", [0.0, -8e-6, float("nan")])
def test_nominal_bad_unit(unit):
    print(f"unit {unit} must fail")
    with pytest.raises(ValueError):
        pump.nominal(unit)


# Code error

def test_code_error_exact():
    print("exact currents give no error")
    assert pump.code_error_pct(code_table(), code_table(), 8e-6) == pytest.approx(0, abs=1e-9)


def test_code_error_picks_worst_in_both_orders():
    print("a 6% UP error and a 3% DN error give 6, whichever side holds it")
    up = code_table()
    dn = code_table()
    up[7, 1] *= 1.06
    dn[2, 0] *= 0.97
    assert pump.code_error_pct(up, dn, 8e-6) == pytest.approx(6)
    assert pump.code_error_pct(dn, up, 8e-6) == pytest.approx(6)


def test_code_error_against_unit():
    print("currents twice the nominal read 100%, and a doubled unit reads them exact")
    assert pump.code_error_pct(code_table(2), code_table(2), 8e-6) == pytest.approx(100)
    assert pump.code_error_pct(code_table(2), code_table(2), 16e-6) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("up, dn", [
    (np.ones((15, 3)), np.ones((15, 3))),
    (np.ones(16), np.ones(16)),
    (code_table(), code_table(points=4)),
])
def test_code_error_bad_shape(up, dn):
    print("a wrong table shape must fail")
    with pytest.raises(ValueError):
        pump.code_error_pct(up, dn, 8e-6)


def test_code_error_nan():
    up = code_table()
    up[3, 2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        pump.code_error_pct(up, code_table(), 8e-6)


# Monotonic codes

def test_monotonic():
    print("rising codes are monotonic, one swapped pair is not")
    table = code_table()
    assert pump.monotonic(table)
    table[[3, 4]] = table[[4, 3]]
    assert not pump.monotonic(table)


def test_monotonic_one_point():
    print("a fall at one vctrl point alone is caught")
    table = code_table()
    table[9, 2] = table[8, 2] * 0.999
    assert not pump.monotonic(table)


# Mismatch

def test_mismatch_both_orders():
    print("UP 4% over DN reads about 3.92%, in either order")
    up = code_table()
    dn = code_table()
    up[10, 1] *= 1.04
    assert pump.mismatch_pct(up, dn) == pytest.approx(100 * 0.04 / 1.02)
    assert pump.mismatch_pct(dn, up) == pytest.approx(100 * 0.04 / 1.02)


def test_mismatch_negative_fails():
    print("a sign error in DN must fail")
    with pytest.raises(ValueError):
        pump.mismatch_pct(code_table(), -code_table())


# Pulse currents

def test_window_mean_of_pulse():
    print("a 2 ns pulse of 40 uA averages 40 uA inside and 20 uA over twice its length")
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time <= 4e-9), 40e-6, 0.0)
    assert pump.window_mean(time, current, 2.5e-9, 3.5e-9) == pytest.approx(40e-6)
    assert pump.window_mean(time, current, 1e-9, 5e-9) == pytest.approx(20e-6, rel=0.01)


def test_window_mean_ramp():
    print("the mean of a ramp over a window between samples is its middle value")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert pump.window_mean(time, 2 * time, 0.5, 2.25) == pytest.approx(2 * 1.375)


@pytest.mark.parametrize("start, stop", [(2.0, 1.0), (-1.0, 1.0), (1.0, 4.0)])
def test_window_mean_bad_window(start, stop):
    with pytest.raises(ValueError):
        pump.window_mean([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], start, stop)


def test_enable_error_worst_of_both():
    print("UP 3% low and DN 1% high read 3, in either order")
    assert pump.enable_error_pct([97e-6, -101e-6], [100e-6, -100e-6]) == pytest.approx(3)
    assert pump.enable_error_pct([-101e-6, 97e-6], [-100e-6, 100e-6]) == pytest.approx(3)
    assert pump.enable_error_pct([50e-6, 100e-6], [100e-6, 100e-6]) == pytest.approx(50)


@pytest.mark.parametrize("first, settled", [([], []), ([1.0], [1.0, 2.0]), ([1.0], [0.0])])
def test_enable_error_bad(first, settled):
    with pytest.raises(ValueError):
        pump.enable_error_pct(first, settled)


# Bias node excursion

def test_excursion_of_step():
    print("a 20 mV bump after the toggle reads 20 mV, one before it is ignored")
    time = np.linspace(0, 100e-9, 1001)
    volts = np.full(time.shape, 0.6)
    volts[(time > 55e-9) & (time < 57e-9)] += 0.02
    volts[(time > 20e-9) & (time < 22e-9)] -= 0.05
    assert pump.excursion_mv(time, volts, 50e-9, 10e-9, 20e-9) == pytest.approx(20)


def test_excursion_sign():
    print("a dip counts as much as a bump")
    time = np.linspace(0, 100e-9, 1001)
    volts = np.full(time.shape, 0.76)
    volts[(time > 60e-9) & (time < 61e-9)] -= 0.012
    assert pump.excursion_mv(time, volts, 50e-9, 10e-9, 20e-9) == pytest.approx(12)


def test_excursion_outside_wave():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        pump.excursion_mv(time, np.zeros(101), 95e-9, 10e-9, 20e-9)


# Taps and leakage

def test_tap_error():
    print("a high tap 5 mV off at 1.8 V reads 5 mV; a low one 3 mV off does not win")
    fractions = {"low": 15 / 36, "mid": 17 / 36, "high": 19 / 36}
    taps = {"low": 0.75 - 0.003, "mid": 0.85, "high": 0.95 + 0.005}
    assert pump.tap_error_mv(taps, 1.8, fractions) == pytest.approx(5)


def test_tap_error_swapped_decode():
    print("low and high swapped read 200 mV at 1.8 V")
    fractions = {"low": 15 / 36, "mid": 17 / 36, "high": 19 / 36}
    taps = {"low": 0.95, "mid": 0.85, "high": 0.75}
    assert pump.tap_error_mv(taps, 1.8, fractions) == pytest.approx(200)


FIVE = {"bottom": 13 / 36, "low": 15 / 36, "mid": 17 / 36, "high": 19 / 36, "top": 21 / 36,
        "code5": 17 / 36, "code6": 17 / 36, "code7": 17 / 36}


@pytest.mark.parametrize("bottom, top, worst", [(-0.004, 0.002, 4), (-0.002, 0.004, 4)])
def test_tap_error_five_taps(bottom, top, worst):
    print(f"bottom {bottom * 1e3:+.0f} mV and top {top * 1e3:+.0f} mV off read {worst} mV, whichever is larger")
    taps = {name: fraction * 1.8 for name, fraction in FIVE.items()}
    taps["bottom"] += bottom
    taps["top"] += top
    assert pump.tap_error_mv(taps, 1.8, FIVE) == pytest.approx(worst)


def test_tap_error_unused_code_decoded():
    print("select 6 landing on the top tap instead of mid reads 4/36 of 1.8 V, 200 mV")
    taps = {name: fraction * 1.8 for name, fraction in FIVE.items()}
    taps["code6"] = 21 / 36 * 1.8
    assert pump.tap_error_mv(taps, 1.8, FIVE) == pytest.approx(200)


def test_tap_error_missing():
    with pytest.raises(ValueError):
        pump.tap_error_mv({"low": 0.75, "mid": 0.85}, 1.8, {"low": 15 / 36, "mid": 17 / 36, "high": 19 / 36})


def test_leakage():
    print("the largest magnitude wins, whatever its sign")
    assert pump.leakage_na([1e-12, -3e-9, 2e-9]) == pytest.approx(3)
    assert pump.leakage_na([3e-9, -2e-9]) == pytest.approx(3)


@pytest.mark.parametrize("currents", [[], [1e-9, float("nan")]])
def test_leakage_bad(currents):
    with pytest.raises(ValueError):
        pump.leakage_na(currents)


def test_bench_selects_cover_every_code():
    print("the taps deck visits all eight selects, and the unused ones are held to the mid tap")
    from benches import pump as bench
    assert sorted(bench.SELECTS.values()) == list(range(8))
    assert all(bench.SELECT_FRACTIONS[f"code{code}"] == bench.SELECT_FRACTIONS["mid"] for code in (5, 6, 7))
    deck = bench.taps_deck("", 1.8)
    top = deck.index('echo "pumpdata tap_top')
    assert deck.rfind("alter vpre_sel2 dc = 1.8", 0, top) > deck.rfind("alter vpre_sel2 dc = 0", 0, top)
