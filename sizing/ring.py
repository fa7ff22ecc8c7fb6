#!/usr/bin/env python3
"""Ring table of ring_core: frequency, supply node and stage delay against ring current, per corner."""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import kit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "ring_core.spice"
TABLES = ROOT / "sizing" / "tables"
CORNERS = ("tt", "ss_cold", "ff_hot")

CURRENTS_UA = (4.0, 6.6, 10.0, 13.3, 16.7, 20.0, 23.3, 26.7, 30.0, 33.4, 36.7, 40.0)
SETTLE_PERIODS = 3
MEASURED_PERIODS = 4
TAP_LOAD_FF = 3.0

# ring current against vin when no front-end table is present
# the slope is twice the 33.5 uA/V of a transconductor branch, because each ring mirrors its branch with a gain of 2
CENTER_UA = 20.0
SLOPE_UA_PER_V = 67.0
INPUTS_V = (0.6, 0.7, 0.8, 0.9, 1.0)

SIZES = (
    ("stage nmos", "nfet_01v8 W=4 L=0.15", "wide and short, so the ring runs near threshold and its node rises little"),
    ("stage pmos", "pfet_01v8 W=8 L=0.15, bulk on the ring node",
     "twice the nmos for the mobility ratio; its own bulk keeps vdd out of its threshold"),
    ("stage load", "nfet_01v8_lvt gate W=4 L=1, source, drain and body on vss",
     "sets Kv at tt; a gate follows the oxide corner, a mim the capacitor corner, which widened the Kv spread"),
    ("stop switch and dummies", "nfet_01v8 W=0.42 L=0.15", "holds one tap near ground against the stage pmos at 40 uA"),
    ("local complement", "pfet_01v8_lvt W=2 L=0.35, nfet_01v8_lvt W=0.84 L=0.15",
     "swings fully at a 0.6 V ring node"),
    ("pull-downs and cascodes", "nfet_01v8_lvt W=8 L=0.15",
     "beat the latch down to a 0.51 V ring node at ff_hot; cascode gates on the ring node"),
    ("latch and heads", "pfet_01v8 W=0.42 L=0.15", "input-gated heads weaken the side being pulled down"),
    ("output inverter", "pfet_01v8 W=0.42 L=0.3, nfet_01v8 W=3 L=0.15",
     "low trip point for the slower falling edge; gate-only copy on the other latch node"),
    ("mirror copies", "2 x (pfet_01v8 W=32 L=2 nf=4, cascode W=16 L=0.5 nf=2)", "gain of 2 from the transconductor diode"),
)


