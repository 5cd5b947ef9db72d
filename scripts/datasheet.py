#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py   Datasheet tables and plots from runs
# ---------------------------------------------------------------------------
"""Datasheet tables and plots from a sign-off run and the model runs."""

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = os.path.join(ROOT, "signoff", "cuyama.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
GENERATOR = "scripts/datasheet.py"
TABLES = "datasheet_tables.rst"

FIGURE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_COLUMNS = ["vin", "iload", "vout_mean", "vout_min", "vout_max", "ripple_mv", "iin_ua",
                 "eff_pct", "fires"]
TRACE_COLUMNS = ["t_us", "vout", "iload", "vin", "fire"]
CONV_FIGURES = ("vout_mean", "ripple_mv", "eff_pct", "iin_ua", "fires_per_burst", "landed_pct")
COMPARE_FIGURES = ("model_vout", "transistor_vout", "err_mv", "model_ripple_mv",
                   "transistor_ripple_mv", "model_eff_pct", "transistor_eff_pct")
SWEEP_INPUTS = (3.0, 3.3, 3.6)

# Model parameters: figure, name, unit, scale, format
MODEL_PARAMETERS = [
    ("param_cfly", "CFLY", "pF", 1e12, "{:.1f}"),
    ("param_rout", "ROUT", "ohm", 1.0, "{:.1f}"),
    ("param_landed", "LANDED", "%", 100.0, "{:.1f}"),
    ("param_offset", "OFFSET", "mV", 1e3, "{:+.3f}"),
    ("param_cout", "COUT", "nF", 1e9, "{:.2f}"),
    ("param_qdrive", "QDRIVE", "pC", 1e12, "{:.2f}"),
    ("param_iq_vin", "IQ_VIN", "uA", 1e6, "{:.2f}"),
    ("param_iq_vout", "IQ_VOUT", "uA", 1e6, "{:.2f}"),
]

# Electrical characteristics: parameter, conditions, and either the sign-off
# rows behind it or converter points (load, input or None for both inputs,
# and the stretch row that limits them)
CHARACTERISTICS = [
    ("Mean output voltage", "3.3 V, 1 mA", ["typ_vout"]),
    ("Mean output voltage", "3.0 to 3.6 V, 0.1 to 1 mA", ["vout_mean"]),
    ("Output ripple, peak to peak", "3.0 to 3.6 V, 0.1 to 1 mA", ["ripple"]),
    ("Efficiency", "3.6 V, 1 mA", ["eff_3v6"]),
    ("Efficiency", "3.0 V, 1 mA", ("points", 1e-3, 3.0, "eff_3v0_typ")),
    ("Efficiency", "3.0 to 3.6 V, 0.1 mA", ("points", 1e-4, None, None)),
    ("Input current, no load", "3.3 V", ["iq_noload"]),
    ("Input current, no load", "each corner's input voltage", ("iq_corners", "iq_noload")),
    ("Output during load steps", "0.1 to 1 mA steps", ["step_vout"]),
    ("Start-up time, 0 to 1.14 V", "1.2 kohm load, 3.0 to 3.6 V",
     ["startup_time", "startup_time_vin_tt", "startup_time_vin_ss", "startup_time_vin_ff"]),
    ("Highest output during start-up", "1.2 kohm load, 3.0 to 3.6 V",
     ["startup_peak", "startup_peak_vin_tt", "startup_peak_vin_ss", "startup_peak_vin_ff"]),
    ("Lowest output, firing forced", "3.0 V, 2 mA", ["force_2ma"]),
    ("Highest output, firing forced", "3.6 V, no load", ["force_noload_guard"]),
    ("Comparator offset at the output", "mean +/- 3 sigma of 40 samples", ["cmp_offset"]),
]

NETLIST_TEXT = {"extracted": "drawn blocks extracted, other blocks schematic",
                "schematic": "schematic"}


class DatasheetError(Exception):
    pass


# ---- Files ----

def read_text(path, what, may_be_empty=False):
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DatasheetError(f"{what} {path} is missing") from None
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error.strerror}") from error
    if not text.strip() and not may_be_empty:
        raise DatasheetError(f"{what} {path} is empty")
    return text


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_csv(path, columns, what):
    reader = csv.reader(read_text(path, what).splitlines())
    header = next(reader)
    if header != columns:
        raise DatasheetError(f"{path}: header {','.join(header)}, expected {','.join(columns)}")
    rows = []
    for line, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{line}: {len(fields)} fields, expected {len(columns)}")
        rows.append(dict(zip(columns, fields)) | {"line": line})
    if not rows:
        raise DatasheetError(f"{path} holds a header and no rows")
    return rows


