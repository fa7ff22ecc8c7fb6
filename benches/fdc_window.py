import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import fdc_sweep
from ringadc import counting, fitting
from ringadc.records import RecordError, read_wrdata, setting

OUTPUTS = tuple(f"v(fdc{index})" for index in range(fdc_sweep.SLICES))

# the sweep steps this finely through and either side of each flip region
APERTURE_STEP = 0.2e-12

# the search narrows the upper end of each flip region to this. the output's delay climbs by about 0.1 ns
# for each halving of the distance to it (2.0 to 2.5 ns over the last 0.5 ps at tt with the slow restored
# edge), so a finer end only moves the latest change a little further past the falling clk edge. the run
# count is set by the gap filling at APERTURE_STEP, and a 0.1 ps end made 7 runs at tt against 5 at this step
FINEST = 0.05e-12

# clocks left out while the taps start
SKIPPED_CLOCKS = 2

# an output has left its level once it is this share of vdd away, and is settled within it
DEPARTURE = 0.1

# a record must hold at least this many output changes of each direction
LEAST_CHANGES = 10

# the largest input delay of the decimator's constraints, against which the late offsets are counted
LATE = 1.2e-9


class Change(NamedTuple):
    rising: bool
    first: float
    last: float
    transition: float
    clock: int


def changes(time, clock, output, vdd):
    """Each change of one output after a rising clock edge, as delays from that edge.

    first is the instant at which the output leaves the level that it held at the edge by DEPARTURE of vdd,
    glitches included. last is its last crossing of vdd / 2 before the next edge at which it sits at a
    rail, so a change still unresolved at the next edge runs on into it. transition is the 10 to 90% time
    of a change that crosses vdd / 2 once, else nan. clock numbers the edge from the first one at
    fdc_sweep.FIRST_CLOCK. The output must sit at a rail at the first edge judged and at the last one.
    """
    edges = counting.crossings(time, clock, vdd / 2, +1)
    if edges.size < SKIPPED_CLOCKS + 2:
        raise counting.MeasureError(f"the record holds {edges.size} rising clock edges")
    levels = counting.sample(time, output, edges)
    railed = np.minimum(np.abs(levels), np.abs(levels - vdd)) <= DEPARTURE * vdd
    for index in (SKIPPED_CLOCKS, edges.size - 1):
        if not railed[index]:
            raise counting.MeasureError(f"an output stands at {levels[index]:.3f} V at the clock edge at {edges[index] * 1e9:.3f} ns")
    found = []
    number = SKIPPED_CLOCKS
    while number < edges.size - 1:
        following = number + 1 + int(np.argmax(railed[number + 1:]))
        start, stop = edges[number], edges[following]
        level = float(levels[number])
        high = level > vdd / 2
        inside = np.nonzero((time > start) & (time < stop))[0]
        away = np.abs(output[inside] - level) > DEPARTURE * vdd
        if away.any():
            index = inside[np.argmax(away)]
            threshold = level - DEPARTURE * vdd if high else level + DEPARTURE * vdd
            first = _cross((time[index - 1], output[index - 1]), (time[index], output[index]), threshold)
            span_time, span_value = time[inside], output[inside]
            middles = counting.crossings(span_time, span_value, vdd / 2)
            last = first if middles.size == 0 else float(middles[-1])
            transition = np.nan
            if middles.size == 1:
                lows = counting.crossings(span_time, span_value, DEPARTURE * vdd)
                highs = counting.crossings(span_time, span_value, (1 - DEPARTURE) * vdd)
                if lows.size == 1 and highs.size == 1:
                    transition = float(abs(highs[0] - lows[0]))
            clock_number = int(round((start - fdc_sweep.FIRST_CLOCK) / fdc_sweep.PERIOD))
            found.append(Change(not high, first - start, last - start, transition, clock_number))
        number = following
    return found


def _cross(before, after, threshold):
    (time_before, value_before), (time_after, value_after) = before, after
    if value_after == value_before:
        return float(time_after)
    return float(time_before + (threshold - value_before) * (time_after - time_before) / (value_after - value_before))


