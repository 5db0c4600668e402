import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "replica.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Stand-ins for the bench's circuit: run at 200 ns, done at 600 ns (8 clocks), V_REF' at
# 0.43 V with 1 mV, 3 mV and -2 mV bumps in the start, done and fall windows, 0.5 uA from the
# replica's supply while it measures and 20 nA after, 17 uA into the unit's VOUT source.
RUN = "vrunsrc run 0 pwl(0 0 200n 0 201n 1.2 1000n 1.2 1001n 0)"
DONE = "vdone done 0 pwl(0 0 600n 0 601n 1.2 1000n 1.2 1010n 0)"
VREFP = ("vrefpsrc vrefp 0 pwl(0 0.43 220n 0.43 221n 0.431 225n 0.431 226n 0.43 "
         "300n 0.43 301n 0.433 310n 0.433 311n 0.43 1100n 0.43 1101n 0.428 1110n 0.428 1111n 0.43)")
SUPPLY = "irep vddr 0 pwl(0 20n 200n 20n 201n 0.5u 600n 0.5u 601n 20n)"


def stub_deck(run=RUN, done=DONE, vrefp=VREFP, supply=SUPPLY):
    text = BENCH.read_text()
    start, end = text.find(".control"), text.find(".endc")
    assert 0 <= start < end, "benches/replica.sp has no .control section"
    control = text[start:end + len(".endc")]
    circuit = "\n".join([
        "replica bench stub",
        ".param vdd=1.2",
        "vsupply vdd 0 {vdd}",
        run,
        done,
        vrefp,
        "vrepsup vddr 0 1.2",
        supply,
        "vunit unit 0 0.9",
        "iunit 0 unit 17u",
    ])
    return f"{circuit}\n{control}\n.end\n"


def run_deck(tmp_path, deck):
    (tmp_path / "stub.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return result.returncode, figures, result.stdout + result.stderr


def test_known_signals_give_known_figures(tmp_path):
    code, figures, log = run_deck(tmp_path, stub_deck())
    assert code == 0, log
    value = {name: float(figures[name]) for name in (
        "t_done_ns", "count_clocks", "vrefp_kick_mv", "vrefp_kick_start_mv", "vrefp_kick_done_mv",
        "vrefp_kick_fall_mv", "iq_on_ua", "iq_off_na", "i_unit_0v9_ua")}
    assert value["t_done_ns"] == pytest.approx(400, abs=1)
    assert value["count_clocks"] == pytest.approx(8.0, abs=0.02)
    assert value["vrefp_kick_mv"] == pytest.approx(3.0, abs=0.05)
    assert value["vrefp_kick_start_mv"] == pytest.approx(1.0, abs=0.05)
    assert value["vrefp_kick_done_mv"] == pytest.approx(3.0, abs=0.05)
    assert value["vrefp_kick_fall_mv"] == pytest.approx(2.0, abs=0.05)
    assert value["iq_on_ua"] == pytest.approx(0.5, rel=0.01)
    assert value["iq_off_na"] == pytest.approx(20, rel=0.01)
    assert value["i_unit_0v9_ua"] == pytest.approx(17, rel=0.001)


def test_done_that_never_rises_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, stub_deck(done="vdone done 0 0"))
    assert code != 0
    assert "count_clocks" not in figures
    assert "done is not high" in log


def test_done_high_before_run_fails(tmp_path):
    done = "vdone done 0 pwl(0 0 150n 0 151n 1.2 1000n 1.2 1010n 0)"
    code, figures, log = run_deck(tmp_path, stub_deck(done=done))
    assert code != 0
    assert "count_clocks" not in figures


def test_missing_vrefp_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, stub_deck(vrefp="vrefpsrc other 0 0.43"))
    assert code != 0
    assert "vrefp_kick_mv" not in figures
