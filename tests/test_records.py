import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, params, records  # noqa: E402


def flat_record(name="typ", supply=1.2, offset=0.0, noise=0.0):
    # 40 uA per unit up to 0.05 V below the supply, zero at the supply
    volts = np.round(np.arange(0.0, supply + 1e-9, 0.005), 3)
    amps = np.where(volts < supply - 0.05 + 1e-9, 40e-6, 0.0)
    return {
        "corner": f"{name} {supply:g} V",
        "supply": supply,
        "unit_volts": volts.tolist(),
        "unit_amps": amps.tolist(),
        "comparator_offset": offset,
        "delay_overdrive": [1e-3, 10e-3],
        "delay_table": [30e-9, 12e-9],
        "charge_overdrive": [1e-3, 10e-3],
        "charge_delay": [40e-9, 16e-9],
        "bleed_amps": (0.2e-3 * volts / 0.9).tolist(),
        "boost_amps": (0.4e-3 * volts / 0.9).tolist(),
        "trip_noise": noise,
        "window_above": 0.06,
        "window_below": 0.06,
        "window_deep": 0.15,
        "gain_vx": 50.0,
        "noise_seed": 1,
    }


def write_runs(folder):
    points = {(name, supply) for name in params.CORNERS for supply in records.SUPPLIES}
    for name, supply in sorted(points):
        run = folder / "spec" / "model" / f"{name}_vdd_{supply:g}"
        run.mkdir(parents=True)
        (run / "model_parameters.json").write_text(json.dumps(flat_record(name, supply)))
    return folder


# Corner from a record


def test_corner_from_flat_record():
    corner = records.corner_from_record(flat_record(offset=3e-3, noise=2e-4))
    assert corner.name == "typ 1.2 V" and corner.supply == 1.2
    assert corner.unit_current(0.9) == pytest.approx(40e-6)
    assert corner.unit_current(1.2) == 0.0
    # 5 mV is 4/9 of the way from 1 to 10 mV
    assert corner.comparator_delay == pytest.approx(22e-9)
    assert corner.comparator_offset == pytest.approx(3e-3)
    assert corner.trip_noise == pytest.approx(2e-4)
    assert np.interp(0.9, corner.volts, corner.bleed_amps) == pytest.approx(0.2e-3)


@pytest.mark.parametrize("change", [
    {"unit_amps": "forty"},
    {"unit_volts": [0.0, 0.6, 1.1]},
    {"corner": "typical 1.2 V"},
    {"corner": "typ 1.32 V"},
    {"trip_noise": None},
])
def test_garbled_record_is_refused(change):
    with pytest.raises(records.RecordError):
        records.corner_from_record(flat_record() | change)


def test_missing_key_is_refused():
    data = flat_record()
    del data["delay_table"]
    with pytest.raises(records.RecordError, match="delay_table"):
        records.corner_from_record(data)


# Reading the runs


def test_every_corner_and_supply_is_read(tmp_path):
    found = records.read_runs(write_runs(tmp_path))
    assert len(found) == 15
    assert found[("slow_hot", 1.32)].name == "slow_hot 1.32 V"


def test_missing_supply_is_refused(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "spec/model/fast_cold_vdd_1.08/model_parameters.json").unlink()
    with pytest.raises(records.RecordError, match="fast_cold at 1.08 V"):
        records.read_runs(tmp_path)


def test_duplicate_point_is_refused(tmp_path):
    write_runs(tmp_path)
    extra = tmp_path / "spec/model/typ"
    extra.mkdir()
    (extra / "model_parameters.json").write_text(json.dumps(flat_record()))
    with pytest.raises(records.RecordError, match="both hold"):
        records.read_runs(tmp_path)


