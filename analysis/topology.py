# Gearbox topology and charge flow

import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "controller.sv"
POWER_STAGE = ROOT / "cells" / "power_stage.spice"

FINGER_WIDTH = 5.0
FINGER_LENGTH = 0.5
RAILS = ("VDD", "VSS")
FIXED = ("VDD", "VSS", "OUT")
CLAIMED = (Fraction(0), Fraction(1, 4), Fraction(1, 3), Fraction(1, 2), Fraction(2, 3), Fraction(3, 4), Fraction(1))


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    number: int
    ends: tuple
    nfet: float
    pfet: float

    @property
    def name(self):
        return f"S{self.number}"

    @property
    def to_out(self):
        return "OUT" in self.ends


@dataclass(frozen=True)
class Capacitor:
    number: int
    top: str
    bottom: str
    units: int
    width: float
    length: float


@dataclass(frozen=True)
class Stage:
    switches: dict
    capacitors: dict


@dataclass(frozen=True)
class ChargeFlow:
    code: int
    ratio: Fraction
    capacitor: dict
    switch: dict


def read_decode(path=CONTROLLER):
    """Switch sets of every ratio code from the controller's enable decode, as {code: (phase 1, phase 2)}."""
    if not Path(path).is_file():
        raise TopologyError(f"{path} not found")
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    blocks = [body for body in re.findall(r"\bcase\s*\(\s*\w+\s*\)(.*?)\bendcase", text, re.S)
              if re.search(r"\b(?:E|phase)[12]\[\d+\]\s*=\s*1", body)]
    if len(blocks) != 1:
        raise TopologyError(f"{path}: expected one case decode of the switch enables, found {len(blocks)}")
    body = blocks[0]
    items = re.split(r"3'd(\d)\s*:", body)
    decode = {}
    for code, item in zip(items[1::2], items[2::2]):
        item = item.split("default")[0]
        enables = re.findall(r"\b(?:E|phase)([12])\[(\d+)\]\s*=\s*1\b", item)
        phases = ({int(bit) + 1 for phase, bit in enables if phase == "1"},
                  {int(bit) + 1 for phase, bit in enables if phase == "2"})
        decode[int(code)] = (frozenset(phases[0]), frozenset(phases[1]))
    if sorted(decode) != list(range(7)):
        raise TopologyError(f"{path}: decode lists codes {sorted(decode)}, expected 0..6")
    return decode


def read_stage(path=POWER_STAGE):
    """Switches and flying capacitors of the power stage netlist."""
    if not Path(path).is_file():
        raise TopologyError(f"{path} not found")
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    header = re.search(r"^\.subckt\s+power_stage\b([^\n]*)", text, re.M | re.I)
    if not header:
        raise TopologyError(f"{path}: no .subckt power_stage")
    params = {name: float(value) for name, value in re.findall(r"(\w+)\s*=\s*([\d.]+)", header[1].split("params:")[-1])}

    # Count 5 um fingers, from m= (a number or a subcircuit parameter) and w
    switches = {}
    for number, drain, source, device, settings in re.findall(
            r"^XS(\d+)[NP]?\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__([np])fet_g5v0d10v5\b([^\n$]*)", text, re.M):
        number = int(number)
        values = dict(re.findall(r"(\w+)\s*=\s*\{?\s*([\w.]+)\s*\}?", settings))
        try:
            count = values.get("m", "1")
            count = params[count] if count in params else float(count)
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise TopologyError(f"{path}: cannot read the size of S{number}") from None
        if abs(length - FINGER_LENGTH) > 1e-9:
            raise TopologyError(f"{path}: S{number} has l={length}, the resistance table holds l={FINGER_LENGTH}")
        fingers = count * width / FINGER_WIDTH
        ends = tuple(sorted((drain, source)))
        old = switches.get(number, Switch(number, ends, 0, 0))
        if old.ends != ends:
            raise TopologyError(f"{path}: the halves of S{number} join different nodes")
        nfet = old.nfet + (fingers if device == "n" else 0)
        pfet = old.pfet + (fingers if device == "p" else 0)
        switches[number] = Switch(number, ends, nfet, pfet)
    if sorted(switches) != list(range(1, 15)):
        raise TopologyError(f"{path}: found switches {sorted(switches)}, expected S1..S14")

    capacitors = {}
    for number, _, top, bottom, width, length in re.findall(
            r"^XC(\d+)_(\d+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", text, re.M):
        number = int(number)
        old = capacitors.get(number)
        if old and (old.top, old.bottom, old.width, old.length) != (top, bottom, float(width), float(length)):
            raise TopologyError(f"{path}: C{number} units differ")
        units = old.units + 1 if old else 1
        capacitors[number] = Capacitor(number, top, bottom, units, float(width), float(length))
    if sorted(capacitors) != [1, 2, 3]:
        raise TopologyError(f"{path}: found capacitors {sorted(capacitors)}, expected C1..C3")
    return Stage(switches, capacitors)


