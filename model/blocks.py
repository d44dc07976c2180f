"""Readers of the block runs' output files."""
from pathlib import Path

import numpy as np


def read_columns(path, vectors, complex_data=True):
    """Sweep and vectors of an ngspice wrdata file: (x, value) per real vector, (x, re, im) per complex one."""
    width = 3 if complex_data else 2
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width * vectors:
            raise ValueError(f"{path} line {number}: {len(words)} columns, expected {width * vectors}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: nan or inf in the data")
    sweep = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(data[:, width * k], sweep):
            raise ValueError(f"{path}: the vectors' sweeps differ")
    if complex_data:
        values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    else:
        values = [data[:, 2 * k + 1] for k in range(vectors)]
    return sweep, values


def complex_list(pairs):
    return np.array([re + 1j * im for re, im in pairs])
