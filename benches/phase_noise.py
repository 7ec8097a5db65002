import json
import math
import sys
from pathlib import Path

import numpy as np

import blocks
import edges
import wrdata
from edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import noise_budget  # noqa: E402

RATIOS = (7, 11)
STAGES = 5
STAGE_DEVICES = {"xp1": "pmos", "xi1": "pmos", "xj1": "nmos", "xn1": "nmos"}
RING_NODES = ("xvco.ring1", "xvco.ring2", "xvco.ring3", "xvco.ring4", "vco_buf")
BIAS_NODES = {"n": "xvco.bias_n", "p": "xvco.bias_p"}

# ring transient: kicks into ring1 spread over one cycle, then a current step into
# each ring bias node for the oscillator's gain from it
KICKS = 24
KICK_SPACING_CYCLES = 4
KICK_SETTLE_CYCLES = 2
KICK_CHARGE_C = 10e-15
KICK_WIDTH_S = 20e-12
START_S = 8e-9
INJECT_A = 16e-6
INJECT_CYCLES = 12
INJECT_SETTLE_CYCLES = 4
STEPS_PER_CYCLE = 50
PERIOD_CYCLES = 12

BIAS_POINTS = 24
NOISE_SWEEP = (10, 1e3, 1e9)
REFERENCE_DBC = -150.0
DIVIDER_DBC = -150.0
PULSE_FLOOR_S = 20e-12


def device_vector(device):
    kind = STAGE_DEVICES[device]
    return f"onoise_n.xvco.{device}.nsg13_lv_{kind}"


