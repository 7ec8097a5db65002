#!/usr/bin/env python3
"""Results tables of README.md and doc/datasheet.rst from a whole signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

# figures of the real-number model; the model bench's other figures are block
# measurements on the netlists
MODEL_FIGURES = {"model.lock_time_us", "model.bw_min_mhz", "model.bw_max_mhz", "model.pm_min_deg",
                 "model.jitter_ps", "model.failed_cases"}
# comparisons of the model with the transistor loop
COMPARISON_FIGURES = {"loop.step_error_pct", "loop.small_step_error_pct"}
# the settling run of half mode, with a behavioural ring, halver and divider
BEHAVIOURAL_FIGURES = {"half_loop.half_lock_error_ps"}
# benches that simulate no netlist, and what they run instead
SOURCE_BENCHES = {"logic": "RTL", "flow": "routed"}
UNITS = {"us": "µs", "deg": "°", "ohm": "Ω"}

# rows of the specification, in the order of the README
SPECIFICATION = [
    ("Lowest frequency of band 0", ["range_low"]),
    ("Highest frequency of band 7", ["range_high"]),
    ("Least band overlap", ["band_overlap"]),
    ("Lock error, transistor loop at tt", ["lock_typical"]),
    ("Lock error, transistor loop at every corner", ["lock_corners"]),
    ("Power at 550 MHz", ["power"]),
    ("Static phase error", ["static_phase_error"]),
    ("Static phase error, mismatch", ["static_phase_error_mismatch"]),
    ("Duty cycle error", ["duty_cycle"]),
    ("Duty cycle error, mismatch", ["duty_cycle_mismatch"]),
    ("Reference spur", ["reference_spur"]),
    ("Detector up and dn pulse width at zero offset", ["reset_width"]),
    ("Pump up and down current difference", ["current_match"]),
    ("Lock time", ["lock_time"]),
    ("Bandwidth (unity-gain frequency of the open loop)", ["bandwidth_low", "bandwidth_high"]),
    ("Phase margin", ["phase_margin"]),
    ("Jitter, 10 kHz to 25 MHz", ["jitter"]),
    ("Jitter, 10 kHz to 25 MHz", ["jitter_stretch"]),
    ("Model against transistor loop", ["model_agreement"]),
    ("Self-checking loop bench", ["self_check"]),
    ("Logic bench and reset test", ["logic_bench", "logic_reset"]),
    ("Flow setup slack", ["flow_setup_slack"]),
    ("Flow hold slack", ["flow_hold_slack"]),
    ("Flow violations", ["flow_violations"]),
    ("Half mode: lowest ring frequency of band 0, high range", ["half_range_low"]),
    ("Half mode: highest ring frequency of band 7, high range", ["half_range_high"]),
    ("Half mode: least band overlap, high range", ["half_band_overlap"]),
    ("Half mode: duty cycle error", ["half_duty_cycle"]),
    ("Half mode: duty cycle error, mismatch", ["half_duty_cycle_mismatch"]),
    ("Half mode: duty cycle error", ["half_duty_cycle_stretch"]),
    ("Half mode: reference spur", ["half_reference_spur"]),
    ("Half mode: power at 550 MHz", ["half_power"]),
    ("Half mode: lock error, settling run", ["half_lock"]),
    ("Half mode: cycles with a wrong count, ten cycles on transistors", ["half_count"]),
    ("Half mode: corrections of the wrong sign, ten cycles on transistors", ["half_sign"]),
    ("Half mode: lock time", ["half_lock_time"]),
    ("Half mode: bandwidth (unity-gain frequency of the open loop)", ["half_bandwidth_low", "half_bandwidth_high"]),
    ("Half mode: phase margin", ["half_phase_margin"]),
    ("Half mode: jitter, 10 kHz to 25 MHz", ["half_jitter"]),
    ("Half mode: lock after a change of mode", ["half_mode_change"]),
]

# rows of the design review, the project's own
OWN = [
    ("Model against transistor loop once the phase error is under 100 ps", ["small_step_agreement"]),
    ("Divider exact at 1.2 times band 7, N = 7 and 11", ["divider_speed_n7", "divider_speed_n11"]),
    ("Divider output high time, N = 7 and 11", ["divider_high_time_n7", "divider_high_time_n11"]),
    ("Divider dynamic nodes hold at 200 MHz", ["divider_hold_n7", "divider_hold_n11"]),
    ("Detector and pump slope within ±50 ps over slope beyond 0.5 ns", ["pfd_gain_low", "pfd_gain_high"]),
    ("Pump code steps against (4 + code)/4 times code 0", ["pump_code_steps"]),
    ("vctrl 32 cycles after preset, from 1.1 V", ["preset_settle"]),
    ("Preset switch resistance", ["preset_switch"]),
    ("Dump node against vctrl through 10 ns one-sided pulses", ["pump_dump"]),
    ("Least phase margin at the slow corner", ["phase_margin_slow"]),
    ("Detector runs with other than one up and one dn pulse", ["spe_pulses", "spe_pulses_mismatch"]),
    ("Detector cases of wrong sign, -1.5π to 1.5π", ["pfd_wrong_sign"]),
    ("Detector cases of wrong sign near 2π", ["pfd_wrong_sign_wrap"]),
    ("Detector cycles of wrong sign at ±7 % frequency", ["pfd_wrong_sign_frequency"]),
    ("Detector skipped cycles, -1.5π to 1.5π", ["pfd_skipped_cycles"]),
    ("Detector skipped cycles near 2π", ["pfd_skipped_cycles_wrap"]),
    ("Detector double pulses, -1.5π to 1.5π", ["pfd_double_pulses"]),
    ("Detector double pulses near 2π", ["pfd_double_pulses_wrap"]),
    ("iref against 5 µA · (vdd/1.2 V) · (R at tt/R)", ["bias_tracking"]),
    ("Bias start-up on a 1 µs ramp", ["bias_startup_ramp"]),
    ("Bias start-up after a supply step", ["bias_startup_step"]),
]

MARKERS = {
    ".md": ("<!-- results start -->", "<!-- results end -->"),
    ".rst": (".. results start", ".. results end"),
}


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    min: float = None
    max: float = None
    values: list = field(default_factory=list)
    drawn: list = field(default_factory=list)
    config: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0)


@dataclass
class Line:
    label: str
    rows: list

    @property
    def measured(self):
        return [(value, where, row) for row in self.rows for value, where, _ in row.values]

    @property
    def worst(self):
        return min(self.measured, key=lambda item: item[2].margin(item[0]))

    @property
    def benches(self):
        return list(dict.fromkeys(f"{row.bench} ({row.config})" for row in self.rows))

    @property
    def stretch(self):
        return all(row.stretch for row in self.rows)

    @property
    def source(self):
        kinds = set()
        for row in self.rows:
            for _, _, netlist in row.values:
                if row.figure in MODEL_FIGURES:
                    kinds.add("model")
                elif row.figure in COMPARISON_FIGURES:
                    kinds |= {"model", netlist}
                elif row.figure in BEHAVIOURAL_FIGURES:
                    kinds |= {"behavioural oscillator", netlist}
                else:
                    kinds.add(SOURCE_BENCHES.get(row.bench, netlist))
        return ", ".join(sorted(kinds))


def read_config(config, root="."):
    """The name of a configuration, its [[spec]] rows by name and its corner names, with the files it includes.

    The name is the configuration's own, else its file's, as signoff names the run's
    folder and the keys of the pending list. A row whose bench simulates a cell with a
    layout keeps the names of those cells in drawn, because signoff's values name the
    netlist of such a run schematic whenever any of its cells is one.
    """
    rows, corners, todo = {}, [], [Path(root) / config]
    bench_cells, layouts = {}, {}
    name = None
    while todo:
        path = todo.pop(0)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"{path}: {error}") from None
        if name is None:
            name = data.get("name", Path(config).stem)
        included = data.get("include", [])
        todo += [Path(root) / file for file in ([included] if isinstance(included, str) else included)]
        corners += [entry["name"] for entry in data.get("corner", []) if "name" in entry]
        for entry in data.get("bench", []):
            cells = entry.get("cell", [])
            bench_cells[entry.get("name")] = [cells] if isinstance(cells, str) else list(cells)
        library = data.get("library", {})
        for cell in library.get("cells", []):
            if library.get("layout"):
                layouts.setdefault(cell, True)
        for entry in data.get("cell", []):
            layouts[entry.get("name")] = bool(entry.get("layout"))
        for entry in data.get("spec", []):
            try:
                rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"), entry.get("max"),
                                          stretch=bool(entry.get("stretch")))
            except KeyError as error:
                raise ValueError(f"{path}: a [[spec]] row without {error}") from None
    for row in rows.values():
        row.drawn = [cell for cell in bench_cells.get(row.bench, []) if layouts.get(cell)]
        row.config = name
    return name, rows, corners


def read_pending(path):
    """Rows of the specification on the pending list, as {(configuration, row): reason}; either may hold *."""
    pending = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"([^\s:]+):spec:(\S+)\s+(.*)", line)
        if match:
            pending[match[1], match[2]] = match[3]
    return pending


def is_pending(row, pending):
    return any(fnmatchcase(row.config, config) and fnmatchcase(row.name, name) for config, name in pending)


def read_values(path, rows):
    """Attach every line of values.csv to its row."""
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: no header row,where,value,unit,netlist")
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != 5:
            raise ValueError(f"{path}, line {number}: {len(fields)} fields")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}, line {number}: no number in '{text}'") from None
        if name not in rows:
            raise ValueError(f"{path}, line {number}: no row {name} in the configuration")
        if not math.isfinite(value) or not where or not netlist:
            raise ValueError(f"{path}, line {number}: incomplete line")
        if netlist == "layout" or netlist == "schematic" and rows[name].drawn:
            netlist = "extracted"
        rows[name].values.append((value, where, netlist))


def merge(runs):
    """The rows of several configurations by name; a name may stand in one only."""
    rows = {}
    for own in runs:
        for name, row in own.items():
            if name in rows:
                raise ValueError(f"row {name} in both {rows[name].config} and {row.config}")
            rows[name] = row
    return rows


def lines_of(table, rows, pending):
    """The table's lines; a row with no value must be on the pending list under its own configuration."""
    lines = []
    for label, names in table:
        missing = [name for name in names if name not in rows]
        if missing:
            raise ValueError(f"no row {', '.join(missing)} in any configuration")
        unmeasured = [f"{rows[name].config}:{name}" for name in names if not rows[name].values and not is_pending(rows[name], pending)]
        if unmeasured:
            raise ValueError(f"row {', '.join(unmeasured)} has no value in the run and is not pending")
        lines.append(Line(label, [rows[name] for name in names]))
    return lines


