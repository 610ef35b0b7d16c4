import pytest

from kaipra.prbs import PERIOD, is_prbs7, prbs7


def test_period_and_balance():
    bits = prbs7(2 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:]
    assert sum(bits[:PERIOD]) == 64
    assert all(bits[shift:shift + PERIOD] != bits[:PERIOD] for shift in range(1, PERIOD))


def test_recurrence_uses_taps_seven_and_six():
    bits = prbs7(40, seed=0x01)
    assert is_prbs7(bits)
    # the first bits from seed 0000001: x^7 + x^6 gives state bits 6 and 5
    assert bits[:8] == [0, 0, 0, 0, 0, 1, 1, 0]


def test_wrong_tap_is_not_prbs7():
    state, bits = 0x7F, []
    for _ in range(60):
        new = ((state >> 6) ^ (state >> 4)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    assert not is_prbs7(bits)


def test_flipped_bit_breaks_the_check():
    bits = prbs7(50)
    bits[30] ^= 1
    assert not is_prbs7(bits)


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


def test_too_short_to_check():
    with pytest.raises(ValueError):
        is_prbs7([1, 0, 1])
