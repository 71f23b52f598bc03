import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"


def write_wave(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def ramp(time, start, width, low, high):
    """A linear edge from low to high, beginning at start and lasting width."""
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


@pytest.fixture
def cases():
    return CASES
