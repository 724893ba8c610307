"""Threshold DAC bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac  # noqa: E402


# Level crossing

def test_level_crossing_line():
    vin = np.array([-0.0025, 0.0, 0.0025]) + 0.0023
    assert dac.level_crossing(vin, 3.0 * (vin - 0.0023)) == pytest.approx(0.0023, abs=1e-9)


def test_level_crossing_outside_levels():
    vin = np.array([-0.0025, 0.0, 0.0025])
    assert dac.level_crossing(vin, 3.0 * (vin + 0.004)) == pytest.approx(-0.004, abs=1e-9)


def test_level_crossing_too_far_raises():
    vin = np.array([-0.0025, 0.0, 0.0025])
    with pytest.raises(ValueError):
        dac.level_crossing(vin, 3.0 * (vin - 0.02))


def test_level_crossing_negative_gain_raises():
    vin = np.array([-0.0025, 0.0, 0.0025])
    with pytest.raises(ValueError):
        dac.level_crossing(vin, -3.0 * vin)


def test_level_crossing_bent_raises():
    vin = np.array([-0.0025, 0.0, 0.0025])
    with pytest.raises(ValueError):
        dac.level_crossing(vin, np.array([-0.0075, 0.004, 0.0075]))


def test_level_crossing_nan_raises():
    with pytest.raises(ValueError):
        dac.level_crossing([-0.001, 0.0, 0.001], [-0.003, np.nan, 0.003])


# Figures

def ideal(step_mv):
    return (np.arange(dac.CODES) - 64) * step_mv * 1e-3


def test_figures_ideal_ladder():
    results, steps = dac.figures(ideal(1.6))
    assert results["span_low_mv"] == pytest.approx(102.4)
    assert results["span_high_mv"] == pytest.approx(100.8)
    assert results["step_max_mv"] == pytest.approx(1.6)
    assert results["step_min_mv"] == pytest.approx(1.6)
    assert len(steps) == dac.CODES - 1


def test_figures_pick_worst_step_either_order():
    for big, small in ((20, 90), (90, 20)):
        thresholds = ideal(1.6)
        thresholds[big:] += 0.4e-3
        thresholds[small:] -= 0.3e-3
        results, _ = dac.figures(thresholds)
        assert results["step_max_mv"] == pytest.approx(2.0)
        assert results["step_min_mv"] == pytest.approx(1.3)


def test_figures_non_monotonic_step_is_negative():
    thresholds = ideal(1.6)
    thresholds[70:] -= 2.0e-3
    results, _ = dac.figures(thresholds)
    assert results["step_min_mv"] == pytest.approx(-0.4)


def test_figures_reversed_ladder_raises():
    with pytest.raises(ValueError):
        dac.figures(-ideal(1.6))


def test_figures_missing_code_raises():
    with pytest.raises(ValueError):
        dac.figures(ideal(1.6)[:-1])


# Sweep files

def test_read_sweep_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1e-9 -0.001 1e-9 -0.5\n2e-9 0.0 2e-9 0.1\n3e-9 0.001 3e-9 0.7\n")
    time, vin, vout = dac.read_sweep(path)
    assert list(time) == [1e-9, 2e-9, 3e-9]
    assert list(vin) == [-0.001, 0.0, 0.001]
    assert list(vout) == [-0.5, 0.1, 0.7]


def synthetic_sweep(step_mv, points=8):
    """Settled levels as the bench drives them, master gain 3."""
    time, vin, vout = [], [], []
    for code in range(dac.CODES):
        threshold = (code - 64) * step_mv * 1e-3
        start = dac.window_start(code)
        for level, read in enumerate(dac.level_times(code)):
            x = threshold + dac.level_offsets()[level] + 0.3e-3
            for t in np.linspace(read - dac.LEVEL_TIME + 1e-10, read + dac.SAMPLE_BEFORE, points):
                time.append(max(t, start + 1e-12))
                vin.append(x)
                vout.append(3.0 * (x - threshold))
    return np.array(time), np.array(vin), np.array(vout)


def test_thresholds_from_sweep_recovers_ladder():
    thresholds = dac.thresholds_from_sweep(*synthetic_sweep(1.7))
    assert thresholds[0] == pytest.approx(-0.1088, abs=1e-7)
    assert thresholds[127] == pytest.approx(0.1071, abs=1e-7)
    assert np.diff(thresholds) == pytest.approx(np.full(127, 1.7e-3), abs=1e-8)


def test_thresholds_from_sweep_missing_window_raises():
    time, vin, vout = synthetic_sweep(1.6)
    keep = time < dac.window_start(100)
    with pytest.raises(ValueError):
        dac.thresholds_from_sweep(time[keep], vin[keep], vout[keep])


def test_thresholds_from_sweep_no_crossing_raises():
    time, vin, vout = synthetic_sweep(1.6)
    vout[(time >= dac.window_start(5)) & (time < dac.window_start(6))] += 0.2
    with pytest.raises(ValueError):
        dac.thresholds_from_sweep(time, vin, vout)


def test_read_sweep_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        dac.read_sweep(tmp_path / "sweep.txt")


def test_read_sweep_garbled_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1 2 3 4\n1 2 x 4\n1 2 3 4\n")
    with pytest.raises(ValueError):
        dac.read_sweep(path)


def test_read_sweep_short_row_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1 2 3 4\n1 2 3\n1 2 3 4\n")
    with pytest.raises(ValueError):
        dac.read_sweep(path)


# Codes and header

def test_code_bits_msb_last():
    assert dac.code_bits(64) == [0, 0, 0, 0, 0, 0, 1]
    assert dac.code_bits(1) == [1, 0, 0, 0, 0, 0, 0]


def test_code_bits_range():
    with pytest.raises(ValueError):
        dac.code_bits(128)


def test_header_param(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* slow_hot\n.temp 125\n.param vdd=1.14\n.param vcc=2.375\n")
    assert dac.header_param(header, "vcc") == pytest.approx(2.375)
    with pytest.raises(ValueError):
        dac.header_param(header, "vee")


# Static run

def test_end_thresholds_both_orders():
    text = "noise\nend threshold 127 1.1e-01\nend threshold 0 -1.2e-01\n"
    assert dac.end_thresholds(text) == (pytest.approx(-0.12), pytest.approx(0.11))


def test_end_thresholds_missing_raises():
    with pytest.raises(ValueError):
        dac.end_thresholds("end threshold 0 -1.2e-01\n")


def test_end_thresholds_garbled_raises():
    with pytest.raises(ValueError):
        dac.end_thresholds("end threshold 0 lowest\nend threshold 127 1.1e-01\n")


def test_header_temp(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* fast_hot\n.temp 125\n.param vdd=1.26\n")
    assert dac.header_param(header, "temp") == pytest.approx(125)


# Each run sweeps the DAC itself

def test_every_measure_runs_its_own_decks(tmp_path, monkeypatch):
    # Stop each run at its transient, once both decks are written
    calls = []

    def fake_ngspice(rundir, deck, log_name):
        calls.append((rundir, deck.name))
        if deck.name == "dac.sp":
            raise RuntimeError("stopped at the transient")
        return "end threshold 0 -1.2e-01\nend threshold 127 1.1e-01\n"

    monkeypatch.setattr(dac, "run_ngspice", fake_ngspice)
    header = tmp_path / "header.sp"
    header.write_text("* corner\n.temp 27\n.param vcc=2.5\n.param vdd=1.2\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt sampler a b\nr1 a b 1k\n.ends\n")
    folders = [tmp_path / "first", tmp_path / "second"]
    for folder in folders:
        folder.mkdir()
        with pytest.raises(RuntimeError):
            dac.measure("typical", header, netlist, folder)
    assert calls == [(folder, deck) for folder in folders for deck in ("dac_ends.sp", "dac.sp")]
    for folder in folders:
        assert str(netlist) in (folder / "dac.sp").read_text()

