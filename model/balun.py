"""Balun at the limiter's bases"""

from .signals import waveform


def base_differential(base_p, base_n, base_2f, drive):
    """Differential signal at the limiter's bases for a source EMF of drive times the deck's.
    The fundamental scales with the drive and the second harmonic (C2 term) with its square."""
    return waveform({1: (base_p - base_n) * drive, 2: base_2f * drive ** 2})


def base_common(base_p, base_n, drive):
    """Common mode at f on the limiter's bases, as a phasor (S2 term)."""
    return (base_p + base_n) / 2 * drive
