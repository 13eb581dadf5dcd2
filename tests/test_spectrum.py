# ============================================================================
# test_spectrum.py    spectrum and linearity on known code records
# ============================================================================

import numpy as np
import pytest

from analysis.linearity import LinearityError, from_histogram, from_transitions
from analysis.spectrum import (SpectrumError, aliased_bin, read_code_list, sine_figures,
                               write_code_list)

POINTS = 8192
CYCLES = 4095


def quantize(levels, transitions=None):
    """Codes of an 8-bit quantizer, ideal unless transitions 1 to 255 are given."""
    if transitions is None:
        transitions = np.arange(1, 256, dtype=float)
    return np.searchsorted(transitions, levels, side="right")


def sine(points=POINTS, cycles=CYCLES, amplitude=127.5, harmonic=0.0):
    phase = 2 * np.pi * cycles * np.arange(points) / points
    return 128 + amplitude * np.sin(phase) + harmonic * np.sin(3 * phase)


def reverse_bits(code):
    return int(f"{code:08b}"[::-1], 2)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_ideal_quantizer():
    figures = sine_figures(quantize(sine()), CYCLES)
    assert abs(figures.sndr_db - 49.92) < 0.1
    assert abs(figures.enob - 8) < 0.02


def test_half_amplitude_loses_six_db():
    figures = sine_figures(quantize(sine(amplitude=63.75)), CYCLES)
    assert abs(figures.sndr_db - (49.92 - 6.02)) < 0.2


def test_third_harmonic():
    """A third harmonic 40 dB down sets the SFDR in its folded bin."""
    codes = quantize(sine(amplitude=126.0, harmonic=1.26))
    figures = sine_figures(codes, CYCLES)
    assert abs(figures.sfdr_db - 40) < 0.3
    assert figures.spur_bin == aliased_bin(3, CYCLES, POINTS)
    assert figures.sndr_db < figures.sfdr_db


def test_reversed_bits_fail_the_row():
    codes = [reverse_bits(code) for code in quantize(sine())]
    assert sine_figures(codes, CYCLES).sndr_db < 20


def test_record_that_is_not_coherent():
    with pytest.raises(SpectrumError):
        sine_figures(quantize(sine(cycles=4096)), 4096)


def test_code_out_of_range():
    codes = quantize(sine())
    codes[7] = 256
    with pytest.raises(SpectrumError):
        sine_figures(codes, CYCLES)


# ----------------------------------------------------------------------------
# Capture files
# ----------------------------------------------------------------------------

def test_capture_round_trip(tmp_path):
    codes = quantize(sine())
    path = tmp_path / "codes.txt"
    write_code_list(path, codes, header="ideal quantizer\n4095 cycles")
    assert np.array_equal(read_code_list(path), codes)


def test_missing_capture(tmp_path):
    with pytest.raises(SpectrumError):
        read_code_list(tmp_path / "none.txt")


def test_cut_capture(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12\n200\n13")
    with pytest.raises(SpectrumError):
        read_code_list(path)


@pytest.mark.parametrize("line", ["1.5", "-3", "0x1f", "256", "12 13", "nan"])
def test_garbled_capture(tmp_path, line):
    path = tmp_path / "codes.txt"
    path.write_text(f"12\n{line}\n13\n")
    with pytest.raises(SpectrumError):
        read_code_list(path)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.5, -0.3])
def test_moved_transition(shift):
    transitions = np.arange(1, 256, dtype=float)
    transitions[99] += shift
    linearity = from_transitions(transitions)
    assert linearity.inl[99] == pytest.approx(shift)
    assert linearity.dnl[98] == pytest.approx(shift)
    assert linearity.dnl[99] == pytest.approx(-shift)
    assert linearity.inl_lsb == pytest.approx(abs(shift))
    assert linearity.dnl_lsb == pytest.approx(abs(shift))


def test_gain_and_offset_do_not_count():
    transitions = 0.3 + 1.7 * np.arange(1, 256)
    linearity = from_transitions(transitions)
    assert linearity.inl_lsb < 1e-9 and linearity.dnl_lsb < 1e-9


def test_ramp_histogram():
    transitions = np.arange(1, 256, dtype=float)
    transitions[99] += 0.5
    ramp = np.linspace(0.5, 255.5, 256 * 400, endpoint=False)
    linearity = from_histogram(quantize(ramp, transitions), stimulus="ramp")
    assert abs(linearity.inl[99] - 0.5) < 0.02
    assert linearity.inl_lsb < 0.52


def test_sine_histogram():
    """A sine overdriven past both ends, 65536 points, one wide code."""
    transitions = np.arange(1, 256, dtype=float)
    transitions[99] -= 0.5
    codes = quantize(sine(points=65536, cycles=4093, amplitude=130), transitions)
    linearity = from_histogram(codes, stimulus="sine")
    assert abs(linearity.inl[99] + 0.5) < 0.05
    assert abs(linearity.dnl[98] + 0.5) < 0.05
    ideal = from_histogram(quantize(sine(points=65536, cycles=4093, amplitude=130)))
    assert ideal.inl_lsb < 0.05


def test_missing_code():
    transitions = np.arange(1, 256, dtype=float)
    transitions[99] = transitions[100]
    ramp = np.linspace(0.5, 255.5, 256 * 40, endpoint=False)
    with pytest.raises(LinearityError):
        from_histogram(quantize(ramp, transitions), stimulus="ramp")


def test_transitions_out_of_order():
    transitions = np.arange(1, 256, dtype=float)
    transitions[[40, 41]] = transitions[[41, 40]]
    with pytest.raises(LinearityError):
        from_transitions(transitions)
