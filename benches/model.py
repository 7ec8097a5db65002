#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import blocks
import transfer
from edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_gain  # noqa: E402
import params as model_params  # noqa: E402
import run_model  # noqa: E402

HEADLINE = run_model.HEADLINE


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    runner = blocks.Runner()
    codes = blocks.table_codes()
    values = blocks.measure(runner, codes)
    path = runner.folder / "model_parameters.json"
    blocks.write_parameters(path, values)
    ngspice_cpu = cpu_seconds()

    result = run_model.run(path, runner.folder / "model")
    for name in result["failed"]:
        print(f"failed case: {name}", file=sys.stderr)
    for ratio, row in result["per_ratio"].items():
        if not row["measured"]:
            print(f"model: N = {ratio} uses code {row['icp']}, whose detector transfer is scaled from a measured code",
                  file=sys.stderr)
    print("\n".join(run_model.figure_lines(result)))
    ratios = []
    for entry in values["detector"]:
        ratios.append(transfer.slope_ratio(entry["offset_s"], entry["charge_c"]))
        print(f"slope_ratio_code{entry['code']} = {ratios[-1]:.4f}")
    least, greatest = transfer.ratio_range(ratios)
    print(f"slope_ratio_min = {least:.4f}")
    print(f"slope_ratio_max = {greatest:.4f}")
    print(f"filter_r_kohm = {values['filter']['r_ohm'] / 1e3:.3f}")
    print(f"filter_c1_pf = {values['filter']['c1_f'] * 1e12:.3f}")
    print(f"filter_c2_pf = {values['filter']['c2_f'] * 1e12:.4f}")
    print(f"divider_delay_ps = {values['divider']['delay_s'] * 1e12:.1f}")
    print(f"preset_vctrl_v = {values['preset']['vctrl_v']:.4f}")
    print(f"band0_low_mhz = {values['vco']['frequency_hz'][0][0] / 1e6:.2f}")
    print(f"band7_vdd_mhz = {values['vco']['frequency_hz'][7][-1] / 1e6:.2f}")
    print(f"ngspice_cpu_s = {ngspice_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")

    missing = [key for key in HEADLINE if key not in result]
    if missing:
        print(f"model bench: no {', '.join(missing)}, because a lock case of some N failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.SimulationError, MeasurementError, run_model.ModelError, model_params.ParameterError,
            loop_gain.LoopError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
