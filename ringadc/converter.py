"""Converter figures from the whole-circuit records: ring frequencies, FDC counts, edges and power."""

import dataclasses

import numpy as np

from . import counting

RINGS = ("a", "b")
TAPS = 5


@dataclasses.dataclass
class Window:
    """Clock-aligned counting window: count clocks from rising edge first, bits read at the falling edge after each."""

    start: float
    stop: float
    instants: np.ndarray


def window(record, clock, vdd, first, count):
    rising = counting.clock_window(record["time"], record[clock], vdd / 2, first, count)
    falling = counting.crossings(record["time"], record[clock], vdd / 2, -1)
    instants = []
    for edge in rising[1:]:
        later = falling[falling > edge]
        if later.size == 0:
            raise counting.MeasureError("the record ends before the falling clock edge that reads the last bits")
        instants.append(later[0])
    return Window(rising[0], rising[-1], np.array(instants))


def ring_counts(record, ring, vdd, span, fdc="v(fdc_{ring}{tap})", tap="v(xdut.tap_{ring}{tap})"):
    """FDC count and tap edge count of one ring over the window."""
    bits = edges = 0
    for index in range(TAPS):
        output = record[fdc.format(ring=ring, tap=index)]
        bits += int(np.sum(counting.fdc_bits(record["time"], output, span.instants, vdd / 2)))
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


def dc_figures(points):
    """Figures of the DC bench from per-input results.

    points maps each input voltage to a dict with f_a, f_b (Hz), count_a, count_b, edges_a, edges_b,
    phase (s) and power (W). Ring A must rise with the input and ring B fall.
    """
    if len(points) < 2:
        raise counting.MeasureError("the DC bench needs two or more inputs")
    inputs = sorted(points)
    f_a = [points[v]["f_a"] for v in inputs]
    f_b = [points[v]["f_b"] for v in inputs]
    kv = min(counting.least_chord(inputs, f_a, +1), counting.least_chord(inputs, f_b, -1))
    difference = [points[v]["count_a"] - points[v]["count_b"] for v in inputs]
    errors = [abs(points[v][f"count_{ring}"] - points[v][f"edges_{ring}"]) for v in inputs for ring in RINGS]
    return {
        "kv_mhz_per_v": kv / 1e6,
        "fmax_mhz": max(f_a + f_b) / 1e6,
        "fmin_mhz": min(f_a + f_b) / 1e6,
        "count_error": max(errors),
        "span_counts": difference[-1] - difference[0],
        "shortest_phase_ns": min(points[v]["phase"] for v in inputs) * 1e9,
        "power_mw": max(points[v]["power"] for v in inputs) * 1e3,
    }
