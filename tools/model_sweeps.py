"""SNDR of the behavioural model against input amplitude and against bandwidth, decimated by the RTL."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import model, spectrum
from tools import runs

BUILD = runs.ROOT / "build" / "model_sweeps"
TABLE = runs.RESULTS / "model_sweeps.csv"
PLOT = runs.ROOT / "doc" / "plots" / "model_sweeps.png"
LEVELS = [-40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0, -6.0, -3.0, -1.0, 0.0]
BANDS = [0.3e6, 0.5e6, 0.75e6, 1e6, 1.25e6, 1.5e6, 2e6, 2.5e6, 3e6, 4e6, 5e6]
BAND = 2.5e6
DBFS = -1.0
TONE = 200e3
WORDS = 4096
COLUMNS = ["sweep", "dbfs", "band_mhz", "tone_khz", "status", "sndr_db", "reason"]


def amplitude_point(parameters, level):
    row = dict(sweep="amplitude", dbfs=level, band_mhz=BAND / 1e6)
    try:
        result, _ = model.tone_sndr(parameters, BUILD / f"level_{level:+.0f}", words=WORDS, band=BAND, dbfs=level, tone_hz=TONE)
        tone_bin, tone = model.coherent_tone(TONE, model.CLOCK / model.RATIO, WORDS)
        return row | dict(status="ok", sndr_db=result.sndr_db, tone_khz=tone / 1e3)
    except (model.ModelError, spectrum.SpectrumError) as error:
        return row | dict(status="failed", reason=str(error)[:400])


def band_points(parameters):
    folder = BUILD / "bands"
    _, tone = model.coherent_tone(TONE, model.CLOCK / model.RATIO, WORDS)
    try:
        result, record = model.tone_sndr(parameters, folder, words=WORDS, band=BAND, dbfs=DBFS, tone_hz=TONE)
    except (model.ModelError, spectrum.SpectrumError) as error:
        return [dict(sweep="band", dbfs=DBFS, band_mhz=band / 1e6, status="failed", reason=str(error)[:400]) for band in BANDS]
    rows = []
    for band in BANDS:
        row = dict(sweep="band", dbfs=DBFS, band_mhz=band / 1e6, tone_khz=tone / 1e3)
        try:
            figure = spectrum.sndr(record, model.CLOCK / model.RATIO, band, tone_bin=result.signal_bin)
            rows.append(row | dict(status="ok", sndr_db=figure.sndr_db))
        except spectrum.SpectrumError as error:
            rows.append(row | dict(status="failed", reason=str(error)[:400]))
    return rows


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=90)
    for axis, sweep, key, label in ((left, "amplitude", "dbfs", "input (dBFS)"), (right, "band", "band_mhz", "band (MHz)")):
        points = [(row[key], row["sndr_db"]) for row in rows if row["sweep"] == sweep and row["status"] == "ok"]
        if points:
            axis.plot(*zip(*points), "o-", markersize=3)
        axis.set_xlabel(label)
        axis.set_ylabel("SNDR (dB)")
        axis.grid(True, alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    source = os.environ.get("PARAMS", "").strip()
    parameters = model.load(source) if source else model.Parameters()
    table = Path(os.environ.get("TABLE") or TABLE)
    with ThreadPoolExecutor(max_workers=2) as pool:
        levels = pool.map(lambda level: amplitude_point(parameters, level), LEVELS)
        bands = pool.submit(band_points, parameters)
        rows = list(levels) + bands.result()
    runs.write_table(table, runs.command_line("model-sweeps", ["PARAMS", "TABLE"]), COLUMNS, rows)
    plot(rows, Path(os.environ.get("PLOT") or PLOT), f"model, {Path(source).name if source else 'ideal parameters'}, {WORDS} words at 10 MS/s")
    failed = sum(row["status"] != "ok" for row in rows)
    print(f"{len(rows)} points, {failed} failed; table in {table}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
