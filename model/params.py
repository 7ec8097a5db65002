"""Reads and checks a model parameter file, and writes the tables that the
SystemVerilog models read with $fscanf (one text file a block, see write_tables).

A file of scope "model" holds every band and pump code and serves every case. A
file of scope "step" holds one band and one code, no preset voltage, and a
detector table that reaches the phase step, and serves the step response alone:
the other rows of the tables are written as zeros, which that case never reads.
"""

import json
import math
from pathlib import Path

BANDS = 8
CODES = 8
PUMP_POINTS = 3
DETECTOR_POINTS = 4000
VCO_POINTS = 64
FINE_SPAN_S = 50e-12
FINE_STEP_S = 5e-12
LOCAL_SPAN_V = 0.05
LOCAL_MIN_POINTS = 3
SCOPES = ("model", "step")
RESPONSE_SHARE = (0.0, 2.0)
RESPONSE_POLE_S = (0.0, 50e-9)


class ParameterError(ValueError):
    pass


def _field(parent, key, where):
    if not isinstance(parent, dict) or key not in parent:
        raise ParameterError(f"missing field {where}{key}")
    return parent[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    return float(value)


def _numbers(values, where, length=None):
    if not isinstance(values, list):
        raise ParameterError(f"{where} is not a list")
    if length is not None and len(values) != length:
        raise ParameterError(f"{where} has {len(values)} values, expected {length}")
    return [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def _ascending(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{where} is not ascending")


def load(path):
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    return check(raw)


def _index(value, count, where):
    value = _number(value, where)
    if value != int(value) or not 0 <= value < count:
        raise ParameterError(f"{where} is not a whole number from 0 to {count - 1}")
    return int(value)


def _held(section, key, count, default, where):
    """The bands or codes that a section holds: every one for a model file, the listed ones for a step file."""
    if default is None:
        return list(range(count))
    listed = _field(section, key, where)
    if not isinstance(listed, list) or [_index(value, count, f"{where}{key}") for value in listed] != [default]:
        raise ParameterError(f"{where}{key} must be [{default}], the step's own")
    return [default]


def check(raw):
    params = {"corner": _field(raw, "corner", "")}
    if not isinstance(params["corner"], str):
        raise ParameterError("corner is not a string")
    for key in ("vdd_v", "temp_c", "reference_hz"):
        params[key] = _number(_field(raw, key, ""), key)
    vdd = params["vdd_v"]
    if vdd <= 0 or params["reference_hz"] <= 0:
        raise ParameterError("vdd_v and reference_hz must be positive")
    period = 1.0 / params["reference_hz"]

    # scope
    scope = raw.get("scope", "model") if isinstance(raw, dict) else None
    if scope not in SCOPES:
        raise ParameterError(f"scope must be one of {', '.join(SCOPES)}")
    params["scope"] = scope
    step_band = step_code = None
    if scope == "step":
        step = _field(raw, "step", "")
        step_band = _index(_field(step, "band", "step."), BANDS, "step.band")
        step_code = _index(_field(step, "code", "step."), CODES, "step.code")
        reach = _number(_field(step, "reach_s", "step."), "step.reach_s")
        if not 0 < reach < period:
            raise ParameterError("step.reach_s must lie between 0 and 2 pi")
        params["step"] = {"band": step_band, "code": step_code, "reach_s": reach}

    # oscillator
    vco = _field(raw, "vco", "")
    vctrl = _numbers(_field(vco, "vctrl_v", "vco."), "vco.vctrl_v")
    if not 5 <= len(vctrl) <= VCO_POINTS:
        raise ParameterError(f"vco.vctrl_v needs 5 to {VCO_POINTS} points")
    _ascending(vctrl, "vco.vctrl_v")
    if vctrl[0] > 0.30 + 1e-9 or vctrl[-1] < vdd - 1e-9:
        raise ParameterError("vco.vctrl_v must run from 0.30 V or lower to vdd")
    bands = _held(vco, "bands", BANDS, step_band, "vco.")
    table = _field(vco, "frequency_hz", "vco.")
    if not isinstance(table, list) or len(table) != len(bands):
        raise ParameterError(f"vco.frequency_hz needs {len(bands)} bands")
    frequency = [None] * BANDS
    for band, row in zip(bands, table):
        values = _numbers(row, f"vco.frequency_hz[{band}]", len(vctrl))
        _ascending(values, f"vco.frequency_hz[{band}]")
        if values[0] <= 0:
            raise ParameterError(f"vco.frequency_hz[{band}] must be positive")
        frequency[band] = values
    local = _local_points(vco)
    if any(band not in bands for band in local):
        raise ParameterError("vco.local holds a band that vco.frequency_hz does not")
    params["vco"] = merge_local(vctrl, frequency, local)
    params["vco"]["response"] = _response(vco)

    # pump
    pump = _field(raw, "pump", "")
    pump_vctrl = _numbers(_field(pump, "vctrl_v", "pump."), "pump.vctrl_v", PUMP_POINTS)
    _ascending(pump_vctrl, "pump.vctrl_v")
    codes = _held(pump, "codes", CODES, step_code, "pump.")
    params["pump"] = {"vctrl_v": pump_vctrl}
    for side in ("up_a", "dn_a"):
        rows = _field(pump, side, "pump.")
        if not isinstance(rows, list) or len(rows) != PUMP_POINTS:
            raise ParameterError(f"pump.{side} needs {PUMP_POINTS} rows")
        values = [_numbers(row, f"pump.{side}[{index}]", len(codes)) for index, row in enumerate(rows)]
        if any(value <= 0 for row in values for value in row):
            raise ParameterError(f"pump.{side} must be positive")
        params["pump"][side] = [[dict(zip(codes, row)).get(code) for code in range(CODES)] for row in values]

    # detector and pump transfer
    entries = _field(raw, "detector", "")
    if not isinstance(entries, list) or not entries:
        raise ParameterError("detector needs at least one entry")
    detector = {}
    for index, entry in enumerate(entries):
        where = f"detector[{index}]"
        code = _number(_field(entry, "code", where + "."), where + ".code")
        if code != int(code) or int(code) not in codes or int(code) in detector:
            raise ParameterError(f"{where}.code is not a new code of the pump's")
        offset = _numbers(_field(entry, "offset_s", where + "."), where + ".offset_s")
        charge = _numbers(_field(entry, "charge_c", where + "."), where + ".charge_c", len(offset))
        _ascending(offset, where + ".offset_s")
        if offset[0] > -FINE_SPAN_S or offset[-1] < FINE_SPAN_S or max(-offset[0], offset[-1]) > period * (1 + 1e-9):
            raise ParameterError(f"{where}.offset_s must cover +-50 ps and stay within +-2 pi")
        fine = [value for value in offset if abs(value) <= FINE_SPAN_S + 1e-15]
        gaps = [b - a for a, b in zip(fine, fine[1:])]
        if fine[0] > -FINE_SPAN_S + FINE_STEP_S + 1e-15 or fine[-1] < FINE_SPAN_S - FINE_STEP_S - 1e-15 \
                or any(gap > FINE_STEP_S * 1.001 for gap in gaps):
            raise ParameterError(f"{where}.offset_s is coarser than 5 ps within +-50 ps")
        if scope == "step" and min(-offset[0], offset[-1]) < params["step"]["reach_s"] * (1 - 1e-9):
            raise ParameterError(f"{where}.offset_s does not reach the step's {params['step']['reach_s'] * 1e9:g} ns")
        detector[int(code)] = {
            "vctrl_v": _number(_field(entry, "vctrl_v", where + "."), where + ".vctrl_v"),
            "offset_s": offset,
            "charge_c": charge,
        }
    if scope == "step" and step_code not in detector:
        raise ParameterError(f"no detector entry of the step's code {step_code}")
    params["detector"] = detector

    # filter, divider, preset
    loop_filter = _field(raw, "filter", "")
    params["filter"] = {key: _number(_field(loop_filter, key, "filter."), "filter." + key)
                        for key in ("r_ohm", "c1_f", "c2_f")}
    if min(params["filter"].values()) <= 0:
        raise ParameterError("filter values must be positive")
    divider = _field(raw, "divider", "")
    params["divider"] = {"delay_s": _number(_field(divider, "delay_s", "divider."), "divider.delay_s")}
    if not 0 <= params["divider"]["delay_s"] < period / 4:
        raise ParameterError("divider.delay_s out of range")
    if scope == "step":
        if "preset" in raw:
            raise ParameterError("a step file holds no preset voltage, since the step holds preset low")
        return params
    preset = _field(raw, "preset", "")
    params["preset"] = {"vctrl_v": _number(_field(preset, "vctrl_v", "preset."), "preset.vctrl_v")}
    if not 0 < params["preset"]["vctrl_v"] < vdd:
        raise ParameterError("preset.vctrl_v out of range")
    return params


def _local_points(vco):
    """Points measured near a lock voltage, as {band: [(volts, hertz), ...]}, one pair a lock voltage."""
    local = {}
    entries = vco.get("local", [])
    if not isinstance(entries, list):
        raise ParameterError("vco.local is not a list")
    for index, entry in enumerate(entries):
        where = f"vco.local[{index}]"
        band = _number(_field(entry, "band", where + "."), where + ".band")
        if band != int(band) or not 0 <= band < BANDS:
            raise ParameterError(f"{where}.band is not a band from 0 to {BANDS - 1}")
        volts = _numbers(_field(entry, "vctrl_v", where + "."), where + ".vctrl_v")
        hertz = _numbers(_field(entry, "frequency_hz", where + "."), where + ".frequency_hz", len(volts))
        if len(volts) < LOCAL_MIN_POINTS:
            raise ParameterError(f"{where} needs {LOCAL_MIN_POINTS} or more points")
        _ascending(volts, where + ".vctrl_v")
        _ascending(hertz, where + ".frequency_hz")
        # points are written to 1 uV, so a span of exactly 100 mV can read a hair over it
        if volts[-1] - volts[0] > 2 * LOCAL_SPAN_V + 1e-6:
            raise ParameterError(f"{where} spans more than {2 * LOCAL_SPAN_V * 1e3:.0f} mV")
        for other, _ in local.get(int(band), []):
            if volts[0] <= other[-1] and other[0] <= volts[-1]:
                raise ParameterError(f"{where} overlaps another entry of band {int(band)}")
        local.setdefault(int(band), []).append((volts, hertz))
    return local


def _response(vco):
    """Share of a tuning move that reaches the ring through the pole of its tuning mirror, and that pole."""
    response = _field(vco, "response", "vco.")
    share = _number(_field(response, "share", "vco.response."), "vco.response.share")
    pole = _number(_field(response, "pole_s", "vco.response."), "vco.response.pole_s")
    if not RESPONSE_SHARE[0] <= share <= RESPONSE_SHARE[1]:
        raise ParameterError(f"vco.response.share {share} is outside {RESPONSE_SHARE[0]} to {RESPONSE_SHARE[1]}")
    if not RESPONSE_POLE_S[0] < pole <= RESPONSE_POLE_S[1]:
        raise ParameterError(f"vco.response.pole_s {pole} is not above 0 and at most {RESPONSE_POLE_S[1]:g} s")
    return {"share": share, "pole_s": pole}


def merge_local(vctrl, frequency, local):
    """One control-voltage grid for every band, with the local points added.

    A band with local points drops its own coarse points within LOCAL_SPAN_V of them and takes its
    value at every other band's voltage by linear interpolation between its own points, so
    a band without local points keeps exactly its coarse curve.
    """
    grid = sorted(set(round(value, 6) for value in vctrl) |
                  set(round(value, 6) for entries in local.values() for volts, _ in entries for value in volts))
    if len(grid) > VCO_POINTS:
        raise ParameterError(f"vco table with its local points exceeds {VCO_POINTS} points")
    table = []
    for band, row in enumerate(frequency):
        if row is None:
            table.append(None)
            continue
        kept = list(zip(vctrl, row))
        # coarse points near the local ones are dropped, because the staircase that
        # measured them reads about 1 % low after a rising step
        for volts, hertz in local.get(band, []):
            low, high = volts[0] - LOCAL_SPAN_V, volts[-1] + LOCAL_SPAN_V
            kept = [(v, f) for v, f in kept if not low <= v <= high] + list(zip(volts, hertz))
        kept.sort()
        volts, hertz = [v for v, _ in kept], [f for _, f in kept]
        if any(b <= a for a, b in zip(hertz, hertz[1:])):
            raise ParameterError(f"band {band}: local points do not rise with the coarse curve")
        table.append([interpolate(value, volts, hertz) for value in grid])
    return {"vctrl_v": grid, "frequency_hz": table, "local": local}


def interpolate(x, xs, ys):
    """Piecewise-linear interpolation, held at the end values."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    for index in range(1, len(xs)):
        if x <= xs[index]:
            weight = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + weight * (ys[index] - ys[index - 1])
    raise AssertionError("unreachable")


def mean_current(params, code, vctrl):
    pump = params["pump"]
    up = interpolate(vctrl, pump["vctrl_v"], [row[code] for row in pump["up_a"]])
    dn = interpolate(vctrl, pump["vctrl_v"], [row[code] for row in pump["dn_a"]])
    return 0.5 * (up + dn)


def detector_entry(params, code):
    """Transfer of one pump code. An unmeasured code takes the nearest measured
    entry scaled by the ratio of the mean up and dn currents at vdd/2, and a code
    that a step file does not hold gives None."""
    detector = params["detector"]
    if code in detector:
        return dict(detector[code], code=code, measured=True)
    if params["scope"] == "step":
        return None
    nearest = min(detector, key=lambda measured: (abs(measured - code), measured))
    half = params["vdd_v"] / 2
    scale = mean_current(params, code, half) / mean_current(params, nearest, half)
    entry = detector[nearest]
    return {
        "code": code,
        "measured": False,
        "vctrl_v": entry["vctrl_v"],
        "offset_s": list(entry["offset_s"]),
        "charge_c": [value * scale for value in entry["charge_c"]],
    }


def _line(values):
    return " ".join(f"{value:.9e}" for value in values) + "\n"


def _row(values, count):
    """A table row, zeros for a band or code that a step file does not hold."""
    return _line([0.0] * count if values is None else values)


def write_tables(params, directory):
    """Writes vco.txt, pump.txt, detector.txt and loop.txt into directory.
    Each is plain numbers in the fixed order that the matching model reads.
    detector.txt holds every code, with the pump currents at the vctrl of its
    transfer, so the model can scale the charge to the present currents. A step
    file's absent bands, codes and preset voltage are written as zeros."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    vco = params["vco"]
    with open(directory / "vco.txt", "w") as out:
        out.write(f"{len(vco['vctrl_v'])}\n")
        out.write(_line(vco["vctrl_v"]))
        for row in vco["frequency_hz"]:
            out.write(_row(row, len(vco["vctrl_v"])))
        out.write(_line([vco["response"]["share"], vco["response"]["pole_s"]]))

    pump = params["pump"]
    with open(directory / "pump.txt", "w") as out:
        out.write(_line(pump["vctrl_v"]))
        for side in ("up_a", "dn_a"):
            for row in pump[side]:
                out.write(_line([0.0 if value is None else value for value in row]))

    period = 1.0 / params["reference_hz"]
    with open(directory / "detector.txt", "w") as out:
        for code in range(CODES):
            entry = detector_entry(params, code)
            if entry is None:
                out.write("2\n" + _line([0.0] * 3) + _line([-period, period]) + _line([0.0, 0.0]))
                continue
            if len(entry["offset_s"]) > DETECTOR_POINTS:
                raise ParameterError(f"detector table of code {code} exceeds {DETECTOR_POINTS} points")
            out.write(f"{len(entry['offset_s'])}\n")
            pump = params["pump"]
            up = interpolate(entry["vctrl_v"], pump["vctrl_v"], [row[code] for row in pump["up_a"]])
            dn = interpolate(entry["vctrl_v"], pump["vctrl_v"], [row[code] for row in pump["dn_a"]])
            out.write(_line([entry["vctrl_v"], up, dn]))
            out.write(_line(entry["offset_s"]))
            out.write(_line(entry["charge_c"]))

    with open(directory / "loop.txt", "w") as out:
        out.write(_line([params["vdd_v"], params["reference_hz"], params["filter"]["r_ohm"],
                         params["filter"]["c1_f"], params["filter"]["c2_f"],
                         params["divider"]["delay_s"], params.get("preset", {}).get("vctrl_v", 0.0)]))
    return directory
