import numpy as np
import pytest

from apulse.prbs import PERIOD, prbs7


def register_bits(count):
    """The usual seven-bit shift register with taps 7 and 6, seeded with ones, output from its feedback."""
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def test_opening_bits():
    assert "".join(map(str, prbs7(16))) == "0000001000001100"


def test_matches_shift_register():
    assert np.array_equal(prbs7(300), register_bits(300))


def test_recurrence_of_the_polynomial():
    bits = prbs7(400)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_period_and_balance():
    bits = prbs7(2 * PERIOD)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:])
    assert bits[:PERIOD].sum() == 64


def test_every_window_of_seven_is_distinct():
    bits = prbs7(PERIOD + 6)
    windows = {tuple(bits[index:index + 7]) for index in range(PERIOD)}
    assert len(windows) == PERIOD


@pytest.mark.parametrize("shift", [1, 42, 85, 126])
def test_shift_starts_later(shift):
    assert np.array_equal(prbs7(50, shift), prbs7(shift + 50)[shift:])


def test_neighbours_differ_from_victim():
    victim, first, second = prbs7(PERIOD), prbs7(PERIOD, 42), prbs7(PERIOD, 85)
    assert not np.array_equal(victim, first)
    assert not np.array_equal(first, second)
    assert np.array_equal(prbs7(10, PERIOD + 42), prbs7(10, 42))


@pytest.mark.parametrize("count, shift", [(-1, 0), (2.5, 0), (10, 0.5)])
def test_bad_arguments(count, shift):
    with pytest.raises(ValueError):
        prbs7(count, shift)
