import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, peak_after, sample
from measure.loop import (average_power, bits_from_levels, dc_estimate, fit_integrator, repeat_period,
                          ron_ratio, worst_deviation, settled_after, outside_range,
                          longest_run, in_long_runs, ideal_bits)
from measure.margin import phase_margin, unity_frequency
from measure.settling import settle_time
from measure.thd import harmonic_amplitudes, thd_dbc
from measure.waves import read_table


def ideal_loop(x, cycles, a1=0.2, a2=0.5, a3=0.2, a4=0.2, leak2=0.0):
    """Boser-Wooley loop by its difference equations, read at the end of phi1."""
    inputs = np.broadcast_to(np.asarray(x, dtype=float), (cycles + 1,))
    v1 = np.zeros(cycles + 1)
    v2 = np.zeros(cycles + 1)
    bits = np.zeros(cycles + 1)
    for n in range(cycles + 1):
        bits[n] = 1.0 if v2[n] > 0 else -1.0
        if n < cycles:
            v1[n + 1] = v1[n] + a1 * inputs[n] - a3 * bits[n]
            v2[n + 1] = (1 - leak2) * v2[n] + a2 * v1[n] - a4 * bits[n]
    return v1, v2, bits


# tables

def test_table_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency L L x\n 1.0 2.0 -3.0 4.0\n 10.0 0.5 0.25 5.0\n")
    table = read_table(path)
    assert table["frequency"].tolist() == [1.0, 10.0]
    assert table["L"].tolist() == [2 - 3j, 0.5 + 0.25j]
    assert table["x"].tolist() == [4.0, 5.0]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        read_table(tmp_path / "absent.txt")


def test_table_garbled_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" time v\n 0 1\n 1 nonsense\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path)


def test_table_short_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" time v\n 0 1\n 1\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(path)


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0 1\n 1 2\n")
    with pytest.raises(MeasureError, match="header"):
        read_table(path)


# edges

def test_crossings_tell_rising_from_falling():
    times = np.linspace(0, 1, 10001)
    wave = np.sin(2 * np.pi * times)
    assert crossings(times, wave, 0.5, +1) == pytest.approx([1 / 12], abs=1e-6)
    assert crossings(times, wave, 0.5, -1) == pytest.approx([5 / 12], abs=1e-6)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        sample([0, 1], [0, 1], [1.5])


def test_peak_after_leaves_out_the_start():
    times = np.linspace(0, 2e-6, 2001)
    wave = np.where(times < 1e-6, 0.9, 0.2 - 0.1 * np.cos(2 * np.pi * 3e6 * times))
    assert peak_after(times, wave, 1e-6) == pytest.approx(0.3, abs=1e-3)
    assert peak_after(times, -wave, 1e-6) == pytest.approx(-0.1, abs=1e-3)
    assert peak_after(times, wave, 0) == pytest.approx(0.9)


def test_peak_after_the_record_fails():
    with pytest.raises(MeasureError, match="before"):
        peak_after([0, 1e-6], [0.1, 0.2], 2e-6)
    with pytest.raises(MeasureError):
        peak_after([0, 1e-6], [0.1], 0)


# distortion

def test_thd_of_known_harmonics():
    rate, tone = 12.288e6, 20e3
    times = np.arange(700) / rate + 3.3e-6
    phase = 2 * np.pi * tone * times
    wave = 0.2 + 1.0 * np.sin(phase + 0.3) + 0.01 * np.cos(2 * phase) + 0.003 * np.sin(3 * phase + 1)
    expected = 20 * np.log10(np.hypot(0.01, 0.003))
    assert thd_dbc(times, wave, tone) == pytest.approx(expected, abs=0.01)
    amplitudes = harmonic_amplitudes(times, wave, tone, 9)
    assert amplitudes[0] == pytest.approx(1.0, rel=1e-6)
    assert amplitudes[1] == pytest.approx(0.01, rel=1e-4)


def test_thd_needs_a_period():
    times = np.arange(100) / 12.288e6
    with pytest.raises(MeasureError, match="periods"):
        thd_dbc(times, np.sin(2 * np.pi * 20e3 * times), 20e3)


