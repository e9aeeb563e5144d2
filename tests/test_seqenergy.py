"""The readers of lirsam.seqenergy (the routed sequencer on transistors) on small hand-written
files (tests/cases/seqenergy/): the Verilog netlist, the SPEF, the SDC's loads, and the errors for
an unknown cell, an unknown pin, an unparsed line and a net missing from the SPEF, each on a copy
of the small case with one line changed. The cells are
checked against the kit's own cell file: without the kit they fail, never skip."""
from pathlib import Path

import pytest

from lirsam import macro, seqenergy

CASES = Path(__file__).parent / "cases" / "seqenergy"


def tiny():
    return seqenergy.read_verilog(CASES / "tiny.v")


def test_verilog_netlist():
    net = tiny()
    assert net.module == "tiny"
    assert net.ports == {"a": "input", "b": "input", "y[0]": "output", "y[1]": "output",
                         "z": "output"}
    assert net.wires == ["_0_", "one", "st[0]"]
    assert [(i.cell, i.name) for i in net.instances] == [
        ("sg13g2_nand2_1", "_1_"), ("sg13g2_inv_1", "_2_"), ("sg13g2_tiehi", "st[0]$_tie"),
        ("sg13g2_nand2_1", "_3_"), ("sg13g2_inv_1", "_4_"), ("sg13g2_fill_1", "FILLER_0_0")]
    assert net.instances[3].pins == {"A": "one", "B": "y[0]", "Y": "st[0]"}
    assert net.instances[5].pins == {}
    assert net.assigns == [("z", "y[1]")]


def test_cells_against_the_kit():
    subckts = seqenergy.read_subckts(seqenergy.stdcell_spice())
    assert subckts["sg13g2_inv_1"].pins == ["Y", "A", "VDD", "VSS"]
    assert subckts["sg13g2_fill_1"].devices == 0        # the fill cell: left out of the deck
    seqenergy.check_cells(tiny(), subckts)


def variant(tmp_path, case, name, old, new):
    """A copy of tests/cases/seqenergy/CASE with OLD (which it must hold once) replaced by NEW."""
    text = (CASES / case).read_text()
    assert text.count(old) == 1, f"{case} no longer holds {old!r} once"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_unknown_cell_is_an_error(tmp_path):
    net = seqenergy.read_verilog(variant(tmp_path, "tiny.v", "unknown_cell.v",
                                         " sg13g2_inv_1 _4_ ", " sg13g2_inv_7 _4_ "))
    subckts = seqenergy.read_subckts(seqenergy.stdcell_spice())
    with pytest.raises(seqenergy.SeqEnergyError, match="cell sg13g2_inv_7 has no subcircuit"):
        seqenergy.check_cells(net, subckts)


def test_unknown_pin_is_an_error(tmp_path):
    net = seqenergy.read_verilog(variant(tmp_path, "tiny.v", "unknown_pin.v",
                                         ".Y(y[0]));", ".Z(y[0]));"))
    subckts = seqenergy.read_subckts(seqenergy.stdcell_spice())
    with pytest.raises(seqenergy.SeqEnergyError, match="pin Z is not a pin of sg13g2_inv_1"):
        seqenergy.check_cells(net, subckts)


def test_unparsed_line_is_an_error(tmp_path):
    # the reg goes in after the wire `one`, line 13 of tiny.v: it is line 14
    path = variant(tmp_path, "tiny.v", "unparsed.v", " wire one;\n", " wire one;\n reg hold;\n")
    with pytest.raises(seqenergy.SeqEnergyError, match=r"unparsed\.v:14: cannot parse: reg hold ;"):
        seqenergy.read_verilog(path)


def test_undeclared_net_is_an_error(tmp_path):
    text = (CASES / "tiny.v").read_text().replace(" wire one;\n", "")
    (tmp_path / "undeclared.v").write_text(text)
    with pytest.raises(seqenergy.SeqEnergyError, match="net one is not declared"):
        seqenergy.read_verilog(tmp_path / "undeclared.v")


