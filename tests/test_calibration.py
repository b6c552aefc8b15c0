# ----------------------------------------------------------------
# test_calibration.py
# Trim search and trim-sweep figures
# ----------------------------------------------------------------
import numpy as np
import pytest

from rangegate.calibration import search, trim_figures, window_count
from rangegate.waves import WaveError


def test_window_count():
    assert window_count(4e-9) == 200
    assert window_count(3.1e-9) == 258
    with pytest.raises(WaveError):
        window_count(0.0)


@pytest.mark.parametrize("answer", [0, 1, 25, 32, 62, 63])
def test_search_finds_largest_trim_at_or_under_target(answer):
    counts = 200 + np.arange(64)
    assert search(lambda trim: counts[trim], 200 + answer) == answer


def test_search_with_nothing_under_target():
    assert search(lambda trim: 300 + trim, 250) == 0


def sweep(delay0=3.6e-9, ratio=1.6):
    trims = np.arange(64)
    scale = 1 + trims * (ratio - 1) / 63
    return trims, delay0 / scale, 1.03 * delay0 / scale


def test_trim_figures_known_answers():
    trims, delays, periods = sweep()
    result = trim_figures(trims, delays, periods)
    assert result["slowest_ns"] == pytest.approx(3.6)
    assert result["fastest_ns"] == pytest.approx(3.6 / 1.6)
    first_step = 1 - 1 / (1 + 0.6 / 63)
    assert result["max_step_pct"] == pytest.approx(first_step * 100, rel=1e-6)
    last_step = 1 - (1 + 62 * 0.6 / 63) / (1 + 0.6)
    count_at_62 = window_count(periods[62])
    assert result["step_over_count_lsb"] <= last_step * count_at_62 + 1e-9


def test_trim_figures_shuffled_input_same_answer():
    trims, delays, periods = sweep()
    order = np.random.default_rng(3).permutation(64)
    assert trim_figures(trims[order], delays[order], periods[order]) == trim_figures(trims, delays, periods)


def test_largest_step_found_wherever_it_lies():
    trims, delays, periods = sweep()
    for where in (5, 50):
        bumped = delays.copy()
        bumped[where + 1:] *= 0.98
        assert trim_figures(trims, bumped, periods)["max_step_pct"] > 2.0


def test_calibrated_trim_from_target():
    trims, delays, periods = sweep()
    target = window_count(periods[40])
    result = trim_figures(trims, delays, periods, target=target)
    assert result["cal_trim"] >= 40
    assert window_count(periods[result["cal_trim"]]) <= target


@pytest.mark.parametrize("cut", ["short", "nan", "duplicate"])
def test_trim_figures_bad_input(cut):
    trims, delays, periods = sweep()
    if cut == "short":
        trims, delays, periods = trims[:-1], delays[:-1], periods[:-1]
    elif cut == "nan":
        delays[7] = np.nan
    else:
        trims = trims.copy()
        trims[3] = 4
    with pytest.raises(WaveError):
        trim_figures(trims, delays, periods)
