import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

MARKER = ".. {name} {edge}"


def test_block_between_markers_is_replaced():
    text = "before\n.. table begin\n\nold\n\n.. table end\nafter\n"
    new = tables.replace_block(text, "table", "new", MARKER)
    assert new == "before\n.. table begin\n\nnew\n\n.. table end\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", ".. table begin\n\n.. table end\n" * 2])
def test_missing_or_doubled_markers_fail(text):
    with pytest.raises(tables.TableError):
        tables.replace_block(text, "table", "new", MARKER)


def test_limits_read_both_ways():
    assert tables.limit({"name": "a", "max": 2.0}) == "at most 2"
    assert tables.limit({"name": "b", "min": 17}) == "at least 17"
    with pytest.raises(tables.TableError):
        tables.limit({"name": "c"})


def test_forced_figures_of_a_missing_run_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.forced_figures(tmp_path)


def test_forced_figures_without_a_trip_code_fail(tmp_path):
    for corner in tables.CORNERS:
        folder = tmp_path / "dldo" / "spec" / "forced" / corner
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n")
        (folder / "post.log").write_text("vout_code255_v = 1.1\nmin_step_mv = 0.2\ndecision_errors = 0\n")
    with pytest.raises(tables.TableError):
        tables.forced_figures(tmp_path)


def test_report_without_spec_results_fails(tmp_path):
    (tmp_path / "dldo").mkdir()
    (tmp_path / "dldo" / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(tables.TableError):
        tables.results(tmp_path, "dldo")


def test_report_gives_binding_items_and_stretch_notes(tmp_path):
    (tmp_path / "dldo").mkdir()
    (tmp_path / "dldo" / "report.json").write_text(
        '{"verdict": "PASS", "checks": {"spec": {"items": ['
        '{"name": "a", "status": "pass", "text": "1 us (at most 2) at typ"},'
        '{"name": "b", "status": "fail", "text": "3 us (at most 2) at typ"}],'
        '"notes": ["stretch row c, missed on the schematic: 2 us (at most 1) at typ", "other note"]}}}'
    )
    texts, verdict = tables.results(tmp_path, "dldo")
    assert verdict == "PASS"
    assert texts == {"a": "met: 1 us (at most 2) at typ", "b": "missed: 3 us (at most 2) at typ",
                     "c": "missed on the schematic: 2 us (at most 1) at typ"}


def test_forced_figures_read_every_corner_header(tmp_path):
    for corner in tables.CORNERS:
        folder = tmp_path / "dldo" / "spec" / "forced" / corner
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs\n")
        (folder / "post.log").write_text(
            "trip_code = 109\nvout_trip_v = 0.9035\nvout_code255_v = 1.0089\n"
            "min_step_mv = 0.2890\ndecision_errors = 0\n"
        )
    rows = tables.forced_figures(tmp_path)
    assert rows[1] == ("slow_cold", "109", "0.9035", "1.0089", "0.2890", "0")
