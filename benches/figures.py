#!/usr/bin/env python3
"""Figures of the whole-regulator benches, from the waveform table a deck writes with wrdata."""

import os
import sys

import numpy as np

VREF = 0.9


class WaveError(Exception):
    pass


def load_wave(path):
    if not os.path.isfile(path):
        raise WaveError(f"no waveform table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number") from None
    if len(header) < 2 or header[0] != "time":
        raise WaveError(f"{path}: header must start with time, got {header[:3]}")
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time is not sorted")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(wave, name):
    if name not in wave:
        raise WaveError(f"waveform has no column {name}")
    return wave[name]


def window(time, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def mean(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    return np.trapezoid(samples, times) / (stop - start)


def peak_to_peak(time, values, start, stop):
    _, samples = window(time, values, start, stop)
    return samples.max() - samples.min()


def codes(wave, vdd, bits=8):
    total = np.zeros_like(column(wave, "time"), dtype=int)
    for bit in range(bits):
        total += (column(wave, f"xdut.sw{bit}") > vdd / 2).astype(int) << bit
    return total


def wake_time(time, vout, t_enable, band=0.02, hold=500e-9):
    """Start of the first interval of at least `hold` inside VREF +- band, from t_enable."""
    outside = np.abs(vout - VREF) > band
    start = None
    for index in range(len(time)):
        if time[index] < t_enable:
            continue
        if outside[index]:
            start = None
        elif start is None:
            start = _band_entry(time, vout, index, band)
        if start is not None and time[index] - start >= hold:
            return start - t_enable
    raise WaveError(f"VOUT never stayed within {band * 1e3:g} mV for {hold * 1e9:g} ns")


def _band_entry(time, vout, index, band):
    if index == 0:
        return time[0]
    level = VREF + band if vout[index - 1] > VREF else VREF - band
    v0, v1 = vout[index - 1], vout[index]
    if v1 == v0:
        return time[index]
    fraction = (level - v0) / (v1 - v0)
    return time[index - 1] + min(max(fraction, 0.0), 1.0) * (time[index] - time[index - 1])


def settle_time(time, vout, t_step, band=0.025):
    """Time from t_step until VOUT is last outside VREF +- band; the run must end inside."""
    after = time >= t_step
    outside = after & (np.abs(vout - VREF) > band)
    if outside[-1]:
        raise WaveError("VOUT is outside the band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return _band_entry(time, vout, last + 1, band) - t_step


def undershoot(time, vout, t_step, before=1e-6):
    """Drop from the mean over `before` ahead of the step to the lowest VOUT after it."""
    level = mean(time, vout, t_step - before, t_step)
    return level - vout[time >= t_step].min()


def overshoot(time, vout, t_step, before=1e-6):
    """Rise from the mean over `before` ahead of the step to the highest VOUT after it."""
    level = mean(time, vout, t_step - before, t_step)
    return vout[time >= t_step].max() - level


def kept_weights(time, keep):
    """Trapezoid weight of each sample over the intervals whose both ends are kept."""
    weights = np.zeros_like(time)
    steps = np.diff(time)
    both = keep[1:] & keep[:-1]
    weights[1:] += np.where(both, steps / 2, 0)
    weights[:-1] += np.where(both, steps / 2, 0)
    return weights


def gated_mean(time, values, keep):
    """Time-weighted mean of values over the samples where keep is true, and the time kept."""
    weights = kept_weights(time, keep)
    kept = weights.sum()
    if kept <= 0:
        raise WaveError("no interval satisfies the averaging condition")
    return float((weights * values).sum() / kept), float(kept)


def gated_slope(time, values, keep):
    """Slope of a straight line fitted to the kept samples, each weighted by the time it stands for."""
    weights = kept_weights(time, keep)
    used = weights > 0
    if np.count_nonzero(used) < 2:
        raise WaveError("fewer than two samples to fit a slope to")
    slope, _ = np.polyfit(time[used], values[used], 1, w=np.sqrt(weights[used]))
    return float(slope)


def sample(time, values, instants):
    instants = np.asarray(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveError("a sampling instant is outside the run")
    return np.interp(instants, time, values)


# benches

def regulate(wave, vdd):
    time, vout = column(wave, "time"), column(wave, "vout")
    level = mean(time, vout, 4e-6, 6e-6)
    print(f"vout_mean_v = {level:.6f}")
    print(f"error_mv = {abs(level - VREF) * 1e3:.3f}")


def wakeup(wave, vdd, t_enable=110e-9):
    time, vout, dout = column(wave, "time"), column(wave, "vout"), column(wave, "dout")
    code = codes(wave, vdd)
    ready = np.nonzero((dout > vdd / 2) & (time > t_enable))[0]
    if len(ready) == 0:
        raise WaveError("READY never rose")
    print(f"t_wake_us = {wake_time(time, vout, t_enable) * 1e6:.4f}")
    print(f"t_ready_us = {(time[ready[0]] - t_enable) * 1e6:.4f}")
    print(f"code_at_ready = {code[ready[0]]}")
    last = time >= time[-1] - 1e-6
    print(f"code_settled = {np.mean(code[last]):.1f}")
    print(f"vout_peak_v = {vout.max():.4f}")
    after = time >= charge_end(time, code, t_enable)
    print(f"vout_max_after_charge_v = {vout[after].max():.4f}")
    print(f"vout_min_after_charge_v = {vout[after].min():.4f}")


def charge_end(time, code, t_enable):
    """First sample after EN where the code leaves the first code the array showed (CHARGE)."""
    shown = np.nonzero((time > t_enable) & (code != 0))[0]
    if len(shown) == 0:
        raise WaveError("the array showed no code after EN")
    charge = code[shown[0]]
    left = np.nonzero(code[shown[0]:] != charge)[0]
    if len(left) == 0:
        raise WaveError(f"the code never left the charge code {charge}")
    return time[shown[0] + left[0]]


# The first stair lasts 4.5 us and also holds the wake-up, and each later one
# 3.5 us, of which the last 2 us are measured, 1.5 us after the step. With
# 4 us stairs (the sign-off run of 8ffc497) the windows 1.5 us after each step
# gave no ripple or error above that run's worst, which the first stair sets;
# the shorter stairs keep the error bench inside CI's CPU budget.
STAIRS_MA = (0.2, 0.5, 1.0, 2.0, 4.0)
STAIR_ENDS = (4.5e-6, 8e-6, 11.5e-6, 15e-6, 18.5e-6)


def error(wave, vdd, measured=2e-6):
    time, vout = column(wave, "time"), column(wave, "vout")
    code = codes(wave, vdd)
    for load, stop in zip(STAIRS_MA, STAIR_ENDS):
        start = stop - measured
        level = mean(time, vout, start, stop)
        inside = (time >= start) & (time <= stop)
        span = int(code[inside].max() - code[inside].min())
        print(f"stair {load} mA: mean {level:.4f} V, code {code[inside].min()} to {code[inside].max()}")
        print(f"error_mv = {abs(level - VREF) * 1e3:.3f}")
        print(f"ripple_mv = {peak_to_peak(time, vout, start, stop) * 1e3:.3f}")
        print(f"code_span = {span}")
        print(f"window_flags_set = {flags_set(wave, vdd, time, start, stop)}")


# rising edges of the bench clock, where the controller samples the flags
CLOCK_PERIOD = 50e-9
FIRST_RISE = 25e-9


def flags_set(wave, vdd, time, start, stop):
    """Rising clock edges inside the window at which any window flag is high."""
    edges = np.arange(FIRST_RISE, time[-1], CLOCK_PERIOD)
    edges = edges[(edges >= start) & (edges <= stop)]
    high = np.zeros(len(edges), dtype=bool)
    for name in ("xdut.far_above", "xdut.far_below", "xdut.deep_below"):
        high |= sample(time, column(wave, name), edges) > vdd / 2
    return int(np.count_nonzero(high))


def loadstep(wave, vdd, t_step=6e-6):
    time, vout = column(wave, "time"), column(wave, "vout")
    print(f"undershoot_mv = {undershoot(time, vout, t_step) * 1e3:.3f}")
    print(f"t_settle_us = {settle_time(time, vout, t_step) * 1e6:.4f}")


def bigstep(wave, vdd, t_step=3.5e-6):
    """One large load step: the dip, the peak and the settling time after it."""
    time, vout = column(wave, "time"), column(wave, "vout")
    print(f"undershoot_mv = {undershoot(time, vout, t_step) * 1e3:.3f}")
    print(f"overshoot_mv = {overshoot(time, vout, t_step) * 1e3:.3f}")
    print(f"t_settle_us = {settle_time(time, vout, t_step) * 1e6:.4f}")


def rising_crossing(time, values, level, after):
    """First upward crossing of level after the given time, interpolated."""
    above = values > level
    rises = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if len(rises) == 0:
        return None
    index = rises[0]
    v0, v1 = values[index], values[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return max(time[index] + fraction * (time[index + 1] - time[index]), after)


def time_below(time, values, level):
    """Total time that the straight lines between samples spend below level."""
    t0, t1, v0, v1 = time[:-1], time[1:], values[:-1], values[1:]
    below0, below1 = v0 < level, v1 < level
    total = np.sum(np.where(below0 & below1, t1 - t0, 0.0))
    crossed = below0 != below1
    if crossed.any():
        t0, t1, v0, v1, below0 = t0[crossed], t1[crossed], v0[crossed], v1[crossed], below0[crossed]
        at = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        total += np.sum(np.where(below0, at - t0, t1 - at))
    return float(total)


# The deck halts 3.5 us after the first time point past READY, and the halt
# time goes through the control language as a six-digit number, so we allow
# the run to end up to 1 ns (one maximum step) short of it.
READY_RUN_AFTER = 3.5e-6
READY_RUN_SLACK = 1e-9


def after_ready(wave, vdd, t_enable):
    """READY's rise, and VOUT from it to the end of the run."""
    time, vout, dout = column(wave, "time"), column(wave, "vout"), column(wave, "dout")
    t_ready = rising_crossing(time, dout, vdd / 2, t_enable)
    if t_ready is None:
        raise WaveError("READY never rose after EN")
    times, samples = window(time, vout, t_ready, time[-1])
    print(f"t_ready_us = {(t_ready - t_enable) * 1e6:.4f}")
    return t_ready, times, samples


def ready_load(wave, vdd, t_enable=110e-9, after=READY_RUN_AFTER, floor=0.6):
    """The load rises as READY rises: the dip, the time below the floor and the settling, from READY."""
    t_ready, times, samples = after_ready(wave, vdd, t_enable)
    if times[-1] < t_ready + after - READY_RUN_SLACK:
        raise WaveError(f"the run ended {(times[-1] - t_ready) * 1e6:.4f} us after READY, "
                        f"short of {after * 1e6:g} us")

    print(f"vout_min_v = {samples.min():.4f}")
    print(f"t_below_0v6_us = {time_below(times, samples, floor) * 1e6:.4f}")
    print(f"t_settle_us = {settle_time(times, samples, t_ready) * 1e6:.4f}")


def ready_step(wave, vdd, t_enable=110e-9):
    """A point of the model's sweep: dip and peak from READY, settling from the load's step."""
    t_ready, times, samples = after_ready(wave, vdd, t_enable)
    t_step = rising_crossing(column(wave, "time"), column(wave, "load_on"), 0.5, t_ready)
    if t_step is None:
        raise WaveError("the load never stepped after READY")

    print(f"t_step_us = {(t_step - t_ready) * 1e6:.4f}")
    print(f"vout_min_v = {samples.min():.4f}")
    print(f"vout_max_v = {samples.max():.4f}")
    print(f"t_below_0v6_us = {time_below(times, samples, 0.6) * 1e6:.4f}")
    print(f"t_settle_us = {settle_time(times, samples, t_step) * 1e6:.4f}")


# cload of benches/quiescent.inc and benches/quiescent_steady.inc
QUIESCENT_HARNESS_CLOAD = 1e-9


def quiescent(wave, vdd, t_from=2.2e-6, cload=QUIESCENT_HARNESS_CLOAD):
    """Supply and reference current at no load, averaged over the long run.

    The window holds no kick of the array, and VOUT falls through it because the
    sense inverter drains the load. The kicks give that charge back from the
    supply, so we add the load capacitor's current over the window.
    """
    time, vout, dout = column(wave, "time"), column(wave, "vout"), column(wave, "dout")
    supply = column(wave, "isupply") + column(wave, "iref")
    keep = (time >= t_from) & (np.abs(vout - VREF) <= 0.02) & (dout > vdd / 2)
    current, kept = gated_mean(time, supply, keep)
    slope = gated_slope(time, vout, keep)
    given_back = -cload * slope
    print(f"iq_window_us = {kept * 1e6:.3f}")
    print(f"iq_vout_min_v = {vout[keep].min():.4f}")
    print(f"iq_vout_max_v = {vout[keep].max():.4f}")
    print(f"iq_vout_slope_mv_per_us = {slope * 1e-3:.4f}")
    print(f"iq_mean_ua = {current * 1e6:.3f}")
    print(f"iq_slope_ua = {given_back * 1e6:.3f}")
    print(f"iq_ua = {(current + given_back) * 1e6:.3f}")


def quiescent_steady(wave, vdd):
    """The quiescent bench started in the regulating state: the same average from 0.1 us."""
    quiescent(wave, vdd, t_from=0.1e-6)


def release(wave, vdd, t_step=3e-6):
    """The load falls to zero at t_step: the peak and the settling time, as for the big step."""
    time, vout = column(wave, "time"), column(wave, "vout")
    print(f"vout_end_v = {vout[-1]:.4f}")
    bigstep(wave, vdd, t_step)


# The forced bench's controller takes code k at the falling CLK edge at
# FORCED_START + k clocks. VOUT and DOUT are read FORCED_READ after that edge,
# 20 ns after the latch edge and 5 ns before the next code is taken.
FORCED_START = 0.5e-6
FORCED_READ = 45e-9


def forced_instants(count=256):
    return FORCED_START + np.arange(count) * CLOCK_PERIOD + FORCED_READ


def forced(wave, vdd, count=256):
    time, vout, dout = column(wave, "time"), column(wave, "vout"), column(wave, "dout")
    instants = forced_instants(count)
    level = sample(time, vout, instants)
    pin = sample(time, dout, instants) > vdd / 2
    steps = np.diff(level)
    judged = (level >= 0.45) & (level <= vdd) & (np.abs(level - VREF) > 0.03)
    wrong = judged & (pin != (level < VREF))
    print(f"vout_code0_v = {level[0]:.4f}")
    print(f"vout_code255_v = {level[-1]:.4f}")
    print(f"min_step_mv = {steps.min() * 1e3:.4f}")
    print(f"min_step_code = {int(np.argmin(steps))}")
    print(f"decision_judged = {int(judged.sum())}")
    print(f"decision_errors = {int(wrong.sum())}")

    # trip code, the first code whose DOUT reads "above" (for the test procedure)
    above = np.flatnonzero(~pin)
    if above.size:
        print(f"trip_code = {int(above[0])}")
        print(f"vout_trip_v = {level[above[0]]:.4f}")
    else:
        print("forced: DOUT never read above, so no trip code")


BENCHES = {"regulate": regulate, "wakeup": wakeup, "error": error,
           "loadstep": loadstep, "bigstep": bigstep, "quiescent": quiescent,
           "quiescent_steady": quiescent_steady, "release": release, "forced": forced,
           "ready_step": ready_step,
           "ready_load": ready_load}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        print("figures.py: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](load_wave(os.path.join(folder, "wave.txt")), vdd)
    except WaveError as problem:
        print(f"figures.py {argv[1]}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
