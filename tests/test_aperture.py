from pathlib import Path

import numpy as np
import pytest

from benches import fdc_sweep as sweep
from ringadc.counting import MeasureError
from ringadc.records import RecordError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = sweep.PERIOD
BUFFER = 150e-12
EDGE = 40e-12
FLIP = -10e-12
CLOCKS = 14


def clk_int(index):
    return sweep.clock_mid(index) + BUFFER


def ramp(steps, time):
    """A waveform from (instant, level) steps, each taken in a linear edge centred on its instant."""
    corners_time, corners_level = [0.0], [steps[0][1]]
    for instant, level in steps[1:]:
        corners_time += [instant - EDGE / 2, instant + EDGE / 2]
        corners_level += [corners_level[-1], level]
    corners_time.append(time[-1])
    corners_level.append(corners_level[-1])
    return np.interp(time, corners_time, corners_level)


def record(edges, settle=300e-12):
    """Clock, buffered clock, taps and ideal FDC outputs. edges maps a slice to (clock, tap offset) pairs,
    rising first. An edge is caught by its own clock ahead of FLIP, else by the next, and the output takes
    the tap's new level settle after the clk_int edge that follows the catching one."""
    time = np.arange(0.0, sweep.clock_mid(CLOCKS), 1e-12)
    clock_steps = [(0.0, 0.0)]
    for index in range(CLOCKS):
        clock_steps += [(sweep.clock_mid(index), VDD), (sweep.clock_mid(index) + PERIOD / 2, 0.0)]
    columns = {"time": time, "v(clk)": ramp(clock_steps, time),
               "v(clk_int)": ramp([(0.0, 0.0)] + [(instant + BUFFER, level) for instant, level in clock_steps[1:]], time)}
    for index in range(sweep.SLICES):
        tap_steps, output_steps = [(0.0, 0.0)], [(0.0, 0.0)]
        for number, (clock, offset) in enumerate(edges.get(index, [])):
            level = VDD if number % 2 == 0 else 0.0
            tap_steps.append((clk_int(clock) + offset, level))
            caught = clock if offset < FLIP else clock + 1
            output_steps.append((clk_int(caught + 1) + settle, level))
        columns[f"v(tap{index})"] = ramp(tap_steps, time)
        columns[f"v(fdc{index})"] = ramp(output_steps, time)
    return columns


def drives(edges, shift=1e-9):
    return [sweep.Drive(index, number % 2 == 0, clock, offset - shift)
            for index, pairs in edges.items() for number, (clock, offset) in enumerate(pairs)]


EDGES = {index: [(3, offset), (6, -offset)] for index, offset in enumerate([-30e-12, -12e-12, -8e-12, 25e-12])}


def test_edges_known_answer():
    edges = sweep.judge(record(EDGES), drives(EDGES), VDD)
    rising = [edge for edge in edges if edge.rising]
    assert [round(edge.offset * 1e12, 2) for edge in rising] == [-30, -12, -8, 25]
    assert [edge.late for edge in rising] == [False, False, True, True]
    assert [edge.own for edge in rising] == [3, 3, 3, 3]
    # the drive led the tap by 1 ns and its clock is the buffered one's source edge
    assert rising[0].phase_offset == pytest.approx(-1.03e-9, abs=1e-13)
    falling = [edge for edge in edges if not edge.rising]
    assert [edge.late for edge in falling] == [True, True, True, False]
    assert all(edge.count == 1 and edge.clean for edge in edges)
    assert sweep.missed(edges) == []


def test_reads_at_the_falling_clk_edge():
    # the falling clk edge comes 2.0 ns after the rising one, 1.85 ns after clk_int's
    ahead = sweep.judge(record(EDGES, settle=1.8e-9), drives(EDGES), VDD)
    assert sweep.missed(ahead) == []
    # a change after the read moves an edge caught on its own clock to the next read and loses a late one
    behind = sweep.judge(record(EDGES, settle=1.9e-9), drives(EDGES), VDD)
    for early, late in zip(ahead, behind):
        assert (late.count, late.late) == ((0, False) if early.late else (1, True))
    assert len(sweep.missed(behind)) == 5


def test_middle_level_read_is_a_miss():
    columns = record(EDGES)
    columns["v(fdc2)"] = np.minimum(columns["v(fdc2)"], 0.6 * VDD)
    odd = sweep.missed(sweep.judge(columns, drives(EDGES), VDD))
    assert len(odd) == 2 and all(edge.slice == 2 and not edge.clean for edge in odd)


def test_tap_that_crosses_the_wrong_way_fails():
    wrong = [sweep.Drive(drive.slice, not drive.rising, drive.clock, drive.offset) if drive.slice == 1 else drive
             for drive in drives(EDGES)]
    with pytest.raises(MeasureError, match="tap 1 crossed the wrong way"):
        sweep.judge(record(EDGES), wrong, VDD)


