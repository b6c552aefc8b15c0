# ----------------------------------------------------------------
# code_dac.py
# Linearity figures of the code DAC testbench
# ----------------------------------------------------------------
"""Reads code_dac.dat in $SIGNOFF_DIR and prints DNL, INL and the current ratio."""
import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, column, read_table

CODES = 32


def checked(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise WaveError(f"expected {CODES} code currents, found {currents.size}")
    if not np.all(np.isfinite(currents)):
        raise WaveError("a code current is not finite")
    if currents[0] <= 0:
        raise WaveError(f"the code-0 current {currents[0]:g} A is not positive")
    if currents[-1] <= currents[0]:
        raise WaveError("the code-31 current is not above the code-0 current")
    return currents


def step(currents):
    """Average step from code 0 to code 31, the LSB of both non-linearities."""
    currents = checked(currents)
    return float((currents[-1] - currents[0]) / (CODES - 1))


def differential(currents):
    """Each of the 31 steps in LSB, less one."""
    currents = checked(currents)
    return np.diff(currents) / step(currents) - 1


def integral(currents):
    """Each code's distance from the line through codes 0 and 31, in LSB."""
    currents = checked(currents)
    return (currents - currents[0]) / step(currents) - np.arange(CODES)


def largest(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise WaveError("no errors to judge")
    return float(errors[np.argmax(np.abs(errors))])


def read_currents(path):
    table = read_table(path)
    codes = column(table, "code")
    if not np.array_equal(codes, np.arange(codes.size)):
        raise WaveError(f"{path}: the codes are not 0, 1, 2 and on")
    return checked(column(table, "current"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        currents = read_currents(folder / "code_dac.dat")
        dnl = largest(differential(currents))
        inl = largest(integral(currents))
    except WaveError as error:
        print(f"code_dac: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {abs(dnl):.6g}")
    print(f"inl_lsb = {abs(inl):.6g}")
    print(f"current_ratio = {currents[-1] / currents[0]:.6g}")
    print(f"code0_ua = {currents[0] * 1e6:.6g}")
    print(f"lsb_ua = {step(currents) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
