#!/usr/bin/env python3
import os
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/ring_core.gds"
PNG = ROOT / "doc/plots/ring_core_layout.png"

# device sizes in um: total width, length, fingers
STAGE_P = (8, 0.15, 4)
STAGE_N = (4, 0.15, 2)
SWITCH = (0.42, 0.15, 1)
LOAD = (1.6, 1, 1)
COMPLEMENT_P = (2, 0.35, 1)
COMPLEMENT_N = (0.84, 0.15, 1)
PULL_DOWN = (8, 0.15, 2)
CASCODE = (8, 0.15, 2)
LATCH = (0.42, 0.15, 1)
OUTPUT_P = (0.42, 0.8, 1)
OUTPUT_N = (3, 0.15, 1)
DELAY_CAP = (0.7, 1, 1)
BUFFER_IN_P = (0.84, 0.15, 1)
BUFFER_IN_N = (0.42, 0.15, 1)
BUFFER_OUT_P = (2, 0.15, 1)
BUFFER_OUT_N = (1, 0.15, 1)
SOURCE = (32, 0.5, 4)
SOURCE_CASCODE = (16, 0.5, 2)
ENABLE_P = (0.84, 0.15, 1)
ENABLE_N = (0.42, 0.15, 1)

# floorplan
# Stages sit in the order 0 4 1 3 2 along x with every other column mirrored, so that every phase track
# spans about one column pitch. The shorter tracks are then padded to the longest.
LEFT = 1.4
LANE_IN, LANE_MID, LANE_SUPPLY, LANE_OUTQ, LANE_OUTB = 0.45, 0.45, 1.065, 2.065, 3.6
BUFFER_X, LANE_OUT = 3.1, 3.2
LANE_TAPB = LEFT + max(PULL_DOWN[0] / PULL_DOWN[2], OUTPUT_N[0] / OUTPUT_N[2]) + 0.335
LANE_TAP = LANE_TAPB + 0.815
STRAP = 2.75
PITCH = max(6.0, LANE_TAP + 0.45, LEFT + max(STAGE_P[0] / STAGE_P[2], STAGE_N[0] / STAGE_N[2]) + 0.35)
ORDER = (0, 4, 1, 3, 2)
MIRRORED = (False, True, False, True, False)
TRACK, SHIELD, SPACE = 0.3, 0.3, 0.3
MIDDLE_SHIELD = 1.0

LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), npc=(95, 20),
             li=(67, 20), mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20), via2=(69, 44),
             met3=(70, 20), nsdm=(93, 44), psdm=(94, 20),
             lvtn=(125, 44))
TEXT = dict(met1=(68, 5), met2=(69, 5))
SD = 0.29
GAP = 0.3


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


# contacts and vias

def mcon(cell, x, y):
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via1(cell, x, y):
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(cell, x, y):
    """li to met2"""
    mcon(cell, x, y)
    via1(cell, x, y)


def lane(cell, x, y0, y1, width=0.14):
    box(cell, "met2", x - width / 2, y0, x + width / 2, y1)


