#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import blocks
import edges
import half_loop
import inner_nodes
from edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_gain  # noqa: E402
import params as model_params  # noqa: E402
import run_model  # noqa: E402

REFERENCE_HZ = 50e6


def arguments(argv):
    parser = argparse.ArgumentParser(prog="loop.py", description="whole transistor loop and its model at one ratio")
    parser.add_argument("--ratio", type=int, default=11, help="feedback ratio N, 7 to 11")
    parser.add_argument("--start-ns", type=float, default=2.0,
                        help="reference delay at the start against the first divider edge, in ns")
    parser.add_argument("--modes", nargs="+", choices=("direct", "half", "split"), default=["direct", "half"],
                        help="direct: the whole transistor loop and the model; half: half mode's two runs; "
                             "split: the same two runs in the direct mode, against its whole loop")
    options = parser.parse_args(argv)
    if not 7 <= options.ratio <= 11:
        parser.error(f"--ratio {options.ratio} lies outside 7 to 11")
    if not 0 < options.start_ns < 1e9 / REFERENCE_HZ:
        parser.error(f"--start-ns {options.start_ns:g} lies outside one reference period")
    return options


# the bench's own command line, and the CI case when imported
OPTIONS = arguments(sys.argv[1:] if __name__ == "__main__" else [])
RATIO = OPTIONS.ratio
TARGET_HZ = RATIO * REFERENCE_HZ
PHASE_STEP = OPTIONS.start_ns * 1e-9
SMALL_STEP = 100e-12
# The ring starts from the operating point and runs up to 1.3 MHz off its own
# curve for about 40 ns (design failures, the loop's own start), so the divider
# is held in reset until 50 ns in the closed-loop runs, and the loop starts from a
# ring that has settled.
LOOP_RELEASE = 50e-9
TUNING_RELEASE = 5e-9
# By 1.1 us after the step the error is within 90 ps of zero at every corner,
# and the last 20 cycles from there give the lock error.
DURATION = LOOP_RELEASE + 1.5e-6
# 100 steps of a 550 MHz cycle (18.2 ps). Halving it moves the settled offset by
# about 1 ps and the lock voltage by about 1.6 mV, as the ring runs 0.07 % faster
# at the finer step; 12.1 ps would hold the lock voltage within 1 mV but does not
# fit the CI time (design review, Loop bench time step).
STEPS_PER_CYCLE = 100
# ramp of the reference pulse and of the divider reset, rounded to whole steps
EDGE = 100e-12
LOCK_CYCLES = 20
BANDS = 8
TUNING_STAIR = 40e-9
TUNING_SETTLE = 12e-9
# five edges in the 28 ns after settling hold down to 180 MHz, below the
# slowest band at the slowest corner
TUNING_CYCLES = 4
# in-loop points around the lock voltage, each from its own operating point: the
# first 2 ns of the step move vctrl by up to about 45 mV
LOCAL_STEP_V = 0.025
LOCAL_POINTS = 5
LOCAL_ATTEMPTS = 3
FIRST_EDGE_REFERENCE = LOOP_RELEASE + 35e-9
FIRST_EDGE_RUN = FIRST_EDGE_REFERENCE + 5e-9
FILTER_NODE = "xpll.xfilter.vc1"
DETECTOR = "xpll.xpfd"


class SimulationError(RuntimeError):
    pass


def search_band(frequency_of, target):
    """Band as the sequencer picks it: binary search from the MSB, then the nearer of b and b + 1."""
    band = 0
    for bit in (4, 2, 1):
        if frequency_of(band | bit) <= target:
            band |= bit
    if band + 1 < BANDS and abs(frequency_of(band + 1) - target) < abs(frequency_of(band) - target):
        band += 1
    return band


def lock_voltage(volts, hertz, target):
    """Control voltage at which a band's tuning curve meets the target, and the gain there in Hz/V."""
    volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
    if np.any(np.diff(hertz) <= 0):
        raise MeasurementError("the tuning curve does not rise with the control voltage")
    if not hertz[0] <= target <= hertz[-1]:
        raise MeasurementError(f"the band spans {hertz[0] / 1e6:.1f} to {hertz[-1] / 1e6:.1f} MHz "
                               f"and misses {target / 1e6:.1f} MHz")
    at_lock = float(np.interp(target, hertz, volts))
    return at_lock, float(np.interp(at_lock, volts, np.gradient(hertz, volts)))


