#!/usr/bin/env python3
"""Run a channel bench one point per ngspice process, then print its figures."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import channel_figures  # noqa: E402
import wrap_deck  # noqa: E402
from analysis import model, points  # noqa: E402

POINTS = ROOT / "benches" / "points.csv"
TRAN = re.compile(r"(?m)^tran 2n \S+ 0 5n uic\s*$")

# Controller start of a steady-state run
# Reset is released at 0.1 us and synchronised over two CLK falling edges, RET closes at 1.25 us (1.75 us
# on VDD, where the polarity register moves first), the seek samples at 2.0 us (2.5 us) and the first
# regulation sample comes one cycle later. A series ratio spends that sample's fire on its precondition,
# so its first whole fire is decided one cycle later again. The benches start the load there, and the
# window opens there.
FIRST_SAMPLE = 3.0e-6
POLARITY_DELAY = 0.5e-6
PRECONDITION_DELAY = 1.0e-6
SERIES_CODES = (1, 2, 4, 5)
FIRE_DELAY = 0.5e-6

# Longest run in predicted fire periods
# The figures need two whole periods. The first fires after the start come in one burst with the
# precondition fire, the comparator's threshold still moves by about 1 mV over the first 10 us, and at
# 1.5 times its load a ratio can fire twice in a row, so the measured periods run up to 1.4 times the
# analysis's. A sign-off run stops as soon as its window holds two whole periods (benches/fires.ctl),
# and runs to three and a half predicted periods only when it never does. make tran and make psr run
# to that length. The tail lets the last fire finish.
PERIODS_HELD = 3.5

# Floor of the longest run after the first fire
# A run that starts with its taps at their DC share sees the threshold drift over the first 10 us, which
# can hold back a fire for several predicted periods of a short one (1.3 us at +2.0 V and -50 uA at ff).
SHORTEST_HELD = 8e-6
TAIL = 0.75e-6

# Early stop of a sign-off run
FIRES_CONTROL = ROOT / "benches" / "fires.ctl"
END_CODES = (0, 6)
TABLE_STEP = 2e-9

# ngspice lines that void a run, on top of a non-zero exit
# ngspice only warns of an initial condition on a node that it cannot find, and then drops it.
FATAL = re.compile(r"(?i)(^|\s)error\b|mismatched XSPICE|can not be reused|time reversal|timestep too small|"
                   r"XSPICE time is behind|IC on non-existent node")


# Threshold search of a sample (benches/search.inc, benches/search.ctl)
# Its seven halving steps reach 23.8 mV either side of REF; a shift at that reach is a search that ran
# out of range, not a threshold.
SEARCH_INCLUDE = ROOT / "benches" / "search.inc"
SEARCH_CONTROL = ROOT / "benches" / "search.ctl"
SHARES_CONTROL = ROOT / "benches" / "shares.ctl"
SHARE_NAMES = ("tap_ratio_out", "tap_ratio_ref")
# A tap share further than this from one third is a failed operating point, not mismatch
SHARE_REACH = 0.01
SEARCH_REACH = 23.5e-3
CONTROL = re.compile(r"(?ims)^\.control\s*$.*?^\.endc\s*$\n?")


class RunError(Exception):
    pass


def point_deck(deck, index, label, header, netlist, window=None, early_stop=None):
    """The bench deck for one point: its point parameter and label set, local includes read in.

    window, when given as (start, stop), sets the load's start time tload and the stop time of the
    deck's one transient line. early_stop, when given as the point's stop rule (see stop_rule), runs that
    transient through benches/fires.ctl, which ends it once the window holds two whole fire periods.
    """
    wanted = {"tload": f"{window[0]:.6g}"} if window else {}
    body = "\n".join(wrap_deck.deck_body(deck, wanted))
    if window and wanted["tload"] is not None:
        raise RunError(f"{deck}: has no tload parameter for the load's start")
    stop = window[1] if window else None
    body = body.replace("$ROOT", str(ROOT))
    body, found = re.subn(r"(?im)^\.param point=1\s*$", f".param point={index}", body)
    body, labels = re.subn(r"(?m)^set label = \w+\s*$", f"set label = {label}", body)
    if labels != 1 or (index > 1 and found != 1):
        raise RunError(f"{deck}: needs one 'set label' line and, for several points, one '.param point=1' line")
    if stop is not None:
        run = f"tran 2n {stop * 1e6:.3f}u 0 5n uic"
        if early_stop:
            run = "\n".join([f"let {name} = {value:.9g}" for name, value in early_stop.items()] +
                            [f"let window_start = {window[0]:.9g}", f"let run_stop = {stop:.9g}",
                             f"source {FIRES_CONTROL}"])
        body, runs = TRAN.subn(lambda _: run, body)
        if runs != 1:
            raise RunError(f"{deck}: needs one 'tran 2n STOP 0 5n uic' line to set the stop time")
    return f"* {Path(deck).stem} point {label}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def without_end(deck_text):
    """A deck's text less its .end line and trailing blank lines, to add lines after everything else."""
    return re.sub(r"(?m)^\.end\s*$", "", deck_text).rstrip("\n")