class Mos:
    """fingers stacked along y, nets listed from the bottom up, alternating diffusion and gate"""

    def __init__(self, cell, x, y, size, nets, kind, pads, lvt=False, tall=None):
        width, self.length, fingers = size
        self.finger = width / fingers
        assert len(nets) == 2 * fingers + 1 and len(pads) == fingers
        self.x0, self.x1, self.nets, self.sd, self.gates = x, x + self.finger, nets, [], []
        tall = tall or {}
        top = y
        for index in range(fingers + 1):
            height = tall.get(index, SD)
            self.sd.append((top, top + height))
            top += height + (self.length if index < fingers else 0)
        self.y0, self.y1 = y, top
        self.gates = [(b, b + self.length) for (_, b) in self.sd[:-1]]
        box(cell, "diff", self.x0, self.y0, self.x1, self.y1)
        box(cell, "nsdm" if kind == "n" else "psdm", self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        if lvt:
            box(cell, "lvtn", self.x0 - 0.18, self.y0 - 0.18, self.x1 + 0.18, self.y1 + 0.18)
        for bottom, top in self.sd:
            middle = (bottom + top) / 2
            cuts(cell, "licon", self.x0, middle - 0.085, self.x1, middle + 0.085, 0.17, 0.17, 0.06 if self.finger < 0.5 else 0.1)
            box(cell, "li", self.x0, middle - 0.085, self.x1, middle + 0.085)
        self.pad = {"l": self.x0 - 0.335, "r": self.x1 + 0.335}
        groups = []
        for index, side in enumerate(pads):
            if groups and groups[-1][0] == side and groups[-1][2] == nets[2 * index + 1] and groups[-1][1][-1] == index - 1:
                groups[-1][1].append(index)
            else:
                groups.append((side, [index], nets[2 * index + 1]))
        for index, side in enumerate(pads):
            bottom, top = self.gates[index]
            box(cell, "poly", self.x0 - (0.5 if side == "l" else 0.13), bottom, self.x1 + (0.5 if side == "r" else 0.13), top)
        for side, members, _ in groups:
            if side not in "lr":
                continue
            centre = self.pad[side]
            low, high = self.gates[members[0]][0], self.gates[members[-1]][1]
            extra = max(0, (0.27 - self.length) / 2)
            box(cell, "poly", centre - 0.165, low - extra, centre + 0.165, high + extra)
            box(cell, "npc", centre - 0.215, low - extra - 0.05, centre + 0.215, high + extra + 0.05)
            for index in members:
                bottom, top = self.gates[index]
                cuts(cell, "licon", centre - 0.085, bottom - extra, centre + 0.085, top + extra, 0.17, 0.17, 0.05)
            middle_low, middle_high = (low + high) / 2 - 0.105, (low + high) / 2 + 0.105
            if len(members) > 1 or self.length > 0.21:
                middle_low, middle_high = low - extra + 0.03, high + extra - 0.03
            box(cell, "li", centre - 0.165, min(middle_low, (low + high) / 2 - 0.105), centre + 0.165, max(middle_high, (low + high) / 2 + 0.105))

    def sd_y(self, index):
        return sum(self.sd[index]) / 2

    def gate_y(self, index):
        return sum(self.gates[index]) / 2

    def extend(self, cell, index, x):
        """li from a diffusion strip out to x"""
        y = self.sd_y(index)
        box(cell, "li", min(x - 0.13, self.x0), y - 0.085, max(x + 0.13, self.x1), y + 0.085)

    def pad_out(self, cell, index, side, x):
        """li from a gate pad out to x"""
        y, centre = self.gate_y(index), self.pad[side]
        box(cell, "li", min(x - 0.13, centre - 0.165), y - 0.105, max(x + 0.13, centre + 0.165), y + 0.105)


def tap(cell, kind, x0, x1, y, rail=True):
    """tap strip centred on y, with its met1 rail"""
    box(cell, "tap", x0, y - 0.205, x1, y + 0.205)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    cuts(cell, "licon", x0, y - 0.085, x1, y + 0.085, 0.17, 0.17, 0.12)
    box(cell, "li", x0, y - 0.145, x1, y + 0.145)
    if rail:
        box(cell, "met1", x0, y - 0.16, x1, y + 0.16)
        count = int((x1 - x0 - 0.4) / 0.5) + 1
        start = (x0 + x1 - (count - 1) * 0.5) / 2
        for i in range(count):
            box(cell, "mcon", start + i * 0.5 - 0.085, y - 0.085, start + i * 0.5 + 0.085, y + 0.085)


def bridge(cell, device, index, y):
    """li from an end diffusion strip to the tap strip at y"""
    middle = device.sd_y(index)
    box(cell, "li", device.x0, min(middle, y), device.x1, max(middle, y))


# one stage of one ring: gate load, ring well, n-channel band, vdd well

def fingers(drain, gate, source, count):
    nets = [source]
    for index in range(count):
        nets += [gate, drain if index % 2 == 0 else source]
    return nets


def column(lib, enable):
    # both ends of every stage device must be its source, which the taps are bridged to
    assert STAGE_P[2] % 2 == 0 and STAGE_N[2] % 2 == 0
    cell = lib.new_cell("ring_column_enable" if enable else "ring_column")
    where = {}

    # gate load between two substrate taps, gate pads on the tap lane
    finger = LOAD[0] / LOAD[2]
    assert LANE_TAP - 0.335 - finger > LANE_IN + 0.5
    load_taps = [0.3]
    tap(cell, "p", 0, PITCH, load_taps[0])
    load = Mos(cell, LANE_TAP - 0.335 - finger, load_taps[0] + 0.205 + GAP, LOAD, fingers("vss", "tap", "vss", LOAD[2]), "n", "r" * LOAD[2], lvt=True)
    load_taps.append(load.y1 + GAP + 0.205)
    tap(cell, "p", 0, PITCH, load_taps[1])
    bridge(cell, load, 0, load_taps[0])
    bridge(cell, load, LOAD[2], load_taps[1])
    for index in range(1, LOAD[2]):
        load.extend(cell, index, load.x0 - 0.3)
    if LOAD[2] > 1:
        box(cell, "li", load.x0 - 0.43, load_taps[0], load.x0 - 0.17, load_taps[1])
    stack(cell, LANE_TAP, (load.gate_y(0) + load.gate_y(LOAD[2] - 1)) / 2)

    # ring well: stage pmos and the local complement pmos
    y = load_taps[1] + 0.205 + 0.13 + 0.18 + 0.205
    well_bottom = y - 0.205 - 0.18
    tap(cell, "n", 0, PITCH, y)
    supply_low = y
    stage_p = Mos(cell, LEFT, y + 0.205 + GAP, STAGE_P, fingers("out", "in", "supply", STAGE_P[2]), "p", "l" * STAGE_P[2])
    y = stage_p.y1 + GAP + 0.205
    tap(cell, "n", 0, PITCH, y)
    supply_high = y
    right_edge = LANE_TAPB - 0.335
    complement_p = Mos(cell, right_edge - COMPLEMENT_P[0], y + 0.205 + GAP, COMPLEMENT_P, ["supply", "tap", "tapb"], "p", "r", lvt=True)
    well_top = complement_p.y1 + 0.2
    box(cell, "nwell", 0, well_bottom, PITCH, well_top)
    where["ring_well"] = (well_bottom, well_top)
    bridge(cell, stage_p, 0, supply_low)
    bridge(cell, stage_p, STAGE_P[2], supply_high)
    for index in range(0, STAGE_P[2] + 1, 2):
        mcon(cell, STRAP, stage_p.sd_y(index))
    box(cell, "met1", STRAP - 0.13, supply_low, STRAP + 0.13, supply_high)
    stage_p.pad_out(cell, 0, "l", LANE_IN)
    stack(cell, LANE_IN, stage_p.gate_y(0))
    for index in range(1, STAGE_P[2] + 1, 2):
        stage_p.extend(cell, index, LANE_TAP)
        stack(cell, LANE_TAP, stage_p.sd_y(index))
    bridge(cell, complement_p, 0, supply_high)
    complement_p.pad_out(cell, 0, "r", LANE_TAP)
    stack(cell, LANE_TAP, complement_p.gate_y(0))
    mcon(cell, complement_p.x0 + 0.35, complement_p.sd_y(1))
    box(cell, "met1", complement_p.x0 + 0.22, complement_p.sd_y(1) - 0.13, LANE_TAPB + 0.13, complement_p.sd_y(1) + 0.13)
    via1(cell, LANE_TAPB, complement_p.sd_y(1))
    via1(cell, LANE_SUPPLY, supply_high)
    where["supply"] = (supply_low, supply_high)

    # stage nmos, switch and the restorer's n-channel devices
    y = well_top + 0.13 + 0.205
    box(cell, "psdm", 0, complement_p.y1, PITCH, y)
    taps = [y]
    tap(cell, "p", 0, PITCH, y)
    stage_n = Mos(cell, LEFT, y + 0.205 + GAP, STAGE_N, fingers("out", "in", "vss", STAGE_N[2]), "n", "l" * STAGE_N[2])
    y = stage_n.y1 + GAP + 0.205
    taps.append(y)
    tap(cell, "p", 0, PITCH, y)
    bridge(cell, stage_n, 0, taps[0])
    bridge(cell, stage_n, STAGE_N[2], taps[1])
    stage_n.pad_out(cell, 0, "l", LANE_IN)
    stack(cell, LANE_IN, stage_n.gate_y(0))
    for index in range(1, STAGE_N[2] + 1, 2):
        stage_n.extend(cell, index, LANE_TAP)
        stack(cell, LANE_TAP, stage_n.sd_y(index))

    switch = Mos(cell, right_edge, y + 0.205 + GAP, SWITCH, ["vss", "gate", "out"], "n", "l")
    bridge(cell, switch, 0, taps[1])
    switch.extend(cell, 1, LANE_TAP)
    stack(cell, LANE_TAP, switch.sd_y(1))
    if enable:
        switch.pad_out(cell, 0, "l", 0.0)
    else:
        switch.pad_out(cell, 0, "l", 0.23)
        box(cell, "li", 0.1, taps[1], 0.36, switch.gate_y(0))
    where["switch"] = switch.gate_y(0)

    complement_n = Mos(cell, right_edge - COMPLEMENT_N[0], switch.y1 + 0.45, COMPLEMENT_N, ["tapb", "tap", "vss"], "n", "r", lvt=True)
    box(cell, "nsdm", complement_n.x0 - 0.125, switch.y1, switch.x1 + 0.125, complement_n.y0)
    complement_n.pad_out(cell, 0, "r", LANE_TAP)
    stack(cell, LANE_TAP, complement_n.gate_y(0))
    mcon(cell, complement_n.x0 + 0.3, complement_n.sd_y(0))
    box(cell, "met1", complement_n.x0 + 0.17, complement_n.sd_y(0) - 0.13, LANE_TAPB + 0.13, complement_n.sd_y(0) + 0.13)
    via1(cell, LANE_TAPB, complement_n.sd_y(0))
    y = complement_n.y1 + GAP + 0.205
    taps.append(y)
    tap(cell, "p", 0, PITCH, y)
    bridge(cell, complement_n, 1, y)
    lvt_bottom = complement_n.y0

    # each pull-down shares one diffusion with its cascode, two fingers each
    assert PULL_DOWN[2] == CASCODE[2] == 2 and PULL_DOWN[0] == CASCODE[0] and PULL_DOWN[1] == CASCODE[1]
    paired = (PULL_DOWN[0] * 2, PULL_DOWN[1], 4)
    pulls = []
    for gate, out, gate_lane, out_lane in (("tap", "outb", LANE_TAP, LANE_OUTB), ("tapb", "outq", LANE_TAPB, LANE_OUTQ)):
        device = Mos(cell, LEFT, y + 0.205 + GAP, paired,
                     ["vss", gate, "drain", "supply", out, "supply", "drain", gate, "vss"], "n", "rllr", lvt=True)
        bridge(cell, device, 0, y)
        y = device.y1 + GAP + 0.205
        taps.append(y)
        tap(cell, "p", 0, PITCH, y)
        bridge(cell, device, 4, y)
        pad = device.pad["r"]
        box(cell, "li", pad - 0.165, device.gate_y(0), pad + 0.165, device.gate_y(3))
        device.pad_out(cell, 0, "r", gate_lane)
        stack(cell, gate_lane, device.gate_y(0))
        stack(cell, LANE_SUPPLY, (device.gate_y(1) + device.gate_y(2)) / 2)
        inside = min(out_lane, device.x1 - 0.2)
        mcon(cell, inside, device.sd_y(2))
        box(cell, "met1", inside - 0.13, device.sd_y(2) - 0.13, out_lane + 0.13, device.sd_y(2) + 0.13)
        via1(cell, out_lane, device.sd_y(2))
        strap = min(STRAP, device.x1 - 0.65)
        for index in (1, 3):
            mcon(cell, strap, device.sd_y(index))
        box(cell, "met1", strap - 0.13, device.sd_y(1), strap + 0.13, device.sd_y(3))
        pulls.append(device)
    pull_t, pull_b = pulls
    box(cell, "lvtn", LEFT - 0.6, lvt_bottom - 0.18, pull_t.x1 + 0.6, pull_b.y1 + 0.18)
    lane(cell, LANE_SUPPLY, supply_high, pull_b.gate_y(2))

    # skewed nmos with its load copy
    output_n = Mos(cell, LEFT, y + 0.205 + GAP, (OUTPUT_N[0] * 2, OUTPUT_N[1], 2),
                   ["vss", "outq", "vss", "outb", "mid"], "n", "lr", tall={1: 0.6})
    bridge(cell, output_n, 0, y)
    for index in (0, 1):
        mcon(cell, STRAP, output_n.sd_y(index))
    box(cell, "met1", STRAP - 0.13, output_n.sd_y(0), STRAP + 0.13, output_n.sd_y(1))
    mcon(cell, output_n.pad["l"], output_n.gate_y(0))
    box(cell, "met1", output_n.pad["l"] - 0.13, output_n.gate_y(0) - 0.13, LANE_OUTQ + 0.13, output_n.gate_y(0) + 0.13)
    via1(cell, LANE_OUTQ, output_n.gate_y(0))
    mcon(cell, output_n.pad["r"], output_n.gate_y(1))
    box(cell, "met1", LANE_OUTB - 0.13, output_n.gate_y(1) - 0.13, output_n.pad["r"] + 0.13, output_n.gate_y(1) + 0.13)
    via1(cell, LANE_OUTB, output_n.gate_y(1))
    output_n.extend(cell, 2, LANE_MID)
    stack(cell, LANE_MID, output_n.sd_y(2))
    where["taps"] = load_taps + taps

    # vdd well: skewed pmos with its load copy, then the latch with its heads
    well_bottom = output_n.y1 + 0.34
    latch_x = 2.4
    size = (OUTPUT_P[0] * 2, OUTPUT_P[1], 2)
    output_p = Mos(cell, latch_x, well_bottom + 0.2, size, ["mid", "outb", "vdd", "outq", "vdd"], "p", "rl", tall={1: 0.6})
    output_p.extend(cell, 0, LANE_MID)
    stack(cell, LANE_MID, output_p.sd_y(0))
    output_p.pad_out(cell, 0, "r", LANE_OUTB)
    stack(cell, LANE_OUTB, output_p.gate_y(0))
    stack(cell, LANE_OUTQ, output_p.gate_y(1))
    middle = (output_p.x0 + output_p.x1) / 2
    for index in (1, 2):
        mcon(cell, middle, output_p.sd_y(index))
    box(cell, "met1", middle - 0.13, output_p.sd_y(1), middle + 0.13, output_p.sd_y(2))
    y = output_p.y1 + GAP + 0.205
    vdd_low = y
    tap(cell, "n", 0, PITCH, y)
    bridge(cell, output_p, 2, y)

    size = (LATCH[0] * 2, LATCH[1], 2)
    true_side = Mos(cell, latch_x, y + 0.205 + GAP, size, ["vdd", "tap", "head_t", "outq", "outb"], "p", "rl")
    bridge(cell, true_side, 0, y)
    true_side.pad_out(cell, 0, "r", LANE_TAP)
    stack(cell, LANE_TAP, true_side.gate_y(0))
    stack(cell, LANE_OUTQ, true_side.gate_y(1))
    true_side.extend(cell, 2, LANE_OUTB)
    stack(cell, LANE_OUTB, true_side.sd_y(2))
    bar_side = Mos(cell, latch_x, true_side.y1 + GAP, size, ["outq", "outb", "head_b", "tapb", "vdd"], "p", "rr", tall={1: 0.6})
    box(cell, "psdm", latch_x - 0.125, true_side.y1, latch_x + LATCH[0] + 0.125, bar_side.y0)
    bar_side.extend(cell, 0, LANE_OUTQ)
    stack(cell, LANE_OUTQ, bar_side.sd_y(0))
    bar_side.pad_out(cell, 0, "r", LANE_OUTB)
    stack(cell, LANE_OUTB, bar_side.gate_y(0))
    bar_side.pad_out(cell, 1, "r", LANE_TAPB)
    stack(cell, LANE_TAPB, bar_side.gate_y(1))
    y = bar_side.y1 + GAP + 0.205
    vdd_high = y
    tap(cell, "n", 0, PITCH, y)
    bridge(cell, bar_side, 2, y)

    # delay cap and tap buffer
    # drawn above the latch, because rows below it lengthened the ring phase lanes and slowed the rings by 2 %.
    # the buffer halves face each other across the well edge with their drains.
    delay_cap = Mos(cell, LEFT, y + 0.205 + GAP, DELAY_CAP, ["vdd", "mid", "vdd"], "p", "l")
    bridge(cell, delay_cap, 0, y)
    delay_cap.pad_out(cell, 0, "l", LANE_MID)
    stack(cell, LANE_MID, delay_cap.gate_y(0))
    y = delay_cap.y1 + GAP + 0.205
    vdd_buffer = y
    tap(cell, "n", 0, PITCH, y)
    bridge(cell, delay_cap, 1, y)
    buffer_in_p = Mos(cell, LEFT, y + 0.205 + GAP, BUFFER_IN_P, ["vdd", "mid", "midb"], "p", "l")
    buffer_out_p = Mos(cell, BUFFER_X, y + 0.205 + GAP, BUFFER_OUT_P, ["vdd", "midb", "out"], "p", "l")
    for device in (buffer_in_p, buffer_out_p):
        bridge(cell, device, 0, y)
    well_top = max(buffer_in_p.y1, buffer_out_p.y1) + 0.2
    box(cell, "nwell", 0, well_bottom, PITCH, well_top)
    box(cell, "met1", 0.87, vdd_low, 1.13, vdd_buffer)
    where["vdd_well"] = (well_bottom, well_top)
    where["vdd"] = (vdd_low, vdd_high, vdd_buffer)

    buffer_in_n = Mos(cell, LEFT, well_top + 0.34, BUFFER_IN_N, ["midb", "mid", "vss"], "n", "l")
    buffer_out_n = Mos(cell, BUFFER_X, well_top + 0.34, BUFFER_OUT_N, ["out", "midb", "vss"], "n", "l")
    gap = (max(buffer_in_p.y1, buffer_out_p.y1) + well_top + 0.34) / 2
    for low, high in ((buffer_in_p, buffer_in_n), (buffer_out_p, buffer_out_n)):
        box(cell, "li", low.x0, low.sd_y(1), low.x0 + min(low.finger, high.finger), high.sd_y(0))
        pad = low.pad["l"]
        box(cell, "li", pad - 0.165, low.gate_y(0), pad + 0.165, high.gate_y(0))
    buffer_in_p.pad_out(cell, 0, "l", LANE_MID)
    stack(cell, LANE_MID, buffer_in_p.gate_y(0))
    box(cell, "li", buffer_in_p.x0, gap - 0.085, buffer_out_p.pad["l"], gap + 0.085)
    stack(cell, LANE_OUT, gap)
    y = max(buffer_in_n.y1, buffer_out_n.y1) + GAP + 0.205
    where["taps"].append(y)
    tap(cell, "p", 0, PITCH, y)
    for device in (buffer_in_n, buffer_out_n):
        bridge(cell, device, 1, y)
    top = y + 0.205 + 0.3

    # lanes
    lane(cell, LANE_IN, 0, stage_n.gate_y(0))
    lane(cell, LANE_TAP, 0, true_side.gate_y(0))
    lane(cell, LANE_TAPB, complement_p.sd_y(1), bar_side.gate_y(1))
    lane(cell, LANE_OUTB, pull_t.sd_y(2), bar_side.gate_y(0))
    lane(cell, LANE_OUTQ, pull_b.sd_y(2), bar_side.sd_y(0))
    lane(cell, LANE_MID, output_n.sd_y(2), buffer_in_p.gate_y(0))
    lane(cell, LANE_OUT, gap, top)
    where["top"] = top
    return cell, where


# two rings as mirrored halves, with the phase channel between the columns and the middle shield

def place(top, cell, x, y, mirror_x, mirror_y):
    """mirror_x flips left and right about the column's own width"""
    if mirror_x and mirror_y:
        top.add(gdstk.Reference(cell, (x + PITCH, y), rotation=3.141592653589793))
    elif mirror_x:
        top.add(gdstk.Reference(cell, (x + PITCH, y), rotation=3.141592653589793, x_reflection=True))
    elif mirror_y:
        top.add(gdstk.Reference(cell, (x, y), x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y)))


