"""Names of col's inner nets (lirsam.nets, design review R14) on the schematic and on small flat
netlists of our own (tests/cases/nets/), and the runner's refusal of an .ic on a missing net.
The ngspice cases need ngspice and the kit: without them they fail, never skip."""
from pathlib import Path

import numpy as np
import pytest

from lirsam import nets, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "nets"


def schematic_text():
    return "\n".join((ROOT / "cells" / f"{c}.sp").read_text() for c in ("bitcell_half", "bitcell", "col"))


def test_schematic_names():
    col = nets.ColNets(schematic_text())
    assert col.style == "schematic"
    assert col.cell("xtop.xarr.xcol3", 5, "q") == "xtop.xarr.xcol3.xc5.q"
    assert col.cell("xcol3", 5, "qb") == "xcol3.xc5.qb"


def test_flat_names():
    col = nets.ColNets.from_file(CASES / "col_flat.sp")
    assert col.style == "flat"
    assert col.cell("xtop.xarr.xcol3", 5, "q") == "xtop.xarr.xcol3.xc5_q"
    assert col.cell("xcol0", 15, "qb") == "xcol0.xc15_qb"


def test_flat_col_with_other_names_is_an_error():
    with pytest.raises(nets.NetError, match="names no net xc0_q"):
        nets.ColNets.from_file(CASES / "col_flat_renamed.sp")


def test_missing_cell_is_an_error():
    with pytest.raises(nets.NetError, match="not as xc15"):
        nets.ColNets.from_file(CASES / "col_short.sp")


def test_no_col_is_an_error():
    with pytest.raises(nets.NetError, match="no subcircuit col"):
        nets.ColNets("* nothing\n.subckt other a b\nR1 a b 1\n.ends\n")


def test_check_levels():
    bad = nets.check_levels({"a": 0.0, "b": 0.5}, {"a": 0.0, "b": 1.0, "c": 0.2}, 0.01, "t0")
    assert len(bad) == 2 and "b at 0.5000" in bad[0] and "c is not" in bad[1]


def _column_deck(setup, text, col, names_from):
    """One flat column with its cells started by .ic on the names NAMES_FROM gives."""
    # header gates off and the slice cut off (KILL high): VM comes from the deck's source
    ports = " ".join(["bl", "blb"] + ["0"] * 16 + ["vm", "vdda", "0", "vdda", "vdda", "vdda", "vdda", "vdda"])
    ics, saves = [], []
    for r in range(16):
        zero, one = ("qb", "q") if r % 2 else ("q", "qb")
        ics.append(f".ic v({names_from('xcol0', r, zero)})=0 v({names_from('xcol0', r, one)})=0.9")
        saves += [col.cell('xcol0', r, zero), col.cell('xcol0', r, one)]
    return "\n".join([
        "* one flat column, cells started by .ic (test of the net names)",
        setup.includes(), text, f"XCOL0 {ports} col",
        "Vdda vdda 0 1.2", "Vvm vm 0 0.9", "Vbl bl 0 1.2", "Vblb blb 0 1.2",
        *ics, ".option klu",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 10p 100p", "wrdata column.txt " + " ".join(saves), "quit 0", ".endc", ".end", ""])


def test_ic_on_flat_names_takes(tmp_path):
    setup = spice.Setup.from_kit("tt", tmp_path, ROOT / "cells", [])
    text = (CASES / "col_flat.sp").read_text()
    col = nets.ColNets(text)
    # one thread: spice.run writes .spiceinit with `set num_threads=1` beside the deck
    spice.run(_column_deck(setup, text, col, col.cell), tmp_path, "flat_ic")
    data = spice.read_wrdata(tmp_path / "column.txt")
    for r in range(16):
        zero, one = ("qb", "q") if r % 2 else ("q", "qb")
        assert data[col.cell("xcol0", r, zero)][0] < 0.05
        assert data[col.cell("xcol0", r, one)][0] > 0.85


def test_ic_on_schematic_names_in_a_flat_col_fails(tmp_path):
    setup = spice.Setup.from_kit("tt", tmp_path, ROOT / "cells", [])
    text = (CASES / "col_flat.sp").read_text()
    col = nets.ColNets(text)
    wrong = nets.ColNets(schematic_text())
    with pytest.raises(spice.SimulationError, match="non-existent node"):
        spice.run(_column_deck(setup, text, col, wrong.cell), tmp_path, "flat_wrong")
