import os
import sys
from pathlib import Path

import bands

RANGES = [("", "vco_table.txt", 550), ("half_", "vco_half_table.txt", 1100)]


def report(prefix, result):
    print(f"{prefix}f_low_mhz = {result.low[0].f_mhz:.2f}")
    print(f"{prefix}f_high_mhz = {result.high[7].f_mhz:.2f}")
    print(f"{prefix}overlap_pct = {bands.overlap_pct(result):.2f}")

    for band in bands.BANDS:
        print(f"{prefix}band{band}_low_mhz = {result.low[band].f_mhz:.2f}")
        print(f"{prefix}band{band}_mid_mhz = {result.mid[band].f_mhz:.2f}")
        print(f"{prefix}band{band}_high_mhz = {result.high[band].f_mhz:.2f}")
        print(f"{prefix}band{band}_kvco_mhz_per_v = {result.kvco_mhz_per_v(band):.1f}")
    print(f"{prefix}starved_ratio = {bands.starved_ratio(result):.3f}")


def power(prefix, result, target_mhz):
    point = bands.nearest(result, target_mhz)
    print(f"{prefix}vco_power_mw = {point.power_mw:.3f}")
    print(f"{prefix}vco_power_band = {point.band}")
    print(f"{prefix}vco_power_vctrl_v = {point.vctrl:.3f}")
    print(f"{prefix}vco_power_f_mhz = {point.f_mhz:.2f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    status = 0
    results = {}
    for prefix, name, target_mhz in RANGES:
        table = folder / name
        try:
            result = bands.curves(*bands.read_table(table))
        except (OSError, ValueError) as error:
            print(f"vco_post: {table}: {error}", file=sys.stderr)
            status = 1
            continue
        results[prefix] = result
        report(prefix, result)
        power(prefix, result, target_mhz)
        if result.band7_at_vdd is None:
            print(f"vco_post: {table}: no point for band 7 at vctrl = vdd", file=sys.stderr)
            status = 1
        else:
            print(f"{prefix}band7_vdd_mhz = {result.band7_at_vdd.f_mhz:.2f}")

    # the pump table serves both modes only while Kvco/f matches
    if len(results) == len(RANGES):
        departure, band = bands.kvco_departure_pct(results[""], results["half_"])
        print(f"half_kvco_departure_pct = {departure:.2f}")
        print(f"half_kvco_departure_band = {band}")
    return status


if __name__ == "__main__":
    sys.exit(main())
