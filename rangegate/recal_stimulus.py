# ----------------------------------------------------------------
# recal_stimulus.py
# Clock, request, trigger and code of the recalibration testbench
# ----------------------------------------------------------------
"""Writes benches/recal_stimulus.inc: python3 -m rangegate.recal_stimulus > benches/recal_stimulus.inc"""
import math
from dataclasses import dataclass

from .stimulus import CODE_EDGE, EDGE, MIN_LOW, REF_PERIOD, RESET_RELEASE, Trigger, _pwl, \
    header_lines, print_deck, trigger_and_code_lines

# ---------------------------------------------------------------- reference clock

CLOCK_DELAY = 10e-9
CLOCK_EDGE = 100e-12
FIRST_CLOCK = CLOCK_DELAY + CLOCK_EDGE / 2

# ---------------------------------------------------------------- logic cycle counts

SYNC_STAGES = 2
START_CYCLES = 8
WINDOW_CYCLES = 20
# settle cycles of trim bits 5 down to 0, each followed by a window and a decision
BIT_SETTLE_CYCLES = (8, 7, 6, 6, 6, 8)
# one settle cycle and a 6-cycle window at code 31, between bits 1 and 0
GAIN_CYCLES = 7
RELEASE_CYCLES = 6
SEARCH_CYCLES = sum(settle + WINDOW_CYCLES + 1 for settle in BIT_SETTLE_CYCLES) + GAIN_CYCLES

# The sequencer leaves reset one edge after the synchroniser's first stage,
# so the reset count has one stage fewer than the request's.
RESET_EDGES = SYNC_STAGES - 1 + SEARCH_CYCLES + RELEASE_CYCLES
REQUEST_EDGES = SYNC_STAGES + START_CYCLES + SEARCH_CYCLES + RELEASE_CYCLES

# ---------------------------------------------------------------- schedule spacing

AFTER_DONE = 85e-9
CODE_AFTER_TRIGGER = 20e-9
CODE31_SETTLE = 240e-9
CODE31_HOLD = 300e-9
REQUEST_CYCLES = 4
START_TRIGGER_CYCLES = 1.5
CODE0_AFTER_START = 40e-9
TAIL = 50e-9

# A calibration in START can stretch the delay past 4 ns, so its trigger
# stays low long enough not to re-arm the chain under a late edge.
START_LOW = 20e-9


@dataclass(frozen=True)
class Schedule:
    triggers: list
    code_changes: list
    request_rise: float
    request_fall: float
    done_edge: float
    acknowledge_edge: float
    recal_done_edge: float
    stop: float


def clock_edge(index):
    return FIRST_CLOCK + index * REF_PERIOD


def next_clock(time):
    """Index of the first rising reference edge after time."""
    return math.floor((time - FIRST_CLOCK) / REF_PERIOD) + 1


# ---------------------------------------------------------------- schedule

def schedule():
    """Triggers in time order, CODE_IN changes and the logic's planned edges."""
    reset_edge = next_clock(RESET_RELEASE + EDGE / 2)
    done_edge = clock_edge(reset_edge + RESET_EDGES)

    first = Trigger(done_edge + AFTER_DONE, MIN_LOW, 0, "first")
    code31_at = first.fall + first.low + CODE_AFTER_TRIGGER
    code31 = Trigger(code31_at + CODE31_SETTLE, MIN_LOW, 31, "code31")

    # Request rises half a cycle before a reference edge to keep clear of
    # the synchroniser's sampling instant.
    request_edge = next_clock(code31_at + CODE31_HOLD + REF_PERIOD / 2)
    request_rise = clock_edge(request_edge) - REF_PERIOD / 2
    request_fall = request_rise + REQUEST_CYCLES * REF_PERIOD
    acknowledge_edge = clock_edge(request_edge + SYNC_STAGES)
    recal_done_edge = clock_edge(request_edge + REQUEST_EDGES)

    start = Trigger(acknowledge_edge + START_TRIGGER_CYCLES * REF_PERIOD, START_LOW, 0, "start")
    code0_at = start.fall + CODE0_AFTER_START
    recal = Trigger(recal_done_edge + AFTER_DONE, MIN_LOW, 0, "recal")

    triggers = [first, code31, start, recal]
    code_changes = [(0.0, 0), (code31_at, 31), (code0_at, 0)]
    stop = recal.fall + TAIL
    return Schedule(triggers, code_changes, request_rise, request_fall, done_edge,
                    acknowledge_edge, recal_done_edge, stop)


# ---------------------------------------------------------------- deck lines

def clock_line():
    high = REF_PERIOD / 2 - CLOCK_EDGE
    return (f"VCLK clk_source 0 PULSE(0 {{vdd}} {CLOCK_DELAY * 1e9:g}n {CLOCK_EDGE * 1e12:g}p "
            f"{CLOCK_EDGE * 1e12:g}p {high * 1e9:g}n {REF_PERIOD * 1e9:g}n)")


def reset_line():
    return f"VRST rst_source 0 {_pwl([(0.0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + CODE_EDGE, '{vdd}')])}"


def request_line(plan):
    points = [(0.0, 0), (plan.request_rise - CODE_EDGE / 2, 0), (plan.request_rise + CODE_EDGE / 2, "{vdd}"),
              (plan.request_fall - CODE_EDGE / 2, "{vdd}"), (plan.request_fall + CODE_EDGE / 2, 0)]
    return f"VREQ req_source 0 {_pwl(points)}"


def deck_lines():
    plan = schedule()
    return (header_lines("recal_stimulus.inc", "rangegate.recal_stimulus", plan.stop)
            + ["* reference clock, reset and recalibration request behind 50 ohm",
               clock_line(), reset_line(), request_line(plan), ""]
            + trigger_and_code_lines(plan.triggers, plan.code_changes))


def main():
    print_deck(deck_lines())


if __name__ == "__main__":
    main()