def number(value):
    if value == int(value) and abs(value) < 1e6 or abs(value) >= 1000:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.3g}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def with_unit(text, unit):
    if not unit:
        return text
    return text + ("" if unit == "deg" else " ") + unit_text(unit)


def limit(line):
    low = next((row.min for row in line.rows if row.min is not None), None)
    high = next((row.max for row in line.rows if row.max is not None), None)
    unit = line.rows[0].unit
    if low is not None and high is not None:
        text = f"±{number(high)}" if low == -high else f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"≤ {number(high)}"
    else:
        text = f"≥ {number(low)}"
    return with_unit(text, unit)


def place(where):
    """'slow temp=-40 sample 3' as 'slow, -40 °C, sample 3'."""
    words = where.split()
    parts, index = [words[0]], 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 2
            continue
        name, _, value = word.partition("=")
        parts.append({"temp": f"{value} °C", "vdd": f"{value} V"}.get(name, word))
        index += 1
    return ", ".join(parts)


def cells(line):
    label = f"{line.label} (stretch row)" if line.stretch else line.label
    if not line.measured:
        return [label, limit(line), "not built", "", ", ".join(line.benches), ""]
    value, where, row = line.worst
    result = with_unit(number(value), row.unit)
    if row.margin(value) < 0:
        result += ", stretch not met" if row.stretch else ", missed"
    return [label, limit(line), result, place(where), ", ".join(line.benches), line.source]


