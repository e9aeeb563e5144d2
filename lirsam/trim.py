"""Lirsam's trim: the tester procedure that chooses a die's standby level, and repairs one column.

The level search (unchanged): for L = 3, 2, 1 (deepest first): write the checkerboard and then
its inverse, enter standby at L until VM settles, wake, read. The search stops at the first
(lowest-VM) level that passes. The level one step above it is kept (L3 -> keep L2, L2 -> keep
L1) as a guard step, and the kept level is confirmed by one more pass at it.

Level 0 (the screen): in the production tester program the search is preceded by a level test
at L0, the same writes, standby and reads with LVL = 0, where Q1 holds VM at VDDA: it finds the
hard faults (a cell node bridged to VSS, a bitline fault) apart from VM. It is the first test of
the search and of every restarted search (`screen=True`); the transistor die benches (hold,
standby), whose dies are mismatch draws with no hard fault, run the level search alone
(`screen=False`, the default).

Repair (design review R22; architecture, "Trim with repair"): a level test reports the columns
of its failing bits (the physical columns: with the repair unused they are the Q bits). At any
level test (the screen, a search step or the confirmation), if every failing bit lies in one
column and the repair is still unused, that column is replaced by the spare (REP_EN = 1,
REP_COL = the column) and the search starts again from its beginning (the screen, if it runs,
then the deepest level), so the spare itself is tested at every level. One repair only: once it
is used, a failing bit counts as a failing level by the rules above. A failure that lies in no
column (RDY wrong, or places unknown: a level test that answers only pass or fail) is never
repaired.

The die is rejected
- if no level passes,
- if only L1 passes: it would be kept at L0 (VM at VDD), where it can't meet the standby row,
- if the kept level fails its confirmation,
- if it fails at level 0 in two or more columns (or in no column) with the repair unused,
- if it fails at level 0 after its repair.

In production the trim runs at 1.08 V and 85 C (VM moves one-for-one with VDD, so a die trimmed
at a higher supply would lose its guard step at 1.08 V), with the standby wait set by the -20 C
settling time (13.5 ms for L2 at ss, -20 C in the row vm_startup; the tester waits 20 ms). The
benches run it at their corner, as their rows say.

`next_action` is the pure decision: from the log of level tests done so far it returns the next
level test (with the repair setting to run it under), or the outcome. `trim` drives it with any
level test: the tester's own, the benches' transistor-level test (lirsam.die), or a table in
pytest.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable, Iterable

LEVELS = (3, 2, 1)          # search order: deepest (lowest VM) first
SCREEN_LEVEL = 0            # the screen: VM held at VDDA by Q1
COLUMNS = 16                # columns a repair may replace (REP_COL[3:0])
SPARE = 16                  # the spare column's number
NO_COLUMN = -1              # a failing check that lies in no column (RDY)

NO_PASS = "no_pass"
ONLY_L1 = "only_l1"
CONFIRM_FAILED = "confirm_failed"
L0_COLUMNS = "l0_columns"
L0_AFTER_REPAIR = "l0_after_repair"

REASONS = {
    NO_PASS: "no level passes",
    ONLY_L1: "only L1 passes: the kept level would be L0 (VM at VDD), which can't meet the standby row",
    CONFIRM_FAILED: "the kept level fails its confirmation",
    L0_COLUMNS: "fails at level 0 in two or more columns (or outside any column): no repair can save it",
    L0_AFTER_REPAIR: "fails at level 0 after its repair",
}

SEARCH = "search"
CONFIRM = "confirm"
SCREEN = "screen"


@dataclass(frozen=True)
class Trial:
    """One level test: the level, its result, why it was run (screen, search or confirm), the
    columns of its failing bits (NO_COLUMN for a failure in no column; empty for a failure whose
    places are unknown), and the column replaced by the spare while it ran (None: repair unused)."""
    level: int
    passed: bool
    purpose: str
    columns: frozenset[int] = field(default_factory=frozenset)
    rep: int | None = None

    def label(self) -> str:
        return f"L{self.level} {self.purpose}" + ("" if self.rep is None else f" rep {self.rep}")


@dataclass(frozen=True)
class Action:
    """What the tester does next: test a level (under the repair setting REP), keep a level, or
    reject the die."""
    kind: str                 # "test", "keep" or "reject"
    level: int | None = None  # the level to test or keep
    purpose: str = ""         # for "test": screen, search or confirm
    reason: str = ""          # for "reject": a key of REASONS
    rep: int | None = None    # the column replaced by the spare (None: repair unused)


@dataclass(frozen=True)
class TrimResult:
    kept: int | None          # the kept level, None if rejected
    reason: str               # "" if kept, else a key of REASONS
    log: tuple[Trial, ...]    # the level tests in the order they were run

    @property
    def accepted(self) -> bool:
        return self.kept is not None

    @property
    def repaired(self) -> int | None:
        """The column replaced by the spare, None if the repair is unused."""
        return next((t.rep for t in reversed(self.log) if t.rep is not None), None)

    def describe(self) -> str:
        def one(t: Trial) -> str:
            if t.passed:
                return f"{t.label()} pass"
            cols = sorted(t.columns)
            where = ("" if not cols else
                     " [" + ", ".join("no column" if c == NO_COLUMN else f"col {c}" for c in cols[:4])
                     + (f", +{len(cols) - 4}" if len(cols) > 4 else "") + "]")
            return f"{t.label()} FAIL{where}"
        tried = ", ".join(one(t) for t in self.log)
        rep = "" if self.repaired is None else f", column {self.repaired} replaced by the spare"
        if self.accepted:
            return f"kept L{self.kept}{rep} ({tried})"
        return f"rejected: {REASONS[self.reason]}{rep} ({tried})"


def kept_level(lowest_pass: int) -> int:
    """The guard step: the level one step above (less deep than) the lowest passing one."""
    return lowest_pass - 1


def repair_column(trial: Trial) -> int | None:
    """The column TRIAL's failures all lie in, if a repair can replace it; else None."""
    if trial.passed or len(trial.columns) != 1:
        return None
    [col] = trial.columns
    return col if 0 <= col < COLUMNS else None


