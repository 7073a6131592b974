"""Waveform measurements on ngspice wrdata output."""

import math

import numpy as np


class MeasurementError(Exception):
    """A waveform is missing, garbled, or lacks the events a figure needs."""


def load_wrdata(path, names):
    """Read an ngspice wrdata file written for the vectors in names, in that order.

    wrdata writes a time column before every vector, so a row holds 2 * len(names) numbers.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path} is empty")
    width = 2 * len(names)
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != width:
        raise MeasurementError(f"{path} has {table.shape[-1]} columns, expected {width}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a non-finite value")
    time = table[:, 0]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has no increasing time axis")
    signals = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    signals["time"] = time
    return signals


def vector(signals, name):
    """One vector of a record, failing when the record lacks it."""
    if name not in signals:
        raise MeasurementError(f"no {name} in the record")
    return signals[name]


def crossings(time, values, level, edge):
    """Times where values cross level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _window(time, values, start, stop):
    if not start < stop:
        raise MeasurementError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start} to {stop} lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    t, v = _window(time, values, start, stop)
    return float(np.trapezoid(v, t))


def average(time, values, start, stop):
    """Time average of values from start to stop."""
    return integral(time, values, start, stop) / (stop - start)


def extremes(time, values, start, stop):
    """Minimum and maximum of values from start to stop."""
    _, v = _window(time, values, start, stop)
    return float(v.min()), float(v.max())


def whole_periods(edges, after, count):
    """Start and stop of the last count whole periods between edges later than after."""
    later = [edge for edge in edges if edge >= after]
    if len(later) < count + 1:
        raise MeasurementError(f"{len(later) - 1 if later else 0} whole periods after {after}, need {count}")
    return later[-count - 1], later[-1]


def pulses(time, gate, threshold):
    """(rise, fall) time pairs of every complete gate pulse."""
    rises = crossings(time, gate, threshold, "rise")
    falls = crossings(time, gate, threshold, "fall")
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            pairs.append((float(rise), float(after[0])))
    return pairs


def on_times(pairs):
    """Gate high time of each pulse."""
    return [fall - rise for rise, fall in pairs]


def off_times(pairs):
    """Time from each gate fall to the next gate rise."""
    return [pairs[k + 1][0] - pairs[k][1] for k in range(len(pairs) - 1)]


def pulse_peaks(time, current, pairs, margin):
    """Peak current of each pulse, from its rise to margin after its fall."""
    return [extremes(time, current, rise, min(fall + margin, time[-1]))[1] for rise, fall in pairs]


def first_time_above(time, values, level, after):
    """First time after a given time at which values rise through level."""
    times = crossings(time, values, level, "rise")
    times = times[times >= after]
    if not len(times):
        raise MeasurementError(f"never rises through {level} after {after}")
    return float(times[0])


# reset inputs of the control, each with the level that asserts it
RESET_INPUTS = (("trip", True), ("limit", True), ("en_v", False), ("bias_ok", False))
RESET_WINDOW = 30e-9


def _asserted(time, values, start, stop, threshold, high):
    first, last = np.searchsorted(time, start, "left"), np.searchsorted(time, stop, "right")
    seen = np.concatenate((values[first:last], np.interp([start, stop], time, values)))
    return bool(np.any(seen > threshold) if high else np.any(seen < threshold))


def reset_falls(signals, vin, window=RESET_WINDOW):
    """Number of gate falls; fails on a fall with no reset input asserted within window before it.

    signals holds time, gate and the inputs of RESET_INPUTS, VIN-domain logic judged at VIN/2.
    """
    names = ["time", "gate"] + [name for name, _ in RESET_INPUTS]
    missing = [name for name in names if name not in signals]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the record")
    time, gate, *resets = [np.asarray(signals[name], dtype=float) for name in names]
    if any(column.shape != time.shape for column in [gate] + resets):
        raise MeasurementError("gate and reset inputs differ in length from the time axis")
    if not all(np.all(np.isfinite(column)) for column in [time, gate] + resets):
        raise MeasurementError("gate or reset input holds a non-finite value")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("no increasing time axis")
    if not (math.isfinite(vin) and vin > 0):
        raise MeasurementError(f"VIN {vin} V gives no logic threshold")

    threshold = 0.5 * vin
    falls = crossings(time, gate, threshold, "fall")
    for fall in falls:
        start = max(fall - window, time[0])
        if not any(_asserted(time, values, start, fall, threshold, high)
                   for (_, high), values in zip(RESET_INPUTS, resets)):
            raise MeasurementError(f"gate fall at {fall:.9g} s with no reset input asserted "
                                   f"in the {window * 1e9:g} ns before it")
    return len(falls)


def efficiency(energy_out, energy_in):
    """Efficiency in percent."""
    if energy_in <= 0 or not math.isfinite(energy_in) or not math.isfinite(energy_out):
        raise MeasurementError(f"input energy {energy_in} J gives no efficiency")
    return 100.0 * energy_out / energy_in
