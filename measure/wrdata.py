"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os

import numpy as np


class MeasureError(Exception):
    """A bench output that can't give its figure."""


def read(path, complex_names=()):
    """Return {name: array} from one wrdata file.

    A complex vector is written as two columns under one name (real, imaginary);
    names listed in complex_names are joined back into complex arrays.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no bench output {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds nan or inf")

    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in complex_names:
            if column + 1 >= len(header) or header[column + 1] != name:
                raise MeasureError(f"{path}: {name} is not complex")
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def need(vectors, *names):
    """The named vectors, or an error naming the first one missing."""
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"missing vector {missing[0]}")
    return [vectors[name] for name in names]


def report(name, value):
    """Print one figure as signoff reads it; a non-finite value is an error."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")
