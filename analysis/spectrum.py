# ============================================================================
# spectrum.py    coherent sine spectrum of a code record
# ============================================================================
"""SNDR, SFDR and ENOB of a coherently sampled sine, without a window."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 8


class SpectrumError(ValueError):
    """A code record that is missing, garbled or not coherent."""


@dataclass
class SineFigures:
    sndr_db: float
    sfdr_db: float
    enob: float
    spur_bin: int
    spur_dbc: float


# ----------------------------------------------------------------------------
# Code records
# ----------------------------------------------------------------------------

def check_codes(codes, bits=BITS):
    """The codes as an integer array, every one within 0 to 2**bits - 1."""
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError("no codes")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise SpectrumError("a code that is not a whole number")
        values = values.astype(np.int64)
    if values.min() < 0 or values.max() >= 1 << bits:
        raise SpectrumError(f"a code outside 0 to {(1 << bits) - 1}")
    return values.astype(np.int64)


def read_code_list(path, bits=BITS):
    """One decimal code a line; lines starting with '#' are comments."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such capture")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise SpectrumError(f"{path}: the last line is cut")

    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not line.isdigit():
            raise SpectrumError(f"{path}, line {number}: not a code: {line!r}")
        code = int(line)
        if code >= 1 << bits:
            raise SpectrumError(f"{path}, line {number}: code {code} beyond {bits} bits")
        codes.append(code)
    if not codes:
        raise SpectrumError(f"{path}: no codes")
    return np.array(codes, dtype=np.int64)


def write_code_list(path, codes, header=""):
    lines = [f"# {line}" for line in header.splitlines()]
    lines += [str(int(code)) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def power_spectrum(codes):
    """One-sided power of each bin, DC removed, in code units squared."""
    values = codes.astype(float)
    spectrum = np.fft.rfft(values - values.mean())
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if values.size % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    return power


def sine_figures(codes, cycles, bits=BITS):
    """Figures of a record holding exactly `cycles` periods of one sine.

    Coherent sampling puts the whole sine in bin `cycles`, so no window is
    used and every other bin counts as noise or distortion.
    """
    values = check_codes(codes, bits)
    count = values.size
    if count < 16:
        raise SpectrumError(f"{count} codes are too few for a spectrum")
    if not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles in {count} points is not below Nyquist")
    if math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles and {count} points share a factor, so codes repeat")

    power = power_spectrum(values)
    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    noise = rest.sum()
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the record")

    spur_bin = int(np.argmax(rest))
    sndr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / rest[spur_bin])
    return SineFigures(sndr, sfdr, (sndr - 1.76) / 6.02, spur_bin, -sfdr)


def aliased_bin(harmonic, cycles, count):
    """Bin of the given harmonic of bin `cycles`, folded into 0 to count / 2."""
    position = harmonic * cycles % count
    return min(position, count - position)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capture", help="code list, one code a line")
    parser.add_argument("cycles", type=int, help="sine periods in the record")
    arguments = parser.parse_args(argv)
    try:
        figures = sine_figures(read_code_list(arguments.capture), arguments.cycles)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figures.sndr_db:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.3f}")
    print(f"enob = {figures.enob:.3f}")
    print(f"spur_bin = {figures.spur_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
