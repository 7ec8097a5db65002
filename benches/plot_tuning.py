import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import bands

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"

# table, picture, title and the range's limits in MHz
RANGES = [
    ("vco_table.txt", "tuning_tt.png", "VCO tuning, low range", (350, 550)),
    ("vco_half_table.txt", "tuning_high_tt.png", "VCO tuning, high range", (700, 1100)),
]


def newest_tt_folder():
    tables = sorted(ROOT.glob("build/**/vco/tt/vco_table.txt"), key=lambda path: path.stat().st_mtime)
    if not tables:
        raise FileNotFoundError("no tt run of the vco bench under build; run it first")
    return tables[-1].parent


def plot(result, title, limits, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands.BANDS:
        points = [result.low[band], result.mid[band], result.high[band]]
        axes.plot([point.vctrl for point in points], [point.f_mhz for point in points], marker="o", label=f"band {band}")
    for limit in limits:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"{title}, tt, schematic (overlap {bands.overlap_pct(result):.1f} %)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main():
    try:
        folder = Path(sys.argv[1]) if len(sys.argv) > 1 else newest_tt_folder()
    except FileNotFoundError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    for name, picture, title, limits in RANGES:
        table = folder / name
        try:
            result = bands.curves(*bands.read_table(table))
        except (OSError, ValueError) as error:
            print(f"plot_tuning: {table}: {error}", file=sys.stderr)
            return 1
        output = PLOTS / picture
        plot(result, title, limits, output)
        print(f"wrote {output.relative_to(ROOT)} from {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
