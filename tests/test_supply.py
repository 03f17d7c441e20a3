"""Supply step, rail gain and reference node measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import supply  # noqa: E402

PERIOD = 10e-9


def step_response(peak, before=-11e-12, step_time=105e-9, cycles=40, rise=8):
    """Phase errors that sit at `before`, then move by peak at `rise` cycles after the step and settle back."""
    times = 5e-9 + PERIOD * np.arange(cycles)
    errors = np.full(cycles, before)
    after = times > step_time
    k = np.cumsum(after) * after
    shape = np.where(k > 0, (k / rise) * np.exp(1 - k / rise), 0.0)
    return times, errors + peak * shape


def test_step_excursion_known_answer():
    print("excursion of a known step response")
    times, errors = step_response(-30e-12)
    found = supply.step_excursion(times, errors, 105e-9, times[-1], before_cycles=8)
    print(found)
    assert found["mean_s"] == pytest.approx(-11e-12, abs=1e-16)
    assert found["excursion_s"] == pytest.approx(-30e-12, rel=1e-9)
    assert found["peak_after_s"] == pytest.approx(8 * PERIOD, abs=1e-12)
    assert found["drift_s"] == pytest.approx(0.0, abs=1e-16)


def test_step_excursion_keeps_the_sign_and_picks_the_larger_side():
    print("signed excursion, larger side first and second")
    for peak in (+25e-12, -25e-12):
        times, errors = step_response(peak)
        found = supply.step_excursion(times, errors, 105e-9, times[-1], before_cycles=8)
        assert found["excursion_s"] == pytest.approx(peak, rel=1e-9)

    # A negative lobe larger than the positive one, and the other way round
    times = 5e-9 + PERIOD * np.arange(30)
    for first, second in ((+10e-12, -18e-12), (+18e-12, -10e-12)):
        errors = np.zeros(30)
        errors[14], errors[20] = first, second
        found = supply.step_excursion(times, errors, 105e-9, times[-1], before_cycles=8)
        larger = first if abs(first) > abs(second) else second
        assert found["excursion_s"] == pytest.approx(larger)


def test_step_excursion_is_taken_from_the_mean_before_the_step():
    print("offset and drift before the step")
    times, errors = step_response(12e-12, before=40e-12)
    found = supply.step_excursion(times, errors, 105e-9, times[-1], before_cycles=8)
    assert found["mean_s"] == pytest.approx(40e-12)
    assert found["excursion_s"] == pytest.approx(12e-12, rel=1e-9)
    drifting = errors.copy()
    drifting[times < 105e-9] += np.linspace(0, 4e-12, int(np.sum(times < 105e-9)))
    found = supply.step_excursion(times, drifting, 105e-9, times[-1], before_cycles=8)
    assert found["drift_s"] > 1.5e-12


def test_step_excursion_refuses_a_window_that_ends_before_the_turn():
    print("window too short for the peak")
    times, errors = step_response(-30e-12, rise=30, cycles=40)
    with pytest.raises(ValueError, match="still grows"):
        supply.step_excursion(times, errors, 105e-9, times[-1], before_cycles=8)


def test_step_excursion_rejects_missing_inputs():
    print("missing and garbled phase errors")
    times, errors = step_response(-30e-12)
    with pytest.raises(ValueError):
        supply.step_excursion(times, errors, 105e-9, times[-1], before_cycles=12)
    with pytest.raises(ValueError):
        supply.step_excursion(times[:5], errors[:5], 105e-9, times[-1], before_cycles=4)
    with pytest.raises(ValueError):
        supply.step_excursion(times, errors[:-1], 105e-9, times[-1], before_cycles=8)
    holed = errors.copy()
    holed[15] = np.nan
    with pytest.raises(ValueError):
        supply.step_excursion(times, holed, 105e-9, times[-1], before_cycles=8)
    with pytest.raises(ValueError):
        supply.step_excursion([], [], 105e-9, 300e-9, before_cycles=8)
    with pytest.raises(ValueError):
        supply.step_excursion(times, errors, 300e-9, 105e-9, before_cycles=8)


def test_edge_frequency_and_rail_gain():
    print("frequency from edges and the gain from three rails")
    rises = 1e-9 + np.arange(33) / 0.8e9 + 0.2e-12 * np.sin(np.arange(33))
    assert supply.edge_frequency(rises) == pytest.approx(0.8e9, rel=1e-5)
    with pytest.raises(ValueError):
        supply.edge_frequency(np.delete(rises, 10))
    with pytest.raises(ValueError):
        supply.edge_frequency(rises[:3])

    rails = [1.533, 1.543, 1.553]
    frequencies = [0.8e9 + 0.75e9 * (rail - 1.543) for rail in rails]
    gain, frequency = supply.rail_gain(rails, frequencies, 1.543)
    assert gain == pytest.approx(0.75e9, rel=1e-9)
    assert frequency == pytest.approx(0.8e9)

    # Points in the other order give the same slope; a falling ring gives a negative one
    assert supply.rail_gain(rails[::-1], frequencies[::-1], 1.543)[0] == pytest.approx(0.75e9, rel=1e-9)
    assert supply.rail_gain(rails, frequencies[::-1], 1.543)[0] == pytest.approx(-0.75e9, rel=1e-9)
    with pytest.raises(ValueError):
        supply.rail_gain(rails, frequencies[:2], 1.543)
    with pytest.raises(ValueError):
        supply.rail_gain([1.543, 1.543, 1.553], frequencies, 1.543)
    with pytest.raises(ValueError):
        supply.rail_gain(rails, frequencies, 1.6)
    with pytest.raises(ValueError):
        supply.rail_gain(rails, [0.8e9, float("nan"), 0.81e9], 1.543)


def test_node_rc_and_filtered_move():
    print("conductance and capacitance of the reference node")
    freq = np.geomspace(10, 1e5, 41)
    conductance, capacitance = 1 / 1.5e6, 100e-12
    found = supply.node_rc(freq, conductance + 2j * np.pi * freq * capacitance)
    assert found[0] == pytest.approx(conductance, rel=1e-6)
    assert found[1] == pytest.approx(capacitance, rel=1e-6)
    with pytest.raises(ValueError):
        supply.node_rc(freq, conductance + 2j * np.pi * freq * capacitance / (1 + 1j * freq / 1e3))
    with pytest.raises(ValueError):
        supply.node_rc(freq[:2], [1, 1])

    tau = capacitance / conductance
    move = supply.filtered_move(10e-3, 6 / 7, tau, 100e-6)
    assert move == pytest.approx(6 / 7 * 10e-3 * (1 - math.exp(-100e-6 / 150e-6)))
    assert supply.filtered_move(-10e-3, 6 / 7, tau, 100e-6) == pytest.approx(-move)
    assert supply.filtered_move(10e-3, -0.02, tau, 100e-6) == pytest.approx(-0.02 / (6 / 7) * move)
    assert supply.filtered_move(10e-3, 0.0, tau, 100e-6) == 0.0
    with pytest.raises(ValueError):
        supply.filtered_move(10e-3, 6 / 7, 0.0, 100e-6)
    with pytest.raises(ValueError):
        supply.filtered_move(10e-3, float("nan"), tau, 100e-6)
