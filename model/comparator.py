# ============================================================================
# comparator.py    trip point, decision noise and offset search
# ============================================================================

import numpy as np

CODES = 32
START = 16
TRIM_BITS = 5
VOTES = 5


class Comparator:
    """The latch as a trip point that the trim code sets, plus decision noise.

    trips_mv is the trim table, the trip point on the plates at each code
    with the search unit off. raw_mv is code 16 with the search unit on, which
    moves every trip point by the same amount. noise_uv is the input-referred
    noise of one decision, an estimate from .noise, since ngspice has no
    periodic noise analysis and its devices are silent in transient.
    """

    def __init__(self, trips_mv, raw_mv, noise_uv):
        trips = np.asarray(trips_mv, dtype=float)
        if trips.shape != (CODES,) or not np.all(np.isfinite(trips)):
            raise ValueError(f"trim table of {trips.size} codes, {CODES} finite ones expected")
        if not np.isfinite(raw_mv) or not np.isfinite(noise_uv) or noise_uv < 0:
            raise ValueError("raw offset or noise is not a finite figure")
        self.trips = trips * 1e-3
        self.search_shift = (raw_mv - trips_mv[START]) * 1e-3
        self.noise = noise_uv * 1e-6

    @classmethod
    def ideal(cls):
        return cls(np.zeros(CODES), 0.0, 0.0)

    def trip(self, code, search=False):
        return self.trips[code] + (self.search_shift if search else 0.0)

    def decide(self, difference, trip, rng=None):
        """dec, 1 when top - ref lies above the trip point."""
        difference = np.asarray(difference, dtype=float)
        if rng is not None and self.noise > 0:
            difference = difference + rng.normal(0.0, self.noise, difference.shape)
        return difference > trip


def calibrate(comparator, plate_sigma=0.0, rng=None, votes=VOTES):
    """Trim code after the controller's search.

    Every decision of a trial is made on freshly sampled plates, so each
    draws its own kT/C as well as its own decision noise. The bit is kept on
    a majority of ones. Without rng the search is noiseless.
    """
    code = START
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = 1 << bit
        if rng is not None and plate_sigma > 0:
            plates = rng.normal(0.0, plate_sigma, votes)
        else:
            plates = np.zeros(votes)
        ones = int(np.count_nonzero(comparator.decide(plates, comparator.trip(code, search=True), rng)))
        if 2 * ones < votes:
            code &= ~trial
        code |= trial >> 1
    return code
