#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# convmeas.py   Converter figures averaged over whole fire intervals
# ---------------------------------------------------------------------------
"""Mean output, ripple, efficiency and input current between two fires.

Reads the table that a converter bench writes with ngspice's wrdata (single
time scale, vector names in the first line): time, VIN at the pin, VOUT, the
phase signal P1, and the running integrals of input charge, input energy,
output energy and VOUT. A fire toggles P1, so every crossing of P1 through
half of VIN is one fire. The window runs from one fire to a later one, so a
partial interval never biases the averages. Below a light-load current the
window holds an even number of intervals, because the two units alternate.
For each burst in the window it also gives VOUT at the comparator's sample
after the burst and at the burst's peak, and the share of the burst's lift
already landed at that sample.
"""

import argparse
import bisect
import sys

COLUMNS = ("time", "vin", "vout", "p1", "qin", "ein", "eout", "aout")


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    names = [name.lower() for name in header]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)} in header {header}")
    index = {name: names.index(name) for name in COLUMNS}
    table = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        for name in COLUMNS:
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


def load_current(table):
    """Mean load current of the whole record, from output energy over integrated VOUT."""
    area = table["aout"][-1] - table["aout"][0]
    if area <= 0:
        raise MeasureError(f"integrated output {area:.4g} V s is not positive")
    return (table["eout"][-1] - table["eout"][0]) / area


def measure(table, start, minimum_intervals, half_period, light_load=0.0, light_intervals=None,
            first_edge=None):
    times = [t for t in fire_times(table) if t >= start]
    if len(times) < 2:
        raise MeasureError(f"{len(times)} fire(s) after {start * 1e6:.3f} us, no whole interval")
    if light_intervals is not None and load_current(table) < light_load:
        minimum_intervals = light_intervals
        if (len(times) - 1) % 2:
            times = times[:-1]
    intervals = len(times) - 1
    if intervals < minimum_intervals:
        raise MeasureError(f"{intervals} fire intervals after {start * 1e6:.3f} us, "
                           f"at least {minimum_intervals} needed")
    first, last = times[0], times[-1]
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
        "fire_intervals": intervals,
        "window_us": span * 1e6,
        "fires_per_burst": max(bursts(times, half_period)),
    }
    if first_edge is not None:
        figures.update(landing(table, times, half_period, first_edge))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--start", type=float, default=0.0, help="earliest fire, s")
    parser.add_argument("--intervals", type=int, default=10, help="fewest fire intervals")
    parser.add_argument("--half-period", type=float, default=25e-9, help="clock half period, s")
    parser.add_argument("--light-load", type=float, default=0.0,
                        help="load current below which --light-intervals applies, A")
    parser.add_argument("--light-intervals", type=int, default=None,
                        help="fewest fire intervals at light load, counted even")
    parser.add_argument("--first-edge", type=float, default=10.5e-9,
                        help="middle of the first clock edge, s")
    parser.add_argument("--only", default="", help="comma-separated figures to print")
    args = parser.parse_args(argv)
    try:
        figures = measure(read_table(args.table), args.start, args.intervals, args.half_period,
                          args.light_load, args.light_intervals, args.first_edge)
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
