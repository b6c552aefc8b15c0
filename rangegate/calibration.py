# ----------------------------------------------------------------
# calibration.py
# Trim search and window counts of the calibration
# ----------------------------------------------------------------
import math

import numpy as np

from .waves import WaveError

REF_PERIOD = 20e-9
WINDOW_CYCLES = 20
WINDOW = WINDOW_CYCLES * REF_PERIOD
TRIM_BITS = 6
TRIM_CODES = 1 << TRIM_BITS

# Ring period whose window count is the target. The chain's code-0 delay is
# 3.0 ns when the ring runs at this period, taken as the mean of the slow and
# fast corners' ring periods at that chain delay.
TARGET_PERIOD = 3.08e-9


def window_count(period, window=WINDOW):
    """Edges that the rising and falling counters see together in one window."""
    if not period > 0:
        raise WaveError(f"ring period must be positive, not {period}")
    return math.floor(2.0 * window / period + 1e-9)


def target_count(target_period=TARGET_PERIOD):
    return window_count(target_period)


def search(count_of_trim, target):
    """Successive approximation, MSB first: keep a bit while the count stays at or under target."""
    trim = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = trim | (1 << bit)
        if count_of_trim(trial) <= target:
            trim = trial
    return trim


# ---------------------------------------------------------------- trim sweep figures

def trim_figures(trims, delays, periods, target=None):
    """Figures of a sweep over every trim code at code 0."""
    trims = np.asarray(trims)
    delays = np.asarray(delays, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if trims.size != TRIM_CODES or not np.array_equal(np.sort(trims), np.arange(TRIM_CODES)):
        raise WaveError(f"the sweep must hold each of the {TRIM_CODES} trim codes once")
    if delays.shape != trims.shape or periods.shape != trims.shape:
        raise WaveError("trims, delays and periods differ in length")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(periods))):
        raise WaveError("a delay or period is missing")
    order = np.argsort(trims)
    delays, periods = delays[order], periods[order]

    delay_steps = (delays[:-1] - delays[1:]) / delays[:-1]
    period_steps = (periods[:-1] - periods[1:]) / periods[:-1]
    counts = np.array([window_count(period) for period in periods])
    result = {
        "max_step_pct": float(np.max(np.abs(delay_steps)) * 100),
        "min_step_pct": float(np.min(delay_steps) * 100),
        "slowest_ns": float(delays[0] * 1e9),
        "fastest_ns": float(delays[-1] * 1e9),
        "step_over_count_lsb": float(np.min(period_steps * counts[:-1])),
    }
    if target is not None:
        trim = search(lambda code: counts[code], target)
        result["cal_trim"] = trim
        result["cal_delay_ns"] = float(delays[trim] * 1e9)
    return result
