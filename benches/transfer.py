import re
import subprocess
from pathlib import Path

import numpy as np

import inner_nodes
import wrdata
from edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

REFERENCE_PERIOD_S = 20e-9
REFERENCE_HIGH_S = 10e-9
DIVIDER_HIGH_S = 3e-9
SOURCE_EDGE_S = 100e-12
FIRST_EDGE_S = 4e-9
FINE_STEP_S = 1e-12
COARSE_STEP_S = 500e-12
FINE_BEFORE_S = 30e-12
FINE_AFTER_S = 0.75e-9
RESET_AFTER_S = 1.3e-9
GRID_HZ = 150e9
RESET_GRID_HZ = 30e9
FAR_GRID_HZ = 10e9
GATE_EDGE_S = 20e-12
WINDOW_LEAD_S = 1e-9
NEAR_ZERO_S = 50e-12
FAR_FROM_S = 0.5e-9
FAR_TO_S = 1e-9
CURRENT = "i(vsense)"
OUTPUTS = ("v(up)", "v(dn)")
SPAN_MARGIN_S = 50e-12


def cycle_edges(offsets_s, hold=1, settle=1):
    """Reference and divider source edges, one pair a reference cycle.

    The first offset is held for settle cycles more, and each offset for hold cycles
    (one count for all, or one a point).
    Returns the edges and the index of the last cycle of each offset.
    """
    offsets_s = np.asarray(offsets_s, dtype=float)
    if offsets_s.ndim != 1 or len(offsets_s) == 0 or not np.all(np.isfinite(offsets_s)):
        raise MeasurementError("offsets must be a non-empty list of finite numbers")
    if np.any(np.abs(offsets_s) >= REFERENCE_PERIOD_S - DIVIDER_HIGH_S - 2 * SOURCE_EDGE_S):
        raise MeasurementError("an offset reaches the next reference cycle")
    holds = np.broadcast_to(np.asarray(hold, dtype=int), offsets_s.shape)
    if np.any(holds < 1) or settle < 0:
        raise MeasurementError("every hold must be at least 1 and settle at least 0")

    per_cycle = np.concatenate([np.full(settle, offsets_s[0]), np.repeat(offsets_s, holds)])
    reference = FIRST_EDGE_S + np.maximum(0, -per_cycle[0]) + REFERENCE_PERIOD_S * np.arange(len(per_cycle))
    divided = reference + per_cycle
    if np.any(np.diff(divided) < DIVIDER_HIGH_S + 4 * SOURCE_EDGE_S):
        raise MeasurementError("two offsets in a row move the divider edges closer than its high time")
    measured = settle + np.cumsum(holds) - 1
    return reference, divided, measured


def pulse_train(edges_s, high_s, vdd):
    """PWL points of a clock that rises at each edge and stays high for high_s."""
    points = [(0.0, 0.0)]
    for edge in edges_s:
        points += [(edge, 0.0), (edge + SOURCE_EDGE_S, vdd),
                   (edge + SOURCE_EDGE_S + high_s, vdd), (edge + 2 * SOURCE_EDGE_S + high_s, 0.0)]
    return points


def merged_spans(spans):
    spans = sorted(spans)
    merged = [list(spans[0])]
    for start, stop in spans[1:]:
        if start <= merged[-1][1] + 4 * GATE_EDGE_S:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return np.array(merged)


def fine_spans(reference_s, divided_s):
    """Spans from each input edge to the start of the output pulse it sets, merged where they overlap."""
    edges = np.concatenate([reference_s, divided_s])
    return merged_spans([(edge - FINE_BEFORE_S, edge + FINE_AFTER_S) for edge in edges])


