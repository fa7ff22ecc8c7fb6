import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import counting
from ringadc.records import read_wrdata, setting

# tap edges of each polarity in each pass, as the deck sweeps them
PASSES = {"coarse": 11, "medium": 17, "fine": 101}
VECTORS = ("v(clk_int)", "v(tap)", "v(fdc0)")

# the fine pass must reach this far past the flip point on both sides
FINE_REACH = 7e-12

# an output read inside this band of vdd is neither 0 nor 1
BAND = (0.1, 0.9)


class TapEdge(NamedTuple):
    rising: bool
    offset: float
    count: int
    late: bool
    clean: bool


def tap_edges(time, clock, tap, output, vdd):
    """Each tap edge with two rising clock edges after its own in the record, rising edges first, in time order.

    Its own clock is the nearest rising clock crossing, and offset is the tap crossing less that clock.
    The output is read at the next two clock crossings: count is how many reads are high, late says the
    edge was caught a clock after its own, and clean says no read fell inside the band.
    """
    level = vdd / 2
    clocks = counting.crossings(time, clock, level, +1)
    if clocks.size < 3:
        raise counting.MeasureError(f"the record holds {clocks.size} rising clock edges")
    edges = []
    for direction in (+1, -1):
        for instant in counting.crossings(time, tap, level, direction):
            own = int(np.argmin(np.abs(clocks - instant)))
            if own + 2 >= clocks.size:
                continue
            reads = counting.sample(time, output, clocks[own + 1:own + 3])
            high = reads > level
            clean = bool(np.all((reads < BAND[0] * vdd) | (reads > BAND[1] * vdd)))
            edges.append(TapEdge(direction > 0, float(instant - clocks[own]), int(high.sum()), bool(high[1] and not high[0]), clean))
    return edges


def missed(edges):
    """Edges not counted exactly once, or read at a level that is neither 0 nor 1."""
    return [edge for edge in edges if edge.count != 1 or not edge.clean]


def flip_point(edges, rising):
    """Offset at which the edges of one polarity move from their own clock to the next.

    Among edges counted once, in sweep order, exactly one edge caught by its own clock must be followed by
    one caught late, and the flip point is the midpoint of the two. A sweep that flips back and forth has
    more than one aperture and raises, as does one that never flips.
    """
    counted = [edge for edge in edges if edge.rising == rising and edge.count == 1]
    changes = [(before, after) for before, after in zip(counted, counted[1:]) if before.late != after.late]
    if len(changes) != 1 or changes[0][0].late:
        kind = "rising" if rising else "falling"
        raise counting.MeasureError(f"the {kind} tap edges change their catching clock {len(changes)} times, "
                                    "where one change from their own clock to the next is expected")
    before, after = changes[0]
    return (before.offset + after.offset) / 2


def judge_pass(path, count, vdd):
    """Edges of one pass, which must hold count edges of each polarity."""
    record = read_wrdata(path, VECTORS)
    edges = tap_edges(record["time"], record["v(clk_int)"], record["v(tap)"], record["v(fdc0)"], vdd)
    for rising in (True, False):
        found = sum(edge.rising == rising for edge in edges)
        if found != count:
            kind = "rising" if rising else "falling"
            raise counting.MeasureError(f"{Path(path).name}: {found} {kind} tap edges judged, {count} swept")
    return edges


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    passes = {name: judge_pass(folder / f"fdc_aperture_{name}", count, vdd) for name, count in PASSES.items()}
    misses = 0
    for name, edges in passes.items():
        for edge in missed(edges):
            kind = "rising" if edge.rising else "falling"
            print(f"{name} pass: {kind} tap edge at {edge.offset * 1e12:.2f} ps counted {edge.count} times, clean {edge.clean}")
            misses += 1

    # every pass flips once, the fine one gives the figures
    flips = {}
    for name, edges in passes.items():
        for rising in (True, False):
            flips[name, rising] = flip_point(edges, rising)
    for rising in (True, False):
        flip = flips["fine", rising]
        offsets = [edge.offset for edge in passes["fine"] if edge.rising == rising]
        if min(offsets) > flip - FINE_REACH or max(offsets) < flip + FINE_REACH:
            raise counting.MeasureError(f"the fine pass spans {min(offsets) * 1e12:.2f} to {max(offsets) * 1e12:.2f} ps, "
                                        f"off center on the flip point at {flip * 1e12:.2f} ps")

    print(f"flip_rising_ps = {flips['fine', True] * 1e12:.2f}")
    print(f"flip_falling_ps = {flips['fine', False] * 1e12:.2f}")
    print(f"aperture_offsets = {sum(len(edges) for edges in passes.values())}")
    print(f"aperture_misses = {misses}")


if __name__ == "__main__":
    main()