def test_spef_caps():
    spef = seqenergy.read_spef(CASES / "tiny.spef")
    caps = seqenergy.net_caps(tiny(), spef)
    want = {"a": 0.5, "b": 0.4, "_0_": 1.1, "y[0]": 0.9, "one": 0.3, "st[0]": 0.7, "y[1]": 1.0}
    assert sorted(caps) == sorted(want)
    for n, c in want.items():
        assert caps[n] == pytest.approx(c * 1e-15)
    assert ("st[0]$_tie", "L_HI") in spef.conns["one"]


def test_net_missing_from_the_spef_is_an_error(tmp_path):
    # net b's whole *D_NET section, from the *END before it to the one that closes it
    net_b = "*END\n\n*D_NET b 0.4\n*CONN\n*P b I\n*I *3:B I *D sg13g2_nand2_1\n*CAP\n1 b 0.4\n*RES\n1 b *3:B 10.0\n"
    spef = seqenergy.read_spef(variant(tmp_path, "tiny.spef", "missing_net.spef", net_b, ""))
    with pytest.raises(seqenergy.SeqEnergyError, match="net b of the netlist is missing"):
        seqenergy.net_caps(tiny(), spef)


def test_spef_connection_the_netlist_lacks_is_an_error(tmp_path):
    text = (CASES / "tiny.spef").read_text().replace("*I *5:A I *D", "*I *5:B I *D")
    (tmp_path / "wrong.spef").write_text(text)
    with pytest.raises(seqenergy.SeqEnergyError, match="net one connects _3_:B"):
        seqenergy.net_caps(tiny(), seqenergy.read_spef(tmp_path / "wrong.spef"))


def test_spef_total_against_its_entries(tmp_path):
    text = (CASES / "tiny.spef").read_text().replace("*D_NET b 0.4", "*D_NET b 0.6")
    (tmp_path / "total.spef").write_text(text)
    with pytest.raises(seqenergy.SeqEnergyError, match="net b: total"):
        seqenergy.read_spef(tmp_path / "total.spef")


def test_sdc_loads():
    loads = seqenergy.read_loads(CASES / "tiny.sdc", tiny().ports)
    assert loads == pytest.approx({"y[0]": 28e-15, "y[1]": 28e-15, "z": 40e-15, "a": 10e-15,
                                   "b": 10e-15})


def test_sdc_output_without_load_is_an_error(tmp_path):
    text = (CASES / "tiny.sdc").read_text().replace("set_load 0.040 [get_ports z]\n", "")
    (tmp_path / "noload.sdc").write_text(text)
    with pytest.raises(seqenergy.SeqEnergyError, match="no set_load for output z"):
        seqenergy.read_loads(tmp_path / "noload.sdc", tiny().ports)


def test_project_sdc_loads_every_sequencer_output():
    """flow/constraint.sdc against the sequencer's ports as seq_cosim names them."""
    ports = {}
    for pin in seqenergy.cosim_pins():
        base = pin.rstrip("0123456789").lower()
        bit = f"{base}[{pin[len(base):]}]" if pin[len(base):] else base
        ports[bit] = "input" if pin in seqenergy.SEQ_INPUTS else "output"
    loads = seqenergy.read_loads(seqenergy.SDC, ports)
    assert loads["bs_n"] == pytest.approx(28e-15)
    assert loads["kill[16]"] == pytest.approx(29e-15)
    assert loads["sh[1]"] == pytest.approx(23e-15)


def test_input_lines_of_the_sequencer_only():
    cycles = macro.prefix_cycles() + [macro.Cycle(ce=0, note="idle")]
    waves, _ = macro.input_waves(cycles, 4e-9, 2e-9, 1.2, rep=5, r=1024)
    kept = seqenergy.input_sources(waves, seqenergy.SEQ_INPUTS)
    pins = sorted(e.splitlines()[-1].split()[2] if "\n" in e else e.split()[1] for e in kept)
    assert pins == sorted(seqenergy.SEQ_INPUTS)
    with pytest.raises(seqenergy.SeqEnergyError, match="no source line for the sequencer's input CLK"):
        seqenergy.input_sources(waves[1:], seqenergy.SEQ_INPUTS)
