"""Window comparator measurements"""

import numpy as np

from meas import edges, power

# A decision is a level within this share of vdd of its rail
FULL_LEVEL = 0.2
UNCLEAR = -1


def _wave(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError(f"{name}: need 1-D time and values of one length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{name}: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time does not increase")
    return t, v


def read_run(path):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays, with one row for each time point.

    ngspice writes a time point again after it cuts a step at a breakpoint, and the last row of a repeated time is
    kept. A time that goes back is an error.
    """
    with open(path) as handle:
        header = handle.readline().split()
    if not header or any(_is_number(name) for name in header[:1]):
        raise ValueError(f"{path}: no header line of names")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time goes back")
    data = data[np.append(np.diff(t) > 0, True)]
    return {"time": data[:, 0], **{name: data[:, k] for k, name in enumerate(header[1:], start=1)}}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def sampling_edges(t, clk, vdd):
    """Falling edges of clk, where the comparator samples, and the rising edge after each, where the logic reads.

    A falling edge with no rising edge after it in the run is left out.
    """
    t, clk = _wave(t, clk, "clk")
    falls = edges.crossings(t, clk, vdd / 2, "fall")
    rises = edges.crossings(t, clk, vdd / 2, "rise")
    reads = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            break
        reads.append(later[0])
    if not reads:
        raise ValueError("clk has no falling edge followed by a rising edge")
    return falls[:len(reads)], np.array(reads)


def decisions(t, out, vdd, reads, setup, hold):
    """The output's logic level at each read: 1, 0, or UNCLEAR.

    A read is 1 or 0 only when the output sits within FULL_LEVEL of one rail from setup before the read to hold after
    it, at every time point and at both ends of that window. Anything else, a level in between or a change inside the
    window, is UNCLEAR.
    """
    t, out = _wave(t, out, "output")
    if not (setup >= 0 and hold >= 0):
        raise ValueError(f"setup {setup} and hold {hold} must not be negative")
    found = []
    for read in np.asarray(reads, dtype=float):
        start, stop = read - setup, read + hold
        if start < t[0] or stop > t[-1]:
            raise ValueError(f"read at {read:g} s with its window is outside the run")
        inside = (t > start) & (t < stop)
        levels = np.concatenate((np.interp([start, stop], t, out), out[inside])) / vdd
        if np.all(levels > 1 - FULL_LEVEL):
            found.append(1)
        elif np.all(levels < FULL_LEVEL):
            found.append(0)
        else:
            found.append(UNCLEAR)
    return np.array(found, dtype=int)


def trip_offset(levels, taps, decided, asserted_above):
    """Trip point less the tap, in V, from a comparator's decisions.

    levels and taps are vctrl and the tap at each decision, decided its outputs (1, 0 or UNCLEAR). asserted_above is
    True for a comparator that should assert while vctrl is above its tap (above), False for one that should assert
    while vctrl is below it (below). Where every decision agrees with one trip point, the trip is the middle of the
    gap between the last decision on one side and the first on the other. Where decisions overlap, because of an
    UNCLEAR output or a wrong one, the offset is the end of the overlap farther from the tap, so an output of the
    wrong polarity reads as an offset as large as the distance to the farthest wrong decision.
    """
    levels = np.asarray(levels, dtype=float)
    taps = np.asarray(taps, dtype=float)
    decided = np.asarray(decided)
    if not (levels.ndim == 1 and levels.shape == taps.shape == decided.shape and levels.size >= 2):
        raise ValueError(f"need one level, tap and decision each, got {levels.shape}, {taps.shape}, {decided.shape}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(taps))):
        raise ValueError("non-finite level or tap")
    if not np.all(np.isin(decided, (0, 1, UNCLEAR))):
        raise ValueError(f"decisions must be 0, 1 or {UNCLEAR}, got {sorted(set(decided.tolist()))}")

    # Distance into the side where the output should assert
    into = (levels - taps) if asserted_above else (taps - levels)
    if not np.any(decided == 1):
        raise ValueError("the output never asserted")
    if not np.any(decided == 0):
        raise ValueError("the output never released")
    released = into[decided != 1].max()
    asserted = into[decided != 0].min()
    if released < asserted:
        trip = (released + asserted) / 2
    else:
        trip = released if abs(released) >= abs(asserted) else asserted
    return float(trip if asserted_above else -trip)


def charge(t, current):
    """Running charge of a current from the run's start, trapezoidal."""
    t, current = _wave(t, current, "current")
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))


def kickback(t, current, falls, period):
    """Largest charge that a current moves within one period after each sampling edge, from its value at the edge."""
    t, current = _wave(t, current, "current")
    q = charge(t, current)
    if not period > 0:
        raise ValueError(f"period {period} must be positive")
    largest = None
    for fall in np.asarray(falls, dtype=float):
        if fall < t[0] or fall + period > t[-1]:
            raise ValueError(f"cycle from {fall:g} s is outside the run")
        inside = (t > fall) & (t < fall + period)
        start = np.interp(fall, t, q)
        moved = np.abs(np.concatenate(([np.interp(fall + period, t, q)], q[inside])) - start)
        largest = moved.max() if largest is None else max(largest, moved.max())
    if largest is None:
        raise ValueError("no cycle to measure")
    return float(largest)


def load_capacitance(t, current, before, after, step):
    """Capacitance from the mean charge over a whole cycle before and after a step of the held input.

    before and after are (start, stop) windows of one cycle each, at the same phase of the clock, and step is the
    input's change between them in V. The charge is the current's running integral, so the figure is the cycle
    average of the charge the input holds per volt.
    """
    if not step or not np.isfinite(step):
        raise ValueError(f"step {step} must be a non-zero voltage")
    t, current = _wave(t, current, "current")
    q = charge(t, current)
    for name, (start, stop) in (("before", before), ("after", after)):
        if not start < stop:
            raise ValueError(f"{name} window [{start:g}, {stop:g}] is empty")
    return float((power.window_mean(t, q, *after) - power.window_mean(t, q, *before)) / step)
