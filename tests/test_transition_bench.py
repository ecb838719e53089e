# Power-up and POL-change figures

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel_figures  # noqa: E402
import transition_bench as bench  # noqa: E402

PERIOD = channel_figures.PERIOD
STEP = 5e-9
VDD = 3.3
VDDL = 1.8
PLATES = bench.PLATES


def make_table(stop, fired_cycles=(), vcell=lambda t: 1.0 + 0 * t, ret=lambda t: 0 * t, code=3,
               target=lambda t: 1.0 + 0 * t):
    time = np.arange(0, stop + STEP / 2, STEP)
    cycle = np.floor(time / PERIOD).astype(int)
    high_half = time - cycle * PERIOD < PERIOD / 2
    fired = np.isin(cycle, list(fired_cycles))
    ones = np.ones_like(time)
    zeros = 0 * time
    level = lambda bit: (VDDL if code & bit else 0.0) * ones
    return {
        "time": time, "e_vdd": zeros, "e_vddl": zeros, "e_ref": zeros, "e_cell": zeros,
        "vcell": vcell(time), "vtarget": target(time), "vout_abs": ret(time) + vcell(time), "vdd_pin": VDD * ones,
        "vddl_pin": VDDL * ones, "clk": np.where(high_half, VDDL, 0.0), "ph1": np.where(fired & high_half, VDD, 0.0),
        "fire": zeros, "band_up": zeros, "band_dn": zeros, "dir": VDDL * ones,
        "ratio_0": level(1), "ratio_1": level(2), "ratio_2": level(4),
        "gear_0": level(1), "gear_1": level(2), "gear_2": level(4),
    }