def figures(path, what="log"):
    found = {}
    for line in read_text(path, what).splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(number(match.group(2), path))
    return found


def figure(found, name, path):
    if name not in found:
        raise DatasheetError(f"{path}: no figure {name}")
    return found[name][-1]


# ---- Configuration: corners and rows ----

def read_config(path=CONFIG):
    def load(name):
        try:
            with open(name, "rb") as handle:
                return tomllib.load(handle)
        except FileNotFoundError:
            raise DatasheetError(f"configuration {name} is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"configuration {name}: {error}") from error

    top = load(path)
    parts = [top]
    if "include" in top:
        parts.insert(0, load(os.path.join(ROOT, top["include"])))
    corners, rows = {}, {}
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for row in part.get("spec", []):
            rows[row["name"]] = row
    if not corners or not rows:
        raise DatasheetError(f"configuration {path} names no corners or no rows")
    return corners, rows


# ---- Sign-off run ----

def parse_point(name, corners):
    """Corner and settings of a run folder such as ss_cold_iload_1m_vdd_3.0."""
    corner = max((known for known in corners if name == known or name.startswith(known + "_")),
                 key=len, default=None)
    if corner is None:
        raise DatasheetError(f"run folder {name} starts with no known corner")
    rest = name[len(corner):]
    settings = dict(re.findall(r"_([a-z]+(?:_[a-z]+)*)_([0-9][^_]*)", rest))
    if "".join(f"_{key}_{value}" for key, value in settings.items()) != rest:
        raise DatasheetError(f"run folder {name}: cannot read {rest!r}")
    return corner, settings


def load_value(text):
    match = re.fullmatch(r"([0-9.]+)([munp]?)", text)
    if not match:
        raise DatasheetError(f"load {text!r} is not a current")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]
    return float(match.group(1)) * scale


def bench_folders(run, bench):
    path = os.path.join(run, "spec", bench)
    if not os.path.isdir(path):
        raise DatasheetError(f"sign-off run has no bench folder {path}")
    names = sorted(name for name in os.listdir(path) if os.path.isdir(os.path.join(path, name)))
    if not names:
        raise DatasheetError(f"bench folder {path} holds no runs")
    return [(name, os.path.join(path, name)) for name in names]


def netlist_of(run, bench):
    """'extracted' where the bench ran the power stage's extraction, else 'schematic'."""
    kinds = set()
    for _, folder in bench_folders(run, bench):
        text = read_text(os.path.join(folder, "cells.spice"), "cell list")
        kinds.add("extracted" if "power, extracted" in text else "schematic")
    if len(kinds) != 1:
        raise DatasheetError(f"bench {bench} ran both the schematic and the extraction")
    return kinds.pop()


