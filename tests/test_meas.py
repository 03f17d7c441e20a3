"""Tests of the measurement package"""

import math
import shutil
import stat
from pathlib import Path

import numpy as np
import pytest

from meas import edges, ngspice, phase, plots, power, spur, tuning, waves

CASES = Path(__file__).parent / "cases"


# Waveform files

def write_text(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_values(tmp_path):
    path = write_text(tmp_path / "w.txt", " time v(a) i(v1) \n 0.0 1.0 -2e-3\n 1e-9 1.5 -1e-3\n 2e-9 0.5 0.0\n")
    wave = waves.read_wrdata(path)
    assert sorted(wave) == ["i(v1)", "time", "v(a)"]
    assert np.array_equal(wave["time"], [0.0, 1e-9, 2e-9])
    assert np.array_equal(wave["v(a)"], [1.0, 1.5, 0.5])
    assert np.array_equal(wave["i(v1)"], [-2e-3, -1e-3, 0.0])


def test_read_wrdata_ngspice_output(tmp_path):
    shutil.copy(CASES / "divider.sp", tmp_path)
    ngspice.run("divider.sp", tmp_path, tmp_path / "divider.log")
    wave = waves.read_wrdata(tmp_path / "divider.txt")
    assert set(wave) == {"time", "a", "b"}
    assert wave["time"][-1] == pytest.approx(4e-9)
    assert wave["a"].max() == pytest.approx(1.0)
    assert np.allclose(wave["b"], wave["a"] / 2, atol=1e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "no rows"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "columns"),
    (" time v(a)\n 0 1\n 1e-9\n", "columns"),
    (" time v(a)\n 0 1\n 1e-9 abc\n", "not a number"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "non-finite"),
    (" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "does not increase"),
    (" time v(a)\n 0 1\n 0 2\n", "does not increase"),
    (" 0 1\n 1e-9 2\n", "header"),
    (" time time\n 0 0\n 1e-9 1e-9\n", "repeated"),
])
def test_read_wrdata_garbled(tmp_path, text, message):
    print(f"garbled file, expecting {message!r}")
    with pytest.raises(ValueError, match=message):
        waves.read_wrdata(write_text(tmp_path / "w.txt", text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "absent.txt")


# Edges

def sine(frequency=1e9, periods=20, points=400):
    t = np.linspace(0, periods / frequency, periods * points + 1)
    return t, np.sin(2 * np.pi * frequency * t)


def pulse_train(period, duty, stop, step=1e-12, edge=20e-12, high=1.8):
    """Trapezoid clock, rising through mid level at whole periods."""
    t = np.arange(0, stop, step)
    phase_time = (t + edge / 2) % period
    v = np.clip(phase_time / edge, 0, 1)
    v = np.where(phase_time > duty * period, np.clip(1 - (phase_time - duty * period) / edge, 0, 1), v)
    return t, high * v


def test_crossings_rise_and_fall():
    t, v = sine()
    rises = edges.crossings(t, v, 0.5, "rise")
    falls = edges.crossings(t, v, 0.5, "fall")
    assert rises.size == 20 and falls.size == 20
    assert np.allclose(rises, (np.arange(20) + 1 / 12) * 1e-9, atol=1e-13)
    assert np.allclose(falls, (np.arange(20) + 5 / 12) * 1e-9, atol=1e-13)


def test_crossings_bad_input():
    t, v = sine()
    with pytest.raises(ValueError):
        edges.crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError):
        edges.crossings(t, v[:-1], 0.5, "rise")
    with pytest.raises(ValueError):
        edges.crossings(t[::-1], v, 0.5, "rise")
    with pytest.raises(ValueError):
        edges.crossings([], [], 0.5, "rise")


def test_frequency_known():
    t, v = pulse_train(1.25e-9, 0.5, 30e-9)
    assert edges.frequency(t, v, 0.9, 2e-9) == pytest.approx(0.8e9, rel=1e-6)