def test_thd_unequal_vectors_fail():
    with pytest.raises(MeasureError):
        thd_dbc(np.arange(10.0), np.arange(9.0), 1.0)


# on-resistance

def test_ron_ratio_is_greatest_over_least_in_either_order():
    assert ron_ratio([100.0, 125.0, 110.0]) == pytest.approx(1.25)
    assert ron_ratio([125.0, 110.0, 100.0]) == pytest.approx(1.25)


def test_ron_ratio_rejects_bad_values():
    with pytest.raises(MeasureError):
        ron_ratio([100.0, -5.0])
    with pytest.raises(MeasureError):
        ron_ratio([100.0])


# settling

def settle_record(tau, step, start=10e-9, stop=300e-9):
    times = np.linspace(0, stop, 300001)
    values = np.where(times < start, 0.0, step * (1 - np.exp(-(times - start) / tau)))
    return times, values, start


def test_settle_time_of_a_single_pole():
    times, values, start = settle_record(3e-9, 0.3)
    assert settle_time(times, values, start) == pytest.approx(3e-9 * np.log(2000), rel=1e-3)


def test_settle_time_of_a_falling_step():
    times, values, start = settle_record(2e-9, -0.3)
    assert settle_time(times, values, start) == pytest.approx(2e-9 * np.log(2000), rel=1e-3)


def test_settle_time_needs_a_late_final_value():
    times, values, start = settle_record(3e-9, 0.3, stop=100e-9)
    with pytest.raises(MeasureError, match="200 ns"):
        settle_time(times, values, start)


# phase margin

def two_pole_loop(gain, pole1, pole2, frequencies):
    s = 2j * np.pi * frequencies
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_two_poles():
    frequencies = np.logspace(0, 10, 2001)
    loop = two_pole_loop(1000, 10e3, 20e6, frequencies)
    unity = unity_frequency(frequencies, loop)
    expected = 180 - np.degrees(np.arctan(unity / 10e3) + np.arctan(unity / 20e6))
    assert phase_margin(frequencies, loop) == pytest.approx(expected, abs=0.2)
    assert 40 < expected < 80


def test_phase_margin_rejects_a_loop_of_the_wrong_sign():
    frequencies = np.logspace(0, 10, 201)
    with pytest.raises(MeasureError, match="not positive"):
        phase_margin(frequencies, -two_pole_loop(1000, 10e3, 20e6, frequencies))


def test_phase_margin_needs_a_crossing():
    frequencies = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequencies, two_pole_loop(1000, 10e3, 20e6, frequencies))


# loop figures

def test_dc_estimate_is_exact_on_the_ideal_loop():
    v1, _, bits = ideal_loop(0.5, 256)
    assert bits[:256].mean() != pytest.approx(0.5, abs=1e-3)
    assert dc_estimate(bits[:256], v1[0], v1[256], 0.2) == pytest.approx(0.5, abs=1e-12)


def test_dc_estimate_follows_the_sign_of_the_input():
    v1, _, bits = ideal_loop(-0.3, 256)
    assert dc_estimate(bits[:256], v1[0], v1[256], 0.2) == pytest.approx(-0.3, abs=1e-12)


def test_dc_estimate_rejects_levels_that_are_not_bits():
    with pytest.raises(MeasureError):
        dc_estimate([1.0, 0.0], 0.0, 0.0, 0.2)


def test_bits_from_levels():
    assert bits_from_levels([1.7, 0.1, 0.95], 0.9).tolist() == [1.0, -1.0, 1.0]


def test_repeat_period_is_the_shortest():
    assert repeat_period(np.tile([1, 1, 1, -1], 64), 128) == 4
    assert repeat_period(np.tile([1, -1, 1, 1, -1, -1], 43), 128) == 6
    assert repeat_period(np.tile([1, 1, 1, -1, 1, 1, -1, -1], 32), 128) == 8


