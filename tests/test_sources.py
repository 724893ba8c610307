"""Sources that set breakpoints only in their windows."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from mazlib import sources  # noqa: E402


def test_split_pwl_sums_to_the_wave_with_corners_only_in_the_windows():
    corners = [(0.0, 1.0), (1.0, 1.0), (2.0, 3.0), (3.0, -1.0), (4.0, 2.0), (6.0, 2.0), (7.0, 0.0), (9.0, 0.0)]
    windows = [(1.5, 3.5), (5.0, 8.0)]
    kept, smooth = sources.split_pwl(corners, windows)
    t = np.linspace(0, 9, 90001)
    wave = np.interp(t, *zip(*corners))
    total = np.interp(t, *zip(*kept)) + np.interp(t, *zip(*smooth))
    assert np.max(np.abs(total - wave)) < 1e-12
    # kept is zero outside the windows and has corners only inside them
    outside = (t < 1.5) | ((t > 3.5) & (t < 5.0)) | (t > 8.0)
    assert np.max(np.abs(np.interp(t, *zip(*kept))[outside])) == 0
    assert all(any(a <= tk <= b for a, b in windows) or v == 0 for tk, v in kept)
    # smooth is straight across each window: 2 at 1.5, 0.5 at 3.5
    inside = (t > 1.5) & (t < 3.5)
    assert np.allclose(np.interp(t, *zip(*smooth))[inside], 2.0 - 0.75 * (t[inside] - 1.5))


def test_split_pwl_without_windows_is_all_smooth():
    corners = [(0.0, 0.0), (1.0, 2.0), (2.0, 2.0)]
    kept, smooth = sources.split_pwl(corners, [])
    assert smooth == corners and kept == [(0.0, 0.0)]


def test_split_pwl_fails_on_windows_out_of_order_or_outside():
    corners = [(0.0, 0.0), (1.0, 2.0), (2.0, 2.0)]
    for windows in ([(1.5, 1.2)], [(1.0, 1.5), (0.5, 0.8)], [(1.5, 2.5)], [(0.2, 0.6), (0.6, 0.9)]):
        with pytest.raises(ValueError):
            sources.split_pwl(corners, windows)
    with pytest.raises(ValueError):
        sources.split_pwl([(1.0, 0.0), (0.5, 1.0)], [])


def test_merge_windows_joins_overlaps_in_either_order():
    for windows in ([(0, 2), (1, 3), (5, 6)], [(5, 6), (1, 3), (0, 2)]):
        assert sources.merge_windows(windows) == [(0, 3), (5, 6)]
    assert sources.merge_windows([(0, 2), (2, 4)]) == [(0, 4)]
    with pytest.raises(ValueError):
        sources.merge_windows([(2, 1)])


def spice_pulse(t, v1, v2, delay, rise, fall, width, period):
    """SPICE's pulse source, written out."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise - width) / fall, 0, 1)
    return np.where(t < delay, v1, v1 + (v2 - v1) * (up - down))


def test_pulse_corners_follow_spice_pulse_in_either_direction():
    t = np.linspace(0, 2e-9, 200001)
    for v1, v2 in ((2.5, 2.0), (2.0, 2.5)):
        corners = sources.pulse_corners(v1, v2, 0.3e-9, 20e-12, 20e-12, 42.5e-12, 125e-12, 2e-9)
        assert corners[-1][0] >= 2e-9
        wave = np.interp(t, *zip(*corners))
        assert np.max(np.abs(wave - spice_pulse(t, v1, v2, 0.3e-9, 20e-12, 20e-12, 42.5e-12, 125e-12))) < 1e-9


def test_pulse_corners_fail_on_a_pulse_longer_than_its_period():
    with pytest.raises(ValueError):
        sources.pulse_corners(0, 1, 0, 50e-12, 50e-12, 50e-12, 125e-12, 1e-9)


def test_start_window_ends_at_the_first_period_start_after_the_start():
    assert sources.start_window(0.2e-9, 125e-12, 0.3e-9) == pytest.approx((0.0, 0.325e-9))
    assert sources.start_window(0.2e-9, 125e-12, 0.325e-9) == pytest.approx((0.0, 0.325e-9))
    assert sources.start_window(0.5e-9, 125e-12, 0.3e-9) == pytest.approx((0.0, 0.5e-9))


def points(line):
    body = line.split("pwl(", 1)[1].rsplit(")", 1)[0].replace(",", " ").split()
    values = np.array([float(x) for x in body[1:] if x] if body[0] == "time" else [float(x) for x in body])
    return values[0::2], values[1::2]


def test_series_lines_sum_to_the_wave_and_name_their_nodes():
    corners = sources.pulse_corners(2.5, 2.0, 0.2e-9, 20e-12, 20e-12, 42.5e-12, 125e-12, 3e-9)
    window = sources.start_window(0.2e-9, 125e-12, 0.3e-9)
    lines = sources.series_lines("clkp", "clksp", "0", corners, [window])
    assert [line.split()[:3] for line in lines] == [["vclkp", "clksp", "clksp_pwl"], ["bclkp", "clksp_pwl", "0"]]
    t = np.linspace(0, 3e-9, 300001)
    total = np.interp(t, *points(lines[0])) + np.interp(t, *points(lines[1]))
    assert np.max(np.abs(total - np.interp(t, *zip(*corners)))) < 1e-6
    # the PWL part is held after the window
    late = t > window[1]
    assert np.ptp(np.interp(t, *points(lines[0]))[late]) == 0


def test_series_lines_without_windows_is_one_behavioural_source():
    corners = [(0.0, 1.0), (1e-9, 2.0), (2e-9, 2.0)]
    lines = sources.series_lines("ph", "phv", "0", corners, [])
    assert len(lines) == 1 and lines[0].startswith("bph phv 0 v = pwl(time, ")
    t = np.linspace(0, 2e-9, 1001)
    assert np.max(np.abs(np.interp(t, *points(lines[0])) - np.interp(t, *zip(*corners)))) < 1e-6
