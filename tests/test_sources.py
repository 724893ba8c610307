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


def test_split_pwl_takes_a_corner_a_rounding_away_from_an_edge_as_the_edge():
    corners = [(0.0, 0.0), (1e-9 + 3e-22, 0.0), (1.02e-9, 1.0), (2e-9 - 2e-22, 1.0), (3e-9, 1.0)]
    for windows in ([(1e-9, 2e-9)], [(1e-9 + 6e-22, 2e-9 - 5e-22)]):
        kept, smooth = sources.split_pwl(corners, windows)
        for points in (kept, smooth):
            times = [round(t * 1e15) for t, _ in points]
            assert times == sorted(set(times)), points
        t = np.linspace(0, 3e-9, 30001)
        total = np.interp(t, *zip(*kept)) + np.interp(t, *zip(*smooth))
        assert np.max(np.abs(total - np.interp(t, *zip(*corners)))) < 1e-9
