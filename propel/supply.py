"""Edge displacement under supply ripple, and leakage from the kit's Liberty."""

import collections
import math
import re
from pathlib import Path

import numpy as np

from . import measure

Displacement = collections.namedtuple("Displacement", "deviation peak_to_peak")
Tone = collections.namedtuple("Tone", "amplitude phase")
Onset = collections.namedtuple("Onset", "amplitude phase offset decay tau residual drift corrected")
Settled = collections.namedtuple("Settled", "value decay tau residual")

# an edge further than this share of a period from the one before it is taken as lost or extra
EDGE_SLACK = 0.5


class SupplyError(ValueError):
    pass


def _edges(values, name):
    return measure.edges(values, name, error=SupplyError)


def _regular(edges, period, name):
    steps = np.diff(edges)
    wrong = np.nonzero(np.abs(steps - period) > EDGE_SLACK * period)[0]
    if wrong.size:
        index = int(wrong[0])
        raise SupplyError(f"the {name} edges at {edges[index] * 1e9:.4f} and {edges[index + 1] * 1e9:.4f} ns are "
                          f"{steps[index] / period:.2f} periods apart, so an edge is lost or extra")


def displacement(reference, output, period, start, cycles):
    """Deviation from its mean of output_k - reference_k over `cycles` output edges from `start`.

    Each output edge is paired with the reference edge that precedes the first one by the same count, so a
    latency of any number of periods gives the same deviation.
    """
    reference = _edges(reference, "reference")
    output = _edges(output, "output")
    try:
        period = float(period)
        start = float(start)
    except (TypeError, ValueError) as error:
        raise SupplyError(f"the period and start must be numbers: {error}") from error
    if not math.isfinite(period) or period <= 0 or not math.isfinite(start):
        raise SupplyError(f"a period of {period} s from {start} s cannot be measured")
    if int(cycles) != cycles or cycles < 2:
        raise SupplyError(f"a window is two or more whole cycles, not {cycles!r}")
    cycles = int(cycles)

    window = output[output >= start]
    if window.size < cycles:
        raise SupplyError(f"only {window.size} output edges after {start * 1e9:.3f} ns, {cycles} needed")
    window = window[:cycles]
    # the edges just outside the window count too, so a lost first or last edge is caught
    _regular(output[max(np.searchsorted(output, window[0]) - 1, 0):np.searchsorted(output, window[-1]) + 2],
              period, "output")

    first = int(np.searchsorted(reference, window[0], side="right")) - 1
    if first < 0:
        raise SupplyError(f"no reference edge comes before the output edge at {window[0] * 1e9:.4f} ns")
    if first + cycles > reference.size:
        raise SupplyError(f"the reference has {reference.size - first} edges from the window's start, {cycles} needed")
    paired = reference[first:first + cycles]
    _regular(reference[first:first + cycles + 1], period, "reference")

    offset = window - paired
    deviation = offset - offset.mean()
    return Displacement(deviation, float(np.ptp(deviation)))


def ripple_sensitivity(peak_to_peak, delay, ripple_peak, vdd):
    """Normalised supply sensitivity (dD/D)/(dV/V) implied by the last tap's peak-to-peak displacement under a
    sine of ripple_peak on a supply of vdd, with the line at delay.

    The last tap's edge lags its reference edge by D, so a sine of amplitude dV on the supply moves it by a sine
    of amplitude S D dV / V and the displacement is twice that: S = (peak_to_peak / 2 / D) / (dV / V). The
    magnitude is taken, as for the static figure.
    """
    values = {"the displacement": peak_to_peak, "the line delay": delay, "the ripple": ripple_peak, "the supply": vdd}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise SupplyError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "the displacement"):
            raise SupplyError(f"{name} must be a positive number, not {value!r}")
    return float(peak_to_peak / 2 / delay) / float(ripple_peak / vdd)


