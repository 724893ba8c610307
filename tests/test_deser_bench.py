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


def every_state():
    return [np.array([(x >> (7 - j)) & 1 for j in range(8)], dtype=np.uint8) for x in range(256)]


def test_every_ring_state_reaches_the_valid_cycle_within_two_words():
    clocks = [deser.recovery_clocks(state) for state in every_state()]
    assert None not in clocks
    assert max(clocks) == 13 <= 2 * deser.WORD
    assert clocks.count(0) == 16
    worst = [state for state, n in zip(every_state(), clocks) if n == 13]
    assert any(np.array_equal(state, deser.ring_pattern(deser.RECOVERY_RING)) for state in worst)


def test_correction_keeps_the_valid_cycle():
    states = johnson_run(np.zeros(8), 16)
    for state in states:
        assert np.array_equal(deser.ring_next(state), deser.johnson_next(state))

    # Off the cycle the majority holds q6 where the plain ring would move it
    assert np.array_equal(deser.ring_next([1, 0, 1, 0, 0, 1, 0, 0]), [1, 1, 0, 1, 0, 0, 0, 0])
    assert np.array_equal(deser.johnson_next([1, 0, 1, 0, 0, 1, 0, 0]), [1, 1, 0, 1, 0, 0, 1, 0])


def test_plain_johnson_ring_never_returns():
    assert deser.recovery_clocks(deser.BAD_RING, deser.johnson_next) is None
    assert deser.recovery_clocks(deser.BAD_RING) == 5
    assert deser.recovery_clocks("00011111") == 0
    assert deser.recovery_clocks("00111000") == 6


def test_recovery_clocks_rejects_garbled_state():
    for state in ("1010000", "10a00000", [1, 0, 2, 0, 0, 0, 0, 0]):
        with pytest.raises(MeasurementError):
            deser.recovery_clocks(state)


def test_held_state_with_rst_low():
    # 10010010 running: d0 is the inverse of q7, d6 the majority of q5, q6 and q1
    nodes = deser.held_state("10010010", 0, 1, rst=0)
    assert nodes["rst"] == 0 and nodes["xdiv.rstb"] == 1 and nodes["dr_1"] == 1
    assert nodes["xdiv.d0"] == 1 and nodes["xdiv.xj0.n1"] == 0
    assert nodes["xdiv.d6"] == 0 and nodes["xdiv.d6b"] == 1 and nodes["xdiv.xj6.n1"] == 1
    assert nodes["xdiv.xmaj.x1"] == 0 and nodes["xdiv.xmaj.y2"] == 1
    assert nodes["xdiv.xp"] == 1

    # The same ring in reset holds d0 low
    nodes = deser.held_state("10010010", 0, 1, rst=1)
    assert nodes["xdiv.d0"] == 0 and nodes["xdiv.rstb"] == 0 and nodes["xdiv.xj0.n1"] == 1
    with pytest.raises(MeasurementError):
        deser.held_state("10010010", 0, 1, rst=2)


def test_valid_from():
    clean = johnson_run(np.zeros(8), 20)
    assert deser.valid_from(clean) == 0
    late = np.concatenate((johnson_run([1, 0, 1, 0, 0, 0, 0, 0], 3), clean))
    assert deser.valid_from(late) == 4
    assert deser.valid_from(johnson_run([1, 0, 1, 0, 0, 0, 0, 0], 20)) is None
    with pytest.raises(MeasurementError):
        deser.valid_from(np.zeros((3, 7)))


UI = deser.UI
PERIOD = deser.WORD * UI


def valid_edges(phase, t_start, t_stop, lead=deser.LOAD_LEAD):
    # Edges of the valid sequence with word_clk rising at phase + k*PERIOD
    k = np.arange(-40, 40)
    base = phase + k * PERIOD
    trains = (base, base + PERIOD / 2, base + PERIOD / 2 - lead, base + PERIOD - lead)
    return [np.sort(e[(e > t_start - PERIOD) & (e < t_stop + PERIOD)]) for e in trains]


