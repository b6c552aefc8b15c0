# ----------------------------------------------------------------
# test_recal.py
# Recalibration figures from edges of known spacing
# ----------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import resample, square, write_table
from rangegate import recal, recal_stimulus
from rangegate.stimulus import REF_PERIOD, RESET_RELEASE
from rangegate.waves import WaveError, read_table

VDD = 1.2
LOGIC_LAG = 2e-9
DELAYS = {"first": 3.02e-9, "code31": 1.05e-9, "start": 2.4e-9, "recal": 2.96e-9}
NAMES = ["time", "v(trig_source)", "v(out)", "v(cal_done)", "v(rst_n)", "v(cal_req)"] + recal.TRIM_NETS


def plan():
    return recal_stimulus.schedule()


def bits_of(word):
    return [(word >> bit) & 1 for bit in range(5, -1, -1)]


def build(tmp_path, delays=DELAYS, trims=(37, 44), done=None, drop=(), double=(), request=None,
          trim_level=None):
    """A recal.dat whose OUT falls a known delay after each scheduled trigger."""
    schedule = plan()
    stop = schedule.stop
    if done is None:
        done = [schedule.done_edge + LOGIC_LAG, schedule.acknowledge_edge + LOGIC_LAG,
                schedule.recal_done_edge + LOGIC_LAG]
    request = request if request is not None else [schedule.request_rise, schedule.request_fall]

    trigger_edges, out_edges = [], []
    for trigger in schedule.triggers:
        trigger_edges += [trigger.fall, trigger.fall + trigger.low]
        if trigger.kind in drop:
            continue
        fall = trigger.fall + delays[trigger.kind]
        rise = trigger.fall + trigger.low + 0.3e-9
        if trigger.kind in double:
            out_edges += [fall, fall + 0.2e-9, fall + 0.4e-9, rise]
        else:
            out_edges += [fall, rise]

    # Trim lines change during each search and hold from the end of it.
    first_set = schedule.done_edge - 10 * REF_PERIOD
    recal_set = schedule.recal_done_edge - 10 * REF_PERIOD
    trim_waves = []
    for first_bit, recal_bit in zip(bits_of(trims[0]), bits_of(trims[1])):
        edges = [first_set] if first_bit else []
        if recal_bit != first_bit:
            edges.append(recal_set)
        trim_waves.append(square(edges, 0.0, VDD, stop))

    reset = RESET_RELEASE
    marks = np.array(trigger_edges + out_edges + done + request + [reset, first_set, recal_set])[:, None] \
        + np.array([-60e-12, -25e-12, 0, 25e-12, 60e-12])[None, :]
    grid = np.sort(np.concatenate([np.linspace(0, stop, 8001), marks.ravel()]))
    grid = np.unique(grid[(grid >= 0) & (grid <= stop)])
    columns = [grid,
               resample(grid, square(trigger_edges, VDD, VDD, stop)),
               resample(grid, square(out_edges, VDD, VDD, stop)),
               resample(grid, square(done, 0.0, VDD, stop)),
               resample(grid, square([reset], 0.0, VDD, stop)),
               resample(grid, square(request, 0.0, VDD, stop))]
    columns += [resample(grid, wave) for wave in trim_waves]
    if trim_level is not None:
        columns[6 + trim_level[0]] = np.full(grid.size, trim_level[1])
    write_table(tmp_path / "recal.dat", NAMES, columns)
    return read_table(tmp_path / "recal.dat")


# ---------------------------------------------------------------- clean run

def test_clean_run(tmp_path):
    schedule = plan()
    result = recal.figures(build(tmp_path), VDD)
    assert result["edge_errors"] == 0
    assert result["cal_cycles"] == pytest.approx(
        (schedule.done_edge + LOGIC_LAG - RESET_RELEASE) / REF_PERIOD, abs=0.01)
    assert result["acknowledge_cycles"] == pytest.approx(2.6, abs=0.01)
    assert result["recal_cycles"] == pytest.approx(190.6, abs=0.01)
    assert result["delay_code0_ns"] == pytest.approx(3.02, abs=1e-3)
    assert result["delay_code31_ns"] == pytest.approx(1.05, abs=1e-3)
    assert result["start_delay_ns"] == pytest.approx(2.4, abs=1e-3)
    assert result["delay_recal_code0_ns"] == pytest.approx(2.96, abs=1e-3)
    assert result["trim_first"] == 37
    assert result["trim_recal"] == 44
    assert result["trim_diff_steps"] == 7


