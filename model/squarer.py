"""Gilbert squarer as a multiplier"""

import numpy as np
from scipy import optimize


def quad_switching(lo, offset, vt):
    """Switching function of one quad pair, its collector current difference over its emitter current."""
    return np.tanh((lo + np.asarray(offset)[..., np.newaxis]) / (2 * vt))


def lower_pair_voltage(share, degeneration, vt):
    """Input voltage that steers a share y of the tail: 2 Vt atanh(y) + y I R, with I R the degeneration."""
    return 2 * vt * np.arctanh(share) + share * degeneration


def lower_pair_share(rf, offset, degeneration, vt):
    """Share of the tail that the degenerated lower pair steers, the inverse of lower_pair_voltage.
    It is solved for z = atanh(y), in which the equation is monotonic and has no bound."""
    voltage = rf + np.asarray(offset)[..., np.newaxis]
    start = voltage / (2 * vt + degeneration)
    z = optimize.newton(lambda z: 2 * vt * z + degeneration * np.tanh(z) - voltage, start,
                        fprime=lambda z: 2 * vt + degeneration / np.cosh(z) ** 2, tol=1e-12, maxiter=100)
    return np.tanh(z)


def output_current(lo, rf, rf_offset, quad_offsets, degeneration, vt):
    """Differential output current over the tail current.
    The lower pair splits the tail as (1 + y)/2 and (1 - y)/2, quad pair 1 steers the first with s1 and
    quad pair 2 the second with s2, so the output is y (s1 + s2)/2 + (s1 - s2)/2."""
    share = lower_pair_share(rf, rf_offset, degeneration, vt)
    first = quad_switching(lo, quad_offsets[0], vt)
    second = quad_switching(lo, quad_offsets[1], vt)
    return share * (first + second) / 2 + (first - second) / 2