def test_frequency_after_start_only():
    slow_t, slow_v = pulse_train(2e-9, 0.5, 10e-9)
    fast_t, fast_v = pulse_train(1e-9, 0.5, 10e-9)
    t = np.concatenate((slow_t, fast_t + 10e-9))
    v = np.concatenate((slow_v, fast_v))
    assert edges.frequency(t, v, 0.9, 10.5e-9) == pytest.approx(1e9, rel=1e-6)
    assert edges.frequency(t, v, 0.9, 0.0) < 0.8e9


def test_frequency_too_few_edges():
    t, v = pulse_train(1e-9, 0.5, 10e-9)
    with pytest.raises(ValueError, match="rising edges"):
        edges.frequency(t, v, 0.9, 8.2e-9)
    with pytest.raises(ValueError):
        edges.frequency(t, np.zeros_like(t), 0.9, 0.0)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_known(duty):
    t, v = pulse_train(1.25e-9, duty, 30e-9)
    assert edges.duty_cycle(t, v, 0.9, 1e-9) == pytest.approx(duty, abs=1e-3)


def test_duty_cycle_no_edges():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        edges.duty_cycle(t, np.full_like(t, 1.8), 0.9, 0.0)



def test_first_crossing_after_and_edge():
    t, v = sine()
    assert edges.first_crossing(t, v, 0.5, "rise", 2.5e-9) == pytest.approx((3 + 1 / 12) * 1e-9, abs=1e-13)
    assert edges.first_crossing(t, v, 0.5, "fall", 2.3e-9) == pytest.approx((2 + 5 / 12) * 1e-9, abs=1e-13)


def test_first_crossing_moving_level():
    # A level rising as fast as the wave meets it nowhere, and one falling meets it at half
    t = np.linspace(0, 1e-9, 1001)
    v = t / 1e-9
    assert edges.first_crossing(t, v, 1 - v, "rise", 0.0) == pytest.approx(0.5e-9, abs=1e-15)
    with pytest.raises(ValueError, match="no rise"):
        edges.first_crossing(t, v, v - 0.1, "rise", 0.0)


def test_first_crossing_bad_input():
    t, v = sine()
    with pytest.raises(ValueError, match="no rise"):
        edges.first_crossing(t, v, 0.5, "rise", t[-1])
    with pytest.raises(ValueError):
        edges.first_crossing(t, v, np.full(5, 0.5), "rise", 0.0)
    with pytest.raises(ValueError):
        edges.first_crossing(t, v, np.full_like(t, np.nan), "rise", 0.0)
    with pytest.raises(ValueError):
        edges.first_crossing(t, v[:-1], 0.5, "rise", 0.0)


# Phase error and lock

def test_phase_errors_sign():
    ref = np.arange(40) * 10e-9
    times, late = phase.phase_errors(ref, ref + 0.3e-9, 10e-9)
    assert np.array_equal(times, ref)
    assert np.allclose(late, 0.3e-9)
    _, early = phase.phase_errors(ref, ref - 0.2e-9, 10e-9)
    assert np.allclose(early, -0.2e-9)


def test_phase_errors_nearest_and_unmatched():
    ref = np.array([0.0, 10e-9, 20e-9, 30e-9])
    fb = np.array([1e-9, 8e-9, 12e-9, 35.5e-9])
    times, errors = phase.phase_errors(ref, fb, 10e-9)
    assert np.allclose(times, [0.0, 10e-9])
    assert np.allclose(errors, [1e-9, -2e-9])


def test_phase_errors_bad_input():
    with pytest.raises(ValueError):
        phase.phase_errors([], [1e-9], 10e-9)
    with pytest.raises(ValueError):
        phase.phase_errors([0.0], [], 10e-9)
    with pytest.raises(ValueError):
        phase.phase_errors([0.0, 1e-8], [0.0], 0.0)
    with pytest.raises(ValueError):
        phase.phase_errors([1e-8, 0.0], [0.0], 1e-8)


def test_lock_decision_locked():
    locked, static = phase.lock_decision(np.full(40, -0.1e-9))
    assert locked
    assert static == pytest.approx(0.1e-9)


