import shutil
from pathlib import Path

import pytest

import results

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/results_config.toml"
BLOCKS = ["signoff/pfd.toml", "signoff/charge_pump.toml"]
TABLE = [
    ("Lowest frequency of band 0", ["range_low"]),
    ("Highest frequency of band 7", ["range_high"]),
    ("Static phase error", ["static_phase_error"]),
    ("Bandwidth", ["bandwidth_low", "bandwidth_high"]),
    ("Lock time", ["lock_time"]),
    ("Detector pulse errors", ["spe_pulses"]),
]


def table(values):
    _, rows, _ = results.read_config(CONFIG, ROOT)
    results.read_values(CASES / values, rows)
    pending = results.read_pending(CASES / "results_pending")
    return {line.label: results.cells(line) for line in results.lines_of(TABLE, rows, pending)}, rows


def test_known_answer():
    cells, _ = table("results_values_known.csv")
    assert cells["Lowest frequency of band 0"] == ["Lowest frequency of band 0", "≤ 350 MHz", "341.3 MHz", "fast", "vco (topaz)", "schematic"]
    assert cells["Highest frequency of band 7"][1:4] == ["≥ 550 MHz", "571.4 MHz", "slow"]
    assert cells["Static phase error"][1:4] == ["±200 ps", "-150 ps", "slow, -40 °C"]
    assert cells["Bandwidth"][1:6] == ["1.2 to 3 MHz", "2.9 MHz", "fast", "model (topaz)", "model"]
    assert cells["Lock time"][1:3] == ["≤ 15 µs", "not built"]
    assert cells["Detector pulse errors"][1:3] == ["≤ 0", "0"]


def test_worst_in_either_order():
    known, _ = table("results_values_known.csv")
    reversed_, _ = table("results_values_reversed.csv")
    for label in ["Lowest frequency of band 0", "Highest frequency of band 7", "Static phase error", "Bandwidth"]:
        assert known[label] == reversed_[label]


def test_missed_row_is_marked():
    _, rows, _ = results.read_config(CONFIG, ROOT)
    rows["range_low"].values = [(349.0, "tt", "schematic"), (352.5, "fast", "schematic")]
    line = results.Line("Lowest frequency of band 0", [rows["range_low"]])
    assert results.cells(line)[2:4] == ["352.5 MHz, missed", "fast"]


def test_run_name():
    _, rows = table("results_values_known.csv")
    assert results.run_name("signoff/topaz.toml", rows, ["tt", "slow", "fast"]) == \
        "signoff run signoff/topaz.toml, schematic netlists, corners tt, slow and fast, 2 mismatch samples"


def test_missing_row_fails():
    with pytest.raises(ValueError, match="range_high"):
        table("results_values_missing_row.csv")


@pytest.mark.parametrize("name, words", [("results_values_garbled.csv", "57l.4"), ("results_values_short_line.csv", "4 fields")])
def test_garbled_line_fails(name, words):
    with pytest.raises(ValueError, match=words):
        table(name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        table(tmp_path / "values.csv")
    with pytest.raises(SystemExit):
        results.main(["results.py", "--run", str(tmp_path), "--config", "signoff/topaz.toml", "--root", str(ROOT)])


def test_rewrite_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    datasheet = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "results_readme.md", readme)
    shutil.copy(CASES / "results_datasheet.rst", datasheet)
    cells, rows = table("results_values_known.csv")
    lines = results.lines_of(TABLE, rows, results.read_pending(CASES / "results_pending"))
    results.rewrite(readme, results.markdown(lines, [("topaz", "signoff run x")]))
    results.rewrite(datasheet, results.restructured(lines, [("topaz", "signoff run x")]))
    text = readme.read_text()
    assert "old table" not in text and text.startswith("# project") and text.rstrip().endswith("## Use")
    assert "- topaz: `signoff run x`" in text
    assert "| Lowest frequency of band 0 | ≤ 350 MHz | 341.3 MHz | fast | vco (topaz) | schematic |" in text
    text = datasheet.read_text()
    assert "an old table" not in text and "Closed loop" in text
    assert "* topaz: ``signoff run x``" in text
    assert "   * - Static phase error\n     - ±200 ps\n     - -150 ps\n     - slow, -40 °C" in text


def test_rewrite_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# project\n\n## Results\n")
    with pytest.raises(ValueError, match="results start"):
        results.rewrite(path, ["table"])


