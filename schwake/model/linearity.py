"""Third-order intercept of stages in cascade."""

import numpy as np

from schwake.model.twoport import ModelError


def cascade_intercept(intercepts, gains):
    """Input intercept of stages in a row: 1/A^2 = sum over k of (g1 ... g(k-1))^2 / Ak^2."""
    if len(intercepts) != len(gains):
        raise ModelError("one gain for each stage's intercept")
    total, gain = 0.0, 1.0
    for amplitude, stage_gain in zip(intercepts, gains):
        total += gain ** 2 / amplitude ** 2
        gain *= abs(stage_gain)
    return 1 / np.sqrt(total)
