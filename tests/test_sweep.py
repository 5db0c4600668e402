import io
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, params, sweep  # noqa: E402

TIME = np.arange(0, 10.001e-6, 1e-9)


def wave(dip_at, dip_to, back_at):
    """0.9 V, down to dip_to from dip_at, back at 0.9 V from back_at."""
    return np.where((TIME >= dip_at) & (TIME < back_at), dip_to, 0.9)


# Settling and extremes from each case's own start


def test_settle_counts_from_each_start():
    vout = np.array([wave(2e-6, 0.7, 3e-6), wave(4e-6, 0.5, 6.5e-6)])
    settle = sweep.settle_from(TIME, vout, np.array([2e-6, 4e-6]))
    assert settle == pytest.approx([1e-6, 2.5e-6], abs=2e-9)

    # the same cases in the other order
    settle = sweep.settle_from(TIME, vout[::-1], np.array([4e-6, 2e-6]))
    assert settle == pytest.approx([2.5e-6, 1e-6], abs=2e-9)


def test_settle_ignores_what_came_before_the_start():
    vout = wave(1e-6, 0.2, 2e-6)[None, :]
    assert sweep.settle_from(TIME, vout, np.array([3e-6]))[0] == pytest.approx(0.0, abs=2e-9)


def test_settle_is_nan_when_still_out_near_the_end():
    vout = np.array([wave(2e-6, 0.7, 9.5e-6), wave(2e-6, 0.7, 20e-6)])
    assert np.isnan(sweep.settle_from(TIME, vout, np.array([2e-6, 2e-6]))).all()


def test_settle_refuses_a_garbled_wave():
    vout = wave(2e-6, 0.7, 3e-6)[None, :].copy()
    vout[0, 100] = np.nan
    with pytest.raises(ValueError):
        sweep.settle_from(TIME, vout, np.array([2e-6]))
    with pytest.raises(ValueError):
        sweep.settle_from(TIME[:-5], vout, np.array([2e-6]))


def test_extremes_and_time_below_from_each_start():
    early = wave(1e-6, 0.3, 2e-6)
    late = np.where((TIME >= 5e-6) & (TIME < 5.5e-6), 0.55, 0.9) + np.where(TIME >= 7e-6, 0.1, 0.0)
    low, high, below = sweep.extremes_from(TIME, np.array([early, late]), np.array([3e-6, 3e-6]))
    assert low == pytest.approx([0.9, 0.55])
    assert high == pytest.approx([0.9, 1.0])
    assert below == pytest.approx([0.0, 0.5e-6], abs=2e-9)


# READY and the worst wake-up


def test_ready_time_is_the_first_ready_edge_plus_the_mux():
    class Run:
        edge_time = np.array([40e-9, 90e-9, 140e-9, 190e-9])
        ready = np.array([[0, 0, 1, 1], [0, 0, 0, 0], [0, 1, 0, 1]], dtype=bool)
    times = sweep.ready_times(Run)
    assert times[0] == pytest.approx(140e-9 + sweep.READY_DELAY)
    assert math.isnan(times[1])
    assert times[2] == pytest.approx(90e-9 + sweep.READY_DELAY)


def result(wake):
    return sweep.Result("test", np.array(wake), np.zeros((2, 3)), [], np.zeros(0), np.zeros(0),
                        np.zeros(0), np.zeros(0))


def test_worst_wake_skips_no_load_and_picks_the_slowest():
    loads = (0.0, 0.2e-3, 4e-3)
    capacitances = (1e-9, 2e-9)
    wake, never, capacitance, load, _ = sweep.sweep_wake(
        result([[9e-6, 1.1e-6, 1.4e-6], [9e-6, 1.9e-6, 1.2e-6]]), capacitances, loads)
    assert (wake, never, capacitance, load) == (pytest.approx(1.9e-6), False, 2e-9, 0.2e-3)

    wake, never, capacitance, load, _ = sweep.sweep_wake(
        result([[9e-6, 1.9e-6, 1.2e-6], [9e-6, 1.1e-6, 1.4e-6]]), capacitances, loads)
    assert (wake, never, capacitance, load) == (pytest.approx(1.9e-6), False, 1e-9, 0.2e-3)


def test_a_wake_that_never_holds_counts_as_the_whole_run():
    loads = (0.0, 0.2e-3, 4e-3)
    wake, never, _, load, over = sweep.sweep_wake(
        result([[9e-6, 1.1e-6, np.nan], [9e-6, 1.9e-6, 1.2e-6]]), (1e-9, 2e-9), loads, stop=12e-6)
    assert never and wake == pytest.approx(12e-6) and load == 4e-3 and over == 1


# A small sweep on the typed-in typical corner


def test_small_sweep_reports_every_figure():
    corner = params.corner("typ")
    outcome = sweep.run_corner(corner, capacitances=(2e-9,), wake_loads=(0.2e-3,),
                               step_loads=(3e-3,), step_clocks=(0,), phases=(0.0,), stop=6e-6)
    assert len(outcome.labels) == 1
    assert 0.5e-6 < outcome.ready[0, 0] < 3e-6
    text = io.StringIO()
    sweep.report(outcome, capacitances=(2e-9,), wake_loads=(0.2e-3,), stop=6e-6, out=text)
    figures = dict(line.split(" = ") for line in text.getvalue().splitlines() if " = " in line)
    for name in ("sweep_wake_us", "sweep_brownouts", "sweep_dip_v", "sweep_settle_us", "sweep_peak_v"):
        assert name in figures
    # a 2.8 mA step into 2 nF with the loop clocked at 20 MHz dips well below 0.9 V
    assert float(figures["sweep_dip_v"]) < 0.85
    assert float(figures["sweep_peak_v"]) > float(figures["sweep_dip_v"])


def test_report_refuses_a_sweep_with_no_steps():
    with pytest.raises(ValueError):
        sweep.report(result([[1e-6, 1e-6, 1e-6], [1e-6, 1e-6, 1e-6]]), (1e-9, 2e-9), (0.0, 0.2e-3, 4e-3))
