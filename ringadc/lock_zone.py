"""Pulling between rings A and B near the input at which both run at one frequency (x0)."""

import numpy as np

from . import converter, counting

# record label and offset from x0 in volts
OFFSETS = {"m5": -5e-3, "m2": -2e-3, "m1": -1e-3, "p1": 1e-3, "p2": 2e-3, "p5": 5e-3}
OUTER = 5e-3
INNER = (1e-3, 2e-3)
NEAREST = ("m1", "p1")

# the deck hands each level to alterparam with six significant digits, about 1 uV near 0.8 V
LEVEL_TOLERANCE = 5e-6


def input_level(record, name="v(vin_source)"):
    """The DC input of a record, which must hold still over the whole run."""
    if name not in record:
        raise counting.MeasureError(f"the record has no {name}")
    values = np.asarray(record[name], float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise counting.MeasureError(f"{name} is empty or not finite")
    if np.ptp(values) > 1e-6:
        raise counting.MeasureError(f"{name} moves by {np.ptp(values) * 1e3:.3g} mV during the run, so the record is not at one DC input")
    return float(np.mean(values))


def ring_pair(record, vdd, span, tap="v(xdut.tap_{ring}{tap})"):
    """Each ring's frequency over the window, its standard error from the spread of its five taps, and its period jitter."""
    if record["time"][-1] < span.stop * (1 - 1e-6):
        raise counting.MeasureError(f"the record ends at {record['time'][-1] * 1e9:.1f} ns, before the window ends at {span.stop * 1e9:.1f} ns")
    pair = {}
    for ring in converter.RINGS:
        waves = [record[tap.format(ring=ring, tap=index)] for index in range(converter.TAPS)]
        frequencies = [counting.frequency(record["time"], wave, vdd / 2, span.start, span.stop) for wave in waves]
        pair[f"f_{ring}"] = float(np.mean(frequencies))
        pair[f"error_{ring}"] = float(np.std(frequencies, ddof=1) / np.sqrt(len(frequencies)))
        pair[f"jitter_{ring}"] = max(period_jitter(record["time"], wave, vdd / 2, span.start, span.stop) for wave in waves)
    return pair


def period_jitter(time, value, level, start, stop):
    """RMS deviation of the periods between rising crossings inside (start, stop] from their mean."""
    rising = counting.crossings(time, value, level, +1)
    rising = rising[(rising > start) & (rising <= stop)]
    if rising.size < 3:
        raise counting.MeasureError("fewer than three rising crossings in the window")
    return float(np.std(np.diff(rising)))


def offsets(levels):
    """x0 and each label's offset from it, from the level of every record.

    levels maps every label of OFFSETS to the input of its record. x0 is the median of the levels less their
    offsets, and each record must lie at its label's offset from it, so that a record written at the wrong
    input fails under its own label.
    """
    missing = [label for label in OFFSETS if label not in levels]
    if missing:
        raise counting.MeasureError(f"no record for {', '.join(missing)}")
    if not all(np.isfinite(levels[label]) for label in OFFSETS):
        raise counting.MeasureError("a record's input is not finite")
    x0 = float(np.median([levels[label] - offset for label, offset in OFFSETS.items()]))
    found = {}
    for label, offset in OFFSETS.items():
        measured = float(levels[label]) - x0
        if abs(measured - offset) > LEVEL_TOLERANCE:
            raise counting.MeasureError(f"the record {label} lies at {measured * 1e3:+.4f} mV from x0, not {offset * 1e3:+g} mV")
        found[label] = measured
    return x0, found


def _difference_at(points, offset):
    for where, value in points.items():
        if abs(where - offset) <= LEVEL_TOLERANCE:
            if not np.isfinite(value):
                raise counting.MeasureError(f"f_a - f_b at {offset * 1e3:+g} mV is not finite")
            return where, float(value)
    raise counting.MeasureError(f"no f_a - f_b at {offset * 1e3:+g} mV from x0")


def pair_slope(points, distance):
    """Slope of f_a - f_b between the points distance either side of x0."""
    (plus, high), (minus, low) = _difference_at(points, +distance), _difference_at(points, -distance)
    return (high - low) / (plus - minus)


def pulling_figures(points):
    """Local slopes of f_a - f_b at 1 and 2 mV as shares of the slope at 5 mV.

    points maps the offset from x0 (V) to f_a - f_b (Hz). Ring A must rise with the input and ring B fall.
    Pulling flattens the inner slopes first, and a dead zone takes them to zero.
    """
    outer = pair_slope(points, OUTER)
    if not outer > 0:
        raise counting.MeasureError(f"f_a - f_b falls by {-outer / 1e6:.4g} MHz/V across +/-5 mV: "
                                    "ring A must rise with the input and ring B fall")
    figures = {"slope_mhz_per_v": outer / 1e6}
    for distance in INNER:
        figures[f"slope_ratio_{distance * 1e3:.0f}mv"] = pair_slope(points, distance) / outer
    figures["lock_slope_ratio"] = min(figures[f"slope_ratio_{distance * 1e3:.0f}mv"] for distance in INNER)
    return figures
