# ----------------------------------------------------------------
# test_jitter.py
# Noise integration and jitter estimate
# ----------------------------------------------------------------
import numpy as np
import pytest

from rangegate.jitter import integrated_rms, jitter_rms
from rangegate.waves import WaveError


def test_white_noise_rms():
    freq = np.geomspace(100, 1e9, 400)
    density = np.full_like(freq, 1e-12)
    assert integrated_rms(freq, density) == pytest.approx(1e-12 * np.sqrt(500e6 - 1e3), rel=1e-3)


def test_flicker_noise_rms():
    freq = np.geomspace(100, 1e9, 800)
    density = 1e-9 / np.sqrt(freq)
    assert integrated_rms(freq, density) == pytest.approx(1e-9 * np.sqrt(np.log(500e6 / 1e3)), rel=1e-3)


def test_jitter_scales_with_ramp_and_current():
    freq = np.geomspace(100, 1e9, 400)
    density = np.full_like(freq, 2e-13)
    base = jitter_rms(freq, density, 27e-6, 1.4e-9)
    assert jitter_rms(freq, density, 54e-6, 1.4e-9) == pytest.approx(base / 2)
    assert jitter_rms(freq, density, 27e-6, 2.8e-9) == pytest.approx(base * 2)
    assert base == pytest.approx(1.4e-9 * 2e-13 * np.sqrt(500e6 - 1e3) / 27e-6, rel=1e-3)


@pytest.mark.parametrize("freq, density", [
    (np.geomspace(1e4, 1e9, 50), np.ones(50)),
    (np.geomspace(100, 1e8, 50), np.ones(50)),
    (np.geomspace(100, 1e9, 50)[::-1], np.ones(50)),
    (np.geomspace(100, 1e9, 50), np.full(50, np.nan)),
    (np.geomspace(100, 1e9, 50), -np.ones(50)),
])
def test_bad_spectra(freq, density):
    with pytest.raises(WaveError):
        integrated_rms(freq, density)


def test_bad_current():
    freq = np.geomspace(100, 1e9, 50)
    with pytest.raises(WaveError):
        jitter_rms(freq, np.ones(50), 0.0, 1e-9)
