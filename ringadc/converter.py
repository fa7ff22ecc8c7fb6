"""Converter figures from the whole-circuit records: ring frequencies, FDC counts, edges, power and the DC fit."""

import dataclasses

import numpy as np

from . import counting

RINGS = ("a", "b")
TAPS = 5
REFERENCE = 0.8
FULL_SCALE = 0.2
TONE_AMPLITUDE = FULL_SCALE * 10 ** (-1 / 20)


@dataclasses.dataclass
class Window:
    """Clock-aligned counting window of count clocks from rising edge start to rising edge stop.

    Each FDC output carries its tap as sampled at the rising edge before, so the reads that hold the taps
    at start through stop are at the falling edge after each of the count + 1 rising edges that follow
    start: one read more than the clocks, and the last one a clock past stop.
    """

    start: float
    stop: float
    instants: np.ndarray


def window(record, clock, vdd, first, count, reads=True):
    """The window, with its reads unless reads is False: a bench that reads no FDC output needs no clock past stop."""
    if not reads:
        rising = counting.clock_window(record["time"], record[clock], vdd / 2, first, count)
        return Window(rising[0], rising[-1], np.array([]))
    rising = counting.clock_window(record["time"], record[clock], vdd / 2, first, count + 1)
    falling = counting.crossings(record["time"], record[clock], vdd / 2, -1)
    instants = []
    for edge in rising[1:]:
        later = falling[falling > edge]
        if later.size == 0:
            raise counting.MeasureError("the record ends before the falling clock edge that reads the last bits")
        instants.append(later[0])
    return Window(rising[0], rising[-2], np.array(instants))


def ring_counts(record, ring, vdd, span, fdc="v(fdc_{ring}{tap})", tap="v(xdut.tap_{ring}{tap})"):
    """FDC count and tap edge count of one ring over the window."""
    bits = edges = 0
    for index in range(TAPS):
        output = record[fdc.format(ring=ring, tap=index)]
        bits += int(np.sum(counting.fdc_edges(record["time"], output, span.instants, vdd / 2)))
        crossing = counting.crossings(record["time"], record[tap.format(ring=ring, tap=index)], vdd / 2)
        edges += counting.edges_between(crossing, span.start, span.stop)
    return bits, edges


def ring_frequency(record, ring, vdd, span, tap="v(xdut.tap_{ring}{tap})"):
    """Mean of the five taps' frequencies over the window."""
    return float(np.mean([counting.frequency(record["time"], record[tap.format(ring=ring, tap=index)], vdd / 2, span.start, span.stop)
                          for index in range(TAPS)]))


def ring_shortest_phase(record, ring, vdd, span, tap="v(xdut.tap_{ring}{tap})"):
    return min(counting.shortest_phase(record["time"], record[tap.format(ring=ring, tap=index)], vdd / 2, span.start, span.stop)
               for index in range(TAPS))


def ring_edge_times(record, ring, vdd, span, tap="v(xdut.tap_{ring}{tap})"):
    """Longest 10 to 90 % rise and fall (s) of the ring's restored taps over the window."""
    times = [counting.edge_times(record["time"], record[tap.format(ring=ring, tap=index)], 0.1 * vdd, 0.9 * vdd, span.start, span.stop)
             for index in range(TAPS)]
    return max(rise for rise, _ in times), max(fall for _, fall in times)


def fdc_latest_change(record, vdd, span, clock="v(xdut.clk_int)", fdc="v(fdc_{ring}{tap})"):
    """Latest crossing of vdd / 2 by any FDC output after the rising clock edge before it (s), over the window.

    Every output must change inside the window.
    """
    latest = []
    for ring in RINGS:
        for index in range(TAPS):
            name = fdc.format(ring=ring, tap=index)
            delay = counting.latest_change(record["time"], record[clock], record[name], vdd / 2, span.start, span.stop)
            if delay is None:
                raise counting.MeasureError(f"{name} does not change inside the window")
            latest.append(delay)
    return max(latest)


def mean_power(record, supplies, start, stop):
    """Mean power delivered by the named sources over (start, stop].

    supplies maps the current vector of each source to its voltage, a vector name or a fixed level in
    volts. ngspice gives a source's current flowing into its positive node, so delivered power is -v * i.
    """
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise counting.MeasureError("the power window holds fewer than two samples")
    power = np.zeros(np.count_nonzero(inside))
    for current, voltage in supplies.items():
        level = record[voltage][inside] if isinstance(voltage, str) else voltage
        power += -level * record[current][inside]
    return float(np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0]))


def series(points, name):
    """One named figure from each point, in rising order of input; every one must be there and finite."""
    values = []
    for level in sorted(points):
        value = points[level].get(name)
        if value is None or not np.isfinite(value):
            raise counting.MeasureError(f"the point at {level} V has no finite {name}")
        values.append(float(value))
    return values


