"""Choose CHARGE_CODE, STEP0, KICK, P and the bleed current with the loop model.

Run from the project root: python3 -m model.choose
"""

import argparse
import itertools
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import figures, loop, params

# Limits from the specification's rows, and the limit-cycle design budget
WAKE_LIMIT_US = 2.0
WAKE_STRETCH_US = 1.0
ERROR_LIMIT_MV = 25.0
RIPPLE_BUDGET_MV = 30.0
RIPPLE_LIMIT_MV = 50.0
UNDERSHOOT_LIMIT_MV = 150.0
SETTLE_LIMIT_US = 3.0
QUIESCENT_BAND_MV = 20.0

# Scenario set
CAPACITANCES = (1e-9, 2e-9)
LOADS = (0.0, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 4e-3)
WAKE_CAPACITANCE = 1e-9
WAKE_LOAD = 2e-3
STEP_CAPACITANCE = 2e-9
STEP_FROM, STEP_TO = 0.5e-3, 1.0e-3
STEP_TIME = 6e-6
DURATION = 12e-6
WINDOW = (10e-6, 12e-6)

# CHARGE_CODE must carry the wake load and charge 1 nF to VREF within 1 us
# at the weakest array (slow_hot, VOUT = VREF).
CHARGE_TIME = 1e-6

# Candidate grid
CHARGE_CODES = (170, 192, 224, 255)
STEP0S = (16, 32, 48, 64, 96, 128)
KICKS = (0, 2, 4, 8, 16)
PS = (1, 2)
BLEED_CURRENTS = (0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3)
BLEED_FINALISTS = 6

BATCH = 4000


def minimum_charge_code():
    weakest = params.corner("slow_hot")
    needed = WAKE_LOAD + WAKE_CAPACITANCE * params.VREF / CHARGE_TIME
    return math.ceil(needed / weakest.unit_current(params.VREF))


def scenarios(controller, corners):
    """Cases of one controller setting, with a label for each."""
    cases = []
    labels = []
    for corner in corners:
        for capacitance in CAPACITANCES:
            for load in LOADS:
                cases.append(loop.Case(corner, controller, capacitance, load))
                labels.append(("steady", corner.name, capacitance, load))
        cases.append(
            loop.Case(
                corner,
                controller,
                STEP_CAPACITANCE,
                STEP_FROM,
                step_load=STEP_TO,
                step_time=STEP_TIME,
            )
        )
        labels.append(("step", corner.name, STEP_CAPACITANCE, STEP_FROM))
    return cases, labels


@dataclass
class Figures:
    controller: params.Controller
    rows: dict
    margin: float
    budget_margin: float


def _measure(run, labels, index):
    """Figures of one case of a run."""
    time = run.time
    vout = run.vout[index]
    kind = labels[index][0]
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    edges = (run.edge_time >= WINDOW[0]) & (run.edge_time <= WINDOW[1])
    codes = run.code[index, edges]
    result = {
        "t_wake_us": figures.wake_time(time, vout) * 1e6,
        "t_track_us": run.track_time[index] * 1e6,
        "search_end_code": int(run.search_end_code[index]),
    }
    if kind == "steady":
        result.update(
            ripple_mv=figures.ripple(time, vout, *WINDOW) * 1e3,
            error_mv=figures.mean_error(time, vout, *WINDOW) * 1e3,
            settled_code=float(codes.mean()),
            code_span=int(codes.max() - codes.min()),
            vout_max=float(vout[window].max()),
            deviation_mv=float(np.abs(vout[window] - params.VREF).max() * 1e3),
        )
    else:
        before = time < STEP_TIME
        result.update(
            undershoot_mv=figures.undershoot(time, vout, STEP_TIME) * 1e3,
            t_settle_us=figures.settle_time(time, vout, STEP_TIME) * 1e6,
            ready_before=float(np.abs(vout[before][-200:] - params.VREF).max() * 1e3),
        )
    return result


