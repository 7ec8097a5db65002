import copy
import json
from pathlib import Path

import numpy as np
import pytest

import blocks
import transfer
from edges import MeasurementError

CASES = Path(__file__).parent / "cases"


def clock(time, edges_at, volts=1.2, edge=50e-12, high=0.4e-9):
    """Trapezoid pulses that cross volts/2 at each of edges_at."""
    signal = np.zeros_like(time)
    for at in edges_at:
        rise = np.clip((time - at) / edge + 0.5, 0, 1)
        fall = np.clip((at + high - time) / edge + 0.5, 0, 1)
        signal = np.maximum(signal, np.minimum(rise, fall))
    return volts * signal


# ngspice logs

def test_log_fault_lines():
    assert blocks.log_fault("Note: all fine\nTotal analysis time = 3\n") is None
    assert "Timestep too small" in blocks.log_fault("doAnalyses: TRAN:  Timestep too small\n")
    assert blocks.log_fault("Error: &supply: no such variable.\n").startswith("Error")
    assert "failed" in blocks.log_fault("meas tran top_last when v(vco_div)=0.6 rise=4 failed!\n")


# oscillator tuning

def test_staircase_holds_each_point_for_a_stair():
    text = blocks.staircase([0.3, 0.6], 30e-9)
    values = [float(word) for word in text.split()]
    assert values == pytest.approx([0, 0.3, 30e-9, 0.3, 30.1e-9, 0.6, 60e-9, 0.6])


def test_one_point_tuning_deck_at_the_given_step(tmp_path):
    runner = blocks.Runner(tmp_path, "header.spice", "cells.spice", 1.2)
    step = 1 / (blocks.BAND_STEP_MARGIN * blocks.STEPS_PER_CYCLE * 1.5 * 550e6)
    text = blocks.tuning_deck(runner, [5], [0.6], "probe_band5", step).read_text()
    assert f"let step = {step:.6e}" in text
    assert f"pwl(0.000000e+00 0.600000 {blocks.TUNING_STAIR:.6e} 0.600000)" in text
    assert "alter vband0 dc = $supply" in text and "alter vband1 dc = 0" in text and "alter vband2 dc = $supply" in text
    assert text.count("tran $step") == 1


def test_tuning_windows_hold_the_slowest_band():
    # the slowest band at the slowest corner is near 250 MHz at 0.30 V
    period = 1 / 200e6
    assert blocks.TUNING_STAIR - blocks.TUNING_SETTLE >= (blocks.TUNING_CYCLES + 1) * period - 1e-15


def test_stair_frequencies_known_answer():
    stair, settle = 30e-9, 5e-9
    time = np.arange(0, 3 * stair, 5e-12)
    found = []
    for index, hertz in enumerate([250e6, 400e6, 500e6]):
        found += list(np.arange(index * stair + 0.3e-9, (index + 1) * stair - 0.5e-9, 1 / hertz))
    signal = clock(time, found, high=0.9e-9)
    result = blocks.stair_frequencies(time, signal, 0.6, [0.3, 0.6, 0.9], stair, settle, cycles=3, step=5e-12)
    assert result == pytest.approx([250e6, 400e6, 500e6], rel=1e-4)


def test_stair_frequencies_needs_enough_edges():
    stair, settle = 30e-9, 5e-9
    time = np.arange(0, stair, 5e-12)
    signal = clock(time, np.arange(0.3e-9, stair, 1 / 150e6), high=2e-9)
    with pytest.raises(MeasurementError):
        blocks.stair_frequencies(time, signal, 0.6, [0.3], stair, settle, cycles=4)


def test_stair_frequencies_refuses_a_coarse_step():
    stair, settle = 30e-9, 5e-9
    time = np.arange(0, stair, 5e-12)
    signal = clock(time, np.arange(0.3e-9, stair, 1 / 500e6), high=0.9e-9)
    with pytest.raises(MeasurementError):
        blocks.stair_frequencies(time, signal, 0.6, [0.3], stair, settle, cycles=3, step=50e-12)


def test_read_steps():
    assert blocks.read_steps(CASES / "blocks_steps_known.txt") == {0: 3.3e-11, 1: 2.9e-11, 2: 2.6e-11}


@pytest.mark.parametrize("name", ["blocks_steps_garbled.txt", "no_such_file.txt"])
def test_read_steps_bad_input(name):
    with pytest.raises(MeasurementError):
        blocks.read_steps(CASES / name)


