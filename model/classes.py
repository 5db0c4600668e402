"""Wake-up of the design at every load, and the grid that chose the wake-up classes.

Run from the project root:

    python3 -m model.classes            wake-up table of params.DESIGN into 1 nF
    python3 -m model.classes --cap 2    the same into 2 nF
    python3 -m model.classes --grid     the search over the class settings

The wake-up time is the wakeup bench's: from EN to the start of the first
500 ns held within 20 mV of 0.9 V. A case that never holds prints nan.
"""

import argparse
import dataclasses
import itertools
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import figures, loop, params

LOADS = (
    0.0, 0.05e-3, 0.1e-3, 0.15e-3, 0.2e-3, 0.3e-3, 0.4e-3, 0.5e-3, 0.6e-3, 0.75e-3,
    0.9e-3, 1e-3, 1.25e-3, 1.5e-3, 1.75e-3, 2e-3, 2.5e-3, 3e-3, 3.5e-3, 4e-3,
)
DURATION = 6e-6

# The grid of the last search: each class's search start around the design
GRID = {
    "light_acc": (0, 16, 32, 48),
    "light_step": (8, 12, 16, 24),
    "light_kick": (8, 16, 24),
    "mid_clocks": (5, 6, 7),
}


def wake_times(controllers, capacitance=1e-9, loads=LOADS):
    """Wake-up time (us) of each controller at each corner and load."""
    corners = [params.corner(name) for name in params.CORNERS]
    cases = [
        loop.Case(corner, controller, capacitance, load)
        for controller in controllers
        for corner in corners
        for load in loads
    ]
    run = loop.simulate(cases, DURATION)
    times = np.full(len(cases), np.nan)
    for index in range(len(cases)):
        try:
            times[index] = figures.wake_time(run.time, run.vout[index]) * 1e6
        except ValueError:
            pass
    return times.reshape(len(controllers), len(corners), len(loads))


def variant(settings):
    design = params.DESIGN
    light = params.SearchStart(
        settings.get("light_acc", design.light.acc),
        settings.get("light_step", design.light.step),
        settings.get("light_kick", design.light.kick),
    )
    return dataclasses.replace(
        design, light=light, mid_clocks=settings.get("mid_clocks", design.mid_clocks)
    )


def _grid_part(settings_list):
    return wake_times([variant(settings) for settings in settings_list])


def grid(jobs):
    keys = list(GRID)
    settings_list = [dict(zip(keys, values)) for values in itertools.product(*GRID.values())]
    parts = [settings_list[i:i + 24] for i in range(0, len(settings_list), 24)]
    with ProcessPoolExecutor(jobs) as pool:
        times = np.concatenate(list(pool.map(_grid_part, parts)))
    loaded = np.array(LOADS) > 0
    # a case that never holds counts as 99 us
    held = np.where(np.isfinite(times), times, 99.0)[:, :, loaded]
    worst = held.max(axis=(1, 2))
    average = held.mean(axis=(1, 2))
    order = np.lexsort((average, worst))
    print(f"{len(settings_list)} settings; worst and mean wake-up over 0.05 to 4 mA, 1 nF")
    for index in order[:10]:
        print(f"worst {worst[index]:5.2f} us  mean {average[index]:4.2f} us  {settings_list[index]}")


def table(capacitance):
    times = wake_times([params.DESIGN], capacitance)[0]
    print(f"wake-up (us) of params.DESIGN into {capacitance * 1e9:g} nF, by load (mA)")
    print("corner     " + " ".join(f"{load * 1e3:>5g}" for load in LOADS))
    for name, row in zip(params.CORNERS, times):
        print(f"{name:<10} " + " ".join(f"{value:5.2f}" for value in row))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cap", type=float, default=1.0, help="output capacitance in nF")
    parser.add_argument("--grid", action="store_true", help="search the light class and the class bound")
    parser.add_argument("--jobs", type=int, default=8)
    arguments = parser.parse_args()
    if arguments.grid:
        grid(arguments.jobs)
    else:
        table(arguments.cap * 1e-9)


if __name__ == "__main__":
    main()
