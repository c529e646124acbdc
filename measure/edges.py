"""Threshold crossings of sampled waveforms."""

import numpy as np

from . import MeasureError


def crossings(times, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise MeasureError("crossings need two equal vectors of at least two points")
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(times, values, at):
    """Values interpolated at the given times, which must lie inside the record."""
    times = np.asarray(times, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < times[0] or at.max() > times[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, times, values)


def peak_after(times, values, start):
    """Largest value at or after time start; the record must reach past start."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size == 0:
        raise MeasureError("peak needs two equal, non-empty vectors")
    late = times >= start
    if not late.any():
        raise MeasureError(f"the record ends at {times[-1]:.4g} s, before {start:.4g} s")
    return float(values[late].max())
