#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# iqsplit.py   No-load current split by block
# ---------------------------------------------------------------------------
"""Static current and charge per skip edge of each block at no load.

Reads the table of the iq_split bench (ngspice wrdata, single time scale,
vector names in the first line): time, VIN, VOUT, P1 and the running charge
through each meter. Each edge's window opens 1 ns before the middle of its
clock ramp and lasts a half period. An edge fires when P1 swings by half of
VIN in its window. Skip edges are used from the fourth after a fire on, so
that the fire's own settling stays out.

For every meter the static current is the median, over those skip edges, of
the mean current in the quiet end of the window (16 to 23.5 ns after the
edge), and the charge per skip edge is the window's charge less the static
current times the window. The fire's extra charge is that of the fire edge's
window and the next, less two skip edges. Fires carry the VOUT domain's
draw, their own extra VOUT charge included, at a rate set by the charge
that the power stage delivers in each, and every fire draws its extra VIN
charge, which is booked to the VOUT blocks in proportion.

The output capacitor's meter also carries its displacement current. Its
capacitance is taken from the fire (charge over the step of VOUT across the
fire's two windows), and its leakage is what remains of its charge over the
settled skip edges once that capacitance times the fall of VOUT is taken
out. The strobe meters count the rising edge's charge only, which the bench
integrates.
"""

import argparse
import bisect
import statistics
import sys

from convmeas import MeasureError, read_plan
from convmeas import read_table as read_columns

# Meter, domain, what it books
METERS = (
    ("pg_vin",    "VIN",  "phase generator"),
    ("pw_vin",    "VIN",  "power stage and final drivers"),
    ("ls_vin",    "VIN",  "level shifter, supervisor and up-shifter latch"),
    ("ls_pulse",  "VOUT", "level shifter, clock down-shift, pulse path and up-shifter"),
    ("cmp_clkp",  "VOUT", "strobe line into the comparator"),
    ("ctrl_clkp", "VOUT", "strobe line into the controller"),
    ("cmp",       "VOUT", "comparator"),
    ("ctrl",      "VOUT", "controller registers"),
    ("divider",   "VOUT", "divider"),
    ("cout",      "VOUT", "output capacitor leakage"),
)

COLUMNS = ("time", "vin", "vout", "p1", "total", "pg_vin", "pw_vin", "ls_vin", "pw_vout",
           "ls_vout", "cout", "divider", "cmp", "ctrl", "cmp_clkp", "ctrl_clkp")

WINDOW_LEAD = 1e-9
QUIET = (16e-9, 23.5e-9)
SETTLE_EDGES = 4


class SplitError(Exception):
    pass


def read_table(path):
    table = read_columns(path, COLUMNS)
    # The pulse path's own share is the level shifter's VOUT draw less the
    # strobe charge that it passes on to the comparator and the controller.
    table["ls_pulse"] = [total - a - b for total, a, b in
                         zip(table["ls_vout"], table["cmp_clkp"], table["ctrl_clkp"])]
    return table


def value_at(table, name, when):
    time = table["time"]
    k = bisect.bisect_left(time, when)
    if k <= 0 or k >= len(time):
        raise SplitError(f"{when * 1e9:.2f} ns is outside the run")
    share = (when - time[k - 1]) / (time[k] - time[k - 1])
    return table[name][k - 1] + share * (table[name][k] - table[name][k - 1])


def charge(table, name, start, stop):
    return value_at(table, name, stop) - value_at(table, name, start)


def classify(table, half, first):
    """Window start of every whole edge, and whether it fired."""
    time, vin, phase = table["time"], table["vin"], table["p1"]
    edges = []
    start = first - WINDOW_LEAD
    while start + half <= time[-1]:
        lo = bisect.bisect_left(time, start)
        hi = bisect.bisect_left(time, start + half)
        swing = phase[lo:hi]
        if not swing:
            raise SplitError(f"no samples in the edge at {start * 1e9:.1f} ns")
        fired = max(swing) - min(swing) > 0.5 * vin[lo]
        edges.append((start, fired))
        start += half
    return edges


