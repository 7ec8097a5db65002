import re
from pathlib import Path

import numpy as np
import pytest

import transfer
from edges import MeasurementError

CASES = Path(__file__).parent / "cases"
PUMP = 20e-6


def kinked(offsets, inner_gain, corner=20e-12, up=PUMP, down=PUMP):
    """Charge per cycle with slope inner_gain times the pump current within +-corner."""
    offsets = np.asarray(offsets)
    current = np.where(offsets > 0, up, down)
    return current * offsets + (inner_gain - 1) * current * np.clip(offsets, -corner, corner)


# slope fits

def test_linear_transfer_gives_one():
    offsets = transfer.gain_offsets()
    assert transfer.slope_ratio(offsets, PUMP * offsets) == pytest.approx(1, abs=1e-9)


def test_kink_of_five_within_20_ps():
    # least squares over 5 ps steps: 1 + 4 * sum(x clip(x)) / sum(x^2) = 35/11
    offsets = transfer.gain_offsets()
    assert transfer.slope_ratio(offsets, kinked(offsets, 5)) == pytest.approx(35 / 11, rel=1e-6)


def test_kink_across_the_whole_window():
    offsets = transfer.gain_offsets()
    charges = kinked(offsets, 2, corner=50e-12)
    assert transfer.slope_ratio(offsets, charges) == pytest.approx(2, rel=1e-6)


def test_unequal_up_and_dn_currents_average():
    offsets = transfer.gain_offsets()
    charges = kinked(offsets, 1, up=22e-6, down=18e-6)
    assert transfer.far_slope(offsets, charges) == pytest.approx(20e-6, rel=1e-9)
    assert transfer.slope_ratio(offsets, charges) == pytest.approx(1, rel=0.01)


def test_step_at_zero_stays_out_of_far_slope():
    offsets = transfer.gain_offsets()
    charges = PUMP * offsets + 3e-15 * np.sign(offsets)
    assert transfer.far_slope(offsets, charges) == pytest.approx(PUMP, rel=1e-9)
    assert transfer.slope_ratio(offsets, charges) > 2


def test_order_of_points_does_not_matter():
    offsets = transfer.gain_offsets()
    charges = kinked(offsets, 3)
    order = np.random.default_rng(7).permutation(len(offsets))
    assert transfer.slope_ratio(offsets[order], charges[order]) == pytest.approx(transfer.slope_ratio(offsets, charges))


def test_swapped_sign_of_offsets_fails():
    offsets = transfer.gain_offsets()
    with pytest.raises(MeasurementError, match="sign"):
        transfer.slope_ratio(-offsets, PUMP * offsets)


def test_reversed_slope_near_zero_gives_negative_ratio():
    offsets = transfer.gain_offsets()
    assert transfer.slope_ratio(offsets, kinked(offsets, -1, corner=50e-12)) < 0


def test_missing_far_points_fail():
    offsets = transfer.gain_offsets()[:21]
    with pytest.raises(MeasurementError, match="fewer than two"):
        transfer.slope_ratio(offsets, PUMP * offsets)


def test_one_sided_near_points_fail():
    offsets = np.array([0, 5e-12, 10e-12, -0.5e-9, 0.5e-9, -1e-9, 1e-9])
    with pytest.raises(MeasurementError, match="side of zero"):
        transfer.slope_ratio(offsets, PUMP * offsets)


def test_garbled_charges_fail():
    offsets = transfer.gain_offsets()
    charges = PUMP * offsets
    charges[3] = np.nan
    with pytest.raises(MeasurementError):
        transfer.slope_ratio(offsets, charges)
    with pytest.raises(MeasurementError):
        transfer.slope_ratio(offsets, charges[:-1])


def test_ratio_range_in_both_orders():
    assert transfer.ratio_range([0.9, 1.3, 1.1]) == (0.9, 1.3)
    assert transfer.ratio_range([1.1, 1.3, 0.9]) == (0.9, 1.3)
    with pytest.raises(MeasurementError):
        transfer.ratio_range([])
    with pytest.raises(MeasurementError):
        transfer.ratio_range([1.0, float("nan")])


