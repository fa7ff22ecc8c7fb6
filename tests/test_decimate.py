import numpy as np
import pytest

from ringadc.decimate import RATIO, ReplayError, replay, sinc2


def bits_for(counts, generator):
    """Five FDC reads per clock, of taps of which the given count change from one read to the next."""
    rows = np.zeros((len(counts), 5), int)
    for index, count in enumerate(counts):
        rows[index, generator.choice(5, size=count, replace=False)] = 1
    return np.bitwise_xor.accumulate(rows, axis=0)


def test_reads_are_taps_not_edges(tmp_path):
    # taps that never change give no count, however many of them read 1
    words = replay(np.ones((300, 5), int), np.zeros((300, 5), int), tmp_path)
    assert np.all(words[4:] == 0)


def test_constant_difference_gives_625_per_count(tmp_path):
    generator = np.random.default_rng(3)
    clocks = 400
    bits_a = bits_for([4] * clocks, generator)
    bits_b = bits_for([1] * clocks, generator)
    words = replay(bits_a, bits_b, tmp_path)
    assert words.size >= 14
    assert np.all(words[4:] == 3 * RATIO ** 2)


def test_sign_follows_ring_a_minus_ring_b(tmp_path):
    generator = np.random.default_rng(4)
    words = replay(bits_for([0] * 300, generator), bits_for([5] * 300, generator), tmp_path)
    assert np.all(words[4:] == -5 * RATIO ** 2)


def test_random_bits_match_reference_filter(tmp_path):
    generator = np.random.default_rng(5)
    clocks = 1000
    counts_a = generator.integers(0, 6, clocks)
    counts_b = generator.integers(0, 6, clocks)
    words = replay(bits_for(counts_a, generator), bits_for(counts_b, generator), tmp_path)
    difference = counts_a - counts_b
    # the RTL's latency and strobe phase fix one alignment; exactly one shift must match every settled word
    matches = []
    for shift in range(0, 3 * RATIO):
        reference = sinc2(np.concatenate([np.zeros(shift), difference]))
        count = min(len(reference), len(words)) - 4
        if count > 30 and np.array_equal(words[4:4 + count], reference[4:4 + count]):
            matches.append(shift)
    assert len(matches) == 1


def test_mismatched_shapes_fail(tmp_path):
    with pytest.raises(ReplayError):
        replay(np.zeros((10, 5)), np.zeros((11, 5)), tmp_path)


def test_bits_other_than_zero_or_one_fail(tmp_path):
    with pytest.raises(ReplayError):
        replay(np.full((10, 5), 2), np.zeros((10, 5)), tmp_path)


def test_reference_filter_gain():
    assert np.all(sinc2(np.ones(200))[2:] == RATIO ** 2)
