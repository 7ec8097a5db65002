#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
DELAY_CELL = ROOT / "tests" / "logic" / "sg13g2_dlygate4sd3_1.v"
BENCHES = {
    "tb": ROOT / "tests" / "logic" / "tb.sv",
    "tb_reset": ROOT / "tests" / "logic" / "tb_reset.sv",
}

# Icarus prints a failed immediate assertion as "ERROR: file:line: message"
ASSERTION = re.compile(r"^ERROR: ", re.MULTILINE)
LOCK_LINE = re.compile(r"^.*: ratio (\d+): .* (\d+) cycles \([\d.]+ us\) from calibration start$",
                       re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def simulate(name, source, folder):
    """Compile and run one bench in Icarus, and return its output."""
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(source),
                               *map(str, RTL), str(DELAY_CELL)],
                              capture_output=True, text=True)
    run = None
    if compiled.returncode == 0:
        run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr + (run.stdout + run.stderr if run else ""))
    if compiled.returncode != 0:
        raise SimulationError(f"{name} does not compile, see {log}")
    if run.returncode != 0:
        raise SimulationError(f"{name} stopped with exit code {run.returncode}, see {log}")
    return run.stdout


def last_figure(output, name, bench):
    """The value of the last 'name = N' line, which every bench prints as it finishes."""
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if not found:
        raise SimulationError(f"{bench} printed no '{name} = N' line")
    return int(found[-1])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SimulationError("SIGNOFF_DIR is not set, so the bench must run under signoff") from None
    folder.mkdir(parents=True, exist_ok=True)

    bench = simulate("tb", BENCHES["tb"], folder)
    reset = simulate("tb_reset", BENCHES["tb_reset"], folder)

    failures = last_figure(bench, "failures", "tb")
    unknown_outputs = last_figure(reset, "unknown_outputs", "tb_reset")
    assertions = len(ASSERTION.findall(bench)) + len(ASSERTION.findall(reset))

    locks = {}
    for ratio, cycles in LOCK_LINE.findall(bench):
        locks[int(ratio)] = int(cycles)
    for ratio in range(7, 12):
        if ratio not in locks:
            raise SimulationError(f"tb printed no calibration of N = {ratio}")
        print(f"lock_cycles_n{ratio} = {locks[ratio]}")

    print(f"assertion_failures = {assertions}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.2f}")
    print(f"failures = {failures + assertions}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
