# ----------------------------------------------------------------
# conftest.py
# Shared waveform builders for the measurement tests
# ----------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

EDGE = 50e-12


def square(edges, start_level, vdd, stop):
    """Piecewise-linear wave with 50 ps edges toggling at each time in edges."""
    times, values = [0.0], [start_level]
    level = start_level
    for edge in edges:
        times += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level, vdd - level]
        level = vdd - level
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def resample(grid, wave):
    times, values = wave
    return np.interp(grid, times, values)


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
