"""Reading ngspice wrdata tables."""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement could not be made from the data given."""


def _split_table(path):
    """The header and the data rows of a wrdata file, split into fields."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    return path, lines[0], lines[1:]


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the header names. Each name in
    columns must be present; a missing file, an empty table, a short row or a
    value that is not a finite number raises MeasureError.
    """
    path, header, lines = _split_table(path)
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: column {name!r} missing from header {header}")
    rows = []
    for number, fields in enumerate(lines, start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def read_complex_table(path, names):
    """Read an AC wrdata table whose vectors were written as real and imaginary parts.

    ngspice writes a complex vector as two columns under one name; the header
    then repeats the name. Returns the frequency axis and a dict of complex arrays.
    """
    path, header, lines = _split_table(path)
    try:
        data = np.array([[float(field) for field in fields] for fields in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: ragged or non-finite table")
    result = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: vector {name!r} missing from header {header}")
        column = header.index(name)
        if column + 1 >= data.shape[1]:
            raise MeasureError(f"{path}: vector {name!r} has no imaginary column")
        result[name] = data[:, column] + 1j * data[:, column + 1]
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency axis is not increasing")
    return frequency, result
