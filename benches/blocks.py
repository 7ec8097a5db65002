import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.signal

import edges
import inner_nodes
import transfer
import wrdata
from edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

BANDS = 8
CODES = 8
REFERENCE_HZ = 50e6
WINDOW_MARGIN = 0.30
TUNING_POINTS = 5
LOCK_RATIOS = range(7, 12)
LOCAL_STEP_V = 0.025
LOCAL_ATTEMPTS = 3

# the slowest band at the slowest corner runs near 250 MHz at 0.30 V, so every
# tuning window holds enough edges down to 200 MHz
SLOWEST_HZ = 200e6
TUNING_SETTLE = 5e-9
TUNING_CYCLES = 3
TUNING_STAIR = TUNING_SETTLE + (TUNING_CYCLES + 1) / SLOWEST_HZ
STEPS_PER_CYCLE = 50
BAND_STEP_MARGIN = 1.25
# a band that the search compares runs at most half again its target at vdd/2
PROBE_SPAN = 1.5
FIRST_BAND_STEP = 1 / (BAND_STEP_MARGIN * STEPS_PER_CYCLE * 480e6)

DIVIDER_RATIO = 11
DIVIDER_BAND = 4
DIVIDER_RELEASE = 5e-9

DETECTOR_FINE = np.arange(-10, 11) * 5e-12
# Beyond 0.2 ns the transfer follows the pump current, so a few coarse points
# at the reset span's step serve. 0.5 and 1 ns give the far slope of the gain
# rows. The transfer deck's divider pulse is 3 ns wide, so its offsets end
# before 0.85 of 2 pi.
DETECTOR_COARSE = np.array([0.2, 0.5, 1, 5, 16]) * 1e-9
PUMP_TABLE = ROOT / "rtl" / "topaz_ctrl.sv"

# to twice the c2 pole, above which the rppd's own capacitance shows at cold
# and the loop gain is far below one
FILTER_FREQUENCIES = (1e4, 1.6e7, 5)
FILTER_FIT_TOLERANCE = 0.02
VCTRL_WIRE = 25e-15


class SimulationError(RuntimeError):
    pass