# pump and preset

def test_read_pump_table_known():
    up, down = blocks.read_pump_table(CASES / "blocks_pump_known.txt", [0.3, 0.6, 0.9])
    assert up.shape == (3, 8)
    assert up[0, 0] == pytest.approx(20e-6)
    assert up[2, 7] == pytest.approx(55e-6 * 1.02)
    assert down[2, 7] == pytest.approx(55e-6 * 0.98)
    assert down[1, 3] == pytest.approx(35e-6 * 0.99)


@pytest.mark.parametrize("name", ["blocks_pump_missing_row.txt", "blocks_pump_garbled.txt", "no_such_file.txt"])
def test_read_pump_table_bad_input(name):
    with pytest.raises(MeasurementError):
        blocks.read_pump_table(CASES / name, [0.3, 0.6, 0.9])


def test_read_pump_table_of_one_code():
    up, down = blocks.read_pump_table(CASES / "blocks_pump_code2.txt", [0.3, 0.6, 0.9], [2])
    assert up.shape == (3, 1)
    assert up[2, 0] == pytest.approx(30.6e-6)
    assert down[2, 0] == pytest.approx(29.4e-6)
    # a row of a code that was not asked for, and a code asked for without rows
    with pytest.raises(MeasurementError):
        blocks.read_pump_table(CASES / "blocks_pump_known.txt", [0.3, 0.6, 0.9], [2])
    with pytest.raises(MeasurementError):
        blocks.read_pump_table(CASES / "blocks_pump_code2.txt", [0.3, 0.6, 0.9], [3])


