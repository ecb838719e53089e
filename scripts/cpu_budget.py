#!/usr/bin/env python3
"""Sum the CPU time that the channel benches printed in a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
POINT = re.compile(r"^point (\w+): ([0-9.]+) CPU-s", re.M)


def budget(spec_dir):
    """CPU-seconds of every channel run under a sign-off run's spec folder, keyed by bench/corner."""
    runs = {}
    for log in sorted(Path(spec_dir).glob("*/*/command.log")):
        found = CPU.findall(log.read_text(errors="replace"))
        if found:
            runs[f"{log.parent.parent.name}/{log.parent.name}"] = float(found[-1])
    return runs


def point_runs(spec_dir):
    """CPU-seconds of every single ngspice run of a channel point, keyed by bench/corner/point."""
    runs = {}
    for log in sorted(Path(spec_dir).glob("*/*/command.log")):
        for label, seconds in POINT.findall(log.read_text(errors="replace")):
            runs[f"{log.parent.parent.name}/{log.parent.name}/{label}"] = float(seconds)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", help="the spec folder of a sign-off run, for example build/signoff/himquadcycler/spec")
    args = parser.parse_args(argv)
    runs = budget(args.spec_dir)
    if not runs:
        print(f"cpu_budget: error: no channel run printed its CPU time under {args.spec_dir}", file=sys.stderr)
        return 1
    longest = max(runs, key=runs.get)
    print(f"channel runs: {len(runs)}, {sum(runs.values()) / 60:.1f} CPU-minutes in all, "
          f"longest {longest} at {runs[longest] / 60:.1f} CPU-minutes")
    points = point_runs(args.spec_dir)
    if points:
        single = max(points, key=points.get)
        print(f"ngspice runs: {len(points)}, longest {single} at {points[single] / 60:.1f} CPU-minutes")
    for name in runs:
        print(f"  {name}: {runs[name] / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
