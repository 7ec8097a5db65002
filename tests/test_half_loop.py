import math
import re

import numpy as np
import pytest

import half_loop
from edges import MeasurementError


def quadratic(volts):
    """A ring at 1100 MHz at 0.6 V with 460 MHz/V there, its gain rising with vctrl."""
    volts = np.asarray(volts, dtype=float)
    return 1100e6 + 460e6 * (volts - 0.6) + 800e6 * (volts - 0.6) ** 2


POINTS = 0.55 + 0.025 * np.arange(5)


# oscillator fit

def test_curve_reads_lock_voltage_and_gain_of_a_known_quadratic():
    curve = half_loop.Curve(POINTS, quadratic(POINTS))
    target = float(quadratic(0.61))
    assert curve.voltage_at(target) == pytest.approx(0.61, abs=1e-6)
    assert curve.gain(0.61) == pytest.approx(460e6 + 1600e6 * 0.01, rel=1e-6)
    assert curve.gain(0.55) < curve.gain(0.65)


def test_scaled_curve_moves_the_lock_voltage_the_right_way():
    curve = half_loop.Curve(POINTS, quadratic(POINTS))
    slower = curve.scaled(0.99)
    # a ring 1 % slower in the loop locks higher, by about 1 % of f over the gain
    moved = slower.voltage_at(1100e6) - curve.voltage_at(1100e6)
    assert moved == pytest.approx(0.01 * 1100e6 / 460e6, rel=0.05)


def test_curve_expression_is_the_fitted_frequency():
    curve = half_loop.Curve(POINTS, quadratic(POINTS))
    text = curve.expression("vctrl").replace("v(vctrl)", "0.63")
    assert eval(text) == pytest.approx(float(quadratic(0.63)), rel=1e-9)


@pytest.mark.parametrize("volts, hertz", [
    (POINTS[::-1], quadratic(POINTS)[::-1]),          # points in descending vctrl
    (POINTS, quadratic(POINTS)[::-1]),                 # falling frequency
    (POINTS[:2], quadratic(POINTS[:2])),               # too few points
    (POINTS, np.where(np.arange(5) == 2, np.nan, quadratic(POINTS))),
    (POINTS, quadratic(POINTS)[:4]),
])
def test_curve_refuses_a_garbled_table(volts, hertz):
    with pytest.raises(MeasurementError):
        half_loop.Curve(volts, hertz)


def test_curve_refuses_a_target_outside_its_points():
    curve = half_loop.Curve(POINTS, quadratic(POINTS))
    with pytest.raises(MeasurementError):
        curve.voltage_at(float(quadratic(0.70)))
    with pytest.raises(MeasurementError):
        curve.voltage_at(float(quadratic(0.50)))


def test_input_capacitance_of_a_capacitor():
    hertz = np.array([1e6, 2e6, 3e6])
    assert half_loop.input_capacitance(hertz, 1j * 2 * np.pi * hertz * 372e-15) == pytest.approx(372e-15)


@pytest.mark.parametrize("admittance", [
    np.array([1e-6, 1e-6, 1e-6]) + 0j,                                  # a resistor
    -1j * 2 * np.pi * np.array([1e6, 2e6, 3e6]) * 372e-15,              # an inductance
    1j * 2 * np.pi * np.array([1e6, 2e6, 3e6]) ** 2 * 1e-21,            # no single capacitance
    np.array([1j, np.nan, 1j]),
])
def test_input_capacitance_refuses_what_is_no_capacitor(admittance):
    with pytest.raises(MeasurementError):
        half_loop.input_capacitance(np.array([1e6, 2e6, 3e6]), admittance)


# behavioural oscillator, halver and divider

def expression(line, name):
    return line.split(f"{name}=", 1)[1]


def evaluate(text, **values):
    for name, value in values.items():
        text = text.replace(name, repr(float(value)))
    return eval(text, {"tanh": math.tanh, "sin": math.sin})


def divider_lines(delay=300e-12):
    curve = half_loop.Curve(POINTS, quadratic(POINTS))
    return curve, half_loop.behavioural_divider(curve, 22, delay, 1.2)


def test_behavioural_divider_first_edge_follows_the_ring_edge_by_the_delay():
    _, lines = divider_lines(300e-12)
    divided = expression(next(line for line in lines if line.startswith("bdivided")), "v")
    times = np.arange(0, 30e-9, 1e-12)
    level = np.array([evaluate(divided, **{"v(excess)": 0.0, "time": at}) for at in times])
    # divided_n is low while the divided clock is high
    assert level[0] > 1.1
    falling = times[1:][(level[:-1] >= 0.6) & (level[1:] < 0.6)]
    assert falling[0] == pytest.approx(half_loop.FIRST_RING_EDGE + 300e-12, abs=2e-12)
    assert falling[1] - falling[0] == pytest.approx(1 / half_loop.REFERENCE_HZ, abs=2e-12)
    rise = times[(level < 0.9 * 1.2) & (level > 0.1 * 1.2) & (times < falling[0] + 1e-9)]
    assert rise[-1] - rise[0] == pytest.approx(half_loop.EDGE, rel=0.2)


