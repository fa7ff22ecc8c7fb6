import math
import os
from pathlib import Path

import numpy as np
import pytest

from ringadc import fitting

CASES = Path(__file__).parent / "cases" / "fitting"
VDD = 1.8


def ring_record(frequency, rise, high, stop=300e-9, step=20e-12, ring="a"):
    time = np.arange(0, stop + step / 2, step)
    phase = time * frequency
    record = {"time": time}
    for index in range(5):
        inside = np.mod(phase - rise[index], 1.0) < high[index]
        record[f"v(tap_{ring}{index})"] = np.where(inside, VDD, 0.0)
    return record


# ring timing

def test_ring_timing_gives_frequency_and_skew():
    rise = [0.0, 0.42, 0.8, 0.2, 0.6]
    high = [0.5, 0.5, 0.45, 0.5, 0.55]
    timing = fitting.ring_timing(ring_record(47e6, rise, high), "a", VDD, 80e-9, 300e-9)
    assert timing.frequency == pytest.approx(47e6, rel=2e-4)
    assert timing.rise == pytest.approx(rise, abs=2e-3)
    assert timing.high == pytest.approx(high, abs=2e-3)


def test_ring_timing_phases_follow_tap_zero():
    rise = [0.3, 0.7, 0.1, 0.5, 0.9]
    timing = fitting.ring_timing(ring_record(60e6, rise, [0.5] * 5), "a", VDD, 80e-9, 300e-9)
    assert timing.rise == pytest.approx([0.0, 0.4, 0.8, 0.2, 0.6], abs=2e-3)


def test_ring_timing_needs_edges():
    with pytest.raises(fitting.FitError):
        fitting.ring_timing(ring_record(5e6, [0.0, 0.4, 0.8, 0.2, 0.6], [0.5] * 5), "a", VDD, 80e-9, 300e-9)


def test_ring_timing_refuses_record_short_of_its_stop():
    record = ring_record(47e6, [0.0, 0.4, 0.8, 0.2, 0.6], [0.5] * 5, stop=200e-9)
    assert fitting.ring_timing(record, "a", VDD, 80e-9, 199e-9).frequency == pytest.approx(47e6, rel=5e-4)
    with pytest.raises(fitting.FitError, match="ends at"):
        fitting.ring_timing(record, "a", VDD, 80e-9, 300e-9)


def test_edge_skew():
    ideal = fitting.RingTiming(50e6, [0.0, 0.4, 0.8, 0.2, 0.6], [0.5] * 5)
    assert fitting.edge_skew({"a": ideal, "b": ideal}) == pytest.approx(0.0, abs=1e-12)
    skewed = fitting.RingTiming(50e6, [0.0, 0.4, 0.8, 0.2, 0.6], [0.5, 0.5, 0.47, 0.5, 0.5])
    assert fitting.edge_skew({"a": ideal, "b": skewed}) == pytest.approx(0.03)
    assert fitting.edge_skew({"a": skewed, "b": ideal}) == pytest.approx(0.03)


# curves

def test_curves_recover_polynomial():
    levels = fitting.LEVELS
    x = np.asarray(levels) - 0.8
    frequencies = {"a": 60e6 + 180e6 * x + 40e6 * x ** 3, "b": 62e6 - 170e6 * x + 30e6 * x ** 2}
    fitted, residual = fitting.curves(levels, frequencies)
    assert fitted["a"] == pytest.approx([60e6, 180e6, 0, 40e6, 0], abs=1e3)
    assert fitted["b"] == pytest.approx([62e6, -170e6, 30e6, 0, 0], abs=1e3)
    assert residual < 1.0


