"""Edges, frequency and duty cycle"""

import numpy as np


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def crossings(t, v, level, edge):
    """Times where v crosses level on a "rise" or "fall" edge, linearly interpolated."""
    t, v = _check_wave(t, v)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, t_start):
    """Mean frequency from the rising crossings after t_start."""
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= t_start]
    if rises.size < 3:
        raise ValueError(f"only {rises.size} rising edges after {t_start:g} s, need 3")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_cycle(t, v, level, t_start):
    """High time over period (0 to 1), over the whole periods after t_start."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= t_start]
    if rises.size < 3:
        raise ValueError(f"only {rises.size} rising edges after {t_start:g} s, need 3")

    # Pair each period with the fall inside it
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between rises at {start:g} and {stop:g} s")
        high += inside[0] - start
    return high / (rises[-1] - rises[0])


def lags(clock_edges, output_edges, expected):
    """Delay of each output edge after the last clock edge before it, less the expected delay."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    output_edges = np.asarray(output_edges, dtype=float)
    if clock_edges.ndim != 1 or clock_edges.size == 0 or output_edges.ndim != 1 or output_edges.size == 0:
        raise ValueError("need clock edges and output edges")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(output_edges)) and np.isfinite(expected)):
        raise ValueError("non-finite edge time")
    index = np.searchsorted(clock_edges, output_edges, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an output edge comes before the first clock edge")
    return output_edges - clock_edges[index] - expected


def first_crossing(t, v, level, edge, after):
    """First crossing of v on a "rise" or "fall" edge after the time `after`.

    level is a number or a waveform on the same time points, such as half of a rail that is still moving.
    Raises if there is none.
    """
    t, v = _check_wave(t, v)
    reference = np.broadcast_to(np.asarray(level, dtype=float), t.shape)
    if not np.all(np.isfinite(reference)):
        raise ValueError("non-finite level")
    found = crossings(t, v - reference, 0.0, edge)
    found = found[found > after]
    if found.size == 0:
        raise ValueError(f"no {edge} after {after:g} s")
    return float(found[0])
