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
DRAW_SOURCES = ("rtl/ctrl.sv", "model/cuyama.sv", "model/model_draw.sv")
WINDOW = (1.14, 1.26)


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


def unit_values(stage, vdd):
    """One unit's flying capacitance and loop resistance from a stage run."""
    swing = 2.0 * (vdd - 2.0 * VTRIP)
    if swing <= 0:
        raise ModelError(f"input {vdd} V is below twice the trip")
    cfly = stage["q_fire"] / swing
    if not 0 < cfly < 1e-9:
        raise ModelError(f"charge per fire {stage['q_fire']:.4g} C gives C = {cfly:.4g} F")
    if stage["tau"] <= 0:
        raise ModelError(f"packet time constant {stage['tau']:.4g} s is not positive")
    return cfly, stage["tau"] / cfly


def parameters(stage, sense, vdd):
    cfly, rout = unit_values(stage, vdd)
    if not 0 < stage["landed"] < 1:
        raise ModelError(f"landed share {stage['landed']:.4g} is outside 0 to 1")
    return {
        "CFLY": cfly,
        "ROUT": rout,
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


# ---- Spreads ----

def mismatch_header(header, work, seed):
    """The corner's header with the kit's mismatch libraries and a seed."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        match = re.match(r"^(\.lib\s+\S+corner(MOSlv|MOShv|RES|CAP)\.lib\s+)(\S+)$", line)
        if match and not match.group(3).endswith("_mismatch"):
            line = match.group(1) + match.group(3) + "_mismatch"
        line = re.sub(r"seed=\d+", f"seed={seed}", line)
        out.append(line)
    if not any("seed=" in line for line in out):
        out.append(f".option seed={seed}")
    path = os.path.join(work, f"header_{seed}.spice")
    os.makedirs(work, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return path


def spread(values):
    if len(values) < 2:
        raise ModelError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sampled_spreads(work, header, netlist, vdd, offset_samples, stage_samples):
    offsets, cflys, routs = [], [], []
    for seed in range(1, offset_samples + 1):
        sample = mismatch_header(header, os.path.join(work, "headers"), seed)
        text, log = run_spice("benches/model_sense.sp", os.path.join(work, f"sense_{seed}"),
                              sample, netlist)
        offsets.append(need(figures(text), ("offset_vfb",), log)["offset_vfb"])
    for seed in range(1, stage_samples + 1):
        sample = mismatch_header(header, os.path.join(work, "headers"), seed)
        text, log = run_spice("benches/model_stage.sp", os.path.join(work, f"stage_{seed}"),
                              sample, netlist)
        cfly, rout = unit_values(need(figures(text), ("q_fire", "tau"), log), vdd)
        cflys.append(cfly)
        routs.append(rout)
    return {"OFFSET": spread(offsets), "CFLY": spread(cflys), "ROUT": spread(routs)}


def draws(nominal, sigmas, count, seed):
    generator = random.Random(seed)
    sets = []
    for _ in range(count):
        drawn = dict(nominal)
        for name, sigma in sigmas.items():
            drawn[name] = generator.gauss(nominal[name], sigma)
        sets.append(drawn)
    return sets


def draw_top(sets, vdd, path):
    lines = ["`timescale 1ns / 1ps", "", "module model_mc;", "",
             "    logic clk = 1'b0;", "", "    always #25 clk = ~clk;", ""]
    for index, drawn in enumerate(sets):
        settings = ", ".join(f".{key}({value:.9g})" for key, value in drawn.items())
        lines.append(f"    model_draw #(.INDEX({index}), .VIN({vdd}), {settings}) draw{index} (.clk(clk));")
    lines += ["", "    initial begin", "        #(1000.0 + 4 * 1000.0 + 10.0);", "        $finish;",
              "    end", "", "endmodule"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_draws(work, sets, vdd):
    os.makedirs(work, exist_ok=True)
    top = os.path.join(work, "model_mc.sv")
    draw_top(sets, vdd, top)
    binary = os.path.join(work, "model_mc.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    command += [os.path.join(ROOT, source) for source in DRAW_SOURCES] + [top]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp failed: {result.stderr.strip()}")
    extremes = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^draw (\d+) vmin (\S+) vmax (\S+)$", line)
        if match:
            extremes[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(extremes) != list(range(len(sets))):
        raise ModelError(f"the model run reported {len(extremes)} of {len(sets)} draws")
    return [extremes[index] for index in range(len(sets))]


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


def monte_carlo(args):
    env = environment()
    vdd = float(env["vdd"])
    work = env["dir"]
    nominal = block_parameters(os.path.join(work, "blocks"), env["header"], env["netlist"], vdd)
    sigmas = sampled_spreads(os.path.join(work, "spreads"), env["header"], env["netlist"], vdd,
                             args.offset_samples, args.stage_samples)
    sets = draws(nominal, sigmas, args.draws, args.seed)
    extremes = run_draws(os.path.join(work, "draws"), sets, vdd)
    inside = sum(1 for low, high in extremes if WINDOW[0] <= low and high <= WINDOW[1])
    for name, sigma in sigmas.items():
        print(f"sigma_{name.lower()} = {sigma:.6g}")
    print(f"draws = {len(extremes)}")
    print(f"vout_lowest = {min(low for low, _ in extremes):.6f}")
    print(f"vout_highest = {max(high for _, high in extremes):.6f}")
    print(f"yield_pct = {100.0 * inside / len(extremes):.2f}")


LOADS = (10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 1.5e-3, 2e-3)
INPUTS = (3.0, 3.3, 3.6)


def records(args):
    with open(args.params) as handle:
        params = json.load(handle)
    work = os.path.abspath(args.out)
    os.makedirs(work, exist_ok=True)
    binary = compile_model(work, params)

    # Load sweep: the window holds about 100 fire intervals at each load
    with open(os.path.join(work, "load_sweep.csv"), "w") as handle:
        handle.write("vin,iload,vout_mean,vout_min,vout_max,ripple_mv,iin_ua,eff_pct,fires\n")
        for vin in INPUTS:
            for iload in LOADS:
                interval_us = 2 * params["CFLY"] * (vin - 2 * VTRIP) / iload * 1e6
                settle = max(5.0, 5 * interval_us)
                stop = settle + max(20.0, 100 * interval_us)
                result = run_model(binary, work, vin=vin, iload=iload, settle_us=settle,
                                   stop_us=stop)
                handle.write(f"{vin},{iload},{result['vout_mean']:.6f},{result['vout_min']:.6f},"
                             f"{result['vout_max']:.6f},{result['ripple_mv']:.3f},"
                             f"{result['iin_ua']:.4f},{result['eff_pct']:.3f},"
                             f"{int(result['fires'])}\n")
                print(f"sweep vin={vin} iload={iload:g}: vout_mean {result['vout_mean']:.4f} V, "
                      f"ripple {result['ripple_mv']:.1f} mV, eff {result['eff_pct']:.2f} %")

    # Load steps, 0.1 to 1 mA every 100 us over 1 ms, and a line step
    for name, settings in (
            ("load_steps", dict(vin=3.3, iload=1e-4, iload_step=1e-3, load_us=100,
                                settle_us=1, stop_us=1000, trace_ns=20)),
            ("line_steps", dict(vin=3.0, vin_step=3.6, iload=1e-3, line_us=10,
                                settle_us=1, stop_us=60, trace_ns=2))):
        result = run_model(binary, work, **settings)
        os.replace(os.path.join(work, "model_trace.csv"), os.path.join(work, f"{name}.csv"))
        print(f"{name}: vout_min {result['vout_min']:.4f} V, vout_max {result['vout_max']:.4f} V, "
              f"mean {result['vout_mean']:.4f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("compare", help="model against the transistors at 1 mA")
    bench.add_argument("--iload", type=float, default=1e-3)
    mc = commands.add_parser("mc", help="model Monte Carlo over the block runs' spreads")
    mc.add_argument("--draws", type=int, default=1000)
    mc.add_argument("--seed", type=int, default=1)
    mc.add_argument("--offset-samples", type=int, default=8)
    mc.add_argument("--stage-samples", type=int, default=3)
    long_runs = commands.add_parser("records", help="long model records from a bench's parameters")
    long_runs.add_argument("--params", required=True, help="params.json of a model bench run")
    long_runs.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        {"compare": compare, "mc": monte_carlo, "records": records}[args.command](args)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
