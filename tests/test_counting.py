from pathlib import Path

import numpy as np
import pytest

from ringadc import counting
from ringadc.records import RecordError, read_wrdata

CASES = Path(__file__).parent / "cases"


def square(frequency, duty=0.5, stop=100e-9, step=1e-12, delay=0.0, high=1.8):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((phase < duty) & (time >= delay), high, 0.0)


def test_crossings_split_by_direction():
    time, value = square(100e6, stop=50e-9)
    rising = counting.crossings(time, value, 0.9, +1)
    falling = counting.crossings(time, value, 0.9, -1)
    assert np.allclose(rising, [10e-9, 20e-9, 30e-9, 40e-9], atol=2e-12)
    assert np.allclose(falling, [5e-9, 15e-9, 25e-9, 35e-9, 45e-9], atol=2e-12)
    assert counting.crossings(time, value, 0.9).size == 9


def test_edges_counted_in_half_open_window():
    times = np.array([1.0, 2.0, 3.0, 4.0])
    assert counting.edges_between(times, 1.0, 3.0) == 2
    assert counting.edges_between(times, 0.5, 4.0) == 4


def test_fdc_bits_read_at_instants():
    time, value = square(125e6, stop=40e-9)
    instants = np.array([1e-9, 5e-9, 9e-9, 13e-9])
    assert list(counting.fdc_bits(time, value, instants, 0.9)) == [1, 0, 1, 0]


def test_fdc_edges_from_successive_reads():
    time, value = square(125e6, stop=40e-9)
    # reads 1, 0, 1, 0 and then 1, 1: three changes, then none
    assert list(counting.fdc_edges(time, value, np.array([1e-9, 5e-9, 9e-9, 13e-9]), 0.9)) == [1, 1, 1]
    assert list(counting.fdc_edges(time, value, np.array([1e-9, 9e-9]), 0.9)) == [0]
    with pytest.raises(counting.MeasureError):
        counting.fdc_edges(time, value, np.array([1e-9]), 0.9)


def test_sampling_outside_record_fails():
    time, value = square(125e6, stop=40e-9)
    with pytest.raises(counting.MeasureError):
        counting.sample(time, value, [50e-9])


def test_clock_window_counts_clocks():
    time, clock = square(250e6, stop=100e-9, delay=1e-9)
    window = counting.clock_window(time, clock, 0.9, first=2, count=10)
    assert window.size == 11
    assert window[-1] - window[0] == pytest.approx(40e-9, abs=2e-12)
    with pytest.raises(counting.MeasureError):
        counting.clock_window(time, clock, 0.9, first=2, count=40)


def test_frequency_of_known_square():
    time, value = square(37e6, stop=400e-9)
    assert counting.frequency(time, value, 0.9, 0, 400e-9) == pytest.approx(37e6, rel=1e-4)


def test_shortest_phase_of_uneven_duty():
    time, value = square(100e6, duty=0.41, stop=200e-9)
    assert counting.shortest_phase(time, value, 0.9, 0, 200e-9) == pytest.approx(4.1e-9, abs=2e-12)


def test_least_chord_in_both_orders():
    inputs = [0.6, 0.7, 0.8, 0.9, 1.0]
    shallow_low = [10e6, 22e6, 40e6, 60e6, 80e6]
    shallow_high = [10e6, 30e6, 50e6, 70e6, 82e6]
    assert counting.least_chord(inputs, shallow_low) == pytest.approx(120e6)
    assert counting.least_chord(inputs, shallow_high) == pytest.approx(120e6)
    assert counting.least_chord(inputs[::-1], shallow_low[::-1]) == pytest.approx(120e6)


def test_least_chord_signed_for_falling_ring():
    inputs = [0.6, 0.8, 1.0]
    assert counting.least_chord(inputs, [80e6, 50e6, 10e6], sign=-1) == pytest.approx(150e6)
    assert counting.least_chord(inputs, [80e6, 50e6, 10e6], sign=+1) == pytest.approx(-200e6)


