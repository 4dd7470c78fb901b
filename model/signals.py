"""Periodic signals by harmonic"""

import numpy as np

SAMPLES = 256
HARMONICS = (1, 2, 3)


def phase_grid(samples=SAMPLES):
    """Phase of the fundamental over one period."""
    return 2 * np.pi * np.arange(samples) / samples


def waveform(phasors, samples=SAMPLES):
    """Sum of Re[V_k exp(j k theta)] over the harmonics k given; each V_k may be an array of draws."""
    theta = phase_grid(samples)
    total = 0.0
    for harmonic, value in phasors.items():
        value = np.asarray(value, dtype=complex)[..., np.newaxis]
        total = total + np.real(value * np.exp(1j * harmonic * theta))
    return np.broadcast_to(total, np.broadcast(total, theta).shape).copy()


def phasor(wave, harmonic):
    """Complex amplitude V_k of harmonic k in a waveform sampled over one period (last axis)."""
    samples = wave.shape[-1]
    if not 0 < harmonic < samples // 2:
        raise ValueError(f"harmonic {harmonic} can't be resolved from {samples} samples")
    return 2 * np.fft.rfft(wave, axis=-1)[..., harmonic] / samples


def phasors(wave, harmonics=HARMONICS):
    return {harmonic: phasor(wave, harmonic) for harmonic in harmonics}


def dbm(amplitude, load_ohm=100.0):
    """Power of a sine of this peak amplitude in the load, in dBm."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / 2 / load_ohm / 1e-3)


def db(ratio):
    return 20 * np.log10(np.abs(ratio))


def thermal_voltage(celsius):
    """kT/q at a temperature in degrees Celsius."""
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19
