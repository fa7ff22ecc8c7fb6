import numpy as np
import pytest

from ringadc import converter
from ringadc.converter import count_figures, curve_figures, dc_figures, fit_harmonics, fit_zero, tuning_figures, tuning_fit
from ringadc.counting import MeasureError

INPUTS = (0.6, 0.7, 0.8, 0.9, 1.0)
AMPLITUDE = 0.2 * 10 ** (-1 / 20)


def dc_point(f_a, f_b, count_a=300, count_b=200, edges_a=None, edges_b=None, phase=5e-9, power=1e-3):
    edges_a = count_a if edges_a is None else edges_a
    edges_b = count_b if edges_b is None else edges_b
    return dict(f_a=f_a, f_b=f_b, count_a=count_a, count_b=count_b, edges_a=edges_a, edges_b=edges_b, phase=phase, power=power)


def rings_from_difference(coefficients, common=55e6, bend=5e6):
    """Points whose f_a - f_b follows the polynomial in (vin - 0.8), with an even common term that cancels."""
    points = {}
    for level in INPUTS:
        x = level - 0.8
        difference = np.polynomial.polynomial.polyval(x, coefficients)
        middle = common + bend * x ** 2
        points[level] = dc_point(middle + difference / 2, middle - difference / 2)
    return points


def harmonics_by_fft(coefficients, amplitude, size=64):
    theta = 2 * np.pi * np.arange(size) / size
    lines = np.abs(np.fft.rfft(np.polynomial.polynomial.polyval(amplitude * np.cos(theta), coefficients)))
    return 20 * np.log10(lines[2] / lines[1]), 20 * np.log10(lines[3] / lines[1])


# second and fourth order of one size at -1 dBFS, so a lost term or sign moves hd2 by tens of dB
BENT = [-1.5e6, 340e6, 10e6, -1.5e9, 300e6]


def test_dc_figures_known_answer():
    levels = dict(zip(INPUTS, [(20e6, 90e6, 80, 360, 4.5e-9, 0.9e-3), (38e6, 73e6, 150, 290, 5e-9, 0.95e-3),
                               (55e6, 55e6, 220, 220, 6e-9, 1.0e-3), (73e6, 38e6, 290, 150, 5e-9, 1.05e-3),
                               (90e6, 20e6, 360, 81, 4.2e-9, 1.1e-3)]))
    points = {level: dc_point(f_a, f_b, count_a=a, count_b=b, phase=phase, power=power)
              for level, (f_a, f_b, a, b, phase, power) in levels.items()}
    points[1.0]["edges_b"] = 80
    figures = dc_figures(points)
    assert figures["kv_mhz_per_v"] == pytest.approx(170.0)
    assert figures["fmax_mhz"] == pytest.approx(90.0)
    assert figures["fmin_mhz"] == pytest.approx(20.0)
    assert figures["span_counts"] == (360 - 81) - (80 - 360)
    assert figures["count_error"] == 1
    assert figures["shortest_phase_ns"] == pytest.approx(4.2)
    assert figures["power_mw"] == pytest.approx(1.1)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_fit_passes_through_every_point():
    points = rings_from_difference(BENT)
    difference = [points[level]["f_a"] - points[level]["f_b"] for level in INPUTS]
    assert tuning_fit(INPUTS, difference) == pytest.approx(BENT, rel=1e-6)
    assert tuning_fit(INPUTS[::-1], difference[::-1]) == pytest.approx(BENT, rel=1e-6)


def test_fit_figures_known_answer():
    hd2, hd3 = harmonics_by_fft(BENT, AMPLITUDE)
    figures = dc_figures(rings_from_difference(BENT))
    assert figures["gain_mhz_per_v"] == pytest.approx(340.0, rel=1e-6)
    assert figures["hd2_fit_dbc"] == pytest.approx(hd2, abs=0.01)
    assert figures["hd3_fit_dbc"] == pytest.approx(hd3, abs=0.01)
    # by hand: fundamental 60.61e6 - 6.37e6, second 0.159e6 + 0.151e6, third 2.12e6
    assert figures["hd2_fit_dbc"] == pytest.approx(-44.85, abs=0.05)
    assert figures["hd3_fit_dbc"] == pytest.approx(-28.15, abs=0.05)