def test_least_chord_refuses_garbled_curve():
    with pytest.raises(counting.MeasureError, match="not finite"):
        counting.least_chord([0.6, 0.8, 1.0], [10e6, float("nan"), 90e6])
    with pytest.raises(counting.MeasureError, match="one input"):
        counting.least_chord([0.6, 0.8, 0.8], [10e6, 50e6, 90e6])
    with pytest.raises(counting.MeasureError):
        counting.least_chord([0.6], [10e6])


def test_settle_time_after_slow_start():
    time = np.arange(0, 200e-9, 1e-12)
    period = np.where(time < 30e-9, 20e-9, 10e-9)
    phase = np.cumsum(1e-12 / period)
    value = np.where((phase % 1.0) < 0.5, 1.8, 0.0)
    settled = counting.settle_time(time, value, 0.9, 0.0)
    assert 20e-9 < settled < 45e-9


def test_settle_time_needs_toggling():
    time = np.arange(0, 100e-9, 1e-12)
    with pytest.raises(counting.MeasureError):
        counting.settle_time(time, np.zeros_like(time), 0.9, 0.0)


@pytest.mark.parametrize("name", ["garbled.data", "empty.data", "headless.data", "short_row.data", "absent.data"])
def test_bad_record_fails_naming_file(name):
    with pytest.raises(RecordError, match=name):
        read_wrdata(CASES / name)