def test_repeat_period_of_an_aperiodic_stream_is_zero():
    _, _, bits = ideal_loop(0.4725, 600)
    assert repeat_period(bits[300:556], 128) == 0
    _, _, bits = ideal_loop(0.5, 600)
    assert repeat_period(bits[300:556], 128) > 0


def test_repeat_period_needs_two_periods_of_bits():
    with pytest.raises(MeasureError, match="too few"):
        repeat_period(np.ones(100), 64)


def test_integrator_fit_recovers_coefficients_and_leakage():
    v1, v2, bits = ideal_loop(0.37, 512, leak2=0.01)
    (a2, a4), leakage, offset, residual = fit_integrator(v2, [v1, -bits])
    assert a2 == pytest.approx(0.5, abs=1e-9)
    assert a4 == pytest.approx(0.2, abs=1e-9)
    assert leakage == pytest.approx(0.01, abs=1e-9)
    assert abs(offset) < 1e-9 and residual < 1e-9


def test_integrator_fit_needs_varying_drives():
    with pytest.raises(MeasureError, match="vary"):
        fit_integrator(np.arange(20.0), [np.ones(20)])


def test_average_power_over_a_window():
    times = np.linspace(0, 1e-6, 1001)
    watts = np.where(times < 0.5e-6, 2e-3, 1e-3)
    assert average_power(times, watts, np.ones_like(times), 0.6e-6, 0.9e-6) == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        average_power(times, watts, np.ones_like(times), 0.6e-6, 2e-6)


def test_worst_deviation_keeps_the_sign_of_the_farthest_value():
    assert worst_deviation([0.79, 0.83, 0.81], 0.8) == pytest.approx(0.03)
    assert worst_deviation([0.81, 0.76, 0.82], 0.8) == pytest.approx(-0.04)
    assert worst_deviation([0.76, 0.81, 0.82], 0.8) == pytest.approx(-0.04)


def test_worst_deviation_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_deviation([], 0.8)


# start-up criteria

def test_settled_after_gives_the_time_after_the_last_flag():
    times = np.arange(6.0)
    assert settled_after(times, [True, False, True, False, False, False], "x") == 3.0
    assert settled_after(times, [False, False, False, True, False, False], "x") == 4.0
    assert settled_after(times, [False] * 6, "x") == 0.0


def test_settled_after_fails_when_never_settled_or_garbled():
    with pytest.raises(MeasureError, match="never settle"):
        settled_after(np.arange(3.0), [False, False, True], "bits")
    with pytest.raises(MeasureError, match="differs in length"):
        settled_after(np.arange(3.0), [False, True], "bits")


def test_outside_range_flags_either_record_in_either_order():
    low = np.array([0.6, 0.4, 0.8])
    high = np.array([0.7, 0.7, 1.2])
    assert outside_range([low, high], 0.5, 1.1).tolist() == [False, True, True]
    assert outside_range([high, low], 0.5, 1.1).tolist() == [False, True, True]
    with pytest.raises(MeasureError):
        outside_range([low, high[:2]], 0.5, 1.1)
    with pytest.raises(MeasureError):
        outside_range([low], 1.1, 0.5)


def test_runs_of_equal_bits():
    bits = np.array([1, 1, -1, -1, -1, 1, -1, -1, -1, -1], dtype=float)
    assert longest_run(bits) == 4
    assert longest_run(bits[::-1]) == 4
    assert in_long_runs(bits, 3).tolist() == [False] * 6 + [True] * 4
    assert in_long_runs(bits, 2).tolist() == [False, False, True, True, True, False] + [True] * 4
    with pytest.raises(MeasureError):
        longest_run([])


def test_ideal_bits_follow_the_input_and_hold_long_runs_near_full_scale():
    assert ideal_bits(0.4725, 4096).mean() == pytest.approx(0.4725, abs=2e-3)
    assert ideal_bits(-0.3, 4096).mean() == pytest.approx(-0.3, abs=2e-3)
    assert longest_run(ideal_bits(0.5, 4096)) == 4
    assert longest_run(ideal_bits(0.9, 4096)) == 28
