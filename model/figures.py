"""Figures measured on VOUT waveforms (time along the last axis)."""

import numpy as np

TIME_TOLERANCE = 1e-15


def _check(time, vout):
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or vout.shape[-1] != time.size or time.size < 2:
        raise ValueError("waveform and time axis do not match")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time axis must rise strictly")
    if not np.all(np.isfinite(vout)):
        raise ValueError("waveform has a value that is not a number")
    return time, vout


def _window(time, start, stop):
    inside = (time >= start - TIME_TOLERANCE) & (time <= stop + TIME_TOLERANCE)
    if inside.sum() < 2:
        raise ValueError(f"window {start} to {stop} s holds fewer than two samples")
    return inside


def wake_time(time, vout, target=0.9, band=0.02, hold=500e-9):
    """Start of the first interval of `hold` seconds with VOUT inside the band.

    NaN where the waveform never holds the band that long.
    """
    time, vout = _check(time, vout)
    size = time.size
    inside = np.abs(vout - target) <= band + 1e-12
    index = np.arange(size)

    # First out-of-band sample at or after each sample
    marks = np.where(inside, size, index)
    next_out = np.minimum.accumulate(marks[..., ::-1], axis=-1)[..., ::-1]
    run_end = time[np.maximum(next_out - 1, 0)]
    held = inside & (run_end - time >= hold - TIME_TOLERANCE)

    found = held.any(axis=-1)
    first = np.argmax(held, axis=-1)
    return np.where(found, time[first], np.nan)


def ripple(time, vout, start, stop):
    """Peak-to-peak VOUT inside the window."""
    time, vout = _check(time, vout)
    inside = _window(time, start, stop)
    part = vout[..., inside]
    return part.max(axis=-1) - part.min(axis=-1)


def mean_error(time, vout, start, stop, target=0.9):
    """Time-averaged VOUT minus the target inside the window."""
    time, vout = _check(time, vout)
    inside = _window(time, start, stop)
    part = vout[..., inside]
    span = time[inside]
    return np.trapezoid(part, span, axis=-1) / (span[-1] - span[0]) - target


def undershoot(time, vout, start, target=0.9):
    """Depth of VOUT below the target after `start`."""
    time, vout = _check(time, vout)
    inside = _window(time, start, time[-1])
    return target - vout[..., inside].min(axis=-1)


def settle_time(time, vout, start, target=0.9, band=0.025, hold=1e-6):
    """Time from `start` until VOUT is back inside the band and stays there.

    NaN where it is still outside within `hold` of the end of the record.
    """
    time, vout = _check(time, vout)
    inside = _window(time, start, time[-1])
    span = time[inside]
    outside = np.abs(vout[..., inside] - target) > band + 1e-12

    any_out = outside.any(axis=-1)
    last_out = span.size - 1 - np.argmax(outside[..., ::-1], axis=-1)
    back = np.where(any_out, span[np.minimum(last_out + 1, span.size - 1)], span[0])
    late = any_out & ((last_out == span.size - 1) | (back > span[-1] - hold))
    return np.where(late, np.nan, back - start)


def worst(values, largest=True, magnitude=False):
    """Index and value of the worst entry; NaN counts as the worst."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick the worst from")
    nan = np.isnan(values)
    if nan.any():
        index = int(np.argmax(nan))
        return index, float(values[index])
    key = np.abs(values) if magnitude else values
    index = int(np.argmax(key) if largest else np.argmin(key))
    return index, float(values[index])
