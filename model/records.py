"""The long records of the loop model, from the model bench's parameters (make model-records).

    python3 -m model.records RUNS_DIR DOC_DIR

reads every model_parameters.json under RUNS_DIR and writes model_records.rst
and error_ripple_load.png into DOC_DIR.
"""

import argparse
import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench, figures, params

SUPPLIES = (1.08, 1.2, 1.32)

ERROR_LOADS = np.round(np.arange(41) * 0.1, 1) * 1e-3
ERROR_CAPACITANCE = bench.RIPPLE_CAPACITANCE
ERROR_STOP = bench.RIPPLE_STOP
ERROR_WINDOW = bench.RIPPLE_WINDOW

WAKE_LOADS = np.round(np.arange(9) * 0.5, 1) * 1e-3
WAKE_CAPACITANCES = (1e-9, 1.5e-9, 2e-9)
WAKE_STOP = 10e-6

# limits of the specification's output-error and loop-stability rows, which
# hold from 0.2 to 4 mA
ERROR_LIMIT = 25e-3
RIPPLE_LIMIT = 50e-3
SPEC_LOADS = (0.2e-3, 4e-3)

# the model bench's comparator_delay is the ramp delay at 5 mV overdrive
DELAY_OVERDRIVE = 5e-3

RST_NAME = "model_records.rst"
PNG_NAME = "error_ripple_load.png"
ROOT = Path(__file__).resolve().parents[1]

KEYS = (
    "corner", "supply", "unit_volts", "unit_amps", "comparator_offset",
    "delay_overdrive", "delay_table", "charge_overdrive", "charge_delay", "bleed_amps", "boost_amps", "trip_noise",
    "window_above", "window_below", "window_deep",
)


class RecordError(Exception):
    pass


# Parameters


def _table(data, key, source):
    try:
        table = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{source}: {key} is not a list of numbers") from None
    if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)):
        raise RecordError(f"{source}: {key} is not a list of finite numbers")
    return table


def _number(data, key, source):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise RecordError(f"{source}: {key} is not a number")
    return float(value)


