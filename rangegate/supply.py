# ----------------------------------------------------------------
# supply.py
# Average supply current of the supply testbench
# ----------------------------------------------------------------
"""Reads supply.dat in $SIGNOFF_DIR and prints the mean supply current."""
import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, column, read_table

# Four trigger periods and ten clock periods, after the first trigger
AVERAGE_FROM = 220e-9
AVERAGE_TO = 420e-9


def mean_current(time, current, start=AVERAGE_FROM, stop=AVERAGE_TO):
    """Time average of the current drawn from the supply over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise WaveError(f"the record {time[0]:g} to {time[-1]:g} s does not span {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "supply.dat")
        # The source's branch current is negative while it delivers power.
        idd = -mean_current(column(table, "time"), column(table, "i(vdd)"))
    except WaveError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"idd_ua = {idd * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
