# ----------------------------------------------------------------
# test_settle.py
# Window-averaged bias error after a trim step
# ----------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import write_table
from rangegate import settle
from rangegate.settle import window_error
from rangegate.waves import WaveError

EDGE = 20e-9
FINAL = 0.640
LSB = 1.0e-3


def line(tau, steps=16, lsb=LSB, edge=EDGE, stop=600e-9):
    time = np.unique(np.concatenate([np.linspace(0, stop, 6001), [edge]]))
    level = FINAL + steps * lsb * np.exp(-np.clip(time - edge, 0, None) / tau)
    return time, level


SETTLE = settle.SETTLE_CYCLES * 20e-9


def expected(tau, steps=16):
    return steps * tau / 400e-9 * (math.exp(-SETTLE / tau) - math.exp(-(SETTLE + 400e-9) / tau))


@pytest.mark.parametrize("tau", [30e-9, 50e-9, 100e-9])
def test_single_pole_known_answer(tau):
    time, level = line(tau)
    assert window_error(time, level, EDGE, FINAL, FINAL + LSB) == pytest.approx(expected(tau), rel=2e-3)


def test_falling_line_has_the_same_error():
    time, level = line(50e-9, lsb=-LSB)
    assert window_error(time, level, EDGE, FINAL, FINAL - LSB) == pytest.approx(expected(50e-9), rel=2e-3)


def test_window_follows_the_edge():
    time, level = line(50e-9, edge=60e-9, stop=700e-9)
    late = window_error(time, level, 60e-9, FINAL, FINAL + LSB)
    early = window_error(time, level, 20e-9, FINAL, FINAL + LSB)
    assert late == pytest.approx(expected(50e-9), rel=2e-3)
    assert early > 2 * late


def test_swapped_end_levels_fail():
    time, level = line(50e-9)
    with pytest.raises(WaveError, match="neighbour's side"):
        window_error(time, level, EDGE, FINAL, FINAL - LSB)


def test_equal_end_levels_fail():
    time, level = line(50e-9)
    with pytest.raises(WaveError, match="no LSB"):
        window_error(time, level, EDGE, FINAL, FINAL)


def test_short_run_fails():
    time, level = line(50e-9, stop=400e-9)
    with pytest.raises(WaveError, match="span"):
        window_error(time, level, EDGE, FINAL, FINAL + LSB)


# ---------------------------------------------------------------- files

def write_run(folder, name, tau, lsb, vdd=1.2):
    time, level = line(tau, lsb=lsb)
    trim = np.where(time < EDGE + 50e-12, 0.0, vdd)
    write_table(folder / f"settle_{name}", ["time", "v(xdut.vstarve)", "v(trim4)"], [time, level, trim])


def write_level(folder, code, value):
    (folder / f"level_{code}").write_text(f"vdd vstarve\n1.2 {value:.10e}\n")


def write_case(folder, tau_up, tau_down):
    write_run(folder, "up", tau_up, LSB)
    write_run(folder, "down", tau_down, -LSB)
    write_level(folder, 48, FINAL)
    write_level(folder, 47, FINAL + LSB)
    write_level(folder, 16, FINAL)
    write_level(folder, 17, FINAL - LSB)


@pytest.mark.parametrize("tau_up, tau_down", [(60e-9, 30e-9), (30e-9, 60e-9)])
def test_main_takes_the_worse_step(tmp_path, capsys, monkeypatch, tau_up, tau_down):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_case(tmp_path, tau_up, tau_down)
    assert settle.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_lsb"]) == pytest.approx(expected(60e-9), rel=2e-3)
    assert float(figures["error_up_lsb"]) == pytest.approx(expected(tau_up), rel=2e-3)


def test_main_fails_without_a_level(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_case(tmp_path, 50e-9, 50e-9)
    (tmp_path / "level_17").unlink()
    assert settle.main([str(tmp_path)]) == 1
    assert "level_17" in capsys.readouterr().err


def test_main_fails_without_an_edge(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_case(tmp_path, 50e-9, 50e-9)
    time, level = line(50e-9)
    write_table(tmp_path / "settle_up", ["time", "v(xdut.vstarve)", "v(trim4)"],
                [time, level, np.zeros_like(time)])
    assert settle.main([str(tmp_path)]) == 1
    assert "trim edge" in capsys.readouterr().err
