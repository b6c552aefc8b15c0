# ----------------------------------------------------------------
# mismatch.py
# Calibrated code-0 delay of one mismatch sample
# ----------------------------------------------------------------
"""Reads chain.dat and ring.dat in $SIGNOFF_DIR and prints the calibrated delay."""
import os
import sys
from pathlib import Path

import numpy as np

from . import calibration
from .trim import chain_delay, mean_period
from .waves import WaveError, column, read_table

RING_FROM = 50e-9


def calibrated_delay(chain, period, share, target=calibration.TARGET_PERIOD, step=calibration.TRIM_STEP):
    """Code-0 delay once the search has moved the ring to the target period.

    The search scales the chain and the ring alike, so the chain keeps its
    ratio to the ring. It stops within one trim step of the target, and share
    is where in that step this sample lands.
    """
    if not chain > 0 or not period > 0:
        raise WaveError(f"chain delay {chain:g} s and ring period {period:g} s must be positive")
    if not 0.0 <= share < 1.0:
        raise WaveError(f"the share of a trim step must lie in [0, 1), not {share}")
    return chain / period * target * (1 + share * step)


def step_share(seed):
    """Where in the last trim step a sample lands, fixed by its seed."""
    return float(np.random.default_rng(seed).uniform(0.0, 1.0))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        chain_table = read_table(folder / "chain.dat")
        chain = chain_delay(column(chain_table, "time"), column(chain_table, "v(trig_source)"),
                            column(chain_table, "v(out)"), vdd)
        ring_table = read_table(folder / "ring.dat")
        period = mean_period(column(ring_table, "time"), column(ring_table, "v(ring_clk)"), vdd,
                             start=RING_FROM)
        share = step_share(seed)
        delay = calibrated_delay(chain, period, share)
    except WaveError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"chain_ns = {chain * 1e9:.6g}")
    print(f"period_ns = {period * 1e9:.6g}")
    print(f"ratio = {chain / period:.6g}")
    print(f"step_share = {share:.6g}")
    print(f"cal_delay_ns = {delay * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
