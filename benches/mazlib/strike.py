"""Upset count after a strike."""

import numpy as np

from . import MeasurementError
from .bits import as_bits


def upsets(reference_bits, struck_bits, strike_bit, window):
    """Count the bits a strike upsets and the UI it takes to recover.

    reference_bits are the decisions without the strike (or the bits sent,
    aligned), struck_bits those with a strike at bit index strike_bit. Bits
    strike_bit .. strike_bit + window - 1 are compared. Returns
    (upset_bits, recovery_ui): the number of differing bits in the window and
    the index of the last differing bit minus strike_bit plus 1, or 0 when no
    bit differs. recovery_ui equal to window means the decisions may not have
    recovered inside the window.

    Raises if the two arrays differ in length or the window runs past the data.
    """
    reference = as_bits(reference_bits, "reference_bits")
    struck = as_bits(struck_bits, "struck_bits")
    if reference.size != struck.size:
        raise MeasurementError(f"reference has {reference.size} bits but struck run has {struck.size}")
    for name, value in (("strike_bit", strike_bit), ("window", window)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasurementError(f"{name} must be an integer, got {value!r}")
    if strike_bit < 0 or window < 1:
        raise MeasurementError(f"strike_bit must be >= 0 and window >= 1, got {strike_bit} and {window}")
    if strike_bit + window > reference.size:
        raise MeasurementError(
            f"window {strike_bit} .. {strike_bit + window - 1} runs past the {reference.size} bits")

    differ = np.flatnonzero(reference[strike_bit:strike_bit + window] != struck[strike_bit:strike_bit + window])
    if differ.size == 0:
        return 0, 0
    return int(differ.size), int(differ[-1]) + 1
