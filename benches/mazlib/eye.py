"""Eye opening of a differential waveform."""

import numpy as np

from . import MeasurementError, check_trace


def eye_opening(t, v, ui, t_start, t_stop=None, points_per_ui=64, level=0.0, min_bits=8):
    """Return (height, width_ui) of the eye of differential waveform v.

    The waveform is read by linear interpolation at points_per_ui phases in
    every whole UI from t_start to t_stop (t_stop defaults to the end of t),
    phase 0 being t_start. The bits are decided by their sign at one decision
    phase. At every phase from one UI before to one UI after it, the inner
    opening is the lowest sample of the bits decided 1 minus the highest
    sample of the bits decided 0. Every phase is tried as the decision phase
    and the one whose open run (inner opening above 0) has the largest area
    is kept, because a phase near a spread crossing can split the bits into
    two clean groups that are not the bits.

    height is the largest inner opening, in the unit of v. width_ui is the
    length of the run around that peak over which the inner opening exceeds
    level (0 by default), in UI, with its ends interpolated between phases.
    Because zero is used only to decide the bits, an offset moves neither
    figure. For NRZ of +/-A with linear edges of rise time tr (0 to 100%) and
    no jitter, height is 2A and width_ui is 1 - (level / 2A) * tr / ui.

    The bits are decided from the waveform itself, so a bit on the wrong side
    of zero is counted as the other value and height stays positive. Compare
    the bits against those sent to find errors.

    Raises if the waveform never crosses zero, if the span holds fewer than
    min_bits usable bits (the first and last whole UI are not used), or if
    t_start .. t_stop lies outside t.
    """
    t, v = check_trace(t, v)
    if not ui > 0:
        raise MeasurementError(f"ui must be positive, got {ui}")
    if t_stop is None:
        t_stop = t[-1]
    if not t_stop > t_start:
        raise MeasurementError(f"t_stop {t_stop:.6g} is not after t_start {t_start:.6g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"eye span {t_start:.6g} .. {t_stop:.6g} lies outside the waveform {t[0]:.6g} .. {t[-1]:.6g}")
    points = int(points_per_ui)
    if points < 8:
        raise MeasurementError(f"points_per_ui must be at least 8, got {points_per_ui}")

    # Resample on the phase grid, one row a UI
    count = int(np.floor((t_stop - t_start) / ui * (1 + 1e-12)))
    grid = t_start + ui * np.arange(count * points) / points
    samples = np.interp(grid, t, v)

    # Keep the bits that have a whole UI of samples on each side
    # Offsets run one UI either side, so the eye is found whole wherever the decision phase falls.
    rows = np.arange(1, count - 1)
    if rows.size < min_bits:
        raise MeasurementError(f"{rows.size} usable bits in the span, need {min_bits}")
    offsets = np.arange(-points, points + 1)

    # Try each phase as the decision phase and keep the eye of largest area
    # Phases inside one eye decide the same bits, so each set of decisions is measured once.
    best = None
    seen = set()
    for phase in range(points):
        centers = rows * points + phase
        ones = samples[centers] > 0
        if ones.all() or not ones.any() or ones.tobytes() in seen:
            continue
        seen.add(ones.tobytes())
        opening = _opening(samples, centers, ones, offsets)
        left, right = _run(opening, points, 0.0)
        area = float(opening[left:right + 1].sum()) if right >= left else 0.0
        if best is None or area > best[0]:
            best = (area, opening)
    if best is None:
        raise MeasurementError("waveform never crosses zero, no eye to measure")
    opening = best[1]

    # Measure around the peak of the open run
    left, right = _run(opening, points, 0.0)
    if right < left:
        return 0.0, 0.0
    peak = left + int(np.argmax(opening[left:right + 1]))
    height = float(opening[peak])
    left, right = _run(opening, peak, level)
    if right < left:
        return height, 0.0

    # Interpolate the run ends between grid points
    span = float(right - left)
    if left > 0:
        span += (opening[left] - level) / (opening[left] - opening[left - 1])
    if right + 1 < opening.size:
        span += (opening[right] - level) / (opening[right] - opening[right + 1])
    return height, min(span / points, 1.0)


def _run(opening, start, level):
    # Return the ends of the run above level that holds start, right < left when there is none
    if not opening[start] > level:
        return start, start - 1
    right = start
    while right + 1 < opening.size and opening[right + 1] > level:
        right += 1
    left = start
    while left - 1 >= 0 and opening[left - 1] > level:
        left -= 1
    return left, right


def _opening(samples, centers, ones, offsets, chunk=4096):
    # Take the lowest one and highest zero at each offset, a block of bits at a time to bound memory
    lowest = np.full(offsets.size, np.inf)
    highest = np.full(offsets.size, -np.inf)
    for first in range(0, centers.size, chunk):
        block = samples[centers[first:first + chunk, None] + offsets[None, :]]
        decided = ones[first:first + chunk]
        if decided.any():
            lowest = np.minimum(lowest, block[decided].min(axis=0))
        if not decided.all():
            highest = np.maximum(highest, block[~decided].max(axis=0))
    return lowest - highest
