import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

from ringadc import counting, model, spectrum

CASES = Path(__file__).resolve().parent / "cases"
TS = 4e-9


def window_sums(counts, size=100):
    usable = counts.size // size * size
    return counts[:usable].reshape(-1, size).sum(axis=1)


@pytest.mark.parametrize("vin, f_a, f_b", [(0.9, 70e6, 40e6), (0.7, 40e6, 70e6)])
def test_count_over_100_clocks_follows_each_ring(tmp_path, vin, f_a, f_b):
    output = model.run(model.Parameters(), tmp_path, clocks=100, stimulus=model.Stimulus(dc=vin))
    assert abs(np.sum(output.counts_a) - round(10 * TS * f_a * 100)) <= 1
    assert abs(np.sum(output.counts_b) - round(10 * TS * f_b * 100)) <= 1


def test_difference_rises_with_input(tmp_path):
    assert abs(model.dc_difference(model.Parameters(), tmp_path, 0.9) - 120) <= 2
    assert abs(model.dc_difference(model.Parameters(), tmp_path, 0.7) + 120) <= 2


def test_word_is_625_per_count_and_positive_above_reference(tmp_path):
    words = model.run(model.Parameters(), tmp_path, words=24, stimulus=model.Stimulus(dc=0.9)).words
    assert abs(np.mean(words[model.SETTLING_WORDS:]) - 625 * 1.2) <= 5


def test_ring_alone(tmp_path):
    output = model.run(model.Parameters(), tmp_path, words=24, clocks=100, ring_b_silent=True)
    assert np.all(output.counts_b == 0)
    assert abs(np.sum(output.counts_a) - round(10 * TS * 55e6 * 100)) <= 1
    assert abs(np.mean(output.words[model.SETTLING_WORDS:]) - 625 * 2.2) <= 5


def test_tap_skew_moves_quantizer_not_mean_count(tmp_path):
    stimulus = model.Stimulus(dc=0.83)
    ideal = model.run(model.Parameters(), tmp_path, clocks=1000, stimulus=stimulus).counts_a
    skewed_taps = dataclasses.replace(model.Parameters(), rise_a=[0.0, 0.45, 0.8, 0.2, 0.6], high_a=[0.5, 0.3, 0.5, 0.5, 0.5])
    skewed = model.run(skewed_taps, tmp_path, clocks=1000, stimulus=stimulus).counts_a
    assert np.any(skewed != ideal)
    assert abs(np.sum(skewed) - np.sum(ideal)) <= 1


def test_difference_noise_is_antiphase_and_has_its_density(tmp_path):
    # 5e6 Hz^2/Hz moves a 100-clock sum by 10 counts rms: 100 x sqrt(100 Ts x 5e6 / 2)
    parameters = dataclasses.replace(model.Parameters(), difference_noise=5e6)
    output = model.run(parameters, tmp_path, clocks=40000, stimulus=model.Stimulus(seed=3))
    assert np.std(window_sums(output.counts_a - output.counts_b)) == pytest.approx(10, rel=0.12)
    assert np.std(window_sums(output.counts_a)) == pytest.approx(5, rel=0.12)


def test_common_noise_cancels_in_the_difference(tmp_path):
    parameters = dataclasses.replace(model.Parameters(), common_noise=5e6, common_scale_b=1.0)
    output = model.run(parameters, tmp_path, clocks=40000, stimulus=model.Stimulus(seed=4))
    assert np.std(window_sums(output.counts_a)) == pytest.approx(10, rel=0.12)
    assert np.std(window_sums(output.counts_a - output.counts_b)) < 1.5
    scaled = dataclasses.replace(parameters, common_scale_b=0.5)
    output = model.run(scaled, tmp_path, clocks=40000, stimulus=model.Stimulus(seed=4))
    assert np.std(window_sums(output.counts_a - output.counts_b)) == pytest.approx(5, rel=0.12)


def test_same_seed_repeats(tmp_path):
    parameters = dataclasses.replace(model.Parameters(), difference_noise=1e6)
    first = model.run(parameters, tmp_path, clocks=500, stimulus=model.Stimulus(seed=7)).counts_a
    again = model.run(parameters, tmp_path, clocks=500, stimulus=model.Stimulus(seed=7)).counts_a
    other = model.run(parameters, tmp_path, clocks=500, stimulus=model.Stimulus(seed=8)).counts_a
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_decimated_tone_near_closed_form(tmp_path):
    result, record = model.tone_sndr(model.Parameters(), tmp_path, words=512, band=2.5e6)
    assert record.size == 512
    assert 50 < result.sndr_db < 64


def test_closed_form_of_one_ring():
    assert model.closed_form_sqnr(5, 250e6, 150e6, 0.178, 2.5e6) == pytest.approx(54.15, abs=0.05)


def test_pooled_sndr():
    results = [spectrum.Result(0, 0, 3, 1.0, 1e-3), spectrum.Result(0, 0, 3, 1.0, 3e-3)]
    assert model.pooled_sndr(results) == pytest.approx(10 * np.log10(2 / 4e-3))
    with pytest.raises(model.ModelError):
        model.pooled_sndr([])


