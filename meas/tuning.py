"""Band and tuning figures"""

import numpy as np

BANDS = 16
TAP_FRACTIONS = {"low": 15 / 36, "mid": 17 / 36, "high": 19 / 36}


def _check(freqs, vpoints):
    freqs = np.asarray(freqs, dtype=float)
    vpoints = np.asarray(vpoints, dtype=float)
    if freqs.ndim != 2 or freqs.shape[0] != BANDS:
        raise ValueError(f"need {BANDS} bands by vctrl points, got shape {freqs.shape}")
    if vpoints.ndim != 1 or vpoints.size < 2 or vpoints.size != freqs.shape[1]:
        raise ValueError(f"need {freqs.shape[1]} vctrl points (at least 2), got {vpoints.shape}")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(vpoints))):
        raise ValueError("non-finite frequency or vctrl")
    if np.any(freqs <= 0):
        raise ValueError("frequency not positive")
    if np.any(np.diff(vpoints) <= 0):
        raise ValueError("vctrl points do not increase")
    return freqs, vpoints


def middle(vpoints):
    """Middle of the control window."""
    return 0.5 * (vpoints[0] + vpoints[-1])


def tap_voltages(vdd):
    """Preset tap voltages at a supply, keyed low, mid and high."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not a positive voltage")
    return {name: fraction * vdd for name, fraction in TAP_FRACTIONS.items()}


def tuning_figures(freqs, vpoints):
    """Range, overlap and steps of the band set.

    Frequencies are in Hz, shares in %. `falling_bands` lists the bands whose
    frequency does not rise with vctrl, `misordered_bands` each band k that is
    not above band k - 1 at every vctrl point.
    """
    freqs, vpoints = _check(freqs, vpoints)
    low = freqs.min(axis=1)
    high = freqs.max(axis=1)
    spans = high - low

    # Overlap of neighbours, share of the wider band
    overlaps = []
    for k in range(BANDS - 1):
        wider = max(spans[k], spans[k + 1])
        if wider <= 0:
            raise ValueError(f"bands {k} and {k + 1} do not tune")
        overlaps.append(100 * (high[k] - low[k + 1]) / wider)

    # Steps at the middle of the window
    at_middle = np.array([np.interp(middle(vpoints), vpoints, row) for row in freqs])
    steps = 100 * np.diff(at_middle) / at_middle[:-1]

    return {
        "fmin": float(low[0]),
        "fmax": float(high[-1]),
        "overlap_pct": float(min(overlaps)),
        "step_max_pct": float(steps.max()),
        "f_vmid_slowest": float(at_middle[0]),
        "f_vmid_fastest": float(at_middle[-1]),
        "falling_bands": [k for k in range(BANDS) if np.any(np.diff(freqs[k]) <= 0)],
        "misordered_bands": [k for k in range(1, BANDS) if np.any(freqs[k] <= freqs[k - 1])],
    }


def reaches(row, vpoints, f_target):
    """Every vctrl where a band's piecewise-linear curve meets f_target."""
    found = []
    for i in range(vpoints.size - 1):
        f0, f1 = row[i], row[i + 1]
        if min(f0, f1) <= f_target <= max(f0, f1):
            if f0 == f1:
                found.append(vpoints[i])
            else:
                found.append(vpoints[i] + (f_target - f0) * (vpoints[i + 1] - vpoints[i]) / (f1 - f0))
    return found


def nearest_band(column, f_target):
    """Band whose frequency at one vctrl point lies nearest f_target; a tie keeps the lower band."""
    column = np.asarray(column, dtype=float)
    if column.shape != (BANDS,) or not np.all(np.isfinite(column)) or np.any(column <= 0):
        raise ValueError(f"need {BANDS} positive frequencies, got {column!r}")
    return int(np.argmin(np.abs(column - f_target)))


def pick_band(freqs, vpoints, f_target, centre=None):
    """Return (band, vctrl) reaching f_target with vctrl nearest centre.

    The centre is the middle of the window unless given. On a tie the lower band is kept.
    """
    freqs, vpoints = _check(freqs, vpoints)
    centre = middle(vpoints) if centre is None else centre
    best = None
    for band in range(BANDS):
        for vctrl in reaches(freqs[band], vpoints, f_target):
            distance = abs(vctrl - centre)
            if best is None or distance < best[0]:
                best = (distance, band, float(vctrl))
    if best is None:
        raise ValueError(f"no band reaches {f_target:g} Hz")
    return best[1], best[2]


def gain_pct_per_v(freqs, vpoints, band, vctrl):
    """Kvco/f of one band at vctrl, in %/V, from the segment holding vctrl."""
    freqs, vpoints = _check(freqs, vpoints)
    if not 0 <= band < BANDS:
        raise ValueError(f"no band {band}")
    return row_gain_pct_per_v(freqs[band], vpoints, vctrl)


def _check_row(row, vpoints):
    row = np.asarray(row, dtype=float)
    vpoints = np.asarray(vpoints, dtype=float)
    if row.ndim != 1 or vpoints.ndim != 1 or row.size != vpoints.size or row.size < 2:
        raise ValueError(f"need one frequency per vctrl point (at least 2), got {row.shape} and {vpoints.shape}")
    if not (np.all(np.isfinite(row)) and np.all(np.isfinite(vpoints))) or np.any(row <= 0):
        raise ValueError("frequency not finite and positive, or vctrl not finite")
    if np.any(np.diff(vpoints) <= 0):
        raise ValueError("vctrl points do not increase")
    return row, vpoints


def lock_point(row, vpoints, f_target, centre):
    """vctrl where one band's piecewise-linear curve meets f_target nearest centre."""
    row, vpoints = _check_row(row, vpoints)
    found = reaches(row, vpoints, f_target)
    if not found:
        raise ValueError(f"the band does not reach {f_target:g} Hz between {vpoints[0]} and {vpoints[-1]} V")
    return float(min(found, key=lambda v: abs(v - centre)))


def row_gain_pct_per_v(row, vpoints, vctrl):
    """Kvco/f of one band's curve at vctrl, in %/V, from the segment holding vctrl."""
    row, vpoints = _check_row(row, vpoints)
    if not vpoints[0] <= vctrl <= vpoints[-1]:
        raise ValueError(f"vctrl {vctrl} is outside [{vpoints[0]}, {vpoints[-1]}]")

    # Take the chord across a point that falls exactly on a sample
    i = min(int(np.searchsorted(vpoints, vctrl, side="right")) - 1, vpoints.size - 2)
    if vctrl == vpoints[i] and i > 0:
        slope = (row[i + 1] - row[i - 1]) / (vpoints[i + 1] - vpoints[i - 1])
    else:
        slope = (row[i + 1] - row[i]) / (vpoints[i + 1] - vpoints[i])
    return float(100 * slope / np.interp(vctrl, vpoints, row))
