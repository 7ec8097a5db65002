import math

import numpy as np
import pytest

import loop
from edges import MeasurementError


def bands(base=300e6, ratio=1.15):
    """Band frequencies at vdd/2 that rise by a fixed ratio a band."""
    return lambda band: base * ratio ** band


# band search

def test_search_keeps_band_at_or_below_target_when_it_is_nearer():
    frequency = bands()
    target = frequency(4) * 1.02          # band 4 is 2 % below, band 5 13 % above
    assert loop.search_band(frequency, target) == 4


def test_search_takes_next_band_when_it_is_nearer():
    frequency = bands()
    target = frequency(5) * 0.98          # band 4 is 13 % below, band 5 2 % above
    assert loop.search_band(frequency, target) == 5


def test_search_reaches_both_ends():
    frequency = bands()
    assert loop.search_band(frequency, frequency(0) * 0.5) == 0
    assert loop.search_band(frequency, frequency(7) * 2.0) == 7


def test_search_counts_every_band_from_the_msb():
    asked = []
    frequency = bands()

    def counted(band):
        asked.append(band)
        return frequency(band)

    loop.search_band(counted, frequency(3) * 1.01)
    assert asked[:3] == [4, 2, 3]


# pump code

def test_lock_voltage_of_a_straight_curve():
    volts = np.linspace(0.3, 0.9, 7)
    hertz = 500e6 + 200e6 * (volts - 0.6)
    at_lock, gain = loop.lock_voltage(volts, hertz, 550e6)
    assert at_lock == pytest.approx(0.85, abs=1e-9)
    assert gain == pytest.approx(200e6, rel=1e-6)


def test_lock_voltage_of_a_bent_curve_reads_the_local_gain():
    volts = np.linspace(0.3, 0.9, 7)
    hertz = 400e6 * np.exp(0.5 * volts)
    at_lock, gain = loop.lock_voltage(volts, hertz, 400e6 * math.exp(0.5 * 0.6))
    assert at_lock == pytest.approx(0.6, abs=2e-3)
    assert gain == pytest.approx(0.5 * 400e6 * math.exp(0.3), rel=0.02)


def test_lock_voltage_refuses_a_falling_curve():
    volts = np.linspace(0.3, 0.9, 7)
    with pytest.raises(MeasurementError):
        loop.lock_voltage(volts, 600e6 - 200e6 * volts, 500e6)


def test_lock_voltage_refuses_a_target_outside_the_band():
    volts = np.linspace(0.3, 0.9, 7)
    hertz = 500e6 + 200e6 * (volts - 0.6)
    with pytest.raises(MeasurementError):
        loop.lock_voltage(volts, hertz, 600e6)
    with pytest.raises(MeasurementError):
        loop.lock_voltage(volts, hertz, 400e6)


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop.SimulationError):
        loop.Bench()
