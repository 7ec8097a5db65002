"""Layout of the oscillator, first part: one ring stage, vco_stage, drawn as it sits in a row of five.

The stage is a column, vss at the bottom and vdd at the top: xn, xj, the central gap where the
input and output meet, xi, xp. Each device is one row of vertical fingers. bias_n, bias_p and the
rails run across the whole column, so five columns abutted make the row, with each stage's output
ending at its right edge where the next stage's input starts. ret, a Metal4 track over xn, is
the return of out_buf from the fifth stage to the first, which crosses every stage of the row.
Sizes come from circuits/vco.spice (xp1, xi1, xj1, xn1 and the load inverter xd1p, xd1n).
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402
from kit import Drawing, render, shapes_of  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "vco.spice"

# stage devices as circuits/vco.spice names them in stage 1
DEVICES = {"xp": "xp1", "xi": "xi1", "xj": "xj1", "xn": "xn1", "xdp": "xd1p", "xdn": "xd1n"}
PORTS = ["vdd", "vss", "bias_p", "bias_n", "in", "out", "top", "bot", "dummy", "ret"]

# the stage's nets against stage 1's: d, g, s, b of each device
NETS = {"xp": ("top", "bias_p", "vdd", "vdd"), "xi": ("out", "in", "top", "vdd"),
        "xj": ("out", "in", "bot", "vss"), "xn": ("bot", "bias_n", "vss", "vss"),
        "xdp": ("dummy", "out", "vdd", "vdd"), "xdn": ("dummy", "out", "vss", "vss")}

X0 = 0.6            # left edge of the device rows; room for the input's landing at the cell's edge
RAIL = 1.2          # supply rails, Metal1 over their ties
TIE_GAP = 0.4       # rail Metal1 from a device's strip ends, clear of its pSD too
GAP_BIAS = 1.0      # device to device across a bias rail: gate heads and the rail's Metal2
GAP_MID = 2.0       # xj to xi: the NWell edge, both gate bars and the input-output crossing
STRAP = 0.4         # Metal2 straps over the fingers
STRAP_IN = 0.45     # strap centre from the activ edge
BIAS = 0.46         # bias rails, as tall as the gate bars they run over
ROUTE = 0.3         # the stage-to-stage route and the input's landing
LOAD_GAP = 0.86     # load inverter right of xi and xj
RIGHT = 0.74        # beyond xp to the cell edge, so that abutted stages keep their pSD apart

HEAD_NEAR, HEAD_FAR = 0.07, 0.43
CONT_NEAR, CONT_FAR = 0.20, 0.36
BAR_NEAR, BAR_FAR = 0.20, 0.66
BAR_SIDE = 0.13


def stage_sizes(path=SCHEMATIC):
    """w, l (um) and ng of each stage device, read from stage 1 of the ring in the schematic."""
    lines = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words:
            lines[words[0]] = words
    sizes = {}
    for role, name in DEVICES.items():
        if name not in lines:
            raise SystemExit(f"{path}: no {name}")
        params = dict(word.split("=", 1) for word in lines[name] if "=" in word)
        kind = "pmos" if lines[name][5].endswith("pmos") else "nmos"
        sizes[role] = (kind, um_value(params["w"]), um_value(params["l"]), int(params.get("ng", 1)))
    return sizes


def um_value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise SystemExit(f"size {text} is not in um")
    return float(match.group(1))


def stage_netlist(sizes):
    """The stage's schematic for LVS, with the schematic's sizes."""
    lines = [f".subckt vco_stage {' '.join(PORTS)}"]
    for role, (kind, w, l, ng) in sizes.items():
        d, g, s, b = NETS[role]
        fingers = f" ng={ng}" if ng > 1 else ""
        lines.append(f"{role} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l:g}u{fingers}")
    lines.append(".ends vco_stage")
    return "\n".join(lines) + "\n"


def centres(drawing, cell, layer):
    region = db.Region(cell.begin_shapes_rec(drawing.layers[layer])).merged()
    return sorted((p.bbox().left + p.bbox().right) / 2000 for p in region.each())


class Device:
    """A kit MOS placed at x, y (lower left of its activ), its strips and gates read back."""

    def __init__(self, drawing, kind, w, l, ng, x, y):
        self.drawing, self.kind, self.l = drawing, kind, l
        cell = drawing.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(x * 1000), round(y * 1000))))
        activ = shapes_of(cell, drawing.layers["activ"])
        self.width = max(b.right for b in activ)
        self.height = max(b.top for b in activ)
        self.x, self.y = x, y
        self.top = y + self.height
        self.strips = [x + value for value in centres(drawing, cell, "metal1")]
        self.gates = [x + value for value in centres(drawing, cell, "gatpoly")]

    def outer(self):
        """Strips 0, 2, 4 ...: the source, which takes both outer strips as in the model's defaults."""
        return self.strips[0::2]

    def inner(self):
        """Strips 1, 3, ...: the drain, inner strips only."""
        return self.strips[1::2]

    def gate_bar(self, side):
        """Poly heads with contacts past one activ edge (side +1 above, -1 below), joined by Metal1."""
        d = self.drawing
        edge = self.top if side > 0 else self.y
        half = max(self.l, 0.30) / 2

        def span(near, far):
            low, high = sorted((edge + side * near, edge + side * far))
            return low, high

        for gx in self.gates:
            d.box("gatpoly", gx - half, *span(HEAD_NEAR, HEAD_FAR)[:1], gx + half, span(HEAD_NEAR, HEAD_FAR)[1])
            d.box("gatpoly", gx - self.l / 2, *span(0.0, HEAD_FAR)[:1], gx + self.l / 2, span(0.0, HEAD_FAR)[1])
            d.box("cont", gx - 0.08, span(CONT_NEAR, CONT_FAR)[0], gx + 0.08, span(CONT_NEAR, CONT_FAR)[1])
        low, high = span(BAR_NEAR, BAR_FAR)
        d.box("metal1", self.gates[0] - BAR_SIDE, low, self.gates[-1] + BAR_SIDE, high)
        return (low + high) / 2

    def strap(self, strips, y):
        """A Metal2 strap at height y with a Via1 on each of the strips."""
        d = self.drawing
        for sx in strips:
            d.box("metal1", sx - 0.105, y - 0.145, sx + 0.105, y + 0.145)
            d.cut("via1", sx, y)
        d.box("metal2", strips[0] - 0.15, y - STRAP / 2, strips[-1] + 0.15, y + STRAP / 2)

    def extend(self, strips, y):
        """Strips drawn on in Metal1 from the activ edge to height y (a rail)."""
        for sx in strips:
            low, high = sorted((y, self.top if y > self.top else self.y))
            self.drawing.box("metal1", sx - 0.08, low, sx + 0.08, high)