def local_x(position, x):
    return position * PITCH + (PITCH - x if MIRRORED[position] else x)


def tracks():
    """each phase runs from its stage's output lane to the next stage's input lane, all of one length"""
    position = {stage: index for index, stage in enumerate(ORDER)}
    spans = []
    for phase in range(5):
        start = local_x(position[phase], LANE_TAP)
        end = local_x(position[(phase + 1) % 5], LANE_IN)
        spans.append([min(start, end), max(start, end), start, end])
    longest = max(span[1] - span[0] for span in spans)
    rows = [[], []]
    for phase, span in enumerate(spans):
        extra = (longest - (span[1] - span[0])) / 2
        span[0], span[1] = span[0] - extra, span[1] + extra
        row = next(index for index, members in enumerate(rows)
                   if all(span[0] > spans[other][1] + 2 * SPACE + SHIELD or span[1] < spans[other][0] - 2 * SPACE - SHIELD for other in members))
        rows[row].append(phase)
    return spans, rows


def sign(value, flip):
    return -value if flip else value


def ring_half(top, columns, flip, names):
    """one ring: columns above the channel, or below it when flip"""
    where = columns["where"]
    spans, rows = tracks()
    width = 5 * PITCH
    row_y = [MIDDLE_SHIELD / 2 + SPACE + TRACK / 2]
    row_y.append(row_y[0] + TRACK / 2 + 2 * SPACE + SHIELD + TRACK / 2)
    shield_y = [row_y[0] + TRACK / 2 + SPACE + SHIELD / 2, row_y[1] + TRACK / 2 + SPACE + SHIELD / 2]
    base = shield_y[1] + SHIELD / 2 + SPACE
    for index, stage in enumerate(ORDER):
        cell = columns["enable" if stage == 0 else "plain"]
        place(top, cell, index * PITCH, sign(base, flip), MIRRORED[index], flip)

    # tracks, with shield pieces in the gaps of each row
    for row, members in enumerate(rows):
        y = sign(row_y[row], flip)
        edges = [0]
        for phase in sorted(members, key=lambda phase: spans[phase][0]):
            low, high, start, end = spans[phase]
            box(top, "met1", low, y - TRACK / 2, high, y + TRACK / 2)
            for x in (start, end):
                lane(top, x, sign(base, flip), y)
                via1(top, x, y)
            edges += [low - SPACE, high + SPACE]
        edges.append(width)
        for left, right in zip(edges[::2], edges[1::2]):
            if right - left > 0.5:
                box(top, "met1", left, y - SHIELD / 2, right, y + SHIELD / 2)
                plate_ties(top, left, right, y)
    for y in shield_y:
        box(top, "met1", 0, sign(y, flip) - SHIELD / 2, width, sign(y, flip) + SHIELD / 2)
        plate_ties(top, 0, width, sign(y, flip))

    # rails out to the straps, wells closed at the ends
    for y in where["taps"]:
        box(top, "met1", VSS_LEFT, sign(base + y, flip) - 0.16, VSS_RIGHT, sign(base + y, flip) + 0.16)
        for x in (VSS_LEFT, VSS_RIGHT):
            via1(top, x, sign(base + y, flip))
    for y in where["vdd"]:
        box(top, "met1", VDD_LEFT - 0.2, sign(base + y, flip) - 0.16, VDD_RIGHT + 0.2, sign(base + y, flip) + 0.16)
        for x in (VDD_LEFT, VDD_RIGHT):
            via1(top, x, sign(base + y, flip))
    for low, high in (where["ring_well"], where["vdd_well"]):
        for x0, x1 in ((-0.3, 0), (width, width + 0.3)):
            box(top, "nwell", x0, sign(base + low, flip), x1, sign(base + high, flip))
    for y in where["supply"]:
        box(top, "met1", width, sign(base + y, flip) - 0.16, SUPPLY_RIGHT, sign(base + y, flip) + 0.16)

    # grounded met2 between neighbouring columns and between the tap and tapb lanes
    shields = [index * PITCH for index in range(6)]
    shields += [local_x(index, snap((LANE_TAPB + LANE_TAP) / 2)) for index in range(5)]
    for x in shields:
        low, high = (base, base + where["top"]) if x % PITCH < 0.01 or x % PITCH > PITCH - 0.01 else \
            (base + where["supply"][1], base + where["vdd"][1])
        box(top, "met2", x - 0.07, sign(low, flip), x + 0.07, sign(high, flip))
        for y in where["taps"]:
            if low < base + y < high:
                via1(top, x, sign(base + y, flip))

    # the switch gate of stage 0 goes out to the enable lane
    y = sign(base + where["switch"], flip)
    box(top, "li", ENABLE_LANE - 0.13, y - 0.105, 0, y + 0.105)
    stack(top, ENABLE_LANE, y)

    # outputs at the outer edge
    for index, stage in enumerate(ORDER):
        x = local_x(index, LANE_OUT)
        label(top, names[stage], "met2", x, sign(base + where["top"] - 0.15, flip))
    return base


