"""SNDR of a single-bit stream from a windowed FFT."""

import numpy as np
from scipy.signal.windows import kaiser

from . import MeasureError

# the window of "System design and simulation verification of analog sigma-delta
# modulators" (in translation), section 8; its sidelobes sit near -190 dB
KAISER_BETA = 20.0
# bins on either side of a pure tone's peak that hold its main lobe
LOBE_BINS = int(np.ceil(np.sqrt(1 + (KAISER_BETA / np.pi) ** 2)))
# neighbouring bins whose mean stands in for the noise under an excluded lobe
FILL_BINS = 16


def coherent_cycles(record, clock_hz, tone_hz):
    """The prime count of tone cycles in the record nearest tone_hz."""
    if record < 64 or clock_hz <= 0 or not 0 < tone_hz < clock_hz / 2:
        raise MeasureError("the record, clock and tone must be positive, with the tone under fs/2")
    target = tone_hz * record / clock_hz
    best = None
    for count in range(2, record // 2):
        if all(count % divisor for divisor in range(2, int(count ** 0.5) + 1)):
            if best is None or abs(count - target) < abs(best - target):
                best = count
        if count > 2 * target + 2:
            break
    return best


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise MeasureError(f"{samples.size} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds non-finite samples")
    window = kaiser(samples.size, KAISER_BETA, sym=False)
    spectrum = np.fft.rfft(samples * window)
    return np.abs(spectrum) ** 2


def sndr_db(samples, tone_bin, band_bins):
    """Tone power over noise and harmonics in bins 0..band_bins, both summed by Parseval.

    The DC lobe and the tone's lobe are left out of the noise, and each is refilled with
    the mean of the bins beside it, so that the noise under them still counts.
    """
    return sndr_db_of_power(power_spectrum(samples), tone_bin, band_bins)


def sndr_db_of_power(power, tone_bin, band_bins):
    power = np.asarray(power, dtype=float)
    if power.ndim != 1 or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise MeasureError("a power spectrum must be finite and not negative")
    if not 2 * LOBE_BINS < tone_bin < band_bins - LOBE_BINS:
        raise MeasureError(f"tone bin {tone_bin} must lie inside the band, clear of DC by {2 * LOBE_BINS} bins")
    if band_bins < 4 * LOBE_BINS + FILL_BINS or band_bins >= power.size:
        raise MeasureError(f"band of {band_bins} bins does not fit a spectrum of {power.size} bins")

    lobe = np.arange(tone_bin - LOBE_BINS, tone_bin + LOBE_BINS + 1)
    peak = lobe[np.argmax(power[lobe])]
    if peak != tone_bin:
        raise MeasureError(f"the largest bin near the tone is {peak}, not {tone_bin}")
    signal = power[lobe].sum()

    counted = np.ones(band_bins + 1, dtype=bool)
    counted[:LOBE_BINS + 1] = False
    counted[lobe] = False
    kept = np.nonzero(counted)[0]
    noise = power[kept].sum()
    noise += power[kept[:FILL_BINS]].mean() * (LOBE_BINS + 1)
    nearest = kept[np.argsort(np.abs(kept - tone_bin), kind="stable")[:FILL_BINS]]
    noise += power[nearest].mean() * lobe.size
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return 10 * np.log10(signal / noise)
