from pathlib import Path

import pytest

from ravagc import logic_bench
from ravagc.modes import CONTROLS, MODE_TABLE
from ravagc.waves import MeasureError

CASES = Path(__file__).parent / "cases" / "logic"


def rows(text):
    return [line for line in text.splitlines() if not line.startswith("//")]


def test_vectors_follow_the_mode_table():
    text = logic_bench.vectors((None, 1, 0))
    assert text.splitlines()[0] == "// drive level " + " ".join(CONTROLS)
    # open pin, driven high, driven low
    assert rows(text) == ["00010110", "11101001", "10010110"]


def test_vectors_take_every_control_from_the_table():
    table = {0: dict(MODE_TABLE[0], en=0), 1: dict(MODE_TABLE[1], s3b=1)}
    assert rows(logic_bench.vectors((0, 1), table)) == ["10010100", "11101101"]


def test_an_open_pin_reads_the_pull_down_level():
    table = {0: dict(MODE_TABLE[0]), 1: dict(MODE_TABLE[1])}
    table[0]["s2"] = 1
    assert rows(logic_bench.vectors((None,), table)) == ["00110110"]


def test_the_sequence_covers_every_change_between_states():
    changes = set(zip(logic_bench.SEQUENCE, logic_bench.SEQUENCE[1:]))
    states = (None, 0, 1)
    assert {(a, b) for a in states for b in states if a != b} <= changes
    assert logic_bench.SEQUENCE[0] is None


@pytest.mark.parametrize("table", [
    {0: {name: 0 for name in CONTROLS[:-1]}, 1: MODE_TABLE[1]},
    {0: dict(MODE_TABLE[0], s2=2), 1: MODE_TABLE[1]},
    {1: MODE_TABLE[1]},
])
def test_an_incomplete_table_fails(table):
    with pytest.raises(MeasureError):
        logic_bench.vectors((0, 1), table)


def test_failures_are_counted_from_the_log():
    figures, problems = logic_bench.parse((CASES / "vvp_two_failures.log").read_text(), 8)
    assert figures["failures"] == 2
    assert figures["unknown"] == 0
    assert len(problems) == 2


def test_unknown_outputs_are_counted_apart_from_failures():
    figures, problems = logic_bench.parse((CASES / "vvp_unknown.log").read_text(), 8)
    assert (figures["failures"], figures["unknown"]) == (1, 1)
    assert any(line.startswith("unknown output at 0.001 ns") for line in problems)


@pytest.mark.parametrize("text, count", [
    ((CASES / "vvp_cut.log").read_text(), 8),
    ((CASES / "vvp_miscounted.log").read_text(), 8),
    ((CASES / "vvp_two_failures.log").read_text(), 9),
    ((CASES / "vvp_two_failures.log").read_text() * 2, 8),
    ("summary: vectors 8, failures 0, unknown 0, samples 0\n", 8),
    ("summary: vectors 8, failures none, unknown 0, samples 180\n", 8),
    ("", 8),
])
def test_a_cut_or_garbled_log_fails(text, count):
    with pytest.raises(MeasureError):
        logic_bench.parse(text, count)