def test_record_without_asked_vector_fails(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("time v(tap_a0)\n0 0\n1e-9 1.8\n2e-9 0\n")
    assert read_wrdata(path)["v(tap_a0)"].tolist() == [0, 1.8, 0]
    with pytest.raises(RecordError, match="v\\(tap_b0\\)"):
        read_wrdata(path, ["v(tap_b0)"])


def test_mean_power_sign_and_scale():
    from ringadc.converter import mean_power
    time = np.linspace(0, 10e-9, 101)
    record = {"time": time, "i(vvdd)": np.full_like(time, -0.5e-3),
              "v(vin)": np.full_like(time, 1.0), "i(vvin)": np.full_like(time, -0.1e-3)}
    power = mean_power(record, {"i(vvdd)": 1.8, "i(vvin)": "v(vin)"}, 0, 10e-9)
    assert power == pytest.approx(1.0e-3)


def test_first_full_swing_needs_both_rails():
    time = np.linspace(0, 100e-9, 10001)
    value = np.where(time < 30e-9, 0.0, np.where(time < 31e-9, (time - 30e-9) / 1e-9 * 1.8, 1.8))
    assert counting.first_full_swing(time, value, 0.18, 1.62, 10e-9) == pytest.approx(30.9e-9, abs=2e-11)
    falling = 1.8 - value
    assert counting.first_full_swing(time, falling, 0.18, 1.62, 10e-9) == pytest.approx(30.9e-9, abs=2e-11)


def test_first_full_swing_ignores_half_swing():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.9 + 0.5 * np.sin(2 * np.pi * 50e6 * time)
    with pytest.raises(counting.MeasureError):
        counting.first_full_swing(time, value, 0.18, 1.62, 0.0)


def trapezoid(edges, stop=100e-9, step=5e-12, high=1.8):
    """Linear ramps: edges holds (start, ramp length, direction) in time order, from a low start."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    level = 0.0
    for start, length, direction in edges:
        target = high if direction > 0 else 0.0
        ramp = np.clip((time - start) / length, 0, 1)
        value = np.where(time >= start, level + (target - level) * ramp, value)
        level = target
    return time, value


def test_edge_times_known_answer():
    # 10 to 90 % is 0.8 of a full linear ramp
    time, value = trapezoid([(10e-9, 1e-9, +1), (20e-9, 0.25e-9, -1), (30e-9, 1e-9, +1), (40e-9, 0.25e-9, -1)])
    rise, fall = counting.edge_times(time, value, 0.18, 1.62, 0, 100e-9)
    assert rise == pytest.approx(0.8e-9, abs=1e-11)
    assert fall == pytest.approx(0.2e-9, abs=1e-11)
    rise, fall = counting.edge_times(time, 1.8 - value, 0.18, 1.62, 0, 100e-9)
    assert rise == pytest.approx(0.2e-9, abs=1e-11)
    assert fall == pytest.approx(0.8e-9, abs=1e-11)


@pytest.mark.parametrize("slow_first", [True, False])
def test_edge_times_take_the_slowest_edge(slow_first):
    lengths = (2e-9, 0.5e-9) if slow_first else (0.5e-9, 2e-9)
    time, value = trapezoid([(10e-9, lengths[0], +1), (20e-9, 0.3e-9, -1), (30e-9, lengths[1], +1), (40e-9, 0.3e-9, -1)])
    rise, fall = counting.edge_times(time, value, 0.18, 1.62, 0, 100e-9)
    assert rise == pytest.approx(1.6e-9, abs=1e-11)
    assert fall == pytest.approx(0.24e-9, abs=1e-11)


def test_edge_times_only_inside_the_window():
    time, value = trapezoid([(10e-9, 2e-9, +1), (20e-9, 0.3e-9, -1), (30e-9, 0.5e-9, +1), (40e-9, 0.3e-9, -1)])
    rise, _ = counting.edge_times(time, value, 0.18, 1.62, 15e-9, 100e-9)
    assert rise == pytest.approx(0.4e-9, abs=1e-11)


def test_edge_short_of_the_rail_fails():
    time, value = trapezoid([(10e-9, 1e-9, +1), (20e-9, 0.3e-9, -1), (30e-9, 1e-9, +1), (40e-9, 0.3e-9, -1)])
    runt = np.where((time > 29e-9) & (time < 45e-9), np.minimum(value, 1.2), value)
    with pytest.raises(counting.MeasureError, match="does not run"):
        counting.edge_times(time, runt, 0.18, 1.62, 0, 100e-9)


def test_edge_times_need_both_directions():
    time, value = trapezoid([(10e-9, 1e-9, +1)])
    with pytest.raises(counting.MeasureError, match="no rising or no falling"):
        counting.edge_times(time, value, 0.18, 1.62, 0, 100e-9)
    with pytest.raises(counting.MeasureError, match="under the high level"):
        counting.edge_times(time, value, 1.62, 0.18, 0, 100e-9)


def clocked_output(delays, period=4e-9, first=2e-9, stop=60e-9):
    """A clock and an output that toggles after the clock edges named in delays (edge number: delay)."""
    time, clock = square(1 / period, stop=stop, step=1e-12, delay=first)
    edges = []
    for number, delay in sorted(delays.items()):
        direction = +1 if len(edges) % 2 == 0 else -1
        edges.append((first + number * period + delay, 50e-12, direction))
    _, output = trapezoid(edges, stop=stop, step=1e-12)
    return time, clock, output


@pytest.mark.parametrize("order", [(0.6e-9, 1.4e-9), (1.4e-9, 0.6e-9)])
def test_latest_change_known_answer(order):
    time, clock, output = clocked_output({2: order[0], 5: order[1], 8: 0.9e-9})
    latest = counting.latest_change(time, clock, output, 0.9, 0, 60e-9)
    assert latest == pytest.approx(1.425e-9, abs=3e-12)


def test_latest_change_counts_from_the_edge_before():
    # a change 3.6 ns after one edge is 3.6 ns late, not -0.4 ns early against the next
    time, clock, output = clocked_output({2: 0.5e-9, 5: 3.6e-9})
    assert counting.latest_change(time, clock, output, 0.9, 0, 60e-9) == pytest.approx(3.625e-9, abs=3e-12)


def test_latest_change_without_change_or_clock():
    time, clock, output = clocked_output({2: 0.5e-9, 5: 1.0e-9})
    assert counting.latest_change(time, clock, np.zeros_like(time), 0.9, 0, 60e-9) is None
    with pytest.raises(counting.MeasureError, match="before the first rising clock edge"):
        counting.latest_change(time, np.zeros_like(time), output, 0.9, 0, 60e-9)