def read_report(run):
    path = os.path.join(run, "report.json")
    try:
        report = json.loads(read_text(path, "sign-off report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    items = None
    if isinstance(report, dict):
        items = report.get("checks", {}).get("spec", {}).get("items")
    if not isinstance(items, list) or not items:
        raise DatasheetError(f"{path} holds no items of the spec check")
    if any(not isinstance(item, dict) or "name" not in item for item in items):
        raise DatasheetError(f"{path}: an item of the spec check has no name")
    return {item["name"]: item for item in items}


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    values = {}
    for row in read_csv(path, VALUE_COLUMNS, "value table"):
        value = number(row["value"], f"{path}:{row['line']}")
        values.setdefault(row["row"], []).append(
            {"where": row["where"], "value": value, "unit": row["unit"]})
    return values


def read_status(run, rows):
    """Each row's line of the sign-off table, by row name."""
    path = os.path.join(run, "spec", "table.md")
    text = read_text(path, "sign-off table")
    lines = [line for line in text.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")] if lines else []
    if header != TABLE_COLUMNS or len(lines) < 3:
        raise DatasheetError(f"{path} is not the sign-off table")
    by_about = {row.get("about"): name for name, row in rows.items()}
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: row {cells[0]!r} has {len(cells)} cells, "
                                 f"expected {len(TABLE_COLUMNS)}")
        if cells[0] not in by_about:
            raise DatasheetError(f"{path}: row {cells[0]!r} is not in the configuration")
        status[by_about[cells[0]]] = dict(zip(TABLE_COLUMNS, cells))
    return status


def conv_points(run, corners):
    points = []
    for name, folder in bench_folders(run, "conv"):
        corner, settings = parse_point(name, corners)
        log = os.path.join(folder, "post.log")
        found = figures(log, "convmeas output")
        point = {key: figure(found, key, log) for key in CONV_FIGURES}
        point["corner"] = corner
        point["iload"] = load_value(settings.get("iload", "1m"))
        point["vin"] = number(settings.get("vdd", corners[corner]["vdd"]), name)
        points.append(point)
    return points


def offsets(run, corners, samples, required):
    found = {}
    for name, folder in bench_folders(run, "cmpofs"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", name)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"offset run folder {name} is not CORNER_sample_N")
        log = os.path.join(folder, "run.log")
        found.setdefault(match.group(1), []).append(figure(figures(log), "offset_mv", log))
    for corner in required:
        if len(found.get(corner, [])) != samples:
            raise DatasheetError(f"offset runs at {corner}: {len(found.get(corner, []))} samples, "
                                 f"expected {samples}")
    return {corner: found[corner] for corner in corners if corner in found}


def read_run(run, corners, rows):
    items = read_report(run)
    values = read_values(run)
    status = read_status(run, rows)
    points = conv_points(run, corners)
    offset_row = rows["cmp_offset"]
    samples = offsets(run, corners, offset_row.get("samples", 40),
                      offset_row.get("corners", list(corners)))
    netlists = {bench: netlist_of(run, bench) for bench in ("conv", "cmpofs")}
    for _, _, source in CHARACTERISTICS:
        for name in source if isinstance(source, list) else []:
            bench = rows[name]["figure"].split(".")[0]
            if name in values and bench not in netlists:
                netlists[bench] = netlist_of(run, bench)
    return {"items": items, "values": values, "status": status, "points": points,
            "offsets": samples, "netlists": netlists}


def read_iq_corners(run, corners):
    """No-load input current of the run of the iq bench at every corner."""
    values = read_values(run).get("iq_noload", [])
    found = {corner_of(entry["where"]) for entry in values}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"{run}: no no-load current at {', '.join(missing)}")
    return {"values": values, "netlist": netlist_of(run, "iq")}


def read_pending(path=PENDING):
    items = []
    for line in read_text(path, "pending list", may_be_empty=True).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: item {name} gives no reason")
        items.append((name, reason.strip()))
    return items


# ---- Model runs ----

def read_sweep(path):
    sweep = {}
    for row in read_csv(path, SWEEP_COLUMNS, "model load sweep"):
        where = f"{path}:{row['line']}"
        record = {name: number(row[name], where) for name in SWEEP_COLUMNS}
        sweep.setdefault(record["vin"], []).append(record)
    for vin in SWEEP_INPUTS:
        if len(sweep.get(vin, [])) < 2:
            raise DatasheetError(f"{path}: fewer than two loads at {vin} V")
    for records in sweep.values():
        records.sort(key=lambda record: record["iload"])
    return sweep


def read_trace(path):
    trace = {name: [] for name in TRACE_COLUMNS}
    for row in read_csv(path, TRACE_COLUMNS, "model trace"):
        where = f"{path}:{row['line']}"
        for name in TRACE_COLUMNS:
            trace[name].append(number(row[name], where))
    time = trace["t_us"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise DatasheetError(f"{path}: time does not increase")
    return trace


def read_records(folder, log):
    records = {"sweep": read_sweep(os.path.join(folder, "load_sweep.csv")),
               "load_steps": read_trace(os.path.join(folder, "load_steps.csv")),
               "line_steps": read_trace(os.path.join(folder, "line_steps.csv")),
               "extremes": read_records_log(log)}
    records["conditions"] = step_conditions(records)
    return records


def read_records_log(path):
    """Extremes of the step records as make model prints them."""
    found = {}
    pattern = re.compile(
        r"^(load_steps|line_steps): vout_min (\S+) V, vout_max (\S+) V, mean (\S+) V$")
    for line in read_text(path, "model records printout").splitlines():
        match = pattern.match(line.strip())
        if match:
            found[match.group(1)] = [number(text, f"{path}: {match.group(1)}")
                                     for text in match.group(2, 3, 4)]
    for name in ("load_steps", "line_steps"):
        if name not in found:
            raise DatasheetError(f"{path}: no line for {name}")
    return found


def levels(trace, column):
    return sorted(set(trace[column]))


def step_interval(trace, column):
    values, time = trace[column], trace["t_us"]
    changes = [time[index] for index in range(1, len(values)) if values[index] != values[index - 1]]
    if len(changes) < 2:
        raise DatasheetError(f"the {column} trace steps fewer than twice")
    return changes[1] - changes[0]


def step_conditions(records):
    """Conditions of the load and line records, read from their traces."""
    load, line = records["load_steps"], records["line_steps"]
    low, high = levels(load, "iload")[0], levels(load, "iload")[-1]
    return {
        "load_steps": (f"{low * 1e3:g} to {high * 1e3:g} mA every "
                       f"{step_interval(load, 'iload'):.0f} us, "
                       f"{levels(load, 'vin')[-1]:.1f} V, {load['t_us'][-1]:.0f} us"),
        "line_steps": (f"{levels(line, 'vin')[0]:.1f} to {levels(line, 'vin')[-1]:.1f} V every "
                       f"{step_interval(line, 'vin'):.0f} us, "
                       f"{levels(line, 'iload')[-1] * 1e3:g} mA, {line['t_us'][-1]:.0f} us")}


def read_compare(path, corners):
    """Model bench lines: 'model CORNER: name=value, ...'."""
    compare = {}
    needed = COMPARE_FIGURES + tuple(entry[0] for entry in MODEL_PARAMETERS)
    for line in read_text(path, "model comparison").splitlines():
        match = re.match(r"^model\s+(\S+):\s+(.*)$", line)
        if not match:
            continue
        corner = match.group(1)
        if corner not in corners:
            raise DatasheetError(f"{path}: model line at unknown corner {corner}")
        pairs = {}
        for item in match.group(2).split(","):
            name, _, value = item.strip().partition("=")
            pairs[name] = number(value, f"{path}: {corner} {name}")
        missing = [name for name in needed if name not in pairs]
        if missing:
            raise DatasheetError(f"{path}: model {corner} has no {', '.join(missing)}")
        compare[corner] = pairs
    if not compare:
        raise DatasheetError(f"{path} holds no model line")
    return {corner: compare[corner] for corner in corners if corner in compare}


# ---- Table text ----

UNIT_FORMAT = {"V": "{:.4f}", "mV": "{:+.2f}", "%": "{:.1f}", "us": "{:.2f}", "uA": "{:.2f}"}

def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def place(where, corners, with_input=True):
    """'ss_cold iload=1m vdd=3.0' as 'ss_cold, 1 mA, 3.0 V'."""
    words = where.split(",")[0].split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"value at {where!r} names no known corner")
    corner = words[0]
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    parts = [corner]
    if "iload" in settings:
        load = load_value(settings["iload"])
        parts.append("no load" if load == 0 else f"{load * 1e3:g} mA")
    if with_input:
        parts.append(f"{number(settings.get('vdd', corners[corner]['vdd']), where):.1f} V")
    return ", ".join(parts)


def corner_of(where):
    return where.split()[0].rstrip(",")


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"{row['min']:g} min"
    if "max" in row:
        return f"{row['max']:g} max"
    return ""


def characteristic(parameter, conditions, entries, unit, limit, netlist, corners, signed,
                   with_input):
    def fmt(value):
        text = UNIT_FORMAT.get(unit, "{:.4g}").format(value)
        return text if signed else text.lstrip("+")

    names = {corner_of(entry["where"]) for entry in entries}
    covered = "all five corners" if names == set(corners) else ", ".join(
        name for name in corners if name in names)
    typical = sorted(entry["value"] for entry in entries if corner_of(entry["where"]) == "tt")
    if not typical:
        typ = ""
    elif typical[0] == typical[-1]:
        typ = fmt(typical[0])
    else:
        typ = f"{fmt(typical[0])} to {fmt(typical[-1])}"
    if len(entries) == 1:
        low = high = ""
    else:
        lowest = min(entries, key=lambda entry: entry["value"])
        highest = max(entries, key=lambda entry: entry["value"])
        low = f"{fmt(lowest['value'])} ({place(lowest['where'], corners, with_input)})"
        high = f"{fmt(highest['value'])} ({place(highest['where'], corners, with_input)})"
    return [parameter, f"{conditions}, {covered}", low, typ, high, unit, limit, netlist]


def measured(run, name):
    """False where the run did not measure the row; an error where it should have."""
    if name in run["values"]:
        return True
    text = run["status"].get(name, {}).get("Status", "")
    if text.startswith("not measured"):
        return False
    raise DatasheetError(f"the value table holds no row {name} (status {text or 'absent'})")


def characteristics(run, corners, rows):
    values, netlists = run["values"], run["netlists"]
    table = []
    for parameter, conditions, source in CHARACTERISTICS:
        if isinstance(source, tuple) and source[0] == "iq_corners":
            # The no-load current at every corner comes from a run of its own
            # outside the sign-off, which checks it at tt alone.
            if "iq_corners" not in run:
                continue
            row = rows[source[1]]
            iq = run["iq_corners"]
            table.append(characteristic(parameter, conditions, iq["values"], row.get("unit", ""),
                                        f"{limit_text(row)} at tt", iq["netlist"], corners,
                                        False, True))
            continue
        if isinstance(source, tuple):
            _, load, vin, stretch = source
            entries = [{"where": f"{p['corner']} iload={p['iload'] * 1e3:g}m vdd={p['vin']}",
                        "value": p["eff_pct"]} for p in run["points"]
                       if p["iload"] == load and vin in (None, p["vin"])]
            if not entries:
                raise DatasheetError(f"no converter run at {load * 1e3:g} mA for '{parameter}'")
            limit = f"{limit_text(rows[stretch])} at tt, stretch" if stretch else ""
            table.append(characteristic(parameter, conditions, entries, "%", limit,
                                        netlists["conv"], corners, False, True))
            continue
        names = [name for name in source if measured(run, name)]
        if not names:
            continue
        row = rows[names[0]]
        bench = row["figure"].split(".")[0]
        entries = [entry for name in names for entry in values[name]]
        table.append(characteristic(parameter, conditions, entries, row.get("unit", ""),
                                    limit_text(row), netlists[bench], corners,
                                    signed=(bench == "cmpofs"), with_input=(bench != "cmpofs")))
    return table


def spread(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def short_status(text):
    """'met on the schematic (stretch)' as 'met (stretch)'."""
    return re.sub(r" on the [a-z]+", "", text)


def blocks(run, corners, rows, compare, records, pending, labels):
    """Each generated table by its marker name."""
    order = list(corners)
    run_label, model_label = labels["run"], labels["model"]
    compare, compare_netlist = compare["lines"], compare["netlist"]
    out = {}

    out["characteristics"] = list_table(
        f"Electrical characteristics, {run_label}",
        ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Netlist"],
        characteristics(run, corners, rows), [18, 22, 16, 12, 16, 6, 8, 10])

    points = sorted(run["points"], key=lambda p: (order.index(p["corner"]), p["vin"], p["iload"]))
    out["converter-runs"] = list_table(
        f"Converter runs, {run_label}",
        ["Corner", "VIN (V)", "Load (mA)", "Mean (V)", "Ripple (mV)", "Efficiency (%)",
         "Input (uA)", "Fires a burst", "Landed (%)"],
        [[p["corner"], f"{p['vin']:.1f}", f"{p['iload'] * 1e3:g}", f"{p['vout_mean']:.4f}",
          f"{p['ripple_mv']:.1f}", f"{p['eff_pct']:.1f}", f"{p['iin_ua']:.1f}",
          f"{p['fires_per_burst']:g}", f"{p['landed_pct']:.1f}"] for p in points],
        [12, 8, 8, 10, 10, 10, 10, 10, 10])

    start_rows = []
    for time_row, peak_row in (("startup_time", "startup_peak"),
                               ("startup_time_vin_tt", "startup_peak_vin_tt"),
                               ("startup_time_vin_ss", "startup_peak_vin_ss"),
                               ("startup_time_vin_ff", "startup_peak_vin_ff")):
        if not (measured(run, time_row) and measured(run, peak_row)):
            continue
        peaks = {entry["where"]: entry["value"] for entry in run["values"][peak_row]}
        for entry in run["values"][time_row]:
            if entry["where"] not in peaks:
                raise DatasheetError(f"{peak_row} has no value at {entry['where']}")
            corner, _, vin = place(entry["where"], corners).partition(", ")
            start_rows.append([corner, vin.removesuffix(" V"), f"{entry['value']:.2f}",
                               f"{peaks[entry['where']]:.4f}"])
    start_rows.sort(key=lambda cells: (order.index(cells[0]), cells[1]))
    out["startup"] = list_table(
        f"Start-up into 1.2 kohm, {run_label}",
        ["Corner", "VIN (V)", "Time to 1.14 V (us)", "Highest output (V)"],
        start_rows, [16, 12, 20, 20])

    step_rows = {}
    if measured(run, "step_vout"):
        for entry in run["values"]["step_vout"]:
            step_rows.setdefault(entry["where"], []).append(entry["value"])
    out["load-steps"] = list_table(
        f"Load steps between 0.1 and 1 mA, {run_label}",
        ["Corner", "VIN (V)", "Lowest (V)", "Highest (V)"],
        [[where, place(where, corners).split(", ")[1].removesuffix(" V"),
          f"{min(found):.4f}", f"{max(found):.4f}"]
         for where, found in sorted(step_rows.items(),
                                    key=lambda item: order.index(corner_of(item[0])))],
        [16, 12, 20, 20])

    statistic_rows = []
    for corner, samples in run["offsets"].items():
        mean, sigma, low, high = spread(samples)
        statistic_rows.append([corner, str(len(samples)), f"{mean:+.2f}", f"{sigma:.2f}",
                               f"{min(samples):+.2f}", f"{max(samples):+.2f}",
                               f"{low:+.2f}", f"{high:+.2f}"])
    out["offset"] = list_table(
        f"Comparator offset at the output in mV, {run_label}",
        ["Corner", "Samples", "Mean", "Sigma", "Lowest", "Highest", "Mean - 3 sigma",
         "Mean + 3 sigma"], statistic_rows, [12, 10, 10, 10, 10, 10, 14, 14])

    out["model-parameters"] = list_table(
        f"Model parameters from the block runs, {model_label}",
        ["Parameter", "Unit"] + list(compare),
        [[name, unit] + [form.format(compare[corner][key] * scale) for corner in compare]
         for key, name, unit, scale, form in MODEL_PARAMETERS],
        [16, 10] + [14] * len(compare))

    out["model-agreement"] = list_table(
        f"Model against transistors at 1 mA ({NETLIST_TEXT[compare_netlist]}), {model_label}",
        ["Corner", "VIN (V)", "Model mean (V)", "Transistor mean (V)", "Difference (mV)",
         "Ripple, model and transistors (mV)", "Efficiency, model and transistors (%)"],
        [[corner, f"{corners[corner]['vdd']:.1f}", f"{pairs['model_vout']:.4f}",
          f"{pairs['transistor_vout']:.4f}", f"{pairs['err_mv']:.3f}",
          f"{pairs['model_ripple_mv']:.1f}, {pairs['transistor_ripple_mv']:.1f}",
          f"{pairs['model_eff_pct']:.1f}, {pairs['transistor_eff_pct']:.1f}"]
         for corner, pairs in compare.items()],
        [10, 8, 14, 14, 12, 20, 22])

    out["model-steps"] = list_table(
        f"Model step records at tt, {labels['records']}",
        ["Record", "Conditions", "Lowest (V)", "Highest (V)", "Mean (V)"],
        [[title, records["conditions"][name]]
         + [f"{value:.4f}" for value in records["extremes"][name]]
         for name, title in (("load_steps", "Load steps"), ("line_steps", "Line steps"))],
        [14, 44, 14, 14, 14])

    open_rows = []
    for name, line in run["status"].items():
        if line["Status"].startswith("met"):
            continue
        item = run["items"].get(name, {})
        reason = item.get("pending") or item.get("text") or ""
        worst = ""
        if line["Worst"]:
            worst = f"{line['Worst']} {line['Unit']} at {line['Where']}".strip()
        open_rows.append([name, line["Limit"], worst, short_status(line["Status"]), reason])
    if open_rows:
        out["open-rows"] = list_table(
            f"Rows of the specification not met, {run_label}",
            ["Row", "Limit", "Worst", "Status", "Reason"], open_rows, [16, 14, 16, 14, 40])
    else:
        out["open-rows"] = f"Every row of the specification is met in the {run_label}."

    if pending:
        out["pending"] = list_table("Pending list (signoff/pending)", ["Item", "Reason"],
                                    [list(item) for item in pending], [16, 84])
    else:
        out["pending"] = "The pending list (signoff/pending) is empty."
    return out


def tables_file(blocks_by_name, sources):
    lines = [".. " + "-" * 75,
             f".. {TABLES}   Generated datasheet tables, do not edit",
             ".. " + "-" * 75,
             f".. Generated by make datasheet ({GENERATOR}) from:"]
    lines += [f"..   {what}: {source}" for what, source in sources]
    for name, text in blocks_by_name.items():
        lines += ["", f".. begin {name} ..", "", text, "", f".. end {name} .."]
    return "\n".join(lines) + "\n"


# ---- Plots ----

CORNER_MARKERS = {"tt": "o", "ss_cold": "v", "ss_hot": "^", "ff_hot": "s", "ff_cold": "D"}
INPUT_COLORS = {3.0: "tab:blue", 3.3: "tab:green", 3.6: "tab:red"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 100})
    return plt


def save(plt, figure_, path, note):
    import io
    import textwrap
    from PIL import Image, PngImagePlugin

    footnote = textwrap.fill(f"{note}. Made by {GENERATOR}.", 130)
    figure_.text(0.01, 0.01, footnote, fontsize=6.5, color="0.3", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=100)
    plt.close(figure_)

    # A palette of 128 colours keeps the dense traces well under 80 kB.
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Description", note)
    image.save(path, optimize=True, pnginfo=info)


def transistor_markers(axis, points, key):
    for point in points:
        axis.plot(point["iload"] * 1e3, point[key], CORNER_MARKERS.get(point["corner"], "x"),
                  color=INPUT_COLORS.get(point["vin"], "k"), markerfacecolor="none",
                  markersize=5, linestyle="none")


def corner_legend(corners):
    from matplotlib.lines import Line2D
    return [Line2D([], [], color="0.3", marker=CORNER_MARKERS[name], linestyle="none",
                   markerfacecolor="none", label=name)
            for name in corners if name in CORNER_MARKERS]


def plot_efficiency(plt, sweep, points, path, note, corners):
    figure_, axis = plt.subplots(figsize=(6.4, 4.0))
    for vin, records in sorted(sweep.items()):
        axis.plot([r["iload"] * 1e3 for r in records], [r["eff_pct"] for r in records],
                  color=INPUT_COLORS.get(vin, "k"), label=f"model, {vin:.1f} V")
    transistor_markers(axis, points, "eff_pct")
    axis.set_xscale("log")
    axis.set_xlabel("Load current (mA)")
    axis.set_ylabel("Efficiency (%)")
    axis.set_title("Efficiency against load")
    axis.add_artist(axis.legend(loc="lower right"))
    axis.legend(handles=corner_legend(corners), loc="upper left",
                title="transistors, colour as VIN", title_fontsize=7)
    figure_.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.17)
    save(plt, figure_, path, note)


def plot_ripple(plt, sweep, points, path, note, corners):
    figure_, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    for vin, records in sorted(sweep.items()):
        loads = [r["iload"] * 1e3 for r in records]
        color = INPUT_COLORS.get(vin, "k")
        upper.plot(loads, [r["ripple_mv"] for r in records], color=color,
                   label=f"model, {vin:.1f} V")
        lower.plot(loads, [r["vout_mean"] for r in records], color=color)
    transistor_markers(upper, points, "ripple_mv")
    transistor_markers(lower, points, "vout_mean")
    upper.set_xscale("log")
    upper.set_ylabel("Ripple (mV pp)")
    lower.set_ylabel("Mean output (V)")
    lower.set_xlabel("Load current (mA)")
    upper.set_title("Output ripple and mean output against load")
    upper.add_artist(upper.legend(loc="upper left"))
    lower.legend(handles=corner_legend(corners), loc="lower left", ncol=5,
                 title="transistors, colour as VIN", title_fontsize=7)
    figure_.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.17, hspace=0.1)
    save(plt, figure_, path, note)


