#!/usr/bin/env python3
"""Reference spur from the files of benches/spur.spice."""

import os
import sys
from pathlib import Path

import spectrum

REFERENCE = 50e6
C1, C2 = 20e-12, 1.0e-12
POINTS = (0, 1, 2)
BANDS = range(8)
HALVER = 2


def gain_runs(path):
    """Gain of every band at every point from one range's table, and the half spacing."""
    rows, delta = spectrum.read_gain_table(path)
    gain_by_key = spectrum.gains(rows)
    if sorted(gain_by_key) != [(band, point) for band in BANDS for point in POINTS]:
        raise ValueError(f"{path.name}: every band at every point is needed")
    return gain_by_key, delta


def read_runs(path):
    """Window start and cycles, and the runs of each point as [(offset, vctrl, file)]."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != "start" or lines[1][0] != "cycles" or lines[2] != ["point", "vctrl", "offset", "file"]:
        raise ValueError(f"{path}: no start, cycles and header lines")
    try:
        start, cycles = float(lines[0][1]), int(lines[1][1])
        runs = {}
        for fields in lines[3:]:
            if len(fields) != 4:
                raise ValueError(f"{len(fields)} fields in: {' '.join(fields)}")
            runs.setdefault(int(fields[0]), []).append((float(fields[2]), float(fields[1]), fields[3]))
    except (ValueError, IndexError) as error:
        raise ValueError(f"{path}: {error}") from None
    if sorted(runs) != list(POINTS) or any(len(pair) != 2 for pair in runs.values()):
        raise ValueError(f"{path}: two runs are needed at each of points {POINTS}")
    return start, cycles, runs


def measure(folder, start, cycles, pair):
    """Locked offset, vctrl, harmonics and charge slope of one point from its two runs."""
    measured = []
    for offset, _, name in pair:
        path = folder / name
        table = spectrum.read_table(path)
        time = table["time"]
        vctrl = spectrum.column(table, "v(vctrl)", path)
        vc1 = spectrum.column(table, "v(xlf.vc1)", path)
        amplitudes, _ = spectrum.harmonics(time, vctrl, 1 / REFERENCE, start, cycles)
        charge = spectrum.charge_per_cycle(time, vctrl, vc1, 1 / REFERENCE, start, cycles, C1, C2)
        measured.append((offset, charge, amplitudes))
    offset, amplitudes, slope = spectrum.locked(*measured)
    return offset, pair[0][1], {order: abs(value) for order, value in amplitudes.items()}, slope


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("spur_post: give the run folder, or run under signoff")

    try:
        start, cycles, runs = read_runs(folder / "spur_runs.txt")
        points = {point: measure(folder, start, cycles, runs[point]) for point in POINTS}
        gain_by_key, delta = gain_runs(folder / "gain_table.txt")
        half_gain_by_key, _ = gain_runs(folder / "gain_table_high.txt")
        kvco, (band, point) = spectrum.steepest(gain_by_key)
        half_kvco, (half_band, half_point) = spectrum.steepest(half_gain_by_key)
        spurs = {point: {order: spectrum.spur_dbc(kvco, ripple, REFERENCE, order) for order, ripple in result[2].items()}
                 for point, result in points.items()}
        # the halver halves the ring's phase, so the output sees half the ring's gain
        half_spurs = {point: spectrum.spur_dbc(half_kvco / HALVER, result[2][1], REFERENCE)
                      for point, result in points.items()}
    except (OSError, ValueError) as error:
        raise SystemExit(f"spur_post: {error}") from None

    for key in sorted(gain_by_key):
        print(f"band {key[0]} point {key[1]}: gain {gain_by_key[key] / 1e6:.1f} MHz/V")
    for key in sorted(half_gain_by_key):
        print(f"high range band {key[0]} point {key[1]}: gain {half_gain_by_key[key] / 1e6:.1f} MHz/V")
    print(f"largest gain in band {band} at point {point}, from runs {delta * 1e3:.0f} mV either side")
    print(f"largest gain of the high range in band {half_band} at point {half_point}")
    for point, (offset, vctrl, ripple, slope) in points.items():
        print(f"vctrl {vctrl:.3f} V: locked offset {offset * 1e12:.2f} ps, charge slope {slope * 1e6:.1f} uA, "
              f"ripple {ripple[1] * 1e6:.2f} uV at 50 MHz and {ripple[2] * 1e6:.2f} uV at 100 MHz, "
              f"spurs {spurs[point][1]:.2f} and {spurs[point][2]:.2f} dBc")

    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    for point in POINTS:
        print(f"spur_dbc = {spurs[point][1]:.3f}")
    print(f"half_kvco_mhz_per_v = {half_kvco / 1e6:.2f}")
    for point in POINTS:
        print(f"half_spur_dbc = {half_spurs[point]:.3f}")
    for point in POINTS:
        print(f"spur2_dbc = {spurs[point][2]:.3f}")
    for point in POINTS:
        print(f"ripple_uv = {points[point][2][1] * 1e6:.3f}")
    for point in POINTS:
        print(f"ripple2_uv = {points[point][2][2] * 1e6:.3f}")
    for point in POINTS:
        print(f"locked_offset_ps = {points[point][0] * 1e12:.3f}")


if __name__ == "__main__":
    main(sys.argv)
