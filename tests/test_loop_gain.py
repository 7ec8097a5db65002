import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gain  # noqa: E402
import params as model_params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE_HZ = 50e6
R, C1, C2 = 20e3, 20e-12, 1e-12


def offsets():
    fine = [step * 5e-12 for step in range(-10, 11)]
    coarse = [step * 100e-12 for step in range(-200, 201) if abs(step) > 0]
    return sorted(set(round(value, 15) for value in fine + [c for c in coarse if abs(c) > 50e-12]))


def linear_params(icp_a=40e-6, kvco_hz_per_v=13.7e6 * 9, code=4):
    vctrl = [0.0, 0.3, 0.6, 0.9, 1.2]
    frequency = [[450e6 + kvco_hz_per_v * (v - 0.6) + band * 1e6 for v in vctrl] for band in range(8)]
    current = [[icp_a] * 8 for _ in range(3)]
    offset = offsets()
    raw = {
        "corner": "tt", "vdd_v": 1.2, "temp_c": 25, "reference_hz": REFERENCE_HZ,
        "vco": {"vctrl_v": vctrl, "frequency_hz": frequency, "response": {"share": 0.0, "pole_s": 1e-9}},
        "pump": {"vctrl_v": [0.3, 0.6, 0.9], "up_a": current, "dn_a": copy.deepcopy(current)},
        "detector": [{"code": code, "vctrl_v": 0.6, "offset_s": offset,
                      "charge_c": [icp_a * value for value in offset]}],
        "filter": {"r_ohm": R, "c1_f": C1, "c2_f": C2},
        "divider": {"delay_s": 150e-12},
        "preset": {"vctrl_v": 0.6},
    }
    return raw


def closed_form(icp_a, kvco_hz_per_v, ratio):
    # |G| = 1 is a cubic in omega squared
    gain = icp_a * kvco_hz_per_v / ratio
    zero = R * C1
    pole = R * C1 * C2 / (C1 + C2)
    total = C1 + C2
    roots = np.roots([total ** 2 * pole ** 2, total ** 2, -(gain * zero) ** 2, -gain ** 2])
    squared = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root))
    omega = math.sqrt(squared)
    margin = math.atan(omega * zero) - math.atan(omega * pole) - omega / (2 * REFERENCE_HZ)
    return omega / (2 * math.pi), math.degrees(margin)


