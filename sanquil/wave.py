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