def swap_control(deck_text, control_file, added=None):
    """A point's deck with its control section swapped for control_file's, and added's lines read in."""
    body, controls = CONTROL.subn("", deck_text)
    if controls != 1:
        raise RunError(f"the deck needs one control section to swap for {control_file.name}, not {controls}")
    extra = "\n".join(wrap_deck.deck_body(added, {}, title=False)) + "\n" if added else ""
    control = "\n".join(wrap_deck.deck_body(control_file, {}, title=False))
    return f"{without_end(body)}\n{extra}{control}\n.end\n"


def search_deck(deck_text):
    """A point's deck turned into its threshold search: the search's elements added, its control swapped."""
    return swap_control(deck_text, SEARCH_CONTROL, SEARCH_INCLUDE)


def shares_deck(deck_text):
    """A point's deck turned into the operating point that reads its taps' DC shares."""
    return swap_control(deck_text, SHARES_CONTROL)


def with_params(deck_text, params, why):
    """A point's deck with parameters set after everything else, so that they override the fixture's."""
    lines = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return f"{without_end(deck_text)}\n* {why}\n.param {lines}\n.end\n"


def with_shift(deck_text, shift):
    """A point's deck that places OUT, its pull and the cell about the sample's own threshold."""
    return with_params(deck_text, {"threshold_shift": shift}, "This sample's threshold, from its search")


def run_ngspice(deck_text, stem, folder, what):
    """Write STEM.sp, run it in ngspice into STEM.log, and return (the log's text, CPU-seconds).

    A non-zero exit or a fatal line in the log raises RunError, named by what.
    """
    path = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    path.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if status != 0 or bad:
        raise RunError(f"{what}: ngspice exit {status}; {bad[:3]}; see {log}")
    return text, cpu


def read_one(text, name, where):
    """The one value printed as 'name = value' in a side deck's log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise RunError(f"{where}: {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{where}: unreadable {name} {found[0]!r}") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {name} is {found[0]}")
    return value


def run_shares(deck_text, label, folder):
    """Read a point's tap shares from its operating point: ({name: share}, CPU-seconds)."""
    text, cpu = run_ngspice(shares_deck(deck_text), f"shares_{label}", folder, f"shares {label}")
    shares = {name: read_one(text, name, f"shares {label}") for name in SHARE_NAMES}
    for name, share in shares.items():
        if abs(share - 1 / 3) > SHARE_REACH:
            raise RunError(f"shares {label}: {name} {share:.6f} is not near one third; see {folder / f'shares_{label}.log'}")
    print(f"point {label}: tap shares {shares['tap_ratio_out']:.6f} and {shares['tap_ratio_ref']:.6f}, "
          f"{cpu:.0f} CPU-s", file=sys.stderr)
    return shares, cpu


def run_search(deck_text, label, folder):
    """Run a point's threshold search and return (shift in volts, CPU-seconds)."""
    text, cpu = run_ngspice(search_deck(deck_text), f"search_{label}", folder, f"threshold search {label}")
    shift = read_one(text, "shift", f"threshold search {label}")
    if abs(shift) > SEARCH_REACH:
        raise RunError(f"threshold search {label}: shift {shift * 1e3:.2f} mV is at or past the search's "
                       f"reach of {SEARCH_REACH * 1e3:.1f} mV; see {folder / f'search_{label}.log'}")
    print(f"point {label}: threshold {shift * 1e3:+.2f} mV from the REF pin, search {cpu:.0f} CPU-s", file=sys.stderr)
    return shift, cpu


def point_window(point, corner, vdd=None, periods=PERIODS_HELD, tone=None):
    """Window (start, stop) in seconds for a points.csv point at a corner, from the analysis's fire period.

    The window opens at the first regulation sample and holds the given number of predicted periods after
    the first fire, and at least one period of a supply tone of frequency tone.
    """
    try:
        vout, iout, vdd = points.resolve(point, corner, vdd)
        code = model.gear(vout, iout, vdd, corner).code
        period = model.fire_period(vout, iout, vdd, corner)
    except model.AnalysisError as error:
        raise RunError(f"point {point['label']}: {error}") from None
    start = FIRST_SAMPLE + (POLARITY_DELAY if vout < 0 else 0.0) + (PRECONDITION_DELAY if code in SERIES_CODES else 0.0)
    stop = start + FIRE_DELAY + max(periods * period, SHORTEST_HELD) + TAIL
    if tone:
        stop = max(stop, start + 1.05 / tone)

    # Round the stop up to the nanosecond that the transient line carries
    return start, math.ceil(stop * 1e9 - 1e-6) * 1e-9