def tuning_figures(points):
    """Kv of each ring and the frequency range, from f_a and f_b (Hz) at each input.

    Ring A must rise with the input and ring B fall.
    """
    if len(points) < 2:
        raise counting.MeasureError("a tuning curve needs two or more inputs")
    inputs = sorted(points)
    f_a, f_b = series(points, "f_a"), series(points, "f_b")
    kv_a = counting.least_chord(inputs, f_a, +1)
    kv_b = counting.least_chord(inputs, f_b, -1)
    return {
        "kv_mhz_per_v": min(kv_a, kv_b) / 1e6,
        "kv_a_mhz_per_v": kv_a / 1e6,
        "kv_b_mhz_per_v": kv_b / 1e6,
        "fmax_mhz": max(f_a + f_b) / 1e6,
        "fmin_mhz": min(f_a + f_b) / 1e6,
    }


def tuning_fit(inputs, values, centre=REFERENCE, degree=4):
    """Polynomial coefficients of values against (input - centre), lowest power first."""
    inputs, values = np.asarray(inputs, float), np.asarray(values, float)
    if inputs.ndim != 1 or inputs.shape != values.shape:
        raise counting.MeasureError("the fit needs one value for each input")
    if inputs.size < degree + 1:
        raise counting.MeasureError(f"a fit of degree {degree} needs {degree + 1} or more inputs, {inputs.size} given")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(values))):
        raise counting.MeasureError("the fit was given a value that is not finite")
    order = np.argsort(inputs)
    if np.any(np.diff(inputs[order]) <= 0):
        raise counting.MeasureError("the fit was given two points at one input")
    return np.polynomial.polynomial.polyfit(inputs[order] - centre, values[order], degree)


def fit_harmonics(coefficients, amplitude):
    """Second and third harmonic in dBc of a fit of degree 4 driven by amplitude * cos(wt)."""
    if len(coefficients) != 5:
        raise counting.MeasureError(f"the harmonics need a fit of degree 4, not {len(coefficients) - 1}")
    c0, c1, c2, c3, c4 = coefficients
    first = c1 * amplitude + 0.75 * c3 * amplitude ** 3
    second = (c2 * amplitude ** 2 + c4 * amplitude ** 4) / 2
    third = c3 * amplitude ** 3 / 4
    if first == 0:
        raise counting.MeasureError("the fit has no fundamental")
    return 20 * np.log10(abs(second / first)), 20 * np.log10(abs(third / first))


def fit_zero(coefficients, low, high):
    """The real root of the fit inside [low, high] nearest zero."""
    roots = np.polynomial.polynomial.polyroots(coefficients)
    real = roots[np.abs(roots.imag) < 1e-9].real
    inside = real[(real >= low) & (real <= high)]
    if inside.size == 0:
        raise counting.MeasureError(f"the fit does not cross zero between {low:g} and {high:g}")
    return float(inside[np.argmin(np.abs(inside))])


def curve_figures(points):
    """Tuning and fit figures from f_a and f_b (Hz) at five or more inputs.

    Ring A must rise with the input and ring B fall.
    """
    figures = tuning_figures(points)
    inputs = sorted(points)
    difference = np.subtract(series(points, "f_a"), series(points, "f_b"))
    coefficients = tuning_fit(inputs, difference)
    hd2, hd3 = fit_harmonics(coefficients, TONE_AMPLITUDE)
    offset = fit_zero(coefficients, inputs[0] - REFERENCE, inputs[-1] - REFERENCE)
    return figures | {
        "gain_mhz_per_v": coefficients[1] / 1e6,
        "offset_mv": offset * 1e3,
        "hd2_fit_dbc": hd2,
        "hd3_fit_dbc": hd3,
    }


def count_figures(points):
    """Counting figures from count_a, count_b, edges_a, edges_b and phase (s) at two or more inputs.

    The span runs from the lowest input to the highest.
    """
    if len(points) < 2:
        raise counting.MeasureError("the counting figures need two or more inputs")
    counts = {name: series(points, name) for name in ("count_a", "count_b", "edges_a", "edges_b")}
    errors = [abs(count - edges) for ring in RINGS for count, edges in zip(counts[f"count_{ring}"], counts[f"edges_{ring}"])]
    span = np.subtract(counts["count_a"], counts["count_b"])
    return {
        "count_error": max(errors),
        "span_counts": span[-1] - span[0],
        "shortest_phase_ns": min(series(points, "phase")) * 1e9,
    }


def dc_figures(points):
    """Figures of the DC bench from per-input results.

    points maps each input voltage to a dict with f_a, f_b (Hz), count_a, count_b, edges_a, edges_b,
    phase (s) and power (W). Ring A must rise with the input and ring B fall.
    """
    return curve_figures(points) | count_figures(points) | {"power_mw": max(series(points, "power")) * 1e3}


def sampler_figures(points):
    """Worst tap edges and latest FDC change over the inputs, from rise, fall and latest (s) at each input."""
    return {
        "tap_rise_ns": max(series(points, "rise")) * 1e9,
        "tap_fall_ns": max(series(points, "fall")) * 1e9,
        "fdc_latest_ns": max(series(points, "latest")) * 1e9,
    }
