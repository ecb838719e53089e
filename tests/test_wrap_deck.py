# Deck wrapper for plain runs

import sys
from pathlib import Path

import pytest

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


SECTION = """.lib {corner}
.param corner_factor=1

.include continuous/parameters_fet_{corner}.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl {corner}
"""


def make_kit(root, corners=("ss", "ff")):
    """A kit tree with the combined library's layout and empty model files."""
    combined = root / "sky130A/libs.tech/combined"
    for folder in ("continuous", "rescap"):
        (combined / folder).mkdir(parents=True, exist_ok=True)
    names = ["continuous/models_fet.spice"]
    names += [f"continuous/parameters_fet_{corner}.spice" for corner in ("ss", "ff", "tt")]
    for level in ("nom", "high", "low"):
        names += [f"continuous/parameters_res_{level}.spice", f"continuous/parameters_cap_{level}.spice"]
    for level in ("typical", "high", "low"):
        names += [f"rescap/res_{level}__cap_{level}.spice", f"rescap/res_{level}__cap_{level}__lin.spice"]
    for name in names:
        (combined / name).write_text("* empty\n")
    text = "".join(SECTION.format(corner=corner) for corner in corners)
    (combined / "sky130.lib.spice").write_text(text)
    hd = root / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    hd.mkdir(parents=True)
    (hd / "sky130_fd_sc_hd.spice").write_text("* cells\n")
    return combined


def kit_includes(text):
    return [line.split()[1] for line in text.split("\n") if line.startswith(".include") and "combined" in line]


def test_nominal_passives_load_the_kit_section(tmp_path, monkeypatch):
    print("checking that nominal passives load the corner's own kit section")
    combined = make_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param vout=1\n.end\n")
    text = wrap_deck.wrap(deck, "ss", 3.0, 1.6, -40, [], [])
    assert text == wrap_deck.wrap(deck, "ss", 3.0, 1.6, -40, [], [], passives="nominal")
    lines = text.split("\n")
    assert lines[0] == "* deck at ss, VDD 3.0 V, VDDL 1.6 V, -40 C"
    assert lines[1] == f".lib {combined / 'sky130.lib.spice'} ss"
    assert kit_includes(text) == []


def test_passive_corner_composes_the_section(tmp_path, monkeypatch):
    combined = make_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param vout=1\n.end\n")
    for corner, passives in (("ss", "low"), ("ff", "high")):
        print(f"checking {corner} devices with {passives} resistors and capacitors")
        text = wrap_deck.wrap(deck, corner, 3.0, 1.6, 27, [], [], passives=passives)
        assert text.split("\n")[0].endswith(f", {passives} R and C")
        assert ".lib " not in text
        assert ".param corner_factor=1" in text
        assert kit_includes(text) == [str(combined / name) for name in (
            f"continuous/parameters_fet_{corner}.spice",
            f"continuous/parameters_res_{passives}.spice",
            f"continuous/parameters_cap_{passives}.spice",
            "continuous/models_fet.spice",
            f"rescap/res_{passives}__cap_{passives}.spice",
            f"rescap/res_{passives}__cap_{passives}__lin.spice")]
        assert "_nom.spice" not in text and "typical" not in text


def test_passive_corner_refuses_a_section_it_cannot_change(tmp_path, monkeypatch):
    print("checking that a missing section or a section without nominal passives stops the wrapper")
    combined = make_kit(tmp_path, corners=("ss",))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(SystemExit, match="no section ff"):
        wrap_deck.wrap(deck, "ff", 3.6, 1.95, 85, [], [], passives="high")
    library = combined / "sky130.lib.spice"
    library.write_text(library.read_text().replace(".include rescap/res_typical__cap_typical__lin.spice\n", ""))
    with pytest.raises(SystemExit, match="res_typical__cap_typical__lin"):
        wrap_deck.wrap(deck, "ss", 3.0, 1.6, -40, [], [], passives="low")
    with pytest.raises(SystemExit, match="passives must be"):
        wrap_deck.wrap(deck, "ss", 3.0, 1.6, -40, [], [], passives="typical")


def test_passives_option_reaches_the_deck(tmp_path, monkeypatch):
    print("checking the --passives option end to end")
    make_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    out = tmp_path / "run.sp"
    wrap_deck.main(["--deck", str(deck), "--out", str(out), "--corner", "ff", "--passives", "high"])
    assert "parameters_res_high.spice" in out.read_text()
    wrap_deck.main(["--deck", str(deck), "--out", str(out), "--corner", "ff"])
    assert ".lib " in out.read_text() and "parameters_res" not in out.read_text()
    with pytest.raises(SystemExit):
        wrap_deck.main(["--deck", str(deck), "--out", str(out), "--passives", "typical"])
