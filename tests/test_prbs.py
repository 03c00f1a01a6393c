"""PRBS sequence tests."""

import numpy as np
import pytest

from buckle.prbs import is_prbs7_period, prbs7, prbs7_period, prbs31


def serial_bits(n, state, width, tap):
    """Bit-by-bit Fibonacci LFSR, shifting out its MSB, as an independent reference."""
    bits = []
    for _ in range(n):
        out = (state >> (width - 1)) & 1
        new = out ^ ((state >> (tap - 1)) & 1)
        bits.append(out)
        state = ((state << 1) | new) & ((1 << width) - 1)
    return np.array(bits, dtype=np.uint8)


def test_prbs7_first_bits():
    bits = prbs7(28)
    assert bits.dtype == np.uint8
    assert "".join(map(str, bits)) == "1111111000000100000110000101"


def test_prbs7_matches_serial_register():
    for state in (0x7F, 0x01, 0x55):
        assert np.array_equal(prbs7(300, state), serial_bits(300, state, 7, 6))


def test_prbs7_period_is_127():
    bits = prbs7(127 * 4)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[381:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))
    assert prbs7_period().sum() == 64


def test_prbs7_never_reaches_zero_state():
    bits = prbs7(127 + 7)
    runs = np.convolve(bits, np.ones(7, dtype=int), mode="valid")
    assert runs.min() > 0
    zeros = np.convolve(1 - bits, np.ones(7, dtype=int), mode="valid")
    assert zeros.max() == 6


def test_prbs31_first_bits_and_register():
    bits = prbs31(100)
    assert bits[:31].all()
    assert not bits[31:59].any()
    assert bits[59] == 1
    assert np.array_equal(prbs31(2000, 0x12345678), serial_bits(2000, 0x12345678, 31, 28))


def test_prbs31_never_reaches_zero_state():
    bits = prbs31(200_000, 0x1)
    zeros = np.convolve(1 - bits, np.ones(31, dtype=int), mode="valid")
    assert zeros.max() == 30


def test_rotation_is_a_period():
    period = prbs7_period()
    for shift in (0, 1, 63, 126):
        assert is_prbs7_period(np.roll(period, shift))
    assert is_prbs7_period(prbs7(127, 0x2A))


def test_damaged_period_fails():
    period = prbs7_period()
    for index in (0, 50, 126):
        flipped = period.copy()
        flipped[index] ^= 1
        assert not is_prbs7_period(flipped)
    assert not is_prbs7_period(np.delete(period, 40))
    assert not is_prbs7_period(np.append(period, 1))
    assert not is_prbs7_period(1 - period)
    assert not is_prbs7_period(period[::-1])
    assert not is_prbs7_period(np.zeros(127, dtype=np.uint8))


def test_garbled_input_raises():
    period = prbs7_period()
    with pytest.raises(ValueError):
        is_prbs7_period(np.where(period == 1, 2, 0))
    with pytest.raises(ValueError):
        is_prbs7_period(np.full(127, np.nan))
    with pytest.raises(ValueError):
        is_prbs7_period(period.reshape(1, 127))
    for state in (0, 0x80, -1, 1.5, True):
        with pytest.raises(ValueError):
            prbs7(10, state)
    with pytest.raises(ValueError):
        prbs31(10, 0)
    with pytest.raises(ValueError):
        prbs7(-1)
