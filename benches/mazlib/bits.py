"""Bit sampling and comparison."""

import numpy as np

from . import MeasurementError, check_trace


def as_bits(bits, name="bits"):
    """Return bits as a one-dimensional uint8 array after checking it holds only 0 and 1."""
    array = np.asarray(bits)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def sample(t, v, t_first, ui, n, threshold=0.0):
    """Decide n bits from waveform v at t_first + i*ui, i = 0 .. n-1.

    v is read by linear interpolation and a bit is 1 where v > threshold, so
    pass a differential voltage with threshold 0 or a single-ended one with its
    own threshold. Raises if any sample time lies outside t.
    """
    t, v = check_trace(t, v)
    if not ui > 0:
        raise MeasurementError(f"ui must be positive, got {ui}")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasurementError(f"bit count must be a positive integer, got {n!r}")
    if not np.isfinite(threshold):
        raise MeasurementError("threshold is not finite")

    times = t_first + ui * np.arange(n)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError(
            f"sample times {times[0]:.6g} .. {times[-1]:.6g} lie outside the waveform {t[0]:.6g} .. {t[-1]:.6g}")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def compare(sent, received, max_latency, min_bits=8):
    """Find the latency that best aligns received with sent and count its errors.

    received[i] is compared with sent[i - L] for every i where both exist, for
    each latency L in 0 .. max_latency. Returns (errors, bits, latency) at the
    latency with the fewest errors. When two latencies give the same number of
    errors the smaller one is reported.

    Raises if either input is empty or not 0/1, or if the overlap at any
    searched latency is shorter than min_bits, because a short overlap can
    match by chance and would hide a wrong alignment.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if isinstance(max_latency, bool) or not isinstance(max_latency, (int, np.integer)) or max_latency < 0:
        raise MeasurementError(f"max_latency must be a non-negative integer, got {max_latency!r}")

    # Check the shortest overlap, which is at the largest latency
    shortest = min(received.size - max_latency, sent.size)
    if shortest < min_bits:
        raise MeasurementError(
            f"overlap at latency {max_latency} is {max(shortest, 0)} bits, need {min_bits} "
            f"(sent {sent.size}, received {received.size})")

    # Count errors at each latency
    best = None
    for latency in range(max_latency + 1):
        bits = min(received.size - latency, sent.size)
        errors = int(np.count_nonzero(received[latency:latency + bits] != sent[:bits]))
        if best is None or errors < best[0]:
            best = (errors, bits, latency)
    return best


def interleave(lanes):
    """Rebuild the serial stream from eight lanes, serial bit 8j + k being lanes[k][j]."""
    if len(lanes) != 8:
        raise MeasurementError(f"expected 8 lanes, got {len(lanes)}")
    arrays = [as_bits(lane, f"lane {k}") for k, lane in enumerate(lanes)]
    lengths = {array.size for array in arrays}
    if len(lengths) != 1:
        raise MeasurementError(f"lanes differ in length: {[array.size for array in arrays]}")
    return np.stack(arrays, axis=1).reshape(-1)


def lane_compare(sent_serial, lanes, max_word_latency, min_bits=8):
    """Compare eight lanes with the serial stream sent, at one latency common to all lanes.

    The lanes are interleaved back into the serial stream (word bit 8j + k is
    lanes[k][j]) and compared by compare() over latencies of 0 .. 8 *
    max_word_latency + 7 serial bits. A lane swap, or a lane delayed against
    the others, therefore shows as errors. Returns (errors, bits, latency)
    with the latency in serial bits.
    """
    if isinstance(max_word_latency, bool) or not isinstance(max_word_latency, (int, np.integer)) \
            or max_word_latency < 0:
        raise MeasurementError(f"max_word_latency must be a non-negative integer, got {max_word_latency!r}")
    serial = interleave(lanes)
    return compare(sent_serial, serial, 8 * max_word_latency + 7, min_bits)
