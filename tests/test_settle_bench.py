# Settle bench figures

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel_figures  # noqa: E402
import settle_bench as bench  # noqa: E402

PERIOD = channel_figures.PERIOD
STEP = 5e-9
VDD = 3.3
VDDL = 1.8
TARGET = 2.0
PLATES = ("t1", "t2", "t3", "b1", "b2", "b3")


def make_table(stop, error, ratio_steps, host=2, fired_cycles=()):
    """A point at +2.0 V in UP: error(t) in volts, the status ratio from (time, code) steps."""
    time = np.arange(0, stop + STEP / 2, STEP)
    cycle = np.floor(time / PERIOD + 1e-9).astype(int)
    high_half = time - cycle * PERIOD < PERIOD / 2
    fired = np.isin(cycle, list(fired_cycles))
    code = np.zeros_like(time, dtype=int)
    for start, value in ratio_steps:
        code[time >= start - STEP / 2] = value
    ones = np.ones_like(time)
    zeros = 0 * time
    vcell = TARGET + error(time)
    return {
        "time": time, "e_vdd": zeros, "e_vddl": zeros, "e_ref": zeros, "e_cell": zeros,
        "vcell": vcell, "vtarget": TARGET * ones, "vout_abs": vcell, "vdd_pin": VDD * ones, "vddl_pin": VDDL * ones,
        "clk": np.where(high_half, VDDL, 0.0), "ph1": np.where(fired & high_half, VDD, 0.0),
        "fire": zeros, "band_up": zeros, "band_dn": zeros, "dir": VDDL * ones,
        "ratio_0": VDDL * (code & 1 > 0), "ratio_1": VDDL * (code & 2 > 0), "ratio_2": VDDL * (code & 4 > 0),
        "gear_0": VDDL * (host & 1 > 0) * ones, "gear_1": VDDL * (host & 2 > 0) * ones,
        "gear_2": VDDL * (host & 4 > 0) * ones,
    }


