"""Start-up of bias nodes from their enable."""

import math

import numpy as np

from .measure import MeasureError, crossings, trace


def _trace(time, value, name):
    return trace(time, value, name, least=4, rising=True)


def enable_time(time, enable, level):
    """The one rising crossing of the enable."""
    time, enable = _trace(time, enable, "the enable")
    rises = crossings(time, enable, level, "rise")
    if rises.size != 1:
        raise MeasureError(f"the enable rose {rises.size} times, not once")
    if crossings(time, enable, level, "fall").size:
        raise MeasureError("the enable fell during the run")
    return float(rises[0])


def settle_time(time, value, enable, quiet, tolerance=0.01, floor=0.0, name="the trace", off=None):
    """(time from enable until value stays within its band of the final value, final value).

    The final value is the mean over the last `quiet` seconds, and the band is tolerance times its magnitude,
    but at least floor. The trace must sit outside that band before the enable, or before off where the
    enable's own edge couples into it, so a node that was already on is refused rather than timed, and it
    must hold within the band over the quiet stretch.
    """
    time, value = _trace(time, value, name)
    try:
        enable, quiet, tolerance, floor = (float(item) for item in (enable, quiet, tolerance, floor))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: a setting is not a number: {error}") from error
    if not all(math.isfinite(item) for item in (enable, quiet, tolerance, floor)):
        raise MeasureError(f"{name}: a setting is not finite")
    if quiet <= 0 or tolerance < 0 or floor < 0 or tolerance == floor == 0:
        raise MeasureError(f"{name}: the quiet stretch and the band must be positive")
    if not time[0] < enable < time[-1] - quiet:
        raise MeasureError(f"{name}: the enable at {enable:.4g} s is not inside the run before its quiet stretch")

    tail = time >= time[-1] - quiet
    final = float(np.mean(value[tail]))
    band = max(tolerance * abs(final), floor)
    if np.any(np.abs(value[tail] - final) > band):
        raise MeasureError(f"{name} does not settle: it still moves by {np.ptp(value[tail]):.4g} "
                           f"over the last {quiet:.3g} s, against a band of {band:.4g}")

    if off is None:
        off = enable
    if not time[0] < off <= enable:
        raise MeasureError(f"{name}: the off time {off:.4g} s is not inside the run before the enable")
    before = time < off
    if not np.any(before):
        raise MeasureError(f"{name} has no sample before the enable")
    if abs(value[before][-1] - final) <= band:
        raise MeasureError(f"{name} was already within {band:.4g} of its final value {final:.4g} before the "
                           "enable, so its start-up cannot be measured")

    after = np.nonzero(time >= enable)[0]
    outside = after[np.abs(value[after] - final) > band]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasureError(f"{name} is outside its band at the end of the run")

    # interpolate the entry into the band
    edge = final + math.copysign(band, value[last] - final)
    step = value[last + 1] - value[last]
    share = (edge - value[last]) / step if step else 1.0
    entered = time[last] + min(max(share, 0.0), 1.0) * (time[last + 1] - time[last])
    return float(entered - enable), final


def startup(time, traces, enable, quiet, tolerance=0.01, off=None):
    """(slowest start-up, its trace name, {name: (start-up, final)}) over traces, a {name: values or
    (values, floor)} dict."""
    if not traces:
        raise MeasureError("no trace to time")
    found = {}
    for name, entry in traces.items():
        values, floor = entry if isinstance(entry, tuple) else (entry, 0.0)
        found[name] = settle_time(time, values, enable, quiet, tolerance, floor, name, off)
    slowest = max(found, key=lambda name: found[name][0])
    return found[slowest][0], slowest, found
