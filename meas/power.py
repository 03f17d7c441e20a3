"""Supply power"""

import numpy as np


def average_power(t, current, vdd, t0, t1):
    """Mean power delivered by a supply over [t0, t1].

    vdd is a number or a waveform on the same time points.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if t.ndim != 1 or current.shape != t.shape:
        raise ValueError(f"time and current must be 1-D of one length, got {t.shape} and {current.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not t0 < t1:
        raise ValueError(f"empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] is outside the waveform [{t[0]:g}, {t[-1]:g}]")

    # An ngspice source that feeds the circuit reports negative current, so the
    # sign is flipped to give the power the supply delivers as positive.
    delivered = -voltage * current

    # Integrate over the window with its ends interpolated
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    values = np.concatenate(([np.interp(t0, t, delivered)], delivered[inner], [np.interp(t1, t, delivered)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return energy / (t1 - t0)
