"""Reading the columns that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np

from .response import MeasureError


def read_columns(path, columns):
    """All rows of a wrdata file as a float array, refusing a missing, empty or ragged file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 8:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a non-finite value")
    return data


def read_ac(path):
    """Frequency and complex response from an AC wrdata file of one vector."""
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_tran(path, vectors=1):
    """Time and vectors from a transient wrdata file written with wr_singlescale."""
    data = read_columns(path, vectors + 1)
    return data[:, 0], [data[:, k] for k in range(1, vectors + 1)]
