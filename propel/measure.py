"""Edge and delay measurements on sampled waveforms."""

import collections
import math
import warnings

import numpy as np
from scipy import optimize

HOLD_CYCLES = 20
LOCK_TOLERANCE = 20e-12
COUNT_CYCLES = 64
COUNT_BITS = 9
TAPS = 12

Lock = collections.namedtuple("Lock", "locked static_error")
Settling = collections.namedtuple("Settling", "amplitude tau offset bandwidth_mhz")
Spacing = collections.namedtuple("Spacing", "worst even_to_odd odd_to_even")
Count = collections.namedtuple("Count", "value overflow")


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def _series(values, name, size=None):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from error
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one list of numbers, not shape {values.shape}")
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if size is not None and values.size != size:
        raise MeasureError(f"{name} holds {values.size} values, not {size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return values


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive and finite, not {value}")
    return value


def _whole(value):
    try:
        return float(value).is_integer()
    except (TypeError, ValueError):
        return False


def _edges(values, name):
    values = _series(values, f"the {name} edges")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"the {name} edges are not in rising time order")
    return values


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    time, value = _check(time, value)
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(time, value, level, skip=1):
    """Mean period between rising crossings, after skipping the first few."""
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} rising edges after skipping {skip}, too few for a period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def following(start, end):
    """For each start time, the first end time at or after it (nan where there is none)."""
    start = np.asarray(start, dtype=float)
    end = np.sort(np.asarray(end, dtype=float))
    index = np.searchsorted(end, start, side="left")
    found = np.full(start.shape, np.nan)
    inside = index < end.size
    found[inside] = end[index[inside]]
    return found


def delays(start, end):
    """Delay from each start edge to the first end edge after it; start edges with no end are dropped."""
    found = following(start, end)
    keep = np.isfinite(found)
    return np.asarray(start, dtype=float)[keep], found[keep] - np.asarray(start, dtype=float)[keep]


def line_delays(lin, t12, period):
    """Line delay D of each cycle, the k-th rising edge of t12 paired with the k-th of lin."""
    lin = _edges(lin, "lin")
    t12 = _edges(t12, "t12")
    period = _positive(period, "the reference period")

    # the last one or two lin edges may still be in the line when the run ends
    if t12.size > lin.size:
        raise MeasureError(f"t12 has {t12.size} rising edges and lin only {lin.size}, so the line did not start quiet")
    if lin.size - t12.size > 2:
        raise MeasureError(f"lin has {lin.size} rising edges and t12 only {t12.size}, "
                           "more than a line shorter than 2T can hold")

    delay = t12 - lin[:t12.size]
    outside = np.nonzero((delay <= 0) | (delay >= 2 * period))[0]
    if outside.size:
        cycle = outside[0]
        reason = "before its input edge" if delay[cycle] <= 0 else "two periods or more after it"
        raise MeasureError(f"cycle {cycle}: t12 at {t12[cycle] * 1e9:.4f} ns comes {reason} "
                           f"(lin at {lin[cycle] * 1e9:.4f} ns), a delay outside 0 to 2T")
    return delay


def cycle_mean(values, count):
    """Mean of the last count per-cycle values, so whole cycles are averaged whatever the duty cycle."""
    values = _series(values, "the per-cycle values")
    if not _whole(count) or count < 1:
        raise MeasureError(f"a window is a whole number of cycles, not {count!r}")
    if values.size < count:
        raise MeasureError(f"a window of {count} cycles needs {count} values, only {values.size} are there")
    return float(np.mean(values[-int(count):]))


def lock(delays, period, hold=HOLD_CYCLES, tolerance=LOCK_TOLERANCE):
    """Lock flag, 1 when |D - T| stays within tolerance over the last hold cycles, and the mean of D - T there."""
    period = _positive(period, "the reference period")
    if hold < HOLD_CYCLES:
        raise MeasureError(f"the hold window must be at least {HOLD_CYCLES} cycles, not {hold}")
    static = cycle_mean(delays, hold) - period
    error = np.asarray(delays, dtype=float)[-int(hold):] - period
    return Lock(int(np.all(np.abs(error) <= tolerance)), static)


def _exponential(cycle, amplitude, tau, offset):
    return amplitude * np.exp(-cycle / tau) + offset


