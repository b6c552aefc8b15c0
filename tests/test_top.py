# ----------------------------------------------------------------
# test_top.py
# Top testbench figures from edges of known spacing
# ----------------------------------------------------------------
import numpy as np
import pytest

from conftest import resample, square, write_table
from rangegate import stimulus, top
from rangegate.waves import WaveError, read_table

VDD = 1.2


def ideal_delay(code):
    return 0.25e-9 + 2.75e-9 * 11 / (11 + code)


def build(tmp_path, delay_of=None, drop=(), double=(), done_at=None):
    """A top.dat whose OUT falls a known delay after each scheduled trigger."""
    delay_of = delay_of or (lambda index, trigger: ideal_delay(trigger.code))
    triggers, _, stop = stimulus.schedule()
    trigger_edges, out_edges = [], []
    for index, trigger in enumerate(triggers):
        trigger_edges += [trigger.fall, trigger.fall + trigger.low]
        if index in drop:
            continue
        fall = trigger.fall + delay_of(index, trigger)
        rise = trigger.fall + trigger.low + 0.3e-9
        if index in double:
            out_edges += [fall, fall + 0.2e-9, fall + 0.4e-9, rise]
        else:
            out_edges += [fall, rise]
    reset = stimulus.RESET_RELEASE
    done = done_at if done_at is not None else reset + 182 * stimulus.REF_PERIOD
    marks = np.array(trigger_edges + out_edges + [reset, done])[:, None] \
        + np.array([-60e-12, -25e-12, 0, 25e-12, 60e-12])[None, :]
    grid = np.sort(np.concatenate([np.linspace(0, stop, 20001), marks.ravel()]))
    grid = np.unique(grid[(grid >= 0) & (grid <= stop)])
    columns = [grid,
               resample(grid, square(trigger_edges, VDD, VDD, stop)),
               resample(grid, square(out_edges, VDD, VDD, stop)),
               resample(grid, square([done], 0.0, VDD, stop)),
               resample(grid, square([reset], 0.0, VDD, stop))]
    write_table(tmp_path / "top.dat", ["time", "v(trig_source)", "v(out)", "v(cal_done)", "v(rst_n)"], columns)
    return read_table(tmp_path / "top.dat")


def test_clean_sweep(tmp_path):
    result, sweep = top.figures(build(tmp_path), VDD)
    assert result["edge_errors"] == 0
    assert result["cal_cycles"] == pytest.approx(182, abs=0.01)
    assert result["delay_code0_ns"] == pytest.approx(3.0, abs=1e-3)
    assert result["delay_code31_ns"] == pytest.approx(ideal_delay(31) * 1e9, abs=1e-3)
    assert sweep[5] == pytest.approx(ideal_delay(5), abs=1e-12)
    assert result["fixed_ns"] == pytest.approx(0.25, abs=1e-3)
    smallest = min(ideal_delay(code) - ideal_delay(code + 1) for code in range(31))
    assert result["min_fall_ps"] == pytest.approx(smallest * 1e12, abs=1)


def test_missing_and_extra_edges_count(tmp_path):
    triggers, _, _ = stimulus.schedule()
    sweep_index = [index for index, trigger in enumerate(triggers) if trigger.kind == "sweep"]
    result, _ = top.figures(build(tmp_path, drop=(sweep_index[3],), double=(sweep_index[7], 0)), VDD)
    assert result["edge_errors"] == 3


def test_late_calibration_is_an_error(tmp_path):
    triggers, _, _ = stimulus.schedule()
    result, _ = top.figures(build(tmp_path, done_at=triggers[0].fall + 10e-9), VDD)
    assert result["edge_errors"] == 1


def test_non_monotonic_sweep_gives_negative_fall(tmp_path):
    def delay_of(index, trigger):
        if trigger.kind == "sweep" and trigger.code == 10:
            return ideal_delay(9) + 20e-12
        return ideal_delay(trigger.code)
    result, _ = top.figures(build(tmp_path, delay_of=delay_of), VDD)
    assert result["min_fall_ps"] == pytest.approx(-20, abs=1)


@pytest.mark.parametrize("shift", [+0.1e-9, -0.1e-9])
def test_worst_code0_picks_farthest_in_both_directions(tmp_path, shift):
    def delay_of(index, trigger):
        base = ideal_delay(trigger.code)
        if trigger.kind == "train_long" and trigger.code == 0 and index % 2:
            return base + shift
        if trigger.kind == "train_short" and trigger.code == 0:
            return base - shift / 2
        return base
    result, _ = top.figures(build(tmp_path, delay_of=delay_of), VDD)
    assert result["delay_code0_ns"] == pytest.approx(3.0 + shift * 1e9, abs=1e-3)


def test_worst_from_orders():
    assert top.worst_from([2.9, 3.2], 3.0) == pytest.approx(3.2)
    assert top.worst_from([3.2, 2.9], 3.0) == pytest.approx(3.2)
    assert top.worst_from([3.05, 2.8], 3.0) == pytest.approx(2.8)
    assert np.isnan(top.worst_from([3.0, np.nan], 3.0))


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert top.main([str(tmp_path)]) == 1
    assert "no such waveform" in capsys.readouterr().err


def test_main_fails_on_missing_vector(tmp_path, capsys):
    write_table(tmp_path / "top.dat", ["time", "v(out)"], [np.array([0, 1e-9, 2e-9]), np.zeros(3)])
    assert top.main([str(tmp_path)]) == 1
    assert "no vector" in capsys.readouterr().err
