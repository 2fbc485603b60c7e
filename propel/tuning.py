"""Tuning curves of the line: band ranges, overlap, band choice, control gain, ring against line, edge skew."""

import math

import numpy as np

from . import measure

GAIN_SHARE = 1 / 3
TARGET_COUNT = 128
WINDOW = (0.5, 1.2)


class TuningError(ValueError):
    pass


def _curve(vctrl, delay):
    """Control points in rising order with their line delays, checked."""
    try:
        vctrl = np.asarray(vctrl, dtype=float)
        delay = np.asarray(delay, dtype=float)
    except (TypeError, ValueError) as error:
        raise TuningError(f"a tuning curve must be numbers: {error}") from error
    if vctrl.ndim != 1 or vctrl.shape != delay.shape:
        raise TuningError(f"vctrl and delay differ in shape: {vctrl.shape} and {delay.shape}")
    if vctrl.size < 3:
        raise TuningError(f"a tuning curve needs three points at least, not {vctrl.size}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(delay))):
        raise TuningError("a tuning curve holds a value that is not a number")
    if np.any(np.diff(vctrl) <= 0):
        raise TuningError("the control points are not in rising order")
    if np.any(delay <= 0):
        raise TuningError("a line delay is zero or negative")
    return vctrl, delay


def _at(value, name, low, high):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise TuningError(f"{name} is not a number: {value!r}") from error
    if not low <= value <= high:
        raise TuningError(f"{name} of {value:g} lies outside {low:g} to {high:g}")
    return value


def gains(vctrl, delay):
    """dD/dvctrl at each control point, from the chord to each neighbour (one-sided at the ends)."""
    vctrl, delay = _curve(vctrl, delay)
    return np.gradient(delay, vctrl, edge_order=1)


def gain_at(vctrl, delay, point):
    """dD/dvctrl at one point, interpolated between the points' own gains."""
    vctrl, delay = _curve(vctrl, delay)
    point = _at(point, "the control point", vctrl[0], vctrl[-1])
    return float(np.interp(point, vctrl, gains(vctrl, delay)))


def end_gain_ratio(vctrl, delay, vcal):
    """Smaller of the gains at the curve's two ends over the gain at vcal (all taken as magnitudes)."""
    centre = abs(gain_at(vctrl, delay, vcal))
    if centre == 0:
        raise TuningError("the line delay does not move at vcal")
    slope = np.abs(gains(vctrl, delay))
    return float(min(slope[0], slope[-1]) / centre)


def local_gains(vctrl, delay):
    """dD/dvctrl at each control point: central differences inside, second order one-sided at the two ends.

    An end point's gain is then its own, where the chord to its neighbour would read the gain half a step in
    and so hide a top that flattens towards the end of the window.
    """
    vctrl, delay = _curve(vctrl, delay)
    return np.gradient(delay, vctrl, edge_order=2)


def _gains(vctrl, delay, vcal):
    """The checked curve, its local gains as magnitudes and the gain at vcal."""
    vctrl, delay = _curve(vctrl, delay)
    vcal = _at(vcal, "vcal", vctrl[0], vctrl[-1])
    slope = np.abs(local_gains(vctrl, delay))
    centre = float(np.interp(vcal, vctrl, slope))
    if centre == 0:
        raise TuningError("the line delay does not move at vcal")
    return vctrl, delay, vcal, slope, centre


def band_range(vctrl, delay, vcal, share=GAIN_SHARE):
    """(lowest, highest) frequency 1/D that a band reaches where its local gain is at least share of the gain
    at vcal.

    The usable span is the run of control points around vcal whose gain keeps that share. Past its last point
    the gain is taken as linear in vctrl up to the next point, and the span ends where it meets the share,
    so a dead end of the window is left out of the band.
    """
    vctrl, delay, vcal, slope, centre = _gains(vctrl, delay, vcal)
    if np.any(np.diff(delay) >= 0):
        raise TuningError("the line delay does not fall as vctrl rises")
    floor = share * centre
    good = slope >= floor
    middle = int(np.searchsorted(vctrl, vcal))
    low = high = min(middle, vctrl.size - 1)
    if not good[low]:
        low = high = max(middle - 1, 0)
    if not good[low]:
        raise TuningError(f"the gain at vcal's neighbours is below {share:.2g} of the gain at vcal")
    while low > 0 and good[low - 1]:
        low -= 1
    while high < vctrl.size - 1 and good[high + 1]:
        high += 1

    def end(kept, outside):
        if outside not in range(vctrl.size):
            return float(delay[kept])
        fraction = (slope[kept] - floor) / (slope[kept] - slope[outside])
        return float(delay[kept] + fraction * (delay[outside] - delay[kept]))

    return 1 / end(low, low - 1), 1 / end(high, high + 1)


def top_gain_ratio(vctrl, delay, vcal):
    """Local gain at the fast end of the curve (its highest vctrl) over the local gain at vcal, as magnitudes."""
    vctrl, delay, vcal, slope, centre = _gains(vctrl, delay, vcal)
    return float(slope[-1] / centre)


def worst_top_gain(curves, vcal):
    """(band, ratio) of the band whose top_gain_ratio is least, from {band: (vctrl, delay)}."""
    if not curves:
        raise TuningError("no band was measured")
    found = {band: top_gain_ratio(vctrl, delay, vcal) for band, (vctrl, delay) in dict(curves).items()}
    band = min(found, key=lambda key: (found[key], key))
    return band, found[band]


def ring_top(half_periods):
    """Lowest ring frequency over the sections, 1 / (2 h) of the longest half period h."""
    try:
        halves = np.asarray(half_periods, dtype=float)
    except (TypeError, ValueError) as error:
        raise TuningError(f"ring half periods must be numbers: {error}") from error
    if halves.ndim != 1 or halves.size == 0:
        raise TuningError(f"ring half periods must be a list of sections, not {half_periods!r}")
    if not np.all(np.isfinite(halves)) or np.any(halves <= 0):
        raise TuningError("ring half periods must be positive numbers")
    return float(1 / (2 * halves.max()))


def overlap(first, second):
    """Shared part of two (low, high) frequency ranges over the narrower range; negative for a gap."""
    for span in (first, second):
        if len(span) != 2 or not all(math.isfinite(float(x)) for x in span) or not 0 < span[0] < span[1]:
            raise TuningError(f"a frequency range runs from a low to a higher positive value, not {span!r}")
    shared = min(first[1], second[1]) - max(first[0], second[0])
    return shared / min(first[1] - first[0], second[1] - second[0])


def ring_count(half_period, period):
    """Count of one section's ring in 64 reference periods, from its half period (ring period over two)."""
    half_period = _at(half_period, "the ring half period", 1e-12, 1e-6)
    count = measure.ring_count(2 * half_period, period)
    return count.value, count.overflow


def choose_band(half_periods, period):
    """Band kept by the calibration rule from half_periods[band][section] at vcal, slowest band first."""
    table = np.asarray(half_periods, dtype=float)
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] == 0:
        raise TuningError(f"ring half periods must be a band-by-section table, not shape {table.shape}")
    best, distance = None, math.inf
    for band, row in enumerate(table):
        found = [ring_count(value, period) for value in row]
        if any(over for _, over in found):
            continue
        miss = abs(sum(count for count, _ in found) / len(found) - TARGET_COUNT)
        if miss < distance:
            best, distance = band, miss
    if best is None:
        raise TuningError("every band overflows the counter")
    return best