def test_lost_tap_edge_fails():
    extra = drives(EDGES) + [sweep.Drive(3, True, 9, 0.0)]
    with pytest.raises(MeasureError, match="tap 3 crossed vdd / 2 2 times, 3 edges were driven"):
        sweep.judge(record(EDGES), extra, VDD)


def reads_for(rising, late=False, count=1, clean=True):
    """The three reads of an edge's output: the new level from the second read, or from the third when late,
    or never when count is 0; not clean puts the second read between rails."""
    old, new = (0.0, VDD) if rising else (VDD, 0.0)
    reads = (old, old, new) if late else (old, new, new)
    if count == 0:
        reads = (old, old, old)
    if not clean:
        reads = (reads[0], 0.5 * VDD, reads[2])
    return reads


def edge(offset, late, count=1, clean=True, first=False):
    return sweep.Edge("high", 5, 4, True, 0.0, offset * 1e-12, reads_for(True, late, count, clean), VDD, first)


def test_reads_counted_as_the_decimator_counts_them():
    for rising in (True, False):
        on_time = sweep.Edge("high", 5, 4, rising, 0.0, 0.0, reads_for(rising), VDD)
        late = sweep.Edge("high", 5, 4, rising, 0.0, 0.0, reads_for(rising, late=True), VDD)
        lost = sweep.Edge("high", 5, 4, rising, 0.0, 0.0, reads_for(rising, count=0), VDD)
        between = sweep.Edge("high", 5, 4, rising, 0.0, 0.0, reads_for(rising, clean=False), VDD)
        assert [(edge.count, edge.late, edge.clean) for edge in (on_time, late, lost)] == \
            [(1, False, True), (1, True, True), (0, False, True)]
        assert not between.clean and sweep.missed([on_time, late, lost, between]) == [lost, between]
        # the same reads judged for the other polarity count the edge twice, as does an output that goes back
        swapped = sweep.Edge("high", 5, 4, not rising, 0.0, 0.0, reads_for(rising), VDD)
        assert swapped.count == 2
        back = sweep.Edge("high", 5, 4, rising, 0.0, 0.0, (reads_for(rising)[0], reads_for(rising)[1], reads_for(rising)[0]), VDD)
        assert back.count == 2 and sweep.missed([back]) == [back]


def test_region_spans_the_misses_in_either_order():
    edges = [edge(-15, False), edge(-14, False), edge(-13.6, False, clean=False), edge(-13.4, False, count=0),
             edge(-13.2, True), edge(-12, True), edge(-13.1, False, first=True)]
    for order in (edges, list(reversed(edges))):
        before, after = sweep.region(order, "high", True)
        assert (before.offset, after.offset) == (pytest.approx(-14e-12), pytest.approx(-13.2e-12))
        before, after = sweep.last_miss(order, "high", True)
        assert (before.offset, after.offset) == (pytest.approx(-13.4e-12), pytest.approx(-13.2e-12))


def test_region_takes_a_small_reversal_and_refuses_a_second_aperture():
    before, after = sweep.region([edge(-14, False), edge(-13.2, False), edge(-13.5, True)], "high", True)
    assert (before.offset, after.offset) == (pytest.approx(-13.5e-12), pytest.approx(-13.2e-12))
    with pytest.raises(MeasureError, match="more than once"):
        sweep.region([edge(-14, False), edge(-11, False), edge(-13.5, True)], "high", True)
    with pytest.raises(MeasureError, match="not caught both"):
        sweep.region([edge(-14, False), edge(-13, False)], "high", True)


def test_gaps_known_answer():
    found = sweep.gaps([edge(0.2, False), edge(0.7, True), edge(5.0, True)], "high", True, 0.0, 1.0e-12, 0.2e-12)
    assert np.allclose(np.array(found) * 1e12, [0.2 + 0.5 / 3, 0.2 + 1.0 / 3, 0.85], atol=1e-9)


def test_slots_and_assignment():
    rings = sweep.ring_points("ss", -40)
    found = sweep.slots(rings, 16)
    assert {rings["low"].half_clocks, rings["high"].half_clocks} == {4, 2}
    room = sweep.capacity(found)
    assert room == {("low", True): 7, ("low", False): 8, ("high", True): 18, ("high", False): 17}
    first = sweep.assign(found, {}, {}, {})
    spread = [drive.offset for drive in first if drive.slice in sweep.GROUPS["low"] and drive.first]
    assert min(spread) > -PERIOD / 2 and max(spread) < PERIOD / 2 and len(set(spread)) == 5
    history = {(drive.slice, drive.clock): (1e-9, drive.offset) for drive in first}
    near = max((drive for drive in first if drive.slice == 7 and not drive.first), key=lambda drive: drive.clock)
    targets = {key: [] for key in room}
    targets[("high", near.rising)] = [near.offset + 1e-13]
    spares = {key: -5e-10 for key in room}
    placed = {(drive.slice, drive.clock): drive for drive in sweep.assign(found, targets, spares, history)}
    assert placed[near.slice, near.clock].offset == pytest.approx(near.offset + 1e-13 - 1e-9)
    assert placed[7, 3].first and placed[7, 3].offset == pytest.approx(-1.5e-9)
    with pytest.raises(MeasureError, match="19 tap offsets for 18 slots"):
        sweep.assign(found, {**targets, ("high", True): [0.0] * 19}, spares, history)


