"""Voter bench measurements"""

import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import voter  # noqa: E402
from mazlib import MeasurementError, bench, waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.5e-12
DRIVER_DELAY = 3e-12
SWING = 0.25

HELPER = voter.Device("xqhelp", "voter", ("chelp", "nref", "rail"), ("xdut.chelp", "xdut.nref", "xdut.rail"))
PAIR = voter.Device("xqb1", "voter", ("sumn", "bp", "tailsb"), ("xdut.sumn", "bp", "xdut.tailsb"))


def edges(t, bits, delay):
    """Differential wave of bits, +-SWING, with the bench's linear edges moved by delay."""
    levels = SWING * (2.0 * np.asarray(bits, dtype=float) - 1.0)
    wave = np.full_like(t, levels[0])
    for bit in range(1, len(levels)):
        if levels[bit] != levels[bit - 1]:
            start = float(voter.boundary(bit)) + delay - voter.EDGE / 2
            ramp = np.clip((t - start) / voter.EDGE, 0.0, 1.0)
            wave = np.where(t >= start, levels[bit - 1] + (levels[bit] - levels[bit - 1]) * ramp, wave)
    return wave


def synthetic(code, delay=9e-12, swapped=False, vbc=-0.15, vce=0.9, bump=0.0, passes=None):
    """Waves of one code's run with a known delay, helper junctions and an unpowered pair device.

    The output passes the expected bits, or those of input passes (0 to 2).
    """
    t = np.arange(0.0, voter.stop_time(voter.BITS) + STEP / 2, STEP)
    inputs, expected = voter.patterns(code)
    if passes is not None:
        expected = inputs[passes]
    data = {"time": t}
    for name, bits in zip(voter.INPUTS, inputs):
        wave = edges(t, bits, DRIVER_DELAY)
        data[f"v({name}p)"] = 2.5 - SWING / 2 + wave / 2
        data[f"v({name}n)"] = 2.5 - SWING / 2 - wave / 2
    out = edges(t, expected, DRIVER_DELAY + delay) * (-1 if swapped else 1)
    data["v(outp)"] = 2.23 + out / 2
    data["v(outn)"] = 2.23 - out / 2

    # Helper junctions, with an optional bump at mid-run
    rail = np.full_like(t, 0.92)
    data["v(xdut.rail)"] = rail
    data["v(xdut.chelp)"] = rail + vce
    data["v(xdut.nref)"] = rail + vce + vbc + bump * (np.abs(t - t[-1] / 2) < 10e-12)
    data["i(vvccdut)"] = np.full_like(t, -4.9e-3)
    data["i(vvdd)"] = np.zeros_like(t)
    data["@q.xdut.xqhelp.qnpn13g2[ic]"] = np.full_like(t, 98e-6)

    # The pair device's charging current, with no current through it
    data["v(xdut.sumn)"] = np.full_like(t, 2.45)
    data["v(xdut.tailsb)"] = np.full_like(t, 2.42)
    data["@q.xdut.xqb1.qnpn13g2[ic]"] = 8e-6 * np.sin(2 * np.pi * t / voter.UI)
    return data


# Patterns

def test_select_levels_follow_the_code_bits():
    assert voter.select_levels(0, 1.2) == (0, 0)
    assert voter.select_levels(1, 1.2) == (1.2, 0)
    assert voter.select_levels(2, 1.2) == (0, 1.2)
    assert voter.select_levels(3, 1.2) == (1.2, 1.2)
    with pytest.raises(ValueError):
        voter.select_levels(4, 1.2)


def test_vote_pattern_has_every_disagreement():
    inputs, expected = voter.patterns(0)
    a, b, c = (np.asarray(bits, dtype=int) for bits in inputs)
    assert np.array_equal(expected, ((a + b + c) >= 2).astype(int))
    states = np.bincount(4 * a + 2 * b + c, minlength=8)
    assert states.min() >= 3
    for index in range(3):
        others = [bits for other, bits in enumerate((a, b, c)) if other != index]
        alone = (others[0] == others[1]) & ((a, b, c)[index] != others[0])
        assert np.count_nonzero(alone) >= 6
    assert 0 < expected.sum() < expected.size


@pytest.mark.parametrize("code", [1, 2, 3])
def test_pass_pattern_sets_the_other_two_opposite(code):
    inputs, expected = voter.patterns(code)
    passed = inputs[code - 1]
    assert np.array_equal(expected, passed)
    for index, bits in enumerate(inputs):
        if index != code - 1:
            assert np.array_equal(bits, 1 - passed)
    assert np.count_nonzero(np.diff(passed)) >= 10


def test_pwl_puts_two_corners_on_each_edge():
    points = voter.pwl_points([0, 1, 1, 0])
    assert points[0] == (0.0, -1.0)
    assert len(points) == 5
    start = float(voter.boundary(1)) - voter.EDGE / 2
    assert points[1] == pytest.approx((start, -1.0))
    assert points[2] == pytest.approx((start + voter.EDGE, 1.0))
    assert points[3][1] == 1.0 and points[4][1] == -1.0


# Decisions and delay