def with_pulse(edges, rise, width):
    return np.sort(np.append(edges[0], rise)), np.sort(np.append(edges[1], rise + width))


def recovery(trains, t_start=1e-9, t_stop=1e-9 + 5 * PERIOD):
    return deser.ring_recovery_words((trains[0], trains[1]), (trains[2], trains[3]), t_start, t_stop)


def test_ring_recovery_words_of_a_clean_run_is_zero():
    assert recovery(valid_edges(3.3e-9, 1e-9, 41e-9)) == 0


def test_ring_recovery_words_counts_the_word_of_the_last_wrong_edge():
    edges = valid_edges(3.3e-9, 1e-9, 41e-9)

    # An extra word_clk pulse in the first or the second word
    early = with_pulse(edges[:2], 1e-9 + 0.3 * PERIOD, 2 * UI)
    assert recovery([*early, *edges[2:]]) == 1
    late = with_pulse(edges[:2], 1e-9 + 1.3 * PERIOD, 2 * UI)
    assert recovery([*late, *edges[2:]]) == 2

    # A missing load rise in the second word
    rises = edges[2][np.abs(edges[2] - (1e-9 + 1.5 * PERIOD)) > PERIOD / 2]
    assert rises.size == edges[2].size - 1
    assert recovery([edges[0], edges[1], rises, edges[3]]) == 2


def test_ring_recovery_words_takes_the_later_of_word_clk_and_load():
    edges = valid_edges(3.3e-9, 1e-9, 41e-9)
    word_early = with_pulse(edges[:2], 1e-9 + 0.3 * PERIOD, 2 * UI)
    word_late = with_pulse(edges[:2], 1e-9 + 1.3 * PERIOD, 2 * UI)
    load_early = with_pulse(edges[2:], 1e-9 + 0.3 * PERIOD, 2 * UI)
    load_late = with_pulse(edges[2:], 1e-9 + 1.3 * PERIOD, 2 * UI)
    assert recovery([*word_early, *load_late]) == 2
    assert recovery([*word_late, *load_early]) == 2
    assert recovery([*word_early, *load_early]) == 1


def test_ring_recovery_words_fails_when_never_valid():
    edges = valid_edges(3.3e-9, 1e-9, 41e-9)

    # An extra pulse in the fourth word leaves too little clean run
    stuck = with_pulse(edges[:2], 1e-9 + 3.3 * PERIOD, 2 * UI)
    with pytest.raises(MeasurementError):
        recovery([*stuck, *edges[2:]])

    # load a bit clock late against word_clk all along
    shifted = valid_edges(3.3e-9, 1e-9, 41e-9, lead=deser.LOAD_LEAD - UI)
    with pytest.raises(MeasurementError):
        recovery([edges[0], edges[1], shifted[2], shifted[3]])

    # No word_clk at all
    with pytest.raises(MeasurementError):
        recovery([np.array([]), np.array([]), edges[2], edges[3]])


def test_ring_recovery_words_rejects_garbled_input():
    edges = valid_edges(3.3e-9, 1e-9, 41e-9)
    with pytest.raises(MeasurementError):
        recovery([edges[0][::-1], edges[1], edges[2], edges[3]])
    with pytest.raises(MeasurementError):
        recovery([np.append(edges[0], np.nan), edges[1], edges[2], edges[3]])
    with pytest.raises(MeasurementError):
        deser.ring_recovery_words((edges[0],), (edges[2], edges[3]), 1e-9, 41e-9)
    with pytest.raises(MeasurementError):
        deser.ring_recovery_words((edges[0], edges[1]), (edges[2], edges[3]), 41e-9, 1e-9)


def ring_waves(states, t_start, step=2e-12, word_delay=150e-12, load_delay=120e-12, vdd=1.2):
    # word_clk is the inverse of q4 after each rising clock edge, load is q0 half a clock later
    t = np.arange(0, t_start + (len(states) - 0.5) * UI, step)
    index = np.clip(np.floor((t - t_start - UI / 2 - word_delay) / UI).astype(int) + 1, 0, len(states) - 1)
    word_clk = (1 - states[index, 4]) * vdd
    index = np.clip(np.floor((t - t_start - UI - load_delay) / UI).astype(int) + 1, 0, len(states) - 1)
    load = states[index, 0] * vdd
    return t, word_clk, load


