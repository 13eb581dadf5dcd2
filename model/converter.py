# ============================================================================
# converter.py    SAR conversion, sine record and transition levels
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from analysis.linearity import from_transitions
from analysis.spectrum import sine_figures
from model.array import BITS
from model.comparator import calibrate
from model.sampling import ktc_sigma

SAMPLE_RATE = 10e6
RECORD = 8192
CYCLES = 4095

# Bisection steps for a transition level, far below a microvolt from 2.4 V
BISECTIONS = 48


@dataclass
class ModelFigures:
    sndr_db: float
    sfdr_db: float
    spur_bin: int
    inl_lsb: float
    trim_code: int
    residual_mv: float
    codes: np.ndarray = None
    transitions: np.ndarray = None


class Converter:
    def __init__(self, array, network, comparator, settling, vref=1.2, vcm=0.6, temp_c=27.0):
        self.array = array
        self.network = network
        self.comparator = comparator
        self.settling = settling
        self.vref = vref
        self.vcm = vcm
        self.temp_c = temp_c
        self.code = None

    @property
    def lsb(self):
        return self.vref / (1 << BITS)

    @property
    def plate_sigma(self):
        """kT/C of top against ref, both sampled by the top switch."""
        top = ktc_sigma(self.array.top_total, self.temp_c)
        reference = ktc_sigma(self.array.reference, self.temp_c)
        return math.hypot(top, reference)

    # ------------------------------------------------------------------------
    # Calibration
    # ------------------------------------------------------------------------

    def calibrate(self, rng=None):
        self.code = calibrate(self.comparator, self.plate_sigma, rng)
        return self.code

    @property
    def residual(self):
        if self.code is None:
            raise RuntimeError("the converter is not calibrated")
        return self.comparator.trip(self.code)

    # ------------------------------------------------------------------------
    # Conversion
    # ------------------------------------------------------------------------

    def convert(self, vin, slope=0.0, rng=None):
        """Codes for inputs vin moving at slope (V/s) when the top switch opens."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        sampled = self.network.sampled(vin, slope)
        plates = np.zeros_like(vin)
        if rng is not None:
            plates = rng.normal(0.0, self.plate_sigma, vin.shape)
        trip = self.residual

        # dec is 1 when top is above ref, and the bit is its inverse
        codes = np.zeros(vin.shape, dtype=np.int64)
        previous = plates
        for bit in range(BITS - 1, -1, -1):
            trial = codes | (1 << bit)
            final = self.array.gain * (self.array.level(trial, self.vref) - sampled) + plates
            seen = self.settling.at_decision(final, previous, bit == BITS - 1)
            codes = np.where(self.comparator.decide(seen, trip, rng), codes, trial)
            previous = final
        return codes

    def transitions(self):
        """Input level of every code transition, noiseless and at DC.

        The search is a comparison tree in which a 1 always leads to higher
        codes, so the code never falls as vin rises and each level can be
        bisected on its own.
        """
        targets = np.arange(1, 1 << BITS)
        low = np.full(targets.shape, -0.5 * self.vref)
        high = np.full(targets.shape, 1.5 * self.vref)
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            above = self.convert(middle) >= targets
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return (low + high) / 2


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def sine_input(vref, count=RECORD, cycles=CYCLES, rate=SAMPLE_RATE, start=0.0):
    """Full-scale coherent sine and its slope at each sampling instant.

    The amplitude is half an LSB inside the input range, so the ideal
    quantizer neither clips nor leaves an end code empty. start is the phase
    of the first sample, in radians.
    """
    phase = start + 2 * np.pi * cycles * np.arange(count) / count
    amplitude = vref / 2 - vref / (2 << BITS)
    frequency = cycles / count * rate
    vin = vref / 2 + amplitude * np.sin(phase)
    slope = 2 * np.pi * frequency * amplitude * np.cos(phase)
    return vin, slope


def evaluate(converter, seed=1, noise=True, count=RECORD, cycles=CYCLES):
    """Calibrate, convert the sine, and take the static INL of the same part."""
    rng = np.random.default_rng(seed) if noise else None
    converter.calibrate(rng)
    vin, slope = sine_input(converter.vref, count, cycles)
    codes = converter.convert(vin, slope, rng)
    spectrum = sine_figures(codes, cycles)
    transitions = converter.transitions()
    linearity = from_transitions(transitions)
    return ModelFigures(spectrum.sndr_db, spectrum.sfdr_db, spectrum.spur_bin, linearity.inl_lsb,
                        converter.code, converter.residual * 1e3, codes, transitions)


def static_transitions(converter):
    """Transition levels of the noiseless converter after a noiseless calibration."""
    converter.calibrate()
    return converter.transitions()


def static_inl(converter):
    return from_transitions(static_transitions(converter)).inl_lsb
