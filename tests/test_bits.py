import numpy as np
import pytest

from kaipra.bits import compare, interleave, logic_levels, rising_edges
from kaipra.prbs import prbs7


def test_rising_edges_interpolate_and_skip_falling():
    times = [0, 1, 2, 3, 4]
    volts = [0, 1.8, 1.8, 0, 1.8]
    assert rising_edges(times, volts, 0.9) == pytest.approx([0.5, 3.5])


def test_logic_levels_and_unknown_middle():
    times = [0, 1e-9, 2e-9]
    volts = [0.0, 1.8, 0.9]
    assert logic_levels(times, volts, [0, 1e-9, 2e-9], 1.8) == [0, 1, None]


def test_logic_levels_outside_waveform_fails():
    with pytest.raises(ValueError):
        logic_levels([0, 1], [0, 1.8], [2], 1.8)


@pytest.mark.parametrize("times, volts", [([0, 1], [0]), ([0, 0], [0, 1]), ([0, 1], [0, float("nan")]), ([], [])])
def test_garbled_waveform_fails(times, volts):
    with pytest.raises(ValueError):
        rising_edges(times, volts, 0.9)


def test_interleave_even_first():
    even = [(1, 2, 3, 4), (9, 10, 11, 12)]
    odd = [(5, 6, 7, 8), (13, 14, 15, 16)]
    assert interleave(even, odd) == [1, 5, 2, 6, 3, 7, 4, 8, 9, 13, 10, 14, 11, 15, 12, 16]


def test_interleave_rejects_unequal_banks():
    with pytest.raises(ValueError):
        interleave([(0, 0, 0, 0)], [])
    with pytest.raises(ValueError):
        interleave([(0, 0, 0)], [(0, 0, 0)])


def _lane(latency, length=160):
    sent = [1, 0] * 8 + prbs7(150)
    received = [0] * latency + sent[:length - latency]
    return sent, received


def test_compare_finds_latency_and_no_errors():
    sent, received = _lane(latency=5)
    result = compare(received, sent, first=16, minimum_bits=127)
    assert (result.offset, result.errors) == (-5, 0)
    assert result.bits >= 127


def test_compare_counts_each_error_once():
    sent, received = _lane(latency=3)
    for index in (40, 41, 100):
        received[index] ^= 1
    received[60] = None
    result = compare(received, sent, first=16, minimum_bits=127)
    assert (result.errors, result.unknown) == (4, 1)


def test_bank_one_word_late_is_caught():
    # the odd bank arriving one retime cycle late must not pass as a clean stream
    sent = prbs7(8 * 24)
    words = [sent[8 * n:8 * n + 8] for n in range(24)]
    even = [word[0::2] for word in words]
    odd = [(0, 0, 0, 0)] + [word[1::2] for word in words[:-1]]
    result = compare(interleave(even, odd), sent, first=0, minimum_bits=127)
    assert result.errors > 20


def test_compare_needs_enough_bits():
    sent, received = _lane(latency=0, length=100)
    with pytest.raises(ValueError):
        compare(received, sent, first=16, minimum_bits=127)


@pytest.mark.parametrize("received, sent", [([], [1, 0]), ([1, 2], [1, 0]), ([1, 0], [1, None])])
def test_compare_rejects_garbled_bits(received, sent):
    with pytest.raises(ValueError):
        compare(received, sent, first=0, minimum_bits=1)


def test_compare_ambiguous_alignment_fails():
    sent = [1, 0] * 100
    with pytest.raises(ValueError):
        compare(sent[:150], sent, first=0, minimum_bits=127)


def test_inverted_data_is_all_errors():
    sent, received = _lane(latency=2)
    flipped = [1 - bit for bit in received]
    result = compare(flipped, sent, first=16, minimum_bits=127)
    assert result.errors > 40
