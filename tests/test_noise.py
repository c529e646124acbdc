import numpy as np
import pytest

from measure import MeasureError, post
from measure.noise import BOLTZMANN, FLICKER_FROM_HZ, band_power, device_spectra, figures, read_spectra

FREQUENCIES = np.logspace(1, 9, 161)
PAIR = "m.xota.x12.msky130_fd_pr__pfet_01v8_lvt"
SOURCE = "m.xota.x40.msky130_fd_pr__nfet_01v8"


def write_spectra(path, frequencies, devices):
    """A noise plot as wrdata writes it with 'all' and ptspersum: the scale twice, then every
    device's total and parts in V/rtHz, MOS parts after a dot and resistor parts after an
    underscore."""
    names = ["frequency", "frequency", "inoise_spectrum"]
    columns = [frequencies, frequencies, np.zeros_like(frequencies)]
    total = np.zeros_like(frequencies)
    for device, parts in devices.items():
        separator = "." if device.startswith("m.") else "_"
        prefix = "onoise." if device.startswith("m.") else "onoise_"
        density = sum(parts.values())
        total = total + density
        names.append(prefix + device)
        columns.append(np.sqrt(density))
        for part, values in parts.items():
            names.append(prefix + device + separator + part)
            columns.append(np.sqrt(values))
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    rows = np.column_stack(columns)
    text = " " + " ".join(names) + "\n"
    text += "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def known_devices(white=4e-16, corner=1e4, pole=50e6, hold=1e-2):
    """White noise rolled off by one pole and flicker from two devices, a strap and a hold."""
    flicker = white * corner / FREQUENCIES
    thermal = white / (1 + (FREQUENCIES / pole) ** 2)
    zero = np.zeros_like(FREQUENCIES)
    return {
        PAIR: {"id": thermal * 2 / 3, "1overf": flicker, "rg": zero},
        SOURCE: {"id": thermal / 3, "1overf": flicker / 2, "rg": zero},
        "rv1p": {"thermal": np.full_like(FREQUENCIES, 1e-19), "1overf": zero},
        "rholdp": {"thermal": hold / FREQUENCIES ** 2, "1overf": zero},
    }


def rewrite_line(path, number, old, new):
    lines = path.read_text().splitlines()
    lines[number] = lines[number].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


# band integration

@pytest.mark.parametrize("coarse, density, low, high, expected", [
    pytest.param(np.logspace(1, 6, 11), lambda f: 3e-12 / f, 187.5, 24e3, 3e-12 * np.log(24e3 / 187.5),
                 id="flicker_is_logarithmic"),
    pytest.param(np.logspace(2, 9, 15), lambda f: np.full_like(f, 2e-16), 1.5e4, 7.7e8,
                 2e-16 * (7.7e8 - 1.5e4), id="white_noise_cut_between_points"),
    pytest.param(np.logspace(6, 9, 7), lambda f: 1e-3 / f ** 2, 1e6, 1e9, 1e-3 * (1 / 1e6 - 1 / 1e9),
                 id="steep_rolloff"),
])
def test_band_power_of_a_known_density(coarse, density, low, high, expected):
    assert band_power(coarse, density(coarse), low, high) == pytest.approx(expected, rel=1e-9, abs=0)


def test_band_power_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        band_power(FREQUENCIES, np.ones_like(FREQUENCIES), 5, 1e3)


def test_band_power_of_a_zero_density_fails():
    density = np.ones_like(FREQUENCIES)
    density[5] = 0
    with pytest.raises(MeasureError, match="positive"):
        band_power(FREQUENCIES, density, 1e3, 1e6)


# figures

def test_figures_of_a_known_spectrum():
    # 4e-16 V^2/Hz to 1 GHz and 1e-12/f V^2/Hz at beta 0.5: 0.5*sqrt(4e-16*1e9/256) and
    # 0.5*sqrt(1e-12*ln(24e3/10)), which a lost or doubled factor of two would move
    total = np.full_like(FREQUENCIES, 4e-16)
    flicker = 1e-12 / FREQUENCIES
    result = figures(FREQUENCIES, total, flicker, 0.5, 1e-12, 27)
    assert result["ota1_thermal_uv"] == pytest.approx(19.764, abs=1e-3)
    assert result["ota1_flicker_uv"] == pytest.approx(1.3949, abs=1e-4)
    assert result["ota1_noise_uv"] == pytest.approx(19.813, abs=1e-3)


