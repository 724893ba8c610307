"""Trim bench measurements"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402
from mazlib import MeasurementError, bench, operating, prbs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SENT = prbs.prbs7(260)


def decisions(phase, latency, count=120, flips=()):
    """A half-rate sampler's decisions of SENT, late by latency decisions, with some bits flipped."""
    stream = SENT[phase::2]
    received = np.concatenate((np.zeros(latency, dtype=np.uint8), stream))[:count].copy()
    for index in flips:
        received[index] ^= 1
    return received


# Alignment

def test_align_finds_phase_latency_and_errors():
    received = decisions(1, 3, flips=(10, 40, 41, 90))
    counts, phase, latency = trim.align(SENT, [received])
    assert (phase, latency) == (1, 3)
    assert counts == [(4, 117)]


def test_align_tells_the_two_phases_apart():
    _, phase, latency = trim.align(SENT, [decisions(0, 2)])
    assert (phase, latency) == (0, 2)


def test_align_counts_a_failing_run_at_the_clean_run_alignment_in_either_order():
    clean = decisions(0, 1)
    stuck = np.zeros(120, dtype=np.uint8)
    ones = int(np.count_nonzero(SENT[0::2][:119]))
    counts, phase, latency = trim.align(SENT, [stuck, clean])
    assert (phase, latency) == (0, 1)
    assert counts == [(ones, 119), (0, 119)]
    counts, _, _ = trim.align(SENT, [clean, stuck])
    assert counts == [(0, 119), (ones, 119)]


def test_align_fails_without_any_alignment():
    with pytest.raises(MeasurementError, match="no run shows"):
        trim.align(SENT, [np.zeros(120, dtype=np.uint8), np.ones(120, dtype=np.uint8)])


def test_align_fails_when_runs_disagree():
    with pytest.raises(MeasurementError, match="different alignments"):
        trim.align(SENT, [decisions(0, 1), decisions(0, 4)])


def test_align_fails_on_too_few_bits():
    with pytest.raises(MeasurementError, match="too few bits"):
        trim.align(SENT, [decisions(0, 1, count=40)])


def test_align_fails_on_garbled_decisions():
    received = decisions(0, 1).astype(int)
    received[5] = 2
    with pytest.raises(MeasurementError):
        trim.align(SENT, [received])
    with pytest.raises(MeasurementError):
        trim.align(SENT, [])


# Reading decisions

def clocked_output(bits, change=8e-12, step=1e-12):
    """Clock with falling crossings at 100 ps + k * 125 ps and an output that takes bit k 8 ps after crossing k."""
    t = np.arange(0.0, 100e-12 + (len(bits) + 1) * trim.CLOCK_PERIOD, step)
    clock = np.cos(2 * np.pi * (t - 100e-12 + trim.CLOCK_PERIOD / 4) / trim.CLOCK_PERIOD)
    index = np.floor((t - 100e-12 - change) / trim.CLOCK_PERIOD).astype(int)
    output = np.where(index >= 0, np.where(np.asarray(bits)[np.clip(index, 0, len(bits) - 1)] == 1, 0.25, -0.25),
                      -0.25)
    return t, clock, output


def test_read_decisions_takes_each_bit_after_its_falling_edge():
    sent = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1]
    t, clock, output = clocked_output(sent)
    edges, read = trim.read_decisions(t, clock, output, 50e-12)
    assert np.allclose(edges[:3], [100e-12, 225e-12, 350e-12], atol=0.5e-12)
    assert len(read) >= len(sent)
    assert list(read[:len(sent)]) == sent


def test_read_decisions_before_a_late_output_change_reads_the_bit_before():
    sent = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1]
    t, clock, output = clocked_output(sent, change=70e-12)
    _, read = trim.read_decisions(t, clock, output, 50e-12)
    assert list(read[1:len(sent)]) == sent[:-1]


def test_read_decisions_on_the_rising_edges_finds_them():
    t, clock, output = clocked_output([1, 0, 1, 1, 0, 0])
    edges, _ = trim.read_decisions(t, -clock, output, 50e-12)
    assert np.allclose(edges[:2], [162.5e-12, 287.5e-12], atol=0.5e-12)


def test_read_decisions_fails_on_an_irregular_clock():
    t, clock, output = clocked_output([1, 0, 1, 0, 1, 0])
    clock = np.where((t > 300e-12) & (t < 420e-12), 1.0, clock)
    with pytest.raises(MeasurementError, match="one clock period"):
        trim.read_decisions(t, clock, output, 50e-12)


def test_read_decisions_fails_without_edges():
    t = np.linspace(0, 1e-9, 200)
    with pytest.raises(MeasurementError, match="falling"):
        trim.read_decisions(t, np.ones_like(t), np.ones_like(t), 0.0)


# Direction of the ones with the code

