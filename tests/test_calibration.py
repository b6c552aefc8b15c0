# ----------------------------------------------------------------
# test_calibration.py
# Trim search and trim-sweep figures
# ----------------------------------------------------------------
import numpy as np
import pytest

from rangegate.calibration import count_resolution, delay_figures, search, window_count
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
    return trims, delay0 / scale


def test_delay_figures_known_answers():
    trims, delays = sweep()
    result = delay_figures(trims, delays)
    assert result["slowest_ns"] == pytest.approx(3.6)
    assert result["fastest_ns"] == pytest.approx(3.6 / 1.6)
    first_step = 1 - 1 / (1 + 0.6 / 63)
    assert result["max_step_pct"] == pytest.approx(first_step * 100, rel=1e-6)
    last_step = 1 - (1 + 62 * 0.6 / 63) / (1 + 0.6)
    assert result["min_step_pct"] == pytest.approx(last_step * 100, rel=1e-6)


def test_delay_figures_shuffled_input_same_answer():
    trims, delays = sweep()
    order = np.random.default_rng(3).permutation(64)
    assert delay_figures(trims[order], delays[order]) == delay_figures(trims, delays)


def test_largest_step_found_wherever_it_lies():
    trims, delays = sweep()
    for where in (5, 50):
        bumped = delays.copy()
        bumped[where + 1:] *= 0.98
        assert delay_figures(trims, bumped)["max_step_pct"] > 2.0


def test_rising_step_counts_as_largest():
    trims, delays = sweep()
    bumped = delays.copy()
    bumped[40] *= 1.05
    assert delay_figures(trims, bumped)["max_step_pct"] > 4.0
    assert delay_figures(trims, bumped)["min_step_pct"] < -4.0


@pytest.mark.parametrize("cut", ["short", "nan", "duplicate"])
def test_delay_figures_bad_input(cut):
    trims, delays = sweep()
    if cut == "short":
        trims, delays = trims[:-1], delays[:-1]
    elif cut == "nan":
        delays[7] = np.nan
    else:
        trims = trims.copy()
        trims[3] = 4
    with pytest.raises(WaveError):
        delay_figures(trims, delays)


def ring_periods(top=3.1e-9):
    trims = np.arange(64)
    periods = top * 1.6 / (1 + trims * 0.6 / 63)
    return {int(trim): float(period) for trim, period in zip(trims, periods)}


def test_count_resolution_known_answer():
    # A constant relative step of 0.6%: the pair with the fewest counts,
    # the longest period (7, 8), gives the smallest ratio.
    periods = {trim: 4.0e-9 * 0.994 ** trim for trim in range(64)}
    assert window_count(periods[7]) == 208
    assert count_resolution(periods) == pytest.approx(0.006 * 208)


@pytest.mark.parametrize("pair", [(15, 16), (47, 48)])
def test_count_resolution_finds_a_short_step_anywhere(pair):
    periods = ring_periods()
    low, high = pair
    periods[high] = periods[low] * (1 - 0.001)
    assert count_resolution(periods) == pytest.approx(0.001 * window_count(periods[low]))


def test_count_resolution_missing_pair():
    periods = ring_periods()
    del periods[32]
    with pytest.raises(WaveError, match="trim 32"):
        count_resolution(periods)


def test_logic_and_model_share_the_target():
    import re
    from pathlib import Path
    from rangegate import calibration
    rtl = (Path(__file__).resolve().parents[1] / "rtl/rangegate_cal.sv").read_text()
    found = re.search(r"parameter\s+int\s+TARGET_COUNT\s*=\s*(\d+)", rtl)
    assert found and int(found.group(1)) == calibration.TARGET_COUNT
