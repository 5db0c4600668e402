# tests of scripts/ctrl_spice.py
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ctrl_spice.py"
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# The tiny netlist predates the window flags, so they are added here as bare inputs.
WINDOW_PORTS = ["far_above", "far_below", "deep_below"]


def tiny_netlist():
    text = (CASES / "ctrl_tiny.v").read_text()
    text = text.replace("code_in, dec, sw", "code_in, dec, " + ", ".join(WINDOW_PORTS) + ", sw")
    return text.replace("  input dec;\n", "  input dec;\n" + "".join(f"  input {port};\n" for port in WINDOW_PORTS))


def tiny_spice():
    return [line.replace("+ sw0", "+ " + " ".join(WINDOW_PORTS) + " sw0") for line in body(CASES / "ctrl_tiny.spice")]


def convert(netlist, output):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--netlist", str(netlist), "--kit-spice", str(KIT_SPICE),
         "--liberty", str(LIBERTY), "--output", str(output)],
        capture_output=True, text=True,
    )


def body(path):
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("*")]
    return [line for line in lines if not line.startswith(".include")]


def test_known_netlist(tmp_path):
    netlist = tmp_path / "ctrl.v"
    netlist.write_text(tiny_netlist())
    output = tmp_path / "ctrl.spice"
    result = convert(netlist, output)
    assert result.returncode == 0, result.stderr
    assert body(output) == tiny_spice()
    assert body(output)[1] == "+ far_above far_below deep_below sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pd bleed boost ready latch_en vdd vss"
    assert f".include {KIT_SPICE}" in output.read_text()


def test_open_output_keeps_own_node(tmp_path):
    text = tiny_netlist().replace("gclk", "open1")
    netlist = tmp_path / "ctrl.v"
    netlist.write_text(text)
    output = tmp_path / "ctrl.spice"
    result = convert(netlist, output)
    assert result.returncode == 0, result.stderr
    lines = body(output)
    assert "Xinput_gate_kit_gate open1 clk en vdd vss sg13g2_lgcp_1" in lines
    assert "X_10_ state_0 open2 open1 dec en vdd vss sg13g2_dfrbp_1" in lines


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_inv_1 _12_", "sg13g2_inv_9 _12_", "not in"),
    ("sg13g2_inv_1 _12_ (.Y(latch_en), .A(test));", "sg13g2_inv_1 _12_ (.Y(latch_en));", "leaves input A open"),
    (".A(code_in[0])", ".A(1'h0)", "constant"),
    ("code_in, dec, far_above", "code_in, far_above", "ports missing"),
    ("far_below, deep_below, sw", "far_below, sw", "ports missing"),
    (".D(dec)", ".D(spare)", "undriven"),
    (".X(ready)", ".X(sw[1])", "two drivers"),
    ("sg13g2_tielo _14_ (.L_LO(bleed));", "assign bleed = 1'h0;", "assign"),
])
def test_bad_netlist_fails(tmp_path, old, new, message):
    text = tiny_netlist()
    assert old in text
    netlist = tmp_path / "ctrl.v"
    netlist.write_text(text.replace(old, new))
    result = convert(netlist, tmp_path / "ctrl.spice")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "ctrl.spice").exists()


def test_garbled_netlist_fails(tmp_path):
    result = convert(CASES / "ctrl_garbled.v", tmp_path / "ctrl.spice")
    assert result.returncode != 0
    assert "ctrl_garbled.v" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = convert(tmp_path / "absent.v", tmp_path / "ctrl.spice")
    assert result.returncode != 0
    assert "absent.v" in result.stderr
