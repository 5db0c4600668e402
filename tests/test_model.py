import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import choose, figures, loop, params  # noqa: E402

CASES = ROOT / "tests" / "cases"


def linear_corner(delay=5e-9, offset=0.0):
    # 50 uA/V per unit down to zero at 1.2 V
    return params.Corner("linear", 1.2, np.array([0.0, 1.2]), np.array([60e-6, 0.0]), delay, offset)


# Plant against the closed form


def test_forced_code_charges_as_rc():
    corner = linear_corner()
    controller = params.Controller(255, 64, 0, 1)
    run = loop.simulate([loop.Case(corner, controller, 1e-9, 0.0, forced_code=100)], 1e-6)

    # Rising edges at 15, 65 and 115 ns fill the synchroniser, so the code
    # reaches the array at the falling edge at 140 ns plus 2 ns of driver delay
    start = 142e-9
    tau = 1e-9 / (100 * 50e-6)
    expected = np.where(run.time > start, 1.2 * (1 - np.exp(-(run.time - start) / tau)), 0.0)
    assert np.max(np.abs(run.vout[0] - expected)) < 1e-3
    assert run.code[0, 1] == 0 and run.code[0, 2] == 100


def test_unit_current_interpolates_table():
    typ = params.corner("typ")
    assert typ.unit_current(0.9) == pytest.approx(38.7e-6)
    assert typ.unit_current(0.725) == pytest.approx(49.4e-6)
    assert typ.unit_current(1.25) == 0.0


# Controller sequence


def test_charge_then_search_codes():
    controller = params.Controller(200, 32, 4, 1)
    run = loop.simulate([loop.Case(params.corner("typ"), controller, 1e-9, 2e-3)], 1e-6)
    states = [loop.STATE_NAMES[s] for s in run.state[0]]
    assert states[:3] == ["OFF", "OFF", "CHARGE"]
    assert run.edge_time[2] == pytest.approx(140e-9)
    assert run.code[0, 2] == 200

    first_search = states.index("SEARCH")
    assert run.code[0, first_search] == 200 - 32 - 4


def test_bleed_only_with_array_off_and_above():
    controller = params.Controller(255, 64, 0, 1, 2e-3)
    run = loop.simulate([loop.Case(params.corner("fast_cold"), controller, 1e-9, 0.0)], 2e-6)
    bleed = run.bleed[0]
    assert bleed.any()
    assert np.all(run.code[0, bleed] == 0)
    assert np.all(run.state[0, bleed] == loop.SEARCH)


@pytest.mark.parametrize("load, timed_out", [(0.2e-3, False), (1e-3, True)])
def test_charge_time_out_walks_upward(load, timed_out):
    # Code 40 of the linear corner carries 0.6 mA at 0.9 V, so 1 mA never
    # gives an "above" and leaves CHARGE after 30 clocks, upward
    corner = linear_corner()
    controller = params.Controller(40, 8, 2, 1, charge_clocks=30)
    run = loop.simulate([loop.Case(corner, controller, 1e-9, load)], 2.5e-6)
    states = list(run.state[0])
    first = states.index(loop.CHARGE)
    charge = states.count(loop.CHARGE)
    first_search = run.code[0, first + charge]
    if timed_out:
        assert charge == 30
        assert first_search == 40 + 8 + 2
    else:
        assert charge < 30
        assert first_search == 40 - 8 - 2


def _classed(charge_code=40):
    # classes as in the design, on a small charge code so the linear corner
    # gives every class: STRONG up to 3 clocks, LIGHT 4, MID 5 and 6, SLOW later
    return params.Controller(
        charge_code, 6, 5, 1, bleed_current=0.2e-3, charge_clocks=30, slow_acc=30,
        light=params.SearchStart(acc=0, step=4, kick=3),
        mid=params.SearchStart(acc=10, step=5, kick=4),
        strong_clocks=3, light_clocks=4, mid_clocks=6, boost_current=0.4e-3,
    )


