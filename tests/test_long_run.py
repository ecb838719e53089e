# Long run log

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import long_run  # noqa: E402
from test_channel_figures import EXTREMES, PERIOD, VDDL, make_table, write_table  # noqa: E402


def set_code(table, prefix, code, after):
    """Change a 3-bit code column from the given time on."""
    late = table["time"] >= after
    for bit in range(3):
        table[f"{prefix}_{bit}"] = np.where(late, VDDL if code >> bit & 1 else 0.0, table[f"{prefix}_{bit}"])


def write_point(folder, label, table):
    write_table(folder / f"{label}.txt", table)
    (folder / f"{label}.ext").write_text("\n".join(f"{name} = {value}" for name, value in EXTREMES.items()) + "\n")


def test_slices_open_at_start_on_a_grid():
    print("checking the slice bounds")
    windows = long_run.slices(4.5e-6, 200e-6, 20e-6)
    assert len(windows) == 10
    assert windows[0] == pytest.approx((4.5e-6, 20e-6))
    assert windows[-1] == pytest.approx((180e-6, 200e-6))
    assert long_run.slices(0, 50e-6, 20e-6)[-1] == pytest.approx((40e-6, 50e-6))
    edges = np.arange(0, 60e-6, PERIOD) + 1e-9
    bounds = [bound for window in long_run.slices(4.5e-6, 50e-6, 20e-6, edges) for bound in window]
    assert bounds == pytest.approx([4.501e-6, 20.001e-6, 20.001e-6, 40.001e-6, 40.001e-6, 50e-6])


def test_changes_timed_and_named():
    print("checking the log of RATIO and DIR changes")
    table = make_table(code=4, up=True)
    # changes on CLK falling, as the controller makes them
    set_code(table, "ratio", 6, 10 * PERIOD + PERIOD / 2)
    set_code(table, "ratio", 4, 30 * PERIOD + PERIOD / 2)
    table["dir"] = np.where(table["time"] >= 20 * PERIOD + PERIOD / 2, 0.0, table["dir"])
    logged = long_run.changes(table)
    assert [(change.signal, change.before, change.after) for change in logged] == [
        ("RATIO", "2/3", "1"), ("DIR", "UP", "DOWN"), ("RATIO", "1", "2/3")]
    assert [change.time for change in logged] == pytest.approx([5.25e-6, 10.25e-6, 15.25e-6], abs=3e-9)


def test_steady_run_has_no_change():
    assert long_run.changes(make_table(code=5)) == []


def test_wrong_way_fires_found_by_cycle():
    print("checking wrong-way fires and their times")
    # 1/2 of 3.3 V lies below OUT at 2.0 V, so UP fires there go the wrong way
    table = make_table(fired_cycles=[12, 16, 40], code=5, up=True, vout_abs=2.0)
    set_code(table, "ratio", 3, 14 * PERIOD + PERIOD / 2)
    set_code(table, "ratio", 5, 17 * PERIOD + PERIOD / 2)
    lines, values = long_run.report("q1", table, EXTREMES, 25e-6, 10e-6, start=4.5e-6)
    assert values["q1_wrong_way_fires"] == 1
    assert values["q1_fires"] == 2
    assert values["q1_ratio_changes"] == 2
    assert values["q1_direction_flips"] == 0
    wrong = [line for line in lines if "wrong-way fire" in line]
    assert len(wrong) == 1 and "7.999 us" in wrong[0] and "at 1/2 in UP" in wrong[0]


def test_ripple_and_error_by_slice():
    # a 2 mV sine from 12 us on, after the first slice, which closes on the clock edge near 10.5 us
    table = make_table(vcell=lambda t: 2.003 + np.where(t < 12e-6, 0.0, 0.001 * np.sin(2 * np.pi * 2e6 * t)))
    lines, values = long_run.report("q3", table, EXTREMES, 25e-6, 10e-6, start=4.5e-6)
    assert [line for line in lines if "slice" in line][0].endswith("ripple 0.00 mV, error +3.00 mV")
    assert values["q3_ripple_mv"] == pytest.approx(2.0, abs=0.02)
    assert values["q3_error_mv"] == pytest.approx(3.0, abs=0.01)


def test_main_reads_points_and_fails_on_a_short_run(tmp_path, capsys):
    print("checking the command line")
    write_point(tmp_path, "q1", make_table(fired_cycles=range(11, 50, 4), code=5))
    assert long_run.main(["q1", "--dir", str(tmp_path), "--stop", "25u", "--slice", "10u"]) == 0
    out = capsys.readouterr().out
    assert "q1_wrong_way_fires = 0" in out and "q1_fires = 10" in out
    assert long_run.main(["q1", "--dir", str(tmp_path), "--stop", "200u"]) == 1
    assert long_run.main(["q1", "missing", "--dir", str(tmp_path), "--stop", "25u"]) == 1
    assert long_run.main(["q1", "--dir", str(tmp_path), "--stop", "25u", "--from", "30u"]) == 1
