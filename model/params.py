"""Corner parameters and controller settings of the misty-drop loop model."""

from dataclasses import dataclass

import numpy as np

# Unit current of one pass unit (sg13_lv_pmos w=0.3u l=0.13u, gate at 0 V)
# against VOUT, in "volts:microamperes" pairs. Entered by hand from the lsb
# bench's .dc at each corner on the schematic.
UNIT_CURRENT_TABLES = {
    "typ": (
        "0.00:64.4 0.10:63.2 0.20:62.0 0.30:60.6 0.40:58.9 0.50:56.8 0.60:54.1 "
        "0.70:50.5 0.75:48.3 0.80:45.6 0.85:42.5 0.90:38.7 0.95:34.3 1.00:29.0 "
        "1.05:23.0 1.10:16.1 1.15:8.4 1.20:0.0"
    ),
    "slow_cold": (
        "0.00:36.3 0.10:35.6 0.20:34.8 0.30:33.9 0.40:32.9 0.50:31.6 0.60:30.0 "
        "0.70:27.8 0.75:26.2 0.80:24.3 0.85:21.8 0.90:18.7 0.95:14.7 1.00:9.8 "
        "1.05:3.9 1.08:0.0"
    ),
    "slow_hot": (
        "0.00:35.2 0.10:34.6 0.20:33.8 0.30:32.9 0.40:31.9 0.50:30.6 0.60:28.9 "
        "0.70:26.5 0.75:24.8 0.80:22.8 0.85:20.2 0.90:17.1 0.95:13.3 1.00:8.7 "
        "1.05:3.5 1.08:0.0"
    ),
    "fast_cold": (
        "0.00:114.6 0.10:112.8 0.20:110.8 0.30:108.5 0.40:105.8 0.50:102.6 "
        "0.60:98.5 0.70:93.3 0.75:90.2 0.80:86.6 0.85:82.4 0.90:77.6 0.95:72.0 "
        "1.00:65.5 1.05:58.1 1.10:49.7 1.15:40.2 1.20:29.5 1.25:17.9 1.30:5.3 "
        "1.32:0.0"
    ),
    "fast_hot": (
        "0.00:104.8 0.10:103.2 0.20:101.2 0.30:99.0 0.40:96.4 0.50:93.2 "
        "0.60:89.1 0.70:84.0 0.75:80.9 0.80:77.4 0.85:73.4 0.90:68.8 0.95:63.6 "
        "1.00:57.6 1.05:50.9 1.10:43.3 1.15:34.8 1.20:25.5 1.25:15.4 1.30:4.5 "
        "1.32:0.0"
    ),
}

# Supply of each corner (V), as locked for signoff
CORNER_SUPPLY = {
    "typ": 1.2,
    "slow_cold": 1.08,
    "slow_hot": 1.08,
    "fast_cold": 1.32,
    "fast_hot": 1.32,
}

# Comparator decision delay (s) at 5 mV overdrive, the worse edge, typed in
# from the lttc_delay bench on the drawn core (extracted, capacitance only)
# at every corner (block descriptions, the drawn comparator core).
COMPARATOR_DELAY = {
    "typ": 26.1e-9,
    "slow_cold": 41.5e-9,
    "slow_hot": 39.0e-9,
    "fast_cold": 17.6e-9,
    "fast_hot": 22.9e-9,
}

# Window edges (V) from the trip point: far above, far below and deep below
WINDOW_EDGES = {
    "typ": (0.06, 0.06, 0.15),
    "slow_cold": (0.05, 0.05, 0.14),
    "slow_hot": (0.075, 0.075, 0.17),
    "fast_cold": (0.05, 0.05, 0.14),
    "fast_hot": (0.075, 0.075, 0.17),
}

CORNERS = tuple(UNIT_CURRENT_TABLES)


def parse_iv(text):
    """Parse "V:uA" pairs into (volts, amperes) arrays and check them."""
    volts = []
    amps = []
    for pair in text.split():
        fields = pair.split(":")
        if len(fields) != 2:
            raise ValueError(f"I-V pair {pair!r} is not V:uA")
        volts.append(float(fields[0]))
        amps.append(float(fields[1]) * 1e-6)
    volts = np.array(volts)
    amps = np.array(amps)

    if len(volts) < 2:
        raise ValueError("I-V table needs at least two points")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
        raise ValueError("I-V table has a value that is not a number")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("I-V table voltages must rise strictly")
    if np.any(np.diff(amps) > 0):
        raise ValueError("I-V table current must not rise with VOUT")
    if volts[0] != 0.0 or amps[-1] != 0.0 or np.any(amps < 0):
        raise ValueError("I-V table must start at 0 V and end at zero current")
    return volts, amps


