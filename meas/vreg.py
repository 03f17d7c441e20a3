"""Regulator figures"""

import numpy as np

from meas import edges



def _curve(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError(f"{name}: need two 1-D arrays of one length, at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: non-finite value")
    return x, y


def dropout(vdd, vring, target, tolerance=0.01):
    """vdd - vring at the first point, going down in vdd, where vring is a share tolerance below target volts.

    Raises when the first point already fails or when no point fails, since then the sweep does not bound it.
    """
    vdd, vring = _curve(vdd, vring, "dropout")
    if not (np.isfinite(target) and target > 0):
        raise ValueError(f"dropout: target {target} V is not a positive level")
    order = np.argsort(vdd)[::-1]
    vdd, vring = vdd[order], vring[order]
    low = vring < (1 - tolerance) * target
    if low[0]:
        raise ValueError(f"dropout: out of regulation already at the top of the sweep, {vdd[0]:.3f} V")
    if not low.any():
        raise ValueError(f"dropout: still in regulation at the bottom of the sweep, {vdd[-1]:.3f} V")
    first = int(np.argmax(low))
    return float(vdd[first] - vring[first])


def slope(x, y, centre, half_width):
    """Least-squares slope of y against x over centre +- half_width."""
    x, y = _curve(x, y, "slope")
    inside = np.abs(x - centre) <= half_width
    if inside.sum() < 3:
        raise ValueError(f"slope: {int(inside.sum())} points within {half_width:g} of {centre:g}, need 3")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def at_frequency(frequency, value, where):
    """Value at one frequency, interpolated on a log scale, which must lie inside the sweep."""
    frequency, value = _curve(frequency, value, "at_frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("at_frequency: frequencies must be positive and increase")
    if not frequency[0] <= where <= frequency[-1]:
        raise ValueError(f"at_frequency: {where:g} Hz outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(where), np.log10(frequency), value))


def band_max(frequency, value, low, high):
    """Largest value over low to high Hz, with both ends interpolated."""
    frequency, value = _curve(frequency, value, "band_max")
    inside = (frequency > low) & (frequency < high)
    ends = [at_frequency(frequency, value, low), at_frequency(frequency, value, high)]
    return float(max(ends + list(value[inside])))


def settle_time(t, v, start, tolerance=0.01, final_window=0.1, final=None):
    """Time from start until v last enters tolerance of its final value.

    The final value is final when given, such as the operating point the run heads for, else the mean over the last
    final_window of the run. Raises when v is still outside the band in that window, since then it has not settled.
    """
    t, v = edges._check_wave(t, v)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"settle_time: start {start:g} s outside the run")
    tail = t >= t[-1] - final_window * (t[-1] - start)
    if final is None:
        final = float(v[tail].mean())
    outside = np.abs(v - final) > tolerance * abs(final)
    if outside[tail].any():
        raise ValueError(f"settle_time: still outside {tolerance:.0%} of {final:.4f} V at the end of the run")
    after = t >= start
    if not outside[after].any():
        return 0.0
    last = int(np.nonzero(outside & after)[0][-1])
    return float(t[last + 1] - start)


def period_means(t, v, rises):
    """Mean and peak-to-peak of v over each whole period between consecutive rising edges."""
    t, v = edges._check_wave(t, v)
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2:
        raise ValueError(f"period_means: {rises.size} edges, need two for a whole period")
    means, spans = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = (t >= begin) & (t <= end)
        if inside.sum() < 3:
            raise ValueError(f"period_means: under three samples in the period at {begin:g} s")
        # Average by the trapezoid rule, since the time step varies
        means.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        spans.append(np.ptp(v[inside]))
    return np.array(means), np.array(spans)


def rail_state(t, v, rises, early, late, moving_limit):
    """Ripple and settling of a rail in two windows of whole ring periods.

    early and late are (begin, end) times. The figures are the peak-to-peak of the period means in each window
    (what is left once the ring's own ripple is averaged out) and the mean in-period peak-to-peak of the late
    window. The rail is unsettled when its period means span more than moving_limit volts late, or more than a
    tenth of it and more late than early (a ringing that grows or does not decay).
    """
    rises = np.asarray(rises, dtype=float)
    windows = {}
    for name, (begin, end) in (("early", early), ("late", late)):
        chosen = rises[(rises >= begin) & (rises <= end)]
        means, spans = period_means(t, v, chosen)
        windows[name] = (float(np.ptp(means)) if means.size > 1 else 0.0, float(spans.mean()))
        if means.size < 3:
            raise ValueError(f"rail_state: {means.size} whole periods in the {name} window, need 3")
    moving_early, _ = windows["early"]
    moving_late, ripple = windows["late"]
    unsettled = moving_late > moving_limit or (moving_late > moving_limit / 10 and moving_late > moving_early)
    return {"moving_early": moving_early, "moving_late": moving_late, "ripple": ripple, "unsettled": unsettled}


def load_edge(vdd, light, full, tolerance):
    """Highest supply, going down a sweep, where the loaded rail falls tolerance volts further under the light one.

    light and full are the rail against vdd with a light and with a full load. Their difference at the top of the
    sweep is the load regulation, which is taken out, so the rail's own line does not count. Raises when the sweep
    leaves regulation within its first two points or never leaves it, since then it does not bound the edge.
    """
    vdd, light = _curve(vdd, light, "load_edge")
    _, full = _curve(vdd, full, "load_edge")
    order = np.argsort(vdd)[::-1]
    vdd, gap = vdd[order], (light - full)[order]
    out = gap > gap[0] + tolerance
    if not out.any():
        raise ValueError(f"load_edge: still in regulation at the bottom of the sweep, {vdd[-1]:.3f} V")
    first = int(np.argmax(out))
    if first < 2:
        raise ValueError("load_edge: out of regulation at the top of the sweep")
    return float(np.interp(gap[0] + tolerance, [gap[first - 1], gap[first]], [vdd[first - 1], vdd[first]]))


def trim_steps(codes, rails):
    """Smallest and largest step, span and monotonic flag of a trim sweep over every code in order.

    codes must be the whole range 0 to N - 1 with no gap, in any order, and rails finite.
    """
    codes = np.asarray(codes, dtype=float)
    codes, rails = _curve(codes, rails, "trim_steps")
    order = np.argsort(codes)
    codes, rails = codes[order], rails[order]
    if not np.array_equal(codes, np.arange(codes.size)):
        raise ValueError(f"trim_steps: codes are not 0 to {codes.size - 1} without a gap")
    steps = np.diff(rails)
    return {"step_min": float(steps.min()), "step_max": float(steps.max()),
            "span": float(rails[-1] - rails[0]), "monotonic": int(bool(np.all(steps > 0))),
            "worst_code": int(np.argmax(steps))}


def settle_within(t, v, start, stop, band):
    """Time from start until v last leaves band volts about its final value, inside start to stop.

    The final value is the mean over the last tenth of the window. Raises when v is still outside the band in that
    last tenth, since then it has not settled, or when the window lies outside the run.
    """
    t, v = edges._check_wave(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"settle_within: window {start:g} to {stop:g} s outside the run")
    if not band > 0:
        raise ValueError(f"settle_within: band {band} must be positive")
    window = (t >= start) & (t <= stop)
    tail = window & (t >= stop - 0.1 * (stop - start))
    if tail.sum() < 2:
        raise ValueError("settle_within: under two samples in the last tenth of the window")
    final = float(v[tail].mean())
    outside = window & (np.abs(v - final) > band)
    if (outside & tail).any():
        raise ValueError(f"settle_within: still outside {band * 1e3:.2f} mV of {final:.4f} V at {stop:g} s")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(t[last + 1] - start)
