"""Edge and delay measurements on sampled waveforms."""

import numpy as np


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
