from pathlib import Path

import numpy as np
import pytest

import edges
from edges import MeasurementError

CASES = Path(__file__).parent / "cases"


def clock(time, period, delay, high, edge, volts=1.2):
    """Trapezoid clock: rises from delay, with its 50 % points a share high of a period apart."""
    phase = (time - delay) % period
    rise = phase / edge
    fall = (high * period + edge - phase) / edge
    return volts * np.clip(np.minimum(rise, fall), 0, 1)


# edges

def test_rising_edges_of_uneven_clock():
    time = np.arange(0, 20e-9, 5e-12)
    signal = clock(time, 2e-9, 0.3e-9, 0.3, 100e-12)
    found = edges.rising_edges(time, signal, 0.6)
    expected = 0.3e-9 + 50e-12 + 2e-9 * np.arange(len(found))
    assert len(found) == 10
    assert np.max(np.abs(found - expected)) < 1e-13


def test_ringing_gives_one_edge():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    signal = np.array([0, 0.7, 0.55, 0.65, 1.2, 1.2, 1.2])
    assert len(edges.rising_edges(time, signal, 0.6)) == 1


def test_signal_that_starts_high_gives_no_edge_at_start():
    time = np.arange(0, 4e-9, 10e-12)
    signal = clock(time, 2e-9, -0.2e-9, 0.5, 100e-12)
    found = edges.rising_edges(time, signal, 0.6)
    assert found[0] == pytest.approx(1.85e-9, abs=1e-13)


def test_mean_period():
    found = 1e-9 + 1.8e-9 * np.arange(12)
    found[:3] += 0.4e-9
    assert edges.mean_period(found, 8) == pytest.approx(1.8e-9, rel=1e-9)


def test_mean_period_needs_enough_edges():
    with pytest.raises(MeasurementError):
        edges.mean_period([1e-9, 2e-9], 2)


# phase error

def test_reference_late_is_positive():
    reference = 2e-9 + 20e-9 * np.arange(10)
    divided = 20e-9 * np.arange(10)
    times, offsets = edges.paired_in_order(reference, divided)
    assert np.allclose(offsets, 2e-9)
    assert np.allclose(times, reference)


def test_reference_early_is_negative():
    reference = 20e-9 * np.arange(1, 10)
    divided = reference + np.linspace(3e-9, 0.1e-9, 9)
    _, offsets = edges.paired_in_order(reference, divided)
    assert offsets[0] == pytest.approx(-3e-9)
    assert offsets[-1] == pytest.approx(-0.1e-9)


def test_long_start_is_not_wrapped():
    # the reference starts 18 ns late, which nearest-edge pairing reads as -2 ns
    divided = 20e-9 * np.arange(8)
    reference = divided + np.linspace(18e-9, 0.5e-9, 8)
    _, offsets = edges.paired_in_order(reference, divided)
    assert offsets[0] == pytest.approx(18e-9)
    assert np.all(offsets > 0)


def test_slipped_cycle_shows_as_a_period():
    # the divided clock gains one extra edge after the fifth, a slip of one cycle
    reference = 1e-9 + 20e-9 * np.arange(12)
    divided = 20e-9 * np.arange(12)
    divided = np.sort(np.concatenate([divided, [90e-9]]))
    _, offsets = edges.paired_in_order(reference, divided)
    assert np.allclose(offsets[:5], 1e-9)
    assert offsets[5] == pytest.approx(11e-9)
    assert np.allclose(offsets[6:], 21e-9)
    assert edges.largest_offset(edges.last(offsets, 5)) == pytest.approx(21e-9)


def test_pairs_start_after_the_start_and_end_with_the_shorter_list():
    reference = 5e-9 + 20e-9 * np.arange(10)
    divided = np.concatenate([[-3e-9], reference[:7] - 1e-9])
    times, offsets = edges.paired_in_order(reference, divided, start=0)
    assert len(times) == 7 and times[0] == pytest.approx(5e-9)
    assert np.allclose(offsets, 1e-9)


def test_pairing_needs_edges_in_order():
    with pytest.raises(MeasurementError):
        edges.paired_in_order([1e-9, 3e-9], [])
    with pytest.raises(MeasurementError):
        edges.paired_in_order([3e-9, 1e-9], [0.5e-9, 2e-9])


# step agreement

def test_step_agreement_known_difference():
    transistor = np.array([2000, 1500, 900, 400, 90, 40, 10, 0]) * 1e-12
    model = np.array([2000, 1400, 1000, 380, 60, 55, 18, 2]) * 1e-12
    step, small = edges.step_agreement(transistor, model, 2e-9, 100e-12)
    assert step == pytest.approx(0.05)
    # from the pair at 90 ps on, the largest difference is 30 ps
    assert small == pytest.approx(0.30)


def test_step_agreement_is_symmetric_and_catches_a_sign():
    transistor = np.array([2000, 1000, 500, 80, 20, 5]) * 1e-12
    model = transistor * 1.1
    assert edges.step_agreement(transistor, model, 2e-9, 100e-12) == edges.step_agreement(model, transistor, 2e-9, 100e-12)
    step, _ = edges.step_agreement(transistor, -transistor, 2e-9, 100e-12)
    assert step == pytest.approx(2.0)


