"""Tones and third-order coefficients of two-tone transients."""

import numpy as np

from schwake.measure.common import MeasureError


def check_whole_periods(start, stop, frequency):
    """A window must hold whole periods of the frequency, so that each tone falls in one bin."""
    span = stop - start
    periods = span * frequency
    if span <= 0 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window of {span:g} s is not a whole number of {1 / frequency:g} s periods")


def window(path, time, start, stop, least):
    """The samples in [start, stop), from a record that rises across it, at least `least` of them."""
    step = np.diff(time)
    if np.any(step <= 0) or time[0] > start or time[-1] < stop - step.max():
        raise MeasureError(f"{path}: time does not rise evenly across the window")
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"{path}: too few samples in the window")
    return inside


def tone(time, signal, frequency):
    """Complex amplitude of one tone over a window of whole periods."""
    time = np.asarray(time, float)
    return 2 * np.mean(np.asarray(signal, float) * np.exp(-2j * np.pi * frequency * time))


def coefficients(amplitude, fundamental, product):
    """a1 and a3 of y = a1 x + a3 x^3 from two equal tones of the given amplitude.

    Each output tone is a1 A (plus 9/4 a3 A^3, neglected when weak) and each third-order product
    at 2 f1 - f2 or 2 f2 - f1 is 3/4 a3 A^3.
    """
    if amplitude <= 0 or fundamental <= 0 or product <= 0:
        raise MeasureError("two-tone amplitudes must be positive")
    if product < 1e-7 * fundamental:
        raise MeasureError("no third-order product above the numerical floor")
    a1 = fundamental / amplitude
    a3 = 4 * product / (3 * amplitude ** 3)
    return a1, a3


def intercept(a1, a3):
    """Input amplitude at which the extrapolated product meets the fundamental."""
    return np.sqrt(4 * abs(a1) / (3 * abs(a3)))


def available_dbm(amplitude, resistance=50.0):
    """Power that a source of this EMF amplitude gives a matched load."""
    return 10 * np.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def emf_amplitude(power_dbm, resistance=50.0):
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))