def tone(deviation, period, frequency):
    """Amplitude and phase (rad) of the sine at `frequency` that best fits a per-cycle deviation."""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 1 or deviation.size < 4 or not np.all(np.isfinite(deviation)):
        raise SupplyError("a tone fit needs four or more finite values")
    angle = 2 * math.pi * frequency * period * np.arange(deviation.size)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    return Tone(float(math.hypot(sine, cosine)), float(math.atan2(cosine, sine)))


def _series_at(times, values, least):
    return measure.trace(times, values, "the fit's input", least=least, rising=True, error=SupplyError)


def _time_constants(taus):
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    if taus.size == 0 or not np.all(np.isfinite(taus)) or np.any(taus <= 0):
        raise SupplyError("the time constants to try must be positive numbers")
    return taus


def _least_squares(columns, values):
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise SupplyError("the fit's terms cannot be told apart on these samples")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients, values - basis @ coefficients


def _best_decay(columns, values, span, taus):
    """The least-squares fit of columns and one decay exp(-span / tau), for the tau of taus that leaves the least
    residual. Returns (tau, coefficients with the decay's last, residuals, the decay's column)."""
    best = None
    for tau in taus:
        decay = np.exp(-span / tau)
        coefficients, left = _least_squares(list(columns) + [decay], values)
        if best is None or np.sum(left ** 2) < best[0]:
            best = (float(np.sum(left ** 2)), float(tau), coefficients, left, decay)
    return best[1:]


def onset(times, deviation, frequency, taus, harmonics=2):
    """Fit of a deviation sampled at `times` to a tone at `frequency` with its harmonics up to `harmonics`, a
    constant and one decay exp(-(t - times[0]) / tau), tau the one of `taus` that leaves the least residual.

    amplitude and phase are the fundamental's. corrected is the deviation less the fitted decay, and residual
    the rms of what the fit leaves. drift is the change over the samples of a straight line fitted beside all of
    these terms at the same tau.
    """
    times, deviation = _series_at(times, deviation, 7)
    taus = _time_constants(taus)
    frequency = measure.positive(frequency, "the tone's frequency", error=SupplyError)

    if int(harmonics) != harmonics or harmonics < 1:
        raise SupplyError(f"a tone has one or more harmonics, not {harmonics!r}")

    angle = 2 * math.pi * frequency * times
    span = times - times[0]
    fixed = [np.sin(angle), np.cos(angle), np.ones_like(times)]
    for order in range(2, int(harmonics) + 1):
        fixed += [np.sin(order * angle), np.cos(order * angle)]

    tau, coefficients, left, decay = _best_decay(fixed, deviation, span, taus)
    (sine, cosine, offset), amplitude = coefficients[:3], coefficients[-1]
    line, _ = _least_squares(fixed + [decay, span], deviation)
    return Onset(float(math.hypot(sine, cosine)), float(math.atan2(cosine, sine)), float(offset), float(amplitude),
                 tau, float(np.sqrt(np.mean(left ** 2))), float(line[-1] * span[-1]), deviation - amplitude * decay)


def settled(times, values, taus):
    """Final value of samples that settle as c + A exp(-(t - times[0]) / tau), tau the one of `taus` that leaves
    the least residual (rms)."""
    times, values = _series_at(times, values, 4)
    taus = _time_constants(taus)
    tau, (value, amplitude), left, _ = _best_decay([np.ones_like(times)], values, times - times[0], taus)
    return Settled(float(value), float(amplitude), tau, float(np.sqrt(np.mean(left ** 2))))


