#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def columns(path, count):
    if not path.is_file():
        raise ValueError(f"{path}: no such file; run the loop bench first")
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != count or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {count} finite columns and at least two rows")
    return table.T


def main(folder, output):
    folder, output = Path(folder).resolve(), Path(output)
    cycle_time, error_ps, _ = columns(folder / "phase_error.txt", 3)
    time, vctrl = columns(folder / "vctrl.txt", 2)
    cycles, _, model_ps = columns(folder / "step_response.txt", 3)
    count = min(len(cycles), len(cycle_time))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(cycle_time * 1e6, error_ps, ".-", markersize=3, linewidth=0.8, label="transistors")
    upper.plot(cycle_time[:count] * 1e6, model_ps[:count], linewidth=0.8, label="model")
    upper.legend(fontsize=8)
    upper.axhline(0, color="0.6", linewidth=0.6)
    upper.set_ylabel("phase error (ps)\nreference minus divider")
    upper.grid(True, linewidth=0.3)
    lower.plot(time * 1e6, vctrl, linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    figure.suptitle(f"Closed loop at {folder.name}, N = 11, reference 2 ns late (extracted pfd and pump, model)", fontsize=10)
    figure.tight_layout()

    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)
    if output.stat().st_size > 100_000:
        raise ValueError(f"{output}: {output.stat().st_size} bytes, over 100 kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT_PNG")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_lock: {error}")