@dataclass(frozen=True, eq=False)
class Corner:
    """One corner of the loop.

    comparator_delay is a fixed decision delay. Where delay_overdrive and
    delay_table are given, the delay follows the overdrive that VOUT has when
    the comparator switches, linear between the points and held beyond them.
    charge_overdrive and charge_delay are the same table with the window's
    cores on V_REF', which the fast charge ramp after EN switches on its way
    to the trip point; the loop reads it while CHARGE runs.
    trip_noise is the comparator's input-referred noise (V rms), added to the
    trip point at each latch sample when the run is given a seed.
    bleed_amps and boost_amps are the pull-down's bleed and boost currents on
    the unit table's voltages. Without them the controller's bleed_current is
    taken at 0.9 V and scaled with VOUT.
    window_above, window_below and window_deep are the window's edges (V)
    from the comparator's trip point; a flag without an edge never rises.
    The flags are read window_delay after VOUT, the comparator's delay at
    5 mV where it is not given.
    """

    name: str
    supply: float
    volts: np.ndarray
    amps: np.ndarray
    comparator_delay: float
    comparator_offset: float = 0.0
    delay_overdrive: np.ndarray | None = None
    delay_table: np.ndarray | None = None
    trip_noise: float = 0.0
    bleed_amps: np.ndarray | None = None
    boost_amps: np.ndarray | None = None
    window_above: float | None = None
    window_below: float | None = None
    window_deep: float | None = None
    window_delay: float | None = None
    charge_overdrive: np.ndarray | None = None
    charge_delay: np.ndarray | None = None

    def __post_init__(self):
        for name in ("window_above", "window_below", "window_deep", "window_delay"):
            value = getattr(self, name)
            if value is not None and (not np.isfinite(value) or value <= 0):
                raise ValueError(f"corner {self.name}: {name} must be positive")
        for name in ("bleed_amps", "boost_amps"):
            table = getattr(self, name)
            if table is None:
                continue
            table = np.asarray(table, dtype=float)
            if table.shape != np.shape(self.volts):
                raise ValueError(f"corner {self.name}: {name} is not on the unit table's voltages")
            if not np.all(np.isfinite(table)) or np.any(table < 0):
                raise ValueError(f"corner {self.name}: {name} holds a negative or missing current")
        if (self.bleed_amps is None) != (self.boost_amps is None):
            raise ValueError(f"corner {self.name}: bleed and boost tables come together")
        if self.comparator_delay < 0 or not np.isfinite(self.comparator_delay):
            raise ValueError(f"corner {self.name}: comparator delay must be a time")
        self._check_delays("delay table", "overdrives", self.delay_overdrive, self.delay_table)
        self._check_delays("charge delay table", "charge overdrives", self.charge_overdrive, self.charge_delay)
        if self.trip_noise < 0 or not np.isfinite(self.trip_noise):
            raise ValueError(f"corner {self.name}: trip noise must not be negative")

    def _check_delays(self, what, overdrives, overdrive, table):
        if (overdrive is None) != (table is None):
            raise ValueError(f"corner {self.name}: {what} needs overdrives and delays")
        if overdrive is None:
            return
        overdrive = np.asarray(overdrive, dtype=float)
        table = np.asarray(table, dtype=float)
        if overdrive.shape != table.shape or overdrive.size < 2:
            raise ValueError(f"corner {self.name}: {what} shapes differ or are short")
        if not np.all(np.isfinite(table)) or np.any(table < 0):
            raise ValueError(f"corner {self.name}: {what} holds a value that is not a time")
        if np.any(np.diff(overdrive) <= 0) or overdrive[0] <= 0:
            raise ValueError(f"corner {self.name}: {overdrives} must be positive and rise")

    def unit_current(self, vout):
        """Current of one unit (A) at VOUT, linear between table points."""
        return np.interp(vout, self.volts, self.amps)

    def decision_delay(self, overdrive):
        """Decision delay (s) at an overdrive (V)."""
        if self.delay_overdrive is None:
            return np.full(np.shape(overdrive), self.comparator_delay)
        return np.interp(np.abs(overdrive), self.delay_overdrive, self.delay_table)

    def charge_decision_delay(self, overdrive):
        """Decision delay (s) at an overdrive (V) while CHARGE runs, the window's kick included."""
        if self.charge_overdrive is None:
            return self.decision_delay(overdrive)
        return np.interp(np.abs(overdrive), self.charge_overdrive, self.charge_delay)


