"""Block simulations that give the loop model its parameters at one corner.

Each function writes a plain ngspice deck into a run folder, runs it there and
reads what it wrote. The decks include the corner's header and the cells'
netlist that signoff hands to the model bench.
"""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import params

VREF = params.VREF
SETTLE = 300e-9
# CHARGE drives VOUT through the trip point at up to about 15 mV/ns.
RAMP_SLOPES = (0.05e6, 0.2e6, 1e6, 5e6, 10e6, 20e6)
RAMP_SPAN = 25e-3
RAMP_REACH = 30e-9
RAMP_SPAN_MOST = 0.25
# The charge ramp runs from 0 V through every window edge, so the ramps with
# the window reach further, and the slow corners' decisions at the fastest
# slopes still fall inside them.
CHARGE_SPAN_MOST = 0.45
RAMP_HOLD = 200e-9
NOISE_BAND = (100e3, 10e9)
GAIN_FREQUENCY = 100e3


# the window's three cores on the lttc's V_REF', with the routing of their flags
WINDOW_ON_VREFP = """xwin vrefp vout en far_above far_below deep_below vdd 0 window
xwa far_above 0 cparasitic c=4f
xwb far_below 0 cparasitic c=4f
xwc deep_below 0 cparasitic c=4f
"""


class BlockError(RuntimeError):
    """A block run failed or wrote a result that cannot be read."""


@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    supply: float


def run_deck(setup, name, text, timeout=900):
    """Write and run one deck; ngspice's log goes next to it."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name}: ngspice ran past {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise BlockError(f"{name}: {line.strip()} (see {log})")
    return result.stdout


def read_columns(path, names):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"{path.name} holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BlockError(f"{path.name} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BlockError(f"{path.name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name} has a short row or a value that is not a number")
    return {name: data[:, header.index(name)] for name in names}


def printed(stdout, name):
    """Value of a `name = number` line that ngspice printed."""
    for line in stdout.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            try:
                value = float(fields[2])
            except ValueError as error:
                raise BlockError(f"{name} is not a number: {line.strip()}") from error
            if not np.isfinite(value):
                raise BlockError(f"{name} is not a number: {line.strip()}")
            return value
    raise BlockError(f"ngspice printed no {name}")


def _top(setup, title):
    return (
        f"{title}\n"
        f".include {setup.header}\n"
        f".include {setup.netlist}\n"
        "vsupply vdd 0 {vdd}\n"
    )


# Pass array

def unit_current(setup):
    """One unit's current (V, A) against VOUT from 0 V to the supply.

    The unit is the LSB with its gate at 0 V, less the leakage of the whole
    array with every gate high, so that the table is what one code step adds.
    """
    deck = _top(setup, "unit current: LSB of the pass array against VOUT") + f"""
vout vout 0 0
eoff voff 0 vout 0 1
xunit vdd 0 vout 0 vdd vdd vdd vdd vdd vdd vdd pass_array
xoff vdd 0 voff vdd vdd vdd vdd vdd vdd vdd vdd pass_array

.control
set wr_singlescale
set wr_vecnames
dc vout 0 {setup.supply:.4f} 5m
let unit = i(vout) - i(eoff)
wrdata unit.txt unit
.endc
.end
"""
    run_deck(setup, "unit", deck)
    table = read_columns(setup.folder / "unit.txt", ["v-sweep", "unit"])
    return table["v-sweep"], table["unit"]


def unit_table(volts, amps, supply):
    """The unit table on the model's 5 mV grid, ending at zero at the supply.

    The last points near the supply are a few nA either side of zero, so the
    table is clipped at zero and made to fall with VOUT, as the model needs.
    """
    grid = np.round(np.arange(0.0, supply + 1e-9, 0.005), 3)
    if abs(grid[-1] - supply) > 1e-9:
        raise BlockError(f"supply {supply} V is not on the 5 mV grid")
    if volts.size < 10 or abs(volts[0]) > 1e-9 or abs(volts[-1] - supply) > 1e-6:
        raise BlockError("unit sweep does not run from 0 V to the supply")
    current = np.interp(grid, volts, amps)
    if current[0] <= 0:
        raise BlockError("unit current at 0 V is not positive")
    current = np.minimum.accumulate(np.clip(current, 0.0, None))
    current[-1] = 0.0
    return grid, current


# Pull-down

def pulldown_currents(setup, volts):
    """Bleed and boost currents (A) of the pull-down on the unit table's voltages.

    Each is the current with its own input high, less the pull-down's
    leakage with every input low.
    """
    deck = _top(setup, "pull-down: bleed and boost currents against VOUT") + f"""
vout vout 0 0
ebleed vbleed 0 vout 0 1
eboost vboost 0 vout 0 1
eoff voff 0 vout 0 1
xbleed vbleed 0 vdd 0 vdd 0 pulldown
xboost vboost 0 0 vdd vdd 0 pulldown
xoff voff 0 0 0 vdd 0 pulldown

