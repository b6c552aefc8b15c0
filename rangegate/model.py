# ----------------------------------------------------------------
# model.py
# Delay law of the real-number model and its fit
# ----------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- trim law
# The trim DAC's ratio mirror takes 252 - t fingers into its diode and
# 188 + t into its output, normalised here to trim 0. The code DAC's
# output conductance compresses that ratio at VSTARVE, so the law is
# raised to a fitted exponent, near 0.93.
TRIM_IN = 252
TRIM_OUT = 188
CODES = 32
TRIMS = 64

# parameter file, in this order
PARAMETERS = ["fixed_ns", "charge_fc", "unit_ua", "base_units", "trim_exponent",
              "overhead_ns", "rise_ns", "jitter_ps", "ring_scale"]
EXPONENTS = np.linspace(0.80, 1.10, 301)


class ModelError(ValueError):
    pass


def trim_gain(trim, exponent=1.0):
    """g(t), the starving current at trim t over that at trim 0."""
    trim = np.asarray(trim, dtype=float)
    if np.any((trim < 0) | (trim > TRIMS - 1)):
        raise ModelError("trim outside 0 to 63")
    return ((TRIM_OUT + trim) / (TRIM_IN - trim) * TRIM_IN / TRIM_OUT) ** exponent


def starve_current(params, code, trim):
    """VSTARVE diode current: I_u (B + d) g(t)."""
    code = np.asarray(code, dtype=float)
    if np.any((code < 0) | (code > CODES - 1)):
        raise ModelError("code outside 0 to 31")
    return params["unit_ua"] * 1e-6 * (params["base_units"] + code) * trim_gain(trim, params["trim_exponent"])


def delay(params, code, trim):
    """Chain delay in seconds: t_f + Q / (I_u (B + d) g(t))."""
    return params["fixed_ns"] * 1e-9 + params["charge_fc"] * 1e-15 / starve_current(params, code, trim)


def ring_period(params, trim, code=0):
    """Replica ring period: the ring's cells at the chain's delay, plus the overhead E."""
    return params["ring_scale"] * delay(params, code, trim) + params["overhead_ns"] * 1e-9


# ---------------------------------------------------------------- fit

def fit(points):
    """Fit the delay law to block simulations.

    points holds (code, trim, diode current in A, delay in s) rows. For
    each trim exponent on a grid, the diode currents over g(t) are a
    straight line in code, whose slope is I_u and whose intercept is I_u B,
    and the exponent with the least relative residual is kept. The delays
    are a straight line in 1 / current, whose intercept is t_f and whose
    slope is Q.
    """
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise ModelError("fit points must be rows of code, trim, current, delay")
    if not np.all(np.isfinite(rows)):
        raise ModelError("a fit point is not finite")
    code, trim, current, chain = rows.T
    if np.unique(code).size < 2 or np.unique(trim).size < 2 or rows.shape[0] < 4:
        raise ModelError("the fit needs two codes, two trims and four points or more")
    if np.any(current <= 0) or np.any(chain <= 0):
        raise ModelError("currents and delays must be positive")

    best = None
    for exponent in EXPONENTS:
        scaled = current / trim_gain(trim, exponent)
        slope, intercept = np.polyfit(code, scaled, 1)
        residual = float(np.sum((scaled / (intercept + slope * code) - 1) ** 2))
        if best is None or residual < best[0]:
            best = (residual, exponent, slope, intercept)
    _, exponent, slope, intercept = best
    if exponent in (EXPONENTS[0], EXPONENTS[-1]):
        raise ModelError(f"the trim exponent ends at the edge of its grid ({exponent:.3f})")
    if slope <= 0 or intercept <= 0:
        raise ModelError(f"the diode current does not rise with code (slope {slope:g} A)")
    charge, fixed = np.polyfit(1 / current, chain, 1)
    if charge <= 0:
        raise ModelError("the delay does not fall with current")
    return {
        "fixed_ns": fixed * 1e9,
        "charge_fc": charge * 1e15,
        "unit_ua": slope * 1e6,
        "base_units": intercept / slope,
        "trim_exponent": float(exponent),
    }


# ---------------------------------------------------------------- parameter file

def write_params(path, params, header=()):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{name:<14} {params[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {fields[1]} is not finite")
        params[fields[0]] = value
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path}: parameters missing: {', '.join(missing)}")
    return params
