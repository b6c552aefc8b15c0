# ----------------------------------------------------------------
# test_recal_stimulus.py
# Recalibration stimulus against the logic's cycle counts
# ----------------------------------------------------------------
import re
from pathlib import Path

import pytest

from rangegate import recal_stimulus as recal
from rangegate.stimulus import MIN_HIGH, REF_PERIOD, RESET_RELEASE, SETTLE, wrapped

ROOT = Path(__file__).resolve().parents[1]
AFTER_DONE_MIN = 75e-9
RECAL_CHANGE_MIN = 300e-9


def rtl_cycles():
    text = (ROOT / "rtl/rangegate_cal.sv").read_text()
    found = dict(re.findall(r"localparam int (\w+_CYCLES)\s*=\s*(\d+);", text))
    return {name: int(value) for name, value in found.items()}


def test_committed_stimulus_is_current():
    committed = (ROOT / "benches/recal_stimulus.inc").read_text().splitlines()
    assert committed == wrapped(recal.deck_lines())


def test_deck_runs_past_the_last_trigger():
    deck = (ROOT / "benches/recal.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)n", deck, re.MULTILINE)
    assert stop, "recal.sp has no tran line with a stop time in ns"
    assert float(stop.group(1)) * 1e-9 >= recal.schedule().stop


def test_cycle_counts_follow_the_logic():
    cycles = rtl_cycles()
    assert recal.START_CYCLES == cycles["START_CYCLES"]
    assert recal.RELEASE_CYCLES == cycles["RELEASE_CYCLES"]
    assert recal.WINDOW_CYCLES == cycles["WINDOW_CYCLES"]
    assert recal.BIT_SETTLE_CYCLES[0] == recal.BIT_SETTLE_CYCLES[-1] == cycles["SETTLE_CYCLES"]
    assert recal.GAIN_CYCLES == cycles["GAIN_SETTLE_CYCLES"] + cycles["GAIN_WINDOW_CYCLES"]
    assert recal.SEARCH_CYCLES == 174
    assert recal.RESET_EDGES == 181
    assert recal.REQUEST_EDGES == 190


def test_clock_matches_the_edges():
    line = recal.clock_line()
    assert "PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)" in line
    assert recal.clock_edge(5) == pytest.approx(110.05e-9, abs=1e-15)
    assert recal.next_clock(110.05e-9) == 6
    assert recal.next_clock(110.0e-9) == 5


def test_calibration_ends_182_cycles_after_reset():
    plan = recal.schedule()
    cycles = (plan.done_edge - RESET_RELEASE) / REF_PERIOD
    assert 181 < cycles <= 182


def test_sequence():
    plan = recal.schedule()
    first, code31, start, last = plan.triggers
    assert [trigger.kind for trigger in plan.triggers] == ["first", "code31", "start", "recal"]
    assert [trigger.code for trigger in plan.triggers] == [0, 31, 0, 0]
    (_, code_a), (to31, code_b), (to0, code_c) = plan.code_changes
    assert (code_a, code_b, code_c) == (0, 31, 0)

    assert first.fall - plan.done_edge >= AFTER_DONE_MIN
    assert to31 >= first.fall + first.low + MIN_HIGH
    assert code31.fall - to31 >= SETTLE
    assert plan.request_rise - to31 >= RECAL_CHANGE_MIN
    assert plan.request_fall - plan.request_rise >= 3 * REF_PERIOD

    acknowledge = plan.acknowledge_edge - plan.request_rise
    assert 2 * REF_PERIOD < acknowledge <= 3 * REF_PERIOD
    assert plan.acknowledge_edge < start.fall < plan.acknowledge_edge + 4 * REF_PERIOD
    assert start.low > 4.4e-9

    assert start.fall + start.low < to0 < plan.recal_done_edge
    assert (plan.recal_done_edge - plan.request_rise) / REF_PERIOD == pytest.approx(190.5)
    assert last.fall - plan.recal_done_edge >= AFTER_DONE_MIN
    assert plan.stop > last.fall + last.low


def test_request_rises_between_clock_edges():
    plan = recal.schedule()
    phase = (plan.request_rise - recal.FIRST_CLOCK) % REF_PERIOD
    assert phase == pytest.approx(REF_PERIOD / 2, abs=1e-12)


def test_recal_times_every_trigger_at_the_tight_tolerance():
    deck = (ROOT / "benches/recal.sp").read_text()
    stops = [float(value) * 1e-9 for value in re.findall(r"^stop when time > (\d+(?:\.\d+)?)n$", deck, re.MULTILINE)]
    assert len(stops) == 3, "recal.sp must stop after CAL_DONE, before the recalibration and after it"
    plan = recal.schedule()
    tight_to, loose_from, tight_from = stops
    assert plan.done_edge < tight_to < loose_from < tight_from
    assert plan.recal_done_edge < tight_from
    for trigger in plan.triggers:
        # the output edge follows the falling trigger by under 5 ns, and the rising one re-arms the chain
        window = (trigger.fall, trigger.fall + trigger.low + 5e-9)
        assert (tight_to <= window[0] and window[1] < loose_from) or tight_from <= window[0], trigger
