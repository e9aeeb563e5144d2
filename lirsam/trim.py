"""Lirsam's trim: the tester procedure that chooses a die's standby level.

For L = 3, 2, 1 (deepest first): write the checkerboard and then its inverse, enter standby at L
until VM settles, wake, read. The search stops at the first (lowest-VM) level that passes. The
level one step above it is kept (L3 -> keep L2, L2 -> keep L1) as a guard step, and the kept
level is confirmed by one more pass at it. The die is rejected

- if no level passes,
- if only L1 passes: it would be kept at L0 (VM at VDD), where it can't meet the standby row,
- if the kept level fails its confirmation.

In production the trim runs at 1.08 V and 85 C (VM moves one-for-one with VDD, so a die trimmed
at a higher supply would lose its guard step at 1.08 V), with the standby wait set by the -20 C
settling time (13.5 ms for L2 at ss, -20 C in the row vm_startup; the tester waits 20 ms). The benches run it at their corner, as their rows say.

`next_action` is the pure decision: from the log of level tests done so far it returns the next
level to test, or the outcome. `trim` drives it with any `test_level(level) -> bool`: the
tester's own, the benches' transistor-level test (lirsam.die), or a table in pytest.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

LEVELS = (3, 2, 1)          # search order: deepest (lowest VM) first

NO_PASS = "no_pass"
ONLY_L1 = "only_l1"
CONFIRM_FAILED = "confirm_failed"

REASONS = {
    NO_PASS: "no level passes",
    ONLY_L1: "only L1 passes: the kept level would be L0 (VM at VDD), which can't meet the standby row",
    CONFIRM_FAILED: "the kept level fails its confirmation",
}

SEARCH = "search"
CONFIRM = "confirm"


@dataclass(frozen=True)
class Trial:
    """One level test: the level, its result, and why it was run (search or confirm)."""
    level: int
    passed: bool
    purpose: str


@dataclass(frozen=True)
class Action:
    """What the tester does next: test a level, keep a level, or reject the die."""
    kind: str                 # "test", "keep" or "reject"
    level: int | None = None  # the level to test or keep
    purpose: str = ""         # for "test": search or confirm
    reason: str = ""          # for "reject": NO_PASS, ONLY_L1 or CONFIRM_FAILED


@dataclass(frozen=True)
class TrimResult:
    kept: int | None          # the kept level, None if rejected
    reason: str               # "" if kept, else NO_PASS, ONLY_L1 or CONFIRM_FAILED
    log: tuple[Trial, ...]    # the level tests in the order they were run

    @property
    def accepted(self) -> bool:
        return self.kept is not None

    def describe(self) -> str:
        tried = ", ".join(f"L{t.level} {t.purpose} {'pass' if t.passed else 'FAIL'}"
                          for t in self.log)
        if self.accepted:
            return f"kept L{self.kept} ({tried})"
        return f"rejected: {REASONS[self.reason]} ({tried})"


def kept_level(lowest_pass: int) -> int:
    """The guard step: the level one step above (less deep than) the lowest passing one."""
    return lowest_pass - 1


def next_action(log: tuple[Trial, ...] | list[Trial]) -> Action:
    """Pure decision: the next step of the trim after the level tests in LOG."""
    searched = [t for t in log if t.purpose == SEARCH]
    confirms = [t for t in log if t.purpose == CONFIRM]
    passes = [t for t in searched if t.passed]
    if not passes:
        if len(searched) < len(LEVELS):
            return Action("test", LEVELS[len(searched)], SEARCH)
        return Action("reject", reason=NO_PASS)
    keep = kept_level(passes[0].level)
    if keep < min(LEVELS):
        return Action("reject", reason=ONLY_L1)
    if not confirms:
        return Action("test", keep, CONFIRM)
    if confirms[0].passed:
        return Action("keep", keep)
    return Action("reject", reason=CONFIRM_FAILED)


def trim(test_level: Callable[[int], bool]) -> TrimResult:
    """Run the trim on one die: TEST_LEVEL(level) writes, stands by at level, wakes and reads."""
    log: list[Trial] = []
    while True:
        action = next_action(log)
        if action.kind == "test":
            log.append(Trial(action.level, bool(test_level(action.level)), action.purpose))
        elif action.kind == "keep":
            return TrimResult(action.level, "", tuple(log))
        else:
            return TrimResult(None, action.reason, tuple(log))
