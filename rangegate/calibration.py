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

# Window count at which the search stops, the same as the logic's
# TARGET_COUNT. The search keeps a trim while its count is at most the
# target, so it leaves the ring between the period whose count is one more
# and one trim step above it. The target period of 3.36 ns is 3.0 ns plus
# the mean of the slow and fast corners' overheads (0.30 to 0.47 ns with the
# re-arm nets' wire estimates and the wider starving devices).
TARGET_COUNT = 237
TARGET_PERIOD = 2 * WINDOW / (TARGET_COUNT + 1)

# Largest trim step of the code-0 delay, as a share
TRIM_STEP = 0.0087


def window_count(period, window=WINDOW):
    """Edges that the rising and falling counters see together in one window."""
    if not period > 0:
        raise WaveError(f"ring period must be positive, not {period}")
    return math.floor(2.0 * window / period + 1e-9)


def search(count_of_trim, target):
    """Successive approximation, MSB first: keep a bit while the count stays at or under target."""
    trim = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = trim | (1 << bit)
        if count_of_trim(trial) <= target:
            trim = trial
    return trim


# ---------------------------------------------------------------- trim sweep figures

# Adjacent trim pairs at which the ring is timed: every carry into bit 3 or
# above, where the DAC's steps can be smallest, and the top of the range,
# where the nominal relative step is smallest.
RING_PAIRS = [(7, 8), (15, 16), (23, 24), (31, 32), (39, 40), (47, 48), (55, 56), (62, 63)]


def delay_figures(trims, delays):
    """Step and range of the code-0 delay over every trim code."""
    trims = np.asarray(trims)
    delays = np.asarray(delays, dtype=float)
    if trims.size != TRIM_CODES or not np.array_equal(np.sort(trims), np.arange(TRIM_CODES)):
        raise WaveError(f"the sweep must hold each of the {TRIM_CODES} trim codes once")
    if delays.shape != trims.shape:
        raise WaveError("trims and delays differ in length")
    if not np.all(np.isfinite(delays)):
        raise WaveError("a delay is missing")
    delays = delays[np.argsort(trims)]
    steps = (delays[:-1] - delays[1:]) / delays[:-1]
    return {
        "max_step_pct": float(np.max(np.abs(steps)) * 100),
        "min_step_pct": float(np.min(steps) * 100),
        "slowest_ns": float(delays[0] * 1e9),
        "fastest_ns": float(delays[-1] * 1e9),
    }


def count_resolution(periods):
    """Smallest relative ring-period step over the timed pairs, in counts of a window.

    periods maps a trim code to its ring period. One count of a window is
    1/N of the period, with N the window count at the lower trim of a pair.
    """
    ratios = []
    for low, high in RING_PAIRS:
        if low not in periods or high not in periods:
            raise WaveError(f"no ring period at trim {low if low not in periods else high}")
        step = (periods[low] - periods[high]) / periods[low]
        ratios.append(step * window_count(periods[low]))
    return float(min(ratios))
