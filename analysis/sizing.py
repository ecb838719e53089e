# Flying capacitor sizing

from dataclasses import dataclass

import numpy as np
from scipy.optimize import NonlinearConstraint, differential_evolution, minimize

from . import model

AREA_BUDGET = 0.15e6
DENSITY = 2e-15 * 1e12
TIGHTEST = {"code": 5, "corner": "ss", "vdd": 3.0, "vout": 2.0, "iout": 50e-6}
CAPACITOR_CODES = (1, 2, 3, 4, 5)
BOUNDS = [(10.0, 200.0)] * 3
SEED = 7


@dataclass
class Sizing:
    label: str
    picofarads: tuple
    margin: float
    area: float
    worst_charge: dict
    message: str


def margin(picofarads):
    """Capacity over the margin times the load, less one, for 3/4 at +2.0 V on 3.0 V at ss."""
    return case_margin(TIGHTEST, picofarads)


def area(picofarads):
    """MIM area in um2 at about 2 fF/um2."""
    return sum(picofarads) / DENSITY


def charges(picofarads, step=1e-3, loads=None):
    """Charge per fire of every capacitor ratio at its largest headroom, at every corner."""
    farads = tuple(value * 1e-12 for value in picofarads)
    result = {}
    for corner, settings in model.CORNERS.items():
        largest = model.largest_headroom(corner, settings["vdd"], farads, step=step, loads=loads)
        for code in CAPACITOR_CODES:
            _, vout = largest[code]
            result[(code, corner)] = float(model.metrics(code, corner, settings["vdd"], vout, farads)[2])
    return result


def worst_over_limit(picofarads, codes=CAPACITOR_CODES, step=2e-3, loads=(0, 20e-6, 50e-6)):
    found = charges(picofarads, step, loads)
    return max(charge for (code, _), charge in found.items() if code in codes) / model.CHARGE_LIMIT - 1


def capacity_cases():
    """Ratios that the +-2.0 V, +-50 uA points need at each corner: the nearest firing-side middle ratio that fits."""
    _, _, flows = model.design()
    cases = []
    for corner, settings in model.CORNERS.items():
        vdd = settings["vdd"]
        for vout, iout in ((2.0, 50e-6), (2.0, -50e-6), (-2.0, -50e-6), (-2.0, 50e-6)):
            level = model.cell_to_out(vout, vdd)
            up = iout >= 0
            usable = []
            for code, flow in flows.items():
                headroom = float(flow.ratio) * vdd - level
                low, high = model.fit_window(code, vdd)
                if code not in model.END_CODES and (headroom > 0 if up else headroom < 0) and low <= level <= high:
                    usable.append((abs(headroom), code))
            if usable:
                cases.append({"code": min(usable)[1], "corner": corner, "vdd": vdd, "vout": level, "iout": iout,
                              "point": f"{vout:+.1f} V {iout * 1e6:+.0f} uA"})
    return cases


def case_margin(case, picofarads):
    farads = tuple(value * 1e-12 for value in picofarads)
    capacity = model.metrics(case["code"], case["corner"], case["vdd"], case["vout"], farads)[1]
    return float(capacity) / (model.MARGIN * abs(case["iout"])) - 1


def summarise(label, picofarads, message):
    found = charges(picofarads)
    worst = {}
    for (code, corner), charge in found.items():
        if code not in worst or charge > worst[code][1]:
            worst[code] = (corner, charge)
    return Sizing(label, tuple(picofarads), margin(picofarads), area(picofarads), worst, message)


