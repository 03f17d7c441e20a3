"""Pump measurements"""

import numpy as np

from model.holdpll_model import PUMP_RATIO

CODES = len(PUMP_RATIO)


def _table(currents, name):
    table = np.asarray(currents, dtype=float)
    if table.ndim != 2 or table.shape[0] != CODES or table.shape[1] < 1:
        raise ValueError(f"{name}: expected {CODES} codes by at least one vctrl point, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{name}: non-finite current")
    return table


def _unit(unit):
    if not np.isfinite(unit) or unit <= 0:
        raise ValueError(f"bias unit must be a positive current, got {unit}")
    return float(unit)


def nominal(unit):
    """Nominal current of every code, in A, for a bias unit in A."""
    return np.array(PUMP_RATIO) * _unit(unit)


def code_error_pct(up, dn, unit):
    """Largest deviation of UP or DN from the nominal current, in percent, over codes and vctrl points."""
    up = _table(up, "up")
    dn = _table(dn, "dn")
    if up.shape != dn.shape:
        raise ValueError(f"up {up.shape} and dn {dn.shape} differ in shape")
    target = nominal(unit)[:, None]
    return float(100 * max(np.max(np.abs(up / target - 1)), np.max(np.abs(dn / target - 1))))


def monotonic(currents):
    """True when every vctrl point's current rises strictly with the code."""
    table = _table(currents, "currents")
    return bool(np.all(np.diff(table, axis=0) > 0))


def mismatch_pct(up, dn):
    """Largest |UP - DN| over their mean, in percent, over codes and vctrl points."""
    up = _table(up, "up")
    dn = _table(dn, "dn")
    if up.shape != dn.shape:
        raise ValueError(f"up {up.shape} and dn {dn.shape} differ in shape")
    mean = (up + dn) / 2
    if np.any(mean <= 0):
        raise ValueError("up and dn must both be positive magnitudes")
    return float(100 * np.max(np.abs(up - dn) / mean))


def window_mean(time, current, start, stop):
    """Mean of a current over [start, stop], from the trapezoid integral with interpolated ends."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape:
        raise ValueError("time and current must be equal arrays of at least two points")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (stop - start))


def enable_error_pct(first, settled):
    """Largest relative error of the first pulses after enable against the settled ones, in percent.

    first and settled are sequences of equal length (UP and DN pulse currents, any sign).
    """
    first = np.asarray(first, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if first.size == 0 or first.shape != settled.shape:
        raise ValueError("first and settled must be equal, non-empty sequences")
    if np.any(settled == 0) or not np.all(np.isfinite(first)) or not np.all(np.isfinite(settled)):
        raise ValueError("settled currents must be finite and non-zero")
    return float(100 * np.max(np.abs(first / settled - 1)))


def excursion_mv(time, volts, toggle, before, after):
    """Largest move of a node within `after` s of a toggle, from its mean over `before` s ahead of it, in mV."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts must be equal arrays of at least two points")
    if toggle - before < time[0] or toggle + after > time[-1]:
        raise ValueError(f"toggle at {toggle:g} s leaves the wave")
    reference = window_mean(time, volts, toggle - before, toggle)
    inside = (time >= toggle) & (time <= toggle + after)
    if not np.any(inside):
        raise ValueError(f"no points within {after:g} s of the toggle")
    return float(1e3 * np.max(np.abs(volts[inside] - reference)))


def tap_error_mv(taps, vdd, fractions):
    """Largest |tap - fraction * vdd| in mV; taps and fractions are dicts with the same names."""
    if not taps or set(taps) != set(fractions):
        raise ValueError(f"taps {sorted(taps)} do not match {sorted(fractions)}")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    errors = [abs(taps[name] - fractions[name] * vdd) for name in fractions]
    if not np.all(np.isfinite(errors)):
        raise ValueError("non-finite tap voltage")
    return float(1e3 * max(errors))


def leakage_na(currents):
    """Largest magnitude of the tristate current into vctrl, in nA."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise ValueError("leakage needs finite currents")
    return float(1e9 * np.max(np.abs(currents)))