def window(trace, start, stop):
    keep = [index for index, time in enumerate(trace["t_us"]) if start <= time <= stop]
    if len(keep) < 2:
        raise DatasheetError(f"the trace holds no samples between {start} and {stop} us")
    return {name: [trace[name][index] for index in keep] for name in TRACE_COLUMNS}


def plot_steps(plt, trace, path, note, title, spans, other, other_label, other_scale):
    figure_, axes = plt.subplots(len(spans), 1, figsize=(6.4, 4.0))
    for axis, (start, stop) in zip(axes, spans):
        part = window(trace, start, stop)
        axis.plot(part["t_us"], part["vout"], color="tab:blue", linewidth=0.6)
        axis.set_ylabel("VOUT (V)", color="tab:blue")
        twin = axis.twinx()
        twin.plot(part["t_us"], [value * other_scale for value in part[other]], color="tab:orange",
                  linewidth=1.0, drawstyle="steps-post")
        twin.set_ylabel(other_label, color="tab:orange")
        twin.grid(False)
        axis.set_xlim(start, stop)
    axes[0].set_title(title)
    axes[-1].set_xlabel("Time (us)")
    figure_.subplots_adjust(left=0.11, right=0.89, top=0.93, bottom=0.17, hspace=0.35)
    save(plt, figure_, path, note)