def reset_spans(reference_s, divided_s):
    """Spans from the leading input edge of each cycle to past the end of the reset pulse.

    Edges further apart than the reset span get a span each, since nothing switches
    between them while one output is held on.
    """
    spans = []
    for reference, divided in zip(reference_s, divided_s):
        lead, lag = min(reference, divided), max(reference, divided)
        if lag - lead <= RESET_AFTER_S:
            spans.append((lead - FINE_BEFORE_S, lag + RESET_AFTER_S))
        else:
            spans += [(lead - FINE_BEFORE_S, lead + RESET_AFTER_S), (lag - FINE_BEFORE_S, lag + RESET_AFTER_S)]
    return merged_spans(spans)


def gate_points(spans):
    points = [(0.0, 0.0)]
    for start, stop in spans:
        points += [(start - 2 * GATE_EDGE_S, 0.0), (start - GATE_EDGE_S, 1.0), (stop + GATE_EDGE_S, 1.0), (stop + 2 * GATE_EDGE_S, 0.0)]
    return points


def pwl(name, node, points):
    words = [f"{time:.7e} {volts:.4g}" for time, volts in points]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[first:first + 8]))
    lines.append("+ )")
    return lines


def code_inputs(code):
    """Pump code and preset as inverter inputs: an inverter fed from low drives its bit high."""
    if not 0 <= code <= 7:
        raise MeasurementError(f"pump code {code} is outside 0 to 7")
    return ["low" if code >> bit & 1 else "high" for bit in range(3)]


def near_offsets(offsets_s, fine_within):
    """Mask of the offsets that get the fine step: those within fine_within, or all for None."""
    offsets_s = np.asarray(offsets_s, dtype=float)
    if fine_within is None:
        return np.ones(len(offsets_s), dtype=bool)
    near = np.abs(offsets_s) <= fine_within * (1 + 1e-9)
    if not np.any(near):
        raise MeasurementError(f"no offset within {fine_within * 1e12:.0f} ps, so no cycle gets the fine step")
    return near


def grid_lines(name, spans, hertz):
    """A gated sine and cosine on capacitors that hold the step near a tenth of 1/hertz within the spans."""
    if len(spans) == 0:
        return []
    return [*pwl(f"vgate_{name}", f"gate_{name}", gate_points(spans)),
            f"b{name}_sin {name}_sin 0 v=v(gate_{name})*sin({2 * np.pi * hertz:.6e}*time)",
            f"b{name}_cos {name}_cos 0 v=v(gate_{name})*cos({2 * np.pi * hertz:.6e}*time)",
            f"c{name}_sin {name}_sin 0 1p",
            f"c{name}_cos {name}_cos 0 1p"]


def near_cycles(reference_s, divided_s, fine_within):
    """Masks of the cycles whose offset lies within fine_within, measured or held, and of the others."""
    offsets = np.asarray(divided_s, dtype=float) - np.asarray(reference_s, dtype=float)
    near = np.ones(len(offsets), dtype=bool) if fine_within is None else np.abs(offsets) <= fine_within * (1 + 1e-9)
    return near, ~near


