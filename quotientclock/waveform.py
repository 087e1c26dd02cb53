# ------------------------------------------------------------------------------
# waveform.py   readers for ngspice tables and raw files
# ------------------------------------------------------------------------------
"""Tables written by ngspice ``wrdata`` with ``wr_singlescale`` and ``wr_vecnames``, and binary
raw files written by ``write``."""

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


def read_raw(path: str | Path) -> dict[str, np.ndarray]:
    """Vectors of a real ngspice binary raw file, under their names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()

    variables = points = None
    names: list[str] = []
    listing = False
    for line in header:
        if line.startswith("No. Variables:"):
            variables = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise WaveformError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            listing = True
        elif listing:
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1])
    if variables is None or points is None or len(names) != variables or points < 1:
        raise WaveformError(f"{path}: header does not give the variables and points")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points:
        raise WaveformError(f"{path}: {len(body)} bytes of data, {8 * variables * points} expected")
    values = np.frombuffer(body[:8 * variables * points], dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: a value is not finite")

    return {name.lower(): values[:, index] for index, name in enumerate(names)}
