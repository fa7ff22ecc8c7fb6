"""Each block's shortest bench at the crossings of process, supply, temperature and passives that the locked corners leave out."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import runs

BUILD = runs.ROOT / "build" / "crossings"
TABLE = runs.RESULTS / "crossings.csv"
PARALLEL = 4

CROSSINGS = {
    "ss_hot": ("ss", 1.62, 125, "high"),
    "ff_cold": ("ff", 1.98, -40, "low"),
    "ff_hot_low_supply": ("ff", 1.62, 125, "low"),
    "ff_hot_high_rc": ("ff", 1.98, 125, "high"),
    "ss_cold_low_rc": ("ss", 1.62, -40, "low"),
    "tt_cold_low_rc": ("tt", 1.8, -40, "low"),
}

TUNING = ["kv_mhz_per_v", "kv_a_mhz_per_v", "kv_b_mhz_per_v", "fmax_mhz", "fmin_mhz"]
BENCHES = {
    "adc_dc": ("ringadc", TUNING + ["count_error", "shortest_phase_ns", "span_counts", "hd2_fit_dbc", "hd3_fit_dbc", "offset_mv"]),
    "ring_supply": ("ringadc", ["shift_pct"]),
    "ring_startup": ("ringadc", ["settle_ns"]),
    "fdc_window": ("ringadc", ["aperture_misses", "fdc_delay_min_ns", "fdc_delay_max_ns"]),
    "core_dc": ("ring_core", TUNING),
}

# rows ask for other temperatures and supplies (supply_shift at both temperature ends, the window and
# low-supply rows) and for mismatch samples, so every run is pinned to the crossing's own point without samples
# ring_supply steps its own supply between vdd_low and vdd_high, and signoff refuses a vdd for a deck without {vdd}
OWN_SUPPLY = {"ring_supply"}

FIGURES = list(dict.fromkeys(name for _, names in BENCHES.values() for name in names))
COLUMNS = ["crossing", "process", "vdd", "temp", "rc", "bench", "status", "netlists", *FIGURES, "reason"]


def corner_entry(name):
    process, vdd, temp, rc = CROSSINGS[name]
    return (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{rc}"\ncap = "{rc}"\nparams = {{vdd_low = 1.62, vdd_high = 1.98}}\n')


def write_configurations(folder=BUILD, source=runs.ROOT / "signoff"):
    """Copies of the sign-off configurations with the crossings added as corners; never placed in signoff/."""
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for config in sorted({config for config, _ in BENCHES.values()}):
        text = (source / f"{config}.toml").read_text()
        path = folder / f"{config}.toml"
        path.write_text(text.rstrip("\n") + "\n" + "".join(corner_entry(name) for name in CROSSINGS))
        written[config] = path
    return written


def run_one(configs, crossing, bench):
    out = BUILD / "runs" / crossing / bench
    _, vdd, temperature, _ = CROSSINGS[crossing]
    supply = [] if bench in OWN_SUPPLY else ["--at", f"vdd={vdd}"]
    options = ["--at", f"temp={temperature}", *supply, "--samples", "0"]
    return runs.simulate(configs[BENCHES[bench][0]].relative_to(runs.ROOT), bench, out, crossing, options)


def collect(crossing, bench, out, log):
    """One row of the table; a run that left no figures is a failed row."""
    process, vdd, temp, rc = CROSSINGS[crossing]
    folders = runs.run_folders(out, bench)
    mine = [path for name, path in folders.items() if name == crossing or name.startswith(f"{crossing}_")]
    if len(mine) > 1:
        result = runs.Outcome("failed", {}, reason=f"{len(mine)} run folders for one crossing: {', '.join(path.name for path in mine)}")
    else:
        result = runs.outcome(mine[0] if mine else None, BENCHES[bench][1], log, f"{bench} {crossing}")
    row = dict(crossing=crossing, process=process, vdd=vdd, temp=temp, rc=rc, bench=bench,
               status=result.status, netlists=result.netlists, reason=result.reason)
    return row | {name: result.figures[name] for name in BENCHES[bench][1] if name in result.figures}


def main():
    crossings = runs.selection("CROSSINGS", CROSSINGS)
    benches = runs.selection("BENCHES", BENCHES)
    table = Path(os.environ.get("TABLE") or TABLE)
    configs = write_configurations()
    jobs = [(crossing, bench) for crossing in crossings for bench in benches]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        logs = list(pool.map(lambda job: run_one(configs, *job), jobs))
    rows = [collect(crossing, bench, BUILD / "runs" / crossing / bench, log) for (crossing, bench), log in zip(jobs, logs)]
    runs.write_table(table, runs.command_line("crossings", ["CROSSINGS", "BENCHES"]), COLUMNS, rows)
    failed = sum(row["status"] != "ok" for row in rows)
    print(f"{len(rows)} runs, {failed} failed; table in {table}")


if __name__ == "__main__":
    main()