def deck(folder, header, netlist, vdd, code, offsets_s, vctrl_v, hold=1, settle=1, name="transfer", fine_within=None):
    """Write the deck and return its path, the cycle windows, the fine and reset spans and the output file.

    Only the measured cycles get fine spans, and of those only the ones whose offset lies
    within fine_within when it is given. The cycles before them only set the state of the
    dump node and the filter, which the reset step carries to within a few aC.
    """
    reference, divided, measured = cycle_edges(offsets_s, hold, settle)
    finer = measured[near_offsets(offsets_s, fine_within)]
    fine = fine_spans(reference[finer], divided[finer])
    reset = reset_spans(reference, divided)
    near, far = near_cycles(reference, divided, fine_within)
    near_reset = reset_spans(reference[near], divided[near])
    far_reset = reset_spans(reference[far], divided[far]) if np.any(far) else np.empty((0, 2))
    lead = np.minimum(reference, divided)
    starts = lead - WINDOW_LEAD_S
    windows = np.stack([starts, starts + REFERENCE_PERIOD_S], axis=1)[measured]
    stop = float(windows[-1, 1]) + 0.1e-9
    bits = code_inputs(code)
    output = f"{name}_waves.txt"

    lines = [
        f"topaz-loop detector and pump transfer: code {code}, vctrl {vctrl_v:.3f} V",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        "",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 iref iref_vco bias",
        "xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u",
        "",
        "* reference and divided clock through two inverters, 100 ps source edges",
        ".subckt transfer_drive in out vdd vss",
        "xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u",
        "xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u",
        "cw_mid mid vss 1f",
        ".ends transfer_drive",
        *pwl("vref_src", "ref_src", pulse_train(reference, REFERENCE_HIGH_S - SOURCE_EDGE_S, vdd)),
        *pwl("vdiv_src", "div_src", pulse_train(divided, DIVIDER_HIGH_S - SOURCE_EDGE_S, vdd)),
        "xdref ref_src ref vdd 0 transfer_drive",
        "xddiv div_src div vdd 0 transfer_drive",
        "",
        f"* pump code {code}, preset low",
        ".subckt transfer_inverter in out vdd vss",
        "xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u",
        ".ends transfer_inverter",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        *(f"xdicp{bit} {source} icp{bit} vdd 0 transfer_inverter" for bit, source in enumerate(bits)),
        "xdpreset high preset vdd 0 transfer_inverter",
        "",
        "xpfd vdd 0 ref div up upb dn dnb pfd",
        "xdut vdd 0 up upb dn dnb pump_out icp0 icp1 icp2 preset iref charge_pump",
        "vsense pump_out vctrl 0",
        "xfilter vctrl 0 loop_filter",
        "",
        "* wire loads of the ports, as in the top level",
        "cw_ref ref 0 10f",
        "cw_div div 0 12f",
        "cw_up up 0 2f",
        "cw_upb upb 0 2f",
        "cw_dn dn 0 2f",
        "cw_dnb dnb 0 2f",
        "cw_iref iref 0 10f",
        "cw_icp0 icp0 0 10f",
        "cw_icp1 icp1 0 10f",
        "cw_icp2 icp2 0 10f",
        "cw_preset preset 0 15f",
        "cw_vctrl vctrl 0 25f",
        "",
        "* A sine and a cosine, each on a capacitor of its own and gated on around the edges,",
        "* hold the time step under 1 ps there through their truncation error. A breakpoint",
        "* at every picosecond would cost four times the points, because ngspice cuts the",
        "* step after each one. A slower pair holds the step near 5 ps through the reset of",
        "* the cycles within the fine offsets, and a third near 12 ps through the reset of the",
        "* others, whose charge is a few hundred times a near point's step.",
        *pwl("vgate", "gate", gate_points(fine)),
        f"bgrid_sin grid_sin 0 v=v(gate)*sin({2 * np.pi * GRID_HZ:.6e}*time)",
        f"bgrid_cos grid_cos 0 v=v(gate)*cos({2 * np.pi * GRID_HZ:.6e}*time)",
        "cgrid_sin grid_sin 0 1p",
        "cgrid_cos grid_cos 0 1p",
        *pwl("vgate_reset", "gate_reset", gate_points(near_reset)),
        f"breset_sin reset_sin 0 v=v(gate_reset)*sin({2 * np.pi * RESET_GRID_HZ:.6e}*time)",
        f"breset_cos reset_cos 0 v=v(gate_reset)*cos({2 * np.pi * RESET_GRID_HZ:.6e}*time)",
        "creset_sin reset_sin 0 1p",
        "creset_cos reset_cos 0 1p",
        *grid_lines("far", far_reset, FAR_GRID_HZ),
        "",
        "* detector idle and armed, filter at the control voltage under test",
        inner_nodes.armed_detector(netlist, "xpfd"),
        f".ic v(vctrl)={vctrl_v:.6f} v(xfilter.vc1)={vctrl_v:.6f}",
        "",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {COARSE_STEP_S:.3e} {stop:.6e} 0 {COARSE_STEP_S:.3e}",
        f"wrdata {output} {CURRENT} {' '.join(OUTPUTS)}",
        "rusage everything",
        ".endc",
        ".end",
    ]
    folder = Path(folder)
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, windows, fine, reset, folder / output


