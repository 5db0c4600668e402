"""The model bench: block runs, the loop model from them, and the transistors' wake-up.

signoff runs it once for each corner and supply (`python3 -m model.bench`
from the project root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER and SIGNOFF_VDD set). It prints:

    wakeup_error_pct     model against transistors, wake-up at 2 mA into 1 nF
                         (at the corner's own supply only)
    ripple_estimate_mv   worst steady-state ripple of the model, 0.2 to 4 mA
                         into 1 nF, with the trip noise as a seeded random term
    error_estimate_mv    worst mean error of the same runs
    sweep_wake_us        worst wake-up from 0.2 to 4 mA into 1 to 2 nF (at the
    sweep_settle_us      corner's own supply only), the slowest settling and
    sweep_brownouts      the count of brown-outs after load steps that follow
                         READY (python3 -m model.sweep)

and the block figures behind them. The parameters go to model_parameters.json
in the run folder, for the long records (python3 -m model.records).
"""

import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, figures, loop, params, sweep

WAKE_LOAD = 2e-3
WAKE_CAPACITANCE = 1e-9
WAKE_STOP = 3e-6
WAKE_ENABLE = 110e-9

RIPPLE_LOADS = tuple(np.round(np.arange(0.2, 4.0 + 1e-9, 0.2), 1) * 1e-3)
RIPPLE_CAPACITANCE = 1e-9
RIPPLE_STOP = 10e-6
RIPPLE_WINDOW = (8e-6, 10e-6)
NOISE_SEED = 1

# the error bench's stairs: woken at the first load with EN at 110 ns, each
# load held until its end, ripple and error taken over the last 2 us of each
STAIR_LOADS = (0.2e-3, 0.5e-3, 1e-3, 2e-3, 4e-3)
STAIR_ENDS = (4.5e-6, 8e-6, 11.5e-6, 15e-6, 18.5e-6)
STAIR_MEASURED = 2e-6