def test_ones_direction_falling_and_rising_in_any_order():
    falling = [(0, 1.0), (127, 0.0), (64, 0.0), (32, 1.0), (48, 0.0), (40, 0.83)]
    assert trim.ones_direction(falling) == -1
    assert trim.ones_direction(falling[::-1]) == -1
    rising = [(code, 1.0 - share) for code, share in falling]
    assert trim.ones_direction(rising) == +1
    assert trim.ones_direction(rising[::-1]) == +1


def test_ones_direction_fails_on_overlap_one_kind_or_garbled_shares():
    with pytest.raises(MeasurementError, match="overlap"):
        trim.ones_direction([(0, 1.0), (127, 0.0), (64, 1.0), (32, 0.0)])
    with pytest.raises(MeasurementError, match="one kind"):
        trim.ones_direction([(0, 1.0), (127, 1.0)])
    with pytest.raises(MeasurementError, match="out of range"):
        trim.ones_direction([(0, 1.5), (127, 0.0)])
    with pytest.raises(MeasurementError, match="half"):
        trim.ones_direction([(0, 1.0), (127, 0.0), (64, 0.5)])


def test_model_and_calibration_directions_of_the_project():
    assert trim.model_direction() == -1
    assert trim.logic_direction() == -1


def test_model_direction_follows_table_and_comparison():
    assert trim.model_direction(CASES / "trim_params_falling.txt") == +1
    assert trim.model_direction(source=CASES / "trim_model_below.sv") == +1
    assert trim.model_direction(CASES / "trim_params_falling.txt", CASES / "trim_model_below.sv") == -1


def test_model_direction_fails_on_a_garbled_table():
    with pytest.raises(MeasurementError):
        trim.model_direction(CASES / "trim_params_garbled.txt")
    with pytest.raises(MeasurementError, match="single comparison"):
        trim.model_direction(source=CASES / "trim_cal_garbled.sv")


def test_logic_direction_follows_the_calibration_step():
    assert trim.logic_direction(CASES / "trim_cal_reversed.sv") == +1
    with pytest.raises(MeasurementError):
        trim.logic_direction(CASES / "trim_cal_garbled.sv")


# Trim search

def quiet(crossing, direction=-1):
    """Ones share of a quiet input whose threshold crosses it between crossing and crossing + 1."""
    def measure(code):
        below = code <= crossing
        return 1.0 if below == (direction < 0) else 0.0
    return measure


@pytest.mark.parametrize("crossing", [0, 37, 63, 64, 100, 126])
def test_trim_search_finds_the_crossing(crossing):
    code, trials = trim.trim_search(quiet(crossing))
    assert code == crossing
    assert [trial[0] for trial in trials[:3]] == [0, 127, 64]
    assert len(trials) == 9
    assert trim.ones_direction(trials) == -1


def test_trim_search_in_the_other_direction():
    code, trials = trim.trim_search(quiet(37, +1), direction=+1)
    assert code == 37
    assert trim.ones_direction(trials) == +1


def test_trim_search_with_the_wrong_sign_ends_at_a_rail_and_shows_it():
    code, trials = trim.trim_search(quiet(37, +1), direction=-1)
    assert code in (0, 127)
    assert trim.ones_direction(trials) == +1


# Mismatch sample

def sampler_cells():
    text = "\n".join((bench.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in trim.CELLS)
    text += (bench.ROOT / "circuits" / "subreceiver.sp").read_text()
    cells = operating.read_subckts(text)
    top = operating.read_top_instances(trim.DECK.read_text())
    return cells, top


def test_mismatch_sample_of_the_even_sampler():
    devices = trim.sampler_devices(*sampler_cells())
    assert all(path.startswith("xsr.xse.") for path in devices)
    areas = trim.mismatch_sample(devices)
    assert areas == pytest.approx({
        "xsr.xse.xms.xfront.xqinp": 0.75, "xsr.xse.xms.xfront.xqinn": 1.25,
        "xsr.xse.xms.xfront.xqsp": 0.75, "xsr.xse.xms.xfront.xqsn": 1.25,
        "xsr.xse.xms.xfront.xmaster.xqdp": 0.75, "xsr.xse.xms.xfront.xmaster.xqdn": 1.25})
    mirrored = trim.mismatch_sample(devices, sign=-1)
    assert mirrored["xsr.xse.xms.xfront.xqinp"] == pytest.approx(1.25)
    assert mirrored["xsr.xse.xms.xfront.xqinn"] == pytest.approx(0.75)


def test_mismatch_sample_fails_on_a_missing_device_or_bad_size():
    devices = trim.sampler_devices(*sampler_cells())
    with pytest.raises(MeasurementError, match="xqsn"):
        trim.mismatch_sample([path for path in devices if not path.endswith(".xqsn")])
    with pytest.raises(MeasurementError):
        trim.mismatch_sample(devices, sigmas=-1)
    with pytest.raises(MeasurementError):
        trim.mismatch_sample(devices, sigmas=12)
    with pytest.raises(MeasurementError):
        trim.mismatch_sample(devices, sign=0)


def test_mismatch_lines_alter_each_area():
    lines = trim.mismatch_lines({"xsr.xse.xms.xfront.xqinp": 0.75})
    assert lines[1:] == [".control", "alter @q.xsr.xse.xms.xfront.xqinp.qnpn13g2[area]=0.75", ".endc"]


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_altered_area_scales_the_collector_current(tmp_path):
    header = subprocess.run([str(bench.ROOT / "benches" / "corner_header.sh"), "typical"],
                            check=True, capture_output=True, text=True).stdout
    (tmp_path / "header.sp").write_text(header)
    lines = trim.mismatch_lines({"x1": 1.25})
    deck = ["* area alter", ".include header.sp", "vb b 0 dc 0.8", "vc c 0 dc 1.0", "x1 c b 0 0 npn13G2 Nx=1",
            ".control", "op", "print i(vc)", ".endc", *lines, ".control", "op", "print i(vc)", ".endc", ".end"]
    (tmp_path / "area.sp").write_text("\n".join(deck) + "\n")
    log = bench.run_ngspice(tmp_path, "area.sp")
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("i(vc)")]
    assert len(values) == 2
    assert values[1] / values[0] == pytest.approx(1.25, rel=0.02)


