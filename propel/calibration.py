"""Section calibration as the logic does it: ring counts, band choice and trim equalisation."""

import math

import numpy as np

TARGET = 128
TRIM_CODES = 16
TRIM_MID = 8
FAIL_COUNTS = 2


class CalibrationError(ValueError):
    pass


def choose_band(counts, overflow):
    """Band whose mean count is nearest 128, the slower on a tie; an overflowed count reads as too fast.

    counts[band][section] from the slowest band upward; overflow likewise.
    """
    counts = np.asarray(counts, dtype=float)
    overflow = np.asarray(overflow, dtype=bool)
    if counts.ndim != 2 or counts.size == 0 or counts.shape != overflow.shape:
        raise CalibrationError(f"counts {counts.shape} and overflow {overflow.shape} must be equal band-by-section tables")
    best, best_distance = None, math.inf
    for band in range(counts.shape[0]):
        if overflow[band].any():
            continue
        distance = abs(counts[band].mean() - TARGET)
        if distance < best_distance:
            best, best_distance = band, distance
    if best is None:
        raise CalibrationError("every band overflowed the counter")
    return best


def choose_trims(counts):
    """(trim code per section, failed sections) from counts[code][section] over every trim code.

    Each section takes the code whose count is nearest the mean of the four sections at mid code, the
    code nearer mid on a tie. A section still more than two counts off at its best code has failed.
    """
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 2 or counts.shape[0] != TRIM_CODES or counts.shape[1] == 0:
        raise CalibrationError(f"trim counts must be {TRIM_CODES} codes by sections, not {counts.shape}")
    target = counts[TRIM_MID].mean()
    codes, failed = [], []
    for section in range(counts.shape[1]):
        distance = np.abs(counts[:, section] - target)
        nearest = np.flatnonzero(distance == distance.min())
        code = int(nearest[np.argmin(np.abs(nearest - TRIM_MID))])
        codes.append(code)
        if distance[code] > FAIL_COUNTS:
            failed.append(section)
    return codes, failed
