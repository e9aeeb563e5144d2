"""The project's ngspice runner (lirsam.spice.run) and the whole-macro start checks (design review
R14) on small decks of our own. Needs ngspice and the kit: without them these fail, never skip."""
from pathlib import Path

import numpy as np
import pytest

from lirsam import entry, macro, spice

DECK = """* runner test: an RC with a node started by .ic
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.ic v(b)=0.25
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 10p 2n
wrdata rc.txt v(b)
quit 0
.endc
.end
"""


def test_run_writes_deck_log_and_one_thread_init(tmp_path):
    log = spice.run(DECK, tmp_path, "rc")
    assert (tmp_path / "rc.sp").is_file() and (tmp_path / "rc.log").read_text() == log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    data = spice.read_wrdata(tmp_path / "rc.txt")
    assert data["v(b)"][0] == pytest.approx(0.25, abs=1e-6)
    assert spice.initial_solution(log)["b"] == pytest.approx(0.25, abs=1e-6)


def test_ic_on_a_missing_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="non-existent node"):
        spice.run(DECK.replace(".ic v(b)=0.25", ".ic v(nowhere)=0.25"), tmp_path, "rc")


def test_deck_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.replace("R1 a b 1k", "X1 a b nothing"), tmp_path, "rc")


def test_tmax_field_needs_limits(tmp_path):
    with pytest.raises(ValueError):
        spice.run(DECK.replace("tran 10p 2n", "tran 10p 2n 0 @TMAX@"), tmp_path, "rc")
    log = spice.run(DECK.replace("tran 10p 2n", "tran 10p 2n 0 @TMAX@"), tmp_path, "rc", tmax=("50p",))
    assert (tmp_path / "rc.tmax50p.log").is_file() and "Initial Transient Solution" in log


def test_t0_checks_read_the_initial_solution(tmp_path):
    text = DECK + macro.t0_check("a", 0.9, 1.1) + "\n" + macro.t0_check("b", 0.5, 1.0) + "\n"
    log = spice.run(text, tmp_path, "rc")
    misses = macro.t0_misses(text, log)
    assert len(misses) == 1 and misses[0].startswith("t = 0: b at 0.25")
    assert macro.t0_misses(DECK.replace("v(b)=0.25", "v(b)=0.3"), log)[0].startswith("t = 0: b at 0.2500")
    assert macro.t0_misses(DECK, "no table here") == ["the log holds no initial transient solution"]


def test_cpu_figure():
    assert spice.cpu_figure().startswith("cpu_s = ")
    assert spice.cpu_seconds() > 0


def test_settle_time():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vm = np.array([1.0, 0.8, 0.62, 0.604, 0.601])
    assert entry.settle_time(t, vm, 0.600, 0.5) == pytest.approx(2.5)
    assert entry.settle_time(t, vm, 0.500, 0.5) is None
    assert entry.settle_time(t, vm, 0.600, 3.5) == 0.0


SOLVED = ("Reference value :  1.30780e-08\nWarning: singular matrix:  check node xcol0.xh_b2\n\n"
          "Warning: singular matrix:  check node xcol0.xh_b2\n\n"
          "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_singular_operating_point_solved_by_gmin_stepping_passes(tmp_path):
    spice._check(0, SOLVED, tmp_path / "d.sp", tmp_path / "d.log")


@pytest.mark.parametrize("log", [
    "Warning: singular matrix:  check node x\n\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\n",
    "Warning: singular matrix:  check node x\n",
    SOLVED + "Warning: singular matrix:  check node y\n",
])
def test_any_other_singular_matrix_fails(tmp_path, log):
    with pytest.raises(spice.SimulationError, match="singular"):
        spice._check(0, log, tmp_path / "d.sp", tmp_path / "d.log")


def test_spiceinit_is_never_rewritten_in_place(tmp_path):
    # two runs side by side share a folder: a second prepare() leaves a finished .spiceinit alone
    # (the same file, not truncated and written again) and a stale one is replaced whole
    spice.prepare(tmp_path)
    init = tmp_path / ".spiceinit"
    text = init.read_text()
    first = init.stat().st_ino, init.stat().st_mtime_ns
    spice.prepare(tmp_path)
    assert (init.stat().st_ino, init.stat().st_mtime_ns) == first and init.read_text() == text
    init.write_text("* stale\n")
    stale = init.stat().st_ino
    spice.prepare(tmp_path)
    # renamed over: a reader holds either the old file or the new one, never a truncated one
    assert init.stat().st_ino != stale and init.read_text() == text and "osdi" in text
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]
