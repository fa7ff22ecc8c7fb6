import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import counting
from ringadc.records import read_wrdata, setting

OUTPUTS = tuple(f"v(fdc_{ring}{tap})" for ring in "ab" for tap in range(5))
VECTORS = ("v(clk)",) + OUTPUTS

# clocks left out while the taps start
SKIPPED_CLOCKS = 2

# an output has left its level once it is this share of vdd away, and is settled within it
DEPARTURE = 0.1

# a record must hold at least this many output changes of each direction
LEAST_CHANGES = 10


class Change(NamedTuple):
    rising: bool
    first: float
    last: float
    transition: float


def changes(time, clock, output, vdd):
    """Each change of one output after a rising clock edge, as delays from that edge.

    first is the instant at which the output leaves the level that it held at the edge by DEPARTURE of vdd,
    glitches included. last is its last crossing of vdd / 2 before the next edge. transition is the
    10 to 90% time of a change that crosses vdd / 2 once, else nan. The output must sit at a rail at
    every edge.
    """
    edges = counting.crossings(time, clock, vdd / 2, +1)
    if edges.size < SKIPPED_CLOCKS + 2:
        raise counting.MeasureError(f"the record holds {edges.size} rising clock edges")
    found = []
    for start, stop in zip(edges[SKIPPED_CLOCKS:-1], edges[SKIPPED_CLOCKS + 1:]):
        level = float(counting.sample(time, output, [start])[0])
        high = level > vdd / 2
        if abs(level - (vdd if high else 0.0)) > DEPARTURE * vdd:
            raise counting.MeasureError(f"an output stands at {level:.3f} V at the clock edge at {start * 1e9:.3f} ns")
        inside = np.nonzero((time > start) & (time < stop))[0]
        away = np.abs(output[inside] - level) > DEPARTURE * vdd
        if not away.any():
            continue
        index = inside[np.argmax(away)]
        threshold = level - DEPARTURE * vdd if high else level + DEPARTURE * vdd
        first = _cross((time[index - 1], output[index - 1]), (time[index], output[index]), threshold)
        span_time, span_value = time[inside], output[inside]
        middles = counting.crossings(span_time, span_value, vdd / 2)
        if middles.size == 0:
            last = first
        else:
            last = float(middles[-1])
        transition = np.nan
        if middles.size == 1:
            lows = counting.crossings(span_time, span_value, DEPARTURE * vdd)
            highs = counting.crossings(span_time, span_value, (1 - DEPARTURE) * vdd)
            if lows.size == 1 and highs.size == 1:
                transition = float(abs(highs[0] - lows[0]))
        found.append(Change(not high, first - start, last - start, transition))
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
    record = read_wrdata(path, VECTORS)
    found = []
    for name in OUTPUTS:
        found += changes(record["time"], record["v(clk)"], record[name], vdd)
    return window(found), len(found)


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    (earliest, latest, transition), count = measure(folder / "fdc_window", vdd)
    print(f"fdc_changes = {count}")
    print(f"fdc_delay_min_ns = {earliest * 1e9:.4f}")
    print(f"fdc_delay_max_ns = {latest * 1e9:.4f}")
    print(f"fdc_transition_max_ns = {transition * 1e9:.4f}")


if __name__ == "__main__":
    main()
