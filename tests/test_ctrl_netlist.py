# ---------------------------------------------------------------------------
# test_ctrl_netlist.py   Tests of the controller netlist writer
# ---------------------------------------------------------------------------

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ctrl_netlist  # noqa: E402

LIBRARY = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def design(cells):
    ports = {name: {"direction": "input", "bits": [bit]}
             for bit, (name, _) in enumerate(ctrl_netlist.PORTS, start=2)}
    ports["fire"]["direction"] = "output"
    return {"modules": {"ctrl": {"ports": ports, "cells": cells,
                                 "netnames": {"state": {"bits": [20], "hide_name": 0},
                                              "$x": {"bits": [21], "hide_name": 1}}}}}


def test_pins_follow_library_order(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    cells = {
        "a": {"type": "sg13g2_dfrbpq_1",
              "connections": {"D": [4], "CLK": [21], "Q": [20], "RESET_B": [3]}},
        "b": {"type": "sg13g2_inv_1", "connections": {"A": [20], "Y": [6]}},
        "c": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [21]}},
    }
    text = ctrl_netlist.write_netlist(design(cells), ctrl_netlist.read_pin_orders(library), "x.sv")
    lines = text.splitlines()
    assert ".subckt ctrl VOUT VSS CLKP RSTN DEC FORCE FIRE" in lines
    assert "X0 state net1 DEC RSTN VOUT VSS sg13g2_dfrbpq_1" in lines
    assert "X1 FIRE state VOUT VSS sg13g2_inv_1" in lines
    assert "X2 net1 CLKP VOUT VSS sg13g2_inv_1" in lines
    assert "generated" in lines[1]


def test_unknown_cell_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    cells = {"a": {"type": "sg13g2_nand9_1", "connections": {"A": [2], "Y": [6]}}}
    with pytest.raises(ValueError, match="sg13g2_nand9_1"):
        ctrl_netlist.write_netlist(design(cells), ctrl_netlist.read_pin_orders(library), "x.sv")


def test_empty_library_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text("* nothing here\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        ctrl_netlist.read_pin_orders(library)


def test_garbled_json_fails(tmp_path):
    netlist = tmp_path / "ctrl.json"
    netlist.write_text("{ not json")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(json.JSONDecodeError):
        ctrl_netlist.main([str(netlist), str(library), str(tmp_path / "out.spice")])


def test_unexpected_port_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    broken = design({})
    broken["modules"]["ctrl"]["ports"]["scan_in"] = {"direction": "input", "bits": [30]}
    with pytest.raises(ValueError, match="scan_in"):
        ctrl_netlist.write_netlist(broken, ctrl_netlist.read_pin_orders(library), "x.sv")
