import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "phase_noise_slow.png"
RUN = ROOT / "build" / "signoff" / "topaz.sim.model" / "spec" / "model" / "slow" / "noise_budget.json"


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    try:
        results = json.loads(path.read_text())
        worst = max(results.values(), key=lambda result: result["jitter_ps"]["total"])
        frequency = worst["frequency_hz"]
        curves = worst["output_dbc"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"plot_noise: {path}: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for source, curve in curves.items():
        style = {"color": "black", "linewidth": 1.5, "linestyle": "--"} if source == "total" else {"linewidth": 1}
        label = f"{source} ({worst['jitter_ps'][source]:.2f} ps)"
        axes.semilogx(frequency, curve, label=label, **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Locked loop, slow, N = {worst['ratio']}, estimate from simulated noise\n"
                   "(bench model, detector and pump extracted, other blocks schematic)", fontsize=9)
    axes.set_ylim(bottom=max(min(min(curve) for curve in curves.values()), -180))
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
