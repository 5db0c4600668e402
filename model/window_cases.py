"""Loop-model cases of the fourth revision at the five corners, for doc/controller.rst.

python3 -m model.window_cases RUNS_DIR [--spread S] [--tree COMMIT] reads the
model bench runs under RUNS_DIR and writes the table between the
window-cases markers of doc/controller.rst.
"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, figures, loop, params, records

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "controller.rst"
BEGIN = ".. window-cases begin"
END = ".. window-cases end"

STOP = 10e-6
WAKE_LOADS = tuple(np.round(np.arange(9) * 0.5, 1) * 1e-3)
WAKE_CAPACITANCES = (1e-9, 2e-9)
STEP_TIME = 4e-6
RIPPLE_LOADS = (0.2e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3)
RIPPLE_WINDOW = (8e-6, 10e-6)

# edges scaled to both ends of their spread for the load step (R21)
SPREAD = 0.2


@dataclasses.dataclass
class Result:
    wake: dict
    bigstep_up: float
    bigstep_up_dip: float
    bigstep_down: float
    release: float
    loadstep: dict
    ripple: float
    toggles: int


def scaled(corner, factor):
    return dataclasses.replace(corner, window_above=corner.window_above * factor,
                               window_below=corner.window_below * factor)


def run_corner(corner, controller=params.DESIGN, spread=SPREAD):
    cases, tags = [], []

    def add(tag, case):
        tags.append(tag)
        cases.append(case)

    for capacitance in WAKE_CAPACITANCES:
        for load in WAKE_LOADS:
            add(("wake", capacitance, load), loop.Case(corner, controller, capacitance, load))
    add(("up",), loop.Case(corner, controller, 2e-9, 0.2e-3, step_load=4e-3, step_time=STEP_TIME))
    add(("down",), loop.Case(corner, controller, 2e-9, 4e-3, step_load=0.2e-3, step_time=STEP_TIME))
    add(("release",), loop.Case(corner, controller, 1e-9, 1e-3, step_load=0.0, step_time=STEP_TIME))
    for factor in (1 - spread, 1.0, 1 + spread):
        add(("step", factor), loop.Case(scaled(corner, factor), controller, 2e-9, 0.5e-3,
                                        step_load=1e-3, step_time=STEP_TIME))
    for load in RIPPLE_LOADS:
        add(("ripple", load), loop.Case(corner, controller, 1e-9, load))

    run = loop.simulate(cases, STOP, seed=bench.NOISE_SEED)
    time = run.time
    wake, loadstep = {}, {}
    ripple, toggles = 0.0, 0
    found = {}
    for index, tag in enumerate(tags):
        vout = run.vout[index]
        if tag[0] == "wake":
            wake[tag[1:]] = float(figures.wake_time(time, vout))
        elif tag[0] in ("up", "down", "release"):
            found[tag[0]] = float(figures.settle_time(time, vout, STEP_TIME))
            if tag[0] == "up":
                found["dip"] = float(figures.undershoot(time, vout, STEP_TIME))
        elif tag[0] == "step":
            loadstep[tag[1]] = (float(figures.undershoot(time, vout, STEP_TIME)),
                                float(figures.settle_time(time, vout, STEP_TIME)))
        else:
            ripple = max(ripple, float(figures.ripple(time, vout, *RIPPLE_WINDOW)))
            inside = (run.edge_time >= RIPPLE_WINDOW[0]) & (run.edge_time <= RIPPLE_WINDOW[1])
            toggles += int(np.count_nonzero(run.flags[index, inside]))
    return Result(wake, found["up"], found["dip"], found["down"], found["release"], loadstep, ripple, toggles)


def _us(value):
    return "none" if np.isnan(value) else f"{value * 1e6:.2f}"


def _longest(values):
    values = list(values)
    return np.nan if any(np.isnan(v) for v in values) else max(values)


def _mv(value):
    return f"{value * 1e3:.0f}"


def table(results, corners, spread):
    rows = [
        ("Wake-up, 2 mA into 1 nF (us)", lambda r: _us(r.wake[(1e-9, 2e-3)])),
        ("Wake-up, 4 mA into 1 nF (us)", lambda r: _us(r.wake[(1e-9, 4e-3)])),
        ("Wake-up, no load into 1 nF (us)", lambda r: _us(r.wake[(1e-9, 0.0)])),
        ("Longest wake-up, 0.5 to 4 mA into 1 nF (us)",
         lambda r: _us(_longest(v for (c, l), v in r.wake.items() if c == 1e-9 and l > 0))),
        ("Longest wake-up, 0.5 to 4 mA into 2 nF (us)",
         lambda r: _us(_longest(v for (c, l), v in r.wake.items() if c == 2e-9 and l > 0))),
        ("Wake-up, no load into 2 nF (us)", lambda r: _us(r.wake[(2e-9, 0.0)])),
        ("0.2 to 4 mA into 2 nF, settling (us)", lambda r: _us(r.bigstep_up)),
        ("0.2 to 4 mA into 2 nF, dip (mV)", lambda r: _mv(r.bigstep_up_dip)),
        ("4 to 0.2 mA into 2 nF, settling (us)", lambda r: _us(r.bigstep_down)),
        ("1 mA released to zero into 1 nF, settling (us)", lambda r: _us(r.release)),
    ]
    for factor, label in ((1 - spread, "inner edges low"), (1.0, "edges as measured"),
                          (1 + spread, "inner edges high")):
        rows.append((f"0.5 to 1 mA into 2 nF, {label}, dip (mV) and settling (us)",
                     lambda r, f=factor: f"{_mv(r.loadstep[f][0])}, {_us(r.loadstep[f][1])}"))
    rows += [
        ("Worst steady ripple, 0.2 to 4 mA into 1 nF (mV)", lambda r: f"{r.ripple * 1e3:.1f}"),
        ("Window flags set in the ripple windows", lambda r: str(r.toggles)),
    ]
    names = list(results)
    header = ["Case"] + names
    body = [[label] + [get(results[name]) for name in names] for label, get in rows]
    edges = [["Edges above, below, deep (mV)"] + [
        f"{corners[n].window_above * 1e3:.0f}, {corners[n].window_below * 1e3:.0f}, "
        f"{corners[n].window_deep * 1e3:.0f}" for n in names]]
    return "\n".join(records._simple_table(header, edges + body))


def write(path, text, run, tree, spread):
    document = path.read_text()
    pattern = re.compile(rf"^{re.escape(BEGIN)}\n.*?^{re.escape(END)}\n", re.S | re.M)
    if not pattern.search(document):
        raise records.RecordError(f"{path} has no {BEGIN} ... {END} block")
    block = (f"{BEGIN}\n\n"
             f".. Generated by python3 -m model.window_cases {run} (tree {tree}); do not edit.\n\n"
             f"{text}\n\n"
             f"Loop model with the corners of the model bench runs in {run} at their own supply, "
             f"tree {tree}. Trip noise drawn with seed {bench.NOISE_SEED}. Settling is to within "
             f"25 mV, staying 1 us, and \"none\" means it did not settle within the 10 us run. The "
             f"load step is run with both inner edges scaled by {1 - spread:g} and {1 + spread:g}.\n\n"
             f"{END}\n")
    path.write_text(pattern.sub(lambda _: block, document, count=1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.window_cases")
    parser.add_argument("runs", type=Path, help="folder holding the model bench runs")
    parser.add_argument("--spread", type=float, default=SPREAD)
    parser.add_argument("--tree", help="commit of the runs, in place of git's")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    args = parser.parse_args(argv)
    try:
        found = records.read_runs(args.runs, own_supply_only=True)
        corners = {name: found[(name, records._supply_key(params.CORNER_SUPPLY[name]))]
                   for name in params.CORNERS}
        results = {name: run_corner(corner, spread=args.spread) for name, corner in corners.items()}
        tree = args.tree or records.tree_state()
        try:
            run = args.runs.resolve().relative_to(ROOT)
        except ValueError:
            run = args.runs
        write(args.document, table(results, corners, args.spread), run, tree, args.spread)
    except records.RecordError as error:
        print(f"window cases: {error}", file=sys.stderr)
        return 1
    for name, result in results.items():
        print(f"{name}: wake {_us(result.wake[(1e-9, 2e-3)])} us, up {_us(result.bigstep_up)} us, "
              f"down {_us(result.bigstep_down)} us, release {_us(result.release)} us, "
              f"ripple {result.ripple * 1e3:.1f} mV, flags {result.toggles}")
    print(f"wrote {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
