#!/usr/bin/env python3
"""Tables of the wakeup bench over load at the supply crossings, from the logs of make crossings-wakeup.

    crossings_wakeup.py [--doc doc/blocks.rst] LOG...

Each log starts with the signoff sim command that made it.
"""

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = ".. crossings-wakeup begin"
END = ".. crossings-wakeup end"
RUN_LINE = re.compile(r"^wakeup (\S+)((?: \w+=\S+)*): (.*)$")
FIGURES = re.compile(r"^\w+=\S+(?:, \w+=\S+)*$")


class LogError(Exception):
    pass


def command_grid(command):
    """Corners, supply and loads that one signoff sim command runs."""
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or "wakeup" not in words:
        raise LogError(f"not a signoff sim command of the wakeup bench: {command}")
    corners, settings = None, {}
    for word, value in zip(words, words[1:]):
        if word == "--corner":
            corners = value.split(",")
        elif word == "--at":
            name, _, values = value.partition("=")
            settings[name] = values.split(",")
    if corners is None or len(settings.get("vdd", [])) != 1 or "iload" not in settings:
        raise LogError(f"the command must name its corners, one vdd and the loads: {command}")
    return corners, settings["vdd"][0], settings["iload"]


def read_log(path):
    """The command of a log and, for each (corner, vdd, load) it printed, its figures or the reason for none."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("signoff sim "):
        raise LogError(f"{path}: the first line is not the signoff sim command")
    command = lines[0]
    runs = {}
    for line in lines[1:]:
        match = RUN_LINE.match(line)
        if not match:
            continue
        corner, where, rest = match.groups()
        settings = dict(word.split("=", 1) for word in where.split())
        # signoff prints a load of 0 as 0.0, so loads are keyed by their value
        load = settings.get("iload")
        key = (corner, settings.get("vdd"), None if load is None else load_key(load))
        if FIGURES.match(rest):
            runs[key] = dict(pair.split("=", 1) for pair in rest.split(", "))
        else:
            runs[key] = rest.split("; see ")[0]
    return command, runs


def load_ma(load):
    """A load as signoff prints it (0, 0.5m, 4m) in mA."""
    if load.endswith("m"):
        return float(load[:-1])
    return float(load) * 1e3


def load_key(load):
    """A load as a key that 0 and 0.0 share."""
    return round(load_ma(load), 6)


def crossing_name(corner, vdd):
    return f"{corner} vdd={vdd}"


def tables(logs):
    """The block for the document, the runs without a figure and the runs with no line."""
    commands, crossings, loads, results = [], [], [], {}
    for path in logs:
        command, runs = read_log(path)
        corners, vdd, sweep = command_grid(command)
        commands.append(command)
        for corner in corners:
            crossings.append((corner, vdd))
        for load in sweep:
            if load not in loads:
                loads.append(load)
        for corner in corners:
            for load in sweep:
                results[(corner, vdd, load)] = runs.get((corner, vdd, load_key(load)))
    loads.sort(key=load_ma)

    absent = [key for key, value in results.items() if value is None]
    empty = {key: value for key, value in results.items() if isinstance(value, str)}
    if absent:
        return None, empty, absent

    def cell(key, text):
        value = results[key]
        if isinstance(value, str):
            return "none"
        try:
            return text(value)
        except KeyError as name:
            raise LogError(f"{crossing_name(*key[:2])} iload={key[2]} printed no {name}") from None

    def rst_table(title, text):
        lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
                 "   * - Load (mA)"]
        lines += [f"     - {crossing_name(*crossing)}" for crossing in crossings]
        for load in loads:
            lines.append(f"   * - {load_ma(load):g}")
            lines += [f"     - {cell((*crossing, load), text)}" for crossing in crossings]
        return lines

    body = [f"Written by scripts/crossings_wakeup.py from the logs of make crossings-wakeup "
            f"on {tree()}. The commands were:", ""]
    body += [f"- ``{command}``" for command in commands]
    body += [""]
    body += rst_table("Wake-up time (us)", lambda figures: figures["t_wake_us"])
    body += [""]
    body += rst_table("Highest and lowest VOUT after CHARGE (V)",
                      lambda figures: f"{figures['vout_max_after_charge_v']} / "
                                      f"{figures['vout_min_after_charge_v']}")
    if empty:
        body += ["", "The runs marked none gave no figure:", ""]
        body += [f"- {crossing_name(corner, vdd)}, {load_ma(load):g} mA: {reason}"
                 for (corner, vdd, load), reason in empty.items()]
    return "\n".join(body), empty, absent


def tree():
    """The commit that the runs were made on, and whether the working tree differed from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)

    commit = git("rev-parse", "--short", "HEAD")
    if commit.returncode != 0:
        raise LogError("git rev-parse failed: " + commit.stderr.strip())
    changed = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    suffix = " with uncommitted changes" if changed else ""
    return f"the tree of commit {commit.stdout.strip()}{suffix}"


def replace_block(text, body):
    pattern = re.compile(re.escape(BEGIN) + r"\n.*?\n" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise LogError("no single crossings-wakeup block between its markers")
    return pattern.sub(lambda _: f"{BEGIN}\n\n{body}\n\n{END}", text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--doc", type=Path, help="document whose crossings-wakeup block is replaced")
    parser.add_argument("logs", nargs="+")
    options = parser.parse_args(argv[1:])
    try:
        body, empty, absent = tables(options.logs)
        for corner, vdd, load in absent:
            print(f"no line in the log: {crossing_name(corner, vdd)} iload={load}", file=sys.stderr)
        if absent:
            raise LogError(f"{len(absent)} runs have no line in their log, so the table is not written")
        if options.doc:
            options.doc.write_text(replace_block(options.doc.read_text(), body))
    except (LogError, OSError) as problem:
        print(f"crossings_wakeup.py: {problem}", file=sys.stderr)
        return 1

    for (corner, vdd, load), reason in empty.items():
        print(f"no figure: {crossing_name(corner, vdd)} iload={load}: {reason}")
    if not empty:
        print("every run gave its figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
