import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import params, records, window_cases  # noqa: E402
from test_records import flat_record  # noqa: E402


def own_supply_runs(folder):
    for name in params.CORNERS:
        run = folder / "spec" / "model" / name
        run.mkdir(parents=True)
        record = flat_record(name, params.CORNER_SUPPLY[name])
        (run / "model_parameters.json").write_text(json.dumps(record))


def test_table_goes_between_the_markers(tmp_path):
    own_supply_runs(tmp_path / "runs")
    document = tmp_path / "controller.rst"
    document.write_text(f"Before\n\n{window_cases.BEGIN}\nstale table\n{window_cases.END}\n\nAfter\n")
    assert window_cases.main([str(tmp_path / "runs"), "--document", str(document), "--tree", "abc1234"]) == 0
    text = document.read_text()
    assert text.startswith("Before\n") and text.rstrip().endswith("After")
    assert "stale table" not in text
    assert "tree abc1234" in text
    assert "0.2 to 4 mA into 2 nF, settling (us)" in text
    for name in params.CORNERS:
        assert name in text


def test_a_document_without_markers_is_refused(tmp_path):
    own_supply_runs(tmp_path / "runs")
    document = tmp_path / "controller.rst"
    document.write_text("no markers\n")
    assert window_cases.main([str(tmp_path / "runs"), "--document", str(document), "--tree", "x"]) == 1
    assert document.read_text() == "no markers\n"


def test_missing_corner_is_refused(tmp_path):
    own_supply_runs(tmp_path / "runs")
    (tmp_path / "runs" / "spec" / "model" / "typ" / "model_parameters.json").unlink()
    with pytest.raises(records.RecordError):
        records.read_runs(tmp_path / "runs", own_supply_only=True)