def ngspice(path):
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fault = re.search(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b.*|simulation\(s\) aborted|Timestep too small"
                      r"|Unable to open.*|no such vector.*|IC on non-existent node.*", text)
    if done.returncode != 0 or fault:
        raise MeasurementError(f"{path.name}: {fault[0].strip() if fault else f'ngspice exit {done.returncode}'}; see {log}")


def simulate(path):
    """Run the deck in its own folder; a failed run raises."""
    ngspice(path)


def read_columns(path, names):
    try:
        table = wrdata.read(path)
        return table["time"], [wrdata.column(table, name, path) for name in names]
    except wrdata.WaveformError as error:
        raise MeasurementError(str(error)) from None


def read_current(path):
    time, (current,) = read_columns(path, [CURRENT])
    return time, current


def window_charges(path, windows):
    """Charge into the filter over each window, from the current column of a wrdata file."""
    time, current = read_current(path)
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2 or np.any(windows[:, 1] <= windows[:, 0]):
        raise MeasurementError("windows must be rows of start and stop")
    if windows[:, 0].min() < time[0] or windows[:, 1].max() > time[-1]:
        raise MeasurementError(f"{path}: a window lies outside the record, which ends at {time[-1]:.4e} s")

    # trapezoid rule over the accepted points, as the trap integration itself assumes
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.interp(windows[:, 1], time, cumulative) - np.interp(windows[:, 0], time, cumulative)


def largest_step(path, spans):
    """Longest time step that lies inside any of the spans."""
    time, _ = read_current(path)
    steps = np.diff(time)
    inside = np.zeros(len(steps), dtype=bool)
    for start, stop in spans:
        inside |= (time[1:] > start) & (time[:-1] < stop)
    if not np.any(inside):
        raise MeasurementError(f"{path}: no time point inside the fine spans")
    return float(steps[inside].max())


def crossings(time, signal, level, rising=None):
    """Times at which the signal crosses level, interpolated: upward, downward or both (rising None)."""
    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def inside(at, spans, margin=0.0):
    spans = np.asarray(spans, dtype=float)
    return bool(np.any((at >= spans[:, 0] + margin) & (at <= spans[:, 1] - margin)))


def edges_outside(time, signals, level, spans, margin=SPAN_MARGIN_S, rising=None, within=None):
    """Output edges that lie outside the spans or within margin of their ends.

    rising picks upward or downward edges (None for both), and within limits the check
    to edges inside those windows.
    """
    outside = []
    for signal in signals:
        for at in crossings(time, signal, level, rising):
            if within is not None and not inside(at, within):
                continue
            if not inside(at, spans, margin):
                outside.append(float(at))
    return sorted(outside)


def measure_transfer(folder, header, netlist, vdd, code, offsets_s, vctrl_v, hold=1, settle=1, name="transfer",
                     fine_within=None):
    """Net charge into the filter per reference cycle at each offset (t_div - t_ref), in one transient.

    Each offset is held for hold reference cycles (one count for all, or one a point) and the
    last one counts. Positive charge raises vctrl. With fine_within, only offsets within it
    get the 1 ps step, and the rest the reset span's.
    """
    path, windows, fine, reset, output = deck(folder, header, netlist, vdd, code, offsets_s, vctrl_v, hold, settle, name,
                                              fine_within)
    simulate(path)
    step = largest_step(output, fine)
    if step > FINE_STEP_S * 1.001:
        raise MeasurementError(f"{path.name}: a time step of {step * 1e12:.2f} ps near an edge, over {FINE_STEP_S * 1e12:.0f} ps")

    # a start of up or dn past the fine span, or an end past the reset span,
    # would be integrated at a coarser step
    time, outputs = read_columns(output, OUTPUTS)
    late = edges_outside(time, outputs, vdd / 2, fine, rising=True, within=windows[near_offsets(offsets_s, fine_within)])
    if late:
        raise MeasurementError(f"{path.name}: up or dn rises at {late[0] * 1e9:.3f} ns, "
                               f"outside the fine spans or within {SPAN_MARGIN_S * 1e12:.0f} ps of their ends")
    late = edges_outside(time, outputs, vdd / 2, reset)
    if late:
        raise MeasurementError(f"{path.name}: up or dn switches at {late[0] * 1e9:.3f} ns, "
                               f"outside the reset spans or within {SPAN_MARGIN_S * 1e12:.0f} ps of their ends")
    return window_charges(output, windows)


