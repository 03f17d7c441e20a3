"""Fast-path measurements"""

import numpy as np

from meas import edges, pump


def _window(start, stop):
    if not (np.isfinite(start) and np.isfinite(stop)) or not stop > start:
        raise ValueError(f"window {start:g} to {stop:g} s is empty")


def first_edge(t, v, level, edge, after):
    """Time of the first `edge` crossing of level after `after`; fails when there is none."""
    found = edges.crossings(t, v, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise ValueError(f"no {edge} crossing of {level:g} after {after:g} s")
    return float(found[0])


def count_rises(t, v, level, start, stop):
    """Number of rising crossings of level inside [start, stop]."""
    _window(start, stop)
    rises = edges.crossings(t, v, level, "rise")
    return int(np.count_nonzero((rises >= start) & (rises <= stop)))


def pulse_widths(t, v, level, start, stop):
    """Width of every pulse that rises inside [start, stop], from its rise to the next fall."""
    _window(start, stop)
    rises = edges.crossings(t, v, level, "rise")
    falls = edges.crossings(t, v, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > rise]
        if after.size == 0:
            raise ValueError(f"the pulse that rises at {rise:g} s never falls")
        widths.append(after[0] - rise)
    return np.array(widths)


def trip(t, pump_input, switch_gate, level, after, switch_edge, limit):
    """Start of the first pump pulse after `after`, the time until its switch turns off, and whether it did.

    pump_input is the PFD output into the pump (dn or up), switch_gate the pump's gate on vctrl that it drives,
    which turns off on switch_edge ("fall" for the nfet, "rise" for the pfet). A switch still on at `limit`
    gives the time up to `limit` and False.
    """
    start = first_edge(t, pump_input, level, "rise", after)
    if not limit > start:
        raise ValueError(f"the pulse starts at {start:g} s, after the limit {limit:g} s")
    offs = edges.crossings(t, switch_gate, level, switch_edge)
    offs = offs[(offs > start) & (offs < limit)]
    if offs.size == 0:
        return start, limit - start, False
    return start, float(offs[0]) - start, True


def value_at(t, v, when):
    """Linear interpolation of v at one time inside the wave."""
    t, v = edges._check_wave(t, v)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:g} s is outside {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(when, t, v))


def holdover_move(t, vctrl, last_edge, period, settled_at):
    """vctrl at settled_at less its mean over the reference cycle before the last reference edge, in V."""
    if not period > 0:
        raise ValueError(f"period must be positive, got {period:g}")
    if not settled_at > last_edge:
        raise ValueError(f"settled vctrl at {settled_at:g} s must come after the last edge at {last_edge:g} s")
    before = pump.window_mean(t, vctrl, last_edge - period, last_edge)
    return value_at(t, vctrl, settled_at) - before
