"""Phase margin from a loop-gain sweep."""

import numpy as np

from . import MeasureError


def phase_margin(frequencies, loop_gain):
    """Margin in degrees at the first unity crossing of the return ratio L (closed loop A/(1+L))."""
    frequencies = np.asarray(frequencies, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequencies.shape != loop_gain.shape or frequencies.size < 3:
        raise MeasureError("frequencies and loop gain must be equal vectors of at least three points")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise")
    if loop_gain[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency (sign or break point wrong)")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")

    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to one within the sweep")
    k = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    # interpolate in log frequency and log magnitude
    x0, x1 = np.log10(frequencies[k - 1]), np.log10(frequencies[k])
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    x = x0 + (0 - m0) * (x1 - x0) / (m1 - m0)
    crossing_phase = np.interp(x, [x0, x1], [phase[k - 1], phase[k]])
    return 180.0 + np.degrees(crossing_phase)


def unity_frequency(frequencies, loop_gain):
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no unity crossing in the sweep")
    k = below[0]
    x0, x1 = np.log10(frequencies[k - 1]), np.log10(frequencies[k])
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    return 10 ** (x0 - m0 * (x1 - x0) / (m1 - m0))
