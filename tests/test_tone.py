from pathlib import Path

import numpy as np
import pytest

from benches import adc_tone_post as tone
from benches import core_tone_post as core
from ringadc.counting import MeasureError
from ringadc.records import RecordError, read_wrdata
from ringadc.spectrum import SpectrumError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


# tone setting

def test_spice_number_and_tone_bin():
    assert tone.spice_number("156.25k") == pytest.approx(156.25e3)
    assert tone.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert tone.spice_number("468750") == pytest.approx(468.75e3)
    assert tone.tone_bin(468.75e3) == 3
    assert tone.tone_bin(156.25e3) == 1
    with pytest.raises(MeasureError):
        tone.tone_bin(200e3)
    with pytest.raises(ValueError):
        tone.spice_number("fast")


@pytest.mark.parametrize("bin_index", [1, 3])
def test_tone_spectrum_reads_third_harmonic_in_either_bin(bin_index):
    index = np.arange(64)
    words = 6000 * np.sin(2 * np.pi * bin_index * index / 64 + 0.3) + 60 * np.sin(2 * np.pi * 3 * bin_index * index / 64)
    words += np.random.default_rng(3).normal(0, 3, 64)
    result = tone.tone_spectrum(words, bin_index)
    assert result.hd3_dbc == pytest.approx(20 * np.log10(60 / 6000), abs=0.3)
    assert 38 < result.sndr_db < 41


def test_tone_spectrum_refuses_flat_record():
    with pytest.raises(SpectrumError):
        tone.tone_spectrum(np.zeros(64), 1)


# lost edges

RISING = 2.05e-9 + 4e-9 * np.arange(15)


def audit_record():
    """Clock, taps and FDC outputs over 15 clocks, every edge 0.1 ns long, rising clock edges at RISING.

    Each output is its tap as sampled at a rising edge, changing 0.5 ns after the next one. Tap a0 makes edges
    in clocks 0, 2, 4, 6 and 8. The output of the edge in clock 4 changes one clock late (a slip), and the one of
    the edge in clock 8 never (a lost edge). Output b2, whose tap stays low, rises 1.7 ns after the rising edge
    of clock 11 (an extra bit in clock 9). Tap b0 stays high. The others stay low.
    """
    time = np.arange(0.0, 62e-9, 0.05e-9)

    def wave(start, steps):
        points_time, points_level = [0.0], [start]
        for instant, level in steps:
            points_time += [instant - 0.05e-9, instant + 0.05e-9]
            points_level += [points_level[-1], level]
        return np.interp(time, points_time + [time[-1]], points_level + [points_level[-1]])

    clock = []
    for edge in RISING:
        clock += [(edge, VDD), (edge + 2e-9, 0.0)]
    record = {"time": time, "v(xdut.clk_int)": wave(0.0, clock)}
    for ring in ("a", "b"):
        for tap in range(5):
            level = VDD if (ring, tap) == ("b", 0) else 0.0
            record[f"v(xdut.tap_{ring}{tap})"] = wave(level, [])
            record[f"v(fdc_{ring}{tap})"] = wave(level, [])
    record["v(xdut.tap_a0)"] = wave(0.0, [(5.0e-9, VDD), (13.0e-9, 0.0), (21.0e-9, VDD), (29.5e-9, 0.0), (37.0e-9, VDD)])
    late = 0.5e-9
    record["v(fdc_a0)"] = wave(0.0, [(RISING[2] + late, VDD), (RISING[4] + late, 0.0), (RISING[7] + late, VDD),
                                     (RISING[8] + late, 0.0)])
    record["v(fdc_b2)"] = wave(0.0, [(RISING[11] + 1.7e-9, VDD)])
    return record


def test_audit_known_answer():
    figures = tone.audit(audit_record(), VDD, 0, 12)
    assert figures["lost_edges"] == 1
    assert figures["edge_slips"] == 1
    assert figures["extra_bits"] == 1
    assert figures["edge_clocks_differing"] == 4
    assert figures["tap_edges"] == 4
    assert figures["fdc_delay_max_ns"] == pytest.approx(1.7, abs=0.01)


def test_audit_of_ideal_outputs_finds_nothing():
    record = audit_record()
    ideal = []
    for edge in (5.0e-9, 13.0e-9, 21.0e-9, 29.5e-9, 37.0e-9):
        caught = RISING[RISING > edge][0]
        ideal.append(caught + 4.5e-9)
    levels = np.where(np.arange(5) % 2 == 0, VDD, 0.0)
    steps = np.searchsorted(ideal, record["time"], side="right")
    record["v(fdc_a0)"] = np.where(steps == 0, 0.0, levels[np.maximum(steps - 1, 0)])
    record["v(fdc_b2)"] = np.zeros_like(record["time"])
    figures = tone.audit(record, VDD, 0, 12)
    assert (figures["lost_edges"], figures["edge_slips"], figures["extra_bits"], figures["edge_clocks_differing"]) == (0, 0, 0, 0)


def test_audit_refuses_record_without_taps():
    record = audit_record()
    del record["v(xdut.tap_b3)"]
    with pytest.raises(MeasureError, match="tap_b3"):
        tone.audit(record, VDD, 0, 12)


