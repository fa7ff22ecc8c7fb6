import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import ring_lock_zone_post as post
from ringadc import converter, lock_zone
from ringadc.counting import MeasureError
from ringadc.records import RecordError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
X0 = 0.8017
CENTRE = 56e6
SLOPE = 400e6
STEP = 50e-12
TAP = post.TAP
WINDOW = post.WINDOW


def ring_taps(time, frequency):
    """Restored taps of one ring, clipped sines that cross mid-rail on the ring's edges, each 0.6 period after the last."""
    return [VDD / 2 * (1 + np.clip(4 * np.sin(2 * np.pi * (frequency * time - 0.6 * index)), -1, 1)) for index in range(converter.TAPS)]


def record(f_a, f_b, level=X0, stop=400e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {"time": time, "v(vin_source)": np.full_like(time, level)}
    for ring, frequency in (("a", f_a), ("b", f_b)):
        for index, wave in enumerate(ring_taps(time, frequency)):
            columns[TAP.format(ring=ring, tap=index)] = wave
    return columns


def linear(offset):
    return SLOPE * offset


def dead_zone(offset):
    return 0.0 if abs(offset) < 1.5e-3 else SLOPE * offset


def records(difference, swap=False):
    """One record for each label, f_a - f_b following difference(offset), split evenly about CENTRE."""
    made = {}
    for label, offset in lock_zone.OFFSETS.items():
        f_a, f_b = CENTRE + difference(offset) / 2, CENTRE - difference(offset) / 2
        made[label] = record(*((f_b, f_a) if swap else (f_a, f_b)), level=X0 + offset)
    return made


def figures_of(made):
    levels = {label: lock_zone.input_level(columns) for label, columns in made.items()}
    x0, offsets = lock_zone.offsets(levels)
    differences = {}
    for label, columns in made.items():
        pair = lock_zone.ring_pair(columns, VDD, WINDOW, tap=TAP)
        differences[label] = pair["f_a"] - pair["f_b"]
    return x0, differences, lock_zone.pulling_figures({offsets[label]: differences[label] for label in made})


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")


def test_linear_difference_reads_one():
    x0, differences, figures = figures_of(records(linear))
    assert x0 == pytest.approx(X0, abs=1e-9)
    assert differences["p1"] == pytest.approx(0.4e6, abs=50)
    assert differences["m5"] == pytest.approx(-2.0e6, abs=50)
    assert figures["slope_mhz_per_v"] == pytest.approx(400.0, rel=1e-4)
    assert figures["slope_ratio_1mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["slope_ratio_2mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["lock_slope_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_dead_zone_reads_zero_at_one_millivolt():
    _, differences, figures = figures_of(records(dead_zone))
    assert differences["p1"] == pytest.approx(0.0, abs=50)
    assert differences["p2"] == pytest.approx(0.8e6, abs=50)
    assert figures["slope_ratio_1mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["slope_ratio_2mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["lock_slope_ratio"] == pytest.approx(0.0, abs=1e-3)


def test_swapped_rings_fail():
    with pytest.raises(MeasureError, match="ring A must rise"):
        figures_of(records(linear, swap=True))


def test_swapped_offsets_fail():
    levels = {label: X0 - offset for label, offset in lock_zone.OFFSETS.items()}
    with pytest.raises(MeasureError, match="m5 lies at \\+5.0000 mV"):
        lock_zone.offsets(levels)


def points_with(inner_1mv, inner_2mv, outer=SLOPE):
    """f_a - f_b with the given slope across each pair."""
    return {0.0: 0.0, 1e-3: inner_1mv * 1e-3, -1e-3: -inner_1mv * 1e-3, 2e-3: inner_2mv * 2e-3, -2e-3: -inner_2mv * 2e-3,
            5e-3: outer * 5e-3, -5e-3: -outer * 5e-3}


@pytest.mark.parametrize("one, two", [(0.7, 0.9), (0.9, 0.7)])
def test_least_ratio_picked_in_both_orders(one, two):
    figures = lock_zone.pulling_figures(points_with(one * SLOPE, two * SLOPE))
    assert figures["slope_ratio_1mv"] == pytest.approx(one)
    assert figures["slope_ratio_2mv"] == pytest.approx(two)
    assert figures["lock_slope_ratio"] == pytest.approx(0.7)


def test_ratio_is_against_the_five_millivolt_slope():
    figures = lock_zone.pulling_figures(points_with(SLOPE, SLOPE, outer=SLOPE / 2))
    assert figures["slope_mhz_per_v"] == pytest.approx(200.0)
    assert figures["lock_slope_ratio"] == pytest.approx(2.0)


def test_falling_inner_slope_reads_negative():
    figures = lock_zone.pulling_figures(points_with(-0.5 * SLOPE, SLOPE))
    assert figures["lock_slope_ratio"] == pytest.approx(-0.5)


def test_missing_or_garbled_point_fails():
    points = points_with(SLOPE, SLOPE)
    del points[-2e-3]
    with pytest.raises(MeasureError, match="-2 mV"):
        lock_zone.pulling_figures(points)
    points = points_with(SLOPE, SLOPE)
    points[5e-3] = float("nan")
    with pytest.raises(MeasureError, match="not finite"):
        lock_zone.pulling_figures(points)


def test_missing_or_misplaced_record_fails():
    levels = {label: X0 + offset for label, offset in lock_zone.OFFSETS.items()}
    assert lock_zone.offsets(levels)[0] == pytest.approx(X0)
    del levels["p2"]
    with pytest.raises(MeasureError, match="no record for p2"):
        lock_zone.offsets(levels)
    levels = {label: X0 + offset for label, offset in lock_zone.OFFSETS.items()}
    levels["p1"] += 0.1e-3
    with pytest.raises(MeasureError, match="p1 lies at \\+1.1000 mV"):
        lock_zone.offsets(levels)


def test_moving_input_fails():
    columns = read_wrdata(CASES / "lock_zone_moving_input.data")
    with pytest.raises(MeasureError, match="moves by 1 mV"):
        lock_zone.input_level(columns)
    with pytest.raises(MeasureError, match="no v\\(vin\\)"):
        lock_zone.input_level(columns, "v(vin)")


def test_short_record_or_dead_tap_fails():
    with pytest.raises(MeasureError, match="ends at 300.0 ns"):
        lock_zone.ring_pair(record(CENTRE, CENTRE, stop=300e-9), VDD, WINDOW, tap=TAP)
    columns = record(CENTRE, CENTRE)
    columns[TAP.format(ring="b", tap=3)] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="fewer than three"):
        lock_zone.ring_pair(columns, VDD, WINDOW, tap=TAP)


def test_tap_spread_and_jitter_known_answer():
    time = np.arange(0, 400e-9 + STEP / 2, STEP)
    columns = record(CENTRE, CENTRE)
    spread = np.array([-2, -1, 0, 1, 2]) * 1e3
    for index, delta in enumerate(spread):
        columns[TAP.format(ring="a", tap=index)] = ring_taps(time, CENTRE + delta)[index]
    pair = lock_zone.ring_pair(columns, VDD, WINDOW, tap=TAP)
    assert pair["f_a"] == pytest.approx(CENTRE, abs=30)
    assert pair["error_a"] == pytest.approx(np.std(spread, ddof=1) / np.sqrt(5), rel=0.05)
    assert pair["error_b"] == pytest.approx(0.0, abs=30)

    # periods alternate 20 ps either side of 18 ns, with 100 ps edges
    rises = np.cumsum(np.tile([18e-9 + 20e-12, 18e-9 - 20e-12], 10))
    corners = np.ravel([[rise - 50e-12, rise + 50e-12, rise + 9e-9 - 50e-12, rise + 9e-9 + 50e-12] for rise in rises])
    wave = np.interp(time, corners, np.tile([0, VDD, VDD, 0], rises.size))
    assert lock_zone.period_jitter(time, wave, VDD / 2, 0, 400e-9) == pytest.approx(20e-12, rel=1e-3)


def post_folder(tmp_path, difference):
    for label, columns in records(difference).items():
        write_record(tmp_path / f"ring_lock_zone_{label}", columns)
    return tmp_path


def run_post(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_post_prints_known_answer(tmp_path, monkeypatch, capsys):
    printed = run_post(monkeypatch, capsys, post_folder(tmp_path, linear))
    assert printed["x0_v"] == pytest.approx(X0, abs=1e-6)
    assert printed["x0_offset_mv"] == pytest.approx(1.7, abs=1e-3)
    assert printed["df_m5_mhz"] == pytest.approx(-2.0, abs=1e-4)
    assert printed["df_p1_mhz"] == pytest.approx(0.4, abs=1e-4)
    assert "df_0_mhz" not in printed
    assert printed["slope_mhz_per_v"] == pytest.approx(400.0, rel=1e-3)
    assert printed["lock_slope_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert printed["f_x0_mhz"] == pytest.approx(56.0, abs=1e-3)


def test_post_resolution_from_the_nearest_records(tmp_path, monkeypatch, capsys):
    made = records(linear)
    time = made["m1"]["time"]
    spread = np.array([-2, -1, 0, 1, 2]) * 1e3
    f_a = CENTRE + linear(-1e-3) / 2
    for index, delta in enumerate(spread):
        made["m1"][TAP.format(ring="a", tap=index)] = ring_taps(time, f_a + delta)[index]
    for label, columns in made.items():
        write_record(tmp_path / f"ring_lock_zone_{label}", columns)
    printed = run_post(monkeypatch, capsys, tmp_path)
    error = np.std(spread, ddof=1) / np.sqrt(5)
    assert printed["df_resolution_khz"] == pytest.approx(error / np.sqrt(2) / 1e3, rel=0.1)
    assert printed["f_x0_mhz"] == pytest.approx(56.0, abs=1e-3)


def test_post_sees_dead_zone(tmp_path, monkeypatch, capsys):
    printed = run_post(monkeypatch, capsys, post_folder(tmp_path, dead_zone))
    assert printed["df_m1_mhz"] == pytest.approx(0.0, abs=1e-4)
    assert printed["lock_slope_ratio"] == pytest.approx(0.0, abs=1e-3)


def test_post_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    folder = post_folder(tmp_path, linear)
    (folder / "ring_lock_zone_m2").unlink()
    with pytest.raises(RecordError, match="ring_lock_zone_m2: record missing"):
        run_post(monkeypatch, capsys, folder)


def test_post_fails_on_garbled_record(tmp_path, monkeypatch, capsys):
    folder = post_folder(tmp_path, linear)
    shutil.copy(CASES / "garbled.data", folder / "ring_lock_zone_p5")
    with pytest.raises(RecordError, match="ring_lock_zone_p5"):
        run_post(monkeypatch, capsys, folder)
