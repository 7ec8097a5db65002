import math
import re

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


# points near lock and the loop's start

@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    return loop.Bench()


def curved(volts):
    """A ring whose gain rises with vctrl: 550 MHz at 0.6 V, 230 MHz/V there."""
    volts = np.asarray(volts, dtype=float)
    return 550e6 + 230e6 * (volts - 0.6) + 400e6 * (volts - 0.6) ** 2


def test_lock_point_reads_the_target_between_points_near_the_estimate(bench, monkeypatch):
    asked = []
    monkeypatch.setattr(bench, "local_tuning", lambda name, band, points: asked.append(points) or curved(points))
    points, hertz = bench.lock_point(3, 0.61)
    assert len(asked) == 1 and len(points) == loop.LOCAL_POINTS
    assert points[loop.LOCAL_POINTS // 2] == pytest.approx(0.61)
    assert np.diff(points) == pytest.approx(loop.LOCAL_STEP_V)
    at_lock, gain = loop.lock_voltage(points, hertz, loop.TARGET_HZ)
    assert at_lock == pytest.approx(0.6, abs=0.5e-3)
    # the local slope, not that of a 0.225 V segment (230 against 320 MHz/V)
    assert gain == pytest.approx(230e6, rel=0.05)


def test_lock_point_measures_again_around_the_voltage_that_the_points_give(bench, monkeypatch):
    asked = []
    monkeypatch.setattr(bench, "local_tuning", lambda name, band, points: asked.append(points) or curved(points))
    points, hertz = bench.lock_point(3, 0.80)      # target 0.2 V below the first points
    assert len(asked) == 2
    assert hertz[0] <= loop.TARGET_HZ <= hertz[-1]
    assert asked[1][loop.LOCAL_POINTS // 2] < 0.65


def test_lock_point_fails_when_the_target_stays_outside(bench, monkeypatch):
    monkeypatch.setattr(bench, "local_tuning", lambda name, band, points: curved(points) + 100e6)
    with pytest.raises(MeasurementError):
        bench.lock_point(3, 0.6)


def test_lock_point_refuses_a_falling_curve(bench, monkeypatch):
    monkeypatch.setattr(bench, "local_tuning", lambda name, band, points: 1.2e9 - curved(points))
    with pytest.raises(MeasurementError):
        bench.lock_point(3, 0.6)


def sources(deck):
    """Reference pulse parameters and reset corners of a deck, in seconds."""
    pulse = re.search(r"pulse\(\{vdd\} 0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", deck)
    ramp = re.search(r"pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)", deck)
    return [float(value) for value in pulse.groups()], [float(value) for value in ramp.groups()]


def test_closed_loop_decks_hold_the_divider_until_the_ring_has_settled(bench):
    _, tuning = sources(bench.deck("a", 4, 2, 1e-6, [], []).read_text())
    _, closed = sources(bench.deck("b", 4, 2, 1e-6, [], [], release=loop.LOOP_RELEASE).read_text())
    assert np.mean(tuning) == pytest.approx(5e-9, abs=bench.step / 2)
    assert np.mean(closed) == pytest.approx(50e-9, abs=bench.step / 2)
    assert loop.FIRST_EDGE_REFERENCE > loop.LOOP_RELEASE + 1 / loop.REFERENCE_HZ
    assert loop.DURATION == pytest.approx(loop.LOOP_RELEASE + 1.5e-6)


@pytest.mark.parametrize("ratio", [7, 8, 9, 10, 11])
@pytest.mark.parametrize("delay", [85e-9, 123.456789e-9])
def test_every_source_corner_lies_whole_steps_from_the_reference_delay(monkeypatch, bench, ratio, delay):
    monkeypatch.setattr(loop, "RATIO", ratio)
    monkeypatch.setattr(loop, "TARGET_HZ", ratio * loop.REFERENCE_HZ)
    bench = loop.Bench()
    deck = bench.deck("b", 4, 2, delay, [], [f"tran {bench.step:.6e} 1e-6 0 {bench.step:.6e}"],
                      release=loop.LOOP_RELEASE).read_text()
    (start, rise, fall, high, period), ramp = sources(deck)
    assert start == delay
    assert period == 1 / loop.REFERENCE_HZ
    assert f"tran {bench.step:.6e}" in deck and float(f"{bench.step:.6e}") == bench.step
    assert rise == fall == pytest.approx(100e-12, abs=bench.step / 2)
    assert ramp[1] - ramp[0] == pytest.approx(rise, rel=1e-9)
    # the period stays exact, so its last interval may miss whole steps by 1e-15 s
    for interval in (rise, high, fall, period - rise - high - fall, *(corner - start for corner in ramp)):
        steps = interval / bench.step
        assert round(steps) != 0 and abs(steps - round(steps)) < 1e-3
    assert start + rise + high == pytest.approx(start + period / 2, abs=bench.step / 2)


def test_reset_leaves_the_grid_that_stopped_the_first_edge_run(monkeypatch, bench):
    # at N = 10 the reset ramp ran from 49.95 ns, half a step off the 20 ps grid
    # of the 85 ns reference corner, and ngspice met that corner 3.5e-21 s short
    monkeypatch.setattr(loop, "RATIO", 10)
    monkeypatch.setattr(loop, "TARGET_HZ", 500e6)
    bench = loop.Bench()
    _, ramp = sources(bench.deck("b", 4, 2, 85e-9, [], [], release=loop.LOOP_RELEASE).read_text())
    assert abs(ramp[0] - 49.95e-9) == pytest.approx(10e-12, abs=1e-18)
    assert ramp[1] - ramp[0] == pytest.approx(100e-12, abs=1e-18)


def test_decks_print_every_time_apart(bench):
    assert "set numdgt=16" in bench.deck("a", 4, 2, 1e-6, [], []).read_text()