def evaluate_batch(controllers):
    corners = [params.corner(name) for name in params.CORNERS]
    cases = []
    labels = []
    spans = []
    for controller in controllers:
        more_cases, more_labels = scenarios(controller, corners)
        spans.append((len(cases), len(cases) + len(more_cases)))
        cases += more_cases
        labels += more_labels
    run = loop.simulate(cases, DURATION)
    results = []
    for controller, (first, stop) in zip(controllers, spans):
        rows = {labels[i]: _measure(run, labels, i) for i in range(first, stop)}
        results.append(score(controller, rows))
    return results


def score(controller, rows):
    """Worst normalised margin against the rows; NaN counts as a failure.

    The limit-cycle budget only breaks ties, because no setting of the fixed
    algorithm meets it at the fast corners into 1 nF.
    """
    margins = []
    budget = []
    for (kind, corner, capacitance, load), figure in rows.items():
        if kind == "steady" and capacitance == WAKE_CAPACITANCE and load == WAKE_LOAD:
            margins.append(1 - figure["t_wake_us"] / WAKE_LIMIT_US)
        # the quiescent row needs the output inside 20 mV with no load at typ
        if kind == "steady" and corner == "typ" and capacitance == WAKE_CAPACITANCE and load == 0:
            margins.append(1 - figure["deviation_mv"] / QUIESCENT_BAND_MV)
        if kind == "steady" and load >= 0.2e-3:
            margins.append(1 - abs(figure["error_mv"]) / ERROR_LIMIT_MV)
            margins.append(1 - figure["ripple_mv"] / RIPPLE_LIMIT_MV)
            budget.append(1 - figure["ripple_mv"] / RIPPLE_BUDGET_MV)
        if kind == "step":
            margins.append(1 - figure["undershoot_mv"] / UNDERSHOOT_LIMIT_MV)
            margins.append(1 - figure["t_settle_us"] / SETTLE_LIMIT_US)
    margins = np.array(margins)
    if np.isnan(margins).any() or np.isnan(budget).any():
        return Figures(controller, rows, -math.inf, -math.inf)
    return Figures(controller, rows, float(margins.min()), float(min(budget)))


