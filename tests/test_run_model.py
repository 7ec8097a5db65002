import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gain  # noqa: E402
import params as model_params  # noqa: E402
import run_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HAND_MADE = CASES / "model_tt.json"


def lock_record(ratio, band, icp, rise_s, settled_s, failures=0):
    return {"name": f"lock_n{ratio}", "failures": failures, "lines": [],
            "figures": {"band": str(band), "icp": str(icp), "lock_rise_s": str(rise_s),
                        "settled_s": str(settled_s), "clk_out_max_hz": "6e8"}}


def test_worst_in_both_orders():
    rows = [{"bw_mhz": 1.5, "pm_deg": 61.0, "lock_time_us": 9.0},
            {"bw_mhz": 2.5, "pm_deg": 52.0, "lock_time_us": 12.0}]
    for ordered in (rows, rows[::-1]):
        figures = run_model.worst(dict(enumerate(ordered)))
        assert figures == {"lock_time_us": 12.0, "bw_min_mhz": 1.5, "bw_max_mhz": 2.5, "pm_min_deg": 52.0}


def test_lock_time_is_the_later_of_flag_and_phase():
    params = model_params.load(HAND_MADE)
    bands = {7: 2, 8: 3, 9: 4, 10: 4, 11: 5}
    records = [lock_record(ratio, bands[ratio], 2, 9e-6, 6e-6) for ratio in run_model.RATIOS]
    records[2] = lock_record(9, 4, 2, 9e-6, 11e-6)
    records[3] = lock_record(10, 4, 2, 10e-6, 3e-6)
    result = run_model.summarise(params, records)
    assert result["per_ratio"][9]["lock_time_us"] == pytest.approx(11.0)
    assert result["per_ratio"][10]["lock_time_us"] == pytest.approx(10.0)
    assert result["lock_time_us"] == pytest.approx(11.0)
    assert result["failed_cases"] == 0
    expected = loop_gain.analyse(params, 7, 2, 2)["bw_hz"] / 1e6
    assert result["per_ratio"][7]["bw_mhz"] == pytest.approx(expected)


def test_failed_lock_leaves_no_worst_figure():
    params = model_params.load(HAND_MADE)
    bands = {7: 2, 8: 3, 9: 4, 10: 4, 11: 5}
    records = [lock_record(ratio, bands[ratio], 2, 9e-6, 6e-6) for ratio in run_model.RATIOS]
    records[0] = {"name": "lock_n7", "failures": 1, "figures": {}, "lines": []}
    result = run_model.summarise(params, records)
    assert result["failed_cases"] == 1
    assert "lock_time_us" not in result and "bw_min_mhz" not in result


def test_parse_output():
    record = run_model.parse_output("x", ["case = lock", "band = 4", "failures = 0"], 0)
    assert record["failures"] == 0 and record["figures"] == {"band": "4"}
    assert run_model.parse_output("x", ["failures = 2"], 0)["failures"] == 2
    with pytest.raises(run_model.ModelError):
        run_model.parse_output("x", ["band = 4"], 0)
    with pytest.raises(run_model.ModelError):
        run_model.parse_output("x", ["failures = two"], 0)
    with pytest.raises(run_model.ModelError):
        run_model.parse_output("x", ["watchdog: 5000 reference cycles", "failures = 0"], 0)
    with pytest.raises(run_model.ModelError):
        run_model.parse_output("x", ["failures = 0"], 1)


def test_sweep_crosses_one_band_step():
    params = model_params.load(HAND_MADE)
    for ratio in run_model.SWEEP_RATIOS:
        scales = run_model.sweep_scales(params, ratio)
        target = ratio * params["reference_hz"]
        lows = [target / scale for scale in scales]
        assert lows[1] - lows[0] == pytest.approx(1e6)
        band = max(b for b in range(7) if run_model.band_at_half(params, b) <= target)
        assert lows[0] == pytest.approx(run_model.band_at_half(params, band))
        assert lows[-1] >= run_model.band_at_half(params, band + 1)


def test_step_response(tmp_path):
    params = model_params.load(HAND_MADE)
    vctrl, _ = loop_gain.lock_point(params, 5, 550e6)
    record = run_model.step_response(HAND_MADE, tmp_path, 11, 5, 2, vctrl, 2e-9, 2.5e-6)
    offsets = record["offset_s"]
    assert len(offsets) >= 120
    # the reference comes late, so div_out leads and the error is negative
    assert offsets[0] == pytest.approx(-2e-9, abs=1e-12)
    assert offsets[1] > offsets[0]
    assert all(abs(value) < 10e-12 for value in offsets[-20:])
    times = record["time_s"]
    assert times[1] - times[0] == pytest.approx(20e-9, rel=1e-6)


