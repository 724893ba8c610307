"""Tests of the deserialiser bench's measurement code."""

import numpy as np
import pytest

import deser
from mazlib import MeasurementError


def ramp_clock(period, cycles, vdd=1.2, step=1e-12):
    # Square wave with 20 ps linear edges, rising at period/4 + k*period
    t = np.arange(0, cycles * period, step)
    phase = (t - period / 4) % period
    v = np.clip(phase / 20e-12, 0, 1) * vdd
    v = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / 20e-12, 0, 1) * vdd, v)
    return t, v


def test_rising_edges_finds_each_rise_at_mid_level():
    t, v = ramp_clock(8e-9, 4)
    edges = deser.rising_edges(t, v, 0.6)
    expected = 2e-9 + 10e-12 + 8e-9 * np.arange(4)
    assert edges.size == 4
    assert np.allclose(edges, expected, atol=1e-12)


def test_rising_edges_ignores_falling_edges():
    t, v = ramp_clock(8e-9, 2)
    falls = deser.rising_edges(t, 1.2 - v, 0.6)
    assert np.allclose(falls, 6e-9 + 10e-12 + 8e-9 * np.arange(2), atol=1e-12)


def test_rising_edges_rejects_short_input():
    with pytest.raises(MeasurementError):
        deser.rising_edges([0.0], [0.0], 0.6)


def test_read_words_orders_q0_first():
    # Word 0 is 1 on q0 only, word 1 is 1 on q15 only
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    outputs = [np.zeros(4) for _ in range(16)]
    outputs[0] = np.array([1.2, 1.2, 0.0, 0.0])
    outputs[15] = np.array([0.0, 0.0, 1.2, 1.2])
    bits = deser.read_words(t, outputs, [0.5e-9, 2.5e-9], 0.6)
    expected = np.zeros(32, dtype=np.uint8)
    expected[0] = 1
    expected[31] = 1
    assert np.array_equal(bits, expected)


def test_read_words_rejects_wrong_width_and_outside_edges():
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasurementError):
        deser.read_words(t, [np.zeros(2)] * 15, [0.5e-9], 0.6)
    with pytest.raises(MeasurementError):
        deser.read_words(t, [np.zeros(2)] * 16, [2e-9], 0.6)
    with pytest.raises(MeasurementError):
        deser.read_words(t, [np.zeros(2)] * 16, [], 0.6)


def test_parse_measure_reads_the_last_value_and_fails_when_missing():
    log = "qdut                =  -1.000000e-12 from= 1e-09 to= 2e-09\nqdut = -2.5e-12\n"
    assert deser.parse_measure(log, "qdut") == -2.5e-12
    with pytest.raises(MeasurementError):
        deser.parse_measure("nothing here", "qdut")
    with pytest.raises(MeasurementError):
        deser.parse_measure("qdut = failed\n", "qdut")


def test_data_wave_changes_only_at_bit_boundaries():
    points = deser.data_wave(np.array([0, 1, 1, 0]), 1.2, 1e-9)
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert points[1] == (1e-9 + 500e-12, 0.0)
    assert points[2][1] == 1.2
    assert points[3][0] == pytest.approx(1e-9 + 1500e-12)


def test_driver_keeps_polarity_and_sizes():
    text = deser.driver("dc", "src", "clk", ((3, 6), (10, 20)))
    assert "rdc src dc_0 1k" in text
    assert "xndc1 clk dc_1 gnd gnd sg13_lv_nmos w=10u" in text
    assert "xpdc0 dc_1 dc_0 vdd_b vdd_b sg13_lv_pmos w=6u" in text
    with pytest.raises(MeasurementError):
        deser.driver("dc", "src", "clk", ((3, 6),))
