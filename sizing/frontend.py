#!/usr/bin/env python3
"""Front-end sizing from the gm/ID tables, and the ring currents it delivers at the three corners."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import gmid
import kit

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
BLOCKS = ["divider", "bias_mirror", "transconductor"]

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

TAIL_CURRENT = 40e-6
FOLD_EXCESS = 10e-6
PAIR_GM_ID = 15.0
SPAN_RESISTANCE = 10e3
FULL_SCALE = 0.2 / 3
INPUTS = [0.6 + 0.05 * k for k in range(9)]
RING_NODES = [0.6, 0.7, 0.8, 0.9, 1.0]
SHIFT_CASES = [(corner, temp) for corner in ("tt", "ss_cold", "ff_hot") for temp in (-40, 125)]
SHIFT_SUPPLIES = (1.62, 1.98)
SHIFT_LIMIT = 0.5

# ring-side copy of the mirror, two (p1, p2) pairs per ring
LOAD = """xload_{ring}{k}_p1 load_{ring}{k} pdiode_{ring} vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xload_{ring}{k}_p2 ring_{ring} pcas load_{ring}{k} vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
"""


def lookup(device, corner, length, key, value, want):
    """Interpolate one column of a gm/ID table against another at one length."""
    rows = [row for row in gmid.load(device, corner) if row["l_um"] == length]
    rows.sort(key=lambda row: row[key])
    return float(np.interp(value, [row[key] for row in rows], [row[want] for row in rows]))


def netlist_value(block, device, parameter):
    text = (ROOT / "spice" / f"{block}.spice").read_text()
    line = re.search(rf"^{device} .*$", text, re.M)
    if line is None:
        raise RuntimeError(f"{block}: no device {device}")
    return float(re.search(rf"\b{parameter}=([0-9.]+)", line[0])[1])


def resistor_fit(kind):
    """Resistance against length of one kit poly width at tt, as (offset, ohms per um)."""
    deck = f"resistor fit\n{kit.header('tt')}\n"
    deck += f"v1 a 0 1\nx1 a 0 0 {kind} l=5\nv2 b 0 1\nx2 b 0 0 {kind} l=25\n"
    deck += ".control\nop\nprint 1/abs(i(v1)) 1/abs(i(v2))\n.endc\n.end\n"
    output = kit.run(deck, Path("/tmp/frontend_resistor"))
    short, long = [float(value) for value in re.findall(r"= ([0-9.e+-]+)", output)[-2:]]
    slope = (long - short) / 20
    return short - 5 * slope, slope


def choose_sizes():
    """Print each size with its reason, next to what the netlists carry."""
    print("sizes at tt, from the gm/ID tables")

    # pair
    pair_length = netlist_value("transconductor", "xm_a", "l")
    density = lookup(PFET_LVT, "tt", pair_length, "gm_id_per_v", PAIR_GM_ID, "id_ua_per_um")
    pair_width = TAIL_CURRENT * 1e6 / density
    drawn_width = netlist_value("transconductor", "xm_a", "w")
    print(f"  pair, pfet_01v8_lvt l={pair_length:g}: gm/ID {PAIR_GM_ID} needs {density:.3f} uA/um, so w = {pair_width:.0f} um "
          f"(netlist {drawn_width:.0f} um, area {drawn_width * pair_length:.0f} um2 against at least 50 for offset and noise); "
          "l=1 because the drain conductance at l=0.5 gave second order at ff, 125 C, 1.62 V")
    two_over_gm = 2 / (PAIR_GM_ID * TAIL_CURRENT)
    print(f"  2/gm at 40 uA = {two_over_gm / 1e3:.2f} kohm, so rd would be {(SPAN_RESISTANCE - two_over_gm) / 1e3:.2f} kohm "
          "with the body on the source")

    # tails and sinks
    tail_density = 10 / netlist_value("transconductor", "xt_a0", "w")
    tail_gm_id = lookup(PFET_LVT, "tt", 4, "id_ua_per_um", tail_density, "gm_id_per_v")
    tail_vdsat = lookup(PFET_LVT, "tt", 4, "id_ua_per_um", tail_density, "vdsat_v")
    print(f"  tail unit, pfet_01v8_lvt w=24 l=4, 10 uA: gm/ID {tail_gm_id:.1f}, vdsat {tail_vdsat:.2f} V; lvt so that "
          "pbias sits high enough for a cascoded nmos copy at 1.62 V, four units a side, one per replica side and two "
          "into the sink reference")
    cascode_width = netlist_value("transconductor", "xk_a0", "w")
    print(f"  tail cascode, pfet_01v8_lvt w={cascode_width:g} l=4 on every unit, gate ptail from a narrow lvt diode: "
          "every tail sees the same drain voltage whatever its load, so the units cancel across the supply")
    sink_width = netlist_value("transconductor", "xs_a0", "w")
    sink_density = 12.5 / sink_width
    sink_gm_id = lookup(NFET, "tt", 8, "id_ua_per_um", sink_density, "gm_id_per_v")
    sink_vdsat = lookup(NFET, "tt", 8, "id_ua_per_um", sink_density, "vdsat_v")
    print(f"  sink unit, nfet_01v8 w={sink_width:g} l=8, 12.5 uA: gm/ID {sink_gm_id:.1f} (planned at most 5 for noise), "
          f"vdsat {sink_vdsat:.2f} V, low enough to stay saturated under the fold node at ff, 125 C, 1.62 V; "
          "four units carry in = i0 + 10 uA = 50 uA")
    fold_width = netlist_value("transconductor", "xc_a", "w")
    cascode_gm_id = lookup(NFET, "tt", 1, "id_ua_per_um", 10 / fold_width, "gm_id_per_v")
    print(f"  fold cascode, nfet_01v8 w={fold_width:g} l=1: gm/ID {cascode_gm_id:.1f} at 10 uA, wide for a low vdsat "
          "under the mirror input at 1.62 V")

    # resistors
    offset, slope = resistor_fit("sky130_fd_pr__res_high_po_1p41")
    length = netlist_value("divider", "xr_top", "l")
    print(f"  divider unit, res_high_po_1p41 l={length:g}: {(offset + slope * length) / 1e3:.2f} kohm "
          "(about 10 kohm, wide for ratio matching)")
    offset, slope = resistor_fit("sky130_fd_pr__res_high_po_0p69")
    length = netlist_value("transconductor", "xr_degeneration", "l")
    print(f"  rd, res_high_po_0p69 l={length:g}: {(offset + slope * length) / 1e3:.2f} kohm, below 10 kohm - 2/gm because "
          "the body on vdd adds gmb and the sinks near vdsat take part of the steered current, so it is set from the swept span")
    print("  fold reference: quarter replica of the pair (w=100 l=1, bodies on their sources, one cascoded tail unit a side, "
          "five rd units) driven by vref/9 at 5/9 and 6/9 of vref; two tail units less a copy of the replica's i0/4 - j "
          "feed a cascoded sink unit whose gate sets all eight sinks, so in - i0 = 4 j follows 1/rd")
    print("  sink reference cascode drain held at the mid-scale mirror input voltage by an lvt follower over a p1 copy, "
          "so the reference and fold sinks see the same drain voltage at every supply")
    print("  bias: 10 uA units throughout; nmos copies that feed pmos diodes sit under lvt cascodes gated by nbias; "
          "p2 gate from a p2 replica over a triode pfet (w=4 l=2), ncas from a cascode replica over a sink-like nfet")


def bench(corner, analysis):
    includes = "\n".join(f".include {ROOT / 'spice' / block}.spice" for block in BLOCKS)
    loads = "".join(LOAD.format(ring=ring, k=k) for ring in "ab" for k in range(2))
    return f"""front end at {corner}
{kit.header(corner)}
{includes}
vdd vdd 0 dc {{vdd}}
vin vin_source 0 0.8
rin vin_source vin 200
vref vref_source 0 0.8
rref vref_source vref 100
iibias vdd ibias 10u
xdivider_in vin va 0 divider
xdivider_ref vref vb 0 divider
xbias vdd 0 ibias nbias ncas pbias pcas bias_mirror
xfront vdd 0 va vb vref nbias ncas pbias pdiode_a pdiode_b transconductor
{loads}vring_a ring_a 0 0.8
vring_b ring_b 0 0.8
{analysis}
.end
"""


def probe(instance, device, quantity):
    return f"@m.{instance}.m{device}[{quantity}]"


def sweep(corner):
    folder = Path(f"/tmp/frontend_{corner}")
    reference = f"{probe('xfront.xs_reference', NFET, 'id')} {probe('xfront.xt_a0', PFET_LVT, 'id')}"
    pair = [probe("xfront.xm_a", PFET_LVT, quantity) for quantity in ("gm", "gmbs")]
    load = [probe("xload_a0_p1", PFET, "vdsat")]
    # the start-up run uses gear, because trapezoidal steps ring on the held ring-node current and hide the settling
    analysis = f""".control