def settling(delays, period, release=0, stop=None):
    """Fit D - T = A exp(-n / tau) + c from the release cycle to stop, with f_BW = Fref / (2 pi tau)."""
    period = _positive(period, "the reference period")
    deviation = _series(delays, "the per-cycle delays")[release:stop] - period
    if deviation.size < 8:
        raise MeasureError(f"{deviation.size} cycles from the release are too few for a settling fit (8 at least)")

    # fit in units of the step so the solver's tolerances apply
    scale = np.ptp(deviation)
    if scale == 0:
        raise MeasureError("D - T does not move, so there is no step to fit")
    cycle = np.arange(deviation.size, dtype=float)
    value = deviation / scale

    # start from the settled tail and the 1/e point
    offset = float(np.mean(value[-max(deviation.size // 4, 2):]))
    amplitude = float(value[0] - offset)
    inside = np.nonzero(np.abs(value - offset) < abs(amplitude) / math.e)[0]
    tau = float(max(inside[0], 1)) if inside.size else deviation.size / 2

    shortest, longest = 0.05, 100.0 * deviation.size
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", optimize.OptimizeWarning)
            fit, covariance = optimize.curve_fit(_exponential, cycle, value, p0=(amplitude, tau, offset),
                                                 bounds=([-np.inf, shortest, -np.inf], [np.inf, longest, np.inf]),
                                                 max_nfev=2000)
    except (RuntimeError, ValueError, optimize.OptimizeWarning) as error:
        raise MeasureError(f"the settling fit did not converge: {error}") from error

    # a tau on its bound or with a wide spread means the data did not settle as one exponential
    amplitude, tau, offset = fit
    spread = math.sqrt(covariance[1, 1]) if np.isfinite(covariance[1, 1]) else math.inf
    if tau >= 0.99 * longest or tau <= 1.01 * shortest or spread > 0.5 * tau:
        raise MeasureError(f"the settling fit does not pin tau ({tau:.3g} cycles, spread {spread:.3g})")
    return Settling(float(amplitude * scale), float(tau), float(offset * scale),
                    1 / (2 * math.pi * float(tau) * period) / 1e6)


def lock_figures(delays, period, fref, hold=HOLD_CYCLES):
    """Lock flag, static error (s), settling tau (cycles) and bandwidth (Hz) of a run released at its first cycle."""
    period = _positive(period, "the reference period")
    if abs(_positive(fref, "the reference frequency") * period - 1) > 1e-6:
        raise MeasureError(f"a reference of {fref / 1e6:g} MHz does not have a period of {period * 1e9:g} ns")
    held = lock(delays, period, hold)
    fit = settling(delays, period)
    return {"locked": held.locked, "static_error": held.static_error, "tau": fit.tau,
            "bandwidth": fit.bandwidth_mhz * 1e6}


def tap_spacing_errors(times):
    """Spacing errors (t_k - t_(k-1)) - D/12 for k = 1 to 12 of one edge crossing lin, t1 ... t12."""
    times = _series(times, "the tap times", TAPS + 1)
    steps = np.diff(times)
    if np.any(steps <= 0):
        tap = int(np.nonzero(steps <= 0)[0][0]) + 1
        raise MeasureError(f"tap {tap} is crossed no later than tap {tap - 1}")
    return steps - (times[-1] - times[0]) / TAPS


def phase_spacing_errors(times, delay):
    """Spacing errors of p0 ... p11 from one edge, p0 from t12 closing the chain as step 12 and p0 - D opening it."""
    times = _series(times, "the phase times", TAPS)
    delay = _positive(delay, "the line delay")
    chain = np.concatenate([[times[0] - delay], times[1:], [times[0]]])
    steps = np.diff(chain)
    if np.any(steps <= 0):
        step = int(np.nonzero(steps <= 0)[0][0]) + 1
        raise MeasureError(f"p{step % TAPS} is crossed no later than the phase before it")
    return steps - delay / TAPS


def worst_spacing(errors):
    """Worst absolute spacing error of steps k = 1 to 12, overall, even-to-odd (k odd) and odd-to-even (k even)."""
    size = np.abs(_series(errors, "the spacing errors", TAPS))
    return Spacing(float(size.max()), float(size[0::2].max()), float(size[1::2].max()))


def ring_count(ring_period, period, cycles=COUNT_CYCLES, bits=COUNT_BITS):
    """Counter value (floor of cycles T / P, modulo 2^bits) and overflow flag for a ring of period P."""
    ring_period = _positive(ring_period, "the ring period")
    period = _positive(period, "the reference period")

    # round first so that an exact ratio such as 128 does not read as 127.99999
    count = math.floor(round(cycles * period / ring_period, 9))
    return Count(count % 2 ** bits, count >= 2 ** bits)


def ring_period_range(count, period, cycles=COUNT_CYCLES, bits=COUNT_BITS):
    """Ring periods P that read count without overflow, as (shortest, longest) with low < P <= high."""
    period = _positive(period, "the reference period")
    if not _whole(count) or not 0 <= count < 2 ** bits:
        raise MeasureError(f"a {bits}-bit count runs from 0 to {2 ** bits - 1}, not {count!r}")
    window = cycles * period
    return window / (count + 1), (window / count if count else math.inf)