def stop_rule(point, corner, vdd=None, tone=None):
    """What benches/fires.ctl needs to stop a point's run early, for a points.csv point at a corner.

    fire_level is the level at which ph1 counts as a fire, end_ratio marks ratios 0 and 1, whose fires
    come in bursts, and hold_until is the earliest stop, one period of a supply tone after the window
    opens (0 without a tone).
    """
    try:
        vout, iout, vdd = points.resolve(point, corner, vdd)
        code = model.gear(vout, iout, vdd, corner).code
    except model.AnalysisError as error:
        raise RunError(f"point {point['label']}: {error}") from None
    start, _ = point_window(point, corner, vdd)
    return {"fire_level": vdd / 2, "end_ratio": int(code in END_CODES),
            "hold_until": start + 1.05 / tone if tone else 0.0}


def bench_windows(pairs, corner, vdd=None, tone=None):
    """Windows (start, longest stop) and stop rules of a bench's points, given as (label, points.csv label) pairs."""
    known = {point["label"]: point for point in points.read_points(POINTS)}
    windows, rules = {}, {}
    for label, name in pairs:
        if name not in known:
            raise RunError(f"point {label}: no point {name} in {POINTS}")
        point_tone = tone if label.endswith("_ripple") else None
        windows[label] = point_window(known[name], corner, vdd, tone=point_tone)
        rules[label] = stop_rule(known[name], corner, vdd, tone=point_tone)
    return windows, rules


def cut_table(path, end):
    """Drop the rows after a run's end from its table.

    ngspice's linearize fills the table to the transient line's stop time, with zeros after a run that
    stopped early.
    """
    lines = Path(path).read_text().splitlines(keepends=True)
    kept = lines[:1]
    for line in lines[1:]:
        words = line.split()
        if words and float(words[0]) > end + TABLE_STEP / 100:
            break
        kept.append(line)
    Path(path).write_text("".join(kept))


def run_point(deck_text, label, folder, early_stop=False):
    """Run one point and return (CPU-seconds, the run's end on the table's 2 ns grid, or None)."""
    start = time.time()
    text, cpu = run_ngspice(deck_text, f"run_{label}", folder, f"point {label}")
    log = folder / f"run_{label}.log"
    for suffix in ("txt", "ext"):
        if not (folder / f"{label}.{suffix}").is_file():
            raise RunError(f"point {label}: ngspice wrote no {label}.{suffix}; see {log}")
    end = None
    if early_stop:
        end = math.floor(read_one(text, "window_stop", f"point {label}") / TABLE_STEP + 1e-6) * TABLE_STEP
        cut_table(folder / f"{label}.txt", end)
        print(f"point {label}: stopped at {end * 1e6:.3f} us", file=sys.stderr)
    print(f"point {label}: {cpu:.0f} CPU-s, {time.time() - start:.0f} s", file=sys.stderr)
    return cpu, end


def run_bench(bench, labels, folder, header, netlist, written=None, windows=None, search=False, rules=None):
    """Run every point of benches/BENCH.sp in its own ngspice process.

    Returns (CPU-seconds, {label: window (start, stop)} as run, or None without windows).
    written, when given, is a suffix that every point must leave in the folder, for example ".trn".
    windows, when given, maps each label to its window (start, longest stop). rules, when given, maps
    each label to its stop rule, and each point then stops once its window holds two whole periods.
    search, when true, first reads each point's tap shares from an operating point of the same sample,
    then finds its own threshold in a short search with the taps at those shares, and starts the
    point's run from both.
    """
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise RunError(f"{deck}: no such deck")
    total = 0.0
    ran = {} if windows else None
    for index, label in enumerate(labels, 1):
        window = windows[label] if windows else None
        rule = rules[label] if rules and window else None
        text = point_deck(deck, index, label, header, netlist, window, rule)
        if rule or search:
            # Start the taps at the level at which the comparator's kick holds them (benches/strings.inc)
            text = with_params(text, {"kick_on": 1}, "The taps at the kick's level")
        if search:
            shares, cpu = run_shares(text, label, folder)
            total += cpu
            # The search and the run both start the taps from the sample's own shares
            text = with_params(text, shares, "This sample's tap shares, from its operating point")
            shift, cpu = run_search(text, label, folder)
            total += cpu
            text = with_shift(text, shift)
        limit = " at most" if rule else ""
        print(f"running {bench} point {label}" + (f" to{limit} {window[1] * 1e6:.2f} us" if window else ""), file=sys.stderr)
        cpu, end = run_point(text, label, folder, early_stop=bool(rule))
        total += cpu
        if window:
            ran[label] = (window[0], end if end is not None else window[1])
        if written and not (Path(folder) / f"{label}{written}").is_file():
            raise RunError(f"point {label}: ngspice wrote no {label}{written}")
    return total, ran


