"""Discrete-time loop of the regulator, many cases at once."""

import zlib
from dataclasses import dataclass, field

import numpy as np

from . import params
from .params import Timing

OFF, CHARGE, SEARCH, TRACK, FORCED = range(5)
STATE_NAMES = ("OFF", "CHARGE", "SEARCH", "TRACK", "FORCED")

# wake-up classes, by the clocks CHARGE took to the first "above"
STRONG, LIGHT, MID, SLOW = range(4)

# Grid of the unit tables; every table point must lie on it
GRID_STEP = 0.005
GRID_TOP = 1.40


@dataclass(frozen=True)
class Case:
    corner: params.Corner
    controller: params.Controller
    capacitance: float
    load: float
    step_load: float | None = None
    step_time: float = 0.0
    step_edge: float = 10e-9
    forced_code: int | None = None
    initial_vout: float = 0.0
    # further steps after the first, as (time, load) pairs with the same edge,
    # for the stairs of the error bench
    later_steps: tuple = ()


@dataclass
class Run:
    time: np.ndarray
    vout: np.ndarray
    edge_time: np.ndarray
    code: np.ndarray
    state: np.ndarray
    bleed: np.ndarray
    flags: np.ndarray
    ready: np.ndarray
    track_time: np.ndarray
    search_end_code: np.ndarray
    cases: list = field(default_factory=list)


def _steps(value, time_step, what):
    count = value / time_step
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"{what} ({value} s) is not a whole number of time steps")
    return int(round(count))


def _unit_grid(corners, table="amps"):
    grid = np.arange(0.0, GRID_TOP + GRID_STEP / 2, GRID_STEP)
    tables = []
    for corner in corners:
        on_grid = corner.volts / GRID_STEP
        if np.any(np.abs(on_grid - np.round(on_grid)) > 1e-6) or corner.volts[-1] > GRID_TOP:
            raise ValueError(f"corner {corner.name} table is off the {GRID_STEP} V grid")
        amps = getattr(corner, table)
        if amps is None:
            tables.append(np.zeros_like(grid))
        else:
            # held at the last point above the supply
            tables.append(np.interp(grid, corner.volts, amps))
    return np.array(tables)


def case_stream(seed, case):
    """Random stream of one case, keyed by the seed, its corner and its load."""
    key = [
        seed,
        zlib.crc32(case.corner.name.encode()),
        int(round(case.capacitance * 1e15)),
        int(round(case.load * 1e9)),
        int(round((case.load if case.step_load is None else case.step_load) * 1e9)),
        int(round(case.step_time * 1e12)),
        -1 if case.forced_code is None else case.forced_code,
    ]
    for time, load in case.later_steps:
        key += [int(round(time * 1e12)), int(round(load * 1e9))]
    return np.random.default_rng([value & 0xFFFFFFFF for value in key])