# charge per window

def test_window_charges_of_known_pulses():
    windows = [[0, 20e-9], [20e-9, 40e-9], [1e-9, 2.5e-9]]
    charges = transfer.window_charges(CASES / "transfer_known.txt", windows)
    assert charges == pytest.approx([10e-15, -12e-15, 5e-15], rel=2e-3)


def test_garbled_output_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        transfer.window_charges(CASES / "transfer_garbled.txt", [[0, 20e-9]])


def test_output_without_current_fails():
    with pytest.raises(MeasurementError, match="no column"):
        transfer.window_charges(CASES / "transfer_no_current.txt", [[0, 20e-9]])


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        transfer.window_charges(tmp_path / "transfer_waves.txt", [[0, 20e-9]])


def test_window_past_the_record_fails():
    with pytest.raises(MeasurementError, match="outside"):
        transfer.window_charges(CASES / "transfer_known.txt", [[30e-9, 50e-9]])


# stimulus

def test_divider_edge_follows_offset_sign():
    reference, divided, measured = transfer.cycle_edges([30e-12, -40e-12, 1e-9], hold=2, settle=1)
    assert len(reference) == 7
    assert list(measured) == [2, 4, 6]
    assert divided[measured] - reference[measured] == pytest.approx([30e-12, -40e-12, 1e-9])
    assert np.allclose(np.diff(reference), transfer.REFERENCE_PERIOD_S)


def test_offset_into_the_next_cycle_fails():
    with pytest.raises(MeasurementError, match="next reference cycle"):
        transfer.cycle_edges([19e-9])


def first_rise(deck_text, source):
    body = deck_text.split(f"{source} ")[1].split(")")[0]
    numbers = [float(word) for word in re.findall(r"[-+]?\d[\d.]*(?:e[-+]?\d+)?", body.split("pwl(")[1])]
    times, volts = numbers[0::2], numbers[1::2]
    return next(times[index - 1] for index in range(1, len(volts)) if volts[index] > volts[index - 1])


def test_deck_places_div_after_ref_for_positive_offset(tmp_path):
    path, windows, fine, reset, output = transfer.deck(tmp_path, "header.spice", CASES / "detector_schematic.spice", 1.2, 2, [50e-12], 0.6, settle=0)
    text = path.read_text()
    assert first_rise(text, "vdiv_src") - first_rise(text, "vref_src") == pytest.approx(50e-12, abs=1e-16)
    assert windows[0, 0] < first_rise(text, "vref_src") < windows[0, 1]
    assert "xdicp0 high icp0" in text and "xdicp1 low icp1" in text and "xdicp2 high icp2" in text


def test_code_outside_range_fails():
    with pytest.raises(MeasurementError):
        transfer.code_inputs(8)


def test_largest_step_inside_spans():
    assert transfer.largest_step(CASES / "transfer_known.txt", [[2e-9, 3.0015e-9]]) == pytest.approx(0.5e-9, rel=1e-6)
    assert transfer.largest_step(CASES / "transfer_known.txt", [[2.0005e-9, 2.0008e-9]]) == pytest.approx(1e-12, rel=1e-3)


def pulse(time, start, stop):
    return np.clip(np.minimum((time - start) / 20e-12, (stop - time) / 20e-12), 0, 1) * 1.2


def test_output_edges_inside_and_outside_the_spans():
    time = np.arange(0, 3e-9, 1e-12)
    wave = pulse(time, 1.0e-9, 1.3e-9)
    assert transfer.crossings(time, wave, 0.6) == pytest.approx([1.01e-9, 1.29e-9], abs=1e-15)
    assert transfer.edges_outside(time, [wave], 0.6, [[0.9e-9, 1.5e-9]]) == []
    late = transfer.edges_outside(time, [wave], 0.6, [[0.9e-9, 1.32e-9]])
    assert late == pytest.approx([1.29e-9], abs=1e-15)


