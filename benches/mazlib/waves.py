"""ngspice wrdata reader."""

from pathlib import Path

import numpy as np

from . import MeasurementError


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(header):
    # Pair repeated adjacent names, which ngspice writes for complex vectors as real and imaginary
    names = []
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name and index > 0:
            columns.append((index, index + 1))
            index += 2
        else:
            columns.append((index,))
            index += 1
        if name in names:
            raise MeasurementError(
                f"vector {name!r} appears twice in the header (written without 'set wr_singlescale'?)")
        names.append(name)
    return names, columns


def read_wrdata(path, names=None):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    The first line holds the vector names and the first column is the scale
    (time, frequency or a sweep). Returns a dict from name to numpy array with
    the scale always included under its own name. A complex vector, written by
    ngspice as two adjacent columns of the same name, is returned as one
    complex array. Names are matched without regard to case because ngspice
    lowercases them, and the keys are the names as requested.

    Raises FileNotFoundError for a missing file and MeasurementError for a
    wrong column count, a token that is not a number, NaN, a scale that is not
    strictly increasing, fewer than two rows or a requested name that is absent.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")

    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()

    # Parse the header
    header = lines[0].split() if lines else []
    if not header:
        raise MeasurementError(f"{path}: first line holds no vector names (set wr_vecnames missing?)")
    if _is_number(header[0]):
        raise MeasurementError(f"{path}: first line is numeric, not vector names (set wr_vecnames missing?)")
    header_names, columns = _columns(header)

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns where the header names {len(header)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)

    # Check values and scale
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise MeasurementError(f"{path}: NaN or infinity in row {row + 1} of {header[column]!r}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}: {header[0]} is not strictly increasing at row {row + 1} ({data[row, 0]:.9g})")

    # Collect vectors
    vectors = {}
    for name, column in zip(header_names, columns):
        if len(column) == 2:
            vectors[name] = data[:, column[0]] + 1j * data[:, column[1]]
        else:
            vectors[name] = data[:, column[0]]
    if names is None:
        return vectors

    if isinstance(names, str):
        names = [names]
    lookup = {name.lower(): name for name in header_names}
    scale = header_names[0]
    result = {scale: vectors[scale]}
    for name in names:
        if name.lower() not in lookup:
            raise MeasurementError(f"{path}: vector {name!r} not found, file has {', '.join(header_names)}")
        result[name] = vectors[lookup[name.lower()]]
    return result