ROOT = Path(__file__).resolve().parents[1]


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError(f"not run by signoff: {', '.join(missing)} unset")
    setup = blocks.Setup(
        folder=Path(os.environ["SIGNOFF_DIR"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        supply=float(os.environ["SIGNOFF_VDD"]),
    )
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise blocks.BlockError(f"{path} is missing")
    return setup, os.environ["SIGNOFF_CORNER"]


def measure_corner(setup, name):
    """The model's corner from the block runs."""
    volts, amps = blocks.unit_table(*blocks.unit_current(setup), setup.supply)
    bleed, boost = blocks.pulldown_currents(setup, volts)
    trip = blocks.trip_point(setup)
    overdrive, delay = blocks.ramp_delays(setup, trip)
    charge_overdrive, charge_delay = blocks.ramp_delays(setup, trip, window=True)
    noise, gain = blocks.trip_noise(setup, trip)
    edges = blocks.window_edges(setup, trip)
    corner = params.Corner(
        name=f"{name} {setup.supply:g} V",
        supply=setup.supply,
        volts=volts,
        amps=amps,
        comparator_delay=float(np.interp(5e-3, overdrive, delay)),
        comparator_offset=trip - params.VREF,
        delay_overdrive=overdrive,
        delay_table=delay,
        charge_overdrive=charge_overdrive,
        charge_delay=charge_delay,
        trip_noise=noise,
        bleed_amps=bleed,
        boost_amps=boost,
        window_above=edges["above"],
        window_below=edges["below"],
        window_deep=edges["deep"],
    )
    return corner, gain


def transistor_wakeup(setup):
    """Wake-up time (s) of the whole regulator, EN at 110 ns, from the wakeup bench's harness."""
    deck = f"""model bench: wake-up of the whole regulator, 2 mA into 1 nF
.include {setup.header}
.include {setup.netlist}
.include {ROOT}/spice/dldo.spice
.include {ROOT}/build/ctrl/ctrl_cosim.spice
.include {ROOT}/benches/regulator.inc
.include {ROOT}/benches/pins_idle.inc

ven ens 0 pwl(0 0 {WAKE_ENABLE * 1e9:g}n 0 {WAKE_ENABLE * 1e9 + 1:g}n {{vdd}})
ren ens en 50
bload vout 0 i = {WAKE_LOAD:g} * min(1, max(v(vout), 0) / 0.2)
cload vout 0 {WAKE_CAPACITANCE:g}

.control
set wr_singlescale
set wr_vecnames
tran 5n {WAKE_STOP:g} 0 1n
wrdata wake.txt v(vout) v(xdut.sw0) v(xdut.sw1) v(xdut.sw2) v(xdut.sw3) v(xdut.sw4) v(xdut.sw5) v(xdut.sw6) v(xdut.sw7)
.endc
.end
"""
    blocks.run_deck(setup, "wake", deck, timeout=1800)
    wave = blocks.read_columns(setup.folder / "wake.txt", ["time", "v(vout)"])
    return float(figures.wake_time(wave["time"], wave["v(vout)"])) - WAKE_ENABLE


def wake_times(corner, loads, capacitances, stop):
    """Noiseless wake-up time (s) by capacitance and load, NaN where the band is never held."""
    quiet = dataclasses.replace(corner, trip_noise=0.0)
    cases = [loop.Case(quiet, params.DESIGN, capacitance, load)
             for capacitance in capacitances for load in loads]
    run = loop.simulate(cases, stop)
    times = figures.wake_time(run.time, run.vout)
    return np.asarray(times).reshape(len(capacitances), len(loads))


def model_wakeup(corner):
    return float(wake_times(corner, [WAKE_LOAD], [WAKE_CAPACITANCE], WAKE_STOP)[0, 0])


def error_and_ripple(corner, loads, stop=RIPPLE_STOP, window=RIPPLE_WINDOW):
    """Mean error and ripple (V) at each load into 1 nF, woken from EN, trip noise seeded."""
    cases = [loop.Case(corner, params.DESIGN, RIPPLE_CAPACITANCE, load) for load in loads]
    run = loop.simulate(cases, stop, seed=NOISE_SEED)
    error = figures.mean_error(run.time, run.vout, *window)
    ripple = figures.ripple(run.time, run.vout, *window)
    return np.asarray(error), np.asarray(ripple)


def stairs(corner):
    """Mean error and ripple (V) on each stair of the error bench, into 1 nF, trip noise seeded.

    The model's EN rises at t = 0, so every time of the bench is taken 110 ns earlier.
    """
    ends = [end - WAKE_ENABLE for end in STAIR_ENDS]
    case = loop.Case(corner, params.DESIGN, RIPPLE_CAPACITANCE, STAIR_LOADS[0],
                     step_load=STAIR_LOADS[1], step_time=ends[0],
                     later_steps=tuple(zip(ends[1:-1], STAIR_LOADS[2:])))
    run = loop.simulate([case], ends[-1], seed=NOISE_SEED)
    error = [float(figures.mean_error(run.time, run.vout[0], end - STAIR_MEASURED, end)) for end in ends]
    ripple = [float(figures.ripple(run.time, run.vout[0], end - STAIR_MEASURED, end)) for end in ends]
    return np.array(error), np.array(ripple)


def ripple_estimate(corner):
    """Worst ripple and mean error (V) over the loads, and the load of each."""
    error, ripple = error_and_ripple(corner, RIPPLE_LOADS)
    worst_ripple = figures.worst(ripple)
    worst_error = figures.worst(error, magnitude=True)
    return worst_ripple, worst_error


def record(setup, corner, gain, extra):
    data = {
        "corner": corner.name,
        "supply": corner.supply,
        "unit_volts": corner.volts.tolist(),
        "unit_amps": corner.amps.tolist(),
        "comparator_offset": corner.comparator_offset,
        "delay_overdrive": corner.delay_overdrive.tolist(),
        "delay_table": corner.delay_table.tolist(),
        "charge_overdrive": corner.charge_overdrive.tolist(),
        "charge_delay": corner.charge_delay.tolist(),
        "bleed_amps": corner.bleed_amps.tolist(),
        "boost_amps": corner.boost_amps.tolist(),
        "trip_noise": corner.trip_noise,
        "window_above": corner.window_above,
        "window_below": corner.window_below,
        "window_deep": corner.window_deep,
        "gain_vx": gain,
        "noise_seed": NOISE_SEED,
        **extra,
    }
    (setup.folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")


def main():
    setup, name = environment()
    corner, gain = measure_corner(setup, name)
    own_supply = abs(setup.supply - params.CORNER_SUPPLY.get(name, float("nan"))) < 1e-9

    print(f"i_unit_0v875_ua = {corner.unit_current(0.875) * 1e6:.3f}")
    print(f"i_unit_0v9_ua = {corner.unit_current(0.9) * 1e6:.3f}")
    print(f"i_bleed_0v9_ma = {np.interp(0.9, corner.volts, corner.bleed_amps) * 1e3:.4f}")
    print(f"i_boost_0v9_ma = {np.interp(0.9, corner.volts, corner.boost_amps) * 1e3:.4f}")
    print(f"offset_mv = {corner.comparator_offset * 1e3:.3f}")
    print(f"ramp_delay_5mv_ns = {corner.comparator_delay * 1e9:.2f}")
    for overdrive, delay in zip(corner.delay_overdrive, corner.delay_table):
        print(f"model: ramp decision at {overdrive * 1e3:.2f} mV after {delay * 1e9:.2f} ns")
    print(f"charge_delay_5mv_ns = {corner.charge_decision_delay(5e-3) * 1e9:.2f}")
    for overdrive, delay in zip(corner.charge_overdrive, corner.charge_delay):
        print(f"model: ramp decision with the window at {overdrive * 1e3:.2f} mV after {delay * 1e9:.2f} ns")
    print(f"trip_noise_uv = {corner.trip_noise * 1e6:.1f}")
    print(f"window_above_mv = {corner.window_above * 1e3:.2f}")
    print(f"window_below_mv = {corner.window_below * 1e3:.2f}")
    print(f"window_deep_mv = {corner.window_deep * 1e3:.2f}")

    # ripple, an estimate with the trip noise drawn from a fixed seed
    (ripple_load, ripple), (error_load, error) = ripple_estimate(corner)
    print(f"model: trip noise drawn with seed {NOISE_SEED}; ripple and error are model estimates")
    print(f"ripple_estimate_mv = {ripple * 1e3:.2f}")
    print(f"ripple_estimate_load_ma = {RIPPLE_LOADS[ripple_load] * 1e3:.1f}")
    print(f"error_estimate_mv = {error * 1e3:.2f}")
    extra = {"ripple_estimate": ripple, "error_estimate": error}

    # wake-up against the transistors, at the corner's own supply
    if own_supply:
        model = model_wakeup(corner)
        transistors = transistor_wakeup(setup)
        extra.update(model_wakeup=model, transistor_wakeup=transistors)
        print(f"t_wake_model_us = {model * 1e6:.4f}")
        print(f"t_wake_transistor_us = {transistors * 1e6:.4f}")
        if np.isnan(model) or np.isnan(transistors):
            print("model: a wake-up never held the band, so no wakeup_error_pct", file=sys.stderr)
        else:
            print(f"wakeup_error_pct = {abs(model - transistors) / transistors * 100:.2f}")

        # the sweep over capacitance, load and step time, noiseless
        sweep.report(sweep.run_corner(corner))
    else:
        print(f"model: no wake-up comparison at {setup.supply:g} V, off the corner's own supply")
    record(setup, corner, gain, extra)


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