def test_lock_decision_window():
    errors = np.full(40, 0.1e-9)
    errors[-20] = 0.6e-9
    assert not phase.lock_decision(errors)[0]
    errors = np.full(40, 0.1e-9)
    errors[5] = 0.6e-9
    assert phase.lock_decision(errors)[0]
    assert not phase.lock_decision(np.full(32, -0.55e-9))[0]


@pytest.mark.parametrize("step, expected", [(30e-12, False), (-30e-12, False), (10e-12, True)])
def test_lock_decision_drift(step, expected):
    errors = np.concatenate((np.zeros(16), np.zeros(16), np.full(16, step)))
    locked, static = phase.lock_decision(errors)
    assert locked is expected
    assert static == pytest.approx(abs(step) / 2)


def test_lock_decision_too_few():
    with pytest.raises(ValueError, match="need 32"):
        phase.lock_decision(np.zeros(31))
    with pytest.raises(ValueError):
        phase.lock_decision(np.array([np.nan] * 40))


# Power

def test_average_power_sign():
    t = np.linspace(0, 10e-9, 11)
    assert power.average_power(t, np.full(11, -1e-3), 1.8, 0, 10e-9) == pytest.approx(1.8e-3)
    assert power.average_power(t, np.full(11, 2e-3), 1.8, 0, 10e-9) == pytest.approx(-3.6e-3)


def test_average_power_window_interpolated():
    t = np.linspace(0, 10e-9, 11)
    current = -1e-3 * t / 10e-9
    assert power.average_power(t, current, 1.8, 2.5e-9, 7.3e-9) == pytest.approx(1.8 * 0.49e-3)
    half = power.average_power(t, current, 1.8, 0, 5e-9)
    assert half == pytest.approx(1.8 * 0.25e-3)


def test_average_power_bad_input():
    t = np.linspace(0, 10e-9, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(ValueError):
        power.average_power(t, current, 1.8, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        power.average_power(t, current, 1.8, 0, 11e-9)
    with pytest.raises(ValueError):
        power.average_power(t, current[:-1], 1.8, 0, 10e-9)
    with pytest.raises(ValueError):
        power.average_power(t, np.where(t > 5e-9, np.nan, current), 1.8, 0, 10e-9)


# Sidebands

F_CARRIER = 0.8e9
F_REF = 100e6


def bessel(order, x):
    return sum((-1) ** m * (x / 2) ** (2 * m + order) / (math.factorial(m) * math.factorial(m + order))
               for m in range(20))


def clock_time(stop=260e-9, step=2e-12):
    return np.arange(0, stop, step)


def square(phase_angle):
    """Clock with finite edges, a function of its phase alone."""
    return 0.9 + 0.9 * np.tanh(6 * np.cos(phase_angle))


@pytest.mark.parametrize("dbc", [-30.0, -60.0])
def test_sideband_phase_modulation(dbc):
    beta = 2 * 10 ** (dbc / 20)
    t = clock_time()
    v = square(2 * np.pi * F_CARRIER * t + beta * np.sin(2 * np.pi * F_REF * t))
    expected = 20 * np.log10(bessel(1, beta) / bessel(0, beta))
    measured = spur.sideband_dbc(t, v, F_CARRIER, F_REF, 30e-9, 20, F_REF)
    print(f"phase modulation: expected {expected:.2f} dBc, measured {measured:.2f} dBc")
    assert measured == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("dbc", [-30.0, -60.0])
def test_sideband_amplitude_modulation(dbc):
    depth = 2 * 10 ** (dbc / 20)
    t = clock_time()
    v = (1 + depth * np.cos(2 * np.pi * F_REF * t)) * square(2 * np.pi * F_CARRIER * t)
    measured = spur.sideband_dbc(t, v, F_CARRIER, F_REF, 30e-9, 20, F_REF)
    print(f"amplitude modulation: expected {dbc:.2f} dBc, measured {measured:.2f} dBc")
    assert measured == pytest.approx(dbc, abs=1.0)


@pytest.mark.parametrize("upper_dbc, lower_dbc", [(-40.0, -55.0), (-55.0, -40.0)])
def test_sideband_larger_side(upper_dbc, lower_dbc):
    angle = np.linspace(0, 2 * np.pi, 100001)[:-1]
    fundamental = 2 * np.mean(square(angle) * np.cos(angle))
    t = clock_time()
    v = square(2 * np.pi * F_CARRIER * t)
    v = v + fundamental * 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (F_CARRIER + F_REF) * t)
    v = v + fundamental * 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (F_CARRIER - F_REF) * t)
    measured = spur.sideband_dbc(t, v, F_CARRIER, F_REF, 30e-9, 20, F_REF)
    assert measured == pytest.approx(max(upper_dbc, lower_dbc), abs=0.2)