ENABLE_LANE, VSS_LEFT, VDD_LEFT = -0.6, -1.3, -2.0
VSS_RIGHT, VDD_RIGHT = 5 * PITCH + 0.6, 5 * PITCH + 1.3
CASCODE_LEFT = 5 * PITCH + 3.0
SUPPLY_RIGHT = CASCODE_LEFT + 0.53


def plate_ties(top, left, right, y):
    """a shield in the channel joins the vss plate above it between the column lanes"""
    for index in range(5):
        x = index * PITCH + PITCH / 2
        if left + 0.3 < x < right - 0.3:
            via1(top, x, y)
            via2(top, x, y)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def rings(lib, top):
    columns = {}
    columns["plain"], columns["where"] = column(lib, False)
    columns["enable"], _ = column(lib, True)
    where = columns["where"]
    base = ring_half(top, columns, False, [f"tap_a{k}" for k in range(5)])
    ring_half(top, columns, True, [f"tap_b{k}" for k in range(5)])
    width = 5 * PITCH

    # middle shield, and the vss plate over both channels tied at the straps
    box(top, "met1", 0, -MIDDLE_SHIELD / 2, width, MIDDLE_SHIELD / 2)
    plate_ties(top, 0, width, 0)
    box(top, "met3", VSS_LEFT - 0.2, -base, VSS_RIGHT + 0.2, base)
    for x in (VSS_LEFT, VSS_RIGHT):
        for y in (-base / 2, 0, base / 2):
            via2(top, x, y)

    # straps at both ends and the enable lane
    outer = base + where["top"]
    for x in (VSS_LEFT, VDD_LEFT, VSS_RIGHT, VDD_RIGHT):
        lane(top, x, -outer, outer, 0.26)
    lane(top, ENABLE_LANE, -(base + where["switch"]), base + where["switch"])
    return base, where


