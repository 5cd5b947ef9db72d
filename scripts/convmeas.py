#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# convmeas.py   Converter figures averaged over whole fire intervals
# ---------------------------------------------------------------------------
"""Mean output, ripple, efficiency and input current between two fires.

Reads the table that a converter bench writes with ngspice's wrdata (single
time scale, vector names in the first line): time, VIN at the pin, VOUT, the
phase signal P1, and the running integrals of input charge, input energy,
output energy and VOUT. A fire toggles P1, so every crossing of P1 through
half of VIN is one fire. The window holds a given number of whole fire
intervals, so a partial interval never biases the averages, and its ends sit
just before the first and the last fire where VOUT falls through one level,
so the output capacitor holds the same charge at both. The count and the
clock's half period and first edge come from the plan file that the bench
writes, or from the command line. For each burst
in the window it also gives VOUT at the comparator's sample after the burst
and at the burst's peak, and the share of the burst's lift already landed at
that sample.
"""

import argparse
import bisect
import sys

COLUMNS = ("time", "vin", "vout", "p1", "qin", "ein", "eout", "aout")


class MeasureError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    names = [name.lower() for name in header]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)} in header {header}")
    index = {name: names.index(name) for name in columns}
    table = {name: [] for name in columns}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        for name in columns:
            table[name].append(values[index[name]])
    if len(table["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(table["time"], table["time"][1:])):
        raise MeasureError(f"{path}: time does not increase")
    return table


def fire_times(table):
    times = []
    time, vin, phase = table["time"], table["vin"], table["p1"]
    for k in range(1, len(time)):
        before = phase[k - 1] - 0.5 * vin[k - 1]
        after = phase[k] - 0.5 * vin[k]
        if (before < 0) != (after < 0):
            times.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return times


def value_at(table, name, when):
    time = table["time"]
    k = bisect.bisect_left(time, when)
    if k <= 0:
        return table[name][0]
    if k >= len(time):
        return table[name][-1]
    share = (when - time[k - 1]) / (time[k] - time[k - 1])
    return table[name][k - 1] + share * (table[name][k] - table[name][k - 1])


def burst_runs(times, half_period):
    """Runs of fires at consecutive clock edges, each a list of fire times."""
    runs = []
    for when in times:
        if runs and when - runs[-1][-1] < 1.5 * half_period:
            runs[-1].append(when)
        else:
            runs.append([when])
    return runs


def bursts(times, half_period):
    """Lengths of runs of fires at consecutive clock edges."""
    return [len(run) for run in burst_runs(times, half_period)]


def landing(table, times, half_period, first_edge):
    """Mean VOUT before each burst, at the comparator's sample after its last fire, and at its peak.

    A fire follows the clock edge that decided it, so each fire belongs to the
    last edge before it. The comparator samples at the next edge. The peak
    within four half periods of the last fire's edge, or up to the next burst,
    stands for the settled level.
    """
    def edge_before(when):
        return first_edge + ((when - first_edge) // half_period) * half_period

    runs = burst_runs(times, half_period)
    edges = [(edge_before(run[0]), edge_before(run[-1])) for run in runs]
    end = table["time"][-1]
    before, sampled, settled = [], [], []
    for k, (first, last) in enumerate(edges):
        stop = last + 4 * half_period
        if k + 1 < len(edges):
            stop = min(stop, edges[k + 1][0])
        if last + 2 * half_period > min(stop, end):
            continue
        lo = bisect.bisect_left(table["time"], last)
        hi = bisect.bisect_right(table["time"], stop)
        peak = max(table["vout"][lo:hi] + [value_at(table, "vout", stop)])
        start = value_at(table, "vout", first)
        if peak <= start:
            raise MeasureError(f"burst at {runs[k][0] * 1e6:.4f} us does not lift VOUT")
        before.append(start)
        sampled.append(value_at(table, "vout", last + half_period))
        settled.append(peak)
    if not before:
        raise MeasureError("no whole burst for the landed fraction")
    landed = [(s - b) / (p - b) for b, s, p in zip(before, sampled, settled)]
    return {
        "vout_sampled": sum(sampled) / len(sampled),
        "vout_settled": sum(settled) / len(settled),
        "landed_pct": 100.0 * sum(landed) / len(landed),
    }


def level_window(table, fires, first_fire, last_fire, half_period):
    """Window ends just before two fires, where VOUT falls through one level.

    Fires come on clock edges, so VOUT at a fire lies anywhere in the last
    half period of droop, and a window from fire to fire would change the
    charge on the output capacitor by up to that droop (about 2 points of
    efficiency over ten intervals at 1 mA). Both ends are moved back to where
    VOUT falls through the higher of the two lows before the fires, so the
    stored charge is the same at both ends and the window still holds the
    same whole fires. Each end is looked for within a whole clock period
    before its fire and after the fire before it. Where VOUT does not fall
    through that level there, the output is not regulating and the window
    runs from fire to fire.
    """
    time, vout = table["time"], table["vout"]

    def earliest(fire):
        before = [t for t in fires if t < fire]
        return max([fire - 2 * half_period] + before[-1:])

    def low_before(fire):
        lo = bisect.bisect_left(time, earliest(fire))
        hi = bisect.bisect_right(time, fire)
        return min(vout[lo:hi] + [value_at(table, "vout", fire)])

    def crossing(fire, level):
        limit = earliest(fire)
        k = bisect.bisect_right(time, fire) - 1
        while k > 0 and time[k] >= limit and vout[k] < level:
            k -= 1
        if vout[k] < level or time[k] < limit:
            return None
        if k + 1 >= len(time) or time[k + 1] > fire:
            return time[k]
        share = (vout[k] - level) / (vout[k] - vout[k + 1])
        return time[k] + share * (time[k + 1] - time[k])

    level = max(low_before(first_fire), low_before(last_fire))
    first, last = crossing(first_fire, level), crossing(last_fire, level)
    if first is None or last is None:
        return first_fire, last_fire
    return first, last


PLAN_KEYS = ("intervals", "start", "half_period", "first_edge")


def read_plan(path, required=("intervals", "half_period", "first_edge")):
    """Fire intervals, earliest fire and clock timing that the bench asks for.

    The file holds "intervals N" (a whole count), "half_period T" and
    "first_edge E" (the middle of the clock's first edge), required unless
    the caller needs fewer, and "start S" (optional, 0 when absent), one to
    a line, times in seconds.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read plan {path}: {error.strerror}") from error
    plan = {}
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2 or fields[0] not in PLAN_KEYS or fields[0] in plan:
            raise MeasureError(f"{path}:{number}: expected one of {', '.join(PLAN_KEYS)} "
                               "with a value, once each")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if fields[0] == "intervals" and (value != int(value) or value < 1):
            raise MeasureError(f"{path}:{number}: {fields[1]} is not a whole count")
        if fields[0] == "start" and not 0 <= value < 1e-3:
            raise MeasureError(f"{path}:{number}: start {fields[1]} s is out of range")
        if fields[0] == "half_period" and not 1e-9 <= value <= 1e-6:
            raise MeasureError(f"{path}:{number}: half period {fields[1]} s is out of range")
        if fields[0] == "first_edge" and not 0 <= value < 1e-6:
            raise MeasureError(f"{path}:{number}: first edge {fields[1]} s is out of range")
        plan[fields[0]] = value
    for key, what in (("intervals", "interval count"), ("half_period", "clock half period"),
                      ("first_edge", "first clock edge")):
        if key in required and key not in plan:
            raise MeasureError(f"{path}: no {what}")
    if "intervals" in plan:
        plan["intervals"] = int(plan["intervals"])
    plan.setdefault("start", 0.0)
    return plan


def measure(table, start, intervals, half_period, first_edge=None):
    every_fire = fire_times(table)
    times = [t for t in every_fire if t >= start]
    if len(times) < 2:
        raise MeasureError(f"{len(times)} fire(s) after {start * 1e6:.3f} us, no whole interval")
    if len(times) - 1 < intervals:
        raise MeasureError(f"{len(times) - 1} fire intervals after {start * 1e6:.3f} us, "
                           f"at least {intervals} needed")
    times = times[:intervals + 1]
    first, last = level_window(table, every_fire, times[0], times[-1], half_period)
    span = last - first
    energy_in = value_at(table, "ein", last) - value_at(table, "ein", first)
    energy_out = value_at(table, "eout", last) - value_at(table, "eout", first)
    if energy_in <= 0:
        raise MeasureError(f"input energy {energy_in:.4g} J over the window is not positive")
    lo = bisect.bisect_left(table["time"], first)
    hi = bisect.bisect_right(table["time"], last)
    window = table["vout"][lo:hi] + [value_at(table, "vout", first), value_at(table, "vout", last)]
    figures = {
        "vout_mean": (value_at(table, "aout", last) - value_at(table, "aout", first)) / span,
        "ripple_mv": (max(window) - min(window)) * 1e3,
        "eff_pct": 100.0 * energy_out / energy_in,
        "iin_ua": (value_at(table, "qin", last) - value_at(table, "qin", first)) / span * 1e6,
        "fire_intervals": len(times) - 1,
        "window_us": span * 1e6,
        "fires_per_burst": max(bursts(times, half_period)),
    }
    if first_edge is not None:
        figures.update(landing(table, times, half_period, first_edge))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--start", type=float, default=0.0,
                        help="earliest fire, s, where no plan gives it")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--intervals", type=int, help="fire intervals in the window")
    source.add_argument("--plan", help="plan file of the bench, giving the fire intervals "
                        "and the clock")
    parser.add_argument("--half-period", type=float, help="clock half period, s, without a plan")
    parser.add_argument("--first-edge", type=float,
                        help="middle of the first clock edge, s, without a plan")
    parser.add_argument("--only", default="", help="comma-separated figures to print")
    args = parser.parse_args(argv)
    clock = (args.half_period, args.first_edge)
    try:
        if args.plan:
            # The clock comes from the bench that ran, never from a default.
            if clock != (None, None):
                raise MeasureError("the plan gives the clock; --half-period and --first-edge "
                                   "go only with --intervals")
            plan = read_plan(args.plan)
        else:
            if None in clock:
                raise MeasureError("--intervals needs --half-period and --first-edge")
            plan = {"intervals": args.intervals, "start": args.start,
                    "half_period": args.half_period, "first_edge": args.first_edge}
        if plan["intervals"] < 1:
            raise MeasureError(f"{plan['intervals']} fire intervals asked for")
        figures = measure(read_table(args.table), plan["start"], plan["intervals"],
                          plan["half_period"], plan["first_edge"])
    except MeasureError as error:
        print(f"convmeas: {error}", file=sys.stderr)
        return 1
    wanted = [name for name in args.only.split(",") if name] or list(figures)
    for name in wanted:
        if name not in figures:
            print(f"convmeas: no figure {name}", file=sys.stderr)
            return 1
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