@pytest.mark.parametrize("trims, steps", [((30, 31), 1), ((31, 30), 1), ((32, 31), 1), ((31, 33), 2)])
def test_trim_difference_either_way(tmp_path, trims, steps):
    result = recal.figures(build(tmp_path, trims=trims), VDD)
    assert (result["trim_first"], result["trim_recal"]) == trims
    assert result["trim_diff_steps"] == steps


def test_late_start_edge_still_measured(tmp_path):
    delays = dict(DELAYS, start=4.4e-9)
    result = recal.figures(build(tmp_path, delays=delays), VDD)
    assert result["edge_errors"] == 0
    assert result["start_delay_ns"] == pytest.approx(4.4, abs=1e-3)


# ---------------------------------------------------------------- edge errors

def test_missing_and_extra_output_edges(tmp_path):
    result = recal.figures(build(tmp_path, drop=("start",), double=("recal",)), VDD)
    assert result["edge_errors"] == 2
    assert math.isnan(result["start_delay_ns"])
    assert math.isnan(result["delay_recal_code0_ns"])
    assert result["delay_code0_ns"] == pytest.approx(3.02, abs=1e-3)


def test_request_ignored(tmp_path):
    schedule = plan()
    result = recal.figures(build(tmp_path, done=[schedule.done_edge + LOGIC_LAG]), VDD)
    assert result["edge_errors"] == 1
    assert math.isnan(result["acknowledge_cycles"])
    assert math.isnan(result["recal_cycles"])
    assert math.isnan(result["trim_diff_steps"])


def test_cal_done_glitch_before_request(tmp_path):
    schedule = plan()
    glitch = schedule.triggers[1].fall + 20e-9
    done = [schedule.done_edge + LOGIC_LAG, glitch, glitch + 20e-9,
            schedule.acknowledge_edge + LOGIC_LAG, schedule.recal_done_edge + LOGIC_LAG]
    assert recal.figures(build(tmp_path, done=done), VDD)["edge_errors"] == 1


def test_recalibration_ends_after_last_trigger(tmp_path):
    schedule = plan()
    late = schedule.triggers[-1].fall + 10e-9
    done = [schedule.done_edge + LOGIC_LAG, schedule.acknowledge_edge + LOGIC_LAG, late]
    result = recal.figures(build(tmp_path, done=done), VDD)
    assert result["edge_errors"] == 1
    assert result["recal_cycles"] == pytest.approx((late - schedule.request_rise) / REF_PERIOD, abs=0.01)


def test_first_calibration_late(tmp_path):
    schedule = plan()
    done = [schedule.triggers[0].fall + 10e-9, schedule.acknowledge_edge + LOGIC_LAG,
            schedule.recal_done_edge + LOGIC_LAG]
    assert recal.figures(build(tmp_path, done=done), VDD)["edge_errors"] == 1


def test_done_edges_order():
    rises = np.array([10.0, 80.0])
    falls = np.array([60.0])
    assert recal.done_edges(rises, falls, 20.0, 50.0, 100.0) == (10.0, 60.0, 80.0, 0)
    # a rise before the fall that answers the request is counted
    _, _, _, errors = recal.done_edges(np.array([10.0, 55.0]), np.array([60.0]), 20.0, 50.0, 100.0)
    assert errors == 1


# ---------------------------------------------------------------- garbled input

def test_trim_between_rails_fails(tmp_path):
    table = build(tmp_path, trim_level=(2, 0.6))
    with pytest.raises(WaveError, match="trim3.*neither low nor high"):
        recal.figures(table, VDD)


def test_missing_request_fails(tmp_path):
    with pytest.raises(WaveError, match="one CAL_REQ rise, found 0"):
        recal.figures(build(tmp_path, request=[]), VDD)


def test_request_off_schedule_fails(tmp_path):
    schedule = plan()
    shifted = [schedule.request_rise + 40e-9, schedule.request_fall]
    with pytest.raises(WaveError, match="the schedule has"):
        recal.figures(build(tmp_path, request=shifted), VDD)


def test_main_prints_figures(tmp_path, capsys):
    build(tmp_path)
    assert recal.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "recal_cycles = 190.6" in lines
    assert "trim_diff_steps = 7" in lines


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert recal.main([str(tmp_path)]) == 1
    assert "no such waveform" in capsys.readouterr().err


def test_main_fails_on_missing_trim_net(tmp_path, capsys):
    table = build(tmp_path)
    write_table(tmp_path / "recal.dat", NAMES[:-1], [table[name] for name in NAMES[:-1]])
    assert recal.main([str(tmp_path)]) == 1
    assert "no vector" in capsys.readouterr().err


def test_main_fails_on_garbled_row(tmp_path, capsys):
    build(tmp_path)
    path = tmp_path / "recal.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert recal.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
