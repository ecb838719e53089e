# Output resistance, charge and gear choice

import re
from pathlib import Path

import pytest

from analysis import model, points, topology

ROOT = Path(__file__).resolve().parents[2]

DRAWN = model.drawn_capacitance()


def test_drawn_capacitance_from_the_mim_units():
    # 20, 18 and 12 units of (50 + 0.15) um squared at 2 fF/um2 is 5.030 pF a unit
    assert [value * 1e12 for value in DRAWN] == pytest.approx([100.60, 90.54, 60.36], abs=0.01)

    # High capacitors at ss, 2.23 fF/um2 on (50 + 0.245) um squared, and low ones at ff,
    # 1.78 fF/um2 on (50 + 0.055) um squared
    assert model.drawn_capacitance("ss")[0] * 1e12 == pytest.approx(20 * 5.6298, abs=0.01)
    assert model.drawn_capacitance("ff")[0] * 1e12 == pytest.approx(20 * 4.4598, abs=0.01)
    assert model.at_corner((100e-12,), "ss")[0] == pytest.approx(111.92e-12, abs=0.01e-12)


def test_fsl_of_ratio_one_from_the_table():
    # At tt, 3.3 V, OUT at VDD: S1 is 14 PMOS fingers of 1387.66 ohm (99.12 ohm) and S7 three PMOS
    # fingers with the NMOS off (462.55 ohm). 561.67 ohm over f t_phase = 0.22 is 2553 ohm.
    assert model.r_fsl(6, "tt", 3.3, 3.3) == pytest.approx(2553.0, rel=2e-3)

    # With phases that fill the 1 us period the usual 2 sum R a_r^2 comes back
    assert model.r_fsl(6, "tt", 3.3, 3.3, phase_time=0.5e-6) == pytest.approx(2 * 561.67, rel=2e-3)

    # Ratio 0 at OUT = 0: S4 is six NMOS fingers of 426.12 ohm, S8 one NMOS finger, 497.1 ohm in all
    assert model.r_fsl(0, "tt", 3.3, 0.0) == pytest.approx(497.1 / 0.22, rel=2e-3)


def test_charge_per_fire_in_the_slow_limit(monkeypatch):
    # 1/2 on 100 pF with ideal switches: q = dV / (R_SSL f) = 4 C dV, 200 pC at 0.5 V
    monkeypatch.setattr(model, "r_fsl", lambda *args, **kwargs: 0.0)
    capacitance = (100e-12, 90e-12, 60e-12)
    headroom, capacity, charge, _ = model.metrics(3, "tt", 3.3, 1.15, capacitance)
    assert headroom == pytest.approx(0.5)
    assert charge == pytest.approx(200e-12)
    assert capacity == pytest.approx(200e-6)

    # 3/4 at 0.25 V: 16 dV / (1/C1 + 1/C2 + 1/C3) = 105.9 pC, and 11.9 % more at ss
    assert model.metrics(5, "tt", 3.0, 2.0, capacitance)[2] == pytest.approx(105.88e-12, rel=1e-3)
    assert model.metrics(5, "ss", 3.0, 2.0, capacitance)[2] == pytest.approx(118.50e-12, rel=1e-3)


def test_switch_resistance_lowers_the_charge():
    slow = 0.25 * 16 / sum(1 / value for value in model.drawn_capacitance("ss"))
    charge = model.metrics(5, "ss", 3.0, 2.0, DRAWN)[2]
    print(f"3/4 at +2.0 V on 3.0 V, ss: {charge * 1e12:.1f} pC, {slow * 1e12:.1f} pC without switches")
    assert 0.85 * slow < charge < slow


