"""The whole-circuit tone bench at the slow and fast corners, which its locked row leaves to the model."""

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
EXPECTED = ["sndr_db", "hd3_dbc"]
COLUMNS = ["corner", "status", "netlists", *EXPECTED, "reason"]


def collect(corner, out, log):
    result = runs.outcome(runs.run_folders(out, "adc_tone").get(corner), EXPECTED, log, f"adc_tone {corner}")
    return dict(corner=corner, status=result.status, netlists=result.netlists, reason=result.reason) | result.figures


def main():
    corners = runs.selection("CORNERS", CORNERS)
    table = Path(os.environ.get("TABLE") or TABLE)
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        logs = list(pool.map(lambda corner: runs.simulate(CONFIG, "adc_tone", BUILD / corner, corner), corners))
    rows = [collect(corner, BUILD / corner, log) for corner, log in zip(corners, logs)]
    runs.write_table(table, runs.command_line("tone-corners", ["CORNERS"]), COLUMNS, rows)
    print(f"{len(rows)} runs, {sum(row['status'] != 'ok' for row in rows)} failed; table in {table}")


if __name__ == "__main__":
    main()