def test_read_pump_table_other_points(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.read_pump_table(CASES / "blocks_pump_known.txt", [0.3, 0.57, 0.84])


def test_read_pump_table_sign(tmp_path):
    path = tmp_path / "pump.txt"
    path.write_text((CASES / "blocks_pump_known.txt").read_text().replace("0 dn 2.000000E-05", "0 dn -2.000000E-05"))
    with pytest.raises(MeasurementError):
        blocks.read_pump_table(path, [0.3, 0.6, 0.9])


def test_read_preset():
    assert blocks.read_preset(CASES / "blocks_preset_known.txt", 1.2) == pytest.approx(0.6025)
    with pytest.raises(MeasurementError):
        blocks.read_preset(CASES / "blocks_preset_known.txt", 0.5)
    for name in ("blocks_preset_garbled.txt", "no_such_file.txt"):
        with pytest.raises(MeasurementError):
            blocks.read_preset(CASES / name, 1.2)


# loop filter

def admittance(hertz, resistance, c1, c2, conductance=0.0):
    omega = 2j * np.pi * np.asarray(hertz)
    return conductance + omega * c2 + 1 / (resistance + 1 / (omega * c1))


def test_fit_filter_known_answer():
    hertz = np.logspace(4, 7.5, 18)
    result = blocks.fit_filter(hertz, admittance(hertz, 20e3, 20e-12, 1e-12))
    assert result["r_ohm"] == pytest.approx(20e3, rel=1e-6)
    assert result["c1_f"] == pytest.approx(20e-12, rel=1e-6)
    assert result["c2_f"] == pytest.approx(1e-12, rel=1e-6)


def test_fit_filter_spreads_the_error_of_a_distributed_resistor():
    # r as an eight-section ladder with 0.5 pF along it, which the three elements
    # cannot describe exactly
    hertz = np.logspace(4, 7.5, 18)
    omega = 2j * np.pi * hertz
    branch = 1 / (omega * 20e-12)
    for _ in range(8):
        branch = 20e3 / 8 + 1 / (omega * 0.5e-12 / 8 + 1 / branch)
    measured = omega * 1e-12 + 1 / branch
    result = blocks.fit_filter(hertz, measured)
    fitted = admittance(hertz, result["r_ohm"], result["c1_f"], result["c2_f"])
    assert np.max(np.abs(fitted - measured) / np.abs(measured)) < 0.02
    assert result["r_ohm"] == pytest.approx(20e3, rel=0.05)
    assert result["c1_f"] == pytest.approx(20e-12, rel=0.05)


def test_fit_filter_tells_the_capacitors_apart():
    hertz = np.logspace(4, 7.5, 18)
    result = blocks.fit_filter(hertz, admittance(hertz, 10e3, 2e-12, 40e-12))
    assert result["r_ohm"] == pytest.approx(10e3, rel=1e-6)
    assert result["c1_f"] == pytest.approx(2e-12, rel=1e-6)
    assert result["c2_f"] == pytest.approx(40e-12, rel=1e-6)


def test_fit_filter_from_an_ngspice_file():
    result = blocks.fit_filter(*blocks.read_admittance(CASES / "blocks_filter_ac.txt"))
    assert result["r_ohm"] == pytest.approx(20e3, rel=1e-4)
    assert result["c1_f"] == pytest.approx(20e-12, rel=1e-4)
    assert result["c2_f"] == pytest.approx(1e-12, rel=1e-4)


def test_fit_filter_takes_the_buffered_dump_coupling():
    # 50 fF to a node that follows vctrl through a 10 ns lag, as the pump's
    # buffer holds its dump node; it reads as a negative conductance near 16 MHz
    hertz = np.logspace(4, np.log10(1.6e7), 18)
    omega = 2j * np.pi * hertz
    plain = admittance(hertz, 20e3, 20e-12, 1e-12)
    measured = plain + omega * 50e-15 * (omega * 10e-9) / (1 + omega * 10e-9)
    assert np.max(np.abs(measured - plain) / np.abs(measured)) > 0.02
    result = blocks.fit_filter(hertz, measured)
    assert result["r_ohm"] == pytest.approx(20e3, rel=1e-4)
    assert result["c1_f"] == pytest.approx(20e-12, rel=1e-4)
    assert result["c2_f"] == pytest.approx(1e-12, rel=1e-3)
    assert result["dump_coupling_f"] == pytest.approx(50e-15, rel=1e-2)
    assert result["buffer_lag_s"] == pytest.approx(10e-9, rel=1e-2)


def test_fit_filter_refuses_a_plain_resistor():
    hertz = np.logspace(4, 7.5, 18)
    with pytest.raises(MeasurementError):
        blocks.fit_filter(hertz, np.full(len(hertz), 1 / 20e3, dtype=complex))


def test_fit_filter_bad_input():
    hertz = np.logspace(4, 7.5, 18)
    values = admittance(hertz, 20e3, 20e-12, 1e-12)
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        blocks.fit_filter(hertz, values)
    with pytest.raises(MeasurementError):
        blocks.fit_filter(hertz[:3], values[:3])
    for name in ("blocks_filter_ac_garbled.txt", "no_such_file.txt"):
        with pytest.raises(MeasurementError):
            blocks.read_admittance(CASES / name)


# divider delay

def test_clock_to_output_known_delay():
    clock_edges = 1e-9 + 2e-9 * np.arange(40)
    output = clock_edges[[1, 12, 23, 34]] + 350e-12
    assert blocks.clock_to_output(clock_edges, output) == pytest.approx(350e-12)


def test_clock_to_output_takes_the_last_clock_edge_before_the_output():
    clock_edges = 1e-9 + 2e-9 * np.arange(40)
    output = clock_edges[[1, 12, 23, 34]] + 2.3e-9
    assert blocks.clock_to_output(clock_edges, output) == pytest.approx(0.3e-9)
    early = clock_edges[[1, 12, 23, 34]] - 0.35e-9
    assert blocks.clock_to_output(clock_edges, early) == pytest.approx(1.65e-9)


def test_clock_to_output_wrong_ratio_or_too_few_edges():
    clock_edges = 1e-9 + 2e-9 * np.arange(40)
    with pytest.raises(MeasurementError):
        blocks.clock_to_output(clock_edges, clock_edges[[1, 6, 11]] + 300e-12)
    with pytest.raises(MeasurementError):
        blocks.clock_to_output(clock_edges, clock_edges[[1]] + 300e-12)
    with pytest.raises(MeasurementError):
        blocks.clock_to_output(clock_edges[::-1], clock_edges[[1, 12]] + 300e-12)


# detector

def test_detector_offsets():
    offsets = blocks.detector_offsets()
    assert np.all(np.diff(offsets) > 0)
    fine = offsets[np.abs(offsets) <= 50e-12 + 1e-15]
    assert len(fine) == 21 and np.max(np.diff(fine)) == pytest.approx(5e-12)
    assert offsets[0] < -0.75 * 20e-9 and offsets[-1] > 0.75 * 20e-9


def test_pump_table_rows_and_band_order():
    table = blocks.pump_table(CASES / "blocks_pump_table.sv")
    assert sorted(table) == [7, 8, 9, 10, 11]
    assert table[11] == [3] * 8
    assert table[9] == [1, 2, 2, 2, 2, 2, 2, 1]
    assert table[10] == [2] * 8
    asymmetric = CASES / "blocks_pump_table_bands.sv"
    table = blocks.pump_table(asymmetric)
    assert table[7] == [0, 1, 2, 3, 4, 5, 6, 7]
    assert table[11] == [7, 6, 5, 4, 3, 2, 1, 0]


def test_detector_plan_holds_the_first_near_point():
    offsets = np.array([-1e-9, -50e-12, 0.0, 200e-12, 50e-12, -200e-12])
    order, holds = blocks.detector_plan(offsets)
    assert list(offsets[order]) == [-1e-9, -200e-12, -50e-12, 0.0, 50e-12, 200e-12]
    assert list(holds) == [2, 2, 4, 1, 1, 2]
    offsets = blocks.detector_offsets()
    order, holds = blocks.detector_plan(offsets)
    assert sorted(order) == list(range(len(offsets)))
    # no divider edge of one cycle inside the window of the cycle before
    reference, divided, measured = transfer.cycle_edges(offsets[order], holds)
    lead = np.minimum(reference, divided)
    assert np.all(lead[1:] > lead[:-1] + 19e-9)


def test_table_codes():
    assert blocks.table_codes(CASES / "blocks_pump_table.sv") == [1, 2, 3]
    for name in ("blocks_pump_table_short.sv", "no_such_file.sv"):
        with pytest.raises(MeasurementError):
            blocks.table_codes(CASES / name)


# parameter file

class Corner:
    corner, vdd, temp = "tt", 1.2, 25.0


def valid():
    volts = np.linspace(0.3, 1.2, 5)
    curves = {band: 300e6 * 1.1 ** band * (1 + 0.3 * (volts - 0.3)) for band in range(8)}
    pump = {"vctrl_v": [0.3, 0.6, 0.9], "up_a": [[20e-6 + 5e-6 * code for code in range(8)]] * 3,
            "dn_a": [[20e-6 + 5e-6 * code for code in range(8)]] * 3}
    offsets = blocks.detector_offsets()
    detector = [{"code": 2, "vctrl_v": 0.6, "offset_s": offsets.tolist(), "charge_c": (30e-6 * offsets).tolist()}]
    filter_values = {"r_ohm": 20e3, "c1_f": 20e-12, "c2_f": 1e-12}
    values = blocks.parameters(Corner(), (volts, curves), pump, detector, filter_values, 400e-12, 0.6)
    values["vco"]["response"] = {"share": 1.2, "pole_s": 2.6e-9}
    return values


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    blocks.write_parameters(path, valid())
    read = json.loads(path.read_text())
    assert read["vco"]["frequency_hz"][7][0] == pytest.approx(300e6 * 1.1 ** 7)
    assert read["vco"]["vctrl_v"][-1] == pytest.approx(1.2)
    assert read["divider"]["delay_s"] == pytest.approx(400e-12)


def test_parameters_need_every_band():
    volts = np.linspace(0.3, 1.2, 5)
    with pytest.raises(MeasurementError):
        blocks.parameters(Corner(), (volts, {0: volts * 1e8}), {}, [], {}, 4e-10, 0.6)


@pytest.mark.parametrize("change", [
    lambda values: values["vco"].update(vctrl_v=values["vco"]["vctrl_v"][:-1]),
    lambda values: values["vco"].update(vctrl_v=values["vco"]["vctrl_v"][::-1]),
    lambda values: values["pump"]["up_a"].__setitem__(1, [-1e-6] * 8),
    lambda values: values["detector"][0].update(offset_s=values["detector"][0]["offset_s"][::2]),
    lambda values: values["detector"].clear(),
    lambda values: values["filter"].pop("c2_f"),
    lambda values: values["preset"].update(vctrl_v=1.5),
    lambda values: values["vco"].pop("response"),
    lambda values: values["vco"]["response"].update(pole_s=0.2e-6),
])
def test_bad_parameters_raise(tmp_path, change):
    values = copy.deepcopy(valid())
    change(values)
    with pytest.raises(MeasurementError):
        blocks.write_parameters(tmp_path / "parameters.json", values)
    assert not (tmp_path / "parameters.json").exists()


def valid_step():
    volts = np.linspace(0.3, 1.2, 5)
    pump = {"vctrl_v": [0.3, 0.6, 0.9], "up_a": [[30e-6]] * 3, "dn_a": [[30e-6]] * 3}
    offsets = blocks.detector_offsets()
    detector = [{"code": 2, "vctrl_v": 0.6, "offset_s": offsets.tolist(), "charge_c": (30e-6 * offsets).tolist()}]
    filter_values = {"r_ohm": 20e3, "c1_f": 20e-12, "c2_f": 1e-12}
    values = blocks.step_parameters(Corner(), 4, 2, (volts, {4: 500e6 * (1 + 0.3 * (volts - 0.3))}), pump, detector,
                                    filter_values, 400e-12, 2e-9)
    values["vco"]["response"] = {"share": 1.2, "pole_s": 2.6e-9}
    return values


def test_step_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    blocks.write_parameters(path, valid_step())
    read = json.loads(path.read_text())
    assert read["scope"] == "step" and read["step"] == {"band": 4, "code": 2, "reach_s": 2e-9}
    assert read["vco"]["bands"] == [4] and len(read["vco"]["frequency_hz"]) == 1
    assert read["pump"]["codes"] == [2]
    assert "preset" not in read


def test_step_parameters_need_the_band_alone():
    volts = np.linspace(0.3, 1.2, 5)
    with pytest.raises(MeasurementError):
        blocks.step_parameters(Corner(), 4, 2, (volts, {3: volts * 1e8, 4: volts * 1e8}), {}, [], {}, 4e-10, 2e-9)


@pytest.mark.parametrize("change", [
    lambda values: values["vco"].update(frequency_hz=values["vco"]["frequency_hz"] * 2),
    lambda values: values["pump"].update(up_a=[[30e-6, 35e-6]] * 3),
    lambda values: values["detector"][0].update(offset_s=values["detector"][0]["offset_s"][3:-3],
                                                charge_c=values["detector"][0]["charge_c"][3:-3]),
    lambda values: values["step"].pop("reach_s"),
    lambda values: values.update(scope="steps"),
])
def test_bad_step_parameters_raise(tmp_path, change):
    values = copy.deepcopy(valid_step())
    change(values)
    with pytest.raises(MeasurementError):
        blocks.write_parameters(tmp_path / "parameters.json", values)


def test_predicted_bands_take_both_of_the_last_comparison():
    volts = [0.3, 0.6, 0.9]
    curves = [[300e6 + 40e6 * band + 100e6 * (v - 0.6) for v in volts] for band in range(8)]
    # at the preset voltage bands sit at 300, 340, 380 ... MHz
    assert blocks.predicted_bands(volts, curves, 0.6, 342e6) == [1, 2]
    assert blocks.predicted_bands(volts, curves, 0.6, 378e6) == [2, 1]
    assert blocks.predicted_bands(volts, curves, 0.6, 358e6) == [1, 2]
    assert blocks.predicted_bands(volts, curves, 0.6, 362e6) == [2, 1]
    assert blocks.predicted_bands(volts, curves, 0.6, 200e6) == [0, 1]
    assert blocks.predicted_bands(volts, curves, 0.6, 900e6) == [7]
    plan = blocks.local_plan(volts, {band: curves[band] for band in range(8)}, 0.6, 1.2, ratios=[7, 7.2])
    assert [band for band, _, _ in plan] == [1, 1, 2, 2]
    assert [target for _, _, target in plan] == [350e6, 360e6, 350e6, 360e6]
    assert plan[0][1] == pytest.approx([0.675, 0.7, 0.725], abs=1e-6)


def test_high_range_ties_range_and_half_high_and_the_default_keeps_both_low(tmp_path):
    runner = blocks.Runner(tmp_path, "header.spice", "cells.spice", 1.2)
    low = blocks.tuning_deck(runner, [3], [0.6], "low").read_text()
    high = blocks.tuning_deck(runner, [3], [0.6], "high", high_range=True).read_text()
    assert "xvco vdd 0 vctrl band0 band1 band2 0 preset" in low
    assert "xbuffer vdd 0 vco_buf vco_div 0 clk_out div_clk output_buffer" in low
    assert "xvco vdd 0 vctrl band0 band1 band2 vdd preset" in high
    assert "xbuffer vdd 0 vco_buf vco_div vdd clk_out div_clk output_buffer" in high
    assert blocks.OSCILLATOR_LOADS == blocks.oscillator_loads()
