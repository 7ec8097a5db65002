"""Frequency, duty cycle and supply power of simulated clock waveforms."""

import numpy as np

from wrdata import column, read as read_table


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, linearly interpolated."""
    above = value > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def whole_periods(time, value, level, start, periods, skip=0):
    """Rising and falling crossings of the whole periods after start, less the first skip periods.

    A period runs from a rising crossing to the next, and holds exactly one
    falling crossing. At least the given number of periods must be left.
    """
    keep = time >= start
    rises = crossings(time[keep], value[keep], level, True)
    falls = crossings(time[keep], value[keep], level, False)
    if len(rises) < skip + periods + 1:
        raise ValueError(f"{max(len(rises) - 1, 0)} whole periods after {start:g} s, "
                         f"{skip} to skip and {periods} to measure")
    rises = rises[skip:]
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1 or np.any(falls < rises[:-1]) or np.any(falls > rises[1:]):
        raise ValueError("rising and falling crossings do not alternate")
    return rises, falls


def duty_cycle(time, value, level, start=0.0, periods=3, skip=0):
    """Mean frequency in Hz and duty cycle in percent over the whole periods after start and skip."""
    rises, falls = whole_periods(time, value, level, start, periods, skip)
    span = rises[-1] - rises[0]
    return (len(rises) - 1) / span, 100 * np.sum(falls - rises[:-1]) / span


def mean_power(time, current, supply, begin, end):
    """Mean power in W delivered by a voltage source over begin to end. ngspice gives a source's
    current flowing into its positive node, so a supply that delivers power has a negative current."""
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s lies outside the run")
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    power = -np.interp(grid, time, current) * np.interp(grid, time, supply)
    return np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)) / (end - begin)


def reaches(span, low, high):
    """Whether a band whose frequencies at the two ends of the control window are span overlaps low to high."""
    return max(span) >= low and min(span) <= high


def nearest(frequencies, target):
    """Key of the frequency nearest the target."""
    if not frequencies:
        raise ValueError("no frequencies to choose from")
    return min(frequencies, key=lambda key: abs(frequencies[key] - target))
