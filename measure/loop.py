"""Figures of the modulator loop from its cycle-by-cycle samples."""

import numpy as np

from . import MeasureError


def bits_from_levels(levels, threshold):
    levels = np.asarray(levels, dtype=float)
    return np.where(levels > threshold, 1.0, -1.0)


def dc_estimate(bits, v1_first, v1_last, a1):
    """x = mean(y) + (V1[N] - V1[0]) / (a1 N), with y = +-1 and V1 in units of the reference."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0:
        raise MeasureError("no bits in the window")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise MeasureError("bits must be +1 or -1")
    if a1 <= 0:
        raise MeasureError("a1 must be positive")
    return bits.mean() + (v1_last - v1_first) / (a1 * bits.size)


def repeat_period(bits, longest):
    """Shortest period, up to longest, with which the whole record repeats; 0 if none."""
    bits = np.asarray(bits, dtype=float)
    if bits.size < 2 * longest:
        raise MeasureError(f"{bits.size} bits are too few to look for a period up to {longest}")
    for period in range(1, longest + 1):
        if np.array_equal(bits[period:], bits[:-period]):
            return period
    return 0


def fit_integrator(state, drives):
    """Least-squares fit of state[n+1] - state[n] = sum(c_k drive_k[n]) - leakage state[n] + offset.

    Returns the drive coefficients, the leakage, the offset and the rms residual.
    """
    state = np.asarray(state, dtype=float)
    count = state.size - 1
    if count < 8:
        raise MeasureError(f"{state.size} cycles are too few to fit an integrator")
    columns = []
    for drive in drives:
        drive = np.asarray(drive, dtype=float)
        if drive.size < count:
            raise MeasureError("a drive is shorter than the state")
        columns.append(drive[:count])
    columns += [-state[:count], np.ones(count)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the drives do not vary enough to fit the integrator")
    target = np.diff(state)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution[:-2], solution[-2], solution[-1], float(np.sqrt(np.mean(residual ** 2)))


def settled_after(times, outside, what):
    """Time after the last sample flagged outside, or the first time if none is."""
    times = np.asarray(times, dtype=float)
    outside = np.asarray(outside, dtype=bool)
    if outside.shape != times.shape:
        raise MeasureError(f"the {what} record differs in length from its times")
    flagged = np.nonzero(outside)[0]
    if not flagged.size:
        return times[0]
    if flagged[-1] + 1 >= times.size:
        raise MeasureError(f"the {what} never settle within the record")
    return times[flagged[-1] + 1]


def outside_range(records, low, high):
    """Samples at which any record lies outside [low, high]."""
    records = [np.asarray(record, dtype=float) for record in records]
    if not records or any(record.shape != records[0].shape for record in records):
        raise MeasureError("range records must be one or more of equal length")
    if not low < high:
        raise MeasureError("a range needs its low end below its high end")
    return np.any([(record < low) | (record > high) for record in records], axis=0)


def longest_run(bits):
    """Length of the longest run of equal bits."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0:
        raise MeasureError("no bits to look for runs in")
    changes = np.nonzero(np.diff(bits))[0]
    edges = np.concatenate([[-1], changes, [bits.size - 1]])
    return int(np.diff(edges).max())


def ideal_bits(level, cycles, a1=0.2, a2=0.5, a4=0.2):
    """Bits of the ideal loop from rest at a DC input, both integrators delaying, a3 = a1."""
    state1 = state2 = 0.0
    bits = np.empty(cycles)
    for index in range(cycles):
        bit = 1.0 if state2 > 0 else -1.0
        bits[index] = bit
        state1, state2 = state1 + a1 * (level - bit), state2 + a2 * state1 - a4 * bit
    return bits


def in_long_runs(bits, longest):
    """Bits that belong to a run of equal bits longer than longest."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0:
        raise MeasureError("no bits to look for runs in")
    flagged = np.zeros(bits.size, dtype=bool)
    start = 0
    for index in range(1, bits.size + 1):
        if index == bits.size or bits[index] != bits[start]:
            if index - start > longest:
                flagged[start:index] = True
            start = index
    return flagged


def worst_deviation(values, target):
    """The value farthest from target, less target, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to compare with the target")
    return values[np.argmax(np.abs(values - target))] - target


def average_power(times, volts, amperes, start, stop):
    """Mean of volts times amperes over [start, stop], by the trapezoid rule."""
    times = np.asarray(times, dtype=float)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("the power window lies outside the record")
    inside = (times >= start) & (times <= stop)
    product = np.asarray(volts, dtype=float) * np.asarray(amperes, dtype=float)
    return np.trapezoid(product[inside], times[inside]) / (times[inside][-1] - times[inside][0])


def ron_ratio(resistances):
    resistances = np.asarray(resistances, dtype=float)
    if resistances.size < 2:
        raise MeasureError("a ratio needs two or more resistances")
    if np.any(~np.isfinite(resistances)) or np.any(resistances <= 0):
        raise MeasureError("on-resistances must be positive and finite")
    return resistances.max() / resistances.min()
