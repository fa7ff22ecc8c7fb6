import csv
import shutil
import tomllib
from pathlib import Path

import pytest

from tools import crossings, mismatch, runs, tone_corners

CASES = Path(__file__).parent / "cases" / "runs"
ROOT = Path(__file__).resolve().parent.parent


def run_folder(out, bench, point, post=None):
    folder = out / "spec" / bench / point
    folder.mkdir(parents=True)
    if post:
        shutil.copy(CASES / post, folder / "post.log")
    return folder


def read_table(path):
    lines = Path(path).read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def test_printed_figures_known_output():
    figures = runs.printed_figures((CASES / "core_dc_post.log").read_text())
    assert figures["kv_mhz_per_v"] == 163.771
    assert figures["kv_a_mhz_per_v"] == 164.39
    assert figures["f_b_0p6_mhz"] == 90.126
    assert len(figures) == 15


def test_printed_figures_skip_other_lines():
    assert runs.printed_figures((CASES / "post_failed_post.log").read_text()) == {}
    assert runs.printed_figures("kv_mhz_per_v = nan?\nspan_counts = 550\n  count_error = 1\n") == {"span_counts": 550.0, "count_error": 1.0}


def test_finished_run_is_ok(tmp_path):
    folder = run_folder(tmp_path, "core_dc", "tt", "core_dc_post.log")
    result = runs.outcome(folder, crossings.BENCHES["core_dc"][1], CASES / "core_dc_signoff.log", "core_dc tt")
    assert result.status == "ok"
    assert result.figures["fmin_mhz"] == 20.6777
    assert result.netlists == "Schematic of ring_core"


def test_simulator_failure_gives_its_reason(tmp_path):
    folder = run_folder(tmp_path, "broken", "tt")
    result = runs.outcome(folder, ["kv_mhz_per_v"], CASES / "broken_signoff.log", "broken tt")
    assert result.status == "failed"
    assert result.reason.startswith("no post.log; broken tt: ngspice: Error: unknown parameter (nomodel_resistor)")
    assert runs.outcome(None, ["kv_mhz_per_v"], CASES / "broken_signoff.log", "broken tt").reason.startswith("no run folder; ")


def test_missing_sample_does_not_borrow_another_runs_line(tmp_path):
    result = runs.outcome(None, ["kv_mhz_per_v"], CASES / "core_dc_signoff.log", "core_dc tt mismatch")
    assert (result.status, result.reason) == ("failed", "no run folder; signoff printed no reason")


def test_failed_post_script_is_a_failure(tmp_path):
    folder = run_folder(tmp_path, "broken", "tt", "post_failed_post.log")
    result = runs.outcome(folder, ["kv_mhz_per_v"], CASES / "post_failed_signoff.log", "broken tt")
    assert result.status == "failed"
    assert result.reason.startswith("post printed no kv_mhz_per_v")
    assert "record missing" in result.reason


def test_missing_log_is_a_failure(tmp_path):
    result = runs.outcome(None, ["kv_mhz_per_v"], tmp_path / "absent.log", "adc_dc tt")
    assert (result.status, result.reason) == ("failed", "no run folder; signoff left no log")


def test_selection_from_environment(monkeypatch):
    monkeypatch.setenv("CROSSINGS", "ff_cold, ss_hot")
    assert runs.selection("CROSSINGS", crossings.CROSSINGS) == ["ss_hot", "ff_cold"]
    monkeypatch.setenv("CROSSINGS", "")
    assert runs.selection("CROSSINGS", crossings.CROSSINGS) == list(crossings.CROSSINGS)
    monkeypatch.setenv("CROSSINGS", "ss_hot,nocorner")
    with pytest.raises(runs.SelectionError, match="nocorner"):
        runs.selection("CROSSINGS", crossings.CROSSINGS)


def test_crossing_configurations_add_every_corner(tmp_path):
    written = crossings.write_configurations(tmp_path)
    assert sorted(written) == ["ring_core", "ringadc"]
    for name, path in written.items():
        settings = tomllib.loads(path.read_text())
        corners = {corner["name"]: corner for corner in settings["corner"]}
        assert sorted(corners) == sorted(crossings.CROSSINGS)
        assert corners["ff_hot_low_supply"] | {"params": None} == dict(
            name="ff_hot_low_supply", process="ff", vdd=1.62, temp=125, res="low", cap="low", params=None)
        assert all(corner["params"] == {"vdd_low": 1.62, "vdd_high": 1.98} for corner in corners.values())
        assert path.read_text().startswith((ROOT / "signoff" / f"{name}.toml").read_text().rstrip("\n"))


def test_crossing_table_keeps_failed_runs(tmp_path):
    table = []
    out_ok = tmp_path / "ss_hot" / "core_dc"
    run_folder(out_ok, "core_dc", "ss_hot", "core_dc_post.log")
    table.append(crossings.collect("ss_hot", "core_dc", out_ok, CASES / "core_dc_signoff.log"))
    out_failed = tmp_path / "ff_cold" / "core_dc"
    log = tmp_path / "core_dc_ff_cold.log"
    log.write_text((CASES / "broken_signoff.log").read_text().replace("broken tt", "core_dc ff_cold"))
    table.append(crossings.collect("ff_cold", "core_dc", out_failed, log))
    out_supply = tmp_path / "ss_hot" / "ring_supply"
    run_folder(out_supply, "ring_supply", "ss_hot_temp_125.0").joinpath("post.log").write_text("shift_pct = 0.3125\n")
    table.append(crossings.collect("ss_hot", "ring_supply", out_supply, None))
    path = runs.write_table(tmp_path / "crossings.csv", "make crossings BENCHES=core_dc", crossings.COLUMNS, table)
    comment, rows = read_table(path)
    assert comment == "# generated by: make crossings BENCHES=core_dc"
    assert [(row["crossing"], row["bench"], row["status"]) for row in rows] == [
        ("ss_hot", "core_dc", "ok"), ("ff_cold", "core_dc", "failed"), ("ss_hot", "ring_supply", "ok")]
    assert rows[0]["kv_mhz_per_v"] == "163.771" and rows[0]["temp"] == "125" and rows[0]["rc"] == "high"
    assert rows[1]["kv_mhz_per_v"] == "" and "nomodel_resistor" in rows[1]["reason"]
    assert rows[2]["shift_pct"] == "0.3125"