def test_rising_and_falling_edges_apart():
    time = np.arange(0, 3e-9, 1e-12)
    wave = pulse(time, 1.0e-9, 1.3e-9)
    assert transfer.crossings(time, wave, 0.6, rising=True) == pytest.approx([1.01e-9], abs=1e-15)
    assert transfer.crossings(time, wave, 0.6, rising=False) == pytest.approx([1.29e-9], abs=1e-15)

    # a fine span that ends before the pulse does passes the rise and flags only the fall
    spans = [[0.9e-9, 1.1e-9]]
    assert transfer.edges_outside(time, [wave], 0.6, spans, rising=True) == []
    assert transfer.edges_outside(time, [wave], 0.6, spans, rising=False) == pytest.approx([1.29e-9], abs=1e-15)
    late = transfer.edges_outside(time, [wave], 0.6, [[0.9e-9, 1.05e-9]], rising=True)
    assert late == pytest.approx([1.01e-9], abs=1e-15)


def test_edges_outside_the_windows_are_left_out():
    time = np.arange(0, 6e-9, 1e-12)
    wave = pulse(time, 1.0e-9, 1.3e-9) + pulse(time, 4.0e-9, 4.3e-9)
    spans = [[3.9e-9, 4.2e-9]]
    assert transfer.edges_outside(time, [wave], 0.6, spans, rising=True, within=[[3e-9, 5e-9]]) == []
    late = transfer.edges_outside(time, [wave], 0.6, spans, rising=True, within=[[0, 5e-9]])
    assert late == pytest.approx([1.01e-9], abs=1e-15)


def test_close_spans_merge_and_gate_times_rise():
    spans = transfer.fine_spans([4e-9, 24e-9], [4.3e-9, 24.3e-9])
    assert len(spans) == 2
    assert spans[0] == pytest.approx([4e-9 - transfer.FINE_BEFORE_S, 4.3e-9 + transfer.FINE_AFTER_S])
    times = [time for time, _ in transfer.gate_points(spans)]
    assert np.all(np.diff(times) > 0)


def test_far_edges_get_fine_spans_of_their_own():
    spans = transfer.fine_spans([4e-9], [5e-9])
    expected = [[4e-9 - transfer.FINE_BEFORE_S, 4e-9 + transfer.FINE_AFTER_S],
                [5e-9 - transfer.FINE_BEFORE_S, 5e-9 + transfer.FINE_AFTER_S]]
    assert np.allclose(spans, expected, rtol=0, atol=1e-16)


def test_reset_span_runs_from_the_leading_to_past_the_lagging_edge():
    for reference, divided in ((4e-9, 5e-9), (5e-9, 4e-9)):
        spans = transfer.reset_spans([reference], [divided])
        assert np.allclose(spans, [[4e-9 - transfer.FINE_BEFORE_S, 5e-9 + transfer.RESET_AFTER_S]], rtol=0, atol=1e-16)


def test_fine_spans_only_in_measured_cycles(tmp_path):
    offsets = [10e-12, 1e-9]
    path, windows, fine, reset, output = transfer.deck(tmp_path, "header.spice", CASES / "detector_schematic.spice", 1.2, 2, offsets, 0.6,
                                                       hold=[1, 2], settle=1)
    reference, divided, measured = transfer.cycle_edges(offsets, [1, 2], 1)
    assert list(measured) == [1, 3]
    assert len(reset) == 4
    for cycle in range(4):
        assert transfer.inside(reference[cycle], fine) == (cycle in measured)
        assert transfer.inside(divided[cycle], fine) == (cycle in measured)
        assert transfer.inside(reference[cycle], reset) and transfer.inside(divided[cycle], reset)


def test_hold_for_each_point():
    offsets = [10e-12, 0.5e-9, -1e-9]
    reference, divided, measured = transfer.cycle_edges(offsets, hold=[1, 2, 2], settle=1)
    assert list(measured) == [1, 3, 5]
    assert divided[measured] - reference[measured] == pytest.approx(offsets)
    assert divided[2] - reference[2] == pytest.approx(0.5e-9)


