# ----------------------------------------------------------------
# top.py
# Figures of the whole-circuit testbench
# ----------------------------------------------------------------
"""Reads top.dat in $SIGNOFF_DIR (or the folder given) and prints the top figures."""
import os
import sys
from pathlib import Path

import numpy as np

from . import stimulus
from .waves import WaveError, column, crossings, first_after, print_figures, read_table

BASE_UNITS = 11.0


# ---------------------------------------------------------------- per-trigger edges

def trigger_delays(time, trigger, out, triggers, vdd):
    """Delay of every scheduled trigger and the number that lack exactly one falling OUT edge."""
    half = 0.5 * vdd
    out_falls = crossings(time, out, half, "fall")
    trigger_falls = crossings(time, trigger, half, "fall")
    delays, errors = [], 0
    for index, planned in enumerate(triggers):
        seen = first_after(trigger_falls, planned.fall - 1e-9, planned.fall + 1e-9)
        if seen.size != 1:
            raise WaveError(f"trigger {index} at {planned.fall * 1e9:.1f} ns is not in the trigger waveform")
        stop = triggers[index + 1].fall if index + 1 < len(triggers) else time[-1]
        edges = first_after(out_falls, seen[0], stop)
        if edges.size != 1:
            errors += 1
            delays.append(float("nan"))
        else:
            delays.append(float(edges[0] - seen[0]))
    return np.array(delays), errors


def fixed_delay(codes, delays, base=BASE_UNITS):
    """Fit delay = t_f + K / (base + code) and return t_f."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    good = np.isfinite(delays)
    if good.sum() < 3:
        raise WaveError("fewer than three codes with a delay")
    x = 1.0 / (base + codes[good])
    slope, intercept = np.polyfit(x, delays[good], 1)
    return float(intercept)


def worst_from(values, nominal):
    """The value farthest from nominal; NaN where any value is missing."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveError("no values to pick a worst from")
    if not np.all(np.isfinite(values)):
        return float("nan")
    return float(values[np.argmax(np.abs(values - nominal))])


def smallest_fall(sweep_delays):
    """Smallest drop of delay from each code to the next (negative means not monotonic)."""
    sweep_delays = np.asarray(sweep_delays, dtype=float)
    if sweep_delays.size < 2:
        raise WaveError("need two or more codes")
    return float(np.min(sweep_delays[:-1] - sweep_delays[1:]))


# ---------------------------------------------------------------- figures

def figures(table, vdd):
    time = column(table, "time")
    triggers, _, _ = stimulus.schedule()
    delays, errors = trigger_delays(time, column(table, "v(trig_source)"), column(table, "v(out)"),
                                    triggers, vdd)

    done_rises = crossings(time, column(table, "v(cal_done)"), 0.5 * vdd, "rise")
    reset_rises = crossings(time, column(table, "v(rst_n)"), 0.5 * vdd, "rise")
    if reset_rises.size != 1:
        raise WaveError(f"expected one reset release, found {reset_rises.size}")
    if done_rises.size == 0 or done_rises[0] > triggers[0].fall:
        errors += 1
        cal_cycles = float("nan") if done_rises.size == 0 else \
            (done_rises[0] - reset_rises[0]) / stimulus.REF_PERIOD
    else:
        cal_cycles = (done_rises[0] - reset_rises[0]) / stimulus.REF_PERIOD

    kinds = np.array([trigger.kind for trigger in triggers])
    codes = np.array([trigger.code for trigger in triggers])
    sweep = kinds == "sweep"
    sweep_delays = delays[sweep]
    code0 = delays[codes == 0]
    code31 = delays[codes == 31]

    result = {
        "edge_errors": errors,
        "cal_cycles": cal_cycles,
        "delay_code0_ns": worst_from(code0, 3.0e-9) * 1e9,
        "delay_code31_ns": worst_from(code31, 1.0e-9) * 1e9,
        "min_fall_ps": smallest_fall(sweep_delays) * 1e12,
        "first_trigger_ns": delays[0] * 1e9,
        "sweep_code0_ns": sweep_delays[0] * 1e9,
        "sweep_code31_ns": sweep_delays[-1] * 1e9,
    }
    if np.all(np.isfinite(sweep_delays)):
        result["fixed_ns"] = fixed_delay(np.arange(32), sweep_delays) * 1e9
    for kind in ("train_long", "train_short"):
        for code in (0, 31):
            chosen = delays[(kinds == kind) & (codes == code)]
            result[f"{kind}_code{code}_ns"] = worst_from(chosen, 3.0e-9 if code == 0 else 1.0e-9) * 1e9
    return result, sweep_delays


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        table = read_table(folder / "top.dat")
        result, sweep_delays = figures(table, vdd)
    except WaveError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    for code, delay in enumerate(sweep_delays):
        print(f"code {code:2d}  delay {delay * 1e9:.4f} ns")
    print_figures(result)
    np.savetxt(folder / "sweep.csv", np.column_stack([np.arange(32), sweep_delays * 1e9]),
               delimiter=",", header="code,delay_ns", comments="", fmt=["%d", "%.5f"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
