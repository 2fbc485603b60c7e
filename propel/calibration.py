"""Section calibration as the logic does it: ring counts, band choice and trim equalisation."""

import collections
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
    not_finite = np.argwhere(~np.isfinite(counts))
    if not_finite.size:
        band, section = not_finite[0]
        raise CalibrationError(f"count {counts[band, section]} of band {band}, section {section} is not a finite number")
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

    The codes are found by successive approximation, as the logic finds them, reading the table instead of
    the counter. The target is the sum of the sections' counts at mid code.
    """
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 2 or counts.shape[0] != TRIM_CODES or counts.shape[1] == 0:
        raise CalibrationError(f"trim counts must be {TRIM_CODES} codes by sections, not {counts.shape}")
    if not np.all(np.isfinite(counts)):
        raise CalibrationError("a trim count is not a number")
    sections = counts.shape[1]
    total = counts[TRIM_MID].sum()
    codes, failed = [], []
    for section in range(sections):
        code, _, error = approximate(lambda trim: (counts[trim, section], False), total, sections)
        codes.append(code)
        if error > sections * FAIL_COUNTS:
            failed.append(section)
    return codes, failed


def _memo(count):
    """(read, seen): read(trim) counts each code once through count(trim) -> (count, overflow) and keeps it
    in seen, an overflowed count as infinity, so that it reads as too fast."""
    seen = {}

    def read(trim):
        if trim not in seen:
            value, overflow = count(trim)
            seen[trim] = math.inf if overflow else float(value)
        return seen[trim]

    return read, seen


def approximate(count, total, sections=4):
    """Successive approximation of one section's trim against the sum of the mid-code counts.

    count(trim) -> (count, overflow). Returns (code, its count, |sections * count - total|). An overflowed
    count reads as too fast.
    """
    read, seen = _memo(count)
    code = 0
    for bit in (8, 4, 2, 1):
        if sections * read(code | bit) <= total:
            code |= bit
    best, best_error = code, abs(sections * read(code) - total)
    if code < TRIM_CODES - 1:
        error = abs(sections * read(code + 1) - total)
        if error < best_error:
            best, best_error = code + 1, error
    return best, seen[best], best_error


def bracket(count, total, sections=4, guess=TRIM_MID):
    """The same code as approximate for counts that rise with the code, reading fewer codes.

    Successive approximation on rising counts keeps the highest code whose count passes the test
    (sections * count <= total), or 0. This walks from guess to that code and its neighbour above, then runs
    approximate with every unread code standing in for the nearest read code on its side, which gives each
    test the answer the true count would. Read counts that do not rise with the code send it back to
    approximate on real counts. count(trim) -> (count, overflow); returns what approximate returns."""
    read, seen = _memo(count)

    def passes(trim):
        return sections * read(trim) <= total

    code = min(max(int(guess), 0), TRIM_CODES - 1)
    if passes(code):
        while code < TRIM_CODES - 1 and passes(code + 1):
            code += 1
    else:
        while code > 0 and not passes(code - 1):
            code -= 1
        code = max(code - 1, 0)
    if code < TRIM_CODES - 1:
        read(code + 1)

    codes = sorted(seen)
    if any(seen[low] > seen[high] for low, high in zip(codes, codes[1:])):
        return approximate(lambda trim: (read(trim), False) if math.isfinite(read(trim)) else (0, True),
                           total, sections)

    def stand_in(trim):
        if trim in seen:
            value = seen[trim]
        elif trim < code:
            value = seen[code]
        else:
            value = seen[min(code + 1, TRIM_CODES - 1)]
        return (0, True) if math.isinf(value) else (value, False)

    return approximate(stand_in, total, sections)


def _further(row, table, sections):
    """Whether a band read in part must lie further from 128 than the best whole band before it (or as far,
    which the tie rule gives to the slower band). An unread section counts at least its count a band slower."""
    best = min(abs(np.mean([value for value, _ in done]) - TARGET) for done in table)
    least = (sum(value for value, _ in row) + sum(value for value, _ in table[-1][len(row):])) / sections
    return least - TARGET >= best


Calibration = collections.namedtuple("Calibration", "band trims sect_fail cal_fail counts")


def calibrate(count, sections=4, bands=4, stop_past_target=False, trim_step=None, trimmed=None):
    """The logic's calibration on a count function count(section, band, trim) -> (count, overflow).

    Band: every section rings at mid code in each band, and the band whose mean count is nearest 128 is kept
    (choose_band). Trims: successive approximation of each section against the sum of the four mid-code counts
    in that band, then code + 1, and a section left more than two counts off sets its sect_fail bit.
    Returns Calibration(band, trims, sect_fail (list of 0/1), cal_fail (0/1), counts {(s, b, t): (count, ovf)}).
    Each (section, band, trim) is counted once.

    With stop_past_target the bands are counted from the slowest up only until a band's mean count reaches
    128, a count overflows, or the counts read so far show that the band cannot come nearer 128 than the
    bands before it. Counts rise with the band, section by section, so the kept band is the same as with all
    four counted.

    With trim_step (the count's fractional rise a code) each trim is found by bracket from the code that
    step predicts, which gives the same codes on rising counts from fewer counts.
    """
    counts = {}

    def read(section, band, trim):
        key = (section, band, trim)
        if key not in counts:
            value, overflow = count(section, band, trim)
            counts[key] = (int(value), bool(overflow))
        return counts[key]

    table = []
    for band in range(bands):
        row = []
        for section in range(sections):
            row.append(read(section, band, TRIM_MID))
            if stop_past_target and (row[-1][1] or table and _further(row, table, sections)):
                break
        else:
            table.append(row)
            if not stop_past_target or np.mean([value for value, _ in row]) < TARGET:
                continue
        break
    band = choose_band([[value for value, _ in row] for row in table], [[over for _, over in row] for row in table])
    total = sum(value for value, _ in table[band])
    trims, sect_fail = [], []
    for section in range(sections):
        def reader(trim, section=section):
            return read(section, band, trim)

        if trim_step:
            middle = read(section, band, TRIM_MID)[0]
            guess = TRIM_MID + round((total / sections - middle) / (trim_step * max(middle, 1)))
            code, _, error = bracket(reader, total, sections, guess)
        else:
            code, _, error = approximate(reader, total, sections)
        trims.append(code)
        sect_fail.append(int(error > sections * FAIL_COUNTS))
        if trimmed:
            trimmed(section, code)
    return Calibration(band, trims, sect_fail, int(any(sect_fail)), counts)
