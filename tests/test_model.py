"""Error model on cases with known answers"""

import math

import numpy as np
import pytest

from model import blocks, buffer, doubler, limiter, mismatch, squarer
from model.bench import largest_difference
from model.parameters import BlockError, Corner, complex_figure, number, tone_parameters
from model.signals import phasor, phasors, waveform

# A quad this fast switches as sign(v) and a lower pair this degenerated is linear, y = v / degeneration.
IDEAL_VT = 1e-7
DEGENERATION = 1.0


def ideal_product(rf_amplitude, rf_offset, quad_offsets=(0.0, 0.0)):
    lo = waveform({1: 0.3})
    rf = waveform({1: -1j * rf_amplitude})
    return phasors(squarer.output_current(lo, rf, rf_offset, quad_offsets, DEGENERATION, IDEAL_VT))


def test_phasor_of_known_waveform():
    print("a cosine and a sine at 2f come back as their phasors")
    wave = waveform({1: 0.5, 2: 0.25j})
    assert phasor(wave, 1) == pytest.approx(0.5, abs=1e-12)
    assert phasor(wave, 2) == pytest.approx(0.25j, abs=1e-12)


def test_ideal_multiplier_with_offset():
    print("ideal multiplier: sin times sign(cos) gives 8/(3 pi) at 2f, the offset 4/pi at f")
    product = ideal_product(0.3, 0.003)
    assert abs(product[2]) == pytest.approx(0.3 * 8 / (3 * math.pi), rel=2e-3)
    assert product[1] == pytest.approx(0.003 * 4 / math.pi, rel=2e-3)
    assert 20 * math.log10(abs(product[2] / product[1])) == pytest.approx(20 * math.log10(2 * 0.3 / (3 * 0.003)), abs=0.02)


def test_offset_sign_follows_the_fundamental():
    print("a swapped offset swaps the phase of the leak, not its size")
    positive, negative = ideal_product(0.3, 0.003), ideal_product(0.3, -0.003)
    assert positive[1].real > 0 > negative[1].real
    assert abs(positive[1]) == pytest.approx(abs(negative[1]), rel=1e-6)


def test_leak_scales_with_offset():
    print("twice the offset leaks twice the fundamental")
    assert abs(ideal_product(0.3, 0.006)[1]) == pytest.approx(2 * abs(ideal_product(0.3, 0.003)[1]), rel=2e-3)


def test_quad_offsets_leak_when_equal_and_cancel_when_opposite():
    print("equal quad offsets act as an LO port offset and leak; opposite ones cancel at f")
    same = ideal_product(0.3, 0.0, (0.002, 0.002))
    opposite = ideal_product(0.3, 0.0, (0.002, -0.002))
    assert abs(opposite[1]) < 1e-6 * abs(same[1])
    assert abs(same[1]) > 1e-3 * abs(same[2])


def test_lower_pair_inverse():
    print("the lower pair's share inverts its voltage law")
    share = np.linspace(-0.95, 0.95, 21)
    voltage = squarer.lower_pair_voltage(share, 0.4, 0.0257)
    assert squarer.lower_pair_share(voltage, 0.0, 0.4, 0.0257) == pytest.approx(share, abs=1e-9)


def test_limiter_offset_sign():
    print("a positive limiter offset steers the p side at zero input")
    assert limiter.pair_share(np.zeros(8), 0.01, 0.0257)[0] > 0


def test_buffer_knee():
    print("the knee found compresses the amplitude to the ratio asked")
    knee = buffer.knee_for(0.85, 0.5)
    assert buffer.describing_gain(0.5, knee)[0] == pytest.approx(0.85, abs=1e-6)
    assert buffer.knee_for(1.02, 0.5) == math.inf


def test_largest_difference_both_orders():
    print("the largest difference is found whichever tone and sign holds it")
    assert largest_difference([1.0, 2.0, -0.5], [0.5, 2.0, 0.5]) == pytest.approx(1.0)
    assert largest_difference([-0.5, 2.0, 1.0], [0.5, 2.0, 0.5]) == pytest.approx(1.0)
    with pytest.raises(BlockError):
        largest_difference([1.0], [])


def test_population_quantile_both_orders():
    print("the share met is read from sorted values whatever their order")
    values = np.arange(1000.0)
    assert mismatch.met_by(values) == pytest.approx(mismatch.met_by(values[::-1]))
    assert mismatch.met_by(values) == pytest.approx(9.99, abs=0.01)


def test_missing_and_garbled_figures_fail():
    print("a missing, garbled or errored block result fails")
    with pytest.raises(BlockError):
        number({}, "qe_mv", "offsets")
    with pytest.raises(BlockError):
        number({"qe_mv": float("nan")}, "qe_mv", "offsets")
    with pytest.raises(BlockError):
        complex_figure({"base_p1_re": 0.1}, "base_p1", "front")
    with pytest.raises(BlockError):
        blocks.read_figures("qe_mv = inf\n", "offsets.log")
    with pytest.raises(BlockError):
        blocks.read_figures("Error: unknown subckt: cedrim_sq\n", "core.log")
    assert blocks.read_figures("qe_mv = 1.5e-2\nnoise = 3 V\n", "offsets.log") == {"qe_mv": 0.015}


def test_tone_parameters_need_every_block():
    print("a tone without its core testbench can't be modelled")
    corner = Corner(27.0, 0.0257, 0.0, 0.0, 0.4, 1e-3, 1e-3, 1e-3)
    with pytest.raises(BlockError):
        tone_parameters(17e9, {"base_p1_re": 0.1}, {}, {}, {}, corner)


def test_deck_preparation(tmp_path):
    print("a testbench gets the corner header and netlist in place of its kit and leaf cells")
    template = tmp_path / "bench.sp"
    template.write_text("Title\n.include ../blocks/kit_tt.spice\n.include ../../cells/cedrim_sq.spice\n"
                        ".include ../../cells/coil.spice\n.lib cornerHBT.lib hbt_typ\n.param vdd=3.3 fin=17e9\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerHBT.lib hbt_typ\n.lib /kit/cornerDIO.lib dio_tt\n.param vdd=3.465\n")
    text = blocks.prepare(template, header, tmp_path / "cells.spice", {"fin": 21e9})
    lines = text.splitlines()
    assert lines[0] == "Title"
    assert not any("kit_tt" in line or "cedrim_sq" in line or "cornerHBT.lib hbt_typ" == line[-22:] for line in lines[2:])
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert lines.index(".param vdd=3.3 fin=17e9") < lines.index(".param fin=21000000000.0") < lines.index(".end")
    print("the corner's supply comes after the testbench's default, so that it holds")
    assert lines.index(".param vdd=3.3 fin=17e9") < lines.index(".param vdd=3.465") < lines.index(".end")
    mismatched = blocks.prepare(template, header, None, {}, mismatch=True)
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in mismatched
    assert ".lib /kit/cornerDIO.lib dio_tt" in mismatched
    with pytest.raises(BlockError):
        (tmp_path / "bad.sp").write_text("\n.end\n")
        blocks.prepare(tmp_path / "bad.sp", header, None, {})
