#!/usr/bin/env python3
"""Controller logic bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HD_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
HD_MODELS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(HD_VERILOG / "primitives.v"), str(HD_VERILOG / "sky130_fd_sc_hd.v")]

RTL = Path("rtl/controller.sv")
NETLIST = Path("build/synth/controller_synth.v")
NETLIST_SOURCES = (RTL, Path("synth/controller.ys"))
BENCH = Path("tests/controller/tb_controller.sv")
RESET_BENCH = Path("tests/controller/tb_reset.sv")

COMPILE_SECONDS = 120
RUN_SECONDS = 300
SYNTH_SECONDS = 600

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
RESULT = re.compile(r"  (pass|FAIL)  \S.*")
RESET_SUMMARY = re.compile(r"(\d+) samples, (\d+) unknown")
RESET_SCENARIO = re.compile(r"  (\S.*): (\d+) samples, (\d+) unknown")
HEADING = re.compile(r"[a-z][a-z -]*")
NOTE = re.compile(r"    +\S.*")


class BenchError(Exception):
    """A run that gives no count: it did not compile, crashed, timed out or printed what cannot be read."""


def progress(message):
    print(f"logic_bench: {message}", file=sys.stderr, flush=True)


def tally(text, summary_line, count_line, names, kind):
    """Add up the counts of a testbench's result lines and check them against its summary line.

    count_line(line) gives the line's two counts, or None for a line that is not a result. Returns the
    summary's two counts.
    """
    summary = None
    totals = [0, 0]
    for number, line in enumerate(text.splitlines(), 1):
        if summary is not None:
            raise BenchError(f"line {number} follows the summary: {line!r}")
        match = summary_line.fullmatch(line)
        counts = None if match else count_line(line)
        if match:
            summary = int(match[1]), int(match[2])
        elif counts:
            totals = [total + count for total, count in zip(totals, counts)]
        elif not (HEADING.fullmatch(line) or NOTE.fullmatch(line)):
            raise BenchError(f"unparsed line {number}: {line!r}")

    if summary is None:
        raise BenchError(f"no 'N {names[0]}, M {names[1]}' line")
    if summary != tuple(totals):
        raise BenchError(f"the summary says {summary[0]} {names[0]} and {summary[1]} {names[1]}, "
                         f"the {kind} lines {totals[0]} and {totals[1]}")
    return summary


def read_checks(text):
    """Return (passed, failed) from the output of tb_controller."""
    def count_line(line):
        result = RESULT.fullmatch(line)
        return ((1, 0) if result[1] == "pass" else (0, 1)) if result else None

    passed, failed = tally(text, SUMMARY, count_line, ("passed", "failed"), "check")
    if passed + failed == 0:
        raise BenchError("no check ran")
    return passed, failed


def read_unknown(text):
    """Return (samples, unknown output bits) from the output of tb_reset."""
    def count_line(line):
        scenario = RESET_SCENARIO.fullmatch(line)
        return (int(scenario[2]), int(scenario[3])) if scenario else None

    samples, unknown = tally(text, RESET_SUMMARY, count_line, ("samples", "unknown"), "scenario")
    if samples == 0:
        raise BenchError("no sample was taken")
    return samples, unknown


def figures(check_runs, reset_runs):
    """Bench figures from (passed, failed) of each testbench run and (samples, unknown) of each reset run."""
    return {
        "failures": sum(failed for _, failed in check_runs) + sum(unknown for _, unknown in reset_runs),
        "checks": sum(passed + failed for passed, failed in check_runs),
        "reset_samples": sum(samples for samples, _ in reset_runs),
        "unknown_outputs": sum(unknown for _, unknown in reset_runs),
    }


def command(arguments, seconds, what):
    """Run a command and return (exit status, its output with stderr merged)."""
    try:
        done = subprocess.run(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {seconds} s") from None
    except OSError as error:
        raise BenchError(f"{what} did not start: {error}") from None
    return done.returncode, done.stdout


def tail(text, lines=10):
    return "\n".join(text.splitlines()[-lines:])


def ensure_netlist():
    """Run make synth if the netlist is missing or older than its sources."""
    if NETLIST.exists() and all(NETLIST.stat().st_mtime >= source.stat().st_mtime for source in NETLIST_SOURCES):
        return
    progress(f"{NETLIST} is missing or older than its sources, running make synth")
    status, output = command(["make", "synth"], SYNTH_SECONDS, "make synth")
    if status != 0 or not NETLIST.exists():
        raise BenchError(f"make synth failed (exit {status}):\n{tail(output)}")


def simulate(name, bench, design, folder):
    """Compile and run one testbench and return its output."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"

    # Compile against the kit's functional models
    progress(f"{name}: compiling {bench} with {design}")
    status, output = command(["iverilog", "-g2012", "-o", str(image), str(bench), str(design)] + HD_MODELS,
                             COMPILE_SECONDS, f"{name}: iverilog")
    if status != 0:
        raise BenchError(f"{name}: iverilog failed (exit {status}):\n{tail(output)}")

    # Run the image
    progress(f"{name}: running")
    status, output = command(["vvp", "-n", str(image)], RUN_SECONDS, f"{name}: vvp")
    log.write_text(output)
    if status not in (0, 1):
        raise BenchError(f"{name}: vvp ended abnormally (exit {status}), log {log}:\n{tail(output)}")
    return status, output


def check_status(name, status, failures):
    """Both testbenches end with $finish_and_return(1) exactly when something failed."""
    if status != (1 if failures else 0):
        raise BenchError(f"{name}: vvp exit {status} does not agree with {failures} failures in its output")


def run(folder):
    ensure_netlist()
    check_runs = []
    reset_runs = []

    # Run the controller testbench on the RTL and on the netlist
    for name, design in (("rtl", RTL), ("netlist", NETLIST)):
        status, output = simulate(name, BENCH, design, folder)
        passed, failed = read_checks(output)
        check_status(name, status, failed)
        progress(f"{name}: {passed} passed, {failed} failed")
        check_runs.append((passed, failed))

    # Run the reset test on the netlist
    status, output = simulate("reset", RESET_BENCH, NETLIST, folder)
    samples, unknown = read_unknown(output)
    check_status("reset", status, unknown)
    progress(f"reset: {samples} samples, {unknown} unknown output bits")
    reset_runs.append((samples, unknown))

    return figures(check_runs, reset_runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="folder for images and logs (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(ROOT)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        results = run(folder)
    except BenchError as error:
        progress(f"error: {error}")
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    progress(f"{cpu:.1f} CPU-s")

    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