def optimise(objective, constraints, start=None):
    """Global search by differential evolution, then a COBYLA polish on the same limits."""
    found = differential_evolution(objective, BOUNDS, constraints=constraints, seed=SEED, tol=1e-7, maxiter=120,
                                   popsize=10, polish=False, updating="immediate", x0=start)
    limits = [{"type": "ineq", "fun": lambda values, limit=limit: limit.ub - limit.fun(values)} for limit in constraints]
    limits += [{"type": "ineq", "fun": lambda values, limit=limit: limit.fun(values) - limit.lb} for limit in constraints]
    limits = [limit for limit in limits if np.isfinite(limit["fun"](found.x))]
    polished = minimize(objective, found.x, method="COBYLA", constraints=limits, options={"rhobeg": 2.0, "maxiter": 400})
    feasible = all(limit["fun"](polished.x) >= -1e-6 for limit in limits)
    return (polished.x, polished.message) if feasible and polished.fun <= found.fun else (found.x, found.message)


def size(progress=False):
    """Drawn values, the margin-first optimum and, where its margin is negative, the capacity-first one."""
    def say(text):
        if progress:
            print(f"size: {text}", flush=True)

    drawn = tuple(value * 1e12 for value in model.drawn_capacitance())
    results = [summarise("drawn", drawn, "cells/power_stage.spice as drawn")]
    cases = [case for case in capacity_cases()
             if (case["code"], case["corner"], case["vout"], case["iout"])
             != (TIGHTEST["code"], TIGHTEST["corner"], TIGHTEST["vout"], TIGHTEST["iout"])]
    area_limit = NonlinearConstraint(area, 0, AREA_BUDGET)

    def others(values):
        return float(np.mean([case_margin(case, values) for case in cases]))

    # Maximise the 3/4 margin under the charge and area limits
    # The 3/4 margin only sees 1/C1 + 1/C2 + 1/C3, so a small weight on the mean margin of the other
    # +-2.0 V cases picks the split between the capacitors.
    say("maximising the 3/4 margin at ss under the 300 pC and area limits")
    charge_limit = NonlinearConstraint(worst_over_limit, -np.inf, 0)
    best, message = optimise(lambda values: -margin(values) - 0.05 * others(values), [charge_limit, area_limit])
    results.append(summarise("margin first", best, message))

    # Hold the margin and shrink the 1/4 and 3/4 charge instead
    if results[-1].margin < 0:
        say("margin is negative; holding it at zero and minimising the 1/4 and 3/4 charge")
        capacity_floor = NonlinearConstraint(margin, 0, np.inf)
        middle_limit = NonlinearConstraint(lambda values: worst_over_limit(values, codes=(2, 3, 4)), -np.inf, 0)
        other, message = optimise(lambda values: worst_over_limit(values, codes=(1, 5)) - 0.05 * others(values),
                                  [capacity_floor, middle_limit, area_limit], start=drawn)
        results.append(summarise("capacity first", other, message))
    return results, cases


def report(outcome):
    results, cases = outcome
    _, _, flows = model.design()
    lines = [f"{'set':<15} {'C1':>6} {'C2':>6} {'C3':>6} {'area':>9} {'3/4 ss margin':>13}   worst charge a fire at the largest headroom, pC"]
    for result in results:
        worst = "  ".join(f"{flows[code].ratio} {charge * 1e12:.0f} ({corner})"
                          for code, (corner, charge) in sorted(result.worst_charge.items()))
        lines.append(f"{result.label:<15} " + " ".join(f"{value:6.1f}" for value in result.picofarads)
                     + f" {result.area / 1e6:6.4f} mm2 {round(result.margin * 100, 1) + 0.0:+12.1f} %   {worst}")
    lines += [f"{result.label}: {result.message}" for result in results[1:]]
    lines.append("")
    lines.append(f"capacity margin over {model.MARGIN:.2f} times the load at the other +-2.0 V, 50 uA cases, %")
    lines.append(f"{'case':<28}" + "".join(f"{result.label:>16}" for result in results))
    for case in cases:
        name = f"{case['point']} {case['corner']} {flows[case['code']].ratio}"
        lines.append(f"{name:<28}" + "".join(f"{case_margin(case, result.picofarads) * 100:>+16.1f}" for result in results))
    return lines
