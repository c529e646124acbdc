import numpy as np
import pytest

from measure import MeasureError, post
from measure.noise import BOLTZMANN, FLICKER_FROM_HZ, band_power, figures, read_spectra

FREQUENCIES = np.logspace(2, 9, 141)


def write_spectra(path, frequencies, total, parts):
    """A noise plot as wrdata writes it with 'all': the scale twice, then every vector in V/rtHz."""
    names = ["frequency", "frequency", "inoise_spectrum"] + list(parts) + ["onoise_spectrum"]
    columns = [frequencies, frequencies, np.sqrt(total) * 3] + [np.sqrt(part) for part in parts.values()]
    columns.append(np.sqrt(total))
    rows = np.column_stack(columns)
    text = " " + " ".join(names) + "\n"
    text += "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def known_spectra(white=4e-16, corner=1e4, pole=50e6):
    """White noise rolled off by one pole plus flicker from two devices."""
    flicker_a = white * corner / FREQUENCIES
    flicker_b = 0.5 * flicker_a
    thermal = white / (1 + (FREQUENCIES / pole) ** 2)
    total = thermal + flicker_a + flicker_b
    parts = {
        "onoise.m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt.1overf": flicker_a,
        "onoise.m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt.id": thermal,
        "onoise.m.xota.xfixp.msky130_fd_pr__nfet_01v8.1overf": flicker_b,
        "onoise_rhp_thermal": np.full_like(FREQUENCIES, 1e-30),
    }
    return total, parts


# band integration

def test_band_power_of_flicker_is_logarithmic():
    coarse = np.logspace(1, 6, 11)
    assert band_power(coarse, 3e-12 / coarse, 187.5, 24e3) == pytest.approx(3e-12 * np.log(24e3 / 187.5), rel=1e-9)


def test_band_power_of_white_noise_cut_between_points():
    coarse = np.logspace(2, 9, 15)
    assert band_power(coarse, np.full(15, 2e-16), 1.5e4, 7.7e8) == pytest.approx(2e-16 * (7.7e8 - 1.5e4), rel=1e-9)


def test_band_power_of_a_steep_rolloff():
    coarse = np.logspace(6, 9, 7)
    density = 1e-3 / coarse ** 2
    assert band_power(coarse, density, 1e6, 1e9) == pytest.approx(1e-3 * (1 / 1e6 - 1 / 1e9), rel=1e-9)


def test_band_power_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        band_power(FREQUENCIES, np.ones_like(FREQUENCIES), 50, 1e3)


def test_band_power_of_a_zero_density_fails():
    density = np.ones_like(FREQUENCIES)
    density[5] = 0
    with pytest.raises(MeasureError, match="positive"):
        band_power(FREQUENCIES, density, 1e3, 1e6)


# figures

def test_figures_refer_the_noise_to_the_input_and_the_band():
    white, corner, pole, beta = 4e-16, 1e4, 50e6, 0.8
    total, parts = known_spectra(white, corner, pole)
    flicker = parts["onoise.m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt.1overf"] * 1.5
    result = figures(FREQUENCIES, total, flicker, beta, 1e-12, 125)

    sampled = (white * pole * (np.arctan(1e9 / pole) - np.arctan(1e4 / pole))
               + 1.5 * white * corner * np.log(1e9 / 1e4))
    in_band = 1.5 * white * corner * np.log(24e3 / FLICKER_FROM_HZ)
    assert result["ota1_thermal_uv"] == pytest.approx(1e6 * beta * np.sqrt(sampled / 256), rel=2e-3)
    assert result["ota1_flicker_uv"] == pytest.approx(1e6 * beta * np.sqrt(in_band), rel=1e-6)
    assert result["ota1_noise_uv"] == pytest.approx(np.hypot(result["ota1_thermal_uv"], result["ota1_flicker_uv"]))


def test_ktc_and_budget_at_125_c():
    total, parts = known_spectra()
    flicker = total * 1e-3
    result = figures(FREQUENCIES, total, flicker, 0.77, 0.89e-12, 125)
    ktc = np.sqrt(4 * BOLTZMANN * 398.15 / (0.89e-12 * 256))
    assert result["ktc_uv"] == pytest.approx(9.82, abs=0.01)
    assert result["ktc_uv"] == pytest.approx(1e6 * ktc, rel=1e-9)
    floor = np.sqrt(ktc ** 2 + (result["ota1_noise_uv"] * 1e-6) ** 2 + 4.5e-6 ** 2)
    assert result["snr_budget_db"] == pytest.approx(20 * np.log10(0.3536 / floor), abs=1e-9)


def test_more_noise_lowers_the_budget():
    total, parts = known_spectra()
    quiet = figures(FREQUENCIES, total, total * 1e-3, 0.77, 1e-12, 27)
    loud = figures(FREQUENCIES, 4 * total, total * 1e-3, 0.77, 1e-12, 27)
    assert loud["ota1_thermal_uv"] == pytest.approx(2 * quiet["ota1_thermal_uv"], rel=1e-9)
    assert loud["snr_budget_db"] < quiet["snr_budget_db"]


@pytest.mark.parametrize("beta, cs1, temperature", [(0, 1e-12, 27), (1.2, 1e-12, 27), (0.8, 1e-9, 27),
                                                    (0.8, 1e-12, 400)])
def test_figures_reject_values_out_of_range(beta, cs1, temperature):
    total, parts = known_spectra()
    with pytest.raises(MeasureError):
        figures(FREQUENCIES, total, total * 1e-3, beta, cs1, temperature)


# spectra files

def test_spectra_sum_the_flicker_parts(tmp_path):
    total, parts = known_spectra()
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, total, parts)
    frequencies, read_total, flicker = read_spectra(tmp_path / "noise.txt")
    assert frequencies == pytest.approx(FREQUENCIES)
    assert read_total == pytest.approx(total, rel=1e-9)
    expected = (parts["onoise.m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt.1overf"]
                + parts["onoise.m.xota.xfixp.msky130_fd_pr__nfet_01v8.1overf"])
    assert flicker == pytest.approx(expected, rel=1e-9)


def test_spectra_without_flicker_parts_fail(tmp_path):
    total, parts = known_spectra()
    parts = {name: value for name, value in parts.items() if not name.endswith("1overf")}
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, total, parts)
    with pytest.raises(MeasureError, match="flicker"):
        read_spectra(tmp_path / "noise.txt")


def test_spectra_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        read_spectra(tmp_path / "noise.txt")
    total, parts = known_spectra()
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, total, parts)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    lines[7] = lines[7].replace("e-", "x-", 1)
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_spectra(tmp_path / "noise.txt")


# post

def test_noise_post_reads_the_load_and_the_temperature(tmp_path, monkeypatch):
    total, parts = known_spectra()
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, total, parts)
    (tmp_path / "noise_load.txt").write_text(" frequency beta cs1_pf\n 1e6 0.78 1.02\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    result = post.noise(tmp_path, 1.6)
    assert result["ktc_uv"] == pytest.approx(1e6 * np.sqrt(4 * BOLTZMANN * 233.15 / (1.02e-12 * 256)), rel=1e-6)


def test_noise_post_without_the_load_fails(tmp_path, monkeypatch, capsys):
    total, parts = known_spectra()
    write_spectra(tmp_path / "noise.txt", FREQUENCIES, total, parts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["noise"]) == 1
    assert "noise_load.txt" in capsys.readouterr().err
