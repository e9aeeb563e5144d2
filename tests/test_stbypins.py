"""The standby-at-the-pins bench's own logic (lirsam.stbypins): the wiring copy with a sense net a
block and pin, the static gate inputs of a small hand-written netlist, the floating check, and the
window mean. No ngspice."""
from pathlib import Path

import numpy as np
import pytest

from lirsam import nets, stbypins

ROOT = Path(__file__).resolve().parent.parent

# a small hand-written netlist: an inverter, a NAND2 whose B input also drives a pass NMOS in
# another instance, a lone NMOS, and a block that the check leaves out
SMALL = """
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends inv
.subckt nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A n1 VSS sg13_lv_nmos w=1u l=0.13u
XNB n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends nand2
.subckt pass A B G VSS
XN A G B VSS sg13_lv_nmos w=0.3u l=0.13u
.ends pass
.subckt col A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends col
.subckt top IN1 IN2 OUT VDD VDDA VSS
XI IN1 M VDD VSS inv
XG M IN2
+ OUT VDDA VSS nand2
XS M OUT FL VSS pass
XC FL Z VDD VSS col
.ends top
"""


def test_gate_inputs_of_a_small_netlist():
    found = stbypins.gate_inputs(SMALL, "Xtop A B Q VDD VDDA 0 top")
    got = {(g.net, g.supply, tuple(g.where)) for g in found}
    assert got == {("a", "vdd", ("xtop.xi",)),
                   ("xtop.m", "vdda", ("xtop.xg",)),
                   ("b", "vdda", ("xtop.xg",))}
    # FL drives a lone NMOS (pass) and a gate inside `col`, which is left out


def test_floating_inputs():
    found = stbypins.gate_inputs(SMALL, "Xtop A B Q VDD VDDA 0 top")
    volts = {"a": 0.36, "b": 1.2, "xtop.m": 1.19, "vdd": 1.2, "vdda": 1.2}
    assert [(g.net, v) for g, v, s in stbypins.floating(found, volts)] == [("a", 0.36)]
    volts["a"] = 0.1199                    # under 10% of 1.2 V
    assert stbypins.floating(found, volts) == []


def test_unknown_subcircuit_is_an_error():
    with pytest.raises(stbypins.BenchError, match="no subcircuit nor3"):
        stbypins.gate_inputs(SMALL + ".subckt t2 A VSS\nX1 A A A VSS nor3\n.ends t2\n", "Xt A 0 t2")


def test_sense_wiring_of_the_product():
    arr = (ROOT / "cells" / "array.sp").read_text()
    top = (ROOT / "cells" / "lirsam.sp").read_text()
    w = stbypins.sense_wiring(arr, top, 16)
    assert set(w.blocks.values()) == {
        ("VDD", "ctrl"), ("VDDA", "ctrl"), ("VDD", "rowdec"), ("VDDA", "hdrdrv"), ("VDDA", "col"),
        ("VDDA", "colcut"), ("VDDA", "pch"), ("VDDA", "pchcut"), ("VDD", "wdrv"), ("VDD", "sa"),
        ("VDD", "dout")}
    a_ports, a_body = nets.subcircuit(w.text, "array_pins")
    t_ports, t_body = nets.subcircuit(w.text, "lirsam_pins")
    # the product's ports first, in order, then the sense nets
    assert a_ports[:len(nets.subcircuit(arr, "array")[0])] == nets.subcircuit(arr, "array")[0]
    assert t_ports == nets.subcircuit(top, "lirsam")[0] + w.ports
    # no instance below the top is left on VDD or VDDA, and the same instances are there
    for body in (a_body, [line for line in t_body if not line.upper().startswith("XARR ")]):
        for line in body:
            assert not {"VDD", "VDDA"} & set(line.upper().split()[1:]), line
    assert [line.split()[0] for line in a_body] == [line.split()[0] for line in nets.subcircuit(arr, "array")[1]]
    assert "XPC16 BL16 BLB16 PCH_N KILL16 VDDA_pchcut VSS prech" in a_body
    assert "XPC5 BL5 BLB5 PCH_N KILL5 VDDA_pch VSS prech" in a_body
    xarr = next(line for line in t_body if line.upper().startswith("XARR "))
    sense = a_ports[len(nets.subcircuit(arr, "array")[0]):]
    assert xarr.split()[-len(sense) - 1:] == sense + ["array_pins"]


def test_window_mean_is_the_charge_over_the_window():
    # a current that rings from point to point around 3 nA: the trapezoidal mean of a linear
    # interpolation, the ends interpolated
    t = np.linspace(0, 20e-9, 41)
    y = 3e-9 + 19e-6 * np.where(np.arange(41) % 2, 1, -1) * (np.arange(41) > 100)
    assert stbypins.window_mean(t, y, 5e-9, 20e-9) == pytest.approx(3e-9, rel=1e-12)
    y = 1e-9 * t / 20e-9
    assert stbypins.window_mean(t, y, 5e-9, 15e-9) == pytest.approx(0.5e-9, rel=1e-9)
    with pytest.raises(stbypins.BenchError):
        stbypins.window_mean(t, y, 5e-9, 25e-9)
