"""Mismatch population"""

import numpy as np

from .doubler import Offsets, figures, output

DRAWS = 10_000
SEED = 1


def draw(corner, count=DRAWS, seed=SEED):
    """Input-referred offsets of count samples around the corner's systematic ones."""
    generator = np.random.default_rng(seed)
    return Offsets(limiter=corner.limiter_offset + corner.sigma_limiter * generator.standard_normal(count),
                   rf=corner.rf_offset + corner.sigma_rf * generator.standard_normal(count),
                   quad_first=corner.sigma_quad * generator.standard_normal(count),
                   quad_second=corner.sigma_quad * generator.standard_normal(count))


def suppression(tone, corner, pin_dbm, offsets):
    """Fundamental suppression of every sample, in dBc."""
    return np.atleast_1d(figures(output(tone, corner, pin_dbm, offsets))["hd1_dbc"])


def met_by(values, share=0.99):
    """The suppression that this share of the samples meets or beats."""
    return float(np.quantile(values, 1 - share))