.control
set wr_singlescale
set wr_vecnames
dc vout 0 {setup.supply:.4f} 5m
let bleed = -i(ebleed) + i(eoff)
let boost = -i(eboost) + i(eoff)
wrdata pulldown.txt bleed boost
.endc
.end
"""
    run_deck(setup, "pulldown", deck)
    table = read_columns(setup.folder / "pulldown.txt", ["v-sweep", "bleed", "boost"])
    bleed = np.clip(np.interp(volts, table["v-sweep"], table["bleed"]), 0.0, None)
    boost = np.clip(np.interp(volts, table["v-sweep"], table["boost"]), 0.0, None)
    if bleed[-1] <= 0 or boost[-1] <= 0:
        raise BlockError("pull-down draws no bleed or boost current at the supply")
    return bleed, boost


# Comparator

def _lttc_harness(setup, title, vout_source):
    return _top(setup, title) + f"""
vrefsrc vrefs 0 {VREF}
rref vrefs vref 2k
ven en 0 {{vdd}}
{vout_source}
xdut vref vout en d db vrefp vdd 0 lttc

* the latch as the load, held in reset, with its routing and own supply
vlatchsup vlatch 0 {{vdd}}
xlatch 0 0 d db q vlatch 0 sa_latch
xwd d 0 cparasitic c=4f
xwdb db 0 cparasitic c=4f
"""


def trip_point(setup):
    """VOUT at which D crosses half the supply, from a dc sweep."""
    deck = _lttc_harness(setup, "trip point of the comparator", "vtrip vout 0 0.9") + """
.control
dc vtrip 0.84 0.96 0.05m
let half = v(vdd)[0] / 2
let vtrip_dc = -1
meas dc vtrip_dc when v(d)=half fall=1
print vtrip_dc
.endc
.end
"""
    stdout = run_deck(setup, "trip", deck)
    trip = printed(stdout, "vtrip_dc")
    if not 0.84 < trip < 0.96:
        raise BlockError(f"no trip point between 0.84 and 0.96 V ({trip})")
    return trip


def ramp_span(slope, most=RAMP_SPAN_MOST):
    """How far each ramp runs either side of the trip point (V)."""
    return min(most, max(RAMP_SPAN, slope * RAMP_REACH))


def ramp_pattern(trip, slopes=RAMP_SLOPES, most=RAMP_SPAN_MOST):
    """PWL points of VOUT ramping through the trip point, up then down at each slope."""
    points = [(0.0, trip - ramp_span(slopes[0], most))]
    crossings = []
    time = SETTLE
    for slope in slopes:
        span = ramp_span(slope, most)
        for start, rising in ((-span, True), (span, False)):
            ramp = 2 * span / slope
            points.append((time, trip + start))
            points.append((time + ramp, trip - start))
            crossings.append((slope, rising, time + ramp / 2))
            time += ramp + RAMP_HOLD
    return points, crossings, time


def edge_delays(time, d, crossings, half, window):
    """Time from each crossing of the trip point to D at half supply.

    VOUT above the trip point takes D low, so a rising crossing waits for D
    to fall and a falling one for D to rise.
    """
    delays = []
    for key, rising, crossing in crossings:
        index = np.flatnonzero((time > crossing) & (time < crossing + window))
        if index.size < 2:
            raise BlockError("the run is too short for its pattern")
        part = d[index]
        past = np.flatnonzero(part < half) if rising else np.flatnonzero(part > half)
        if past.size == 0 or past[0] == 0:
            raise BlockError(
                f"D did not {'fall' if rising else 'rise'} within "
                f"{window * 1e9:.0f} ns of the crossing at {key:g}"
            )
        k = index[past[0]]
        t0, t1, v0, v1 = time[k - 1], time[k], d[k - 1], d[k]
        delays.append((key, t0 + (half - v0) * (t1 - t0) / (v1 - v0) - crossing))
    return delays


def ramp_delays(setup, trip, window=False):
    """Decision delay (s) against the overdrive that VOUT has when D switches.

    VOUT ramps through the trip point, as it does in the loop. At a slope s
    and a delay d the overdrive at the decision is s * d, which holds only
    while the ramp still runs, so a decision after its end fails the run.
    Each slope gives the worse of its two edges. With window, the window's
    cores are on V_REF' as in the regulator; the fast ramps then switch them
    on the way to the trip point, as the charge ramp after EN does, and their
    kick on V_REF' delays the decision. Those ramps reach further, and only
    their rising edges are measured, as CHARGE ends on one.
    """
    most = CHARGE_SPAN_MOST if window else RAMP_SPAN_MOST
    points, crossings, stop = ramp_pattern(trip, most=most)
    if window:
        # CHARGE ends on a rising crossing, so only those are measured
        crossings = [crossing for crossing in crossings if crossing[1]]
    pwl = " ".join(f"{time:.5e} {volts:.6f}" for time, volts in points)
    source = f"vramp vouts 0 pwl({pwl})\nrout vouts vout 50"
    if window:
        source += "\n" + WINDOW_ON_VREFP
    name = "charge_ramp" if window else "ramp"
    title = "decision delay of the comparator on ramps" + (", window on V_REF'" if window else "")
    deck = _lttc_harness(setup, title, source) + f"""
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {stop:.5e} 0 1n
wrdata {name}.txt v(vout) v(d)
.endc
.end
"""
    run_deck(setup, name, deck)
    wave = read_columns(setup.folder / f"{name}.txt", ["time", "v(vout)", "v(d)"])
    reach = max(ramp_span(slope, most) / slope for slope in RAMP_SLOPES)
    delays = edge_delays(wave["time"], wave["v(d)"], crossings, setup.supply / 2, reach)
    return delay_table(delays, most)


def delay_table(delays, most=RAMP_SPAN_MOST):
    """Overdrive (V) and delay (s) of each slope from its edges' (slope, delay) pairs."""
    worst = {}
    for slope, delay in delays:
        if delay >= ramp_span(slope, most) / slope:
            raise BlockError(
                f"D switched {delay * 1e9:.1f} ns after the crossing at {slope * 1e-6:g} mV/ns, "
                "when the ramp had already stopped"
            )
        worst[slope] = max(worst.get(slope, 0.0), delay)
    slopes = np.array(sorted(worst))
    delay = np.array([worst[slope] for slope in slopes])
    overdrive = slopes * delay
    if np.any(delay <= 0) or np.any(np.diff(overdrive) <= 0):
        raise BlockError("ramp delays do not give an overdrive that rises with the slope")
    return overdrive, delay


