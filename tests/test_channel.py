"""Input network model and its pulse check"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_loss():
    spec = importlib.util.spec_from_file_location("channel_loss", ROOT / "channel" / "loss.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loss = load_loss()


def rc_pulse(tau, samples=4096, step=0.25e-12, start=50e-12, width=62.5e-12):
    """Gains of a first-order low-pass on the FFT grid, a pulse and its exact response."""
    t = np.arange(samples) * step
    pulse = ((t >= start) & (t < start + width)).astype(float)
    frequencies = np.arange(1, samples // 2 + 1) / (samples * step)
    gains = 1 / (1 + 2j * np.pi * frequencies * tau)
    rise = np.clip(t - start, 0, width)
    response = (1 - np.exp(-rise / tau)) * np.exp(-np.clip(t - start - width, 0, None) / tau)
    return gains, pulse, response


def test_fft_response_matches_rc():
    print("FFT response of a 5 ps RC low-pass to a 62.5 ps pulse")
    gains, pulse, exact = rc_pulse(5e-12)
    result = loss.fft_response(1.0, gains, pulse)
    assert loss.worst_share(exact, result) < 0.04


def test_fft_response_catches_double_tau():
    gains, pulse, _ = rc_pulse(5e-12)
    _, _, wrong = rc_pulse(10e-12)
    result = loss.fft_response(1.0, gains, pulse)
    assert loss.worst_share(wrong, result) > 0.10


def test_fft_response_rejects_wrong_grid():
    gains, pulse, _ = rc_pulse(5e-12)
    with pytest.raises(loss.ChannelError):
        loss.fft_response(1.0, gains[:-1], pulse)


@pytest.mark.parametrize("where", [0, -1])
def test_worst_share_finds_either_end(where):
    print(f"worst difference placed at index {where}")
    reference = np.array([1.0, 2.0, 4.0, 2.0, 1.0])
    test = reference.copy()
    test[where] += 0.4
    assert loss.worst_share(reference, test) == pytest.approx(0.1)
    assert loss.worst_share(test, reference) == pytest.approx(0.4 / test.max())


@pytest.mark.parametrize("reference, test", [
    ([1.0, 2.0], [1.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
    ([0.0, 0.0], [0.0, 0.0]),
    ([1.0], [1.0]),
])
def test_worst_share_rejects_bad_input(reference, test):
    with pytest.raises(loss.ChannelError):
        loss.worst_share(reference, test)


def test_skin_target_of_gold_wire():
    print("0.5 mm of 25 um gold")
    low, one, forty = loss.skin_target(np.array([1e6, 1e9, 40e9]))
    assert low == pytest.approx(24.85e-3, rel=0.01)
    assert one == pytest.approx(67.3e-3, rel=0.01)
    assert forty == pytest.approx(396e-3, rel=0.01)


def test_read_value_needs_exactly_one():
    assert loss.read_value("v(bias) = 8.287e-01\n", "v(bias)") == pytest.approx(0.8287)
    with pytest.raises(loss.ChannelError):
        loss.read_value("no values here\n", "v(bias)")
    with pytest.raises(loss.ChannelError):
        loss.read_value("v(bias) = 1\nv(bias) = 2\n", "v(bias)")
    with pytest.raises(loss.ChannelError):
        loss.read_value("v(bias) = garbage\n", "v(bias)")


def test_failed_deck_raises(tmp_path):
    with pytest.raises(loss.ChannelError):
        loss.run_deck(tmp_path, "broken.sp", ["* broken", "xnothing a b missing_subckt", ".end"],
                      ["never.txt"])


def test_unknown_fixture_raises(tmp_path):
    with pytest.raises(loss.ChannelError):
        loss.pulse_check(tmp_path, "cable")


@pytest.mark.parametrize("fixture", ["wire", "network"])
def test_pulse_matches_fft_of_ac(tmp_path, fixture):
    print(f"pulse response against the FFT of the ac response, {fixture}")
    share = loss.pulse_check(tmp_path, fixture)
    print(f"worst difference {share:.3%} of the peak")
    assert share < loss.PULSE_TOLERANCE