RING_SETTLED = 0.003


def ring_half_period(time, signals, level, start, settled=RING_SETTLED):
    """Half period of a ring from the crossings after start of every node in signals (a list of arrays on one
    time axis), each sense of each node giving one estimate of the period.

    The estimates start at different times in the window, so a ring still settling shows them apart; a spread
    of more than settled (a share of the period) is refused, as is a window with fewer than three estimates.
    """
    try:
        time = np.asarray(time, dtype=float)
        signals = [np.asarray(signal, dtype=float) for signal in signals]
    except (TypeError, ValueError) as error:
        raise TuningError(f"ring waveforms must be numbers: {error}") from error
    if time.ndim != 1 or time.size < 3 or any(signal.shape != time.shape for signal in signals):
        raise TuningError("ring waveforms must share one time axis of three samples at least")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(signal)) for signal in signals)):
        raise TuningError("a ring waveform holds a value that is not a number")
    estimates = []
    for signal in signals:
        for edge in ("rise", "fall"):
            found = measure.crossings(time, signal, level, edge)
            found = found[found > start]
            if found.size >= 2:
                estimates.append((found[-1] - found[0]) / (found.size - 1))
    if len(estimates) < 3:
        raise TuningError(f"only {len(estimates)} ring period estimates after {start:.3g} s; the ring stopped "
                          f"or the window is shorter than a period")
    estimates = np.array(estimates)
    middle = float(np.median(estimates))
    spread = float(np.ptp(estimates)) / middle
    if spread > settled:
        raise TuningError(f"ring periods after {start:.3g} s spread by {spread:.2%}, so the ring has not settled")
    return float(np.mean(estimates)) / 2


