# ---------------------------------------------------------------------------
# test_make_targets.py   Simulating make targets build their inputs first
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def tracked_files():
    listing = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                             check=True)
    return [name for name in listing.stdout.splitlines() if name]


def block_benches():
    text = open(os.path.join(ROOT, "Makefile")).read()
    match = re.search(r"^BLOCK_BENCHES\s*:=\s*((?:.*\\\n)*.*)$", text, re.MULTILINE)
    assert match, "Makefile has no BLOCK_BENCHES list"
    names = match.group(1).replace("\\\n", " ").split()
    assert len(names) >= 10, names
    return names


SIMULATING = ["typ", "corners", "iq-corners", "mc", "blocks", "crossings", "model", "model-mc", "signoff", "test",
              "datasheet"]


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clean")
    for name in tracked_files():
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), target)
    assert not (tree / "build").exists()
    return tree


@pytest.mark.parametrize("target", SIMULATING + block_benches())
def test_target_builds_layout_and_controller(clean_tree, target):
    plan = subprocess.run(["make", "-n", target], cwd=clean_tree, capture_output=True,
                          text=True)
    assert plan.returncode == 0, plan.stderr
    commands = plan.stdout
    for block in ("power", "cmp", "divider"):
        assert re.search(rf"^magic .*layout/{block}\.tcl", commands, re.MULTILINE), commands
    assert re.search(r"^TMPDIR=/tmp yosys .*rtl/synth\.ys", commands, re.MULTILINE), commands
    first_sim = min((commands.find(word) for word in ("signoff sim", "signoff run")
                     if word in commands), default=-1)
    for block in ("power", "cmp", "divider"):
        assert first_sim > commands.find(f"layout/{block}.tcl"), f"{block} is built after the first run"


def test_unknown_target_fails(clean_tree):
    plan = subprocess.run(["make", "-n", "no_such_bench"], cwd=clean_tree,
                          capture_output=True, text=True)
    assert plan.returncode != 0
