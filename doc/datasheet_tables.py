#!/usr/bin/env python3
"""Write the results tables of the datasheet and the README from one sign-off run.

    python3 doc/datasheet_tables.py SIGNOFF_DIR RUN_NAME

SIGNOFF_DIR is the build/signoff folder of a whole `make test` run, and
RUN_NAME names that run in the tables' introductions. The tables replace the
blocks between the "results-table" and "test-table" markers.
"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_plots  # noqa: E402
DATASHEET = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"
CONFIGS = ("dldo", "lttc", "sa_latch")
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
# figures of the forced bench, in the digits that it prints
FORCED_FIGURES = {"trip_code": "{:.0f}", "vout_trip_v": "{:.4f}", "vout_code255_v": "{:.4f}",
                  "min_step_mv": "{:.4f}", "decision_errors": "{:.0f}"}

# what each bench simulates
SOURCES = {
    "model": "model",
    "logic": "RTL",
    "flow": "routed controller",
    "offset": "extracted core",
    "latch": "extracted latch",
    "quiescent": "mixed, kit cells",
    "powerdown": "mixed, kit cells",
}
MIXED = "mixed"


class TableError(Exception):
    pass


# rows of the configurations

def rows(config):
    """The [[spec]] rows of a configuration and of the files that it includes."""
    path = ROOT / "signoff" / f"{config}.toml"
    found = []
    while path:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        found = data.get("spec", []) + found
        path = ROOT / data["include"] if "include" in data else None
    return found


def limit(row):
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    raise TableError(f"row {row['name']} has no limit")


STATUS = {"pass": "met", "fail": "missed"}
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (.*)$")


def results(signoff_dir, config):
    """Result texts of the spec check by row name, and the run's verdict.

    A binding row is an item of the check, and a stretch row, which gates
    nothing, is one of its notes.
    """
    path = Path(signoff_dir) / config / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        texts = {item["name"]: f"{STATUS.get(item['status'], item['status'])}: {item['text']}"
                 for item in spec["items"]}
        for note in spec["notes"]:
            match = STRETCH_NOTE.match(note)
            if match:
                texts[match.group(1)] = match.group(2)
        verdict = report["verdict"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as problem:
        raise TableError(f"{path}: no spec results ({problem})") from None
    return texts, verdict


def result_rows(signoff_dir):
    table = []
    verdicts = {}
    for config in CONFIGS:
        texts, verdicts[config] = results(signoff_dir, config)
        for row in rows(config):
            if row["name"] not in texts:
                raise TableError(f"the {config} run has no result for row {row['name']}")
            about = row["about"] + (" (stretch)" if row.get("stretch") else "")
            source = SOURCES.get(row["figure"].split(".")[0], MIXED)
            table.append((about, f"{limit(row)} {row['unit']}", source, texts[row["name"]]))
    return table, verdicts


# test-mode figures of the forced bench

def forced_figures(signoff_dir):
    table = []
    for corner in CORNERS:
        try:
            run = datasheet_plots.Run(str(Path(signoff_dir) / "dldo" / "spec" / "forced" / corner))
            found = run.printed("post.log", list(FORCED_FIGURES))
        except datasheet_plots.RunError as problem:
            raise TableError(str(problem)) from None
        table.append((corner, *(form.format(found[name]) for name, form in FORCED_FIGURES.items())))
    return table


# writing

def rst_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def markdown_table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return "\n".join(lines)


def replace_block(text, name, body, markers):
    begin, end = (marker.format(name=name, edge=edge) for marker, edge in ((markers, "begin"), (markers, "end")))
    pattern = re.compile(re.escape(begin) + r"\n.*?\n" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"no single {name} block between its markers")
    return pattern.sub(lambda _: f"{begin}\n\n{body}\n\n{end}", text)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    signoff_dir, run_name = argv[1], argv[2]
    try:
        table, verdicts = result_rows(signoff_dir)
        forced = forced_figures(signoff_dir)
    except TableError as problem:
        print(f"datasheet_tables: {problem}", file=sys.stderr)
        return 1

    verdict_text = ", ".join(f"{verdict} on {config}" for config, verdict in verdicts.items())
    note = (f"Written by doc/datasheet_tables.py from {run_name} (SIGNOFF {verdict_text}). "
            "Each result is signoff's own line for the row.")
    header = ("Row", "Limit", "From", "Result")
    test_header = ("Corner", "Trip code", "VOUT at the trip code (V)", "VOUT at code 255 (V)",
                   "Smallest step (mV)", "Wrong decisions")

    rst_marker = ".. {name} {edge}"
    md_marker = "<!-- {name} {edge} -->"
    datasheet = DATASHEET.read_text()
    readme = README.read_text()
    try:
        datasheet = replace_block(datasheet, "results-table", f"{note}\n\n{rst_table(header, table)}",
                                  rst_marker)
        datasheet = replace_block(datasheet, "test-table", rst_table(test_header, forced), rst_marker)
        readme = replace_block(readme, "results-table", f"{note}\n\n{markdown_table(header, table)}",
                               md_marker)
    except TableError as problem:
        print(f"datasheet_tables: {problem}", file=sys.stderr)
        return 1
    DATASHEET.write_text(datasheet)
    README.write_text(readme)
    print(f"datasheet_tables: {len(table)} rows and {len(forced)} corners written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