def corner(name, offset=0.0, supply=None):
    """Corner by name. Only the corner's own supply is modelled."""
    if name not in UNIT_CURRENT_TABLES:
        raise KeyError(f"unknown corner {name!r}")
    own_supply = CORNER_SUPPLY[name]
    if supply is not None and abs(supply - own_supply) > 1e-9:
        raise ValueError(
            f"corner {name} has its unit table at {own_supply} V only, not {supply} V"
        )
    volts, amps = parse_iv(UNIT_CURRENT_TABLES[name])
    if abs(volts[-1] - own_supply) > 1e-9:
        raise ValueError(f"corner {name} table does not end at its supply")
    above, below, deep = WINDOW_EDGES[name]
    return Corner(name, own_supply, volts, amps, COMPARATOR_DELAY[name], offset,
                  window_above=above, window_below=below, window_deep=deep)


@dataclass(frozen=True)
class SearchStart:
    """Where a wake-up class starts the search: accumulator, step and kick."""

    acc: int
    step: int
    kick: int


@dataclass(frozen=True)
class Controller:
    """Controller settings, named as the parameters of rtl/ctrl.sv.

    step0 and kick are the SLOW class's step and kick, which the time-out also
    uses. Without light and mid every wake-up is SLOW, and the SLOW search
    starts from charge_code - step0 unless slow_acc is given. Once settled,
    TRACK steps by max(1, acc >> shift_below) below the window's inner edge,
    taken at the first step of a run of steps up and held through the run,
    and by max(floor_above, acc >> shift_above) above it, the code leading by
    twice the step plus p, and restarts the search with boost_step and
    boost_kick below its deep edge.
    bleed_current and boost_current stand in for the pull-down's tables
    where a corner has none.
    """

    charge_code: int
    step0: int
    kick: int
    p: int
    bleed_current: float = 2e-3
    charge_clocks: int = 14
    slow_acc: int | None = None
    light: SearchStart | None = None
    mid: SearchStart | None = None
    strong: SearchStart | None = None
    strong_clocks: int = 0
    light_clocks: int = 0
    mid_clocks: int = 0
    boost_current: float = 0.0
    shift_below: int = 2
    shift_above: int = 3
    floor_above: int = 4
    boost_step: int = 48
    boost_kick: int = 16

    def __post_init__(self):
        for field in ("charge_code", "step0", "kick", "p", "charge_clocks", "boost_step", "boost_kick"):
            value = getattr(self, field)
            if not 0 <= value <= 255 or int(value) != value:
                raise ValueError(f"{field} = {value} is not a code from 0 to 255")
        if self.step0 < 1 or self.boost_step < 1:
            raise ValueError("step0 and boost_step must be at least 1")
        if self.charge_clocks < 1:
            raise ValueError("charge_clocks must be at least 1")
        if not (0 <= self.shift_below <= 7 and 0 <= self.shift_above <= 7):
            raise ValueError("shifts must be from 0 to 7")
        if not 1 <= self.floor_above <= 63:
            raise ValueError("floor_above must be from 1 to 63")
        if self.bleed_current < 0 or self.boost_current < 0:
            raise ValueError("bleed and boost currents must not be negative")
        if not self.strong_clocks <= self.light_clocks <= self.mid_clocks:
            raise ValueError("class bounds must not decrease: strong, light, mid")
        if (self.light is None) != (self.mid is None):
            raise ValueError("light and mid classes come together")
        if self.strong is not None and self.light is None:
            raise ValueError("a strong class start needs the light and mid starts")
        if self.light is None and self.mid_clocks:
            raise ValueError("class bounds need the light and mid search starts")

    @property
    def slow_start(self):
        acc = self.charge_code - self.step0 if self.slow_acc is None else self.slow_acc
        return SearchStart(min(max(acc, 0), 255), self.step0, self.kick)

    def class_start(self, name):
        start = getattr(self, name)
        if start is None and name == "strong":
            start = self.light
        return start if start is not None else self.slow_start


# The controller as rtl/ctrl.sv sets it (its parameter defaults)
DESIGN = Controller(
    charge_code=170,
    step0=12,
    kick=12,
    p=2,
    bleed_current=0.2e-3,
    charge_clocks=14,
    slow_acc=146,
    strong=SearchStart(acc=0, step=16, kick=24),
    light=SearchStart(acc=48, step=12, kick=16),
    mid=SearchStart(acc=16, step=12, kick=24),
    strong_clocks=3,
    light_clocks=4,
    mid_clocks=6,
    boost_current=0.4e-3,
    shift_below=2,
    shift_above=3,
    floor_above=4,
    boost_step=48,
    boost_kick=16,
)


# Loop timing and the output (SI units)
@dataclass(frozen=True)
class Timing:
    clock_period: float = 50e-9
    first_rise: float = 15e-9
    sync_clocks: int = 3
    driver_delay: float = 2e-9
    time_step: float = 0.5e-9


VREF = 0.9
SENSE_CURRENT = 1e-6
FOLDBACK_VOLTAGE = 0.2
BLEED_REFERENCE_VOLTAGE = 0.9
