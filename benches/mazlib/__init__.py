"""MAZVOTE measurement library."""

import numpy as np


class MeasurementError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def check_trace(t, v, name="v"):
    """Return t and v as float arrays after checking that they form one waveform.

    t must be finite and strictly increasing, v finite and of the same length,
    with at least two samples.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    # Check shape and length
    if t.ndim != 1 or v.ndim != 1:
        raise MeasurementError(f"t and {name} must be one-dimensional")
    if t.size != v.size:
        raise MeasurementError(f"t has {t.size} samples but {name} has {v.size}")
    if t.size < 2:
        raise MeasurementError(f"a waveform needs at least 2 samples, got {t.size}")

    # Check values
    if not np.all(np.isfinite(t)):
        raise MeasurementError("t contains NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise MeasurementError(f"{name} contains NaN or infinity")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasurementError(f"t is not strictly increasing at sample {index + 1} (t = {t[index + 1]:.6g})")
    return t, v
