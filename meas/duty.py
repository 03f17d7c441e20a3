"""Duty cycle, output skew and band choice"""

import math

import numpy as np

from meas import edges

BANDS = 16


def band_frequency(probes, band, bands=BANDS):
    """Expected frequency of one band from two probed bands, given as {band: Hz}.

    Each code step switches the same unit of capacitance off every ring node, so the period,
    not the frequency, moves in equal steps, and it is taken linear in the code.
    """
    if len(probes) != 2:
        raise ValueError(f"need two probed bands, got {sorted(probes)}")
    (low, f_low), (high, f_high) = sorted(probes.items())
    for probed, value in ((low, f_low), (high, f_high)):
        if not 0 <= probed < bands:
            raise ValueError(f"no band {probed}")
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"band {probed} frequency must be positive, got {value!r}")
    if f_high <= f_low:
        raise ValueError(f"band {high} at {f_high:g} Hz is not above band {low} at {f_low:g} Hz")
    if not 0 <= band < bands:
        raise ValueError(f"no band {band}")
    period = 1 / f_low + (1 / f_high - 1 / f_low) * (band - low) / (high - low)
    if period <= 0:
        raise ValueError(f"band {band} lies beyond the reach of the probed bands")
    return 1 / period


def nearest_band(probes, f_target, bands=BANDS):
    """Band whose expected frequency lies nearest f_target; a tie keeps the lower band."""
    if not (math.isfinite(f_target) and f_target > 0):
        raise ValueError(f"target frequency must be positive, got {f_target!r}")
    expected = [band_frequency(probes, band, bands) for band in range(bands)]
    return int(np.argmin(np.abs(np.array(expected) - f_target)))


def duty_pct(t, v, level, t_start, periods):
    """Duty cycle in % over the whole periods after t_start, of which there must be at least `periods`."""
    rises = edges.crossings(t, v, level, "rise")
    found = int(np.count_nonzero(rises >= t_start)) - 1
    if found < periods:
        raise ValueError(f"{max(found, 0)} whole periods after {t_start:g} s, need {periods}")
    return 100 * edges.duty_cycle(t, v, level, t_start)


def skew_ps(t, p, n, level, t_start):
    """Worst mean edge offset of p against n in ps, positive when p is late.

    Pairs every rise of p with the fall of n nearest it and every fall of p with the
    nearest rise of n, and returns the mean offset of the pair kind with the larger magnitude.
    """
    p_rises = edges.crossings(t, p, level, "rise")
    p_falls = edges.crossings(t, p, level, "fall")
    n_rises = edges.crossings(t, n, level, "rise")
    n_falls = edges.crossings(t, n, level, "fall")
    p_rises = p_rises[p_rises >= t_start]
    p_falls = p_falls[p_falls >= t_start]
    if p_rises.size < 3 or p_falls.size < 3:
        raise ValueError(f"{p_rises.size} rises and {p_falls.size} falls after {t_start:g} s, need 3 of each")
    period = (p_rises[-1] - p_rises[0]) / (p_rises.size - 1)

    # Drop edges of p whose partner may lie past the end of the wave
    end = np.asarray(t, dtype=float)[-1] - period / 4
    p_rises = p_rises[p_rises <= end]
    p_falls = p_falls[p_falls <= end]

    # Pair each edge of p with the opposite edge of n nearest it
    means = []
    for own, other, kind in ((p_rises, n_falls, "rise"), (p_falls, n_rises, "fall")):
        if other.size == 0:
            raise ValueError(f"no opposite edge of n for the {kind} of p")
        nearest = other[np.argmin(np.abs(own[:, None] - other[None, :]), axis=1)]
        offsets = own - nearest
        if np.any(np.abs(offsets) > period / 4):
            worst = offsets[np.argmax(np.abs(offsets))]
            raise ValueError(f"p {kind} {worst * 1e12:.1f} ps from the nearest opposite edge of n, "
                             f"over a quarter period: not a complementary pair")
        means.append(float(np.mean(offsets)))
    return 1e12 * max(means, key=abs)


def start_edges(t, en, p, n, en_level, rail):
    """Times of the enable's first rise and, after it, of p's first rise and n's first fall, in s.

    p and n are judged against half of `rail` at each time point, so a number or a waveform. The stop
    state must be p low and n high when the enable crosses en_level, as the held stage-0 nodes give.
    """
    t = np.asarray(t, dtype=float)
    rail = np.broadcast_to(np.asarray(rail, dtype=float), t.shape)
    enabled = edges.crossings(t, en, en_level, "rise")
    if enabled.size == 0:
        raise ValueError(f"the enable never rises through {en_level:g} V")
    start = float(enabled[0])

    # Check the stop state at the enable's crossing
    half = float(np.interp(start, t, rail)) / 2
    p_start = float(np.interp(start, t, p))
    n_start = float(np.interp(start, t, n))
    if not (p_start < half < n_start):
        raise ValueError(f"p at {p_start:.3f} V and n at {n_start:.3f} V when the enable rises, "
                         f"expected p low and n high about {half:.3f} V")
    p_rise = edges.first_crossing(t, p, rail / 2, "rise", start)
    n_fall = edges.first_crossing(t, n, rail / 2, "fall", start)
    return start, p_rise, n_fall


def first_edge_ps(start):
    """Enable to p's first rise in ps, from the times that start_edges returns."""
    enabled, p_rise, _ = start
    return 1e12 * (p_rise - enabled)


def start_skew_ps(start):
    """p's first rise less n's first fall in ps, positive when p is late."""
    _, p_rise, n_fall = start
    return 1e12 * (p_rise - n_fall)


def _checked(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("need at least one value")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value")
    return values


def worst_magnitude(values):
    """The value of largest magnitude, with its sign; the first of a tie."""
    values = _checked(values)
    return float(values[np.argmax(np.abs(values))])


def worst_from(values, centre):
    """The value farthest from centre on either side, as it stands; the first of a tie."""
    values = _checked(values)
    return float(values[np.argmax(np.abs(values - centre))])
