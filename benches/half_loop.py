import math
import sys

import numpy as np

import blocks
import edges
import inner_nodes
from edges import MeasurementError

REFERENCE_HZ = 50e6
RATIO = 11
LOCK_CYCLES = 20
PHASE_STEP = 2e-9
EDGE = 100e-12

# oscillator fit: five points 25 mV apart around the lock voltage, each from its
# own operating point, the first guess from band's frequency at vdd/2 and the
# tuning span of the architecture (Kvco near 0.4 f per volt)
LOCAL_STEP_V = 0.025
LOCAL_POINTS = 5
LOCAL_ATTEMPTS = 3
GAIN_SHARE_PER_V = 0.4
INPUT_FREQUENCIES = (1e6, 3e6, 3)
INPUT_SPREAD = 0.2

# settling run: the behavioural divider's first edge follows a ring edge at
# 8 ns, so the divided phase starts between a falling and a rising edge
FIRST_RING_EDGE = 8e-9
SETTLE_DURATION = 1.5e-6
SETTLE_STEP = 100e-12
FIRST_EDGE_WAIT = 4e-9

# ten cycles on transistors: locked, then the reference 100 ps late from the
# fourth edge and 100 ps early from the seventh
# With vctrl held, the ring runs on its curve 6 ns after the operating point,
# so the divider is released at 10 ns, where a 1 % error of the predicted
# frequency moves the first divided edge by a tenth of a ring period.
LOOP_RELEASE = 10e-9
CYCLES = 10
SHIFT = 100e-12
SHIFTS = (0, 0, 0, 1, 1, 1, -1, -1, -1, -1, -1)
# the detector's pulses end within 1 ns of the reference edge at every offset
# here, so the filter is quiet from 3 ns after an edge to 3 ns before the next
QUIET_AFTER = 3e-9
QUIET_BEFORE = 3e-9
SHARE_MISFIT = 0.2
# C2 with the oscillator input and wiring is a small part of C1 at every corner
SHARE_RANGE = (0.0, 0.5)

RING_TAP = "xpll.vco_buf"
RING_NODE = "xpll.xvco.ring1"
FILTER_NODE = "xpll.xfilter.vc1"
DETECTOR = "xpfd"


# oscillator fit

