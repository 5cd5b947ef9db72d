# ---------------------------------------------------------------------------
# test_ctrl_rtl.py   Controller RTL in Icarus against its decision rule
# ---------------------------------------------------------------------------

import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_decision_rule(tmp_path):
    binary = tmp_path / "ctrl_rule_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    os.path.join(ROOT, "rtl", "ctrl.sv"),
                    os.path.join(ROOT, "tests", "ctrl_rule_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "ctrl_rule_tb: 0 errors" in run.stdout, run.stdout
    assert "FAIL" not in run.stdout
