"""Limiting cascode"""

import numpy as np

from .signals import phasors, waveform


def pair_share(differential, offset, vt):
    """Share of the tail that the undegenerated pair steers, (Ip - In)/(Ip + In)."""
    return np.tanh((differential + np.asarray(offset)[..., np.newaxis]) / (2 * vt))


def tail_modulation(common, admittance):
    """Tail current over its mean with common mode at f on the inputs: 1 + Re[y Vcm exp(j theta)]."""
    return 1 + waveform({1: admittance * common})


def pair_current(differential, common, offset, admittance, vt):
    """Differential output current of the pair over the tail current."""
    return pair_share(differential, offset, vt) * tail_modulation(common, admittance)


def port_signals(current, transfer):
    """Voltage at a squarer port, harmonic by harmonic: V_k = T_k I_k. The coupling removes DC."""
    return waveform({harmonic: transfer[harmonic] * value for harmonic, value in phasors(current).items()})
