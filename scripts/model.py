#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   Block runs, model parameters and model runs
# ---------------------------------------------------------------------------
"""Model parameters from block runs, and the model against the transistors.

The model bench runs the power stage's fire packets and the comparator's trip
at one corner through the header and netlist that signoff gives, turns them
into the model's parameters, runs the model and the transistors' own conv
bench at 1 mA, and prints the difference of their mean outputs.
"""

import argparse
import json
import math
import os
import random
import re
import subprocess
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
VTRIP = 0.96 * 5 / 4
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
MODEL_SOURCES = ("rtl/ctrl.sv", "model/cuyama.sv", "model/model_run.sv")


class ModelError(Exception):
    pass


# ---- Figures printed by a run ----

def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ModelError(f"{source}: figure {', '.join(bad)} is not finite")
    return {name: found[name] for name in names}


# ---- ngspice runs ----

def spice_options():
    with open(os.path.join(ROOT, "signoff", "cuyama.toml"), "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def spice_init():
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}"
              for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def wrap_deck(deck, work, header, netlist, params):
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        body.append(line)
    top = [lines[0], f".include {header}", f".include {netlist}"]
    options = spice_options()
    if options:
        top.append(f".options {options}")
    top += [f".param {name}={value}" for name, value in params.items()]
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(top + body) + "\n")
    return path


def run_spice(deck, work, header, netlist, params=None):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(spice_init())
    path = wrap_deck(deck, work, header, netlist, params or {})
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise ModelError(f"ngspice on {deck}: {line.strip()}, see {log}")
    return text, log


# ---- Block runs to parameters ----

def block_parameters(work, header, netlist, vdd):
    stage_text, stage_log = run_spice("benches/model_stage.sp", work, header, netlist)
    stage = need(figures(stage_text), ("q_fire", "q_drive", "landed", "tau", "iq_vin",
                                       "iq_vout_stage"), stage_log)
    sense_text, sense_log = run_spice("benches/model_sense.sp", work, header, netlist)
    sense = need(figures(sense_text), ("offset_vfb", "iq_vout_sense", "cout"), sense_log)
    return parameters(stage, sense, vdd)


def parameters(stage, sense, vdd):
    swing = 2.0 * (vdd - 2.0 * VTRIP)
    if swing <= 0:
        raise ModelError(f"input {vdd} V is below twice the trip")
    cfly = stage["q_fire"] / swing
    if not 0 < cfly < 1e-9:
        raise ModelError(f"charge per fire {stage['q_fire']:.4g} C gives C = {cfly:.4g} F")
    if not 0 < stage["landed"] < 1:
        raise ModelError(f"landed share {stage['landed']:.4g} is outside 0 to 1")
    if stage["tau"] <= 0:
        raise ModelError(f"packet time constant {stage['tau']:.4g} s is not positive")
    return {
        "CFLY": cfly,
        "ROUT": stage["tau"] / cfly,
        "LANDED": stage["landed"],
        "OFFSET": sense["offset_vfb"],
        "COUT": sense["cout"],
        "QDRIVE": stage["q_drive"],
        "IQ_VIN": stage["iq_vin"],
        "IQ_VOUT": stage["iq_vout_stage"] + sense["iq_vout_sense"],
    }


# ---- Model runs ----

def compile_model(work, params, name="model"):
    os.makedirs(work, exist_ok=True)
    binary = os.path.join(work, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    command += [f"-Pmodel_run.{key}={value:.9g}" for key, value in params.items()]
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, work, **settings):
    command = ["vvp", "-n", binary] + [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp failed: {result.stderr.strip()}")
    return need(figures(result.stdout), ("vout_mean", "vout_min", "vout_max", "ripple_mv",
                                         "iin_ua", "eff_pct", "fires"), "model run")


# ---- Transistors ----

def transistor_conv(work, header, netlist, iload):
    text, log = run_spice("benches/conv.sp", work, header, netlist, {"iload": iload})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "convmeas.py"),
                             os.path.join(work, "conv.dat"), "--plan",
                             os.path.join(work, "conv.plan")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"convmeas failed: {result.stderr.strip()}")
    return need(figures(result.stdout), ("vout_mean", "ripple_mv", "eff_pct"), "convmeas")


# ---- Commands ----

def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"]
                for name in ("dir", "header", "netlist", "vdd")}
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; the model runs under signoff") from error


def compare(args):
    env = environment()
    vdd = float(env["vdd"])
    work = env["dir"]
    params = block_parameters(os.path.join(work, "blocks"), env["header"], env["netlist"], vdd)
    with open(os.path.join(work, "params.json"), "w") as handle:
        json.dump(params, handle, indent=2)
    for key, value in params.items():
        print(f"param_{key.lower()} = {value:.6g}")

    binary = compile_model(os.path.join(work, "model"), params)
    model = run_model(binary, os.path.join(work, "model"), vin=vdd, iload=args.iload,
                      settle_us=5, stop_us=45)
    transistors = transistor_conv(os.path.join(work, "conv"), env["header"], env["netlist"],
                                  args.iload)
    print(f"model_vout = {model['vout_mean']:.6f}")
    print(f"model_ripple_mv = {model['ripple_mv']:.3f}")
    print(f"model_eff_pct = {model['eff_pct']:.3f}")
    print(f"transistor_vout = {transistors['vout_mean']:.6f}")
    print(f"transistor_ripple_mv = {transistors['ripple_mv']:.3f}")
    print(f"transistor_eff_pct = {transistors['eff_pct']:.3f}")
    print(f"err_mv = {abs(model['vout_mean'] - transistors['vout_mean']) * 1000:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("compare", help="model against the transistors at 1 mA")
    bench.add_argument("--iload", type=float, default=1e-3)
    args = parser.parse_args(argv)
    try:
        {"compare": compare}[args.command](args)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
