# ----------------------------------------------------------------
# trim.py
# Figures of the trim sweep testbench
# ----------------------------------------------------------------
"""Reads chain_N.dat and ring_N.dat in $SIGNOFF_DIR and prints the trim figures."""
import os
import sys
from pathlib import Path

import numpy as np

from .calibration import RING_PAIRS, TRIM_CODES, count_resolution, delay_figures
from .waves import WaveError, column, crossings, first_after, print_figures, read_table

RING_FROM = 30e-9


def chain_delay(time, trigger, out, vdd):
    half = 0.5 * vdd
    trigger_falls = crossings(time, trigger, half, "fall")
    if trigger_falls.size != 1:
        raise WaveError(f"expected one trigger fall, found {trigger_falls.size}")
    out_falls = first_after(crossings(time, out, half, "fall"), trigger_falls[0])
    if out_falls.size != 1:
        raise WaveError(f"expected one output fall after the trigger, found {out_falls.size}")
    return float(out_falls[0] - trigger_falls[0])


def mean_period(time, clock, vdd, start=RING_FROM, least=8):
    rises = first_after(crossings(time, clock, 0.5 * vdd, "rise"), start)
    if rises.size < least + 1:
        raise WaveError(f"only {rises.size} ring edges after {start * 1e9:.0f} ns, need {least + 1}")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    delays, periods = [], {}
    try:
        for code in range(TRIM_CODES):
            table = read_table(folder / f"chain_{code}")
            delays.append(chain_delay(column(table, "time"), column(table, "v(trig_source)"),
                                      column(table, "v(out)"), vdd))
        for code in sorted({trim for pair in RING_PAIRS for trim in pair}):
            table = read_table(folder / f"ring_{code}")
            periods[code] = mean_period(column(table, "time"), column(table, "v(ring_clk)"), vdd)
        result = delay_figures(np.arange(TRIM_CODES), delays)
        result["step_over_count_lsb"] = count_resolution(periods)
    except WaveError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for code in range(TRIM_CODES):
        period = f"  period {periods[code] * 1e9:.4f} ns" if code in periods else ""
        print(f"trim {code:2d}  delay {delays[code] * 1e9:.4f} ns{period}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