def test_swapped_rings_turn_the_gain():
    points = rings_from_difference(BENT)
    swapped = {level: dc_point(point["f_b"], point["f_a"]) for level, point in points.items()}
    figures = dc_figures(swapped)
    assert figures["gain_mhz_per_v"] == pytest.approx(-340.0, rel=1e-6)
    assert figures["kv_mhz_per_v"] < 0


@pytest.mark.parametrize("root", [0.004, -0.004])
def test_offset_sign(root):
    # k (x - root)(1 + x^2), one real root
    coefficients = 340e6 * np.array([-root, 1.0, -root, 1.0, 0.0])
    figures = dc_figures(rings_from_difference(coefficients))
    assert figures["offset_mv"] == pytest.approx(root * 1e3, abs=1e-6)
    assert figures["gain_mhz_per_v"] == pytest.approx(340.0, rel=1e-6)


def test_offset_takes_the_root_nearest_mid_scale():
    # roots at -0.15, +0.01 and +0.12
    coefficients = np.polynomial.polynomial.polyfromroots([-0.15, 0.01, 0.12])
    assert fit_zero(coefficients, -0.2, 0.2) == pytest.approx(0.01)
    assert fit_zero(-coefficients, -0.2, 0.2) == pytest.approx(0.01)
    assert fit_zero(coefficients, -0.2, 0.0) == pytest.approx(-0.15)


def test_offset_outside_the_inputs_fails():
    with pytest.raises(MeasureError, match="does not cross zero"):
        fit_zero([100e6, 340e6, 0, 0, 0], -0.2, 0.2)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_worst_ring_picked(worse):
    steep = (20e6, 40e6, 60e6, 80e6, 100e6)
    shallow = (20e6, 40e6, 55e6, 75e6, 95e6)
    rising, falling = (shallow, steep) if worse == "a" else (steep, shallow)
    points = {level: dc_point(rising[k], falling[::-1][k]) for k, level in enumerate(INPUTS)}
    figures = tuning_figures(points)
    assert figures["kv_mhz_per_v"] == pytest.approx(150.0)
    assert figures["kv_a_mhz_per_v"] == pytest.approx(150.0 if worse == "a" else 200.0)
    assert figures["kv_b_mhz_per_v"] == pytest.approx(200.0 if worse == "a" else 150.0)
    assert dc_figures(points)["kv_mhz_per_v"] == pytest.approx(150.0)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_worst_count_error_picked(worse):
    points = rings_from_difference(BENT)
    points[0.8] |= dict(count_a=303, edges_a=300) if worse == "a" else dict(count_b=196, edges_b=200)
    assert dc_figures(points)["count_error"] == (3 if worse == "a" else 4)


def test_harmonics_need_a_fundamental():
    with pytest.raises(MeasureError, match="fundamental"):
        fit_harmonics([1e6, 0.0, 5e6, 0.0, 1e6], AMPLITUDE)
    with pytest.raises(MeasureError, match="degree 4"):
        fit_harmonics([1e6, 340e6, 5e6, 0.0], AMPLITUDE)


def test_too_few_inputs_fail():
    points = rings_from_difference(BENT)
    del points[0.7]
    with pytest.raises(MeasureError, match="degree 4"):
        dc_figures(points)


@pytest.mark.parametrize("name", ["f_a", "f_b", "count_b", "power"])
def test_garbled_point_fails(name):
    points = rings_from_difference(BENT)
    points[0.9][name] = float("nan")
    with pytest.raises(MeasureError, match=name):
        dc_figures(points)
    del points[0.9][name]
    with pytest.raises(MeasureError, match=name):
        dc_figures(points)


def test_counts_at_three_inputs_known_answer():
    points = {0.6: dc_point(20e6, 90e6, count_a=80, count_b=360, phase=4.5e-9),
              0.8: dc_point(55e6, 55e6, count_a=220, count_b=221, edges_b=219, phase=6e-9),
              1.0: dc_point(90e6, 20e6, count_a=360, count_b=81, phase=4.2e-9)}
    figures = count_figures(points)
    assert figures == {"count_error": 2, "span_counts": (360 - 81) - (80 - 360), "shortest_phase_ns": pytest.approx(4.2)}


