# ============================================================================
# parts.py    offset calibration over a spread of parts
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from model.comparator import Comparator, calibrate

PARTS = 1000
PARTS_SEED = 1
WITHIN_MV = 2.5

# Raw offset at code 16 of the trim bench's mismatch samples at tt, as
# records/offset_spread.rst gives them
RECORDED_MEAN_MV  = 2.402
RECORDED_SIGMA_MV = 14.002
RECORDED_SAMPLES  = 30


@dataclass(frozen=True)
class OffsetSpread:
    """Mean and standard deviation of the raw offset over recorded samples."""

    mean_mv: float
    sigma_mv: float
    samples: int

    def __post_init__(self):
        if not isinstance(self.samples, int) or isinstance(self.samples, bool) or self.samples < 2:
            raise ValueError(f"a spread of {self.samples!r} samples, 2 or more expected")
        for name in ("mean_mv", "sigma_mv"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"{name} of the recorded spread is {value!r}, not a finite number")
        if self.sigma_mv <= 0:
            raise ValueError(f"standard deviation {self.sigma_mv} mV is not positive")


def recorded_spread():
    return OffsetSpread(RECORDED_MEAN_MV, RECORDED_SIGMA_MV, RECORDED_SAMPLES)


@dataclass
class PartsFigures:
    spread: OffsetSpread
    count: int
    within_share: float
    worst_mv: float
    residuals_mv: np.ndarray
    codes: np.ndarray


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def residuals(trips_mv, raw_mv, noise_uv, plate_sigma, offsets_mv, rng=None):
    """Code and residual (mV) of each part after its own search.

    A part's trim table is the corner's, moved by its raw offset less the
    nominal part's, so the search unit moves it as it moves the nominal one.
    The residual is the trip point at the final code with the search unit off.
    """
    trips_mv = np.asarray(trips_mv, dtype=float)
    offsets_mv = np.asarray(offsets_mv, dtype=float)
    if offsets_mv.ndim != 1 or offsets_mv.size == 0 or not np.all(np.isfinite(offsets_mv)):
        raise ValueError("raw offsets of the parts are not a list of finite numbers")

    codes = np.empty(offsets_mv.size, dtype=np.int64)
    found = np.empty(offsets_mv.size)
    for index, offset in enumerate(offsets_mv):
        shift = offset - raw_mv
        part = Comparator(trips_mv + shift, raw_mv + shift, noise_uv)
        codes[index] = calibrate(part, plate_sigma, rng)
        found[index] = part.trip(codes[index]) * 1e3
    return codes, found


def calibrate_parts(trips_mv, raw_mv, noise_uv, plate_sigma, spread=None, count=PARTS,
                    seed=PARTS_SEED, within_mv=WITHIN_MV):
    """Share of count parts, raw offsets drawn from the spread, that calibrate
    within within_mv. One generator draws the offsets and then every search's
    noise, so a seed repeats the figure."""
    spread = spread or recorded_spread()
    if count < 1:
        raise ValueError(f"{count} parts")

    rng = np.random.default_rng(seed)
    offsets = rng.normal(spread.mean_mv, spread.sigma_mv, count)
    codes, found = residuals(trips_mv, raw_mv, noise_uv, plate_sigma, offsets, rng)
    worst = found[np.argmax(np.abs(found))]
    share = float(np.mean(np.abs(found) <= within_mv))
    return PartsFigures(spread, count, share, float(worst), found, codes)
