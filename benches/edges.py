import math

import numpy as np

import wrdata


class MeasurementError(ValueError):
    pass


def read_waveforms(path):
    try:
        return wrdata.read(path)
    except wrdata.WaveformError as error:
        raise MeasurementError(str(error)) from None


def _checked(time, signal):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal differ in shape")
    if len(time) < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, signal


def rising_edges(time, signal, threshold, hysteresis=0.1):
    """Times at which the signal rises through threshold, interpolated between samples.

    An edge counts only once the signal has been below threshold - hysteresis since the last one,
    so ringing near the threshold is not taken for a second edge.
    """
    time, signal = _checked(time, signal)
    low = threshold - hysteresis
    edges, armed = [], signal[0] < low
    for index in range(1, len(signal)):
        if signal[index] < low:
            armed = True
        elif armed and signal[index - 1] < threshold <= signal[index]:
            share = (threshold - signal[index - 1]) / (signal[index] - signal[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def mean_period(edges, count):
    """Mean period over the last count cycles of an edge list."""
    edges = np.asarray(edges, dtype=float)
    if count < 1:
        raise MeasurementError("a period needs at least one cycle")
    if len(edges) < count + 1:
        raise MeasurementError(f"{len(edges)} edges, {count + 1} needed")
    last = edges[-count - 1:]
    if np.any(np.diff(last) <= 0):
        raise MeasurementError("edges are not in order")
    return (last[-1] - last[0]) / count


def paired_in_order(reference, divided, start=-math.inf):
    """Offset of each reference edge from its divided edge, reference minus divided, paired as the detector pairs them.

    The first reference edge after start pairs with the first divided edge after start, and
    each later edge with the next of the other, so a slipped cycle shows as a full period.
    The record ends with the shorter list.
    """
    reference, divided = np.asarray(reference, dtype=float), np.asarray(divided, dtype=float)
    reference, divided = reference[reference > start], divided[divided > start]
    if len(reference) < 1 or len(divided) < 1:
        raise MeasurementError(f"{len(reference)} reference and {len(divided)} divided edges after the start")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise MeasurementError("edges are not in order")
    count = min(len(reference), len(divided))
    return reference[:count], reference[:count] - divided[:count]


def step_agreement(transistor, model, step, small):
    """Largest difference of two phase-error records, pair by pair, as shares of step and of small.

    The second share counts only from the pair at which the transistor record first falls
    below small in magnitude. Records of unequal length are compared over the shorter one.
    """
    if transistor is None or model is None:
        raise MeasurementError("a phase-error record is missing")
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    count = min(len(transistor), len(model))
    if count < 2 or not (np.all(np.isfinite(transistor[:count])) and np.all(np.isfinite(model[:count]))):
        raise MeasurementError(f"records of {len(transistor)} and {len(model)} pairs, or a value that is not finite")
    difference = np.abs(transistor[:count] - model[:count])
    below = np.flatnonzero(np.abs(transistor[:count]) < small)
    if len(below) == 0:
        raise MeasurementError(f"the transistor phase error never falls below {small * 1e12:.0f} ps")
    return float(difference.max() / step), float(difference[below[0]:].max() / small)


def last(values, count):
    values = np.asarray(values)
    if len(values) < count:
        raise MeasurementError(f"{len(values)} cycles, {count} needed")
    return values[-count:]


def largest_offset(offsets):
    """The largest magnitude among the offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) == 0 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("no offsets, or one that is not finite")
    return float(np.max(np.abs(offsets)))


def sample(time, signal, at):
    time, signal = _checked(time, signal)
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError("a sample time lies outside the record")
    return np.interp(at, time, signal)


def mean_power(time, current, volts, start, stop):
    """Mean of volts times current between start and stop, with the current drawn from the supply taken as positive."""
    time, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    if not (math.isfinite(volts) and volts > 0):
        raise MeasurementError(f"supply of {volts} V")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return volts * charge / (stop - start)