def test_far_apart_edges_get_reset_spans_of_their_own():
    for reference, divided in ((4e-9, 9e-9), (9e-9, 4e-9)):
        spans = transfer.reset_spans([reference], [divided])
        expected = [[4e-9 - transfer.FINE_BEFORE_S, 4e-9 + transfer.RESET_AFTER_S],
                    [9e-9 - transfer.FINE_BEFORE_S, 9e-9 + transfer.RESET_AFTER_S]]
        assert np.allclose(spans, expected, rtol=0, atol=1e-16)


def test_fine_step_only_within_the_near_offsets(tmp_path):
    offsets = [-1e-9, 20e-12, 1e-9]
    path, windows, fine, reset, output = transfer.deck(tmp_path, "header.spice", CASES / "detector_schematic.spice", 1.2, 2, offsets, 0.6,
                                                       settle=0, fine_within=50e-12)
    reference, divided, measured = transfer.cycle_edges(offsets, 1, 0)
    assert [transfer.inside(reference[cycle], fine) for cycle in range(3)] == [False, True, False]
    assert [transfer.inside(divided[cycle], fine) for cycle in range(3)] == [False, True, False]
    assert list(transfer.near_offsets(offsets, 50e-12)) == [False, True, False]
    assert list(transfer.near_offsets(offsets, None)) == [True, True, True]


def test_no_offset_within_the_fine_span_fails(tmp_path):
    with pytest.raises(MeasurementError):
        transfer.deck(tmp_path, "header.spice", CASES / "detector_schematic.spice", 1.2, 2, [-1e-9, 1e-9], 0.6, settle=0, fine_within=50e-12)


def test_near_cycles_held_or_measured():
    reference = np.array([4e-9, 24e-9, 44e-9, 64e-9])
    for sign in (1, -1):
        divided = reference + sign * np.array([1e-9, 50e-12, 10e-12, 0.2e-9])
        near, far = transfer.near_cycles(reference, divided, 50e-12)
        assert list(near) == [False, True, True, False] and list(far) == [True, False, False, True]
    near, far = transfer.near_cycles(reference, reference + 1e-9, None)
    assert near.all() and not far.any()


def grid_spans(text, name):
    """Start and stop of each gated span of a grid pair, from the gate source's points."""
    found = re.search(rf"^vgate_{name} gate_{name} 0 pwl\((.*?)\+ \)", text, re.S | re.M)
    values = [float(word) for line in found[1].splitlines() for word in line.lstrip("+ ").split()]
    times, levels = values[0::2], values[1::2]
    return [(times[index], times[index + 1]) for index in range(len(levels) - 1)
            if levels[index] == 1.0 and levels[index + 1] == 1.0]


def test_far_cycles_get_the_coarser_reset_grid(tmp_path):
    offsets = [-1e-9, 20e-12, 1e-9]
    path, windows, fine, reset, output = transfer.deck(tmp_path, "header.spice", CASES / "detector_schematic.spice", 1.2, 2,
                                                       offsets, 0.6, settle=0, fine_within=50e-12)
    reference, divided, measured = transfer.cycle_edges(offsets, 1, 0)
    text = path.read_text()
    far = grid_spans(text, "far")
    assert len(far) == 2
    for cycle, is_far in ((0, True), (1, False), (2, True)):
        assert transfer.inside(reference[cycle], far) == is_far
        assert transfer.inside(divided[cycle], far) == is_far
    assert f"sin({2 * np.pi * transfer.FAR_GRID_HZ:.6e}*time)" in text

    # with every cycle near there is no far grid
    path, *_ = transfer.deck(tmp_path, "header.spice", CASES / "detector_schematic.spice", 1.2, 2, [20e-12], 0.6,
                             settle=0, fine_within=50e-12)
    assert "gate_far" not in path.read_text()