def plot_offsets(plt, samples, path, note, limit):
    figure_, axes = plt.subplots(len(samples), 1, figsize=(6.4, 4.0), sharex=True)
    edges = [-limit + index for index in range(int(2 * limit) + 1)]
    for axis, (corner, values) in zip(axes, samples.items()):
        _, sigma, low, high = spread(values)
        axis.hist(values, bins=edges, color="tab:blue", alpha=0.7)
        for bound in (low, high):
            axis.axvline(bound, color="tab:blue", linestyle="dashed", linewidth=0.8)
        for bound in (-limit, limit):
            axis.axvline(bound, color="tab:red", linewidth=1.0)
        axis.text(0.01, 0.8, f"{corner}: sigma {sigma:.2f} mV", transform=axis.transAxes,
                  fontsize=7)
        axis.set_yticks([0, 5, 10])
        axis.grid(True, axis="x")
    count = len(next(iter(samples.values())))
    axes[0].set_title(f"Comparator offset at the output, {count} mismatch samples a corner")
    axes[-1].set_xlabel("Offset referred to VOUT (mV); dashed mean +/- 3 sigma, red the limit")
    axes[len(axes) // 2].set_ylabel("Samples")
    figure_.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.19, hspace=0.15)
    save(plt, figure_, path, note)


