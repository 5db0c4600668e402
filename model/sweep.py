"""Sweep of the loop model over capacitance, wake-up load and load steps after READY.

    python3 -m model.sweep [--corner NAME ...] [--runs FOLDER]

Each corner first wakes at every capacitance and load with no step, which
gives READY's time and the wake-up time. Every step case then repeats its
wake-up and steps the load at READY, or a number of clocks after it, at
several phases of the clock. Without --runs the corners are the typed-in
tables of model/params.py; with it, the model bench's parameter files.
"""

import argparse
import dataclasses
import sys
from dataclasses import dataclass

import numpy as np

from . import figures, loop, params

CAPACITANCES = (1e-9, 1.25e-9, 1.5e-9, 1.75e-9, 2e-9)
WAKE_LOADS = (0.0, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3)
STEP_LOADS = (0.0, 0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3)
STEP_CLOCKS = (0, 2, 5, 10, 20, 40)
# from the falling edge that raises READY: at it, and just after the next
# rising edge, where the latch has just sampled
STEP_PHASES = (0.0, 27e-9)
STEP_EDGE = 10e-9
# the wake-up runs' length, and the run kept after the latest step
STOP = 12e-6
AFTER_STEP = 5e-6

# cases whose figures are taken at once
FIGURE_BLOCK = 256

# READY reaches DOUT through the mux a few ns after the controller's edge
READY_DELAY = 2e-9

BROWNOUT = 0.5
SETTLE_BAND = 0.025
SETTLE_HOLD = 1e-6
# the wake-up figure holds from 0.2 mA; a wake-up with no load ends as the sense inverter drains VOUT
SWEEP_WAKE_FROM = 0.2e-3

# the ready_load case of the transistors: 0.2 to 3 mA at READY
READY_LOAD = (0.2e-3, 3e-3)


@dataclass
class Result:
    corner: str
    wake: np.ndarray          # (capacitance, load) wake-up time, NaN where never held
    ready: np.ndarray         # (capacitance, load) READY's time, NaN where never
    labels: list              # step cases as (capacitance, wake load, step load, clocks, phase)
    dip: np.ndarray           # lowest VOUT from READY
    peak: np.ndarray          # highest VOUT from READY
    settle: np.ndarray        # time from the step back within 25 mV and staying, NaN where not
    below_0v6: np.ndarray     # time below 0.6 V from READY

    @property
    def brownouts(self):
        return int(np.sum(self.dip < BROWNOUT))


def quiet(corner):
    """The corner without trip noise: the sweep is a noiseless transient."""
    return dataclasses.replace(corner, trip_noise=0.0)


def ready_times(run):
    """READY's rise at DOUT (s) for every case of a run, NaN where it never rises."""
    rising = run.ready.any(axis=1)
    first = np.argmax(run.ready, axis=1)
    return np.where(rising, run.edge_time[first] + READY_DELAY, np.nan)


def from_each(time, starts):
    """Mask of the samples at or after each case's own start time."""
    return time[None, :] >= starts[:, None] - figures.TIME_TOLERANCE


def settle_from(time, vout, starts, band=SETTLE_BAND, hold=SETTLE_HOLD, target=0.9):
    """Time from each case's start until VOUT is inside the band and stays, NaN if not by hold before the end."""
    time, vout = figures._check(time, vout)
    after = from_each(time, starts)
    outside = after & (np.abs(vout - target) > band + 1e-12)
    any_out = outside.any(axis=1)
    last_out = time.size - 1 - np.argmax(outside[:, ::-1], axis=1)
    back = np.where(any_out, time[np.minimum(last_out + 1, time.size - 1)], starts)
    late = any_out & ((last_out == time.size - 1) | (back > time[-1] - hold))
    return np.where(late, np.nan, back - starts)


def extremes_from(time, vout, starts):
    """Lowest and highest VOUT and the time below 0.6 V, from each case's start."""
    after = from_each(time, starts)
    low = np.where(after, vout, np.inf).min(axis=1)
    high = np.where(after, vout, -np.inf).max(axis=1)
    step = np.diff(time, append=time[-1])
    below = (after & (vout < 0.6)) @ step
    return low, high, below


def run_corner(corner, controller=params.DESIGN, capacitances=CAPACITANCES, wake_loads=WAKE_LOADS,
               step_loads=STEP_LOADS, step_clocks=STEP_CLOCKS, phases=STEP_PHASES, stop=STOP,
               timing=params.Timing()):
    corner = quiet(corner)

    # wake-ups, for READY's time
    wakes = [loop.Case(corner, controller, capacitance, load)
             for capacitance in capacitances for load in wake_loads]
    run = loop.simulate(wakes, stop, timing)
    shape = (len(capacitances), len(wake_loads))
    wake = np.asarray(figures.wake_time(run.time, run.vout)).reshape(shape)
    ready = ready_times(run).reshape(shape)
    del run

    # every step after READY in one run, since the loop's cost is mostly per
    # time step and not per case
    cases, labels, starts, steps = [], [], [], []
    for i, capacitance in enumerate(capacitances):
        for j, load in enumerate(wake_loads):
            if np.isnan(ready[i, j]):
                continue
            for step_load in step_loads:
                for clocks in step_clocks:
                    for phase in phases:
                        at = ready[i, j] + clocks * timing.clock_period + phase
                        cases.append(loop.Case(corner, controller, capacitance, load, step_load=step_load,
                                               step_time=at, step_edge=STEP_EDGE))
                        labels.append((capacitance, load, step_load, clocks, phase))
                        starts.append(ready[i, j])
                        steps.append(at)
    if not cases:
        empty = np.zeros(0)
        return Result(corner.name, wake, ready, [], empty, empty, empty, empty)
    length = np.ceil((max(steps) + AFTER_STEP) / 1e-6) * 1e-6
    run = loop.simulate(cases, length, timing)

    # figures a block of cases at a time, to bound the memory
    starts, steps = np.array(starts), np.array(steps)
    dip, peak, settle, below = (np.empty(len(cases)) for _ in range(4))
    for first in range(0, len(cases), FIGURE_BLOCK):
        part = slice(first, first + FIGURE_BLOCK)
        dip[part], peak[part], below[part] = extremes_from(run.time, run.vout[part], starts[part])
        settle[part] = settle_from(run.time, run.vout[part], steps[part])
    return Result(corner.name, wake, ready, labels, dip, peak, settle, below)


