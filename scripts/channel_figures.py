#!/usr/bin/env python3
"""Channel bench figures"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ["time", "e_vdd", "e_vddl", "e_ref", "e_cell", "vcell", "vtarget", "vout_abs", "vdd_pin", "vddl_pin",
           "clk", "ph1", "fire", "band_up", "band_dn", "dir", "ratio_0", "ratio_1", "ratio_2",
           "gear_0", "gear_1", "gear_2"]
RATIOS = [0.0, 1 / 4, 1 / 3, 1 / 2, 2 / 3, 3 / 4, 1.0]
PERIOD = 500e-9
WINDOW = (3.5e-6, 11e-6)
COUT = 100e-9
REGULATION_BAND_MV = 30.0
PLATE_LIMIT = 0.3
MIN_PERIODS = 2

# Benches read without the period rule
# The no-load point fires too seldom for a window to hold a period, and its power figure is built
# from one fire and the idle stretch after it instead.
PERIOD_EXEMPT = ("noload",)


# Shortfall of the run's last stored time that a window's stop may have
# The table is resampled at the 2 ns step of the transient, and ngspice drops the last step when the
# stop time is not a whole number of steps (a run to 15.325 us ends at 15.324 us), so a window may
# end up to one step after the last stored time, and is then cut there.
LAST_STEP = 2.5e-9


class FigureError(Exception):
    pass


@dataclass
class Point:
    label: str
    error_mv: float
    ripple_mv: float
    efficiency_pct: float
    loss_uw: float
    skipped_pct: float
    fires: int
    wrong_way_fires: int
    back_to_back_fires: int
    direction_flips: int
    plate_margin_mv: float
    peak_error_mv: float
    cell_power_uw: float
    supply_tone_mv: float = math.nan
    off_ratio_fires: int = 0
    steady_power_uw: float = math.nan
    periods: int = 0


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines:
        raise FigureError(f"{path}: empty table")
    names = lines[0].split()
    if names != COLUMNS:
        raise FigureError(f"{path}: columns {names} are not {COLUMNS}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise FigureError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 10:
        raise FigureError(f"{path}: {len(data)} rows of the wrong width")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FigureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def read_values(path, wanted):
    """The 'name = value' lines that a deck printed, holding every wanted name with a finite value."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise FigureError(f"{path}: unparsed line {line!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise FigureError(f"{path}: {match[1]} is not a number ({match[2]!r})") from None
    if missing := [name for name in wanted if name not in values]:
        raise FigureError(f"{path}: missing {missing}")
    if bad := [name for name in wanted if not math.isfinite(values[name])]:
        raise FigureError(f"{path}: {bad} not finite")
    return values


def read_extremes(path):
    """The plate extremes that the deck printed."""
    wanted = [f"{kind}_{plate}" for kind in ("over", "under") for plate in ("t1", "t2", "t3", "b1", "b2", "b3")]
    return read_values(path, wanted)


def read_point(folder, label):
    """The stored table and extremes of one point of a bench."""
    print(f"reading point {label}", file=sys.stderr)
    folder = Path(folder)
    return read_table(folder / f"{label}.txt"), read_extremes(folder / f"{label}.ext")


def at(table, name, times):
    return np.interp(times, table["time"], table[name])


def code_at(table, prefix, times, threshold):
    """The 3-bit code on columns PREFIX_0 to PREFIX_2 at the given times."""
    return sum((at(table, f"{prefix}_{bit}", times) > threshold).astype(int) << bit for bit in range(3))


def cycle_samples(table):
    """Rising clock edges, the instants a quarter period after them, and the VDDL logic threshold."""
    threshold = float(np.median(table["vddl_pin"])) / 2
    edges = rising_edges(table["time"], table["clk"], threshold)
    if len(edges) < 4:
        raise FigureError(f"the clock has {len(edges)} rising edges")
    return edges, edges + PERIOD / 4, threshold


def rising_edges(time, signal, threshold):
    high = signal > threshold
    index = np.nonzero(~high[:-1] & high[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def supply_tone_mv(time, error, frequency):
    """Amplitude of the output error at the supply-ripple frequency.

    A least-squares fit of offset, slope and the tone's sine and cosine over the window, so that
    a drift of the output does not leak into the tone. Its amplitude is the added deviation that
    the supply ripple causes. The fires' own sawtooth lies mostly at other frequencies; what of it
    falls at the ripple frequency is counted in the figure too.
    """
    if frequency <= 0:
        raise FigureError("psr: the ripple frequency must be positive")
    if len(time) < 16 or time[-1] - time[0] < 1 / frequency * (1 - 1e-3):
        raise FigureError("psr: the window holds less than one period of the supply ripple")
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), time - time[0], np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    return 1e3 * float(math.hypot(coefficients[2], coefficients[3]))


def steady_power_uw(table, edges, fired, window, idle_min=2.5e-6):
    """Steady-state power at a load too light for a run to hold a fire period.

    The idle power comes from the stretch after the last fire, where the load alone moves OUT, and
    the energy of the last fire from its own cycle less that idle power. Fires then come at the
    rate at which the load takes away the charge that one fire moves. A run without a fire in the
    window, or without an idle stretch after it, gives nan.
    """
    start, stop = window
    inside = np.nonzero(fired & (edges >= start) & (edges + 2 * PERIOD <= stop))[0]
    if not len(inside):
        return math.nan
    fire_start = edges[inside[-1]]
    fire_stop = fire_start + 2 * PERIOD
    idle_start = fire_stop + PERIOD
    if stop - idle_start < idle_min:
        return math.nan

    def energy(begin, end):
        values = [at(table, name, [begin, end]) for name in ("e_vdd", "e_vddl", "e_ref", "e_cell")]
        supplies = sum(value[1] - value[0] for value in values[:3])
        return supplies - (values[3][1] - values[3][0])

    idle_power = energy(idle_start, stop) / (stop - idle_start)
    fire_energy = energy(fire_start, fire_stop) - idle_power * (fire_stop - fire_start)

    # take the load from the idle slope and the fire's charge from its step, both into COUT
    time = table["time"]
    idle = (time >= idle_start) & (time <= stop)
    slope = np.polyfit(time[idle] - idle_start, table["vcell"][idle], 1)[0]
    step = at(table, "vcell", fire_stop) - at(table, "vcell", fire_start) - slope * (fire_stop - fire_start)
    if step == 0:
        return math.nan
    fire_rate = abs(slope / step)
    return 1e6 * (idle_power + fire_energy * fire_rate)


def burst_starts(fired, skipped):
    """The cycles whose fire starts a burst.

    A burst is a run of fires with no skipped sample between them. At 50 uA its fires come every
    other cycle, or three cycles apart around a band sample, because every free sample still shows
    OUT on the firing side. The first skipped sample shows OUT back on the idle side, so the next fire
    starts the next fire period, and fires four or more cycles apart always fall in two bursts.
    """
    starts = np.zeros_like(fired)
    open_burst = False
    for index in range(len(fired)):
        if fired[index]:
            starts[index] = not open_burst
            open_burst = True
        elif skipped[index]:
            open_burst = False
    return starts


def point_figures(label, table, extremes, window=WINDOW, ripple_frequency=None, periods_needed=0):
    """The figures of one point over a window.

    With periods_needed the window must hold that many whole fire periods, from one fire to the next at
    a middle ratio and from one burst start to the next at ratios 0 and 1, and a skipped sample, or a
    FigureError is raised.
    """
    start, stop = window
    time = table["time"]
    if time[0] > start or time[-1] < stop - LAST_STEP:
        raise FigureError(f"{label}: the run ({time[0]:g} to {time[-1]:g} s) does not cover the window")
    stop = min(stop, float(time[-1]))
    inside = (time >= start) & (time <= stop)

    # output error and ripple
    # The peak is taken against the mean target, because the REF pin lags RET by its source
    # resistance and shows nanosecond spikes whenever a fire moves the supply.
    error = (table["vcell"] - table["vtarget"])[inside]
    error_mv = 1e3 * float(np.mean(error))
    target = float(np.mean(table["vtarget"][inside]))
    peak_error_mv = 1e3 * float(np.max(np.abs(table["vcell"][inside] - target)))
    ripple_mv = 1e3 * float(np.ptp(table["vcell"][inside]))

    # energies in the window
    def delta(name):
        begin, end = at(table, name, [start, stop])
        return end - begin

    energy_in = delta("e_vdd") + delta("e_vddl") + delta("e_ref")
    vcell_begin, vcell_end = at(table, "vcell", [start, stop])
    energy_pins = delta("e_cell") + 0.5 * COUT * (vcell_end ** 2 - vcell_begin ** 2)
    if energy_pins > 0:
        efficiency_pct = 100 * energy_pins / energy_in
    elif energy_pins < 0:
        efficiency_pct = 100 * energy_in / energy_pins
    else:
        efficiency_pct = math.nan
    loss_uw = 1e6 * (energy_in - energy_pins) / (stop - start)
    cell_power_uw = 1e6 * delta("e_cell") / (stop - start)

    # cycles: fired, direction samples, free samples
    vddl = float(np.median(table["vddl_pin"]))
    vdd = float(np.median(table["vdd_pin"]))
    edges = rising_edges(time, table["clk"], vddl / 2)
    if len(edges) < 4:
        raise FigureError(f"{label}: the clock has {len(edges)} rising edges")
    fired = at(table, "ph1", edges + PERIOD / 4) > vdd / 2
    band = (at(table, "band_up", edges + PERIOD / 8) > vddl / 2) | (at(table, "band_dn", edges + PERIOD / 8) > vddl / 2)
    direction = at(table, "dir", edges + PERIOD / 4) > vddl / 2
    code = code_at(table, "ratio", edges + PERIOD / 4, vddl / 2)
    counted = (edges >= start) & (edges + PERIOD <= stop)
    following = np.append(fired[1:], False)
    previous = np.insert(fired[:-1], 0, False)
    free = ~fired & ~band
    skipped = free & ~following
    free_count = int(np.sum(free & counted))
    skipped_pct = 100.0 * int(np.sum(skipped & counted)) / free_count if free_count else 0.0
    fires = int(np.sum(fired & counted))
    back_to_back = int(np.sum(fired & previous & counted))
    flips = int(np.sum((direction[1:] != direction[:-1]) & counted[1:]))

    # whole fire periods, between fires at a middle ratio and between burst starts at ratios 0 and 1
    # A window with no skipped sample holds none, because the loop never reached the idle side. A middle
    # ratio near 1.5 times its load can fire twice at the full rate and pause, which is its steady
    # pattern, while ratios 0 and 1 can come in bursts.
    end_ratio = (code == 0) | (code == 6)
    starts = np.where(end_ratio, burst_starts(fired, skipped), fired)
    regulating = bool(np.any(skipped & counted))
    periods = max(int(np.sum(starts & counted)) - 1, 0) if regulating else 0
    if periods < periods_needed:
        plural = "period" if periods == 1 else "periods"
        raise FigureError(f"{label}: the window {start * 1e6:.1f} to {stop * 1e6:.1f} us holds {periods} whole fire "
                          f"{plural}; {periods_needed} are needed")

    # wrong-way fires: the ratio's open-circuit voltage lies on the wrong side of OUT
    # A fire while the status shows no valid ratio counts as wrong too.
    gear = code_at(table, "gear", edges, vddl / 2)
    wrong = 0
    off_ratio = 0
    for index in np.nonzero(fired & counted)[0]:
        off_ratio += bool(code[index] != gear[index])
        if code[index] >= len(RATIOS):
            wrong += 1
            continue
        open_circuit = RATIOS[code[index]] * at(table, "vdd_pin", edges[index])
        out = at(table, "vout_abs", edges[index])
        wrong += bool(open_circuit < out if direction[index] else open_circuit > out)

    # plates against the rails
    over = max(extremes[f"over_{plate}"] for plate in ("t1", "t2", "t3", "b1", "b2", "b3"))
    under = min(extremes[f"under_{plate}"] for plate in ("t1", "t2", "t3", "b1", "b2", "b3"))
    plate_margin_mv = 1e3 * min(PLATE_LIMIT - over, under + PLATE_LIMIT)

    tone_mv = math.nan
    if ripple_frequency is not None:
        tone_mv = supply_tone_mv(time[inside], table["vcell"][inside], ripple_frequency)

    return Point(label, error_mv, ripple_mv, efficiency_pct, loss_uw, skipped_pct, fires - wrong, wrong, back_to_back,
                 flips, plate_margin_mv, peak_error_mv, cell_power_uw, tone_mv, off_ratio,
                 steady_power_uw(table, edges, fired, window), periods)


# Largest headroom of 1/2 and of 1/4 at 50 uA, which the headroom ripple row names
HEADROOM_POINTS = ("half", "quarter")


def common(points):
    return {
        "fires": min(point.fires for point in points),
        "periods": min(point.periods for point in points),
        "wrong_way_fires": sum(point.wrong_way_fires for point in points),
        "off_ratio_fires": sum(point.off_ratio_fires for point in points),
        "back_to_back_fires": sum(point.back_to_back_fires for point in points),
        "direction_flips": sum(point.direction_flips for point in points),
        "plate_margin_mv": min(point.plate_margin_mv for point in points),
    }


def worst_abs(values):
    return max(values, key=abs)


def bench_figures(bench, points):
    """The bench's figures, from its points in the order the deck ran them."""
    figures = {}
    for point in points:
        figures |= {f"{point.label}_error_mv": point.error_mv, f"{point.label}_ripple_mv": point.ripple_mv,
                    f"{point.label}_skipped_pct": point.skipped_pct,
                    f"{point.label}_efficiency_pct": point.efficiency_pct, f"{point.label}_fires": point.fires,
                    f"{point.label}_periods": point.periods}

    if bench in ("q1", "q2", "tran"):
        (point,) = points
        figures |= {"efficiency_pct": point.efficiency_pct, "ripple_mv": point.ripple_mv,
                    "error_mv": abs(point.error_mv), "skipped_pct": point.skipped_pct}
    elif bench == "tracking":
        figures["error_mv"] = abs(worst_abs([point.error_mv for point in points]))
        figures["skipped_pct"] = min(point.skipped_pct for point in points)
    elif bench == "compliance":
        figures["error_mv"] = abs(worst_abs([point.error_mv for point in points]))
        figures["skipped_pct"] = min(point.skipped_pct for point in points)
    elif bench == "noload":
        (point,) = points
        if math.isnan(point.steady_power_uw):
            raise FigureError("noload: the run holds no whole fire followed by an idle stretch")
        figures["power_uw"] = point.steady_power_uw
        figures["window_power_uw"] = point.loss_uw
        figures["error_mv"] = abs(point.error_mv)
    elif bench == "ripple":
        headroom = [point.ripple_mv for point in points if point.label in HEADROOM_POINTS]
        others = [point.ripple_mv for point in points if point.label not in HEADROOM_POINTS]
        if len(headroom) != len(HEADROOM_POINTS):
            raise FigureError(f"ripple: the points {', '.join(HEADROOM_POINTS)} are needed for the headroom ripple")
        figures["ripple_mv"] = max(headroom)
        if others:
            figures["range_ripple_mv"] = max(others)
    elif bench == "quadrants":
        regulated = [abs(point.error_mv) <= REGULATION_BAND_MV and point.skipped_pct > 0 and point.fires > 0
                     for point in points]
        figures["regulated"] = sum(regulated)
    elif bench == "psr":
        deviations = [point.supply_tone_mv for point in points if point.label.endswith("_ripple")]
        if not deviations:
            raise FigureError("psr: no point with ripple")
        if any(math.isnan(value) for value in deviations):
            raise FigureError("psr: a ripple point has no supply tone")
        figures["deviation_mv"] = max(deviations)
    else:
        raise FigureError(f"unknown bench {bench}")
    return figures | common(points)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number as a deck writes it: 100k, 2.5meg, 1e5."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def window_item(text):
    """A point's own window, LABEL=START:STOP in seconds."""
    label, sep, span = text.partition("=")
    start, colon, stop = span.partition(":")
    try:
        if not (sep and colon and label):
            raise ValueError
        return label, (float(start), float(stop))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not LABEL=START:STOP: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a channel bench from its stored points.")
    parser.add_argument("bench")
    parser.add_argument("labels", nargs="+")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window", nargs=2, type=float, metavar=("START", "STOP"), default=WINDOW,
                        help="the measuring window in seconds")
    parser.add_argument("--windows", nargs="+", type=window_item, metavar="LABEL=START:STOP",
                        help="each point's own window in seconds, in place of --window")
    parser.add_argument("--ripple-frequency", type=spice_number, default=100e3,
                        help="frequency of the supply ripple on the points whose label ends in _ripple")
    args = parser.parse_args(argv)
    windows = dict(args.windows) if args.windows else {label: tuple(args.window) for label in args.labels}
    if missing := [label for label in args.labels if label not in windows]:
        print(f"channel_figures: error: no window for {', '.join(missing)}", file=sys.stderr)
        return 1
    for label, (start, stop) in windows.items():
        if not 0 <= start < stop:
            print(f"channel_figures: error: the window {start:g} to {stop:g} s of {label} is empty", file=sys.stderr)
            return 1
    needed = 0 if args.bench in PERIOD_EXEMPT else MIN_PERIODS
    try:
        points = []
        for label in args.labels:
            print(f"reading point {label}", file=sys.stderr)
            table = read_table(Path(args.dir, f"{label}.txt"))
            extremes = read_extremes(Path(args.dir, f"{label}.ext"))
            frequency = args.ripple_frequency if label.endswith("_ripple") else None
            points.append(point_figures(label, table, extremes, windows[label], frequency, needed))
        figures = bench_figures(args.bench, points)
    except FigureError as error:
        print(f"channel_figures: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