def test_audit_refuses_garbled_record():
    with pytest.raises(RecordError):
        read_wrdata(CASES / "garbled.data")


@pytest.mark.parametrize("first, second", [(-1, +1), (+1, -1)])
def test_slips_cancel_in_either_order(first, second):
    edges = np.zeros((6, 1), int)
    bits = np.zeros((6, 1), int)
    edges[2, 0], bits[2, 0] = (1, 0) if first < 0 else (0, 1)
    edges[3, 0], bits[3, 0] = (0, 1) if first < 0 else (1, 0)
    figures = tone.edge_audit(bits, edges)
    assert (figures["edge_slips"], figures["lost_edges"], figures["extra_bits"]) == (1, 0, 0)
    assert figures["edge_clocks_differing"] == 2


def test_two_edges_in_one_clock_are_both_lost():
    edges = np.array([[0], [2], [0], [1], [0]])
    bits = np.array([[0], [0], [0], [1], [0]])
    figures = tone.edge_audit(bits, edges)
    assert (figures["lost_edges"], figures["edge_slips"], figures["tap_edges"]) == (2, 0, 3)


def test_audit_refuses_unequal_shapes():
    with pytest.raises(MeasureError):
        tone.edge_audit(np.zeros((5, 2)), np.zeros((5, 3)))


@pytest.mark.parametrize("late", [0, 1])
def test_latest_output_change_in_either_output(late):
    time = np.linspace(0, 12e-9, 1201)
    rising = np.array([1e-9, 5e-9, 9e-9])
    outputs = [np.where(time > 5.4e-9, VDD, 0.0), np.where(time > 5.4e-9, VDD, 0.0)]
    outputs[late] = np.where(time > 6.6e-9, VDD, 0.0)
    assert tone.output_delays(time, outputs, rising, VDD / 2) == pytest.approx(1.6e-9, abs=2e-11)


# core alone

def lagging_taps(time, centre, depth, tone_hz, lag, sign=+1):
    """Taps of a ring whose frequency follows centre + sign * depth * sin(2 pi tone (t - lag))."""
    frequency = centre + sign * depth * np.sin(2 * np.pi * tone_hz * (time - lag))
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return [np.where(np.mod(phase - offset, 1.0) < 0.5, VDD, 0.0) for offset in (0.0, 0.4, 0.8, 0.2, 0.6)]


@pytest.mark.parametrize("sign", [+1, -1])
def test_ring_lag_known_answer(sign):
    time = np.arange(0, 2.3e-6, 20e-12)
    tone_hz = 1.25e6
    taps = lagging_taps(time, 60e6, 10e6, tone_hz, 40e-9, sign)
    bounds = 100e-9 + 100e-9 * np.arange(21)
    frequency = core.ring_frequencies(time, taps, VDD / 2, bounds)
    centres = bounds[:-1] + 50e-9
    lag, hd3 = core.ring_lag(frequency, centres, tone_hz, sign)
    assert lag == pytest.approx(40e-9, abs=2e-9)
    assert hd3 < -40
    with pytest.raises(MeasureError):
        core.ring_frequencies(time, taps, VDD / 2, np.array([0.0, 3e-6]))


def test_tone_fit_amplitudes():
    centres = np.arange(64) * 100e-9
    values = 5 + 2 * np.sin(2 * np.pi * 156.25e3 * centres) + 0.5 * np.sin(2 * np.pi * 3 * 156.25e3 * centres + 1.0)
    mean, parts = core.tone_fit(values, centres, 156.25e3)
    assert mean == pytest.approx(5)
    assert parts[0][0] == pytest.approx(2) and parts[0][1] == pytest.approx(0, abs=1e-9)
    assert parts[2][0] == pytest.approx(0.5) and parts[2][1] == pytest.approx(1.0)


# tool

def test_tone_dynamics_configuration_adds_core_tone(tmp_path):
    import tomllib

    from tools import tone_dynamics

    configs = tone_dynamics.write_configurations(tmp_path)
    benches = {bench["name"]: bench for bench in tomllib.loads(configs["ring_core"].read_text())["bench"]}
    assert benches["core_tone"]["deck"] == "benches/core_tone.sp"
    assert benches["core_tone"]["cell"] == ["ring_core"]
    assert "core_dc" in benches


def test_core_tone_prints_every_column():
    from tools import tone_dynamics

    time = np.arange(0, 6.9e-6, 50e-12)
    record = {"time": time}
    for ring, sign in (("a", +1), ("b", -1)):
        for index, wave in enumerate(lagging_taps(time, 60e6, 20e6, 468.75e3, 30e-9, sign)):
            record[f"v(tap_{ring}{index})"] = wave
    figures = core.figures(record, VDD, 468.75e3)
    assert set(tone_dynamics.CORE) <= set(figures)
    assert figures["lag_a_ns"] == pytest.approx(30, abs=1) and figures["lag_b_ns"] == pytest.approx(30, abs=1)
    assert figures["hd3_dbc"] < -50
    source = (Path(__file__).parent.parent / "benches" / "adc_tone_post.py").read_text()
    assert all(f'"{name}"' in source or f'"{name} = ' in source or f'f"{name} = ' in source for name in tone_dynamics.WHOLE)
