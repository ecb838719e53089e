#!/usr/bin/env python3
"""Run a channel bench one point per ngspice process, then print its figures."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel_figures  # noqa: E402
import wrap_deck  # noqa: E402

# ngspice lines that void a run, on top of a non-zero exit
# ngspice only warns of an initial condition on a node that it cannot find, and then drops it.
FATAL = re.compile(r"(?i)(^|\s)error\b|mismatched XSPICE|can not be reused|time reversal|timestep too small|"
                   r"XSPICE time is behind|IC on non-existent node")


class RunError(Exception):
    pass


def point_deck(deck, index, label, header, netlist):
    """The bench deck for one point: its point parameter and label set, local includes read in."""
    body = "\n".join(wrap_deck.deck_body(deck, {}))
    body = body.replace("$ROOT", str(ROOT))
    body, points = re.subn(r"(?im)^\.param point=1\s*$", f".param point={index}", body)
    body, labels = re.subn(r"(?m)^set label = \w+\s*$", f"set label = {label}", body)
    if labels != 1 or (index > 1 and points != 1):
        raise RunError(f"{deck}: needs one 'set label' line and, for several points, one '.param point=1' line")
    return f"* {Path(deck).stem} point {label}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def run_point(deck_text, label, folder):
    path = folder / f"run_{label}.sp"
    log = folder / f"run_{label}.log"
    path.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    start = time.time()
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    bad = [line for line in log.read_text(errors="replace").splitlines() if FATAL.search(line)]
    if status != 0 or bad:
        raise RunError(f"point {label}: ngspice exit {status}; {bad[:3]}; see {log}")
    for suffix in ("txt", "ext"):
        if not (folder / f"{label}.{suffix}").is_file():
            raise RunError(f"point {label}: ngspice wrote no {label}.{suffix}; see {log}")
    print(f"point {label}: {cpu:.0f} CPU-s, {time.time() - start:.0f} s", file=sys.stderr)
    return cpu


def run_bench(bench, labels, folder, header, netlist, written=None):
    """Run every point of benches/BENCH.sp in its own ngspice process and return the CPU-seconds.

    written, when given, is a suffix that every point must leave in the folder, for example ".trn".
    """
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise RunError(f"{deck}: no such deck")
    total = 0.0
    for index, label in enumerate(labels, 1):
        print(f"running {bench} point {label}", file=sys.stderr)
        total += run_point(point_deck(deck, index, label, header, netlist), label, folder)
        if written and not (Path(folder) / f"{label}{written}").is_file():
            raise RunError(f"point {label}: ngspice wrote no {label}{written}")
    return total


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
            total = run_bench(bench, labels, folder, header, netlist, written)
        figures = read(folder)
    except (RunError, channel_figures.FigureError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not figures_only:
        print(f"cpu_s = {total:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="name of the deck in benches/ and of the figures")
    parser.add_argument("labels", nargs="+", help="the points' labels, in the order of their point index")
    parser.add_argument("--window", nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--ripple-frequency", default="100k")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"run_points: error: {missing} is not set; run this under signoff", file=sys.stderr)
        return 1
    try:
        total = run_bench(args.bench, args.labels, folder, header, netlist)
    except (RunError, OSError) as error:
        print(f"run_points: error: {error}", file=sys.stderr)
        return 1
    status = channel_figures.main([args.bench, *args.labels, "--dir", str(folder), "--window", *args.window,
                                   "--ripple-frequency", args.ripple_frequency])
    print(f"cpu_s = {total:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