def test_flicker_is_taken_from_10_hz():
    assert FLICKER_FROM_HZ == 10
    flicker = 1e-12 / FREQUENCIES
    result = figures(FREQUENCIES, np.full_like(FREQUENCIES, 1e-18), flicker, 1 - 1e-9, 1e-12, 27)
    assert result["ota1_flicker_uv"] ** 2 == pytest.approx(np.log(24e3 / 10), rel=1e-6)


def test_figures_refer_the_noise_to_the_input_and_the_band():
    white, corner, pole, beta = 4e-16, 1e4, 50e6, 0.8
    thermal = white / (1 + (FREQUENCIES / pole) ** 2)
    flicker = 1.5 * white * corner / FREQUENCIES
    result = figures(FREQUENCIES, thermal + flicker, flicker, beta, 1e-12, 125)

    sampled = (white * pole * (np.arctan(1e9 / pole) - np.arctan(1e4 / pole))
               + 1.5 * white * corner * np.log(1e9 / 1e4))
    in_band = 1.5 * white * corner * np.log(24e3 / FLICKER_FROM_HZ)
    assert result["ota1_thermal_uv"] == pytest.approx(1e6 * beta * np.sqrt(sampled / 256), rel=2e-3)
    assert result["ota1_flicker_uv"] == pytest.approx(1e6 * beta * np.sqrt(in_band), rel=1e-6)
    assert result["ota1_noise_uv"] == pytest.approx(np.hypot(result["ota1_thermal_uv"], result["ota1_flicker_uv"]))


def test_ktc_and_budget_at_125_c():
    total = np.full_like(FREQUENCIES, 4e-16)
    result = figures(FREQUENCIES, total, total * 1e-3, 0.77, 0.89e-12, 125)
    ktc = np.sqrt(4 * BOLTZMANN * 398.15 / (0.89e-12 * 256))
    assert result["ktc_uv"] == pytest.approx(9.82, abs=0.01)
    assert result["ktc_uv"] == pytest.approx(1e6 * ktc, rel=1e-9)
    floor = np.sqrt(ktc ** 2 + (result["ota1_noise_uv"] * 1e-6) ** 2 + 4.5e-6 ** 2)
    assert result["snr_budget_db"] == pytest.approx(20 * np.log10(0.3536 / floor), abs=1e-9)


def test_more_noise_lowers_the_budget():
    total = np.full_like(FREQUENCIES, 4e-16)
    quiet = figures(FREQUENCIES, total, total * 1e-3, 0.77, 1e-12, 27)
    loud = figures(FREQUENCIES, 4 * total, total * 1e-3, 0.77, 1e-12, 27)
    assert loud["ota1_thermal_uv"] == pytest.approx(2 * quiet["ota1_thermal_uv"], rel=1e-9)
    assert loud["snr_budget_db"] < quiet["snr_budget_db"]


@pytest.mark.parametrize("beta, cs1, temperature", [(0, 1e-12, 27), (1.2, 1e-12, 27), (0.8, 1e-9, 27),
                                                    (0.8, 1e-12, 400)])
def test_figures_reject_values_out_of_range(beta, cs1, temperature):
    total = np.full_like(FREQUENCIES, 4e-16)
    with pytest.raises(MeasureError):
        figures(FREQUENCIES, total, total * 1e-3, beta, cs1, temperature)


# spectra files
# densities are near 1e-16 V^2/Hz, so every approx on them sets abs=0

def test_spectra_count_every_device_once(tmp_path):
    # each device's total and its parts are both in the file, so summing every column
    # would read twice the noise
    devices = known_devices(hold=1e-30)
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, devices)
    frequencies, total, flicker = read_spectra(tmp_path / "noise.txt")
    assert frequencies == pytest.approx(FREQUENCIES)
    own = sum(sum(parts.values()) for name, parts in devices.items() if name != "rholdp")
    assert total == pytest.approx(own, rel=1e-9, abs=0)
    assert flicker == pytest.approx(1.5 * 4e-16 * 1e4 / FREQUENCIES, rel=1e-9, abs=0)


