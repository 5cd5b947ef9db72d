# ---------------------------------------------------------------------------
# test_iqsplit.py   Known-answer tests of the no-load split
# ---------------------------------------------------------------------------

import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import iqsplit  # noqa: E402

HALF = 25e-9
FIRST = 10.5e-9
STEP = 0.1e-9
COUT = 5.3e-9

# Static current (A) and charge per skip edge (C) of each meter
STATIC = {"pg_vin": 0.0, "pw_vin": 50e-9, "ls_vin": 0.9e-6, "ls_vout": 0.3e-6,
          "cmp": 1.3e-6, "ctrl": 0.0, "divider": 0.84e-6, "cmp_clkp": 0.0,
          "ctrl_clkp": 0.0}
SKIP = {"pg_vin": 58e-15, "pw_vin": 2e-15, "ls_vin": 0.0, "ls_vout": 120e-15,
        "cmp": 80e-15, "ctrl": 65e-15, "divider": 0.0, "cmp_clkp": 20e-15,
        "ctrl_clkp": 5e-15}
LEAK = 0.2e-6
FIRE_IN = 58e-12
FIRE_OUT = 105e-12


def synthetic(path, plan_path, fire_edge=0, edges=41):
    """Write a no-load record: one fire, then skip edges, each meter's charge
    arriving in the 3 ns after every edge on top of its static current."""
    names = iqsplit.COLUMNS
    charges = {name: 0.0 for name in names if name not in ("time", "vin", "vout", "p1")}
    vout, phase = 1.195, 0.0
    load = sum(STATIC[n] + SKIP[n] / HALF for n in ("ls_vout", "cmp", "ctrl", "divider")) + LEAK
    rows = []
    steps = int((FIRST + edges * HALF) / STEP)
    for k in range(steps + 1):
        time = k * STEP
        since = (time - FIRST + 1e-9) % HALF
        edge = int((time - FIRST + 1e-9) // HALF)
        rate = {}
        for name in STATIC:
            rate[name] = STATIC[name]
            if 1e-9 <= since < 4e-9 and edge >= 0:
                rate[name] += SKIP[name] / 3e-9
        delivered = 0.0
        if edge == fire_edge and 1e-9 <= since < 4e-9:
            rate["pw_vin"] += FIRE_IN / 3e-9
            delivered = FIRE_OUT / 3e-9
            phase = 3.3
        for name in STATIC:
            charges[name] += rate[name] * STEP
        out = sum(rate[n] for n in ("ls_vout", "cmp", "ctrl", "divider")) + LEAK
        dvdt = (delivered - out) / COUT
        vout += dvdt * STEP
        charges["pw_vout"] += delivered * STEP
        charges["cout"] += (LEAK + COUT * dvdt) * STEP
        charges["total"] = charges["pg_vin"] + charges["pw_vin"] + charges["ls_vin"]
        row = {"time": time, "vin": 3.3, "vout": vout, "p1": phase}
        row.update(charges)
        rows.append(" ".join(f"{row[name]:.12e}" for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    with open(plan_path, "w") as handle:
        handle.write(f"half_period {HALF}\nfirst_edge {FIRST}\n")
    return load


def run(tmp_path, capsys, **kwargs):
    table, plan = tmp_path / "iq_split.dat", tmp_path / "iq_split.plan"
    synthetic(table, plan, **kwargs)
    code = iqsplit.main([str(table), "--plan", str(plan)])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, out.err


def test_static_and_skip_charge_are_recovered(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["ls_vin_static_ua"] == pytest.approx(0.9, abs=0.01)
    assert figures["pg_vin_skip_fc"] == pytest.approx(58, abs=1)
    assert figures["cmp_skip_fc"] == pytest.approx(80, abs=1)
    assert figures["cmp_static_ua"] == pytest.approx(1.3, abs=0.01)


def test_strobe_charge_is_taken_out_of_the_level_shifter(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["ls_pulse_skip_fc"] == pytest.approx(120 - 20 - 5, abs=1)


def test_output_capacitor_leakage_and_capacitance(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["cout_nf"] == pytest.approx(COUT * 1e9, rel=0.02)
    assert figures["cout_static_ua"] == pytest.approx(LEAK * 1e6, abs=0.05)


def test_vout_draw_reaches_vin_at_the_fire_ratio(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["vout_to_vin"] == pytest.approx(FIRE_IN / FIRE_OUT, rel=0.02)
    vin_side = 0.9 + 0.05 + 2e-15 / HALF * 1e6 + 58e-15 / HALF * 1e6
    vout_side = sum(STATIC[n] + SKIP[n] / HALF for n in ("ls_vout", "cmp", "ctrl",
                                                          "divider")) * 1e6 + LEAK * 1e6
    expected = vin_side + vout_side * FIRE_IN / FIRE_OUT
    assert figures["iin_noload_ua"] == pytest.approx(expected, rel=0.02)


def test_a_run_without_a_fire_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, fire_edge=-5)
    assert code == 1
    assert "no fire" in err


def test_missing_plan_entry_fails(tmp_path, capsys):
    table, plan = tmp_path / "iq_split.dat", tmp_path / "iq_split.plan"
    synthetic(table, plan)
    plan.write_text(f"half_period {HALF}\n")
    assert iqsplit.main([str(table), "--plan", str(plan)]) == 1
    assert "no first clock edge" in capsys.readouterr().err


def instances(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S).group(0)
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0].upper() in "XCV":
            found[fields[0].upper()] = fields[1:]
    return found


def test_split_bench_connects_the_blocks_as_the_top_level():
    with open(os.path.join(ROOT, "ip", "cuyama.spice")) as handle:
        top = instances(handle.read(), "cuyama")
    with open(os.path.join(ROOT, "benches", "iq_split.sp")) as handle:
        bench = instances(handle.read(), "cuyama")
    meters = {name: pins for name, pins in bench.items() if name.startswith("V")}
    assert meters, "the split bench has no ammeters"
    top_nets = {net for name, pins in top.items() for net in pins[:-1]}
    back = {}
    for pins in meters.values():
        first, second = pins[0], pins[1]
        inner = second if first in top_nets else first
        back[inner] = first if inner == second else second
    for name, pins in top.items():
        assert name in bench, f"{name} is missing from the split bench"
        mapped = [back.get(net, net) for net in bench[name]]
        assert mapped == pins, f"{name} connects {bench[name]} against {pins}"
    extra = set(bench) - set(top) - set(meters)
    assert not extra, f"the split bench adds {sorted(extra)}"
