"""The standby bench's decks (lirsam.die with the periphery): ctrl runs in a deck of its own, through
the same states as the die deck. Deck text only, no simulation."""
from pathlib import Path

from lirsam import die, spice
from lirsam.standby import held_step


def setup(tmp_path: Path) -> spice.Setup:
    return spice.Setup(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                       corner="ff", process="ff", vdd=1.32, vdda=1.32, temp=85.0, rundir=tmp_path)


def steps(vs: float) -> list[die.Step]:
    return die.level_steps(3, vs) + [held_step(vs)]


def test_ctrl_deck_runs_every_state_of_the_die_deck(tmp_path):
    text = die.ctrl_deck(setup(tmp_path), 1.32, steps(1.32))
    for step in steps(1.32):
        assert f"wrdata {step.name}_ctrl.txt all" in text
        assert f"tran 1n {step.tstop:.6g}" in text
    # the first step's PCH_N: standby (VDDA) before tw, selected (0) after
    assert "vpchn pch_n 0 DC 1.32 PWL(0 1.32 1e-08 1.32 1.01e-08 0)" in text
    assert ".option klu" in text and "XCTRL " in text


def test_die_deck_with_the_periphery_holds_hdrdrv_but_not_ctrl(tmp_path):
    text = die._periphery_text()
    assert "XHD " in text and "hdrdrv" in text
    assert "XCTRL" not in text and "Vctl" not in text