def band_sources(band):
    return [f"vband{index} band{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(blocks.bits(band, 3))]


def oscillator_body(band, vctrl_v):
    """The oscillator with its loads, as in the tuning deck, at a held control voltage."""
    return [
        "xbias vdd 0 iref_cp iref_vco bias",
        "xcp_diode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=2u",
        f"vtune tune 0 {vctrl_v:.6f}",
        "rtune tune vctrl 5k",
        f"cw_vctrl vctrl 0 {blocks.VCTRL_WIRE:.3e}",
        *band_sources(band),
        "vpreset preset 0 0",
        "xvco vdd 0 vctrl band0 band1 band2 0 preset iref_vco vco_buf vco_div vco",
        "xbuffer vdd 0 vco_buf vco_div 0 clk_out div_clk output_buffer",
        "cload clk_out 0 100f",
        "cw_vco_buf vco_buf 0 2f",
        "cw_clk_out clk_out 0 5f",
        "cw_vco_div vco_div 0 3f",
        "cw_div_clk div_clk 0 3f",
        "xdiv_p1 div_ckb div_clk vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xdiv_n1 div_ckb div_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "cw_div_ckb div_ckb 0 1f",
    ]


def kick_plan(first_edge_s, period_s):
    """Kick times, each 1/KICKS of a cycle later after an edge than the one before, the two
    injection spans and the stop time, on the period of a short free run."""
    cycles = KICK_SPACING_CYCLES * (1 + np.arange(KICKS))
    kicks = first_edge_s + period_s * (cycles + (np.arange(KICKS) + 0.5) / KICKS)
    inject_n = first_edge_s + period_s * (KICK_SPACING_CYCLES * (KICKS + 1) + 0.5)
    inject_p = inject_n + INJECT_CYCLES * period_s
    return kicks, (inject_n, inject_p), inject_p + INJECT_CYCLES * period_s


def period_deck(runner, band, vctrl_v, period_s, name):
    body = [*oscillator_body(band, vctrl_v), "", ".ic v(xvco.ring1)=0", ".options method=trap"]
    step = period_s / STEPS_PER_CYCLE
    stop = START_S + (PERIOD_CYCLES + 1) * period_s
    control = [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", f"wrdata {name}.txt v(vco_buf)"]
    return runner.write(name, f"ring period, band {band}", body, control)


def kick_deck(runner, band, vctrl_v, period_s, kicks, injections, stop, name):
    inject_n, inject_p = injections
    peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
    body = [
        *oscillator_body(band, vctrl_v),
        "",
        "* Kicks into ring1, then a current step into each ring bias node. All are scaled",
        "* by kick_on, so the free and the kicked run share every breakpoint and time step",
        "* up to the first kick, because the ring's frequency moves with the step.",
        "vkick_on kick_on 0 0",
        f"vkick kick 0 pwl({pulse_pwl(kicks, KICK_WIDTH_S)})",
        f"bkick 0 xvco.ring1 i=v(kick)*v(kick_on)*{peak:.6e}",
        f"vinject_n inject_n 0 pwl({step_pwl(inject_n, inject_p)})",
        f"binject_n 0 {BIAS_NODES['n']} i=v(inject_n)*v(kick_on)*{INJECT_A:.3e}",
        f"vinject_p inject_p 0 pwl({step_pwl(inject_p, stop)})",
        f"binject_p 0 {BIAS_NODES['p']} i=v(inject_p)*v(kick_on)*{INJECT_A:.3e}",
        "",
        ".ic v(xvco.ring1)=0",
        ".options method=trap",
    ]
    step = period_s / STEPS_PER_CYCLE
    tran = f"tran {step:.6e} {stop + period_s:.6e} 0 {step:.6e}"
    nodes = " ".join(f"v({node})" for node in (*RING_NODES, *BIAS_NODES.values()))
    control = [
        tran,
        f"wrdata {name}_free.txt {nodes}",
        "alter vkick_on dc = 1",
        tran,
        f"wrdata {name}_kicked.txt v(vco_buf)",
    ]
    return runner.write(name, f"ring impulse sensitivity, band {band}", body, control)


def pulse_pwl(starts, width):
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} 1", f"{start + width:.6e} 0"]
    return " ".join(points)


def step_pwl(start, stop, edge=20e-12):
    return f"0 0 {start:.6e} 0 {start + edge:.6e} 1 {stop:.6e} 1 {stop + edge:.6e} 0"


def span_frequency(edge_times, start, stop):
    inside = edge_times[(edge_times >= start) & (edge_times < stop)]
    if len(inside) < 3:
        raise MeasurementError(f"{len(inside)} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def buffer_edges(runner, path):
    waves = read(path)
    found = edges.rising_edges(waves["time"], column(waves, "v(vco_buf)"), runner.vdd / 2, 0.1 * runner.vdd)
    return waves, found[found > START_S / 2]


def isf_run(runner, band, vctrl_v, period_s, name):
    """ISF of ring1 (rad/C on even phases), bias snapshots, the free period, and the
    oscillator's gain (Hz/A) from current into each ring bias node."""
    runner.simulate(period_deck(runner, band, vctrl_v, period_s, f"{name}_period"))
    _, first = buffer_edges(runner, runner.folder / f"{name}_period.txt")
    first = first[first > START_S]
    if len(first) < PERIOD_CYCLES:
        raise MeasurementError(f"{name}: {len(first)} edges in the period run, {PERIOD_CYCLES} needed")
    kicks, (inject_n, inject_p), stop = kick_plan(first[0], (first[-1] - first[0]) / (len(first) - 1))

    runner.simulate(kick_deck(runner, band, vctrl_v, period_s, kicks, (inject_n, inject_p), stop, name))
    free, free_edges = buffer_edges(runner, runner.folder / f"{name}_free.txt")
    _, kicked_edges = buffer_edges(runner, runner.folder / f"{name}_kicked.txt")
    try:
        phases, shifts, period = noise_budget.kick_shifts(kicked_edges, free_edges, kicks, inject_n,
                                                          KICK_SETTLE_CYCLES)
        isf = noise_budget.periodic_resample(phases, shifts / KICK_CHARGE_C)
    except noise_budget.NoiseError as error:
        raise MeasurementError(f"{name}: {error}") from None

    gains = {}
    for side, start, end in (("n", inject_n, inject_p), ("p", inject_p, stop)):
        settled = start + INJECT_SETTLE_CYCLES * period
        change = span_frequency(kicked_edges, settled, end) - span_frequency(free_edges, settled, end)
        gains[side] = change / INJECT_A

    # node voltages over the last free cycle before the first kick
    before = free_edges[free_edges < kicks[0]]
    if len(before) < 2:
        raise MeasurementError(f"{name}: no free cycle before the first kick")
    instants = before[-2] + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    snapshots = {node: np.interp(instants, free["time"], column(free, f"v({node})"))
                 for node in (*RING_NODES, *BIAS_NODES.values())}
    return {"phases": phases.tolist(), "shifts_rad": shifts.tolist(), "isf_rad_per_c": isf.tolist(),
            "period_s": period, "gain_hz_per_a": gains, "snapshots": {k: v.tolist() for k, v in snapshots.items()}}


def read(path):
    try:
        return wrdata.read(path, scale="time")
    except wrdata.WaveformError as error:
        raise MeasurementError(str(error)) from None


def read_spectrum(path, names):
    try:
        table = wrdata.read(path, scale="frequency")
        return table["frequency"], [wrdata.column(table, name, path) ** 2 for name in names]
    except wrdata.WaveformError as error:
        raise MeasurementError(str(error)) from None


def column(table, name):
    try:
        return wrdata.column(table, name)
    except wrdata.WaveformError as error:
        raise MeasurementError(str(error)) from None


def noise_control(output, files, alters):
    per_decade, start, stop = NOISE_SWEEP
    control = []
    for changes, (path, vectors) in zip(alters, files):
        control += [*changes,
                    f"noise v({output}) vnoise_in dec {per_decade} {start:.3e} {stop:.3e} 1",
                    "setplot noise1",
                    f"wrdata {path} {' '.join(vectors)}",
                    "destroy all"]
    return control


NOISE_INPUT = ["* input of the noise analysis, unused", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]


def ring_noise(runner, band, vctrl_v, snapshots, name):
    """Density (A^2/Hz) of each stage-1 device's current into ring1 at each bias point."""
    holds = [f"vhold{index} {node} 0 {snapshots[node][0]:.6f}" for index, node in enumerate(RING_NODES)]
    body = [*oscillator_body(band, vctrl_v), "", "* ring held at a point of its cycle", *holds,
            "hsense sense 0 vhold0 1", *NOISE_INPUT]
    vectors = [device_vector(device) for device in STAGE_DEVICES]
    files = [(f"{name}_point{point}.txt", vectors) for point in range(BIAS_POINTS)]
    alters = [[f"alter vhold{index} dc = {snapshots[node][point]:.6f}" for index, node in enumerate(RING_NODES)]
              for point in range(BIAS_POINTS)]
    runner.simulate(runner.write(name, f"ring stage noise at {BIAS_POINTS} points of the cycle, band {band}", body,
                                 noise_control("sense", files, alters)))
    white = np.zeros((len(vectors), BIAS_POINTS))
    flicker = np.zeros((len(vectors), BIAS_POINTS))
    for point, (path, _) in enumerate(files):
        frequency, densities = read_spectrum(runner.folder / path, vectors)
        for device, density in enumerate(densities):
            white[device, point], flicker[device, point] = noise_budget.fit_white_flicker(frequency, density)
    return white, flicker


def bias_noise(runner, band, vctrl_v, snapshots, name):
    """Density (A^2/Hz) of the current into each ring bias node, held, on the sweep's frequencies."""
    holds = [f"vhold{index} {node} 0 {snapshots[node][0]:.6f}" for index, node in enumerate(RING_NODES)]
    bias = [f"vbias_{side} {node} 0 {np.mean(snapshots[node]):.6f}\nhbias_{side} sense_{side} 0 vbias_{side} 1"
            for side, node in BIAS_NODES.items()]
    body = [*oscillator_body(band, vctrl_v), "", "* ring and its bias nodes held", *holds, *bias, *NOISE_INPUT]
    densities = {}
    for side in BIAS_NODES:
        path = f"{name}_{side}.txt"
        control = noise_control(f"sense_{side}", [(path, ["onoise_spectrum"])], [[]])
        runner.simulate(runner.write(f"{name}_{side}", f"ring bias noise into bias_{side}, band {band}", body, control))
        frequency, (density,) = read_spectrum(runner.folder / path, ["onoise_spectrum"])
        densities[side] = (frequency, density)
    return densities


def pump_noise(runner, code, vctrl_v, name):
    """Density (A^2/Hz) of the pump's current into vctrl with up and dn both on, and idle."""
    body = [
        "xbias vdd 0 iref iref_vco bias",
        "xvco_in iref_vco iref_vco vdd vdd sg13_lv_pmos w=4u l=2u",
        *blocks.DRIVE,
        *(f"v{port}_n {port}_n 0 {'0' if bit else '{vdd}'}\nxd{port} {port}_n {port} vdd 0 drive"
          for port, bit in zip(("icp0", "icp1", "icp2"), blocks.bits(code, 3))),
        *(f"v{port}_n {port}_n 0 {level}\nxd{port} {port}_n {port} vdd 0 drive" for port, level in
          (("up", "0"), ("upb", "{vdd}"), ("dn", "0"), ("dnb", "{vdd}"), ("preset", "{vdd}"))),
        *(f"cw_{port} {port} 0 2f" for port in ("up", "upb", "dn", "dnb")),
        "cw_iref iref 0 10f",
        f"vhold vctrl 0 {vctrl_v:.6f}",
        "hsense sense 0 vhold 1",
        "xpump vdd 0 up upb dn dnb vctrl icp0 icp1 icp2 preset iref charge_pump",
        *NOISE_INPUT,
    ]
    files = [(f"{name}_on.txt", ["onoise_spectrum"]), (f"{name}_idle.txt", ["onoise_spectrum"])]
    alters = [[], ["op", "let supply = v(vdd)", 'set supply = "$&supply"', "destroy all",
                   "alter vup_n dc = $supply", "alter vupb_n dc = 0", "alter vdn_n dc = $supply", "alter vdnb_n dc = 0"]]
    runner.simulate(runner.write(name, f"pump output noise at code {code}, on and idle", body,
                                 noise_control("sense", files, alters)))
    spectra = {}
    for state, (path, _) in zip(("on", "idle"), files):
        frequency, (density,) = read_spectrum(runner.folder / path, ["onoise_spectrum"])
        spectra[state] = (frequency, density)
    return spectra


def pulse_widths(time, signal, vdd):
    rises = edges.rising_edges(time, signal, vdd / 2, 0.1 * vdd)
    falls = edges.rising_edges(time, vdd - np.asarray(signal, dtype=float), vdd / 2, 0.1 * vdd)
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            widths.append(after[0] - rise)
    return np.array(widths)


def on_time(path, vdd):
    """Width of up and dn at zero offset: the least width of each over the transfer run, averaged."""
    waves = read(path)
    least = []
    for name in ("v(up)", "v(dn)"):
        widths = pulse_widths(waves["time"], column(waves, name), vdd)
        widths = widths[widths > PULSE_FLOOR_S]
        if len(widths) == 0:
            raise MeasurementError(f"{path}: no {name} pulse")
        least.append(widths.min())
    return float(np.mean(least))


def interpolated(frequency, source_frequency, density):
    return np.exp(np.interp(np.log(frequency), np.log(source_frequency), np.log(np.maximum(density, 1e-300))))


def ratio_budget(runner, params, ratio, row, detector_code, name):
    """Phase noise by source and jitter at one N, from the lock row of the model."""
    band, code, vctrl = row["band"], row["icp"], row["vctrl_v"]
    kvco = row["kvco_mhz_per_v"] * 1e6
    carrier = ratio * params["reference_hz"]
    frequency = noise_budget.frequency_grid()

    ring = isf_run(runner, band, vctrl, 1 / carrier, f"{name}_isf")
    white, flicker = ring_noise(runner, band, vctrl, ring["snapshots"], f"{name}_ring")
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    white = np.array([noise_budget.periodic_resample(points, row) for row in white])
    flicker = np.array([noise_budget.periodic_resample(points, row) for row in flicker])
    isf = np.asarray(ring["isf_rad_per_c"])
    vco_ring = noise_budget.ring_phase_noise(frequency, isf, white, flicker, STAGES)
    bias = bias_noise(runner, band, vctrl, ring["snapshots"], f"{name}_bias")
    vco_bias = sum(noise_budget.sensitivity_noise(frequency, ring["gain_hz_per_a"][side],
                                                  interpolated(frequency, *bias[side])) for side in BIAS_NODES)

    share = on_time(runner.folder / f"detector_code{detector_code}_waves.txt", runner.vdd) * params["reference_hz"]
    spectra = pump_noise(runner, code, vctrl, f"{name}_pump")
    on_white, on_flicker = noise_budget.fit_white_flicker(*spectra["on"])
    pump = (noise_budget.gated_noise(frequency, on_white, on_flicker, share)
            + (1 - share) * interpolated(frequency, *spectra["idle"]))

    loop_filter = params["filter"]
    reference = 2 * 10 ** (REFERENCE_DBC / 10) * np.ones_like(frequency)
    divider = 2 * 10 ** (DIVIDER_DBC / 10) * np.ones_like(frequency)
    resistor = noise_budget.resistor_density(loop_filter["r_ohm"], params["temp_c"]) * np.ones_like(frequency)
    sources = {"vco": vco_ring, "bias": vco_bias, "pump": pump, "resistor": resistor,
               "reference": reference, "divider": divider}
    loop = {"kpd_a_per_rad": row["slope_ua"] * 1e-6 / (2 * math.pi), "kvco_hz_per_v": kvco, "ratio": ratio,
            "r_ohm": loop_filter["r_ohm"], "c1_f": loop_filter["c1_f"], "c2_f": loop_filter["c2_f"],
            "reference_hz": params["reference_hz"]}
    # bias noise reaches the output through the oscillator, so it takes the oscillator's transfer
    gains = noise_budget.transfers(frequency, **loop)
    output = {}
    for source, density in sources.items():
        output[source] = gains["vco" if source == "bias" else source] * density
    output["total"] = sum(output.values())
    jitter = {source: noise_budget.jitter_s(frequency, density, carrier) for source, density in output.items()}
    free_running = {"vco": vco_ring, "bias": vco_bias}
    return {
        "ratio": ratio, "band": band, "icp": code, "vctrl_v": vctrl, "carrier_hz": carrier,
        "gamma_rms_rad_per_fc": noise_budget.gamma_rms(isf) * 1e-15,
        "gamma_dc_rad_per_fc": noise_budget.gamma_dc(isf) * 1e-15,
        "isf": ring, "pump_share": share, "gain_hz_per_a": ring["gain_hz_per_a"],
        "frequency_hz": frequency.tolist(),
        "open_loop_dbc": {source: noise_budget.dbc_per_hz(density).tolist() for source, density in free_running.items()},
        "output_dbc": {source: noise_budget.dbc_per_hz(density).tolist() for source, density in output.items()},
        "jitter_ps": {source: value * 1e12 for source, value in jitter.items()},
    }


def run(runner, params, per_ratio, detector_codes, ratios=RATIOS):
    """Budgets of each N in ratios, written to noise_budget.json in the run folder."""
    results = {}
    for ratio in ratios:
        if ratio not in per_ratio:
            raise MeasurementError(f"no lock row at N = {ratio}, so no noise budget")
        row = per_ratio[ratio]
        code = min(detector_codes, key=lambda measured: (abs(measured - row["icp"]), measured))
        results[ratio] = ratio_budget(runner, params, ratio, row, code, f"noise_n{ratio}")
    (runner.folder / "noise_budget.json").write_text(json.dumps({str(k): v for k, v in results.items()}, indent=1) + "\n")
    return results


def figure_lines(results):
    lines = []
    for ratio, result in results.items():
        for source, value in result["jitter_ps"].items():
            lines.append(f"jitter_{source}_n{ratio}_ps = {value:.3f}")
        lines.append(f"vco_dbc_1mhz_n{ratio} = {one_megahertz(result):.1f}")
        lines.append(f"isf_rms_n{ratio}_rad_per_fc = {result['gamma_rms_rad_per_fc']:.5f}")
        lines.append(f"isf_dc_n{ratio}_rad_per_fc = {result['gamma_dc_rad_per_fc']:.5f}")
        lines.append(f"pump_share_n{ratio}_pct = {result['pump_share'] * 100:.2f}")
    worst = max(results.values(), key=lambda result: result["jitter_ps"]["total"])
    for source, value in worst["jitter_ps"].items():
        lines.append(f"jitter_{source}_ps = {value:.3f}")
    lines.append(f"jitter_ps = {worst['jitter_ps']['total']:.3f}")
    lines.append(f"jitter_worst_n = {worst['ratio']}")
    return lines


def one_megahertz(result):
    frequency = np.asarray(result["frequency_hz"])
    total = 10 ** (np.asarray(result["open_loop_dbc"]["vco"]) / 10) + 10 ** (np.asarray(result["open_loop_dbc"]["bias"]) / 10)
    return float(10 * np.log10(np.interp(1e6, frequency, total)))