def test_spectra_leave_out_the_holds_and_keep_every_device(tmp_path):
    devices = known_devices()
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, devices)
    frequencies, total, flicker = read_spectra(tmp_path / "noise.txt")
    hold = devices["rholdp"]["thermal"]
    strap = devices["rv1p"]["thermal"]
    pair = sum(devices[PAIR].values())
    source = sum(devices[SOURCE].values())
    assert total == pytest.approx(pair + source + strap, rel=1e-9, abs=0)
    assert np.all(hold[:60] > 10 * total[:60])

    # without the strap the total falls by exactly its share
    del devices["rv1p"]
    write_spectra(tmp_path / "strapless.txt", FREQUENCIES, devices)
    assert read_spectra(tmp_path / "strapless.txt")[1] == pytest.approx(total - strap, rel=1e-9, abs=0)


def test_spectra_keep_every_device_per_name(tmp_path):
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, known_devices())
    frequencies, density, flicker = device_spectra(tmp_path / "noise.txt")
    assert sorted(density) == sorted([PAIR, SOURCE, "rv1p", "rholdp"])
    assert np.all(flicker["rv1p"] == 0)
    assert flicker[SOURCE] == pytest.approx(0.5 * flicker[PAIR], rel=1e-9, abs=0)


def test_spectra_without_flicker_parts_fail(tmp_path):
    devices = {name: {part: values for part, values in parts.items() if part != "1overf"}
               for name, parts in known_devices().items()}
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, devices)
    with pytest.raises(MeasureError, match="flicker"):
        read_spectra(tmp_path / "noise.txt")


def test_spectra_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "noise.txt"
    with pytest.raises(MeasureError, match="no such data file"):
        read_spectra(path)

    write_spectra(path, FREQUENCIES, known_devices())
    rewrite_line(path, 7, "e-", "x-")
    with pytest.raises(MeasureError, match="not a number"):
        read_spectra(path)

    write_spectra(path, FREQUENCIES, known_devices())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40] + [lines[40].rsplit(" ", 1)[0]] + lines[41:]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        read_spectra(path)

    write_spectra(path, FREQUENCIES, known_devices())
    rewrite_line(path, 0, "onoise_spectrum", "onoise_total")
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        read_spectra(path)

    write_spectra(path, FREQUENCIES, known_devices())
    rewrite_line(path, 30, "-", "+")
    with pytest.raises(MeasureError, match="add up"):
        read_spectra(path)


def test_spectra_with_a_device_left_out_fail(tmp_path):
    devices = known_devices()
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, devices)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    header = lines[0].split()
    keep = [number for number, name in enumerate(header) if not name.startswith("onoise_rv1p")]
    text = " " + " ".join(header[number] for number in keep) + "\n"
    text += "\n".join(" ".join(line.split()[number] for number in keep) for line in lines[1:]) + "\n"
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        read_spectra(tmp_path / "noise.txt")


def test_spectra_with_a_part_left_out_fail(tmp_path):
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, known_devices())
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    header = lines[0].split()
    drop = header.index(f"onoise.{PAIR}.id")
    text = " " + " ".join(name for number, name in enumerate(header) if number != drop) + "\n"
    text += "\n".join(" ".join(field for number, field in enumerate(line.split()) if number != drop)
                      for line in lines[1:]) + "\n"
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(MeasureError, match=f"parts of {PAIR}"):
        read_spectra(tmp_path / "noise.txt")


def test_spectra_with_a_negative_density_fail(tmp_path):
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, known_devices())
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    fields = lines[9].split()
    fields[3] = "-" + fields[3]
    lines[9] = " ".join(fields)
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="negative"):
        read_spectra(tmp_path / "noise.txt")


# post

def test_noise_post_reads_the_load_and_the_temperature(tmp_path, monkeypatch):
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, known_devices())
    (tmp_path / "noise_load.txt").write_text(" frequency beta cs1_pf\n 1e6 0.78 1.02\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    result = post.noise(tmp_path, 1.6)
    assert result["ktc_uv"] == pytest.approx(1e6 * np.sqrt(4 * BOLTZMANN * 233.15 / (1.02e-12 * 256)), rel=1e-6)


def test_noise_post_without_the_load_fails(tmp_path, monkeypatch, capsys):
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, known_devices())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["noise"]) == 1
    assert "noise_load.txt" in capsys.readouterr().err