def test_behavioural_phase_gains_with_vctrl_and_stands_still_at_lock():
    curve, lines = divider_lines()
    excess = next(line for line in lines if line.startswith("bexcess"))
    assert excess.split()[1:3] == ["0", "excess"]    # current flows into node excess
    current = expression(excess, "i")
    at_lock = curve.voltage_at(1100e6)
    assert evaluate(current, **{"v(vctrl)": at_lock}) == pytest.approx(0, abs=1e-9 * 1e3)
    faster = evaluate(current, **{"v(vctrl)": at_lock + 0.01})
    # 10 mV of 460 MHz/V at the ring is 4.6 MHz, 209 kHz at the divided clock
    assert faster == pytest.approx(1e-9 * 4.6e6 / 22, rel=0.05)


@pytest.mark.parametrize("delay", [-9e-9, 2.5e-9, math.nan])
def test_behavioural_divider_refuses_a_delay_past_its_start(delay):
    with pytest.raises(MeasurementError):
        divider_lines(delay)


# ten cycles on transistors

PERIOD = 1 / half_loop.REFERENCE_HZ


def locked(ratio=11, cycles=10, lead=0.3e-9, first=31e-9):
    reference = first + PERIOD * np.arange(cycles + 1)
    output = np.arange(first - 5e-9, reference[-1] + 5e-9, PERIOD / ratio) - lead
    return reference, output


def test_counts_of_a_locked_output():
    reference, output = locked()
    counts = half_loop.cycle_counts(reference, output, reference[-1] + 2e-9)
    assert list(counts) == [11] * 10
    assert half_loop.count_errors(counts, 11) == 0


@pytest.mark.parametrize("lead", [0.0, 0.9e-9, -0.9e-9, 1e-12])
def test_counts_hold_wherever_the_output_edges_lie_against_the_reference(lead):
    reference, output = locked(lead=lead)
    assert half_loop.count_errors(half_loop.cycle_counts(reference, output, reference[-1] + 2e-9), 11) == 0


def test_a_missing_and_an_extra_edge_each_make_one_wrong_cycle():
    reference, output = locked()
    missing = np.delete(output, np.flatnonzero(output > reference[4])[3])
    counts = half_loop.cycle_counts(reference, missing, reference[-1] + 2e-9)
    assert list(counts).count(10) == 1 and half_loop.count_errors(counts, 11) == 1
    extra = np.sort(np.append(output, reference[7] + 0.45 * PERIOD))
    counts = half_loop.cycle_counts(reference, extra, reference[-1] + 2e-9)
    assert list(counts).count(12) == 1 and half_loop.count_errors(counts, 11) == 1


def test_an_output_at_twice_the_frequency_fails_every_cycle():
    reference, output = locked(ratio=22)
    assert half_loop.count_errors(half_loop.cycle_counts(reference, output, reference[-1] + 2e-9), 11) == 10


@pytest.mark.parametrize("case", ["unordered", "short", "one_edge", "no_output"])
def test_counts_refuse_a_garbled_record(case):
    reference, output = locked()
    stop = reference[-1] + 2e-9
    if case == "unordered":
        output = output[::-1]
    elif case == "short":
        stop = reference[-1] - 1e-9
    elif case == "one_edge":
        reference = reference[:1]
    else:
        output = output[:0]
    with pytest.raises(MeasurementError):
        half_loop.cycle_counts(reference, output, stop)


def filter_record(charges, first=31e-9, c1=20e-12, c2=1e-12, resistance=20e3, width=0.4e-9):
    """vctrl and vc1 of a series R C1 beside C2 under a current pulse of each charge at each reference edge."""
    reference = first + PERIOD * np.arange(len(charges) + 1)
    time = np.arange(0, reference[-1] + 2e-9, 5e-12)
    current = np.zeros_like(time)
    for at, charge in zip(reference, charges):
        current[(time >= at) & (time < at + width)] += charge / width
    vctrl, vc1 = np.empty_like(time), np.empty_like(time)
    vctrl[0] = vc1[0] = 0.6
    step = time[1] - time[0]
    for index in range(1, len(time)):
        flow = (vctrl[index - 1] - vc1[index - 1]) / resistance
        vctrl[index] = vctrl[index - 1] + step * (current[index - 1] - flow) / c2
        vc1[index] = vc1[index - 1] + step * flow / c1
    return time, vctrl, vc1, reference


