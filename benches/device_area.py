#!/usr/bin/env python3
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "charge_pump", "pfd", "loop_filter", "vco", "divider", "output_buffer", "pll"]
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
KINDS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "rppd", "cap_cmim": "cap_cmim"}


class NetlistError(ValueError):
    pass


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"size {text!r} is not a number in metres")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_subcircuits(text):
    """Defaults and instance lines of every subcircuit, nested definitions included."""
    text = re.sub(r"\n\+", " ", text)
    found, stack = {}, []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            stack.append(words[1])
            found[words[1]] = (dict(word.split("=", 1) for word in words if "=" in word), [])
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            stack.pop()
        elif stack and keyword.startswith("x"):
            found[stack[-1]][1].append(words)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1]} has no .ends")
    return found


def resolved(value, parameters):
    match = re.fullmatch(r"\{(\w+)\}", value)
    if not match:
        return value
    if match.group(1) not in parameters:
        raise NetlistError(f"parameter {match.group(1)} has no value")
    return parameters[match.group(1)]


def device_area(subcircuits, name, given=None):
    """Sum of W times L by device kind in um^2, through the hierarchy, with m."""
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    defaults, instances = subcircuits[name]
    parameters = {**defaults, **(given or {})}
    total = Counter()
    for words in instances:
        settings = {key: resolved(value, parameters)
                    for key, value in (word.split("=", 1) for word in words if "=" in word)}
        model = [word for word in words if "=" not in word][-1]
        count = int(settings.get("m", "1"))
        if model in subcircuits:
            for kind, area in device_area(subcircuits, model, settings).items():
                total[kind] += count * area
        elif model in KINDS:
            if "w" not in settings or "l" not in settings:
                raise NetlistError(f"{words[0]} in {name} has no w or l")
            total[KINDS[model]] += count * microns(settings["w"]) * microns(settings["l"])
        else:
            raise NetlistError(f"{words[0]} in {name} is an instance of unknown {model}")
    return total


def main():
    text = "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)
    subcircuits = read_subcircuits(text)
    print("| Block | MOS | rppd | cap_cmim | Total |")
    print("|---|---|---|---|---|")
    for cell in CELLS:
        area = device_area(subcircuits, cell)
        print(f"| {cell} | {area['mos']:.0f} | {area['rppd']:.0f} | {area['cap_cmim']:.0f} | {sum(area.values()):.0f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, OSError) as error:
        print(f"device_area: {error}", file=sys.stderr)
        sys.exit(1)
