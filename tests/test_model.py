# ----------------------------------------------------------------
# test_model.py
# Delay law, fit and comparison of the real-number model
# ----------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rangegate import model
from rangegate.bench import BenchError, values
from rangegate.model_bench import FIT_POINTS, max_error_pct, sv_sweep

KNOWN = {"fixed_ns": 0.30, "charge_fc": 100.0, "unit_ua": 3.0, "base_units": 11.0, "trim_exponent": 0.93,
         "overhead_ns": 0.25, "rise_ns": 0.20, "jitter_ps": 4.0, "ring_scale": 1.0}


def points_of(params, fit_points=FIT_POINTS):
    return [(code, trim, float(model.starve_current(params, code, trim)),
             float(model.delay(params, code, trim))) for code, trim in fit_points]


# ---------------------------------------------------------------- law

def test_delay_law_by_hand():
    # trim 0: 0.30 ns + 100 fC / (3 uA x 11)
    assert model.delay(KNOWN, 0, 0) == pytest.approx(0.30e-9 + 100e-15 / 33e-6, rel=1e-12)
    # trim 63: g = (251/189 x 252/188) ** 0.93, code 31 adds 31 units
    gain = (251 / 189 * 252 / 188) ** 0.93
    assert model.delay(KNOWN, 31, 63) == pytest.approx(0.30e-9 + 100e-15 / (3e-6 * 42 * gain), rel=1e-12)


def test_trim_gain_range():
    assert model.trim_gain(0) == pytest.approx(1.0)
    assert model.trim_gain(63) == pytest.approx(1.78014, rel=1e-5)
    assert model.trim_gain(63, 0.5) == pytest.approx(1.78014 ** 0.5, rel=1e-5)
    with pytest.raises(model.ModelError):
        model.trim_gain(64)


def test_ring_period_adds_overhead():
    assert model.ring_period(KNOWN, 32) == pytest.approx(model.delay(KNOWN, 0, 32) + 0.25e-9)


# ---------------------------------------------------------------- fit

def test_fit_recovers_known_parameters():
    found = model.fit(points_of(KNOWN))
    for name in ("fixed_ns", "charge_fc", "unit_ua", "base_units", "trim_exponent"):
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-6), name


def test_fit_sees_a_full_trim_law():
    found = model.fit(points_of(dict(KNOWN, trim_exponent=1.0)))
    assert found["trim_exponent"] == pytest.approx(1.0, abs=1e-9)


def test_fit_sees_double_charge():
    doubled = dict(KNOWN, charge_fc=200.0)
    found = model.fit(points_of(doubled))
    assert found["charge_fc"] == pytest.approx(200.0, rel=1e-6)
    assert model.delay(found, 0, 32) > 1.9 * model.delay(KNOWN, 0, 32) - 0.30e-9


def test_fit_keeps_base_and_unit_apart():
    # 11 units of 3 uA and 3 units of 11 uA give the same code-0 current
    swapped = dict(KNOWN, unit_ua=11.0, base_units=3.0)
    found = model.fit(points_of(swapped))
    assert found["unit_ua"] == pytest.approx(11.0, rel=1e-6)
    assert found["base_units"] == pytest.approx(3.0, rel=1e-6)
    assert model.delay(found, 31, 0) != pytest.approx(model.delay(KNOWN, 31, 0), rel=0.05)


def test_fit_refuses_bad_points():
    good = points_of(KNOWN)
    with pytest.raises(model.ModelError):
        model.fit(good[:2])
    with pytest.raises(model.ModelError):
        model.fit([row for row in good if row[1] == 32])
    with pytest.raises(model.ModelError):
        model.fit([row[:3] for row in good])
    with pytest.raises(model.ModelError):
        model.fit([(code, trim, current, float("nan")) for code, trim, current, _ in good])
    with pytest.raises(model.ModelError):
        model.fit([(code, trim, -current, chain) for code, trim, current, chain in good])


# ---------------------------------------------------------------- simulation results

def test_missing_and_garbled_results_fail():
    text = "fit_0_0_delay_s = 3.1e-09\nfit_0_0_current_a = garbled\n"
    assert values(text, ["fit_0_0_delay_s"])["fit_0_0_delay_s"] == pytest.approx(3.1e-9)
    with pytest.raises(BenchError, match="not a number"):
        values(text, ["fit_0_0_current_a"])
    with pytest.raises(BenchError, match="printed no"):
        values(text, ["cal_trim"])


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    model.write_params(path, KNOWN, ["made from known values"])
    assert model.read_params(path) == pytest.approx(KNOWN)


def test_parameter_file_faults(tmp_path):
    with pytest.raises(model.ModelError, match="no such"):
        model.read_params(tmp_path / "absent.params")
    short = tmp_path / "short.params"
    short.write_text("fixed_ns 0.3\n")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_params(short)
    garbled = tmp_path / "garbled.params"
    garbled.write_text("fixed_ns zero\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_params(garbled)


# ---------------------------------------------------------------- comparison

def test_worst_error_either_order():
    reference = np.array([1.0, 2.0, 3.0])
    assert max_error_pct(reference, np.array([1.01, 1.96, 3.0]))[:2] == (pytest.approx(2.0), 1)
    assert max_error_pct(reference, np.array([0.98, 2.02, 3.0]))[:2] == (pytest.approx(2.0), 0)
    worst, _, errors = max_error_pct(reference, np.array([1.0, 2.0, 3.06]))
    assert worst == pytest.approx(2.0) and errors[2] > 0
    with pytest.raises(BenchError):
        max_error_pct(reference, reference[:2])


def test_systemverilog_model_follows_the_law(tmp_path):
    path = tmp_path / "model.params"
    model.write_params(path, KNOWN)
    for trim in (0, 63):
        delays = sv_sweep(path, trim, tmp_path)
        expected = model.delay(KNOWN, np.arange(32), trim)
        assert delays == pytest.approx(expected, rel=1e-5)


def test_systemverilog_model_refuses_a_short_file(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("fixed_ns 0.3\n")
    with pytest.raises(BenchError):
        sv_sweep(path, 0, tmp_path)
