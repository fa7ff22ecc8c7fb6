"""Restored tap edges swept through the FDC samplers, for fdc_window.

Ten slices on one buffered clock, each fed by the restorer of spice/ring_core.spice, take their tap edges
from ramps at the ring's swing and edge rate. Each run is one ngspice deck written from benches/fdc_sweep.sp.
The search brackets the flip point of each polarity and ring end over several runs, and the last run
steps edges across it at the finest offset.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import counting, fitting
from ringadc.records import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/fdc_sweep.sp"
RESTORER = ROOT / "spice/ring_core.spice"

PERIOD = 4e-9
# mid crossing of the source clock's first rising edge
FIRST_CLOCK = 1.1e-9
SLICES = 10
GROUPS = {"low": tuple(range(0, 5)), "high": tuple(range(5, 10))}

# ring operating points at the two ends of the span, by process and temperature: ring node in volts, phase rise
# and fall 10 to 90 % in seconds. ring a at 0.6 V input is the low-current end and ring b the high one, from the
# extracted core of commit 7cfc022 in adc_dc's deck, 300 ns at each point (scratch runs, not kept). The phase
# swings from 0 to the ring node. Another temperature takes the nearest one of its process.
RING_POINTS = {
    ("tt", 27): {"low": (0.736, 5.50e-9, 2.85e-9), "high": (0.865, 1.46e-9, 0.69e-9)},
    ("ss", -40): {"low": (0.925, 9.95e-9, 2.54e-9), "high": (1.027, 2.02e-9, 0.61e-9)},
    ("ff", 125): {"low": (0.558, 4.70e-9, 8.81e-9), "high": (0.706, 1.08e-9, 1.15e-9)},
    ("ff", -40): {"low": (0.819, 8.28e-9, 2.55e-9), "high": (0.932, 1.64e-9, 0.59e-9)},
}

# clocks before the first swept edge and after the last one
LEAD_CLOCKS = 3
TAIL_CLOCKS = 3

# slots differ in their restorer's history, which moves the flip point by up to about 0.3 ps between them
# (ss_cold), so a slot caught on its own clock this far past a late one still counts as one aperture
REVERSAL = 1e-12

# spare edges lead each flip region by this much, well clear of the aperture
SPARE_LEAD = 0.5e-9

# an output read inside this band of vdd is neither 0 nor 1
BAND = (0.1, 0.9)

VECTORS = ("v(clk)", "v(clk_int)") + tuple(f"v(tap{index})" for index in range(SLICES)) + \
    tuple(f"v(fdc{index})" for index in range(SLICES))


@dataclass(frozen=True)
class Ring:
    node: float
    ramp_rise: float
    ramp_fall: float

    @property
    def half_clocks(self):
        """Clocks between a slice's edges: enough for two ramps apart by the difference of the restorer's
        delays on them (taken as half the difference of the ramps), with SPARE_LEAD for a spare edge."""
        need = (self.ramp_rise + self.ramp_fall) / 2 + abs(self.ramp_rise - self.ramp_fall) / 2 + SPARE_LEAD + 0.5e-9
        return max(2, math.ceil(need / PERIOD))


def ring_points(process, temp):
    measured = [key for key in RING_POINTS if key[0] == process]
    if not measured:
        raise counting.MeasureError(f"no ring operating point for process {process}")
    nearest = min(measured, key=lambda key: abs(key[1] - temp))
    return {name: Ring(node, rise / 0.8, fall / 0.8) for name, (node, rise, fall) in RING_POINTS[nearest].items()}


def clock_mid(index):
    return FIRST_CLOCK + index * PERIOD


@dataclass(frozen=True)
class Drive:
    """One driven phase edge: its target clock and the offset of its ramp's middle from that clock."""
    slice: int
    rising: bool
    clock: int
    offset: float
    first: bool = False