def whole_run(tmp_path, values=None, pending="results_pending.txt"):
    """README and datasheet from a run folder that holds each configuration's values.csv under its name."""
    values = values or {"topaz": "results_values_whole_run.csv", "pfd": "results_values_pfd.csv",
                        "charge_pump": "results_values_charge_pump.csv"}
    for name, case in values.items():
        (tmp_path / "run" / name / "spec").mkdir(parents=True)
        shutil.copy(CASES / case, tmp_path / "run" / name / "spec" / "values.csv")
    readme = tmp_path / "README.md"
    datasheet = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "results_readme.md", readme)
    shutil.copy(CASES / "results_datasheet.rst", datasheet)
    results.main(["results.py", "--root", str(ROOT), "--run", str(tmp_path / "run"), "--config", CONFIG, *BLOCKS,
                  "--pending", str(CASES / pending), "--readme", str(readme), "--datasheet", str(datasheet)])
    return readme.read_text(), datasheet.read_text()


def test_whole_run_of_the_project(tmp_path):
    text, datasheet = whole_run(tmp_path)
    assert "- topaz: `signoff run tests/cases/results_config.toml, schematic netlists, corners tt, slow and fast, 5 mismatch samples`" in text
    assert "| Lowest frequency of band 0 | ≤ 350 MHz | 321.3 MHz | fast | vco (topaz) | schematic |" in text
    assert "| Static phase error, mismatch | ±200 ps | -27.9 ps | tt, sample 9 | spe (topaz) | schematic |" in text
    assert "| Lock time | ≤ 15 µs | not built |  | model (topaz) |  |" in text
    assert "| Half mode: lock error, settling run | ≤ 200 ps | 81 ps | slow | half_loop (topaz) | behavioural oscillator, schematic |" in text
    assert "| Half mode: lock time | ≤ 15 µs | not built |  | model (topaz) |  |" in text
    assert "   * - Preset switch resistance\n     - ≤ 2500 Ω\n     - 840 Ω\n     - slow, -40 °C" in datasheet
    assert "   * - Detector skipped cycles near 2π\n     - ≤ 0\n     - 0\n     - tt" in datasheet
    assert "   * - Dump node against vctrl through 10 ns one-sided pulses\n     - ≤ 20 mV\n     - 17.9 mV\n     - slow" in datasheet


def test_block_rows_from_their_own_runs(tmp_path):
    text, datasheet = whole_run(tmp_path)
    assert "- pfd: `signoff run signoff/pfd.toml, pfd extracted netlist, corners tt, slow and fast`" in text
    assert "- charge_pump: `signoff run signoff/charge_pump.toml, charge_pump extracted netlist, corners tt, slow and fast`" in text
    assert "| Detector up and dn pulse width at zero offset | 100 to 500 ps | 422.3 ps | slow | pfd_width (pfd) | extracted |" in text
    assert "| Pump up and down current difference | ≤ 10 % | 7.13 % | fast | pump_match (charge_pump) | extracted |" in text
    assert "* pfd: ``signoff run signoff/pfd.toml, pfd extracted netlist, corners tt, slow and fast``" in datasheet
    assert "     - 422.3 ps\n     - slow\n     - pfd_width (pfd)\n     - extracted" in datasheet


def test_block_worst_in_either_order(tmp_path):
    lines = (CASES / "results_values_pfd.csv").read_text().splitlines()
    reversed_ = tmp_path / "values.csv"
    reversed_.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    found = []
    for values in [CASES / "results_values_pfd.csv", reversed_]:
        _, rows, _ = results.read_config("signoff/pfd.toml", ROOT)
        results.read_values(values, rows)
        found.append(results.cells(results.Line("width", [rows["reset_width"]])))
    assert found[0] == found[1] == ["width", "100 to 500 ps", "422.3 ps", "slow", "pfd_width (pfd)", "extracted"]


@pytest.mark.parametrize("name", ["topaz", "pfd", "charge_pump"])
def test_missing_run_of_a_configuration_fails(tmp_path, name):
    values = {"topaz": "results_values_whole_run.csv", "pfd": "results_values_pfd.csv",
              "charge_pump": "results_values_charge_pump.csv"}
    del values[name]
    with pytest.raises(SystemExit, match=f"{name}/spec/values.csv"):
        whole_run(tmp_path, values)


def test_swapped_block_runs_fail(tmp_path):
    values = {"topaz": "results_values_whole_run.csv", "pfd": "results_values_charge_pump.csv",
              "charge_pump": "results_values_pfd.csv"}
    with pytest.raises(SystemExit, match="no row current_match"):
        whole_run(tmp_path, values)


def test_garbled_block_line_fails(tmp_path):
    values = {"topaz": "results_values_whole_run.csv", "pfd": "results_values_pfd_garbled.csv",
              "charge_pump": "results_values_charge_pump.csv"}
    with pytest.raises(SystemExit, match="line 4: no number in '41b.7'"):
        whole_run(tmp_path, values)


def test_block_run_without_values_fails():
    _, rows, corners = results.read_config("signoff/pfd.toml", ROOT)
    with pytest.raises(ValueError, match="signoff/pfd.toml: the run has no value"):
        results.run_name("signoff/pfd.toml", rows, corners)


