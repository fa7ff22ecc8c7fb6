"""The tone at two frequencies on the whole converter and on the front end with the drawn core alone, to tell the front end's lag from the FDC."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import runs

BUILD = runs.ROOT / "build" / "tone_dynamics"
TABLE = runs.RESULTS / "tone_dynamics.csv"
TONES = ("468.75k", "156.25k")

WHOLE = ["sndr_db", "hd3_dbc", "edges_sndr_db", "edges_hd3_dbc", "lost_edges", "edge_clocks_differing", "fdc_delay_max_ns"]
CORE = ["sndr_db", "hd3_dbc", "lag_a_ns", "lag_b_ns", "lag_difference_ns", "hd3_a_dbc", "hd3_b_dbc"]
RUNS = {
    "whole": ("ringadc", "adc_tone", WHOLE),
    "core": ("ring_core", "core_tone", CORE),
}
COLUMNS = ["circuit", "bench", "corner", "tone", "status", "netlists", *dict.fromkeys(WHOLE + CORE), "reason"]
# the whole converter at the first tone is adc_tone itself, which CI runs
PLAN = (("whole", "156.25k"), ("core", "468.75k"), ("core", "156.25k"))

# core_tone is kept out of CI, so it is added to a copy of the core's configuration
CORE_BENCH = '\n[[bench]]\nname = "core_tone"\ndeck = "benches/core_tone.sp"\npost = "python3 benches/core_tone_post.py"\ncell = ["ring_core"]\n'


def write_configurations(folder=BUILD, source=runs.ROOT / "signoff"):
    """The converter's configuration as it stands, and a copy of the core's with core_tone; never placed in signoff/."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ring_core.toml"
    path.write_text((source / "ring_core.toml").read_text().rstrip("\n") + "\n" + CORE_BENCH)
    return {"ringadc": source / "ringadc.toml", "ring_core": path}


def run_one(configs, circuit, tone, corner):
    config, bench, _ = RUNS[circuit]
    out = BUILD / "runs" / f"{circuit}_{corner}_{tone}"
    return runs.simulate(configs[config].relative_to(runs.ROOT), bench, out, corner, ["--at", f"tone={tone}"])


def collect(circuit, tone, corner, log):
    _, bench, expected = RUNS[circuit]
    out = BUILD / "runs" / f"{circuit}_{corner}_{tone}"
    label = f"{corner}_tone_{tone}"
    result = runs.outcome(runs.run_folders(out, bench).get(label), expected, log, f"{bench} {label}")
    return dict(circuit=circuit, bench=bench, corner=corner, tone=tone, status=result.status, netlists=result.netlists,
                reason=result.reason) | {name: result.figures.get(name, "") for name in expected}


def command_line():
    return runs.command_line("tone-dynamics", ["CIRCUITS", "TONES", "CORNER", "JOBS"])


def main():
    circuits = runs.selection("CIRCUITS", tuple(RUNS))
    tones = runs.selection("TONES", TONES)
    corner = os.environ.get("CORNER", "tt").strip() or "tt"
    table = Path(os.environ.get("TABLE") or TABLE)
    configs = write_configurations()
    jobs = [(circuit, tone) for circuit, tone in PLAN if circuit in circuits and tone in tones]
    parallel = int(os.environ.get("JOBS") or 2)
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        logs = list(pool.map(lambda job: run_one(configs, *job, corner), jobs))
    rows = [collect(circuit, tone, corner, log) for (circuit, tone), log in zip(jobs, logs)]
    runs.write_table(table, command_line(), COLUMNS, rows)
    print(f"{len(rows)} runs, {sum(row['status'] != 'ok' for row in rows)} failed; table in {table}")


if __name__ == "__main__":
    main()
