"""Tests of the deserialiser bench's measurement code."""

from pathlib import Path

import numpy as np
import pytest

import deser
from mazlib import MeasurementError, waves

CASES = Path(__file__).resolve().parent / "cases"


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


def test_clock_wave_runs_from_zero_by_default():
    points = deser.clock_wave(1.2, 1.25e-9, 2)
    assert points[0] == (0.0, 0.0)
    expected = [(1.25e-9, 0.0), (1.25e-9 + deser.EDGE, 1.2), (1.5e-9, 1.2), (1.5e-9 + deser.EDGE, 0.0)]
    assert np.allclose(points[1:5], expected, rtol=0, atol=1e-15)
    assert len(points) == 9


def test_clock_wave_holds_its_level_until_start():
    high = deser.clock_wave(1.2, 1.25e-9, 4, start=2.0e-9, held=1)
    assert high[0] == (0.0, 1.2)
    expected = [(2.0e-9, 1.2), (2.0e-9 + deser.EDGE, 0.0), (2.25e-9, 0.0), (2.25e-9 + deser.EDGE, 1.2)]
    assert np.allclose(high[1:5], expected, rtol=0, atol=1e-15)
    low = deser.clock_wave(1.2, 1.25e-9, 4, start=2.0e-9, held=0)
    assert low[0] == (0.0, 0.0)
    assert np.allclose(low[1:3], [(2.25e-9, 0.0), (2.25e-9 + deser.EDGE, 1.2)], rtol=0, atol=1e-15)
    with pytest.raises(MeasurementError):
        deser.clock_wave(1.2, 1.25e-9, 4, start=2.0e-9, held=2)


def test_held_state_of_the_bad_ring():
    # 10100000 with d0 held low by rst
    low = deser.held_state("10100000", 0, 1)
    assert [low[f"xdiv.q{j}"] for j in range(8)] == [1, 0, 1, 0, 0, 0, 0, 0]
    assert low["xdiv.xj0.qb"] == 0 and low["xdiv.xj0.n1"] == 1 and low["xdiv.xj0.n2"] == 1
    assert low["xdiv.xj1.n1"] == 0 and low["xdiv.xj1.n2"] == 1
    assert low["xdiv.ck"] == 0 and low["xdiv.ckb"] == 1 and low["clk"] == 0
    assert low["word_clk"] == 1 and low["load"] == 1 and low["xdiv.lr"] == 1

    # With the clock high, n2 holds the stage's bit and n1 is low behind a high d
    high = deser.held_state("10100000", 1, 0)
    assert high["xdiv.xj0.n2"] == 1 and high["xdiv.xj1.n2"] == 0
    assert high["xdiv.xj1.n1"] == 0 and high["xdiv.xj3.n1"] == 0 and high["xdiv.xj4.n1"] == 1
    assert high["xdiv.ck"] == 1 and high["xdiv.ckb"] == 0
    assert high["load"] == 0 and high["xdiv.xr0.n2"] == 1


def test_held_state_rejects_garbled_pattern():
    for pattern in ("1010000", "101000000", "10a00000", ""):
        with pytest.raises(MeasurementError):
            deser.held_state(pattern, 0, 1)
    with pytest.raises(MeasurementError):
        deser.held_state("10100000", 2, 1)


def johnson_run(start, clocks):
    states = [np.asarray(start, dtype=np.uint8)]
    for _ in range(clocks):
        states.append(deser.johnson_next(states[-1]))
    return np.array(states)


def test_johnson_ring_has_sixteen_states():
    states = johnson_run(np.zeros(8), 16)
    assert np.array_equal(states[1], [1, 0, 0, 0, 0, 0, 0, 0])
    assert np.array_equal(states[8], np.ones(8))
    assert np.array_equal(states[16], np.zeros(8))
    assert len({tuple(s) for s in states}) == 16
    assert all(deser.is_johnson(s) for s in states)
    assert not deser.is_johnson([1, 0, 1, 0, 0, 0, 0, 0])


