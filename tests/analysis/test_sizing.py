# Capacitor sizing figures

import pytest

from analysis import model, sizing

DRAWN = tuple(value * 1e12 for value in model.drawn_capacitance())


def test_area_at_two_femtofarads_a_square_micron():
    # 251.5 pF at 2 fF/um2 is 0.1258 mm2, under the 0.15 mm2 budget
    assert sizing.area(DRAWN) == pytest.approx(125750, rel=1e-3)
    assert sizing.area((100, 100, 100)) == pytest.approx(sizing.AREA_BUDGET)


def test_margin_of_the_tightest_case():
    choice = model.gear(2.0, 50e-6, 3.0, "ss")
    assert choice.code == 5
    assert sizing.margin(DRAWN) == pytest.approx(choice.capacity / (model.MARGIN * 50e-6) - 1)

    # Larger capacitors carry more, never twice as much for a third more capacitance
    larger = sizing.margin(tuple(value * 4 / 3 for value in DRAWN))
    assert sizing.margin(DRAWN) < larger < 2 * (1 + sizing.margin(DRAWN)) - 1


def test_charges_at_the_largest_headroom():
    found = sizing.charges(DRAWN)
    table = {row["code"]: row["charge_at_largest"] for row in model.ratio_table("ff")}
    print({f"{code} {corner}": round(charge * 1e12) for (code, corner), charge in found.items()})
    assert found[(1, "ff")] == pytest.approx(table[1], rel=1e-6)

    # 1/4 at VDD/4 on 3.6 V: 0.9 V over R_out f, about 2.4 kohm x 1 MHz
    assert 330e-12 < found[(1, "ff")] < 420e-12

    # Halving every capacitor moves the worst charge down
    assert sizing.worst_over_limit(tuple(value / 2 for value in DRAWN)) < sizing.worst_over_limit(DRAWN)


def test_capacity_cases_cover_the_two_volt_points():
    cases = sizing.capacity_cases()
    named = {(case["code"], case["corner"], case["point"]) for case in cases}
    assert (5, "ss", "+2.0 V +50 uA") in named
    assert (4, "tt", "+2.0 V +50 uA") in named
    assert (3, "ff", "+2.0 V -50 uA") in named
    assert len(cases) == 12
