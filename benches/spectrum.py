"""Harmonics of a periodic ripple, the locked offset of a pump, oscillator gain and the reference spur."""

import math
from pathlib import Path

import numpy as np

from wrdata import column, read as read_table

SAMPLES = 4096
LEAST_POINTS = 50


def _check_window(time, period, start, cycles):
    if not (period > 0 and cycles >= 1):
        raise ValueError(f"a window needs a positive period and whole cycles, not {period:g} s and {cycles}")
    end = start + cycles * period
    if start < time[0] or end > time[-1]:
        raise ValueError(f"the record runs from {time[0]:g} to {time[-1]:g} s, short of the window {start:g} to {end:g} s")
    inside = np.count_nonzero((time >= start) & (time <= end))
    if inside < LEAST_POINTS * cycles:
        raise ValueError(f"{inside} time points in {cycles} cycles, {LEAST_POINTS} a cycle needed")
    return end


def harmonics(time, value, period, start, cycles, orders=(1, 2)):
    """Complex amplitude of each harmonic of 1/period over whole cycles from start, and the drift in V/s.

    The drift is the slope of a line through the cycle means. A ramp plus a
    periodic ripple puts every cycle mean on that line, so subtracting it
    leaves the ripple alone, whatever its shape.
    """
    if cycles < 2:
        raise ValueError("the drift needs at least two cycles")
    _check_window(time, period, start, cycles)
    offset = period * np.arange(cycles * SAMPLES) / SAMPLES
    samples = np.interp(start + offset, time, value)
    means = samples.reshape(cycles, SAMPLES).mean(axis=1)
    drift = np.polyfit(period * np.arange(cycles), means, 1)[0]
    ripple = samples - drift * offset
    phase = 2 * np.pi * offset / period
    return {order: 2 * np.mean(ripple * np.exp(-1j * order * phase)) for order in orders}, drift


def charge_per_cycle(time, vctrl, vc1, period, start, cycles, c1, c2):
    """Net charge that reached the filter in each cycle, from both capacitor voltages at the window ends.

    The charge count holds while the filter is still sharing charge between
    c2 and c1, where the drift of vctrl alone does not.
    """
    end = _check_window(time, period, start, cycles)
    stored = [c1 * np.interp(at, time, vc1) + c2 * np.interp(at, time, vctrl) for at in (start, end)]
    return (stored[1] - stored[0]) / cycles


def locked(first, second, reach=1.0):
    """Interpolates two runs to zero net charge, linearly in the offset.

    Each run is (offset, charge per cycle, {order: amplitude}). The result is
    (locked offset, {order: amplitude}, charge slope). The zero may lie up to
    reach times the spacing of the runs outside them.
    """
    (offset_a, charge_a, amplitudes_a), (offset_b, charge_b, amplitudes_b) = first, second
    if offset_a == offset_b:
        raise ValueError("two runs at one offset give no slope")
    slope = (charge_b - charge_a) / (offset_b - offset_a)
    if not slope > 0:
        raise ValueError(f"net charge falls as the divider edge moves later (slope {slope:g} C/s)")
    share = charge_a / (charge_a - charge_b)
    if not -reach <= share <= 1 + reach:
        raise ValueError(f"zero net charge lies {share:.2f} of the way from the first run to the second, too far out")
    if set(amplitudes_a) != set(amplitudes_b):
        raise ValueError("the two runs give different harmonics")
    amplitudes = {order: amplitudes_a[order] + share * (amplitudes_b[order] - amplitudes_a[order]) for order in amplitudes_a}
    return offset_a + share * (offset_b - offset_a), amplitudes, slope


def spur_dbc(kvco, amplitude, reference, order=1):
    """Sideband at order times the reference from the carrier, in dBc, for narrow-band FM.

    kvco in Hz/V, amplitude the peak of the ripple's harmonic in volts.
    """
    if not (kvco > 0 and amplitude > 0 and reference > 0 and order >= 1):
        raise ValueError(f"a spur needs a positive gain, ripple and reference, not {kvco:g} Hz/V, {amplitude:g} V, {reference:g} Hz")
    return 20 * math.log10(kvco * amplitude / (2 * order * reference))


def read_gain_table(path):
    """Rows of the gain runs: {(band, point): [(vctrl, frequency)]}, and the half spacing delta."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or len(lines[0]) != 2 or lines[0][0] != "delta":
        raise ValueError(f"{path}: no delta line")
    if lines[1] != ["band", "point", "vctrl", "t_first", "t_last", "periods"]:
        raise ValueError(f"{path}: unknown header {' '.join(lines[1])}")
    try:
        delta = float(lines[0][1])
        rows = {}
        for fields in lines[2:]:
            if len(fields) != 6:
                raise ValueError(f"{len(fields)} fields in: {' '.join(fields)}")
            band, point = int(fields[0]), int(fields[1])
            vctrl, first, last, periods = map(float, fields[2:])
            if not (last > first > 0 and periods > 0):
                raise ValueError(f"no whole periods in: {' '.join(fields)}")
            rows.setdefault((band, point), []).append((vctrl, periods / (last - first)))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return rows, delta


def gains(rows):
    """Gain in Hz/V of each (band, point) from its two runs either side of the point."""
    result = {}
    for key, runs in rows.items():
        if len(runs) != 2:
            raise ValueError(f"band {key[0]} point {key[1]}: {len(runs)} runs, two needed")
        (v_low, f_low), (v_high, f_high) = sorted(runs)
        if v_high == v_low:
            raise ValueError(f"band {key[0]} point {key[1]}: both runs at {v_low:g} V")
        result[key] = (f_high - f_low) / (v_high - v_low)
    return result


def steepest(gain_by_key):
    """The largest gain and its (band, point). A gain that is not positive raises."""
    if not gain_by_key:
        raise ValueError("no gain runs")
    for (band, point), gain in gain_by_key.items():
        if not gain > 0:
            raise ValueError(f"band {band} point {point}: gain {gain:g} Hz/V, the oscillator does not tune upwards")
    key = max(gain_by_key, key=gain_by_key.get)
    return gain_by_key[key], key