class Bench:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set, so the bench must run under signoff") from None
        # the decks print the step with seven digits and ngspice steps by what it
        # reads, so the source corners below are placed on that value
        self.step = float(f"{1 / (TARGET_HZ * STEPS_PER_CYCLE):.6e}")
        self.threshold = self.vdd / 2
        self.hysteresis = 0.1 * self.vdd
        self.cpu = {}

    def reference_shape(self):
        """Edge and high time of the reference pulse, each a whole number of steps."""
        edge = max(1, round(EDGE / self.step)) * self.step
        high = round(0.5 / REFERENCE_HZ / self.step) * self.step - edge
        return edge, high

    def deck(self, name, band, icp, ref_delay, body, control, release=TUNING_RELEASE, ratio=None, half=False,
             reference=None):
        """A deck of the whole loop; reference, when given, replaces the periodic pulse that drives
        the reference inverter and must drive node pulse."""
        ratio = RATIO if ratio is None else ratio
        settings = [ratio >> bit & 1 for bit in range(4)] + [band >> bit & 1 for bit in range(3)] + [icp >> bit & 1 for bit in range(3)]
        ties = " ".join("vdd" if bit else "0" for bit in settings)

        # Every corner of the reference and of the reset lies a whole number of steps
        # from the reference delay. After a corner ngspice grows its step from a tenth
        # and runs at full steps from 1.5 steps on, so it never comes within a fraction
        # of a step of the next corner. Corners on the grid that it was on gave steps of
        # 1e-17 s, or stopped the run, at other ratios.
        edge, high = self.reference_shape()
        ramp = ref_delay + round((release - edge / 2 - ref_delay) / self.step) * self.step
        lines = [
            f"topaz-loop loop bench: {name}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT / "circuits" / "pll.spice"}"',
            "",
            "vsupply vdd 0 {vdd}",
            "vref_supply vdd_ref 0 {vdd}",
            "",
            "* reference inverter, which rises about 50 ps after the pulse delay",
            reference or f"vpulse pulse 0 pulse({{vdd}} 0 {ref_delay:.16e} {edge:.16e} {edge:.16e} {high:.16e} {1 / REFERENCE_HZ:.16e})",
            "xmp ref pulse vdd_ref vdd_ref sg13_lv_pmos w=2u l=0.13u",
            "xmn ref pulse 0 0 sg13_lv_nmos w=1u l=0.13u",
            "",
            f"* divider reset held over the first oscillator edges and released near {release * 1e9:g} ns",
            f"vreset_pulse reset_pulse 0 pwl(0 0 {ramp:.16e} 0 {ramp + edge:.16e} {{vdd}})",
            "xmp_reset div_reset reset_pulse vdd_ref vdd_ref sg13_lv_pmos w=1u l=0.13u",
            "xmn_reset div_reset reset_pulse 0 0 sg13_lv_nmos w=0.5u l=0.13u",
            "",
            f"* N = {ratio}, preset low, {'half' if half else 'direct'} mode",
            f"xpll vdd 0 ref {ties} 0 div_reset {'vdd' if half else '0'} clk_out div_out pll",
            "cload clk_out 0 100f",
            *body,
            "",
            "* The held tspc and detector nodes float in the operating point, which then fails",
            "* at some bands and corners. 1 Gohm on every node settles it and leaks at most",
            "* 1.2 nA, under a picosecond of static phase error on the filter.",
            ".options method=trap rshunt=1e9",
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            # 17 digits tell every simulator time apart, where 10 repeated some
            "set numdgt=16",
            *control,
            "rusage everything",
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, deck):
        log = deck.with_suffix(".log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[deck.stem] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        text = log.read_text(errors="replace")
        fault = re.search(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b.*|simulation\(s\) aborted|Timestep too small"
                          r"|Unable to open.*|no such vector.*|Message: .*failed to.*|IC on non-existent node.*"
                          r"|Warning: (upper|lower) limit.*|Warning from checkvalid.*", text)
        if done.returncode != 0 or fault:
            raise SimulationError(f"{deck.name}: {fault[0].strip() if fault else f'ngspice exit {done.returncode}'}; see {log}")
        print(f"{deck.name}: {self.cpu[deck.stem]:.1f} s CPU", file=sys.stderr)

    def edges_of(self, waves, name):
        return edges.rising_edges(waves["time"], waves[name], self.threshold, self.hysteresis)

    # oscillator in the loop

    def local_tuning(self, name, band, points):
        """Oscillator frequency at each point in the whole loop, one transient a point from its own operating point.

        A staircase reads low after a rising step, because the ring settles for longer than
        its stair, so the lock voltage and the gain at lock come from these points.
        """
        body = [f"vforce xpll.vctrl 0 dc {points[0]:.6f}"]
        control = []
        for index, volts in enumerate(points):
            control += [f"alter vforce dc = {volts:.6f}",
                        f"tran {self.step:.6e} {TUNING_STAIR:.6e} 0 {self.step:.6e}",
                        f"wrdata {name}_point{index}.txt v(xpll.vco_div)"]
        self.simulate(self.deck(name, band, 4, 2 * TUNING_STAIR, body, control))
        hertz = []
        for index, volts in enumerate(points):
            waves = edges.read_waveforms(self.folder / f"{name}_point{index}.txt")
            if "v(xpll.vco_div)" not in waves:
                raise MeasurementError(f"{name}: no v(xpll.vco_div) column at point {index}")
            try:
                hertz += list(blocks.stair_frequencies(waves["time"], waves["v(xpll.vco_div)"], self.threshold, [volts],
                                                       stair=TUNING_STAIR, settle=TUNING_SETTLE, cycles=TUNING_CYCLES))
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
        return np.array(hertz)

    def lock_point(self, band, estimate):
        """In-loop points LOCAL_STEP_V apart, centred on the estimate, that hold the target,
        measured again around the voltage that they give when it falls outside them."""
        middle = LOCAL_POINTS // 2
        for attempt in range(LOCAL_ATTEMPTS):
            points = np.round(estimate + LOCAL_STEP_V * (np.arange(LOCAL_POINTS) - middle), 6)
            hertz = self.local_tuning(f"local{attempt}", band, points)
            if np.any(np.diff(hertz) <= 0):
                raise MeasurementError(f"local{attempt}: frequency does not rise with vctrl")
            if hertz[0] <= TARGET_HZ <= hertz[-1]:
                return points, hertz
            slope = (hertz[-1] - hertz[0]) / (points[-1] - points[0])
            estimate = points[middle] + (TARGET_HZ - hertz[middle]) / slope
        raise MeasurementError(f"band {band}: {TARGET_HZ / 1e6:.1f} MHz lies outside the in-loop points "
                               f"after {LOCAL_ATTEMPTS} attempts")

    # loop

    def closed_loop(self, name, band, icp, start_volts, ref_delay, stop):
        # The operating point leaves the reference half of the detector at a mid-rail
        # balance that resolves to set, so it is started precharged, as preset leaves it.
        body = [f".ic v(xpll.vctrl)={start_volts:.6f} v({FILTER_NODE})={start_volts:.6f}",
                inner_nodes.armed_detector(self.netlist, DETECTOR, halves=("xref",))]
        control = [f"tran {self.step:.6e} {stop:.6e} 0 {self.step:.6e}",
                   f"wrdata {name}_waves.txt v(ref) v(div_out) v(xpll.vctrl) i(vsupply)"]
        self.simulate(self.deck(name, band, icp, ref_delay, body, control, release=LOOP_RELEASE))
        return edges.read_waveforms(self.folder / f"{name}_waves.txt")


def main():
    bench = Bench()
    runner = blocks.Runner(bench.folder, bench.header, bench.netlist, bench.vdd)
    if "direct" in OPTIONS.modes:
        direct(bench, runner)
    for mode in ("split", "half"):
        if mode in OPTIONS.modes:
            half_loop.HalfLoop(bench, runner, search_band, half=mode == "half").run()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


def direct(bench, runner):
    # band and pump code as the sequencer picks them, from the bands that its search
    # compares, each alone at vdd/2; a probe's step is sized for half again the target,
    # above which no compared band lies
    probes = {}

    def at_half(probed):
        if probed not in probes:
            probes[probed] = blocks.band_frequency(runner, probed, bench.vdd / 2, blocks.PROBE_SPAN * TARGET_HZ,
                                                   f"probe_band{probed}")
        return probes[probed]

    band = search_band(at_half, TARGET_HZ)
    icp = blocks.pump_table()[RATIO][band]
    volts, curves = blocks.tuning(runner, [band], first_step=1 / (blocks.BAND_STEP_MARGIN * blocks.STEPS_PER_CYCLE
                                                                  * blocks.PROBE_SPAN * probes[band]))

    # The oscillator runs 0.6 to 1 % slower in the whole loop than alone at the
    # same vctrl, and its curve bends between the five points 0.225 V apart, so the
    # lock voltage and the gain at lock come from points near lock measured in the
    # whole loop, and the loop starts from that voltage. The model takes those
    # points near lock, and elsewhere the curve alone scaled by the ratio that they
    # give at lock; the transistor loop and the model then start at the same
    # frequency (design review, finding on Kvco at the lock point).
    alone = curves[band]
    estimate, _ = lock_voltage(volts, alone, TARGET_HZ)
    local_volts, local_hertz = bench.lock_point(band, estimate)
    predicted, gain = lock_voltage(local_volts, local_hertz, TARGET_HZ)
    shift = TARGET_HZ / float(np.interp(predicted, volts, alone))
    curves = {band: alone * shift}
    (bench.folder / "tuning.txt").write_text(
        "# vctrl_v frequency_alone_mhz frequency_scaled_mhz\n" + "".join(
            f"{point:.4f} {single / 1e6:.3f} {hertz / 1e6:.3f}\n" for point, single, hertz in zip(volts, alone, curves[band])))
    (bench.folder / "local.txt").write_text(
        "# vctrl_v frequency_mhz, in the whole loop, each point from its own operating point\n" + "".join(
            f"{point:.4f} {hertz / 1e6:.3f}\n" for point, hertz in zip(local_volts, local_hertz)))

    # first divider edge, and the delay of the reference inverter
    waves = bench.closed_loop("first_edge", band, icp, predicted, FIRST_EDGE_REFERENCE, FIRST_EDGE_RUN)
    divided = bench.edges_of(waves, "v(div_out)")
    reference = bench.edges_of(waves, "v(ref)")
    if len(divided) == 0 or divided[0] >= FIRST_EDGE_REFERENCE or len(reference) == 0:
        raise MeasurementError(f"no divider edge before {FIRST_EDGE_REFERENCE * 1e9:.0f} ns, or no reference edge, in the first-edge run")
    inverter_delay = reference[0] - FIRST_EDGE_REFERENCE
    ref_delay = divided[0] + PHASE_STEP - inverter_delay

    # whole loop
    waves = bench.closed_loop("loop", band, icp, predicted, ref_delay, DURATION)
    time = waves["time"]
    reference = bench.edges_of(waves, "v(ref)")
    divided = bench.edges_of(waves, "v(div_out)")
    cycles, offsets = edges.paired_in_order(reference, divided)
    if len(cycles) < LOCK_CYCLES + 1:
        raise MeasurementError(f"{len(cycles)} reference cycles, {LOCK_CYCLES + 1} needed")
    lock_error = edges.largest_offset(edges.last(offsets, LOCK_CYCLES))
    start, stop = cycles[-LOCK_CYCLES - 1], cycles[-1]
    power = edges.mean_power(time, -waves["i(vsupply)"], bench.vdd, start, stop)
    grid = np.linspace(start, stop, 1001)
    final = float(np.mean(edges.sample(time, waves["v(xpll.vctrl)"], grid)))

    # records for the plot
    vctrl_at_cycles = edges.sample(time, waves["v(xpll.vctrl)"], cycles)
    (bench.folder / "phase_error.txt").write_text(
        "# time_s phase_error_ps vctrl_v\n" + "".join(f"{at:.6e} {error * 1e12:.2f} {volts:.5f}\n"
                                                        for at, error, volts in zip(cycles, offsets, vctrl_at_cycles)))
    trace = np.arange(0, time[-1], 1e-9)
    (bench.folder / "vctrl.txt").write_text(
        "# time_s vctrl_v\n" + "".join(f"{at:.6e} {volts:.5f}\n" for at, volts in zip(trace, edges.sample(time, waves["v(xpll.vctrl)"], trace))))

    print(f"lock_error_ps = {lock_error * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"in_loop_shift_pct = {100 * (shift - 1):.3f}")
    print(f"vctrl_alone_v = {estimate:.4f}")
    print(f"vctrl_predicted_v = {predicted:.4f}")
    print(f"vctrl_final_v = {final:.4f}")
    print(f"step_ps = {offsets[0] * 1e12:.1f}")
    for probed, hertz in sorted(probes.items()):
        print(f"band{probed}_half_mhz = {hertz / 1e6:.2f}")
    print(f"loop_cpu_s = {bench.cpu['loop']:.1f}")

    # The model's step response holds band and code, so its parameter file is of scope
    # step: the band in use, the code in use, and the detector, filter and divider at
    # that band and code, all measured here. The detector keeps the whole table,
    # because its coarse cycles set the control voltage at which the near ones are
    # measured (design failures, Benches that stand alone).
    parameters = bench.folder / "model_parameters.json"
    entries = blocks.detector(runner, [icp])
    pump_values = blocks.pump(runner, codes=[icp])
    filter_values = blocks.loop_filter(runner, band, icp)
    delay = blocks.divider_delay(runner, probes[band], band)
    values = blocks.step_parameters(runner, band, icp, (volts, curves), pump_values, entries, filter_values, delay,
                                    PHASE_STEP)
    values["vco"]["response"] = blocks.tuning_response(runner, band, icp, predicted, TARGET_HZ)
    values["vco"]["local"] = [{"band": band, "vctrl_v": [float(v) for v in local_volts],
                               "frequency_hz": [float(f) for f in local_hertz]}]
    blocks.write_parameters(parameters, values)
    record = run_model.step_response(parameters, bench.folder / "model", RATIO, band, icp, predicted, PHASE_STEP, DURATION)
    # the model's offsets are t_div - t_ref, the opposite sign of this bench's
    modelled = -np.asarray(record["offset_s"], dtype=float)
    step_error, small_step_error = edges.step_agreement(offsets, modelled, PHASE_STEP, SMALL_STEP)
    count = min(len(offsets), len(modelled))
    (bench.folder / "step_response.txt").write_text(
        "# cycle transistor_ps model_ps\n" + "".join(f"{index} {offsets[index] * 1e12:.2f} {modelled[index] * 1e12:.2f}\n"
                                                      for index in range(count)))

    # the detector's zero in the loop against the one that the model takes from the
    # transfer deck: both records still carry the tail of the step, so their
    # difference over the last cycles is compared, never one record's last cycle
    difference = edges.last(offsets[:count] - modelled[:count], LOCK_CYCLES)
    print(f"settled_ps = {np.mean(edges.last(offsets, LOCK_CYCLES)) * 1e12:.2f}")
    print(f"model_settled_ps = {np.mean(edges.last(modelled[:count], LOCK_CYCLES)) * 1e12:.2f}")
    print(f"settled_difference_ps = {np.mean(difference) * 1e12:.2f}")
    print(f"response_share = {values['vco']['response']['share']:.3f}")
    print(f"response_pole_ns = {values['vco']['response']['pole_s'] * 1e9:.3f}")
    print(f"response_cpu_s = {runner.cpu['response']:.1f}")
    print(f"step_error_pct = {step_error * 100:.2f}")
    print(f"small_step_error_pct = {small_step_error * 100:.2f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, blocks.SimulationError, MeasurementError, run_model.ModelError,
            model_params.ParameterError, loop_gain.LoopError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
