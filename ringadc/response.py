"""Corner frequencies of small-signal responses from an AC sweep."""

import numpy as np

from .counting import MeasureError

# the first two points must agree this closely, or the sweep starts above the flat band
FLAT_DB = 0.1


def corner_frequency(frequency, magnitude, drop_db=3.0):
    """Lowest frequency at which the magnitude has fallen drop_db below its value at the first point.

    Between points the response is interpolated in dB against log frequency.
    """
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise MeasureError("a response needs one magnitude for each frequency")
    if frequency.size < 3:
        raise MeasureError(f"a response of {frequency.size} points is too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("a response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of a response must be positive and rise")
    if magnitude[0] <= 0 or np.any(magnitude < 0):
        raise MeasureError("a response needs a positive low-frequency magnitude and no negative one")

    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    if abs(level[1]) > FLAT_DB:
        raise MeasureError(f"the response moves {level[1]:.2f} dB between its first two points, so it is not flat there")
    below = np.nonzero(level <= -drop_db)[0]
    if below.size == 0:
        raise MeasureError(f"the response never falls {drop_db:g} dB below its low-frequency value up to {frequency[-1]:.4g} Hz")

    upper = below[0]
    lower = upper - 1
    fraction = (-drop_db - level[lower]) / (level[upper] - level[lower])
    return float(10 ** (np.log10(frequency[lower]) + fraction * (np.log10(frequency[upper]) - np.log10(frequency[lower]))))


def bandwidth_figures(responses):
    """Figures of the bandwidth bench: each response's corner in MHz, and the lowest of them.

    responses maps a figure name to a (frequency, magnitude) pair.
    """
    if not responses:
        raise MeasureError("no response to measure")
    figures = {name: corner_frequency(*response) / 1e6 for name, response in responses.items()}
    return figures | {"bw_min_mhz": min(figures.values())}