class Runner:
    """Writes decks around the corner's header and netlist and runs them one thread each."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None):
        try:
            self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
            self.header = Path(header or os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set, so the bench must run under signoff") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        self.cpu = {}

    def write(self, name, title, body, control):
        lines = [
            f"topaz-loop block bench: {title}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            "",
            "vsupply vdd 0 {vdd}",
            *body,
            "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            *control,
            "rusage everything",
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, deck):
        self.cpu[deck.stem] = simulate(deck)
        return self.cpu[deck.stem]


LOG_FAULTS = re.compile(
    r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b.*|simulation\(s\) aborted|Timestep too small"
    r"|Unable to open.*|no such vector.*|Message: .*failed to.*|IC on non-existent node.*"
    r"|Warning: (upper|lower) limit.*|Warning from checkvalid.*|meas\w*.*failed.*|.*out of interval.*")


def log_fault(text):
    """The first line of an ngspice log that marks a failed run, or None."""
    found = LOG_FAULTS.search(text)
    return found[0].strip() if found else None


def ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    fault = log_fault(log.read_text(errors="replace"))
    if done.returncode != 0 or fault:
        raise SimulationError(f"{deck.name}: {fault or f'ngspice exit {done.returncode}'}; see {log}")


def simulate(deck):
    """Run one deck in its own folder and return the CPU seconds it took; a failed run raises."""
    deck = Path(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"{deck.name}: {cpu:.1f} s CPU", file=sys.stderr)
    return cpu


def bits(value, count):
    return [value >> bit & 1 for bit in range(count)]


def tuning_points(vdd, count=TUNING_POINTS):
    return np.linspace(WINDOW_MARGIN, vdd, count)


# oscillator tuning

def staircase(points, stair):
    pairs = []
    for index, volts in enumerate(points):
        pairs += [f"{index * stair + (100e-12 if index else 0):.6e} {volts:.6f}", f"{(index + 1) * stair:.6e} {volts:.6f}"]
    return " ".join(pairs)


# The divider's clock buffer stands for the whole divider as the load. The whole
# divider would add half again to the cost of the longest run here.
def oscillator_loads(half=False):
    return [
        f"xbuffer vdd 0 vco_buf vco_div {'vdd' if half else '0'} clk_out div_clk output_buffer",
        "cload clk_out 0 100f",
        "cw_vco_buf vco_buf 0 2f",
        "cw_clk_out clk_out 0 5f",
        "cw_vco_div vco_div 0 3f",
        "cw_div_clk div_clk 0 3f",
        "xdiv_p1 div_ckb div_clk vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xdiv_n1 div_ckb div_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "xdiv_p2 div_ck div_ckb vdd vdd sg13_lv_pmos w=4u l=0.13u",
        "xdiv_n2 div_ck div_ckb 0 0 sg13_lv_nmos w=2u l=0.13u",
        "cw_div_clk_in div_clk 0 1f",
        "cw_div_ckb div_ckb 0 1f",
        "cw_div_ck div_ck 0 5f",
    ]


OSCILLATOR_LOADS = oscillator_loads()


def oscillator_lines(tune, high_range=False):
    """The oscillator with the loads of the top level, vctrl driven by tune through 5 kohm,
    in its low range or, with high_range set, its high range."""
    return [
        "xbias vdd 0 iref_cp iref_vco bias",
        "xcp_diode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=2u",
        "",
        "* control voltage through a source resistance",
        f"vtune tune 0 {tune}",
        "rtune tune vctrl 5k",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE:.3e}",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "vband2 band2 0 0",
        "vpreset preset 0 0",
        f"xvco vdd 0 vctrl band0 band1 band2 {'vdd' if high_range else '0'} preset iref_vco vco_buf vco_div vco",
        "",
        "* output path with its pin load, and the divider, both as in the top level",
        *oscillator_loads(high_range),
        "",
        "* the operating point holds the ring at its metastable point",
        ".ic v(xvco.ring1)=0",
        ".options method=trap",
    ]


def tuning_deck(runner, bands, points, name="tuning", first_step=FIRST_BAND_STEP, high_range=False):
    body = oscillator_lines(f"pwl({staircase(points, TUNING_STAIR)})", high_range)
    stop = len(points) * TUNING_STAIR
    control = [
        "op",
        "let supply = v(vdd)",
        'set supply = "$&supply"',
        "let half = supply/2",
        'set half = "$&half"',
        f"let step = {first_step:.6e}",
    ]
    for band in bands:
        levels = ["$supply" if bit else "0" for bit in bits(band, 3)]
        control += [
            "",
            f"* band {band}",
            *(f"alter vband{index} dc = {level}" for index, level in enumerate(levels)),
            'set step = "$&step"',
            f"tran $step {stop:.6e} 0 $step",
            f"wrdata {name}_band{band}.txt v(vco_div)",
            f"echo {band} $step >> {name}_steps.txt",
            f"meas tran top_first when v(vco_div)=$half rise=1 from={stop - TUNING_STAIR + TUNING_SETTLE:.6e}",
            f"meas tran top_last when v(vco_div)=$half rise={TUNING_CYCLES + 1} from={stop - TUNING_STAIR + TUNING_SETTLE:.6e}",
            f"let step = (top_last - top_first)/({TUNING_CYCLES}*{BAND_STEP_MARGIN}*{STEPS_PER_CYCLE})",
        ]
    return runner.write(name, "oscillator tuning, every band", body, control)


def read_steps(path):
    steps = {}
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            band, step = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: not a band and a step: {line!r}") from None
        if len(words) != 2 or not (math.isfinite(step) and step > 0):
            raise MeasurementError(f"{path}:{number}: not a band and a step: {line!r}")
        steps[band] = step
    return steps


def stair_frequencies(time, signal, threshold, points, stair=TUNING_STAIR, settle=TUNING_SETTLE,
                      cycles=TUNING_CYCLES, step=None):
    """Mean frequency over every edge of each stair after its settling time."""
    found = edges.rising_edges(time, signal, threshold, 0.1 * 2 * threshold)
    hertz = []
    for index, volts in enumerate(points):
        inside = found[(found > index * stair + settle) & (found <= (index + 1) * stair)]
        if len(inside) < cycles + 1:
            raise MeasurementError(f"{len(inside)} oscillator edges at {volts:.3f} V, {cycles + 1} needed")
        period = edges.mean_period(inside, len(inside) - 1)
        if step is not None and period < 0.9 * STEPS_PER_CYCLE * step:
            raise MeasurementError(f"{period * 1e12:.0f} ps period at {volts:.3f} V is under "
                                   f"{0.9 * STEPS_PER_CYCLE:.0f} steps of {step * 1e12:.1f} ps")
        hertz.append(1 / period)
    return np.array(hertz)


def tuning(runner, bands=range(BANDS), points=None, name="tuning", first_step=FIRST_BAND_STEP, high_range=False):
    """Divider-input frequency of each band at each control voltage, every band in one run."""
    points = tuning_points(runner.vdd) if points is None else np.asarray(points, dtype=float)
    (runner.folder / f"{name}_steps.txt").unlink(missing_ok=True)
    runner.simulate(tuning_deck(runner, list(bands), points, name, first_step, high_range))
    steps = read_steps(runner.folder / f"{name}_steps.txt")
    curves = {}
    for band in bands:
        if band not in steps:
            raise MeasurementError(f"{name}: no time step recorded for band {band}")
        waves = edges.read_waveforms(runner.folder / f"{name}_band{band}.txt")
        try:
            curves[band] = stair_frequencies(waves["time"], waves["v(vco_div)"], runner.vdd / 2, points, step=steps[band])
        except MeasurementError as error:
            raise MeasurementError(f"{name}, band {band}: {error}") from None
        except KeyError:
            raise MeasurementError(f"{name}, band {band}: no v(vco_div) column") from None
    return points, curves


def band_frequency(runner, band, volts, fastest_hz, name, high_range=False):
    """Divider-input frequency of one band at one control voltage, from its own operating point,
    at a step sized for fastest_hz."""
    first_step = 1 / (BAND_STEP_MARGIN * STEPS_PER_CYCLE * fastest_hz)
    _, curves = tuning(runner, [band], [volts], name, first_step, high_range)
    return float(curves[band][0])


# oscillator gain at the lock points

def predicted_bands(volts, hertz_by_band, preset_v, target_hz):
    """Bands that the search may keep: the highest band at or below the target at the
    preset voltage and the one above it, the one nearer the target there first.

    Both are kept because the logic decides between them by counts of 64 cycles on the
    transistor oscillator, which the coarse table predicts only to about 1 %.
    """
    at_preset = [float(np.interp(preset_v, volts, curve)) for curve in hertz_by_band]
    below = [band for band, hertz in enumerate(at_preset) if hertz <= target_hz]
    band = below[-1] if below else 0
    if band + 1 >= len(at_preset):
        return [band]
    if abs(at_preset[band] - target_hz) <= abs(at_preset[band + 1] - target_hz):
        return [band, band + 1]
    return [band + 1, band]


def lock_voltage(volts, curve, target_hz):
    """Control voltage at which a curve reaches target_hz, by linear interpolation."""
    curve = np.asarray(curve, dtype=float)
    if not curve[0] <= target_hz <= curve[-1]:
        raise MeasurementError(f"{target_hz / 1e6:.1f} MHz is outside the band's "
                               f"{curve[0] / 1e6:.1f} to {curve[-1] / 1e6:.1f} MHz")
    return float(np.interp(target_hz, curve, volts))


def local_plan(volts, curves, preset_v, vdd, ratios=LOCK_RATIOS, reference_hz=REFERENCE_HZ):
    """(band, points, target) a lock point, with lock points of one band closer than a step merged."""
    plan = {}
    for ratio in ratios:
        target = ratio * reference_hz
        for band in predicted_bands(volts, [curves[band] for band in range(BANDS)], preset_v, target):
            try:
                centre = lock_voltage(volts, curves[band], target)
            except MeasurementError:
                continue
            centre = min(max(centre, WINDOW_MARGIN + LOCAL_STEP_V), vdd - LOCAL_STEP_V)
            if any(abs(centre - other) < LOCAL_STEP_V for other, _ in plan.get(band, [])):
                continue
            plan.setdefault(band, []).append((centre, target))
    return [(band, np.round(centre + LOCAL_STEP_V * np.arange(-1, 2), 6), target)
            for band in sorted(plan) for centre, target in sorted(plan[band])]


def local_deck(runner, band, points, step, name, high_range=False):
    """The tuning deck's oscillator, one transient a point, each from its own operating point."""
    body = oscillator_lines(f"{points[0]:.6f}", high_range)
    stop = TUNING_STAIR
    control = [f"alter vband{index} dc = {'$supply' if bit else '0'}" for index, bit in enumerate(bits(band, 3))]
    control = ["op", "let supply = v(vdd)", 'set supply = "$&supply"', *control]
    for index, volts in enumerate(points):
        control += [f"alter vtune dc = {volts:.6f}",
                    f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                    f"wrdata {name}_point{index}.txt v(vco_div)"]
    return runner.write(name, f"oscillator gain around a lock point, band {band}", body, control)


