#!/usr/bin/env python3
"""Logic bench of the controller: the Verilator bench and the Icarus reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/ctrl.sv", "rtl/clock_cells.sv"]
BENCH = "tb/ctrl_tb.sv"
RESET_TEST = "tb/ctrl_reset_tb.sv"
LISTED_MISSES = "tests/cases/logic_listed_misses.txt"

# Guards against a hung tool only. Every simulation ends at a fixed count of clocks.
BUILD_SECONDS = 900
RUN_SECONDS = 300

BENCH_FIGURES = ("failures", "listed_misses")
RESET_FIGURES = ("reset_unknowns",)


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Return {name: int} for lines "name = N", each name exactly once."""
    figures = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise BenchError(f"no {name} figure")
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} lines give {name}")
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0].strip())
        if not match:
            raise BenchError(f"cannot parse {lines[0].strip()!r}")
        figures[name] = int(match.group(1))
    return figures


def run(command, log, timeout):
    """Run a command from the project root into a log, and fail on any error."""
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, env={**os.environ, "TMPDIR": "/tmp"})
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s, see {log}")
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/ctrl/logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    listed = ROOT / LISTED_MISSES
    if not listed.is_file():
        raise BenchError(f"{LISTED_MISSES} is missing")

    bench = out / "obj_dir" / "ctrl_tb"
    bench.unlink(missing_ok=True)
    run(["verilator", "--binary", "--timing", "--x-initial-edge", "-j", "1",
         "--top-module", "ctrl_tb", "-Mdir", str(out / "obj_dir"), "-o", "ctrl_tb",
         BENCH, *RTL], out / "verilator.log", BUILD_SECONDS)
    if not bench.is_file():
        raise BenchError(f"Verilator built no {bench}")

    # Icarus warns that constant selects in always_comb widen the sensitivity
    # list, which changes nothing here.
    reset_test = out / "ctrl_reset"
    reset_test.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(reset_test), RESET_TEST, *RTL],
        out / "iverilog.log", BUILD_SECONDS)

    bench_log = run([str(bench), f"+listed_misses={listed}"], out / "ctrl_tb.log", RUN_SECONDS)
    reset_log = run(["vvp", "-n", str(reset_test)], out / "ctrl_reset.log", RUN_SECONDS)
    figures = {**parse_figures(bench_log, BENCH_FIGURES), **parse_figures(reset_log, RESET_FIGURES)}

    # stdout carries the figures alone, the findings go to stderr
    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("FAIL", "MISS", "unknown output", "unknown window")):
            print(line, file=sys.stderr)
    for name in ("failures", "reset_unknowns", "listed_misses"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