def write_point(folder, label, table, values):
    rows = np.column_stack([table[name] for name in channel_figures.COLUMNS])
    lines = [" ".join(channel_figures.COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / f"{label}.txt").write_text("\n".join(lines) + "\n")
    extremes = [f"{kind}_{plate} = {value}" for kind, value in (("over", -0.2), ("under", 0.0)) for plate in PLATES]
    (folder / f"{label}.ext").write_text("\n".join(extremes) + "\n")
    (folder / f"{label}.trn").write_text("".join(f"{name} = {value:.9e}\n" for name, value in values.items()))


def power_up_values(start, peak_a, overlap_v, over=-0.2, under=0.0, over_out=-0.5, under_out=0.5):
    values = {"start": start, "peak_supply": peak_a, "ret_overlap": overlap_v, "over_out": over_out,
              "under_out": under_out}
    values |= {f"over_{plate}": over for plate in PLATES} | {f"under_{plate}": under for plate in PLATES}
    return values


def test_power_up_known_answer(tmp_path):
    print("checking power-up figures on two known points")
    # fires at 1/2 from 1.0 V are right-way UP fires; those before the release do not count
    write_point(tmp_path, "first", make_table(7.5e-6, fired_cycles=[2, 8, 10]),
                power_up_values(3.0e-6, 4e-3, 0.1, over=0.05))
    values = power_up_values(1.5e-6, 6e-3, 0.2, under=-0.2)
    values["over_t2"] = -0.1
    write_point(tmp_path, "second", make_table(7.5e-6, fired_cycles=[1, 4, 6, 12]), values)
    figures = bench.bench_figures("power_up", ["first", "second"], tmp_path)
    assert figures["first_peak_supply_ma"] == pytest.approx(4.0)
    assert figures["first_fires"] == 2
    assert figures["second_fires"] == 3
    assert figures["first_plate_margin_mv"] == pytest.approx(250.0)
    assert figures["peak_supply_ma"] == pytest.approx(6.0)
    assert figures["ret_overlap_v"] == pytest.approx(0.2)
    assert figures["plate_margin_mv"] == pytest.approx(100.0)
    assert figures["fires"] == 2


def test_power_up_worst_over_four_points(tmp_path):
    print("checking that a point held out of reset sets the worst figures")
    labels = ["up_vdd_first", "up_vddl_first", "up_rst_high_zeros", "up_rst_high_ones"]
    for label in labels[:3]:
        write_point(tmp_path, label, make_table(7.5e-6, fired_cycles=[8, 10]), power_up_values(3e-6, 2e-3, 0.0))

    # RET closed on VDD with the cell's +1.0 V on top: OUT 0.6 V over VDD, no right-way fire after 3 us
    table = make_table(7.5e-6, fired_cycles=[2], ret=lambda t: np.where(t > 2.6e-6, VDD - 0.4, 0.0))
    write_point(tmp_path, labels[3], table, power_up_values(3e-6, 8e-3, 0.4, over=0.5, over_out=0.6))
    figures = bench.bench_figures("power_up", labels, tmp_path)
    assert figures["up_rst_high_ones_fires"] == 0
    assert figures["up_rst_high_ones_out_margin_mv"] == pytest.approx(-300.0)
    assert figures["up_rst_high_zeros_out_margin_mv"] == pytest.approx(800.0)
    assert figures["fires"] == 0
    assert figures["peak_supply_ma"] == pytest.approx(8.0)
    assert figures["ret_overlap_v"] == pytest.approx(0.4)
    assert figures["plate_margin_mv"] == pytest.approx(-200.0)


def test_power_up_peak_is_the_larger(tmp_path):
    write_point(tmp_path, "a", make_table(7.5e-6, fired_cycles=[10]), power_up_values(3e-6, 2e-3, 0.0))
    write_point(tmp_path, "b", make_table(7.5e-6, fired_cycles=[10]), power_up_values(1.5e-6, 7e-3, -0.1))
    figures = bench.bench_figures("power_up", ["a", "b"], tmp_path)
    assert figures["peak_supply_ma"] == pytest.approx(7.0)
    assert figures["ret_overlap_v"] == pytest.approx(0.0)


def test_power_up_start_after_the_run_fails(tmp_path):
    write_point(tmp_path, "late", make_table(7.5e-6, fired_cycles=[10]), power_up_values(8e-6, 1e-3, 0.0))
    with pytest.raises(bench.FigureError):
        bench.bench_figures("power_up", ["late"], tmp_path)


def test_pol_change_known_answer(tmp_path):
    print("checking POL-change figures on a known move of RET")
    # RET floats up before it first closes, moves to VDD at 6 us, OUT ends 2 mV above its target of
    # -0.05 V and fires three times at ratio 1 in the last 5 us
    ret = lambda t: np.where(t < 1e-6, 2.3, np.where(t < 6e-6, 0.0, VDD))
    target = lambda t: np.where(t < 6e-6, 0.05, -0.05)
    vcell = lambda t: np.where(t < 20e-6, target(t), -0.048)
    table = make_table(25e-6, fired_cycles=[2, 41, 44, 47], vcell=vcell, ret=ret, code=6, target=target)
    write_point(tmp_path, "change", table, {"over_out": -0.1, "under_out": -0.05})
    figures = bench.bench_figures("pol_change", ["change"], tmp_path)
    assert figures["ret_moved"] == 1
    assert figures["error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["fires"] == 3
    assert figures["out_margin_mv"] == pytest.approx(250.0)
    assert figures["plate_margin_mv"] == pytest.approx(300.0)


def test_pol_change_ret_that_falls_back_has_not_moved(tmp_path):
    ret = lambda t: np.where((t > 6e-6) & (t < 22e-6), VDD, 0.0)
    write_point(tmp_path, "change", make_table(25e-6, fired_cycles=[41], ret=ret), {"over_out": 0.0, "under_out": 0.0})
    assert bench.bench_figures("pol_change", ["change"], tmp_path)["ret_moved"] == 0


def test_pol_change_ret_left_at_vss(tmp_path):
    table = make_table(25e-6, fired_cycles=[41], vcell=lambda t: 0.999 + 0 * t)
    write_point(tmp_path, "change", table, {"over_out": 0.35, "under_out": 0.0})
    figures = bench.bench_figures("pol_change", ["change"], tmp_path)
    assert figures["ret_moved"] == 0
    assert figures["error_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["out_margin_mv"] == pytest.approx(-50.0)


@pytest.mark.parametrize("text", ["", "over_out = -0.1\n", "over_out = -0.1\nunder_out = nan\n",
                                  "over_out = -0.1\nunder_out = x\n", "over_out -0.1\nunder_out = 0\n"])
def test_garbled_values_fail(tmp_path, text):
    write_point(tmp_path, "change", make_table(25e-6, fired_cycles=[41]), {})
    (tmp_path / "change.trn").write_text(text)
    with pytest.raises(bench.FigureError):
        bench.bench_figures("pol_change", ["change"], tmp_path)


def test_negative_peak_fails(tmp_path):
    write_point(tmp_path, "a", make_table(7.5e-6, fired_cycles=[10]), power_up_values(3e-6, -2e-3, 0.0))
    with pytest.raises(bench.FigureError):
        bench.bench_figures("power_up", ["a"], tmp_path)


def test_missing_point_fails(tmp_path):
    write_point(tmp_path, "a", make_table(7.5e-6, fired_cycles=[10]), power_up_values(3e-6, 2e-3, 0.0))
    (tmp_path / "a.trn").unlink()
    with pytest.raises(bench.FigureError):
        bench.bench_figures("power_up", ["a"], tmp_path)
    with pytest.raises(bench.FigureError):
        bench.bench_figures("power_up", ["absent"], tmp_path)


def test_runner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["power_up", "up_vdd_first", "up_vddl_first", "up_rst_high_zeros", "up_rst_high_ones"]) == 1
