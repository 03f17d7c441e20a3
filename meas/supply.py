"""Supply step and rail gain"""

import math

import numpy as np


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: need a 1-D array")
    return values


def step_excursion(times, errors, step_time, window_end, before_cycles, turn_cycles=3):
    """Largest move of the phase error after a supply step from its mean over the cycles before the step.

    times and errors are the reference edges and their phase errors (feedback minus reference). The mean is taken
    over the last before_cycles edges before step_time, the excursion over the edges after step_time up to
    window_end. The peak must lie at least turn_cycles edges before the window's end, so that the excursion has
    turned; otherwise the window was too short and the figure would understate it. Returns a dict with the mean,
    the signed excursion, the time of the peak after the step and the drift of the mean before the step (the
    second half of those cycles less the first), all in seconds.
    """
    times = _series(times, "times")
    errors = _series(errors, "errors")
    if times.shape != errors.shape:
        raise ValueError(f"{times.size} times and {errors.size} phase errors")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("times must be finite and increase")
    if not (math.isfinite(step_time) and math.isfinite(window_end) and step_time < window_end):
        raise ValueError(f"window {step_time:g} to {window_end:g} s is empty")
    if before_cycles < 2 or turn_cycles < 1:
        raise ValueError("need two cycles before the step and one after the peak")

    # Mean over the cycles before the step
    before = errors[times < step_time][-before_cycles:]
    if before.size < before_cycles:
        raise ValueError(f"only {before.size} cycles before the step, need {before_cycles}")
    if not np.all(np.isfinite(before)):
        raise ValueError("a cycle before the step has no phase error")
    mean = float(before.mean())
    half = before.size // 2
    drift = float(before[half:].mean() - before[:half].mean())

    # Excursion over the window after the step
    inside = (times > step_time) & (times <= window_end)
    after_times, after = times[inside], errors[inside]
    if after.size < turn_cycles + 2:
        raise ValueError(f"only {after.size} cycles after the step")
    if not np.all(np.isfinite(after)):
        raise ValueError("a cycle after the step has no phase error")
    moves = after - mean
    peak = int(np.argmax(np.abs(moves)))
    if peak >= after.size - turn_cycles:
        raise ValueError(f"the excursion still grows {after.size - peak} cycles before the window's end "
                         f"({moves[peak] * 1e12:+.2f} ps)")
    return {"mean_s": mean, "excursion_s": float(moves[peak]), "peak_after_s": float(after_times[peak] - step_time),
            "drift_s": drift}


def edge_frequency(rises):
    """Frequency from a least-squares line through successive rising edges."""
    rises = _series(rises, "rising edges")
    if rises.size < 4 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise ValueError(f"need four or more increasing edge times, got {rises.size}")
    index = np.arange(rises.size)
    period = np.polyfit(index, rises, 1)[0]
    spread = np.max(np.abs(np.diff(rises) - period)) / period
    if spread > 0.2:
        raise ValueError(f"a period differs from the fitted one by {spread * 100:.0f}%, an edge is missing or extra")
    return float(1 / period)


def rail_gain(rails, frequencies, nominal):
    """Slope in Hz/V of the frequency against the rail by least squares, and the frequency at the nominal rail."""
    rails = _series(rails, "rails")
    frequencies = _series(frequencies, "frequencies")
    if rails.shape != frequencies.shape or rails.size < 2:
        raise ValueError("need two or more rails with one frequency each")
    if not (np.all(np.isfinite(rails)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ValueError("rails and frequencies must be finite, frequencies positive")
    if np.unique(rails).size != rails.size:
        raise ValueError("two points at one rail")
    if not rails.min() <= nominal <= rails.max():
        raise ValueError(f"nominal rail {nominal:g} V lies outside the points")
    slope, offset = np.polyfit(rails, frequencies, 1)
    same = np.isclose(rails, nominal, rtol=0, atol=1e-9)
    frequency = float(frequencies[same][0]) if same.any() else float(slope * nominal + offset)
    return float(slope), frequency


def node_rc(freq, admittance):
    """Conductance and capacitance of a node whose admittance is G + j w C, by least squares.

    Raises when the admittance is not of that form within 5% at every point.
    """
    freq = _series(freq, "frequencies")
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != freq.shape or freq.size < 3:
        raise ValueError("need three or more admittance points")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.all(np.isfinite(admittance))):
        raise ValueError("frequencies must be positive and admittances finite")
    omega = 2 * np.pi * freq
    weight = 1 / np.abs(admittance)
    conductance = float(np.sum(admittance.real * weight ** 2) / np.sum(weight ** 2))
    capacitance = float(np.sum(admittance.imag * omega * weight ** 2) / np.sum((omega * weight) ** 2))
    if not (conductance > 0 and capacitance > 0):
        raise ValueError(f"fit gave G {conductance:g} S and C {capacitance:g} F")
    fitted = conductance + 1j * omega * capacitance
    if np.max(np.abs(fitted - admittance) / np.abs(admittance)) > 0.05:
        raise ValueError("the node is not one conductance and one capacitance (fit off by over 5%)")
    return conductance, capacitance


def filtered_move(change, fraction, tau, hold):
    """Move of a low-pass reference, which takes `fraction` of a supply change at DC (either sign, or none), through
    time constant tau, after a supply change."""
    for name, value in (("tau", tau), ("hold", hold)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")
    for name, value in (("change", change), ("fraction", fraction)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value}")
    return fraction * change * (1 - math.exp(-hold / tau))