def test_stop_time_keeps_three_periods_of_the_slower_ring():
    assert fitting.stop_time(0.6) == pytest.approx(250e-9)
    assert fitting.stop_time(1.0) == pytest.approx(250e-9)
    assert fitting.stop_time(0.8) == pytest.approx(250e-9)
    assert fitting.stop_time(0.7) == pytest.approx(160e-9)
    assert fitting.stop_time(0.9) == pytest.approx(160e-9)
    for level, slowest in ((0.6, 19e6), (0.7, 37e6), (0.8, 37e6), (0.9, 37e6), (1.0, 19e6)):
        assert (fitting.stop_time(level) - fitting.WINDOW_START) * slowest > 3


def test_curves_refuse_swapped_rings():
    levels = fitting.LEVELS
    x = np.asarray(levels) - 0.8
    with pytest.raises(fitting.FitError):
        fitting.curves(levels, {"a": 60e6 - 180e6 * x, "b": 60e6 + 180e6 * x})


# noise reports

# A hand-made integrated-noise report in ngspice's ASCII raw layout (V rms): each generator's
# total is the root of the sum of squares of its parts, and each side's total that of its generators.
NOISE_SMALL = [
    ("inoise_total", math.sqrt(17e-12)),
    ("inoise_total.m.xgm.xm_a.msky130_fd_pr__pfet_01v8_lvt", 3e-6),
    ("inoise_total.m.xgm.xm_a.msky130_fd_pr__pfet_01v8_lvt.1overf", 1e-6),
    ("inoise_total.m.xgm.xm_a.msky130_fd_pr__pfet_01v8_lvt.id", math.sqrt(8e-12)),
    ("inoise_total_r.xdivider_in.xr_top.x0.rbody", 2e-6),
    ("inoise_total_r.xdivider_in.xr_top.x0.rbody_thermal", 2e-6),
    ("inoise_total.m.xcore.x5.msky130_fd_pr__pfet_01v8", 1e-6),
    ("inoise_total.m.xcore.x5.msky130_fd_pr__pfet_01v8.id", 1e-6),
    ("inoise_total.m.xcore.x9.msky130_fd_pr__nfet_01v8", math.sqrt(3e-12)),
    ("inoise_total.m.xcore.x9.msky130_fd_pr__nfet_01v8.id", math.sqrt(3e-12)),
    ("onoise_total", 1e-3),
    ("onoise_total.m.xgm.xm_a.msky130_fd_pr__pfet_01v8_lvt", 6e-4),
    ("onoise_total.m.xgm.xm_a.msky130_fd_pr__pfet_01v8_lvt.id", 6e-4),
    ("onoise_total_r.xdivider_in.xr_top.x0.rbody", 8e-4),
    ("onoise_total_r.xdivider_in.xr_top.x0.rbody_thermal", 8e-4),
]


