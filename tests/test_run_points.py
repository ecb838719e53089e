# Channel bench runner

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_points  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_point_deck_sets_point_and_label():
    print("checking the deck of the second point")
    text = run_points.point_deck(CASES / "two_point.sp", 2, "second", "/h.spice", "/n.spice")
    assert ".param point=2" in text
    assert ".param point=1" not in text
    assert "set label = second" in text and "set label = first" not in text
    assert text.index(".include /h.spice") < text.index(".include /n.spice") < text.index(".param point=2")
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1


def test_point_deck_without_label_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.param point=1\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(run_points.RunError):
        run_points.point_deck(deck, 1, "p", "/h", "/n")


def test_second_point_needs_point_parameter(tmp_path):
    deck = tmp_path / "single.sp"
    deck.write_text("* single\n.control\ntran 1n 10n\nset label = only\n.endc\n.end\n")
    run_points.point_deck(deck, 1, "only", "/h", "/n")
    with pytest.raises(run_points.RunError):
        run_points.point_deck(deck, 2, "other", "/h", "/n")


@pytest.mark.parametrize("line", [
    "Instance: a.xdut.xctl.acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 7/0.",
    "This VVP simulation has already run and can not be reused",
    "Error: no such vector out",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "Warning : IC on non-existent node - xdut.xctl.xu191.a_761_289#, ignored",
])
def test_fatal_lines(line):
    assert run_points.FATAL.search(line)


@pytest.mark.parametrize("line", [
    "Warning: redefinition of .subckt sky130_fd_sc_hd__buf_1, ignored",
    "Reference value :  2.00000e-11",
    "Using KLU as Direct Linear Solver",
])
def test_benign_lines(line):
    assert not run_points.FATAL.search(line)


def test_runner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert run_points.main(["tracking", "pos", "--window", "1e-6", "2e-6"]) == 1
