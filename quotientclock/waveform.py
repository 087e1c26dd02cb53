# ------------------------------------------------------------------------------
# waveform.py   reader for ngspice wrdata tables
# ------------------------------------------------------------------------------
"""Tables written by ngspice ``wrdata`` with ``wr_singlescale`` and ``wr_vecnames``."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A table that is missing, empty or not what the bench should have written."""


def read_table(path: str | Path) -> dict[str, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    data = np.array(rows)
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if len(table) != len(names):
        raise WaveformError(f"{path}: repeated column names")
    return table


def column(table: dict[str, np.ndarray], name: str) -> np.ndarray:
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"no column {name!r} among {sorted(table)}") from None


def scale(table: dict[str, np.ndarray], name: str) -> np.ndarray:
    values = column(table, name)
    if np.any(np.diff(values) <= 0):
        raise WaveformError(f"column {name!r} does not rise strictly")
    return values
