# ----------------------------------------------------------------
# ring.py
# Figures of the replica ring testbench
# ----------------------------------------------------------------
"""Reads ring.dat in $SIGNOFF_DIR and prints start-up, period and overhead."""
import os
import sys
from pathlib import Path

import numpy as np

from .trim import chain_delay
from .waves import WaveError, column, crossings, first_after, read_table

SETTLED_SPAN = 120e-9
TOLERANCE = 0.01


def startup(time, clock, enable, vdd):
    """Settled period and the time from enable to the first period of a run within 1% of it."""
    half = 0.5 * vdd
    enables = crossings(time, enable, half, "rise")
    if enables.size != 1:
        raise WaveError(f"expected one ring enable, found {enables.size}")
    rises = first_after(crossings(time, clock, half, "rise"), enables[0])
    if rises.size < 12:
        raise WaveError(f"the ring gave only {rises.size} rising edges")
    periods = np.diff(rises)
    starts = rises[:-1]
    late = starts >= rises[-1] - SETTLED_SPAN
    if late.sum() < 5:
        raise WaveError("too few periods to judge the settled period")
    settled = float(np.mean(periods[late]))
    inside = np.abs(periods / settled - 1) <= TOLERANCE
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= periods.size:
        raise WaveError("the last period is outside 1% of the settled period")
    return settled, float(starts[first] - enables[0])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        table = read_table(folder / "ring.dat")
        time = column(table, "time")
        delay = chain_delay(time, column(table, "v(trig_source)"), column(table, "v(out)"), vdd)
        period, start = startup(time, column(table, "v(ring_clk)"), column(table, "v(enable_source)"), vdd)
    except WaveError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print(f"chain_ns = {delay * 1e9:.6g}")
    print(f"period_ns = {period * 1e9:.6g}")
    print(f"overhead_ns = {(period - delay) * 1e9:.6g}")
    print(f"start_ns = {start * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
