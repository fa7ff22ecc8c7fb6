import numpy as np
import pytest

from ringadc.counting import MeasureError
from ringadc.response import bandwidth_figures, corner_frequency

SWEEP = np.logspace(4, 10, 6 * 40 + 1)
# a drop of exactly 3 dB, a little short of a pole's 3.01 dB
DROP = 10 ** 0.3


def one_pole(corner, gain=2e-4):
    return gain / np.abs(1 + 1j * SWEEP / corner)


def two_poles(first, second, gain=2e-4):
    return gain / np.abs((1 + 1j * SWEEP / first) * (1 + 1j * SWEEP / second))


@pytest.mark.parametrize("corner", [3.3e6, 27e6])
def test_one_pole_known_answer(corner):
    assert corner_frequency(SWEEP, one_pole(corner)) == pytest.approx(corner * np.sqrt(DROP - 1), rel=2e-3)


def test_two_poles_known_answer():
    # 3 dB down where (1 + x/p1^2)(1 + x/p2^2) = 10^0.3, with x = f^2
    first, second = 10e6, 40e6
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    expected = np.sqrt((-b + np.sqrt(b * b + 4 * a * (DROP - 1))) / (2 * a))
    assert corner_frequency(SWEEP, two_poles(first, second)) == pytest.approx(expected, rel=2e-3)
    assert corner_frequency(SWEEP, two_poles(20e6, 20e6)) == pytest.approx(20e6 * np.sqrt(np.sqrt(DROP) - 1), rel=2e-3)


def test_drop_is_relative_to_low_frequency():
    expected = 5e6 * np.sqrt(DROP - 1)
    assert corner_frequency(SWEEP, one_pole(5e6, gain=1e-9)) == pytest.approx(expected, rel=2e-3)
    assert corner_frequency(SWEEP, one_pole(5e6, gain=1e3)) == pytest.approx(expected, rel=2e-3)


def test_response_that_never_drops_fails():
    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(SWEEP, one_pole(1e12))
    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(SWEEP, 1e-4 * (1 + 0.4 * (SWEEP > 1e8)))


def test_sweep_starting_above_the_flat_band_fails():
    with pytest.raises(MeasureError, match="not flat"):
        corner_frequency(SWEEP, one_pole(2e4))


@pytest.mark.parametrize("frequency, magnitude, words", [
    (SWEEP[:2], one_pole(5e6)[:2], "too short"),
    (SWEEP, one_pole(5e6)[:-1], "one magnitude for each frequency"),
    (SWEEP[::-1], one_pole(5e6), "positive and rise"),
    (np.r_[SWEEP[:5], SWEEP[4], SWEEP[6:]], one_pole(5e6), "positive and rise"),
    (SWEEP, np.r_[one_pole(5e6)[:9], np.nan, one_pole(5e6)[10:]], "not finite"),
    (SWEEP, -one_pole(5e6), "positive"),
    (SWEEP, np.zeros_like(SWEEP), "positive"),
])
def test_garbled_response_fails(frequency, magnitude, words):
    with pytest.raises(MeasureError, match=words):
        corner_frequency(frequency, magnitude)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_corner_picked_in_both_orders(order):
    corners = [8e6, 30e6][::order]
    figures = bandwidth_figures({"bw_a_0p6_mhz": (SWEEP, one_pole(corners[0])), "bw_b_0p6_mhz": (SWEEP, one_pole(corners[1]))})
    scale = np.sqrt(DROP - 1) / 1e6
    assert figures["bw_a_0p6_mhz"] == pytest.approx(corners[0] * scale, rel=2e-3)
    assert figures["bw_b_0p6_mhz"] == pytest.approx(corners[1] * scale, rel=2e-3)
    assert figures["bw_min_mhz"] == pytest.approx(8e6 * scale, rel=2e-3)


def test_no_response_fails():
    with pytest.raises(MeasureError):
        bandwidth_figures({})