def evaluate(controllers, jobs):
    batches = []
    per_batch = max(1, BATCH // 65)
    for first in range(0, len(controllers), per_batch):
        batches.append(controllers[first : first + per_batch])
    if jobs == 1:
        chunks = map(evaluate_batch, batches)
    else:
        pool = ProcessPoolExecutor(max_workers=jobs)
        chunks = pool.map(evaluate_batch, batches)
    results = [result for chunk in chunks for result in chunk]
    if jobs != 1:
        pool.shutdown()
    return results


def ranked(results):
    return sorted(results, key=lambda r: (r.margin, r.budget_margin), reverse=True)


def search(jobs):
    """Grid over the search settings and P, then the bleed current for the finalists."""
    lowest = minimum_charge_code()
    grid = [
        params.Controller(charge, step0, kick, p, 2e-3)
        for charge, step0, kick, p in itertools.product(CHARGE_CODES, STEP0S, KICKS, PS)
        if charge >= lowest and step0 <= charge
    ]
    first = ranked(evaluate(grid, jobs))
    finalists = [result.controller for result in first[:BLEED_FINALISTS]]
    second = [
        params.Controller(c.charge_code, c.step0, c.kick, c.p, bleed)
        for c in finalists
        for bleed in BLEED_CURRENTS
    ]
    results = ranked(evaluate(second, jobs))
    return results, len(grid) + len(second)


def _light_load_wake(rows, corner):
    return rows[("steady", corner, WAKE_CAPACITANCE, 0.0)]


def report(result):
    c = result.controller
    print(
        f"CHARGE_CODE = {c.charge_code}  STEP0 = {c.step0}  KICK = {c.kick}  "
        f"P = {c.p}  I_bleed = {c.bleed_current * 1e3:g} mA at 0.9 V"
    )
    if c.light is not None:
        print(
            f"classes: STRONG to {c.strong_clocks} clocks {c.strong or c.light}, LIGHT to "
            f"{c.light_clocks} {c.light}, MID to {c.mid_clocks} {c.mid}, SLOW {c.slow_start}, "
            f"boost {c.boost_current * 1e3:g} mA"
        )
    print(
        f"worst margin to the rows {result.margin:.3f}, "
        f"to the {RIPPLE_BUDGET_MV:g} mV limit-cycle budget {result.budget_margin:.3f}"
    )
    print()

    # Wake-up at 2 mA into 1 nF, and at no load
    print("corner     t_wake_us  search_end  settled  t_track_us  noload_track_us  noload_wake_us  heavy_wake_us")
    for corner in params.CORNERS:
        wake = result.rows[("steady", corner, WAKE_CAPACITANCE, WAKE_LOAD)]
        idle = _light_load_wake(result.rows, corner)
        heavy = result.rows[("steady", corner, WAKE_CAPACITANCE, LOADS[-1])]
        print(
            f"{corner:<10} {wake['t_wake_us']:9.3f}  {wake['search_end_code']:10d}  "
            f"{wake['settled_code']:7.1f}  {wake['t_track_us']:10.3f}  "
            f"{idle['t_track_us']:15.3f}  {idle['t_wake_us']:14.3f}  {heavy['t_wake_us']:13.3f}"
        )
    print()

    # Limit cycle and mean error
    print("corner     C_nF  " + "  ".join(f"{load * 1e3:>11g}mA" for load in LOADS))
    print("           (ripple_mv / error_mv / code span)")
    for corner in params.CORNERS:
        for capacitance in CAPACITANCES:
            cells = []
            for load in LOADS:
                f = result.rows[("steady", corner, capacitance, load)]
                cells.append(f"{f['ripple_mv']:4.1f}/{f['error_mv']:+5.1f}/{f['code_span']:2d}")
            print(f"{corner:<10} {capacitance * 1e9:4g}  " + "  ".join(cells))
    print()

    # Load step and the worst figures against the rows
    print("corner     undershoot_mv  t_settle_us  worst_ripple_mv  worst_error_mv")
    for corner in params.CORNERS:
        step = result.rows[("step", corner, STEP_CAPACITANCE, STEP_FROM)]
        steady = [
            f
            for (kind, name, _, load), f in result.rows.items()
            if kind == "steady" and name == corner and load >= 0.2e-3
        ]
        _, ripple = figures.worst([f["ripple_mv"] for f in steady])
        _, error = figures.worst([f["error_mv"] for f in steady], magnitude=True)
        print(
            f"{corner:<10} {step['undershoot_mv']:13.1f}  {step['t_settle_us']:11.3f}  "
            f"{ripple:15.1f}  {error:+14.1f}"
        )


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument(
        "--only",
        nargs=5,
        metavar=("CHARGE_CODE", "STEP0", "KICK", "P", "BLEED_MA"),
        help="evaluate one setting instead of searching",
    )
    parser.add_argument(
        "--design", action="store_true",
        help="evaluate the controller as rtl/ctrl.sv sets it (params.DESIGN)",
    )
    arguments = parser.parse_args()

    print(f"lowest CHARGE_CODE for the wake load at slow_hot: {minimum_charge_code()}")
    if arguments.design:
        best = evaluate([params.DESIGN], 1)[0]
    elif arguments.only:
        charge, step0, kick, p = (int(value) for value in arguments.only[:4])
        controller = params.Controller(charge, step0, kick, p, float(arguments.only[4]) * 1e-3)
        best = evaluate([controller], 1)[0]
    else:
        results, count = search(arguments.jobs)
        print(f"{count} settings evaluated")
        best = results[0]
    print()
    report(best)


if __name__ == "__main__":
    main()
