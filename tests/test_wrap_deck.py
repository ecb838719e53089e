# Deck wrapper for plain runs

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wrap_deck  # noqa: E402


def test_parameter_replaces_assignment_only(tmp_path):
    print("checking that a parameter replaces its assignment and leaves comparisons alone")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param point=1\n.param vout={point == 1 ? 1.5 : -1.5}\n.param gear={gear_q1}\n.end\n")
    params = {"point": "2", "gear": "4"}
    lines = wrap_deck.deck_body(deck, params)
    assert ".param point=2" in lines
    assert ".param vout={point == 1 ? 1.5 : -1.5}" in lines
    assert ".param gear=4" in lines
    assert params == {"point": None, "gear": None}


def test_missing_parameter_is_added(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param vout=1\n.end\n")
    params = {"iout": "20u"}
    wrap_deck.deck_body(deck, params)
    assert params == {"iout": "20u"}
