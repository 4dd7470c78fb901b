"""Output buffer and its compression"""

import numpy as np
from scipy import optimize

from .signals import phase_grid


def describing_gain(amplitude, knee):
    """Gain at the fundamental of knee tanh(v/knee) for a sine of this amplitude, over its small-signal gain."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    if np.isinf(knee):
        return np.ones_like(amplitude)
    theta = phase_grid()
    out = knee * np.tanh(amplitude[..., np.newaxis] * np.cos(theta) / knee)
    fundamental = 2 * np.mean(out * np.cos(theta), axis=-1)
    return np.where(amplitude > 0, fundamental / np.where(amplitude > 0, amplitude, 1), 1.0)


def knee_for(compression, amplitude):
    """Knee voltage that compresses a sine of this amplitude to the given gain ratio (below 1)."""
    if not 0 < compression < 1:
        return np.inf
    return optimize.brentq(lambda knee: describing_gain(amplitude, knee)[0] - compression,
                           amplitude * 1e-3, amplitude * 1e3, xtol=amplitude * 1e-9)
