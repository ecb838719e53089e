#!/usr/bin/env python3
"""Long channel run log"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

import channel_figures as figures

RATIO_NAMES = ["0", "1/4", "1/3", "1/2", "2/3", "3/4", "1", "off"]
FROM = 4.5e-6
SLICE = 20e-6


@dataclass
class Change:
    time: float
    signal: str
    before: str
    after: str


def ratio_name(code):
    return RATIO_NAMES[int(code)]


def direction_name(up):
    return "UP" if up else "DOWN"


def cycle_states(table):
    """The clock edges and the RATIO code and DIR that each cycle shows, sampled as the figures sample them."""
    edges, sample, threshold = figures.cycle_samples(table)
    code = figures.code_at(table, "ratio", sample, threshold)
    up = figures.at(table, "dir", sample) > threshold
    return edges, code, up


def changes(table):
    """Every change of RATIO and DIR, timed where the table first shows the new value after the last cycle."""
    vddl = float(np.median(table["vddl_pin"]))
    time = table["time"]
    edges, code, up = cycle_states(table)
    sample = edges + figures.PERIOD / 4
    found = []
    for index in np.nonzero((code[1:] != code[:-1]) | (up[1:] != up[:-1]))[0] + 1:
        between = (time > sample[index - 1]) & (time <= sample[index])
        if code[index] != code[index - 1]:
            rows = figures.code_at(table, "ratio", time[between], vddl / 2)
            first = time[between][np.argmax(rows == code[index])]
            found.append(Change(float(first), "RATIO", ratio_name(code[index - 1]), ratio_name(code[index])))
        if up[index] != up[index - 1]:
            rows = table["dir"][between] > vddl / 2
            first = time[between][np.argmax(rows == up[index])]
            found.append(Change(float(first), "DIR", direction_name(up[index - 1]), direction_name(up[index])))
    return sorted(found, key=lambda change: change.time)


def slices(start, stop, width, edges=None):
    """Windows of the given width on a grid from zero, the first one opening at start.

    With the clock's rising edges given, every inner bound moves to the next edge. The figures
    count a cycle in a window only if it starts and ends inside it, so a bound in mid-cycle would
    leave that cycle out of both windows.
    """
    bounds = [start] + [width * index for index in range(1, math.ceil(stop / width - 1e-9))
                        if width * index > start]
    if edges is not None:
        bounds = [float(edges[np.searchsorted(edges, bound)]) if bound <= edges[-1] else bound for bound in bounds]
    bounds.append(stop)
    return list(zip(bounds[:-1], bounds[1:]))


def wrong_way_times(label, table, extremes, window):
    """The clock edges of the wrong-way fires in a window, one cycle at a time."""
    edges, code, up = cycle_states(table)
    start, stop = window
    found = []
    for index in np.nonzero((edges >= start) & (edges + figures.PERIOD <= stop))[0]:
        cycle = (edges[index], edges[index] + figures.PERIOD)
        if figures.point_figures(label, table, extremes, cycle).wrong_way_fires:
            found.append((float(edges[index]), int(code[index]), bool(up[index])))
    return found


def report(label, table, extremes, stop, width, start=FROM):
    """The log lines and the figures of one long run."""
    logged = changes(table)
    lines = [f"{label} {change.time * 1e6:9.3f} us  {change.signal:5s} {change.before} -> {change.after}"
             for change in logged]

    # figures of each slice
    totals = {"fires": 0, "wrong_way_fires": 0, "direction_flips": 0, "off_ratio_fires": 0, "ratio_changes": 0}
    worst = {"ripple_mv": 0.0, "error_mv": 0.0}
    edges, _, _ = cycle_states(table)
    for window in slices(start, stop, width, edges):
        point = figures.point_figures(label, table, extremes, window)
        moved = sum(change.signal == "RATIO" and window[0] <= change.time < window[1] for change in logged)
        lines.append(f"{label} slice {window[0] * 1e6:6.1f} to {window[1] * 1e6:6.1f} us: fires {point.fires}, "
                     f"wrong-way {point.wrong_way_fires}, direction flips {point.direction_flips}, "
                     f"ratio changes {moved}, ripple {point.ripple_mv:.2f} mV, error {point.error_mv:+.2f} mV")
        totals["fires"] += point.fires
        totals["wrong_way_fires"] += point.wrong_way_fires
        totals["direction_flips"] += point.direction_flips
        totals["off_ratio_fires"] += point.off_ratio_fires
        totals["ratio_changes"] += moved
        worst["ripple_mv"] = max(worst["ripple_mv"], point.ripple_mv)
        worst["error_mv"] = figures.worst_abs([worst["error_mv"], point.error_mv])

        # time each wrong-way fire
        if point.wrong_way_fires:
            for time, code, up in wrong_way_times(label, table, extremes, window):
                error_mv = 1e3 * float(figures.at(table, "vcell", time) - figures.at(table, "vtarget", time))
                lines.append(f"{label} {time * 1e6:9.3f} us  wrong-way fire at {ratio_name(code)} in "
                             f"{direction_name(up)}, OUT {error_mv:+.2f} mV from its target")
    values = {f"{label}_{name}": value for name, value in (totals | worst).items()}
    return lines, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Log every RATIO and DIR change of long channel runs, with "
                                                 "fires, wrong-way fires, flips, ripple and error per slice.")
    parser.add_argument("labels", nargs="+")
    parser.add_argument("--dir", default=".")
    parser.add_argument("--stop", type=figures.spice_number, required=True, help="the run's stop time")
    parser.add_argument("--slice", type=figures.spice_number, default=SLICE, help="the width of one slice")
    parser.add_argument("--from", dest="start", type=figures.spice_number, default=FROM,
                        help="where the first slice opens, after the direction seek")
    args = parser.parse_args(argv)
    if not 0 <= args.start < args.stop or args.slice <= 0:
        print(f"long_run: error: no slices from {args.start:g} s to {args.stop:g} s", file=sys.stderr)
        return 1
    results = []
    try:
        for label in args.labels:
            table, extremes = figures.read_point(args.dir, label)
            print(f"logging point {label}", file=sys.stderr)
            results.append(report(label, table, extremes, args.stop, args.slice, args.start))
    except figures.FigureError as error:
        print(f"long_run: error: {error}", file=sys.stderr)
        return 1

    # print the logs, then every figure
    values = {}
    for lines, point_values in results:
        print("\n".join(lines))
        values |= point_values
    print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0

if __name__ == "__main__":
    sys.exit(main())
