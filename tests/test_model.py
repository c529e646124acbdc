import numpy as np
import pytest

from measure import MeasureError, fits, model
from measure.loop import dc_estimate
from measure.spectrum import LOBE_BINS, coherent_cycles, sndr_db
from measure.model import mean_sndr
from measure.thd import signed_harmonics

RECORD = 65536
TONE_BIN = 29
BAND = 128

def tone(amplitude=0.5, bin=TONE_BIN, phase=0.3):
    n = np.arange(RECORD)
    return amplitude * np.sin(2 * np.pi * bin * n / RECORD + phase)


# spectrum

def test_sndr_of_a_tone_in_white_noise():
    # one record's noise power spreads by about 20% under this window, so 16 are averaged
    sigma = 1e-4
    values = [sndr_db(tone() + np.random.default_rng(seed).normal(0, sigma, RECORD), TONE_BIN, BAND)
              for seed in range(16)]
    expected = 10 * np.log10(0.125 / (sigma ** 2 * (BAND + 1) / (RECORD / 2)))
    assert mean_sndr(values) == pytest.approx(expected, abs=0.4)


def test_sndr_counts_a_harmonic_in_band():
    n = np.arange(RECORD)
    samples = tone() + 1e-4 * np.cos(2 * np.pi * 3 * TONE_BIN * n / RECORD)
    samples += np.random.default_rng(4).normal(0, 1e-7, RECORD)
    assert sndr_db(samples, TONE_BIN, BAND) == pytest.approx(20 * np.log10(0.5 / 1e-4), abs=0.1)


def test_sndr_leaves_out_dc():
    samples = tone() + 0.01 + np.random.default_rng(5).normal(0, 1e-4, RECORD)
    clean = tone() + np.random.default_rng(5).normal(0, 1e-4, RECORD)
    assert sndr_db(samples, TONE_BIN, BAND) == pytest.approx(sndr_db(clean, TONE_BIN, BAND), abs=0.05)


def test_sndr_of_a_tone_in_the_wrong_bin_fails():
    with pytest.raises(MeasureError):
        sndr_db(tone(bin=41), TONE_BIN, BAND)


def test_sndr_of_a_tone_against_dc_fails():
    with pytest.raises(MeasureError):
        sndr_db(tone(bin=LOBE_BINS), LOBE_BINS, BAND)


def test_sndr_of_garbled_samples_fails():
    samples = tone()
    samples[100] = np.nan
    with pytest.raises(MeasureError):
        sndr_db(samples, TONE_BIN, BAND)
    with pytest.raises(MeasureError):
        sndr_db(samples[:10], TONE_BIN, BAND)


def test_coherent_cycles_is_the_nearest_prime():
    assert coherent_cycles(RECORD, 12.288e6, 5e3) == 29
    assert coherent_cycles(RECORD, 12.288e6, 4.5e3) == 23
    with pytest.raises(MeasureError):
        coherent_cycles(RECORD, 12.288e6, 7e6)


def test_mean_sndr_averages_noise_power():
    assert mean_sndr([90.0, 90.0]) == pytest.approx(90.0)
    assert mean_sndr([90.0, 100.0]) == pytest.approx(-10 * np.log10(0.55e-9), abs=1e-9)
    with pytest.raises(MeasureError):
        mean_sndr([])
    with pytest.raises(MeasureError):
        mean_sndr([90.0, float("nan")])


# harmonics with sign

@pytest.mark.parametrize("c2, c3", [(1e-3, -2e-4), (-1e-3, 2e-4)])
def test_signed_harmonics_recover_a_polynomial(c2, c3):
    times = np.linspace(0, 50e-6, 615)
    u = np.cos(2 * np.pi * 20e3 * times + 0.7)
    values = 0.98 * (u + c2 * u ** 2 + c3 * u ** 3)
    h2, h3 = fits.sampler_polynomial(times, values)
    assert h2 == pytest.approx(c2, rel=0.01)
    assert h3 == pytest.approx(c3, rel=0.01 + abs(0.75 * c3))


def test_signed_harmonics_without_a_tone_fail():
    times = np.linspace(0, 50e-6, 615)
    with pytest.raises(MeasureError):
        signed_harmonics(times, np.zeros_like(times), 20e3, 9)


# fits on synthetic records

def slewing_step(step, slew, tau, start=2e-9, stop=80e-9, points=8000):
    times = np.linspace(0, stop, points)
    size = abs(step)
    slewing = max(size / slew - tau, 0.0)
    elapsed = np.clip(times - start, 0, None)
    error = np.where(elapsed < slewing, size - slew * elapsed,
                     min(size, slew * tau) * np.exp(-(elapsed - slewing) / tau))
    return times, 0.1 + np.sign(step) * (size - error)


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_step_response_recovers_slew_and_time_constant(step):
    times, values = slewing_step(step, 60e6, 2.5e-9)
    slew, tau, size = fits.step_response(times, values, 2e-9)
    assert slew == pytest.approx(60e6, rel=0.03)
    assert tau == pytest.approx(2.5e-9, rel=0.03)
    assert size == pytest.approx(step, rel=1e-3)