def simulate(cases, duration, timing=Timing(), seed=None):
    """Run every case from EN rising at t = 0 for `duration` seconds.

    A corner's trip noise enters only with a seed, and a run of a noisy
    corner without one is refused, so that no estimate is silently noiseless.
    """
    if not cases:
        raise ValueError("no cases to simulate")
    dt = timing.time_step
    n_steps = _steps(duration, dt, "duration")
    period = _steps(timing.clock_period, dt, "clock period")
    if period % 2:
        raise ValueError("half clock period is not a whole number of time steps")
    half = period // 2
    first_rise = _steps(timing.first_rise, dt, "first rising edge")
    driver = _steps(timing.driver_delay, dt, "driver delay")
    if driver >= half:
        raise ValueError("driver delay must be shorter than half a clock")
    count = len(cases)
    lanes = np.arange(count)

    # Per-case constants
    corners = {}
    corner_index = np.empty(count, dtype=np.int64)
    for i, case in enumerate(cases):
        corner_index[i] = corners.setdefault(id(case.corner), len(corners))
    corners = {index: case.corner for case, index in zip(cases, corner_index)}
    corners = [corners[index] for index in range(len(corners))]
    grid = _unit_grid(corners).ravel()
    bleed_grid = _unit_grid(corners, "bleed_amps").ravel()
    boost_grid = _unit_grid(corners, "boost_amps").ravel()
    grid_base = corner_index * int(round(GRID_TOP / GRID_STEP + 1))
    grid_last = int(round(GRID_TOP / GRID_STEP)) - 1

    def column(getter, dtype=float):
        return np.array([getter(case) for case in cases], dtype=dtype)

    pulldown_table = column(lambda c: c.corner.bleed_amps is not None, bool)
    capacitance = column(lambda c: c.capacitance)
    if np.any(capacitance <= 0):
        raise ValueError("capacitance must be positive")
    load_start = column(lambda c: c.load)
    load_end = column(lambda c: c.load if c.step_load is None else c.step_load)
    step_time = column(lambda c: c.step_time)
    step_edge = column(lambda c: c.step_edge)
    if np.any(step_edge <= 0):
        raise ValueError("load step edge must be positive")
    # Later steps as (time, change of load) columns, padded with no change
    later = max(len(c.later_steps) for c in cases)
    later_time = np.zeros((count, later))
    later_change = np.zeros((count, later))
    for i, case in enumerate(cases):
        if case.later_steps and case.step_load is None:
            raise ValueError("later load steps need a first step")
        previous, after = case.step_time, case.step_load
        for k, (time, load) in enumerate(case.later_steps):
            if time <= previous or load < 0:
                raise ValueError("later load steps must follow in time and not be negative")
            later_time[i, k] = time
            later_change[i, k] = load - after
            previous, after = time, load
    offset = column(lambda c: c.corner.comparator_offset)
    longest_delay = max(
        max(float(np.max(corner.delay_table)) if corner.delay_table is not None else corner.comparator_delay,
            float(np.max(corner.charge_delay)) if corner.charge_delay is not None else 0.0)
        for corner in corners
    )
    noise = column(lambda c: c.corner.trip_noise)
    if np.any(noise > 0) and seed is None:
        raise ValueError("a corner has trip noise, so the run needs a seed")
    # Each case draws its noise from a stream of its own, keyed by the seed and
    # the case, so that its figures do not change with the cases run beside it.
    n_samples = n_steps // period + 2
    if np.any(noise > 0):
        draws = np.array([case_stream(seed, case).standard_normal(n_samples) for case in cases])
    sample_count = 0
    def setting(name, dtype=np.int64):
        return column(lambda c: getattr(c.controller, name), dtype)

    charge_code = setting("charge_code")
    charge_clocks = setting("charge_clocks")
    step0 = setting("step0")
    kick0 = setting("kick")
    p = setting("p")
    shift_below = setting("shift_below")
    shift_above = setting("shift_above")
    floor_above = setting("floor_above")
    boost_step = setting("boost_step")
    boost_kick = setting("boost_kick")
    bleed_current = setting("bleed_current", float)
    boost_current = setting("boost_current", float)
    strong_clocks = setting("strong_clocks")
    light_clocks = setting("light_clocks")
    mid_clocks = setting("mid_clocks")
    class_names = ("strong", "light", "mid", "slow_start")
    starts = {
        part: [column(lambda c, n=name, q=part: getattr(c.controller.class_start(n), q), np.int64)
               for name in class_names]
        for part in ("acc", "step", "kick")
    }
    forced = column(lambda c: c.forced_code is not None, bool)
    forced_code = column(lambda c: c.forced_code or 0, np.int64)

    # Window edges from the trip point, read after their own delay
    def edge(name):
        return column(lambda c: np.inf if getattr(c.corner, name) is None else getattr(c.corner, name))

    edge_above, edge_below, edge_deep = edge("window_above"), edge("window_below"), edge("window_deep")
    window_delay = column(lambda c: c.corner.comparator_delay if c.corner.window_delay is None
                          else c.corner.window_delay)
    longest_delay = max(longest_delay, float(window_delay.max()))

    # Controller registers; acc is held in half LSB
    state = np.full(count, OFF, dtype=np.int64)
    acc = np.zeros(count, dtype=np.int64)
    code = np.zeros(count, dtype=np.int64)
    step = np.zeros(count, dtype=np.int64)
    kick = np.zeros(count, dtype=np.int64)
    last = np.zeros(count, dtype=bool)
    charge_count = np.zeros(count, dtype=np.int64)
    wake_class = np.full(count, SLOW, dtype=np.int64)
    settled = np.zeros(count, dtype=bool)
    below_run = np.zeros(count, dtype=bool)
    run_share = np.zeros(count, dtype=np.int64)
    boosting = np.zeros(count, dtype=bool)
    bleed = np.zeros(count, dtype=bool)
    boost = np.zeros(count, dtype=bool)
    latch = np.ones(count, dtype=bool)
    far_above = np.zeros(count, dtype=bool)
    far_below = np.zeros(count, dtype=bool)
    deep_below = np.zeros(count, dtype=bool)
    latch_enable = np.zeros(count, dtype=bool)
    sync_count = 0
    array_code = np.zeros(count, dtype=np.float64)
    array_bleed = np.zeros(count, dtype=np.float64)
    array_boost = np.zeros(count, dtype=np.float64)
    track_time = np.full(count, np.nan)
    search_end_code = np.full(count, -1, dtype=np.int64)

    # History for the comparator delay
    ring_size = int(longest_delay / dt) + 4
    v = column(lambda c: c.initial_vout)
    ring = np.tile(v, (ring_size, 1))

    # Records
    vout = np.empty((count, n_steps + 1), dtype=np.float32)
    vout[:, 0] = v
    edge_steps = np.arange(first_rise + half, n_steps + 1, period)
    edge_codes = np.zeros((count, len(edge_steps)), dtype=np.int16)
    edge_states = np.zeros((count, len(edge_steps)), dtype=np.int8)
    edge_bleed = np.zeros((count, len(edge_steps)), dtype=bool)
    edge_flags = np.zeros((count, len(edge_steps)), dtype=np.int8)
    edge_ready = np.zeros((count, len(edge_steps)), dtype=bool)
    edge_count = 0

    def sensed_at(n, delay):
        steps = delay / dt
        whole = np.floor(steps).astype(np.int64)
        fraction = steps - whole
        newer = ring[(n - whole) % ring_size, lanes]
        older = ring[(n - whole - 1) % ring_size, lanes]
        return newer * (1 - fraction) + older * fraction

    def decision_delay(n, trip):
        # The table gives the delay against the overdrive at the moment the
        # comparator switches, so it is looked up at the sample's own VOUT.
        # While CHARGE runs the table with the window's kick is read.
        overdrive = trip - ring[n % ring_size, lanes]
        charging = state == CHARGE
        delay = np.empty(count)
        for index, corner in enumerate(corners):
            lane = corner_index == index
            delay[lane] = np.where(charging[lane], corner.charge_decision_delay(overdrive[lane]),
                                   corner.decision_delay(overdrive[lane]))
        return delay

    def derivative(volts, t):
        position = volts / GRID_STEP
        index = np.clip(np.floor(position).astype(np.int64), 0, grid_last)
        fraction = np.clip(position - index, 0.0, 1.0)
        def on_grid(table):
            return table[grid_base + index] * (1 - fraction) + table[grid_base + index + 1] * fraction

        unit = on_grid(grid)
        # The pull-down is off for most of a run, so its tables are read only while it is on.
        pulldown = 0.0
        if pulldown_on:
            linear = volts / params.BLEED_REFERENCE_VOLTAGE
            bleed_now = np.where(pulldown_table, on_grid(bleed_grid), bleed_current * linear)
            boost_now = np.where(pulldown_table, on_grid(boost_grid), boost_current * linear)
            pulldown = array_bleed * bleed_now + array_boost * boost_now
        ramp = np.clip((t - step_time) / step_edge, 0.0, 1.0)
        load = load_start + (load_end - load_start) * ramp
        for k in range(later):
            load = load + later_change[:, k] * np.clip((t - later_time[:, k]) / step_edge, 0.0, 1.0)
        foldback = np.clip(volts / params.FOLDBACK_VOLTAGE, 0.0, 1.0)
        current = (
            array_code * unit
            - (load + params.SENSE_CURRENT) * foldback
            - pulldown
        )
        return current / capacitance

    apply_at = -1
    pulldown_on = False
    for n in range(n_steps):
        t = n * dt
        since_rise = n - first_rise

        # Latch sample on the rising edge
        if since_rise >= 0 and since_rise % period == 0:
            sync_count += 1
            trip = params.VREF + offset
            if np.any(noise > 0):
                trip = trip + noise * draws[:, sample_count]
            sample_count += 1
            sensed = sensed_at(n, decision_delay(n, trip))
            sample = trip - sensed > 0
            latch = np.where(latch_enable, sample, latch)
            window = sensed_at(n, window_delay) - (params.VREF + offset)
            far_above = latch_enable & (window > edge_above)
            far_below = latch_enable & (window < -edge_below)
            deep_below = latch_enable & (window < -edge_deep)

        # Controller update on the falling edge
        if since_rise >= half and (since_rise - half) % period == 0:
            dec = latch
            before = state.copy()

            start = (before == OFF) & (sync_count >= timing.sync_clocks)
            state = np.where(start, np.where(forced, FORCED, CHARGE), state)
            code = np.where(start & ~forced, charge_code, code)
            charge_count = np.where(start, 0, charge_count)
            latch_enable = latch_enable | start

            in_forced = (before == FORCED) | (start & forced)
            code = np.where(in_forced, forced_code, code)

            # CHARGE ends at the first "above", or after charge_clocks
            # clocks, when the search goes on upward from the charge code.
            # The clocks it took sort the wake-up into a class, which sets
            # where the search starts, its step and its kick.
            charge = before == CHARGE
            leave = charge & ~dec
            timeout = charge & dec & (charge_count >= charge_clocks - 1)
            leave_class = np.where(
                charge_count < strong_clocks, STRONG,
                np.where(charge_count < light_clocks, LIGHT,
                         np.where(charge_count < mid_clocks, MID, SLOW)))
            start_of = {part: np.choose(leave_class, columns) for part, columns in starts.items()}
            charge_count = np.where(charge, charge_count + 1, charge_count)
            wake_class = np.where(charge, np.where(timeout, SLOW, leave_class), wake_class)
            begin = leave | timeout
            state = np.where(begin, SEARCH, state)
            step = np.where(leave, start_of["step"], np.where(timeout, step0, step))
            kick = np.where(leave, start_of["kick"], np.where(timeout, kick0, kick))
            acc = np.where(leave, 2 * start_of["acc"], acc)
            acc = np.where(timeout, 2 * np.clip(charge_code + step0, 0, 255), acc)
            code = np.where(begin, np.clip((acc >> 1) + np.where(dec, kick, -kick), 0, 255), code)
            last = np.where(begin, dec, last)

            # The search halves its step at each reversal, and at every clock
            # once restarted from TRACK, and hands over to TRACK at step 1.
            search = before == SEARCH
            halve = search & ((dec != last) | boosting)
            step = np.where(halve, np.maximum(1, step >> 1), step)
            whole = np.clip((acc >> 1) + np.where(dec, step, -step), 0, 255)
            acc = np.where(search, 2 * whole, acc)
            code = np.where(search, np.clip(whole + np.where(dec, kick, -kick), 0, 255), code)
            last = np.where(search, dec, last)
            done = search & (step == 1)
            state = np.where(done, TRACK, state)
            boosting = boosting & ~done

            # Inside the window TRACK walks by the decision, one LSB or half
            # an LSB in the STRONG class. Once settled, it steps by a share of
            # the present code outside the inner edges (a quarter below, taken
            # at the first step of a run and held through it, an eighth but at
            # least floor_above above), with the code two steps
            # plus p ahead of the accumulator, and restarts the search upward
            # below the deep edge.
            track = before == TRACK
            last_track = last.copy()
            restart = track & settled & deep_below
            coarse = track & settled & ~deep_below & (far_below | far_above)
            fine = track & ~restart & ~coarse
            present = acc >> 1
            share = np.where(far_below, np.maximum(1, present >> shift_below),
                             np.maximum(floor_above, present >> shift_above))
            # below the window the share of a run's first step holds through the run
            share = np.where(far_below & below_run, run_share, share)
            step_up = coarse & far_below
            run_share = np.where(step_up, share, run_share)
            below_run = step_up
            coarse_acc = np.clip(present + np.where(far_below, share, -share), 0, 255)
            fine_acc = np.clip(acc + np.where(dec, 1, -1) * np.where(wake_class == STRONG, 1, 2), 0, 511)
            restart_acc = np.clip(present + boost_step, 0, 255)
            acc = np.where(fine, fine_acc, np.where(coarse, 2 * coarse_acc, np.where(restart, 2 * restart_acc, acc)))
            up = np.where(coarse, far_below, dec)
            # the floor above moves the accumulator, but does not lead the code
            lead_share = np.where(far_below, share, present >> shift_above)
            lead = np.where(coarse, p + 2 * lead_share, p)
            code = np.where(fine | coarse, np.clip((acc >> 1) + np.where(up, lead, -lead), 0, 255), code)
            code = np.where(restart, np.clip(restart_acc + boost_kick, 0, 255), code)
            state = np.where(restart, SEARCH, state)
            step = np.where(restart, boost_step, step)
            kick = np.where(restart, boost_kick, kick)
            last = np.where(track, dec, last)
            boosting = (state == SEARCH) & (boosting | restart)

            # TRACK is settled at its first turn from "above" to "below", which
            # arms the window's rules and raises READY; both hold through a
            # restarted search. Until then the bleed runs at code 0 while VOUT is
            # above; after that "far above" at code 0 arms it. It holds until
            # the next "below". The boost device adds to it while VOUT is far
            # above, and in the STRONG class's search before settling.
            running = (state == SEARCH) | (state == TRACK)
            settled = running & (settled | (track & dec & ~last_track))
            bleed = running & ~dec & (bleed | ((far_above | ~settled) & (code == 0)))
            boost = bleed & (far_above | (~settled & (wake_class == STRONG) & (state == SEARCH)))

            entered = (state == TRACK) & (before != TRACK)
            track_time = np.where(entered, t, track_time)
            search_end_code = np.where(entered, code, search_end_code)

            edge_codes[:, edge_count] = code
            edge_states[:, edge_count] = state
            edge_bleed[:, edge_count] = bleed
            edge_flags[:, edge_count] = far_above * 1 + far_below * 2 + deep_below * 4
            edge_ready[:, edge_count] = settled
            edge_count += 1
            apply_at = n + driver

        # New code at the array after the driver delay
        if n == apply_at:
            array_code = code.astype(np.float64)
            array_bleed = bleed.astype(np.float64)
            array_boost = boost.astype(np.float64)
            pulldown_on = bool(bleed.any())

        # Fourth-order Runge-Kutta step
        k1 = derivative(v, t)
        k2 = derivative(v + 0.5 * dt * k1, t + 0.5 * dt)
        k3 = derivative(v + 0.5 * dt * k2, t + 0.5 * dt)
        k4 = derivative(v + dt * k3, t + dt)
        v = v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)

        ring[(n + 1) % ring_size] = v
        vout[:, n + 1] = v

    return Run(
        time=np.arange(n_steps + 1) * dt,
        vout=vout,
        edge_time=edge_steps[:edge_count] * dt,
        code=edge_codes[:, :edge_count],
        state=edge_states[:, :edge_count],
        bleed=edge_bleed[:, :edge_count],
        flags=edge_flags[:, :edge_count],
        ready=edge_ready[:, :edge_count],
        track_time=track_time,
        search_end_code=search_end_code,
        cases=list(cases),
    )