def test_command_refuses_garbled_json(tmp_path):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs/spec/model/typ_vdd_1.2/model_parameters.json").write_text('{"corner": "typ 1.2 V", ')
    done = subprocess.run(
        [sys.executable, "-m", "model.records", str(tmp_path / "runs"), str(tmp_path), "--tree", "test"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert done.returncode != 0
    assert "typ_vdd_1.2" in done.stderr
    assert not (tmp_path / records.RST_NAME).exists()


# Error sign and scale


def test_error_follows_the_offset():
    # The loop regulates to VREF plus the offset, so 10 mV either way moves
    # the mean error by 20 mV between the two, averaged over 4 us of the limit cycle
    up = records.corner_from_record(flat_record(offset=10e-3))
    down = records.corner_from_record(flat_record(offset=-10e-3))
    high, _ = records.error_ripple(up, loads=[1e-3], stop=7e-6, window=(3e-6, 7e-6))
    low, _ = records.error_ripple(down, loads=[1e-3], stop=7e-6, window=(3e-6, 7e-6))
    assert high[0] - low[0] == pytest.approx(20e-3, abs=3e-3)
    assert high[0] > 5e-3 and low[0] < -5e-3


# Document


def known_records():
    loads = records.ERROR_LOADS
    error = {key: np.full(loads.size, 1e-3) for key in
             ((name, supply) for name in params.CORNERS for supply in records.SUPPLIES)}
    ripple = {key: np.full(loads.size, 20e-3) for key in error}
    error["slow_hot", 1.32][12] = -31.4e-3
    ripple["fast_cold", 1.08][30] = 45.5e-3
    wake = {name: np.full((3, records.WAKE_LOADS.size), 1.2e-6) for name in params.CORNERS}
    wake["typ"][2, 0] = np.nan
    stair_error = {key: np.full(5, 2e-3) for key in error}
    stair_ripple = {key: np.full(5, 30e-3) for key in error}
    stair_ripple["slow_cold", 1.32][3] = 60e-3
    return records.Records(error, ripple, wake, stair_error, stair_ripple)


def test_summary_finds_worst_and_misses():
    found = records.summary(known_records())
    value, where = found["error"]
    assert value == pytest.approx(-31.4e-3)
    assert where[:2] == ("slow_hot", 1.32) and where[2] == pytest.approx(1.2e-3)
    assert found["ripple"][0] == pytest.approx(45.5e-3)
    assert found["ripple"][1][:2] == ("fast_cold", 1.08)
    assert len(found["error_misses"]) == 1 and not found["ripple_misses"]
    assert found["never"] == [("typ", 2e-9, 0.0)]
    assert not found["stair_error_misses"]
    assert [miss[:3] for miss in found["stair_ripple_misses"]] == [("slow_cold", 1.32, 2e-3)]


def test_document_tables(tmp_path):
    path = tmp_path / records.RST_NAME
    records.write_rst(path, known_records(), "build/model_records/runs", "abc1234")
    lines = path.read_text().splitlines()
    assert lines[0].startswith(".. Generated by make model-records")
    assert "abc1234" in lines[0]
    # slow_hot, 1.2 mA: error at 1.08, 1.2 and 1.32 V, then the ripple estimates
    table = lines[lines.index("slow_hot"):]
    row = next(line for line in table if line.startswith("1.2 "))
    assert row.split() == ["1.2", "1.0", "1.0", "-31.4", "20.0", "20.0", "20.0"]
    assert any("never" in line and line.startswith("0.0") for line in lines)
    assert any("-31.4 mV at slow_hot, 1.32 V, 1.2 mA" in line for line in lines)
    assert any("the ripple on the 2 mA stair is 60.0 mV at slow_cold, 1.32 V" in line for line in lines)
    stairs = lines[lines.index("Stairs of the error bench"):]
    row = next(line for line in stairs if line.startswith("slow_cold  1.32"))
    assert row.split() == ["slow_cold", "1.32", *["2.0"] * 5, "30.0", "30.0", "30.0", "60.0", "30.0"]


def test_stairs_follow_the_error_bench():
    # one case with the bench's four later loads; the ripple is read on every stair
    corner = records.corner_from_record(flat_record())
    error, ripple = bench.stairs(corner)
    assert error.shape == ripple.shape == (5,)
    assert np.all(np.isfinite(ripple)) and np.all(ripple > 0)


def test_charge_table_is_read_while_charge_runs():
    # A longer delay while CHARGE runs holds CHARGE for more clocks, and the
    # table of the other states is untouched
    from model import loop
    data = flat_record()
    fast = records.corner_from_record(data)
    late = records.corner_from_record(dict(data, charge_delay=[80e-9, 60e-9]))
    assert late.charge_decision_delay(5e-3) > fast.charge_decision_delay(5e-3)
    assert late.decision_delay(5e-3) == fast.decision_delay(5e-3)
    run = loop.simulate([loop.Case(corner, params.DESIGN, 1e-9, 2e-3) for corner in (fast, late)], 1e-6)
    charge_clocks = (run.state == loop.CHARGE).sum(axis=1)
    assert charge_clocks[1] > charge_clocks[0]
