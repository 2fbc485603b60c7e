"""Band and trim calibration on the model's ring counts, by the logic's rule."""

import math

from . import params

CYCLES = 64
BITS = 9
TARGET = 128
FAIL_COUNTS = 2


class CalibrationError(RuntimeError):
    pass


def ring_count(period, ring_period):
    """(count, ovf) of the 9-bit counter over 64 reference periods, counted as floor(64 T / P)."""
    if not (math.isfinite(ring_period) and ring_period > 0):
        raise CalibrationError(f"a ring period of {ring_period!r} s cannot be counted")
    edges = math.floor(round(CYCLES * period / ring_period, 9))
    return edges % 2 ** BITS, int(edges >= 2 ** BITS)


def model_counter(p, fref_hz):
    period = 1 / fref_hz

    def count(section, band, trim):
        return ring_count(period, p.ring_period(section, band, trim, p.vcal))
    return count


def choose_band(count):
    """The band whose four counts at mid code sum nearest 4 x 128, the slower on a tie; ovf reads as too fast."""
    best, best_distance, sums = None, None, {}
    for band in range(params.BANDS):
        readings = [count(section, band, params.TRIM_MID) for section in range(params.SECTIONS)]
        if any(ovf for _, ovf in readings):
            continue
        total = sum(value for value, _ in readings)
        sums[band] = total
        distance = abs(total - params.SECTIONS * TARGET)
        if best is None or distance < best_distance:
            best, best_distance = band, distance
    if best is None:
        raise CalibrationError("every band overflowed the counter")
    return best, sums[best]


def search_trim(count, section, band, total):
    """Successive approximation on 4 x count against the sum, then the better of code and code + 1."""
    def error(code):
        value, ovf = count(section, band, code)
        # an overflowed count reads as far too fast
        return math.inf if ovf else params.SECTIONS * value - total

    code = 0
    for bit in (8, 4, 2, 1):
        if error(code | bit) <= 0:
            code |= bit
    best = code
    if code < params.TRIM_CODES - 1 and abs(error(code + 1)) < abs(error(code)):
        best = code + 1
    return best, abs(error(best)) > params.SECTIONS * FAIL_COUNTS


def calibrate(p, fref_hz, count=None):
    """(band, trims, fails): fails holds one sect_fail bit a section."""
    count = count or model_counter(p, fref_hz)
    band, total = choose_band(count)
    trims, fails = [], []
    for section in range(params.SECTIONS):
        code, failed = search_trim(count, section, band, total)
        trims.append(code)
        fails.append(int(failed))
    return band, trims, fails
