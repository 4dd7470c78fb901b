"""Model parameters from the block testbenches"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import limiter, squarer
from .buffer import knee_for
from .signals import HARMONICS, phasors, thermal_voltage, waveform

SOURCE_EMF = 0.2


class BlockError(Exception):
    """A block testbench gave no result, or one that can't be used."""


def number(results, name, deck):
    if name not in results:
        raise BlockError(f"{deck}: the testbench printed no {name}")
    value = results[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise BlockError(f"{deck}: {name} = {value!r} is not a finite number")
    return value


def complex_figure(results, name, deck):
    return complex(number(results, f"{name}_re", deck), number(results, f"{name}_im", deck))


def harmonic_figures(results, name, deck, harmonics=HARMONICS):
    return {harmonic: complex_figure(results, f"{name}{harmonic}", deck) for harmonic in harmonics}


def nonzero(value, what, deck):
    if abs(value) < 1e-12:
        raise BlockError(f"{deck}: {what} is zero, so the model can't be referred to it")
    return value


@dataclass
class Corner:
    """Parameters that hold for every tone at one corner."""
    temp: float
    vt: float
    limiter_offset: float
    rf_offset: float
    degeneration: float
    sigma_limiter: float
    sigma_rf: float
    sigma_quad: float
    units: dict = field(default_factory=dict)


@dataclass
class Tone:
    """Parameters at one input tone."""
    fin: float
    base_p: complex
    base_n: complex
    base_2f: complex
    transfer_lo: dict
    transfer_rf: dict
    transfer_limiter: dict
    common_admittance: complex
    conversion: dict
    buffer_gain: dict
    buffer_correction: complex
    buffer_amplitude: float
    buffer_knee: float


def sigma_at(current, mismatch, deck="unit_mismatch"):
    """Vbe sigma of one unit instance at a unit current, interpolated in log current."""
    stages = range(1, 1 + sum(name.startswith("unit_current_") for name in mismatch))
    if len(stages) < 2:
        raise BlockError(f"{deck}: fewer than two unit currents were printed")
    currents = np.array([number(mismatch, f"unit_current_{k}", deck) for k in stages])
    sigmas = np.array([number(mismatch, f"sigma_vbe_mv_{k}", deck) for k in stages]) / 1e3
    if current <= 0:
        raise BlockError(f"{deck}: unit current {current:g} A is not positive")
    return float(np.interp(np.log(current), np.log(currents), sigmas))


def corner_parameters(temp, offsets, mismatch, units):
    """Systematic offsets, the lower pair's degeneration and the offset sigmas at one corner.
    units holds the unit instances a side of the limiter pair ('limiter'), the lower pair ('lower')
    and each quad device ('quad'), counted in the netlist."""
    vt = thermal_voltage(temp)
    for name in ("limiter", "lower", "quad"):
        if units.get(name, 0) < 1:
            raise BlockError(f"netlist: no unit of the {name} was found")

    # Systematic offsets from the current splits
    # The cascodes and the quad devices are equal, so their emitters read the split as -Vt ln(Ip/In).
    limiter_offset = -number(offsets, "cascode_mv", "offsets") / 1e3
    lower_split = np.tanh(-number(offsets, "qe_mv", "offsets") / 1e3 / (2 * vt))
    degeneration = 2 * number(offsets, "degeneration_v", "offsets")
    if degeneration <= 0:
        raise BlockError(f"offsets: degeneration_v = {degeneration / 2:g} V is not positive")
    rf_offset = float(squarer.lower_pair_voltage(lower_split, degeneration, vt))

    # Offset sigmas from the unit instances
    # The limiter's unit current is taken from its whole supply current, a few percent high.
    limiter_unit = number(offsets, "lim_supply_ma", "offsets") / 1e3 / 2 / units["limiter"]
    lower_unit = number(offsets, "degeneration_v", "offsets") / nonzero(number(mismatch, "rdeg_ohm", "unit_mismatch"),
                                                                        "rdeg_ohm", "unit_mismatch")
    quad_unit = lower_unit * units["lower"] / 2 / units["quad"]
    resistor = number(offsets, "degeneration_v", "offsets") * number(mismatch, "sigma_rdeg_pct", "unit_mismatch") / 100
    sigma_limiter = sigma_at(limiter_unit, mismatch) * math.sqrt(2 / units["limiter"])
    sigma_rf = math.hypot(sigma_at(lower_unit, mismatch), resistor) * math.sqrt(2 / units["lower"])
    sigma_quad = sigma_at(quad_unit, mismatch) * math.sqrt(2 / units["quad"])
    return Corner(temp, vt, limiter_offset, rf_offset, degeneration, sigma_limiter, sigma_rf, sigma_quad,
                  dict(units, limiter_ma=limiter_unit * 1e3, lower_ma=lower_unit * 1e3, quad_ma=quad_unit * 1e3))


def run_figure(results, name, run):
    return complex(number(results, f"{name}_re_{run}", "limiter_cm"), number(results, f"{name}_im_{run}", "limiter_cm"))


def common_admittance(cm, transfer_two, corner):
    """Tail admittance y of the limiter from two runs, balanced and with common mode at f.
    The differential 2f that the common mode adds at the limiter output is linear in y and its
    conjugate, so y follows from one complex equation in its real and imaginary parts."""
    def second_harmonic(run, admittance):
        differential = waveform({1: run_figure(cm, "base_d1", run)})
        common = run_figure(cm, "base_c1", run)
        current = limiter.pair_current(differential, common, corner.limiter_offset, admittance, corner.vt)
        return transfer_two * phasors(current)[2]

    nonzero(run_figure(cm, "base_c1", "cm"), "the common mode of the second run", "limiter_cm")
    measured = run_figure(cm, "lim_d2", "cm") - run_figure(cm, "lim_d2", "bal")
    base = second_harmonic("cm", 0) - second_harmonic("bal", 0)
    real_part = second_harmonic("cm", 1) - second_harmonic("cm", 0)
    imaginary_part = second_harmonic("cm", 1j) - second_harmonic("cm", 0)
    matrix = np.array([[real_part.real, imaginary_part.real], [real_part.imag, imaginary_part.imag]])
    target = measured - base
    solution = np.linalg.solve(matrix, [target.real, target.imag])
    return complex(solution[0], solution[1])


def tone_parameters(fin, front, core, cm, poles, corner):
    """Transfers, conversion and leak terms at one tone from its four testbenches."""
    # Balun at the limiter's bases, per deck source
    base_p = complex_figure(front, "base_p1", "front")
    base_n = complex_figure(front, "base_n1", "front")
    base_2f = complex_figure(front, "base_d2", "front")

    # Limiter transfers from the pair's current to each port
    # The core testbench drives the limiter balanced, so its pair current has no even harmonic and the
    # 2f transfers scale the fundamental's by the output poles.
    drive = waveform(harmonic_figures(core, "base_d", "core"))
    current = phasors(limiter.pair_share(drive, corner.limiter_offset, corner.vt))
    lo, rf, out = (harmonic_figures(core, name, "core") for name in ("lo_d", "rf_d", "lim_d"))
    zlim, zlo, zrf = (harmonic_figures(poles, name, "poles") for name in ("zlim", "zlo", "zrf"))
    amplitude = out[1] / nonzero(current[1], "the limiter's pair current at f", "core") / nonzero(zlim[1], "zlim1", "poles")
    transfer_lo = {1: lo[1] / current[1], 2: amplitude * zlo[2],
                   3: lo[3] / nonzero(current[3], "the limiter's pair current at 3f", "core")}
    transfer_rf = {1: rf[1] / current[1], 2: amplitude * zrf[2], 3: rf[3] / current[3]}
    transfer_limiter = {1: out[1] / current[1], 2: amplitude * zlim[2], 3: out[3] / current[3]}

    # Squarer conversion, referred to the model's multiplier at the ports that the core testbench saw
    ports = {name: waveform(values) for name, values in (("lo", lo), ("rf", rf))}
    product = phasors(squarer.output_current(ports["lo"], ports["rf"], corner.rf_offset, (0.0, 0.0),
                                             corner.degeneration, corner.vt))
    squarer_out = harmonic_figures(core, "sq_d", "core")
    zsq, zbuf = (harmonic_figures(poles, name, "poles") for name in ("zsq", "zbuf"))
    conversion_2f = squarer_out[2] / nonzero(product[2], "the multiplier's 2f", "core")
    conversion = {harmonic: conversion_2f * zsq[harmonic] / nonzero(zsq[2], "zsq2", "poles") for harmonic in HARMONICS}

    # Buffer gain by harmonic, and its compression of 2f in the core testbench
    buffer_gain = {harmonic: zbuf[harmonic] / nonzero(zsq[harmonic], f"zsq{harmonic}", "poles") for harmonic in HARMONICS}
    buffer_out = harmonic_figures(core, "buf_d", "core")
    correction = buffer_out[2] / nonzero(squarer_out[2], "the squarer's 2f", "core") / buffer_gain[2]
    buffer_amplitude = abs(squarer_out[2])
    knee = knee_for(abs(correction), buffer_amplitude)

    transfer_two = transfer_limiter[2]
    admittance = common_admittance(cm, transfer_two, corner)
    return Tone(fin, base_p, base_n, base_2f, transfer_lo, transfer_rf, transfer_limiter, admittance,
                conversion, buffer_gain, correction, buffer_amplitude, knee)