# Deck pieces

def test_code_lines_drive_each_bit():
    lines = trim.code_lines(37, 64)
    assert "rce0 vdd ce0 1k" in lines and "rce1 0 ce1 1k" in lines and "rce5 vdd ce5 1k" in lines
    assert "rco6 vdd co6 1k" in lines and "rco0 0 co0 1k" in lines
    assert len(lines) == 14
    with pytest.raises(MeasurementError):
        trim.code_lines(128)


def test_clock_start_keeps_the_lane_sampling_phase():
    start = trim.clock_start()
    assert trim.T_CLOCK - 10e-12 <= start < trim.T_CLOCK - 10e-12 + trim.CLOCK_PERIOD
    centre = trim.T_DATA + trim.UI / 2
    assert (start + 10e-12 - centre - trim.DATA_PHASE) / trim.CLOCK_PERIOD == pytest.approx(
        round((start + 10e-12 - centre - trim.DATA_PHASE) / trim.CLOCK_PERIOD), abs=1e-9)


def test_front_end_names_map_into_the_sub_receiver():
    names = trim.front_end_names({"in": 0.9, "anode": 0.9, "b_tia": 1.5, "tout": 1.2, "xtia.fb": 1.1,
                                  "vcc_tia": 2.5, "xwire_smp.x": 1.0, "xdiode.junction": 0.9, "xpa1#branch": 0.0})
    assert names == {"in": 0.9, "anode": 0.9, "b_tia": 1.5, "xsr.tout": 1.2, "xsr.xtia.fb": 1.1,
                     "xdiode.junction": 0.9}


# Offset and error kinds

def test_offset_estimate_from_the_project_table_and_a_known_one():
    table = [0.0016 * (code - 64) for code in range(128)]
    assert trim.offset_estimate(34, table) == pytest.approx(0.0016 * 29.5)
    assert trim.offset_estimate(94, table) == pytest.approx(-0.0016 * 30.5)
    assert trim.offset_estimate(127, table) == pytest.approx(-0.0016 * 63)
    fitted = trim.model_thresholds()
    assert 0.040 < trim.offset_estimate(34, fitted) < 0.055
    with pytest.raises(MeasurementError):
        trim.offset_estimate(128, table)


def test_model_thresholds_fail_on_a_short_table():
    with pytest.raises(MeasurementError, match="each of 128"):
        trim.model_thresholds(CASES / "trim_params_short.txt")


def test_error_kinds_count_each_way():
    received = decisions(1, 2, flips=(5, 6, 7, 50))
    stream = SENT[1::2]
    wanted = [stream[index - 2] for index in (5, 6, 7, 50)]
    lost, gained = trim.error_kinds(SENT, received, 1, 2)
    assert (lost, gained) == (sum(wanted), 4 - sum(wanted))
    with pytest.raises(MeasurementError):
        trim.error_kinds(SENT, received.astype(int) * 3, 1, 2)


# Start check

def test_settledness_reads_residual_and_drift_before_data():
    t = np.linspace(0, 1e-9, 101)
    data = {"time": t, "v(xsr.smp)": np.where(t < 0.5e-9, 1.502, 1.6), "v(xsr.smn)": np.full_like(t, 1.5),
            "v(xsr.xofs.x)": np.where(t < 0.3e-9, 1.503, 1.507)}
    residual, drift = trim.settledness(data, 1.503, 0.4e-9)
    assert residual == pytest.approx(0.002)
    assert drift == pytest.approx(0.004)
    residual, _ = trim.settledness(data, 1.503, 0.8e-9)
    assert residual == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        trim.settledness(data, 1.503, -1e-9)
