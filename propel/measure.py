"""Edge and delay measurements on sampled waveforms."""

import collections
import itertools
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


def trace(time, value, name="the waveform", least=2, rising=False, error=MeasureError):
    """(time, value) as arrays of one shape, refused with error unless they are numeric and finite, hold least
    samples or more, and time never falls (with rising set, rises at every sample)."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as problem:
        raise error(f"{name} is not numeric: {problem}") from problem
    if time.ndim != 1 or time.shape != value.shape:
        raise error(f"{name}: time and value differ in shape, {time.shape} and {value.shape}")
    if time.size < least:
        raise error(f"{name} holds {time.size} samples, fewer than the {least} needed")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise error(f"{name} holds a value that is not a number")
    steps = np.diff(time)
    if np.any(steps < 0) or (rising and np.any(steps == 0)):
        raise error(f"{name}: time does not rise from sample to sample")
    return time, value


def series(values, name, size=None, error=MeasureError):
    """values as a one-dimensional array, refused with error unless numeric, finite, not empty and, with size
    given, of that length."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as problem:
        raise error(f"{name} is not numeric: {problem}") from problem
    if values.ndim != 1:
        raise error(f"{name} must be one list of numbers, not shape {values.shape}")
    if values.size == 0:
        raise error(f"{name} is empty")
    if size is not None and values.size != size:
        raise error(f"{name} holds {values.size} values, not {size}")
    if not np.all(np.isfinite(values)):
        raise error(f"{name} holds a value that is not a number")
    return values


def edges(values, name, error=MeasureError):
    """Edge times, refused with error unless they pass series and rise strictly."""
    values = series(values, f"the {name} edges", error=error)
    if np.any(np.diff(values) <= 0):
        raise error(f"the {name} edges are not in rising time order")
    return values


def _check(time, value):
    return trace(time, value)


def _series(values, name, size=None):
    return series(values, name, size)


def positive(value, name, error=MeasureError):
    """value as a float, refused with error unless it is a finite number above zero."""
    try:
        value = float(value)
    except (TypeError, ValueError) as problem:
        raise error(f"{name} is not a number: {value!r}") from problem
    if not math.isfinite(value) or value <= 0:
        raise error(f"{name} must be positive and finite, not {value}")
    return value


def _whole(value):
    try:
        return float(value).is_integer()
    except (TypeError, ValueError):
        return False


def _edges(values, name):
    return edges(values, name)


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
    period = positive(period, "the reference period")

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

    # a lost or extra edge shifts the pairing by one period
    jump = np.nonzero(np.abs(np.diff(delay)) > period / 2)[0]
    if jump.size:
        cycle = jump[0] + 1
        raise MeasureError(f"cycle {cycle}: the delay jumps from {delay[cycle - 1] * 1e9:.4f} to "
                           f"{delay[cycle] * 1e9:.4f} ns, more than T/2, so an edge was lost")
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
    period = positive(period, "the reference period")
    if hold < HOLD_CYCLES:
        raise MeasureError(f"the hold window must be at least {HOLD_CYCLES} cycles, not {hold}")
    static = cycle_mean(delays, hold) - period
    error = np.asarray(delays, dtype=float)[-int(hold):] - period
    return Lock(int(np.all(np.abs(error) <= tolerance)), static)


def _exponential(cycle, amplitude, tau, offset):
    return amplitude * np.exp(-cycle / tau) + offset


def settling(delays, period, release=0, stop=None):
    """Fit D - T = A exp(-n / tau) + c from the release cycle to stop, with f_BW = Fref / (2 pi tau)."""
    period = positive(period, "the reference period")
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
    period = positive(period, "the reference period")
    if abs(positive(fref, "the reference frequency") * period - 1) > 1e-6:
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
    delay = positive(delay, "the line delay")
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
    ring_period = positive(ring_period, "the ring period")
    period = positive(period, "the reference period")

    # round first so that an exact ratio such as 128 does not read as 127.99999
    count = math.floor(round(cycles * period / ring_period, 9))
    return Count(count % 2 ** bits, count >= 2 ** bits)


