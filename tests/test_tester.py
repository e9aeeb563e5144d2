"""The production trim as a tester program (lirsam.tester), played on the model in Icarus.

Planted dies (tests/cases/tester/): 256 retention voltages each, every cell at 0.15 V (below L3's
VM in the table) but one weak cell placed between two levels' VM, and one die whose table copy
has a planted defect (the two-diode path open: VM at L2 sinks to 0.10 V). The table
(tests/cases/tester/params.txt) is in the model's names, written by hand at fs (1.08 V, 85 C);
the test checks that each weak cell lies where its die needs it, so a changed table fails here
rather than silently.
Each die is about three vvp runs of the model with the real 20 ms waits: seconds in all.
"""
from pathlib import Path

import pytest

from lirsam import tester, trim

CASES = Path(__file__).parent / "cases" / "tester"
PARAMS = CASES / "params.txt"


@pytest.fixture(scope="module")
def table():
    return tester.read_params(PARAMS)


@pytest.fixture(scope="module")
def executor(tmp_path_factory):
    return tester.ModelExecutor(PARAMS, build=tmp_path_factory.mktemp("tester"))


def weakest(name):
    return tester.read_vret(CASES / f"{name}.vret").max()


def test_planted_dies_sit_between_the_levels(table):
    vm = {k: table[f"vm_l{k}_v"] for k in (1, 2, 3)}
    assert weakest("die_sound") < vm[3]
    assert vm[3] < weakest("die_l2_lowest") < vm[2]
    assert vm[2] < weakest("die_only_l1") < vm[1]
    assert vm[1] < weakest("die_no_pass") < 1.08


def trimmed(executor, name):
    return tester.trim_on_model(executor, CASES / f"{name}.vret", name).result


def tried(result):
    return [f"L{t.level} {t.purpose}" for t in result.log]


@pytest.mark.xfail(strict=True, reason="listed miss since the repair: the production program opens every "
                   "search with the level-0 screen, so the log starts 'L0 screen' (tests/test_tester_repair.py "
                   "holds the same die under the new program)")
def test_sound_die_kept_one_step_above_its_lowest_pass(executor):
    res = trimmed(executor, "die_sound")
    assert tried(res) == ["L3 search", "L2 confirm"]
    assert res.kept == 2


@pytest.mark.xfail(strict=True, reason="listed miss since the repair: the planted die's failures lie in one "
                   "column (its one weak cell), which the trim now repairs (design review R22); "
                   "tests/test_tester_repair.py holds the same die under the new program and a two-column die "
                   "for this rejection")
def test_die_lowest_at_l2_kept_at_l1(executor):
    res = trimmed(executor, "die_l2_lowest")
    assert tried(res) == ["L3 search", "L2 search", "L1 confirm"]
    assert res.kept == 1


@pytest.mark.xfail(strict=True, reason="listed miss since the repair: the planted die's failures lie in one "
                   "column (its one weak cell), which the trim now repairs (design review R22); "
                   "tests/test_tester_repair.py holds the same die under the new program and a two-column die "
                   "for this rejection")
def test_die_failing_every_level_is_rejected(executor):
    res = trimmed(executor, "die_no_pass")
    assert not res.accepted and res.reason == trim.NO_PASS
    assert tried(res) == ["L3 search", "L2 search", "L1 search"]


@pytest.mark.xfail(strict=True, reason="listed miss since the repair: the planted die's failures lie in one "
                   "column (its one weak cell), which the trim now repairs (design review R22); "
                   "tests/test_tester_repair.py holds the same die under the new program and a two-column die "
                   "for this rejection")
def test_die_passing_only_l1_is_rejected(executor):
    res = trimmed(executor, "die_only_l1")
    assert not res.accepted and res.reason == trim.ONLY_L1


@pytest.mark.xfail(strict=True, reason="listed miss since the repair: the production program opens every "
                   "search with the level-0 screen, so the log starts 'L0 screen' (tests/test_tester_repair.py "
                   "holds the same die under the new program)")
def test_die_failing_its_confirmation_is_rejected(tmp_path, table):
    # planted defect in a copy of the table: the two-diode path open, so VM at L2 sinks by the
    # array's leakage (0.10 V here) while L3 still holds the sound die
    text = PARAMS.read_text()
    lines = [f"vm_l2_v 0.10" if line.split()[:1] == ["vm_l2_v"] else line for line in text.splitlines()]
    assert lines != text.splitlines()
    broken = tmp_path / "params_l2_open.txt"
    broken.write_text("\n".join(lines) + "\n")
    ex = tester.ModelExecutor(broken, build=tmp_path / "build")
    res = tester.trim_on_model(ex, CASES / "die_sound.vret", "l2_open").result
    assert tried(res) == ["L3 search", "L2 confirm"]
    assert not res.accepted and res.reason == trim.CONFIRM_FAILED


def test_program_writes_both_patterns_and_waits_at_the_level():
    ops = tester.level_test(2, trim.SEARCH)
    waits = [op for op in ops if isinstance(op, tester.Wait)]
    assert [w.seconds for w in waits] == [tester.WAIT_S] * 2
    segs = tester.TransistorExecutor.segments(ops)
    assert [s[0] for s in segs] == [2, 2]
    assert segs[0][1] == tester.checkerboard() and segs[1][1] == tester.checkerboard(True)
    reads = [op for op in ops if isinstance(op, tester.Cycle) and op.q is not None]
    assert len(reads) == 32


def test_a_missing_table_is_an_error(tmp_path):
    with pytest.raises(tester.TesterError):
        tester.ModelExecutor(tmp_path / "none.txt", build=tmp_path)
