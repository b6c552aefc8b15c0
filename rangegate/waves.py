# ----------------------------------------------------------------
# waves.py
# Waveform tables and threshold crossings
# ----------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def print_figures(result):
    """Print each figure as 'name = value', the line signoff reads."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------- reading

def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: the scale column goes backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise WaveError(f"no vector {name} in the table (have {', '.join(sorted(table))})")
    return table[key]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------- crossings

def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise WaveError("time and value must be equal 1-D arrays of two or more points")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    span = v1 - v0
    fraction = np.where(span != 0, (level - v0) / np.where(span != 0, span, 1.0), 0.0)
    return t0 + fraction * (t1 - t0)


def first_after(times, start, stop=math.inf):
    """The crossings that lie in [start, stop)."""
    times = np.asarray(times)
    return times[(times >= start) & (times < stop)]