def bench_main(program, bench, labels, figures_only, read, written=None):
    """Run a bench's points under signoff unless figures_only, then print read()'s figures and the CPU time."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not figures_only and not (header and netlist):
        print(f"{program}: error: SIGNOFF_HEADER or SIGNOFF_NETLIST is not set; run this under signoff", file=sys.stderr)
        return 1
    total = 0.0
    try:
        if not figures_only:
            total, _ = run_bench(bench, labels, folder, header, netlist, written)
        figures = read(folder)
    except (RunError, channel_figures.FigureError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not figures_only:
        print(f"cpu_s = {total:.1f}")
    return 0


def window_main(argv):
    """Print the window of one point, for plain runs: run_points.py window --vout V --iout I --corner C [--vdd V]."""
    parser = argparse.ArgumentParser(prog="run_points.py window", description="Print one point's window in seconds")
    parser.add_argument("--vout", required=True)
    parser.add_argument("--iout", required=True)
    parser.add_argument("--corner", required=True, choices=sorted(model.CORNERS))
    parser.add_argument("--vdd")
    parser.add_argument("--ripple-frequency", help="also hold one period of this supply tone")
    args = parser.parse_args(argv)
    point = {"label": "point", "vout": args.vout, "iout": args.iout, "vdd": args.vdd or ""}
    try:
        tone = channel_figures.spice_number(args.ripple_frequency) if args.ripple_frequency else None
        start, stop = point_window(point, args.corner, tone=tone)
    except (RunError, model.AnalysisError, argparse.ArgumentTypeError) as error:
        print(f"run_points window: error: {error}", file=sys.stderr)
        return 1
    print(f"window = {start:.6g} {stop:.6g}")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["window"]:
        return window_main(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="name of the deck in benches/ and of the figures")
    parser.add_argument("labels", nargs="+", metavar="LABEL[=POINT]",
                        help="the points' labels, in the order of their point index, each with its point in "
                             "benches/points.csv when the windows come from the analysis")
    how = parser.add_mutually_exclusive_group(required=True)
    how.add_argument("--window", nargs=2, metavar=("START", "STOP"), help="one fixed window, the deck's stop time")
    how.add_argument("--periods", action="store_true",
                     help="size each point's run and window from the analysis's fire period at the corner")
    parser.add_argument("--ripple-frequency", default="100k")
    parser.add_argument("--own-threshold", action="store_true",
                        help="in a mismatch sample (SIGNOFF_SEED set), start each point from the sample's own tap "
                             "shares and threshold, found first in the same sample")
    args = parser.parse_args(argv)
    pairs = [tuple(item.split("=", 1)) if "=" in item else (item, item) for item in args.labels]
    labels = [label for label, _ in pairs]
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"run_points: error: {missing} is not set; run this under signoff", file=sys.stderr)
        return 1
    try:
        windows = rules = None
        if args.periods:
            corner = os.environ.get("SIGNOFF_CORNER")
            if corner not in model.CORNERS:
                raise RunError(f"SIGNOFF_CORNER is {corner!r}, not one of {', '.join(model.CORNERS)}")
            vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
            tone = channel_figures.spice_number(args.ripple_frequency)
            windows, rules = bench_windows(pairs, corner, vdd, tone)
            for label, (start, stop) in windows.items():
                print(f"point {label}: window from {start * 1e6:.2f} us, run to at most {stop * 1e6:.2f} us",
                      file=sys.stderr)
        # A run without mismatch has its tap shares at one third and its threshold at REF, as every
        # other bench's run assumes
        search = args.own_threshold and bool(os.environ.get("SIGNOFF_SEED"))
        if args.own_threshold and not search:
            print("no mismatch sample (SIGNOFF_SEED is empty): the points start about REF", file=sys.stderr)
        total, windows = run_bench(args.bench, labels, folder, header, netlist, windows=windows, search=search,
                                   rules=rules)
    except (RunError, OSError, ValueError) as error:
        print(f"run_points: error: {error}", file=sys.stderr)
        return 1
    common = ["--dir", str(folder), "--ripple-frequency", args.ripple_frequency]
    if windows:
        status = channel_figures.main([args.bench, *labels, *common, "--windows",
                                       *[f"{label}={start}:{stop}" for label, (start, stop) in windows.items()]])
    else:
        status = channel_figures.main([args.bench, *labels, *common, "--window", *args.window])
    print(f"cpu_s = {total:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