def ring_window(edges, skip=1, periods=3, jump=0.25, reversal=1e-2):
    """Mean of a fixed window of ring periods from a start: periods skip + 1 to skip + periods.

    edges: rising edge times from the start, of which later ones are ignored. A ring slows for tens of
    periods after its start, and the window leaves that drift in, as the counter does over 64 T.
    A lost or extra edge is refused: every period up to the window's end must lie within jump (a fraction)
    of the one before, and a window of three periods or more must rise or fall throughout, each reversal no
    larger than reversal (a fraction of their mean). A window of two periods has no reversal to judge, so it
    is held to the jump test alone."""
    edges = _edges(edges, "ring")
    if not _whole(skip) or skip < 0 or not _whole(periods) or periods < 2:
        raise MeasureError(f"skip ({skip!r}) and periods ({periods!r}) must be whole, with two periods at least")
    jump = positive(jump, "the jump tolerance")
    reversal = positive(reversal, "the reversal tolerance")
    skip, periods = int(skip), int(periods)
    every = np.diff(edges)[:skip + periods]
    if every.size < skip + periods:
        raise MeasureError(f"{edges.size} ring edges give {every.size} periods, not the {skip + periods} of the window")
    ratios = every[1:] / every[:-1] - 1
    if ratios.size and np.max(np.abs(ratios)) > jump:
        worst = int(np.argmax(np.abs(ratios)))
        raise MeasureError(f"ring period {worst + 2} differs from the one before by {ratios[worst]:+.1%}, "
                           f"more than {jump:.0%}, so an edge was lost or added")
    window = every[skip:]
    mean = float(window.mean())
    steps = np.diff(window) / mean
    if steps.size >= 2 and steps.min() < -reversal and steps.max() > reversal:
        raise MeasureError(f"the ring periods of the window do not move one way (steps from {steps.min():+.2%} "
                           f"to {steps.max():+.2%})")
    return mean


def ring_period_range(count, period, cycles=COUNT_CYCLES, bits=COUNT_BITS):
    """Ring periods P that read count without overflow, as (shortest, longest) with low < P <= high."""
    period = positive(period, "the reference period")
    if not _whole(count) or not 0 <= count < 2 ** bits:
        raise MeasureError(f"a {bits}-bit count runs from 0 to {2 ** bits - 1}, not {count!r}")
    window = cycles * period
    return window / (count + 1), (window / count if count else math.inf)


def chain_times(lin, taps):
    """Crossing times of one edge down a chain: each row holds a lin edge and then the first crossing of
    each tap after the previous tap's crossing, so a chain longer than T pairs its edges correctly.

    lin: edge times of the input. taps: one sorted array of edge times per tap, in chain order (for
    inverting cells, the edges of the alternating direction). Rows whose edge has not reached the last tap
    when the run ends are dropped; a tap missing in the middle of the run is an error.
    """
    lin = _edges(lin, "input")
    columns = [lin]
    for index, edges in enumerate(taps, start=1):
        edges = np.sort(_series(edges, f"tap {index}'s edges")) if len(edges) else np.array([])
        found = following(columns[-1], edges) if edges.size else np.full(lin.shape, np.nan)
        columns.append(found)
    rows = np.column_stack(columns)
    complete = np.all(np.isfinite(rows), axis=1)
    if not complete.any():
        raise MeasureError("no edge of the input reaches the last tap")
    last = int(np.nonzero(complete)[0][-1])
    if not complete[:last + 1].all():
        row = int(np.nonzero(~complete[:last + 1])[0][0])
        tap = int(np.nonzero(~np.isfinite(rows[row]))[0][0])
        raise MeasureError(f"the input edge at {lin[row] * 1e9:.4f} ns has no crossing of tap {tap}")

    # a tap that missed an edge would take the next one, a period late, and push the rest of its row along
    rows = rows[:last + 1]
    for tap in range(1, rows.shape[1]):
        taken, counts = np.unique(rows[:, tap], return_counts=True)
        if np.any(counts > 1):
            raise MeasureError(f"tap {tap} crossing at {taken[counts > 1][0] * 1e9:.4f} ns follows two input "
                               "edges, so an edge was lost")
    return rows


