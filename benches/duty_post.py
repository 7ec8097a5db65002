#!/usr/bin/env python3
"""Duty cycle at the output and the oscillator tap in both modes, from the files of benches/duty.spice."""

import os
import sys
from pathlib import Path

import duty_cycle

BANDS = range(8)
POINTS = (0, 2)
LOW, HIGH = 350e6, 550e6
PERIODS = 1
# ring periods in an output period and output periods skipped, by the prefix of
# the mode's files; the half mode's first output edge falls, so its first rise
# already comes a ring period late
MODES = {"duty": (1, 2), "half": (2, 0)}
RATIO_TOLERANCE = 0.01


def measure(path, ratio, skip):
    table = duty_cycle.read_table(path)
    time = table["time"]
    supply = duty_cycle.column(table, "v(buffer_vdd)", path)
    level = supply.mean() / 2
    output = duty_cycle.column(table, "v(clk_out)", path)
    frequency, duty = duty_cycle.duty_cycle(time, output, level, 0.0, PERIODS, skip)
    rises, _ = duty_cycle.whole_periods(time, output, level, 0.0, PERIODS, skip)
    tap = duty_cycle.column(table, "v(vco_buf)", path)
    ring, tap_duty = duty_cycle.duty_cycle(time, tap, level, 0.0, PERIODS, ratio * skip)
    divider, _ = duty_cycle.duty_cycle(time, duty_cycle.column(table, "v(div_clk)", path), level, 0.0, PERIODS, skip)

    # the output and the divider clock both run at the ring's frequency over the mode's ratio
    if abs(ring / (ratio * frequency) - 1) > RATIO_TOLERANCE:
        raise ValueError(f"ring at {ring / 1e6:.2f} MHz, output at {frequency / 1e6:.2f} MHz, "
                         f"not divided by {ratio}")
    if abs(divider / frequency - 1) > RATIO_TOLERANCE:
        raise ValueError(f"divider clock at {divider / 1e6:.2f} MHz, output at {frequency / 1e6:.2f} MHz")

    power = duty_cycle.mean_power(time, duty_cycle.column(table, "i(vbuffer)", path), supply, rises[0], rises[-1])
    vctrl = duty_cycle.column(table, "v(vctrl)", path)[-1]
    return {"frequency": frequency, "duty": duty, "tap_duty": tap_duty, "power": power, "vctrl": vctrl}


def measure_mode(folder, mode, ratio, skip):
    """Every point of the mode. Points after the first band whose output lies above the window at its
    first point may be missing, since the bench stops there."""
    results = {}
    above = False
    for band in BANDS:
        for point in POINTS:
            path = folder / f"{mode}_band{band}_point{point}.txt"
            if above and not path.exists():
                continue
            try:
                results[band, point] = measure(path, ratio, skip)
            except (OSError, ValueError) as error:
                raise SystemExit(f"duty_post: {path}: {error}") from None
            if point == POINTS[0] and results[band, point]["frequency"] > HIGH:
                above = True
    return results


def judged_bands(results, mode):
    ends = {band: [results[band, point]["frequency"] for point in POINTS if (band, point) in results]
            for band in BANDS}
    bands = [band for band in BANDS if len(ends[band]) == len(POINTS) and duty_cycle.reaches(ends[band], LOW, HIGH)]
    if not bands:
        raise SystemExit(f"duty_post: no band reaches 350 to 550 MHz at the output in mode {mode}, "
                         "so no duty cycle is judged")
    return bands


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("duty_post: give the run folder, or run under signoff")

    results = {mode: measure_mode(folder, mode, ratio, skip) for mode, (ratio, skip) in MODES.items()}
    judged = {mode: judged_bands(results[mode], mode) for mode in MODES}

    report(results["duty"], judged["duty"], "direct", "", tap=True)
    report(results["half"], judged["half"], "half", "half_", tap=False)


def report(results, judged, label, prefix, tap):
    """The mode's points, its duty errors over the judged bands and the buffer's power nearest 550 MHz."""
    for (band, point), result in results.items():
        mark = "" if band in judged else ", outside 350 to 550 MHz"
        print(f"{label} band {band} vctrl {result['vctrl']:.3f} V: {result['frequency'] / 1e6:.2f} MHz, "
              f"output {result['duty']:.2f} %, tap {result['tap_duty']:.2f} %{mark}")
    columns = [("duty", "duty_error_pct")] + ([("tap_duty", "tap_duty_error_pct")] if tap else [])
    for key, name in columns:
        for band in judged:
            for point in POINTS:
                print(f"{prefix}{name} = {abs(results[band, point][key] - 50):.4f}")
    near = duty_cycle.nearest({key: result["frequency"] for key, result in results.items()}, HIGH)
    print(f"{prefix}buffer_power_mw = {results[near]['power'] * 1e3:.4f}")
    print(f"{prefix}buffer_power_at_mhz = {results[near]['frequency'] / 1e6:.2f}")

if __name__ == "__main__":
    main(sys.argv)
