import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import bands

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "tuning_tt.png"


def newest_tt_table():
    tables = sorted(ROOT.glob("build/signoff/*/spec/vco/tt/vco_table.txt"), key=lambda path: path.stat().st_mtime)
    if not tables:
        raise FileNotFoundError("no tt run of the vco bench under build/signoff; run it first")
    return tables[-1]


def main():
    table = Path(sys.argv[1]) if len(sys.argv) > 1 else newest_tt_table()
    try:
        result = bands.curves(*bands.read_table(table))
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {table}: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands.BANDS:
        points = [result.low[band], result.mid[band], result.high[band]]
        axes.plot([point.vctrl for point in points], [point.f_mhz for point in points], marker="o", label=f"band {band}")
    for limit in (350, 550):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"VCO tuning, tt, schematic (overlap {bands.overlap_pct(result):.1f} %)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
