import inspect
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_wave(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path = folder / "wave.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


# reading

def test_missing_wave_fails(tmp_path):
    with pytest.raises(figures.WaveError):
        figures.load_wave(str(tmp_path / "wave.txt"))


def test_garbled_wave_fails():
    with pytest.raises(figures.WaveError):
        figures.load_wave(os.path.join(CASES, "figures_garbled_wave.txt"))


def test_short_row_fails():
    with pytest.raises(figures.WaveError):
        figures.load_wave(os.path.join(CASES, "figures_short_row_wave.txt"))


def test_missing_column_fails(tmp_path):
    wave = figures.load_wave(str(write_wave(tmp_path, {"time": [0, 1e-6], "vout": [0.9, 0.9]})))
    with pytest.raises(figures.WaveError):
        figures.column(wave, "dout")


def test_window_outside_run_fails():
    time = np.array([0, 1e-6])
    with pytest.raises(figures.WaveError):
        figures.mean(time, np.array([0.9, 0.9]), 0.5e-6, 2e-6)


# wake-up

def test_wake_time_skips_a_pass_that_does_not_hold():
    # enters the band at 0.9778 us, leaves at 1.02 us, comes back at 1.18 us and stays
    time = np.array([0, 1e-6, 1.1e-6, 1.2e-6, 3e-6])
    vout = np.array([0, 0.9, 1.0, 0.9, 0.9])
    assert figures.wake_time(time, vout, 0.1e-6) == pytest.approx(1.08e-6, rel=1e-6)


def test_wake_time_exponential():
    time = np.linspace(0, 5e-6, 50001)
    vout = 0.9 * (1 - np.exp(-time / 0.5e-6))
    expected = -0.5e-6 * np.log(0.02 / 0.9)
    assert figures.wake_time(time, vout, 0.0) == pytest.approx(expected, rel=1e-3)


def test_wake_time_never_settles_fails():
    time = np.linspace(0, 2e-6, 101)
    with pytest.raises(figures.WaveError):
        figures.wake_time(time, np.full_like(time, 0.8), 0.0)


def code_columns(code, vdd=1.2):
    code = np.asarray(code)
    return {f"xdut.sw{bit}": np.where((code >> bit) & 1, vdd, 0.0) for bit in range(8)}


def wakeup_wave(time, vout, code, vdd=1.2):
    columns = {"time": np.asarray(time), "vout": np.asarray(vout),
               "dout": np.where(np.asarray(time) >= 1e-6, vdd, 0.0)}
    columns.update(code_columns(code, vdd))
    return columns


# Two wake-ups: CHARGE from 0.25 to 0.45 us peaks at 1.10 V and is still the
# highest point after it ends; and a CHARGE peak at 1.20 V that ends with the
# code at 0.45 us, so that the extremes after CHARGE leave it out.
@pytest.mark.parametrize("time, vout, code, peak, highest, lowest", [
    ([0, 0.1e-6, 0.25e-6, 0.45e-6, 0.5e-6, 0.7e-6, 1.0e-6, 2.0e-6, 4.0e-6],
     [0, 0, 0.3, 1.10, 0.95, 0.85, 0.9, 0.9, 0.9],
     [0, 0, 170, 146, 120, 60, 58, 58, 58], 1.10, 1.10, 0.85),
    ([0, 0.25e-6, 0.4e-6, 0.45e-6, 0.7e-6, 1.0e-6, 4.0e-6],
     [0, 0.3, 1.20, 0.93, 0.88, 0.9, 0.9],
     [0, 170, 170, 146, 60, 58, 58], 1.20, 0.93, 0.88),
], ids=["peak_after_charge", "peak_in_charge"])
def test_wakeup_extremes_after_charge(capsys, time, vout, code, peak, highest, lowest):
    figures.wakeup(wakeup_wave(np.array(time), np.array(vout), code), 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vout_peak_v"]) == pytest.approx(peak)
    assert float(printed["vout_max_after_charge_v"]) == pytest.approx(highest)
    assert float(printed["vout_min_after_charge_v"]) == pytest.approx(lowest)


def test_charge_end_ignores_the_code_before_enable():
    time = np.array([0, 0.05e-6, 0.2e-6, 0.3e-6, 0.6e-6, 1e-6])
    code = np.array([3, 0, 170, 170, 146, 50])
    assert figures.charge_end(time, code, 0.11e-6) == pytest.approx(0.6e-6)


def test_wakeup_with_the_code_held_at_charge_fails():
    time = np.linspace(0, 4e-6, 81)
    vout = np.clip(time / 1e-6, 0, 0.9)
    code = np.where(time > 0.25e-6, 170, 0)
    with pytest.raises(figures.WaveError, match="never left"):
        figures.wakeup(wakeup_wave(time, vout, code), 1.2)


def test_wakeup_with_no_code_after_enable_fails():
    time = np.linspace(0, 4e-6, 81)
    with pytest.raises(figures.WaveError):
        figures.charge_end(time, np.zeros_like(time, dtype=int), 0.11e-6)


# load step

def test_undershoot_and_settle_known_dip():
    time = np.array([0, 6e-6, 6.1e-6, 7.1e-6, 10e-6])
    vout = np.array([0.9, 0.9, 0.8, 0.9, 0.9])
    assert figures.undershoot(time, vout, 6e-6) == pytest.approx(0.1, rel=1e-9)
    assert figures.settle_time(time, vout, 6e-6) == pytest.approx(0.85e-6, rel=1e-6)


def test_undershoot_ignores_dips_before_the_step():
    time = np.array([0, 3e-6, 3.5e-6, 4e-6, 6e-6, 6.1e-6, 7e-6, 10e-6])
    vout = np.array([0.9, 0.9, 0.7, 0.9, 0.9, 0.85, 0.9, 0.9])
    assert figures.undershoot(time, vout, 6e-6) == pytest.approx(0.05, rel=1e-6)


def test_overshoot_takes_the_highest_point_after_the_step():
    time = np.array([0, 3e-6, 3.5e-6, 4e-6, 6e-6, 6.1e-6, 7e-6, 10e-6])
    vout = np.array([0.9, 0.9, 1.1, 0.9, 0.9, 0.97, 0.9, 0.9])
    assert figures.overshoot(time, vout, 6e-6) == pytest.approx(0.07, rel=1e-6)


def test_bigstep_measures_the_dip_peak_and_settling_after_its_step(tmp_path, capsys):
    # dips 0.3 V at 3.5 us, overshoots by 0.05 V at 4.5 us and is back at 5.5 us
    time = np.array([0, 3.5e-6, 3.6e-6, 4.5e-6, 5.5e-6, 8e-6])
    vout = np.array([0.9, 0.9, 0.6, 0.95, 0.9, 0.9])
    wave = figures.load_wave(str(write_wave(tmp_path, {"time": time, "vout": vout})))
    figures.bigstep(wave, 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["undershoot_mv"]) == pytest.approx(300, rel=1e-4)
    assert float(printed["overshoot_mv"]) == pytest.approx(50, rel=1e-4)
    # last outside the 25 mV band on the way down from 0.95 V, back at 0.925 V
    back = 4.5e-6 + (0.95 - 0.925) / 0.05 * 1e-6 - 3.5e-6
    assert float(printed["t_settle_us"]) == pytest.approx(back * 1e6, rel=1e-4)


def test_release_measures_the_peak_and_settling_after_its_step(capsys):
    # 1.02 V at 3.5 us after the load falls at 3 us, back at 0.925 V at 5 us
    time = np.array([0, 2e-6, 3e-6, 3.5e-6, 5e-6, 5.5e-6, 8e-6])
    vout = np.array([0.9, 0.9, 0.9, 1.02, 0.925, 0.91, 0.905])
    figures.release({"time": time, "vout": vout}, 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overshoot_mv"]) == pytest.approx(120, rel=1e-4)
    assert float(printed["t_settle_us"]) == pytest.approx(2.0, rel=1e-4)
    assert float(printed["vout_end_v"]) == pytest.approx(0.905)


def test_release_resting_above_the_band_fails(capsys):
    time = np.array([0, 3e-6, 3.5e-6, 8e-6])
    with pytest.raises(figures.WaveError, match="outside the band"):
        figures.release({"time": time, "vout": np.array([0.9, 0.9, 1.02, 1.01])}, 1.2)


@pytest.mark.parametrize("first, second", [(0.8, 0.86), (0.86, 0.8)])
def test_settle_takes_the_last_excursion_in_either_order(first, second):
    time = np.array([0, 6e-6, 6.1e-6, 6.3e-6, 7e-6, 7.1e-6, 7.3e-6, 10e-6])
    vout = np.array([0.9, 0.9, first, 0.9, 0.9, second, 0.9, 0.9])
    entry = 7.1e-6 + (0.875 - second) / (0.9 - second) * 0.2e-6
    assert figures.settle_time(time, vout, 6e-6) == pytest.approx(entry - 6e-6, rel=1e-6)


def test_settle_outside_at_end_fails():
    time = np.array([0, 6e-6, 7e-6])
    with pytest.raises(figures.WaveError):
        figures.settle_time(time, np.array([0.9, 0.9, 0.8]), 6e-6)


# load rising with READY

READY_AT = 1.41e-6
READY_END = READY_AT + 3.5e-6
DOUT_POINTS = ([0, 0.2e-6, 0.21e-6, 1.40e-6, 1.42e-6, READY_END], [1.2, 1.2, 0, 0, 1.2, 1.2])


def ready_wave(vout_points, dout_points=DOUT_POINTS, end=READY_END):
    """Piecewise-linear VOUT and DOUT on a 1 ns grid that holds every corner."""
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    return {"time": time, "vout": np.interp(time, *vout_points), "dout": np.interp(time, *dout_points)}


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# DOUT falls at 0.205 us and rises through 0.6 V at 1.41 us. VOUT ramps up
# from 0 V, dips to 0.5 V before READY, and after READY falls to 0.3 V at
# 1.61 us and climbs back to 0.9 V at 2.41 us. From READY it is below 0.6 V
# from 1.51 to 2.01 us and back at 0.875 V at 2.3767 us. Counted from EN or
# from the falling edge, the minimum, the time below and the settling all grow.
def test_ready_load_counts_from_the_rise_of_ready(capsys):
    vout = ([0, 0.5e-6, 0.8e-6, 1.0e-6, 1.2e-6, READY_AT, 1.61e-6, 2.41e-6, READY_END],
            [0, 0.9, 0.9, 0.5, 0.9, 0.9, 0.3, 0.9, 0.9])
    figures.ready_load(ready_wave(vout), 1.2)
    printed = printed_figures(capsys)
    assert printed["t_ready_us"] == pytest.approx(1.30, abs=1e-4)
    assert printed["vout_min_v"] == pytest.approx(0.3, abs=1e-4)
    assert printed["t_below_0v6_us"] == pytest.approx(0.5, abs=1e-4)
    settled = 1.61 + (0.875 - 0.3) / 0.75 - 1.41
    assert printed["t_settle_us"] == pytest.approx(settled, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.3, 0.45), (0.45, 0.3)])
def test_ready_load_takes_the_lowest_dip_in_either_order(capsys, first, second):
    vout = ([0, READY_AT, 1.61e-6, 1.81e-6, 2.01e-6, 2.21e-6, READY_END],
            [0.9, 0.9, first, 0.9, second, 0.9, 0.9])
    figures.ready_load(ready_wave(vout), 1.2)
    printed = printed_figures(capsys)
    assert printed["vout_min_v"] == pytest.approx(0.3, abs=1e-4)
    below = sum(0.4 * (0.6 - low) / (0.9 - low) for low in (first, second))
    assert printed["t_below_0v6_us"] == pytest.approx(below, abs=1e-4)
    entry = 2.01 + (0.875 - second) / (0.9 - second) * 0.2 - 1.41
    assert printed["t_settle_us"] == pytest.approx(entry, abs=1e-4)


def test_ready_load_never_settling_fails(capsys):
    vout = ([0, READY_AT, 1.8e-6, READY_END], [0.9, 0.9, 0.1, 0.56])
    with pytest.raises(figures.WaveError, match="outside the band"):
        figures.ready_load(ready_wave(vout), 1.2)
    assert "t_settle_us" not in capsys.readouterr().out


def test_ready_load_settling_late_reads_over_three_us(capsys):
    # back in the band only 3.3 us after READY, for the last 0.2 us of the run
    vout = ([0, READY_AT, 1.8e-6, READY_AT + 3.3e-6, READY_END], [0.9, 0.9, 0.1, 0.875, 0.9])
    figures.ready_load(ready_wave(vout), 1.2)
    assert printed_figures(capsys)["t_settle_us"] == pytest.approx(3.3, abs=1e-4)


def test_ready_load_run_short_of_three_and_a_half_us_fails():
    vout = ([0, READY_AT, 1.5e-6, 2.0e-6], [0.9, 0.9, 0.9, 0.9])
    dout = ([0, 1.40e-6, 1.42e-6, 3.41e-6], [0, 0, 1.2, 1.2])
    with pytest.raises(figures.WaveError, match="short"):
        figures.ready_load(ready_wave(vout, dout, end=READY_AT + 2e-6), 1.2)


@pytest.mark.parametrize("dout", [
    ([0, 5e-6], [0, 0]),
    ([0, 5e-6], [1.2, 1.2]),
    ([0, 0.05e-6, 0.06e-6, 5e-6], [0, 0, 1.2, 1.2]),
], ids=["low", "high", "rise_before_enable"])
def test_ready_load_without_a_rise_of_ready_fails(dout):
    vout = ([0, 5e-6], [0.9, 0.9])
    with pytest.raises(figures.WaveError, match="READY never rose"):
        figures.ready_load(ready_wave(vout, dout, end=5e-6), 1.2)


def test_ready_load_from_a_garbled_wave_fails(tmp_path, monkeypatch, capsys):
    with open(os.path.join(CASES, "figures_garbled_wave.txt")) as source:
        (tmp_path / "wave.txt").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["figures.py", "ready_load"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_ready_load_without_ready_exits_non_zero(tmp_path, monkeypatch, capsys):
    wave = ready_wave(([0, 5e-6], [0.9, 0.9]), ([0, 5e-6], [0, 0]), end=5e-6)
    write_wave(tmp_path, wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["figures.py", "ready_load"]) == 1
    assert "READY never rose" in capsys.readouterr().err


def test_ready_load_deck_runs_as_long_as_the_figures_expect():
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "ready_load.sp")
    with open(path) as handle:
        values = [line.split("=")[1].strip() for line in handle if line.startswith(".csparam after_ready")]
    assert values == ["3.5u"] and figures.READY_RUN_AFTER == 3.5e-6


# code and current

# a point of the model's sweep: the load steps at 2.41 us, 1 us after READY,
# VOUT falls to 0.4 V at 2.61 us and is back at 0.875 V at 3.0267 us. It also
# rises to 1.0 V at 1.8 us, after READY and before the step, which the peak
# must read and the settling, counted from the step, must not.
def test_ready_step_counts_the_settling_from_the_step(capsys):
    end = 7.41e-6
    wave = ready_wave(([0, 0.5e-6, READY_AT, 1.8e-6, 2.0e-6, 2.41e-6, 2.61e-6, 3.11e-6, end],
                       [0, 0.9, 0.9, 1.0, 0.9, 0.9, 0.4, 0.9, 0.9]),
                      (DOUT_POINTS[0][:-1] + [end], DOUT_POINTS[1]), end=end)
    wave["load_on"] = np.interp(wave["time"], [0, 2.40e-6, 2.42e-6, end], [0, 0, 1, 1])
    figures.ready_step(wave, 1.2)
    printed = printed_figures(capsys)
    assert printed["t_step_us"] == pytest.approx(1.0, abs=1e-3)
    assert printed["vout_min_v"] == pytest.approx(0.4, abs=1e-4)
    assert printed["vout_max_v"] == pytest.approx(1.0, abs=1e-4)
    assert printed["t_settle_us"] == pytest.approx(2.61 + (0.875 - 0.4) / 1.0 - 2.41, abs=2e-3)


def test_ready_step_without_a_step_fails():
    wave = ready_wave(([0, READY_AT, READY_END], [0, 0.9, 0.9]))
    wave["load_on"] = np.zeros_like(wave["time"])
    with pytest.raises(figures.WaveError):
        figures.ready_step(wave, 1.2)


def test_codes_bit_order(tmp_path):
    columns = {"time": np.array([0.0, 1e-9])}
    for bit in range(8):
        columns[f"xdut.sw{bit}"] = np.array([1.2 if bit == 0 else 0.0, 1.2 if bit == 7 else 0.0])
    assert list(figures.codes(columns, 1.2)) == [1, 128]


def test_gated_mean_counts_only_kept_time():
    time = np.linspace(0, 4e-6, 4001)
    keep = time >= 2e-6
    current = np.where(keep, 10e-6, 100e-6)
    value, kept = figures.gated_mean(time, current, keep)
    assert value == pytest.approx(10e-6, rel=1e-9)
    assert kept == pytest.approx(2e-6, rel=1e-3)


def test_gated_slope_of_a_ramp_sampled_unevenly():
    # dense samples early and sparse ones late, as around and between clock edges
    time = np.concatenate((np.linspace(0, 1e-7, 1001), np.linspace(1.1e-7, 5e-7, 5)))
    vout = 0.91 - 1e3 * time
    keep = np.ones_like(time, dtype=bool)
    assert figures.gated_slope(time, vout, keep) == pytest.approx(-1e3, rel=1e-9)


def test_gated_slope_weights_samples_by_their_time():
    # A 20 mV bump over the first 7 ns of 400 ns, sampled a thousand times, tilts
    # the fit as much as the continuous waveform would and no more.
    time = np.concatenate((np.linspace(0, 4e-9, 1001), np.linspace(1e-8, 4e-7, 40)))
    vout = np.where(time < 5e-9, 0.92, 0.90)
    slope = figures.gated_slope(time, vout, np.ones_like(time, dtype=bool))
    continuous = -6 * 0.02 * 7e-9 / 4e-7 ** 2
    assert slope == pytest.approx(continuous, rel=0.05)


def test_gated_slope_with_one_sample_kept_fails():
    time = np.linspace(0, 1e-6, 11)
    keep = time == time[3]
    with pytest.raises(figures.WaveError):
        figures.gated_slope(time, np.full_like(time, 0.9), keep)


def quiescent_wave(time, vout, current, vdd=1.2):
    return {"time": time, "vout": vout, "dout": np.full_like(time, vdd),
            "isupply": current, "iref": np.full_like(time, 0.5e-6)}


def test_quiescent_adds_the_charge_the_falling_output_needs(capsys):
    # 10 uA from the pins while VOUT falls 1 mV/us, so 1 uA more into 1 nF
    time = np.linspace(0, 0.5e-6, 501)
    wave = quiescent_wave(time, 0.9095 - 1e3 * time, np.full_like(time, 9.5e-6))
    figures.quiescent(wave, 1.2, t_from=0.1e-6)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iq_mean_ua"]) == pytest.approx(10.0, abs=1e-3)
    assert float(printed["iq_slope_ua"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["iq_ua"]) == pytest.approx(11.0, abs=1e-3)


def test_quiescent_capacitance_scales_the_slope_term(capsys):
    time = np.linspace(0, 0.5e-6, 501)
    wave = quiescent_wave(time, 0.9095 - 1e3 * time, np.full_like(time, 9.5e-6))
    figures.quiescent(wave, 1.2, t_from=0.1e-6, cload=2e-9)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iq_slope_ua"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["iq_ua"]) == pytest.approx(12.0, abs=1e-3)


def test_quiescent_slope_only_over_the_kept_window(capsys):
    # VOUT climbs before t_from and is flat inside the window, so no slope term
    time = np.linspace(0, 0.5e-6, 501)
    vout = np.where(time < 0.1e-6, 0.89 + 1e5 * time, 0.9)
    wave = quiescent_wave(time, vout, np.full_like(time, 9.5e-6))
    figures.quiescent(wave, 1.2, t_from=0.1e-6)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iq_slope_ua"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["iq_ua"]) == pytest.approx(10.0, abs=1e-3)


def test_quiescent_steady_uses_the_harness_capacitance(capsys):
    time = np.linspace(0, 0.5e-6, 501)
    wave = quiescent_wave(time, 0.9095 - 1e3 * time, np.full_like(time, 9.5e-6))
    figures.quiescent_steady(wave, 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iq_slope_ua"]) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("harness", ["quiescent.inc", "quiescent_steady.inc"])
def test_harness_capacitor_matches_the_quiescent_constant(harness):
    path = os.path.join(os.path.dirname(__file__), "..", "benches", harness)
    with open(path) as handle:
        values = [line.split()[3] for line in handle if line.lower().startswith("cload vout 0 ")]
    assert values == ["1n"] and figures.QUIESCENT_HARNESS_CLOAD == 1e-9


def test_gated_mean_with_nothing_kept_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(figures.WaveError):
        figures.gated_mean(time, np.zeros_like(time), np.zeros_like(time, dtype=bool))


# forced codes

def forced_wave(levels, pins, hold=50e-9, t_first=0.5e-6):
    time, vout, dout = [0.0], [levels[0]], [pins[0]]
    for index, (level, pin) in enumerate(zip(levels, pins)):
        start = t_first + index * hold
        time += [start + 1e-9, start + hold - 1e-9]
        vout += [level, level]
        dout += [pin, pin]
    return {"time": np.array(time), "vout": np.array(vout), "dout": np.array(dout)}


def settling_wave(levels, tau=9e-9, latch=27e-9, vdd=1.2):
    """VOUT moves at each falling edge with a time constant, DOUT at the latch edge after it."""
    time = np.arange(0, figures.FORCED_START + 256 * 50e-9 + 10e-9, 0.25e-9)
    taken = np.clip(np.floor((time - figures.FORCED_START) / 50e-9).astype(int), -1, 255)
    settled = np.where(taken < 0, levels[0], levels[np.maximum(taken, 0)])
    before = np.where(taken < 1, levels[0], levels[np.maximum(taken - 1, 0)])
    since = time - (figures.FORCED_START + taken * 50e-9)
    vout = np.where(taken < 0, levels[0], settled + (before - settled) * np.exp(-since / tau))
    decided = np.where(since >= latch, settled, before)
    return {"time": time, "vout": vout, "dout": np.where(decided < 0.9, vdd, 0.0)}


def test_forced_reads_each_code_after_its_latch_edge(capsys):
    # VOUT jumps across the trip point between codes 100 and 101, and DOUT
    # shows the new side only from the rising edge 25 ns into code 101
    levels = np.concatenate((np.linspace(0.0, 0.85, 101), np.linspace(0.95, 1.15, 155)))
    figures.forced(settling_wave(levels), 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["trip_code"]) == 101
    assert int(printed["decision_errors"]) == 0
    # 45 ns is five time constants, so 0.7% of the 100 mV jump is still to come
    assert float(printed["vout_trip_v"]) == pytest.approx(0.95 - 0.1 * np.exp(-5), abs=1e-4)
    assert float(printed["min_step_mv"]) == pytest.approx(1e3 * 0.2 / 154, rel=0.01)


def test_forced_counts_a_decision_the_latch_edge_missed(capsys):
    levels = np.concatenate((np.linspace(0.0, 0.85, 101), np.linspace(0.95, 1.15, 155)))
    figures.forced(settling_wave(levels, latch=47e-9), 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["decision_errors"]) == 1
    assert int(printed["trip_code"]) == 102


def pulse_level(spec, time):
    """Level of an ngspice pulse(low high delay rise fall width period) source."""
    low, high, delay, rise, fall, width, period = spec
    phase = (time - delay) % period
    if time < delay or phase >= rise + width + fall:
        return low
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    return high - (high - low) * (phase - rise - width) / fall


def deck_value(word):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_forced_reads_follow_the_decks_code_pins():
    # every code must reach the pins at least 9 ns before the falling edge that
    # takes it, and be read after the next rising edge and before the next code
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "forced.sp")
    sources, stop = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.replace("(", " ").replace(")", " ").split()
            if words and words[0].startswith("vcode"):
                values = [1.0 if word == "{vdd}" else deck_value(word) for word in words[4:]]
                sources[int(words[0][5:])] = values
            elif words[:1] == ["tran"]:
                stop = deck_value(words[2])
    assert sorted(sources) == list(range(8))

    def code(time):
        return sum(int(pulse_level(sources[bit], time) > 0.5) << bit for bit in range(8))

    instants = figures.forced_instants()
    for number, instant in enumerate(instants):
        edge = figures.FORCED_START + number * figures.CLOCK_PERIOD
        clocks = (edge - figures.FIRST_RISE) / figures.CLOCK_PERIOD - 0.5
        assert clocks == pytest.approx(round(clocks), abs=1e-6)
        assert code(edge - 9e-9) == number and code(edge + 1e-9) == number
        assert edge + figures.FIRST_RISE + 10e-9 <= instant < edge + figures.CLOCK_PERIOD
    assert stop >= instants[-1]


def test_forced_counts_a_wrong_pin_and_finds_the_smallest_step(capsys):
    levels = np.linspace(0.0, 1.1, 256)
    pins = np.where(levels < 0.9, 1.2, 0.0)
    levels[100] = levels[99] - 0.002
    pins[200] = 1.2 - pins[200]
    near = int(np.argmin(np.abs(levels - 0.9)))
    pins[near] = 1.2 - pins[near]
    figures.forced(forced_wave(levels, pins), 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["min_step_mv"]) == pytest.approx(-2.0, abs=1e-3)
    assert int(printed["min_step_code"]) == 99
    assert int(printed["decision_errors"]) == 1


@pytest.mark.parametrize("bad", [10, 240])
def test_forced_smallest_step_anywhere(capsys, bad):
    levels = np.linspace(0.0, 1.1, 256)
    levels[bad + 1] = levels[bad] + 0.0001
    figures.forced(forced_wave(levels, np.where(levels < 0.9, 1.2, 0.0)), 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["min_step_code"]) == bad
    assert float(printed["min_step_mv"]) == pytest.approx(0.1, abs=1e-4)


def test_forced_trip_code_is_the_first_code_read_above(capsys):
    levels = np.linspace(0.0, 1.1, 256)
    pins = np.where(levels < 0.9, 1.2, 0.0)
    first = int(np.argmax(levels >= 0.9))
    figures.forced(forced_wave(levels, pins), 1.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["trip_code"]) == first
    assert float(printed["vout_trip_v"]) == pytest.approx(levels[first], abs=1e-4)


def test_forced_without_a_trip_prints_no_code(capsys):
    levels = np.linspace(0.0, 0.8, 256)
    figures.forced(forced_wave(levels, np.full(256, 1.2)), 1.2)
    out = capsys.readouterr().out
    assert "trip_code" not in out and "never read above" in out


# command line

def test_main_without_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert figures.main(["figures.py", "regulate"]) == 2


def test_main_regulate_known_mean(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 6e-6, 601)
    write_wave(tmp_path, {"time": time, "vout": np.where(time > 3.5e-6, 0.91, 0.5)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["figures.py", "regulate"]) == 0
    assert "error_mv = 10.000" in capsys.readouterr().out


def test_main_unknown_bench_fails():
    assert figures.main(["figures.py", "nokit"]) == 2


def test_flags_set_counts_rising_edges_with_a_flag_high():
    # far_below high from 1.0 to 1.1 us covers the rising edges at 1.025 and 1.075 us
    time = np.array([0, 1.0e-6, 1.0001e-6, 1.1e-6, 1.1001e-6, 2e-6])
    high = np.array([0, 0, 1.2, 1.2, 0, 0])
    wave = {"time": time, "xdut.far_above": np.zeros(6), "xdut.far_below": high,
            "xdut.deep_below": np.zeros(6)}
    assert figures.flags_set(wave, 1.2, time, 0.5e-6, 2e-6) == 2
    assert figures.flags_set(wave, 1.2, time, 1.2e-6, 2e-6) == 0


def test_flags_set_needs_every_flag():
    time = np.array([0, 2e-6])
    with pytest.raises(figures.WaveError):
        figures.flags_set({"time": time, "xdut.far_above": np.zeros(2)}, 1.2, time, 0, 2e-6)


def test_the_loop_models_stairs_are_the_error_benchs():
    # model/bench.py runs the error bench's stairs in the loop model, and must
    # follow this script's loads and ends
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
    from model import bench

    assert bench.STAIR_LOADS == pytest.approx([load * 1e-3 for load in figures.STAIRS_MA])
    assert bench.STAIR_ENDS == pytest.approx(figures.STAIR_ENDS)
    assert bench.STAIR_MEASURED == inspect.signature(figures.error).parameters["measured"].default
