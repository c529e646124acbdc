"""Sampled and in-band noise of the first integrator's opamp from a .noise run (an estimate)."""

from pathlib import Path

import numpy as np

from . import MeasureError

BOLTZMANN = 1.380649e-23
OSR = 256
BAND_HZ = 24e3
SAMPLED_FROM_HZ = 10e3
# the converter measures dc, so its words carry flicker from here up
FLICKER_FROM_HZ = 10.0
QUANTIZATION_V = 4.5e-6
SIGNAL_RMS_V = 0.3536
# operating-point holds of a bench, left out of its own noise
HOLD_PREFIX = "rhold"
FLICKER_PART = "1overf"
# wrdata prints eleven digits, so parts and totals agree far closer than this
SUM_TOLERANCE = 1e-6


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    if header[0] != "frequency":
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not frequency")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(data < 0):
        raise MeasureError(f"{path}: negative frequency or noise density")
    return header, data


def device_spectra(path):
    """Frequencies, each device's output density and its flicker part (V^2/Hz), from wrdata of a noise plot.

    ngspice names a device's total onoise.NAME or onoise_NAME and each of its parts
    with a further .PART or _PART. Every device's parts must add up to its total,
    and the devices to onoise_spectrum.
    """
    header, data = read_columns(path)
    names = header[1:]
    repeated = sorted({name for name in names if names.count(name) > 1 and name != "frequency"})
    if repeated:
        raise MeasureError(f"{path}: repeated columns {', '.join(repeated)}")
    if "onoise_spectrum" not in names:
        raise MeasureError(f"{path}: no onoise_spectrum column")
    index = {name: number for number, name in enumerate(header) if number > 0}

    devices = {}
    parts = {}
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        stems = [name.rsplit(separator, 1)[0] for separator in "._" if separator in name]
        owner = next((stem for stem in stems if stem != name and stem in index), None)
        if owner is None:
            devices[name] = index[name]
        else:
            parts.setdefault(owner, {})[name[len(owner) + 1:]] = index[name]
    if not devices:
        raise MeasureError(f"{path}: no device contributions (write the noise plot with ptspersum set)")
    stray = sorted(set(parts) - set(devices))
    if stray:
        raise MeasureError(f"{path}: parts without a device total: {', '.join(stray)}")
    if not any(FLICKER_PART in device_parts for device_parts in parts.values()):
        raise MeasureError(f"{path}: no flicker parts (write the noise plot with ptspersum set)")

    total = data[:, index["onoise_spectrum"]] ** 2
    floor = SUM_TOLERANCE * total
    density = {}
    flicker = {}
    for column, number in devices.items():
        name = column[len("onoise") + 1:]
        density[name] = data[:, number] ** 2
        device_parts = parts.get(column, {})
        if device_parts:
            summed = sum(data[:, part] ** 2 for part in device_parts.values())
            if np.any(np.abs(summed - density[name]) > SUM_TOLERANCE * density[name] + floor):
                raise MeasureError(f"{path}: the parts of {name} do not add up to its total")
        flicker[name] = (data[:, device_parts[FLICKER_PART]] ** 2 if FLICKER_PART in device_parts
                         else np.zeros_like(total))
    if np.any(np.abs(sum(density.values()) - total) > SUM_TOLERANCE * total):
        raise MeasureError(f"{path}: the devices do not add up to onoise_spectrum")
    return data[:, 0], density, flicker


def read_spectra(path):
    """Frequencies, the circuit's own output density and its flicker part (V^2/Hz), the holds left out.

    A 1 Gohm hold puts kT/C on its node below a few tens of hertz, and on the output
    a tail falling as 1/f^2 that outweighs the opamp up to about 10 kHz.
    """
    frequencies, density, flicker = device_spectra(path)
    own = [name for name in density if not name.startswith(HOLD_PREFIX)]
    if not own:
        raise MeasureError(f"{path}: no device other than the holds")
    return frequencies, sum(density[name] for name in own), sum(flicker[name] for name in own)


def band_power(frequencies, density, low, high):
    """Integral of a density from low to high, taken as a power law between points."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise MeasureError("frequencies and density must be equal vectors of at least two points")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if np.any(density <= 0):
        raise MeasureError("the density must be positive everywhere")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep "
                           f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")

    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))
    f0, f1 = grid[:-1], grid[1:]
    s0, s1 = values[:-1], values[1:]
    ratio = np.log(f1 / f0)
    slope = np.log(s1 / s0) / ratio + 1
    flat = np.abs(slope) < 1e-9
    safe = np.where(flat, 1.0, slope)
    pieces = np.where(flat, s0 * f0 * ratio, s0 * f0 * (np.exp(slope * ratio) - 1) / safe)
    return float(pieces.sum())


def figures(frequencies, total, flicker, beta, cs1, temperature_c):
    """Input-referred in-band noise of the opamp and the corner's noise budget, in uV and dB."""
    if not 0 < beta < 1:
        raise MeasureError(f"feedback factor {beta:g} is not between 0 and 1")
    if not 0.1e-12 < cs1 < 10e-12:
        raise MeasureError(f"sampling capacitance {cs1:g} F is out of range")
    if not -60 <= temperature_c <= 200:
        raise MeasureError(f"temperature {temperature_c:g} C is out of range")

    # the sampled noise is white over fs/2, so the band keeps 1/OSR of it
    sampled = beta * np.sqrt(band_power(frequencies, total, SAMPLED_FROM_HZ, frequencies[-1]) / OSR)
    in_band = beta * np.sqrt(band_power(frequencies, flicker, FLICKER_FROM_HZ, BAND_HZ))
    opamp = np.hypot(sampled, in_band)
    ktc = np.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) / (cs1 * OSR))
    floor = np.sqrt(ktc ** 2 + opamp ** 2 + QUANTIZATION_V ** 2)
    return {
        "ota1_noise_uv": opamp * 1e6,
        "ota1_thermal_uv": sampled * 1e6,
        "ota1_flicker_uv": in_band * 1e6,
        "ktc_uv": ktc * 1e6,
        "snr_budget_db": 20 * np.log10(SIGNAL_RMS_V / floor),
    }
