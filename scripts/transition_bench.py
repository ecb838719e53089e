#!/usr/bin/env python3
"""Run the power-up or POL-change bench one point per ngspice process, then print its figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel_figures  # noqa: E402
import run_points  # noqa: E402

PLATES = ("t1", "t2", "t3", "b1", "b2", "b3")
RAIL_LIMIT = 0.3
LAST = 5e-6
BENCHES = ("power_up", "pol_change")
FigureError = channel_figures.FigureError


read_values = channel_figures.read_values


def rail_margin_mv(over, under):
    """Margin to -0.3 V and VDD + 0.3 V, from the highest excess over VDD and the lowest voltage."""
    return 1e3 * min(RAIL_LIMIT - over, under + RAIL_LIMIT)


def power_up_point(label, table, extremes, values):
    """One point's figures, with its fires counted from the start that the deck marked.

    The start is the reset release, or the end of the supply ramps in a point that holds RST_N high.
    """
    start = values["start"]
    if values["peak_supply"] < 0:
        raise FigureError(f"{label}: the absolute supply peak reads {values['peak_supply']:g} A")
    time = table["time"]
    if not time[0] < start < time[-1] - 2 * channel_figures.PERIOD:
        raise FigureError(f"{label}: the fire count starting at {start:g} s leaves no cycle in the run")
    point = channel_figures.point_figures(label, table, extremes, (start, time[-1]))
    over = max(values[f"over_{plate}"] for plate in PLATES)
    under = min(values[f"under_{plate}"] for plate in PLATES)
    return {"peak_supply_ma": 1e3 * values["peak_supply"], "ret_overlap_v": values["ret_overlap"],
            "plate_margin_mv": rail_margin_mv(over, under),
            "out_margin_mv": rail_margin_mv(values["over_out"], values["under_out"]), "fires": point.fires}


def power_up_figures(points):
    """The bench's figures from each point's figures, keyed by label in run order."""
    figures = {f"{label}_{name}": value for label, point in points.items() for name, value in point.items()}
    figures["peak_supply_ma"] = max(point["peak_supply_ma"] for point in points.values())
    figures["ret_overlap_v"] = max(point["ret_overlap_v"] for point in points.values())
    figures["plate_margin_mv"] = min(point["plate_margin_mv"] for point in points.values())
    figures["fires"] = min(point["fires"] for point in points.values())
    return figures


def pol_change_figures(label, table, extremes, values):
    time = table["time"]
    if time[-1] < 2 * LAST:
        raise FigureError(f"{label}: the run ends at {time[-1]:g} s, too short for its last 5 us")
    window = (time[-1] - LAST, time[-1])
    point = channel_figures.point_figures(label, table, extremes, window)

    # check that RET sat at VSS before the last 5 us and stays at VDD through them
    # The floating OUT and RET pair can be dragged up before the RET switch first closes.
    vdd = float(np.median(table["vdd_pin"]))
    ret = table["vout_abs"] - table["vcell"]
    moved = bool(np.min(ret[time < window[0]]) < 0.1 * vdd and np.min(ret[time >= window[0]]) > 0.9 * vdd)

    return {"out_margin_mv": rail_margin_mv(values["over_out"], values["under_out"]),
            "plate_margin_mv": point.plate_margin_mv, "ret_moved": int(moved),
            "error_mv": point.error_mv, "fires": point.fires}


def bench_figures(bench, labels, folder):
    """Read every point that the bench's decks stored in the folder and return the bench's figures."""
    folder = Path(folder)
    points = {}
    for label in labels:
        table, extremes = channel_figures.read_point(folder, label)
        if bench == "power_up":
            wanted = ["start", "peak_supply", "ret_overlap", "over_out", "under_out"]
            wanted += [f"{kind}_{plate}" for kind in ("over", "under") for plate in PLATES]
            points[label] = power_up_point(label, table, extremes, read_values(folder / f"{label}.trn", wanted))
        elif bench == "pol_change":
            if len(labels) != 1:
                raise FigureError("pol_change: the bench has one point")
            values = read_values(folder / f"{label}.trn", ["over_out", "under_out"])
            return pol_change_figures(label, table, extremes, values)
        else:
            raise FigureError(f"unknown bench {bench}")
    return power_up_figures(points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES, help="name of the deck in benches/")
    parser.add_argument("labels", nargs="+", help="the points' labels, in the order of their point index")
    parser.add_argument("--figures-only", action="store_true", help="read the stored points without running ngspice")
    args = parser.parse_args(argv)
    return run_points.bench_main("transition_bench", args.bench, args.labels, args.figures_only,
                                 lambda folder: bench_figures(args.bench, args.labels, folder), written=".trn")


if __name__ == "__main__":
    sys.exit(main())
