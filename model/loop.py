"""Discrete-time loop of the regulator, many cases at once."""

import zlib
from dataclasses import dataclass, field

import numpy as np

from . import params
from .params import Timing

OFF, CHARGE, SEARCH, TRACK, FORCED = range(5)
STATE_NAMES = ("OFF", "CHARGE", "SEARCH", "TRACK", "FORCED")

# wake-up classes, by the clocks CHARGE took to the first "above"
SLOW, MID, LIGHT, STRONG = range(4)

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


@dataclass
class Run:
    time: np.ndarray
    vout: np.ndarray
    edge_time: np.ndarray
    code: np.ndarray
    state: np.ndarray
    bleed: np.ndarray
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
    offset = column(lambda c: c.corner.comparator_offset)
    longest_delay = max(
        float(np.max(corner.delay_table)) if corner.delay_table is not None else corner.comparator_delay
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
    charge_code = column(lambda c: c.controller.charge_code, np.int64)
    p = column(lambda c: c.controller.p, np.int64)
    charge_clocks = column(lambda c: c.controller.charge_clocks, np.int64)
    bleed_current = column(lambda c: c.controller.bleed_current)
    boost_current = column(lambda c: c.controller.boost_current)
    strong_clocks = column(lambda c: c.controller.strong_clocks, np.int64)
    light_clocks = column(lambda c: c.controller.light_clocks, np.int64)
    mid_clocks = column(lambda c: c.controller.mid_clocks, np.int64)

    def start_column(name, part):
        def get(case):
            start = getattr(case.controller, name)
            if start is None and name == "strong":
                start = case.controller.light
            return getattr(start if start is not None else case.controller.slow_start, part)
        return column(get, np.int64)

    starts = {
        name: {part: start_column(name, part) for part in ("acc", "step", "kick")}
        for name in ("strong", "light", "mid", "slow_start")
    }
    forced = column(lambda c: c.forced_code is not None, bool)
    forced_code = column(lambda c: c.forced_code or 0, np.int64)

    # Controller registers
    state = np.full(count, OFF, dtype=np.int64)
    acc = np.zeros(count, dtype=np.int64)
    code = np.zeros(count, dtype=np.int64)
    step = np.zeros(count, dtype=np.int64)
    last = np.zeros(count, dtype=bool)
    half_lsb = np.zeros(count, dtype=np.int64)
    search_kick = np.zeros(count, dtype=np.int64)
    wake_class = np.full(count, SLOW, dtype=np.int64)
    settled = np.zeros(count, dtype=bool)
    charge_count = np.zeros(count, dtype=np.int64)
    bleed = np.zeros(count, dtype=bool)
    boost = np.zeros(count, dtype=bool)
    latch = np.ones(count, dtype=bool)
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
        overdrive = trip - ring[n % ring_size, lanes]
        delay = np.empty(count)
        for index, corner in enumerate(corners):
            lane = corner_index == index
            delay[lane] = corner.decision_delay(overdrive[lane])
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
            # clocks, when the walk goes on upward from the charge code. The
            # clocks it took sort the wake-up into a class, which sets where
            # the search starts, its step and its kick.
            charge = before == CHARGE
            leave = charge & ~dec
            timeout = charge & dec & (charge_count >= charge_clocks - 1)
            leave_class = np.where(
                charge_count < strong_clocks, STRONG,
                np.where(charge_count < light_clocks, LIGHT,
                         np.where(charge_count < mid_clocks, MID, SLOW)))
            start_of = {
                part: np.where(leave_class == STRONG, starts["strong"][part],
                               np.where(leave_class == LIGHT, starts["light"][part],
                                        np.where(leave_class == MID, starts["mid"][part],
                                                 starts["slow_start"][part])))
                for part in ("acc", "step", "kick")
            }
            slow = starts["slow_start"]
            charge_count = np.where(charge, charge_count + 1, charge_count)
            state = np.where(leave | timeout, SEARCH, state)
            wake_class = np.where(charge, leave_class, wake_class)
            step = np.where(charge, start_of["step"], step)
            search_kick = np.where(charge, start_of["kick"], search_kick)
            acc = np.where(leave, start_of["acc"], acc)
            acc = np.where(timeout, np.clip(charge_code + slow["step"], 0, 255), acc)
            code = np.where(leave, np.clip(acc - search_kick, 0, 255), code)
            code = np.where(timeout, np.clip(acc + slow["kick"], 0, 255), code)
            last = np.where(leave | timeout, dec, last)
            half_lsb = np.where(charge, 0, half_lsb)

            # SEARCH only halves its step
            search = before == SEARCH
            step = np.where(search & (dec != last), np.maximum(1, step >> 1), step)
            acc = np.where(search, np.clip(acc + np.where(dec, step, -step), 0, 255), acc)
            code = np.where(search, np.clip(acc + np.where(dec, search_kick, -search_kick), 0, 255), code)
            last = np.where(search, dec, last)
            state = np.where(search & (step == 1), TRACK, state)

            track = before == TRACK
            # The STRONG class walks {acc, half} by half an LSB, clamped to 0..511.
            fine = track & (wake_class == STRONG)
            walked = np.clip(2 * acc + half_lsb + np.where(dec, 1, -1), 0, 511)
            acc = np.where(fine, walked >> 1, np.where(track, np.clip(acc + np.where(dec, 1, -1), 0, 255), acc))
            half_lsb = np.where(fine, walked & 1, 0)
            code = np.where(track, np.clip(acc + np.where(dec, p, -p), 0, 255), code)
            settled = np.where(track, settled | dec, False)

            # The bleed stays allowed in TRACK until the first "below", so an
            # output left high by SEARCH at light load still comes down.
            unsettled = (state == SEARCH) | ((state == TRACK) & ~settled)
            bleed = unsettled & (code == 0) & ~dec
            boost = bleed & (wake_class == STRONG)

            entered = (state == TRACK) & (before != TRACK)
            track_time = np.where(entered, t, track_time)
            search_end_code = np.where(entered, code, search_end_code)

            edge_codes[:, edge_count] = code
            edge_states[:, edge_count] = state
            edge_bleed[:, edge_count] = bleed
            edge_count += 1
            apply_at = n + driver

        # New code at the array after the driver delay
        if n == apply_at:
            array_code = code.astype(np.float64)
            array_bleed = bleed.astype(np.float64)
            array_boost = boost.astype(np.float64)
            pulldown_on = bool(bleed.any() or boost.any())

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
        track_time=track_time,
        search_end_code=search_end_code,
        cases=list(cases),
    )
