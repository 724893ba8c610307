"""Bit sampling and comparison tests."""

import numpy as np
import pytest

from mazlib import MeasurementError
from mazlib.bits import compare, interleave, lane_compare, sample
from mazlib.prbs import prbs7, prbs31

UI = 62.5e-12


def nrz(bits, ui=UI, rise=0.2 * UI, high=0.15, low=-0.15):
    # Build NRZ with linear edges centred on the bit boundaries
    levels = np.where(np.asarray(bits) > 0, high, low)
    t = [0.0]
    v = [levels[0]]
    for k in range(1, len(levels)):
        t += [k * ui - rise / 2, k * ui + rise / 2]
        v += [levels[k - 1], levels[k]]
    t.append(len(levels) * ui)
    v.append(levels[-1])
    return np.array(t), np.array(v)


def test_sample_reads_bit_centres():
    bits = prbs7(100)
    t, v = nrz(bits)
    assert np.array_equal(sample(t, v, 0.5 * UI, UI, 100), bits)
    assert np.array_equal(sample(t, -v, 0.5 * UI, UI, 100), 1 - bits)

    # Check a late start reads the next bits
    assert np.array_equal(sample(t, v, 3.5 * UI, UI, 90), bits[3:93])


def test_sample_single_ended_threshold():
    bits = prbs7(60, 0x21)
    t, v = nrz(bits, high=1.0, low=0.6)
    assert np.array_equal(sample(t, v, 0.5 * UI, UI, 60, threshold=0.8), bits)
    assert np.all(sample(t, v, 0.5 * UI, UI, 60) == 1)


def test_sample_edge_position():
    # Sample just before and just after a rising edge at 1 UI with 0.2 UI rise
    t, v = nrz([0, 1, 1, 0])
    assert sample(t, v, 0.95 * UI, UI, 1)[0] == 0
    assert sample(t, v, 1.05 * UI, UI, 1)[0] == 1


@pytest.mark.parametrize("t_first, count", [(-0.1 * UI, 10), (0.5 * UI, 101), (0.5 * UI, 0)])
def test_sample_outside_or_empty_raises(t_first, count):
    t, v = nrz(prbs7(100))
    with pytest.raises(MeasurementError):
        sample(t, v, t_first, UI, count)


def test_sample_bad_waveform_raises():
    t, v = nrz(prbs7(20))
    with pytest.raises(MeasurementError, match="NaN"):
        sample(t, np.where(t > 3 * UI, np.nan, v), 0.5 * UI, UI, 10)
    with pytest.raises(MeasurementError, match="increasing"):
        sample(t[::-1], v[::-1], 0.5 * UI, UI, 10)


def test_compare_finds_latency_and_errors():
    sent = prbs7(400)
    for latency in (0, 5, 40):
        received = np.concatenate((np.ones(latency, np.uint8), sent))[:300]
        received[[100, 150, 299]] ^= 1
        assert compare(sent, received, 40) == (3, 300 - latency, latency)


def test_compare_best_latency_in_both_orders():
    # Latency 3 beats latency 11 in one record and loses to it in the other
    sent = prbs31(600, 0x1357)
    early = np.concatenate((np.zeros(3, np.uint8), sent))[:500]
    late = np.concatenate((np.zeros(11, np.uint8), sent))[:500]
    early[50:60] ^= 1
    late[50:55] ^= 1
    assert compare(sent, early, 20) == (10, 497, 3)
    assert compare(sent, late, 20) == (5, 489, 11)


def test_compare_tie_reports_smaller_latency():
    # A period of 4 matches at latencies 1, 5 and 9
    sent = np.tile(np.array([0, 0, 1, 1], np.uint8), 50)
    received = np.concatenate(([0], sent))[:150]
    errors, bits, latency = compare(sent, received, 9)
    assert (errors, latency) == (0, 1)
    assert bits == 149


def test_compare_inverted_counts_every_bit():
    sent = prbs7(200)
    errors, bits, _ = compare(sent, 1 - sent, 0)
    assert errors == bits == 200


@pytest.mark.parametrize("sent, received, max_latency", [
    (np.zeros(0, np.uint8), np.zeros(20, np.uint8), 0),
    (np.zeros(20, np.uint8), np.zeros(0, np.uint8), 0),
    (np.array([0, 1, 2] * 10), np.zeros(30, np.uint8), 0),
    (prbs7(50), prbs7(50), 43),
    (prbs7(5), prbs7(5), 0),
    (prbs7(50), prbs7(50), -1),
])
def test_compare_bad_input_raises(sent, received, max_latency):
    with pytest.raises(MeasurementError):
        compare(sent, received, max_latency)


def split_lanes(serial):
    return [serial[k::8] for k in range(8)]


def test_interleave_order():
    serial = np.arange(32) % 2
    lanes = [np.full(4, 1 if k == 3 else 0) for k in range(8)]
    assert np.flatnonzero(interleave(lanes)).tolist() == [3, 11, 19, 27]
    assert np.array_equal(interleave(split_lanes(serial)), serial)


@pytest.mark.parametrize("latency", [0, 1, 7, 8, 29])
def test_lane_compare_correct_interleave(latency):
    sent = prbs7(600)
    received = np.concatenate((np.zeros(latency, np.uint8), sent))[:480]
    assert lane_compare(sent, split_lanes(received), 4) == (0, 480 - latency, latency)


@pytest.mark.parametrize("first, second", [(0, 1), (2, 6), (7, 3)])
def test_lane_swap_gives_errors(first, second):
    sent = prbs7(600)
    lanes = split_lanes(np.concatenate((np.zeros(13, np.uint8), sent))[:480])
    lanes[first], lanes[second] = lanes[second], lanes[first]
    errors, bits, _ = lane_compare(sent, lanes, 4)
    assert 0.05 * bits < errors < 0.2 * bits


@pytest.mark.parametrize("lane", [0, 5])
def test_lane_delayed_one_word_gives_errors(lane):
    sent = prbs7(600)
    lanes = split_lanes(np.concatenate((np.zeros(13, np.uint8), sent))[:480])
    lanes[lane] = np.concatenate(([lanes[lane][0]], lanes[lane][:-1]))
    errors, bits, _ = lane_compare(sent, lanes, 4)
    assert 0.03 * bits < errors < 0.1 * bits


def test_lane_compare_bad_lanes_raise():
    sent = prbs7(600)
    lanes = split_lanes(sent[:480])
    with pytest.raises(MeasurementError, match="8 lanes"):
        lane_compare(sent, lanes[:7], 4)
    lanes[2] = lanes[2][:-1]
    with pytest.raises(MeasurementError, match="length"):
        lane_compare(sent, lanes, 4)