@pytest.mark.parametrize("code", voter.CODES)
def test_known_delay_and_no_errors(code):
    figures = voter.code_figures(synthetic(code), code, [HELPER, PAIR])
    assert figures["errors"] == 0
    assert figures["bits"] == voter.BITS
    assert figures["swing"] == pytest.approx(SWING, abs=1e-6)
    assert len(figures["delays"]) >= 10
    assert np.allclose(figures["delays"], 9e-12, atol=0.05e-12)


def test_doubled_delay_is_read_as_doubled():
    figures = voter.code_figures(synthetic(0, delay=18e-12), 0, [HELPER, PAIR])
    assert np.allclose(figures["delays"], 18e-12, atol=0.05e-12)


def test_delay_runs_from_the_last_input_that_moved():
    # C crosses 5 ps after A and B, and the output 14 ps after A and B
    data = synthetic(0, delay=14e-12)
    t = data["time"]
    inputs, expected = voter.patterns(0)
    late = edges(t, inputs[2], DRIVER_DELAY + 5e-12)
    data["v(cp)"] = 2.5 - SWING / 2 + late / 2
    data["v(cn)"] = 2.5 - SWING / 2 - late / 2
    found = voter.delays(t, data["v(outp)"] - data["v(outn)"],
                         [data[f"v({name}p)"] - data[f"v({name}n)"] for name in voter.INPUTS], inputs, expected)
    with_c = [bit for bit in range(1, expected.size) if expected[bit] != expected[bit - 1]
              and inputs[2][bit] == expected[bit] != inputs[2][bit - 1]]
    assert len(found) == np.count_nonzero(np.diff(expected))
    assert 0 < len(with_c) < len(found)
    assert sorted(np.round(np.array(found) * 1e12, 2)) == [9.0] * len(with_c) + [14.0] * (len(found) - len(with_c))


def test_swapped_outputs_are_all_wrong():
    figures = voter.code_figures(synthetic(2, swapped=True), 2, [HELPER, PAIR])
    assert figures["errors"] == voter.BITS
    assert figures["swing"] < 0
    assert figures["delays"] == []


def test_wrong_input_passed_is_counted():
    # Code 2 passing A, the complement of B
    figures = voter.code_figures(synthetic(2, passes=0), 2, [HELPER, PAIR])
    assert figures["errors"] == voter.BITS
    figures = voter.code_figures(synthetic(0, passes=2), 0, [HELPER, PAIR])
    _, expected = voter.patterns(0)
    assert figures["errors"] == np.count_nonzero(voter.patterns(0)[0][2] != expected) > 0


def test_waves_of_another_code_fail():
    with pytest.raises(MeasurementError):
        voter.code_figures(synthetic(1), 2, [HELPER, PAIR])


def test_one_flipped_bit_is_one_error():
    t = np.arange(0.0, voter.stop_time(voter.BITS), STEP)
    _, expected = voter.patterns(0)
    times = voter.sample_times(expected.size)
    out = edges(t, expected, DRIVER_DELAY + 9e-12)
    flipped = out.copy()
    window = np.abs(t - times[17]) < 30e-12
    flipped[window] = -flipped[window]
    assert voter.decisions(t, out, expected, times) == (0, pytest.approx(SWING))
    assert voter.decisions(t, flipped, expected, times)[0] == 1


def test_decisions_refuse_bad_input():
    t = np.arange(0.0, 1e-9, STEP)
    out = np.ones_like(t)
    with pytest.raises(MeasurementError):
        voter.decisions(t, out, [1, 0], [0.1e-9])
    with pytest.raises(MeasurementError):
        voter.decisions(t, out, [1, 2], [0.1e-9, 0.2e-9])
    with pytest.raises(MeasurementError):
        voter.decisions(t, out, [1], [2e-9])
    broken = out.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        voter.decisions(t, broken, [1], [0.1e-9])


# Helper junctions

def test_helper_forward_bias_is_positive():
    figures = voter.code_figures(synthetic(0, vbc=0.33, vce=0.48), 0, [HELPER, PAIR])
    assert figures["vbc"] == pytest.approx(0.33)
    assert figures["vce"] == pytest.approx(0.48)


def test_helper_reverse_bias_is_negative():
    figures = voter.code_figures(synthetic(0, vbc=-0.58, vce=1.25), 0, [HELPER, PAIR])
    assert figures["vbc"] == pytest.approx(-0.58)
    assert figures["vce"] == pytest.approx(1.25)


def test_helper_peak_over_the_run_is_read():
    figures = voter.code_figures(synthetic(3, vbc=0.15, bump=0.12), 3, [HELPER, PAIR])
    assert figures["vbc"] == pytest.approx(0.27)


# Devices that carry no current

def test_charging_current_alone_is_no_conduction():
    readings = {reading.device.name: reading
                for reading in voter.code_figures(synthetic(1), 1, [HELPER, PAIR])["readings"]}
    assert readings["xqhelp"].conducting
    assert not readings["xqb1"].conducting
    assert readings["xqb1"].ic_peak > voter.CONDUCTING
    assert readings["xqb1"].vce == pytest.approx(0.03)
    assert readings["xqb1"].base == pytest.approx((2.25, 2.5))