@pytest.mark.parametrize("capacitance, clocks, first_code", [
    (0.05e-9, 2, 0),        # STRONG: acc 0 minus kick, clamped
    (0.2e-9, 4, 0),         # LIGHT
    (0.3e-9, 5, 10 - 4),    # MID: acc 10 minus kick 4
    (0.5e-9, 8, 30 - 5),    # SLOW: slow_acc 30 minus kick 5
])
def test_charge_clocks_choose_the_search_start(capacitance, clocks, first_code):
    # Code 40 of the linear corner charges the capacitor as an RC of 500 ohm
    # towards 1.2 V, so 0.9 V takes 1.39 RC plus the comparator and latch
    run = loop.simulate([loop.Case(linear_corner(), _classed(), capacitance, 0.0)], 2e-6)
    states = list(run.state[0])
    first = states.index(loop.CHARGE)
    assert states.count(loop.CHARGE) == clocks
    assert run.code[0, first + clocks] == first_code


def test_boost_adds_to_the_bleed_only_while_far_above():
    corner = dataclasses.replace(linear_corner(), window_above=0.05, window_below=0.05, window_deep=0.15)
    run = loop.simulate([loop.Case(corner, _classed(), 0.5e-9, 0.0)], 3e-6)
    # the boost adds 0.4 mA to the 0.2 mA bleed while VOUT is beyond the upper edge
    rates = {}
    for far in (True, False):
        edges = [k for k in np.nonzero(run.bleed[0])[0] if bool(run.flags[0, k] & 1) == far]
        assert edges, f"no bleed edge with far_above {far}"
        k = edges[len(edges) // 2]
        i0 = np.searchsorted(run.time, run.edge_time[k] + 5e-9)
        i1 = np.searchsorted(run.time, run.edge_time[k] + 45e-9)
        v0, v1 = run.vout[0, i0], run.vout[0, i1]
        rates[far] = (v0 - v1) * 0.5e-9 / 40e-9 / (0.5 * (v0 + v1) / params.BLEED_REFERENCE_VOLTAGE)
    assert rates[True] == pytest.approx(0.6e-3, rel=0.1)
    assert rates[False] == pytest.approx(0.2e-3, rel=0.1)


@pytest.mark.parametrize("offset", [0.0, 0.015])
def test_loop_regulates_to_reference_plus_offset(offset):
    corner = linear_corner(offset=offset)
    controller = params.Controller(255, 32, 2, 1)
    run = loop.simulate([loop.Case(corner, controller, 1e-9, 1e-3)], 4e-6)
    error = figures.mean_error(run.time, run.vout[0], 3e-6, 4e-6)
    assert error == pytest.approx(offset, abs=4e-3)


# Figures on hand-made waveforms


def test_wake_time_on_hand_made_waveform():
    time = np.arange(0, 3001) * 1e-9
    vout = np.full(time.size, 0.9)
    vout[time < 1.0e-6] = 0.0
    vout[(time >= 1.0e-6) & (time < 1.2e-6)] = 0.95
    vout[(time >= 1.2e-6) & (time < 1.5e-6)] = 0.92
    vout[(time >= 1.5e-6) & (time < 1.6e-6)] = 0.921
    assert figures.wake_time(time, vout) == pytest.approx(1.6e-6)

    never = np.where(time < 2.7e-6, 0.0, 0.9)
    assert math.isnan(figures.wake_time(time, never))


def test_ripple_and_error_on_triangle():
    time = np.arange(0, 2001) * 1e-9
    phase = (time / 100e-9) % 1.0
    triangle = 0.015 * (4 * np.abs(phase - 0.5) - 1)
    vout = 0.91 + triangle
    assert figures.ripple(time, vout, 0, 2e-6) == pytest.approx(0.030, abs=1e-4)
    assert figures.mean_error(time, vout, 0, 2e-6) == pytest.approx(0.010, abs=1e-4)


def test_undershoot_and_settling_on_dip():
    time = np.arange(0, 5001) * 1e-9
    dip = np.interp(time, [0, 1.0e-6, 1.1e-6, 2.1e-6, 5e-6], [0.9, 0.9, 0.8, 0.9, 0.9])
    assert figures.undershoot(time, dip, 1e-6) == pytest.approx(0.100, abs=1e-6)
    assert figures.settle_time(time, dip, 1e-6) == pytest.approx(0.85e-6, abs=2e-9)

    stuck = np.where(time < 1e-6, 0.9, 0.8)
    assert math.isnan(figures.settle_time(time, stuck, 1e-6))


@pytest.mark.parametrize(
    "values, kwargs, expected",
    [
        ([-30.0, 10.0], {"magnitude": True}, (0, -30.0)),
        ([10.0, -30.0], {"magnitude": True}, (1, -30.0)),
        ([12.0, 35.0], {}, (1, 35.0)),
        ([35.0, 12.0], {}, (0, 35.0)),
        ([1.8, 0.9], {"largest": False}, (1, 0.9)),
        ([0.9, 1.8], {"largest": False}, (0, 0.9)),
    ],
)
def test_worst_in_both_orders(values, kwargs, expected):
    assert figures.worst(values, **kwargs) == expected


def test_worst_takes_nan():
    index, value = figures.worst([5.0, float("nan")])
    assert index == 1 and math.isnan(value)


def test_score_takes_worst_margin_in_both_orders():
    controller = params.Controller(255, 32, 2, 1)
    wake = {"t_wake_us": 1.0, "error_mv": 5.0, "ripple_mv": 15.0}
    worse = {"t_wake_us": 1.5, "error_mv": -20.0, "ripple_mv": 15.0}
    keys = [("steady", "typ", 1e-9, 2e-3), ("steady", "slow_hot", 1e-9, 2e-3)]
    one = choose.score(controller, dict(zip(keys, [wake, worse])))
    other = choose.score(controller, dict(zip(keys, [worse, wake])))
    assert one.margin == pytest.approx(0.2) and other.margin == pytest.approx(0.2)

    broken = dict(zip(keys, [wake, dict(worse, t_wake_us=float("nan"))]))
    assert choose.score(controller, broken).margin == -math.inf


def test_minimum_charge_code_at_slow_hot():
    # (2 mA + 1 nF * 0.9 V / 1 us) / 17.1 uA
    assert choose.minimum_charge_code() == 170


# Inputs that must fail


@pytest.mark.parametrize("name", ["model_iv_unsorted.txt", "model_iv_rising.txt", "model_iv_garbled.txt"])
def test_bad_iv_table_fails(name):
    with pytest.raises(ValueError):
        params.parse_iv((CASES / name).read_text())


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        params.corner("nokit")


def test_other_supply_fails():
    with pytest.raises(ValueError):
        params.corner("typ", supply=1.32)


@pytest.mark.parametrize("settings", [(256, 32, 2, 1), (200, 0, 2, 1), (200, 32, -1, 1)])
def test_bad_controller_fails(settings):
    with pytest.raises(ValueError):
        params.Controller(*settings)


def test_time_step_off_the_clock_fails():
    case = loop.Case(params.corner("typ"), params.Controller(255, 32, 2, 1), 1e-9, 1e-3)
    with pytest.raises(ValueError):
        loop.simulate([case], 1e-6, params.Timing(time_step=0.3e-9))
    with pytest.raises(ValueError):
        loop.simulate([], 1e-6)


def test_bad_waveform_fails():
    time = np.arange(0, 101) * 1e-9
    vout = np.full(time.size, 0.9)
    vout[50] = np.nan
    with pytest.raises(ValueError):
        figures.ripple(time, vout, 0, 100e-9)
    with pytest.raises(ValueError):
        figures.ripple(time, np.full(time.size, 0.9), 200e-9, 300e-9)
    with pytest.raises(ValueError):
        figures.wake_time(time, np.full(time.size - 1, 0.9))


# Block results


def test_edge_delays_on_a_known_wave():
    from model import blocks

    # D falls 12 ns after a rising crossing at 100 ns, and rises 7 ns after a falling one at 400 ns
    time = np.arange(0, 600e-9, 1e-9)
    d = np.where((time >= 112e-9) & (time < 407e-9), 0.0, 1.2)
    crossings = [(1.0, True, 100e-9), (1.0, False, 400e-9)]
    delays = blocks.edge_delays(time, d, crossings, 0.6, 100e-9)
    assert delays[0][1] == pytest.approx(11.5e-9, abs=0.1e-9)
    assert delays[1][1] == pytest.approx(6.5e-9, abs=0.1e-9)


def test_edge_delays_without_an_edge_fails():
    from model import blocks

    time = np.arange(0, 600e-9, 1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delays(time, np.full(time.size, 1.2), [(1.0, True, 100e-9)], 0.6, 100e-9)


def test_delay_table_takes_the_worse_edge_of_each_slope():
    from model import blocks

    # 5 mV/ns: edges at 8 and 6 ns; 1 mV/ns: edges at 10 and 13 ns
    delays = [(5e6, 8e-9), (5e6, 6e-9), (1e6, 10e-9), (1e6, 13e-9)]
    overdrive, delay = blocks.delay_table(delays)
    assert delay.tolist() == pytest.approx([13e-9, 8e-9])
    assert overdrive.tolist() == pytest.approx([13e-3, 40e-3])


def test_delay_table_refuses_a_decision_after_the_ramp():
    from model import blocks

    # 5 mV/ns runs 150 mV past the trip point, so a decision after 30 ns came on a held VOUT
    assert blocks.ramp_span(5e6) == pytest.approx(0.15)
    with pytest.raises(blocks.BlockError):
        blocks.delay_table([(5e6, 31e-9)])


def test_unit_table_is_on_the_grid_and_ends_at_zero():
    from model import blocks

    volts = np.linspace(0, 1.2, 241)
    table_volts, amps = blocks.unit_table(volts, 60e-6 * (1 - volts / 1.2) + 2e-9, 1.2)
    assert table_volts[-1] == 1.2 and amps[-1] == 0.0
    assert amps[0] == pytest.approx(60e-6, rel=1e-3)
    params.parse_iv(" ".join(f"{v:.3f}:{a * 1e6:.6f}" for v, a in zip(table_volts, amps)))


def test_garbled_block_result_fails(tmp_path):
    from model import blocks

    path = tmp_path / "unit.txt"
    path.write_text("v-sweep unit\n0 1e-5\n0.005 nan\n0.01\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, ["v-sweep", "unit"])
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "missing.txt", ["v-sweep"])
    with pytest.raises(blocks.BlockError):
        blocks.printed("vtrip_dc = nan\n", "vtrip_dc")


def test_trip_noise_needs_a_seed():
    import dataclasses

    corner = dataclasses.replace(linear_corner(), trip_noise=1e-3)
    case = loop.Case(corner, params.Controller(255, 64, 0, 1), 1e-9, 0.0)
    with pytest.raises(ValueError):
        loop.simulate([case], 1e-7)


def test_trip_noise_of_a_case_does_not_depend_on_its_neighbours():
    import dataclasses

    corner = dataclasses.replace(linear_corner(), trip_noise=3e-3)
    controller = params.DESIGN
    alone = loop.simulate([loop.Case(corner, controller, 1e-9, 1e-3)], 2e-6, seed=1)
    batch = loop.simulate(
        [loop.Case(corner, controller, 1e-9, load) for load in (0.5e-3, 1e-3, 2e-3)], 2e-6, seed=1
    )
    other_seed = loop.simulate([loop.Case(corner, controller, 1e-9, 1e-3)], 2e-6, seed=2)
    assert np.array_equal(alone.vout[0], batch.vout[1])
    assert not np.array_equal(alone.vout[0], other_seed.vout[0])


def test_flag_edge_interpolates_and_needs_a_crossing():
    from model import blocks

    # a flag that rises from 0 to 1.2 V between 0.97 and 0.98 V of VOUT
    volts = np.arange(0.9, 1.0001, 0.01)
    flag = np.where(volts > 0.975, 1.2, 0.0)
    assert blocks.flag_edge(volts, flag, 0.6, True) == pytest.approx(0.975)
    assert blocks.flag_edge(volts, 1.2 - flag, 0.6, False) == pytest.approx(0.975)
    assert blocks.flag_edge(volts, np.zeros(volts.size), 0.6, True) is None
    assert blocks.flag_edge(volts, np.full(volts.size, 1.2), 0.6, True) is None


def test_later_steps_follow_one_another():
    # A stair of 0.5 then 1 mA after 0.2 mA ends on the code of 1 mA, and a
    # later step must follow the one before it in time
    corner = params.corner("typ")
    plain = loop.Case(corner, params.DESIGN, 1e-9, 0.2e-3, step_load=1e-3, step_time=3e-6)
    stair = loop.Case(corner, params.DESIGN, 1e-9, 0.2e-3, step_load=0.5e-3, step_time=2e-6,
                      later_steps=((3e-6, 1e-3),))
    run = loop.simulate([plain, stair], 8e-6)
    assert abs(int(run.code[0, -1]) - int(run.code[1, -1])) <= 6
    with pytest.raises(ValueError):
        loop.simulate([loop.Case(corner, params.DESIGN, 1e-9, 0.2e-3, step_load=0.5e-3, step_time=2e-6,
                                 later_steps=((1e-6, 1e-3),))], 4e-6)
