import numpy as np
import pytest

from ringadc.spectrum import SpectrumError, sndr

RATE = 10e6
BAND = 2.5e6


def tone(size, bin_index, amplitude=1.0, phase=0.3):
    n = np.arange(size)
    return amplitude * np.sin(2 * np.pi * bin_index * n / size + phase)


def test_spur_in_band_sets_sndr():
    words = tone(64, 3) + tone(64, 11, 10 ** (-50 / 20))
    result = sndr(words, RATE, BAND, tone_bin=3)
    assert result.sndr_db == pytest.approx(50.0, abs=0.1)


def test_third_harmonic_reads_below_carrier():
    words = tone(64, 3) + tone(64, 9, 10 ** (-40 / 20), phase=1.1)
    result = sndr(words, RATE, BAND, tone_bin=3)
    assert result.hd3_dbc == pytest.approx(-40.0, abs=0.1)
    assert result.sndr_db == pytest.approx(40.0, abs=0.1)


def test_spur_outside_band_is_ignored():
    words = tone(64, 3) + tone(64, 20, 0.1)
    assert sndr(words, RATE, BAND, tone_bin=3).sndr_db > 120


def test_half_amplitude_spur_reads_6_db_better():
    loud = sndr(tone(64, 3) + tone(64, 7, 0.01), RATE, BAND, tone_bin=3).sndr_db
    quiet = sndr(tone(64, 3) + tone(64, 7, 0.005), RATE, BAND, tone_bin=3).sndr_db
    assert quiet - loud == pytest.approx(6.02, abs=0.05)


def test_white_noise_known_snr():
    generator = np.random.default_rng(7)
    size, sigma = 8192, 1e-3
    words = tone(size, 301) + generator.normal(0, sigma, size)
    expected = 10 * np.log10(0.5 / (sigma ** 2 * BAND / (RATE / 2)))
    assert sndr(words, RATE, BAND).sndr_db == pytest.approx(expected, abs=0.3)


def test_tone_found_without_its_bin():
    assert sndr(tone(64, 5) + tone(64, 12, 1e-3), RATE, BAND).signal_bin == 5


def test_short_record_fails():
    with pytest.raises(SpectrumError):
        sndr(tone(8, 1), RATE, BAND)


def test_record_with_nan_fails():
    words = tone(64, 3)
    words[10] = np.nan
    with pytest.raises(SpectrumError):
        sndr(words, RATE, BAND)