def tap_times(time, lin, taps, level, edge="rise", start=None, end=None):
    """Crossings of lin and of t1, t2 ... for lin edges of one direction between start and end, one row a
    cycle. Odd taps are inverted, so they cross the other way; each tap is found after the one before."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    other = {"rise": "fall", "fall": "rise"}[edge]
    edges = crossings(time, lin, level, edge)
    if start is not None:
        edges = edges[edges >= start]
    if end is not None:
        edges = edges[edges <= end]
    if edges.size == 0:
        raise MeasureError("no input edge inside the window")
    crossed = [crossings(time, value, level, other if index % 2 else edge)
               for index, value in enumerate(taps, start=1)]
    return chain_times(edges, crossed)


def phase_times(rows, phases):
    """Crossings of p0 ... p11 for each row of tap crossings (lin, t1 ... t12): p_k after t_k, p0 after t12.

    phases: rising edge times of each phase, in order p0 ... p11. Returns one row of twelve per tap row."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] < TAPS + 1:
        raise MeasureError(f"tap rows must hold lin and {TAPS} taps, not shape {rows.shape}")
    if len(phases) != TAPS:
        raise MeasureError(f"{len(phases)} phases given, not {TAPS}")
    found = np.column_stack([following(rows[:, TAPS if phase == 0 else phase], _series(phases[phase], f"p{phase}'s edges"))
                             for phase in range(TAPS)])
    if not np.all(np.isfinite(found)):
        row = int(np.nonzero(~np.all(np.isfinite(found), axis=1))[0][0])
        raise MeasureError(f"the tap row at {rows[row, 0] * 1e9:.4f} ns has a phase with no edge after its tap")
    return found


def flag_bracket(ratios, flags, name="the flag"):
    """The two adjacent sweep points (in ratio order) between which a flag changes; it must change once."""
    ratios = _series(ratios, "the sweep points")
    try:
        flags = np.asarray([bool(int(value)) for value in flags])
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a list of 0/1 levels: {error}") from error
    if flags.size != ratios.size:
        raise MeasureError(f"{ratios.size} sweep points but {flags.size} levels of {name}")
    if np.unique(ratios).size != ratios.size:
        raise MeasureError("a sweep point is repeated")
    order = np.argsort(ratios)
    ratios, flags = ratios[order], flags[order]
    changes = np.nonzero(flags[1:] != flags[:-1])[0]
    if changes.size != 1:
        raise MeasureError(f"{name} changes {changes.size} times across the sweep, not once")
    return float(ratios[changes[0]]), float(ratios[changes[0] + 1])


def logic_value(levels, vdd, bits=None):
    """Unsigned value of sampled logic levels, least significant first; a level between 10 and 90 % of
    vdd is refused."""
    levels = _series(levels, "the logic levels", bits)
    vdd = positive(vdd, "the supply")
    middle = np.nonzero((levels > 0.1 * vdd) & (levels < 0.9 * vdd))[0]
    if middle.size:
        raise MeasureError(f"bit {middle[0]} is at {levels[middle[0]]:.3f} V, not a logic level")
    return int(sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2))


def gated_count(rising, falling, enable_on, enable_off, guard=0.0):
    """Rising clock edges that a gate passes when it takes its enable on the falling clock edge: the gate
    opens at the first falling edge after enable_on and closes at the first falling edge after enable_off.

    An enable change within guard of a falling edge has no defined count and is refused."""
    rising = np.sort(_series(rising, "the rising edges"))
    falling = np.sort(_series(falling, "the falling edges"))
    if not enable_on < enable_off:
        raise MeasureError(f"the enable window {enable_on:.4g} to {enable_off:.4g} s is empty")
    for when in (enable_on, enable_off):
        nearest = np.min(np.abs(falling - when))
        if nearest < guard:
            raise MeasureError(f"the enable changes {nearest * 1e12:.1f} ps from a falling clock edge, inside "
                               f"the {guard * 1e12:.0f} ps guard, so the count is not defined")
    opened = following([enable_on], falling)[0]
    closed = following([enable_off], falling)[0]
    if not np.isfinite(opened) or not np.isfinite(closed):
        raise MeasureError("no falling clock edge after the enable changes")
    return int(np.count_nonzero((rising > opened) & (rising < closed)))


def gated_counts(rising, falling, enable_on, enable_off, guard):
    """Every count a gate may pass when an enable change falls within guard of a falling clock edge, where the
    gate may take the change at that edge or at the next one. Sorted; a single count where neither is near."""
    falling_sorted = np.sort(_series(falling, "the falling edges"))
    choices = []
    for when in (enable_on, enable_off):
        nearest = falling_sorted[np.argmin(np.abs(falling_sorted - when))]
        if abs(nearest - when) < guard:
            choices.append((nearest - guard, nearest + guard))
        else:
            choices.append((when,))
    counts = {gated_count(rising, falling, on, off) for on in choices[0] for off in choices[1]}
    return sorted(counts)