def describe(label):
    capacitance, load, step_load, clocks, phase = label
    return (f"{capacitance * 1e9:g} nF, wake at {load * 1e3:g} mA, step to {step_load * 1e3:g} mA "
            f"{clocks} clocks after READY, phase {phase * 1e9:g} ns")


def sweep_wake(result, capacitances=CAPACITANCES, wake_loads=WAKE_LOADS, stop=STOP):
    """Worst wake-up from SWEEP_WAKE_FROM up, the run's length where one never holds the band, and the count over 2 us."""
    loads = np.array(wake_loads)
    judged = loads >= SWEEP_WAKE_FROM - 1e-12
    part = result.wake[:, judged]
    held = np.where(np.isnan(part), stop, part)
    i, j = np.unravel_index(np.argmax(held), held.shape)
    over = int(np.sum(held > 2e-6))
    return float(held[i, j]), bool(np.isnan(part[i, j])), capacitances[i], loads[judged][j], over


def report(result, capacitances=CAPACITANCES, wake_loads=WAKE_LOADS, stop=STOP, out=sys.stdout):
    """Print the sweep's figures and the case behind each worst one."""
    def say(text):
        print(text, file=out)

    if not result.labels:
        raise ValueError(f"{result.corner}: no wake-up reached READY, so no step was run")
    wake, never, capacitance, load, slow_wakes = sweep_wake(result, capacitances, wake_loads, stop)
    prefix = "at least " if never else ""
    say(f"sweep: {len(result.labels)} steps after READY at {result.corner}, noiseless model")
    say(f"sweep: worst wake-up {prefix}{wake * 1e6:.3f} us at {capacitance * 1e9:g} nF and {load * 1e3:g} mA")
    say(f"sweep_wake_us = {wake * 1e6:.3f}")
    say(f"sweep_wake_over_2us = {slow_wakes}")

    say(f"sweep_brownouts = {result.brownouts}")
    worst = int(np.argmin(result.dip))
    say(f"sweep_dip_v = {result.dip[worst]:.4f}")
    say(f"sweep: lowest VOUT after READY at {describe(result.labels[worst])}")
    say(f"sweep_below_0v6 = {int(np.sum(result.dip < 0.6))}")
    longest = int(np.argmax(result.below_0v6))
    say(f"sweep_below_0v6_us = {result.below_0v6[longest] * 1e6:.3f}")
    say(f"sweep: longest below 0.6 V at {describe(result.labels[longest])}")

    # A step still outside the band 1 us before the run's end has settled in
    # no less than the run after it less that 1 us, which is printed.
    unsettled = np.isnan(result.settle)
    say(f"sweep_unsettled = {int(unsettled.sum())}")
    settle = np.where(unsettled, np.inf, result.settle)
    slowest = int(np.argmax(settle))
    if unsettled.any():
        bound = AFTER_STEP - SETTLE_HOLD
        say(f"sweep: {int(unsettled.sum())} steps not back within 25 mV and staying, so the slowest settling "
            f"is at least {bound * 1e6:g} us, first at {describe(result.labels[slowest])}")
        say(f"sweep_settle_us = {bound * 1e6:.3f}")
    else:
        say(f"sweep_settle_us = {settle[slowest] * 1e6:.3f}")
        say(f"sweep: slowest settling at {describe(result.labels[slowest])}")

    highest = int(np.argmax(result.peak))
    say(f"sweep_peak_v = {result.peak[highest]:.4f}")
    say(f"sweep: highest VOUT after READY at {describe(result.labels[highest])}")

    # the transistors' ready_load case, step at READY
    for capacitance in (1e-9, 2e-9):
        for index, label in enumerate(result.labels):
            if (abs(label[0] - capacitance) < 1e-15 and abs(label[1] - READY_LOAD[0]) < 1e-12
                    and abs(label[2] - READY_LOAD[1]) < 1e-12 and label[3] == 0 and label[4] == 0.0):
                tag = f"{capacitance * 1e9:g}n"
                say(f"sweep_ready_load_{tag}_vmin_v = {result.dip[index]:.4f}")
                value = result.settle[index]
                if np.isnan(value):
                    say(f"sweep: the ready_load case into {capacitance * 1e9:g} nF is not back within 25 mV and staying")
                else:
                    say(f"sweep_ready_load_{tag}_settle_us = {value * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=list(params.CORNERS))
    parser.add_argument("--runs", help="folder of model bench runs, in place of the typed-in tables")
    args = parser.parse_args(argv)

    if args.runs:
        from . import records
        found = records.read_runs(args.runs, own_supply_only=True)
        corners = [found[(name, records._supply_key(params.CORNER_SUPPLY[name]))] for name in args.corner]
    else:
        corners = [params.corner(name) for name in args.corner]
    for corner in corners:
        report(run_corner(corner))


if __name__ == "__main__":
    main()
