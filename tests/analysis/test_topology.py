# Charge-flow vectors from the decode

from fractions import Fraction

import pytest

from analysis import topology
from analysis import model

F = 1e6
C = 100e-12


@pytest.fixture(scope="module")
def flows():
    return topology.charge_flows()


def test_every_code_gives_its_ratio(flows):
    ratios = [flows[code].ratio for code in range(7)]
    print("ratios from the decode:", [str(ratio) for ratio in ratios])
    assert ratios == [Fraction(0), Fraction(1, 4), Fraction(1, 3), Fraction(1, 2), Fraction(2, 3), Fraction(3, 4), Fraction(1)]


def test_half_on_one_capacitor(flows):
    # a_c = 1/2 on C1 alone, so R_SSL = (1/2)^2 / (C f) = 1 / (4 C f) = 2.5 kohm at 100 pF and 1 MHz
    assert [abs(value) for _, value in sorted(flows[3].capacitor.items())] == pytest.approx([0.5, 0, 0], abs=1e-12)
    assert model.r_ssl(3, (C, 1e-9, 1e-9)) == pytest.approx(1 / (4 * C * F)) == pytest.approx(2500)


@pytest.mark.parametrize("code", [2, 4])
def test_thirds_on_two_equal_capacitors(flows, code):
    # a_c = 1/3 on C1 and C2, so R_SSL = 2 (1/3)^2 / (C f) = 2 / (9 C f) = 2.222 kohm
    assert [abs(value) for _, value in sorted(flows[code].capacitor.items())] == pytest.approx([1 / 3, 1 / 3, 0], abs=1e-12)
    assert model.r_ssl(code, (C, C, 1e-9)) == pytest.approx(2 / (9 * C * F)) == pytest.approx(2222.2, rel=1e-4)


@pytest.mark.parametrize("code", [1, 5])
def test_quarters_on_three_equal_capacitors(flows, code):
    # a_c = 1/4 on each, so R_SSL = 3 (1/4)^2 / (C f) = 3 / (16 C f) = 1.875 kohm
    assert [abs(value) for _, value in sorted(flows[code].capacitor.items())] == pytest.approx([0.25] * 3)
    assert model.r_ssl(code, (C, C, C)) == pytest.approx(1875)


@pytest.mark.parametrize("code, parallel_sum", [(1, 0.75), (2, 2 / 3), (4, 2 / 3), (5, 0.75)])
def test_series_parallel_balance(flows, code, parallel_sum):
    # Each capacitor passes the series charge once, and the parallel phase returns all of it to OUT,
    # so the a_c add up to the share of the output charge that the parallel phase delivers.
    flow = flows[code]
    series = abs(flow.capacitor[1])
    assert sum(abs(value) for value in flow.capacitor.values()) == pytest.approx(parallel_sum)
    assert series + sum(abs(value) for value in flow.capacitor.values()) == pytest.approx(1.0)

    # Charge from VDD is the ratio
    supply = sum(abs(flow.switch[number]) for number in (1, 2, 3) if number in flow.switch)
    assert supply == pytest.approx(float(flow.ratio))


def test_end_ratios_pass_all_charge_through_two_switches(flows):
    assert {number: abs(value) for number, value in flows[6].switch.items()} == pytest.approx({1: 1.0, 7: 1.0})
    assert {number: abs(value) for number, value in flows[0].switch.items()} == pytest.approx({4: 1.0, 8: 1.0})
    assert model.r_ssl(6, (C, C, C)) == 0


def test_stack_fit_matches_the_plate_rule():
    # 3 V(OUT) <= VDD + 0.3 for 1/4, 2 V(OUT) <= VDD + 0.3 for 1/3, 2 (VDD - V(OUT)) <= VDD + 0.3 for 2/3,
    # 3 (VDD - V(OUT)) <= VDD + 0.3 for 3/4
    vdd = 3.3
    assert model.fit_window(1, vdd)[1] == pytest.approx(1.2)
    assert model.fit_window(2, vdd)[1] == pytest.approx(1.8)
    assert model.fit_window(4, vdd)[0] == pytest.approx(1.5)
    assert model.fit_window(5, vdd)[0] == pytest.approx(2.1)
    assert model.fit_window(3, vdd)[0] <= 0 and model.fit_window(3, vdd)[1] >= vdd


def test_wrong_decode_is_caught():
    decode = topology.read_decode()
    stage = topology.read_stage()
    phase1, phase2 = decode[4]

    # S4 grounds B1 instead of S5 grounding B2: C2 is left out of the 2/3 series stack
    decode[4] = (phase1, (phase2 - {5}) | {4})
    with pytest.raises(topology.TopologyError, match="code 4"):
        topology.charge_flows(decode, stage)


def test_garbled_sources_fail(tmp_path):
    controller = tmp_path / "controller.sv"
    controller.write_text("module controller; endmodule\n")
    with pytest.raises(topology.TopologyError, match="one case decode"):
        topology.read_decode(controller)

    stage = tmp_path / "power_stage.spice"
    stage.write_text("\n".join(line for line in topology.POWER_STAGE.read_text().split("\n")
                               if not line.startswith("XS13")))
    with pytest.raises(topology.TopologyError, match="S1..S14"):
        topology.read_stage(stage)


def test_stage_read_from_the_netlist():
    stage = topology.read_stage()
    print("switch fingers:", {switch.name: (switch.nfet, switch.pfet) for switch in stage.switches.values()})
    assert stage.switches[1].ends == ("T1", "VDD") and stage.switches[1].pfet == 14
    assert stage.switches[13].ends == ("B1", "T2")
    assert [capacitor.units for _, capacitor in sorted(stage.capacitors.items())] == [20, 18, 12]
