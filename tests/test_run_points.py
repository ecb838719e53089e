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


def test_point_deck_sets_load_start_and_stop(tmp_path):
    print("checking the load start and the stop time of a sized window")
    deck = tmp_path / "sized.sp"
    deck.write_text("* sized\n.param tload=3u\n.control\ntran 2n 11u 0 5n uic\nset label = only\n.endc\n.end\n")
    text = run_points.point_deck(deck, 1, "only", "/h", "/n", (4.5e-6, 9.25e-6))
    assert ".param tload=4.5e-06" in text and "tran 2n 9.250u 0 5n uic" in text
    bare = tmp_path / "bare.sp"
    bare.write_text("* bare\n.control\ntran 2n 11u 0 5n uic\nset label = only\n.endc\n.end\n")
    with pytest.raises(run_points.RunError):
        run_points.point_deck(bare, 1, "only", "/h", "/n", (4.5e-6, 9.25e-6))


def test_window_holds_the_predicted_periods():
    print("checking windows against the analysis's fire period")
    from analysis import model
    points = {"q1": {"label": "q1", "vout": "2.0", "iout": "50u", "vdd": ""},
              "q3": {"label": "q3", "vout": "-2.0", "iout": "-50u", "vdd": ""}}
    for corner in ("tt", "ss", "ff"):
        for name, point in points.items():
            start, stop = run_points.point_window(point, corner)
            vout = float(point["vout"])
            code = model.gear(vout, float(point["iout"].rstrip("u")) * 1e-6, None, corner).code
            expected = 3.0e-6 + (0.5e-6 if vout < 0 else 0) + (1e-6 if code in run_points.SERIES_CODES else 0)
            assert start == pytest.approx(expected)
            period = model.fire_period(vout, float(point["iout"].rstrip("u")) * 1e-6, None, corner)
            assert stop - start == pytest.approx(0.5e-6 + max(3.5 * period, 8e-6) + 0.75e-6, abs=1e-9)
            assert round(stop * 1e9, 6) == round(stop * 1e9)
    # a supply tone of 100 kHz needs ten microseconds
    start, stop = run_points.point_window(points["q1"], "tt", tone=100e3)
    assert stop - start >= 10.5e-6


def test_window_command(capsys):
    assert run_points.main(["window", "--vout=2.0", "--iout=50u", "--corner", "tt"]) == 0
    words = capsys.readouterr().out.split()
    assert words[:2] == ["window", "="] and 0 < float(words[2]) < float(words[3])
    assert run_points.main(["window", "--vout=9", "--iout=50u", "--corner", "tt"]) == 1


def test_search_deck_swaps_the_control_section():
    print("checking the threshold search deck built from a point's deck")
    text = run_points.point_deck(CASES / "two_point.sp", 1, "first", "/h.spice", "/n.spice")
    search = run_points.search_deck(text)
    assert "set label = first" not in search
    assert search.count(".control") == 1 and "print shift" in search
    assert "BSEARCH RET OUT" in search and ".param trelease=1" in search
    assert search.index(".include /n.spice") < search.index("BSEARCH")
    assert search.rstrip().endswith(".end") and search.count("\n.end\n") == 1


def test_search_deck_needs_one_control_section():
    with pytest.raises(run_points.RunError):
        run_points.search_deck("* none\n.param a=1\n.end\n")


def test_shift_follows_the_deck_body():
    text = run_points.with_shift("* deck\n.param threshold_shift=0\n.end\n", -4.25e-3)
    assert text.index(".param threshold_shift=0") < text.index(".param threshold_shift=-0.00425")
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1


