"""Reading ngspice `wrdata` files."""
from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_wrdata(path, columns):
    """Time and `columns` traces from a wrdata file, which pairs a time column with each trace."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing; the simulation wrote no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} cannot be read: {error}") from error
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    if data.shape[0] < 3:
        raise MeasureError(f"{path} holds fewer than three points")
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def read_ascii_raw(path):
    """Names and values (points by variables) of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing; the simulation wrote no data")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
        tokens = " ".join(lines[values_at:]).split()
        data = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} is not an ASCII raw file of one real plot: {error}") from error
    return names, data
