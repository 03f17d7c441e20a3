"""Bench plots"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def plot_tuning(freqs, vpoints, path, title):
    """Frequency against vctrl, one line per band."""
    freqs = np.asarray(freqs, dtype=float)
    vpoints = np.asarray(vpoints, dtype=float)
    if freqs.ndim != 2 or freqs.shape[1] != vpoints.size:
        raise ValueError(f"frequencies {freqs.shape} do not match {vpoints.size} vctrl points")
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, freqs.shape[0]))
    for band, row in enumerate(freqs):
        axes.plot(vpoints, row / 1e9, marker=".", color=colours[band], label=str(band))
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_lock(time, vctrl, ref_times, errors, path, title, model_errors=None):
    """vctrl and phase error against time, in two panels, with the model's errors if given."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if time.shape != vctrl.shape or ref_times.shape != errors.shape:
        raise ValueError("time and value arrays differ in length")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time * 1e6, vctrl)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title)
    upper.grid(True, alpha=0.3)
    lower.plot(ref_times * 1e6, errors * 1e9, marker=".", linestyle="-", label="transistors")
    if model_errors is not None:
        model_errors = np.asarray(model_errors, dtype=float)
        if model_errors.shape != errors.shape:
            raise ValueError("model errors differ in length from the measured ones")
        lower.plot(ref_times * 1e6, model_errors * 1e9, linestyle="--", label="model")
        lower.legend()
    lower.set_xlabel("time (us)")
    lower.set_ylabel("phase error (ns)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_difference(time, phase, rail, path, title):
    """Phase error and rail differences between two runs against the time after a step, in two panels."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if not time.shape == phase.shape == rail.shape:
        raise ValueError("time and difference arrays differ in length")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time * 1e6, phase * 1e12, marker=".", linestyle="-")
    upper.set_ylabel("phase error difference (ps)")
    upper.set_title(title)
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e6, rail * 1e6, marker=".", linestyle="-")
    lower.set_xlabel("time after the step (us)")
    lower.set_ylabel("vring difference (uV)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
