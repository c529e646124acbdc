"""Total harmonic distortion by a least-squares fit at known frequencies."""

import numpy as np

from . import MeasureError


def harmonic_phasors(times, values, frequency, harmonics):
    """Complex amplitudes c_k of the fundamental and harmonics, values ~ sum Re(c_k exp(j k w t))."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise MeasureError("times and values differ in length")
    if frequency <= 0:
        raise MeasureError("the tone frequency must be positive")
    orders = np.arange(1, harmonics + 1)
    if times.size < 2 * len(orders) + 4:
        raise MeasureError(f"{times.size} samples are too few to fit {harmonics} harmonics")
    span = times[-1] - times[0]
    if span * frequency < 0.9:
        raise MeasureError(f"the record covers {span * frequency:.2f} periods of the tone, under 0.9")

    phase = 2 * np.pi * frequency * (times - times[0])
    basis = [np.ones_like(times)]
    for order in orders:
        basis += [np.cos(order * phase), np.sin(order * phase)]
    matrix = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    pairs = coefficients[1:].reshape(-1, 2)
    return pairs[:, 0] - 1j * pairs[:, 1]


def harmonic_amplitudes(times, values, frequency, harmonics):
    """Amplitudes of the fundamental and of harmonics 2..harmonics, fitted with a DC term."""
    return np.abs(harmonic_phasors(times, values, frequency, harmonics))


def signed_harmonics(times, values, frequency, harmonics):
    """Harmonics 2..harmonics over the fundamental, each signed by its phase against it.

    For values = A cos(th) + sum H_k cos(k th) the result is H_k / A, so a polynomial
    u + c2 u^2 + c3 u^3 on a tone of amplitude A gives c2 A / 2 and c3 A^2 / 4.
    """
    phasors = harmonic_phasors(times, values, frequency, harmonics)
    fundamental = phasors[0]
    if abs(fundamental) == 0:
        raise MeasureError("no fundamental in the record")
    phase = np.angle(fundamental)
    orders = np.arange(2, harmonics + 1)
    return np.real(phasors[1:] * np.exp(-1j * orders * phase)) / abs(fundamental)


def thd_dbc(times, values, frequency, harmonics=9):
    amplitudes = harmonic_amplitudes(times, values, frequency, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental in the record")
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    return 20 * np.log10(max(distortion, 1e-30) / amplitudes[0])
