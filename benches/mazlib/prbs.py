"""PRBS generators."""

import numpy as np

from . import MeasurementError


def _lfsr(n, seed, length, tap):
    # Check arguments
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasurementError(f"bit count must be a positive integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise MeasurementError(f"seed must be an integer, got {seed!r}")
    if seed == 0:
        raise MeasurementError("seed 0 locks the LFSR at zero")
    if seed < 0 or seed >= 1 << length:
        raise MeasurementError(f"seed 0x{seed:X} does not fit in {length} bits")

    # Load the seed as the last outputs, bit length-1 first
    history = np.array([(int(seed) >> (length - 1 - k)) & 1 for k in range(length)], dtype=np.uint8)
    out = np.empty(length + n, dtype=np.uint8)
    out[:length] = history

    # Run the recurrence a block at a time
    # out[k] = out[k - length] ^ out[k - tap], so a block of tap bits depends only on older bits.
    k = length
    while k < length + n:
        stop = min(k + tap, length + n)
        count = stop - k
        out[k:stop] = out[k - length:k - length + count] ^ out[k - tap:k - tap + count]
        k = stop
    return out[length:].copy()


def prbs7(n, seed=0x7F):
    """Return n bits of PRBS7 (x^7 + x^6 + 1) as a uint8 array.

    Fibonacci LFSR of 7 bits. Each step the new bit is state[6] ^ state[5], it is
    output and shifted in at bit 0, so out[k] = out[k-7] ^ out[k-6]. The seed
    holds the seven previous outputs with the oldest in bit 6. From seed 0x7F the
    sequence starts 0000001 0000011. The period is 127 bits with 64 ones.
    """
    return _lfsr(n, seed, 7, 6)


def prbs31(n, seed=0x7FFFFFFF):
    """Return n bits of PRBS31 (x^31 + x^28 + 1) as a uint8 array.

    Same structure as prbs7 with 31 bits, so out[k] = out[k-31] ^ out[k-28]
    and the seed holds the 31 previous outputs with the oldest in bit 30.
    From seed 0x7FFFFFFF the sequence starts with 28 zeros and then three ones.
    """
    return _lfsr(n, seed, 31, 28)