def plots(run, records, corners, rows, out, labels):
    plt = pyplot()
    conv = NETLIST_TEXT[run["netlists"]["conv"]]
    model = f"model at tt, {labels['records']}"
    both = f"Lines: {model}. Markers: transistors ({conv}), {labels['run']}"
    made = []

    def target(name):
        path = os.path.join(out, f"datasheet_{name}.png")
        made.append(path)
        return path

    plot_efficiency(plt, records["sweep"], run["points"], target("efficiency"), both, corners)
    plot_ripple(plt, records["sweep"], run["points"], target("ripple"), both, corners)
    conditions = records["conditions"]
    plot_steps(plt, records["load_steps"], target("load_step"), f"Real-number {model}",
               f"Load steps, {conditions['load_steps']}", [(150, 450), (299, 303)],
               "iload", "Load (mA)", 1e3)
    plot_steps(plt, records["line_steps"], target("line_step"), f"Real-number {model}",
               f"Line steps, {conditions['line_steps']}", [(5, 35), (19.5, 21.5)],
               "vin", "VIN (V)", 1.0)
    plot_offsets(plt, run["offsets"], target("offset"),
                 f"Comparator and divider, {NETLIST_TEXT[run['netlists']['cmpofs']]}, "
                 f"{labels['run']}", rows["cmp_offset"].get("max", 15))
    return made


