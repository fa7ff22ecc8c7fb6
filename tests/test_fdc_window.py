from pathlib import Path

import numpy as np
import pytest

from benches import fdc_sweep
from benches import fdc_window as window
from ringadc.counting import MeasureError
from ringadc.records import RecordError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 4e-9
EDGE = 100e-12
CLOCKS = 30
FIRST_EDGE = 1.1e-9


def ramp(steps, time):
    """A waveform from (instant, level) steps, each taken in a linear edge centred on its instant."""
    corners_time, corners_level = [0.0], [steps[0][1]]
    for instant, level in steps[1:]:
        corners_time += [instant - EDGE / 2, instant + EDGE / 2]
        corners_level += [corners_level[-1], level]
    corners_time.append(time[-1])
    corners_level.append(corners_level[-1])
    return np.interp(time, corners_time, corners_level)


def clock_edge(index):
    return FIRST_EDGE + index * PERIOD


def record(rise_delay, fall_delay, glitch=None):
    """Clock and ten outputs, each toggling at every third clock from its own start, rising after
    rise_delay and falling after fall_delay. glitch = (start, peak, end) lifts fdc9 at clock 20."""
    time = np.arange(0.0, clock_edge(CLOCKS) + 1e-9, 2e-12)
    clock_steps = [(0.0, 0.0)]
    for index in range(CLOCKS + 1):
        clock_steps += [(clock_edge(index), VDD), (clock_edge(index) + PERIOD / 2, 0.0)]
    columns = {"time": time, "v(clk)": ramp(clock_steps, time)}
    for number, name in enumerate(window.OUTPUTS):
        steps, level = [(0.0, 0.0)], 0.0
        for index in range(3 + number % 3, CLOCKS - 1, 3):
            level = VDD - level
            steps.append((clock_edge(index) + (rise_delay if level else fall_delay), level))
        columns[name] = ramp(steps, time)
    if glitch is not None:
        start, peak, end = glitch
        base = clock_edge(20)
        output = columns["v(fdc9)"]
        assert output[np.searchsorted(time, base)] == 0.0
        columns["v(fdc9)"] = output + np.interp(time, [base + start, base + peak, base + end], [0.0, 0.6 * VDD, 0.0],
                                                  left=0.0, right=0.0)
    return columns


def write(columns, path):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.6e")
    return path


def test_window_known_answer(tmp_path):
    path = write(record(rise_delay=0.40e-9, fall_delay=0.55e-9), tmp_path / "fdc_window")
    (earliest, latest, transition), count = window.measure(path, VDD)
    # the 10% departure comes 40 ps ahead of the mid crossing on a 100 ps edge
    assert earliest == pytest.approx(0.36e-9, abs=3e-12)
    assert latest == pytest.approx(0.55e-9, abs=3e-12)
    assert transition == pytest.approx(80e-12, abs=3e-12)
    assert count > 40


def test_glitch_sets_both_ends(tmp_path):
    path = write(record(0.40e-9, 0.55e-9, glitch=(0.2e-9, 0.7e-9, 1.2e-9)), tmp_path / "fdc_window")
    (earliest, latest, _), _ = window.measure(path, VDD)
    # the pulse to 0.6 vdd leaves its level at 0.2 + 0.5 / 6 ns and falls back through vdd / 2 at 0.7 + 0.5 / 6 ns
    assert earliest == pytest.approx(0.2e-9 + 0.5e-9 / 6, abs=3e-12)
    assert latest == pytest.approx(0.7e-9 + 0.5e-9 / 6, abs=3e-12)


def test_falling_output_edges_count_from_rising_clock(tmp_path):
    path = write(record(rise_delay=2.3e-9, fall_delay=2.5e-9), tmp_path / "fdc_window")
    (earliest, latest, _), _ = window.measure(path, VDD)
    assert earliest == pytest.approx(2.26e-9, abs=3e-12)
    assert latest == pytest.approx(2.5e-9, abs=3e-12)


def test_quiet_outputs_fail(tmp_path):
    columns = record(0.40e-9, 0.55e-9)
    for name in window.OUTPUTS:
        columns[name] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="0 rising changes"):
        window.measure(write(columns, tmp_path / "fdc_window"), VDD)


def test_output_between_rails_at_an_edge_fails(tmp_path):
    columns = record(0.40e-9, 0.55e-9)
    columns["v(fdc2)"] = np.full_like(columns["time"], VDD / 2)
    with pytest.raises(MeasureError, match="stands at"):
        window.measure(write(columns, tmp_path / "fdc_window"), VDD)