def edges_of(t, v):
    return deser.rising_edges(t, v, 0.6), deser.rising_edges(t, -v, -0.6)


def test_ring_recovery_words_of_the_ring_logic():
    # The corrected ring from its worst start, then a plain ring stuck off the cycle
    states = [deser.ring_pattern(deser.RECOVERY_RING)]
    for _ in range(80):
        states.append(deser.ring_next(states[-1]))
    t, word_clk, load = ring_waves(np.array(states), 1e-9)
    words = deser.ring_recovery_words(edges_of(t, word_clk), edges_of(t, load), 1e-9, t[-1])
    assert words == 1

    stuck = johnson_run(deser.ring_pattern(deser.BAD_RING), 80)
    t, word_clk, load = ring_waves(stuck, 1e-9)
    with pytest.raises(MeasurementError):
        deser.ring_recovery_words(edges_of(t, word_clk), edges_of(t, load), 1e-9, t[-1])


def test_ring_recovery_words_accepts_load_falling_a_clock_late():
    # load high for nine bit clocks, as at the slow corners
    edges = valid_edges(3.3e-9, 1e-9, 41e-9)
    late = edges[3] + UI
    assert recovery([edges[0], edges[1], edges[2], late]) == 0

    # The same in the second word only is a wrong edge there
    mixed = np.where(np.abs(edges[3] - (1e-9 + 1.5 * PERIOD)) < PERIOD / 2, edges[3] + UI, edges[3])
    assert recovery([edges[0], edges[1], edges[2], mixed]) == 2

    # Two clocks late is not a valid ring
    with pytest.raises(MeasurementError):
        recovery([edges[0], edges[1], edges[2], edges[3] + 2 * UI])


def test_recovery_figures_of_a_transistor_run():
    # Corrected ring at typical, started in 10010010 with rst low and the clock from 1 ns
    data = waves.read_wrdata(CASES / "ring_recovery.txt")
    words, states = deser.recovery_figures(data, 1.2, 1e-9, data["time"][-1])
    assert words == 1
    assert "".join(str(b) for b in states[0]) == deser.RECOVERY_RING
    assert deser.valid_from(states) == 13

    # Cut after two and a half words, the run has not shown two clean words
    with pytest.raises(MeasurementError):
        deser.recovery_figures(data, 1.2, 1e-9, 1e-9 + 2.5 * PERIOD)


def test_recovery_figures_fail_on_a_garbled_file():
    with pytest.raises(MeasurementError):
        deser.recovery_figures(waves.read_wrdata(CASES / "ring_recovery_garbled.txt"), 1.2, 1e-9, 41e-9)


# Each run simulates its own power-up case

def test_every_power_up_case_runs_its_own_deck(tmp_path, monkeypatch):
    # Stop each run at ngspice, once its deck is written
    calls = []

    def fake_ngspice(folder, deck, *args, **kwargs):
        calls.append((Path(folder), deck))
        raise deser.bench.BenchError("stopped at ngspice")

    monkeypatch.setattr(deser.bench, "run_ngspice", fake_ngspice)
    header = tmp_path / "header.sp"
    header.write_text("* corner\n.temp 27\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt deser16 a\nr1 a 0 1k\n.ends\n.subckt word_divider a\nr1 a 0 1k\n.ends\n")
    folders = [tmp_path / name for name in ("first", "second")]
    for folder in folders:
        folder.mkdir()
        with pytest.raises(deser.bench.BenchError):
            deser.power_up(folder, header, netlist, 1.2, 18)
    assert [folder for folder, _ in calls] == folders
    for folder in folders:
        assert str(netlist) in (folder / "deser_power_up.sp").read_text()