save i(vring_a) i(vring_b) i(vdd) i(vin) i(vref) v(load_a0) v(pdiode_a) v(pcas) {reference} {' '.join(pair)} {load[0]}
dc vin 0.6 1.0 0.05
wrdata transfer.txt i(vring_a) i(vring_b) {reference}
op
wrdata pair.txt {' '.join(pair)}
alter vin dc=1.0
dc vring_a 0.6 1.0 0.1
wrdata headroom_a.txt i(vring_a) v(load_a0) {load[0]}
alter vin dc=0.6
dc vring_b 0.6 1.0 0.1
wrdata headroom_b.txt i(vring_b)
alter vin dc=0.8
option method=gear
tran 1n 4u
wrdata startup.txt i(vring_a) i(vring_b) i(vdd) i(vin) i(vref)
.endc"""
    # bench supply ramps from zero, so the start-up run begins with everything off
    deck = bench(corner, analysis).replace("vdd vdd 0 dc {vdd}", "vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})")
    kit.run(deck, folder)

    transfer = kit.read_table(folder / "transfer.txt")
    rows = [[row[0], row[1] * 1e6, row[3] * 1e6, 4 * (abs(row[5]) - abs(row[7])) * 1e6] for row in transfer]
    if len(rows) != len(INPUTS) or any(abs(row[0] - vin) > 1e-6 for row, vin in zip(rows, INPUTS)):
        raise RuntimeError(f"{corner}: the input sweep did not return nine points")
    gm, gmbs = kit.read_table(folder / "pair.txt")[0][1::2]
    headroom_a = kit.read_table(folder / "headroom_a.txt")
    headroom_b = kit.read_table(folder / "headroom_b.txt")
    startup = np.array(kit.read_table(folder / "startup.txt"))
    return {"corner": corner, "rows": rows, "gm": gm, "gmbs": gmbs, "headroom_a": headroom_a,
            "headroom_b": headroom_b, "startup": startup}



def supply_shift(case):
    """Ring currents at mid input at both supply limits, for one process and passive corner at one temperature."""
    corner, temp = case
    analysis = f""".control