def corner_from_record(data, source="record"):
    """The model's corner from one model_parameters.json, as the model bench builds it."""
    if not isinstance(data, dict):
        raise RecordError(f"{source}: not a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise RecordError(f"{source}: no {', '.join(missing)}")

    supply = _number(data, "supply", source)
    name = data["corner"]
    base = name.split()[0] if isinstance(name, str) and name.split() else ""
    if base not in params.CORNERS or name != f"{base} {supply:g} V":
        raise RecordError(f"{source}: corner {name!r} is not a known corner at {supply:g} V")

    volts = _table(data, "unit_volts", source)
    amps = _table(data, "unit_amps", source)
    overdrive = _table(data, "delay_overdrive", source)
    delay = _table(data, "delay_table", source)
    charge_overdrive = _table(data, "charge_overdrive", source)
    charge_delay = _table(data, "charge_delay", source)
    if volts[0] != 0.0 or np.any(np.diff(volts) <= 0) or abs(volts[-1] - supply) > 1e-9:
        raise RecordError(f"{source}: unit_volts must rise from 0 V to the supply")
    if (amps.shape != volts.shape or overdrive.shape != delay.shape
            or charge_overdrive.shape != charge_delay.shape):
        raise RecordError(f"{source}: a table's lengths differ")

    try:
        return params.Corner(
            name=name,
            supply=supply,
            volts=volts,
            amps=amps,
            comparator_delay=float(np.interp(DELAY_OVERDRIVE, overdrive, delay)),
            comparator_offset=_number(data, "comparator_offset", source),
            delay_overdrive=overdrive,
            delay_table=delay,
            charge_overdrive=charge_overdrive,
            charge_delay=charge_delay,
            trip_noise=_number(data, "trip_noise", source),
            bleed_amps=_table(data, "bleed_amps", source),
            boost_amps=_table(data, "boost_amps", source),
            window_above=_number(data, "window_above", source),
            window_below=_number(data, "window_below", source),
            window_deep=_number(data, "window_deep", source),
        )
    except ValueError as error:
        raise RecordError(f"{source}: {error}") from None


def read_runs(folder, own_supply_only=False):
    """Corners by (name, supply) from every model_parameters.json under the folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder} is not a folder")
    found = {}
    sources = {}
    for path in sorted(folder.rglob("model_parameters.json")):
        try:
            data = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise RecordError(f"{path}: {error}") from None
        corner = corner_from_record(data, str(path))
        key = (corner.name.split()[0], _supply_key(corner.supply))
        if key in found:
            raise RecordError(f"{path} and {sources[key]} both hold {corner.name}")
        found[key] = corner
        sources[key] = path

    wanted = [] if own_supply_only else [(name, supply) for name in params.CORNERS for supply in SUPPLIES]
    wanted += [(name, params.CORNER_SUPPLY[name]) for name in params.CORNERS]
    missing = [f"{name} at {supply:g} V" for name, supply in dict.fromkeys(wanted)
               if (name, _supply_key(supply)) not in found]
    if missing:
        raise RecordError(f"no model_parameters.json under {folder} for {', '.join(missing)}")
    return found


def _supply_key(supply):
    return round(float(supply), 3)


# Model runs


def error_ripple(corner, loads=ERROR_LOADS, stop=ERROR_STOP, window=ERROR_WINDOW):
    """Mean error and ripple estimate (V) at each load, woken from EN, trip noise seeded."""
    return bench.error_and_ripple(corner, loads, stop, window)


def wake_times(corner, loads=WAKE_LOADS, capacitances=WAKE_CAPACITANCES, stop=WAKE_STOP):
    """Noiseless wake-up time (s) by capacitance and load, NaN where the band is never held."""
    return bench.wake_times(corner, loads, capacitances, stop)


@dataclasses.dataclass
class Records:
    error: dict
    ripple: dict
    wake: dict
    stair_error: dict
    stair_ripple: dict
    loads: np.ndarray = dataclasses.field(default_factory=lambda: ERROR_LOADS.copy())
    wake_loads: np.ndarray = dataclasses.field(default_factory=lambda: WAKE_LOADS.copy())
    capacitances: tuple = WAKE_CAPACITANCES


def make_records(corners):
    error = {}
    ripple = {}
    wake = {}
    stair_error = {}
    stair_ripple = {}
    for name in params.CORNERS:
        for supply in SUPPLIES:
            corner = corners[(name, _supply_key(supply))]
            error[name, supply], ripple[name, supply] = error_ripple(corner)
            stair_error[name, supply], stair_ripple[name, supply] = bench.stairs(corner)
        wake[name] = wake_times(corners[(name, _supply_key(params.CORNER_SUPPLY[name]))])
    return Records(error, ripple, wake, stair_error, stair_ripple)


# Summary


def in_spec_range(loads):
    loads = np.asarray(loads)
    return (loads >= SPEC_LOADS[0] - 1e-9) & (loads <= SPEC_LOADS[1] + 1e-9)


def worst_point(values, loads, magnitude=False, where=None):
    """Value and (key..., load) of the worst entry; NaN counts as the worst."""
    keys = [key if isinstance(key, tuple) else (key,) for key in values]
    chosen = np.ones(len(loads), dtype=bool) if where is None else where
    table = np.array([np.asarray(row)[chosen] for row in values.values()])
    index, value = figures.worst(table.ravel(), magnitude=magnitude)
    row, column = divmod(index, table.shape[1])
    return value, (*keys[row], np.asarray(loads)[chosen][column])


def misses(values, loads, limit, magnitude=False):
    """Points in the specification's load range beyond the limit, or NaN."""
    found = []
    spec = in_spec_range(loads)
    for key, row in values.items():
        row = np.asarray(row)
        size = np.abs(row) if magnitude else row
        for index in np.nonzero(spec & ~(size <= limit))[0]:
            found.append((*key, loads[index], row[index]))
    return found


def summary(records):
    loads = records.loads
    spec = in_spec_range(loads)
    wake_over = {}
    for name, table in records.wake.items():
        for position, capacitance in enumerate(records.capacitances):
            wake_over[name, capacitance] = table[position]
    never = [(name, capacitance, records.wake_loads[index])
             for (name, capacitance), row in wake_over.items()
             for index in np.nonzero(np.isnan(row))[0]]
    held = {key: np.where(np.isnan(row), -np.inf, row) for key, row in wake_over.items()}
    rated_load = int(np.argmin(np.abs(np.asarray(records.wake_loads) - 2e-3)))
    rated_capacitance = int(np.argmin(np.abs(np.asarray(records.capacitances) - 1e-9)))
    return {
        "error": worst_point(records.error, loads, magnitude=True, where=spec),
        "error_light": worst_point(records.error, loads, magnitude=True, where=~spec),
        "ripple": worst_point(records.ripple, loads, where=spec),
        "ripple_light": worst_point(records.ripple, loads, where=~spec),
        "wake": worst_point(held, records.wake_loads),
        "wake_rated": worst_point({name: table[rated_capacitance, rated_load:rated_load + 1]
                                   for name, table in records.wake.items()}, [2e-3]),
        "error_misses": misses(records.error, loads, ERROR_LIMIT, magnitude=True),
        "ripple_misses": misses(records.ripple, loads, RIPPLE_LIMIT),
        "stair_error_misses": misses(records.stair_error, bench.STAIR_LOADS, ERROR_LIMIT, magnitude=True),
        "stair_ripple_misses": misses(records.stair_ripple, bench.STAIR_LOADS, RIPPLE_LIMIT),
        "never": never,
    }


# Output


def tree_state():
    """Short commit of HEAD, and whether the tree differs from it outside the records' own files."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the commit: {error}") from None
    own = {f"doc/{RST_NAME}", f"doc/{PNG_NAME}"}
    changed = [line for line in status.splitlines() if line[3:].strip() not in own]
    return commit if not changed else f"{commit} with uncommitted changes"


def _mv(value):
    return "nan" if np.isnan(value) else f"{value * 1e3:.1f}"


def _us(value):
    return f"{value * 1e6:.3f}" if np.isfinite(value) else "never"


def _where(point):
    name, supply, load = point
    return f"{name} at {supply:g} V, {load * 1e3:.1f} mA"


def _simple_table(header, rows, spans=None):
    """reStructuredText simple table; spans group header columns over a first header row."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    if spans:
        top = []
        underline = []
        column = 0
        for text, count in spans:
            width = sum(widths[column:column + count]) + 2 * (count - 1)
            top.append(text.ljust(width))
            underline.append(("-" if count > 1 else " ") * width)
            column += count
        lines += ["  ".join(top).rstrip(), "  ".join(underline).rstrip()]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def write_rst(path, records, run, tree):
    found = summary(records)
    seed = bench.NOISE_SEED
    lines = [
        f".. Generated by make model-records (python3 -m model.records) from the model bench runs in {run}, "
        f"commit {tree}. Do not edit.",
        "",
        "Loop model records",
        "==================",
        "",
        "These are figures of the loop model, not transistor runs. The model takes its",
        "parameters from the model bench (the sign-off bench ``model``), run at each",
        "corner at 1.08, 1.2 and 1.32 V. Every case is woken from EN with VOUT at 0 V,",
        "with the controller of ``rtl/ctrl.sv``. The output error is the mean of VOUT",
        f"minus 0.9 V from {ERROR_WINDOW[0] * 1e6:g} to {ERROR_WINDOW[1] * 1e6:g} us "
        f"into {ERROR_CAPACITANCE * 1e9:g} nF, and the ripple estimate is the",
        "peak-to-peak VOUT in the same window. Both include the comparator's trip noise",
        f"as a random term drawn with the fixed seed {seed}, so the ripple is an estimate.",
        "The wake-up times are noiseless.",
        "",
        "Summary",
        "-------",
        "",
        "The specification's output-error and ripple rows hold from 0.2 to 4 mA, so the",
        "loads of 0 and 0.1 mA are given apart.",
        "",
    ]
    error_value, error_where = found["error"]
    light_error, light_error_where = found["error_light"]
    ripple_value, ripple_where = found["ripple"]
    light_ripple, light_ripple_where = found["ripple_light"]
    wake_value, wake_where = found["wake"]
    rated_value, rated_where = found["wake_rated"]
    rows = [
        ("Mean error, 0.2 to 4 mA", f"{_mv(error_value)} mV", _where(error_where), "25 mV"),
        ("Mean error, 0 and 0.1 mA", f"{_mv(light_error)} mV", _where(light_error_where), ""),
        ("Ripple estimate, 0.2 to 4 mA", f"{_mv(ripple_value)} mV", _where(ripple_where), "50 mV"),
        ("Ripple estimate, 0 and 0.1 mA", f"{_mv(light_ripple)} mV", _where(light_ripple_where), ""),
        ("Wake-up, 2 mA into 1 nF", _us(rated_value) + " us" * bool(np.isfinite(rated_value)),
         f"{rated_where[0]} at {params.CORNER_SUPPLY[rated_where[0]]:g} V", "2 us"),
        ("Wake-up, longest held", _us(wake_value) + " us" * bool(np.isfinite(wake_value)),
         f"{wake_where[0]}, {wake_where[1] * 1e9:g} nF, {wake_where[2] * 1e3:.1f} mA", ""),
    ]
    lines += _simple_table(("Record", "Worst", "Where", "Limit"), rows)
    lines.append("")

    failures = []
    for name, supply, load, value in found["error_misses"]:
        failures.append(f"the mean error is {_mv(value)} mV at {name}, {supply:g} V, {load * 1e3:.1f} mA")
    for name, supply, load, value in found["ripple_misses"]:
        failures.append(f"the ripple estimate is {_mv(value)} mV at {name}, {supply:g} V, {load * 1e3:.1f} mA")
    for name, supply, load, value in found["stair_error_misses"]:
        failures.append(f"the mean error on the {load * 1e3:g} mA stair is {_mv(value)} mV at {name}, {supply:g} V")
    for name, supply, load, value in found["stair_ripple_misses"]:
        failures.append(f"the ripple on the {load * 1e3:g} mA stair is {_mv(value)} mV at {name}, {supply:g} V")
    for name, capacitance, load in found["never"]:
        failures.append(f"the wake-up never holds the band at {name}, {capacitance * 1e9:g} nF, {load * 1e3:.1f} mA")
    if failures:
        lines += ["Failures of the records:", ""]
        lines += [f"- {text}" for text in failures]
    else:
        lines += [
            "No point from 0.2 to 4 mA misses the 25 mV error or the 50 mV ripple limit,",
            "on a single load or on the stairs, and every wake-up holds the band.",
        ]
    lines += ["", f".. image:: {PNG_NAME}", "", ""]

    lines += [
        "Output error and ripple estimate",
        "--------------------------------",
        "",
        f"Mean error and ripple estimate (mV) into {ERROR_CAPACITANCE * 1e9:g} nF, trip noise seed {seed}.",
        "",
    ]
    supplies = [f"{supply:g} V" for supply in SUPPLIES]
    for name in params.CORNERS:
        lines += [name, "~" * len(name), ""]
        rows = []
        for index, load in enumerate(records.loads):
            rows.append((f"{load * 1e3:.1f}",
                         *(_mv(records.error[name, supply][index]) for supply in SUPPLIES),
                         *(_mv(records.ripple[name, supply][index]) for supply in SUPPLIES)))
        lines += _simple_table(("Load (mA)", *supplies, *supplies), rows,
                               spans=(("", 1), ("Mean error (mV)", 3), ("Ripple estimate (mV)", 3)))
        lines.append("")

    ends = ", ".join(f"{end * 1e6:g}" for end in bench.STAIR_ENDS)
    lines += [
        "Stairs of the error bench",
        "-------------------------",
        "",
        "The error bench's load profile as one case into 1 nF: woken at 0.2 mA, then 0.5, 1, 2",
        f"and 4 mA, each stair ending at {ends} us after the bench's start (EN at 110 ns),",
        f"with the mean error and ripple estimate over the last {bench.STAIR_MEASURED * 1e6:g} us "
        f"of each stair, trip noise seed {seed}.",
        "",
    ]
    stair_header = ("Corner", "Supply (V)", *(f"{load * 1e3:g}" for load in bench.STAIR_LOADS),
                    *(f"{load * 1e3:g}" for load in bench.STAIR_LOADS))
    count = len(bench.STAIR_LOADS)
    rows = [(name, f"{supply:g}", *(_mv(value) for value in records.stair_error[name, supply]),
             *(_mv(value) for value in records.stair_ripple[name, supply]))
            for name in params.CORNERS for supply in SUPPLIES]
    lines += _simple_table(stair_header, rows, spans=(("", 2), ("Mean error (mV) by stair (mA)", count),
                                                       ("Ripple estimate (mV) by stair (mA)", count)))
    lines.append("")

    lines += [
        "Wake-up time",
        "------------",
        "",
        "Wake-up time (us) from EN to the start of the first 500 ns within 20 mV of 0.9 V,",
        "at each corner's own supply, noiseless. A case that never holds the band within",
        f"{WAKE_STOP * 1e6:g} us of EN is a failure and reads never.",
        "",
    ]
    header = ("Load (mA)", *(f"{name} {params.CORNER_SUPPLY[name]:g} V" for name in params.CORNERS))
    for position, capacitance in enumerate(records.capacitances):
        title = f"Into {capacitance * 1e9:g} nF"
        lines += [title, "~" * len(title), ""]
        rows = [(f"{load * 1e3:.1f}", *(_us(records.wake[name][position, index]) for name in params.CORNERS))
                for index, load in enumerate(records.wake_loads)]
        lines += _simple_table(header, rows)
        lines.append("")

    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def write_png(path, records, tree):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loads = records.loads * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    for name in params.CORNERS:
        error = np.array([records.error[name, supply] for supply in SUPPLIES])
        worst = error[np.argmax(np.abs(error), axis=0), np.arange(error.shape[1])]
        ripple = np.max([records.ripple[name, supply] for supply in SUPPLIES], axis=0)
        top.plot(loads, worst * 1e3, marker=".", markersize=3, linewidth=1, label=name)
        bottom.plot(loads, ripple * 1e3, marker=".", markersize=3, linewidth=1, label=name)

    span = [value * 1e3 for value in SPEC_LOADS]
    limit = dict(color="red", linestyle="--", linewidth=0.8)
    top.hlines([ERROR_LIMIT * 1e3, -ERROR_LIMIT * 1e3], *span, **limit)
    top.text(span[1], ERROR_LIMIT * 1e3 + 1, "limit 25 mV, 0.2 to 4 mA", color="red", ha="right", va="bottom", fontsize=7)
    bottom.hlines(RIPPLE_LIMIT * 1e3, *span, **limit)
    bottom.text(span[1], RIPPLE_LIMIT * 1e3 + 1, "limit 50 mV, 0.2 to 4 mA", color="red", ha="right", va="bottom", fontsize=7)

    largest_error = max(np.nanmax(np.abs(row)) for row in records.error.values()) * 1e3
    largest_ripple = max(np.nanmax(row) for row in records.ripple.values()) * 1e3
    reach = max(35.0, 1.1 * largest_error)
    top.set_ylim(-reach, reach)
    bottom.set_ylim(0, max(60.0, 1.1 * largest_ripple))
    top.set_ylabel("mean error (mV)", fontsize=8)
    bottom.set_ylabel("ripple estimate (mV)", fontsize=8)
    bottom.set_xlabel("load (mA)", fontsize=8)
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
    top.legend(fontsize=6, ncol=5, loc="lower center")
    figure.suptitle("Loop model into 1 nF, worst of 1.08, 1.2 and 1.32 V at each load", fontsize=9)
    figure.text(0.01, 0.01, f"Loop model estimate with trip noise seed {bench.NOISE_SEED}, "
                f"runs of commit {tree}, drawn by model/records.py", fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("runs", type=Path, help="folder holding the model bench runs")
    parser.add_argument("output", type=Path, help="folder for the document and the figure")
    parser.add_argument("--tree", help="commit of the runs, in place of git's")
    args = parser.parse_args(argv)

    try:
        corners = read_runs(args.runs)
        tree = args.tree or tree_state()
        if not args.output.is_dir():
            raise RecordError(f"{args.output} is not a folder")
        print(f"model records: trip noise drawn with seed {bench.NOISE_SEED}; the ripple is a model estimate")
        records = make_records(corners)
    except RecordError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1

    try:
        run = args.runs.resolve().relative_to(ROOT)
    except ValueError:
        run = args.runs
    write_rst(args.output / RST_NAME, records, run, tree)
    write_png(args.output / PNG_NAME, records, tree)

    found = summary(records)
    print(f"worst mean error, 0.2 to 4 mA: {_mv(found['error'][0])} mV at {_where(found['error'][1])}")
    print(f"worst ripple estimate, 0.2 to 4 mA: {_mv(found['ripple'][0])} mV at {_where(found['ripple'][1])}")
    print(f"longest wake-up that holds the band: {_us(found['wake'][0])} us at {found['wake'][1][0]}, "
          f"{found['wake'][1][1] * 1e9:g} nF, {found['wake'][1][2] * 1e3:.1f} mA")
    print(f"worst wake-up at 2 mA into 1 nF: {_us(found['wake_rated'][0])} us at {found['wake_rated'][1][0]}")
    for name, supply, load, value in found["error_misses"]:
        print(f"FAIL mean error {_mv(value)} mV at {name}, {supply:g} V, {load * 1e3:.1f} mA")
    for name, supply, load, value in found["ripple_misses"]:
        print(f"FAIL ripple estimate {_mv(value)} mV at {name}, {supply:g} V, {load * 1e3:.1f} mA")
    for name, supply, load, value in found["stair_error_misses"]:
        print(f"FAIL stair mean error {_mv(value)} mV at {name}, {supply:g} V, {load * 1e3:g} mA stair")
    for name, supply, load, value in found["stair_ripple_misses"]:
        print(f"FAIL stair ripple estimate {_mv(value)} mV at {name}, {supply:g} V, {load * 1e3:g} mA stair")
    for name, capacitance, load in found["never"]:
        print(f"FAIL wake-up never at {name}, {capacitance * 1e9:g} nF, {load * 1e3:.1f} mA")
    print(f"wrote {args.output / RST_NAME} and {args.output / PNG_NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
