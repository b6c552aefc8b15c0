# ----------------------------------------------------------------
# settle.py
# Window-averaged bias error after a trim step
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from .calibration import REF_PERIOD, WINDOW
from .trim_current import read_point
from .waves import WaveError, column, crossings, print_figures, read_table

# bit 4's settle phase, the first after the MSB decision
SETTLE_CYCLES = 7
LINE = "v(xdut.vstarve)"
EDGE = "v(trim4)"

# step name, final trim, neighbour trim on the side the step starts from
STEPS = [("up", 48, 47), ("down", 16, 17)]


def window_error(time, level, edge_time, final, neighbour,
                 settle=SETTLE_CYCLES * REF_PERIOD, window=WINDOW):
    """Mean error of the line over the window after the settle time, in LSB.

    One LSB is the line's change from the final trim to its neighbour. The
    error is positive while the line still lies on the neighbour's side.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    lsb = neighbour - final
    if not abs(lsb) > 0:
        raise WaveError("the final and neighbouring levels are equal, no LSB to scale by")
    start, stop = edge_time + settle, edge_time + settle + window
    if time[0] > edge_time or time[-1] < stop:
        raise WaveError(f"the run must span {edge_time * 1e9:.1f} to {stop * 1e9:.1f} ns")
    before = np.interp(edge_time, time, level)
    if (before - final) / lsb < 1:
        raise WaveError("the line did not start on the neighbour's side of the final level")
    error = (level - final) / lsb
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    samples = np.interp(grid, time, error)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / window)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    result = {}
    try:
        for name, final_trim, neighbour_trim in STEPS:
            table = read_table(folder / f"settle_{name}")
            time = column(table, "time")
            edges = crossings(time, column(table, EDGE), 0.5 * vdd, "rise")
            if edges.size != 1:
                raise WaveError(f"settle_{name}: expected one rising trim edge, found {edges.size}")
            final = read_point(folder / f"level_{final_trim}", ["vstarve"])["vstarve"]
            neighbour = read_point(folder / f"level_{neighbour_trim}", ["vstarve"])["vstarve"]
            error = window_error(time, column(table, LINE), edges[0], final, neighbour)
            result[f"error_{name}_lsb"] = error
            result[f"lsb_{name}_mv"] = abs(neighbour - final) * 1e3
    except WaveError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    result["error_lsb"] = max(abs(result["error_up_lsb"]), abs(result["error_down_lsb"]))
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
