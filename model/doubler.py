"""Doubler from the source to the load"""

from dataclasses import dataclass

import numpy as np

from . import balun, limiter, squarer
from .buffer import describing_gain
from .parameters import SOURCE_EMF
from .signals import HARMONICS, db, dbm, phasors, waveform


@dataclass
class Offsets:
    """Input-referred offsets of one sample, in volts; each may be an array of draws."""
    limiter: object = 0.0
    rf: object = 0.0
    quad_first: object = 0.0
    quad_second: object = 0.0


def nominal(corner):
    return Offsets(limiter=corner.limiter_offset, rf=corner.rf_offset)


def drive_ratio(pin_dbm):
    """Source EMF for an available power from 50 ohm, over the testbenches' -10 dBm."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10)) / SOURCE_EMF


def port_waveforms(tone, corner, pin_dbm, offsets):
    """LO and RF port waveforms over one period, driven by the limiter with the balun's imbalance and 2f."""
    drive = drive_ratio(pin_dbm)
    differential = balun.base_differential(tone.base_p, tone.base_n, tone.base_2f, drive)
    common = balun.base_common(tone.base_p, tone.base_n, drive)
    current = limiter.pair_current(differential, common, offsets.limiter, tone.common_admittance, corner.vt)
    return limiter.port_signals(current, tone.transfer_lo), limiter.port_signals(current, tone.transfer_rf)


def output(tone, corner, pin_dbm, offsets):
    """Phasors at the doubler's output at f, 2f and 3f."""
    # Squarer ports and product
    lo, rf = port_waveforms(tone, corner, pin_dbm, offsets)
    product = squarer.output_current(lo, rf, offsets.rf, (offsets.quad_first, offsets.quad_second),
                                     corner.degeneration, corner.vt)
    squarer_out = {harmonic: tone.conversion[harmonic] * value for harmonic, value in phasors(product).items()}

    # Buffer: 2f compresses, f and 3f pass at small-signal gain
    compression = (describing_gain(np.abs(squarer_out[2]), tone.buffer_knee)
                   / describing_gain(tone.buffer_amplitude, tone.buffer_knee))
    out = {harmonic: tone.buffer_gain[harmonic] * squarer_out[harmonic] for harmonic in HARMONICS}
    out[2] = out[2] * tone.buffer_correction * compression.reshape(np.shape(out[2]))
    return out


def figures(out):
    """2f power into 100 ohm and the suppression of f and 3f below 2f."""
    return {"p2f_dbm": dbm(out[2]), "hd1_dbc": db(out[2] / out[1]), "hd3_dbc": db(out[2] / out[3])}
