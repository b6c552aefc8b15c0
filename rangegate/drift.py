# ----------------------------------------------------------------
# drift.py
# Delay change over a 40 C step
# ----------------------------------------------------------------
"""Reads before.dat and after.dat in $SIGNOFF_DIR and prints the drift."""
import os
import sys
from pathlib import Path

from .trim import chain_delay
from .waves import WaveError, column, read_table


def delay_of(path, vdd):
    table = read_table(path)
    return chain_delay(column(table, "time"), column(table, "v(trig_source)"), column(table, "v(out)"), vdd)


def change_pct(before, after):
    """Absolute change of the delay, as a share of the delay before the step."""
    if not before > 0 or not after > 0:
        raise WaveError(f"delays {before:g} s and {after:g} s must be positive")
    return abs(after / before - 1) * 100


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        before = delay_of(folder / "before.dat", vdd)
        after = delay_of(folder / "after.dat", vdd)
        change = change_pct(before, after)
    except WaveError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print(f"before_ns = {before * 1e9:.6g}")
    print(f"after_ns = {after * 1e9:.6g}")
    print(f"delay_change_pct = {change:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
