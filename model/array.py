# ============================================================================
# array.py    binary MIM array and its DAC levels
# ============================================================================

import numpy as np

BITS = 8

# cap_mim_m3_1 at 1.85 x 1.85 um, typical corner
UNIT_F = 8.0e-15
REFERENCE_UNITS = 64


class CapacitorArray:
    """Bit capacitors b7..b0, the terminating unit, and the top plate's load.

    The terminating unit's bottom plate sits on vss in every conversion, so
    it adds to the total only. parasitic is the top plate's capacitance to
    ground (wiring, switch junctions, comparator gate), which attenuates every
    DAC step alike.
    """

    def __init__(self, bits, terminating, parasitic=0.0, reference=None):
        bits = np.asarray(bits, dtype=float)
        if bits.shape != (BITS,):
            raise ValueError(f"{bits.size} bit capacitors, {BITS} expected")
        if np.any(bits <= 0) or terminating <= 0 or parasitic < 0:
            raise ValueError("array capacitances must be positive")
        self.bits = bits
        self.terminating = float(terminating)
        self.parasitic = float(parasitic)
        self.reference = float(reference) if reference is not None else REFERENCE_UNITS * self.unit

    @classmethod
    def nominal(cls, unit=UNIT_F, parasitic=0.0):
        weights = 2.0 ** np.arange(BITS - 1, -1, -1)
        return cls(weights * unit, unit, parasitic, REFERENCE_UNITS * unit)

    @property
    def unit(self):
        return (self.bits.sum() + self.terminating) / (1 << BITS)

    @property
    def total(self):
        return self.bits.sum() + self.terminating

    @property
    def top_total(self):
        return self.total + self.parasitic

    @property
    def gain(self):
        """Top-plate step for a bottom-plate step of the whole array."""
        return self.total / self.top_total

    def level(self, codes, vref):
        """Bottom-plate voltage that code stands for, in V."""
        codes = np.asarray(codes, dtype=np.int64)
        shifts = np.arange(BITS - 1, -1, -1)
        on = (codes[..., None] >> shifts) & 1
        return vref * (on @ self.bits) / self.total
