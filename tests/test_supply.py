# ----------------------------------------------------------------
# test_supply.py
# Mean supply current from known waveforms
# ----------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_table
from rangegate import supply
from rangegate.waves import WaveError


def test_constant_current():
    time = np.linspace(0, 500e-9, 101)
    assert supply.mean_current(time, np.full_like(time, 80e-6)) == pytest.approx(80e-6)


def test_pulses_average_by_duty():
    time = np.linspace(0, 500e-9, 50001)
    current = np.where((time % 50e-9) < 5e-9, 1e-3, 10e-6)
    assert supply.mean_current(time, current) == pytest.approx(0.1 * 1e-3 + 0.9 * 10e-6, rel=2e-3)


def test_short_record():
    time = np.linspace(0, 300e-9, 11)
    with pytest.raises(WaveError, match="span"):
        supply.mean_current(time, np.zeros_like(time))


def test_sign_of_delivered_current(tmp_path, capsys):
    time = np.linspace(0, 420e-9, 421)
    write_table(tmp_path / "supply.dat", ["time", "i(vdd)"], [time, np.full_like(time, -120e-6)])
    assert supply.main([str(tmp_path)]) == 0
    assert "idd_ua = 120" in capsys.readouterr().out


def test_missing_record(tmp_path):
    assert supply.main([str(tmp_path)]) == 1
