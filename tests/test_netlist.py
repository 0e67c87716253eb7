"""Kit-cell netlist from Yosys JSON and gate-level Verilog."""

import os
from pathlib import Path

import pytest

from hybrid_adc import netlist

PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                      "y": {"direction": "output", "bits": [4]}}
    names = {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]}, "$abc$9": {"bits": [5], "hide_name": 1}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": names}}}


def test_pins_follow_the_kit_order_not_the_json_order():
    cells = {"g1": {"type": "sg13g2_nand2_1", "connections": {"B": [3], "A": [2], "Y": [5]}},
             "g2": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}}
    text = netlist.to_spice(design(cells), "top", PORTS, "VDDD", "VSS")
    assert ".subckt top a b y VDDD VSS" in text
    assert "x0 abc_9 a b VDDD VSS sg13g2_nand2_1" in text
    assert "x1 y abc_9 VDDD VSS sg13g2_inv_1" in text


def test_constant_bits_go_to_the_rails():
    cells = {"g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": ["1"], "Y": [4]}}}
    assert "x0 y a VDDD VDDD VSS sg13g2_nand2_1" in netlist.to_spice(design(cells), "top", PORTS, "VDDD", "VSS")


def test_unknown_cell_fails():
    cells = {"g1": {"type": "sg13g2_xor9_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(netlist.NetlistError, match="xor9"):
        netlist.to_spice(design(cells), "top", PORTS)


def test_unconnected_pin_fails():
    cells = {"g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(netlist.NetlistError, match="pin B"):
        netlist.to_spice(design(cells), "top", PORTS)


def test_port_on_a_shared_net_fails():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    with pytest.raises(netlist.NetlistError, match="port y"):
        netlist.to_spice(design({}, ports), "top", PORTS)


def test_missing_module_fails():
    with pytest.raises(netlist.NetlistError, match="nokit"):
        netlist.to_spice(design({}), "nokit", PORTS)


def test_kit_ports_are_read(tmp_path):
    kit = tmp_path / "cells.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nxm1 Y A VDD VDD sg13_lv_pmos w=1u\n.ends\n")
    assert netlist.cell_ports(kit) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(netlist.NetlistError):
        netlist.cell_ports(tmp_path / "empty.spice")


# Gate-level Verilog through Yosys
CASES = Path(__file__).parent / "cases" / "netlist"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = KIT / "spice/sg13g2_stdcell.spice"


def convert(tmp_path, verilog, *options):
    output = tmp_path / "pair.spice"
    code = netlist.main([str(CASES / verilog), str(KIT_SPICE), str(output), "--top", "pair",
                         "--liberty", str(LIBERTY), "--power", "VDDD", "--ground", "VSS", *options])
    return code, output


def test_verilog_of_two_kit_cells_converts(tmp_path):
    code, output = convert(tmp_path, "pair.v", "--rtl", str(CASES / "pair.sv"))
    assert code == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* pair in kit cells, written by hybrid_adc.netlist")
    assert lines[1:] == [
        ".subckt pair a b y VDDD VSS",
        "x0 mid a b VDDD VSS sg13g2_nand2_1",
        "x1 open_1_Y mid VDDD VSS sg13g2_inv_1",
        "x2 y mid VDDD VSS sg13g2_inv_1",
        ".ends pair",
    ]


def test_pins_keep_the_netlist_order_without_rtl(tmp_path):
    code, output = convert(tmp_path, "pair.v")
    assert code == 0
    assert ".subckt pair y b a VDDD VSS" in output.read_text()


def test_rtl_with_other_ports_fails():
    design = netlist.read_verilog(CASES / "pair.v", LIBERTY, "pair")
    with pytest.raises(netlist.NetlistError, match="differ"):
        netlist.to_spice(design, "pair", netlist.cell_ports(KIT_SPICE), order=["a", "b", "z"])


@pytest.mark.parametrize("verilog", ["unknown_cell.v", "garbled.v", "absent.v"])
def test_bad_verilog_fails(tmp_path, verilog, capsys):
    code, output = convert(tmp_path, verilog)
    assert code == 1
    assert not output.exists()
    assert "netlist:" in capsys.readouterr().err


def test_verilog_without_liberty_fails(tmp_path, capsys):
    code = netlist.main([str(CASES / "pair.v"), str(KIT_SPICE), str(tmp_path / "pair.spice"), "--top", "pair"])
    assert code == 1
    assert "--liberty" in capsys.readouterr().err


def test_open_input_fails():
    cells = {"g1": {"type": "sg13g2_inv_1", "connections": {"Y": [4]}}}
    modules = design(cells)["modules"] | {"sg13g2_inv_1": {"ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}}}
    with pytest.raises(netlist.NetlistError, match="pin A"):
        netlist.to_spice({"modules": modules}, "top", PORTS)


def test_nets_that_clean_alike_stay_apart():
    names = netlist.net_names({"netnames": {"a[1]": {"bits": [2]}, "a_1": {"bits": [3]}}})
    assert names[2] != names[3]
