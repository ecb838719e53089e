# Output resistance, charge per fire and gear choice

from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache

import numpy as np

from . import topology
from .corners import CORNERS
from .switch_table import FINGER_RESISTANCE

# MIM density (F/um2) and edge growth (um) of cap_mim_m3_1 from the kit's parameters_cap_nom, _high and
# _low (sw_cap_mim_ca, sw_cap_mim_dw, corner_factor 1). The project's ss corner takes the high capacitor
# set and ff the low one, as sign-off does, although the kit's own .lib ss and ff keep the nominal set.
MIM = {"tt": (2.00e-15, 0.15), "ss": (2.23e-15, 0.245), "ff": (1.78e-15, 0.055)}

FIRE_RATE = 1e6
# The OUT and link switches conduct only in the nested phase: half a 2 MHz cycle less the dead time and
# the nesting margins (about 30 ns at tt). Every fire is one such phase of each kind in a 1 us fire period.
PHASE_TIME = 220e-9
CHARGE_LIMIT = 300e-12
LOAD_FLOOR = 2e-6
RATED_LOAD = 50e-6
COUT = 100e-9
PLATE_MARGIN = 0.3

# Capacity margin of the gear rule
# A ratio of k times the load pulls a deficit back at (k - 1) I / COUT while it fires every other cycle,
# and the controller steps to the end ratio after STRONG_FIRES judged firing-side fires in a row
# (rtl/controller.sv). The deficit of a full load step (two cycles of the rated load before the first
# fire) and of the comparator's ripple (its threshold sits up to 2 mV lower while fires come every other
# cycle) must therefore come back within one fire fewer than the count, at the rated load.
STRONG_FIRES = 15
LOAD_STEP_DROOP = RATED_LOAD / (FIRE_RATE * COUT)
COMPARATOR_RIPPLE = 2e-3
PULL_IN_DEFICIT = LOAD_STEP_DROOP + COMPARATOR_RIPPLE
MARGIN = 1 + COUT * PULL_IN_DEFICIT * FIRE_RATE / ((STRONG_FIRES - 1) * RATED_LOAD)
END_CODES = (0, 6)


class AnalysisError(ValueError):
    pass


@dataclass(frozen=True)
class Choice:
    code: int
    ratio: Fraction
    direction: str
    headroom: float
    capacity: float
    charge_per_fire: float
    flagged: bool
    reason: str


def check_corner(corner):
    if corner not in CORNERS:
        raise AnalysisError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")


@lru_cache(maxsize=None)
def design():
    """Decode, stage and charge-flow vectors read from the controller and the power stage."""
    decode = topology.read_decode()
    stage = topology.read_stage()
    return decode, stage, topology.charge_flows(decode, stage)


def unit_capacitance(corner, width, length):
    density, edge = MIM[corner]
    return density * (width + edge) * (length + edge)


def drawn_capacitance(corner="tt"):
    """Flying capacitor values of the drawn MIM arrays at a corner, in farads."""
    check_corner(corner)
    _, stage, _ = design()
    return tuple(capacitor.units * unit_capacitance(corner, capacitor.width, capacitor.length)
                 for _, capacitor in sorted(stage.capacitors.items()))


def at_corner(capacitance, corner):
    """Typical capacitor values moved to a corner, built from the drawn unit."""
    _, stage, _ = design()
    unit = stage.capacitors[1]
    scale = unit_capacitance(corner, unit.width, unit.length) / unit_capacitance("tt", unit.width, unit.length)
    return tuple(value * scale for value in capacitance)