class Curve:
    """Ring frequency against vctrl as a quadratic about the middle of the measured points."""

    def __init__(self, volts, hertz):
        volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
        if volts.ndim != 1 or volts.shape != hertz.shape or len(volts) < 3:
            raise MeasurementError("a tuning fit needs three or more points, one frequency each")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
            raise MeasurementError("a tuning point is not finite")
        if np.any(np.diff(volts) <= 0):
            raise MeasurementError("tuning points are not in ascending vctrl")
        if np.any(np.diff(hertz) <= 0) or np.any(hertz <= 0):
            raise MeasurementError("the ring's frequency does not rise with vctrl")
        self.volts, self.hertz = volts, hertz
        self.centre = float(volts[len(volts) // 2])
        self.coefficients = np.polynomial.polynomial.polyfit(volts - self.centre, hertz, 2)
        misfit = np.max(np.abs(self.frequency(volts) - hertz)) / np.ptp(hertz)
        if misfit > 0.05:
            raise MeasurementError(f"a quadratic misses the tuning points by {misfit * 100:.1f} % of their span")

    def frequency(self, volts):
        return np.polynomial.polynomial.polyval(np.asarray(volts, dtype=float) - self.centre, self.coefficients)

    def gain(self, volts):
        slope = np.polynomial.polynomial.polyder(self.coefficients)
        return float(np.polynomial.polynomial.polyval(volts - self.centre, slope))

    def voltage_at(self, target):
        if not self.hertz[0] <= target <= self.hertz[-1]:
            raise MeasurementError(f"the points span {self.hertz[0] / 1e6:.1f} to {self.hertz[-1] / 1e6:.1f} MHz "
                                   f"and miss {target / 1e6:.1f} MHz")
        low, high = float(self.volts[0]), float(self.volts[-1])
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def scaled(self, ratio):
        return Curve(self.volts, self.hertz * ratio)

    def expression(self, node):
        x = f"(v({node})-{self.centre:.9f})"
        a0, a1, a2 = self.coefficients
        return f"({a0:.10e}+{a1:.10e}*{x}+{a2:.10e}*{x}*{x})"


def input_capacitance(hertz, admittance):
    """Capacitance of an admittance, the mean of Im(Y)/w over the points, which must agree."""
    hertz, admittance = np.asarray(hertz, dtype=float), np.asarray(admittance, dtype=complex)
    if hertz.shape != admittance.shape or len(hertz) < 2 or not np.all(np.isfinite(admittance)):
        raise MeasurementError("the input admittance needs two or more finite points")
    capacitance = admittance.imag / (2 * np.pi * hertz)
    mean = float(np.mean(capacitance))
    if not mean > 0 or np.ptp(capacitance) > INPUT_SPREAD * mean:
        raise MeasurementError(f"the oscillator input is no capacitance: {capacitance * 1e15} fF")
    return mean


# behavioural oscillator, halver and divider

def behavioural_divider(curve, divide_by, delay, vdd, first_ring_edge=FIRST_RING_EDGE, edge=EDGE):
    """Lines of a divided clock from the phase of a ring tuned by v(vctrl), low while the divided
    clock is high, for a real inverter to drive div_out.

    The excess phase over REFERENCE_HZ is integrated on node excess in cycles. The divided edge
    follows the ring edge by delay, which at the lock frequency is a fixed phase.
    """
    if not (divide_by >= 1 and math.isfinite(delay) and -first_ring_edge < delay < 0.5 / REFERENCE_HZ - first_ring_edge):
        raise MeasurementError(f"a delay of {delay * 1e12:.0f} ps or a ratio of {divide_by} does not fit the start")
    start = 1 - REFERENCE_HZ * (first_ring_edge + delay)
    sharpness = 2.2 / (2 * math.pi * REFERENCE_HZ * edge)
    phase = f"({REFERENCE_HZ:.6e}*time+v(excess)+{start:.12f})"
    return [
        "cexcess excess 0 1n",
        f"bexcess 0 excess i=1e-9*({curve.expression('vctrl')}/{divide_by}-{REFERENCE_HZ:.6e})",
        f"bdivided divided_n 0 v={vdd / 2:.6f}*(1-tanh({sharpness:.4f}*sin(2*{math.pi:.15f}*{phase})))",
        ".ic v(excess)=0",
    ]


# ten cycles on transistors

def cycle_counts(reference, output, stop):
    """Output edges in each reference cycle, counted from half an output period after the output
    edge nearest the first reference edge, so that no edge of the locked output lies on a boundary."""
    reference, output = np.asarray(reference, dtype=float), np.asarray(output, dtype=float)
    if len(reference) < 2 or len(output) < 2:
        raise MeasurementError(f"{len(reference)} reference and {len(output)} output edges, two of each needed")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(output) <= 0):
        raise MeasurementError("edges are not in order")
    period = float(np.median(np.diff(output)))
    nearest = output[np.argmin(np.abs(output - reference[0]))]
    bounds = reference + (nearest - reference[0]) + period / 2
    if bounds[0] < output[0] - period or bounds[-1] > stop:
        raise MeasurementError("the record does not hold every counted cycle")
    return np.histogram(output, bins=bounds)[0]


def count_errors(counts, ratio):
    counts = np.asarray(counts)
    if len(counts) == 0:
        raise MeasurementError("no cycle counted")
    return int(np.count_nonzero(counts != ratio))


def charge_share(time, vctrl, vc1, reference, after=QUIET_AFTER, before=QUIET_BEFORE):
    """C2/C1 of the filter: the share that keeps vc1 + share vctrl constant between the detector's pulses."""
    moved_vctrl, moved_vc1 = [], []
    for start, stop in zip(reference[:-1] + after, reference[1:] - before):
        if stop <= start:
            raise MeasurementError("reference edges too close for a quiet stretch")
        ends = [start, stop]
        moved_vctrl.append(float(np.diff(edges.sample(time, vctrl, ends))[0]))
        moved_vc1.append(float(np.diff(edges.sample(time, vc1, ends))[0]))
    moved_vctrl, moved_vc1 = np.array(moved_vctrl), np.array(moved_vc1)
    spread = float(np.sum(moved_vctrl ** 2))
    if spread == 0:
        raise MeasurementError("vctrl never moves between pulses, so the filter's share cannot be read")
    share = -float(np.sum(moved_vctrl * moved_vc1)) / spread
    misfit = np.sqrt(np.mean((moved_vc1 + share * moved_vctrl) ** 2) / np.mean(moved_vc1 ** 2))
    if not SHARE_RANGE[0] < share < SHARE_RANGE[1] or misfit > SHARE_MISFIT:
        raise MeasurementError(f"vc1 does not follow vctrl as a series RC with a shunt capacitor "
                               f"(share {share:.4f}, misfit {misfit * 100:.0f} %)")
    return share


def cycle_charges(time, vctrl, vc1, reference):
    """Net charge of the pulses at every reference edge but the last, in volts on C1: the change of
    vc1 + (C2/C1) vctrl from half a period before the edge to half a period after it."""
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    vc1, reference = np.asarray(vc1, dtype=float), np.asarray(reference, dtype=float)
    if len(reference) < 3 or np.any(np.diff(reference) <= 0):
        raise MeasurementError("three or more ordered reference edges needed")
    share = charge_share(time, vctrl, vc1, reference)
    half = float(np.median(np.diff(reference))) / 2
    held = [edges.sample(time, vc1, [at - half, at + half]) + share * edges.sample(time, vctrl, [at - half, at + half])
            for at in reference[:-1]]
    return np.array([after - before for before, after in held]), share


def corrections(charges, shifts):
    """(cycle, shift, correction) at every cycle whose reference shift changes, the correction being
    that cycle's charge less the mean charge of the cycles before the first change.

    The shift is the reference's delay against the locked alignment. A later reference lets the
    divided edge lead, so dn wins and the filter loses charge: a correction must have the opposite
    sign of its shift.
    """
    charges, shifts = np.asarray(charges, dtype=float), np.asarray(shifts, dtype=float)
    if charges.shape != shifts.shape or not np.all(np.isfinite(charges)):
        raise MeasurementError(f"{len(charges)} charges for {len(shifts)} shifts, or one that is not finite")
    changes = [cycle for cycle in range(1, len(shifts)) if shifts[cycle] != shifts[cycle - 1]]
    if not changes or shifts[0] != 0:
        raise MeasurementError("no locked cycle before the first shift, or no shift")
    baseline = float(np.mean(charges[:changes[0]]))
    return [(cycle, float(shifts[cycle]), float(charges[cycle] - baseline)) for cycle in changes]


def sign_errors(found):
    if not found:
        raise MeasurementError("no correction to judge")
    return sum(1 for _, shift, correction in found if shift == 0 or correction * shift >= 0)


def shifted_reference(first, period, shifts, shift, edge, high, stop):
    """PWL source of node pulse, low through each reference pulse, its falling corners at
    first + k period + shift * shifts[k]."""
    points = ["0 {vdd}"]
    for index, sign in enumerate(shifts):
        at = first + index * period + sign * shift
        points += [f"{at:.16e} {{vdd}}", f"{at + edge:.16e} 0", f"{at + edge + high:.16e} 0",
                   f"{at + 2 * edge + high:.16e} {{vdd}}"]
    points.append(f"{max(stop, at + 2 * edge + high) + period:.16e} {{vdd}}")
    return f"vpulse pulse 0 pwl({' '.join(points)})"


class HalfLoop:
    def __init__(self, bench, runner, search_band, half=True):
        """The two runs in half mode, or with half unset in the direct mode, where the whole loop
        checks them; figures and decks are named half_ or split_ accordingly."""
        self.bench, self.runner, self.search_band = bench, runner, search_band
        self.half = half
        self.prefix = "half" if half else "split"
        self.ring_per_output = 2 if half else 1
        self.divide_by = self.ring_per_output * RATIO
        self.ring_hz = self.divide_by * REFERENCE_HZ
        self.vdd = bench.vdd
        self.names = []

    def name(self, stem):
        self.names.append(f"{self.prefix}_{stem}")
        return self.names[-1]

    def cpu(self, stem):
        return self.bench.cpu.get(stem, self.runner.cpu.get(stem, 0.0))

    # fit on the oscillator alone

    def probe(self, band):
        return blocks.band_frequency(self.runner, band, self.vdd / 2, blocks.PROBE_SPAN * self.ring_hz,
                                     self.name(f"probe_band{band}"), high_range=self.half)

    def local_curve(self, band, at_half):
        step = 1 / (blocks.BAND_STEP_MARGIN * blocks.STEPS_PER_CYCLE * self.ring_hz)
        estimate = self.vdd / 2 + (self.ring_hz - at_half) / (GAIN_SHARE_PER_V * at_half)
        middle = LOCAL_POINTS // 2
        for attempt in range(LOCAL_ATTEMPTS):
            estimate = min(max(estimate, blocks.WINDOW_MARGIN), self.vdd - blocks.WINDOW_MARGIN)
            points = np.round(estimate + LOCAL_STEP_V * (np.arange(LOCAL_POINTS) - middle), 6)
            hertz = blocks.local_points(self.runner, band, points, step, self.name(f"local{attempt}"),
                                        high_range=self.half)
            curve = Curve(points, hertz)
            if hertz[0] <= self.ring_hz <= hertz[-1]:
                return curve
            estimate = points[middle] + (self.ring_hz - hertz[middle]) / curve.gain(points[middle])
        raise MeasurementError(f"band {band}: {self.ring_hz / 1e6:.1f} MHz lies outside the local points "
                               f"after {LOCAL_ATTEMPTS} attempts")

    def input_deck(self, band, volts, name):
        body = [
            "xbias vdd 0 iref_cp iref_vco bias",
            "xcp_diode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=2u",
            *(f"vband{index} band{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(blocks.bits(band, 3))),
            "vpreset preset 0 0",
            f"vac vctrl 0 dc {volts:.6f} ac 1",
            f"xvco vdd 0 vctrl band0 band1 band2 {'vdd' if self.half else '0'} preset iref_vco vco_buf vco_div vco",
            *blocks.oscillator_loads(self.half),
            ".options method=trap",
        ]
        start, stop, count = INPUT_FREQUENCIES
        control = [f"ac lin {count} {start:.3e} {stop:.3e}",
                   "let y_real = real(-i(vac))",
                   "let y_imag = imag(-i(vac))",
                   f"wrdata {name}_ac.txt y_real y_imag"]
        return self.runner.write(name, f"oscillator input admittance, band {band}", body, control)

    def input_cap(self, band, volts):
        name = self.name("input")
        self.runner.simulate(self.input_deck(band, volts, name))
        return input_capacitance(*blocks.read_admittance(self.runner.folder / f"{name}_ac.txt"))

    # whole loop with vctrl held

    def forced(self, band, icp, volts):
        """Ring frequency, the first divided edge, the delay from the last ring edge to div_out and
        the reference inverter's delay, in the whole loop with vctrl held at volts."""
        name = self.name("forced")
        estimate = self.ring_hz
        ref_delay = LOOP_RELEASE + 1.5 * self.divide_by / estimate
        stop = LOOP_RELEASE + (2 * self.divide_by + 3) / estimate
        body = [f"vforce xpll.vctrl 0 dc {volts:.6f}",
                f".ic v({RING_NODE})=0",
                inner_nodes.armed_detector(self.bench.netlist, f"xpll.{DETECTOR}")]
        control = [f"tran {self.bench.step:.6e} {stop:.6e} 0 {self.bench.step:.6e}",
                   f"wrdata {name}_waves.txt v(ref) v(div_out) v({RING_TAP})"]
        self.bench.simulate(self.bench.deck(name, band, icp, ref_delay, body, control, release=LOOP_RELEASE,
                                            ratio=RATIO, half=self.half))
        waves = edges.read_waveforms(self.bench.folder / f"{name}_waves.txt")
        for column in ("v(ref)", "v(div_out)", f"v({RING_TAP})"):
            if column not in waves:
                raise MeasurementError(f"{name}: no {column} column")
        ring = self.bench.edges_of(waves, f"v({RING_TAP})")
        divided = self.bench.edges_of(waves, "v(div_out)")
        reference = self.bench.edges_of(waves, "v(ref)")
        if len(divided) < 2 or len(reference) < 1 or reference[0] < ref_delay:
            raise MeasurementError(f"{name}: {len(divided)} divided and {len(reference)} reference edges")
        running = ring[ring > LOOP_RELEASE]
        hertz = 1 / edges.mean_period(running, len(running) - 1)
        delay = blocks.clock_to_output(running, divided, ratio=self.divide_by)
        return {"hertz": hertz, "first_ring": float(ring[0]), "first_divided": float(divided[0]), "delay": delay,
                "inverter_delay": float(reference[0] - ref_delay)}

    # settling run

    def settle_deck(self, name, band, icp, curve, delay, input_cap, start_volts, ref_delay, stop):
        edge, high = self.bench.reference_shape()
        settings = [RATIO >> bit & 1 for bit in range(4)] + blocks.bits(icp, 3)
        lines = [
            f"topaz-loop loop bench: {name}",
            f'.include "{self.bench.header}"',
            f'.include "{self.bench.netlist}"',
            "",
            "vsupply vdd 0 {vdd}",
            "vref_supply vdd_ref 0 {vdd}",
            "",
            "* reference inverter",
            f"vpulse pulse 0 pulse({{vdd}} 0 {ref_delay:.16e} {edge:.16e} {edge:.16e} {high:.16e} {1 / REFERENCE_HZ:.16e})",
            "xmp ref pulse vdd_ref vdd_ref sg13_lv_pmos w=2u l=0.13u",
            "xmn ref pulse 0 0 sg13_lv_nmos w=1u l=0.13u",
            "",
            "* detector, pump, filter and bias on transistors, as in the top level",
            *(f"vicp{index} icp{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(settings[4:])),
            "vpreset preset 0 0",
            "xpfd vdd 0 ref div_out up upb dn dnb pfd",
            "xpump vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref_cp charge_pump",
            "xfilter vctrl 0 loop_filter",
            "xbias vdd 0 iref_cp iref_vco bias",
            "xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=2u l=2u",
            "cw_ref ref 0 10f",
            "cw_div_out div_out 0 12f",
            *(f"cw_{port} {port} 0 2f" for port in ("up", "upb", "dn", "dnb")),
            "cw_vctrl vctrl 0 25f",
            "cw_iref_cp iref_cp 0 10f",
            "cw_iref_vco iref_vco 0 8f",
            "",
            f"* behavioural oscillator, halver and divider of band {band}, its input as measured",
            f"cvco_in vctrl 0 {input_cap:.6e}",
            *behavioural_divider(curve, self.divide_by, delay, self.vdd),
            "xmp_div div_out divided_n vdd_ref vdd_ref sg13_lv_pmos w=2u l=0.13u",
            "xmn_div div_out divided_n 0 0 sg13_lv_nmos w=1u l=0.13u",
            "",
            f".ic v(vctrl)={start_volts:.6f} v(xfilter.vc1)={start_volts:.6f}",
            inner_nodes.armed_detector(self.bench.netlist, DETECTOR),
            ".options method=trap rshunt=1e9",
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=16",
            f"tran {SETTLE_STEP:.6e} {stop:.6e} 0 {SETTLE_STEP:.6e}",
            f"wrdata {name}_waves.txt v(ref) v(div_out) v(vctrl)",
            "rusage everything",
            ".endc",
            ".end",
        ]
        path = self.bench.folder / f"{name}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def settle(self, band, icp, curve, delay, input_cap, start_volts, ref_delay, stop, stem):
        name = self.name(stem)
        self.bench.simulate(self.settle_deck(name, band, icp, curve, delay, input_cap, start_volts, ref_delay, stop))
        waves = edges.read_waveforms(self.bench.folder / f"{name}_waves.txt")
        return waves, self.bench.edges_of(waves, "v(ref)"), self.bench.edges_of(waves, "v(div_out)")

    # ten cycles

    def cycles(self, band, icp, volts, first_divided, inverter_delay):
        name = self.name("cycles")
        step = self.bench.step
        edge, high = self.bench.reference_shape()
        period = 1 / REFERENCE_HZ
        # shifts of whole steps keep every source corner whole steps from the first
        shift = math.ceil(SHIFT / step - 1e-6) * step
        first = LOOP_RELEASE + round((first_divided - inverter_delay - LOOP_RELEASE) / step) * step
        stop = first + CYCLES * period + 2e-9
        reference = shifted_reference(first, period, SHIFTS, shift, edge, high, stop)
        body = [f".ic v(xpll.vctrl)={volts:.6f} v({FILTER_NODE})={volts:.6f} v({RING_NODE})=0",
                inner_nodes.armed_detector(self.bench.netlist, f"xpll.{DETECTOR}")]
        control = [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                   f"wrdata {name}_waves.txt v(ref) v(div_out) v(clk_out) v(xpll.vctrl) v({FILTER_NODE}) i(vsupply)"]
        self.bench.simulate(self.bench.deck(name, band, icp, first, body, control, release=LOOP_RELEASE,
                                            ratio=RATIO, half=self.half, reference=reference))
        waves = edges.read_waveforms(self.bench.folder / f"{name}_waves.txt")
        for column in ("v(ref)", "v(div_out)", "v(clk_out)", "v(xpll.vctrl)", f"v({FILTER_NODE})", "i(vsupply)"):
            if column not in waves:
                raise MeasurementError(f"{name}: no {column} column")
        reference = self.bench.edges_of(waves, "v(ref)")
        if len(reference) != len(SHIFTS):
            raise MeasurementError(f"{name}: {len(reference)} reference edges, {len(SHIFTS)} driven")
        output = self.bench.edges_of(waves, "v(clk_out)")
        counts = cycle_counts(reference, output, waves["time"][-1])
        charges, share = cycle_charges(waves["time"], waves["v(xpll.vctrl)"], waves[f"v({FILTER_NODE})"], reference)
        found = corrections(charges, np.array(SHIFTS[:CYCLES]) * shift)
        _, offsets = edges.paired_in_order(reference, self.bench.edges_of(waves, "v(div_out)"), start=LOOP_RELEASE)
        power = edges.mean_power(waves["time"], -waves["i(vsupply)"], self.vdd, reference[0], reference[-1])
        return {"counts": counts, "charges": charges, "share": share, "corrections": found, "shift": shift,
                "offsets": offsets, "power": power}

    def run(self):
        probes = {}

        def at_half(band):
            if band not in probes:
                probes[band] = self.probe(band)
            return probes[band]

        band = self.search_band(at_half, self.ring_hz)
        icp = blocks.pump_table()[RATIO][band]
        alone = self.local_curve(band, probes[band])
        estimate = alone.voltage_at(self.ring_hz)
        input_cap = self.input_cap(band, estimate)

        # in the whole loop at the oscillator's own lock voltage
        held = self.forced(band, icp, estimate)
        # the divided edge leaves through an inverter like the reference's
        delay = held["delay"] - held["inverter_delay"]
        shift = held["hertz"] / float(alone.frequency(estimate))
        curve = alone.scaled(shift)
        at_lock = curve.voltage_at(self.ring_hz)
        gain = curve.gain(at_lock)

        # settling run, the reference 2 ns after the first divided edge
        probe_delay = FIRST_RING_EDGE + delay + FIRST_EDGE_WAIT
        _, reference, divided = self.settle(band, icp, curve, delay, input_cap, at_lock, probe_delay,
                                            probe_delay + 2e-9, "settle_edge")
        if len(divided) == 0 or len(reference) == 0:
            raise MeasurementError("no divided or reference edge in the settling run's first-edge run")
        ref_delay = divided[0] + PHASE_STEP - (reference[0] - probe_delay)
        ref_delay = round(ref_delay / SETTLE_STEP) * SETTLE_STEP
        waves, reference, divided = self.settle(band, icp, curve, delay, input_cap, at_lock, ref_delay,
                                                ref_delay + SETTLE_DURATION, "settle")
        _, offsets = edges.paired_in_order(reference, divided)
        lock_error = edges.largest_offset(edges.last(offsets, LOCK_CYCLES))

        # ten cycles on transistors, started in lock: the ring's edges from its first one are
        # scaled to the target frequency, and the divided edge follows its ring edge by delay
        first_ring = held["first_ring"]
        first_divided = first_ring + (held["first_divided"] - delay - first_ring) * held["hertz"] / self.ring_hz + delay
        ten = self.cycles(band, icp, at_lock, first_divided, held["inverter_delay"])

        def show(name, value):
            print(f"{self.prefix}_{name} = {value}")

        def note(name, values):
            print(f"{self.prefix}_{name}: {values}", file=sys.stderr)

        show("lock_error_ps", f"{lock_error * 1e12:.2f}")
        show("count_errors", count_errors(ten["counts"], RATIO))
        show("sign_errors", sign_errors(ten["corrections"]))
        show("power_mw", f"{ten['power'] * 1e3:.4f}")
        show("band", band)
        show("icp", icp)
        for probed, value in sorted(probes.items()):
            show(f"band{probed}_ring_half_mhz", f"{value / 1e6:.2f}")
        show("kvco_mhz_per_v", f"{gain / 1e6:.2f}")
        show("in_loop_shift_pct", f"{100 * (shift - 1):.3f}")
        show("vctrl_alone_v", f"{estimate:.4f}")
        show("vctrl_lock_v", f"{at_lock:.4f}")
        show("vctrl_settled_v", f"{np.mean(edges.sample(waves['time'], waves['v(vctrl)'], edges.last(reference, LOCK_CYCLES))):.4f}")
        show("ring_delay_ps", f"{held['delay'] * 1e12:.1f}")
        show("input_cap_ff", f"{input_cap * 1e15:.1f}")
        show("step_ps", f"{offsets[0] * 1e12:.1f}")
        show("settled_ps", f"{np.mean(edges.last(offsets, LOCK_CYCLES)) * 1e12:.2f}")
        show("start_ps", f"{ten['offsets'][0] * 1e12:.1f}")
        show("shift_ps", f"{ten['shift'] * 1e12:.1f}")
        note("counts", " ".join(str(count) for count in ten["counts"]))
        show("filter_share", f"{ten['share']:.4f}")
        for cycle, moved, correction in ten["corrections"]:
            show(f"correction{cycle}_uv", f"{correction * 1e6:.1f}")
        note("cycle_offsets_ps", " ".join(f"{value * 1e12:.1f}" for value in ten["offsets"]))
        fit = sum(self.cpu(name) for name in self.names if "probe" in name or "local" in name or "input" in name)
        show("fit_cpu_s", f"{fit:.1f}")
        show("forced_cpu_s", f"{self.cpu(f'{self.prefix}_forced'):.1f}")
        show("settle_cpu_s", f"{self.cpu(f'{self.prefix}_settle_edge') + self.cpu(f'{self.prefix}_settle'):.1f}")
        show("cycles_cpu_s", f"{self.cpu(f'{self.prefix}_cycles'):.1f}")
        show("cpu_s", f"{sum(self.cpu(name) for name in set(self.names)):.1f}")
