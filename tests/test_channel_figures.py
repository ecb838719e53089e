# Channel figures script

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import channel_figures as figures  # noqa: E402

PERIOD = figures.PERIOD
STEP = 2e-9
VDD = 3.3
VDDL = 1.8


def make_table(fired_cycles=(), band_cycles=(), code=3, up=True, vcell=None, vout_abs=2.0,
               p_vdd=0.0, p_cell=0.0, stop=26e-6, gear=None):
    gear = code if gear is None else gear
    time = np.arange(0, stop, STEP)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time - cycle * PERIOD
    high_half = phase < PERIOD / 2
    fired = np.isin(cycle, list(fired_cycles))
    band = np.isin(cycle, list(band_cycles))
    ones = np.ones_like(time)
    table = {
        "time": time,
        "e_vdd": p_vdd * time,
        "e_vddl": 0 * time,
        "e_ref": 0 * time,
        "e_cell": p_cell * time,
        "vcell": 2.0 * ones if vcell is None else vcell(time),
        "vtarget": 2.0 * ones,
        "vout_abs": vout_abs * ones,
        "vdd_pin": VDD * ones,
        "vddl_pin": VDDL * ones,
        "clk": np.where(high_half, VDDL, 0.0),
        "ph1": np.where(fired & high_half, VDD, 0.0),
        "fire": 0 * time,
        "band_up": np.where(band, VDDL, 0.0),
        "band_dn": 0 * time,
        "dir": (VDDL if up else 0.0) * ones,
        "ratio_0": (VDDL if code & 1 else 0.0) * ones,
        "ratio_1": (VDDL if code & 2 else 0.0) * ones,
        "ratio_2": (VDDL if code & 4 else 0.0) * ones,
        "gear_0": (VDDL if gear & 1 else 0.0) * ones,
        "gear_1": (VDDL if gear & 2 else 0.0) * ones,
        "gear_2": (VDDL if gear & 4 else 0.0) * ones,
    }
    return table


# One fire every 6 cycles, three of them starting bursts in the default window (two whole periods)
STEADY = range(2, 52, 6)

EXTREMES = {f"{kind}_{plate}": value for kind, value in (("over", -0.2), ("under", 0.0))
            for plate in ("t1", "t2", "t3", "b1", "b2", "b3")}