def solve_charge_flow(code, closed, stage):
    """Charge-flow vectors of one ratio for one unit of charge into OUT per period.

    Unknowns are the charge through every capacitor in each phase and through every closed switch.
    KCL holds at each plate in each phase and each capacitor returns to its charge over the period.
    """
    columns = []
    for number in stage.capacitors:
        columns += [("C", number, 0), ("C", number, 1)]
    for phase in (0, 1):
        columns += [("S", number, phase) for number in sorted(closed[phase])]
    index = {column: position for position, column in enumerate(columns)}

    def ends(column):
        kind, number, _ = column
        if kind == "C":
            capacitor = stage.capacitors[number]
            return capacitor.top, capacitor.bottom
        return stage.switches[number].ends

    plates = sorted({node for capacitor in stage.capacitors.values() for node in (capacitor.top, capacitor.bottom)})
    rows, rhs = [], []

    # Balance every plate in each phase
    for phase in (0, 1):
        for node in plates:
            row = np.zeros(len(columns))
            for column in columns:
                if column[2] != phase:
                    continue
                first, second = ends(column)
                row[index[column]] += (node == second) - (node == first)
            rows.append(row)
            rhs.append(0.0)

    # Return each capacitor to its charge
    for number in stage.capacitors:
        row = np.zeros(len(columns))
        row[index[("C", number, 0)]] = row[index[("C", number, 1)]] = 1
        rows.append(row)
        rhs.append(0.0)

    # Deliver one unit into OUT
    def inflow(node):
        row = np.zeros(len(columns))
        for column in columns:
            first, second = ends(column)
            row[index[column]] += (node == second) - (node == first)
        return row

    rows.append(inflow("OUT"))
    rhs.append(1.0)
    matrix = np.array(rows)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(rhs), rcond=None)
    if rank < len(columns) or not np.allclose(matrix @ solution, rhs, atol=1e-9):
        raise TopologyError(f"ratio code {code}: the charge-balance equations have no unique solution")
    solution = np.where(np.abs(solution) < 1e-12, 0.0, solution)

    # Read the ratio from the supply charge
    supply = -inflow("VDD") @ solution
    ratio = Fraction(supply).limit_denominator(12)
    capacitor = {number: solution[index[("C", number, 0)]] for number in stage.capacitors}
    switch = {number: solution[index[("S", number, phase)]] for phase in (0, 1) for number in closed[phase]}
    return ChargeFlow(code, ratio, capacitor, switch)


def charge_flows(decode=None, stage=None):
    """Charge-flow vectors of every ratio code, checked against the ratio each code claims."""
    decode = decode or read_decode()
    stage = stage or read_stage()
    flows = {}
    for code, closed in sorted(decode.items()):
        flow = solve_charge_flow(code, closed, stage)
        if flow.ratio != CLAIMED[code]:
            raise TopologyError(f"ratio code {code} gives {flow.ratio}, not {CLAIMED[code]}")
        flows[code] = flow
    return flows


def pinned_voltages(closed_phase, stage, vdd, vout, sources=FIXED):
    """Capacitor voltages that one phase fixes, where both plates reach a source through closed switches."""
    potential = propagate(closed_phase, stage, vdd, vout, {}, sources)
    return {number: potential[capacitor.top] - potential[capacitor.bottom]
            for number, capacitor in stage.capacitors.items()
            if capacitor.top in potential and capacitor.bottom in potential}


def propagate(closed_phase, stage, vdd, vout, capacitor_voltage, sources=FIXED):
    """Node potentials reached from the sources through closed switches and charged capacitors."""
    level = {"VDD": vdd, "VSS": 0.0, "OUT": vout}
    potential = {node: level[node] for node in sources}
    links = [(stage.switches[number].ends, 0.0) for number in closed_phase]
    for number, voltage in capacitor_voltage.items():
        capacitor = stage.capacitors[number]
        links.append(((capacitor.top, capacitor.bottom), voltage))
    changed = True
    while changed:
        changed = False
        for (first, second), voltage in links:
            if first in potential and second not in potential and second not in FIXED:
                potential[second] = potential[first] - voltage
                changed = True
            elif second in potential and first not in potential and first not in FIXED:
                potential[first] = potential[second] + voltage
                changed = True
    return potential
