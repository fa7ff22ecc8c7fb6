"""The whole-circuit tone bench at the slow and fast corners, which its locked row leaves to the model, beside
the model's figure on the same record at the same corner."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import runs

CONFIG = Path("signoff/ringadc.toml")
BUILD = runs.ROOT / "build" / "tone_corners"
TABLE = runs.RESULTS / "tone_corners.csv"
CORNERS = ("ss_cold", "ff_hot")
TONE = ["sndr_db", "hd3_dbc"]
MODEL = ["tone_record_sndr_db", "tone_record_hd3_dbc"]
COLUMNS = ["corner", "status", "netlists", "sndr_db", "hd3_dbc", "model_sndr_db", "model_hd3_dbc", "gap_db", "reason"]


def run(job):
    corner, bench = job
    return runs.simulate(CONFIG, bench, BUILD / corner / bench, corner, options=("--samples", "0"))


def collect(corner, out, logs):
    tone = runs.outcome(runs.run_folders(out / "adc_tone", "adc_tone").get(corner), TONE, logs.get("adc_tone"), f"adc_tone {corner}")
    fitted = runs.outcome(runs.run_folders(out / "adc_model", "adc_model").get(corner), MODEL, logs.get("adc_model"), f"adc_model {corner}",
                          output="command.log")
    row = dict(corner=corner, netlists=tone.netlists) | tone.figures
    row |= {"model_sndr_db": fitted.figures.get("tone_record_sndr_db", ""), "model_hd3_dbc": fitted.figures.get("tone_record_hd3_dbc", "")}
    failed = [result.reason for result in (tone, fitted) if result.status != "ok"]
    row["status"] = "failed" if failed else "ok"
    row["reason"] = "; ".join(failed)
    if not failed:
        row["gap_db"] = row["sndr_db"] - row["model_sndr_db"]
    return row


def main():
    corners = runs.selection("CORNERS", CORNERS)
    table = Path(os.environ.get("TABLE") or TABLE)
    jobs = [(corner, bench) for corner in corners for bench in ("adc_tone", "adc_model")]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        logs = dict(zip(jobs, pool.map(run, jobs)))
    rows = [collect(corner, BUILD / corner, {bench: logs[corner, bench] for bench in ("adc_tone", "adc_model")}) for corner in corners]
    runs.write_table(table, runs.command_line("tone-corners", ["CORNERS"]), COLUMNS, rows)
    print(f"{len(rows)} corners, {sum(row['status'] != 'ok' for row in rows)} failed; table in {table}")


if __name__ == "__main__":
    main()
