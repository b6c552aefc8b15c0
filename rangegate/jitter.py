# ----------------------------------------------------------------
# jitter.py
# Jitter estimate from the starving-current noise
# ----------------------------------------------------------------
import numpy as np

from .waves import WaveError

BAND = (1e3, 500e6)


def integrated_rms(freq, density, band=BAND):
    """RMS of a noise density (unit/rtHz) over the band, trapezoidal in frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise WaveError("frequency and density must be equal arrays of two or more points")
    if np.any(np.diff(freq) <= 0):
        raise WaveError("frequencies must rise")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise WaveError("noise density must be finite and not negative")
    low, high = band
    if freq[0] > low * 1.0001 or freq[-1] < high * 0.9999:
        raise WaveError(f"the spectrum {freq[0]:g} to {freq[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 2001)
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def jitter_rms(freq, sum_density, cell_current, ramp_time, band=BAND):
    """Delay jitter of two equal cells from the noise of their summed starving currents.

    Each cell's ramp ends when its charge reaches C * V_trip, so its delay moves by
    -t_ramp * dI / I. The two ramps add, so the chain moves by -t_ramp * (dI1 + dI2) / I.
    """
    if not cell_current > 0 or not ramp_time > 0:
        raise WaveError("cell current and ramp time must be positive")
    return ramp_time * integrated_rms(freq, sum_density, band) / cell_current