def mismatch_post(kv_a, kv_b, gain, span=550, offset=1.5):
    figures = dict(offset_mv=offset, gain_mhz_per_v=gain, kv_a_mhz_per_v=kv_a, kv_b_mhz_per_v=kv_b,
                   kv_mhz_per_v=min(kv_a, kv_b), fmax_mhz=91.0, count_error=1, span_counts=span, hd2_fit_dbc=-60.0)
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_mismatch_limits_from_locked_rows():
    rows = {name: (figure, low, high) for name, figure, low, high in mismatch.limits()}
    assert rows == {"kv": ("kv_mhz_per_v", 150, None), "fmax": ("fmax_mhz", None, 120),
                    "count_error": ("count_error", None, 2), "span": ("span_counts", 480, None)}


def test_mismatch_table(tmp_path):
    for point, text in (("tt", mismatch_post(164, 163, 340.0)), ("tt_sample_1", mismatch_post(149, 170, 330.0, span=470)),
                        ("tt_sample_2", mismatch_post(170, 160, 350.0))):
        run_folder(tmp_path, "adc_dc", point).joinpath("post.log").write_text(text)
    table = mismatch.table_rows(tmp_path, CASES / "core_dc_signoff.log", mismatch.limits(), samples=3, point="tt")
    assert [row["sample"] for row in table] == ["nominal", "1", "2", "3"]
    assert [row["status"] for row in table] == ["ok", "ok", "ok", "failed"]
    assert table[1]["gain_error_pct"] == pytest.approx(-2.9412, abs=1e-4)
    assert table[2]["gain_error_pct"] == pytest.approx(+2.9412, abs=1e-4)
    assert [row.get("misses") for row in table] == ["none", "kv span", "none", None]


def test_mismatch_without_nominal_says_so(tmp_path):
    run_folder(tmp_path, "adc_dc", "tt_sample_1").joinpath("post.log").write_text(mismatch_post(164, 163, 340.0))
    table = mismatch.table_rows(tmp_path, CASES / "broken_signoff.log", mismatch.limits(), samples=1, point="tt")
    assert table[0]["status"] == "failed"
    assert "gain_error_pct" not in table[1] and "without mismatch failed" in table[1]["reason"]


def test_tone_corner_rows(tmp_path):
    run_folder(tmp_path / "ss_cold" / "adc_tone", "adc_tone", "ss_cold").joinpath("post.log").write_text("word_peak = 1400\nhd3_dbc = -47.5\nsndr_db = 45.2\n")
    run_folder(tmp_path / "ss_cold" / "adc_model", "adc_model", "ss_cold").joinpath("command.log").write_text(
        "tone_record_hd3_dbc = -50.1\ntone_record_sndr_db = 48.7\nsndr_db = 53.0\n")
    run_folder(tmp_path / "ff_hot" / "adc_tone", "adc_tone", "ff_hot").joinpath("post.log").write_text("hd3_dbc = -47.5\nsndr_db = 45.2\n")
    ok = tone_corners.collect("ss_cold", tmp_path / "ss_cold", {})
    failed = tone_corners.collect("ff_hot", tmp_path / "ff_hot", {})
    assert (ok["status"], ok["sndr_db"], ok["hd3_dbc"], ok["model_sndr_db"], ok["model_hd3_dbc"]) == ("ok", 45.2, -47.5, 48.7, -50.1)
    assert ok["gap_db"] == pytest.approx(-3.5)
    assert (failed["status"], failed["reason"], failed.get("gap_db")) == ("failed", "no run folder; signoff left no log", None)


def test_model_prints_the_tone_record_figures():
    source = (ROOT / "benches" / "adc_model.py").read_text()
    assert all(f'f"{name} = ' in source for name in tone_corners.MODEL)


@pytest.mark.parametrize("bench", ["adc_dc", "core_dc"])
def test_expected_figures_are_printed(bench):
    figures = runs.printed_figures((CASES / f"{bench}_post.log").read_text())
    assert set(crossings.BENCHES[bench][1]) <= set(figures)
    if bench == "adc_dc":
        assert set(mismatch.EXPECTED) <= set(figures)


@pytest.mark.parametrize("bench", ["ring_supply", "ring_startup", "fdc_window", "adc_tone"])
def test_expected_figures_are_in_the_post_script(bench):
    script = ROOT / "benches" / f"{bench}_post.py"
    source = (script if script.exists() else ROOT / "benches" / f"{bench}.py").read_text()
    expected = tone_corners.TONE if bench == "adc_tone" else crossings.BENCHES[bench][1]
    assert all(f'"{name} = ' in source or f'f"{name} = ' in source for name in expected)