def split(table, half, first):
    edges = classify(table, half, first)
    fires = [k for k, (_, fired) in enumerate(edges) if fired]
    if not fires:
        raise SplitError("no fire in the run")
    used = []
    last_fire = None
    for k, (_, fired) in enumerate(edges):
        if fired:
            last_fire = k
        elif last_fire is not None and k - last_fire >= SETTLE_EDGES:
            used.append(k)
    if len(used) < 8:
        raise SplitError(f"{len(used)} settled skip edges, 8 or more needed")
    fire = fires[0]
    if fire + 1 >= len(edges) or edges[fire + 1][1]:
        raise SplitError("the first fire is not followed by a skip edge")

    result = {}
    fire_start = edges[fire][0]
    capacitance = charge(table, "cout", fire_start, fire_start + 2 * half) / \
        charge(table, "vout", fire_start, fire_start + 2 * half)
    span_start, span_stop = edges[used[0]][0], edges[used[-1]][0] + half
    leakage = (charge(table, "cout", span_start, span_stop) - capacitance *
               charge(table, "vout", span_start, span_stop)) / (span_stop - span_start)

    names = [meter for meter, _, _ in METERS] + ["pw_vout", "total"]
    for name in names:
        if name == "cout":
            result[name] = {"static": leakage, "skip": 0.0, "fire": 0.0}
            continue
        quiet = [edges[k][0] + WINDOW_LEAD for k in used]
        static = statistics.median(
            charge(table, name, start + QUIET[0], start + QUIET[1]) / (QUIET[1] - QUIET[0])
            for start in quiet)
        skip = statistics.fmean(charge(table, name, edges[k][0], edges[k][0] + half)
                                - static * half for k in used)
        extra = charge(table, name, fire_start, fire_start + 2 * half) - \
            2 * (static * half + skip)
        result[name] = {"static": static, "skip": skip, "fire": extra}

    delivered = result["pw_vout"]["fire"]
    drawn_in = sum(result[name]["fire"] for name, domain, _ in METERS if domain == "VIN")
    drawn_out = sum(result[name]["fire"] for name, domain, _ in METERS if domain == "VOUT")
    for name in names:
        result[name]["mean"] = result[name]["static"] + result[name]["skip"] / half
    load = sum(result[name]["mean"] for name, domain, _ in METERS if domain == "VOUT")
    if delivered <= drawn_out:
        raise SplitError("the fire delivers less than the VOUT domain draws in it")
    rate = load / (delivered - drawn_out)
    ratio = drawn_in / delivered
    for name, domain, _ in METERS:
        entry = result[name]
        if domain == "VOUT":
            entry["vin_equivalent"] = (entry["mean"] + rate * entry["fire"]) * ratio
        else:
            entry["vin_equivalent"] = entry["mean"]
    result["fire_interval"] = 1 / rate
    result["iin_noload"] = sum(result[name]["vin_equivalent"] for name, _, _ in METERS)
    return result, ratio, len(used), capacitance


def render(result, ratio, used, half):
    rate = 1 / half / 1e6
    lines = [
        f"No-load split, {used} settled skip edges at {rate:.0f} M edges a second. "
        f"A fire every {result['fire_interval'] * 1e6:.2f} us carries the VOUT domain's draw, "
        f"which reaches VIN at {ratio:.3f} A/A.",
        "",
        "| Block | Domain | Static (uA) | Per skip edge (fC) | Mean (uA) | Per fire (pC) "
        "| At VIN (uA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, domain, label in METERS:
        entry = result[name]
        lines.append(f"| {label} | {domain} | {entry['static'] * 1e6:.3f} | "
                     f"{entry['skip'] * 1e15:.1f} | {entry['mean'] * 1e6:.3f} | "
                     f"{entry['fire'] * 1e12:.2f} | {entry['vin_equivalent'] * 1e6:.3f} |")
    lines.append(f"| sum | | | | | | {result['iin_noload'] * 1e6:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--plan", required=True, help="plan file of the bench")
    parser.add_argument("--report", help="markdown table to write")
    args = parser.parse_args(argv)
    try:
        plan = read_plan(args.plan, required=("half_period", "first_edge"))
        table = read_table(args.table)
        result, ratio, used, capacitance = split(table, plan["half_period"], plan["first_edge"])
    except (SplitError, MeasureError) as error:
        print(f"iqsplit: {error}", file=sys.stderr)
        return 1
    report = args.report or args.table.rsplit(".", 1)[0] + ".md"
    with open(report, "w") as handle:
        handle.write(render(result, ratio, used, plan["half_period"]))
    for name, _, _ in METERS:
        entry = result[name]
        print(f"{name}_static_ua = {entry['static'] * 1e6:.4g}")
        print(f"{name}_skip_fc = {entry['skip'] * 1e15:.4g}")
        print(f"{name}_fire_pc = {entry['fire'] * 1e12:.4g}")
        print(f"{name}_vin_ua = {entry['vin_equivalent'] * 1e6:.4g}")
    print(f"vout_to_vin = {ratio:.4g}")
    print(f"cout_nf = {capacitance * 1e9:.4g}")
    print(f"fire_interval_us = {result['fire_interval'] * 1e6:.4g}")
    print(f"skip_edges = {used}")
    print(f"iin_skip_ua = {result['total']['mean'] * 1e6:.4g}")
    print(f"iin_noload_ua = {result['iin_noload'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
