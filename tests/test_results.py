import shutil
from pathlib import Path

import pytest

import results

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/results_config.toml"
TABLE = [
    ("Lowest frequency of band 0", ["range_low"]),
    ("Highest frequency of band 7", ["range_high"]),
    ("Static phase error", ["static_phase_error"]),
    ("Bandwidth", ["bandwidth_low", "bandwidth_high"]),
    ("Lock time", ["lock_time"]),
    ("Detector pulse errors", ["spe_pulses"]),
]


def table(values):
    rows, _ = results.read_config(CONFIG, ROOT)
    results.read_values(CASES / values, rows)
    pending = results.read_pending(CASES / "results_pending")
    return {line.label: results.cells(line) for line in results.lines_of(TABLE, rows, pending)}, rows


def test_known_answer():
    cells, _ = table("results_values_known.csv")
    assert cells["Lowest frequency of band 0"] == ["Lowest frequency of band 0", "≤ 350 MHz", "341.3 MHz", "fast", "vco", "schematic"]
    assert cells["Highest frequency of band 7"][1:4] == ["≥ 550 MHz", "571.4 MHz", "slow"]
    assert cells["Static phase error"][1:4] == ["±200 ps", "-150 ps", "slow, -40 °C"]
    assert cells["Bandwidth"][1:6] == ["1.2 to 3 MHz", "2.9 MHz", "fast", "model", "model"]
    assert cells["Lock time"][1:3] == ["≤ 15 µs", "not built"]
    assert cells["Detector pulse errors"][1:3] == ["≤ 0", "0"]


def test_worst_in_either_order():
    known, _ = table("results_values_known.csv")
    reversed_, _ = table("results_values_reversed.csv")
    for label in ["Lowest frequency of band 0", "Highest frequency of band 7", "Static phase error", "Bandwidth"]:
        assert known[label] == reversed_[label]


def test_missed_row_is_marked():
    rows, _ = results.read_config(CONFIG, ROOT)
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
    results.rewrite(readme, results.markdown(lines, "signoff run x"))
    results.rewrite(datasheet, results.restructured(lines, "signoff run x"))
    text = readme.read_text()
    assert "old table" not in text and text.startswith("# project") and text.rstrip().endswith("## Use")
    assert "| Lowest frequency of band 0 | ≤ 350 MHz | 341.3 MHz | fast | vco | schematic |" in text
    text = datasheet.read_text()
    assert "an old table" not in text and "Closed loop" in text
    assert "   * - Static phase error\n     - ±200 ps\n     - -150 ps\n     - slow, -40 °C" in text


def test_rewrite_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# project\n\n## Results\n")
    with pytest.raises(ValueError, match="results start"):
        results.rewrite(path, ["table"])


def test_whole_run_of_the_project(tmp_path):
    run = tmp_path / "spec"
    run.mkdir()
    shutil.copy(CASES / "results_values_whole_run.csv", run / "values.csv")
    readme = tmp_path / "README.md"
    datasheet = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "results_readme.md", readme)
    shutil.copy(CASES / "results_datasheet.rst", datasheet)
    results.main(["results.py", "--root", str(ROOT), "--run", str(run), "--config", "tests/cases/results_config.toml",
                  "--pending", str(CASES / "results_pending.txt"),
                  "--readme", str(readme), "--datasheet", str(datasheet)])
    text = readme.read_text()
    assert "From `signoff run tests/cases/results_config.toml, schematic netlists, corners tt, slow and fast, 5 mismatch samples`." in text
    assert "| Lowest frequency of band 0 | ≤ 350 MHz | 321.3 MHz | fast | vco | schematic |" in text
    assert "| Static phase error, mismatch | ±200 ps | -27.9 ps | tt, sample 9 | spe | schematic |" in text
    assert "| Lock time | ≤ 15 µs | not built |  | model |  |" in text
    text = datasheet.read_text()
    assert "   * - Preset switch resistance\n     - ≤ 2500 Ω\n     - 840 Ω\n     - slow, -40 °C" in text
    assert "   * - Detector skipped cycles near 2π\n     - ≤ 0\n     - 0\n     - tt" in text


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
    rows, corners = results.read_config(config.name, tmp_path)
    results.read_values(values, rows)
    assert rows["static_phase_error"].values == [(-12.5, "tt", "extracted")]
    assert rows["bias_tracking"].values == [(1.0, "tt", "schematic")]
    assert results.run_name("drawn.toml", rows, ["tt"]) == \
        "signoff run drawn.toml, pfd extracted and schematic netlists, corner tt"
