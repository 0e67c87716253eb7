"""Kit-cell netlist from Yosys JSON."""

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
