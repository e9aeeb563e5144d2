"""The trim's decision rule (lirsam.trim) against the cases in tests/cases/trim_rules.toml."""
import tomllib
from pathlib import Path

import pytest

from lirsam import trim

CASES = tomllib.loads((Path(__file__).parent / "cases" / "trim_rules.toml").read_text())["die"]


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_trim_rule(case):
    calls = []

    def test_level(level):
        calls.append(level)
        return case["pass"][f"L{level}"]

    result = trim.trim(test_level)
    assert [f"L{t.level} {t.purpose}" for t in result.log] == case["tried"]
    assert calls == [t.level for t in result.log]
    assert (result.kept or 0) == case["kept"]
    assert result.reason == case["reason"]
    assert result.accepted == (case["kept"] != 0)


def test_search_order_is_deepest_first():
    # the pure decision: with nothing tried yet, test L3; after an L3 fail, L2; then L1
    assert trim.next_action([]) == trim.Action("test", 3, trim.SEARCH)
    log = [trim.Trial(3, False, trim.SEARCH)]
    assert trim.next_action(log) == trim.Action("test", 2, trim.SEARCH)
    log.append(trim.Trial(2, False, trim.SEARCH))
    assert trim.next_action(log) == trim.Action("test", 1, trim.SEARCH)


def test_search_stops_at_first_pass_and_confirms_one_step_up():
    log = [trim.Trial(3, True, trim.SEARCH)]
    assert trim.next_action(log) == trim.Action("test", 2, trim.CONFIRM)
    log.append(trim.Trial(2, True, trim.CONFIRM))
    assert trim.next_action(log) == trim.Action("keep", 2)


def test_every_case_file_reason_is_known():
    for case in CASES:
        assert case["reason"] in ("", *trim.REASONS)


# ---- the repair (design review R22): tests/cases/trim_repair.toml ----------------------------
REPAIR = tomllib.loads((Path(__file__).parent / "cases" / "trim_repair.toml").read_text())["die"]


def columns(spec, rep):
    """A case file's failing columns: a list, or "all" (every column of the die in use)."""
    if spec == "all":
        return set(range(trim.COLUMNS)) if rep is None else set(range(trim.SPARE + 1)) - {rep}
    return set(spec)


@pytest.mark.parametrize("case", REPAIR, ids=[c["name"] for c in REPAIR])
def test_trim_repair_rule(case):
    calls = []

    def test_level(level, rep=None):
        calls.append((level, rep))
        key = f"L{level}"
        if rep is None:
            return columns(case["fail"][key], None)
        if key in case.get("fail_rep", {}):
            return columns(case["fail_rep"][key], rep)
        return columns(case["fail"][key], rep) - {rep}

    result = trim.trim(test_level, screen=case["screen"])
    assert [t.label() for t in result.log] == case["tried"]
    assert calls == [(t.level, t.rep) for t in result.log]
    assert (result.kept or 0) == case["kept"]
    assert result.reason == case["reason"]
    assert (-1 if result.repaired is None else result.repaired) == case["repaired"]
    assert case["reason"] in ("", *trim.REASONS)


def test_next_action_repairs_a_one_column_failure_and_restarts():
    # pure: an L3 failure in column 5 alone, repair unused -> the screen again with column 5 replaced
    log = [trim.Trial(0, True, trim.SCREEN), trim.Trial(3, False, trim.SEARCH, frozenset({5}))]
    assert trim.next_action(log, screen=True) == trim.Action("test", 0, trim.SCREEN, rep=5)
    log.append(trim.Trial(0, True, trim.SCREEN, rep=5))
    assert trim.next_action(log, screen=True) == trim.Action("test", 3, trim.SEARCH, rep=5)
    # once used, a one-column failure is a failing level
    log.append(trim.Trial(3, False, trim.SEARCH, frozenset({8}), rep=5))
    assert trim.next_action(log, screen=True) == trim.Action("test", 2, trim.SEARCH, rep=5)


def test_next_action_never_repairs_a_failure_without_its_columns():
    # a bool level test (places unknown) or a failure in the spare's place before a repair
    assert trim.next_action([trim.Trial(3, False, trim.SEARCH)]) == trim.Action("test", 2, trim.SEARCH)
    spare = trim.Trial(3, False, trim.SEARCH, frozenset({trim.SPARE}))
    assert trim.next_action([spare]) == trim.Action("test", 2, trim.SEARCH)
    rdy = trim.Trial(0, False, trim.SCREEN, frozenset({trim.NO_COLUMN}))
    assert trim.next_action([rdy], screen=True) == trim.Action("reject", reason=trim.L0_COLUMNS)


def test_a_bool_level_test_is_the_old_trim():
    # the die benches' test_level(level) -> bool is called with the level alone, never repaired
    calls = []

    def test_level(level):
        calls.append(level)
        return level == 1

    res = trim.trim(test_level)
    assert calls == [3, 2, 1] and res.reason == trim.ONLY_L1 and res.repaired is None