def ring_ratios(half_periods, section_delays):
    """Ring half period over the section's delay in the running line, for matching tables."""
    rings = np.asarray(half_periods, dtype=float)
    line = np.asarray(section_delays, dtype=float)
    if rings.shape != line.shape or rings.size == 0:
        raise TuningError(f"ring and line tables differ in shape: {rings.shape} and {line.shape}")
    if not (np.all(np.isfinite(rings)) and np.all(np.isfinite(line))) or np.any(rings <= 0) or np.any(line <= 0):
        raise TuningError("ring and line times must be positive numbers")
    return rings / line


def ring_match(half_periods, section_delays):
    """(worst |ratio - 1|, worst spread of the ratio across sections) over points by sections tables."""
    ratio = np.atleast_2d(ring_ratios(half_periods, section_delays))
    worst = float(np.max(np.abs(ratio - 1)))
    spread = float(np.max((ratio.max(axis=1) - ratio.min(axis=1)) / ratio.mean(axis=1)))
    return worst, spread


def edge_skew(rise, fall):
    """Worst |rise - fall| over the cells, from matching lists of each cell's rising and falling delays."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.ndim != 1 or rise.shape != fall.shape or rise.size == 0:
        raise TuningError(f"rise and fall delays differ in shape: {rise.shape} and {fall.shape}")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))) or np.any(rise <= 0) or np.any(fall <= 0):
        raise TuningError("cell delays must be positive numbers")
    return float(np.max(np.abs(rise - fall)))


def supply_sensitivity(delay_low, delay_high, vdd_low, vdd_high):
    """Normalised sensitivity (dD/D)/(dV/V) from the line delay at two supplies."""
    values = [delay_low, delay_high, vdd_low, vdd_high]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values):
        raise TuningError(f"delays and supplies must be positive numbers, not {values!r}")
    if vdd_high == vdd_low:
        raise TuningError("the two supplies are equal")
    middle_delay = (delay_low + delay_high) / 2
    middle_vdd = (vdd_low + vdd_high) / 2
    return ((delay_high - delay_low) / middle_delay) / ((vdd_high - vdd_low) / middle_vdd)


TRIM_MID = 8
TRIM_CODES = range(16)


def trim_steps(codes, delays, mid=TRIM_MID):
    """Trim figures from delays measured at some codes: (mean step, largest step, delay change at the lowest and
    highest code, monotonic), each a share of the delay at the mid code, a step positive where the delay falls."""
    try:
        codes = [int(code) for code in codes]
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError) as error:
        raise TuningError(f"trim codes and delays must be numbers: {error}") from error
    if delays.ndim != 1 or len(codes) != delays.size or delays.size < 3:
        raise TuningError(f"need three codes at least, each with one delay, not {len(codes)} and {delays.shape}")
    if any(code not in TRIM_CODES for code in codes) or any(b <= a for a, b in zip(codes, codes[1:])):
        raise TuningError(f"trim codes must rise through 0 to 15, not {codes}")
    if mid not in codes:
        raise TuningError(f"the mid code {mid} was not measured")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise TuningError("trim delays must be positive numbers")
    centre = delays[codes.index(mid)]
    steps = [(delays[index] - delays[index + 1]) / centre
             for index in range(len(codes) - 1) if codes[index + 1] == codes[index] + 1]
    if not steps:
        raise TuningError("no two adjacent codes were measured, so there is no step")
    steps = np.array(steps)
    monotonic = bool(np.all(np.diff(delays) < 0))
    return float(np.mean(steps)), float(steps[np.argmax(np.abs(steps))]), \
        float(delays[0] / centre - 1), float(delays[-1] / centre - 1), monotonic