def fake_ngspice(tmp_path, monkeypatch, printed):
    """Put an ngspice on PATH that prints the given lines and exits 0."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in printed))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{Path('/usr/bin')}:{Path('/bin')}")


@pytest.mark.parametrize("printed, shift", [
    (["shift = 2.792792e-03"], 2.792792e-3),
    (["shift = -1.1e-02"], -1.1e-2),
])
def test_search_reads_the_shift(tmp_path, monkeypatch, printed, shift):
    fake_ngspice(tmp_path, monkeypatch, printed)
    text = run_points.point_deck(CASES / "two_point.sp", 1, "first", "/h.spice", "/n.spice")
    found, _ = run_points.run_search(text, "first", tmp_path)
    assert found == pytest.approx(shift)


@pytest.mark.parametrize("printed", [
    [],
    ["shift = 1e-3", "shift = 2e-3"],
    ["shift = nan"],
    ["shift = 2.38e-02"],
    ["shift = -0.03"],
    ["shift = 1e-3", "Error: no such vector vcell"],
])
def test_search_without_a_threshold_fails(tmp_path, monkeypatch, printed):
    print("checking that a search with no, two, garbled or out-of-reach shifts fails:", printed)
    fake_ngspice(tmp_path, monkeypatch, printed)
    text = run_points.point_deck(CASES / "two_point.sp", 1, "first", "/h.spice", "/n.spice")
    with pytest.raises(run_points.RunError):
        run_points.run_search(text, "first", tmp_path)


def test_shares_deck_reads_an_operating_point():
    text = run_points.point_deck(CASES / "two_point.sp", 1, "first", "/h.spice", "/n.spice")
    shares = run_points.shares_deck(text)
    assert "\nop\n" in shares and "tap_ratio_out" in shares and "BSEARCH" not in shares
    assert shares.count(".control") == 1 and "set label = first" not in shares


@pytest.mark.parametrize("printed, good", [
    (["tap_ratio_out = 3.334901e-01", "tap_ratio_ref = 3.337628e-01"], True),
    (["tap_ratio_out = 3.334901e-01"], False),
    (["tap_ratio_out = 0.5", "tap_ratio_ref = 3.337628e-01"], False),
    (["tap_ratio_out = nan", "tap_ratio_ref = 3.337628e-01"], False),
])
def test_shares_are_read_near_one_third(tmp_path, monkeypatch, printed, good):
    print("checking the tap shares read from an operating point:", printed)
    fake_ngspice(tmp_path, monkeypatch, printed)
    text = run_points.point_deck(CASES / "two_point.sp", 1, "first", "/h.spice", "/n.spice")
    if good:
        shares, _ = run_points.run_shares(text, "first", tmp_path)
        assert shares == {"tap_ratio_out": pytest.approx(0.3334901), "tap_ratio_ref": pytest.approx(0.3337628)}
        deck = run_points.with_params(text, shares, "shares")
        assert deck.index("set label = first") < deck.index(".param tap_ratio_out=0.3334901 tap_ratio_ref=0.3337628")
    else:
        with pytest.raises(run_points.RunError):
            run_points.run_shares(text, "first", tmp_path)


def test_early_stop_runs_through_the_fire_counter(tmp_path):
    print("checking the deck of a run that stops once its window holds two periods")
    deck = tmp_path / "sized.sp"
    deck.write_text("* sized\n.param tload=3u\n.control\ntran 2n 11u 0 5n uic\nset label = only\n.endc\n.end\n")
    rule = {"fire_level": 1.65, "end_ratio": 1, "hold_until": 0.0}
    text = run_points.point_deck(deck, 1, "only", "/h", "/n", (4.5e-6, 19.25e-6), rule)
    assert "tran 2n" not in text
    assert "let window_start = 4.5e-06" in text and "let run_stop = 1.925e-05" in text
    assert "let fire_level = 1.65" in text and "let end_ratio = 1" in text
    assert text.index("let run_stop") < text.index(f"source {run_points.FIRES_CONTROL}") < text.index("set label = only")
    control = run_points.FIRES_CONTROL.read_text()
    for name in ("fire_level", "window_start", "run_stop", "hold_until", "end_ratio"):
        assert name in control
    assert "print window_stop" in control


def test_stop_rule_marks_end_ratios_and_the_tone():
    from analysis import model
    points = {"q1": {"label": "q1", "vout": "2.0", "iout": "50u", "vdd": ""},
              "zero": {"label": "zero", "vout": "0.24*vdd", "iout": "-50u", "vdd": ""}}
    for corner in ("tt", "ss", "ff"):
        vdd = model.CORNERS[corner]["vdd"]
        rule = run_points.stop_rule(points["q1"], corner)
        assert rule["fire_level"] == pytest.approx(vdd / 2) and rule["hold_until"] == 0
        assert rule["end_ratio"] == int(model.gear(2.0, 50e-6, None, corner).code in (0, 6))
        assert run_points.stop_rule(points["zero"], corner)["end_ratio"] == 1
    start, _ = run_points.point_window(points["q1"], "tt")
    toned = run_points.stop_rule(points["q1"], "tt", tone=100e3)
    assert toned["hold_until"] == pytest.approx(start + 10.5e-6)
    assert run_points.stop_rule(points["q1"], "tt", vdd=3.0)["fire_level"] == pytest.approx(1.5)


def test_cut_table_drops_the_padding(tmp_path):
    print("checking that a stopped run's table ends at the run's end")
    table = tmp_path / "p.txt"
    rows = ["time a"] + [f"{index * 2e-9:.6e} {0 if index > 5 else 1}" for index in range(10)]
    table.write_text("\n".join(rows) + "\n")
    run_points.cut_table(table, 10e-9)
    kept = table.read_text().splitlines()
    assert kept[0] == "time a" and len(kept) == 7 and kept[-1].startswith("1.000000e-08")
