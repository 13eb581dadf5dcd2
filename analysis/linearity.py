# ============================================================================
# linearity.py    DNL and INL from transitions or a code histogram
# ============================================================================
"""DNL and INL of a converter from its code transitions or a code histogram."""

from dataclasses import dataclass

import numpy as np

from analysis.spectrum import BITS, SpectrumError, check_codes


class LinearityError(SpectrumError):
    """A histogram that misses codes or holds too few hits."""


@dataclass
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def dnl_lsb(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_lsb(self):
        return float(np.max(np.abs(self.inl)))


def from_transitions(transitions):
    """Endpoint DNL and INL from the 2**bits - 1 transition levels, in order.

    Transition k is the input at which the output steps from code k - 1 to k.
    The line through the first and the last transition defines the LSB, so
    gain and offset errors do not count.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise LinearityError("fewer than three transitions")
    if not np.all(np.isfinite(levels)):
        raise LinearityError("a transition that is not a number")
    if np.any(np.diff(levels) < 0):
        raise LinearityError("transitions out of order: the converter is not monotonic")

    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise LinearityError("the first and the last transition coincide")
    ideal = levels[0] + lsb * np.arange(levels.size)
    return Linearity(np.diff(levels) / lsb - 1, (levels - ideal) / lsb)


def histogram_transitions(codes, bits=BITS, stimulus="sine"):
    """Transition levels from the code histogram of a sine or a ramp.

    A sine's samples follow the arcsine density, so the share of samples
    below code k maps to the level -cos(pi * share) on a scale of the sine's
    amplitude; a ramp's share maps to the level itself. End codes collect
    the overdrive and only their inner edges are used.
    """
    values = check_codes(codes, bits)
    full = 1 << bits
    counts = np.bincount(values, minlength=full)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the record does not reach both end codes")
    missing = np.flatnonzero(counts[1:-1] == 0) + 1
    if missing.size:
        raise LinearityError(f"{missing.size} inner codes never hit, first {missing[0]}")

    share = np.cumsum(counts)[:-1] / values.size
    if stimulus == "sine":
        return -np.cos(np.pi * share)
    if stimulus == "ramp":
        return share
    raise LinearityError(f"unknown stimulus {stimulus!r}")


def from_histogram(codes, bits=BITS, stimulus="sine"):
    return from_transitions(histogram_transitions(codes, bits, stimulus))