def local_points(runner, band, points, step, name, high_range=False):
    runner.simulate(local_deck(runner, band, points, step, name, high_range))
    hertz = []
    for index, volts in enumerate(points):
        waves = edges.read_waveforms(runner.folder / f"{name}_point{index}.txt")
        try:
            hertz.append(stair_frequencies(waves["time"], waves["v(vco_div)"], runner.vdd / 2, [volts], step=step)[0])
        except KeyError:
            raise MeasurementError(f"{name}: no v(vco_div) column") from None
    return np.array(hertz)


def local_gain(runner, volts, curves, preset_v):
    """Each predicted band at points LOCAL_STEP_V apart around its lock voltage, as vco.local entries.

    The staircase of the tuning run reads about 1 % low after a rising step, because the
    ring settles for longer than its stair. Each local point therefore starts from its
    own operating point, and a lock point that falls outside the three is measured again
    around the voltage that they give.
    """
    steps = read_steps(runner.folder / "tuning_steps.txt")
    entries = []
    for band, points, target in local_plan(volts, curves, preset_v, runner.vdd):
        if band not in steps:
            raise MeasurementError(f"no time step of band {band} in the tuning run")
        for attempt in range(LOCAL_ATTEMPTS):
            name = f"local_band{band}_{points[1] * 1e3:.0f}mv"
            hertz = local_points(runner, band, points, steps[band], name)
            if np.any(np.diff(hertz) <= 0):
                raise MeasurementError(f"{name}: frequency does not rise with vctrl")
            if hertz[0] <= target <= hertz[-1]:
                break
            slope = (hertz[-1] - hertz[0]) / (points[-1] - points[0])
            centre = min(max(points[1] + (target - hertz[1]) / slope, WINDOW_MARGIN), runner.vdd - LOCAL_STEP_V)
            points = np.round(centre + LOCAL_STEP_V * np.arange(-1, 2), 6)
        else:
            raise MeasurementError(f"band {band}: {target / 1e6:.1f} MHz lies outside the local points "
                                   f"after {LOCAL_ATTEMPTS} attempts")
        entries.append({"band": band, "vctrl_v": [float(v) for v in points],
                        "frequency_hz": [float(f) for f in hertz]})
    return entries


# oscillator response to a pump pulse

# The pump's pulse of the loop's 2 ns step, down first and then up, from the
# lock point. The ring runs on its curve from the operating point, so a few
# nanoseconds of settling serve.
RESPONSE_PULSE = 2e-9
RESPONSE_DOWN = 15e-9
RESPONSE_UP = 85e-9
RESPONSE_STOP = 155e-9
RESPONSE_SETTLE = 4e-9
RESPONSE_GRID = 10e-12
# A filter with a larger c2 moves vctrl less under the same pulse (8.4 mV with c2
# drawn in c1's cell, slow), and the fit still gives the share and pole within 1 %
# there, so the record is refused only below 5 mV.
RESPONSE_MIN_SWING_V = 0.005
RESPONSE_FIT_TOLERANCE = 0.05
RESPONSE_SHARE = (0.0, 2.0)
RESPONSE_POLE_S = (10e-12, 50e-9)


def pulse_source(name, at, width, high):
    """A PWL source that sits at 0 or vdd and holds the other level from at for width."""
    low, peak = ("{vdd}", "0") if high else ("0", "{vdd}")
    return (f"v{name} {name} 0 pwl(0 {low} {at:.6e} {low} {at + 50e-12:.6e} {peak} "
            f"{at + width:.6e} {peak} {at + width + 50e-12:.6e} {low})")