def test_sideband_bad_input():
    t = clock_time()
    v = square(2 * np.pi * F_CARRIER * t)
    with pytest.raises(ValueError):
        spur.sideband_dbc(t, v, F_CARRIER, F_REF, 100e-9, 20, F_REF)
    with pytest.raises(ValueError):
        spur.sideband_dbc(t, v, F_CARRIER, F_REF, 30e-9, 20.5, F_REF)
    with pytest.raises(ValueError):
        spur.sideband_dbc(t, v, F_CARRIER, 5e6, 30e-9, 20, F_REF)
    with pytest.raises(ValueError):
        spur.sideband_dbc(t[:-1], v, F_CARRIER, F_REF, 30e-9, 20, F_REF)
    with pytest.raises(ValueError, match="no carrier"):
        spur.sideband_dbc(t, np.ones_like(t), F_CARRIER, F_REF, 30e-9, 20, F_REF)


# Tuning

VPOINTS = np.array([0.50, 0.675, 0.85, 1.025, 1.20])
GAIN = 0.26


def band_set(ratio=1.07, f0=0.45e9, ratios=None):
    """Bands f0 * ratio**k, each tuning GAIN per volt about 0.85 V."""
    ratios = ratios if ratios is not None else [ratio] * 15
    centre = f0 * np.concatenate(([1.0], np.cumprod(ratios)))
    return centre[:, None] * (1 + GAIN * (VPOINTS - 0.85))[None, :]


def test_tuning_figures_known():
    freqs = band_set()
    figures = tuning.tuning_figures(freqs, VPOINTS)
    low, high = 1 - GAIN * 0.35, 1 + GAIN * 0.35
    assert figures["fmin"] == pytest.approx(0.45e9 * low)
    assert figures["fmax"] == pytest.approx(0.45e9 * 1.07 ** 15 * high)
    assert figures["overlap_pct"] == pytest.approx(100 * (high - 1.07 * low) / (1.07 * (high - low)))
    assert figures["step_max_pct"] == pytest.approx(7.0)
    assert figures["f_vmid_slowest"] == pytest.approx(0.45e9)
    assert figures["f_vmid_fastest"] == pytest.approx(0.45e9 * 1.07 ** 15)
    assert figures["falling_bands"] == [] and figures["misordered_bands"] == []


@pytest.mark.parametrize("first, second", [(3, 11), (11, 3)])
def test_tuning_worst_pair(first, second):
    ratios = [1.05] * 15
    ratios[first] = 1.09
    ratios[second] = 1.12
    figures = tuning.tuning_figures(band_set(ratios=ratios), VPOINTS)
    low, high = 1 - GAIN * 0.35, 1 + GAIN * 0.35
    assert figures["step_max_pct"] == pytest.approx(12.0)
    assert figures["overlap_pct"] == pytest.approx(100 * (high - 1.12 * low) / (1.12 * (high - low)))


def test_tuning_gap_is_negative():
    ratios = [1.05] * 15
    ratios[6] = 1.25
    figures = tuning.tuning_figures(band_set(ratios=ratios), VPOINTS)
    low, high = 1 - GAIN * 0.35, 1 + GAIN * 0.35
    assert figures["overlap_pct"] == pytest.approx(100 * (high - 1.25 * low) / (1.25 * (high - low)))
    assert figures["overlap_pct"] < 0


