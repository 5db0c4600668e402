# tests of the figure parser and the failure exits of scripts/logic_bench.py
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_bench.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def parse(case, names):
    return logic_bench.parse_figures((CASES / case).read_text(), names)


def test_known_outputs_give_their_figures():
    assert parse("logic_bench_output.txt", logic_bench.BENCH_FIGURES) == {"failures": 7, "listed_misses": 25}
    assert parse("logic_reset_output.txt", logic_bench.RESET_FIGURES) == {"reset_unknowns": 0}


def test_a_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="cannot parse"):
        parse("logic_bench_garbled.txt", logic_bench.BENCH_FIGURES)


def test_a_missing_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="no failures figure"):
        parse("logic_bench_missing.txt", logic_bench.BENCH_FIGURES)


def test_a_figure_given_twice_fails():
    text = (CASES / "logic_bench_output.txt").read_text() + "failures = 0\n"
    with pytest.raises(logic_bench.BenchError, match="2 lines give failures"):
        logic_bench.parse_figures(text, logic_bench.BENCH_FIGURES)


@pytest.mark.parametrize("value", ["-1", "1.5", "nan", ""])
def test_a_figure_that_is_no_count_fails(value):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figures(f"reset_unknowns = {value}\n", logic_bench.RESET_FIGURES)


def test_a_missing_simulator_exits_non_zero_and_prints_no_figure(tmp_path):
    # An empty PATH hides Verilator, so the build cannot start.
    empty = tmp_path / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "PATH": str(empty), "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "verilator is not installed" in result.stderr
    assert result.stdout == ""


# The planted walk fault must still apply to the controller as it stands.
def test_the_planted_walk_fault_applies_to_the_rtl(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "ctrl.sv").write_text((ROOT / "rtl" / "ctrl.sv").read_text())
    patch = ROOT / "tests" / "faults" / "walk_wraps_at_255.patch"
    result = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "return 8'd255" not in (tmp_path / "rtl" / "ctrl.sv").read_text()