@dataclass(frozen=True)
class Edge:
    """One judged tap edge.

    offset is the tap's mid crossing less its own clock's (the nearest rising clk_int crossing, numbered
    as own), and phase_offset is the drive's offset from that same clock. reads are the output at the decimator's
    reads at the falling edges of clk after the own clock and the two after it. The output is the tap as sampled
    one clock before, so the first read holds the tap from before the edge, the second the tap at the own clock,
    and the third the tap after the edge, and the decimator counts the edge at each change between reads.
    """
    group: str
    slice: int
    clock: int
    rising: bool
    phase_offset: float
    offset: float
    reads: tuple
    vdd: float
    first: bool = False
    own: int = 0

    @property
    def levels(self):
        """The tap level that each read stands for, True for high."""
        return tuple(read > self.vdd / 2 for read in self.reads)

    @property
    def count(self):
        """Changes the decimator counts from the tap's level before the edge through the three reads."""
        sequence = (not self.rising,) + self.levels
        return sum(before != after for before, after in zip(sequence, sequence[1:]))

    @property
    def late(self):
        """The edge reached the output one clock after its own: the second read still holds the old level."""
        return self.levels[1] != self.rising and self.levels[2] == self.rising

    @property
    def clean(self):
        return all(read < BAND[0] * self.vdd or read > BAND[1] * self.vdd for read in self.reads)


def group_of(index):
    return next(name for name, members in GROUPS.items() if index in members)


def slots(rings, span):
    """Edge slots of each slice over span clocks, as (slice, rising, clock).

    Each slice alternates rising and falling edges. Odd slices start high and fall first, so that every swept clock sees edges of both polarities.
    A slice's first edge leaves the restorer's operating point and comes out several ps late (its latch
    heads float), so it is a spare slot in every run and never enters a flip region.
    """
    found = []
    for index in range(SLICES):
        half = rings[group_of(index)].half_clocks
        for number in range(span // half):
            found.append((index, (number + index) % 2 == 0, LEAD_CLOCKS + number * half))
    return found


def assign(found, targets, spares, history):
    """Drives from slots. Each (group, polarity) takes its tap offsets in targets, and its spare slots,
    first edges among them, take its offset in spares.

    history gives each slot's shift from drive to tap and its tap offset in the run before, by
    (slice, clock). A target goes to the free slot whose last tap offset lay nearest, and its drive is
    corrected by that slot's shift, because the shift follows the clock's kickback on the tap. Without
    history, in the first run, the slices spread over the clock period and each slice's edges creep
    through its share of it, so that a slice's edges stay two clocks apart.
    """
    first = {index: min(clock for slice_index, _, clock in found if slice_index == index) for index in range(SLICES)}
    room = capacity(found)
    offsets = {}
    for key, wanted in targets.items():
        if len(wanted) > room[key]:
            raise counting.MeasureError(f"{len(wanted)} tap offsets for {room[key]} slots")
        free = [(index, clock) for index, rising, clock in found if (group_of(index), rising) == key and clock != first[index]]
        for target in wanted:
            slot = min(free, key=lambda slot: abs(history[slot][1] - target))
            free.remove(slot)
            offsets[slot] = target
    drives = []
    for index, rising, clock in sorted(found, key=lambda slot: (slot[2], slot[0])):
        key = (group_of(index), rising)
        if not history:
            members = GROUPS[key[0]]
            step = (clock - first[index]) / (span_of(found) * len(members))
            offset = PERIOD * ((members.index(index) + 0.5) / len(members) + step - 0.5)
        else:
            offset = offsets.get((index, clock), spares.get(key)) - history[index, clock][0]
        drives.append(Drive(index, rising, clock, offset, clock == first[index]))
    return drives


def span_of(found):
    return max(clock for _, _, clock in found) - min(clock for _, _, clock in found) + 1


def capacity(found):
    """Slots of each (group, polarity) that may take a target, a slice's first edge left out."""
    first = {}
    for index, _, clock in found:
        first[index] = min(first.get(index, clock), clock)
    count = {}
    for index, rising, clock in found:
        key = (group_of(index), rising)
        count[key] = count.get(key, 0) + (clock != first[index])
    return count


def phase_source(index, drives, ring):
    """PWL of one slice's phase: ramps centred on each drive's instant, from 0 to the ring node."""
    level = 0.0 if index % 2 == 0 else ring.node
    points = [(0.0, level)]
    for drive in sorted((drive for drive in drives if drive.slice == index), key=lambda drive: drive.clock):
        ramp = ring.ramp_rise if drive.rising else ring.ramp_fall
        middle = clock_mid(drive.clock) + drive.offset
        start, stop = middle - ramp / 2, middle + ramp / 2
        if start <= points[-1][0]:
            raise counting.MeasureError(f"phase {index}: the ramp at {middle * 1e9:.3f} ns overlaps the one before")
        target = ring.node if drive.rising else 0.0
        if (target > 0) == (level > 0):
            raise counting.MeasureError(f"phase {index}: two edges of one polarity in a row")
        points += [(start, level), (stop, target)]
        level = target
    text = " ".join(f"{time:.6e} {value:.4f}" for time, value in points)
    return f"vphase{index} phase{index} 0 pwl({text})"


def write_deck(folder, name, header, netlist, rings, drives, stop):
    """The run's deck and its sources, written into folder."""
    text = TEMPLATE.read_text()
    # the header sets vdd for the corner, so the deck's own default must go
    text = re.sub(r"(?m)^\.param vdd=.*\n", "", text)
    for old, new in ((".include ../spice/clock_buffer.spice\n.include ../spice/fdc_slice.spice", f".include {header}\n.include {netlist}"),
                     (".include ../spice/ring_core.spice", f".include {RESTORER}"),
                     (".include sweep_sources.spice", f".include {name}_sources.spice")):
        if old not in text:
            raise counting.MeasureError(f"{TEMPLATE.name} no longer holds '{old.splitlines()[0]}'")
        text = text.replace(old, new, 1)
    saved = " ".join(VECTORS)
    control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"save {saved}\n"
               # keep the 10 ps step: at 50 ps the old sweep caught late rising edges on their own clock at ss_cold
               f"tran 10p {stop:.6e}\n"
               f"wrdata {name} {saved}\n.endc\n")
    if not text.rstrip().endswith(".end"):
        raise counting.MeasureError(f"{TEMPLATE.name} does not end with .end")
    text = text.rstrip()[:-len(".end")] + control + ".end\n"
    (folder / f"{name}.sp").write_text(text)
    sources = [f".param node_low={rings['low'].node} node_high={rings['high'].node}"]
    sources += [phase_source(index, drives, rings[group_of(index)]) for index in range(SLICES)]
    (folder / f"{name}_sources.spice").write_text("\n".join(sources) + "\n")


