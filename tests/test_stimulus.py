# ----------------------------------------------------------------
# test_stimulus.py
# Generated stimulus and top testbench agree
# ----------------------------------------------------------------
import re
from pathlib import Path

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
