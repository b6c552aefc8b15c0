# ----------------------------------------------------------------
# test_ring_trim.py
# Ring start-up and single-trigger delay from known edges
# ----------------------------------------------------------------
import numpy as np
import pytest

from conftest import resample, square
from rangegate.ring import startup
from rangegate.trim import chain_delay, mean_period
from rangegate.waves import WaveError

VDD = 1.2


def clock_wave(periods, start, stop):
    edges, time = [], start
    for period in periods:
        edges += [time, time + period / 2]
        time += period
    grid = np.unique(np.concatenate([np.linspace(0, stop, 200001), edges]))
    return grid, resample(grid, square(edges, 0.0, VDD, stop))


def test_chain_delay_known():
    grid = np.linspace(0, 40e-9, 40001)
    trigger = resample(grid, square([5e-9, 15e-9], VDD, VDD, 40e-9))
    out = resample(grid, square([8.1e-9, 15.4e-9], VDD, VDD, 40e-9))
    assert chain_delay(grid, trigger, out, VDD) == pytest.approx(3.1e-9, abs=2e-12)


def test_chain_delay_uses_falling_edges():
    grid = np.linspace(0, 40e-9, 40001)
    trigger = resample(grid, square([5e-9, 15e-9], VDD, VDD, 40e-9))
    out = resample(grid, square([6e-9, 8.1e-9], 0.0, VDD, 40e-9))
    assert chain_delay(grid, trigger, out, VDD) == pytest.approx(3.1e-9, abs=2e-12)


def test_chain_delay_missing_output():
    grid = np.linspace(0, 40e-9, 4001)
    trigger = resample(grid, square([5e-9, 15e-9], VDD, VDD, 40e-9))
    with pytest.raises(WaveError, match="output fall"):
        chain_delay(grid, trigger, np.full_like(grid, VDD), VDD)


def test_mean_period():
    grid, clock = clock_wave([2.0e-9] * 5 + [3.1e-9] * 20, 12e-9, 80e-9)
    assert mean_period(grid, clock, VDD) == pytest.approx(3.1e-9, rel=1e-4)


def test_mean_period_too_few_edges():
    grid, clock = clock_wave([3.1e-9] * 8, 12e-9, 80e-9)
    with pytest.raises(WaveError, match="ring edges"):
        mean_period(grid, clock, VDD)


def test_startup_known():
    periods = [2.6e-9] * 5 + [2.95e-9] * 5 + [3.1e-9] * 120
    grid, clock = clock_wave(periods, 20.5e-9, 430e-9)
    enable = resample(grid, square([20e-9], 0.0, VDD, 430e-9))
    settled, start = startup(grid, clock, enable, VDD)
    assert settled == pytest.approx(3.1e-9, rel=1e-4)
    assert start == pytest.approx(0.5e-9 + 5 * 2.6e-9 + 5 * 2.95e-9, abs=5e-12)


def test_startup_late_glitch_counts():
    periods = [3.1e-9] * 30 + [3.3e-9] + [3.1e-9] * 100
    grid, clock = clock_wave(periods, 20.5e-9, 430e-9)
    enable = resample(grid, square([20e-9], 0.0, VDD, 430e-9))
    _, start = startup(grid, clock, enable, VDD)
    assert start == pytest.approx(0.5e-9 + 31 * 3.1e-9 + 3.3e-9 - 3.1e-9, abs=5e-12)


def test_startup_dead_ring():
    grid = np.linspace(0, 400e-9, 4001)
    enable = resample(grid, square([20e-9], 0.0, VDD, 400e-9))
    with pytest.raises(WaveError, match="only"):
        startup(grid, np.zeros_like(grid), enable, VDD)