HEADER = ["Row", "Specification", "Result", "Worst at", "Bench", "From"]


def run_name(config, rows, corners):
    measured = [(where, netlist, row) for row in rows.values() for _, where, netlist in row.values]
    if not measured:
        raise ValueError(f"{config}: the run has no value")
    ran = {where.split()[0] for where, _, _ in measured}
    corners = [corner for corner in corners if corner in ran] + sorted(ran - set(corners))
    netlists = sorted({netlist for _, netlist, row in measured if row.figure not in MODEL_FIGURES and row.bench not in SOURCE_BENCHES})
    drawn = sorted({cell for row in rows.values() for cell in row.drawn if row.values})
    if drawn and "extracted" in netlists:
        netlists = [f"{' and '.join(drawn)} extracted" if netlist == "extracted" else netlist for netlist in netlists]
    noun = "netlist" if netlists == [f"{cell} extracted" for cell in drawn] and len(drawn) == 1 else "netlists"
    samples = {where.split("sample ")[1] for where, _, _ in measured if "sample " in where}
    text = f"signoff run {config}, {' and '.join(netlists)} {noun}, corners {', '.join(corners[:-1])} and {corners[-1]}" \
        if len(corners) > 1 else f"signoff run {config}, {' and '.join(netlists)} {noun}, corner {corners[0]}"
    if samples:
        text += f", {len(samples)} mismatch samples"
    return text