def inl(position, delay):
    """(worst deviation from the line through the end positions, mean step) for delays at integer positions.
    A position may be held twice, and each of its delays is judged."""
    position = _series(position, "the positions")
    delay = _series(delay, "the delays", position.size)
    if position.size < 3:
        raise MeasureError("linearity needs three positions or more")
    if np.ptp(position) == 0:
        raise MeasureError("every delay is at one position")
    first, last = np.argmin(position), np.argmax(position)
    step = (delay[last] - delay[first]) / (position[last] - position[first])
    line = delay[first] + (position - position[first]) * step
    return float(np.max(np.abs(delay - line))), float(step)


Settled = collections.namedtuple("Settled", "settled mean spread drift")
StepFit = collections.namedtuple("StepFit", "gain bandwidth amplitude baseline rms cycles")

SETTLE_CYCLES = 16
SETTLE_LEAST = 8
SETTLE_SPREAD = 5e-12
SETTLE_RATE = 0.5e-12


def settled(values, cycles=SETTLE_CYCLES, tolerance=SETTLE_SPREAD, rate=SETTLE_RATE):
    """Whether the last cycles values have settled: each within tolerance of their mean, and the slope of a
    straight-line fit at most rate a cycle, over eight cycles or more.

    Returns Settled(settled, mean, spread (largest distance from the mean), drift (the fit's rise across the
    window))."""
    values = _series(values, "the per-cycle values")
    tolerance = positive(tolerance, "the tolerance")
    rate = positive(rate, "the drift rate")
    if not _whole(cycles) or cycles < SETTLE_LEAST:
        raise MeasureError(f"a settling window is a whole number of {SETTLE_LEAST} cycles or more, not {cycles!r}")
    if values.size < cycles:
        raise MeasureError(f"a settling window of {cycles} cycles needs {cycles} values, only {values.size} are there")
    window = values[-int(cycles):]
    mean = float(window.mean())
    spread = float(np.max(np.abs(window - mean)))
    slope = float(np.polyfit(np.arange(window.size, dtype=float), window, 1)[0])
    drift = slope * (window.size - 1)
    return Settled(spread <= tolerance and abs(slope) <= rate, mean, spread, drift)


def static_error(errors, cycles=SETTLE_CYCLES, tolerance=LOCK_TOLERANCE):
    """Mean of D - T over the last cycles, refused unless that window has settled."""
    state = settled(errors, cycles, tolerance)
    if not state.settled:
        raise MeasureError(f"D - T has not settled over the last {cycles} cycles (spread {state.spread * 1e12:.2f} ps, "
                           f"drift {state.drift * 1e12:+.2f} ps), so no static error is taken")
    return state.mean


STEP_RESIDUAL = 0.05
STEP_OVERSHOOT = 0.1
STEP_RESOLUTION = 1e-12
STEP_SIGNAL = 4
STEP_AGREEMENT = 2
STEP_FOLLOWING = 6
STEP_PRECISION = 0.2


