"""First-order settling of the bias and held nodes, and the tone's gain error that follows."""

import numpy as np

from schwake.model.twoport import ModelError


def fit_decay(time, error, start, low, high):
    """Amplitude at start and time constant of error = amplitude exp(-(t - start) / tau).

    Only samples after start whose size lies between low and high are fitted, on a log scale.
    """
    time = np.asarray(time, float)
    error = np.asarray(error, float)
    size = np.abs(error)
    chosen = (time > start) & (size >= low) & (size <= high)
    if np.count_nonzero(chosen) < 3:
        raise ModelError(f"fewer than three samples between {low:g} and {high:g} to fit a decay")
    slope, offset = np.polyfit(time[chosen] - start, np.log(size[chosen]), 1)
    if slope >= 0:
        raise ModelError("the fitted error does not decay")
    sign = np.sign(np.median(error[chosen]))
    return sign * np.exp(offset), -1 / slope


def decay(time, start, amplitude, tau):
    """amplitude exp(-(t - start) / tau) after start, and the amplitude itself before it."""
    elapsed = np.maximum(np.asarray(time, float) - start, 0.0)
    return amplitude * np.exp(-elapsed / tau)


def settle_time(time, error, tolerance):
    """First time after which |error| stays within the tolerance."""
    time = np.asarray(time, float)
    outside = np.flatnonzero(np.abs(np.asarray(error, float)) > tolerance)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        raise ModelError(f"the error is still over {tolerance:g} at the end of the time span")
    return float(time[outside[-1] + 1])
