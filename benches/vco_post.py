import os
import sys
from pathlib import Path

import bands

TARGET_MHZ = 550


def main():
    table = Path(os.environ.get("SIGNOFF_DIR", ".")) / "vco_table.txt"
    try:
        result = bands.curves(*bands.read_table(table))
    except (OSError, ValueError) as error:
        print(f"vco_post: {table}: {error}", file=sys.stderr)
        return 1

    print(f"f_low_mhz = {result.low[0].f_mhz:.2f}")
    print(f"f_high_mhz = {result.high[7].f_mhz:.2f}")
    print(f"overlap_pct = {bands.overlap_pct(result):.2f}")

    point = bands.nearest(result, TARGET_MHZ)
    print(f"vco_power_mw = {point.power_mw:.3f}")
    print(f"vco_power_band = {point.band}")
    print(f"vco_power_vctrl_v = {point.vctrl:.3f}")
    print(f"vco_power_f_mhz = {point.f_mhz:.2f}")

    for band in bands.BANDS:
        print(f"band{band}_low_mhz = {result.low[band].f_mhz:.2f}")
        print(f"band{band}_mid_mhz = {result.mid[band].f_mhz:.2f}")
        print(f"band{band}_high_mhz = {result.high[band].f_mhz:.2f}")
        print(f"band{band}_kvco_mhz_per_v = {result.kvco_mhz_per_v(band):.1f}")

    if result.band7_at_vdd is None:
        print("vco_post: no point for band 7 at vctrl = vdd", file=sys.stderr)
        return 1
    print(f"band7_vdd_mhz = {result.band7_at_vdd.f_mhz:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
