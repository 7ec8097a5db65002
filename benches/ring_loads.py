"""Wiring loads of one drawn ring stage, read from its extracted netlist (make ring_loads).

The extracted netlist of vco_stage holds two kinds of change against the schematic:
parasitic capacitors Cw between nets, which is the wiring that the schematic's cw_ loads stand
for, and the devices' own junction areas and perimeters (as, ad, ps, pd), which the schematic
leaves to the kit model's defaults. Both are summed per net here and printed apart.

In a row of five stages, stage K's out runs to its cell's right edge, where stage K+1's in starts,
so a ring node is the out of one stage cell and the in of the next. ret is the return of out_buf
from the fifth stage to the first, which crosses all five stage cells.
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "a": 1e-18}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
STAGES = 5
# kit model defaults of sg13_lv devices, from the subcircuits' z1 and z2 (um)
Z1, Z2 = 0.34, 0.38


def number(text):
    """A SPICE number with an optional scale suffix (1.2e-15, 3f, 0.5u); anything after it is refused."""
    match = re.fullmatch(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[afpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_netlist(text):
    """Ports, capacitors (a, b, farads) and MOS devices (d, g, s, b, model, params) of one subcircuit."""
    lines = [line.strip() for line in re.sub(r"\n\+", " ", text).splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise ValueError("no .subckt line first")
    if not lines[-1].lower().startswith(".ends"):
        raise ValueError("no .ends line last")
    header = lines[0].split()
    if len(header) < 3:
        raise ValueError("a .subckt with no ports")
    ports = header[2:]
    caps, devices = [], []
    for line in lines[1:-1]:
        words = line.split("$")[0].split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4:
                raise ValueError(f"a capacitor is C name a b value: {line!r}")
            value = number(words[3])
            if value < 0:
                raise ValueError(f"negative capacitance: {line!r}")
            caps.append((words[1], words[2], value))
        elif kind == "x":
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if positional[-1] not in MOS:
                continue
            if len(positional) != 6:
                raise ValueError(f"a MOS has four nets and a model: {line!r}")
            devices.append((*positional[1:6], {key: number(value) for key, value in params.items()}))
        else:
            raise ValueError(f"unexpected element: {line!r}")
    return ports, caps, devices


def wiring_by_net(caps):
    """Per net, the sum of every capacitor on it in farads, and its parts by the other net."""
    total, parts = {}, {}
    for a, b, value in caps:
        if a == b:
            continue
        for net, other in ((a, b), (b, a)):
            total[net] = total.get(net, 0.0) + value
            parts.setdefault(net, {})
            parts[net][other] = parts[net].get(other, 0.0) + value
    return total, parts


def default_junctions(w, ng):
    """as, ad, ps, pd in um2 and um as the kit model computes them when the netlist gives none."""
    wf = max(w / ng, 0.15)
    if ng % 2:
        area = wf * (Z1 + (ng - 1) / 2 * Z2)
        perimeter = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    return (wf * (2 * Z1 + (ng - 2) / 2 * Z2), wf * Z2 / 2 * ng,
            2 * (wf * (2 + (ng - 2) / 2) + 2 * Z1 + (ng - 2) / 2 * Z2), (wf + Z2) * ng)


def junctions_by_net(devices, defaults=False):
    """Per net and model, junction area (um2) and perimeter (um) of the drains and sources on it."""
    sums = {}
    for d, g, s, b, model, params in devices:
        if defaults or "as" not in params:
            ng = int(params.get("ng", 1))
            area_s, area_d, perim_s, perim_d = default_junctions(params["w"] * 1e6, ng)
        else:
            area_s, area_d = params["as"] * 1e12, params["ad"] * 1e12
            perim_s, perim_d = params["ps"] * 1e6, params["pd"] * 1e6
        for net, area, perimeter in ((d, area_d, perim_d), (s, area_s, perim_s)):
            entry = sums.setdefault((net, model), [0.0, 0.0])
            entry[0] += area * params.get("m", 1)
            entry[1] += perimeter * params.get("m", 1)
    return sums


def ring_figures(total):
    """Wiring per ring net in fF, as a row of five stage cells holds it."""
    fF = {net: value * 1e15 for net, value in total.items()}
    node = fF.get("out", 0.0) + fF.get("in", 0.0)
    return {
        "ring_node_fF": node,
        "out_buf_fF": node + STAGES * fF.get("ret", 0.0),
        "top_fF": fF.get("top", 0.0),
        "bot_fF": fF.get("bot", 0.0),
        "bias_p_per_stage_fF": fF.get("bias_p", 0.0),
        "bias_n_per_stage_fF": fF.get("bias_n", 0.0),
    }


def report(extracted, schematic):
    ports, caps, devices = read_netlist(Path(extracted).read_text())
    _, _, stage = read_netlist(Path(schematic).read_text())
    total, parts = wiring_by_net(caps)
    lines = ["parasitic capacitors of the extracted stage, per net (fF), by the net at the other end:"]
    for net in ports:
        if net in total:
            detail = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in
                               sorted(parts[net].items(), key=lambda item: -item[1]))
            lines.append(f"  {net:7s} {total[net] * 1e15:7.2f}   ({detail})")
    lines.append("junctions on each net, extracted against the schematic's model defaults (um2, um):")
    drawn, schematic_sums = junctions_by_net(devices), junctions_by_net(stage, defaults=True)
    for key in sorted(set(drawn) | set(schematic_sums)):
        a, p = drawn.get(key, (0.0, 0.0))
        a0, p0 = schematic_sums.get(key, (0.0, 0.0))
        lines.append(f"  {key[0]:7s} {key[1]:13s} area {a:8.3f} against {a0:8.3f}, perimeter {p:8.2f} against {p0:8.2f}")
    figures = ring_figures(total)
    lines.append("wiring loads for the ring's cw_ (fF): ring node = a stage's out and the next stage's in;")
    lines.append(f"out_buf adds the return crossing all {STAGES} stages; bias figures are per stage")
    lines += [f"{name} = {value:.2f}" for name, value in figures.items()]
    return lines, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", nargs="?", default="build/extracted/vco_stage.spice")
    parser.add_argument("schematic", nargs="?", default="build/ring_loads/vco_stage.spice")
    args = parser.parse_args()
    try:
        lines, _ = report(args.extracted, args.schematic)
    except ValueError as error:
        sys.exit(f"ring_loads: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
