"""Sub-receiver model fit"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_fit  # noqa: E402
from mazlib import MeasurementError  # noqa: E402
from mazlib.waves import read_wrdata  # noqa: E402


def synthetic_ac(gain, pole_hz, pole_q, delay, points=2000, step=50e6):
    frequency = step * np.arange(1, points + 1)
    return frequency, model_fit.model_transfer(frequency, gain, pole_hz, pole_q, delay)


# Linear fit

@pytest.mark.parametrize("gain, pole_hz, pole_q, delay", [
    (15e3, 9e9, 0.8, 25e-12),
    (20e3, 6e9, 1.1, 12e-12),
])
def test_fit_linear_recovers_a_complex_pair(gain, pole_hz, pole_q, delay):
    print(f"fitting {gain:g} ohm, {pole_hz / 1e9:g} GHz at Q {pole_q}, {delay * 1e12:g} ps")
    params, errors = model_fit.fit_linear(*synthetic_ac(gain, pole_hz, pole_q, delay))
    print(params, errors)
    assert params["gain_ohm"] == pytest.approx(gain, rel=0.01)
    assert params["pole_hz"] == pytest.approx(pole_hz, rel=0.02)
    assert params["pole_q"] == pytest.approx(pole_q, rel=0.02)
    assert params["delay_s"] == pytest.approx(delay, abs=0.5e-12)
    assert errors["linear_fit_error"] < 1e-3


def test_fit_linear_recovers_two_real_poles():
    low, high, delay = 5e9, 15e9, 30e-12
    pole_hz = math.sqrt(low * high)
    pole_q = pole_hz / (low + high)
    params, _ = model_fit.fit_linear(*synthetic_ac(12e3, pole_hz, pole_q, delay))
    poles = model_fit.pole_pair(params["pole_hz"], params["pole_q"])
    print(f"poles {poles}, delay {params['delay_s']}")
    assert poles is not None
    assert poles[0] == pytest.approx(low, rel=0.05)
    assert poles[1] == pytest.approx(high, rel=0.05)
    assert params["delay_s"] == pytest.approx(delay, abs=0.5e-12)


def test_fit_linear_keeps_an_inverted_sign():
    params, _ = model_fit.fit_linear(*synthetic_ac(-15e3, 9e9, 0.8, 25e-12))
    assert params["gain_ohm"] == pytest.approx(-15e3, rel=0.01)
    assert params["delay_s"] == pytest.approx(25e-12, abs=0.5e-12)


def test_pole_pair_is_none_for_complex_poles():
    assert model_fit.pole_pair(10e9, 0.8) is None
    low, high = model_fit.pole_pair(10e9, 0.4)
    assert low * high == pytest.approx(1e20)
    assert (low + high) == pytest.approx(10e9 / 0.4)


def test_unit_pulse_spectrum_at_dc_is_its_area():
    spectrum = model_fit.unit_pulse_spectrum([0.0, 1e9])
    assert spectrum[0] == pytest.approx(model_fit.UI)
    assert abs(spectrum[1]) < model_fit.UI


def test_measured_pulse_rejects_an_uneven_grid():
    frequency, response = synthetic_ac(15e3, 9e9, 0.8, 25e-12)
    frequency = frequency.copy()
    frequency[10] += 1e6
    with pytest.raises(MeasurementError, match="uniform"):
        model_fit.measured_pulse(frequency, response)


def test_measured_pulse_rejects_a_response_cut_too_early():
    frequency, response = synthetic_ac(15e3, 9e9, 0.8, 25e-12, points=400)
    with pytest.raises(MeasurementError, match="midband"):
        model_fit.measured_pulse(frequency, response)


def test_measured_pulse_rejects_nan():
    frequency, response = synthetic_ac(15e3, 9e9, 0.8, 25e-12)
    response = response.copy()
    response[50] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        model_fit.measured_pulse(frequency, response)


# Limiter

def sweep(function, points=301, half=0.06, gain=16.0, shift=0.4e-3, offset=1e-3):
    x = np.linspace(-half, half, points)
    return x, function(gain * (x - shift)) + offset


def test_fit_limiter_recovers_a_knee():
    x, y = sweep(lambda u: model_fit.knee(u, 0.135, 4.0))
    fit = model_fit.fit_limiter(x, y)
    print(fit)
    assert fit["limit_v"] == pytest.approx(0.135, rel=0.01)
    assert fit["limit_order"] == pytest.approx(4.0, rel=0.05)
    assert fit["limit_fit_error_v"] < 0.2e-3
    assert fit["limit_gain"] == pytest.approx(16.0, rel=0.05)


def test_fit_limiter_recovers_a_tanh_in_its_comparison():
    x, y = sweep(lambda u: model_fit.tanh_limit(u, 0.14))
    fit = model_fit.fit_limiter(x, y)
    print(fit)
    assert fit["tanh_limit_v"] == pytest.approx(0.14, rel=0.01)
    assert fit["tanh_fit_error_v"] < 0.2e-3


def test_fit_limiter_uses_only_the_monotonic_span():
    x, y = sweep(lambda u: model_fit.knee(u, 0.135, 4.0))
    fold = np.abs(x) > 0.035
    y = y - fold * np.sign(x) * 2 * (np.abs(x) - 0.035)
    fit = model_fit.fit_limiter(x, y)
    assert fit["limit_v"] == pytest.approx(0.135, rel=0.02)
    assert fit["limit_range_v"] < 16.0 * 0.036


def test_fit_limiter_rejects_an_inverted_sweep():
    x, y = sweep(lambda u: model_fit.knee(u, 0.135, 4.0))
    with pytest.raises(MeasurementError):
        model_fit.fit_limiter(x, -y)


def test_fit_limiter_rejects_nan():
    x, y = sweep(lambda u: model_fit.knee(u, 0.135, 4.0))
    y[100] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.fit_limiter(x, y)


def test_knee_limits_and_keeps_small_signals():
    assert model_fit.knee(1e-4, 0.135, 4.0) == pytest.approx(1e-4, rel=1e-6)
    assert model_fit.knee(100.0, 0.135, 4.0) == pytest.approx(0.135, rel=1e-6)
    assert model_fit.knee(-100.0, 0.135, 4.0) == pytest.approx(-0.135, rel=1e-6)


# Model eye

PARAMS = {"gain_ohm": 15e3, "pole_hz": 40e9, "pole_q": 0.5, "delay_s": 20e-12,
          "limit_v": 0.135, "limit_order": 4.0}


def test_model_eye_is_linear_for_small_currents():
    small = model_fit.model_eye(1.0, PARAMS, 0.0)
    double = model_fit.model_eye(2.0, PARAMS, 0.0)
    print(f"eye {small * 1e3:.3f} mV at 1 uApp, {double * 1e3:.3f} mV at 2 uApp")
    swing = 15e3 * 1e-6 / model_fit.SUBDIODES
    assert small == pytest.approx(swing, rel=0.05)
    assert double == pytest.approx(2 * small, rel=0.01)


def test_model_eye_saturates_at_the_limit():
    eye = model_fit.model_eye(3000.0, PARAMS, 0.002)
    assert eye == pytest.approx(2 * 0.135, rel=0.01)


def test_agreement_in_percent_and_against_nothing():
    assert model_fit.agreement(0.11, 0.1) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        model_fit.agreement(0.1, 0.0)


def test_clock_start_puts_rising_edges_at_the_peaks():
    peak = 87e-12
    first = model_fit.clock_start(peak)
    rise = first + 72.5e-12 + 10e-12
    steps = (model_fit.T_DATA + peak - rise) / model_fit.CLOCK_PERIOD
    assert first >= 50e-12
    assert steps == pytest.approx(round(steps), abs=1e-6)


# Missing or garbled ngspice output

def test_tagged_values_read_echo_lines():
    values = model_fit.tagged_values("noise\n@@ output_noise_v_rms 1.5e-2\nother\n")
    assert values == {"output_noise_v_rms": 0.015}


def test_tagged_values_reject_an_empty_echo():
    # A failed analysis leaves its vector undefined, and the echo prints nothing after the name
    with pytest.raises(MeasurementError, match="unparsed"):
        model_fit.tagged_values("@@ output_noise_v_rms \n")


def test_tagged_values_reject_nan():
    with pytest.raises(MeasurementError):
        model_fit.tagged_values("@@ output_noise_v_rms nan\n")


def test_require_names_what_is_missing():
    with pytest.raises(MeasurementError, match="output_noise_v_rms"):
        model_fit.require({}, ["output_noise_v_rms"])


def test_assigned_values_and_a_missing_delay():
    values = model_fit.assigned_values("checked = 3.6e+01\nerrors = 0.0e+00\ndelay_even = 8.2e-12\n")
    assert values["delay_even"] == pytest.approx(8.2e-12)
    with pytest.raises(MeasurementError, match="delay_odd"):
        model_fit.require(values, ["delay_odd"])


def test_cost_needs_the_rusage_line():
    assert model_fit.cost("Total analysis time (seconds) = 12.5\n") == pytest.approx(12.5)
    with pytest.raises(MeasurementError):
        model_fit.cost("ngspice-45 done\n")


def test_missing_ac_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "model_fit_ac.txt", ["transimpedance"])


def test_garbled_ac_output_raises(tmp_path):
    path = tmp_path / "model_fit_ac.txt"
    path.write_text(" frequency transimpedance transimpedance\n 5e7 1.7e4 1.8e3\n 1e8 1.8e4\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["transimpedance"])


def test_fresh_removes_an_old_output(tmp_path):
    path = tmp_path / "model_fit_eye.txt"
    path.write_text("old\n")
    model_fit.fresh(path)
    assert not path.exists()


# Parameter file

def test_params_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    model_fit.write_params(path, {"gain_ohm": 18201.5, "dac_threshold_v_0": -0.102406})
    assert model_fit.read_params(path) == {"gain_ohm": 18201.5, "dac_threshold_v_0": -0.102406}


def test_params_refuse_nan(tmp_path):
    with pytest.raises(MeasurementError):
        model_fit.write_params(tmp_path / "model_params.txt", {"gain_ohm": float("nan")})


def test_read_params_rejects_a_garbled_line(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("gain_ohm 18201.5\nlimit_v\n")
    with pytest.raises(MeasurementError, match="name value"):
        model_fit.read_params(path)


def test_eye_run_for_the_offset_alone_stops_after_its_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(model_fit, "start", lambda *args: {})
    monkeypatch.setattr(model_fit, "run_started", lambda *args: "Total analysis time (seconds) = 1.5\n")
    monkeypatch.setattr(model_fit, "read_wrdata",
                        lambda *args: {"time": np.array([0.0, 4e-12]), "sampler_input": np.array([2e-3, 3e-3])})
    height, offset, cpu = model_fit.run_eye(tmp_path, "header.sp", "cells.sp", 2.5, 1.2, 100.0, 30e-12, {},
                                            offset_only=True)
    assert height is None and offset == pytest.approx(2e-3) and cpu == pytest.approx(1.5)
    values = (tmp_path / "model_fit_values.sp").read_text()
    assert f".param t_stop={model_fit.OFFSET_STOP:.9g}" in values
    assert model_fit.OFFSET_STOP <= model_fit.MAX_STEP