def read_record(path):
    return read_wrdata(path, VECTORS)


def judge(record, drives, vdd):
    """Each driven edge as judged at the taps and outputs of one record, in drive order."""
    time = record["time"]
    level = vdd / 2
    clocks = counting.crossings(time, record["v(clk_int)"], level, +1)
    falling = counting.crossings(time, record["v(clk)"], level, -1)
    if clocks.size < 3:
        raise counting.MeasureError(f"the record holds {clocks.size} rising clk_int edges")
    edges = []
    for index in range(SLICES):
        own_drives = sorted((drive for drive in drives if drive.slice == index), key=lambda drive: drive.clock)
        tap = record[f"v(tap{index})"]
        crossings = counting.crossings(time, tap, level)
        if crossings.size != len(own_drives):
            raise counting.MeasureError(f"tap {index} crossed vdd / 2 {crossings.size} times, {len(own_drives)} edges were driven")
        output = record[f"v(fdc{index})"]
        for drive, instant in zip(own_drives, crossings):
            rising = float(np.interp(instant + 1e-12, time, tap)) > level
            if rising != drive.rising:
                raise counting.MeasureError(f"tap {index} crossed the wrong way at {instant * 1e9:.3f} ns")
            own = int(np.argmin(np.abs(clocks - instant)))
            if own + 2 >= clocks.size:
                raise counting.MeasureError(f"the record ends before the clocks that read tap {index}'s edge at {instant * 1e9:.3f} ns")
            reads = []
            for clock in clocks[own:own + 3]:
                later = falling[falling > clock]
                if later.size == 0:
                    raise counting.MeasureError(f"the record ends before the falling clk edge that reads tap {index}")
                reads.append(float(counting.sample(time, output, [later[0]])[0]))
            clock_index = int(round((clocks[own] - FIRST_CLOCK) / PERIOD))
            phase_offset = drive.offset + (drive.clock - clock_index) * PERIOD
            edges.append(Edge(group_of(index), index, drive.clock, drive.rising, phase_offset, float(instant - clocks[own]),
                              tuple(reads), vdd, drive.first, clock_index))
    return edges