CHARGES = np.array([0.3, -0.2, 0.1, -3.0, -2.0, -1.5, 4.0, 3.0, 2.5, 2.0]) * 1e-15


def test_cycle_charges_of_a_known_filter():
    time, vctrl, vc1, reference = filter_record(CHARGES)
    charges, share = half_loop.cycle_charges(time, vctrl, vc1, reference)
    assert share == pytest.approx(0.05, rel=0.05)
    assert charges * 20e-12 == pytest.approx(CHARGES, abs=0.05e-15)


def test_cycle_charges_refuse_vctrl_and_vc1_swapped():
    time, vctrl, vc1, reference = filter_record(CHARGES)
    with pytest.raises(MeasurementError):
        half_loop.cycle_charges(time, vc1, vctrl, reference)


def test_cycle_charges_refuse_a_filter_that_never_moves():
    time, vctrl, vc1, reference = filter_record(np.zeros(10))
    with pytest.raises(MeasurementError):
        half_loop.cycle_charges(time, vctrl, vc1, reference)


def test_cycle_charges_refuse_a_record_that_ends_early():
    time, vctrl, vc1, reference = filter_record(CHARGES)
    keep = time < reference[-2]
    with pytest.raises(MeasurementError):
        half_loop.cycle_charges(time[keep], vctrl[keep], vc1[keep], reference)


SHIFTS = np.array(half_loop.SHIFTS[:10]) * 100e-12


def test_corrections_against_the_locked_cycles_have_the_right_sign():
    found = half_loop.corrections(CHARGES, SHIFTS)
    assert [cycle for cycle, _, _ in found] == [3, 6]
    assert found[0][2] == pytest.approx(-3.0e-15 - np.mean(CHARGES[:3]))
    assert found[1][2] == pytest.approx(4.0e-15 - np.mean(CHARGES[:3]))
    assert half_loop.sign_errors(found) == 0


def test_a_swapped_sign_is_caught_in_both_orders():
    assert half_loop.sign_errors(half_loop.corrections(-CHARGES, SHIFTS)) == 2
    # early first, then late: the same charges now answer with the wrong sign
    assert half_loop.sign_errors(half_loop.corrections(CHARGES, -SHIFTS)) == 2
    assert half_loop.sign_errors(half_loop.corrections(-CHARGES, -SHIFTS)) == 0
    one = CHARGES.copy()
    one[6] = -one[6]
    assert half_loop.sign_errors(half_loop.corrections(one, SHIFTS)) == 1


def test_a_correction_of_nothing_is_wrong():
    flat = np.full(10, 1e-16)
    assert half_loop.sign_errors(half_loop.corrections(flat, SHIFTS)) == 2


@pytest.mark.parametrize("charges, shifts", [
    (CHARGES[:9], SHIFTS),                 # a cycle missing
    (CHARGES, np.zeros(10)),               # no shift
    (CHARGES, np.roll(SHIFTS, -3)),        # no locked cycle first
    (np.where(np.arange(10) == 4, np.nan, CHARGES), SHIFTS),
])
def test_corrections_refuse_a_garbled_record(charges, shifts):
    with pytest.raises(MeasurementError):
        half_loop.sign_errors(half_loop.corrections(charges, shifts))


def test_sign_errors_refuse_an_empty_list():
    with pytest.raises(MeasurementError):
        half_loop.sign_errors([])


def test_shifted_reference_moves_the_right_cycles_by_whole_steps():
    step = 1 / (1100e6 * 50)
    shift = math.ceil(100e-12 / step) * step
    edge, high = 6 * step, round(0.5 * PERIOD / step) * step - 6 * step
    first = 31.0e-9
    text = half_loop.shifted_reference(first, PERIOD, half_loop.SHIFTS, shift, edge, high, 250e-9)
    values = [float(word) for word in re.findall(r"(\S+) (?:\{vdd\}|0)", text.split("pwl(", 1)[1])]
    falls = values[1::4][:len(half_loop.SHIFTS)]
    expected = first + PERIOD * np.arange(len(half_loop.SHIFTS)) + shift * np.array(half_loop.SHIFTS)
    assert falls == pytest.approx(expected, abs=1e-18)
    assert shift >= 100e-12 and shift < 100e-12 + step
    for corner in values[1:-1]:
        assert abs((corner - first) / step - round((corner - first) / step)) < 1e-3
    assert np.all(np.diff(values) > 0)