def test_overlapping_ramps_fail():
    ring = sweep.Ring(0.8, 6e-9, 6e-9)
    with pytest.raises(MeasureError, match="overlaps"):
        sweep.phase_source(0, [sweep.Drive(0, True, 3, 0.0), sweep.Drive(0, False, 4, 0.0)], ring)


def test_unknown_process_fails():
    with pytest.raises(MeasureError, match="process sf"):
        sweep.ring_points("sf", 27)
    assert sweep.ring_points("ff", 100)["low"].node == sweep.RING_POINTS["ff", 125]["low"][0]
    assert sweep.ring_points("ff", 100)["low"].node != sweep.ring_points("ss", 100)["low"].node


@pytest.mark.parametrize("name", ["garbled.data", "absent.data"])
def test_bad_record_fails(name):
    with pytest.raises(RecordError, match=name):
        sweep.read_record(CASES / name)


def test_record_without_output_fails(tmp_path):
    path = tmp_path / "search0"
    path.write_text("time v(clk) v(clk_int) v(tap0)\n0 0 0 0\n1e-9 1.8 0 0\n2e-9 0 1.8 1.8\n")
    with pytest.raises(RecordError, match="no vector"):
        sweep.read_record(path)


FLIPS = {("high", True): 14.2e-12, ("high", False): -66.3e-12, ("low", True): 14.1e-12, ("low", False): -66.4e-12}
SHIFT = 0.9e-9


def sampler(width):
    """A stand-in for simulate: each tap lands SHIFT after its drive, and an edge within width after its
    flip point is a miss."""
    def simulate(folder, name, header, netlist, vdd, rings, targets, spares, history, span):
        edges = []
        for drive in sweep.assign(sweep.slots(rings, span), targets, spares, history):
            group = sweep.group_of(drive.slice)
            offset = drive.offset + SHIFT
            flip = FLIPS[group, drive.rising]
            reads = reads_for(drive.rising) if offset < flip else reads_for(drive.rising, clean=False) \
                if offset < flip + width else reads_for(drive.rising, late=True)
            edges.append(sweep.Edge(group, drive.slice, drive.clock, drive.rising, drive.offset, offset, reads, VDD,
                                    drive.first, drive.clock))
        return None, edges
    return simulate


def test_search_covers_the_regions_and_narrows_their_upper_ends(monkeypatch):
    monkeypatch.setattr(sweep, "simulate", sampler(0.3e-12))
    runs, regions, gap = sweep.sweep(None, "", "", "tt", 27, VDD, 0.2e-12, 0.05e-12)
    every = [edge for _, _, edges in runs for edge in edges]
    assert gap == 0.0
    for key, flip in FLIPS.items():
        before, after = regions[key]
        assert before.offset < flip + 0.3e-12 < after.offset and after.offset - before.offset < 0.6e-12
        low, late = sweep.last_miss(every, *key)
        assert late.offset - low.offset <= 0.05e-12 and late.offset == pytest.approx(flip + 0.3e-12, abs=0.05e-12)
        assert not sweep.gaps(every, *key, before.offset - 0.4e-12, after.offset + 0.4e-12, 0.2e-12)
    assert sweep.missed(every)


def test_search_that_does_not_close_fails(monkeypatch):
    monkeypatch.setattr(sweep, "simulate", sampler(0.3e-12))
    with pytest.raises(MeasureError, match="after 2 runs"):
        sweep.sweep(None, "", "", "tt", 27, VDD, 0.2e-12, 0.05e-12, most_runs=2)


def test_widest_gap_and_held_miss():
    edges = [edge(-15, False), edge(-14.8, False, count=0), edge(-14.1, True), edge(-13.0, True)]
    flip = sweep.region(edges, "high", True)
    assert sweep.holds_miss(edges, ("high", True), flip)
    assert not sweep.holds_miss(edges[:1] + edges[2:], ("high", True), sweep.region(edges[:1] + edges[2:], "high", True))
    # margins run from -15.4 to -13.7 ps, and the widest gap is from -14.8 to -14.1
    assert sweep.widest_gap(edges, {("high", True): flip}, 0.2e-12) == pytest.approx(0.7e-12, abs=1e-16)
    filled = edges + [edge(-15.4, False), edge(-15.2, False), edge(-14.6, False, count=0), edge(-14.4, False, count=0),
                      edge(-14.25, False, count=0), edge(-13.9, True), edge(-13.7, True)]
    assert sweep.widest_gap(filled, {("high", True): sweep.region(filled, "high", True)}, 0.2e-12) == 0.0
    found = sweep.cover(edges, ("high", True), flip, 0.2e-12, 2)
    assert len(found) == 2 and all(-15.4e-12 < offset < -13.7e-12 for offset in found)