def trip_noise(setup, trip):
    """Input-referred noise (V rms) at the trip point, and the gain to VX.

    The output noise of the sense inverter (VX) is integrated over NOISE_BAND
    and divided by its low-frequency gain. Below the band the noise moves
    slower than the loop, which follows it like an offset. .noise runs on the
    Sparse solver, because KLU breaks it.
    """
    low, high = NOISE_BAND
    source = f"vtrip vout 0 dc {trip:.6f} ac 1"
    deck = _lttc_harness(setup, "trip noise of the comparator", source).replace(
        f".include {setup.netlist}\n", f".option sparse\n.include {setup.netlist}\n", 1
    ) + f"""
.control
ac dec 10 {GAIN_FREQUENCY:.0f} {GAIN_FREQUENCY * 10:.0f}
let gain_vx = abs(v(xdut.vx))[0]
print gain_vx
noise v(xdut.vx) vtrip dec 20 {low:.0f} {high:.0f}
setplot noise2
print onoise_total
.endc
.end
"""
    stdout = run_deck(setup, "noise", deck)
    gain = printed(stdout, "gain_vx")
    total = printed(stdout, "onoise_total")
    if gain < 1 or total <= 0:
        raise BlockError(f"trip noise run gave gain {gain} and output noise {total} V")
    return total / gain, gain


# Window detector

WINDOW_FLAGS = (("above", "far_above", True), ("below", "far_below", False), ("deep", "deep_below", False))


def flag_edge(volts, flag, half, rising):
    """VOUT at which a flag first crosses half the supply in the given direction."""
    past = np.flatnonzero(flag > half) if rising else np.flatnonzero(flag < half)
    if past.size == 0 or past[0] == 0:
        return None
    k = past[0]
    v0, v1, f0, f1 = volts[k - 1], volts[k], flag[k - 1], flag[k]
    return v0 + (half - f0) * (v1 - v0) / (f1 - f0)


def window_edges(setup, trip):
    """Distance (V) of each window edge from the trip point, from a dc sweep of VOUT.

    The sweep is the window bench's, with the lttc, its latch load and the
    window on the same V_REF'. Every distance is positive.
    """
    deck = _lttc_harness(setup, "edges of the window detector", "vsweep vout 0 0.9") + WINDOW_ON_VREFP + f"""

.control
set wr_singlescale
set wr_vecnames
dc vsweep {trip - 0.3:.4f} {trip + 0.2:.4f} 0.1m
wrdata window.txt v(far_above) v(far_below) v(deep_below)
.endc
.end
"""
    run_deck(setup, "window", deck)
    names = [f"v({flag})" for _, flag, _ in WINDOW_FLAGS]
    table = read_columns(setup.folder / "window.txt", ["v-sweep"] + names)
    edges = {}
    for key, flag, rising in WINDOW_FLAGS:
        edge = flag_edge(table["v-sweep"], table[f"v({flag})"], setup.supply / 2, rising)
        if edge is None:
            raise BlockError(f"{flag} never switched between {trip - 0.3:.3f} and {trip + 0.2:.3f} V")
        edges[key] = float(edge - trip if rising else trip - edge)
    if min(edges.values()) <= 0 or edges["deep"] <= edges["below"]:
        raise BlockError(f"window edges out of order: {edges}")
    return edges
