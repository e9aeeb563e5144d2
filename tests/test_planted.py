"""Planted dies (design review R3): the trim on transistors, at tt nominal.

Each deliberate bug in tests/faults/ is a unified diff for `patch -p1`, applied to a temporary
copy of cells/ only. The die (lirsam.die: 16 columns, their precharge cells and bitline clamps)
is then simulated with our own tt header from the kit, in a temporary folder, and trimmed.
ngspice, the kit and `patch` are required: without them these tests fail, they are never skipped.
About 3 minutes of CPU for the four dies.
"""
import hashlib
import shutil
import subprocess
from pathlib import Path


from lirsam import die, spice, trim

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"
CELLS = ["bitcell_half", "bitcell", "hdr", "col", "prech", "blclamp"]


def project_cells_digest() -> str:
    digest = hashlib.sha256()
    for path in sorted((ROOT / "cells").glob("*.sp")):
        digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()


def planted_die(tmp_path: Path, fault: str | None):
    """Trim a die whose cells carry FAULT (a patch in tests/faults/), or none."""
    before = project_cells_digest()
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    if fault:
        patch = FAULTS / fault
        assert patch.read_text().lower().startswith("deliberate test bug"), patch
        proc = subprocess.run(["patch", "-p1", "--batch", "-d", str(tmp_path), "-i", str(patch)],
                              capture_output=True, text=True)
        assert proc.returncode == 0, (f"{fault} no longer applies to cells/ "
                                      f"(refresh it): {proc.stdout}{proc.stderr}")
    setup = spice.Setup.from_kit("tt", tmp_path / "run", tmp_path / "cells", CELLS)
    run = die.run_levels(setup, setup.vdda)
    assert project_cells_digest() == before, "a planted bug reached the project's cells/"
    return run, trim.trim(run.test_level)


def passes(run: die.DieRun) -> dict:
    return {level: res.passed for level, res in run.levels.items()}


def test_tools_are_there():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("patch"), "patch is not on PATH"
    spice.kit_root()   # raises if the kit is missing


def test_sound_die_is_kept_one_step_above_its_lowest_pass(tmp_path):
    run, result = planted_die(tmp_path, None)
    assert passes(run) == {3: True, 2: True, 1: True}
    assert result.kept == 2
    assert [(t.level, t.passed, t.purpose) for t in result.log] == [
        (3, True, trim.SEARCH), (2, True, trim.CONFIRM)]
    assert run.max_drift < die.DRIFT_LIMIT


def test_open_load_contact_fails_every_level(tmp_path):
    run, result = planted_die(tmp_path, "open_load.patch")
    assert passes(run) == {3: False, 2: False, 1: False}
    assert not result.accepted and result.reason == trim.NO_PASS


def test_bridge_passes_only_l1(tmp_path):
    run, result = planted_die(tmp_path, "bridge_q_vss.patch")
    assert passes(run) == {3: False, 2: False, 1: True}
    assert not result.accepted and result.reason == trim.ONLY_L1


def test_open_two_diode_switch_fails_the_confirmation(tmp_path):
    run, result = planted_die(tmp_path, "s2_open.patch")
    assert passes(run) == {3: True, 2: False, 1: True}
    assert not result.accepted and result.reason == trim.CONFIRM_FAILED
    assert [(t.level, t.purpose) for t in result.log] == [(3, trim.SEARCH), (2, trim.CONFIRM)]