def finger_conductance(corner, vdd, level):
    """NMOS and PMOS finger conductance at a pass level, interpolated in level and supply."""
    check_corner(corner)
    supplies = sorted(supply for name, supply in FINGER_RESISTANCE if name == corner)
    if not supplies[0] - 1e-9 <= vdd <= supplies[-1] + 1e-9:
        raise AnalysisError(f"VDD {vdd} V is outside the measured {supplies[0]}..{supplies[-1]} V")

    def at(supply):
        rows = np.array(FINGER_RESISTANCE[(corner, supply)])
        return (np.interp(level, rows[:, 0], 1 / rows[:, 1]), np.interp(level, rows[:, 0], 1 / rows[:, 2]))

    upper = min(supply for supply in supplies if supply >= vdd - 1e-9)
    lower = max(supply for supply in supplies if supply <= vdd + 1e-9)
    if upper == lower:
        return at(upper)
    weight = (vdd - lower) / (upper - lower)
    (n_low, p_low), (n_high, p_high) = at(lower), at(upper)
    return n_low + weight * (n_high - n_low), p_low + weight * (p_high - p_low)


def switch_resistance(switch, corner, vdd, level):
    """On-resistance of one switch passing the given level."""
    conductance_n, conductance_p = finger_conductance(corner, vdd, level)
    return 1 / (switch.nfet * conductance_n + switch.pfet * conductance_p)


def switch_levels(code, vdd, vout):
    """Pass level of every switch of a ratio: the mean potential of its two ends in its phase."""
    decode, stage, flows = design()
    closed = decode[code]
    levels = {}
    for phase in (0, 1):
        charged = topology.pinned_voltages(closed[1 - phase], stage, vdd, vout)
        potential = topology.propagate(closed[phase], stage, vdd, vout, charged)
        for number in closed[phase]:
            known = [potential[end] for end in stage.switches[number].ends if end in potential]
            levels[number] = float(np.mean(known)) if known else vout
    return levels


@lru_cache(maxsize=None)
def fsl_grid(code, corner, vdd):
    """Sum of R_j a_r,j^2 over V(OUT) from 0 to VDD, for interpolation."""
    _, stage, flows = design()
    grid = np.linspace(0, vdd, 73)
    total = []
    for vout in grid:
        levels = switch_levels(code, vdd, vout)
        total.append(sum(switch_resistance(stage.switches[number], corner, vdd, levels[number]) * flow ** 2
                         for number, flow in flows[code].switch.items()))
    return grid, np.array(total)


def r_ssl(code, capacitance, fire_rate=FIRE_RATE):
    """Slow-switching-limit output resistance, sum a_c^2 / (C f)."""
    _, _, flows = design()
    return sum(flow ** 2 / (capacitance[number - 1] * fire_rate) for number, flow in flows[code].capacitor.items())


def r_fsl(code, corner, vdd, vout, fire_rate=FIRE_RATE, phase_time=PHASE_TIME):
    """Fast-switching-limit output resistance, sum R_j a_r,j^2 / (f t_phase).

    With phases that fill the period (t_phase = 1 / 2f) this is the usual 2 sum R_j a_r,j^2.
    """
    grid, total = fsl_grid(code, corner, vdd)
    return np.interp(vout, grid, total) / (fire_rate * phase_time)


def r_out(code, corner, vdd, vout, capacitance, fire_rate=FIRE_RATE):
    """Output resistance for typical capacitor values, taken to the corner."""
    return np.hypot(r_ssl(code, at_corner(capacitance, corner), fire_rate), r_fsl(code, corner, vdd, vout, fire_rate))


@lru_cache(maxsize=None)
def fit_window(code, vdd):
    """Range of V(OUT) over which no plate leaves the rails by more than the margin when the stack closes."""
    decode, stage, _ = design()
    closed = decode[code]
    low, high = -np.inf, np.inf
    for phase in (0, 1):
        plates = []
        for vout in (0.0, 1.0):
            charged = topology.pinned_voltages(closed[1 - phase], stage, vdd, vout)
            inner = [number for number in closed[phase] if not stage.switches[number].to_out]
            potential = topology.propagate(inner, stage, vdd, vout, charged, sources=topology.RAILS) if charged else {}
            plates.append({node: value for node, value in potential.items() if node not in topology.FIXED})
        for node in plates[0]:
            offset, slope = plates[0][node], plates[1][node] - plates[0][node]
            for bound, upper in ((-PLATE_MARGIN, False), (vdd + PLATE_MARGIN, True)):
                if abs(slope) < 1e-12:
                    if (offset > bound) if upper else (offset < bound):
                        return (np.inf, -np.inf)
                    continue
                crossing = (bound - offset) / slope
                if (slope > 0) == upper:
                    high = min(high, crossing)
                else:
                    low = max(low, crossing)
    return low, high


