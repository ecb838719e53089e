#!/usr/bin/env python3
"""Wrap a bench deck with the kit's models and the project's cells for a plain ngspice run."""

import argparse
import re
import os
import sys
from pathlib import Path


def deck_body(deck, params, title=True):
    """The deck's lines with the project's includes read in, less its title, its .end and its own kit model lines."""
    deck = Path(deck)
    lines = deck.read_text().split("\n")[1 if title else 0:]
    kept = []
    for line in lines:
        word = line.strip().lower()
        if word == ".end" or (word.startswith((".lib", ".include", ".inc ")) and "sky130" in word and "libs." in word):
            continue
        match = re.match(r"\s*\.inc\w*\s+['\"]?([^'\"\s]+)", line, re.I)
        if match and (deck.parent / match[1]).is_file():
            kept += deck_body(deck.parent / match[1], params, title=False)
            continue
        if word.startswith(".param"):
            # Replace only assignments, never a comparison such as point == 1 inside an expression
            for name, value in params.items():
                if value is None:
                    continue
                line, count = re.subn(rf"(?i)(?<![\w.=!<>]){re.escape(name)}\s*=(?!=)\s*(\{{[^}}]*\}}|\S+)",
                                      f"{name}={value}", line)
                if count:
                    params[name] = None
        kept.append(line.replace("$ROOT", str(Path.cwd())))
    return kept


PASSIVES = ("nominal", "high", "low")


def corner_section(kit_lib, corner, passives):
    """The corner's .lib section from the kit, with its resistor and capacitor corner set to passives."""
    if passives == "nominal":
        return [f".lib {kit_lib} {corner}"]
    kit_lib = Path(kit_lib)
    lines = kit_lib.read_text().split("\n")
    try:
        start = next(i for i, line in enumerate(lines) if line.split() == [".lib", corner])
        end = next(i for i in range(start, len(lines)) if lines[i].split() == [".endl", corner])
    except StopIteration:
        raise SystemExit(f"wrap_deck: no section {corner} in {kit_lib}") from None

    # Swap every nominal passive file for the chosen one, and refuse a section that lacks one of them
    swaps = {"parameters_res_nom.spice": f"parameters_res_{passives}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{passives}.spice",
             "res_typical__cap_typical.spice": f"res_{passives}__cap_{passives}.spice",
             "res_typical__cap_typical__lin.spice": f"res_{passives}__cap_{passives}__lin.spice"}
    found = set()
    section = [f"* {corner} devices, {passives} resistors and capacitors"]
    for line in lines[start + 1:end]:
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if not match:
            section.append(line)
            continue
        path = Path(match[1])
        if path.name in swaps:
            found.add(path.name)
            path = path.with_name(swaps[path.name])
        path = kit_lib.parent / path
        if not path.is_file():
            raise SystemExit(f"wrap_deck: missing file {path}")
        section.append(f".include {path}")
    missing = sorted(set(swaps) - found)
    if missing:
        raise SystemExit(f"wrap_deck: section {corner} of {kit_lib} has no {', '.join(missing)}")
    return section


def wrap(deck, corner, vdd, vddl, temp, cells, params, passives="nominal"):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_lib = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    hd_cells = Path(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for needed in (kit_lib, hd_cells, deck, *cells):
        if not Path(needed).is_file():
            raise SystemExit(f"wrap_deck: missing file {needed}")
    if passives not in PASSIVES:
        raise SystemExit(f"wrap_deck: passives must be one of {', '.join(PASSIVES)}, not {passives!r}")

    # Load the kit section whole when the passives are nominal, else compose it as sign-off does
    title = f"* {Path(deck).stem} at {corner}, VDD {vdd} V, VDDL {vddl} V, {temp} C"
    if passives != "nominal":
        title += f", {passives} R and C"
    lines = [title]
    lines += corner_section(kit_lib, corner, passives)
    lines += [f".include {hd_cells}"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines += [f".temp {temp}", f".param vdd={vdd} vddl={vddl}"]

    # Replace the deck's own values of the given parameters, or add them
    wanted = dict(params)
    lines += deck_body(deck, wanted)
    lines += [f".param {name}={value}" for name, value in wanted.items() if value is not None]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vddl", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--passives", default="nominal", choices=PASSIVES,
                        help="resistor and capacitor corner, nominal unless given")
    parser.add_argument("--param", action="append", default=[], help="name=value, after the deck's own")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    params = []
    for item in args.param:
        name, sep, value = item.partition("=")
        if not sep or not name or not value:
            raise SystemExit(f"wrap_deck: --param needs name=value, not {item!r}")
        params.append((name, value))
    text = wrap(args.deck, args.corner, args.vdd, args.vddl, args.temp, args.cells, params, args.passives)
    Path(args.out).write_text(text)
    print(f"wrap_deck: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
