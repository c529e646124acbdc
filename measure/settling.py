"""Settling time of a step against a late final value."""

import numpy as np

from . import MeasureError


def settle_time(times, values, start, tolerance=5e-4, final_window=2e-9, least_hold=200e-9):
    """Time after start when values last leave the band of tolerance times the step about the final value."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 3:
        raise MeasureError("times and values must be equal vectors of at least three points")
    if not times[0] <= start < times[-1]:
        raise MeasureError("the step starts outside the record")
    if times[-1] - start < least_hold:
        raise MeasureError(
            f"the record ends {(times[-1] - start) * 1e9:.1f} ns after the step, under {least_hold * 1e9:.0f} ns")

    late = times >= times[-1] - final_window
    final = values[late].mean()
    initial = np.interp(start, times, values)
    step = abs(final - initial)
    if step == 0:
        raise MeasureError("no step in the record")
    band = tolerance * step

    after = times >= start
    outside = np.nonzero(np.abs(values[after] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    window_times = times[after]
    window_values = np.abs(values[after] - final)
    if last + 1 >= window_times.size:
        raise MeasureError("the step never settles within the record")
    # interpolate the last exit from the band
    t0, t1 = window_times[last], window_times[last + 1]
    e0, e1 = window_values[last], window_values[last + 1]
    exit_time = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return exit_time - start