def preamble(lines):
    text = "Each result is the worst over the corners and samples of its rows, in the run of the configuration named beside its bench."
    if any(line.stretch for line in lines):
        text += " A stretch row gates nothing, so a result outside it reads \"stretch not met\" and is no failure."
    return text


def markdown(lines, names):
    text = [preamble(lines), ""]
    text += [f"- {config}: `{name}`" for config, name in names]
    text.append("")
    text.append("| " + " | ".join(HEADER) + " |")
    text.append("|" + "---|" * len(HEADER))
    text += ["| " + " | ".join(cells(line)) + " |" for line in lines]
    return text


def restructured(lines, names):
    text = [preamble(lines), ""]
    text += [f"* {config}: ``{name}``" for config, name in names]
    text += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 30 14 16 14 16 10", ""]
    for row in [HEADER] + [cells(line) for line in lines]:
        text += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return text


def rewrite(path, table):
    """Put the table between the file's two markers."""
    path = Path(path)
    start, end = MARKERS[path.suffix]
    text = path.read_text().split("\n")
    try:
        first, last = text.index(start), text.index(end)
    except ValueError:
        raise ValueError(f"{path}: no lines '{start}' and '{end}'") from None
    if last < first:
        raise ValueError(f"{path}: '{end}' comes before '{start}'")
    path.write_text("\n".join(text[:first + 1] + [""] + table + [""] + text[last:]))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff", help="folder of the whole run, with NAME/spec/values.csv for each configuration")
    parser.add_argument("--root", default=".", help="the project's root, where the configurations' paths start")
    parser.add_argument("--config", nargs="+", default=["signoff/topaz.toml", "signoff/pfd.toml", "signoff/charge_pump.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args(argv[1:])
    try:
        runs, names = [], []
        for config in args.config:
            name, rows, corners = read_config(config, args.root)
            read_values(Path(args.run) / name / "spec" / "values.csv", rows)
            runs.append(rows)
            names.append((name, run_name(config, rows, corners)))
        rows = merge(runs)
        pending = read_pending(args.pending)
        rewrite(args.readme, markdown(lines_of(SPECIFICATION, rows, pending), names))
        rewrite(args.datasheet, restructured(lines_of(SPECIFICATION + OWN, rows, pending), names))
    except (OSError, ValueError) as error:
        raise SystemExit(f"results: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
