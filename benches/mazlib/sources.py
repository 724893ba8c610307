"""Stimulus sources that set time-step breakpoints only where a run needs them.

ngspice cuts the step to a tenth of the time to the next breakpoint at every
corner of a PWL or pulse source. A behavioural source's pwl() of time sets
none, and leaves the step to the circuit. A wave is split into a PWL part
that carries its corners inside chosen windows (the start, a strike) and a
behavioural part that carries the rest; the two in series sum to the wave.
"""

import numpy as np


def merge_windows(windows):
    """Windows in time order, those that meet or overlap joined."""
    merged = []
    for start, end in sorted(windows):
        if end <= start:
            raise ValueError(f"window ({start!r}, {end!r}) ends before it starts")
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    return merged


def split_pwl(corners, windows):
    """Split a PWL wave into a part with breakpoints and a behavioural part.

    corners are (t, v) in time order; windows are (start, end) in time order,
    apart, and inside the wave's span. Returns (kept, smooth) as corner lists:
    kept is the wave less the straight line across each window inside the
    windows and zero outside them, smooth is the wave outside the windows and
    that straight line inside them. kept + smooth is the wave everywhere, both
    are continuous, and kept has its corners inside the windows alone, so that
    a PWL source of kept sets breakpoints there and nowhere else.
    """
    t = np.array([c[0] for c in corners], dtype=float)
    v = np.array([c[1] for c in corners], dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("corners must be two or more, in time order")
    last_end = -np.inf
    for start, end in windows:
        if not (t[0] <= start < end <= t[-1]) or start <= last_end:
            raise ValueError(f"window ({start!r}, {end!r}) is not inside the wave, in order and apart")
        last_end = end
    # A corner within a femtosecond of a window's edge is that edge, so that
    # rounding of the edge's time gives no second point at the same time
    tolerance = 1e-15
    kept, smooth = [], []
    inside = np.zeros(t.size, dtype=bool)
    on_edge = np.zeros(t.size, dtype=bool)
    for start, end in windows:
        v_start, v_end = np.interp(start, t, v), np.interp(end, t, v)
        kept.append((start, 0.0))
        for k in np.nonzero((t > start + tolerance) & (t < end - tolerance))[0]:
            inside[k] = True
            line = v_start + (v_end - v_start) * (t[k] - start) / (end - start)
            kept.append((float(t[k]), float(v[k] - line)))
        kept.append((end, 0.0))
        smooth += [(start, float(v_start)), (end, float(v_end))]
        on_edge |= (np.abs(t - start) <= tolerance) | (np.abs(t - end) <= tolerance)
    smooth += [(float(t[k]), float(v[k])) for k in range(t.size) if not inside[k] and not on_edge[k]]
    smooth.sort(key=lambda point: point[0])
    if not kept or kept[0][0] > t[0]:
        kept.insert(0, (float(t[0]), 0.0))
    return kept, smooth
