# ---------------------------------------------------------------------------
# test_area.py   Known-answer tests of the area estimate
# ---------------------------------------------------------------------------

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import area  # noqa: E402

LIBERTY = """library (test) {
  cell (sg13g2_inv_1) {
    area : 5.4432;
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
  }
}
"""


@pytest.fixture
def liberty(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(LIBERTY)
    return str(path)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_devices_known_answer(tmp_path, liberty):
    # 10u x 1u gate and 3p + 3p of junctions is 16 um2, twice with m=2; a
    # 2u x 50u rhigh is 100 um2; two cells 59.4 um2
    netlist = write(tmp_path, "b.spice", """.subckt b A Y VSS
X1 Y A VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=1u pd=1u m=2
X2 A Y VSS rhigh w=2u l=50u b=0
X3 Y A VDD VSS sg13g2_inv_1
X4 Y A Y A VDD VSS sg13g2_dfrbpq_1
C1 Y VSS 5f
.ends b
""")
    cells = area.liberty_areas(liberty)
    assert area.netlist_area(netlist, cells)["b"] == pytest.approx(32 + 100 + 54.432, rel=1e-6)


def test_mim_over_devices_takes_the_larger(tmp_path, liberty):
    small = write(tmp_path, "s.spice", """.subckt s A VSS
X1 A VSS cap_cmim w=20u l=20u
X2 VSS A VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=1u pd=1u
.ends s
""")
    large = write(tmp_path, "l.spice", """.subckt l A VSS
X1 A VSS cap_cmim w=2u l=2u
X2 VSS A VSS VSS sg13_hv_nmos w=100u l=1u ng=1 as=30p ad=30p ps=1u pd=1u
.ends l
""")
    cells = area.liberty_areas(liberty)
    assert area.netlist_area(small, cells)["s"] == pytest.approx(400.0)
    assert area.netlist_area(large, cells)["l"] == pytest.approx(160.0)


def test_drawn_area_read_from_report(tmp_path):
    report = write(tmp_path, "report.json", json.dumps({"figures": {"power.area_um2": 164964.0}}))
    assert area.drawn_area(report, "power") == pytest.approx(164964.0)
    with pytest.raises(area.AreaError, match="no figure"):
        area.drawn_area(report, "cout")


@pytest.mark.parametrize("text, message", [
    (".subckt b A VSS\nX1 A VSS VSS VSS sg13_hv_nmos w=1u l=1u\n.ends b\n", "has no as"),
    (".subckt b A VSS\nX1 A VSS VDD VSS sg13g2_nand9_1\n.ends b\n", "no area for"),
    (".subckt b A VSS\nX1 A VSS rhigh w=2x l=5u\n.ends b\n", "not a number"),
    ("* nothing here\n", "no subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, liberty, text, message):
    netlist = write(tmp_path, "b.spice", text)
    with pytest.raises(area.AreaError, match=message):
        area.netlist_area(netlist, area.liberty_areas(liberty))


def test_missing_report_fails(tmp_path, liberty):
    netlist = write(tmp_path, "b.spice", ".subckt b A\n.ends b\n")
    assert area.main(["--liberty", liberty, "--drawn", f"power={tmp_path / 'none.json'}",
                      netlist]) == 1