def missed(edges):
    """Edges not counted exactly once, or read at a level that is neither 0 nor 1."""
    return [edge for edge in edges if edge.count != 1 or not edge.clean]


def simulate(folder, name, header, netlist, vdd, rings, targets, spares, history, span):
    found = slots(rings, span)
    drives = assign(found, targets, spares, history)
    last = max(clock for _, _, clock in found)
    write_deck(folder, name, header, netlist, rings, drives, clock_mid(last + 1 + TAIL_CLOCKS))
    (folder / f"{name}_drives.txt").write_text("".join(f"{drive.slice} {int(drive.rising)} {drive.clock} {drive.offset:.6e}\n"
                                                       for drive in drives))
    fitting.simulate(folder, f"{name}.sp")
    record = read_record(folder / name)
    return record, judge(record, drives, vdd)


def region(edges, group, rising):
    """The flip region of one polarity and ring end over any number of runs, as (before, after): the first
    edge read cleanly late, and the last edge read cleanly on its own clock, whichever comes first. Misses
    lie between. An edge read cleanly on its own clock more than REVERSAL past a late one is a second
    aperture, and raises."""
    kind = "rising" if rising else "falling"
    clean = [edge for edge in edges if edge.group == group and edge.rising == rising and edge.count == 1 and edge.clean
             and not edge.first]
    late = [edge for edge in clean if edge.late]
    early = [edge for edge in clean if not edge.late]
    if not late or not early:
        raise counting.MeasureError(f"the {kind} tap edges at the {group}-current end were not caught both by their own clock and late")
    after = min(late, key=lambda edge: edge.offset)
    before = max(early, key=lambda edge: edge.offset)
    if before.offset > after.offset + REVERSAL:
        raise counting.MeasureError(f"the {kind} tap edges at the {group}-current end change their catching clock more than once: "
                                    f"caught late at {after.offset * 1e12:.3f} ps and on their own clock at {before.offset * 1e12:.3f} ps")
    return min(before, after, key=lambda edge: edge.offset), max(before, after, key=lambda edge: edge.offset)


def last_miss(edges, group, rising):
    """The flip region's upper end, as (before, after): the first edge read cleanly late, and the last edge
    ahead of it that was not. The latest output changes come from edges just ahead of after."""
    _, late = region(edges, group, rising)
    late = min((edge for edge in edges if edge.group == group and edge.rising == rising and not edge.first
                and edge.count == 1 and edge.clean and edge.late), key=lambda edge: edge.offset)
    ahead = [edge for edge in edges if edge.group == group and edge.rising == rising and not edge.first
             and edge.offset < late.offset and not (edge.count == 1 and edge.clean and edge.late)]
    return max(ahead, key=lambda edge: edge.offset), late


def gaps(edges, group, rising, low, high, finest):
    """Tap offsets that fill every gap wider than finest between the edges of one polarity and ring end
    inside [low, high], at finest apart."""
    offsets = sorted(edge.offset for edge in edges
                     if edge.group == group and edge.rising == rising and not edge.first and low <= edge.offset <= high)
    offsets = [low] + offsets + [high]
    wanted = []
    for start, stop in zip(offsets, offsets[1:]):
        count = math.ceil((stop - start) / finest - TOLERANCE) - 1
        wanted += [start + (stop - start) * (step + 1) / (count + 1) for step in range(max(count, 0))]
    return wanted


# a gap may exceed the step by this share, because a tap lands within about 0.05 ps of its target
TOLERANCE = 0.25

# edges checked at the finest step either side of the flip region
MARGIN_STEPS = 2

# runs that fill gaps in the flip regions once each is narrow or holds a miss, after which the widest gap
# left is returned
MOST_FILLS = 3