def noise_raw(folder, values=None, count=None):
    """Writes NOISE_SMALL as a raw file; values replaces the printed values, count the declared variable count."""
    names = [name for name, _ in NOISE_SMALL]
    printed = values if values is not None else [f"{value:.10e}" for _, value in NOISE_SMALL]
    lines = ["Title: noise case", "Date: none", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {count or len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{printed[0]}"] + [f"\t{value}" for value in printed[1:]]
    path = folder / "noise.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def noise_small(tmp_path):
    return noise_raw(tmp_path)


def noise_short(folder):
    return noise_raw(folder, values=["4.1e-6", "3.0e-6"])


def noise_garbled(folder):
    printed = [f"{value:.10e}" for _, value in NOISE_SMALL]
    printed[4] = "not-a-number"
    return noise_raw(folder, values=printed)


def noise_missing(folder):
    return folder / "missing.raw"


def test_read_noise_and_device_totals(noise_small):
    report = fitting.read_noise(noise_small)
    totals = fitting.device_noise(report, "inoise")
    assert totals["xgm.xm_a.msky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(9e-12)
    assert totals["xdivider_in.xr_top.x0.rbody"] == pytest.approx(4e-12)
    assert totals["xcore.x9.msky130_fd_pr__nfet_01v8"] == pytest.approx(3e-12)
    outputs = fitting.device_noise(report, "onoise")
    assert sum(outputs.values()) == pytest.approx(1e-6)


def test_front_end_share_leaves_out_ring_stages(noise_small):
    totals = fitting.device_noise(fitting.read_noise(noise_small), "inoise")
    sources = fitting.ring_source_devices(CASES / "ring_core_netlist.spice")
    assert sources == {"x5", "x7"}
    assert fitting.front_end_share(totals, sources) == pytest.approx(14e-12)


@pytest.mark.parametrize("case", [noise_short, noise_garbled, noise_missing])
def test_bad_noise_reports_fail(case, tmp_path):
    with pytest.raises(fitting.FitError):
        fitting.read_noise(case(tmp_path))


def test_totals_that_do_not_add_up_fail(noise_small):
    report = fitting.read_noise(noise_small)
    report["inoise_total"] *= 2
    with pytest.raises(fitting.FitError):
        fitting.device_noise(report, "inoise")


def test_netlist_without_ring_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider in out vss\n.ends\n")
    with pytest.raises(fitting.FitError):
        fitting.ring_source_devices(netlist)


def report(inoise, onoise):
    """A report with one front-end generator of the given input- and output-referred totals (V rms)."""
    return {"inoise_total": inoise, "inoise_total.m.xgm.xm_a.m": inoise, "inoise_total.m.xgm.xm_a.m.id": inoise,
            "onoise_total": onoise, "onoise_total.m.xgm.xm_a.m": onoise, "onoise_total.m.xgm.xm_a.m.id": onoise}


def test_noise_terms_known_answer():
    # one generator reaching the two nodes in antiphase: 1 mV at each, 2 mV across, 100 uV at vin
    reports = {"a": report(50e-6, 1e-3), "b": report(50e-6, 1e-3), "difference": report(100e-6, 2e-3)}
    terms = fitting.noise_terms(reports, {"x5"}, 200e6, -180e6, 2.5e6)
    assert terms["difference_uv"] == pytest.approx(100.0)
    assert terms["difference_noise"] == pytest.approx((100e-6) ** 2 / 2.5e6 * (380e6) ** 2)
    assert terms["common_uv"] == pytest.approx(0.0, abs=1e-9)
    assert terms["common_scale_a"] == pytest.approx(200 / 190)
    assert terms["common_scale_b"] == pytest.approx(180 / 190)


def test_noise_terms_common_mode():
    # one generator reaching both nodes in phase: 1 mV at each, nothing across, gain 20 to each node
    reports = {"a": report(50e-6, 1e-3), "b": report(50e-6, 1e-3), "difference": report(1e-12, 1e-9)}
    terms = fitting.noise_terms(reports, {"x5"}, 190e6, -190e6, 2.5e6)
    assert terms["common_uv"] == pytest.approx(50.0, rel=1e-6)
    assert terms["common_noise"] == pytest.approx((50e-6) ** 2 / 2.5e6 * (190e6) ** 2, rel=1e-6)
    assert math.isclose(terms["difference_uv"], 1e-6)


# deck

def test_deck_refuses_leftover_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.tran 1n @STOP@\n")
    assert "header.spice" in fitting.deck(template, {"HEADER": "header.spice", "STOP": "300n"})
    with pytest.raises(fitting.FitError):
        fitting.deck(template, {"HEADER": "header.spice"})


# ngspice runs

def fake_ngspice(folder, monkeypatch, log, code=0):
    """An ngspice on PATH that prints a stored log and exits with code."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat {CASES / log}\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")


def test_finished_run_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "finished_tran.log")
    fitting.simulate(tmp_path, "adc_fit.sp")
    assert "Data Rows : 3040" in (tmp_path / "adc_fit.log").read_text()


@pytest.mark.parametrize("log, code", [("stopped_tran.log", 0), ("finished_tran.log", 1)])
def test_stopped_or_failed_run_fails(tmp_path, monkeypatch, log, code):
    fake_ngspice(tmp_path, monkeypatch, log, code)
    with pytest.raises(fitting.FitError, match="ngspice failed"):
        fitting.simulate(tmp_path, "adc_fit.sp")


def test_log_failures_names_each_stop():
    text = (CASES / "stopped_tran.log").read_text()
    failures = fitting.log_failures(text)
    assert len(failures) == 2
    assert failures[0].startswith("doAnalyses: TRAN:  Timestep too small")
    assert failures[1] == "tran simulation(s) aborted"
    assert fitting.log_failures("Error: unknown subckt: xcore\n") == ["Error: unknown subckt: xcore"]
    assert fitting.log_failures((CASES / "finished_tran.log").read_text()) == []


# lag after the input step

def stepped_record(start, shift, tau, step_time, stop, ring="a", step=10e-12, dead=0.0):
    time = np.arange(0, stop + step / 2, step)
    after = np.clip(time - step_time, 0, None)
    late = np.clip(after - dead, 0, None)
    behind = np.where(after < dead, after, dead - tau * np.expm1(-late / tau))
    phase = start * time + shift * (after - behind)
    record = {"time": time}
    for index, (rise, high) in enumerate(zip([0.0, 0.4, 0.8, 0.2, 0.6], [0.5, 0.5, 0.45, 0.5, 0.55])):
        record[f"v(tap_{ring}{index})"] = np.where(np.mod(phase - rise, 1.0) < high, VDD, 0.0)
    return record


@pytest.mark.parametrize("start, shift, tau, dead", [(22e6, 3e6, 18e-9, 0.0), (97e6, -3e6, 6e-9, 0.0), (60e6, 4e6, 6e-9, 10e-9), (30e6, -4e6, 12e-9, 8e-9)])
def test_step_lag_known_answer(start, shift, tau, dead):
    record = stepped_record(start, shift, tau, 250e-9, 300e-9, dead=dead)
    after, delays = fitting.step_delays(record, "a", VDD, 60e-9, 250e-9, 300e-9, shift)
    assert fitting.step_lag(after, delays) == pytest.approx(dead + tau, rel=0.04)
    # a step read with the wrong sign of its shift gives no lag
    with pytest.raises(fitting.FitError):
        fitting.step_lag(*fitting.step_delays(record, "a", VDD, 60e-9, 250e-9, 300e-9, -shift))


def test_step_lag_of_a_pure_dead_time():
    after = np.linspace(0.5e-9, 50e-9, 60)
    assert fitting.step_lag(after, np.minimum(after, 8.4e-9)) == pytest.approx(8.4e-9, rel=0.08)
    # a delay that keeps growing has no lag inside the grid
    with pytest.raises(fitting.FitError):
        fitting.step_lag(after, after)


def test_step_lag_refuses_short_record_and_empty_delays():
    record = stepped_record(60e6, 3e6, 10e-9, 250e-9, 280e-9)
    with pytest.raises(fitting.FitError, match="ends at"):
        fitting.step_delays(record, "a", VDD, 60e-9, 250e-9, 300e-9, 3e6)
    with pytest.raises(fitting.FitError):
        fitting.step_lag([], [])
    with pytest.raises(fitting.FitError):
        fitting.step_lag([1e-9, 2e-9, float("nan")], [0.1e-9, 0.2e-9, 0.3e-9])


def test_parameters_carry_lags():
    timing = {ring: fitting.RingTiming(50e6, [0.0, 0.4, 0.8, 0.2, 0.6], [0.5] * 5) for ring in "ab"}
    curves = {"a": [60e6, 180e6, 0, 0, 0], "b": [60e6, -180e6, 0, 0, 0]}
    lags = {"a": [10e-9, -20e-9, 30e-9, 0, 0], "b": [11e-9, 20e-9, 30e-9, 0, 0]}
    made = fitting.parameters(curves, timing, lags=lags)
    assert made.lag_a == pytest.approx(lags["a"]) and made.lag_b == pytest.approx(lags["b"])
    assert fitting.parameters(curves, timing).lag_a == pytest.approx([0.0] * 5)


def test_fit_deck_takes_every_placeholder(tmp_path):
    values = {name: "1" for name in ("HEADER", "NETLIST", "ROOT", "LEVELS", "STEP", "STEP_SIZE", "SETTLE", "STOPS", "NOISE", "BAND_LOW", "BAND")}
    text = fitting.deck(fitting.TEMPLATE, values)
    assert "@vstep[pulse]" in text
    with pytest.raises(fitting.FitError, match="SETTLE"):
        fitting.deck(fitting.TEMPLATE, {name: value for name, value in values.items() if name != "SETTLE"})


def test_lag_fit_recovers_each_rings_lag(tmp_path):
    curves = {"a": [60e6, 180e6, 0, 0, 0], "b": [62e6, -170e6, 0, 0, 0]}
    lag = {ring: (lambda x, ring=ring: 4e-9 + 0.5 / np.polynomial.polynomial.polyval(x, curves[ring])) for ring in "ab"}
    for level in fitting.LEVELS:
        stop = fitting.stop_time(level)
        columns = {}
        for ring in "ab":
            x = level - 0.8
            start = np.polynomial.polynomial.polyval(x, curves[ring])
            shift = np.polynomial.polynomial.polyval(x + fitting.STEP_SIZE, curves[ring]) - start
            record = stepped_record(start, shift, lag[ring](x + fitting.STEP_SIZE / 2), stop, stop + fitting.SETTLE, ring=ring, step=20e-12)
            columns |= {name: values for name, values in record.items()}
        names = [name for name in columns if name != "time"]
        table = np.column_stack([columns["time"]] + [columns[name] for name in names])
        np.savetxt(tmp_path / f"fit_{fitting.level_name(level)}", table, header=" ".join(["time"] + names), comments="", fmt="%.6g")
    taus, lags = fitting.lag_fit(tmp_path, VDD, fitting.LEVELS, curves)
    for ring in "ab":
        expected = [lag[ring](level + fitting.STEP_SIZE / 2 - 0.8) for level in fitting.LEVELS]
        assert taus[ring] == pytest.approx(expected, rel=0.05)
        for x in (-0.15, 0.0, 0.15):
            assert np.polynomial.polynomial.polyval(x, lags[ring]) == pytest.approx(lag[ring](x), rel=0.05)


def test_inverse_lag_known_answer_and_smoothing():
    curve = [60e6, 180e6, 0, 0, 0]
    inputs = np.array([-0.19, -0.09, 0.01, 0.11, 0.21])
    exact = 3e-9 + 0.6 / np.polynomial.polynomial.polyval(inputs, curve)
    lags = fitting.inverse_lag(inputs, exact, curve)
    assert np.polynomial.polynomial.polyval(inputs, lags) == pytest.approx(exact, rel=0.03)
    # half a nanosecond of scatter moves the lag's curvature far less than a quartic through the points would
    scattered = exact + np.array([0, 0.5e-9, -0.5e-9, 0.5e-9, 0])
    smooth = fitting.inverse_lag(inputs, scattered, curve)
    assert np.polynomial.polynomial.polyval(0.01, smooth) == pytest.approx(exact[2], abs=0.3e-9)
    with pytest.raises(fitting.FitError):
        fitting.inverse_lag(inputs, exact, [10e6, 180e6, 0, 0, 0])


def test_step_lag_of_a_ring_slower_than_the_window():
    record = stepped_record(19e6, 3.5e6, 12e-9, 250e-9, 300e-9, dead=6e-9)
    after, delays = fitting.step_delays(record, "a", VDD, 60e-9, 250e-9, 290e-9, 3.5e6)
    assert fitting.MIN_STEP_EDGES <= after.size < 10
    assert fitting.step_lag(after, delays) == pytest.approx(18e-9, rel=0.05)
    with pytest.raises(fitting.FitError, match="after the input step"):
        fitting.step_delays(record, "a", VDD, 60e-9, 250e-9, 262e-9, 3.5e6)
