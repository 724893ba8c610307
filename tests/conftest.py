"""Test setup for the measurement library."""

import sys
from pathlib import Path

# Import mazlib from the benches folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

# Files of the longest tests, longest first
LONGEST = ("test_lane_start.py", "test_find_codes.py")


def pytest_collection_modifyitems(items):
    """Put the longest tests first, each followed by one other test.

    make test hands the first tests out two to a worker, so each worker then
    starts on a long one rather than one worker running them after another.
    """
    long = sorted((item for item in items if item.path.name in LONGEST), key=lambda item: LONGEST.index(item.path.name))
    other = [item for item in items if item.path.name not in LONGEST]
    ordered = []
    for item in long:
        ordered.append(item)
        if other:
            ordered.append(other.pop(0))
    items[:] = ordered + other
