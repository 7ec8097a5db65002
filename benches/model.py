#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

import blocks
import phase_noise
import transfer
from edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_gain  # noqa: E402
import noise_budget  # noqa: E402
import params as model_params  # noqa: E402
import run_model  # noqa: E402

HEADLINE = run_model.HEADLINE
# jitter is judged at the slow corner alone, and the budget costs a few CPU-minutes
NOISE_CORNERS = ("slow",)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    runner = blocks.Runner()
    codes = blocks.table_codes()
    values = blocks.measure(runner, codes, local=True)
    middle = float(np.interp(runner.vdd / 2, values["vco"]["vctrl_v"], values["vco"]["frequency_hz"][blocks.DIVIDER_BAND]))
    code = blocks.pump_table()[blocks.DIVIDER_RATIO][blocks.DIVIDER_BAND]
    values["vco"]["response"] = blocks.tuning_response(runner, blocks.DIVIDER_BAND, code, runner.vdd / 2, middle)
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
    print(f"response_share = {values['vco']['response']['share']:.3f}")
    print(f"response_pole_ns = {values['vco']['response']['pole_s'] * 1e9:.3f}")
    print(f"response_cpu_s = {runner.cpu['response']:.1f}")
    print(f"band0_low_mhz = {values['vco']['frequency_hz'][0][0] / 1e6:.2f}")
    print(f"band7_vdd_mhz = {values['vco']['frequency_hz'][7][-1] / 1e6:.2f}")
    for ratio, row in result["per_ratio"].items():
        if not row["kvco_local"]:
            print(f"model bench: band {row['band']} at N = {ratio} has no points near its lock voltage "
                  f"{row['vctrl_v']:.3f} V", file=sys.stderr)
            return 1

    if runner.corner in NOISE_CORNERS:
        params = model_params.load(path)
        detector_codes = [entry["code"] for entry in values["detector"]]
        before = cpu_seconds()
        budget = phase_noise.run(runner, params, result["per_ratio"], detector_codes)
        print("\n".join(phase_noise.figure_lines(budget)))
        print(f"noise_cpu_s = {cpu_seconds() - before:.1f}")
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
            loop_gain.LoopError, noise_budget.NoiseError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
