"""Supply energy tests."""

import numpy as np
import pytest

from mazlib import MeasurementError
from mazlib.energy import block_energies, check_total, energy_pj_per_bit


def constant_supply(current=10e-3, stop=2e-9, points=41):
    t = np.linspace(0, stop, points)
    return t, np.full(points, current)


def test_constant_supply_known_answer():
    t, current = constant_supply()
    assert energy_pj_per_bit(t, current, 2.5, 0.5e-9, 1.5e-9, 16) == pytest.approx(1.5625, rel=1e-12)
    assert energy_pj_per_bit(t, current, np.full(t.size, 2.5), 0.5e-9, 1.5e-9, 16) == pytest.approx(1.5625)
    assert energy_pj_per_bit(t, current, 2.5, 0.5e-9, 1.5e-9, 8) == pytest.approx(3.125)


def test_ends_between_samples_interpolated():
    # Current ramps 0 to 20 mA over 2 ns, so 0.37 ns to 1.61 ns holds 1.24 ns at a mean of 9.9 mA
    t = np.linspace(0, 2e-9, 9)
    current = 10e6 * t
    expected = 1.2 * 9.9e-3 * 1.24e-9 * 1e12 / 4
    assert energy_pj_per_bit(t, current, 1.2, 0.37e-9, 1.61e-9, 4) == pytest.approx(expected, rel=1e-12)

    # Check the time-varying supply voltage enters sample by sample
    voltage = np.where(t < 1e-9, 1.0, 2.0)
    reversed_voltage = voltage[::-1].copy()
    low_first = energy_pj_per_bit(t, current, voltage, 0.0, 2e-9, 1)
    high_first = energy_pj_per_bit(t, current, reversed_voltage, 0.0, 2e-9, 1)
    assert high_first < low_first


def test_ngspice_source_sign_raises():
    t, current = constant_supply()
    with pytest.raises(MeasurementError, match="sign"):
        energy_pj_per_bit(t, -current, 2.5, 0.5e-9, 1.5e-9, 16)
    with pytest.raises(MeasurementError, match="sign"):
        energy_pj_per_bit(t, 0 * current, 2.5, 0.5e-9, 1.5e-9, 16)


@pytest.mark.parametrize("t0, t1, bits", [
    (1.5e-9, 0.5e-9, 16),
    (1e-9, 1e-9, 16),
    (-0.1e-9, 1e-9, 16),
    (0.5e-9, 2.1e-9, 16),
    (0.5e-9, 1.5e-9, 0),
    (0.5e-9, 1.5e-9, 16.0),
])
def test_bad_interval_or_count_raises(t0, t1, bits):
    t, current = constant_supply()
    with pytest.raises(MeasurementError):
        energy_pj_per_bit(t, current, 2.5, t0, t1, bits)


def test_bad_waveform_raises():
    t, current = constant_supply()
    current[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        energy_pj_per_bit(t, current, 2.5, 0.5e-9, 1.5e-9, 16)
    with pytest.raises(MeasurementError):
        energy_pj_per_bit(t, np.full(10, 1e-3), 2.5, 0.5e-9, 1.5e-9, 16)


def test_blocks_and_total():
    t, current = constant_supply()
    blocks = {
        "tia": (t, current, 2.5),
        "deser": (t, current / 4, 1.2),
    }
    energies = block_energies(blocks, 0.5e-9, 1.5e-9, 16, total=1.75)
    assert energies == pytest.approx({"tia": 1.5625, "deser": 0.1875})
    assert check_total(energies, 1.75) == pytest.approx(1.75)


@pytest.mark.parametrize("total", [3.5, 0.875, 1.5625])
def test_blocks_missing_from_total_raise(total):
    t, current = constant_supply()
    blocks = {"tia": (t, current, 2.5), "deser": (t, current / 4, 1.2)}
    with pytest.raises(MeasurementError, match="add up"):
        block_energies(blocks, 0.5e-9, 1.5e-9, 16, total=total)


def test_empty_blocks_raise():
    with pytest.raises(MeasurementError):
        block_energies({}, 0.5e-9, 1.5e-9, 16)
    with pytest.raises(MeasurementError):
        check_total({}, 1.0)
