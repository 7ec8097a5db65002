#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import blocks
import transfer

CODES = (2,)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set, so the bench must run under signoff")

    offsets = transfer.gain_offsets()
    ratios = []
    start = cpu_seconds()
    for code in CODES:
        before = cpu_seconds()
        charges = blocks.planned_transfer(folder, header, netlist, vdd, code, offsets, f"code{code}")
        near = transfer.near_slope(offsets, charges)
        far = transfer.far_slope(offsets, charges)
        ratios.append(near / far)
        (folder / f"code{code}_transfer.txt").write_text(
            "# offset_ps charge_fc\n" + "".join(f"{offset * 1e12:.1f} {charge * 1e15:.4f}\n"
                                                for offset, charge in zip(offsets, charges)))
        print(f"near_slope_code{code}_ua = {near * 1e6:.3f}")
        print(f"far_slope_code{code}_ua = {far * 1e6:.3f}")
        print(f"slope_ratio_code{code} = {near / far:.4f}")
        print(f"cpu_code{code}_s = {cpu_seconds() - before:.1f}")

    least, greatest = transfer.ratio_range(ratios)
    print(f"slope_ratio_min = {least:.4f}")
    print(f"slope_ratio_max = {greatest:.4f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