def metrics(code, corner, vdd, vout, capacitance, fire_rate=FIRE_RATE):
    """Headroom, capacity and charge per fire of one ratio at V(OUT) (arrays allowed), typical capacitors."""
    vout = np.asarray(vout, dtype=float)
    _, _, flows = design()
    headroom = float(flows[code].ratio) * vdd - vout
    resistance = r_out(code, corner, vdd, vout, capacitance, fire_rate)
    charge = np.abs(headroom) / (resistance * fire_rate)
    low, high = fit_window(code, vdd)
    fits = (vout >= low - 1e-9) & (vout <= high + 1e-9)
    return headroom, charge * fire_rate, charge, fits


def choose(vout, load, up, vdd, corner, capacitance, charge_rule=True):
    """Gear codes over arrays of V(OUT) for one load magnitude and direction, with the pass that found each.

    Pass 0 is the selection itself. Where it finds nothing, pass 1 accepts a ratio that carries the load
    without the margin, pass 2 also drops the charge limit, and pass 3 takes the firing-side ratio of most
    capacity whose stack fits.
    """
    vout = np.atleast_1d(np.asarray(vout, dtype=float))
    load = np.maximum(np.abs(load), LOAD_FLOOR)
    _, _, flows = design()
    order = sorted(flows, key=lambda code: flows[code].ratio, reverse=not up)
    order = [code for code in order if code not in END_CODES] + [code for code in order if code in END_CODES]
    found = {code: metrics(code, corner, vdd, vout, capacitance) for code in order}
    passes = [(MARGIN, charge_rule), (1.0, charge_rule), (1.0, False)] if charge_rule else [(MARGIN, False), (1.0, False)]
    chosen = np.full(vout.shape, -1)
    level = np.full(vout.shape, len(passes))

    # Take the weakest middle ratio that qualifies, then an end ratio
    for index, (margin, limit_charge) in enumerate(passes):
        for code in order:
            headroom, capacity, charge, fits = found[code]
            ok = ((headroom > 0) if up else (headroom < 0)) & fits & (capacity >= margin * load)
            if limit_charge:
                ok &= charge <= CHARGE_LIMIT * (1 + 1e-9)
            take = (chosen < 0) & ok
            chosen = np.where(take, code, chosen)
            level = np.where(take, index, level)

    # Fall back on the strongest firing-side ratio that fits
    fallback = np.full(vout.shape, END_CODES[1] if up else END_CODES[0])
    best = np.full(vout.shape, -np.inf)
    for code in order:
        headroom, capacity, charge, fits = found[code]
        stronger = ((headroom > 0) if up else (headroom < 0)) & fits & (capacity > best)
        fallback = np.where(stronger, code, fallback)
        best = np.where(stronger, capacity, best)
    missing = chosen < 0
    return np.where(missing, fallback, chosen), np.where(missing, len(passes), level)


def cell_to_out(vout, vdd):
    """V(OUT) for a cell voltage, with RET at VSS for vout >= 0 and at VDD below."""
    return vout if vout >= 0 else vdd + vout


