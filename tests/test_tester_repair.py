"""The trim with repair (design review R22) as the tester program, played on the model in Icarus.

The table is the tester's (tests/cases/tester/params.txt: fs, 1.08 V, 85 C); the dies are the
tester's planted retention files (tests/cases/tester/) or every cell at the table's vret_v (no
file), with a die description of defects from tests/cases/model/: a 1 Mohm short from VM to VSS
in one column (its levels from the bench defect_vm at fs, written by lirsam.defect), a cell node
bridged to VSS (a stuck cell). Each die is a few vvp runs with the real 20 ms waits: seconds.
"""
from pathlib import Path

import numpy as np
import pytest

from lirsam import tester, trim

ROOT = Path(__file__).resolve().parent.parent
TESTER = ROOT / "tests" / "cases" / "tester"
DIES = ROOT / "tests" / "cases" / "model"
PARAMS = TESTER / "params.txt"


@pytest.fixture(scope="module")
def executor(tmp_path_factory):
    return tester.ModelExecutor(PARAMS, build=tmp_path_factory.mktemp("tester_repair"))


def run(executor, name, vret=None, die=None):
    res = tester.trim_on_model(executor, vret, name, die=die)
    return res.result, res.tests


def tried(result):
    return [t.label() for t in result.log]


def test_vm_short_in_one_column_is_repaired_and_kept(executor):
    # R22 at fs: every cell at vret_v (0.2766 V); L3 (0.237 V) fails in every column, the
    # shorted column 5 alone fails L2 (its VM 0.155 V): repaired, the search restarts with the
    # spare in use, L2 passes, L1 is kept
    levels = [float(x) for x in (DIES / "die_vm_short_1m_c5.txt").read_text().split("vm 5 ")[1].split()]
    vret = tester.read_params(PARAMS)["vret_v"]
    assert levels[2] < vret < levels[1] and levels[0] > 1.08 - 0.030
    res, tests = run(executor, "short_c5", die=DIES / "die_vm_short_1m_c5.txt")
    assert tried(res) == ["L0 screen", "L3 search", "L2 search",
                          "L0 screen rep 5", "L3 search rep 5", "L2 search rep 5", "L1 confirm rep 5"]
    assert res.log[2].columns == {5}
    assert res.kept == 1 and res.repaired == 5
    # the REP pins were set in every cycle of the tests after the repair
    assert [t.rep for t in tests] == [None, None, None, 5, 5, 5, 5]


def test_stuck_cell_is_repaired_at_level_0(executor):
    # the sound die's 256 cells at 0.15 V; the spare's cells (no line in a 256-line file) at the
    # table's vret_v, 0.2766 V, above L3's 0.237 V: the spare, tested at every level, fails L3
    # (a failing level once the repair is used), so L1 is kept
    res, _ = run(executor, "stuck_c3", vret=TESTER / "die_sound.vret", die=DIES / "die_stuck_c3.txt")
    assert tried(res) == ["L0 screen", "L0 screen rep 3", "L3 search rep 3", "L2 search rep 3",
                          "L1 confirm rep 3"]
    assert res.log[0].columns == {3} and res.log[2].columns == {trim.SPARE}
    assert res.kept == 1 and res.repaired == 3


def test_stuck_cell_with_a_strong_spare_kept_at_l2(executor, tmp_path):
    # the same with the spare's cells at 0.15 V too (a 272-line file): L3 passes after the repair
    volts = np.full((16, 17), 0.15)
    path = tmp_path / "sound_272.vret"
    tester.write_vret(path, volts)
    res, _ = run(executor, "stuck_c3_strong", vret=path, die=DIES / "die_stuck_c3.txt")
    assert tried(res) == ["L0 screen", "L0 screen rep 3", "L3 search rep 3", "L2 confirm rep 3"]
    assert res.kept == 2 and res.repaired == 3


def test_defects_in_two_columns_are_rejected(executor):
    res, _ = run(executor, "stuck_c3_c9", vret=TESTER / "die_sound.vret", die=DIES / "die_stuck_c3_c9.txt")
    assert tried(res) == ["L0 screen"] and res.log[0].columns == {3, 9}
    assert not res.accepted and res.reason == trim.L0_COLUMNS and res.repaired is None


def test_die_whose_spare_is_stuck_is_rejected(executor):
    res, _ = run(executor, "stuck_spare", vret=TESTER / "die_sound.vret", die=DIES / "die_stuck_c3_spare.txt")
    assert tried(res) == ["L0 screen", "L0 screen rep 3"]
    assert res.log[1].columns == {trim.SPARE}
    assert not res.accepted and res.reason == trim.L0_AFTER_REPAIR and res.repaired == 3


