# ----------------------------------------------------------------
# test_stimulus.py
# Generated stimulus and top testbench agree
# ----------------------------------------------------------------
import re
from pathlib import Path

import pytest

from rangegate import stimulus
from rangegate.stimulus import wrapped

ROOT = Path(__file__).resolve().parents[1]


def test_committed_stimulus_is_current():
    committed = (ROOT / "benches/top_stimulus.inc").read_text().splitlines()
    assert committed == wrapped(stimulus.deck_lines())


def test_top_runs_past_the_last_trigger():
    deck = (ROOT / "benches/top.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+(\d+(?:\.\d+)?)n", deck, re.MULTILINE)
    assert stop, "top.sp has no tran line with a stop time in ns"
    _, _, end = stimulus.schedule()
    assert float(stop.group(1)) * 1e-9 >= end


def test_schedule_spacing():
    triggers, changes, _ = stimulus.schedule()
    falls = [trigger.fall for trigger in triggers]
    assert falls == sorted(falls)
    assert min(b - a for a, b in zip(falls, falls[1:])) >= stimulus.MIN_LOW + stimulus.MIN_HIGH
    assert [code for _, code in changes] == list(range(32))
    changed_at = dict((code, time) for time, code in changes)
    sweep = [trigger for trigger in triggers if trigger.kind == "sweep"]
    assert [trigger.code for trigger in sweep] == list(range(32))
    for trigger in sweep[1:]:
        assert trigger.fall - changed_at[trigger.code] >= stimulus.SETTLE - 1e-12


def tolerance_stops(deck):
    """Times of the deck's stop points, at which it switches trtol."""
    return [float(value) * 1e-9 for value in re.findall(r"^stop when time > (\d+(?:\.\d+)?)n$", deck, re.MULTILINE)]


def test_top_times_every_trigger_at_the_tight_tolerance():
    stops = tolerance_stops((ROOT / "benches/top.sp").read_text())
    assert len(stops) == 1, "top.sp must stop once, after CAL_DONE, to return to trtol 1"
    triggers, _, _ = stimulus.schedule()
    planned_done = stimulus.RESET_RELEASE + stimulus.CAL_CYCLES_PLANNED * stimulus.REF_PERIOD
    assert planned_done < stops[0] < min(trigger.fall for trigger in triggers)


def test_tolerance_stops_read_from_a_deck():
    deck = "tran 1n 10n\nstop when time > 3770n\nstop when time > 42.5n\n* stop when time > 9n\n"
    assert tolerance_stops(deck) == pytest.approx([3770e-9, 42.5e-9], abs=1e-15)
    assert tolerance_stops("tran 1n 10n\n") == []