def test_counts_need_two_inputs():
    with pytest.raises(MeasureError, match="two or more inputs"):
        count_figures({0.8: dc_point(55e6, 55e6)})


def test_curve_figures_are_those_of_the_dc_bench():
    points = rings_from_difference(BENT)
    curve = curve_figures(points)
    assert set(curve) == {"kv_mhz_per_v", "kv_a_mhz_per_v", "kv_b_mhz_per_v", "fmax_mhz", "fmin_mhz",
                          "gain_mhz_per_v", "offset_mv", "hd2_fit_dbc", "hd3_fit_dbc"}
    assert curve == {name: dc_figures(points)[name] for name in curve}
    del points[0.9]
    with pytest.raises(MeasureError, match="degree 4"):
        curve_figures(points)


def test_fit_refuses_garbled_inputs():
    with pytest.raises(MeasureError, match="one input"):
        tuning_fit([0.6, 0.7, 0.8, 0.8, 1.0], [1, 2, 3, 4, 5])
    with pytest.raises(MeasureError, match="not finite"):
        tuning_fit([0.6, 0.7, float("nan"), 0.9, 1.0], [1, 2, 3, 4, 5])
    with pytest.raises(MeasureError, match="one value for each input"):
        tuning_fit(INPUTS, [1, 2, 3, 4])


def test_tone_is_minus_1_dbfs_of_0p2_volt():
    assert converter.REFERENCE == 0.8
    assert converter.TONE_AMPLITUDE == pytest.approx(0.17825, abs=1e-5)


def sampler_points(rises, falls, latest):
    return {level: dict(rise=rise, fall=fall, latest=late) for level, rise, fall, late in zip(INPUTS, rises, falls, latest)}


@pytest.mark.parametrize("reverse", [False, True])
def test_sampler_figures_take_the_worst_input(reverse):
    rises = [0.2e-9, 0.3e-9, 1.5e-9, 0.25e-9, 0.2e-9]
    falls = [0.18e-9, 0.2e-9, 0.19e-9, 0.21e-9, 0.25e-9]
    latest = [0.9e-9, 1.0e-9, 1.57e-9, 1.1e-9, 0.8e-9]
    if reverse:
        rises, falls, latest = rises[::-1], falls[::-1], latest[::-1]
    figures = converter.sampler_figures(sampler_points(rises, falls, latest))
    assert figures == {"tap_rise_ns": pytest.approx(1.5), "tap_fall_ns": pytest.approx(0.25), "fdc_latest_ns": pytest.approx(1.57)}


@pytest.mark.parametrize("name", ["rise", "fall", "latest"])
def test_sampler_figures_refuse_a_garbled_point(name):
    points = sampler_points([0.2e-9] * 5, [0.2e-9] * 5, [1e-9] * 5)
    points[0.7][name] = float("nan")
    with pytest.raises(MeasureError, match=name):
        converter.sampler_figures(points)
    del points[0.7][name]
    with pytest.raises(MeasureError, match=name):
        converter.sampler_figures(points)