def test_tuning_flags():
    freqs = band_set(ratio=1.3)
    freqs[4] = freqs[4][::-1]
    figures = tuning.tuning_figures(freqs, VPOINTS)
    assert figures["falling_bands"] == [4]
    assert figures["misordered_bands"] == []
    freqs = band_set()
    freqs[9] = freqs[7]
    figures = tuning.tuning_figures(freqs, VPOINTS)
    assert figures["falling_bands"] == []
    assert figures["misordered_bands"] == [9]


def test_tuning_bad_input():
    with pytest.raises(ValueError):
        tuning.tuning_figures(band_set()[:15], VPOINTS)
    with pytest.raises(ValueError):
        tuning.tuning_figures(band_set(), VPOINTS[::-1])
    with pytest.raises(ValueError):
        tuning.tuning_figures(band_set()[:, :4], VPOINTS)
    freqs = band_set()
    freqs[2, 2] = np.nan
    with pytest.raises(ValueError):
        tuning.tuning_figures(freqs, VPOINTS)


@pytest.mark.parametrize("near_band", [5, 6])
def test_pick_band_nearest_middle(near_band):
    freqs = band_set(ratio=1.04)
    target = freqs[near_band, 2] * (1 + GAIN * 0.01)
    band, vctrl = tuning.pick_band(freqs, VPOINTS, target)
    assert band == near_band
    assert vctrl == pytest.approx(0.86)


def test_pick_band_interpolates():
    freqs = band_set(ratio=1.3)
    target = freqs[8, 0] + 0.3 * (freqs[8, 1] - freqs[8, 0])
    band, vctrl = tuning.pick_band(freqs, VPOINTS, target)
    assert band == 8
    assert vctrl == pytest.approx(0.50 + 0.3 * 0.175)


def test_pick_band_unreachable():
    freqs = band_set()
    with pytest.raises(ValueError, match="no band"):
        tuning.pick_band(freqs, VPOINTS, 1.2 * freqs.max())
    with pytest.raises(ValueError, match="no band"):
        tuning.pick_band(freqs, VPOINTS, 0.8 * freqs.min())


def test_gain_known():
    freqs = band_set()
    assert tuning.gain_pct_per_v(freqs, VPOINTS, 7, 0.85) == pytest.approx(26.0)
    assert tuning.gain_pct_per_v(freqs, VPOINTS, 7, 0.70) == pytest.approx(26.0 / (1 - GAIN * 0.15))
    with pytest.raises(ValueError):
        tuning.gain_pct_per_v(freqs, VPOINTS, 7, 1.3)
    with pytest.raises(ValueError):
        tuning.gain_pct_per_v(freqs, VPOINTS, 16, 0.85)


@pytest.mark.parametrize("vdd, expected", [(1.71, (0.7125, 0.8075, 0.9025)), (1.8, (0.75, 0.85, 0.95))])
def test_tap_voltages_follow_supply(vdd, expected):
    taps = tuning.tap_voltages(vdd)
    assert (taps["low"], taps["mid"], taps["high"]) == pytest.approx(expected)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_tap_voltages_bad_supply(vdd):
    with pytest.raises(ValueError):
        tuning.tap_voltages(vdd)


@pytest.mark.parametrize("centre, band", [(1.0, 5), (0.85, 6), (0.71, 7)])
def test_pick_band_about_centre(centre, band):
    freqs = band_set(ratio=1.04)
    assert tuning.pick_band(freqs, VPOINTS, freqs[6, 2], centre=centre)[0] == band


def test_lock_point_known():
    row = np.array([0.70e9, 0.75e9, 0.80e9, 0.90e9, 1.00e9])
    assert tuning.lock_point(row, VPOINTS, 0.85e9, 0.85) == pytest.approx(0.85 + 0.175 / 2)
    assert tuning.lock_point(row, VPOINTS, 0.725e9, 1.2) == pytest.approx(0.50 + 0.175 / 2)


@pytest.mark.parametrize("centre, expected", [(0.6, 0.50 + 0.175 / 2), (1.1, 1.025 + 0.175 / 2)])
def test_lock_point_nearest_centre(centre, expected):
    row = np.array([0.70e9, 0.90e9, 0.95e9, 0.90e9, 0.70e9])
    assert tuning.lock_point(row, VPOINTS, 0.80e9, centre) == pytest.approx(expected)


