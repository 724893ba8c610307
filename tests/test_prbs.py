"""PRBS generator tests."""

import numpy as np
import pytest

from mazlib import MeasurementError
from mazlib.prbs import prbs7, prbs31


def reference_lfsr(n, seed, length, tap):
    # Step a plain Fibonacci register one bit at a time
    state = seed
    out = []
    for _ in range(n):
        new = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << length) - 1)
        out.append(new)
    return np.array(out, dtype=np.uint8)


def test_prbs7_first_bits_from_all_ones():
    bits = prbs7(21)
    assert bits.dtype == np.uint8
    assert "".join(map(str, bits)) == "000000100000110000101"


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64

    # Check no shorter period
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_recurrence_and_register():
    for seed in (0x7F, 0x01, 0x40, 0x55):
        bits = prbs7(300, seed)
        assert np.array_equal(bits, reference_lfsr(300, seed, 7, 6))
        assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_prbs7_seeds_give_shifted_sequences():
    base = prbs7(127)
    shifted = prbs7(127, 0x01)
    assert not np.array_equal(base, shifted)
    assert any(np.array_equal(np.roll(base, k), shifted) for k in range(127))


def test_prbs31_first_bits_and_register():
    bits = prbs31(40)
    assert "".join(map(str, bits)) == "0" * 28 + "111" + "0" * 9
    for seed in (0x7FFFFFFF, 0x1, 0x12345678):
        bits = prbs31(2000, seed)
        assert np.array_equal(bits, reference_lfsr(2000, seed, 31, 28))
        assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])


def test_prbs31_balance():
    bits = prbs31(200000, 0x1234567)
    assert abs(bits.mean() - 0.5) < 0.005


@pytest.mark.parametrize("function, seed", [(prbs7, 0), (prbs31, 0), (prbs7, 0x80), (prbs31, 1 << 31), (prbs7, -1)])
def test_bad_seed_raises(function, seed):
    with pytest.raises(MeasurementError):
        function(10, seed)


@pytest.mark.parametrize("count", [0, -5, 2.5])
def test_bad_count_raises(count):
    with pytest.raises(MeasurementError):
        prbs7(count)
