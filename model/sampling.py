# ============================================================================
# sampling.py    kT/C noise and input tracking error
# ============================================================================

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Output impedance of the source that drives vin, as the datasheet asks
SOURCE_OHM = 50.0


def ktc_sigma(capacitance, temp_c):
    """rms voltage sampled on a capacitor, in V."""
    if capacitance <= 0:
        raise ValueError(f"capacitance {capacitance!r} is not positive")
    return float(np.sqrt(BOLTZMANN * (temp_c + KELVIN) / capacitance))


class InputNetwork:
    """The bottom switches and the array as one R C that follows vin.

    Every bit's switch is its own weight in unit devices, so each bottom plate
    sees the same R C and the whole array lags vin by one time constant. Only
    the switch resistance moves with vin. The top switch adds a constant
    resistance in series, which is a pure delay and moves no figure, so it is
    left out.
    """

    def __init__(self, levels, resistance, capacitance, source=SOURCE_OHM):
        levels = np.asarray(levels, dtype=float)
        resistance = np.asarray(resistance, dtype=float)
        if levels.ndim != 1 or levels.shape != resistance.shape or levels.size < 2:
            raise ValueError("switch resistance needs matching level and resistance lists")
        if np.any(np.diff(levels) <= 0):
            raise ValueError("switch resistance levels are not increasing")
        if not np.all(np.isfinite(resistance)) or np.any(resistance < 0):
            raise ValueError("switch resistance holds a negative or missing value")
        if not capacitance > 0:
            raise ValueError(f"array capacitance {capacitance!r} is not positive")
        self.levels = levels
        self.resistance = resistance
        self.capacitance = capacitance
        self.source = source

    @classmethod
    def ideal(cls, capacitance):
        return cls([0.0, 1.0], [0.0, 0.0], capacitance, source=0.0)

    def tau(self, vin):
        return (self.source + np.interp(vin, self.levels, self.resistance)) * self.capacitance

    def sampled(self, vin, slope):
        """Bottom-plate voltage when the top switch opens, first order in tau."""
        return vin - self.tau(vin) * slope