def test_step_response_without_a_step_fails():
    times = np.linspace(0, 80e-9, 800)
    with pytest.raises(MeasureError):
        fits.step_response(times, np.full_like(times, 0.2), 2e-9)


def test_step_response_that_never_settles_fails():
    times = np.linspace(0, 80e-9, 800)
    with pytest.raises(MeasureError):
        fits.step_response(times, 0.01 * np.sin(times / 3e-9), 2e-9)


def swing_sweep(low, high, gain=2000.0):
    """One output driven between soft limits, with the input the opamp needs for it."""
    side = np.linspace(-0.2, 1.9, 211)
    width = 0.03
    # incremental gain falls as a logistic on either side of the limits
    incremental = gain / ((1 + np.exp((side - high) / width)) * (1 + np.exp((low - side) / width)))
    vin = np.concatenate(([0.0], np.cumsum(np.diff(side) / incremental[1:])))
    return 0.8 - side, vin, side


def test_output_swing_takes_the_nearer_limit_in_either_order():
    vout, vin, side = swing_sweep(0.45, 1.2)
    swing, low, high = fits.output_swing(vout, vin, side)
    assert low == pytest.approx(0.45 - 0.03 * np.log(9), abs=0.02)
    assert swing == pytest.approx(2 * (0.8 - low), abs=0.04)
    vout, vin, side = swing_sweep(0.3, 1.05)
    swing, low, high = fits.output_swing(vout[::-1], vin[::-1], side[::-1])
    assert swing == pytest.approx(2 * (high - 0.8), abs=0.04)
    assert high == pytest.approx(1.05 + 0.03 * np.log(9), abs=0.02)


def test_output_swing_of_a_short_sweep_fails():
    vout, vin, side = swing_sweep(0.45, 1.2)
    inside = (side > 0.6) & (side < 1.0)
    with pytest.raises(MeasureError):
        fits.output_swing(vout[inside], vin[inside], side[inside])


def test_finite_gain_as_leakage():
    leak, transfer = fits.finite_gain(60, 0.2)
    assert leak == pytest.approx(2e-4, rel=1e-9)
    assert transfer == pytest.approx(1 / 1.0012, rel=1e-9)
    with pytest.raises(MeasureError):
        fits.finite_gain(float("nan"), 0.2)


def test_ktc_noise_of_one_picofarad():
    assert fits.ktc_noise(1e-12, 27) == pytest.approx(128.7e-6, rel=2e-3)
    assert fits.ktc_noise(1e-12, 125) == pytest.approx(148.2e-6, rel=2e-3)
    with pytest.raises(MeasureError):
        fits.ktc_noise(0, 27)


def test_opamp_noise_of_white_noise():
    frequencies = np.logspace(2, 9, 141)
    total = np.full_like(frequencies, 1e-16)
    flicker = 1e-30 * np.ones_like(frequencies)
    per_sample, in_band = fits.opamp_noise(frequencies, total, flicker, 0.5, 2.0)
    assert per_sample == pytest.approx(np.sqrt(1e-16 * (1e9 - 1e4)), rel=1e-6)
    assert in_band == pytest.approx(per_sample / 16, rel=1e-9)
    with pytest.raises(MeasureError):
        fits.opamp_noise(frequencies, total, flicker, 1.5, 1.0)


# netlists and decks

def test_netlist_capacitors_of_the_project():
    groups = fits.netlist_capacitors()
    assert groups["cs1"] == [(22.21, 22.21)]
    assert len(groups["ci1"]) == 5
    assert len(groups["cs2a"]) == 5 and len(groups["cs2b"]) == 2 and len(groups["ci2"]) == 10


def test_netlist_capacitors_must_match_on_both_sides(tmp_path):
    text = (fits.ROOT / "spice" / "ovedsm_int1.sp").read_text()
    broken = tmp_path / "int1.sp"
    broken.write_text(text.replace("Xci1n5 sump v1n", "* Xci1n5 sump v1n"))
    with pytest.raises(MeasureError):
        fits.netlist_capacitors([broken, fits.ROOT / "spice" / "ovedsm_int2.sp"])
    with pytest.raises(MeasureError):
        fits.netlist_capacitors([tmp_path / "missing.sp"])


