# tests of scripts/quiescent_state.py
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "quiescent_state.py"
CASES = ROOT / "tests" / "cases"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def write(tmp_path, raw=CASES / "quiescent_state.raw", cells=CASES / "quiescent_cells.spice"):
    output = tmp_path / "state.inc"
    result = run("write", "--raw", raw, "--cells", cells, "--output", output, "--run", "a test", "--block", "xlatch")
    return result, output


def test_write_takes_the_last_point_of_the_storage_nodes(tmp_path):
    result, output = write(tmp_path)
    assert result.returncode == 0, result.stderr
    ic = [line for line in output.read_text().splitlines() if line.startswith(".ic")]
    assert ic == [
        ".ic v(vout)=0.910100",
        ".ic v(xdut.xlatch.q)=1.180000",
        ".ic v(xdut.xctrl.x_1_.net5)=1.190000",
        ".ic v(xdut.xctrl.xgate_kit_gate.int_gate)=0.010000",
    ]


def test_check_passes_on_its_own_netlist_and_fails_on_another(tmp_path):
    _, output = write(tmp_path)
    assert run("check", "--cells", CASES / "quiescent_cells.spice", "--state", output).returncode == 0
    other = tmp_path / "other.spice"
    other.write_text((CASES / "quiescent_cells.spice").read_text().replace("X_1_ q", "X_9_ q"))
    result = run("check", "--cells", other, "--state", output)
    assert result.returncode == 1
    assert "another controller netlist" in result.stderr


def test_raw_without_vout_fails(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text((CASES / "quiescent_state.raw").read_text().replace("\tvout\t", "\tvx\t"))
    result, _ = write(tmp_path, raw=raw)
    assert result.returncode == 1
    assert "no vout" in result.stderr


def test_truncated_raw_fails(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text("\n".join((CASES / "quiescent_state.raw").read_text().splitlines()[:-3]))
    result, _ = write(tmp_path, raw=raw)
    assert result.returncode == 1
