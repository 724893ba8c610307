"""Sub-diode photocurrent stimulus"""

import shutil
import subprocess

import numpy as np
import pytest

from mazlib.photocurrent import SUBDIODE_TAU, levels, photocurrent_pwl, write_pwl

UI = 62.5e-12
TAU = 5e-12
I_ONE = 44.4e-6
I_ZERO = 11.1e-6


def value_at(times, currents, t):
    return float(np.interp(t, times, currents))


def test_levels_for_binding_rows():
    print("levels at 100 uApp and 6 dB")
    i_one, i_zero = levels(100.0, 6.0)
    assert i_one == pytest.approx(44.4e-6, rel=0.01)
    assert i_zero == pytest.approx(11.1e-6, rel=0.01)
    assert (i_one + i_zero) / 2 == pytest.approx(27.8e-6, rel=0.01)
    assert i_one - i_zero == pytest.approx(100e-6 / 3, rel=1e-9)


def test_levels_scale_with_subdiodes():
    single = levels(100.0, 6.0, subdiodes=1)
    split = levels(100.0, 6.0)
    assert single[0] == pytest.approx(3 * split[0], rel=1e-9)


def test_default_tau_is_30ghz():
    assert SUBDIODE_TAU == pytest.approx(5.305e-12, rel=1e-3)


def test_edge_reaches_63_percent_at_tau():
    print("rising and falling edges after a settled run")
    start = 100e-12
    times, currents = photocurrent_pwl([0] * 6 + [1] * 6 + [0] * 6, UI, I_ONE, I_ZERO, start, TAU)
    rise = start + 6 * UI
    fall = start + 12 * UI
    swing = I_ONE - I_ZERO
    assert value_at(times, currents, rise + TAU) == pytest.approx(I_ZERO + 0.632 * swing, rel=0.01)
    assert value_at(times, currents, fall + TAU) == pytest.approx(I_ONE - 0.632 * swing, rel=0.01)
    assert value_at(times, currents, rise + 0.1 * TAU) < I_ZERO + 0.15 * swing


def test_edges_are_sampled_finely():
    times, _ = photocurrent_pwl([0, 1], UI, I_ONE, I_ZERO, 0.0, TAU)
    edge = (times > UI) & (times < UI + 2.2 * TAU)
    assert np.count_nonzero(edge) >= 8


def test_starts_at_average():
    times, currents = photocurrent_pwl([1, 0], UI, I_ONE, I_ZERO, 50e-12, TAU)
    assert times[0] == 0.0
    assert currents[0] == pytest.approx((I_ONE + I_ZERO) / 2)
    assert value_at(times, currents, 49e-12) == pytest.approx((I_ONE + I_ZERO) / 2)


def test_one_is_the_high_level():
    times, currents = photocurrent_pwl([0, 0, 1, 1, 0, 0], UI, I_ONE, I_ZERO, 0.0, TAU)
    assert value_at(times, currents, 3.9 * UI) == pytest.approx(I_ONE, rel=1e-3)
    assert value_at(times, currents, 5.9 * UI) == pytest.approx(I_ZERO, rel=1e-3)


def test_swapped_levels_invert():
    print("swapped levels give the mirror image about the average")
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    times, normal = photocurrent_pwl(bits, UI, I_ONE, I_ZERO, 20e-12, TAU)
    times_swapped, swapped = photocurrent_pwl(bits, UI, I_ZERO, I_ONE, 20e-12, TAU)
    np.testing.assert_allclose(times_swapped, times)
    np.testing.assert_allclose(swapped, I_ONE + I_ZERO - normal, rtol=0, atol=1e-12)
    assert value_at(times, swapped, 20e-12 + 2.9 * UI) == pytest.approx(I_ZERO, rel=1e-3)


def test_edges_fall_on_the_ui_grid():
    print("50% crossings of an alternating pattern")
    start = 30e-12
    bits = [0, 0, 0] + [1, 0] * 6
    times, currents = photocurrent_pwl(bits, UI, I_ONE, I_ZERO, start, TAU)
    middle = (I_ONE + I_ZERO) / 2
    fine = np.arange(start + 2 * UI, times[-1], 0.01e-12)
    wave = np.interp(fine, times, currents) - middle
    crossings = fine[np.nonzero(np.diff(np.sign(wave)) != 0)[0]]
    assert crossings.size >= 10
    spacing = np.diff(crossings)
    assert spacing.mean() == pytest.approx(UI, rel=0.005)
    assert crossings[0] - (start + 3 * UI) == pytest.approx(TAU * np.log(2), rel=0.1)


def test_double_ui_is_caught():
    times, currents = photocurrent_pwl([0, 1, 0, 1], 2 * UI, I_ONE, I_ZERO, 0.0, TAU)
    assert value_at(times, currents, 1.9 * UI) == pytest.approx(I_ZERO, rel=1e-3)
    assert times[-1] == pytest.approx(8 * UI)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], ["x", 1], None, [[0, 1], [1, 0]], [0.5, 1]])
def test_garbled_bits_raise(bits):
    with pytest.raises(ValueError):
        photocurrent_pwl(bits, UI, I_ONE, I_ZERO, 0.0, TAU)


@pytest.mark.parametrize("field, value", [
    ("ui", 0.0), ("ui", -UI), ("tau", 0.0), ("tau", float("nan")),
    ("i_one", float("nan")), ("i_zero", float("inf")), ("t_start", -1e-12), ("ui", "fast"),
])
def test_bad_arguments_raise(field, value):
    arguments = dict(bits=[0, 1], ui=UI, i_one=I_ONE, i_zero=I_ZERO, t_start=0.0, tau=TAU)
    arguments[field] = value
    with pytest.raises(ValueError):
        photocurrent_pwl(**arguments)


@pytest.mark.parametrize("total, extinction, subdiodes", [
    (0.0, 6.0, 3), (-100.0, 6.0, 3), (100.0, 0.0, 3), (100.0, 6.0, 0), (100.0, 6.0, 1.5),
    (float("nan"), 6.0, 3), ("lots", 6.0, 3),
])
def test_bad_levels_raise(total, extinction, subdiodes):
    with pytest.raises(ValueError):
        levels(total, extinction, subdiodes)


def test_write_pwl_rejects_bad_waveforms(tmp_path):
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "a.inc", [0.0, 1e-12], [1e-6])
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "b.inc", [0.0, 2e-12, 1e-12], [1e-6, 2e-6, 3e-6])
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "c.inc", [0.0, 1e-12], [1e-6, float("nan")])
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "d.inc", [0.0, 1e-12], [1e-6, 2e-6], name="two words")


def test_ngspice_reads_the_stimulus(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print("ngspice replays the stimulus into 1 ohm")
    bits = [0, 1, 1, 0, 1, 0, 0, 0]
    times, currents = photocurrent_pwl(bits, UI, I_ONE, I_ZERO, 100e-12, None)
    write_pwl(tmp_path / "stimulus.inc", times, currents, name="stimulus")
    (tmp_path / "replay.sp").write_text(
        "* replay\n.include stimulus.inc\nxph 0 out stimulus\nrload out 0 1\n"
        ".control\nset wr_singlescale\ntran 0.1p 700p\nwrdata replay.txt v(out)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    data = np.loadtxt(tmp_path / "replay.txt")
    expected = np.interp(data[:, 0], times, currents)
    assert data[-1, 0] == pytest.approx(700e-12)
    assert np.max(np.abs(data[:, 1] - expected)) < 1e-3 * (I_ONE - I_ZERO)
    assert value_at(data[:, 0], data[:, 1], 100e-12 + 1.9 * UI) > 0.99 * I_ONE