def write_point(folder, label, table, over=-0.2, under=0.0):
    rows = np.column_stack([table[name] for name in channel_figures.COLUMNS])
    lines = [" ".join(channel_figures.COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / f"{label}.txt").write_text("\n".join(lines) + "\n")
    extremes = [f"{kind}_{plate} = {value}" for kind, value in (("over", over), ("under", under)) for plate in PLATES]
    (folder / f"{label}.ext").write_text("\n".join(extremes) + "\n")


def pull_in(time):
    """Down to -60 mV at 10 us, back to +1.5 mV at 20 us, flat after."""
    down = -0.002 - 0.058 * np.clip((time - 2e-6) / 8e-6, 0, 1)
    up = -0.060 + 0.0615 * np.clip((time - 10e-6) / 10e-6, 0, 1)
    return np.where(time < 10e-6, down, up)


def test_known_answer(tmp_path):
    print("checking a wrong-side start that settles after a probe")
    # host 1/3 until the strong step at 10 us, a probe back at 20 us, ratio 1 again from 22 us
    steps = [(0.0, 0), (1.0e-6, 2), (10e-6, 6), (20e-6, 2), (22e-6, 6)]
    table = make_table(40e-6, pull_in, steps, fired_cycles=[8, 70, 74])
    write_point(tmp_path, "up", table, over=0.05, under=-0.1)
    figures = bench.read_points(["up"], tmp_path)
    assert figures["up_settled"] == 1
    assert figures["up_settle_us"] == pytest.approx(22.0, abs=0.01)
    assert figures["up_excursion_mv"] == pytest.approx(-60.0, abs=0.1)
    assert figures["up_error_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["up_fires"] == 2
    assert figures["up_wrong_way_fires"] == 0
    assert figures["up_host_ratio"] == 2
    assert figures["up_final_ratio"] == 6
    assert figures["up_ratio_changes"] == 3
    assert figures["up_plate_margin_mv"] == pytest.approx(200.0)


def test_band_sets_the_time(tmp_path):
    print("checking a start whose last sample outside the band comes after the last ratio change")
    # the error crosses back inside -30 mV at 14.878 us (0.0615 V over 10 us), after the only ratio change
    table = make_table(30e-6, pull_in, [(0.0, 2), (10e-6, 6)])
    write_point(tmp_path, "up", table)
    figures = bench.read_points(["up"], tmp_path)
    assert figures["up_settled"] == 1
    assert figures["up_settle_us"] == pytest.approx(14.878, abs=0.01)
    assert figures["up_ratio_changes"] == 1


def test_late_change_is_not_settled(tmp_path):
    print("checking that a ratio change inside the last window leaves the point unsettled")
    table = make_table(30e-6, lambda t: 0.001 + 0 * t, [(0.0, 2), (26e-6, 6)])
    write_point(tmp_path, "up", table)
    figures = bench.read_points(["up"], tmp_path)
    assert figures["up_settled"] == 0
    assert figures["up_settle_us"] == pytest.approx(26.0, abs=0.01)


def test_outside_band_to_the_end(tmp_path):
    print("checking a point that stays 40 mV above its target")
    table = make_table(20e-6, lambda t: 0.040 + 0 * t, [(0.0, 2)])
    write_point(tmp_path, "down", table)
    figures = bench.read_points(["down"], tmp_path)
    assert figures["down_settled"] == 0
    assert figures["down_settle_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["down_excursion_mv"] == pytest.approx(40.0, abs=0.01)


def test_wrong_way_fires_in_the_last_window(tmp_path):
    print("checking that fires at 1/3 below OUT in UP count as wrong-way")
    table = make_table(20e-6, lambda t: 0.001 + 0 * t, [(0.0, 2)], fired_cycles=[30, 34, 38])
    write_point(tmp_path, "up", table)
    figures = bench.read_points(["up"], tmp_path)
    assert figures["up_fires"] == 0
    assert figures["up_wrong_way_fires"] == 3


def test_bench_takes_the_worst_point(tmp_path):
    print("checking the bench figures over two points")
    write_point(tmp_path, "up", make_table(40e-6, pull_in, [(0.0, 2), (10e-6, 6)], fired_cycles=[70]))
    write_point(tmp_path, "down", make_table(40e-6, lambda t: -0.004 + 0 * t, [(0.0, 1)], host=1,
                                             fired_cycles=[72]), under=-0.25)
    figures = bench.read_points(["up", "down"], tmp_path)
    assert figures["settled"] == 1
    assert figures["settle_us"] == pytest.approx(14.878, abs=0.01)
    assert figures["error_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["plate_margin_mv"] == pytest.approx(50.0)
    assert figures["down_host_ratio"] == 1
    assert "wrong_side_peak_mv" not in figures


def test_wrong_side_peak_is_its_largest_error(tmp_path):
    print("checking the wrong-side point's peak error, both signs")
    for sign in (1, -1):
        def away(time, sign=sign):
            return sign * (0.012 - 0.003 * np.clip((time - 3e-6) / 10e-6, 0, 1)) + sign * 0.001 * (np.abs(time - 5e-6) < 0.1e-6)
        write_point(tmp_path, "wrong_side", make_table(20e-6, away, [(0.0, 6)], host=6, fired_cycles=[30]))
        write_point(tmp_path, "up", make_table(20e-6, lambda t: 0.001 + 0 * t, [(0.0, 2)], fired_cycles=[31]))
        figures = bench.read_points(["up", "wrong_side"], tmp_path)
        assert figures["wrong_side_peak_mv"] == pytest.approx(12.43, abs=0.01)


def test_host_ratio_never_shown(tmp_path):
    print("checking that a status that never shows the host's ratio fails")
    write_point(tmp_path, "up", make_table(20e-6, lambda t: 0 * t, [(0.0, 6)], host=2))
    with pytest.raises(bench.FigureError, match="never shows"):
        bench.read_points(["up"], tmp_path)


def test_run_too_short(tmp_path):
    print("checking that a run shorter than the last window fails")
    write_point(tmp_path, "up", make_table(5e-6, lambda t: 0 * t, [(0.0, 2)]))
    with pytest.raises(bench.FigureError, match="too short"):
        bench.read_points(["up"], tmp_path)


def test_missing_and_garbled_inputs(tmp_path, monkeypatch):
    print("checking missing and garbled stored points")
    write_point(tmp_path, "up", make_table(20e-6, lambda t: 0 * t, [(0.0, 2)]))
    (tmp_path / "up.ext").unlink()
    with pytest.raises(bench.FigureError, match="no such file"):
        bench.read_points(["up"], tmp_path)

    write_point(tmp_path, "up", make_table(20e-6, lambda t: 0 * t, [(0.0, 2)]))
    text = (tmp_path / "up.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "up.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(bench.FigureError, match="unparsed row"):
        bench.read_points(["up"], tmp_path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["up", "--figures-only"]) == 1
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["up"]) == 1
