"""Phase error and lock"""

import numpy as np


def _edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name}: need a 1-D array of edge times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times do not increase")
    return edges


def phase_errors(ref_edges, fb_edges, period):
    """Return (reference times, fb minus ref) for each reference edge that has
    a feedback edge within half a period. Positive means feedback is late."""
    ref_edges = _edge_array(ref_edges, "reference edges")
    fb_edges = _edge_array(fb_edges, "feedback edges")
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period}")

    # Find the nearest feedback edge
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = after - 1
    if fb_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    else:
        late = np.abs(fb_edges[after] - ref_edges)
        early = np.abs(fb_edges[before] - ref_edges)
        nearest = np.where(late < early, after, before)
    errors = fb_edges[nearest] - ref_edges

    keep = np.abs(errors) < period / 2
    return ref_edges[keep], errors[keep]


def lock_decision(errors, window=0.5e-9, last=32, half=16, drift=20e-12):
    """Return (locked, static phase error) from the last `last` phase errors.

    Locked needs every one of them inside +/-window and the mean of the last
    `half` within `drift` of the mean of the `half` before. The static phase
    error is the magnitude of the mean of the last `last`.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be 1-D")
    if 2 * half > last:
        raise ValueError(f"two halves of {half} do not fit in the last {last}")
    if errors.size < last:
        raise ValueError(f"only {errors.size} phase errors, need {last}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("non-finite phase error")

    tail = errors[-last:]
    inside = bool(np.all(np.abs(tail) < window))
    settled = abs(tail[-half:].mean() - tail[-2 * half:-half].mean()) < drift
    return inside and bool(settled), float(abs(tail.mean()))


def unmatched_references(ref_edges, fb_edges, period):
    """Number of reference edges with no feedback edge within half a period."""
    ref_edges = _edge_array(ref_edges, "reference edges")
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        return int(ref_edges.size)
    matched, _ = phase_errors(ref_edges, fb_edges, period)
    return int(ref_edges.size - matched.size)


def step_deviation_pct(measured, predicted, step):
    """Largest |measured - predicted| over the cycles after a phase step, as a share of the step in %."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape or measured.size == 0:
        raise ValueError(f"need two 1-D error sequences of one length, got {measured.shape} and {predicted.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("non-finite phase error")
    if not (np.isfinite(step) and step != 0):
        raise ValueError(f"step must be non-zero, got {step}")
    return float(100 * np.max(np.abs(measured - predicted)) / abs(step))