def test_known_answer():
    result = loop_gain.analyse(model_params.check(linear_params()), 9, 0, 4)
    bandwidth, margin = closed_form(40e-6, 13.7e6 * 9, 9)
    assert result["bw_hz"] == pytest.approx(bandwidth, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert bandwidth == pytest.approx(1.67e6, rel=0.02)
    assert margin == pytest.approx(59.0, abs=1.0)
    assert result["kvco_hz_per_v"] == pytest.approx(13.7e6 * 9, rel=1e-9)
    assert result["slope_a"] == pytest.approx(40e-6, rel=1e-9)


def test_pump_current_moves_bandwidth():
    single = loop_gain.analyse(model_params.check(linear_params(40e-6)), 9, 0, 4)
    double = loop_gain.analyse(model_params.check(linear_params(80e-6)), 9, 0, 4)
    assert double["bw_hz"] > 1.6 * single["bw_hz"]
    assert double["bw_hz"] == pytest.approx(closed_form(80e-6, 13.7e6 * 9, 9)[0], rel=1e-3)


def test_unmeasured_code_is_scaled():
    raw = linear_params(40e-6, code=4)
    raw["pump"]["up_a"] = [[(4 + code) * 5e-6 for code in range(8)] for _ in range(3)]
    raw["pump"]["dn_a"] = copy.deepcopy(raw["pump"]["up_a"])
    result = loop_gain.analyse(model_params.check(raw), 9, 0, 0)
    assert result["slope_a"] == pytest.approx(20e-6, rel=1e-9)
    assert not result["measured"]


def test_swapped_detector_sign_fails():
    raw = linear_params()
    raw["detector"][0]["charge_c"] = [-value for value in raw["detector"][0]["charge_c"]]
    with pytest.raises(loop_gain.LoopError):
        loop_gain.analyse(model_params.check(raw), 9, 0, 4)


def test_descending_oscillator_fails():
    raw = linear_params()
    raw["vco"]["frequency_hz"] = [list(reversed(row)) for row in raw["vco"]["frequency_hz"]]
    with pytest.raises(model_params.ParameterError):
        model_params.check(raw)


def test_band_that_misses_the_target_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.analyse(model_params.check(linear_params()), 11, 0, 4)


def test_kink_slope():
    current = 30e-6
    offset = np.arange(-200, 201, 5) * 1e-12
    inside = 5 * current * offset
    outside = np.sign(offset) * 5 * current * 20e-12 + current * (offset - np.sign(offset) * 20e-12)
    charge = np.where(np.abs(offset) <= 20e-12, inside, outside)
    zero = loop_gain.locked_offset(offset, charge)
    assert zero == pytest.approx(0.0, abs=1e-15)
    assert loop_gain.slope_at(offset, charge, zero) == pytest.approx(5 * current, rel=1e-9)
    assert loop_gain.slope_at(offset, charge, 100e-12) == pytest.approx(current, rel=1e-9)

    # a static charge moves the zero by 3 ps, inside the steep part
    shifted = charge - 5 * current * 3e-12
    zero = loop_gain.locked_offset(offset, shifted)
    assert zero == pytest.approx(3e-12, rel=1e-6)
    assert loop_gain.slope_at(offset, shifted, zero) == pytest.approx(5 * current, rel=1e-9)


def test_no_zero_fails():
    offset = np.arange(-100, 101, 5) * 1e-12
    with pytest.raises(loop_gain.LoopError):
        loop_gain.locked_offset(offset, 30e-6 * offset + 1e-14)


def test_hand_made_file_loads():
    params = model_params.load(CASES / "model_tt.json")
    assert params["corner"] == "tt"
    assert len(params["vco"]["frequency_hz"]) == 8


def test_garbled_and_missing_files_raise(tmp_path):
    with pytest.raises(model_params.ParameterError):
        model_params.load(CASES / "model_garbled.json")
    with pytest.raises(model_params.ParameterError):
        model_params.load(tmp_path / "absent.json")


@pytest.mark.parametrize("edit", [
    lambda raw: raw["filter"].pop("c2_f"),
    lambda raw: raw.pop("detector"),
    lambda raw: raw["vco"]["frequency_hz"].pop(),
    lambda raw: raw["pump"]["up_a"][1].pop(),
    lambda raw: raw["vco"]["vctrl_v"].reverse(),
    lambda raw: raw["detector"][0]["offset_s"].reverse(),
    lambda raw: raw["vco"]["frequency_hz"][3].__setitem__(2, float("nan")),
    lambda raw: raw["filter"].__setitem__("r_ohm", float("inf")),
    lambda raw: raw["filter"].__setitem__("r_ohm", "20k"),
    lambda raw: raw["vco"].pop("response"),
    lambda raw: raw["vco"]["response"].__setitem__("share", 2.5),
    lambda raw: raw["vco"]["response"].__setitem__("pole_s", -1e-9),
    lambda raw: raw["vco"]["response"].pop("pole_s"),
])
def test_bad_fields_raise(edit):
    raw = linear_params()
    edit(raw)
    with pytest.raises(model_params.ParameterError):
        model_params.check(raw)


def test_coarse_detector_table_raises():
    raw = linear_params()
    entry = raw["detector"][0]
    keep = [index for index, value in enumerate(entry["offset_s"]) if round(value * 1e12) % 10 == 0]
    entry["offset_s"] = [entry["offset_s"][index] for index in keep]
    entry["charge_c"] = [entry["charge_c"][index] for index in keep]
    with pytest.raises(model_params.ParameterError):
        model_params.check(raw)


def test_tables_written(tmp_path):
    params = model_params.check(linear_params())
    model_params.write_tables(params, tmp_path)
    lines = (tmp_path / "vco.txt").read_text().splitlines()
    assert int(lines[0]) == 5 and len(lines) == 11
    assert [float(value) for value in lines[-1].split()] == pytest.approx([0.0, 1e-9])
    detector = (tmp_path / "detector.txt").read_text().splitlines()
    assert len(detector) == 4 * 8
    assert [float(value) for value in detector[1].split()] == pytest.approx([0.6, 40e-6, 40e-6])
    assert int(detector[4]) == len(params["detector"][4]["offset_s"])


def curved_params(local=True):
    # f = f0 + a (v - 0.6) + b (v - 0.6)^2 + c (v - 0.6)^3 on the five-point table
    raw = linear_params()

    def curve(volts, band):
        x = volts - 0.6
        return 420e6 + band * 60e6 + 120e6 * x + 90e6 * x ** 2 + 60e6 * x ** 3

    raw["vco"]["frequency_hz"] = [[curve(v, band) for v in raw["vco"]["vctrl_v"]] for band in range(8)]
    target = 9 * REFERENCE_HZ
    roots = np.roots([60e6, 90e6, 120e6, 420e6 - target])
    lock = float(next(root.real for root in roots if abs(root.imag) < 1e-9)) + 0.6
    if local:
        centre = round(lock + 0.004, 3)
        points = [centre - 0.025, centre, centre + 0.025]
        raw["vco"]["local"] = [{"band": 0, "vctrl_v": points, "frequency_hz": [curve(v, 0) for v in points]}]
    slope = 120e6 + 2 * 90e6 * (lock - 0.6) + 3 * 60e6 * (lock - 0.6) ** 2
    return raw, lock, slope


def test_local_kvco_is_the_slope_at_lock():
    raw, lock, slope = curved_params()
    result = loop_gain.analyse(model_params.check(raw), 9, 0, 4)
    assert result["kvco_local"]
    assert result["vctrl_v"] == pytest.approx(lock, abs=1e-4)
    assert result["kvco_hz_per_v"] == pytest.approx(slope, rel=0.005)

    coarse, _, _ = curved_params(local=False)
    segment = loop_gain.analyse(model_params.check(coarse), 9, 0, 4)
    assert not segment["kvco_local"]
    assert abs(segment["kvco_hz_per_v"] / slope - 1) > 0.05


def test_local_points_leave_other_bands_alone():
    raw, _, _ = curved_params()
    params = model_params.check(raw)
    coarse = raw["vco"]["vctrl_v"]
    for band in range(1, 8):
        for volts in (0.45, 0.62, 0.8):
            assert model_params.interpolate(volts, params["vco"]["vctrl_v"], params["vco"]["frequency_hz"][band]) == \
                pytest.approx(model_params.interpolate(volts, coarse, raw["vco"]["frequency_hz"][band]), rel=1e-12)
    assert len(params["vco"]["vctrl_v"]) == 8


@pytest.mark.parametrize("edit", [
    lambda entry: entry["frequency_hz"].reverse(),
    lambda entry: entry["vctrl_v"].pop(),
    lambda entry: entry.__setitem__("band", 9),
    lambda entry: entry.__setitem__("vctrl_v", [0.3, 0.6, 0.9]),
    lambda entry: entry["frequency_hz"].__setitem__(1, float("nan")),
])
def test_bad_local_points_raise(edit):
    raw, _, _ = curved_params()
    edit(raw["vco"]["local"][0])
    with pytest.raises(model_params.ParameterError):
        model_params.check(raw)


def test_five_local_points_of_exactly_100_mv_pass_and_more_fail():
    # 0.682946 - 0.582946 reads 0.10000000000000009 in floating point
    raw, _, _ = curved_params()
    entry = raw["vco"]["local"][0]
    centre = 0.632946
    for span, accepted in ((0.025, True), (0.0255, False)):
        entry["vctrl_v"] = [round(centre + span * step, 6) for step in (-2, -1, 0, 1, 2)]
        entry["frequency_hz"] = [420e6 + 120e6 * (volts - 0.6) for volts in entry["vctrl_v"]]
        if accepted:
            model_params.check(raw)
        else:
            with pytest.raises(model_params.ParameterError, match="spans more than 100 mV"):
                model_params.check(raw)
