# ----------------------------------------------------------------
# test_mismatch_drift.py
# Calibrated delay and drift from known waveforms
# ----------------------------------------------------------------
import numpy as np
import pytest

from conftest import resample, square, write_table
from rangegate import calibration, drift, mismatch
from rangegate.waves import WaveError

VDD = 1.2


def write_chain(path, trigger_fall, out_fall, stop=30e-9):
    grid = np.linspace(0, stop, 30001)
    trigger = resample(grid, square([trigger_fall, trigger_fall + 10e-9], VDD, VDD, stop))
    out = resample(grid, square([out_fall, trigger_fall + 10.4e-9], VDD, VDD, stop))
    write_table(path, ["time", "v(trig_source)", "v(out)"], [grid, trigger, out])


def write_ring(path, period, stop=110e-9):
    edges = list(np.arange(11e-9, stop - period, period / 2))
    grid = np.unique(np.concatenate([np.linspace(0, stop, 110001), edges]))
    clock = resample(grid, square(edges, 0.0, VDD, stop))
    write_table(path, ["time", "v(ring_clk)"], [grid, clock])


# ---------------------------------------------------------------- calibrated delay

def test_calibrated_delay_known():
    value = mismatch.calibrated_delay(1.5e-9, 2.0e-9, 0.5, target=3.2e-9, step=0.01)
    assert value == pytest.approx(2.412e-9, rel=1e-9)


def test_calibrated_delay_ratio_not_inverted():
    short = mismatch.calibrated_delay(1.0e-9, 2.0e-9, 0.0, target=3.2e-9, step=0.01)
    long = mismatch.calibrated_delay(2.0e-9, 2.0e-9, 0.0, target=3.2e-9, step=0.01)
    assert short == pytest.approx(1.6e-9)
    assert long == pytest.approx(3.2e-9)


@pytest.mark.parametrize("chain, period, share", [(-1e-9, 2e-9, 0.1), (1e-9, 0.0, 0.1), (1e-9, 2e-9, 1.0),
                                                  (1e-9, 2e-9, -0.1)])
def test_calibrated_delay_rejects(chain, period, share):
    with pytest.raises(WaveError):
        mismatch.calibrated_delay(chain, period, share)


def test_step_share_fixed_by_seed():
    assert mismatch.step_share(7) == mismatch.step_share(7)
    assert mismatch.step_share(7) != mismatch.step_share(8)
    assert all(0.0 <= mismatch.step_share(seed) < 1.0 for seed in range(20))


def test_mismatch_main_known(tmp_path, monkeypatch, capsys):
    write_chain(tmp_path / "chain.dat", 2e-9, 5e-9)
    write_ring(tmp_path / "ring.dat", 2.5e-9)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert mismatch.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 3.0 / 2.5 * calibration.TARGET_PERIOD * (1 + mismatch.step_share(3) * calibration.TRIM_STEP)
    assert float(printed["ratio"]) == pytest.approx(1.2, rel=1e-3)
    assert float(printed["cal_delay_ns"]) == pytest.approx(expected * 1e9, rel=1e-3)


def test_mismatch_main_missing_ring(tmp_path, capsys):
    write_chain(tmp_path / "chain.dat", 2e-9, 5e-9)
    assert mismatch.main([str(tmp_path)]) == 1
    assert "ring.dat" in capsys.readouterr().err


def test_mismatch_main_garbled(tmp_path, capsys):
    write_chain(tmp_path / "chain.dat", 2e-9, 5e-9)
    (tmp_path / "ring.dat").write_text("time v(ring_clk)\n0 0.0\n1e-9 high\n")
    assert mismatch.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


# ---------------------------------------------------------------- drift

def test_change_pct_both_orders():
    assert drift.change_pct(3.0e-9, 2.85e-9) == pytest.approx(5.0)
    assert drift.change_pct(2.85e-9, 3.0e-9) == pytest.approx(5.2631579)


def test_change_pct_rejects_negative():
    with pytest.raises(WaveError):
        drift.change_pct(3.0e-9, -3.0e-9)


def test_drift_main_known(tmp_path, capsys):
    write_chain(tmp_path / "before.dat", 2e-9, 5e-9)
    write_chain(tmp_path / "after.dat", 2e-9, 5.3e-9)
    assert drift.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["before_ns"]) == pytest.approx(3.0, abs=2e-3)
    assert float(printed["delay_change_pct"]) == pytest.approx(10.0, abs=0.1)


def test_drift_main_missing(tmp_path, capsys):
    write_chain(tmp_path / "before.dat", 2e-9, 5e-9)
    assert drift.main([str(tmp_path)]) == 1
    assert "after.dat" in capsys.readouterr().err