def _supply_series(time, values, vdd, start, stop, what):
    """(time, values, vdd, start, stop) as numbers, refused unless the window lies inside a rising time axis."""
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
        vdd, start, stop = float(vdd), float(start), float(stop)
    except (TypeError, ValueError) as error:
        raise SupplyError(f"the {what} is not numeric: {error}") from error
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SupplyError(f"time and {what} must be equal lists of two or more samples, not {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and math.isfinite(vdd)):
        raise SupplyError(f"the {what} holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise SupplyError("time does not rise from sample to sample")
    if not time[0] <= start < stop <= time[-1]:
        raise SupplyError(f"the window {start:.4g} to {stop:.4g} s is not inside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return time, values, vdd, start, stop


def average_power(time, current, vdd, start, stop):
    """Power (W) drawn from a supply over start to stop: the mean of -current (a source's current, negative while
    it delivers) times vdd, integrated on the simulator's own points."""
    time, current, vdd, start, stop = _supply_series(time, current, vdd, start, stop, "supply current")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return -float(np.trapezoid(values, points)) / (stop - start) * vdd


# the simulator integrates each metered supply current into a capacitor of this size
METER_FARADS = 1e-12


def charge_meter(source, node):
    """Deck lines that integrate a voltage source's current into `node`, in volts of METER_FARADS. The simulator
    integrates it with the same formula as the circuit's own charges, so the edges' large displacement currents
    cancel over a cycle, where a sum over the written points of the current leaves a residue."""
    return [f"f{node} 0 {node} {source} 1", f"c{node} {node} 0 {METER_FARADS:g}", f".ic v({node})=0"]


def metered_power(time, meter, vdd, start, stop):
    """Power (W) drawn from a supply over start to stop, from its charge meter's voltage."""
    time, meter, vdd, start, stop = _supply_series(time, meter, vdd, start, stop, "charge meter")
    charge = (np.interp(stop, time, meter) - np.interp(start, time, meter)) * METER_FARADS
    return -charge / (stop - start) * vdd


def liberty_leakage(path, cells):
    """{cell: mean leakage power in the Liberty's units} for the named cells, from cell_leakage_power."""
    text = Path(path).read_text()
    found = {}
    for cell in cells:
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
        if not match:
            raise SupplyError(f"{path} has no cell {cell}")
        tail = text[match.end():]
        following = re.search(r'^\s*cell\s*\(', tail, re.M)
        body = tail[:following.start()] if following else tail
        value = re.search(r'^\s*cell_leakage_power\s*:\s*([-+0-9.eE]+)', body, re.M)
        if not value:
            raise SupplyError(f"cell {cell} in {path} gives no cell_leakage_power")
        found[cell] = float(value[1])
    return found


def liberty_unit(path):
    """Leakage power unit of a Liberty file in watts."""
    text = Path(path).read_text()[:20000]
    match = re.search(r'leakage_power_unit\s*:\s*"?\s*([0-9.]+)\s*([munpf]?)W', text)
    if not match:
        raise SupplyError(f"{path} states no leakage_power_unit")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]
    return float(match[1]) * scale


def cycle_means(time, values, edges):
    """Mean of a sampled waveform over each cycle from one edge to the next, integrated on the samples."""
    time, values = measure.trace(time, values, error=SupplyError)
    edges = _edges(edges, "cycle")
    if edges.size < 2:
        raise SupplyError("a cycle mean needs two or more edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise SupplyError(f"the edges run from {edges[0]:.4g} to {edges[-1]:.4g} s, outside the waveform")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
        means.append(float(np.trapezoid(samples, points)) / (stop - start))
    return np.array(means)


def kept_band(delays, period):
    """The band whose ring count, about 128 T/D, is nearest 128, the slower band on a tie."""
    try:
        items = sorted((int(band), float(delay)) for band, delay in dict(delays).items())
        period = float(period)
    except (TypeError, ValueError) as error:
        raise SupplyError(f"the band delays are not numbers: {error}") from error
    if not items:
        raise SupplyError("no band was measured")
    if not math.isfinite(period) or period <= 0 or any(not math.isfinite(delay) or delay <= 0 for _, delay in items):
        raise SupplyError("the period and every band's delay must be positive numbers")
    return min(items, key=lambda item: (abs(period / item[1] - 1), item[0]))[0]
