"""Tests of the Yosys JSON to SPICE netlist writer."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))

import spice_netlist  # noqa: E402

CELLS = """* two kit cells
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB
+ VPWR X
.ends
"""


def tiny_netlist(port_order, pin_order):
    ports = {
        "A": {"direction": "input", "bits": [2]},
        "B": {"direction": "input", "bits": [3]},
        "Y": {"direction": "output", "bits": [4, 5]},
    }
    nand = {"A": [2], "B": [3], "Y": [6]}
    buf = {"A": [6], "X": [4]}
    second = {"A": [6], "X": [5]}
    return {"modules": {"tiny": {
        "ports": {name: ports[name] for name in port_order},
        "cells": {
            "$abc$1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {pin: nand[pin] for pin in pin_order}},
            "$abc$2": {"type": "sky130_fd_sc_hd__buf_1", "connections": {pin: buf[pin] for pin in reversed(list(buf))}},
            "out1": {"type": "sky130_fd_sc_hd__buf_1", "connections": second},
        },
        "netnames": {"mid": {"hide_name": 0, "bits": [6]}},
    }}}


@pytest.fixture
def cell_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return path


def run(tmp_path, cell_file, netlist):
    source = tmp_path / "tiny.json"
    source.write_text(netlist if isinstance(netlist, str) else json.dumps(netlist))
    return subprocess.run([sys.executable, str(ROOT / "synth" / "spice_netlist.py"), str(source), str(cell_file), "tiny"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("port_order", [["A", "B", "Y"], ["Y", "B", "A"]])
@pytest.mark.parametrize("pin_order", [["A", "B", "Y"], ["Y", "B", "A"]])
def test_known_netlist(tmp_path, cell_file, port_order, pin_order):
    print(f"ports {port_order}, nand pins {pin_order}")
    result = run(tmp_path, cell_file, tiny_netlist(port_order, pin_order))
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("*")]
    names = {"A": ["A"], "B": ["B"], "Y": ["Y_0", "Y_1"]}
    expected_ports = ["VDDL", "VSS"] + [bit for name in port_order for bit in names[name]]
    assert lines[0] == ".subckt tiny " + " ".join(expected_ports)
    assert lines[1:] == [
        "Xu0 A B VSS VSS VDDL VDDL mid sky130_fd_sc_hd__nand2_1",
        "Xu1 mid VSS VSS VDDL VDDL Y_0 sky130_fd_sc_hd__buf_1",
        "Xout1 mid VSS VSS VDDL VDDL Y_1 sky130_fd_sc_hd__buf_1",
        ".ends tiny",
    ]


def test_pin_orders_join_continuations(cell_file):
    orders = spice_netlist.read_pin_orders(cell_file)
    assert orders["sky130_fd_sc_hd__buf_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_missing_input_fails(tmp_path, cell_file):
    result = subprocess.run([sys.executable, str(ROOT / "synth" / "spice_netlist.py"), str(tmp_path / "none.json"),
                             str(cell_file), "tiny"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_input_fails(tmp_path, cell_file):
    result = run(tmp_path, cell_file, '{"modules": {"tiny": {"ports": ')
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("fault", ["aliased ports", "constant port", "foreign cell", "unknown pin", "wrong top"])
def test_faulty_netlist_fails(tmp_path, cell_file, fault):
    netlist = tiny_netlist(["A", "B", "Y"], ["A", "B", "Y"])
    module = netlist["modules"]["tiny"]
    if fault == "aliased ports":
        module["ports"]["Y"]["bits"] = [4, 4]
    elif fault == "constant port":
        module["ports"]["Y"]["bits"] = [4, "0"]
    elif fault == "foreign cell":
        module["cells"]["$abc$1"]["type"] = "$_NAND_"
    elif fault == "unknown pin":
        module["cells"]["out1"]["connections"]["Z"] = [7]
    else:
        netlist["modules"] = {"other": module}
    result = run(tmp_path, cell_file, netlist)
    print(f"{fault}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""


def test_net_named_like_a_port_in_other_case(tmp_path, cell_file):
    # an internal net "a" would be the port A in SPICE, which ignores case
    netlist = tiny_netlist(["A", "B", "Y"], ["A", "B", "Y"])
    netlist["modules"]["tiny"]["netnames"] = {"a": {"hide_name": 0, "bits": [6]}}
    done = run(tmp_path, cell_file, netlist)
    assert done.returncode == 0, done.stderr
    nand = next(line for line in done.stdout.splitlines() if line.endswith("nand2_1"))
    output = nand.split()[-2]
    assert output.lower() != "a"
    assert output.lower() not in ("b", "y_0", "y_1")


def test_ports_differing_in_case_fail(tmp_path, cell_file):
    netlist = tiny_netlist(["A", "B", "Y"], ["A", "B", "Y"])
    ports = netlist["modules"]["tiny"]["ports"]
    ports["a"] = {"direction": "input", "bits": [7]}
    done = run(tmp_path, cell_file, netlist)
    assert done.returncode != 0
    assert "case" in done.stderr