def test_step_agreement_over_the_shorter_record():
    transistor = np.array([2000, 1000, 90, 10]) * 1e-12
    model = np.array([2000, 1000, 80, 20, 900, 900]) * 1e-12
    step, small = edges.step_agreement(transistor, model, 2e-9, 100e-12)
    assert step == pytest.approx(0.005)
    assert small == pytest.approx(0.10)
    assert edges.step_agreement(model, transistor, 2e-9, 100e-12)[0] == pytest.approx(0.005)


def test_step_agreement_needs_both_records_and_a_settled_loop():
    record = np.array([2000, 1000, 90, 10]) * 1e-12
    with pytest.raises(MeasurementError):
        edges.step_agreement(record, None, 2e-9, 100e-12)
    with pytest.raises(MeasurementError):
        edges.step_agreement(record, [], 2e-9, 100e-12)
    with pytest.raises(MeasurementError):
        edges.step_agreement([2e-9, 1e-9, 0.5e-9], [2e-9, 1e-9, 0.5e-9], 2e-9, 100e-12)
    with pytest.raises(MeasurementError):
        edges.step_agreement(record, [2e-9, np.nan, 0, 0], 2e-9, 100e-12)


def test_largest_offset_in_both_orders():
    offsets = np.array([30e-12, -150e-12, 80e-12])
    assert edges.largest_offset(offsets) == pytest.approx(150e-12)
    assert edges.largest_offset(offsets[::-1]) == pytest.approx(150e-12)
    assert edges.largest_offset([120e-12, -40e-12]) == pytest.approx(120e-12)
    assert edges.largest_offset([-40e-12, 120e-12]) == pytest.approx(120e-12)


def test_largest_offset_needs_values():
    with pytest.raises(MeasurementError):
        edges.largest_offset([])
    with pytest.raises(MeasurementError):
        edges.largest_offset([1e-12, np.nan])


def test_last_cycles():
    assert list(edges.last([1, 2, 3, 4], 2)) == [3, 4]
    with pytest.raises(MeasurementError):
        edges.last([1, 2], 3)


# power

def test_mean_power_of_steady_and_rippled_current():
    time = np.linspace(0, 100e-9, 20001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * time / 10e-9)
    assert edges.mean_power(time, current, 1.2, 20e-9, 80e-9) == pytest.approx(2.4e-3, rel=1e-6)


def test_mean_power_window_between_samples():
    time = np.array([0, 1, 2, 3]) * 1e-9
    current = np.array([0, 0, 4e-3, 4e-3])
    # the window 0.5 to 2.5 ns holds 0.5 ns at 0, a 1 ns ramp and 0.5 ns at 4 mA
    assert edges.mean_power(time, current, 1.0, 0.5e-9, 2.5e-9) == pytest.approx(2e-3)


def test_mean_power_outside_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        edges.mean_power(time, np.ones(11), 1.2, 5e-9, 12e-9)


def test_sample_outside_record():
    with pytest.raises(MeasurementError):
        edges.sample([0, 1e-9], [0, 1], [2e-9])


def test_unequal_lengths():
    with pytest.raises(MeasurementError):
        edges.rising_edges([0, 1e-9, 2e-9], [0, 1], 0.5)


# wrdata files

def test_read_waveforms_and_measure():
    waves = edges.read_waveforms(CASES / "edges_wrdata.txt")
    assert set(waves) == {"time", "v(ref)", "v(div)", "i(vsupply)"}
    reference = edges.rising_edges(waves["time"], waves["v(ref)"], 0.6)
    divided = edges.rising_edges(waves["time"], waves["v(div)"], 0.6)
    assert np.allclose(reference, [3.5e-9, 13.5e-9, 23.5e-9, 33.5e-9])
    _, offsets = edges.paired_in_order(reference, divided)
    assert np.allclose(offsets, 2e-9)
    power = edges.mean_power(waves["time"], -waves["i(vsupply)"], 1.2, 5e-9, 35e-9)
    assert power == pytest.approx(1.2e-3)


@pytest.mark.parametrize("name", ["edges_garbled.txt", "edges_short_row.txt", "no_such_file.txt"])
def test_bad_wrdata_raises(name):
    with pytest.raises(MeasurementError):
        edges.read_waveforms(CASES / name)


def test_time_must_increase(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a)\n 0 0\n 2e-9 1\n 1e-9 0\n")
    with pytest.raises(MeasurementError, match=r"waves.txt:4: time falls back from 2e-09 to 1e-09"):
        edges.read_waveforms(path)


def test_repeated_time_fails_naming_line_and_time():
    # two points 0.01 fs apart near a source corner, printed with ten digits
    with pytest.raises(MeasurementError, match=r"wrdata_repeated_time.txt:5: time 1.05e-07 repeats the row before \(1 such"):
        edges.read_waveforms(CASES / "wrdata_repeated_time.txt")


def test_points_apart_by_a_hundredth_of_a_femtosecond_read_at_seventeen_digits():
    waves = edges.read_waveforms(CASES / "wrdata_fine_time.txt")
    assert len(waves["time"]) == 6
    assert waves["time"][3] - waves["time"][2] == pytest.approx(1e-17, rel=1e-3)
    assert waves["v(ref)"][3] == pytest.approx(1.1999998)