# output sources: the four mirror devices interleaved in one column, cascodes beside them

def sources(top, supply_rails):
    finger = SOURCE[0] / SOURCE[2]
    units = ["a1", "b1", "a2", "b2", "b2", "a2", "b1", "a1"]
    assert SOURCE[2] == 4
    nets = ["vdd"]
    for unit in units:
        nets += [f"gate_{unit[0]}", f"source_{unit}", f"gate_{unit[0]}", "vdd"]
    height = 16 * SOURCE[1] + 17 * SD
    x0 = CASCODE_LEFT + SOURCE_CASCODE[0] / SOURCE_CASCODE[2] + 2.5
    pads = "".join("l" if unit[0] == "a" else "r" for unit in units for _ in range(2))
    mirror = Mos(top, x0, -height / 2, (finger * 16, SOURCE[1], 16), nets, "p", pads)
    drains = {"a1": x0 + 1.0, "b1": x0 + 2.0, "a2": x0 + 3.0, "b2": x0 + 4.0}
    vdd_strap = mirror.x1 - 1.0
    for index, net in enumerate(nets[::2]):
        if net == "vdd":
            mcon(top, vdd_strap, mirror.sd_y(index))
        else:
            stack(top, drains[net[-2:]], mirror.sd_y(index))
    rows = {unit: [mirror.sd_y(index) for index, net in enumerate(nets[::2]) if net == f"source_{unit}"] for unit in drains}
    for side, net in (("l", "pdiode_a"), ("r", "pdiode_b")):
        x = mirror.pad[side]
        gates = [index for index in range(16) if pads[index] == side]
        box(top, "li", x - 0.165, mirror.gate_y(gates[0]), x + 0.165, mirror.gate_y(gates[-1]))
        for index in gates:
            stack(top, x, mirror.gate_y(index))
        lane(top, x, mirror.gate_y(gates[0]), mirror.gate_y(gates[-1]))
        label(top, net, "met2", x, 0)

    # cascodes: ring a above the middle, ring b below it
    finger = SOURCE_CASCODE[0] / SOURCE_CASCODE[2]
    assert SOURCE_CASCODE[2] == 2
    cascode_height = 4 * SOURCE_CASCODE[1] + 5 * SD
    pcas, reach = [], height / 2
    for ring in "ab":
        low, high = sorted(supply_rails[ring])
        y0 = (low + high) / 2 - cascode_height / 2
        reach = max(reach, abs(y0), abs(y0 + cascode_height))
        cascode = Mos(top, CASCODE_LEFT, y0, (finger * 4, SOURCE_CASCODE[1], 4),
                      [f"ring_{ring}", "pcas", f"source_{ring}1", "pcas", f"ring_{ring}", "pcas", f"source_{ring}2", "pcas", f"ring_{ring}"],
                      "p", "llll")
        for index in (0, 2, 4):
            mcon(top, SUPPLY_RIGHT - 0.13, cascode.sd_y(index))
        box(top, "met1", SUPPLY_RIGHT - 0.26, min(low, cascode.sd_y(0)) - 0.13, SUPPLY_RIGHT, max(high, cascode.sd_y(4)) + 0.13)
        for index, unit in ((1, "1"), (3, "2")):
            x, y = cascode.x1 - 1.0 - 0.8 * (index == 3), cascode.sd_y(index)
            stack(top, x, y)
            via2(top, x, y)
            via2(top, drains[ring + unit], y)
            box(top, "met3", x - 0.2, y - 0.2, drains[ring + unit] + 0.2, y + 0.2)
            rows[ring + unit].append(y)
        x = cascode.pad["l"]
        box(top, "li", x - 0.165, cascode.gate_y(0), x + 0.165, cascode.gate_y(3))
        for index in (1, 2):
            stack(top, x, cascode.gate_y(index))
        pcas += [cascode.gate_y(1), cascode.gate_y(2)]
    lane(top, CASCODE_LEFT - 0.335, min(pcas), max(pcas))
    for unit, x in drains.items():
        lane(top, x, min(rows[unit]), max(rows[unit]))
    label(top, "pcas", "met2", CASCODE_LEFT - 0.335, 0)

    # vdd well with its taps, tied to the vdd strap
    # the taps clear the cascodes too, which reach past a mirror of short gates
    left, right = CASCODE_LEFT - 1.0, mirror.x1 + 2.0
    top_tap, bottom_tap = reach + GAP + 0.205, -reach - GAP - 0.205
    for y in (top_tap, bottom_tap):
        tap(top, "n", left + 0.3, right - 0.3, y)
    box(top, "tap", right - 0.71, bottom_tap, right - 0.3, top_tap)
    box(top, "nsdm", right - 0.835, bottom_tap, right - 0.175, top_tap)
    cuts(top, "licon", right - 0.71, bottom_tap + 0.3, right - 0.3, top_tap - 0.3, 0.17, 0.17, 0.12)
    box(top, "li", right - 0.65, bottom_tap, right - 0.36, top_tap)
    box(top, "met1", vdd_strap - 0.13, bottom_tap, vdd_strap + 0.13, top_tap)
    box(top, "met1", VDD_RIGHT - 0.16, -0.16, vdd_strap + 0.13, 0.16)
    via1(top, VDD_RIGHT, 0)
    box(top, "nwell", left, bottom_tap - 0.385, right, top_tap + 0.385)