def test_ring_errors_of_clean_and_bad_rings():
    assert deser.ring_errors(johnson_run(np.zeros(8), 40)) == 0

    # A ring stuck in the class of 10100000 is wrong at every sample
    bad = johnson_run([1, 0, 1, 0, 0, 0, 0, 0], 40)
    assert not any(deser.is_johnson(s) for s in bad)
    assert deser.ring_errors(bad) == 41

    # A valid ring not cleared at release is one error
    assert deser.ring_errors(johnson_run([1, 1, 0, 0, 0, 0, 0, 0], 20)) == 1

    # A missed clock is one error, wherever it falls
    clean = johnson_run(np.zeros(8), 30)
    assert deser.ring_errors(np.delete(clean, 5, axis=0)) == 1
    assert deser.ring_errors(np.delete(clean, 25, axis=0)) == 1


def test_ring_errors_rejects_garbled_states():
    with pytest.raises(MeasurementError):
        deser.ring_errors(np.zeros((4, 7)))
    with pytest.raises(MeasurementError):
        deser.ring_errors(np.full((4, 8), 2))
    with pytest.raises(MeasurementError):
        deser.ring_errors(np.zeros((0, 8)))


def test_ring_sample_times_take_the_fall_after_each_rise():
    rises = [1e-9, 3e-9, 3.5e-9, 4e-9]
    falls = [0.5e-9, 2.75e-9, 3.25e-9, 3.75e-9]
    times = deser.ring_sample_times(2e-9, rises, falls)
    assert np.allclose(times, [2e-9, 3.25e-9, 3.75e-9])
    with pytest.raises(MeasurementError):
        deser.ring_sample_times(2e-9, [3e-9, 2.5e-9], falls)
    with pytest.raises(MeasurementError):
        deser.ring_sample_times(2e-9, rises, [np.nan, 3e-9])


def test_word_clock_period_errors():
    period = 8e-9
    edges = 10e-9 + period * np.arange(10)
    assert deser.word_clock_period_errors(edges, period, 125e-12, 4e-9, 90e-9) == 0

    # An extra edge splits one interval in two, a missing edge makes one long interval
    extra = np.sort(np.append(edges, 30.5e-9))
    assert deser.word_clock_period_errors(extra, period, 125e-12, 4e-9, 90e-9) == 2
    assert deser.word_clock_period_errors(np.delete(edges, 4), period, 125e-12, 4e-9, 90e-9) == 1

    # A gap counts the same at the start and at the end
    assert deser.word_clock_period_errors(edges[2:], period, 125e-12, 4e-9, 90e-9) == 1
    assert deser.word_clock_period_errors(edges[:-2], period, 125e-12, 4e-9, 90e-9) == 1

    # No edge at all is an error, and edges out of the span are not counted
    assert deser.word_clock_period_errors([], period, 125e-12, 4e-9, 90e-9) == 1
    assert deser.word_clock_period_errors(np.append(edges, 200e-9), period, 125e-12, 4e-9, 90e-9) == 0


def test_word_clock_period_errors_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        deser.word_clock_period_errors([10e-9, 9e-9], 8e-9, 125e-12, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        deser.word_clock_period_errors([10e-9, np.nan], 8e-9, 125e-12, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        deser.word_clock_period_errors([10e-9], 8e-9, 5e-9, 0.0, 20e-9)


def test_ring_figures_of_a_stuck_ring():
    # Old word divider at typical, started in 10100000 with the clock held low,
    # rst falling through 0.6 V at 6.24 ns and the clock started at 7 ns
    data = waves.read_wrdata(CASES / "ring_stuck.txt")
    figures, states = deser.ring_figures(data, 1.2, 7e-9, 17e-9)
    assert np.array_equal(states, johnson_run([1, 0, 1, 0, 0, 0, 0, 0], states.shape[0] - 1))
    assert figures == {"ring_errors": 20, "ring_states": 20, "word_clk_period_errors": 3, "word_clk_edges": 4}


def test_ring_figures_fail_without_a_release():
    # The same run with rst never released
    data = waves.read_wrdata(CASES / "ring_stuck_garbled.txt")
    with pytest.raises(MeasurementError):
        deser.ring_figures(data, 1.2, 7e-9, 17e-9)