save i(vring_a) i(vring_b)
foreach supply {' '.join(str(supply) for supply in SHIFT_SUPPLIES)}
alterparam vdd=$supply
reset
op
print i(vring_a) i(vring_b)
end
.endc"""
    deck = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", bench(corner, analysis))
    output = kit.run(deck, Path(f"/tmp/frontend_shift_{corner}_{temp}"))
    # a failed operating point falls back to a transient one, which is not settled to the 0.1 % read here
    if "Transient op" in output:
        raise RuntimeError(f"{corner} at {temp} C: the operating point did not converge")
    found = re.findall(r"^i\(vring_([ab])\) = (\S+)", output, re.M)
    if len(found) != 2 * len(SHIFT_SUPPLIES):
        raise RuntimeError(f"{corner} at {temp} C: expected {2 * len(SHIFT_SUPPLIES)} ring currents")
    low = {ring: abs(float(value)) * 1e6 for ring, value in found[:2]}
    high = {ring: abs(float(value)) * 1e6 for ring, value in found[2:]}
    return corner, temp, low, high


def report_shift(shifts):
    print(f"\nsupply shift at vin = vref = 0.8 V, ring nodes held at 0.8 V, vdd {SHIFT_SUPPLIES[0]} -> {SHIFT_SUPPLIES[1]} V")
    print("  models  temp C   ring a uA               ring b uA")
    worst = 0.0
    for corner, temp, low, high in shifts:
        change = {ring: 100 * (high[ring] / low[ring] - 1) for ring in "ab"}
        worst = max(worst, *(abs(value) for value in change.values()))
        print(f"  {kit.CORNERS[corner]['process']:6s}  {temp:6d}   {low['a']:6.2f} -> {high['a']:6.2f} {change['a']:+6.2f} %   "
              f"{low['b']:6.2f} -> {high['b']:6.2f} {change['b']:+6.2f} %")
    print(f"  largest change {worst:.2f} % (aim under {SHIFT_LIMIT} %)")


def linearity(vin, current):
    """Largest distance from the fitted straight line, in percent of the span, and the cubic term."""
    line = np.polyfit(vin, current, 1)
    deviation = np.max(np.abs(current - np.polyval(line, vin)))
    span = current.max() - current.min()
    offset = vin - 0.8
    cubic = np.polyfit(offset, current, 3)
    return 100 * deviation / span, line[0], cubic[0] * 0.2 ** 3 / span * 100


def report(result):
    corner = result["corner"]
    vdd = kit.CORNERS[corner]["vdd"]
    rows = np.array(result["rows"])
    vin, ia, ib, reference = rows.T

    path = TABLES / f"frontend_{corner}.csv"
    with path.open("w") as table:
        table.write(f"# generated by sizing/frontend.py at {corner}, ring node held at 0.8 V; do not edit\n")
        table.write("vin_v,ia_ua,ib_ua,fold_reference_ua\n")
        for row in rows:
            table.write(f"{row[0]:.3f},{row[1]:.3f},{row[2]:.3f},{row[3]:.3f}\n")

    print(f"\n{corner} ({vdd} V, {kit.CORNERS[corner]['temp']} C)")
    print("  vin V    ia uA    ib uA   in-i0 uA")
    for row in rows:
        print(f"  {row[0]:.2f}  {row[1]:7.2f}  {row[2]:7.2f}  {row[3]:7.2f}")

    middle = INPUTS.index(min(INPUTS, key=lambda value: abs(value - 0.8)))
    bend_a, slope_a, cubic_a = linearity(vin, ia)
    bend_b, slope_b, cubic_b = linearity(vin, ib)
    difference_bend, _, difference_cubic = linearity(vin, ia - ib)
    print(f"  span a {ia[-1] - ia[0]:.2f} uA, b {ib[0] - ib[-1]:.2f} uA (plan 26.8); centre a {ia[middle]:.2f}, "
          f"b {ib[middle]:.2f} uA (plan 20)")
    print(f"  straight-line deviation a {bend_a:.2f} %, b {bend_b:.2f} %, a-b {difference_bend:.3f} % of span; "
          f"cubic term at full scale a {cubic_a:.2f} %, a-b {difference_cubic:.3f} % of span")
    print(f"  centre over slope a {ia[middle] / slope_a:.3f} V, b {ib[middle] / -slope_b:.3f} V")
    print(f"  pair gm {result['gm'] * 1e6:.0f} uS, gmb/gm {result['gmbs'] / result['gm']:.2f}")

    ring_a = [row[1] * 1e6 for row in result["headroom_a"]]
    ring_b = [row[1] * 1e6 for row in result["headroom_b"]]
    p1_drop = vdd - result["headroom_a"][-1][3]
    p1_vdsat = abs(result["headroom_a"][-1][5])
    print(f"  ring node 0.6 to 1.0 V: ia at vin 1.0 moves {ring_a[0]:.2f} -> {ring_a[-1]:.2f} uA, "
          f"ib at vin 0.6 moves {ring_b[0]:.2f} -> {ring_b[-1]:.2f} uA")
    print(f"  load p1 at vin 1.0, ring node 1.0 V: vsd {p1_drop:.3f} V, vdsat {p1_vdsat:.3f} V")

    startup = result["startup"]
    time = startup[:, 0]
    late = time > 3.5e-6
    supply = -np.mean(startup[late, 5])
    rings = np.mean(startup[late, 1] + startup[late, 3])
    source_in = -np.mean(startup[late, 7])
    source_ref = -np.mean(startup[late, 9])
    settled_a = startup[late, 1].mean() * 1e6
    outside = np.nonzero(np.abs(startup[:, 1] * 1e6 - ia[middle]) >= 0.01 * ia[middle])[0]
    if outside.size and outside[-1] == len(time) - 1:
        settling = "not within 1 % of dc by the end of the run"
    else:
        settle_time = time[outside[-1] + 1] if outside.size else time[0]
        settling = f"within 1 % of dc by {settle_time * 1e9:.0f} ns after the 200 ns supply ramp starts"
    print(f"  transient at vin 0.8: ia settles to {settled_a:.2f} uA (dc {ia[middle]:.2f}), {settling}")
    bias_power = (supply - rings) * vdd
    print(f"  power: bias, fold reference and transconductor {bias_power * 1e3:.3f} mW from vdd "
          f"(including the 10 uA ibias), dividers {(source_in * 0.8 + source_ref * 0.8) * 1e3:.3f} mW "
          f"from vin and vref, ring sources {rings * vdd * 1e3:.3f} mW")


def main():
    choose_sizes()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(sweep, kit.CORNERS))
        shifts = list(pool.map(supply_shift, SHIFT_CASES))
    for result in results:
        report(result)
    report_shift(shifts)
    return 0


if __name__ == "__main__":
    sys.exit(main())