# enable inverter at the left end, output to the enable lane

def enable(top):
    x0 = VDD_LEFT - 2.0
    tap(top, "p", x0 - 0.8, VSS_LEFT + 0.16, -1.6)
    via1(top, VSS_LEFT, -1.6)
    low = Mos(top, x0, -1.6 + 0.205 + GAP, ENABLE_N, ["vss", "en", "enb"], "n", "l")
    bridge(top, low, 0, -1.6)
    well = low.y1 + 0.34
    high = Mos(top, x0, well + 0.2, ENABLE_P, ["enb", "en", "vdd"], "p", "l")
    y = high.y1 + GAP + 0.205
    tap(top, "n", x0 - 0.6, x0 + ENABLE_P[0] + 0.6, y)
    box(top, "met1", x0, y - 0.16, VDD_LEFT + 0.16, y + 0.16)
    via1(top, VDD_LEFT, y)
    bridge(top, high, 1, y)
    box(top, "nwell", x0 - 1.0, well, x0 + ENABLE_P[0] + 1.0, y + 0.385)
    box(top, "li", x0, low.sd_y(1), x0 + ENABLE_N[0], high.sd_y(0))
    middle = (low.sd_y(1) + high.sd_y(0)) / 2
    mcon(top, x0 + 0.21, middle)
    box(top, "met1", x0 + 0.08, middle - 0.13, ENABLE_LANE + 0.13, middle + 0.13)
    via1(top, ENABLE_LANE, middle)
    x = low.pad["l"]
    box(top, "li", x - 0.165, low.gate_y(0), x + 0.165, high.gate_y(0))
    mcon(top, x, middle)
    label(top, "en", "met1", x, middle)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 900, 1100)


def main():
    lib = gdstk.Library("ring_core")
    top = lib.new_cell("ring_core")
    base, where = rings(lib, top)
    supply = [base + y for y in where["supply"]]
    sources(top, {"a": supply, "b": [-y for y in supply]})
    enable(top)
    label(top, "vdd", "met2", VDD_LEFT, 0)
    label(top, "vss", "met2", VSS_LEFT, 0)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(GDS))
    picture(GDS, PNG)
    bottom_left, top_right = top.bounding_box()
    print(f"wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}, "
          f"{top_right[0] - bottom_left[0]:.2f} x {top_right[1] - bottom_left[1]:.2f} um")


if __name__ == "__main__":
    main()
