"""Two loop runs that differ in one input"""

import math

import numpy as np

from meas import edges, phase, relock, waves


def run_edges(path, vdd):
    """Wave, rising reference edges and rising feedback edges of one loop run's wrdata file."""
    wave = waves.read_wrdata(path)
    missing = [name for name in ("v(ref)", "v(fb)") if name not in wave]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    level = vdd / 2
    return (wave, edges.crossings(wave["time"], wave["v(ref)"], level, "rise"),
            edges.crossings(wave["time"], wave["v(fb)"], level, "rise"))


def _window_edges(refs, begin, end, name):
    refs = np.asarray(refs, dtype=float)
    inside = refs[(refs > begin) & (refs <= end)]
    if inside.size == 0:
        raise ValueError(f"{name}: no reference edge from {begin:g} to {end:g} s")
    return inside


def paired_errors(first, second, period, begin, end):
    """Phase errors of two runs on the reference edges from begin to end, edge by edge.

    first and second are each (reference edges, feedback edges) of one run. Both runs share one reference source,
    so their edges must pair one to one within a quarter period, and every one of them needs a feedback edge
    within half a period in both runs. Returns the first run's reference edges, each run's phase error (feedback
    minus reference) and the second run's reference edges less the first's, which a shared source leaves at the
    resolution of the edge times.
    """
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period}")
    if not (math.isfinite(begin) and math.isfinite(end) and begin < end):
        raise ValueError(f"window {begin:g} to {end:g} s is empty")
    refs = [_window_edges(run[0], begin, end, name) for run, name in ((first, "first run"), (second, "second run"))]
    if refs[0].size != refs[1].size:
        raise ValueError(f"the runs have {refs[0].size} and {refs[1].size} reference edges in the window")
    skew = refs[1] - refs[0]
    if np.max(np.abs(skew)) >= period / 4:
        raise ValueError(f"reference edges of the runs differ by up to {np.max(np.abs(skew)) * 1e9:.3f} ns")
    errors = []
    for (_, fbs), ref, name in ((first, refs[0], "first run"), (second, refs[1], "second run")):
        times, error = phase.phase_errors(ref, fbs, period)
        if times.size != ref.size:
            lacking = np.setdiff1d(ref, times)
            raise ValueError(f"{name}: no feedback edge near the reference edge at {lacking[0] * 1e9:.3f} ns")
        errors.append(error)
    return refs[0], errors[0], errors[1], skew


def step_difference(times, changed, unchanged, step_time, tail_cycles):
    """Largest difference of the phase error between two runs after a step that only the changed run takes.

    The difference is changed minus unchanged at each reference edge. Before step_time the runs must agree, and
    the largest difference there is returned as `before_s`. After it, `peak_s` is the signed difference of largest
    magnitude and `peak_after_s` its time after the step. `growth_s` is the mean over the last tail_cycles edges
    less the mean over the tail_cycles edges before them, in magnitude: positive while the difference still grows
    away from zero. A window long enough for the response leaves it small against the peak, or negative.
    """
    times = np.asarray(times, dtype=float)
    changed = np.asarray(changed, dtype=float)
    unchanged = np.asarray(unchanged, dtype=float)
    if times.ndim != 1 or changed.shape != times.shape or unchanged.shape != times.shape:
        raise ValueError(f"need times and two error series of one length, got {times.shape}, {changed.shape} "
                         f"and {unchanged.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(changed)) and np.all(np.isfinite(unchanged))):
        raise ValueError("non-finite time or phase error")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")
    if not (isinstance(tail_cycles, int) and tail_cycles >= 2):
        raise ValueError(f"need at least two cycles in the tail, got {tail_cycles}")
    difference = changed - unchanged
    before = difference[times < step_time]
    after = times > step_time
    if before.size == 0:
        raise ValueError("no reference edge before the step")
    if np.count_nonzero(after) < 2 * tail_cycles + 1:
        raise ValueError(f"only {np.count_nonzero(after)} reference edges after the step, need "
                         f"{2 * tail_cycles + 1}")
    moved, moved_times = difference[after], times[after]
    peak = int(np.argmax(np.abs(moved)))
    growth = abs(moved[-tail_cycles:].mean()) - abs(moved[-2 * tail_cycles:-tail_cycles].mean())
    return {"before_s": float(np.max(np.abs(before))), "peak_s": float(moved[peak]),
            "peak_after_s": float(moved_times[peak] - step_time), "growth_s": float(growth),
            "final_s": float(moved[-tail_cycles:].mean())}


def cycle_means(wave, node, edges):
    """Mean of a node over each interval between successive edges."""
    if node not in wave:
        raise ValueError(f"the wave has no {node}")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("need two or more increasing edges")
    return np.array([relock.time_average(wave["time"], wave[node], start, stop)
                     for start, stop in zip(edges[:-1], edges[1:])])
