"""Eye opening tests."""

import numpy as np
import pytest

from mazlib import MeasurementError
from mazlib.eye import eye_opening
from mazlib.prbs import prbs7

UI = 62.5e-12
STEP = 1 / 64


def nrz(bits, rise, amplitude, offset=0.0, skew=0.0, levels=None):
    # Build NRZ with linear edges centred on the bit boundaries, rising edges late by skew
    bits = np.asarray(bits, dtype=int)
    if levels is None:
        levels = amplitude * (2 * bits - 1)
    t = [0.0]
    v = [levels[0]]
    for k in range(1, len(bits)):
        shift = skew if bits[k] > bits[k - 1] else -skew if bits[k] < bits[k - 1] else 0.0
        t += [k * UI - rise / 2 + shift, k * UI + rise / 2 + shift]
        v += [levels[k - 1], levels[k]]
    t.append(len(bits) * UI)
    v.append(levels[-1])
    return np.array(t), np.array(v) + offset


@pytest.mark.parametrize("start", [0.0, 0.5 * UI, 0.37 * UI, 0.93 * UI])
def test_ideal_eye_any_start_phase(start):
    t, v = nrz(prbs7(127), 0.3 * UI, 0.1)
    height, width = eye_opening(t, v, UI, start)
    assert height == pytest.approx(0.2, rel=1e-9)
    assert width == pytest.approx(1.0, abs=STEP)


@pytest.mark.parametrize("level, expected", [(0.1, 0.85), (0.05, 0.925), (0.15, 0.775)])
def test_width_at_level_follows_rise_time(level, expected):
    # Width above a level L is 1 - (L / 2A) * rise / ui for linear edges
    t, v = nrz(prbs7(127), 0.3 * UI, 0.1)
    _, width = eye_opening(t, v, UI, 0.2 * UI, level=level)
    assert width == pytest.approx(expected, abs=STEP)


def test_width_at_full_height_is_flat_top():
    t, v = nrz(prbs7(127), 0.3 * UI, 0.1)
    _, width = eye_opening(t, v, UI, 0.2 * UI, level=0.2 * (1 - 1e-9))
    assert width == pytest.approx(1 - 0.3, abs=STEP)


@pytest.mark.parametrize("skew, expected", [(0.1 * UI, 0.85), (0.2 * UI, 0.65), (-0.15 * UI, 0.75)])
def test_crossing_spread_narrows_width(skew, expected):
    # Rising edges late and falling edges early by skew leave 1 - 2 * skew + rise open
    t, v = nrz(prbs7(127), 0.05 * UI, 0.1, skew=skew)
    height, width = eye_opening(t, v, UI, 0.0)
    assert height == pytest.approx(0.2, rel=1e-9)
    assert width == pytest.approx(expected, abs=2 * STEP)


def test_offset_keeps_height_and_width():
    t, v = nrz(prbs7(127), 0.3 * UI, 0.1)
    reference = eye_opening(t, v, UI, 0.0, level=0.1)
    for offset in (0.05, -0.07):
        shifted = eye_opening(t, v + offset, UI, 0.0, level=0.1)
        assert shifted == pytest.approx(reference, abs=1e-9)


def test_height_scales_with_amplitude():
    t, v = nrz(prbs7(127), 0.3 * UI, 0.1)
    assert eye_opening(t, v / 2, UI, 0.0)[0] == pytest.approx(0.1, rel=1e-9)
    assert eye_opening(t, -v, UI, 0.0)[0] == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("early", [True, False])
def test_weakest_one_and_zero_set_height(early):
    # One low 1 and one high 0, both isolated bits, placed early or late in the record
    bits = prbs7(127).astype(int)
    isolated = [k for k in range(1, 126) if bits[k - 1] != bits[k] != bits[k + 1]]
    ones = [k for k in isolated if bits[k] == 1]
    zeros = [k for k in isolated if bits[k] == 0]
    one, zero = (ones[0], zeros[-1]) if early else (ones[-1], zeros[0])
    levels = 0.1 * (2 * bits - 1)
    levels[one] = 0.04
    levels[zero] = -0.07
    t, v = nrz(bits, 0.05 * UI, 0.1, levels=levels)
    height, width = eye_opening(t, v, UI, 0.0)
    assert height == pytest.approx(0.11, rel=1e-9)
    assert width == pytest.approx(1.0, abs=STEP)


def test_span_limits_measurement():
    # A closed second half is left out when t_stop ends the span early
    bits = prbs7(254).astype(int)
    levels = 0.1 * (2 * bits - 1)
    levels[127:] *= 0.3
    t, v = nrz(bits, 0.05 * UI, 0.1, levels=levels)
    assert eye_opening(t, v, UI, 0.0, t_stop=127 * UI)[0] == pytest.approx(0.2, rel=1e-9)
    assert eye_opening(t, v, UI, 0.0)[0] == pytest.approx(0.06, rel=1e-9)
    assert eye_opening(t, v, UI, 127 * UI)[0] == pytest.approx(0.06, rel=1e-9)


def test_no_zero_crossing_raises():
    t, v = nrz(prbs7(127), 0.3 * UI, 0.1, offset=0.2)
    with pytest.raises(MeasurementError, match="never crosses zero"):
        eye_opening(t, v, UI, 0.0)


@pytest.mark.parametrize("start, stop", [(0.0, 5 * UI), (-UI, None), (0.0, 200 * UI), (10 * UI, 5 * UI)])
def test_bad_span_raises(start, stop):
    t, v = nrz(prbs7(127), 0.3 * UI, 0.1)
    with pytest.raises(MeasurementError):
        eye_opening(t, v, UI, start, stop)


def test_nan_raises():
    t, v = nrz(prbs7(127), 0.3 * UI, 0.1)
    v[50] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        eye_opening(t, v, UI, 0.0)