def sweep(folder, header, netlist, process, temp, vdd, finest, narrowest, span=16, most_runs=12):
    """Every run of the search, as (name, record, edges), the flip regions as {(group, rising): (before, after)},
    and the widest gap left in a flip region and its margins (0 when every gap is within finest).

    Every run has the same slots. The first spreads its slices over a whole clock period. Each later one
    fills the gaps wider than finest from MARGIN_STEPS steps before each flip region to as far after it,
    spread over all the gaps while they outnumber the slots. Once every region is narrower than its slots
    at finest or holds a miss, MOST_FILLS more runs fill gaps at most. The slots left over spread their
    tap offsets evenly over each region's upper end (last_miss) until it is within narrowest. A slot's
    drive is corrected by the shift from drive to tap that the same slot showed in the run before (see assign).
    """
    rings = ring_points(process, temp)
    found = slots(rings, span)
    room = capacity(found)
    keys = [(group, rising) for group in GROUPS for rising in (True, False)]
    targets = {key: [] for key in keys}
    spares = {}
    history = {}
    runs = []
    filling = 0
    covered = False
    for number in range(most_runs):
        name = f"search{number}"
        record, edges = simulate(folder, name, header, netlist, vdd, rings, targets, spares, history, span)
        runs.append((name, record, edges))
        history = {(edge.slice, edge.clock): (edge.offset - edge.phase_offset, edge.offset) for edge in edges}
        every = [edge for _, _, found_edges in runs for edge in found_edges]
        regions = {key: region(every, *key) for key in keys}
        spares = {key: (before.offset + after.offset) / 2 - SPARE_LEAD for key, (before, after) in regions.items()}

        # gaps at finest
        targets = {key: [] if covered else cover(every, key, regions[key], finest, room[key]) for key in keys}
        if not covered and all(not targets[key] or regions[key][1].offset - regions[key][0].offset <= room[key] * finest
                               or holds_miss(every, key, regions[key]) for key in keys):
            filling += 1
            if filling > MOST_FILLS:
                covered = True
                targets = {key: [] for key in keys}

        # upper ends at narrowest
        for key in keys:
            before, after = last_miss(every, *key)
            width = after.offset - before.offset
            free = room[key] - len(targets[key])
            if width > narrowest:
                targets[key] += [before.offset + width * (step + 1) / (free + 1) for step in range(free)]

        if not any(targets.values()):
            return runs, regions, widest_gap(every, regions, finest)
    raise counting.MeasureError(f"the search left a flip region wider than its slots at {finest * 1e12:.2f} ps "
                                f"or an upper end wider than {narrowest * 1e12:.2f} ps after {most_runs} runs")


def cover(edges, key, flip, finest, room):
    """Tap offsets that fill the gaps of one flip region and its margins at finest, at most room of them."""
    before, after = flip
    wanted = gaps(edges, *key, before.offset - MARGIN_STEPS * finest, after.offset + MARGIN_STEPS * finest, finest)
    # every gap gets its turn, since a tap in a metastable sampler can land off its target
    if len(wanted) > room:
        wanted = [wanted[step * len(wanted) // room] for step in range(room)]
    return wanted


def holds_miss(edges, key, flip):
    before, after = flip
    return any(before.offset < edge.offset < after.offset and (edge.group, edge.rising) == key for edge in missed(edges))


def widest_gap(edges, regions, finest):
    """Widest gap wider than finest in any flip region and its margins, else 0."""
    widest = 0.0
    for key, (before, after) in regions.items():
        low, high = before.offset - MARGIN_STEPS * finest, after.offset + MARGIN_STEPS * finest
        if gaps(edges, *key, low, high, finest):
            widest = max(widest, largest_gap(edges, *key, low, high))
    return widest


def largest_gap(edges, group, rising, low, high):
    offsets = sorted(edge.offset for edge in edges
                     if edge.group == group and edge.rising == rising and not edge.first and low <= edge.offset <= high)
    offsets = [low] + offsets + [high]
    return max(stop - start for start, stop in zip(offsets, offsets[1:]))