def stack13(drawing, x, y):
    """Via1 and Via2 on a 0.16 um strip, with a Metal2 pad upright so that it leaves the
    neighbouring strip's pad its space."""
    drawing.via(x, y, "metal1", "metal2")
    drawing.via(x, y, "metal2", "metal3")
    drawing.box("metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def tie(drawing, kind, y, width):
    """A substrate (ptap) or well (ntap) tie along the whole cell under a Metal1 rail at y."""
    d = drawing
    activ = (0.25, y + 0.2, width - 0.25, y + RAIL - 0.2)
    d.box("activ", *activ)
    if kind == "ptap":
        d.box("psd", 0.0, y, width, y + RAIL)
    for row in (y + 0.35, y + RAIL - 0.35 - 0.16):
        x = activ[0] + 0.14
        while x + 0.16 <= activ[2] - 0.14:
            d.box("cont", x, row, x + 0.16, row + 0.16)
            x += 0.36
    d.box("metal1", 0.0, y, width, y + RAIL)


def build(sizes):
    d = Drawing("vco_stage")
    d.layers["metal4_text"] = d.layout.layer(50, 25)
    d.layers["metal3_text"] = d.layout.layer(30, 25)

    kind, w, l, ng = sizes["xp"]
    width = round(X0 + Device(Drawing("scratch"), kind, w, l, ng, 0, 0).width + RIGHT, 2)

    # bottom up: vss rail and ptap, xn, bias_n, xj, the middle, xi, bias_p, xp, ntap and vdd rail
    y = RAIL + TIE_GAP
    xn = Device(d, *sizes["xn"], X0, y)
    y = xn.top + GAP_BIAS
    xj = Device(d, *sizes["xj"], X0, y)
    y = xj.top + GAP_MID
    xi = Device(d, *sizes["xi"], X0, y)
    y = xi.top + GAP_BIAS
    xp = Device(d, *sizes["xp"], X0, y)
    rail_vdd = xp.top + TIE_GAP
    height = rail_vdd + RAIL + 0.2
    middle = xj.top + GAP_MID / 2

    tie(d, "ptap", 0.0, width)
    tie(d, "ntap", rail_vdd, width)

    # one NWell over both pmos rows and the ntap, edge to edge so that abutted stages share it
    d.box("nwell", 0.0, xi.y - 0.4, width, height)

    # sources of the starving pair straight into their rails, so vdd and vss need no Metal2
    xp.extend(xp.outer(), rail_vdd + 0.2)
    xn.extend(xn.outer(), RAIL - 0.2)

    # bias rails across the cell over the starving pair's gate bars, which face the inverter,
    # so that the rail sits between the two devices of each half and not by a ring node
    for device, side, net in ((xp, -1, "bias_p"), (xn, 1, "bias_n")):
        bar = device.gate_bar(side)
        d.box("metal2", 0.0, bar - BIAS / 2, width, bar + BIAS / 2)
        for gx in device.gates[::4]:
            d.cut("via1", gx, bar)
        d.label(net, "metal2", width / 2, bar)

    # top and bot: a strap on each device of the pair, joined by three Metal3 verticals over
    # the bias rail; each strap sits at the edge that faces the other device, to keep them short
    for upper, lower, net, xs in ((xp, xi, "top", None), (xj, xn, "bot", None)):
        y_upper = upper.y + STRAP_IN
        y_lower = lower.top - STRAP_IN
        upper_strips = upper.inner() if upper is xp else upper.outer()
        lower_strips = lower.outer() if lower is xi else lower.inner()
        upper.strap(upper_strips, y_upper)
        lower.strap(lower_strips, y_lower)
        span = (max(upper_strips[0], lower_strips[0]), min(upper_strips[-1], lower_strips[-1]))
        for frac in (0.1, 0.5, 0.9):
            x = round((span[0] + frac * (span[1] - span[0])) * 200) / 200
            d.via(x, y_upper, "metal2", "metal3")
            d.via(x, y_lower, "metal2", "metal3")
            d.wire("metal3", x, y_lower, x, y_upper, 0.2)
        d.label(net, "metal2", (lower_strips[0] + lower_strips[-1]) / 2, y_lower if lower is xi else y_upper)

    # the inverter's output: a strap on each drain row at the middle's edge, joined by Metal2
    # verticals at xj's drains across the input's bar; the short xj strap keeps out off xi's gates
    y_out_i = xi.y + STRAP_IN
    y_out_j = xj.top - STRAP_IN
    xi.strap(xi.inner(), y_out_i)
    xj.strap(xj.inner(), y_out_j)
    for sx in xj.inner():
        d.wire("metal2", sx, y_out_j, sx, y_out_i, 0.2)

    # the input: both gate bars face the middle and merge into one Metal1 plate there, which
    # runs left to the cell's edge, where the previous stage's output lands on Metal2
    bar_i = xi.gate_bar(-1)
    bar_j = xj.gate_bar(1)
    d.box("metal1", 0.0, bar_j - (BAR_FAR - BAR_NEAR) / 2, xj.gates[-1] + BAR_SIDE, bar_i + (BAR_FAR - BAR_NEAR) / 2)
    d.box("metal2", 0.0, middle - ROUTE / 2, 0.5, middle + ROUTE / 2)  # 0.15 um2, over M2.d
    d.box("metal1", 0.0, middle - ROUTE / 2, 0.4, middle + ROUTE / 2)
    d.cut("via1", 0.2, middle)
    d.label("in", "metal2", 0.2, middle)

    # the load inverter right of the inverter, pmos and nmos on one poly column through the
    # middle, so that its gate lands on the output route itself
    x_load = round(xi.x + xi.width + LOAD_GAP, 2)
    kind, w, l, ng = sizes["xdp"]
    dp = Device(d, kind, w, l, ng, x_load, xi.y)
    # the nmos load hangs from xj's top edge, its activ as tall as its one finger is wide
    kind, w, l, ng = sizes["xdn"]
    dn = Device(d, kind, w, l, ng, x_load, round(xj.top - w / ng, 3))
    gate_x = dp.gates[0]
    d.box("gatpoly", gate_x - l / 2, dn.top, gate_x + l / 2, dp.y)
    d.gate_contact(gate_x, middle)
    d.via(gate_x, middle, "metal1", "metal2")

    # out: xi's strap runs on to the load's gate, then the route runs along the middle to the
    # cell's right edge, where the next stage's input sits
    d.box("metal2", xi.inner()[-1], y_out_i - STRAP / 2, gate_x + 0.1, y_out_i + STRAP / 2)
    d.wire("metal2", gate_x, middle, gate_x, y_out_i, 0.2)
    d.box("metal2", gate_x - 0.1, middle - ROUTE / 2, width, middle + ROUTE / 2)
    d.label("out", "metal2", width - 0.3, middle)

    # the load's drains, dummy, joined on Metal3 left of its gate; its pmos source reaches vdd on
    # a Metal3 jumper over xp, its nmos source runs down to vss in Metal1 past xn
    drain_p, source_p = dp.strips
    drain_n, source_n = dn.strips
    y_dummy_p, y_dummy_n = dp.top - 0.3, dn.y + 0.3
    for x, y0 in ((drain_p, y_dummy_p), (drain_n, y_dummy_n)):
        stack13(d, x, y0)
    d.wire("metal3", drain_p, y_dummy_n, drain_p, y_dummy_p, 0.2)
    d.label("dummy", "metal3", drain_p, (y_dummy_n + y_dummy_p) / 2)
    y_vdd_p = dp.y + 1.2
    stack13(d, source_p, y_vdd_p)
    d.via_stack(source_p, rail_vdd + RAIL / 2, "metal1", "metal3")
    d.wire("metal3", source_p, y_vdd_p, source_p, rail_vdd + RAIL / 2, 0.2)
    dn.extend([source_n], RAIL - 0.2)

    # the return of out_buf from the fifth stage to the first, on Metal4 over xn, where only
    # Metal1 lies under it and it couples least to the stage's own nets
    y_ret = xn.y + xn.height / 2
    d.box("metal4", 0.0, y_ret - ROUTE / 2, width, y_ret + ROUTE / 2)
    d.label("ret", "metal4", width / 2, y_ret)

    d.label("vdd", "metal1", width / 2, rail_vdd + RAIL / 2)
    d.label("vss", "metal1", width / 2, RAIL / 2)
    d.layout.cleanup()
    return d, width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/vco_stage.gds")
    parser.add_argument("--netlist", help="also write the stage's schematic for LVS here")
    parser.add_argument("--png", help="also draw a picture of the layout here")
    args = parser.parse_args()
    sizes = stage_sizes()
    drawing, width, height = build(sizes)
    drawing.write(args.gds)
    print(f"vco_stage {width:.2f} x {height:.2f} um")
    if args.netlist:
        Path(args.netlist).parent.mkdir(parents=True, exist_ok=True)
        Path(args.netlist).write_text(stage_netlist(sizes))
    if args.png:
        render(args.gds, args.png, 600, 1200)


if __name__ == "__main__":
    main()
