"""Runs the real-number model around topaz_ctrl in Icarus: the self-checking
cases, the lock time, and the loop gain at the band and code that the logic picked."""

import argparse
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_gain  # noqa: E402
import params as model_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"
RTL_DIR = ROOT / "rtl"
# explicit delay model of the kit's delay cell, since Icarus cannot read the kit's own
DELAY_CELL = ROOT / "tests" / "logic" / "sg13g2_dlygate4sd3_1.v"
RATIOS = range(7, 12)
SWEEP_RATIOS = (7, 11)
SHORTFALLS = (0.02, 0.005, 0.003)
WORKERS = 2
REFERENCE_CYCLES_PER_CASE = 5000

FIGURE = re.compile(r"^(\w+) = (\S+)$")
PAIR = re.compile(r"^pair (\S+) (\S+)$")


class ModelError(RuntimeError):
    pass


def compile_model(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = sorted(RTL_DIR.glob("*.sv")) + sorted(MODEL_DIR.glob("*.sv"))
    if not any(path.parent == RTL_DIR for path in sources):
        raise ModelError(f"no RTL in {RTL_DIR}")
    if not DELAY_CELL.exists():
        raise ModelError(f"missing delay cell model {DELAY_CELL}")
    binary = workdir / "model.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-I", str(MODEL_DIR), "-o", str(binary),
               *map(str, sources), str(DELAY_CELL)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise ModelError("iverilog failed:\n" + done.stdout + done.stderr)
    return binary


def run_case(binary, tables, name, plusargs):
    """One vvp run. Returns its figures, its failure count and its log lines."""
    command = ["vvp", "-n", str(binary), f"+tables={tables}",
               f"+watchdog_cycles={REFERENCE_CYCLES_PER_CASE}", *plusargs]
    done = subprocess.run(command, capture_output=True, text=True)
    lines = (done.stdout + done.stderr).splitlines()
    log = Path(tables).parent / f"{name}.log"
    log.write_text("\n".join(lines) + "\n")
    return parse_output(name, lines, done.returncode)


def parse_output(name, lines, returncode):
    if any(line.startswith("watchdog") for line in lines):
        raise ModelError(f"{name}: watchdog")
    if returncode != 0 or any("ERROR" in line or "FATAL" in line for line in lines):
        raise ModelError(f"{name}: vvp failed with code {returncode}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) != "case":
            figures[match.group(1)] = match.group(2)
    if "failures" not in figures:
        raise ModelError(f"{name}: no failures line")
    try:
        failures = int(figures.pop("failures"))
    except ValueError as error:
        raise ModelError(f"{name}: garbled failures line") from error
    return {"name": name, "failures": failures, "figures": figures, "lines": lines}


def band_at_half(params, band):
    return model_params.interpolate(params["vdd_v"] / 2, params["vco"]["vctrl_v"], params["vco"]["frequency_hz"][band])


def sweep_scales(params, ratio):
    """Frequency scales that move N times the reference across one band step in 1 MHz
    steps: from the band the search keeps (at or below the target at vdd/2) to the next."""
    target = ratio * params["reference_hz"]
    below = [band for band in range(model_params.BANDS - 1) if band_at_half(params, band) <= target]
    band = below[-1] if below else 0
    low, high = band_at_half(params, band), band_at_half(params, band + 1)
    steps = int(math.ceil((high - low) / 1e6))
    return [target / (low + step * 1e6) for step in range(steps + 1)]


def case_list(params):
    vctrl = params["vco"]["vctrl_v"]
    table = params["vco"]["frequency_hz"]
    top = model_params.interpolate(params["vdd_v"], vctrl, table[-1])
    bottom = table[0][0]
    cases = [(f"lock_n{ratio}", ["+case=lock", f"+ratio={ratio}"]) for ratio in RATIOS]
    for ratio in SWEEP_RATIOS:
        for index, scale in enumerate(sweep_scales(params, ratio)):
            cases.append((f"sweep_n{ratio}_{index}", ["+case=sweep", f"+ratio={ratio}", f"+frequency_scale={scale:.9f}"]))
    reference = params["reference_hz"]
    cases.append(("no_band_high", ["+case=no_band", "+ratio=11", f"+frequency_scale={0.85 * 11 * reference / top:.9f}"]))
    cases.append(("no_band_low", ["+case=no_band", "+ratio=7", f"+frequency_scale={1.15 * 7 * reference / bottom:.9f}"]))
    for shortfall in SHORTFALLS:
        scale = (1 - shortfall) * 11 * reference / top
        cases.append((f"short_{shortfall * 100:g}pct".replace(".", "p"), ["+case=short", "+ratio=11", f"+frequency_scale={scale:.9f}"]))
    cases += [
        ("div_stop", ["+case=div_stop", "+ratio=9"]),
        ("reset_calibration", ["+case=reset_calibration", "+ratio=9"]),
        ("ratio_write", ["+case=ratio_write", "+ratio=11"]),
        ("refused_ratio", ["+case=refused_ratio", "+ratio=9"]),
        ("vctrl_vdd", ["+case=vctrl_vdd", "+ratio=11"]),
        ("reset_lock", ["+case=reset_lock", "+ratio=9"]),
        ("write_top", ["+case=write_top", "+ratio=9"]),
    ]
    return cases


def prepare(params_path, workdir):
    params = model_params.load(params_path)
    workdir = Path(workdir)
    tables = model_params.write_tables(params, workdir / "tables")
    binary = compile_model(workdir)
    return params, tables, binary


def figure(record, key):
    if key not in record["figures"]:
        raise ModelError(f"{record['name']}: no {key} line")
    try:
        return float(record["figures"][key])
    except ValueError as error:
        raise ModelError(f"{record['name']}: {key} is not a number") from error


def summarise(params, records):
    """Figures from the case records. Per-N figures need the lock case of that N to pass."""
    failed = [record["name"] for record in records if record["failures"] > 0]
    per_ratio = {}
    clk_out_max = 0.0
    for ratio in RATIOS:
        record = next(record for record in records if record["name"] == f"lock_n{ratio}")
        if record["failures"] > 0:
            continue
        band = int(figure(record, "band"))
        icp = int(figure(record, "icp"))
        lock_time = max(figure(record, "lock_rise_s"), figure(record, "settled_s"))
        gain = loop_gain.analyse(params, ratio, band, icp)
        per_ratio[ratio] = {"band": band, "icp": icp, "bw_mhz": gain["bw_hz"] / 1e6, "pm_deg": gain["pm_deg"],
                            "lock_time_us": lock_time * 1e6, "kvco_mhz_per_v": gain["kvco_hz_per_v"] / 1e6,
                            "slope_ua": gain["slope_a"] * 1e6, "measured": gain["measured"],
                            "kvco_local": gain["kvco_local"], "vctrl_v": gain["vctrl_v"]}
        clk_out_max = max(clk_out_max, figure(record, "clk_out_max_hz"))
    result = {"failed_cases": len(failed), "failed": failed, "cases": len(records), "per_ratio": per_ratio}
    if len(per_ratio) == len(RATIOS):
        result.update(worst(per_ratio))
        result["clk_out_max_mhz"] = clk_out_max / 1e6
    return result


def worst(per_ratio):
    rows = list(per_ratio.values())
    return {
        "lock_time_us": max(row["lock_time_us"] for row in rows),
        "bw_min_mhz": min(row["bw_mhz"] for row in rows),
        "bw_max_mhz": max(row["bw_mhz"] for row in rows),
        "pm_min_deg": min(row["pm_deg"] for row in rows),
    }


def run(params_path, workdir):
    params, tables, binary = prepare(params_path, workdir)
    if params["scope"] != "model":
        raise ModelError(f"{params_path}: a file of scope {params['scope']} serves the step response alone")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cases = case_list(params)
    with ThreadPoolExecutor(WORKERS) as pool:
        records = list(pool.map(lambda case: run_case(binary, tables, *case), cases))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = summarise(params, records)
    result["icarus_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def step_response(params_path, workdir, ratio, band, icp, vctrl_start_v, phase_step_s, duration_s):
    """Phase error per reference cycle with the logic's outputs held (band, icp, N,
    preset low), vctrl started at vctrl_start_v and the reference phase_step_s after
    the first div_out edge. Pairs are as the detector forms them, in order."""
    params, tables, binary = prepare(params_path, workdir)
    held = params.get("step")
    if held is not None and (held["band"], held["code"]) != (band, icp):
        raise ModelError(f"{params_path}: a step file of band {held['band']} and code {held['code']} "
                         f"cannot run band {band} and code {icp}")
    if held is not None and phase_step_s > held["reach_s"] * (1 + 1e-9):
        raise ModelError(f"{params_path}: the detector table reaches {held['reach_s'] * 1e9:g} ns, "
                         f"short of the {phase_step_s * 1e9:g} ns step")
    cycles = int(math.ceil(duration_s * params["reference_hz"]))
    record = run_case(binary, tables, "step", [
        "+case=step", f"+ratio={ratio}", f"+band={band}", f"+icp={icp}",
        f"+vctrl_start={vctrl_start_v:.9f}", f"+step_ns={phase_step_s * 1e9:.6f}", f"+record_cycles={cycles}"])
    times, offsets = [], []
    for line in record["lines"]:
        match = PAIR.match(line)
        if match:
            times.append(float(match.group(1)))
            offsets.append(float(match.group(2)))
    if len(times) < cycles - 2:
        raise ModelError(f"step: {len(times)} pairs for {cycles} reference cycles")
    return {"time_s": times, "offset_s": offsets}


HEADLINE = ("lock_time_us", "bw_min_mhz", "bw_max_mhz", "pm_min_deg")


def figure_lines(result):
    """The per-N records and the worst figures of a run, as name = number lines."""
    lines = []
    for ratio, row in result["per_ratio"].items():
        lines += [f"band_n{ratio} = {row['band']}",
                  f"icp_n{ratio} = {row['icp']}",
                  f"bw_n{ratio}_mhz = {row['bw_mhz']:.3f}",
                  f"pm_n{ratio}_deg = {row['pm_deg']:.2f}",
                  f"lock_time_n{ratio}_us = {row['lock_time_us']:.3f}",
                  f"kvco_n{ratio}_mhz_per_v = {row['kvco_mhz_per_v']:.1f}",
                  f"slope_n{ratio}_ua = {row['slope_ua']:.2f}"]
    lines += [f"{key} = {result[key]:.3f}" for key in (*HEADLINE, "clk_out_max_mhz") if key in result]
    lines.append(f"failed_cases = {result['failed_cases']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking model cases and loop figures at one corner")
    parser.add_argument("params", help="model parameter file of the corner")
    parser.add_argument("workdir", help="folder for the compiled model, tables and logs")
    args = parser.parse_args(argv)
    try:
        result = run(args.params, args.workdir)
    except (ModelError, model_params.ParameterError, loop_gain.LoopError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in result["failed"]:
        print(f"failed case: {name}")
    print("\n".join(figure_lines(result)))
    print(f"cases = {result['cases']}")
    print(f"icarus_cpu_s = {result['icarus_cpu_s']:.1f}")
    return 0 if "lock_time_us" in result else 1


if __name__ == "__main__":
    sys.exit(main())
