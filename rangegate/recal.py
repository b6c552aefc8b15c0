# ----------------------------------------------------------------
# recal.py
# Figures of the recalibration testbench
# ----------------------------------------------------------------
"""Reads recal.dat in $SIGNOFF_DIR (or the folder given) and prints the recalibration figures."""
import os
import sys
from pathlib import Path

import numpy as np

from . import recal_stimulus
from .stimulus import REF_PERIOD
from .top import trigger_delays
from .waves import WaveError, column, crossings, print_figures, read_table

TRIM_NETS = [f"v(xdut.trim{bit})" for bit in range(5, -1, -1)]

# A trim line more than this share of VDD from either rail is read as garbled.
RAIL_MARGIN = 0.2
REQUEST_SLACK = 1e-9


# ---------------------------------------------------------------- trim word

def trim_at(table, when, vdd):
    """The trim word on the six trim nets at time when, or NaN for a missing time."""
    if not np.isfinite(when):
        return float("nan")
    time = column(table, "time")
    word = 0
    for name in TRIM_NETS:
        level = float(np.interp(when, time, column(table, name)))
        if RAIL_MARGIN * vdd < level < (1 - RAIL_MARGIN) * vdd:
            raise WaveError(f"{name} reads {level:.3f} V at {when * 1e9:.2f} ns, neither low nor high")
        word = 2 * word + (level > 0.5 * vdd)
    return word


# ---------------------------------------------------------------- CAL_DONE around the request

def done_edges(rises, falls, first_trigger, request, last_trigger):
    """CAL_DONE's first rise, the fall and rise that answer the request, and the count of misses."""
    errors = 0
    before = rises[rises < first_trigger]
    if before.size != 1 or np.any(falls < first_trigger):
        errors += 1
    first_rise = float(rises[0]) if rises.size else float("nan")

    later_falls = falls[falls > first_rise]
    later_rises = rises[1:]
    if not (later_falls.size == 1 and later_rises.size == 1
            and request <= later_falls[0] < later_rises[0] < last_trigger):
        errors += 1

    answer = falls[falls >= request]
    fall = float(answer[0]) if answer.size else float("nan")
    again = rises[rises > fall] if answer.size else np.array([])
    rise = float(again[0]) if again.size else float("nan")
    return first_rise, fall, rise, errors


# ---------------------------------------------------------------- figures

def figures(table, vdd):
    time = column(table, "time")
    plan = recal_stimulus.schedule()
    triggers = plan.triggers
    half = 0.5 * vdd

    reset_rises = crossings(time, column(table, "v(rst_n)"), half, "rise")
    if reset_rises.size != 1:
        raise WaveError(f"expected one reset release, found {reset_rises.size}")
    request_rises = crossings(time, column(table, "v(cal_req)"), half, "rise")
    if request_rises.size != 1:
        raise WaveError(f"expected one CAL_REQ rise, found {request_rises.size}")
    request = float(request_rises[0])
    if abs(request - plan.request_rise) > REQUEST_SLACK:
        raise WaveError(f"CAL_REQ rises at {request * 1e9:.2f} ns, the schedule has "
                        f"{plan.request_rise * 1e9:.2f} ns")

    delays, errors = trigger_delays(time, column(table, "v(trig_source)"), column(table, "v(out)"),
                                    triggers, vdd)
    done = column(table, "v(cal_done)")
    first_rise, fall, rise, done_errors = done_edges(
        crossings(time, done, half, "rise"), crossings(time, done, half, "fall"),
        triggers[0].fall, request, triggers[-1].fall)

    trim_first = trim_at(table, first_rise, vdd)
    trim_recal = trim_at(table, rise, vdd)
    by_kind = {trigger.kind: delay for trigger, delay in zip(triggers, delays)}
    return {
        "edge_errors": errors + done_errors,
        "cal_cycles": (first_rise - reset_rises[0]) / REF_PERIOD,
        "acknowledge_cycles": (fall - request) / REF_PERIOD,
        "recal_cycles": (rise - request) / REF_PERIOD,
        "delay_code0_ns": by_kind["first"] * 1e9,
        "delay_code31_ns": by_kind["code31"] * 1e9,
        "start_delay_ns": by_kind["start"] * 1e9,
        "delay_recal_code0_ns": by_kind["recal"] * 1e9,
        "trim_first": trim_first,
        "trim_recal": trim_recal,
        "trim_diff_steps": abs(trim_recal - trim_first),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        result = figures(read_table(folder / "recal.dat"), vdd)
    except WaveError as error:
        print(f"recal: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
