"""Tests of the converter bench's measurement code."""

import numpy as np
import pytest

import converter_op as bench
from mazlib import MeasurementError

VDD = 1.2


def pulses(high, period, cycles, step=1e-12, edge=20e-12):
    # Rail-to-rail pulses of the given high time, rising at k*period + period/4
    t = np.arange(0, cycles * period, step)
    phase = (t - period / 4) % period
    v = np.clip(phase / edge, 0, 1)
    v = np.where(phase > high, np.clip(1 - (phase - high) / edge, 0, 1), v)
    return t, v * VDD


def test_duty_error_is_the_high_time_error_over_500_ps():
    t, v = pulses(550e-12, 1e-9, 6)
    assert bench.duty_error_pct(t, v, VDD, 500e-12, 0.0) == pytest.approx(10.0, abs=0.2)
    t, v = pulses(200e-12, 500e-12, 10)
    assert bench.duty_error_pct(t, v, VDD, 250e-12, 0.0) == pytest.approx(10.0, abs=0.2)


def test_duty_error_sees_an_inverted_signal():
    t, v = pulses(600e-12, 1e-9, 6)
    assert bench.duty_error_pct(t, VDD - v, VDD, 500e-12, 0.0) == pytest.approx(20.0, abs=0.3)


def test_high_time_needs_two_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        bench.high_time(t, np.zeros_like(t), 0.6, 0.0)


def test_passes_needs_swing_toggling_and_duty():
    t, v = pulses(500e-12, 1e-9, 6)
    assert bench.passes(t, v, VDD, 1e-9, 1e-9)
    assert not bench.passes(t, 0.3 + 0.5 * v, VDD, 1e-9, 1e-9)
    assert not bench.passes(t, np.full_like(t, VDD), VDD, 1e-9, 1e-9)
    t, v = pulses(600e-12, 1e-9, 6)
    assert not bench.passes(t, v, VDD, 1e-9, 1e-9)
    t, v = pulses(250e-12, 500e-12, 12)
    assert not bench.passes(t, v, VDD, 1e-9, 1e-9)


def test_window_margin_takes_the_nearer_edge_in_both_orders():
    levels = np.arange(0.1, 1.01, 0.1)
    passed = [False, False, True, True, True, True, True, True, False, False]
    low, high, margin = bench.window_margin(levels, passed, 0.42)
    assert (low, high) == pytest.approx((0.3, 0.8))
    assert margin == pytest.approx(0.12)
    low, high, margin = bench.window_margin(levels, passed, 0.72)
    assert margin == pytest.approx(0.08)


def test_window_margin_is_negative_outside_the_window():
    levels = np.arange(0.1, 1.01, 0.1)
    passed = [False, False, True, True, True, False, False, False, False, False]
    _, _, margin = bench.window_margin(levels, passed, 0.75)
    assert margin == pytest.approx(-0.25)
    with pytest.raises(MeasurementError):
        bench.window_margin(levels, [False] * 10, 0.5)
    with pytest.raises(MeasurementError):
        bench.window_margin(levels[::-1], passed, 0.5)


def test_lv_stress_finds_the_worst_pair_and_device():
    voltages = {"a": np.array([0.0, 1.3, 0.2, 0.0, 0.0]), "b": np.full(5, 0.5), "c": np.full(5, -0.1)}
    devices = [("x1", ["a", "b", "0", "0"]), ("x2", ["b", "c", "0", "0"])]
    assert bench.lv_stress(devices, voltages) == (pytest.approx(1.3), "x1")
    assert bench.lv_stress(devices[::-1], voltages) == (pytest.approx(1.3), "x1")
    assert bench.lv_stress([("x2", ["b", "c", "0", "0"])], voltages)[0] == pytest.approx(0.6)
    with pytest.raises(MeasurementError):
        bench.lv_stress([("x3", ["d", "0", "0", "0"])], voltages)


NETLIST = """* test cells
.subckt inv a y vdd gnd wn=1u
xmn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u
xmp y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u   $ comment
.ends inv
.subckt top in out vdd gnd
xi1 in mid vdd gnd inv wn=2u
xi2 mid out vdd gnd
+ inv
xq vdd in e gnd npn13G2 Nx={max(1, 2)} ; hv side
.ends top
"""


