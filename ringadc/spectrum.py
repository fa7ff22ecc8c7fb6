"""SNDR and harmonics of a decimated record from a Hann-windowed FFT."""

import dataclasses

import numpy as np


class SpectrumError(RuntimeError):
    """A record too short or too flat for a spectrum."""


@dataclasses.dataclass
class Result:
    sndr_db: float
    hd3_dbc: float
    signal_bin: int
    signal_power: float
    noise_power: float


def power_spectrum(words):
    """One-sided power spectrum of a Hann-windowed record, scaled so that a full bin's sine reads its power."""
    words = np.asarray(words, float)
    window = np.hanning(words.size + 1)[:-1]  # periodic Hann, so a coherent tone spreads over exactly three bins
    spectrum = np.fft.rfft((words - np.mean(words)) * window)
    power = np.abs(spectrum) ** 2 / (np.sum(window) ** 2) * 2
    power[0] /= 2
    return power


def sndr(words, rate, band, tone_bin=None, halfwidth=1, dc_bins=1):
    """SNDR and third harmonic in the band [0, band] of a record sampled at rate.

    The tone occupies its bin and halfwidth bins either side; DC occupies bins 0 to dc_bins. Everything
    else in the band counts as noise and distortion. tone_bin defaults to the largest bin in the band.
    """
    words = np.asarray(words, float)
    if words.size < 16:
        raise SpectrumError(f"a record of {words.size} words is too short for a spectrum")
    if not np.all(np.isfinite(words)):
        raise SpectrumError("the record holds a value that is not finite")
    power = power_spectrum(words)
    last = int(np.floor(band / rate * words.size))
    if last <= dc_bins + 2 * halfwidth + 1 or last >= power.size:
        raise SpectrumError(f"the band of {band:g} Hz holds too few bins at {rate:g} words/s")
    if tone_bin is None:
        tone_bin = dc_bins + 1 + int(np.argmax(power[dc_bins + 1:last + 1]))
    if not dc_bins < tone_bin - halfwidth or tone_bin > last:
        raise SpectrumError(f"the tone bin {tone_bin} overlaps DC or lies outside the band")
    signal_bins = np.arange(tone_bin - halfwidth, tone_bin + halfwidth + 1)
    signal = float(np.sum(power[signal_bins]))
    if signal <= 0:
        raise SpectrumError("the record holds no tone")
    noise_bins = np.setdiff1d(np.arange(dc_bins + 1, last + 1), signal_bins)
    noise = float(np.sum(power[noise_bins]))
    harmonic = _alias(3 * tone_bin, words.size)
    third = np.arange(harmonic - halfwidth, harmonic + halfwidth + 1)
    third = third[(third > dc_bins) & (third < power.size)]
    hd3 = float(np.sum(power[third]))
    return Result(
        sndr_db=10 * np.log10(signal / noise) if noise > 0 else float("inf"),
        hd3_dbc=10 * np.log10(hd3 / signal) if hd3 > 0 else float("-inf"),
        signal_bin=int(tone_bin), signal_power=signal, noise_power=noise)


def _alias(bin_index, size):
    folded = bin_index % size
    return min(folded, size - folded)