def deck(corner):
    lines = [
        f"* ring table at {corner}",
        kit.header(corner),
        f".include {NETLIST}",
        "vdd vdd 0 {vdd}",
        "venb enb 0 0",
        "iring 0 supply dc 20u",
        "xring vdd 0 supply enb tap0 tap1 tap2 tap3 tap4 ring_core_ring",
    ]
    # taps loaded like a flip-flop input plus its wire
    lines += [f"cload{k} tap{k} 0 {TAP_LOAD_FF}f" for k in range(5)]
    lines += [".ic v(xring.phase0)=0 v(xring.phase1)=0.8 v(xring.phase2)=0 v(xring.phase3)=0.8",
              ".control", "set wr_singlescale"]
    for index, current in enumerate(CURRENTS_UA):
        # slowest plausible ring is 1.2 MHz per uA, so the run always holds enough periods
        stop = 40e-9 + (SETTLE_PERIODS + MEASURED_PERIODS + 2) / (1.2e6 * current)
        lines += [f"alter iring dc={current}u",
                  f"tran 0.05n {stop:.4g} 0 0.05n uic",
                  f"wrdata ring_{index}.txt v(xring.phase0) v(tap0) v(supply) i(vdd)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def analyse(path, vdd):
    """Frequency, node, stage delay, restored phases and restorer current of one run.

    A ring that does not run gives NaN everywhere, and a restorer that does not swing full gives NaN phases.
    """
    data = np.array(kit.read_table(path))
    time, phase, tap, supply, current = data.T
    node = np.mean(supply[time > time[-1] / 2])
    figures = dict.fromkeys(("frequency_mhz", "node_v", "stage_delay_ns", "high_ns", "low_ns", "restorer_ua"), np.nan)
    figures["node_v"] = float(node)
    edges = crossings(time, phase, node / 2, True)
    if len(edges) < SETTLE_PERIODS + MEASURED_PERIODS + 1:
        return figures
    start, stop = edges[-MEASURED_PERIODS - 1], edges[-1]
    period = (stop - start) / MEASURED_PERIODS
    window = (time >= start) & (time <= stop)
    figures.update({
        "frequency_mhz": 1e-6 / period,
        "node_v": float(np.mean(supply[window])),
        "stage_delay_ns": 1e9 * period / 10,
        "restorer_ua": -1e6 * float(np.mean(current[window])),
    })

    rises = crossings(time, tap, vdd / 2, True)
    falls = crossings(time, tap, vdd / 2, False)
    rises = rises[rises >= start - period]
    falls = falls[falls >= start - period]
    highs = [f - r for r in rises for f in falls[falls > r][:1]]
    lows = [r - f for f in falls for r in rises[rises > f][:1]]
    if highs and lows and np.min(tap[window]) < 0.1 * vdd and np.max(tap[window]) > 0.9 * vdd:
        figures.update({"high_ns": 1e9 * min(highs), "low_ns": 1e9 * min(lows)})
    return figures


def sweep(corner):
    folder = Path(f"/tmp/ring_table_{corner}")
    kit.run(deck(corner), folder)
    vdd = kit.CORNERS[corner]["vdd"]
    rows = []
    for index, current in enumerate(CURRENTS_UA):
        row = {"current_ua": current}
        row.update(analyse(folder / f"ring_{index}.txt", vdd))
        rows.append(row)
    return rows


def write_table(corner, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"ring_{corner}.csv"
    with path.open("w", newline="") as handle:
        handle.write("# generated by sizing/ring.py, do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" for key, value in row.items()})
    return path


def ring_currents(corner):
    """Ring A and B currents in uA at INPUTS_V, from the front-end table when it exists."""
    path = TABLES / f"frontend_{corner}.csv"
    if not path.exists():
        vin = np.array(INPUTS_V)
        return vin, CENTER_UA + SLOPE_UA_PER_V * (vin - 0.8), CENTER_UA - SLOPE_UA_PER_V * (vin - 0.8), "assumed"
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    names = [next(name for name in (column, f"{column}_{unit}") if name in rows[0])
             for column, unit in (("vin", "v"), ("ia", "ua"), ("ib", "ua"))]
    table = np.array([[float(row[name]) for name in names] for row in rows])
    table = table[np.argsort(table[:, 0])]
    vin = np.array(INPUTS_V)
    if vin[0] < table[0, 0] or vin[-1] > table[-1, 0]:
        raise RuntimeError(f"{path}: does not cover {vin[0]} to {vin[-1]} V")
    return vin, np.interp(vin, table[:, 0], table[:, 1]), np.interp(vin, table[:, 0], table[:, 2]), path.name


def predict(rows, corner):
    current = np.array([row["current_ua"] for row in rows])
    frequency = np.array([row["frequency_mhz"] for row in rows])
    running = ~np.isnan(frequency)
    current, frequency = current[running], frequency[running]
    vin, current_a, current_b, source = ring_currents(corner)
    for ring in (current_a, current_b):
        if ring.min() < current[0] or ring.max() > current[-1]:
            raise RuntimeError(f"{corner}: ring current {ring.min():.1f} to {ring.max():.1f} uA is outside the running table")
    frequency_a = np.interp(current_a, current, frequency)
    frequency_b = np.interp(current_b, current, frequency)
    chords = np.concatenate([np.abs(np.diff(frequency_a)), np.abs(np.diff(frequency_b))]) / np.diff(vin)[0]
    return {
        "source": source,
        "kv_least": chords.min(),
        "fmax": max(frequency_a.max(), frequency_b.max()),
        "fmin": min(frequency_a.min(), frequency_b.min()),
    }


def main():
    print("chosen sizes")
    for part, size, reason in SIZES:
        print(f"  {part:24s} {size:52s} {reason}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        tables = dict(zip(CORNERS, pool.map(sweep, CORNERS)))

    for corner, rows in tables.items():
        path = write_table(corner, rows)
        print(f"\n{corner} ({path.relative_to(ROOT)})")
        print("  I uA    f MHz   node V  delay ns  high ns  low ns  restorer uA")
        for row in rows:
            print("  {current_ua:5.1f}  {frequency_mhz:7.2f}  {node_v:6.3f}  {stage_delay_ns:7.3f}  "
                  "{high_ns:7.3f}  {low_ns:6.3f}  {restorer_ua:8.2f}".format(**row))
        span = [row["node_v"] for row in rows if 6.6 <= row["current_ua"] <= 33.4]
        print(f"  node rise over 6.6 to 33.4 uA: {100 * (span[-1] / span[0] - 1):.1f} %")

    print(f"\nprediction over vin {INPUTS_V[0]} to {INPUTS_V[-1]} V")
    for corner, rows in tables.items():
        figure = predict(rows, corner)
        print(f"  {corner:8s} least Kv chord {figure['kv_least']:6.1f} MHz/V  highest f {figure['fmax']:6.1f} MHz  "
              f"lowest f {figure['fmin']:5.1f} MHz  currents {figure['source']}")
        if figure["source"] == "assumed":
            print(f"  {'':8s} assumed ring currents {CENTER_UA} uA +/- {SLOPE_UA_PER_V} uA/V x (vin - 0.8 V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
