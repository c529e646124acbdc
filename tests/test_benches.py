import numpy as np
import pytest

from measure import MeasureError, modulator, post
from test_measure import ideal_loop, settle_record, two_pole_loop


def write_columns(path, columns):
    names = list(columns)
    data = []
    header = []
    for name in names:
        values = np.asarray(columns[name])
        if np.iscomplexobj(values):
            data += [values.real, values.imag]
            header += [name, name]
        else:
            data.append(values)
            header.append(name)
    rows = np.column_stack(data)
    text = " " + " ".join(header) + "\n"
    text += "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


# sampler

def write_sampler(folder):
    vdd, rate, tone = 1.8, 12.288e6, 20e3
    period = 1 / rate
    cycles = 800
    times = []
    held = []
    strobe = []
    for k in range(cycles):
        start = k * period
        fall = start + 0.4 * period
        phase = 2 * np.pi * tone * fall
        value = np.sin(phase) + 0.002 * np.sin(2 * phase) + 0.001 * np.sin(3 * phase)
        for time, level, on in ((start, value + 0.3, vdd), (fall, value, vdd), (fall + 0.2e-9, value, 0.0),
                                (start + 0.9 * period, value, 0.0)):
            times.append(time)
            held.append(level)
            strobe.append(on)
    write_columns(folder / "sampler.txt", {"time": times, "vs": held, "strobe": strobe})

    # peaks inside the first microsecond must be left out
    times = np.linspace(0, 3e-6, 3001)
    forward = np.where(times < 1e-6, 0.7, -0.2) + np.where(np.abs(times - 2e-6) < 1e-9, 0.45, 0.0)
    stress = np.where(times < 1e-6, 2.5, 1.8) + np.where(np.abs(times - 1.5e-6) < 1e-9, 0.15, 0.0)
    write_columns(folder / "junctions.txt", {"time": times, "forward": forward, "stress": stress})


def test_sampler_post_fits_the_held_samples(tmp_path):
    write_sampler(tmp_path)
    figures = post.sampler(tmp_path, 1.8)
    assert figures["thd_dbc"] == pytest.approx(20 * np.log10(np.hypot(0.002, 0.001)), abs=0.05)


def test_sampler_post_takes_junction_peaks_after_the_start(tmp_path):
    write_sampler(tmp_path)
    figures = post.sampler(tmp_path, 1.8)
    assert figures["well_forward_v"] == pytest.approx(0.25)
    assert figures["device_stress_v"] == pytest.approx(1.95)


def test_sampler_post_without_junctions_fails(tmp_path):
    write_sampler(tmp_path)
    (tmp_path / "junctions.txt").unlink()
    with pytest.raises(MeasureError, match="junctions.txt"):
        post.sampler(tmp_path, 1.8)


def test_sampler_post_without_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        post.sampler(tmp_path, 1.8)


# settle

def test_settle_post_starts_at_the_last_rise_of_phi2(tmp_path):
    times, values, start = settle_record(3e-9, 0.3, start=50e-9, stop=400e-9)
    phi2 = np.where((times > 10e-9) & (times < 20e-9), 1.8, 0.0) + np.where(times >= start, 1.8, 0.0)
    write_columns(tmp_path / "settle.txt", {"time": times[::10], "v1": values[::10], "phi2": phi2[::10]})
    assert post.settle(tmp_path, 1.8)["settle_ns"] == pytest.approx(3 * np.log(2000), rel=5e-3)


# loops

def test_loops_post_takes_the_lowest_margin_of_each_integrator(tmp_path):
    frequencies = np.logspace(0, 10, 1001)
    poles = {"int1_dm_phi1": 20e6, "int1_dm_phi2": 5e6, "int1_cm_phi1": 40e6, "int1_cm_phi2": 30e6,
             "int2_dm_phi1": 50e6, "int2_dm_phi2": 60e6, "int2_cm_phi1": 8e6, "int2_cm_phi2": 70e6}
    for name, pole in poles.items():
        write_columns(tmp_path / f"loop_{name}.txt",
                      {"frequency": frequencies, "L": two_pole_loop(1000, 10e3, pole, frequencies)})
    figures = post.loops(tmp_path, 1.8)
    assert figures["int1_pm_deg"] == pytest.approx(figures["int1_dm_phi2_pm_deg"])
    assert figures["int2_pm_deg"] == pytest.approx(figures["int2_cm_phi1_pm_deg"])
    assert figures["int1_pm_deg"] < figures["int1_dm_phi1_pm_deg"] - 5


def test_loops_post_with_a_missing_loop_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["loops"]) == 1
    assert "loop_int1_dm_phi1.txt" in capsys.readouterr().err


def test_post_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["settle"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# modulator

def modulator_record(x, vdd=1.8, settle_at=2e-6):
    period = modulator.PERIOD
    cycles = int((modulator.WINDOW_START + 300 * period) / period)
    v1, v2, bits = ideal_loop(x, cycles)
    times = np.arange(0, cycles * period, 0.5e-9)
    cycle = np.floor((times - 0.25 * period) / period).astype(int)
    offset = times - 0.25 * period - cycle * period
    cycle = np.clip(cycle, 0, cycles - 1)
    clock = np.where((offset >= 0) & (offset < period / 2), vdd, 0.0)
    # the integrators move in phi2 and the bit a few ns into phi1
    moved = offset >= period / 2 + 5e-9
    state1 = np.where(moved, v1[np.minimum(cycle + 1, cycles)], v1[cycle])
    state2 = np.where(moved, v2[np.minimum(cycle + 1, cycles)], v2[cycle])
    decided = offset >= 3e-9
    level = np.where(np.where(decided, bits[cycle], bits[np.maximum(cycle - 1, 0)]) > 0, vdd, 0.0)
    common = np.where(times < settle_at, 0.5, 0.8)
    reference = np.where((times > 0.4e-6) & (times < 0.41e-6), 3e-3, 1e-5)
    return {
        "time": times, "v1p": common + state1 / 2, "v1n": common - state1 / 2,
        "v2p": common + state2 / 2, "v2n": common - state2 / 2, "clock": clock, "level": level,
        "supply": np.full_like(times, vdd), "i_vrefp": reference, "i_vrefn": -reference / 2,
        "p_pins": np.full_like(times, 1.5e-3), "p_bias": np.zeros_like(times),
    }


def test_modulator_figures_on_the_ideal_loop(tmp_path):
    path = tmp_path / "modulator.txt"
    result = modulator.figures(modulator_record(0.5), 1.8, path)
    assert result["error_fs"] < 1e-9
    assert result["estimate"] == pytest.approx(0.5, abs=1e-9)
    assert result["startup_us"] == pytest.approx(2.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.5, rel=1e-6)
    assert result["ref_peak_ma"] == pytest.approx(3.0, rel=1e-6)
    assert result["int2_a2"] == pytest.approx(0.5, abs=1e-6)
    assert result["int2_a4"] == pytest.approx(0.2, abs=1e-6)
    assert abs(result["int2_leak"]) < 1e-6


def test_modulator_figures_follow_a_negative_input(tmp_path):
    result = modulator.figures(modulator_record(-0.25), 1.8, tmp_path / "modulator.txt")
    assert result["estimate"] == pytest.approx(-0.25, abs=1e-9)
    assert result["error_fs"] == pytest.approx(0.75, abs=1e-9)


def test_modulator_figures_need_the_whole_window(tmp_path):
    record = modulator_record(0.5)
    short = {name: values[: len(values) // 2] for name, values in record.items()}
    with pytest.raises(MeasureError, match="cycles"):
        modulator.figures(short, 1.8, tmp_path / "modulator.txt")
