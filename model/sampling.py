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
    """The sampling network as a delay that moves with vin.

    While it tracks, the network lags vin by tau(vin), so the array holds
    vin - tau dvin/dt when the top switch opens. tau is taken over the input
    range at the levels given, and is interpolated between them.
    """

    def __init__(self, levels, tau):
        levels = np.asarray(levels, dtype=float)
        tau = np.asarray(tau, dtype=float)
        if levels.ndim != 1 or levels.shape != tau.shape or levels.size < 2:
            raise ValueError("tracking delay needs matching level and delay lists")
        if np.any(np.diff(levels) <= 0):
            raise ValueError("tracking delay levels are not increasing")
        if not np.all(np.isfinite(tau)) or np.any(tau < 0):
            raise ValueError("tracking delay holds a negative or missing value")
        self.levels = levels
        self.delays = tau

    @classmethod
    def from_resistance(cls, levels, resistance, capacitance, source=SOURCE_OHM):
        """Each bit's switch is its own weight in unit devices, so every bottom
        plate sees the same R C and the array lags as one capacitor behind the
        switches and the source."""
        resistance = np.asarray(resistance, dtype=float)
        if not capacitance > 0:
            raise ValueError(f"array capacitance {capacitance!r} is not positive")
        if not np.all(np.isfinite(resistance)) or np.any(resistance < 0):
            raise ValueError("switch resistance holds a negative or missing value")
        return cls(levels, (source + resistance) * capacitance)

    @classmethod
    def ideal(cls):
        return cls([0.0, 1.0], [0.0, 0.0])

    def tau(self, vin):
        return np.interp(vin, self.levels, self.delays)

    def sampled(self, vin, slope):
        """Bottom-plate voltage against the top plate when the top switch opens."""
        return vin - self.tau(vin) * slope