@pytest.mark.parametrize("key, fails", [("", True), ("topaz:spec:reset_width", True), ("pfd:spec:current_match", True),
                                        ("pfd:spec:reset_width", False), ("pfd:spec:*", False), ("*:spec:reset_width", False)])
def test_block_row_without_value(tmp_path, key, fails):
    _, rows, _ = results.read_config("signoff/pfd.toml", ROOT)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    results.read_values(tmp_path / "values.csv", rows)
    (tmp_path / "pending").write_text(f"{key}  no layout yet\n" if key else "")
    pending = results.read_pending(tmp_path / "pending")
    table = [("width", ["reset_width"])]
    if fails:
        with pytest.raises(ValueError, match="pfd:reset_width has no value"):
            results.lines_of(table, rows, pending)
    else:
        assert results.cells(results.lines_of(table, rows, pending)[0])[2] == "not built"


def test_stretch_row_is_labelled(tmp_path):
    _, rows, _ = results.read_config(CONFIG, ROOT)
    assert rows["jitter_stretch"].stretch and not rows["jitter"].stretch
    for name in ["jitter", "jitter_stretch"]:
        rows[name].values = [(29.3, "slow", "schematic")]
    binding = results.cells(results.Line("Jitter", [rows["jitter"]]))
    stretch = results.cells(results.Line("Jitter", [rows["jitter_stretch"]]))
    assert binding[:3] == ["Jitter", "≤ 12 ps", "29.3 ps, missed"]
    assert stretch[:3] == ["Jitter (stretch row)", "≤ 10 ps", "29.3 ps, stretch not met"]
    rows["jitter_stretch"].values = [(9.5, "slow", "schematic")]
    assert results.cells(results.Line("Jitter", [rows["jitter_stretch"]]))[2] == "9.5 ps"
    text, _ = whole_run(tmp_path)
    assert "| Jitter, 10 kHz to 25 MHz | ≤ 12 ps | 29.3 ps, missed | slow | model (topaz) | model |" in text
    assert "| Jitter, 10 kHz to 25 MHz (stretch row) | ≤ 10 ps | 29.3 ps, stretch not met | slow | model (topaz) | model |" in text
    assert "A stretch row gates nothing" in text


def test_flow_lines_are_separate(tmp_path):
    text, _ = whole_run(tmp_path)
    assert "| Flow setup slack | ≥ 0 ns | 2.43 ns | tt | flow (topaz) | routed |" in text
    assert "| Flow hold slack | ≥ 0 ns | 0.067 ns | tt | flow (topaz) | routed |" in text
    assert "Flow slack" not in text


def test_row_in_two_configurations_fails():
    _, first, _ = results.read_config("signoff/pfd.toml", ROOT)
    _, second, _ = results.read_config("signoff/pfd.toml", ROOT)
    second["reset_width"].config = "other"
    with pytest.raises(ValueError, match="reset_width in both pfd and other"):
        results.merge([first, second])


def test_model_bench_block_figures_are_schematic():
    gain = results.Row("pfd_gain_low", "model.slope_ratio_min", "", 0.8, None, [(1.1, "tt", "schematic")])
    margin = results.Row("phase_margin", "model.pm_min_deg", "deg", 50, None, [(57.0, "tt", "schematic")])
    assert results.Line("gain", [gain]).source == "schematic"
    assert results.Line("margin", [margin]).source == "model"


def test_model_comparison_names_both():
    agreement = results.Row("model_agreement", "loop.step_error_pct", "%", None, 20, [(14.8, "slow", "schematic")])
    assert results.Line("agreement", [agreement]).source == "model, schematic"


def test_drawn_cells_make_a_run_extracted(tmp_path):
    config = tmp_path / "drawn.toml"
    config.write_text('[library]\ncells = ["pfd", "bias"]\n\n[[cell]]\nname = "pfd"\nlayout = "build/gds/pfd.gds"\n\n'
                      '[[bench]]\nname = "spe"\ncell = ["pfd", "bias"]\n\n[[bench]]\nname = "bias_ref"\ncell = "bias"\n\n'
                      '[[spec]]\nname = "static_phase_error"\nfigure = "spe.spe_ps"\nmin = -200\nmax = 200\n\n'
                      '[[spec]]\nname = "bias_tracking"\nfigure = "bias_ref.iref_ratio"\nmin = 0.95\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nstatic_phase_error,tt,-12.5,ps,schematic\n"
                      "bias_tracking,tt,1.0,,schematic\n")
    name, rows, corners = results.read_config(config.name, tmp_path)
    assert name == "drawn"
    results.read_values(values, rows)
    assert rows["static_phase_error"].values == [(-12.5, "tt", "extracted")]
    assert rows["bias_tracking"].values == [(1.0, "tt", "schematic")]
    assert results.run_name("drawn.toml", rows, ["tt"]) == \
        "signoff run drawn.toml, pfd extracted and schematic netlists, corner tt"
