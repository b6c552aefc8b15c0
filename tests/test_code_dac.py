# ----------------------------------------------------------------
# test_code_dac.py
# Code DAC linearity from known code currents
# ----------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_table
from rangegate.code_dac import differential, integral, largest, main, read_currents, step
from rangegate.waves import WaveError

BASE = 13.5e-6
LSB = 1.2e-6


def ramp(steps=None):
    """Code currents from a base and 31 steps, each given in LSB."""
    steps = np.ones(31) if steps is None else np.asarray(steps, dtype=float)
    return BASE + LSB * np.concatenate([[0.0], np.cumsum(steps)])


def one_step(code, size):
    """A ramp whose step into code+1 is `size` LSB, the rest sharing the remainder."""
    steps = np.full(31, (31 - size) / 30)
    steps[code] = size
    return ramp(steps)


# ---------------------------------------------------------------- known answers

def test_ideal_ramp():
    currents = ramp()
    assert step(currents) == pytest.approx(LSB, rel=1e-12)
    assert np.allclose(differential(currents), 0, atol=1e-12)
    assert np.allclose(integral(currents), 0, atol=1e-12)


def test_wide_step_at_major_carry():
    currents = one_step(15, 1.5)
    dnl = differential(currents)
    assert dnl[15] == pytest.approx(0.5, abs=1e-12)
    assert dnl[0] == pytest.approx((31 - 1.5) / 30 - 1, abs=1e-12)
    assert largest(dnl) == pytest.approx(0.5, abs=1e-12)


def test_narrow_step_is_negative():
    currents = one_step(15, 0.5)
    assert largest(differential(currents)) == pytest.approx(-0.5, abs=1e-12)


def test_integral_bow():
    # Half an LSB of extra current at every code past 15, recovered at code 31.
    steps = np.ones(31)
    steps[15] += 0.5
    steps[30] -= 0.5
    assert largest(integral(ramp(steps))) == pytest.approx(0.5, abs=1e-12)


def test_step_scales_with_current():
    assert step(2 * ramp()) == pytest.approx(2 * LSB, rel=1e-12)
    assert np.allclose(differential(2 * ramp()), 0, atol=1e-12)


# ---------------------------------------------------------------- worst of unequal errors

def test_largest_in_both_orders():
    assert largest([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert largest([0.2, -0.3, 0.1]) == pytest.approx(-0.3)
    assert largest([-0.1, 0.4, -0.2]) == pytest.approx(0.4)
    assert largest([-0.2, 0.4, -0.1]) == pytest.approx(0.4)


def test_worst_step_early_or_late():
    early = differential(one_step(2, 1.4))
    late = differential(one_step(28, 1.4))
    assert largest(early) == pytest.approx(0.4, abs=1e-12)
    assert largest(late) == pytest.approx(0.4, abs=1e-12)
    assert np.argmax(np.abs(early)) == 2
    assert np.argmax(np.abs(late)) == 28


# ---------------------------------------------------------------- bad input

def test_falling_currents_fail():
    with pytest.raises(WaveError, match="not above"):
        differential(ramp()[::-1])


def test_wrong_count_fails():
    with pytest.raises(WaveError, match="32 code currents"):
        differential(ramp()[:31])


def test_not_finite_fails():
    currents = ramp()
    currents[7] = np.nan
    with pytest.raises(WaveError, match="not finite"):
        differential(currents)


def test_empty_errors_fail():
    with pytest.raises(WaveError):
        largest([])


def test_table_known(tmp_path):
    path = tmp_path / "code_dac.dat"
    write_table(path, ["code", "current"], [np.arange(32), one_step(15, 1.5)])
    assert largest(differential(read_currents(path))) == pytest.approx(0.5, abs=1e-9)


def test_table_missing(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        read_currents(tmp_path / "code_dac.dat")


def test_table_codes_out_of_order(tmp_path):
    path = tmp_path / "code_dac.dat"
    codes = np.arange(32)
    codes[[3, 4]] = codes[[4, 3]]
    write_table(path, ["code", "current"], [codes, ramp()])
    with pytest.raises(WaveError):
        read_currents(path)


def test_table_garbled(tmp_path):
    path = tmp_path / "code_dac.dat"
    path.write_text("code current\n0 1.3e-05\n1 oops\n")
    with pytest.raises(WaveError, match="not a number"):
        read_currents(path)


def test_main_prints_figures(tmp_path, capsys):
    write_table(tmp_path / "code_dac.dat", ["code", "current"], [np.arange(32), one_step(15, 0.5)])
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.5, abs=1e-5)
    assert float(printed["current_ratio"]) == pytest.approx((BASE + 31 * LSB) / BASE, rel=1e-5)


def test_main_fails_without_table(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "code_dac:" in capsys.readouterr().err