def test_coherent_tone_is_an_odd_bin():
    assert model.coherent_tone(200e3, 10e6, 4096) == (81, 81 * 10e6 / 4096)
    assert model.coherent_tone(200e3, 250e6, 1 << 17) == (105, 105 * 250e6 / (1 << 17))


def test_ideal_file_matches_defaults():
    assert model.load(CASES / "model_ideal.json") == model.Parameters()


@pytest.mark.parametrize("name", ["model_garbled.json", "model_missing_key.json", "model_four_taps.json",
                                  "model_not_finite.json", "no_such_file.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(model.ModelError):
        model.load(CASES / name)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda tool: None)
    with pytest.raises(model.ModelError, match="not installed"):
        model.run(model.Parameters(), tmp_path, clocks=10)


def test_build_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", [CASES / "model_garbled.json"])
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.run(model.Parameters(), tmp_path, clocks=10)


def test_run_without_a_record_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(model.Parameters(), tmp_path)


# gain and offset of the fitted curves

def adc_model_bench():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    try:
        import adc_model
    finally:
        sys.path.pop(0)
    return adc_model


def test_gain_offset_known_answer():
    bench = adc_model_bench()
    assert bench.NOMINAL_GAIN == pytest.approx(9250)
    gain, offset = bench.gain_offset([55e6, 150e6, 0, 0, 0], [55e6, -150e6, 0, 0, 0])
    assert gain == pytest.approx(7500)
    assert offset == pytest.approx(0.0, abs=1e-12)
    # ring A 3 MHz slow moves the equal-frequency input up by 3 MHz over 300 MHz/V
    gain, offset = bench.gain_offset([52e6, 150e6, 0, 0, 0], [55e6, -150e6, 0, 0, 0])
    assert offset == pytest.approx(+0.01)
    gain, offset = bench.gain_offset([55e6, -150e6, 0, 0, 0], [55e6, 150e6, 0, 0, 0])
    assert gain == pytest.approx(-7500)


def test_gain_offset_without_a_crossing_fails():
    with pytest.raises(counting.MeasureError):
        adc_model_bench().gain_offset([120e6, 150e6, 0, 0, 0], [55e6, -150e6, 0, 0, 0])


def fundamental(values, tone_bin, harmonic=1):
    spectrum_ = np.fft.rfft(values - np.mean(values))
    return spectrum_[harmonic * tone_bin] * 2 / values.size


def lag_tone(tmp_path, parameters, clocks=1 << 14, tone_bin=33):
    stimulus = model.Stimulus(amplitude=model.amplitude(-1), tone_hz=tone_bin * model.CLOCK / clocks)
    output = model.run(parameters, tmp_path, clocks=clocks, stimulus=stimulus)
    return (output.counts_a - output.counts_b).astype(float), stimulus


def test_constant_lag_is_a_first_order_pole(tmp_path):
    static, stimulus = lag_tone(tmp_path, model.Parameters())
    tau = 1 / (2 * np.pi * stimulus.tone_hz)
    lagged, _ = lag_tone(tmp_path, dataclasses.replace(model.Parameters(), lag_a=[tau], lag_b=[tau]))
    ratio = fundamental(lagged, 33) / fundamental(static, 33)
    assert 20 * np.log10(abs(ratio)) == pytest.approx(-3.01, abs=0.2)
    assert np.degrees(np.angle(ratio)) == pytest.approx(-45, abs=3)


def test_lag_that_follows_the_input_gives_a_third_harmonic(tmp_path):
    # tau = c x^2 on both rings leaves A minus B an error of -2 Kv c x^2 dx/dt, whose third harmonic is
    # c A^2 w / 4 of the fundamental, here 0.01
    omega = 2 * np.pi * 33 * model.CLOCK / (1 << 14)
    c = 0.04 / (model.amplitude(-1) ** 2 * omega)
    lagged, _ = lag_tone(tmp_path, dataclasses.replace(model.Parameters(), lag_a=[0, 0, c], lag_b=[0, 0, c]))
    ratio = abs(fundamental(lagged, 33, 3) / fundamental(lagged, 33))
    assert 20 * np.log10(ratio) == pytest.approx(-40, abs=1)


def test_lag_leaves_dc_counts_and_clamps_below_zero(tmp_path):
    static = model.dc_difference(model.Parameters(), tmp_path, 0.9, clocks=400)
    lagged = model.dc_difference(dataclasses.replace(model.Parameters(), lag_a=[50e-9], lag_b=[50e-9]), tmp_path, 0.9, clocks=400)
    negative = model.dc_difference(dataclasses.replace(model.Parameters(), lag_a=[-50e-9], lag_b=[-50e-9]), tmp_path, 0.9, clocks=400)
    assert abs(lagged - static) <= 1 and negative == static


@pytest.mark.parametrize("lag", [[1e-9] * 6, [], ["fast"]])
def test_bad_lag_fails(lag):
    with pytest.raises(model.ModelError):
        model.Parameters(lag_a=lag)