def test_netlist_flattening_maps_ports_and_inner_nodes():
    subckts = bench.read_subckts(NETLIST)
    devices = dict(bench.lv_devices(subckts, "top", "xt", ["a", "b", "vdd", "0"]))
    assert devices["xt.xi1.xmn"] == ["xt.mid", "a", "0", "0"]
    assert devices["xt.xi2.xmp"] == ["b", "xt.mid", "vdd", "vdd"]
    assert len(devices) == 4
    with pytest.raises(MeasurementError):
        bench.lv_devices(subckts, "top", "xt", ["a", "b"])
    with pytest.raises(MeasurementError):
        bench.lv_devices(subckts, "missing", "xt", [])


def test_parse_measure_fails_when_missing_or_garbled():
    assert bench.parse_measure("ivcc = -1.5e-03 from= 1e-9 to= 2e-9\n", "ivcc") == -1.5e-3
    with pytest.raises(MeasurementError):
        bench.parse_measure("", "ivcc")
    with pytest.raises(MeasurementError):
        bench.parse_measure("ivcc = nan\n", "ivcc")


def test_settled_levels_ignore_the_edge_overshoot():
    # High at 1.2 V with an 80 mV spike at its start, then low at 0 V with a spike below
    t = np.arange(0, 6e-9, 1e-12)
    v = np.where(t < 3e-9, VDD, 0.0)
    v[(t > 0.1e-9) & (t < 0.15e-9)] = VDD + 0.08
    v[(t > 3.1e-9) & (t < 3.15e-9)] = -0.08
    levels = bench.settled_levels(t, v, (3e-9 - 1e-12, 6e-9 - 1e-12))
    assert levels == pytest.approx([VDD, 0.0], abs=1e-9)


def test_settled_lv_stress_is_the_worst_state():
    # Drain-gate 1.1 V in the first state, 1.3 V in the second
    devices = [("xm", ["d", "g", "0", "0"])]
    voltages = {"d": np.array([1.1, 0.0]), "g": np.array([0.0, 1.3])}
    value, where = bench.lv_stress(devices, voltages)
    assert value == pytest.approx(1.3)
    voltages = {"d": np.array([0.0, 1.1]), "g": np.array([1.3, 0.0])}
    assert bench.lv_stress(devices, voltages)[0] == pytest.approx(1.3)
    assert where == "xm"


def test_time_mean_weights_each_sample_by_its_step():
    # Dense samples at 1 V for 1 ns, sparse ones at 0 V for 3 ns
    t = np.concatenate([np.linspace(0, 1e-9, 101), [1.001e-9, 2.5e-9, 4e-9]])
    v = np.concatenate([np.ones(101), np.zeros(3)])
    assert bench.time_mean(t, v, -1e-12) == pytest.approx(0.2501, abs=1e-3)
    assert bench.time_mean(t, v, 1e-9) == pytest.approx(0.0)
    assert np.mean(v) > 0.9


def test_time_mean_rejects_too_few_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        bench.time_mean(t, np.ones(3), 1.5e-9)
    with pytest.raises(MeasurementError):
        bench.time_mean(t, np.ones(2), 0.0)


def test_settled_levels_reject_a_window_without_samples():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(bench.MeasurementError):
        bench.settled_levels(t, np.zeros_like(t), (5e-9,))
    with pytest.raises(bench.MeasurementError):
        bench.settled_levels(t, np.zeros(3), (1e-9,))


def test_held_pattern_ends_high_then_low():
    points = bench.held(bench.square(-1, 1, 1e-9, 10e-9), -1, 1, 10e-9)
    times = [p[0] for p in points]
    assert times == sorted(times)
    assert points[-1] == (10e-9 + 2 * bench.HOLD, -1)
    assert points[-3] == (10e-9 + bench.HOLD, 1)