def test_lock_point_bad_input():
    row = np.array([0.70e9, 0.75e9, 0.80e9, 0.90e9, 1.00e9])
    with pytest.raises(ValueError, match="does not reach"):
        tuning.lock_point(row, VPOINTS, 1.1e9, 0.85)
    with pytest.raises(ValueError):
        tuning.lock_point(row[:4], VPOINTS, 0.8e9, 0.85)
    with pytest.raises(ValueError):
        tuning.lock_point(row, VPOINTS[::-1], 0.8e9, 0.85)
    with pytest.raises(ValueError):
        tuning.lock_point(-row, VPOINTS, 0.8e9, 0.85)


def test_row_gain_known():
    row = band_set()[7]
    assert tuning.row_gain_pct_per_v(row, VPOINTS, 0.85) == pytest.approx(26.0)
    rising = np.array([1.0, 1.1, 1.3, 1.6, 2.0]) * 1e9
    assert tuning.row_gain_pct_per_v(rising, VPOINTS, 0.9) == pytest.approx(100 * 0.3e9 / 0.175 / 1.3857e9, rel=1e-3)
    with pytest.raises(ValueError):
        tuning.row_gain_pct_per_v(row, VPOINTS, 0.4)
    with pytest.raises(ValueError):
        tuning.row_gain_pct_per_v(row[:3], VPOINTS, 0.85)


# Plots

def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_plot_tuning(tmp_path):
    path = tmp_path / "tuning.png"
    plots.plot_tuning(band_set(), VPOINTS, path, "vco tuning")
    assert png_size(path) == (640, 480)
    with pytest.raises(ValueError):
        plots.plot_tuning(band_set(), VPOINTS[:4], tmp_path / "bad.png", "bad")


def test_plot_lock(tmp_path):
    path = tmp_path / "lock.png"
    time = np.linspace(0, 4e-6, 401)
    ref_times = np.arange(400) * 10e-9
    plots.plot_lock(time, 0.85 + 0.01 * np.exp(-time / 1e-6), ref_times, 2e-9 * np.exp(-ref_times / 1e-6),
                    path, "loop lock")
    assert png_size(path) == (640, 480)
    with pytest.raises(ValueError):
        plots.plot_lock(time, time[:-1], ref_times, ref_times, tmp_path / "bad.png", "bad")


# ngspice runs

def run_case(tmp_path, name):
    shutil.copy(CASES / name, tmp_path)
    return ngspice.run(name, tmp_path, tmp_path / "run.log")


def test_ngspice_pass(tmp_path):
    output = run_case(tmp_path, "divider.sp")
    assert "No. of Data Rows" in output
    assert (tmp_path / "run.log").read_text() == output


@pytest.mark.parametrize("name", ["divider_unknown_cell.sp", "divider_bad_vector.sp"])
def test_ngspice_fail(tmp_path, name):
    with pytest.raises(ngspice.SimulationError):
        run_case(tmp_path, name)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "run simulation(s) aborted",
                                  "Error: no such vector x"])
