"""Edges, FDC bits and ring frequencies from sampled waveforms."""

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that does not hold what the measurement needs."""


def crossings(time, value, level, direction=0):
    """Times at which value crosses level, linearly interpolated.

    direction is +1 for rising crossings only, -1 for falling only, 0 for both.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges_between(times, start, stop):
    """How many of the given crossing times fall in the window (start, stop]."""
    times = np.asarray(times, float)
    return int(np.count_nonzero((times > start) & (times <= stop)))


def sample(time, value, instants):
    """The waveform's value at each instant, linearly interpolated."""
    instants = np.asarray(instants, float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, value)


def fdc_bits(time, value, instants, level):
    """FDC bits read at the given instants: 1 where the output is above level."""
    return (sample(time, value, instants) > level).astype(int)


def fdc_edges(time, value, instants, level):
    """Edges that the decimator counts from one FDC output read at the given instants: 1 in each clock
    between two reads that differ, one fewer than the instants."""
    if len(instants) < 2:
        raise MeasureError("edges need two or more reads")
    return np.abs(np.diff(fdc_bits(time, value, instants, level)))


def clock_window(time, clock, level, first, count):
    """Rising clock crossings number first to first + count, inclusive, so the window holds count clocks."""
    rising = crossings(time, clock, level, +1)
    if rising.size < first + count + 1:
        raise MeasureError(f"the record holds {rising.size} rising clock edges, {first + count + 1} are needed")
    return rising[first:first + count + 1]


def frequency(time, value, level, start, stop):
    """Mean frequency from the first to the last rising crossing inside (start, stop]."""
    rising = crossings(time, value, level, +1)
    rising = rising[(rising > start) & (rising <= stop)]
    if rising.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    return (rising.size - 1) / (rising[-1] - rising[0])


def shortest_phase(time, value, level, start, stop):
    """The shortest time between neighbouring crossings (a high or a low phase) inside the window."""
    both = crossings(time, value, level)
    both = both[(both > start) & (both <= stop)]
    if both.size < 2:
        raise MeasureError("fewer than two crossings in the window")
    return float(np.min(np.diff(both)))


def least_chord(inputs, frequencies, sign=+1):
    """Least slope between neighbouring points of a tuning curve, signed so that the intended direction is positive."""
    inputs, frequencies = np.asarray(inputs, float), np.asarray(frequencies, float)
    if inputs.size < 2 or inputs.size != frequencies.size:
        raise MeasureError("a tuning curve needs two or more points, one frequency for each input")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("a tuning curve holds a value that is not finite")
    order = np.argsort(inputs)
    if np.any(np.diff(inputs[order]) <= 0):
        raise MeasureError("a tuning curve holds two points at one input")
    slopes = np.diff(frequencies[order]) / np.diff(inputs[order])
    return float(np.min(sign * slopes))


def settle_time(time, value, level, start, tolerance=0.05, tail=5):
    """Time after start from which every period of the waveform stays within tolerance of its final period.

    The final period is the mean of the last tail periods. Raises if the waveform never toggles.
    """
    rising = crossings(time, value, level, +1)
    rising = rising[rising > start]
    if rising.size < tail + 2:
        raise MeasureError("too few rising crossings after the start to judge settling")
    periods = np.diff(rising)
    final = np.mean(periods[-tail:])
    bad = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    first_good = 0 if bad.size == 0 else bad[-1] + 1
    return float(rising[first_good] - start)


def first_full_swing(time, value, low, high, start):
    """Time at which the waveform first completes a rail-to-rail transition after start.

    A transition counts once the waveform, having been at or below low, reaches high, or the reverse.
    Raises if no such transition follows start.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    after = np.nonzero(time >= start)[0]
    banded = after[(value[after] <= low) | (value[after] >= high)]
    if banded.size == 0:
        raise MeasureError("the waveform never reaches either rail after the start")
    first = banded[0]
    opposite = value[banded] >= high if value[first] <= low else value[banded] <= low
    reached = banded[opposite]
    if reached.size == 0:
        raise MeasureError("the waveform makes no rail-to-rail transition after the start")
    return float(time[reached[0]])


def edge_times(time, value, low, high, start, stop):
    """Longest rising and longest falling transition between low and high, over the edges whose middle lies inside (start, stop].

    Each edge is bounded by the middle crossings before and after it, so an edge that stops short of
    either level fails instead of borrowing a crossing from its neighbour.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not low < high:
        raise MeasureError("the low level of an edge must lie under the high level")
    middle = (low + high) / 2
    rising, falling = crossings(time, value, middle, +1), crossings(time, value, middle, -1)
    middles = np.concatenate((rising, falling))
    directions = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    order = np.argsort(middles)
    middles, directions = middles[order], directions[order]
    bounds = np.concatenate(([time[0]], middles, [time[-1]]))
    worst = {+1: None, -1: None}
    for index, (instant, direction) in enumerate(zip(middles, directions)):
        if not start < instant <= stop:
            continue
        first, last = (low, high) if direction > 0 else (high, low)
        leaving = crossings(time, value, first, direction)
        leaving = leaving[(leaving >= bounds[index]) & (leaving <= instant)]
        reaching = crossings(time, value, last, direction)
        reaching = reaching[(reaching >= instant) & (reaching <= bounds[index + 2])]
        if leaving.size == 0 or reaching.size == 0:
            raise MeasureError(f"the edge at {instant * 1e9:.3f} ns does not run from {first:g} to {last:g} V")
        length = float(reaching[0] - leaving[-1])
        worst[direction] = length if worst[direction] is None else max(worst[direction], length)
    if worst[+1] is None or worst[-1] is None:
        raise MeasureError("the window holds no rising or no falling edge")
    return worst[+1], worst[-1]


def latest_change(time, clock, value, level, start, stop):
    """Largest delay from a rising clock crossing of level to a crossing of level by value, over the changes inside (start, stop].

    Each change is taken from the last rising clock crossing before it. None is returned when the
    value does not change inside the window.
    """
    edges = crossings(time, clock, level, +1)
    changes = crossings(time, value, level)
    changes = changes[(changes > start) & (changes <= stop)]
    if changes.size == 0:
        return None
    which = np.searchsorted(edges, changes) - 1
    if np.any(which < 0):
        raise MeasureError("an output changes before the first rising clock edge")
    return float(np.max(changes - edges[which]))