def window(found):
    """Earliest and latest change and largest clean transition over all outputs, in seconds."""
    for rising in (True, False):
        count = sum(change.rising == rising for change in found)
        if count < LEAST_CHANGES:
            kind = "rising" if rising else "falling"
            raise counting.MeasureError(f"the outputs made {count} {kind} changes, at least {LEAST_CHANGES} are needed")
    transitions = [change.transition for change in found if np.isfinite(change.transition)]
    if not transitions:
        raise counting.MeasureError("no output change crossed vdd / 2 once")
    return min(change.first for change in found), max(change.last for change in found), max(transitions)


def measure(path, vdd):
    """Window of one record and how many changes it holds."""
    found = record_changes(read_wrdata(path, ("v(clk)",) + OUTPUTS), vdd)
    every = [change for changes_of_slice in found.values() for change in changes_of_slice]
    return window(every), len(every)


def record_changes(record, vdd):
    """Changes of every output of one sweep record, by slice."""
    return {index: changes(record["time"], record["v(clk)"], record[name], vdd) for index, name in enumerate(OUTPUTS)}


def latest(edge, found):
    """Latest change of the edge's output in the two clocks after the one that the edge belongs to, where the
    delayed copy brings it out, or nan."""
    lasts = [change.last for change in found[edge.slice] if edge.own + 1 <= change.clock <= edge.own + 2]
    return max(lasts) if lasts else np.nan


def late_span(edges, found_by_run):
    """Widest span of tap offsets, over each polarity and ring end, of the edges whose output changes
    later than LATE. found_by_run pairs each run's edges with its record_changes."""
    spans = {}
    for edges_of_run, found in zip(edges, found_by_run):
        for edge in edges_of_run:
            if latest(edge, found) > LATE:
                key = (edge.group, edge.rising)
                low, high = spans.get(key, (edge.offset, edge.offset))
                spans[key] = (min(low, edge.offset), max(high, edge.offset))
    return max((high - low for low, high in spans.values()), default=0.0)


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    runs, regions, gap = fdc_sweep.sweep(folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                                         setting("SIGNOFF_PROCESS"), float(setting("SIGNOFF_TEMP")), vdd,
                                         APERTURE_STEP, FINEST)

    # aperture
    misses = total = 0
    for name, _, edges in runs:
        total += len(edges)
        for edge in fdc_sweep.missed(edges):
            kind = "rising" if edge.rising else "falling"
            reads = ", ".join(f"{read:.3f}" for read in edge.reads)
            print(f"{name}: {kind} tap edge at the {edge.group}-current end at {edge.offset * 1e12:.2f} ps "
                  f"counted {edge.count} times, read at {reads} V")
            misses += 1
    for group, suffix in (("high", ""), ("low", "_low")):
        for rising, kind in ((True, "rising"), (False, "falling")):
            before, after = regions[group, rising]
            print(f"flip_{kind}{suffix}_ps = {(before.offset + after.offset) / 2 * 1e12:.2f}")

    # output window
    found_by_run = [record_changes(record, vdd) for _, record, _ in runs]
    every = [change for found in found_by_run for changes_of_slice in found.values() for change in changes_of_slice]
    earliest, last, transition = window(every)
    print(f"fdc_runs = {len(runs)}")
    print(f"fdc_changes = {len(every)}")
    print(f"fdc_delay_min_ns = {earliest * 1e9:.4f}")
    print(f"fdc_delay_max_ns = {last * 1e9:.4f}")
    print(f"fdc_transition_max_ns = {transition * 1e9:.4f}")
    print(f"fdc_late_span_ps = {late_span([edges for _, _, edges in runs], found_by_run) * 1e12:.3f}")

    # a gap can hide a miss, so a sweep with gaps is judged only once it has found one
    if gap and not misses:
        raise counting.MeasureError(f"the sweep left a gap of {gap * 1e12:.2f} ps in a flip region and found no miss")
    print(f"aperture_gap_ps = {gap * 1e12:.3f}")
    print(f"aperture_runs = {len(runs)}")
    print(f"aperture_offsets = {total}")
    print(f"aperture_misses = {misses}")


if __name__ == "__main__":
    try:
        main()
    except (fitting.FitError, counting.MeasureError, RecordError) as error:
        sys.exit(f"fdc_window: {error}")