def test_missing_vector_fails(tmp_path):
    columns = record(0.40e-9, 0.55e-9)
    del columns["v(fdc8)"]
    with pytest.raises(RecordError, match="no vector"):
        window.measure(write(columns, tmp_path / "fdc_window"), VDD)


@pytest.mark.parametrize("name", ["garbled.data", "empty.data", "missing.data"])
def test_bad_record_fails(name):
    with pytest.raises(RecordError):
        window.measure(CASES / name, VDD)


def test_late_span_takes_the_widest_late_offsets():
    def edge(offset, own, slice_index=0):
        return fdc_sweep.Edge("high", slice_index, own, True, 0.0, offset, (0.0, 0.0, 0.0), VDD, own=own)

    # the output changes in the clock after the edge's own, or in the one after that when caught late
    found = {0: [window.Change(True, 0.3e-9, 2.1e-9, np.nan, 5), window.Change(False, 0.3e-9, 0.5e-9, np.nan, 8),
                 window.Change(True, 0.3e-9, 1.5e-9, np.nan, 10), window.Change(True, 0.3e-9, 0.6e-9, np.nan, 12),
                 window.Change(True, 0.3e-9, 1.9e-9, np.nan, 15)]}
    edges = [edge(-14e-12, 4), edge(-13e-12, 6), edge(-11e-12, 8), edge(-10e-12, 12)]
    # edges at -14 and -11 ps change late, the others by 0.6 ns; the change at clock 12 belongs to no edge, and
    # the one at clock 15 to an edge of clock 12 read two clocks on, which the decimator does not wait for
    assert window.late_span([edges], [found]) == pytest.approx(3e-12, abs=1e-16)
    assert window.late_span([list(reversed(edges))], [found]) == pytest.approx(3e-12, abs=1e-16)
    assert window.late_span([edges[1:2]], [found]) == 0.0


def test_change_unresolved_at_the_next_edge_runs_on(tmp_path):
    columns = record(0.40e-9, 0.55e-9)
    time = columns["time"]
    base = clock_edge(19)
    # fdc9 is low here. it rises to 0.4 vdd, holds there over the next edge, and goes high 4.4 to 4.6 ns
    # after this edge, before its own rise at clock 21
    assert columns["v(fdc9)"][np.searchsorted(time, base)] == 0.0
    lifted = np.interp(time, [base + 0.3e-9, base + 0.4e-9, base + 4.4e-9, base + 4.6e-9], [0.0, 0.4 * VDD, 0.4 * VDD, VDD],
                       left=0.0, right=VDD)
    columns["v(fdc9)"] = np.maximum(columns["v(fdc9)"], np.where(time < clock_edge(23), lifted, 0.0))
    (_, latest, _), _ = window.measure(write(columns, tmp_path / "fdc_window"), VDD)
    assert latest == pytest.approx(4.4e-9 + 0.2e-9 / 6, abs=3e-12)


def bench_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)


def sweep_result(gap, between):
    """One run of the sweep whose edges at offset 0 are read between rails at the second read when between."""
    def reads(rising, offset):
        old, new = (0.0, VDD) if rising else (VDD, 0.0)
        return (old, 0.5 * VDD, new) if between and offset == 0.0 else (old, new, new)

    edges = [fdc_sweep.Edge(group, 0, 4, rising, 0.0, offset, reads(rising, offset), VDD, own=4)
             for group in ("low", "high") for rising in (True, False) for offset in (-1e-12, 0.0)]
    regions = {(edge.group, edge.rising): (edge, edge) for edge in edges}
    return lambda *args, **keywords: ([("search0", record(0.40e-9, 0.55e-9), edges)], regions, gap)


def test_bench_prints_both_benches_figures(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(fdc_sweep, "sweep", sweep_result(0.3e-12, True))
    window.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["aperture_misses"] == "4" and printed["aperture_offsets"] == "8"
    assert printed["fdc_delay_max_ns"] == "0.5500" and printed["fdc_runs"] == "1"
    assert printed["flip_rising_ps"] == "0.00"


def test_gap_without_a_miss_fails_after_the_window(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(fdc_sweep, "sweep", sweep_result(0.3e-12, False))
    with pytest.raises(MeasureError, match="gap of 0.30 ps"):
        window.main()
    out = capsys.readouterr().out
    assert "fdc_delay_max_ns" in out and "aperture_misses" not in out