def test_ngspice_log_scan(tmp_path, monkeypatch, line):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho 'Circuit: fake'\necho '{line}'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:{Path('/usr/bin')}:{Path('/bin')}")
    (tmp_path / "deck.sp").write_text("* fake\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="exit 0"):
        ngspice.run("deck.sp", tmp_path, tmp_path / "run.log")


def test_ngspice_missing_deck(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngspice.run("absent.sp", tmp_path, tmp_path / "run.log")


# Tuning bench point measurement

def write_clock(path, t, v):
    rows = "\n".join(f" {a:.8e}  {b:.8e}" for a, b in zip(t, v))
    path.write_text(" time            clkout\n" + rows + "\n")
    return path


def test_vco_point_known(tmp_path):
    from benches import vco
    period = 1 / 0.7e9
    t, v = pulse_train(period, 0.5, 30e-9, step=5e-12)
    frequency, periods = vco.measure_point(write_clock(tmp_path / "p.txt", t, v), 1.8)
    rises = np.arange(40) * period
    assert frequency == pytest.approx(0.7e9, rel=1e-4)
    assert periods == np.count_nonzero((rises >= vco.SETTLE) & (rises < 29.9e-9)) - 1


def test_vco_point_drifting_or_stopped(tmp_path):
    from benches import vco
    t = np.arange(0, 30e-9, 5e-12)
    chirp = 2 * np.pi * (0.6e9 * t + 0.5 * 0.02e9 / 1e-9 * t ** 2)
    v = 0.9 + 0.9 * np.tanh(6 * np.cos(chirp))
    with pytest.raises(RuntimeError, match="settling"):
        vco.measure_point(write_clock(tmp_path / "d.txt", t, v), 1.8)
    with pytest.raises(RuntimeError, match="no oscillation"):
        vco.measure_point(write_clock(tmp_path / "s.txt", t, np.full_like(t, 1.8)), 1.8)


# Band nearest the target at one vctrl point

def test_nearest_band_picks_closest_either_side():
    column = np.linspace(0.4e9, 1.1e9, 16)
    above = column.copy()
    above[9] = 0.812e9
    above[8] = 0.780e9
    assert tuning.nearest_band(above, 0.8e9) == 9
    below = column.copy()
    below[9] = 0.830e9
    below[8] = 0.795e9
    assert tuning.nearest_band(below, 0.8e9) == 8


def test_nearest_band_rejects_garbled_column():
    with pytest.raises(ValueError):
        tuning.nearest_band(np.linspace(0.4e9, 1.1e9, 15), 0.8e9)
    column = np.linspace(0.4e9, 1.1e9, 16)
    column[3] = np.nan
    with pytest.raises(ValueError):
        tuning.nearest_band(column, 0.8e9)


# Missing feedback edges and model agreement

def test_unmatched_references_counts_gaps():
    ref = np.arange(10) * 10e-9
    fb = np.delete(ref + 0.2e-9, [3, 7])
    print("two feedback edges dropped")
    assert phase.unmatched_references(ref, fb, 10e-9) == 2
    assert phase.unmatched_references(ref, ref - 0.1e-9, 10e-9) == 0
    assert phase.unmatched_references(ref, [], 10e-9) == 10


def test_unmatched_references_far_edge():
    ref = np.arange(5) * 10e-9
    fb = ref + np.array([0.1e-9, 0.1e-9, 6e-9, 0.1e-9, 0.1e-9])
    assert phase.unmatched_references(ref, fb, 10e-9) == 1


def test_step_deviation_known():
    measured = np.array([2e-9, 1.0e-9, 0.4e-9, 0.1e-9])
    predicted = np.array([2e-9, 1.2e-9, 0.3e-9, 0.1e-9])
    assert phase.step_deviation_pct(measured, predicted, 2e-9) == pytest.approx(10.0)
    assert phase.step_deviation_pct(predicted, measured, -2e-9) == pytest.approx(10.0)
    assert phase.step_deviation_pct(measured, measured, 2e-9) == 0.0


def test_step_deviation_bad_input():
    with pytest.raises(ValueError):
        phase.step_deviation_pct([1e-9], [1e-9, 0.0], 2e-9)
    with pytest.raises(ValueError):
        phase.step_deviation_pct([], [], 2e-9)
    with pytest.raises(ValueError):
        phase.step_deviation_pct([np.nan], [0.0], 2e-9)
    with pytest.raises(ValueError):
        phase.step_deviation_pct([1e-9], [0.0], 0.0)


# Output edges against the clock edge before them
def test_lags_known_answer():
    clock = [1e-9, 11e-9, 21e-9]
    out = [1.33e-9, 21.32e-9]
    lag = edges.lags(clock, out, 0.3e-9)
    assert lag == pytest.approx([30e-12, 20e-12], abs=1e-15)


def test_lags_takes_the_edge_before_not_after():
    lag = edges.lags([21e-9, 1e-9, 11e-9], [10.9e-9], 0.0)
    assert lag[0] == pytest.approx(9.9e-9)


def test_lags_output_before_any_clock_fails():
    with pytest.raises(ValueError):
        edges.lags([5e-9], [1e-9], 0.0)


def test_lags_missing_input_fails():
    with pytest.raises(ValueError):
        edges.lags([], [1e-9], 0.0)
    with pytest.raises(ValueError):
        edges.lags([1e-9], [float("nan")], 0.0)


# Time reversals that d_cosim's Icarus reports
REVERSAL_LINE = "Error: time reversal (1.1413e-08->1.139825865e-08) in Icarus Shim VPI!"


def fake_ngspice(tmp_path, monkeypatch, lines):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    body = "".join(f"echo '{line}'\n" for line in lines)
    fake.write_text(f"#!/bin/sh\necho 'Circuit: fake'\n{body}exit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:{Path('/usr/bin')}:{Path('/bin')}")
    (tmp_path / "deck.sp").write_text("* fake\n.end\n")


def test_reversal_fails_unless_tolerated(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, [REVERSAL_LINE])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("deck.sp", tmp_path, tmp_path / "run.log")
    output = ngspice.run("deck.sp", tmp_path, tmp_path / "run.log", tolerate=[ngspice.REVERSAL])
    assert ngspice.reversals(output) == pytest.approx([15.04134e-12], rel=1e-4)


def test_tolerated_reversal_does_not_hide_other_errors(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, [REVERSAL_LINE, "Error: no such vector x"])
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.run("deck.sp", tmp_path, tmp_path / "run.log", tolerate=[ngspice.REVERSAL])


def test_reversals_garbled_line_is_not_a_reversal():
    assert ngspice.reversals("Error: time reversal (abc->1e-9) in Icarus Shim VPI!\n") == []
    assert ngspice.reversals("") == []


def test_prime_adds_operating_point(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider with a known operating point\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n"
                    ".control\nset num_threads=1\nop\nprint v(b)\n.endc\n.end\n")
    lines = ngspice.prime("divider.sp", tmp_path, tmp_path / "op.log")
    text = deck.read_text()
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(a)=1.8 v(b)=1.2"] == lines[1:]
    assert text.index(".nodeset") < text.index(".control")
    output = ngspice.run("divider.sp", tmp_path, tmp_path / "run.log")
    assert "v(b) = 1.2" in output


def test_prime_needs_one_control_block(tmp_path):
    (tmp_path / "none.sp").write_text("* no control\nV1 a 0 1\nR1 a 0 1k\n.end\n")
    with pytest.raises(ValueError):
        ngspice.prime("none.sp", tmp_path, tmp_path / "op.log")


def test_operating_point_values(tmp_path):
    path = write_text(tmp_path / "op.txt", "vring = 1.620165e+00\nxvco.a1 = -5.8e-04\nvdd#branch = -1.9e-03\n")
    assert ngspice.operating_point(path) == {"vring": 1.620165, "xvco.a1": -5.8e-4}


def test_operating_point_garbled(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.operating_point(write_text(tmp_path / "op.txt", "no values here\nvdd#branch = 1\n"))


def test_prime_without_operating_point(tmp_path, capsys):
    deck = tmp_path / "open.sp"
    text = "* a deck whose operating point fails\nV1 a 0 1\nXbad a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    deck.write_text(text)
    assert ngspice.prime("open.sp", tmp_path, tmp_path / "op.log") == []
    assert deck.read_text() == text
    assert "no operating point" in capsys.readouterr().err


def test_run_primes_once_a_key(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "PRIMED", {})
    text = "* divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n.control\nset num_threads=1\nop\nprint v(b)\n.endc\n.end\n"
    for name in ("first.sp", "second.sp"):
        (tmp_path / name).write_text(text)
        assert "v(b) = 1.2" in ngspice.run(name, tmp_path, tmp_path / f"{name}.log", prime_key="divider")
    assert (tmp_path / "first_op.sp").is_file() and not (tmp_path / "second_op.sp").exists()
    assert ".nodeset v(a)=1.8 v(b)=1.2" in (tmp_path / "second.sp").read_text()