def write_table(path, table):
    rows = np.column_stack([table[name] for name in figures.COLUMNS])
    lines = [" ".join(figures.COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_error_and_ripple_known():
    print("checking error and ripple on a known sine")
    table = make_table(fired_cycles=STEADY, vcell=lambda t: 2.004 + 0.001 * np.sin(2 * np.pi * 2e6 * t))
    point = figures.point_figures("p", table, EXTREMES, periods_needed=2)
    assert point.error_mv == pytest.approx(4.0, abs=0.02)
    assert point.ripple_mv == pytest.approx(2.0, abs=0.02)


def test_peak_error_ignores_target_spikes():
    table = make_table(fired_cycles=STEADY, vcell=lambda t: 2.003 + 0 * t)
    table["vtarget"] = table["vtarget"].copy()
    table["vtarget"][len(table["time"]) // 2] += 0.04
    point = figures.point_figures("p", table, EXTREMES, periods_needed=2)
    assert point.peak_error_mv == pytest.approx(3.0, abs=0.01)


def test_negative_error_keeps_sign():
    table = make_table(fired_cycles=STEADY, vcell=lambda t: 1.99 + 0 * t)
    assert figures.point_figures("p", table, EXTREMES, periods_needed=2).error_mv == pytest.approx(-10.0, abs=1e-6)


def test_efficiency_feeding_and_returning():
    print("checking efficiency in both directions of energy")
    feeding = figures.point_figures("p", make_table(STEADY, p_vdd=100e-6, p_cell=60e-6), EXTREMES, periods_needed=2)
    assert feeding.efficiency_pct == pytest.approx(60.0, rel=1e-6)
    assert feeding.loss_uw == pytest.approx(40.0, rel=1e-6)
    returning = figures.point_figures("p", make_table(STEADY, p_vdd=-40e-6, p_cell=-100e-6), EXTREMES,
                                      periods_needed=2)
    assert returning.efficiency_pct == pytest.approx(40.0, rel=1e-6)


def test_efficiency_counts_output_capacitor():
    # the output capacitor rises by 10 mV over the window: 0.5 C (2.01^2 - 2.0^2) = 2.005 nJ
    start, stop = figures.WINDOW
    ramp = lambda t: 2.0 + 0.01 * np.clip((t - start) / (stop - start), 0, 1)
    point = figures.point_figures("p", make_table(STEADY, p_vdd=100e-6, p_cell=0.0, vcell=ramp), EXTREMES,
                                  periods_needed=2)
    stored = 0.5 * figures.COUT * (2.01 ** 2 - 2.0 ** 2)
    assert point.efficiency_pct == pytest.approx(100 * stored / (100e-6 * (stop - start)), rel=1e-3)


def test_skipped_only_over_free_cycles():
    print("checking skipped cycles against saturation and every fourth fire")
    # a 30-cycle window, long enough that the count's edges move the share by under 3 points
    # A channel that fires in every free cycle is one burst, so it holds no whole period.
    saturated = make_table(fired_cycles=range(0, 90, 2))
    window = (10e-6, 25e-6)
    assert figures.point_figures("p", saturated, EXTREMES, window).skipped_pct == pytest.approx(0.0)
    assert figures.point_figures("p", saturated, EXTREMES, window).periods == 0
    with pytest.raises(figures.FigureError, match="holds 0 whole fire periods"):
        figures.point_figures("p", saturated, EXTREMES, window, periods_needed=2)
    sparse = make_table(fired_cycles=range(0, 90, 4))
    point = figures.point_figures("p", sparse, EXTREMES, window, periods_needed=2)
    assert point.skipped_pct == pytest.approx(100 * 2 / 3, abs=3)
    banded = make_table(fired_cycles=range(0, 90, 4), band_cycles=range(1, 90, 4))
    assert figures.point_figures("p", banded, EXTREMES, window, periods_needed=2).skipped_pct == \
        pytest.approx(50.0, abs=3)


def test_fires_back_to_back_and_wrong_way():
    print("checking fire counts")
    cycles = [10, 11, 15, 20]
    point = figures.point_figures("p", make_table(fired_cycles=cycles, code=3, up=True, vout_abs=2.0), EXTREMES,
                                  periods_needed=2)
    assert point.back_to_back_fires == 1
    # at a middle ratio every fire starts a period, so four fires hold three
    assert point.periods == 3
    # UP at 1/2 of 3.3 V below OUT at 2.0 V fires the wrong way, at 3/4 it does not
    assert point.wrong_way_fires == 4
    assert point.fires == 0
    right = figures.point_figures("p", make_table(fired_cycles=cycles, code=5, up=True, vout_abs=2.0), EXTREMES)
    assert right.wrong_way_fires == 0
    assert right.fires == 4
    down = figures.point_figures("p", make_table(fired_cycles=cycles, code=5, up=False, vout_abs=2.0), EXTREMES)
    assert down.wrong_way_fires == 4


def test_fires_off_the_start_ratio():
    print("checking fires at a ratio other than the host's gear")
    cycles = [10, 14, 18]
    same = figures.point_figures("p", make_table(fired_cycles=cycles, code=5, gear=5), EXTREMES, periods_needed=2)
    assert same.off_ratio_fires == 0
    other = figures.point_figures("p", make_table(fired_cycles=cycles, code=6, gear=5), EXTREMES)
    assert other.off_ratio_fires == 3
    assert other.fires == 3


def test_steady_power_known_answer():
    print("checking the steady-state power built from one fire and the idle stretch")
    # 10 uW idle, one fire at cycle 12 that costs 200 pJ more and lifts OUT by 1 mV, and a load
    # that takes OUT down by 0.01 mV/us: a fire every 100 us, so 10 + 2 uW
    fire_start = 12 * PERIOD
    fire_stop = fire_start + 2 * PERIOD
    table = make_table(fired_cycles=[12], code=4, p_vdd=10e-6)
    time = table["time"]
    table["e_vdd"] = table["e_vdd"] + 200e-12 * np.clip((time - fire_start) / (fire_stop - fire_start), 0, 1)
    table["vcell"] = 2.0 - 10.0 * time + 1e-3 * np.clip((time - fire_start) / PERIOD, 0, 1)
    point = figures.point_figures("p", table, EXTREMES, window=(4.5e-6, 25e-6))
    assert point.steady_power_uw == pytest.approx(12.0, rel=1e-2)
    doubled = dict(table, e_vdd=table["e_vdd"] + 200e-12 * np.clip((time - fire_start) / (fire_stop - fire_start), 0, 1))
    assert figures.point_figures("p", doubled, EXTREMES, window=(4.5e-6, 25e-6)).steady_power_uw == \
        pytest.approx(14.0, rel=1e-2)


def test_steady_power_needs_a_fire():
    point = figures.point_figures("p", make_table(code=4, p_vdd=10e-6), EXTREMES, window=(4.5e-6, 25e-6))
    with pytest.raises(figures.FigureError):
        figures.bench_figures("noload", [point])


def test_fire_without_valid_ratio_is_wrong():
    point = figures.point_figures("p", make_table(fired_cycles=[10, 14, 18], code=7), EXTREMES, periods_needed=2)
    assert point.wrong_way_fires == 3


def test_fires_before_window_not_counted():
    # 3/4 in UP below OUT fires the right way, so only the three fires inside the window count
    point = figures.point_figures("p", make_table(fired_cycles=[2, 4, 6, 10, 14, 18], code=5), EXTREMES,
                                  periods_needed=2)
    assert point.fires == 3
    assert point.periods == 2


def test_plate_margin():
    table = make_table(STEADY)
    extremes = dict(EXTREMES, over_t2=0.1, under_b3=-0.35)
    assert figures.point_figures("p", table, extremes, periods_needed=2).plate_margin_mv == pytest.approx(-50.0)
    extremes = dict(EXTREMES, over_t2=0.1)
    assert figures.point_figures("p", table, extremes, periods_needed=2).plate_margin_mv == pytest.approx(200.0)


def point_with(error_mv, skipped_pct, label="p"):
    return figures.Point(label, error_mv, 1.0, 50.0, 10.0, skipped_pct, 5, 0, 0, 0, 100.0, abs(error_mv), 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    points = [point_with(3.0, 20.0, "pos"), point_with(-12.0, 7.0, "neg")][::order]
    assert figures.bench_figures("tracking", points)["error_mv"] == pytest.approx(12.0)
    compliance = figures.bench_figures("compliance", points)
    assert compliance["error_mv"] == pytest.approx(12.0)
    assert compliance["skipped_pct"] == pytest.approx(7.0)


def test_quadrants_need_skipping_and_band():
    points = [point_with(5.0, 10.0, "q1"), point_with(31.0, 10.0, "q2"), point_with(-5.0, 0.0, "q3"),
              point_with(-29.0, 3.0, "q4")]
    assert figures.bench_figures("quadrants", points)["regulated"] == 2


def test_supply_tone_known_answer():
    print("a 2 mV tone at 100 kHz under a drift and a fire sawtooth")
    time = np.arange(5e-6, 15e-6 + STEP / 2, STEP)
    tone = 2e-3 * np.sin(2 * np.pi * 100e3 * time + 0.7)
    drift = 1.5e-3 * (time - time[0]) / 10e-6
    sawtooth = 3e-3 * ((time / 2.9e-6) % 1.0)
    amplitude = figures.supply_tone_mv(time, 1.5 + tone + drift + sawtooth, 100e3)
    assert amplitude == pytest.approx(2.0, rel=0.15)
    assert figures.supply_tone_mv(time, 1.5 + drift + sawtooth, 100e3) < 0.3
    with pytest.raises(figures.FigureError):
        figures.supply_tone_mv(time[: len(time) // 2], 1.5 + tone[: len(time) // 2], 100e3)


def psr_point(label, tone_mv):
    return figures.Point(label, 1.0, 5.0, 50.0, 10.0, 5.0, 5, 0, 0, 0, 100.0, 5.5, 1.0, tone_mv)


@pytest.mark.parametrize("order", [1, -1])
def test_psr_takes_the_worse_ripple_point(order):
    points = [psr_point("pos_ripple", 0.4), psr_point("neg_ripple", 2.5)][::order]
    assert figures.bench_figures("psr", points)["deviation_mv"] == pytest.approx(2.5)
    with pytest.raises(figures.FigureError):
        figures.bench_figures("psr", [psr_point("pos_clean", 0.4)])
    with pytest.raises(figures.FigureError):
        figures.bench_figures("psr", [psr_point("pos_ripple", float("nan"))])


def test_psr_point_from_a_table():
    table = make_table(fired_cycles=range(11, 30, 4), vcell=lambda t: 1.5 + 1e-3 * np.sin(2 * np.pi * 100e3 * t))
    point = figures.point_figures("pos_ripple", table, EXTREMES, (5e-6, 15e-6), 100e3, periods_needed=2)
    assert point.supply_tone_mv == pytest.approx(1.0, rel=0.05)
    assert figures.bench_figures("psr", [point])["deviation_mv"] == pytest.approx(1.0, rel=0.05)


def test_table_round_trip_and_garbled_input(tmp_path):
    print("checking the file readers")
    table = make_table(fired_cycles=range(1, 52, 4))
    write_table(tmp_path / "q1.txt", table)
    (tmp_path / "q1.ext").write_text("\n".join(f"{name} = {value}" for name, value in EXTREMES.items()) + "\n")
    assert figures.main(["q1", "q1", "--dir", str(tmp_path)]) == 0
    (tmp_path / "bad.txt").write_text("time e_vdd\n0 1\n")
    (tmp_path / "bad.ext").write_text((tmp_path / "q1.ext").read_text())
    assert figures.main(["q1", "bad", "--dir", str(tmp_path)]) == 1
    assert figures.main(["q1", "missing", "--dir", str(tmp_path)]) == 1
    text = (tmp_path / "q1.txt").read_text().replace("e-07", "e-0x", 1)
    (tmp_path / "garbled.txt").write_text(text)
    (tmp_path / "garbled.ext").write_text((tmp_path / "q1.ext").read_text())
    assert figures.main(["q1", "garbled", "--dir", str(tmp_path)]) == 1
    (tmp_path / "short.txt").write_text((tmp_path / "q1.txt").read_text())
    (tmp_path / "short.ext").write_text("over_t1 = 0.1\n")
    assert figures.main(["q1", "short", "--dir", str(tmp_path)]) == 1


def test_window_not_covered(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.point_figures("p", make_table(stop=10e-6), EXTREMES)
    with pytest.raises(figures.FigureError):
        figures.point_figures("p", make_table(stop=12e-6), EXTREMES, (2e-6, 14e-6))
    table = make_table(fired_cycles=range(11, 30, 4), stop=16e-6)
    write_table(tmp_path / "q1.txt", table)
    (tmp_path / "q1.ext").write_text("\n".join(f"{name} = {value}" for name, value in EXTREMES.items()) + "\n")
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--window", "4e-6", "14e-6"]) == 0
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--window", "14e-6", "4e-6"]) == 1
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--window", "4e-6", "20e-6"]) == 1


def test_window_one_step_past_the_run():
    print("a run that ngspice ends one 2 ns step short of the window's stop is read to its last point")
    table = make_table(fired_cycles=range(11, 30, 4), stop=16e-6)
    last = float(table["time"][-1])
    point = figures.point_figures("p", table, EXTREMES, (4e-6, last + 2e-9))
    assert point == figures.point_figures("p", table, EXTREMES, (4e-6, last))
    with pytest.raises(figures.FigureError):
        figures.point_figures("p", table, EXTREMES, (4e-6, last + 3e-9))


def test_spice_numbers():
    assert figures.spice_number("100k") == pytest.approx(1e5)
    assert figures.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert figures.spice_number("1e5") == pytest.approx(1e5)
    assert figures.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(figures.argparse.ArgumentTypeError):
        figures.spice_number("100 kHz")


def ripple_point(label, ripple_mv):
    return figures.Point(label, 1.0, ripple_mv, 50.0, 10.0, 5.0, 1, 0, 0, 0, 100.0, 5.5, 1.0, float("nan"))


def test_ripple_splits_headroom_and_range_points():
    print("headroom ripple from 1/2 and 1/4, the other points apart")
    points = [ripple_point("half", 2.0), ripple_point("quarter", 3.5), ripple_point("zero", 5.2), ripple_point("q4", 1.0)]
    result = figures.bench_figures("ripple", points)
    assert result["ripple_mv"] == pytest.approx(3.5)
    assert result["range_ripple_mv"] == pytest.approx(5.2)
    with pytest.raises(figures.FigureError):
        figures.bench_figures("ripple", [ripple_point("half", 2.0), ripple_point("zero", 5.2)])


# Sawtooth of known period, ripple and efficiency
FIRE_CYCLES = 6
STEP_MV = 1.5
IDLE_W = 10e-6
CELL_W = 100e-6


def sawtooth_table(feeding, fire_energy, stop=26e-6):
    """Fires every 3 us from 1 us, each moving OUT by 1.5 mV and drawing (or returning) fire_energy in its
    PH1 half, with the load taking the step back by the next fire."""
    fires = range(2, int(stop / PERIOD), FIRE_CYCLES)
    table = make_table(fired_cycles=fires, code=5 if feeding else 3, up=feeding, p_vdd=IDLE_W,
                       p_cell=CELL_W if feeding else -CELL_W, stop=stop)
    table["vcell"] = sawtooth_out(table["time"], feeding)
    table["e_vdd"] = table["e_vdd"] + fire_energy * fire_count(table["time"])
    return table


def sawtooth_out(time, feeding):
    fire_period = FIRE_CYCLES * PERIOD
    phase = np.mod(time - 2 * PERIOD, fire_period)
    rise = PERIOD / 2
    shape = np.where(phase < rise, phase / rise, 1 - (phase - rise) / (fire_period - rise))
    shape = np.where(time < 2 * PERIOD, 0.0, shape)
    return 2.0 + (1 if feeding else -1) * 1e-3 * STEP_MV * shape


def fire_count(time):
    """Fires begun by each time, each counted in proportion over its PH1 half."""
    fire_period = FIRE_CYCLES * PERIOD
    elapsed = np.maximum(time - 2 * PERIOD, 0)
    return np.floor(elapsed / fire_period) + np.clip(np.mod(elapsed, fire_period) / (PERIOD / 2), 0, 1)


@pytest.mark.parametrize("feeding, fire_energy", [(True, 450e-12), (False, -200e-12)])
def test_sawtooth_ripple_and_efficiency(feeding, fire_energy):
    print(f"checking a sawtooth {'feeding' if feeding else 'returning'} energy, fires every 3 us")
    # The window opens 0.3 us after the fire of 4 us and closes 1.2 us after the fire of 16 us, so its
    # ends sit at different heights of the sawtooth and the output capacitor's energy change counts.
    window = (4.3e-6, 17.2e-6)
    table = sawtooth_table(feeding, fire_energy)
    point = figures.point_figures("p", table, EXTREMES, window, periods_needed=2)
    assert point.ripple_mv == pytest.approx(STEP_MV, rel=1e-3)
    assert point.fires == 4 and point.wrong_way_fires == 0
    assert point.periods == 3

    # Four whole fires and the idle power come in, the cell's power and the capacitor's change go out
    duration = window[1] - window[0]
    energy_in = IDLE_W * duration + 4 * fire_energy
    begin, end = sawtooth_out(np.array(window), feeding)
    stored = 0.5 * figures.COUT * (end ** 2 - begin ** 2)
    energy_pins = (CELL_W if feeding else -CELL_W) * duration + stored
    expected = 100 * (energy_pins / energy_in if feeding else energy_in / energy_pins)
    print(f"stored {stored * 1e12:+.1f} pJ, efficiency {point.efficiency_pct:.2f} % against {expected:.2f} %")
    assert abs(stored) > 0.05 * abs(energy_pins)
    assert point.efficiency_pct == pytest.approx(expected, rel=1e-3)
    assert point.efficiency_pct == pytest.approx(61.8 if feeding else 56.3, abs=0.1)


def test_sawtooth_with_one_period_fails(tmp_path):
    print("a window with one whole fire period")
    table = sawtooth_table(True, 450e-12)
    with pytest.raises(figures.FigureError, match=r"p: the window 4\.3 to 10\.6 us holds 1 whole fire period; 2 are needed"):
        figures.point_figures("p", table, EXTREMES, (4.3e-6, 10.6e-6), periods_needed=2)
    assert figures.point_figures("p", table, EXTREMES, (4.3e-6, 10.6e-6)).periods == 1
    with pytest.raises(figures.FigureError, match="holds 0 whole fire periods"):
        figures.point_figures("p", table, EXTREMES, (4.3e-6, 7.2e-6), periods_needed=2)


def test_period_rule_in_the_command(tmp_path, capsys):
    print("the command refuses a short window except on the no-load bench")
    write_table(tmp_path / "q1.txt", sawtooth_table(True, 450e-12))
    (tmp_path / "q1.ext").write_text("\n".join(f"{name} = {value}" for name, value in EXTREMES.items()) + "\n")
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--window", "4.3e-6", "10.6e-6"]) == 1
    assert "q1: the window 4.3 to 10.6 us holds 1 whole fire period; 2 are needed" in capsys.readouterr().err
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--window", "4.3e-6", "17.2e-6"]) == 0
    printed = capsys.readouterr().out
    assert "q1_periods = 3\n" in printed and "\nperiods = 3\n" in printed

    # noload reads its power from the last fire and the idle stretch after it
    write_table(tmp_path / "noload.txt", make_table(fired_cycles=[12], code=4, p_vdd=10e-6))
    (tmp_path / "noload.ext").write_text((tmp_path / "q1.ext").read_text())
    assert figures.main(["noload", "noload", "--dir", str(tmp_path), "--window", "4.5e-6", "25e-6"]) == 0
    assert "noload_periods = 0\n" in capsys.readouterr().out


def burst_table(bursts, band=True, stop=40e-6):
    """Bursts of three fires (two cycles, then three around a band sample) every 16 cycles from cycle 4."""
    fires = [start + offset for start in range(4, bursts * 16, 16) for offset in (0, 2, 5)]
    bands = range(3, int(stop / PERIOD), 4) if band else ()
    return make_table(fired_cycles=fires, band_cycles=bands, code=6, stop=stop)


def test_bursts_count_as_one_period():
    print("end-ratio bursts: one period a burst, not a fire")
    point = figures.point_figures("p", burst_table(5), EXTREMES, (1.5e-6, 37.5e-6), periods_needed=2)
    assert point.fires == 15 and point.back_to_back_fires == 0
    assert point.periods == 4

    # A window that opens inside a burst does not count its start
    assert figures.point_figures("p", burst_table(5), EXTREMES, (10.5e-6, 36e-6)).periods == 2
    with pytest.raises(figures.FigureError, match="holds 1 whole fire period"):
        figures.point_figures("p", burst_table(5), EXTREMES, (10.5e-6, 27e-6), periods_needed=2)

    # Without the band sample the free sample before the third fire is skipped, which splits the burst
    assert figures.point_figures("p", burst_table(5, band=False), EXTREMES, (1.5e-6, 37.5e-6)).periods == 9


@pytest.mark.parametrize("text, message", [
    (None, "no such table"),
    ("", "empty table"),
    ("time e_vdd\n0 1\n", "columns"),
    ("HEADER\n" + "0 " * 22 + "\n", "rows of the wrong width"),
    ("HEADER\n" + "\n".join(f"{index}e-9 " + "1 " * 21 for index in range(12)) + "\n1e-8 1 1\n", "unparsed row"),
    ("HEADER\n" + "\n".join(f"{index}e-9 " + "1 " * 20 + "nan" for index in range(12)) + "\n", "not finite"),
    ("HEADER\n" + "\n".join(f"{index % 6}e-9 " + "1 " * 21 for index in range(12)) + "\n", "does not increase"),
    ("HEADER\n" + "\n".join(f"{index}e-9 " + "1 " * 20 + "1.0.0" for index in range(12)) + "\n", "unparsed row"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "p.txt"
    if text is not None:
        path.write_text(text.replace("HEADER", " ".join(figures.COLUMNS)))
    with pytest.raises(figures.FigureError, match=message):
        figures.read_table(path)


def listed_point(label, fires, periods, plate_margin_mv):
    return figures.Point(label, 1.0, 2.0, 50.0, 10.0, 5.0, fires, 0, 0, 0, plate_margin_mv, 1.0, 1.0, periods=periods)


@pytest.mark.parametrize("order", [1, -1])
def test_fewest_fires_and_periods_in_both_orders(order):
    points = [listed_point("a", 9, 2, 40.0), listed_point("b", 4, 6, 120.0)][::order]
    result = figures.bench_figures("tracking", points)
    assert (result["fires"], result["periods"], result["plate_margin_mv"]) == (4, 2, 40.0)
    assert (result["a_periods"], result["b_periods"]) == (2, 6)


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_worst_in_both_orders(order):
    headroom = [ripple_point("half", 2.0), ripple_point("quarter", 3.5)][::order]
    others = [ripple_point("zero", 5.2), ripple_point("q4", 1.0)][::order]
    result = figures.bench_figures("ripple", headroom + others)
    assert result["ripple_mv"] == pytest.approx(3.5)
    assert result["range_ripple_mv"] == pytest.approx(5.2)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("values, worst", [((3.0, -12.0), 12.0), ((12.0, -3.0), 12.0), ((-2.0, -7.5), 7.5)])
def test_worst_abs_error_in_both_orders(order, values, worst):
    points = [point_with(values[0], 20.0, "first"), point_with(values[1], 10.0, "second")][::order]
    assert figures.bench_figures("tracking", points)["error_mv"] == pytest.approx(worst)
    assert figures.bench_figures("compliance", points)["error_mv"] == pytest.approx(worst)


def test_windows_of_each_point(tmp_path, capsys):
    print("each point read over its own window")
    write_table(tmp_path / "q1.txt", sawtooth_table(True, 450e-12))
    (tmp_path / "q1.ext").write_text("\n".join(f"{name} = {value}" for name, value in EXTREMES.items()) + "\n")
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--windows", "q1=4.3e-6:17.2e-6"]) == 0
    assert "q1_periods = 3\n" in capsys.readouterr().out
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--windows", "q1=4.3e-6:10.6e-6"]) == 1
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--windows", "other=4.3e-6:17.2e-6"]) == 1
    assert figures.main(["q1", "q1", "--dir", str(tmp_path), "--windows", "q1=17.2e-6:4.3e-6"]) == 1
    with pytest.raises(SystemExit):
        figures.main(["q1", "q1", "--dir", str(tmp_path), "--windows", "q1=4.3e-6"])


def test_middle_ratio_pairs_count_each_fire():
    print("a middle ratio that fires twice at the full rate, then pauses")
    pairs = [10, 12, 18, 20, 26, 28]
    window = (1e-6, 20e-6)
    point = figures.point_figures("p", make_table(fired_cycles=pairs, code=4), EXTREMES, window, periods_needed=2)
    assert point.periods == 5
    # the same pattern at ratio 1 is three bursts
    ones = figures.point_figures("p", make_table(fired_cycles=pairs, code=6), EXTREMES, window, periods_needed=2)
    assert ones.periods == 2
    # a window with no skipped sample holds no period at any ratio
    saturated = make_table(fired_cycles=range(0, 90, 2), code=4)
    assert figures.point_figures("p", saturated, EXTREMES, (10e-6, 25e-6)).periods == 0
