#!/usr/bin/env python3
"""Duty cycle at the buffer output and the oscillator tap, from the files of benches/duty.spice."""

import os
import sys
from pathlib import Path

import duty_cycle

BANDS = range(8)
POINTS = range(3)
LOW, HIGH = 350e6, 550e6
SKIP = 2
PERIODS = 1


def measure(path):
    table = duty_cycle.read_table(path)
    time = table["time"]
    supply = duty_cycle.column(table, "v(buffer_vdd)", path)
    level = supply.mean() / 2
    output = duty_cycle.column(table, "v(clk_out)", path)
    frequency, duty = duty_cycle.duty_cycle(time, output, level, 0.0, PERIODS, SKIP)
    tap = duty_cycle.column(table, "v(vco_buf)", path)
    _, tap_duty = duty_cycle.duty_cycle(time, tap, level, 0.0, PERIODS, SKIP)
    rises, _ = duty_cycle.whole_periods(time, output, level, 0.0, PERIODS, SKIP)
    power = duty_cycle.mean_power(time, duty_cycle.column(table, "i(vbuffer)", path), supply, rises[0], rises[-1])
    vctrl = duty_cycle.column(table, "v(vctrl)", path)[-1]
    return {"frequency": frequency, "duty": duty, "tap_duty": tap_duty, "power": power, "vctrl": vctrl}


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("duty_post: give the run folder, or run under signoff")

    results = {}
    for band in BANDS:
        for point in POINTS:
            path = folder / f"duty_band{band}_point{point}.txt"
            try:
                results[band, point] = measure(path)
            except (OSError, ValueError) as error:
                raise SystemExit(f"duty_post: {path}: {error}") from None

    judged = [band for band in BANDS
              if duty_cycle.reaches((results[band, 0]["frequency"], results[band, 2]["frequency"]), LOW, HIGH)]
    if not judged:
        raise SystemExit("duty_post: no band reaches 350 to 550 MHz, so no duty cycle is judged")

    for (band, point), result in results.items():
        mark = "" if band in judged else ", outside 350 to 550 MHz"
        print(f"band {band} vctrl {result['vctrl']:.3f} V: {result['frequency'] / 1e6:.2f} MHz, "
              f"output {result['duty']:.2f} %, tap {result['tap_duty']:.2f} %{mark}")
    for band in judged:
        for point in POINTS:
            print(f"duty_error_pct = {abs(results[band, point]['duty'] - 50):.4f}")
    for band in judged:
        for point in POINTS:
            print(f"tap_duty_error_pct = {abs(results[band, point]['tap_duty'] - 50):.4f}")
    near = duty_cycle.nearest({key: result["frequency"] for key, result in results.items()}, HIGH)
    print(f"buffer_power_mw = {results[near]['power'] * 1e3:.4f}")
    print(f"buffer_power_at_mhz = {results[near]['frequency'] / 1e6:.2f}")


if __name__ == "__main__":
    main(sys.argv)
