# ----------------------------------------------------------------
# test_trim_current.py
# Trim current step, range and reversals
# ----------------------------------------------------------------
import numpy as np
import pytest

from rangegate import trim_current
from rangegate.trim_current import current_figures, read_point
from rangegate.waves import WaveError

TRIMS = np.arange(64)


def ratio_law(first=188, last=252):
    return 10e-6 * 2.8 * (first + TRIMS) / (last - TRIMS)


def test_ratio_law_known_answers():
    result = current_figures(TRIMS, ratio_law())
    assert result["max_step_pct"] == pytest.approx((189 / 188 * 252 / 251 - 1) * 100, rel=1e-9)
    assert result["range"] == pytest.approx((251 / 189) / (188 / 252), rel=1e-9)
    assert result["reversals"] == 0
    assert 0.90 < result["min_step_pct"] < result["max_step_pct"]


def test_geometric_steps():
    result = current_figures(TRIMS, 20e-6 * 1.009 ** TRIMS)
    assert result["max_step_pct"] == pytest.approx(0.9, rel=1e-9)
    assert result["min_step_pct"] == pytest.approx(0.9, rel=1e-9)
    assert result["range"] == pytest.approx(1.009 ** 63, rel=1e-9)


def test_scale_does_not_matter_but_a_doubled_step_does():
    currents = 20e-6 * 1.009 ** TRIMS
    assert current_figures(TRIMS, 2 * currents) == pytest.approx(current_figures(TRIMS, currents))
    bumped = currents.copy()
    bumped[31:] *= 1.009
    assert current_figures(TRIMS, bumped)["max_step_pct"] == pytest.approx(1.8081, rel=1e-4)


@pytest.mark.parametrize("big, small", [(5, 50), (50, 5)])
def test_largest_step_wherever_it_lies(big, small):
    currents = 20e-6 * 1.009 ** TRIMS
    currents[big + 1:] *= 1.02
    currents[small + 1:] *= 1.01
    assert current_figures(TRIMS, currents)["max_step_pct"] == pytest.approx(2.918, rel=1e-3)


def test_falling_currents_are_reversals():
    result = current_figures(TRIMS, 20e-6 * 1.009 ** -TRIMS)
    assert result["reversals"] == 63
    assert result["min_step_pct"] < 0
    assert result["range"] < 1


def test_flat_and_falling_steps_counted():
    currents = 20e-6 * 1.009 ** TRIMS
    currents[10] = currents[9]
    currents[40] = currents[39] * 0.99
    result = current_figures(TRIMS, currents)
    assert result["reversals"] == 2
    assert result["min_step_pct"] == pytest.approx(-1.0, rel=1e-6)


def test_shuffled_sweep_same_answer():
    order = np.random.default_rng(5).permutation(64)
    currents = ratio_law()
    assert current_figures(TRIMS[order], currents[order]) == current_figures(TRIMS, currents)


@pytest.mark.parametrize("cut", ["short", "nan", "duplicate", "zero", "negative"])
def test_bad_sweeps(cut):
    trims, currents = TRIMS.copy(), ratio_law()
    if cut == "short":
        trims, currents = trims[:-1], currents[:-1]
    elif cut == "nan":
        currents[7] = np.nan
    elif cut == "duplicate":
        trims[3] = 4
    elif cut == "zero":
        currents[0] = 0.0
    else:
        currents[12] = -currents[12]
    with pytest.raises(WaveError):
        current_figures(trims, currents)


# ---------------------------------------------------------------- files

def write_point(path, values):
    names = ["vdd", *values]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.10e}" for v in [1.2, *values.values()]) + "\n")


def write_sweep(folder, vnm, diode, skip=None):
    for code in range(64):
        if code != skip:
            write_point(folder / f"current_{code}", {"vnm_current": vnm[code], "diode_current": diode[code]})


def test_read_point(tmp_path):
    write_point(tmp_path / "point", {"vnm_current": 2.7e-5, "diode_current": 2.8e-5})
    assert read_point(tmp_path / "point", ["diode_current"]) == {"diode_current": pytest.approx(2.8e-5)}


@pytest.mark.parametrize("text, message", [
    (None, "no such"),
    ("vdd vnm_current\n1.2 2e-5\n1.2 2e-5\n", "one row"),
    ("vdd vnm_current\n1.2\n", "fields"),
    ("vdd vnm_current\n1.2 abc\n", "not a number"),
    ("vdd other\n1.2 2e-5\n", "no vector"),
])
def test_read_point_bad_files(tmp_path, text, message):
    if text is not None:
        (tmp_path / "point").write_text(text)
    with pytest.raises(WaveError, match=message):
        read_point(tmp_path / "point", ["vnm_current"])


def test_main_prints_figures(tmp_path, capsys):
    vnm = ratio_law()
    write_sweep(tmp_path, vnm, 1.05 * vnm)
    assert trim_current.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "reversals = 0" in lines
    assert "anchor_ua = 26.7556" in lines
    assert any(line.startswith("diode_range = ") for line in lines)


def test_main_fails_on_missing_code(tmp_path, capsys):
    vnm = ratio_law()
    write_sweep(tmp_path, vnm, vnm, skip=40)
    assert trim_current.main([str(tmp_path)]) == 1
    assert "current_40" in capsys.readouterr().err
