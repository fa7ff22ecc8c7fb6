"""adc_dc at tt with eight fixed mismatch samples, against the same bench without mismatch."""

import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import runs

CONFIG = Path("signoff/ringadc.toml")
LIMITS = runs.ROOT / "signoff" / "ringadc.limits.toml"
OUT = runs.ROOT / "build" / "mismatch" / "adc_dc"
TABLE = runs.RESULTS / "mismatch.csv"
SAMPLES = 8
PARALLEL = 4
ROWS = ("kv", "fmax", "count_error", "span")

# other rows of adc_dc ask for other temperatures and supplies, so the point is pinned to the corner's own
POINT = "tt_temp_27.0_vdd_1.8"
PINNED = ["--at", "vdd=1.8", "--at", "temp=27"]
EXPECTED = ["offset_mv", "gain_mhz_per_v", "kv_a_mhz_per_v", "kv_b_mhz_per_v", "kv_mhz_per_v", "fmax_mhz",
            "count_error", "span_counts", "hd2_fit_dbc"]
COLUMNS = ["sample", "status", "netlists", "offset_mv", "gain_error_pct", "kv_a_mhz_per_v", "kv_b_mhz_per_v",
           "count_error", "hd2_fit_dbc", "misses", "reason"]


def limits(path=LIMITS, names=ROWS):
    """Name, figure, min and max of the locked adc_dc rows that each sample is held to."""
    found = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    if absent := [name for name in names if name not in found]:
        raise KeyError(f"{path} has no row {', '.join(absent)}")
    return [(name, found[name]["figure"].split(".", 1)[1], found[name].get("min"), found[name].get("max")) for name in names]


def misses(figures, rows):
    missed = []
    for name, figure, low, high in rows:
        value = figures[figure]
        if low is not None and value < low or high is not None and value > high:
            missed.append(name)
    return " ".join(missed) or "none"


def table_rows(out, log, rows, samples=SAMPLES, point=POINT):
    folders = runs.run_folders(out, "adc_dc")
    nominal = runs.outcome(folders.get(point), EXPECTED, log, "adc_dc tt")
    results = [("nominal", nominal)]
    for sample in range(1, samples + 1):
        results.append((str(sample), runs.outcome(folders.get(f"{point}_sample_{sample}"), EXPECTED, log, "adc_dc tt mismatch")))
    table = []
    for sample, result in results:
        row = dict(sample=sample, status=result.status, netlists=result.netlists, reason=result.reason) | result.figures
        if result.status == "ok":
            row["misses"] = misses(result.figures, rows)
            if sample != "nominal" and nominal.status == "ok":
                gain = nominal.figures["gain_mhz_per_v"]
                row["gain_error_pct"] = (result.figures["gain_mhz_per_v"] - gain) / gain * 100
            elif sample != "nominal":
                row["reason"] = "no gain error, because the run without mismatch failed"
        table.append(row)
    return table


def main():
    table = Path(os.environ.get("TABLE") or TABLE)
    rows = limits()
    # one command gives both: the rows of adc_dc run once without mismatch, and --samples adds the samples
    log = runs.simulate(CONFIG, "adc_dc", OUT, "tt", ["--samples", str(SAMPLES), *PINNED], cores=PARALLEL)
    written = table_rows(OUT, log, rows)
    runs.write_table(table, runs.command_line("mismatch", []), COLUMNS, written)
    print(f"{len(written)} runs, {sum(row['status'] != 'ok' for row in written)} failed; table in {table}")


if __name__ == "__main__":
    main()