def test_bench_deck_takes_cells_from_the_netlist():
    text = fits.bench_deck("settle", "/h.spice", "/n.spice", {".param warmup=": ".param warmup=2"})
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".param warmup=2" in lines
    assert not any("ovedsm_ota2.sp" in line for line in lines)
    assert f".include {fits.ROOT}/spice/ovedsm_int1.sp" in lines
    with pytest.raises(MeasureError):
        fits.bench_deck("settle", "/h.spice", "/n.spice", {".param nothing=": ""})
    with pytest.raises(MeasureError):
        fits.bench_deck("missing", "/h.spice", "/n.spice")


def test_printed_values_and_failures():
    log = "dc_gain_db = 6.5601e+01\nop_diff_mv = 4.6e-02\nDoing analysis at TEMP = 27.0\n"
    assert fits.printed_values(log) == {"dc_gain_db": 65.601, "op_diff_mv": 0.046}
    fits.check_log(log, "log")
    for line in ("Error: no such vector beta", "meas tstep failed!", "doAnalyses: TRAN:  Timestep too small"):
        with pytest.raises(MeasureError):
            fits.check_log(log + line + "\n", "log")


# the model itself

def test_model_run_reads_garbled_samples_as_failures(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("1 0.1 0.2\nx 0.1 0.2\n")
    with pytest.raises(MeasureError):
        model.read_run(path, 2)
    path.write_text("1 0.1 0.2\n")
    with pytest.raises(MeasureError):
        model.read_run(path, 2)
    with pytest.raises(MeasureError):
        model.read_run(tmp_path / "none.txt", 1)


def test_ideal_model_estimates_dc_exactly(tmp_path):
    bits, v1, v2 = model.run_model(tmp_path, {}, 256, lead=300, dc=0.4725)
    assert dc_estimate(bits[:256], v1[0], v1[256], 0.2) == pytest.approx(0.4725, abs=1e-9)
    assert np.abs(v2).max() < 1.0


def test_model_offset_moves_the_estimate(tmp_path):
    bits, v1, v2 = model.run_model(tmp_path, {"ota1_offset": 0.002}, 256, lead=300, dc=0.4725)
    assert dc_estimate(bits[:256], v1[0], v1[256], 0.2) == pytest.approx(0.4745, abs=1e-6)


def test_model_noise_sets_the_sndr(tmp_path):
    ideal, *_ = model.tone_sndr(tmp_path, {})
    assert 97 < ideal < 101
    noisy = [model.tone_sndr(tmp_path, {"ktc1_noise": 257.4e-6}, seed=seed)[0] for seed in (1, 2, 3, 4)]
    quantization = 0.3536 / 10 ** (ideal / 20)
    expected = 20 * np.log10(0.3536 / np.hypot(257.4e-6 / 16, quantization))
    assert mean_sndr(noisy) == pytest.approx(expected, abs=0.6)


def test_model_slew_limits_each_step(tmp_path):
    parameters = {"slew1": 0.05 / 36e-9, "tau1": 1e-9, "settle_time": 36e-9, "swing2": 0.7}
    bits, v1, v2 = model.run_model(tmp_path, parameters, 2000, amplitude=0.5, cycles=3)
    assert np.abs(np.diff(v1)).max() <= 0.05 + 1e-9
    assert np.abs(v2).max() <= 0.7 + 1e-12


def test_model_with_a_garbled_parameter_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, {"leak1": float("nan")}, 16)
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, {"no_such_term": 1.0}, 16)


def test_parameters_of_a_finished_run(tmp_path):
    (tmp_path / "parameters.json").write_text('{"leak1": {"value": 1e-4, "unit": "", "source": "ota1 deck"}}')
    assert model.read_parameters(tmp_path)["leak1"].value == pytest.approx(1e-4)
    (tmp_path / "parameters.json").write_text('{"leak1": 1e-4}')
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path)
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "none")


def test_agreement_fits_the_model_without_its_noise(tmp_path):
    from measure import modulator
    from measure.fits import Parameter
    values = {"leak1": 2e-4, "leak2": 5e-4, "ktc1_noise": 1e-3, "ktc2_noise": 1e-3, "ota1_offset": 0.0}
    parameters = {name: Parameter(value, "", "test") for name, value in values.items()}
    figures = modulator.model_figures(tmp_path, parameters, 0.4725, 0.4730)
    assert figures["model_int1_leak"] == pytest.approx(2e-4, rel=1e-3)
    assert figures["model_int2_leak"] == pytest.approx(5e-4, rel=1e-3)
    assert figures["model_int1_a3"] == pytest.approx(0.2, rel=1e-6)
    assert abs(figures["model_estimate"] - 0.4725) < 1e-3
    assert figures["difference_fs"] == pytest.approx(abs(figures["model_estimate"] - 0.4730), abs=1e-12)
