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


def wrap(deck, corner, vdd, vddl, temp, cells, params):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_lib = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    hd_cells = Path(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for needed in (kit_lib, hd_cells, deck, *cells):
        if not Path(needed).is_file():
            raise SystemExit(f"wrap_deck: missing file {needed}")

    # The corner's passives stay nominal here; sign-off swaps them in its own runs.
    lines = [f"* {Path(deck).stem} at {corner}, VDD {vdd} V, VDDL {vddl} V, {temp} C",
             f".lib {kit_lib} {corner}",
             f".include {hd_cells}"]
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
    parser.add_argument("--param", action="append", default=[], help="name=value, after the deck's own")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    params = []
    for item in args.param:
        name, sep, value = item.partition("=")
        if not sep or not name or not value:
            raise SystemExit(f"wrap_deck: --param needs name=value, not {item!r}")
        params.append((name, value))
    text = wrap(args.deck, args.corner, args.vdd, args.vddl, args.temp, args.cells, params)
    Path(args.out).write_text(text)
    print(f"wrap_deck: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