def ramp_record(slow_tap, late_output, stop=80e-9, step=2e-12, vdd=1.8):
    """Taps at 50 MHz with 0.5 ns ramps, one tap rising over 2 ns; FDC outputs that change 0.8 ns after every
    third rising clock edge, one of them 1.3 ns after."""
    time = np.arange(0, stop, step)
    record = {"time": time}
    clock_phase = ((time - 1e-9) / 4e-9) % 1.0
    record["v(xdut.clk_int)"] = np.where((clock_phase < 0.5) & (time >= 1e-9), vdd, 0.0)
    for ring in converter.RINGS:
        for index in range(converter.TAPS):
            name = f"{ring}{index}"
            rise = 2e-9 if name == slow_tap else 0.5e-9
            phase = (time - 2e-9 * index) % 20e-9
            up = np.clip(phase / rise, 0, 1)
            down = np.clip((phase - 10e-9) / 0.5e-9, 0, 1)
            record[f"v(xdut.tap_{name})"] = vdd * (up - down)
            delay = 1.3e-9 if name == late_output else 0.8e-9
            toggles = ((time - 1e-9 - delay) // 12e-9) % 2
            record[f"v(fdc_{name})"] = np.where(time >= 1e-9 + delay, vdd * toggles, 0.0)
    return record


@pytest.mark.parametrize("slow_tap, late_output", [("a2", "b4"), ("b0", "a1")])
def test_ring_edges_and_latest_change_known_answer(slow_tap, late_output):
    record = ramp_record(slow_tap, late_output)
    span = converter.window(record, "v(xdut.clk_int)", 1.8, 2, 15)
    slow_ring = slow_tap[0]
    for ring in converter.RINGS:
        rise, fall = converter.ring_edge_times(record, ring, 1.8, span)
        assert rise == pytest.approx(1.6e-9 if ring == slow_ring else 0.4e-9, abs=1e-11)
        assert fall == pytest.approx(0.4e-9, abs=1e-11)
    assert converter.fdc_latest_change(record, 1.8, span) == pytest.approx(1.3e-9, abs=1e-11)


def test_latest_change_needs_every_output():
    record = ramp_record("a0", "a0")
    span = converter.window(record, "v(xdut.clk_int)", 1.8, 2, 15)
    record["v(fdc_b3)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="fdc_b3"):
        converter.fdc_latest_change(record, 1.8, span)
    del record["v(fdc_b3)"]
    with pytest.raises(KeyError):
        converter.fdc_latest_change(record, 1.8, span)


def phase_record(frequency, lost=None, stop=80e-9, step=10e-12):
    """One ring's taps at frequency, with a clock of 4 ns whose rising edges fall at 1 ns + 4k ns, and FDC outputs
    that carry each tap as sampled at a rising edge, 0.5 ns after the next rising edge.
    lost names a tap whose output stops changing after 40 ns."""
    time = np.arange(0, stop, step)
    record = {"time": time}
    record["v(xdut.clk_int)"] = np.where(((time - 1e-9) / 4e-9) % 1.0 < 0.5, 1.8, 0.0) * (time >= 1e-9)
    rising = 1e-9 + 4e-9 * np.arange(int(stop / 4e-9))
    for index in range(converter.TAPS):
        tap = np.where(((time * frequency - index / 10) % 1.0) < 0.5, 1.8, 0.0)
        record[f"v(xdut.tap_a{index})"] = tap
        sampled = np.interp(rising, time, tap)
        held = np.searchsorted(rising + 4.5e-9, time, side="right") - 1
        output = np.where(held >= 0, sampled[np.maximum(held, 0)], tap[0])
        if lost == index:
            output = np.where(time > 40e-9, output[np.searchsorted(time, 40e-9)], output)
        record[f"v(fdc_a{index})"] = output
    return record


def test_ring_counts_from_phase_reads_known_answer():
    record = phase_record(61e6)
    span = converter.window(record, "v(xdut.clk_int)", 1.8, 2, 12)
    assert span.instants.size == 13 and span.stop - span.start == pytest.approx(48e-9, abs=2e-11)
    bits, edges = converter.ring_counts(record, "a", 1.8, span)
    # 61 MHz over 48 ns is 2.93 periods, 10 edges a period over five taps
    assert edges in (29, 30) and bits == edges


def test_ring_counts_see_an_output_that_stops():
    record = phase_record(61e6, lost=3)
    span = converter.window(record, "v(xdut.clk_int)", 1.8, 2, 12)
    bits, edges = converter.ring_counts(record, "a", 1.8, span)
    # tap 3 makes an edge every 8.2 ns, and the three whose outputs would change after 40 ns are lost
    assert edges - bits == 3


def test_window_without_reads_needs_no_clock_past_its_end():
    record = phase_record(61e6, stop=58.5e-9)
    assert converter.window(record, "v(xdut.clk_int)", 1.8, 2, 12, reads=False).instants.size == 0
    with pytest.raises(MeasureError):
        converter.window(record, "v(xdut.clk_int)", 1.8, 2, 12)
