"""Standby exit and holdover"""

import numpy as np

from meas import phase

NO_LOCK_PENALTY = 1e-6   # added to the run after the exit when the lock flag never rises


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: need a 1-D array of finite times")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: times do not increase")
    return values


def _positive(value, name):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, got {value}")


def edge_before(edges, moment, name="edges"):
    """Last edge at or before moment."""
    edges = _times(edges, name)
    earlier = edges[edges <= moment]
    if earlier.size == 0:
        raise ValueError(f"{name}: no edge before {moment:g} s")
    return float(earlier[-1])


def first_after(edges, moment):
    """First edge after moment, or None."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > moment]
    return float(later[0]) if later.size else None


def time_average(t, v, start, stop):
    """Mean of v over [start, stop] on a non-uniform time grid, ends interpolated."""
    t = _times(t, "time")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise ValueError("values must be finite and match the time points")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the wave")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def relock(ref_edges, fb_edges, exit_edge, lock_rise, run_end, period, lock_count=16):
    """Relock time from the exit edge to the lock flag, cycles beyond the lock count, first and largest error.

    Without a lock flag the relock time is the run after the exit plus NO_LOCK_PENALTY, so that it always exceeds
    the run and fails any limit that the run could have shown met. The errors are taken from the exit to the lock
    flag, or to the end of the run.
    """
    ref_edges = _times(ref_edges, "reference edges")
    fb_edges = _times(fb_edges, "feedback edges")
    _positive(period, "period")
    if not exit_edge < run_end:
        raise ValueError(f"exit at {exit_edge:g} s is not before the run's end at {run_end:g} s")
    if lock_rise is not None and not exit_edge < lock_rise <= run_end:
        raise ValueError(f"lock flag at {lock_rise:g} s is not between the exit and the run's end")

    locked = lock_rise is not None
    end = lock_rise if locked else run_end
    seconds = end - exit_edge + (0.0 if locked else NO_LOCK_PENALTY)
    cycles = int(round((end - exit_edge) / period)) if locked else int(np.ceil(seconds / period))

    # Phase error of each reference edge after the exit with a feedback edge near it
    refs = ref_edges[(ref_edges > exit_edge) & (ref_edges <= end)]
    fbs = fb_edges[fb_edges > exit_edge]
    if refs.size == 0 or fbs.size == 0:
        raise ValueError("no reference or feedback edge after the exit")
    times, errors = phase.phase_errors(refs, fbs, period)
    if errors.size == 0:
        raise ValueError("no feedback edge within half a period of a reference edge after the exit")
    return {"locked": int(locked), "relock_s": float(seconds), "cycles_beyond_floor": cycles - lock_count,
            "first_error_s": float(errors[0]), "largest_error_s": float(errors[np.argmax(np.abs(errors))]),
            "_times": times, "_errors": errors}


def holdover(t, vctrl, last_ref, period, trip=None, lock_fall=None, settle=100e-9):
    """vctrl move from the last reference edge until the tristate, and the time it is taken at.

    The move is the settled vctrl, at the lock flag's fall or `settle` after the fast path's trip, whichever comes
    first, less the mean over the last reference cycle. With neither, it is taken at the end of the run.
    """
    t = _times(t, "time")
    _positive(period, "period")
    before = time_average(t, vctrl, last_ref - period, last_ref)
    marks = [moment for moment in (lock_fall, None if trip is None else trip + settle) if moment is not None]
    if any(moment <= last_ref for moment in marks):
        raise ValueError("a trip or lock fall before the last reference edge")
    moment = min(marks) if marks else float(t[-1])
    if moment > t[-1]:
        raise ValueError(f"the run ends at {t[-1]:g} s, before the settled point at {moment:g} s")
    return float(np.interp(moment, t, vctrl) - before), float(moment)


def missing_cycles(fb_edges, last_ref, moment, period):
    """Feedback edges without their reference edge, from the last reference edge to moment."""
    fb_edges = _times(fb_edges, "feedback edges")
    _positive(period, "period")
    if not moment > last_ref:
        raise ValueError("moment must follow the last reference edge")
    return int(np.count_nonzero((fb_edges > last_ref + period / 2) & (fb_edges <= moment)))


def tristate_delay(dn_rises, hold_rises, last_ref, period):
    """From the DN pulse that the missing reference edge leaves running to the fast path's trip."""
    dn_rises = _times(dn_rises, "DN rises")
    hold_rises = _times(hold_rises, "hold rises")
    _positive(period, "period")
    start = first_after(dn_rises, last_ref + period / 2)
    trip = first_after(hold_rises, last_ref)
    if start is None or trip is None:
        raise ValueError("no DN start or no trip after the last reference edge")
    if trip < start:
        raise ValueError(f"the trip at {trip:g} s comes before the DN start at {start:g} s")
    return trip - start
