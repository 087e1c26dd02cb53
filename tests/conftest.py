# ------------------------------------------------------------------------------
# conftest.py   shared signals for the measurement tests
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def square_wave(frequency, duration, supply=1.8, low=0.0, step=1e-7, edge=50e-9, delay=0.0):
    """Clock with linear edges of the given length, rising at delay + k / frequency."""
    time = np.arange(0.0, duration, step)
    phase = ((time - delay) * frequency) % 1.0
    period = 1.0 / frequency
    rise = np.clip(phase * period / edge, 0.0, 1.0)
    fall = np.clip((phase - 0.5) * period / edge, 0.0, 1.0)
    level = np.where(phase < 0.5, rise, 1.0 - fall)
    return time, low + (supply - low) * level


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def cases():
    return CASES
