# Charge-flow analysis command line

import argparse
import re
import sys
from fractions import Fraction

from . import model, points, sizing


def number(text):
    try:
        return points.evaluate(text, {})
    except model.AnalysisError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def corner_name(text):
    try:
        model.check_corner(text)
    except model.AnalysisError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return text


def print_table(corner, vdd):
    vdd = model.CORNERS[corner]["vdd"] if vdd is None else vdd
    capacitance = model.drawn_capacitance()
    print(f"corner {corner}, VDD {vdd} V, C1 C2 C3 = "
          + " ".join(f"{value * 1e12:.1f}" for value in model.drawn_capacitance(corner))
          + f" pF, {model.FIRE_RATE / 1e6:g} MHz of fires, {model.PHASE_TIME * 1e9:g} ns phases")
    print(f"{'code':>4} {'ratio':>5} {'a_c (C1 C2 C3)':>16} {'R_SSL':>8} {'R_FSL':>8} {'R_out':>8} "
          f"{'largest dV':>10} {'at V(OUT)':>9} {'charge':>8}")
    for row in model.ratio_table(corner, vdd, capacitance):
        a_c = " ".join(str(Fraction(value).limit_denominator(12)) for value in row["a_c"])
        over = " over 300 pC" if row["charge_at_largest"] > model.CHARGE_LIMIT else ""
        print(f"{row['code']:>4} {str(row['ratio']):>5} {a_c:>16} {row['r_ssl'] / 1e3:>6.2f} k {row['r_fsl'] / 1e3:>6.2f} k "
              f"{row['r_out'] / 1e3:>6.2f} k {row['largest_headroom']:>8.3f} V {row['vout_at_largest']:>7.3f} V "
              f"{row['charge_at_largest'] * 1e12:>5.0f} pC{over}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis", description="Gearbox charge-flow analysis")
    commands = parser.add_subparsers(dest="command", required=True)

    gear = commands.add_parser("gear", help="best ratio for one point")
    gear.add_argument("--vout", type=number, required=True, help="cell voltage V(OUT)-V(RET)")
    gear.add_argument("--iout", type=number, required=True, help="current out of OUT into the cell")
    gear.add_argument("--vdd", type=number, help="supply, the corner's own by default")
    gear.add_argument("--corner", type=corner_name, default="tt")

    period = commands.add_parser("period", help="steady fire period and charge a fire of one point")
    period.add_argument("--vout", type=number, required=True, help="cell voltage V(OUT)-V(RET)")
    period.add_argument("--iout", type=number, required=True, help="current out of OUT into the cell")
    period.add_argument("--vdd", type=number, help="supply, the corner's own by default")
    period.add_argument("--corner", type=corner_name, default="tt")

    table = commands.add_parser("table", help="per-ratio table at a corner")
    table.add_argument("--corner", type=corner_name, default="tt")
    table.add_argument("--vdd", type=number)

    commands.add_parser("size", help="flying capacitor sizing")

    include = commands.add_parser("include", help="write the benches' gear include")
    include.add_argument("--points", required=True)
    include.add_argument("--out", required=True)

    listing = commands.add_parser("points", help="gear of every bench point at a corner")
    listing.add_argument("--points", required=True)
    listing.add_argument("--corner", type=corner_name, default="tt")
    listing.add_argument("--vdd", type=number, help="force VDD for every point")

    timing = commands.add_parser("periods", help="predicted fire period of every bench point at a corner")
    timing.add_argument("--points", required=True)
    timing.add_argument("--corner", type=corner_name, default="tt")
    timing.add_argument("--vdd", type=number, help="force VDD for every point")

    # Join negative values to their options, since argparse reads -50u as an option
    argv = list(sys.argv[1:] if argv is None else argv)
    for index in range(len(argv) - 2, -1, -1):
        if argv[index] in ("--vout", "--iout", "--vdd") and re.match(r"-[\d.]", argv[index + 1]):
            argv[index:index + 2] = [f"{argv[index]}={argv[index + 1]}"]
    args = parser.parse_args(argv)
    try:
        if args.command == "gear":
            choice = model.gear(args.vout, args.iout, args.vdd, args.corner)
            print(f"gear = {choice.code}")
            print(("flagged, " if choice.flagged else "") + choice.reason)
        elif args.command == "period":
            choice = model.gear(args.vout, args.iout, args.vdd, args.corner)
            print(f"period_us = {model.fire_period(args.vout, args.iout, args.vdd, args.corner) * 1e6:.3f}")
            print(f"charge_pc = {choice.charge_per_fire * 1e12:.1f}")
        elif args.command == "table":
            print_table(args.corner, args.vdd)
        elif args.command == "size":
            print("\n".join(sizing.report(sizing.size(progress=True))))
        elif args.command == "include":
            lines = points.write_include(args.points, args.out)
            print(f"wrote {args.out} with {len(lines) - 1} gears")
        elif args.command == "points":
            for label, code in points.gears(points.read_points(args.points), args.corner, args.vdd).items():
                print(f"{label} = {code}")
        elif args.command == "periods":
            for label, period in points.periods(points.read_points(args.points), args.corner, args.vdd).items():
                print(f"{label}_period_us = {period * 1e6:.3f}")
    except model.AnalysisError as error:
        print(f"python3 -m analysis {args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