# slope fits

def _checked_curve(offsets_s, charges_c):
    offsets_s = np.asarray(offsets_s, dtype=float)
    charges_c = np.asarray(charges_c, dtype=float)
    if offsets_s.ndim != 1 or offsets_s.shape != charges_c.shape:
        raise MeasurementError("offsets and charges differ in shape")
    if not (np.all(np.isfinite(offsets_s)) and np.all(np.isfinite(charges_c))):
        raise MeasurementError("an offset or charge is not finite")
    return offsets_s, charges_c


def line_slope(offsets_s, charges_c):
    """Least-squares slope of charge against offset."""
    if len(offsets_s) < 2 or np.ptp(offsets_s) == 0:
        raise MeasurementError(f"{len(offsets_s)} distinct offsets, a slope needs two")
    return float(np.polyfit(offsets_s, charges_c, 1)[0])


def near_slope(offsets_s, charges_c, span_s=NEAR_ZERO_S):
    """Slope through zero offset, fitted over every point within +-span_s."""
    offsets_s, charges_c = _checked_curve(offsets_s, charges_c)
    inside = np.abs(offsets_s) <= span_s * (1 + 1e-9)
    if np.count_nonzero(inside & (offsets_s < 0)) < 2 or np.count_nonzero(inside & (offsets_s > 0)) < 2:
        raise MeasurementError(f"fewer than two offsets on a side of zero within {span_s * 1e12:.0f} ps")
    return line_slope(offsets_s[inside], charges_c[inside])


def far_slope(offsets_s, charges_c, start_s=FAR_FROM_S, stop_s=FAR_TO_S):
    """Slope at large offsets: the mean of the up side's and the dn side's own fits from start_s to stop_s.

    Each side is fitted alone, so a step in the charge near zero does not enter.
    """
    offsets_s, charges_c = _checked_curve(offsets_s, charges_c)
    slopes = []
    for sign in (1, -1):
        side = (sign * offsets_s >= start_s * (1 - 1e-9)) & (sign * offsets_s <= stop_s * (1 + 1e-9))
        if np.count_nonzero(side) < 2:
            raise MeasurementError(f"fewer than two offsets from {sign * start_s * 1e9:+.1f} to {sign * stop_s * 1e9:+.1f} ns")
        slopes.append(line_slope(offsets_s[side], charges_c[side]))
    if min(slopes) <= 0:
        raise MeasurementError("the charge does not rise with offset at large offsets, so a sign is swapped")
    return float(np.mean(slopes))


def slope_ratio(offsets_s, charges_c):
    """Slope within +-50 ps over the slope beyond 0.5 ns."""
    return near_slope(offsets_s, charges_c) / far_slope(offsets_s, charges_c)


def ratio_range(ratios):
    """The least and the greatest of the slope ratios."""
    ratios = np.asarray(list(ratios), dtype=float)
    if len(ratios) == 0 or not np.all(np.isfinite(ratios)):
        raise MeasurementError("no slope ratios, or one that is not finite")
    return float(ratios.min()), float(ratios.max())


def gain_offsets():
    """Offsets of the gain check: every 5 ps within +-50 ps, then +-0.5 and +-1 ns."""
    near = np.arange(-10, 11) * 5e-12
    return np.concatenate([near, [-0.5e-9, 0.5e-9, -1e-9, 1e-9]])