@pytest.mark.parametrize("vout, iout, vdd, corner, code, flagged, direction", [
    (2.0, 50e-6, 3.3, "tt", 4, False, "UP"),       # 2/3 moves 76 pC at 0.2 V, 3/4 does not fit (3.9 V > 3.6 V)
    (2.0, -50e-6, 3.3, "tt", 3, False, "DOWN"),    # 1/2 at 0.35 V moves 114 pC
    (-2.0, -50e-6, 3.3, "tt", 2, False, "DOWN"),   # OUT at 1.3 V, 1/3 moves 80 pC, 1/4 does not fit
    (-2.0, 50e-6, 3.3, "tt", 3, False, "UP"),      # OUT at 1.3 V, 1/2 at 0.35 V
    (2.0, 0.0, 3.3, "tt", 4, False, "UP"),         # the 2 uA floor needs 4 pC
    (2.2, 20e-6, 3.0, "tt", 6, False, "UP"),       # 3/4 has 50 mV and moves 21 pC, 40 pC needed
    (-2.2, -20e-6, 3.0, "tt", 0, False, "DOWN"),   # OUT at 0.8 V, 1/4 has 50 mV
    (2.0, 50e-6, 3.6, "ff", 4, False, "UP"),       # 2/3 at 0.4 V
    (2.0, 50e-6, 3.0, "ss", 5, False, "UP"),       # 3/4 at 0.25 V moves 107 pC on the high ss capacitors
    (2.0, 50e-6, 3.0, "tt", 5, False, "UP"),       # and 97.0 pC at tt, 1.94 times the load
    (2.0, 50e-6, 3.0, "ff", 5, False, "UP"),       # 3/4 moves 88 pC on the low ff capacitors
    (2.0, -50e-6, 3.0, "ff", 3, False, "DOWN"),    # 1/2 at 0.5 V moves 143 pC
    (2.0, -50e-6, 3.6, "ff", 3, True, "DOWN"),     # 1/2 at 0.2 V moves 65 pC, 1.29 times the load
    (-2.0, -50e-6, 3.0, "ss", 1, False, "DOWN"),   # OUT at 1.0 V, 1/4 at 0.25 V, stack 3.0 V fits
    (0.2, 50e-6, 3.3, "tt", 1, False, "UP"),       # 1/4 at 0.625 V
    (-1.0, 50e-6, 3.6, "ff", 6, True, "UP"),       # OUT at 2.6 V, 3/4 carries 40 uA, ratio 1 moves 331 pC
])
def test_best_ratio_at_hand_checked_points(vout, iout, vdd, corner, code, flagged, direction):
    choice = model.gear(vout, iout, vdd, corner)
    print(f"{vout:+.1f} V {iout * 1e6:+.0f} uA {vdd} V {corner}: gear {choice.code}, {choice.reason}")
    assert (choice.code, choice.flagged, choice.direction) == (code, flagged, direction)
    assert model.best_ratio(vout, iout, vdd, corner) == code


def test_headroom_sign_follows_the_direction():
    up = model.gear(-2.0, 50e-6, 3.3, "tt")
    down = model.gear(-2.0, -50e-6, 3.3, "tt")
    assert float(up.ratio) * 3.3 > 1.3 > float(down.ratio) * 3.3
    assert up.headroom == pytest.approx(0.35) and down.headroom == pytest.approx(0.2)


def test_flag_says_which_rule_gave_way():
    assert "no ratio carries 1.36 times the load" in model.gear(2.0, -50e-6, 3.6, "ff").reason
    assert "within 300 pC" in model.gear(-1.0, 50e-6, 3.6, "ff").reason
    assert not model.gear(2.0, -50e-6, 3.3, "tt").flagged


def test_capacity_rule_uses_the_margin():
    # 1/2 at 0.35 V carries 114 uA: enough for 80 uA (108.6 uA with the margin), not for 90 uA
    assert not model.gear(2.0, -80e-6, 3.3, "tt").flagged
    assert model.gear(2.0, -80e-6, 3.3, "tt").code == 3
    assert model.gear(2.0, -90e-6, 3.3, "tt").flagged


def test_margin_pulls_in_the_deficit_before_a_strong_step():
    # A 0 to 50 uA step droops 0.5 mV over two cycles, and the comparator's ripple adds 2 mV: 250 pC on
    # 100 nF, which 14 fires must bring back at 1 MHz, (k - 1) 50 pC a fire, so k = 1 + 250 / 700
    assert model.PULL_IN_DEFICIT == pytest.approx(2.5e-3)
    assert model.MARGIN == pytest.approx(1 + 250 / 700)
    pulled = (model.STRONG_FIRES - 1) * (model.MARGIN - 1) * model.RATED_LOAD / model.FIRE_RATE
    assert pulled == pytest.approx(model.COUT * model.PULL_IN_DEFICIT)


def test_strong_count_matches_the_controller():
    text = topology.CONTROLLER.read_text()
    match = re.search(r"localparam\s+logic\s+\[3:0\]\s+STRONG_FIRES\s*=\s*4'd(\d+)\s*;", text)
    assert match, "rtl/controller.sv no longer declares STRONG_FIRES"
    assert int(match[1]) == model.STRONG_FIRES