def test_voter_devices_of_the_circuit():
    devices, cells = voter.voter_devices((ROOT / "circuits" / "voter.sp").read_text())
    by_name = {device.name: device for device in devices}
    assert by_name["xqhelp"].nets == ("xdut.chelp", "xdut.nref", "xdut.rail")
    assert by_name["xqa1"].nets[1] == "ap"
    assert "sub-receiver A" in voter.base_drive(by_name["xqa1"], cells)
    assert "xpsource" in voter.base_drive(by_name["xqhelp"], cells)
    assert all(device.nets[2] != "" for device in devices)


def test_voter_devices_need_the_helper_and_known_ports():
    with pytest.raises(bench.BenchError):
        voter.voter_devices(".subckt voter ap an vcc gnd\nxq1 vcc ap an gnd npn13G2\n.ends\n")
    with pytest.raises(bench.BenchError):
        voter.voter_devices(".subckt voter ap extra\nxqhelp ap ap extra 0 npn13G2\n.ends\n")
    with pytest.raises(bench.BenchError):
        voter.voter_devices(".subckt demux2 a\nr1 a 0 1k\n.ends\n")


# Figures over every code

def results(vbcs, vces):
    found = {}
    for code, vbc, vce in zip(voter.CODES, vbcs, vces):
        found[code] = voter.code_figures(synthetic(code, vbc=vbc, vce=vce), code, [HELPER, PAIR])
    return found


def test_summary_picks_the_worst_code_in_either_order():
    for vbcs in ((0.18, 0.33, 0.1, 0.2), (0.33, 0.18, 0.2, 0.1)):
        summary = voter.summary(results(vbcs, (0.7, 0.5, 1.31, 0.9)))
        assert summary["helper_vbc_max_v"] == pytest.approx(0.33)
        assert summary["helper_vce_max_v"] == pytest.approx(1.31)
        assert summary["bits"] == 4 * voter.BITS
        assert summary["select_errors"] == 0
        assert summary["delay_max_ps"] == pytest.approx(9.0, abs=0.05)


def test_summary_adds_the_errors_of_every_code():
    found = results((0.1,) * 4, (0.9,) * 4)
    found[3] = voter.code_figures(synthetic(3, swapped=True), 3, [HELPER, PAIR])
    assert voter.summary(found)["select_errors"] == voter.BITS


def test_summary_needs_every_code():
    found = results((0.1,) * 4, (0.9,) * 4)
    del found[2]
    with pytest.raises(MeasurementError):
        voter.summary(found)


# Runs

def test_garbled_wave_fails():
    with pytest.raises(MeasurementError):
        waves.read_wrdata(CASES / "voter_wave_garbled.txt")


def test_short_run_fails(tmp_path, monkeypatch):
    # Write a run that stops at 1 ns, short of its stop time
    def fake_ngspice(folder, deck, *args, **kwargs):
        (Path(folder) / "code0.txt").write_text((CASES / "voter_wave_short.txt").read_text())
        return "ok\n"

    monkeypatch.setattr(voter.bench, "run_ngspice", fake_ngspice)
    with pytest.raises(bench.BenchError):
        voter.run_code(tmp_path, 0, "typical", "header.spice", "cells.spice", 2.5, 1.2, [HELPER])


def test_aborted_run_fails(tmp_path, monkeypatch):
    def fake_ngspice(folder, deck, *args, **kwargs):
        return "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"

    monkeypatch.setattr(voter.bench, "run_ngspice", fake_ngspice)
    with pytest.raises(bench.BenchError):
        voter.run_code(tmp_path, 1, "typical", "header.spice", "cells.spice", 2.5, 1.2, [HELPER])


def test_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(voter.bench, "run_ngspice", lambda folder, deck, *args, **kwargs: "ok\n")
    with pytest.raises(FileNotFoundError):
        voter.run_code(tmp_path, 2, "typical", "header.spice", "cells.spice", 2.5, 1.2, [HELPER])


def test_each_code_gets_its_own_deck(tmp_path):
    decks = [voter.write_deck(tmp_path, code, "typical", "header.spice", "cells.spice", 2.5, 1.2, [HELPER, PAIR])
             for code in voter.CODES]
    texts = [(tmp_path / deck).read_text() for deck, _ in decks]
    assert len({deck for deck, _ in decks}) == 4
    assert "vsel0 sel0 0 1.2\nvsel1 sel1 0 0" in texts[1]
    assert "vsel0 sel0 0 0\nvsel1 sel1 0 1.2" in texts[2]
    assert all(".include cells.spice" in text and "@q.xdut.xqb1.qnpn13g2[ic]" in text for text in texts)
    assert texts[1] != texts[2]


def test_bench_exits_non_zero_when_ngspice_fails(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("the kit under PDK_ROOT is needed")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: Transient op failed, timestep too small'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    env = dict(os.environ, PATH=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        env.pop(name, None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "voter.py"), "--corner", "typical",
                             "--rundir", str(tmp_path / "run")], env=env, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "select_errors" not in result.stdout
    assert "failed" in result.stderr
