# ---------------------------------------------------------------------------
# test_ctrl_tb.py   Figure lines read by the controller bench command
# ---------------------------------------------------------------------------

import os
import subprocess

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "ctrl_tb.sh")


def figure(tmp_path, name, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run(["bash", "-c", f'source "{SCRIPT}" && figure {name} "{log}"'],
                          capture_output=True, text=True)


def test_figure_line_is_printed(tmp_path):
    run = figure(tmp_path, "failures", "ctrl_tb: 0 mismatches\nfailures = 12\nedges_checked = 40\n")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "failures = 12\n"


@pytest.mark.parametrize("text", [
    "edges_checked = 40\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
    " failures = 0\n",
])
def test_missing_or_bad_figure_fails(tmp_path, text):
    run = figure(tmp_path, "failures", text)
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_log_fails(tmp_path):
    run = subprocess.run(["bash", "-c", f'source "{SCRIPT}" && figure failures "{tmp_path}/none.log"'],
                         capture_output=True, text=True)
    assert run.returncode != 0
