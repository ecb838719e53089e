#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as one SPICE subcircuit."""

import argparse
import json
import re
import sys

POWER = {"VPWR": "VDDL", "VPB": "VDDL", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ["VDDL", "VSS"]
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def read_pin_orders(spice_path):
    """Pin order of every subcircuit in the kit's SPICE file."""
    orders = {}
    try:
        text = open(spice_path).read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {spice_path}: {error}")

    # Join continuation lines before splitting
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            orders[words[1]] = pins
    if not orders:
        raise NetlistError(f"no subcircuits in {spice_path}")
    return orders


def port_names(module):
    """Flattened port names with their bit ids, in declaration order."""
    names = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            names.append((name, bits[0], port["direction"]))
        else:
            names += [(f"{name}_{index}", bit, port["direction"]) for index, bit in enumerate(bits)]
    return names


def build(netlist, pin_orders, top):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in the JSON netlist")
    module = modules[top]

    # Name nets after ports first
    # SPICE node names ignore case, so every name is kept apart from the others in lower case.
    net_names = {}
    ports = port_names(module)
    for name, bit, direction in ports:
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is tied to constant {bit}; give it a tie cell")
        if bit in net_names:
            raise NetlistError(f"ports {net_names[bit]} and {name} share one net; give one a buffer")
        net_names[bit] = name
    used = {name.lower() for name in [*net_names.values(), *SUPPLY_PORTS]}
    if len(used) != len(net_names) + len(SUPPLY_PORTS):
        raise NetlistError("two ports differ only in case, which SPICE reads as one node")

    # Name the remaining nets after Yosys names where they are clean
    for name, info in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in net_names:
                continue
            base = name if len(info["bits"]) == 1 else f"{name}_{index}"
            base = re.sub(r"[^A-Za-z0-9_]", "_", base).strip("_") or "n"
            if info.get("hide_name") or base.lower() in used:
                base = f"n{bit}"
            while base.lower() in used:
                base += "_"
            net_names[bit] = base
            used.add(base.lower())

    lines = [f".subckt {top} " + " ".join(SUPPLY_PORTS + [name for name, _, _ in ports])]
    labels = set()
    for number, (instance, cell) in enumerate(sorted(module.get("cells", {}).items())):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX):
            raise NetlistError(f"cell {instance} is {kind}, not a kit standard cell")
        if kind not in pin_orders:
            raise NetlistError(f"cell type {kind} is missing from the kit's SPICE file")
        connections = cell.get("connections", {})
        nodes = []
        for pin in pin_orders[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                # Unused outputs get a net of their own
                nodes.append(f"{re.sub(r'[^A-Za-z0-9_]', '_', instance).strip('_')}_{pin}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} has {len(bits)} bits")
            if isinstance(bits[0], str):
                raise NetlistError(f"pin {pin} of {instance} is tied to constant {bits[0]}; give it a tie cell")
            nodes.append(net_names.get(bits[0], f"n{bits[0]}"))
        extra = set(connections) - set(pin_orders[kind])
        if extra:
            raise NetlistError(f"{instance} connects pins {sorted(extra)} that {kind} does not have")
        # Number the cells that Yosys named itself
        label = f"u{number}" if instance.startswith("$") else re.sub(r"[^A-Za-z0-9_]", "_", instance).strip("_")
        while label in labels:
            label += "_"
        labels.add(label)
        lines.append(f"X{label} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("cell_spice")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        with open(args.json_netlist) as handle:
            netlist = json.load(handle)
        text = build(netlist, read_pin_orders(args.cell_spice), args.top)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(f"* {args.top} from {args.json_netlist}\n" + text)
    print(f"spice_netlist: wrote {text.count(chr(10) + 'X')} cells of {args.top}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
