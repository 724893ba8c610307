"""Receiver budget tests."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from mazlib.prbs import prbs7 as reference_prbs7

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "budget_params.txt"
LANE = CASES / "budget_lane_energy.txt"

# Load the script as a module
spec = importlib.util.spec_from_file_location("budget", ROOT / "budget" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

UI = 62.5e-12
STEP = 0.25e-12
PER_BIT = 250
TARGET_Q = 4.863256500346187


def write_params(path, changes=(), drop=()):
    # Copy the synthetic case with some keys changed or dropped
    lines = []
    changes = dict(changes)
    for line in PARAMS.read_text().splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if words and words[0] in changes:
            line = f"{words[0]} {changes.pop(words[0])}"
        lines.append(line)
    lines += [f"{name} {value}" for name, value in changes.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def cursor_pulse(cursors, main=1):
    # Build a pulse of flat one-UI cursors on the budget's grid, sixteen UI long
    pulse = np.zeros(16 * PER_BIT)
    for index, value in enumerate(cursors):
        pulse[(main + index - 1) * PER_BIT:(main + index) * PER_BIT] = value
    return np.arange(pulse.size) * STEP, pulse


# Error rates

@pytest.mark.parametrize("x, expected", [
    (0.0, 0.5), (1.0, 0.15865525393145707), (3.0, 1.3498980316300933e-3), (4.0, 3.167124183311986e-5),
])
def test_q_function_known_values(x, expected):
    assert budget.q_function(x) == pytest.approx(expected, rel=1e-12)


def test_q_function_far_tail():
    # Check log10 Q where Q underflows, against the asymptotic series
    x = 40.0
    series = -x * x / 2 / math.log(10) - 0.5 * math.log10(2 * math.pi) - math.log10(x)
    series += math.log10(1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6)
    assert budget.log10_q(x) == pytest.approx(series, abs=1e-9)
    assert budget.inverse_q(1e-12) == pytest.approx(7.034483825301131, rel=1e-9)


def test_sub_error_rate_known_answer():
    # h = 200 mV and sigma = 25 mV give Q(4); half the height gives Q(2)
    assert 10 ** budget.sub_error_rate_log10(0.2, 0.025) == pytest.approx(3.167124183311986e-5, rel=1e-9)
    assert 10 ** budget.sub_error_rate_log10(0.1, 0.025) == pytest.approx(0.022750131948179195, rel=1e-9)
    with pytest.raises(budget.BudgetError):
        budget.sub_error_rate_log10(0.2, 0.0)


def test_voted_error_rate_is_three_z_squared():
    assert budget.voted_error_rate_log10(-6.0) == pytest.approx(math.log10(3e-12), abs=1e-12)
    assert budget.voted_error_rate_log10(math.log10(0.01)) == pytest.approx(math.log10(3e-4), abs=1e-12)


def test_shared_jitter_rate():
    # Check no slope against 3 z^2, then a slope against a direct integral
    assert budget.shared_jitter_voted_log10(0.05, 0.0, 0.01, 1e-12) == pytest.approx(
        math.log10(3) + 2 * budget.log10_q(5.0), abs=1e-9)
    margin, slope, noise, jitter = 0.05, 5e9, 0.01, 1e-12
    t = np.linspace(-12, 12, 200001)
    density = np.exp(-t * t / 2) / math.sqrt(2 * math.pi)
    rate = 3 * budget.q_function((margin - slope * jitter * t) / noise) ** 2
    direct = math.log10(np.trapezoid(density * rate, t))
    shared = budget.shared_jitter_voted_log10(margin, slope, noise, jitter)
    assert shared == pytest.approx(direct, abs=1e-4)
    independent = math.log10(3) + 2 * budget.log10_q(margin / math.hypot(noise, slope * jitter))
    assert shared > independent


# Front end

def test_limiter_known_answers():
    assert budget.limiter(0.1, 0.1, 4.0) == pytest.approx(0.1 / 2 ** 0.25, rel=1e-12)
    assert budget.limiter(-0.1, 0.1, 4.0) == pytest.approx(-0.1 / 2 ** 0.25, rel=1e-12)
    assert budget.limiter(10.0, 0.1, 4.0) == pytest.approx(0.1, rel=1e-6)
    assert budget.limiter(0.3, math.inf, 4.0) == 0.3
    u = np.linspace(-0.3, 0.3, 61)
    numeric = (budget.limiter(u + 1e-7, 0.12, 3.5) - budget.limiter(u - 1e-7, 0.12, 3.5)) / 2e-7
    assert np.allclose(budget.limiter_slope(u, 0.12, 3.5), numeric, rtol=1e-6)
    assert budget.limiter_slope(0.0, 0.12, 3.5) == 1.0


def test_pulse_response_gain_and_delay():
    params = budget.read_params(PARAMS)
    time, pulse = budget.pulse_response(params)
    assert time[1] - time[0] == pytest.approx(STEP)

    # Sum the cursors at any phase for the DC gain
    sums = pulse[:16 * PER_BIT].reshape(16, PER_BIT).sum(axis=0)
    assert np.allclose(sums, params["gain_ohm"], rtol=2e-3)

    # Move the delay and the peak follows it
    later = budget.pulse_response({**params, "delay_s": 45e-12})[1]
    shift = (np.argmax(later) - np.argmax(pulse)) * STEP
    assert shift == pytest.approx(25e-12, abs=STEP)

    # A pulse that does not settle in the span raises
    with pytest.raises(budget.BudgetError, match="settle"):
        budget.pulse_response({**params, "pole_hz": 0.3e9})


def test_prbs7_matches_reference():
    bits = budget.prbs7(300)
    assert np.array_equal(bits, reference_prbs7(300, 0x7F))
    assert np.array_equal(bits[:127], bits[127:254])
    assert budget.prbs7().sum() == 64


# Eye

def test_worst_edges_both_orders():
    levels = np.array([0.30, 0.10, -0.20, -0.05])
    slopes = np.array([1.0, -3.0, 2.0, 0.0])
    ones = np.array([True, True, False, False])
    forward = budget.worst_edges(levels, slopes, ones)
    backward = budget.worst_edges(levels[::-1], slopes[::-1], ones[::-1])
    for result in (forward, backward):
        assert result[0] == pytest.approx(0.15)
        assert result[1] == pytest.approx(3.0)
        assert result[2:] == pytest.approx((0.10, -0.05))
    with pytest.raises(budget.BudgetError):
        budget.worst_edges(levels, slopes, np.ones(4, dtype=bool))


@pytest.mark.parametrize("cursors, main", [
    ([1.0, 0.2], 1), ([0.2, 1.0], 2), ([1.0, -0.2], 1), ([-0.2, 1.0], 2),
])
def test_eye_one_side_cursor_known_answer(cursors, main):
    # Post-cursor or pre-cursor of either sign closes the eye by the same 20%
    time, pulse = cursor_pulse(cursors, main)
    amplitude = 0.05
    eye = budget.eye_at(time, pulse, amplitude, math.inf, 4.0)
    assert eye.height_v == pytest.approx(2 * amplitude * 0.8, rel=1e-9)
    assert eye.one_level_v == pytest.approx(amplitude * 0.8, rel=1e-9)
    limited = budget.eye_at(time, pulse, amplitude, 0.05, 4.0)
    assert limited.height_v == pytest.approx(2 * budget.limiter(amplitude * 0.8, 0.05, 4.0), rel=1e-9)


def test_eye_peak_pattern_known_answer():
    # Every pattern of three cursors is in PRBS7, so both cases agree
    time, pulse = cursor_pulse([1.0, 0.25, -0.1])
    for pattern in ("prbs7", "peak"):
        eye = budget.eye_at(time, pulse, 0.02, math.inf, 4.0, pattern)
        assert eye.height_v == pytest.approx(2 * 0.02 * 0.65, rel=1e-9)
    with pytest.raises(budget.BudgetError):
        budget.eye_at(time, pulse, 0.02, math.inf, 4.0, "prbs9")


def test_eye_picks_best_phase_both_orders():
    # A pulse that ramps up or down gives the same eye, at mirrored phases
    ramp = np.linspace(0.5, 1.0, PER_BIT)
    for shape in (ramp, ramp[::-1]):
        pulse = np.zeros(16 * PER_BIT)
        pulse[PER_BIT:2 * PER_BIT] = shape
        pulse[2 * PER_BIT:3 * PER_BIT] = 0.1
        eye = budget.eye_at(np.arange(pulse.size) * STEP, pulse, 0.01, math.inf, 4.0)
        assert eye.height_v == pytest.approx(2 * 0.01 * 0.9, rel=1e-9)


# Sensitivity

def test_sensitivity_closed_form_flat_front_end(tmp_path):
    # Wide band and no limiter: h = gain * share * I, so I = 2 q sigma / (gain * share)
    path = write_params(tmp_path / "flat.txt", {"pole_hz": 1e12, "pole_q": 0.5, "delay_s": 5e-12, "limit_v": 1e6})
    params = budget.read_params(path)
    result = budget.Budget(params, jitter_s=0.0).sensitivity()
    expected = 2 * TARGET_Q * params["noise_v_rms"] / (params["gain_ohm"] * params["photocurrent_share"]) * 1e6
    assert result == pytest.approx(expected, rel=0.01)
    print(f"budget: flat front end, sensitivity {result:.3f} uApp against {expected:.3f}")


def test_sensitivity_closed_form_with_jitter(tmp_path):
    # Without the limiter the eye and the slope scale with the current
    path = write_params(tmp_path / "linear.txt", {"limit_v": 1e6})
    model = budget.Budget(budget.read_params(path), jitter_s=2e-12)
    unit = model.estimate(1.0)
    height, slope = unit.eye.height_v, unit.eye.steepest_v_per_s
    noise = model.params["noise_v_rms"]
    expected = 2 * TARGET_Q * noise / math.sqrt(height ** 2 - (2 * TARGET_Q * slope * 2e-12) ** 2)
    result = model.sensitivity()
    assert result == pytest.approx(expected, rel=0.01)
    assert result > budget.Budget(model.params, jitter_s=0.0).sensitivity()
    assert model.estimate(result).voted_log10 == pytest.approx(-12.0, abs=1e-6)


def test_limiter_raises_sensitivity():
    params = budget.read_params(PARAMS)
    limited = budget.Budget(params).sensitivity()
    linear = budget.Budget(params, use_limiter=False).sensitivity()
    assert limited > linear


def test_sensitivity_out_of_reach_raises(tmp_path):
    # A limit below 4.9 sigma never reaches the target
    path = write_params(tmp_path / "low_limit.txt", {"limit_v": 0.04})
    with pytest.raises(budget.BudgetError, match="stays above"):
        budget.Budget(budget.read_params(path)).sensitivity()


# Input files

def test_read_params_case():
    params = budget.read_params(PARAMS)
    assert params["gain_ohm"] == 10000.0
    assert params["photocurrent_share"] == pytest.approx(1 / 3, rel=1e-5)


@pytest.mark.parametrize("key", ["gain_ohm", "noise_v_rms", "limit_order", "noise_input_a_rms", "dac_step_v"])
def test_missing_key_raises(tmp_path, key):
    with pytest.raises(budget.BudgetError, match=key):
        budget.read_params(write_params(tmp_path / "params.txt", drop=[key]))


@pytest.mark.parametrize("line, match", [
    ("gain_ohm 1e4 ohm", "expected"),
    ("gain_ohm ten", "no number"),
    ("gain_ohm nan", "not finite"),
    ("noise_v_rms 0.02", "twice"),
    ("noise_v_rms", "expected"),
])
def test_garbled_params_raise(tmp_path, line, match):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.read_text() + line + "\n")
    with pytest.raises(budget.BudgetError, match=match):
        budget.read_params(path)


@pytest.mark.parametrize("key, value", [("gain_ohm", -1e4), ("noise_v_rms", 0), ("photocurrent_share", 1.5)])
def test_impossible_values_raise(tmp_path, key, value):
    with pytest.raises(budget.BudgetError, match=key):
        budget.read_params(write_params(tmp_path / "params.txt", {key: value}))


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.read_params(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.read_params(tmp_path / "empty.txt")


def test_energy_case_adds_up():
    total, blocks = budget.read_energy(LANE)
    assert total == 10.0
    assert len(blocks) == 5
    added, mismatch = budget.check_energy(total, blocks)
    assert added == pytest.approx(10.02)
    assert mismatch == pytest.approx(0.2)


@pytest.mark.parametrize("old, new, match", [
    ("energy_pj_per_bit = 10.000", "energy_pj_per_bit = 9.000", "add up"),
    ("energy_pj_per_bit = 10.000", "energy_pj_per_bit = 11.000", "add up"),
    ("energy_pj_per_bit = 10.000\n", "", "no energy_pj_per_bit"),
    ("= 3.000", "= 3.0x0", "unparsed"),
    ("= 3.000", "= inf", "not finite"),
    ("energy_samplers_dacs", "energy_front_end", "twice"),
    ("energy_pj_per_bit = 10.000\n", "energy_pj_per_bit = 10.000\nenergy_pj_per_bit = 10.000\n", "twice"),
])
def test_bad_lane_energy_raises(tmp_path, old, new, match):
    path = tmp_path / "lane.txt"
    path.write_text(LANE.read_text().replace(old, new))
    with pytest.raises(budget.BudgetError, match=match):
        total, blocks = budget.read_energy(path)
        budget.check_energy(total, blocks)


# Command line

def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line {line!r}"
        values[name] = float(value)
    return values


def test_command_line_with_energy(capsys):
    assert budget.main([str(PARAMS), "--energy", str(LANE), "--jitter-ps", "0.3"]) == 0
    out, err = capsys.readouterr()
    values = figures(out)
    for name in ("noise_input_ua_rms", "eye_height_mv", "sub_error_rate_log10", "voted_error_rate_log10",
                 "sensitivity_uapp", "energy_pj_per_bit"):
        assert name in values
    assert values["jitter_ps_rms"] == 0.3
    assert values["noise_input_ua_rms"] == pytest.approx(1.0)
    assert values["noise_dac_steps"] == pytest.approx(6.25)
    assert values["voted_error_rate_log10"] == pytest.approx(math.log10(3) + 2 * values["sub_error_rate_log10"],
                                                             abs=2e-3)
    assert values["energy_pj_per_bit"] == 10.0
    assert "model estimates" in err and "sensitivity" in err


def test_command_line_without_energy(capsys):
    assert budget.main([str(PARAMS)]) == 0
    out, err = capsys.readouterr()
    assert "energy_pj_per_bit" not in figures(out)
    assert "not given" in err


@pytest.mark.parametrize("arguments", [
    ["absent_params.txt"],
    [str(LANE)],
    [str(PARAMS), "--energy", "absent_lane.txt"],
    [str(PARAMS), "--jitter-ps", "-1"],
    [str(PARAMS), "--target", "2"],
])
def test_command_line_failures(capsys, arguments):
    assert budget.main(arguments) == 1
    assert "failed" in capsys.readouterr().err
