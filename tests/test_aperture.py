from pathlib import Path

import numpy as np
import pytest

from benches import fdc_aperture_post as aperture
from ringadc.counting import MeasureError
from ringadc.records import RecordError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 4e-9
EDGE = 100e-12
CLOCK_TO_Q = 150e-12


def clock_edge(index):
    return 1e-9 + index * PERIOD


def ramp(steps, stop):
    """A waveform from (instant, level) steps, each taken in a linear edge centred on its instant."""
    corners_time, corners_level = [0.0], [steps[0][1]]
    for instant, level in steps[1:]:
        corners_time += [instant - EDGE / 2, instant + EDGE / 2]
        corners_level += [corners_level[-1], level]
    corners_time.append(stop)
    corners_level.append(corners_level[-1])
    return lambda time: np.interp(time, corners_time, corners_level)


def bench(offsets, flip, output_levels=None):
    """Clock, tap and an ideal FDC output for tap edges two clocks apart, rising first.

    An edge is caught by its own clock when its offset leads the flip point, else by the next one, and
    the output is high for the clock after the catch at the level given for that edge.
    """
    clocks = len(offsets) * 2 + 5
    stop = clock_edge(clocks)
    time = np.arange(0, stop, 1e-12)
    clock_steps = [(0.0, 0.0)]
    for index in range(clocks):
        clock_steps += [(clock_edge(index), VDD), (clock_edge(index) + PERIOD / 2, 0.0)]
    tap_steps = [(0.0, 0.0)]
    output_steps = [(0.0, 0.0)]
    for number, offset in enumerate(offsets):
        own = 2 + 2 * number
        tap_steps.append((clock_edge(own) + offset, VDD if number % 2 == 0 else 0.0))
        caught = own if offset < flip else own + 1
        level = VDD if output_levels is None else output_levels[number]
        output_steps += [(clock_edge(caught) + CLOCK_TO_Q, level), (clock_edge(caught + 1) + CLOCK_TO_Q, 0.0)]
    return time, ramp(clock_steps, stop)(time), ramp(tap_steps, stop)(time), ramp(output_steps, stop)(time)


OFFSETS = [-10e-12, -30e-12, 0.0, -20e-12, 10e-12, -10e-12, 20e-12, 0.0]


def test_edges_and_flip_known_answer():
    edges = aperture.tap_edges(*bench(OFFSETS, flip=5e-12), VDD)
    rising = [edge for edge in edges if edge.rising]
    falling = [edge for edge in edges if not edge.rising]
    assert np.allclose([edge.offset for edge in rising], [-10e-12, 0.0, 10e-12, 20e-12], atol=1e-14)
    assert np.allclose([edge.offset for edge in falling], [-30e-12, -20e-12, -10e-12, 0.0], atol=1e-14)
    assert [edge.late for edge in rising] == [False, False, True, True]
    assert [edge.late for edge in falling] == [False, False, False, False]
    assert all(edge.count == 1 and edge.clean for edge in edges)
    assert aperture.missed(edges) == []
    assert aperture.flip_point(edges, True) == pytest.approx(5e-12, abs=1e-14)


def test_flip_point_needs_both_sides():
    edges = aperture.tap_edges(*bench(OFFSETS, flip=5e-12), VDD)
    with pytest.raises(MeasureError, match="falling tap edges change their catching clock 0 times"):
        aperture.flip_point(edges, False)


def test_flip_point_refuses_a_second_aperture():
    edges = aperture.tap_edges(*bench(OFFSETS, flip=5e-12), VDD)
    twice = edges[:3] + [edges[3]._replace(late=False)] + edges[4:]
    with pytest.raises(MeasureError, match="rising tap edges change their catching clock 2 times"):
        aperture.flip_point(twice, True)


def test_lost_edge_is_a_miss():
    levels = [VDD] * len(OFFSETS)
    levels[4] = 0.0
    edges = aperture.tap_edges(*bench(OFFSETS, flip=5e-12, output_levels=levels), VDD)
    lost = aperture.missed(edges)
    assert len(lost) == 1
    assert lost[0].rising and lost[0].count == 0
    assert lost[0].offset == pytest.approx(10e-12, abs=1e-14)


def test_middle_level_is_a_miss():
    levels = [VDD] * len(OFFSETS)
    levels[3] = 0.6 * VDD
    edges = aperture.tap_edges(*bench(OFFSETS, flip=5e-12, output_levels=levels), VDD)
    odd = aperture.missed(edges)
    assert len(odd) == 1
    assert not odd[0].rising and odd[0].count == 1 and not odd[0].clean


def write_record(path, time, clock, tap, output):
    rows = "\n".join(f"{t:.12e} {c:.6e} {d:.6e} {q:.6e}" for t, c, d, q in zip(time, clock, tap, output))
    path.write_text("time v(clk_int) v(tap) v(fdc0)\n" + rows + "\n")


def test_pass_holds_every_swept_edge(tmp_path):
    path = tmp_path / "fdc_aperture_fine"
    waves = bench(OFFSETS, flip=5e-12)
    write_record(path, *(wave[::20] for wave in waves))
    assert len(aperture.judge_pass(path, 4, VDD)) == 8
    cut = len(waves[0]) * 3 // 4
    write_record(path, *(wave[:cut:20] for wave in waves))
    with pytest.raises(MeasureError, match="3 rising tap edges judged, 4 swept"):
        aperture.judge_pass(path, 4, VDD)


@pytest.mark.parametrize("name", ["garbled.data", "absent.data"])
def test_bad_record_fails(name):
    with pytest.raises(RecordError, match=name):
        aperture.judge_pass(CASES / name, 4, VDD)


def test_record_without_output_fails(tmp_path):
    path = tmp_path / "fdc_aperture_coarse"
    path.write_text("time v(clk_int) v(tap)\n0 0 0\n1e-9 1.8 0\n2e-9 0 1.8\n")
    with pytest.raises(RecordError, match="fdc0"):
        aperture.judge_pass(path, 4, VDD)