def gear(vout, iout, vdd=None, corner="tt", capacitance=None):
    """Best ratio for one point, with its figures and the reason."""
    check_corner(corner)
    vdd = CORNERS[corner]["vdd"] if vdd is None else vdd
    capacitance = capacitance or drawn_capacitance()
    level = cell_to_out(vout, vdd)
    if not 0 <= level <= vdd:
        raise AnalysisError(f"cell voltage {vout} V puts OUT at {level:.3f} V, outside 0..{vdd} V")
    up = iout >= 0
    code, found_by = choose(level, iout, up, vdd, corner, capacitance)
    code, found_by = int(code[0]), int(found_by[0])
    _, _, flows = design()
    headroom, capacity, charge, fits = metrics(code, corner, vdd, level, capacitance)
    headroom, capacity, charge = float(np.abs(headroom)), float(capacity), float(charge)
    ratio = flows[code].ratio
    direction = "UP" if up else "DOWN"
    need = MARGIN * max(abs(iout), LOAD_FLOOR)
    figures = (f"{ratio} of {vdd} V is {headroom:.3f} V from OUT at {level:.3f} V, carries {capacity * 1e6:.1f} uA "
               f"at 1 MHz of fires (need {need * 1e6:.1f} uA), {charge * 1e12:.0f} pC a fire")
    lead = ["", f"no ratio carries {MARGIN:.2f} times the load: ", "no ratio carries the load within 300 pC a fire: ",
            "no ratio carries the load: strongest, "][found_by]
    reason = f"{direction}: {lead}{figures}"
    flagged = found_by > 0
    return Choice(code, ratio, direction, headroom, capacity, charge, flagged, reason)


def best_ratio(vout, iout, vdd, corner):
    return gear(vout, iout, vdd, corner).code


def fire_period(vout, iout, vdd=None, corner="tt", capacitance=None):
    """Steady fire period of the chosen ratio, in seconds: its charge a fire over the load, at least 1 us.

    A load under the 2 uA floor is taken at the floor, so at zero load this is the period at which the
    divider and leakage need fires.
    """
    choice = gear(vout, iout, vdd, corner, capacitance)
    return max(choice.charge_per_fire / max(abs(iout), LOAD_FLOOR), 1 / FIRE_RATE)


def largest_headroom(corner, vdd=None, capacitance=None, step=1e-3, loads=None):
    """Largest headroom at which the selection, without its charge rule, chooses each ratio.

    Returns {code: (headroom, V(OUT) there)}, scanning V(OUT) over 0..VDD in both directions at loads up to
    the rated 50 uA.
    """
    check_corner(corner)
    vdd = CORNERS[corner]["vdd"] if vdd is None else vdd
    capacitance = capacitance or drawn_capacitance()
    loads = np.linspace(0, RATED_LOAD, 6) if loads is None else loads
    _, _, flows = design()
    grid = np.arange(0, vdd + step / 2, step)
    largest = {code: (0.0, float(flows[code].ratio) * vdd) for code in flows}
    for up in (True, False):
        for load in loads:
            codes, found_by = choose(grid, load, up, vdd, corner, capacitance, charge_rule=False)
            for code in flows:
                picked = np.flatnonzero((codes == code) & (found_by == 0))
                if picked.size:
                    headroom = np.abs(float(flows[code].ratio) * vdd - grid[picked])
                    widest = int(np.argmax(headroom))
                    if headroom[widest] > largest[code][0]:
                        largest[code] = (float(headroom[widest]), float(grid[picked[widest]]))
    return largest


def ratio_table(corner, vdd=None, capacitance=None):
    """Per-ratio figures at a corner: R_SSL and R_FSL at the no-load point, largest headroom and its charge."""
    check_corner(corner)
    vdd = CORNERS[corner]["vdd"] if vdd is None else vdd
    capacitance = capacitance or drawn_capacitance()
    _, _, flows = design()
    largest = largest_headroom(corner, vdd, capacitance)
    rows = []
    for code, flow in sorted(flows.items()):
        level = float(flow.ratio) * vdd
        headroom, worst = largest[code]
        rows.append({
            "code": code,
            "ratio": flow.ratio,
            "a_c": tuple(abs(flow.capacitor[number]) for number in sorted(flow.capacitor)),
            "r_ssl": r_ssl(code, at_corner(capacitance, corner)),
            "r_fsl": float(r_fsl(code, corner, vdd, level)),
            "r_out": float(r_out(code, corner, vdd, level, capacitance)),
            "largest_headroom": headroom,
            "vout_at_largest": worst,
            "charge_at_largest": float(metrics(code, corner, vdd, worst, capacitance)[2]),
        })
    return rows
