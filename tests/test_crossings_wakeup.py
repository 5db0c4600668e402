import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings_wakeup  # noqa: E402

COMMAND = ("signoff sim signoff/dldo.toml wakeup -j 2 --corner slow_cold,slow_hot --at vdd=1.32 "
           "--at iload=0,4m --out build/blocks/wakeup/vdd_1v32")
FIGURES = ("t_wake_us={wake}, t_ready_us=0.9, code_at_ready=27, code_settled=11.1, vout_peak_v=1.17, "
           "vout_max_after_charge_v={high}, vout_min_after_charge_v={low}")
NO_FIGURE = ("the post of bench wakeup exited with 1: figures.py wakeup: VOUT never stayed within 20 mV "
             "for 500 ns; see build/blocks/wakeup/vdd_1v32/spec/wakeup/slow_cold_iload_0_vdd_1.32/post.log")
DOC = "Wake-up over load\n\n.. crossings-wakeup begin\n\nold table\n\n.. crossings-wakeup end\n\nnext section\n"


def write_log(folder, lines):
    path = folder / "vdd_1v32.log"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def full_log(folder):
    return write_log(folder, [
        COMMAND,
        "wakeup slow_cold iload=0 vdd=1.32: " + NO_FIGURE,
        "wakeup slow_cold iload=4m vdd=1.32: " + FIGURES.format(wake=1.49, high=1.04, low=0.67),
        "wakeup slow_hot iload=0 vdd=1.32: " + FIGURES.format(wake=1.25, high=1.18, low=0.81),
        "wakeup slow_hot iload=4m vdd=1.32: " + FIGURES.format(wake=1.21, high=1.05, low=0.68),
        "row wakeup_time, met on the schematic: 1.49 us (at most 2) at slow_cold iload=4m vdd=1.32",
    ])


def test_command_grid_reads_corners_supply_and_loads():
    assert crossings_wakeup.command_grid(COMMAND) == (["slow_cold", "slow_hot"], "1.32", ["0", "4m"])


def test_command_without_one_supply_fails():
    with pytest.raises(crossings_wakeup.LogError):
        crossings_wakeup.command_grid(COMMAND.replace("vdd=1.32", "vdd=1.08,1.32"))


def test_tables_mark_the_run_without_a_figure_and_give_its_reason(tmp_path):
    body, empty, absent = crossings_wakeup.tables([full_log(tmp_path)])
    assert absent == []
    assert list(empty) == [("slow_cold", "1.32", "0")]
    assert "VOUT never stayed within 20 mV for 500 ns" in body and "; see" not in body
    lines = body.splitlines()
    first = lines.index(".. list-table:: Wake-up time (us)")
    assert lines[first + 3:first + 6] == ["   * - Load (mA)", "     - slow_cold vdd=1.32",
                                          "     - slow_hot vdd=1.32"]
    assert lines[first + 6:first + 9] == ["   * - 0", "     - none", "     - 1.25"]
    assert "     - 1.05 / 0.68" in lines


def test_main_writes_the_block_and_lists_the_runs_without_a_figure(tmp_path, capsys):
    doc = tmp_path / "blocks.rst"
    doc.write_text(DOC)
    assert crossings_wakeup.main(["crossings_wakeup.py", "--doc", str(doc), full_log(tmp_path)]) == 0
    text = doc.read_text()
    assert "old table" not in text and text.endswith("next section\n")
    assert "Written by scripts/crossings_wakeup.py" in text and COMMAND in text
    assert "no figure: slow_cold vdd=1.32 iload=0:" in capsys.readouterr().out


def test_main_with_a_run_missing_from_the_log_fails_and_keeps_the_document(tmp_path, capsys):
    doc = tmp_path / "blocks.rst"
    doc.write_text(DOC)
    log = write_log(tmp_path, [COMMAND,
                               "wakeup slow_cold iload=0 vdd=1.32: " + NO_FIGURE,
                               "wakeup slow_cold iload=4m vdd=1.32: " + FIGURES.format(wake=1.49, high=1.04, low=0.67)])
    assert crossings_wakeup.main(["crossings_wakeup.py", "--doc", str(doc), log]) == 1
    assert doc.read_text() == DOC
    assert "no line in the log: slow_hot vdd=1.32 iload=0" in capsys.readouterr().err


def test_log_without_its_command_fails(tmp_path):
    log = write_log(tmp_path, ["wakeup slow_cold iload=4m vdd=1.32: " + FIGURES.format(wake=1.49, high=1.0, low=0.7)])
    assert crossings_wakeup.main(["crossings_wakeup.py", log]) == 1


def test_document_without_markers_fails(tmp_path):
    doc = tmp_path / "blocks.rst"
    doc.write_text("no markers here\n")
    assert crossings_wakeup.main(["crossings_wakeup.py", "--doc", str(doc), full_log(tmp_path)]) == 1
    assert doc.read_text() == "no markers here\n"


def test_a_load_printed_as_0_0_is_the_commands_0(tmp_path):
    # signoff prints the run of --at iload=0 as iload=0.0
    log = write_log(tmp_path, [
        COMMAND,
        "wakeup slow_cold iload=0.0 vdd=1.32: " + NO_FIGURE,
        "wakeup slow_cold iload=4m vdd=1.32: " + FIGURES.format(wake=1.49, high=1.04, low=0.67),
        "wakeup slow_hot iload=0.0 vdd=1.32: " + FIGURES.format(wake=1.25, high=1.18, low=0.81),
        "wakeup slow_hot iload=4m vdd=1.32: " + FIGURES.format(wake=1.21, high=1.05, low=0.68),
    ])
    body, empty, absent = crossings_wakeup.tables([log])
    assert absent == [] and list(empty) == [("slow_cold", "1.32", "0")]
    assert "     - 1.25" in body.splitlines()