def step_fit(errors, step_cycle, step, fref, cycles=None, baseline_cycles=None):
    """Loop gain a cycle and bandwidth of a DLL from its response to a reference phase step.

    errors: D - T (s) per reference cycle. The reference edges move by step (s, either sign) from cycle
    step_cycle on, which the PFD sees as one period longer by step, so a first-order loop answers with
    e(n) = b + A (1 - g)^(n - step_cycle) from step_cycle on, with A near g step. The baseline b is fitted
    over up to baseline_cycles cycles before the step (all of them by default) together with c (1 - g)^n,
    the rest of a start that had not quite settled, when three or more are there. The fit is refused when A
    has the wrong sign, is under 1 ps or four rms residuals, or differs from g step by more than a factor of
    two, when the rms residual passes 5 % of the step, and when the response crosses the baseline by more
    than 10 % of A (an overshooting, higher-order loop). The bandwidth is -ln(1 - g) Fref / (2 pi).
    Returns StepFit(gain, bandwidth (Hz), amplitude A (s), baseline b (s), rms (s), cycles after the step).
    """
    errors = _series(errors, "the per-cycle errors")
    fref = positive(fref, "the reference frequency")
    try:
        step = float(step)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the step is not a number: {step!r}") from error
    if not math.isfinite(step) or step == 0:
        raise MeasureError(f"the step must be a finite, non-zero time, not {step}")
    if not _whole(step_cycle) or not 0 < step_cycle < errors.size:
        raise MeasureError(f"the step cycle {step_cycle!r} is not inside the run of {errors.size} cycles")
    step_cycle = int(step_cycle)
    if baseline_cycles is not None and (not _whole(baseline_cycles) or baseline_cycles < 1):
        raise MeasureError(f"the baseline is a whole number of cycles, not {baseline_cycles!r}")
    if cycles is not None and (not _whole(cycles) or cycles < 1):
        raise MeasureError(f"the fit runs over a whole number of cycles, not {cycles!r}")

    first = 0 if baseline_cycles is None else max(step_cycle - int(baseline_cycles), 0)
    end = errors.size if cycles is None else min(errors.size, step_cycle + int(cycles))
    if step_cycle - first < 2:
        raise MeasureError(f"only {step_cycle - first} cycle before the step, 2 at least are needed for the baseline")
    if end - step_cycle < STEP_FOLLOWING:
        raise MeasureError(f"{end - step_cycle} cycles after the step are too few for a fit "
                           f"({STEP_FOLLOWING} at least)")

    # fit in units of the step, b, A and c being linear once r = 1 - g is fixed
    size = abs(step)
    value = errors[first:end] / size
    cycle = np.arange(value.size, dtype=float)
    since = cycle - (step_cycle - first)
    after = since >= 0
    transient = step_cycle - first >= 3

    def solve(ratio):
        columns = [np.ones_like(cycle), np.where(after, ratio ** np.clip(since, 0, None), 0.0)]
        if transient:
            columns.append(ratio ** cycle)
        basis = np.column_stack(columns)
        coefficients = np.linalg.lstsq(basis, value, rcond=None)[0]
        residual = value - basis @ coefficients
        return float(residual @ residual), coefficients

    grid = np.linspace(0.0, 0.995, 996)
    costs = [solve(ratio)[0] for ratio in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    found = optimize.minimize_scalar(lambda ratio: solve(ratio)[0], bounds=(low, high), method="bounded",
                                     options={"xatol": 1e-9})
    ratio = float(found.x) if found.fun <= costs[best] else float(grid[best])
    cost, coefficients = solve(ratio)
    baseline, amplitude = coefficients[0] * size, coefficients[1] * size
    start = coefficients[2] * size if transient else 0.0
    rms = math.sqrt(cost / value.size) * size
    gain = 1 - ratio
    expected = gain * step

    # the cost's curvature gives the standard error of r, and so of g
    freedom = value.size - (4 if transient else 3)
    if freedom < 1:
        raise MeasureError(f"{value.size} cycles leave no freedom for a fit of {value.size - freedom} parameters")
    width = 1e-3
    curvature = (solve(min(ratio + width, 1.0))[0] - 2 * cost + solve(max(ratio - width, 0.0))[0]) / width ** 2
    spread = math.sqrt(2 * cost / freedom / curvature) if curvature > 0 else math.inf

    if ratio >= 0.99:
        raise MeasureError("the response does not decay inside the fitted cycles")
    if amplitude * step <= 0:
        raise MeasureError(f"the response of {amplitude * 1e12:+.2f} ps to a step of {step * 1e12:+.1f} ps "
                           "moves the wrong way")

    # a first-order loop never crosses its baseline
    response = errors[first:end][after] - baseline - start * ratio ** cycle[after]
    crossed = -math.copysign(1.0, step) * response
    if crossed.max() > STEP_OVERSHOOT * abs(amplitude):
        at = int(np.argmax(crossed))
        raise MeasureError(f"the response crosses the baseline by {crossed.max() * 1e12:.2f} ps at cycle {at} after "
                           f"the step, more than {100 * STEP_OVERSHOOT:g} % of its {abs(amplitude) * 1e12:.2f} ps: "
                           "not a first-order loop")

    if rms > STEP_RESIDUAL * size:
        raise MeasureError(f"the first-order fit leaves {rms * 1e12:.2f} ps rms, more than "
                           f"{100 * STEP_RESIDUAL:g} % of the {size * 1e12:.1f} ps step")
    if abs(amplitude) < max(STEP_RESOLUTION, STEP_SIGNAL * rms):
        raise MeasureError(f"the response of {amplitude * 1e12:+.2f} ps is too small to fit (at least "
                           f"{STEP_RESOLUTION * 1e12:g} ps and {STEP_SIGNAL} times the {rms * 1e12:.2f} ps rms residual)")
    if spread > STEP_PRECISION * gain:
        raise MeasureError(f"the fit does not pin the gain ({gain:.3f} with a standard error of {spread:.3f}, "
                           f"more than {100 * STEP_PRECISION:g} %)")
    if not 1 / STEP_AGREEMENT <= amplitude / expected <= STEP_AGREEMENT:
        raise MeasureError(f"the response of {amplitude * 1e12:+.2f} ps is not g times the step "
                           f"({expected * 1e12:+.2f} ps at g = {gain:.3f}) within a factor of {STEP_AGREEMENT}")
    if ratio <= 0:
        raise MeasureError("the response settles within one cycle, so the fit gives no bandwidth")
    bandwidth = -math.log(ratio) * fref / (2 * math.pi)
    return StepFit(gain, bandwidth, amplitude, baseline, rms, int(end - step_cycle))


KICK_RESIDUAL = 0.05
KICK_SIGNAL = 2
KICK_RESOLUTION = 1e-12
KICK_PRECISION = 0.2
KICK_GAINS = np.geomspace(0.003, 0.9, 241)
KICK_RATIOS = np.linspace(0.0, 0.96, 49)

KickFit = collections.namedtuple("KickFit", "gain ratio pole_hz share bandwidth baseline course response rms spread "
                                            "share_spread pole_fitted")


def dll_answer(gain, ratio, cycles, steps=(), state=(0.0, 0.0)):
    """D - T per cycle of a DLL whose control reaches the line through one pole, as the edge model's loop has it.

    In cycle n the PFD sees e(n - 1) - s(n), the integrator x adds gain times that, the bias follows with
    y(n) = ratio y(n - 1) + (1 - ratio) x(n), and e(n) = -y(n). state is (x, y) before cycle 0. gain may be an
    array, one row a gain."""
    gain = np.asarray(gain, dtype=float)
    moves = np.zeros(cycles)
    for cycle, size in steps:
        if 0 <= cycle < cycles:
            moves[int(cycle)] += size
    x = np.full(gain.shape, float(state[0]))
    y = np.full(gain.shape, float(state[1]))
    out = np.empty(gain.shape + (cycles,))
    for n in range(cycles):
        x = x + gain * (-y - moves[n])
        y = ratio * y + (1 - ratio) * x
        out[..., n] = -y
    return out


def answer_bandwidth(gain, ratio, fref):
    """-3 dB frequency (Hz) of the answer to a phase step taken as an impulse response, whatever its size."""
    length = 64
    while True:
        answer = dll_answer(gain, ratio, length, [(0, -1.0)])
        if abs(answer[-8:]).max() <= 1e-4 * abs(answer).max() or length >= 2 ** 16:
            break
        length *= 4
    frequency = np.linspace(0, fref / 2, 2001)
    spectrum = np.abs(np.exp(-2j * np.pi * np.outer(frequency / fref, np.arange(length))) @ answer)
    below = np.nonzero(spectrum < spectrum[0] / math.sqrt(2))[0]
    if spectrum[0] <= 0 or below.size == 0:
        raise MeasureError("the fitted answer has no -3 dB frequency below half the reference")
    index = below[0]
    return float(np.interp(spectrum[0] / math.sqrt(2), [spectrum[index], spectrum[index - 1]],
                           [frequency[index], frequency[index - 1]]))


def kick_fit(errors, steps, fref, pole_hz=None, skip=()):
    """Loop gain a cycle, bias pole and bandwidth of a DLL from its answer to reference phase steps, with the
    size of the answer fitted as a share of g times the step.

    errors: D - T (s) per cycle of a window with the loop closed throughout. steps: (cycle in the window, s).
    skip: cycles of the window left out of the fit and of its residual alike. The window is fitted as
    b + c1 h1(n) + c2 h2(n) + a r(n), with h1 and h2 the loop's own modes from any start, r its answer to the
    steps at gain g and pole, and a the share of that answer that arrives. g and the pole then come from the
    answer's course alone, the pole held at pole_hz when given. The fit is refused when its rms residual passes
    5 % of the largest step, when the answer is under 1 ps or two rms residuals, when a is not positive, or
    when g or a is not pinned to 20 %.
    Returns KickFit(gain, ratio, pole_hz, share a, bandwidth (Hz), baseline (s), course (s), answer (s), rms
    (s), standard errors of g and of a, whether the pole was fitted)."""
    errors = _series(errors, "the per-cycle errors")
    fref = positive(fref, "the reference frequency")
    if errors.size < 8:
        raise MeasureError("the window needs at least eight cycles of D - T")
    steps = [(int(cycle), float(size)) for cycle, size in steps]
    if not steps or any(not 2 <= cycle <= errors.size - 4 or size == 0 or not math.isfinite(size)
                        for cycle, size in steps):
        raise MeasureError("each step must be a finite, non-zero size with two cycles before it and four after")
    cycles = errors.size
    weight = np.ones(cycles)
    for cycle in skip:
        if not _whole(cycle) or not 0 <= int(cycle) < cycles:
            raise MeasureError(f"cycle {cycle!r} to skip lies outside the window of {cycles} cycles")
        weight[int(cycle)] = 0.0
    kept = int(weight.sum())
    fixed = pole_hz is not None
    freedom = kept - (6 if fixed else 7)
    if freedom < 1:
        raise MeasureError(f"{kept} cycles leave no freedom for the fit")
    size = max(abs(value) for _, value in steps)
    value = errors / size
    unit = [(cycle, step / size) for cycle, step in steps]

    def solve(gains, ratio):
        gains = np.atleast_1d(np.asarray(gains, dtype=float))
        first = dll_answer(gains, ratio, cycles, state=(1.0, 0.0))
        second = dll_answer(gains, ratio, cycles, state=(0.0, 1.0))
        driven = dll_answer(gains, ratio, cycles, unit)
        found = []
        for row in range(gains.size):
            basis = np.column_stack([np.ones(cycles), first[row], second[row], driven[row]])
            coefficients = np.linalg.lstsq(basis * weight[:, None], value * weight, rcond=None)[0]
            residual = (value - basis @ coefficients) * weight
            found.append((float(residual @ residual), coefficients, basis))
        return found

    if fixed:
        ratios = [math.exp(-2 * math.pi * positive(pole_hz, "the bias pole") / fref)]
    else:
        ratios = KICK_RATIOS
    best = None
    for ratio in ratios:
        for gain, (cost, *_) in zip(KICK_GAINS, solve(KICK_GAINS, ratio)):
            if best is None or cost < best[0]:
                best = (cost, gain, ratio)

    # refine about the best point
    _, gain, ratio = best
    for _ in range(3):
        gains = np.clip(gain * np.geomspace(0.97, 1.03, 13), KICK_GAINS[0], KICK_GAINS[-1])
        near = [ratio] if fixed else np.clip(ratio + np.linspace(-0.01, 0.01, 11), 0.0, 0.985)
        for trial in near:
            for trial_gain, (cost, *_) in zip(gains, solve(gains, trial)):
                if cost < best[0]:
                    best = (cost, trial_gain, trial)
        _, gain, ratio = best
    cost, coefficients, basis = solve(gain, ratio)[0]
    rms = math.sqrt(cost / kept) * size
    share = float(coefficients[3])
    answer = basis[:, 3] * share * size
    course = basis[:, :3] @ coefficients[:3] * size

    # standard errors: g from the cost's curvature in ln g, a from the covariance with ln g beside the linear
    # terms, because a and g trade against each other in the first cycles of the answer
    width = 0.02
    around = solve([gain * math.exp(width), gain * math.exp(-width)], ratio)
    curvature = (around[0][0] - 2 * cost + around[1][0]) / width ** 2
    spread = gain * math.sqrt(2 * cost / freedom / curvature) if curvature > 0 else math.inf
    shifted = [basis_at @ coefficients for _, _, basis_at in around]
    jacobian = np.column_stack([basis, (shifted[0] - shifted[1]) / (2 * width)]) * weight[:, None]
    try:
        share_spread = math.sqrt(cost / freedom * np.linalg.inv(jacobian.T @ jacobian)[3, 3])
    except np.linalg.LinAlgError:
        share_spread = math.inf

    if rms > KICK_RESIDUAL * size:
        raise MeasureError(f"the fit leaves {rms * 1e12:.2f} ps rms, more than {100 * KICK_RESIDUAL:g} % of the "
                           f"{size * 1e12:.1f} ps step")
    if share <= 0:
        raise MeasureError(f"the answer arrives with a share of {share:+.3f} of g times the step, so it moves the "
                           "wrong way")
    peak = float(np.max(np.abs(answer)))
    if peak < max(KICK_RESOLUTION, KICK_SIGNAL * rms):
        raise MeasureError(f"the answer of {peak * 1e12:.2f} ps is too small to fit (at least "
                           f"{KICK_RESOLUTION * 1e12:g} ps and {KICK_SIGNAL} times the {rms * 1e12:.2f} ps rms "
                           "residual)")
    if spread > KICK_PRECISION * gain:
        raise MeasureError(f"the fit does not pin the gain ({gain:.3f} with a standard error of {spread:.3f}, more "
                           f"than {100 * KICK_PRECISION:g} %)")
    if share_spread > KICK_PRECISION * share:
        raise MeasureError(f"the fit does not pin the answer's share ({share:.3f} with a standard error of "
                           f"{share_spread:.3f}, more than {100 * KICK_PRECISION:g} %)")
    bandwidth = answer_bandwidth(gain, ratio, fref)
    pole = -math.log(ratio) * fref / (2 * math.pi) if ratio > 0 else math.inf
    return KickFit(float(gain), float(ratio), float(pole), share, bandwidth, float(coefficients[0] * size), course,
                   answer, rms, float(spread), float(share_spread), not fixed)


LOCK_HOLD = 16
LOCK_START = 0.05
LOCK_TIME_CONSTANTS = 5
LOCK_GAIN_RATIO = 1 / 3

LockRun = collections.namedtuple("LockRun", "locked reasons held_from start_offset time_constant gain_ratio")


def held_window(errors, hold=LOCK_HOLD, tolerance=LOCK_TOLERANCE):
    """Index of the first of hold cycles in a row with |D - T| within tolerance, or None."""
    run = 0
    for cycle, error in enumerate(errors):
        run = run + 1 if abs(error) <= tolerance else 0
        if run == hold:
            return cycle - hold + 1
    return None


def lock_run(errors, period, start_error, cycles, gain, slope_lock, slope_vcal, hold=LOCK_HOLD,
             tolerance=LOCK_TOLERANCE):
    """Lock of a loop released off lock, from D - T per cycle with the loop closed.

    errors: D - T (s) from the cycle the pump turns on to the last cycle that counts (before any phase step).
    start_error: D - T with the pump still off at the start. cycles: length of the whole run from the pump's
    start, in reference cycles. gain: the loop's correction a cycle, whose inverse is its time constant.
    slope_lock, slope_vcal: dD/dvctrl (s/V) of the line at the lock point and at vcal.

    Locked needs the start at least 5 % of T off, |D - T| within tolerance for hold cycles in a row, a run of
    at least five time constants and a line gain at lock of at least a third of that at vcal. Returns
    LockRun(locked, reasons for a miss, first cycle of the held window or None, start offset as a share of T,
    time constant in cycles, gain ratio)."""
    errors = series(errors, "D - T with the loop closed")
    period = positive(period, "the reference period")
    start = float(series([start_error], "D - T at the start")[0])
    cycles = positive(cycles, "the run's length")
    gain = positive(gain, "the loop gain a cycle")
    slope_vcal = float(series([slope_vcal], "dD/dvctrl at vcal")[0])
    slope_lock = float(series([slope_lock], "dD/dvctrl at lock")[0])
    if slope_vcal == 0:
        raise MeasureError("the line's dD/dvctrl at vcal is zero, so no gain ratio can be taken")
    if not _whole(hold) or hold < 1:
        raise MeasureError(f"a hold is a whole number of cycles, not {hold!r}")

    reasons = []
    offset = abs(start) / period
    if offset < LOCK_START:
        reasons.append(f"the run started {offset * 100:.1f} % of T off lock, under {LOCK_START * 100:g} %")

    inside = np.abs(errors) <= tolerance
    held_from = held_window(errors, hold, tolerance)
    if held_from is None:
        longest = max((len(list(group)) for within, group in itertools.groupby(inside) if within), default=0)
        reasons.append(f"D - T held within {tolerance * 1e12:g} ps for at most {longest} cycles in a row, "
                       f"not {int(hold)}")

    constant = 1 / gain
    if cycles < LOCK_TIME_CONSTANTS * constant:
        reasons.append(f"the run of {cycles:g} cycles is under {LOCK_TIME_CONSTANTS} time constants of "
                       f"{constant:.1f} cycles")

    ratio = slope_lock / slope_vcal
    if ratio < LOCK_GAIN_RATIO:
        reasons.append(f"the line's gain at lock is {ratio:.2f} of its gain at vcal, under a third")
    return LockRun(not reasons, reasons, held_from, offset, constant, ratio)


def chord_slope(points, values, at):
    """Slope of the piecewise-linear curve through (points, values) at `at`, from the segment that holds it,
    or the end segment nearest it."""
    points = series(points, "the control points")
    values = series(values, "the values at the control points", size=points.size)
    if points.size < 2 or np.any(np.diff(points) <= 0):
        raise MeasureError("a slope needs two or more control points in rising order")
    at = float(series([at], "the point of the slope")[0])
    segment = int(np.clip(np.searchsorted(points, at) - 1, 0, points.size - 2))
    return float((values[segment + 1] - values[segment]) / (points[segment + 1] - points[segment]))