def step_file(tmp_path, band=5, code=2, change=None):
    """The hand-made file cut to one band and code, the scope of the loop bench's own file."""
    raw = json.loads(HAND_MADE.read_text())
    step = copy.deepcopy(raw)
    step.update(scope="step", step={"band": band, "code": code, "reach_s": 2e-9})
    step["vco"].update(bands=[band], frequency_hz=[raw["vco"]["frequency_hz"][band]])
    step["pump"]["codes"] = [code]
    for side in ("up_a", "dn_a"):
        step["pump"][side] = [[row[code]] for row in raw["pump"][side]]
    step["detector"] = [entry for entry in raw["detector"] if entry["code"] == code]
    del step["preset"]
    if change:
        change(step)
    path = tmp_path / "step.json"
    path.write_text(json.dumps(step))
    return path


def test_step_file_gives_the_same_response(tmp_path):
    params = model_params.load(HAND_MADE)
    vctrl, _ = loop_gain.lock_point(params, 5, 550e6)
    whole = run_model.step_response(HAND_MADE, tmp_path / "whole", 11, 5, 2, vctrl, 2e-9, 1e-6)
    cut = run_model.step_response(step_file(tmp_path), tmp_path / "cut", 11, 5, 2, vctrl, 2e-9, 1e-6)
    assert cut == whole
    tables = tmp_path / "cut" / "tables"
    rows = (tables / "vco.txt").read_text().splitlines()
    assert set(rows[2].split()) == {"0.000000000e+00"} and set(rows[7].split()) != {"0.000000000e+00"}


def test_step_file_serves_its_own_step_alone(tmp_path):
    path = step_file(tmp_path)
    with pytest.raises(run_model.ModelError):
        run_model.run(path, tmp_path / "cases")
    for band, icp, step in ((4, 2, 2e-9), (5, 3, 2e-9), (5, 2, 3e-9)):
        with pytest.raises(run_model.ModelError):
            run_model.step_response(path, tmp_path / "other", 11, band, icp, 0.7, step, 1e-6)


@pytest.mark.parametrize("change", [
    lambda step: step["vco"].update(bands=[4]),
    lambda step: step["vco"].update(frequency_hz=step["vco"]["frequency_hz"] * 2),
    lambda step: step["pump"].update(codes=[2, 3]),
    lambda step: step.update(detector=[dict(step["detector"][0], **{
        key: [value for offset, value in zip(step["detector"][0]["offset_s"], step["detector"][0][key])
              if abs(offset) < 1.9e-9] for key in ("offset_s", "charge_c")})]),
    lambda step: step["step"].update(code=5),
    lambda step: step.update(preset={"vctrl_v": 0.6}),
    lambda step: step.pop("step"),
    lambda step: step.update(scope="loop"),
])
def test_bad_step_file_raises(tmp_path, change):
    with pytest.raises(model_params.ParameterError):
        model_params.load(step_file(tmp_path, change=change))


@pytest.mark.parametrize("vctrl", [0.30, 1.2])
def test_acquisition_from_a_frequency_error(tmp_path, vctrl):
    # band 5 runs about 12 % slow at 0.30 V and 21 % fast at vdd against 550 MHz
    record = run_model.step_response(HAND_MADE, tmp_path, 11, 5, 2, vctrl, 2e-9, 4e-6)
    offsets = record["offset_s"]
    assert max(abs(value) for value in offsets) > 5e-9
    assert all(abs(value) < 10e-12 for value in offsets[-20:])


def test_garbled_table_raises(tmp_path):
    params, tables, binary = run_model.prepare(HAND_MADE, tmp_path)
    text = (tables / "vco.txt").read_text()
    (tables / "vco.txt").write_text(text[: len(text) // 2])
    with pytest.raises(run_model.ModelError):
        run_model.run_case(binary, tables, "lock_n9", ["+case=lock", "+ratio=9"])


def test_lock_case_picks_the_nearer_band(tmp_path):
    params, tables, binary = run_model.prepare(HAND_MADE, tmp_path)
    record = run_model.run_case(binary, tables, "lock_n9", ["+case=lock", "+ratio=9"])
    assert record["failures"] == 0
    # band 3 runs 414.7 MHz and band 4 472.7 MHz at vdd/2, so band 4 is nearer 450 MHz
    assert record["figures"]["band"] == "4"
    assert float(record["figures"]["lock_rise_s"]) < 15e-6


@pytest.mark.parametrize("jump_ns, fires", [(1.5, True), (0.6, False)])
def test_lock_assertion(tmp_path, jump_ns, fires):
    # a late reference edge inside the logic's 2 ns window keeps locked high
    params, tables, binary = run_model.prepare(HAND_MADE, tmp_path)
    record = run_model.run_case(binary, tables, "jump", ["+case=phase_jump", "+ratio=9", f"+jump_ns={jump_ns}"])
    fired = any("assertion failed" in line for line in record["lines"])
    assert fired == fires
    assert (record["failures"] > 0) == fires
