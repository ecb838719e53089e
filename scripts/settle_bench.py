#!/usr/bin/env python3
"""Run the settle bench one point per ngspice process, then print its figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel_figures  # noqa: E402
import run_points  # noqa: E402

PERIOD = channel_figures.PERIOD
BAND_MV = channel_figures.REGULATION_BAND_MV
LAST = 6e-6
FigureError = channel_figures.FigureError


def ratio_track(table):
    """Clock edges and the status ratio code one quarter period after each."""
    edges, sampled, threshold = channel_figures.cycle_samples(table)
    keep = sampled <= table["time"][-1]
    edges, sampled = edges[keep], sampled[keep]
    code = channel_figures.code_at(table, "ratio", sampled, threshold)
    host = channel_figures.code_at(table, "gear", sampled, threshold)
    return edges, code, host


def settle_point(label, table, extremes, last=LAST, band_mv=BAND_MV):
    """Settling figures of one point.

    OUT is settled from the first instant after which every sample lies within the band of the
    target and the ratio no longer changes; the point counts as settled when that instant comes
    before the last window opens.
    """
    time = table["time"]
    stop = time[-1]
    if last <= 0 or stop - last <= 2 * PERIOD:
        raise FigureError(f"{label}: the run ({stop:g} s) is too short for a last window of {last:g} s")
    window = (stop - last, stop)
    point = channel_figures.point_figures(label, table, extremes, window)

    # follow the ratio from the cycle that loaded the host's code
    edges, code, host = ratio_track(table)
    host_code = int(np.bincount(host).argmax())
    loaded = np.nonzero(code == host_code)[0]
    if not len(loaded):
        raise FigureError(f"{label}: the status never shows the host's ratio {host_code}")
    first = loaded[0]
    changes = first + 1 + np.nonzero(code[first + 1:] != code[first:-1])[0]
    sequence = [(int(code[first]), float(edges[first]))] + [(int(code[index]), float(edges[index])) for index in changes]
    ratio_still = float(edges[changes[-1]]) if len(changes) else float(edges[first])

    # take the target as the median of the REF pin, whose source resistance spikes at every fire
    after = time >= edges[first]
    target = float(np.median(table["vtarget"][after]))
    error_mv = 1e3 * (table["vcell"][after] - target)
    outside = np.nonzero(np.abs(error_mv) > band_mv)[0]
    after_time = time[after]
    if len(outside) == 0:
        band_still = float(after_time[0])
    elif outside[-1] + 1 < len(after_time):
        band_still = float(after_time[outside[-1] + 1])
    else:
        band_still = float(stop)

    settle_time = max(band_still, ratio_still)
    return {
        "settled": int(settle_time <= window[0]),
        "settle_us": 1e6 * settle_time,
        "error_mv": point.error_mv,
        "excursion_mv": float(error_mv[np.argmax(np.abs(error_mv))]),
        "fires": point.fires,
        "wrong_way_fires": point.wrong_way_fires,
        "direction_flips": point.direction_flips,
        "host_ratio": host_code,
        "final_ratio": sequence[-1][0],
        "ratio_changes": len(sequence) - 1,
        "plate_margin_mv": point.plate_margin_mv,
    }, sequence


def bench_figures(points):
    """The bench's figures from each point's figures, keyed by label in run order."""
    figures = {f"{label}_{name}": value for label, point in points.items() for name, value in point.items()}
    figures["settled"] = min(point["settled"] for point in points.values())
    figures["settle_us"] = max(point["settle_us"] for point in points.values())
    figures["error_mv"] = max(abs(point["error_mv"]) for point in points.values())
    figures["fires"] = min(point["fires"] for point in points.values())
    figures["wrong_way_fires"] = sum(point["wrong_way_fires"] for point in points.values())
    figures["direction_flips"] = sum(point["direction_flips"] for point in points.values())
    figures["plate_margin_mv"] = min(point["plate_margin_mv"] for point in points.values())
    if "wrong_side" in points:
        figures["wrong_side_peak_mv"] = abs(points["wrong_side"]["excursion_mv"])
    return figures


def read_points(labels, folder, last=LAST, band_mv=BAND_MV):
    folder = Path(folder)
    points = {}
    for label in labels:
        table, extremes = channel_figures.read_point(folder, label)
        points[label], sequence = settle_point(label, table, extremes, last, band_mv)
        steps = ", ".join(f"{code} at {1e6 * when:.2f} us" for code, when in sequence)
        print(f"{label} ratios: {steps}", file=sys.stderr)
    return bench_figures(points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("labels", nargs="+", help="the points' labels, in the order of their point index")
    parser.add_argument("--last", type=float, default=LAST, help="length of the last window in seconds")
    parser.add_argument("--band", type=float, default=BAND_MV, help="regulation band in mV")
    parser.add_argument("--figures-only", action="store_true", help="read the stored points without running ngspice")
    args = parser.parse_args(argv)
    return run_points.bench_main("settle_bench", "settle", args.labels, args.figures_only,
                                 lambda folder: read_points(args.labels, folder, args.last, args.band))


if __name__ == "__main__":
    sys.exit(main())