def response_deck(runner, band, code, volts, hertz, name="response"):
    """The oscillator with the loads of the top level, its vctrl on the pump and the loop filter,
    under a dn pulse and then an up pulse of the loop's phase step."""
    body = [
        "xbias vdd 0 iref_cp iref_vco bias",
        "",
        "* pump inputs through inverters, each source holds the complement",
        *DRIVE,
        pulse_source("up_n", RESPONSE_UP, RESPONSE_PULSE, high=True), "xdup up_n up vdd 0 drive",
        pulse_source("upb_n", RESPONSE_UP, RESPONSE_PULSE, high=False), "xdupb upb_n upb vdd 0 drive",
        pulse_source("dn_n", RESPONSE_DOWN, RESPONSE_PULSE, high=True), "xddn dn_n dn vdd 0 drive",
        pulse_source("dnb_n", RESPONSE_DOWN, RESPONSE_PULSE, high=False), "xddnb dnb_n dnb vdd 0 drive",
        *(f"vicp{index} icp{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits(code, 3))),
        *(f"vband{index} band{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits(band, 3))),
        "vpreset preset 0 0",
        "cw_up up 0 2f",
        "cw_upb upb 0 2f",
        "cw_dn dn 0 2f",
        "cw_dnb dnb 0 2f",
        "xpump vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref_cp charge_pump",
        "xfilter vctrl 0 loop_filter",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE:.3e}",
        "xvco vdd 0 vctrl band0 band1 band2 0 preset iref_vco vco_buf vco_div vco",
        "",
        "* output buffer with its pin load, and the divider's clock buffer, as in the tuning deck",
        *OSCILLATOR_LOADS,
        "",
        f".ic v(xvco.ring1)=0 v(vctrl)={volts:.6f} v(xfilter.vc1)={volts:.6f}",
        ".options method=trap",
    ]
    step = 1 / (BAND_STEP_MARGIN * STEPS_PER_CYCLE * hertz)
    control = [f"tran {step:.6e} {RESPONSE_STOP:.6e} 0 {step:.6e}",
               f"wrdata {name}_waves.txt v(vctrl) v(vco_div)"]
    return runner.write(name, f"oscillator response to a pump pulse, band {band}", body, control)


def lagged(signal, pole, spacing):
    """signal through a single pole, exact for a signal held over each grid step, starting settled."""
    weight = 1 - math.exp(-spacing / pole)
    signal = np.asarray(signal, dtype=float)
    out, _ = scipy.signal.lfilter([weight], [1, weight - 1], signal, zi=[(1 - weight) * signal[0]])
    return out


def period_means(grid, signal, starts, stops):
    total = np.concatenate([[0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(grid))])
    return (np.interp(stops, grid, total) - np.interp(starts, grid, total)) / (stops - starts)


def fit_response(time, vctrl, divided, threshold, settle=RESPONSE_SETTLE, first=RESPONSE_DOWN):
    """Share and pole of the ring's answer to a move of vctrl, from one record.

    The ring is taken to run at f0 + K (vctrl + share (lag - vctrl)) relative to its start,
    with lag vctrl through one pole. Each ring period's mean frequency is fitted over the
    whole record with f0 and K solved for at each share and pole.
    """
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if time.shape != vctrl.shape or len(time) < 2 or not np.all(np.isfinite(vctrl)):
        raise MeasurementError("the response record's time and vctrl differ in shape or are not finite")
    found = edges.rising_edges(time, divided, threshold, 0.2 * threshold)
    found = found[found >= settle]
    starts, stops = found[:-1], found[1:]
    baseline = stops <= first
    if np.count_nonzero(baseline) < 3 or len(starts) < 30:
        raise MeasurementError(f"{len(starts)} ring periods after {settle * 1e9:g} ns, "
                               f"{np.count_nonzero(baseline)} before the first pulse; 30 and 3 needed")
    hertz = 1 / (stops - starts)
    grid = np.arange(settle, stops[-1] + RESPONSE_GRID, RESPONSE_GRID)
    moved = np.interp(grid, time, vctrl)
    moved -= np.mean(moved[grid <= first])
    swing = float(np.max(np.abs(moved)))
    if swing < RESPONSE_MIN_SWING_V:
        raise MeasurementError(f"vctrl moves by {swing * 1e3:.1f} mV in the response record, "
                               f"{RESPONSE_MIN_SWING_V * 1e3:.0f} mV or more needed")

    def solve(share, pole):
        effective = moved + share * (lagged(moved, pole, RESPONSE_GRID) - moved)
        columns = np.stack([np.ones_like(starts), period_means(grid, effective, starts, stops)], axis=1)
        coefficients, *_ = np.linalg.lstsq(columns, hertz, rcond=None)
        return coefficients, hertz - columns @ coefficients

    def residual(values):
        return solve(values[0], math.exp(values[1]))[1]

    # coarse search for the start, then a bounded least-squares fit
    low, high = (math.log(bound) for bound in RESPONSE_POLE_S)
    shares = np.linspace(*RESPONSE_SHARE, 11)
    poles = np.linspace(low, high, 25)
    start = min(((share, pole) for share in shares for pole in poles),
                key=lambda values: float(np.sum(residual(values) ** 2)))
    fitted = scipy.optimize.least_squares(residual, start, bounds=([RESPONSE_SHARE[0], low], [RESPONSE_SHARE[1], high]))
    share, pole = float(fitted.x[0]), math.exp(fitted.x[1])
    (_, gain), error = solve(share, pole)
    if not gain > 0:
        raise MeasurementError("the ring's frequency does not rise with vctrl in the response record")
    if share > 1e-3 and not (RESPONSE_POLE_S[0] * 1.01 < pole < RESPONSE_POLE_S[1] / 1.01):
        raise MeasurementError(f"the response's pole {pole * 1e9:.3g} ns lies at a bound of the fit")
    if not RESPONSE_SHARE[0] <= share < RESPONSE_SHARE[1] - 1e-3:
        raise MeasurementError(f"the response's share {share:.3f} lies at a bound of the fit")
    deviation = gain * swing
    misfit = float(np.sqrt(np.mean(error ** 2)) / deviation)
    if misfit > RESPONSE_FIT_TOLERANCE:
        raise MeasurementError(f"the ring's response fits no pole and share: {misfit * 100:.1f} % of its swing")
    return {"share": share, "pole_s": pole, "gain_hz_per_v": float(gain), "misfit": misfit}


def read_response(path, vdd):
    waves = edges.read_waveforms(path)
    for column in ("v(vctrl)", "v(vco_div)"):
        if column not in waves:
            raise MeasurementError(f"{path}: no {column} column")
    try:
        return fit_response(waves["time"], waves["v(vctrl)"], waves["v(vco_div)"], vdd / 2)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def tuning_response(runner, band, code, volts, hertz, name="response"):
    """Share and pole of the ring's answer to the pump's pulse, at one band, code and lock voltage."""
    runner.simulate(response_deck(runner, band, code, volts, hertz, name))
    return read_response(runner.folder / f"{name}_waves.txt", runner.vdd)


# pump currents and the preset voltage

DRIVE = [
    ".subckt drive in out vdd vss",
    "xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u",
    "xn out in vss vss sg13_lv_nmos w=1u l=0.13u",
    ".ends drive",
]


def pump_deck(runner, points, name="pump", codes=range(CODES)):
    body = [
        "xbias vdd 0 iref iref_vco bias",
        "xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u",
        "",
        "* logic inputs through inverters, each source holds the complement",
        *DRIVE,
        *(f"v{port}_n {port}_n 0 0\nxd{port} {port}_n {port} vdd 0 drive" for port in
          ("up", "upb", "dn", "dnb", "icp0", "icp1", "icp2")),
        "vpreset_n preset_n 0 {vdd}",
        "xdpreset preset_n preset vdd 0 drive",
        "cw_up up 0 2f",
        "cw_upb upb 0 2f",
        "cw_dn dn 0 2f",
        "cw_dnb dnb 0 2f",
        "cw_iref iref 0 10f",
        "",
        "* vctrl held by the bench, its current is the pump output",
        f"vhold vctrl 0 {points[0]:.6f}",
        "xpump vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref charge_pump",
    ]
    first, step = points[0], points[1] - points[0]
    sweep = f"dc vhold {first:.6f} {points[-1] + 0.1 * step:.6f} {step:.6f}"
    # every analysis starts a new plot, so values cross analyses as strings
    control = [
        "op",
        "let supply = v(vdd)",
        'set supply = "$&supply"',
        f"echo vctrl {' '.join(f'{volts:.6f}' for volts in points)} > {name}_table.txt",
    ]
    for code in codes:
        control.append(f"* code {code}")
        for index, bit in enumerate(bits(code, 3)):
            control.append(f"alter vicp{index}_n dc = {'0' if bit else '$supply'}")
        control += [
            "alter vup_n dc = 0\nalter vupb_n dc = $supply\nalter vdn_n dc = $supply\nalter vdnb_n dc = 0",
            sweep,
            "let current = vhold#branch",
            f"echo {code} up $&current >> {name}_table.txt",
            "alter vup_n dc = $supply\nalter vupb_n dc = 0\nalter vdn_n dc = 0\nalter vdnb_n dc = $supply",
            sweep,
            "let current = -vhold#branch",
            f"echo {code} dn $&current >> {name}_table.txt",
        ]
    return runner.write(name, f"pump currents of codes {' '.join(str(code) for code in codes)}", body, control)


def read_pump_table(path, points, codes=range(CODES)):
    """Up and down currents as [point][code] arrays, a column for each of codes in their order,
    from rows of code, side and one current a point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["vctrl"]:
        raise MeasurementError(f"{path}: no vctrl line first")
    try:
        volts = [float(word) for word in lines[0].split()[1:]]
    except ValueError:
        raise MeasurementError(f"{path}:1: unreadable vctrl line") from None
    if len(volts) != len(points) or not np.allclose(volts, points, atol=1e-5):
        raise MeasurementError(f"{path}: vctrl points {volts} where {list(points)} were asked")
    columns = {code: column for column, code in enumerate(codes)}
    currents = {"up": np.full((len(points), len(columns)), np.nan), "dn": np.full((len(points), len(columns)), np.nan)}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != 2 + len(points) or words[1] not in currents:
                raise ValueError
            code = int(words[0])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}") from None
        if code not in columns:
            raise MeasurementError(f"{path}:{number}: code {code} was not asked for")
        currents[words[1]][:, columns[code]] = values
    up, down = currents["up"], currents["dn"]
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError(f"{path}: a code or point is missing")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError(f"{path}: a pump current is not positive")
    return up, down


def pump(runner, name="pump", codes=range(CODES)):
    points = [WINDOW_MARGIN, runner.vdd / 2, runner.vdd - WINDOW_MARGIN]
    codes = list(codes)
    runner.simulate(pump_deck(runner, points, name, codes))
    up, down = read_pump_table(runner.folder / f"{name}_table.txt", points, codes)
    return {"vctrl_v": points, "up_a": up.tolist(), "dn_a": down.tolist()}


def preset_deck(runner, name="preset"):
    body = [
        "xbias vdd 0 iref iref_vco bias",
        "xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u",
        *DRIVE,
        "vpreset_n preset_n 0 0",
        "xdpreset preset_n preset vdd 0 drive",
        *(f"v{port}_n {port}_n 0 {level}\nxd{port} {port}_n {port} vdd 0 drive" for port, level in
          (("up", "{vdd}"), ("upb", "0"), ("dn", "{vdd}"), ("dnb", "0"))),
        "vicp icp 0 0",
        "xpump vdd 0 up upb dn dnb vctrl icp icp icp preset iref charge_pump",
        "xfilter vctrl 0 loop_filter",
        "cw_vctrl vctrl 0 25f",
        "cw_preset preset 0 15f",
    ]
    control = ["op", f"echo preset $&v(vctrl) > {name}_table.txt"]
    return runner.write(name, "control voltage that preset holds", body, control)


def read_preset(path, vdd):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        if len(words) != 2 or words[0] != "preset":
            raise ValueError
        volts = float(words[1])
    except ValueError:
        raise MeasurementError(f"{path}: not a preset line") from None
    if not 0 < volts < vdd:
        raise MeasurementError(f"{path}: preset voltage {volts} V outside the supply")
    return volts


def preset(runner, name="preset"):
    runner.simulate(preset_deck(runner, name))
    return read_preset(runner.folder / f"{name}_table.txt", runner.vdd)


# detector and pump transfer

def detector_offsets():
    """Every 5 ps within 50 ps, and a coarse table out to nearly 2 pi either side."""
    return np.concatenate([-DETECTOR_COARSE[::-1], DETECTOR_FINE, DETECTOR_COARSE])


def pump_table(path=PUMP_TABLE):
    """The logic's pump table as {N: [code of band 0, ..., code of band 7]}.

    The rows run from N = 11 down to N = 7, and each row's leftmost octal digit is band 7.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    found = re.search(r"PumpTable\s*=\s*\{(.*?)\};", text, re.S)
    if not found:
        raise MeasurementError(f"{path}: no PumpTable")
    rows = re.findall(r"24'o([0-7]{8})", found[1])
    if len(rows) != 5:
        raise MeasurementError(f"{path}: {len(rows)} rows of eight octal codes in PumpTable, 5 needed")
    return {11 - index: [int(digit) for digit in reversed(row)] for index, row in enumerate(rows)}


def table_codes(path=PUMP_TABLE):
    """The pump codes that the logic's pump table holds."""
    return sorted({code for row in pump_table(path).values() for code in row})


def detector_plan(offsets):
    """Order and holds of the transfer run: every offset from the most negative, each
    coarse point held for two cycles and the first point within 50 ps for four.

    A cycle's charge follows the dump node's state from the cycles before. The -50 ps
    point read about 0.3 fC high right after the -200 ps one, the excess falling to
    about half in each following cycle, and after a 16 ns point it was still 0.3 fC
    off six cycles later. The order stays ascending because a large step down in
    offset would put a divider edge inside the window of the cycle before.
    """
    offsets = np.asarray(offsets, dtype=float)
    order = np.argsort(offsets, kind="stable")
    near = np.abs(offsets[order]) <= transfer.NEAR_ZERO_S * (1 + 1e-9)
    holds = np.where(near, 1, 2)
    holds[np.argmax(near)] = 4
    return order, holds


def planned_transfer(folder, header, netlist, vdd, code, offsets, name):
    """Charge per cycle at vdd/2 at each offset, in the order and holds of detector_plan."""
    offsets = np.asarray(offsets, dtype=float)
    order, holds = detector_plan(offsets)
    charges = np.empty(len(offsets))
    charges[order] = transfer.measure_transfer(folder, header, netlist, vdd, code, offsets[order], vdd / 2,
                                               hold=holds, name=name, fine_within=transfer.NEAR_ZERO_S)
    return charges


def detector(runner, codes, name="detector", offsets=None):
    """Detector entries of the parameter file at vdd/2, one a code, over detector_offsets() unless given."""
    offsets = detector_offsets() if offsets is None else np.asarray(offsets, dtype=float)
    entries = []
    for code in codes:
        charges = planned_transfer(runner.folder, runner.header, runner.netlist, runner.vdd, code, offsets,
                                   f"{name}_code{code}")
        entries.append({"code": int(code), "vctrl_v": runner.vdd / 2,
                        "offset_s": [float(offset) for offset in offsets],
                        "charge_c": [float(charge) for charge in charges]})
    return entries


# loop filter

def filter_deck(runner, band, code, name="filter"):
    body = [
        "xbias vdd 0 iref_cp iref_vco bias",
        "",
        "* idle pump, code and band static, preset low",
        *(f"v{port} {port} 0 {level}" for port, level in
          (("up", "0"), ("upb", "{vdd}"), ("dn", "0"), ("dnb", "{vdd}"), ("preset", "0"))),
        *(f"vicp{index} icp{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits(code, 3))),
        *(f"vband{index} band{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits(band, 3))),
        "xpump vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref_cp charge_pump",
        "xfilter vctrl 0 loop_filter",
        "xvco vdd 0 vctrl band0 band1 band2 0 preset iref_vco vco_buf vco_div vco",
        "cw_vco_buf vco_buf 0 2f",
        "cw_vco_div vco_div 0 3f",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE:.3e}",
        "",
        "* small-signal drive at vdd/2",
        "vac vctrl 0 dc {vdd/2} ac 1",
    ]
    start, stop, per_decade = FILTER_FREQUENCIES
    control = [
        f"ac dec {per_decade} {start:.3e} {stop:.3e}",
        "let y_real = real(-i(vac))",
        "let y_imag = imag(-i(vac))",
        f"wrdata {name}_ac.txt y_real y_imag",
    ]
    return runner.write(name, "loop filter admittance with the pump output and oscillator input", body, control)


def fit_filter(hertz, admittance):
    """R, C1 and C2 of a shunt C2 beside R in series with C1, from the admittance at a node.

    Y(1 + s R C1) = G (1 + s R C1) + s (C1 + C2) - s^2 R C1 C2 is linear in G, R C1,
    C1 + C2 and R C1 C2, so a weighted least-squares solve gives all of them; the
    small conductance G of the pump output is fitted and left out.
    """
    hertz = np.asarray(hertz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if hertz.shape != admittance.shape or len(hertz) < 4:
        raise MeasurementError("the admittance needs four or more frequencies")
    if not (np.all(np.isfinite(hertz)) and np.all(np.isfinite(admittance))) or np.any(np.abs(admittance) == 0):
        raise MeasurementError("an admittance is not finite or is zero")
    omega = 2 * np.pi * hertz
    weight = 1 / np.abs(admittance)
    columns = np.stack([np.ones_like(admittance), -1j * omega * admittance, 1j * omega + 0 * admittance,
                        -omega ** 2 + 0j * admittance], axis=1) * weight[:, None]
    target = admittance * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.max(np.abs(matrix), axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    conductance, time_constant, total, product = solution / scale
    if time_constant <= 0 or product <= 0:
        raise MeasurementError("the admittance fits no R in series with C1 beside C2")
    c2 = product / time_constant
    c1 = total - conductance * time_constant - c2
    if c1 <= 0 or c2 <= 0:
        raise MeasurementError("the admittance fits no R in series with C1 beside C2")
    resistance = time_constant / c1

    # The linear solve weighs the high frequencies by |1 + s R C1|, so its relative
    # error peaks near the loop bandwidth. A direct fit of the relative error, started
    # from it, spreads the error over the sweep. That fit also takes the capacitance
    # from vctrl to the dump node, which the pump's buffer holds at vctrl with a lag:
    # above a few MHz it shows as a negative conductance that R, C1 and C2 cannot
    # describe.
    def model(values):
        conductance, resistance, c1, c2, coupling, lag = values
        buffered = 1j * omega * coupling * (1j * omega * lag) / (1 + 1j * omega * lag)
        return conductance + 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1)) + buffered

    start = np.array([conductance, resistance, c1, c2, 0.0, 1 / omega.max()])
    unit = np.array([np.abs(admittance).min(), resistance, c1, c2, c2, 1 / omega.max()])

    def relative_error(share):
        error = (model(start + share * unit) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    refined = start + scipy.optimize.least_squares(relative_error, np.zeros(6)).x * unit
    conductance, resistance, c1, c2, coupling, lag = refined
    if min(resistance, c1, c2) <= 0:
        raise MeasurementError("the admittance fits no R in series with C1 beside C2")
    misfit = float(np.max(np.abs(model(refined) - admittance) / np.abs(admittance)))
    if misfit > FILTER_FIT_TOLERANCE:
        raise MeasurementError(f"the filter fit misses the admittance by {misfit * 100:.1f} %")
    return {"r_ohm": float(resistance), "c1_f": float(c1), "c2_f": float(c2),
            "dump_coupling_f": float(coupling), "buffer_lag_s": float(lag)}


def read_admittance(path):
    try:
        table = wrdata.read(path, scale="frequency")
        return table["frequency"], wrdata.column(table, "y_real", path) + 1j * wrdata.column(table, "y_imag", path)
    except wrdata.WaveformError as error:
        raise MeasurementError(str(error)) from None


def loop_filter(runner, band=DIVIDER_BAND, code=2, name="filter"):
    runner.simulate(filter_deck(runner, band, code, name))
    return fit_filter(*read_admittance(runner.folder / f"{name}_ac.txt"))


# divider delay

def divider_deck(runner, band, hertz, name="divider"):
    ratio_ties = " ".join("vdd" if bit else "0" for bit in bits(DIVIDER_RATIO, 4))
    body = [
        "xbias vdd 0 iref_cp iref_vco bias",
        "xcp_diode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=2u",
        "vtune tune 0 {vdd/2}",
        "rtune tune vctrl 5k",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE:.3e}",
        *(f"vband{index} band{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits(band, 3))),
        "vpreset preset 0 0",
        "xvco vdd 0 vctrl band0 band1 band2 0 preset iref_vco vco_buf vco_div vco",
        "xbuffer vdd 0 vco_buf vco_div 0 clk_out div_clk output_buffer",
        "cload clk_out 0 100f",
        "cw_vco_buf vco_buf 0 2f",
        "cw_clk_out clk_out 0 5f",
        "cw_vco_div vco_div 0 3f",
        "cw_div_clk div_clk 0 3f",
        "",
        "* divider reset held over the first edges and released at 5 ns",
        "vreset_pulse reset_pulse 0 pwl(0 0 4.95n 0 5.05n {vdd})",
        "xmp_reset div_reset reset_pulse vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xmn_reset div_reset reset_pulse 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "cw_div_reset div_reset 0 10f",
        f"xdivider vdd 0 div_clk {ratio_ties} div_reset div_out divider",
        "cw_div_out div_out 0 12f",
        "",
        "* detector as the divider's load, reference held low through an inverter",
        "vref_n ref_n 0 {vdd}",
        "xmp_ref ref ref_n vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "xmn_ref ref ref_n 0 0 sg13_lv_nmos w=1u l=0.13u",
        "cw_ref ref 0 10f",
        "xpfd vdd 0 ref div_out up upb dn dnb pfd",
        *(f"cw_{port} {port} 0 2f" for port in ("up", "upb", "dn", "dnb")),
        "",
        ".ic v(xvco.ring1)=0",
        inner_nodes.armed_detector(runner.netlist, "xpfd"),
        "* held tspc and detector nodes float in the operating point",
        ".options method=trap rshunt=1e9",
    ]
    # two output edges, sized from the band's own measured frequency
    step = 1 / (BAND_STEP_MARGIN * STEPS_PER_CYCLE * hertz)
    stop = DIVIDER_RELEASE + (DIVIDER_RATIO + 3) * BAND_STEP_MARGIN / hertz
    control = [
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"wrdata {name}_waves.txt v(vco_div) v(div_out)",
    ]
    return runner.write(name, "divider clock-to-output delay", body, control)


def clock_to_output(clock, output, ratio=DIVIDER_RATIO):
    """Median delay from each output rising edge's clock edge, the last one before it, to the output edge."""
    clock, output = np.asarray(clock, dtype=float), np.asarray(output, dtype=float)
    if len(output) < 2 or len(clock) < ratio + 1:
        raise MeasurementError(f"{len(clock)} clock and {len(output)} output edges")
    if np.any(np.diff(clock) <= 0) or np.any(np.diff(output) <= 0):
        raise MeasurementError("edges are not in order")
    spacing = np.diff(output)
    period = float(np.median(np.diff(clock)))
    if np.any(np.abs(spacing - ratio * period) > 0.5 * period):
        raise MeasurementError(f"output edges are not {ratio} clock periods apart")
    delays = []
    for at in output:
        before = clock[clock < at]
        if len(before) == 0:
            continue
        delays.append(at - before[-1])
    if not delays:
        raise MeasurementError("no clock edge precedes an output edge")
    return float(np.median(delays))


def divider_delay(runner, hertz, band=DIVIDER_BAND, name="divider"):
    """Clock-to-output delay with the band's frequency at vdd/2 given."""
    runner.simulate(divider_deck(runner, band, hertz, name))
    waves = edges.read_waveforms(runner.folder / f"{name}_waves.txt")
    threshold = runner.vdd / 2
    clock = edges.rising_edges(waves["time"], waves["v(vco_div)"], threshold, 0.1 * runner.vdd)
    output = edges.rising_edges(waves["time"], waves["v(div_out)"], threshold, 0.1 * runner.vdd)
    return clock_to_output(clock[clock > DIVIDER_RELEASE], output)


# every block at one corner

def measure(runner, codes, tuning_result=None, local=False):
    """The values of a parameter file, from every block at the runner's corner.

    tuning_result, the points and curves of tuning(), is measured here when not given.
    With local set, each band that a ratio will use is also measured around its lock voltage.
    """
    entries = detector(runner, codes)
    volts, curves = tuning(runner) if tuning_result is None else tuning_result
    pump_values = pump(runner)
    preset_volts = preset(runner)
    filter_values = loop_filter(runner)
    middle = float(np.interp(runner.vdd / 2, volts, curves[DIVIDER_BAND]))
    delay = divider_delay(runner, middle)
    values = parameters(runner, (volts, curves), pump_values, entries, filter_values, delay, preset_volts)
    if local:
        values["vco"]["local"] = local_gain(runner, volts, curves, preset_volts)
    return values


# parameter file

def parameters(runner, tuning_result, pump_result, detector, filter_result, delay, preset):
    volts, curves = tuning_result
    if sorted(curves) != list(range(BANDS)):
        raise MeasurementError(f"bands {sorted(curves)} measured, every band needed")
    return {
        "corner": runner.corner,
        "vdd_v": runner.vdd,
        "temp_c": runner.temp,
        "reference_hz": REFERENCE_HZ,
        "vco": {"vctrl_v": [float(v) for v in volts],
                "frequency_hz": [[float(f) for f in curves[band]] for band in range(BANDS)]},
        "pump": pump_result,
        "detector": detector,
        "filter": filter_result,
        "divider": {"delay_s": float(delay)},
        "preset": {"vctrl_v": float(preset)},
    }


def step_parameters(runner, band, code, tuning_result, pump_result, detector, filter_result, delay, reach_s):
    """A parameter file of scope step: one band, one pump code, the detector out to reach_s and no
    preset voltage, which serves the model's step response with band and code held and nothing else."""
    volts, curves = tuning_result
    if sorted(curves) != [band]:
        raise MeasurementError(f"bands {sorted(curves)} measured, band {band} alone needed")
    return {
        "corner": runner.corner,
        "vdd_v": runner.vdd,
        "temp_c": runner.temp,
        "reference_hz": REFERENCE_HZ,
        "scope": "step",
        "step": {"band": int(band), "code": int(code), "reach_s": float(reach_s)},
        "vco": {"vctrl_v": [float(v) for v in volts], "bands": [int(band)],
                "frequency_hz": [[float(f) for f in curves[band]]]},
        "pump": dict(pump_result, codes=[int(code)]),
        "detector": detector,
        "filter": filter_result,
        "divider": {"delay_s": float(delay)},
    }


def write_parameters(path, values):
    check_parameters(values)
    Path(path).write_text(json.dumps(values, indent=1) + "\n")


def check_parameters(values):
    """Shape and sign of a parameter file; a wrong one raises before the model reads it."""
    try:
        scope = values.get("scope", "model")
        vco, pump_values, filter_values = values["vco"], values["pump"], values["filter"]
        volts = np.asarray(vco["vctrl_v"], dtype=float)
        hertz = np.asarray(vco["frequency_hz"], dtype=float)
        up, down = np.asarray(pump_values["up_a"], dtype=float), np.asarray(pump_values["dn_a"], dtype=float)
        vdd = float(values["vdd_v"])
        delay = float(values["divider"]["delay_s"])
        preset = float(values["preset"]["vctrl_v"]) if scope == "model" else None
        reach = float(values["step"]["reach_s"]) if scope == "step" else None
        detector = values["detector"]
        filter_parts = [float(filter_values[key]) for key in ("r_ohm", "c1_f", "c2_f")]
        share, pole = float(vco["response"]["share"]), float(vco["response"]["pole_s"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasurementError(f"parameter file: missing or malformed {error}") from None
    if scope not in ("model", "step"):
        raise MeasurementError(f"parameter file: unknown scope {scope!r}")
    if not (RESPONSE_SHARE[0] <= share <= RESPONSE_SHARE[1] and RESPONSE_POLE_S[0] <= pole <= RESPONSE_POLE_S[1]):
        raise MeasurementError("parameter file: vco.response share or pole out of range")
    bands, codes = (BANDS, CODES) if scope == "model" else (1, 1)
    if len(volts) < 5 or np.any(np.diff(volts) <= 0) or volts[0] > WINDOW_MARGIN + 1e-9 or abs(volts[-1] - vdd) > 1e-6:
        raise MeasurementError("parameter file: vco.vctrl_v needs 5 or more ascending points from 0.30 V to vdd")
    if hertz.shape != (bands, len(volts)) or not np.all(hertz > 0):
        raise MeasurementError("parameter file: vco.frequency_hz needs a positive value a band and point")
    if up.shape != (3, codes) or down.shape != (3, codes) or np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError(f"parameter file: pump currents need 3 points of {codes} positive codes")
    if not all(part > 0 for part in filter_parts) or not delay > 0 or not (preset is None or 0 < preset < vdd):
        raise MeasurementError("parameter file: filter, divider delay or preset voltage out of range")
    if not detector:
        raise MeasurementError("parameter file: no detector entry")
    period = 1 / float(values["reference_hz"])
    # a model file's table reaches 0.75 of 2 pi, a step file's the step
    reach = 0.75 * period if reach is None else reach
    for entry in detector:
        try:
            offsets = np.asarray(entry["offset_s"], dtype=float)
            charges = np.asarray(entry["charge_c"], dtype=float)
            int(entry["code"]), float(entry["vctrl_v"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"parameter file: detector entry missing or malformed {error}") from None
        if offsets.shape != charges.shape or len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
            raise MeasurementError("parameter file: detector offsets must ascend, one charge each")
        if offsets[0] > -reach or offsets[-1] < reach or max(-offsets[0], offsets[-1]) > period:
            raise MeasurementError(f"parameter file: detector table does not reach {reach * 1e9:g} ns either side, "
                                   f"or passes 2 pi")
        fine = offsets[np.abs(offsets) <= 50e-12]
        if len(fine) < 21 or np.max(np.diff(fine)) > 5e-12 + 1e-15:
            raise MeasurementError("parameter file: detector table coarser than 5 ps within 50 ps")
