"""Reference sidebands"""

import numpy as np

SAMPLES_PER_PERIOD = 64


def _peak(spectrum, frequency, bin_width):
    center = int(round(frequency / bin_width))
    if center < 1 or center + 1 >= spectrum.size:
        raise ValueError(f"{frequency:g} Hz is outside the spectrum")
    return spectrum[center - 1:center + 2].max()


def sideband_dbc(t, v, f_carrier, f_offset, t0, cycles, f_ref):
    """Larger of the sidebands at f_carrier +/- f_offset, in dB below the carrier.

    The record runs over [t0, t0 + cycles / f_ref], a whole number of
    reference cycles.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"time and value must be 1-D of one length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")
    if not (f_ref > 0 and f_carrier > 0 and f_offset > 0):
        raise ValueError("frequencies must be positive")
    span = cycles / f_ref
    t1 = t0 + span
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"record [{t0:g}, {t1:g}] is outside the waveform [{t[0]:g}, {t[-1]:g}]")
    bin_width = 1.0 / span
    if f_offset < 3 * bin_width:
        raise ValueError(f"offset {f_offset:g} Hz is within the window's main lobe, record more cycles")
    if f_offset >= f_carrier:
        raise ValueError("offset must be below the carrier")

    # Resample by averaging over each sample interval rather than point
    # sampling, because a square wave's harmonics would otherwise alias onto
    # the sidebands.
    count = int(np.ceil(SAMPLES_PER_PERIOD * (f_carrier + f_offset) * span))
    grid = np.linspace(t0, t1, count + 1)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    samples = np.diff(np.interp(grid, t, integral)) / np.diff(grid)

    # Window and transform
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(count)))

    carrier = _peak(spectrum, f_carrier, bin_width)
    upper = _peak(spectrum, f_carrier + f_offset, bin_width)
    lower = _peak(spectrum, f_carrier - f_offset, bin_width)
    if carrier <= 0:
        raise ValueError("no carrier in the record")
    return 20 * np.log10(max(upper, lower, np.finfo(float).tiny) / carrier)
