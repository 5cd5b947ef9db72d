#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# area.py   Converter area by block, drawn or estimated
# ---------------------------------------------------------------------------
"""Area of the converter by block, against the plan's 1 mm2.

A drawn block takes the area that signoff measured on its layout (report.json
of its configuration). Every other block is estimated from its netlist: each
transistor counts its gate and its source and drain areas, each rhigh its
body (w times l), each cap_cmim its plate, each standard cell its Liberty
area. MIM sits in the top metals over the devices, so a block's estimate is
the larger of its MIM area and its device area. Wiring and spacing are not
counted.
"""

import argparse
import json
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class AreaError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise AreaError(f"not a number: {text}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError as error:
        raise AreaError(f"not a number: {text}") from error


def liberty_areas(path):
    areas, cell = {}, None
    try:
        with open(path) as handle:
            for line in handle:
                found = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
                if found:
                    cell = found.group(1)
                    continue
                found = re.match(r"\s*area\s*:\s*([0-9.eE+-]+)\s*;", line)
                if found and cell and cell not in areas:
                    areas[cell] = float(found.group(1))
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error.strerror}") from error
    return areas


def netlist_area(path, cells):
    """Device and MIM area in um2 of every subcircuit in a SPICE file."""
    try:
        lines = open(path).read().replace("\n+", " ").splitlines()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error.strerror}") from error
    blocks, name = {}, None
    for number_line, line in enumerate(lines, start=1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            blocks[name] = {"devices": 0.0, "mim": 0.0}
            continue
        if head == ".ends":
            name = None
            continue
        if name is None or head[0] != "x":
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = next((word for word in words[1:] if "=" not in word and
                      (word.startswith("sg13") or word in ("rhigh", "cap_cmim"))), None)
        if model is None:
            continue
        try:
            count = number(params.get("m", "1"))
            if model == "cap_cmim":
                blocks[name]["mim"] += number(params["w"]) * number(params["l"]) * 1e12 * count
            elif model == "rhigh":
                blocks[name]["devices"] += number(params["w"]) * number(params["l"]) * 1e12
            elif model.startswith("sg13_"):
                gate = number(params["w"]) * number(params["l"])
                junctions = number(params["as"]) + number(params["ad"])
                blocks[name]["devices"] += (gate + junctions) * 1e12 * count
            elif model in cells:
                blocks[name]["devices"] += cells[model]
            else:
                raise AreaError(f"{path}:{number_line}: no area for {model}")
        except KeyError as error:
            raise AreaError(f"{path}:{number_line}: {model} has no {error.args[0]}") from error
    if not blocks:
        raise AreaError(f"{path}: no subcircuit")
    return {block: max(parts["devices"], parts["mim"]) for block, parts in blocks.items()}


def drawn_area(report, cell):
    try:
        with open(report) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise AreaError(f"cannot read {report}: {error}") from error
    figures = data.get("figures", {})
    key = f"{cell}.area_um2"
    if key not in figures:
        raise AreaError(f"{report}: no figure {key}")
    value = figures[key]
    if not isinstance(value, (int, float)) or value <= 0:
        raise AreaError(f"{report}: {key} is {value!r}")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--liberty", required=True, help="standard-cell Liberty file")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL=REPORT",
                        help="a drawn block and signoff's report.json for it")
    parser.add_argument("--budget", type=float, default=1.0, help="area budget, mm2")
    parser.add_argument("netlists", nargs="+", help="block netlists, one subcircuit each")
    args = parser.parse_args(argv)
    try:
        cells = liberty_areas(args.liberty)
        rows = []
        drawn = dict(item.split("=", 1) for item in args.drawn)
        for cell, report in drawn.items():
            rows.append((cell, drawn_area(report, cell), "drawn"))
        for path in args.netlists:
            for block, area in netlist_area(path, cells).items():
                if block not in drawn:
                    rows.append((block, area, "estimated"))
    except (AreaError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    total = sum(area for _, area, _ in rows)
    print(f"{'block':10s} {'um2':>10s}  source")
    for block, area, source in rows:
        print(f"{block:10s} {area:10.0f}  {source}")
    print(f"{'total':10s} {total:10.0f}  {total * 1e-6:.3f} mm2 against {args.budget:g} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
