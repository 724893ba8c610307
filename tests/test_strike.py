"""Strike upset tests."""

import numpy as np
import pytest

from mazlib import MeasurementError
from mazlib.prbs import prbs7
from mazlib.strike import upsets


def struck_copy(reference, flipped):
    struck = reference.copy()
    struck[flipped] ^= 1
    return struck


def test_no_upset():
    reference = prbs7(160)
    assert upsets(reference, reference.copy(), 40, 40) == (0, 0)


@pytest.mark.parametrize("flipped, expected", [
    ([41, 43], (2, 4)),
    ([40], (1, 1)),
    ([79], (1, 40)),
    ([40, 41, 42, 43, 44, 45, 60], (7, 21)),
    ([60, 40, 41], (3, 21)),
])
def test_upset_count_and_recovery(flipped, expected):
    reference = prbs7(160)
    assert upsets(reference, struck_copy(reference, flipped), 40, 40) == expected


def test_bits_outside_window_not_counted():
    reference = prbs7(160)
    struck = struck_copy(reference, [10, 39, 80, 120])
    assert upsets(reference, struck, 40, 40) == (0, 0)
    assert upsets(reference, struck, 0, 40) == (2, 40)


def test_order_of_inputs_does_not_matter():
    reference = prbs7(160)
    struck = struck_copy(reference, [42, 47])
    assert upsets(struck, reference, 40, 40) == upsets(reference, struck, 40, 40) == (2, 8)


@pytest.mark.parametrize("reference, struck, strike_bit, window", [
    (prbs7(160), prbs7(159), 40, 40),
    (prbs7(160), prbs7(160), 130, 40),
    (prbs7(160), prbs7(160), -1, 40),
    (prbs7(160), prbs7(160), 40, 0),
    (np.zeros(0, np.uint8), np.zeros(0, np.uint8), 0, 1),
    (prbs7(160) * 2, prbs7(160), 40, 40),
])
def test_bad_input_raises(reference, struck, strike_bit, window):
    with pytest.raises(MeasurementError):
        upsets(reference, struck, strike_bit, window)