def next_action(log: tuple[Trial, ...] | list[Trial], screen: bool = False) -> Action:
    """Pure decision: the next step of the trim after the level tests in LOG (SCREEN: a level-0
    test opens every search)."""
    # the repair: decided at the first level test whose failures lie in one column; the search
    # restarts after it
    rep, start = None, 0
    for i, t in enumerate(log):
        if rep is None and t.rep is None and repair_column(t) is not None:
            rep, start = repair_column(t), i + 1
    phase = list(log[start:])

    def test(level, purpose):
        return Action("test", level, purpose, rep=rep)

    if screen:
        screens = [t for t in phase if t.purpose == SCREEN]
        if not screens:
            return test(SCREEN_LEVEL, SCREEN)
        if not screens[0].passed:
            return Action("reject", reason=L0_AFTER_REPAIR if rep is not None else L0_COLUMNS, rep=rep)
    searched = [t for t in phase if t.purpose == SEARCH]
    confirms = [t for t in phase if t.purpose == CONFIRM]
    passes = [t for t in searched if t.passed]
    if not passes:
        if len(searched) < len(LEVELS):
            return test(LEVELS[len(searched)], SEARCH)
        return Action("reject", reason=NO_PASS, rep=rep)
    keep = kept_level(passes[0].level)
    if keep < min(LEVELS):
        return Action("reject", reason=ONLY_L1, rep=rep)
    if not confirms:
        return test(keep, CONFIRM)
    if confirms[0].passed:
        return Action("keep", keep, rep=rep)
    return Action("reject", reason=CONFIRM_FAILED, rep=rep)


def as_trial(level: int, purpose: str, rep: int | None, result) -> Trial:
    """A level test's RESULT as a Trial: a bool (True a pass, False a failure whose places are
    unknown, never repaired) or the failing columns (empty: a pass)."""
    if isinstance(result, bool):
        return Trial(level, result, purpose, frozenset(), rep)
    cols = frozenset(int(c) for c in result)
    return Trial(level, not cols, purpose, cols, rep)


def trim(test_level: Callable[..., bool | Iterable[int]], screen: bool = False) -> TrimResult:
    """Run the trim on one die: TEST_LEVEL(level) writes, stands by at level, wakes and reads with
    the repair unused, TEST_LEVEL(level, rep) with column REP replaced by the spare (asked for
    only after a repair, so a test that answers only pass or fail, never repaired, is called with
    the level alone). It returns a bool or the failing columns (see as_trial)."""
    log: list[Trial] = []
    while True:
        action = next_action(log, screen)
        if action.kind == "test":
            res = (test_level(action.level) if action.rep is None
                   else test_level(action.level, action.rep))
            log.append(as_trial(action.level, action.purpose, action.rep, res))
        elif action.kind == "keep":
            return TrimResult(action.level, "", tuple(log))
        else:
            return TrimResult(None, action.reason, tuple(log))