def test_ordered_window_sorts_and_drops_repeats():
    levels, passed = bench.ordered_window([0.60, 0.40, 0.5005, 0.50], [True, False, True, False])
    assert levels == pytest.approx([0.40, 0.50, 0.60])
    assert list(passed) == [False, False, True]
    with pytest.raises(MeasurementError):
        bench.ordered_window([0.4, np.nan], [True, True])
    with pytest.raises(MeasurementError):
        bench.ordered_window([0.4, 0.5], [True])
    with pytest.raises(MeasurementError):
        bench.ordered_window([0.4, 0.4], [True, True])


def test_gates_for_levels_inverts_a_falling_map_in_either_order():
    # level = 1.5 - 1.5 * gate, so 0.6 V needs 0.6 V on the gate
    gates = np.linspace(0.2, 0.9, 8)
    levels = 1.5 - 1.5 * gates
    found, kept = bench.gates_for_levels(gates, levels, [0.6, 0.3, 2.0])
    assert kept == pytest.approx([0.6, 0.3])
    assert found == pytest.approx([0.6, 0.8])
    found, _ = bench.gates_for_levels(gates[::-1], levels[::-1], [0.6, 0.3])
    assert found == pytest.approx([0.6, 0.8])


def test_gates_for_levels_rejects_a_garbled_map():
    gates = np.linspace(0.2, 0.9, 8)
    levels = 1.5 - 1.5 * gates
    levels[3] = levels[1]
    with pytest.raises(MeasurementError):
        bench.gates_for_levels(gates, levels, [0.6])
    with pytest.raises(MeasurementError):
        bench.gates_for_levels(gates[:1], levels[:1], [0.6])
    with pytest.raises(MeasurementError):
        bench.gates_for_levels(gates, np.full(8, np.nan), [0.6])


def test_reference_error_takes_the_worst_current_in_either_order():
    solved = {"replica": 100.0, "tail": 400.0}
    assert bench.reference_error({"replica": 101.0, "tail": 380.0}, solved) == (pytest.approx(5.0), "tail")
    assert bench.reference_error({"replica": 90.0, "tail": 404.0}, solved) == (pytest.approx(10.0), "replica")
    assert bench.reference_error({"tail": 404.0, "replica": 90.0}, dict(reversed(solved.items())))[1] == "replica"


def test_reference_error_rejects_garbled_currents():
    with pytest.raises(MeasurementError):
        bench.reference_error({"replica": 100.0}, {"replica": 0.0})
    with pytest.raises(MeasurementError):
        bench.reference_error({"replica": np.nan}, {"replica": 100.0})
    with pytest.raises(MeasurementError):
        bench.reference_error({"replica": 100.0}, {"tail": 100.0})
    with pytest.raises(MeasurementError):
        bench.reference_error({}, {})


def test_cpu_seconds_reads_rusage():
    assert bench.cpu_seconds("Total analysis time (seconds) = 69.5004\n") == pytest.approx(69.5004)
    assert bench.cpu_seconds("no rusage here") is None


def test_bursts_run_whole_periods_inside_each_span():
    points = bench.bursts(-1, 1, 0.5e-9, [(0.0, 1.6e-9), (3e-9, 4.5e-9)], phase=0.125e-9)
    times = [point[0] for point in points]
    assert times == sorted(times)
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value == 1 and before == -1]
    assert rises == pytest.approx([0.155e-9, 0.655e-9, 3.155e-9, 3.655e-9])
    assert points[-1] == (pytest.approx(3.905e-9), -1)


def test_bursts_reject_overlapping_spans():
    with pytest.raises(MeasurementError):
        bench.bursts(-1, 1, 0.5e-9, [(0.0, 2e-9), (1e-9, 3e-9)])
    with pytest.raises(MeasurementError):
        bench.bursts(-1, 1, 0.5e-9, [(2e-9, 1e-9)])


def test_parse_voltages_reads_each_node():
    log = "v(xh.xpath.sh) = 2.710181e-01\nv(outh) = 1.140000e+00\n"
    voltages = bench.parse_voltages(log, ["outh", "xh.xpath.sh"])
    assert voltages["xh.xpath.sh"] == pytest.approx([0.2710181])
    assert voltages["outh"] == pytest.approx([1.14])
    with pytest.raises(MeasurementError):
        bench.parse_voltages(log, ["outl"])
    with pytest.raises(MeasurementError):
        bench.parse_voltages("v(outh) = nan\n", ["outh"])