def test_light_loads_pull_in_the_same_deficit():
    print("every unflagged bench point must pull in the deficit within the strong count")
    rows = points.read_points(ROOT / "benches" / "points.csv")
    for corner in model.CORNERS:
        for row in rows:
            vout, iout, vdd = points.resolve(row, corner)
            choice = model.gear(vout, iout, vdd, corner)
            if choice.flagged:
                continue
            excess = choice.capacity - max(abs(iout), model.LOAD_FLOOR)
            pulled = (model.STRONG_FIRES - 1) * excess / model.FIRE_RATE / model.COUT
            print(f"{row['label']} {corner}: {pulled * 1e3:.1f} mV in {model.STRONG_FIRES - 1} fires")
            assert pulled >= model.PULL_IN_DEFICIT * (1 - 1e-9), (row["label"], corner)


def test_largest_headroom_of_the_end_stacks():
    largest = model.largest_headroom("tt")
    assert largest[1] == pytest.approx((0.825, 0.0), abs=2e-3)
    assert largest[5] == pytest.approx((0.825, 3.3), abs=2e-3)

    # 1/3 in DOWN reaches its stack limit at 1.8 V while 1/2 is short of capacity
    assert largest[2] == pytest.approx((0.7, 1.8), abs=2e-3)


def test_unknown_corner_and_bad_levels_fail():
    with pytest.raises(model.AnalysisError, match="unknown corner"):
        model.gear(2.0, 50e-6, 3.3, "sf")
    with pytest.raises(model.AnalysisError, match="outside"):
        model.gear(2.0, 50e-6, 4.0, "tt")
    with pytest.raises(model.AnalysisError, match="outside 0"):
        model.gear(3.5, 50e-6, 3.3, "tt")


def test_fire_period_in_the_slow_limit(monkeypatch):
    # 1/2 on C1 alone moves 4 C1 dV with ideal switches: 4 x 100.60 pF x 0.5 V = 201.2 pC, so 4.024 us
    # at 50 uA, twice that at 25 uA
    switches = model.r_fsl
    monkeypatch.setattr(model, "r_fsl", lambda code, *args, **kwargs: 0.0 if code == 3 else switches(code, *args, **kwargs))
    assert model.gear(1.15, 50e-6, 3.3, "tt").code == 3
    assert model.fire_period(1.15, 50e-6, 3.3, "tt") == pytest.approx(4.024e-6, rel=1e-3)
    assert model.fire_period(1.15, 25e-6, 3.3, "tt") == pytest.approx(8.048e-6, rel=1e-3)


def test_fire_period_with_the_switches():
    # 1/2 at 1.0 V on 3.3 V: R_SSL 2.485 kohm and R_FSL 1.297 kohm give R_out 2.803 kohm, so 0.65 V
    # moves 231.9 pC a fire, 4.638 us at 50 uA
    assert model.gear(1.0, 50e-6, 3.3, "tt").code == 3
    assert model.fire_period(1.0, 50e-6, 3.3, "tt") == pytest.approx(4.638e-6, rel=2e-3)

    # q2 at tt: 1/2 moves 114 pC at 0.35 V
    assert model.fire_period(2.0, -50e-6, 3.3, "tt") == pytest.approx(2.285e-6, rel=2e-3)


@pytest.mark.parametrize("load", [10e-6, 25e-6, 40e-6])
def test_fire_period_scales_with_the_load(load):
    # 1/2 stays the gear of +2.0 V in DOWN down to 10 uA
    assert model.gear(2.0, -load, 3.3, "tt").code == 3
    ratio = model.fire_period(2.0, -load, 3.3, "tt") / model.fire_period(2.0, -50e-6, 3.3, "tt")
    assert ratio == pytest.approx(50e-6 / load, rel=1e-9)


def test_fire_period_floor_and_zero_load():
    # Ratio 1 has 0.1 V of headroom at 2.9 V on 3.0 V and moves about 40 pC, under the 50 pC of 1 us at
    # 50 uA, so the fires come every other cycle
    assert model.gear(2.9, 50e-6, 3.0, "tt").code == 6
    assert model.fire_period(2.9, 50e-6, 3.0, "tt") == pytest.approx(1e-6)

    # At zero load the 2 uA floor of the divider and leakage sets the period: 76.2 pC of 2/3 at +2.0 V
    charge = model.gear(2.0, 0.0, 3.3, "tt").charge_per_fire
    assert model.fire_period(2.0, 0.0, 3.3, "tt") == pytest.approx(charge / 2e-6)
    assert model.fire_period(2.0, 0.0, 3.3, "tt") == pytest.approx(38.1e-6, rel=1e-2)
