# Output resistance, charge and gear choice

import pytest

from analysis import model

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
    (2.0, 50e-6, 3.3, "tt", 4, True, "UP"),        # 2/3 moves 76 pC at 0.2 V, 3/4 does not fit (3.9 V > 3.6 V)
    (2.0, -50e-6, 3.3, "tt", 3, False, "DOWN"),    # 1/2 at 0.35 V moves 114 pC
    (-2.0, -50e-6, 3.3, "tt", 2, True, "DOWN"),    # OUT at 1.3 V, 1/3 moves 80 pC, 1/4 does not fit
    (-2.0, 50e-6, 3.3, "tt", 3, False, "UP"),      # OUT at 1.3 V, 1/2 at 0.35 V
    (2.0, 0.0, 3.3, "tt", 4, False, "UP"),         # the 2 uA floor needs 4 pC
    (2.2, 20e-6, 3.0, "tt", 6, False, "UP"),       # 3/4 has 50 mV and moves 21 pC, 40 pC needed
    (-2.2, -20e-6, 3.0, "tt", 0, False, "DOWN"),   # OUT at 0.8 V, 1/4 has 50 mV
    (2.0, 50e-6, 3.6, "ff", 4, False, "UP"),       # 2/3 at 0.4 V
    (2.0, 50e-6, 3.0, "ss", 5, False, "UP"),       # 3/4 at 0.25 V moves 107 pC on the high ss capacitors
    (2.0, 50e-6, 3.0, "tt", 6, False, "UP"),       # but 97.7 pC on typical ones, so ratio 1 takes over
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
    assert "twice the load" in model.gear(2.0, 50e-6, 3.3, "tt").reason
    assert "within 300 pC" in model.gear(-1.0, 50e-6, 3.6, "ff").reason
    assert not model.gear(2.0, -50e-6, 3.3, "tt").flagged


def test_capacity_rule_uses_twice_the_load():
    # 1/2 at 0.35 V carries 114 uA: enough for 50 uA, not for 60 uA
    assert model.gear(2.0, -50e-6, 3.3, "tt").code == 3
    assert model.gear(2.0, -60e-6, 3.3, "tt").flagged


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