# ---- Command ----

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="sign-off run folder")
    parser.add_argument("--run-label", required=True, help="name of the sign-off run")
    parser.add_argument("--compare", required=True, help="printout of the model bench")
    parser.add_argument("--compare-run", required=True, help="run folder of the model bench")
    parser.add_argument("--model-label", required=True, help="name of the model bench run")
    parser.add_argument("--records", required=True, help="folder of the model records")
    parser.add_argument("--records-log", required=True, help="printout of the records run")
    parser.add_argument("--records-label", required=True, help="name of the records run")
    parser.add_argument("--iq-run", required=True,
                        help="run folder of the iq bench at every corner")
    parser.add_argument("--iq-label", required=True, help="name of that run")
    parser.add_argument("--pending", default=PENDING, help="pending list")
    parser.add_argument("--out", default="doc", help="folder of the tables and plots")
    args = parser.parse_args(argv)
    labels = {"run": args.run_label, "model": args.model_label, "records": args.records_label}
    try:
        corners, rows = read_config()
        run = read_run(args.run, corners, rows)
        run["iq_corners"] = read_iq_corners(args.iq_run, corners)
        records = read_records(args.records, args.records_log)
        compare = {"lines": read_compare(args.compare, corners),
                   "netlist": netlist_of(args.compare_run, "model")}
        pending = read_pending(args.pending)
        text = tables_file(blocks(run, corners, rows, compare, records, pending, labels), [
            ("sign-off run", f"{args.run_label} ({args.run})"),
            ("model comparison", f"{args.model_label} ({args.compare})"),
            ("model records", f"{args.records_label} ({args.records})"),
            ("no-load current at every corner", f"{args.iq_label} ({args.iq_run})"),
            ("pending list", os.path.relpath(args.pending, ROOT))])
        os.makedirs(args.out, exist_ok=True)
        made = plots(run, records, corners, rows, args.out, labels)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    path = os.path.join(args.out, TABLES)
    with open(path, "w") as handle:
        handle.write(text)
    for name in made + [path]:
        print(f"wrote {name} ({os.path.getsize(name)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