def test_die_whose_spare_has_a_vm_short_too_is_rejected(executor):
    res, _ = run(executor, "short_spare", die=DIES / "die_vm_short_1m_c5_spare.txt")
    assert tried(res) == ["L0 screen", "L3 search", "L2 search",
                          "L0 screen rep 5", "L3 search rep 5", "L2 search rep 5", "L1 search rep 5"]
    assert res.log[5].columns == {trim.SPARE}
    assert not res.accepted and res.reason == trim.ONLY_L1 and res.repaired == 5


def test_sound_die_keeps_the_repair_unused(executor):
    res, _ = run(executor, "sound", vret=TESTER / "die_sound.vret")
    assert tried(res) == ["L0 screen", "L3 search", "L2 confirm"]
    assert res.kept == 2 and res.repaired is None


# ---- the tester's planted dies (tests/test_tester.py) under the program with the screen and repair
def test_planted_one_weak_cell_dies_are_repaired(executor):
    # one weak cell each: its column fails alone at L3 and is replaced; the spare's cells at the
    # table's vret_v then fail L3 (0.2766 V over 0.237 V), so L1 is kept
    for name, level, kept in (("die_l2_lowest", 3, 1), ("die_no_pass", 3, 1), ("die_only_l1", 3, 1)):
        volts = tester.read_vret(TESTER / f"{name}.vret")
        col = int(np.unravel_index(volts.argmax(), volts.shape)[1])
        res, _ = run(executor, name, vret=TESTER / f"{name}.vret")
        assert tried(res)[:3] == ["L0 screen", f"L{level} search", "L0 screen rep %d" % col], name
        assert res.kept == kept and res.repaired == col, (name, res.describe())


def two_column_die(tmp_path, name):
    """A copy of planted die NAME with a second weak cell, as weak, in another column."""
    volts = tester.read_vret(TESTER / f"{name}.vret")
    r, c = np.unravel_index(volts.argmax(), volts.shape)
    volts[(r + 1) % 16, (c + 7) % 16] = volts[r, c]
    path = tmp_path / f"{name}_two_columns.vret"
    tester.write_vret(path, volts)
    return path


def test_two_column_die_failing_every_level_is_rejected(executor, tmp_path):
    res, _ = run(executor, "no_pass_2c", vret=two_column_die(tmp_path, "die_no_pass"))
    assert tried(res) == ["L0 screen", "L3 search", "L2 search", "L1 search"]
    assert not res.accepted and res.reason == trim.NO_PASS


def test_two_column_die_passing_only_l1_is_rejected(executor, tmp_path):
    res, _ = run(executor, "only_l1_2c", vret=two_column_die(tmp_path, "die_only_l1"))
    assert not res.accepted and res.reason == trim.ONLY_L1


def test_two_column_die_lowest_at_l2_kept_at_l1(executor, tmp_path):
    res, _ = run(executor, "l2_2c", vret=two_column_die(tmp_path, "die_l2_lowest"))
    assert tried(res) == ["L0 screen", "L3 search", "L2 search", "L1 confirm"]
    assert res.kept == 1 and res.repaired is None


def test_confirmation_failing_in_every_column_is_rejected(tmp_path):
    # the two-diode path open in a copy of the table (VM at L2 0.10 V): every column fails the
    # confirmation, so no repair
    lines = ["vm_l2_v 0.10" if line.split()[:1] == ["vm_l2_v"] else line
             for line in PARAMS.read_text().splitlines()]
    broken = tmp_path / "params_l2_open.txt"
    broken.write_text("\n".join(lines) + "\n")
    ex = tester.ModelExecutor(broken, build=tmp_path / "build")
    res, _ = run(ex, "l2_open", vret=TESTER / "die_sound.vret")
    assert tried(res) == ["L0 screen", "L3 search", "L2 confirm"]
    assert not res.accepted and res.reason == trim.CONFIRM_FAILED


def test_program_sets_the_rep_pins_on_every_cycle():
    ops = tester.level_test(2, trim.SEARCH, rep=9)
    cycles = [op for op in ops if isinstance(op, tester.Cycle)]
    assert all(op.rep_en == 1 and op.rep_col == 9 for op in cycles)
    assert all(op.rep_en == 0 for op in tester.level_test(0, trim.SCREEN) if isinstance(op, tester.Cycle))
    assert tester.program_text(ops).splitlines()[1].split()[-2:] == ["1", "9"]


def test_failing_bits_map_to_columns_through_the_shift():
    r = tester.TestResult("t", 10, 2, [], qbits=(1 << 4) | (1 << 5), rep=5)
    assert r.columns() == {4, 6}
    assert tester.TestResult("t", 10, 1, [], qbits=1 << 15, rep=None).columns() == {15}
    assert tester.TestResult("t", 10, 1, [], qbits=0, other=1).columns() == {trim.NO_COLUMN}
