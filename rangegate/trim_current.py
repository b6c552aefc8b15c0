# ----------------------------------------------------------------
# trim_current.py
# Step, range and monotonicity of the trim current
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from .calibration import TRIM_CODES
from .waves import WaveError

ANCHOR_TRIM = 27


def read_point(path, names):
    """Named values of a one-row ngspice wrdata file written at an operating point."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such operating point file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise WaveError(f"{path}: expected a header and one row, found {len(lines)} lines")
    header, row = [name.lower() for name in lines[0]], lines[1]
    if len(row) != len(header):
        raise WaveError(f"{path}: {len(row)} fields, header has {len(header)}")
    values = {}
    for name in names:
        if name.lower() not in header:
            raise WaveError(f"{path}: no vector {name} (have {', '.join(header)})")
        text = row[header.index(name.lower())]
        try:
            values[name] = float(text)
        except ValueError:
            raise WaveError(f"{path}: {name} is not a number: {text}") from None
    return values


def current_figures(trims, currents):
    """Relative steps between adjacent trim codes, range and count of reversals."""
    trims = np.asarray(trims)
    currents = np.asarray(currents, dtype=float)
    if trims.size != TRIM_CODES or not np.array_equal(np.sort(trims), np.arange(TRIM_CODES)):
        raise WaveError(f"the sweep must hold each of the {TRIM_CODES} trim codes once")
    if currents.shape != trims.shape:
        raise WaveError("trims and currents differ in length")
    if not np.all(np.isfinite(currents)):
        raise WaveError("a current is missing")
    if np.any(currents <= 0):
        raise WaveError("a current is zero or of the wrong sign")
    currents = currents[np.argsort(trims)]
    steps = np.diff(currents) / currents[:-1]
    return {
        "max_step_pct": float(np.max(np.abs(steps)) * 100),
        "min_step_pct": float(np.min(steps) * 100),
        "range": float(currents[-1] / currents[0]),
        "reversals": int(np.count_nonzero(steps <= 0)),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vnm, diode = [], []
    try:
        for code in range(TRIM_CODES):
            point = read_point(folder / f"current_{code}", ["vnm_current", "diode_current"])
            vnm.append(point["vnm_current"])
            diode.append(point["diode_current"])
        trims = np.arange(TRIM_CODES)
        result = current_figures(trims, vnm)
        result["anchor_ua"] = vnm[ANCHOR_TRIM] * 1e6
        result.update({f"diode_{name}": value for name, value in current_figures(trims, diode).items()})
    except WaveError as error:
        print(f"trim_dac: {error}", file=sys.stderr)
        return 1

    for code in range(TRIM_CODES):
        print(f"trim {code:2d}  vnm {vnm[code] * 1e6:8.4f} uA  diode {diode[code] * 1e6:8.4f} uA")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
