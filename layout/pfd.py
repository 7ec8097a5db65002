"""Layout of the phase-frequency detector pfd, drawn with the kit's PCells."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402
from kit import RULES, Drawing, on_grid, render  # noqa: E402

# devices of one half, pfd_half, in placement order from the common reset outward:
# name, kind, w, l (um), drain, gate, source; the drain takes the strip nearer the reset
HALF = [
    ("xm10", "nmos", 1.0, 0.13, "a", "rst", "vss"),
    ("xka2n", "nmos", 0.15, 1.0, "a", "a_keep", "vss"),
    ("xka1n", "nmos", 0.15, 0.13, "a_keep", "a", "vss"),
    ("xka1p", "pmos", 0.3, 0.13, "a_keep", "a", "vdd"),
    ("xka2p", "pmos", 0.15, 1.0, "a", "a_keep", "vdd"),
    ("xm2", "pmos", 1.0, 0.13, "a", "set_fast", "pre"),
    ("xm4", "pmos", 1.5, 0.13, "b", "a", "vdd"),
    ("xm5", "nmos", 1.0, 0.13, "b", "a", "eval"),
    ("xm6", "nmos", 1.0, 0.13, "eval", "in", "vss"),
    ("ptap",),
    ("xsfn", "nmos", 0.5, 0.13, "set_fast", "b", "vss"),
    ("xkbn", "nmos", 0.15, 1.0, "b", "set", "vss"),
    ("xi1n", "nmos", 1.0, 0.13, "set", "b", "vss"),
    ("xi1p", "pmos", 1.0, 0.13, "set", "b", "vdd"),
    ("xkbp", "pmos", 0.15, 1.0, "b", "set", "vdd"),
    ("xsfp", "pmos", 1.0, 0.13, "set_fast", "b", "vdd"),
    ("xs1p", "pmos", 0.3, 0.13, "set_d1", "set", "vdd"),
    ("xi2p", "pmos", 3.0, 0.13, "set_b", "set", "vdd"),
    ("xi2n", "nmos", 1.0, 0.13, "set_b", "set", "vss"),
    ("xs1n", "nmos", 0.15, 0.13, "set_d1", "set", "vss"),
    ("xi3n", "nmos", 1.5, 0.13, "out", "set_b", "vss"),
    ("xtgn", "nmos", 0.6, 0.13, "set_b", "vdd", "outb"),
    ("xtgp", "pmos", 1.2, 0.13, "set_b", "vss", "outb"),
    ("xi3p", "pmos", 3.0, 0.13, "out", "set_b", "vdd"),
    ("ptap",),
    ("ntap",),
    ("xm1", "pmos", 1.0, 0.13, "pre", "in", "vdd"),
    ("xmg", "pmos", 2.0, 0.13, "pre", "pendb", "guard"),
    ("xmx", "pmos", 2.0, 0.13, "guard", "in_late", "vdd"),
    ("xf7", "pmos", 0.5, 0.13, "pendb", "fy", "vdd"),
    ("xf4", "pmos", 0.5, 0.13, "fy", "in", "vdd"),
    ("xf2", "pmos", 0.5, 0.13, "fx", "in", "fn1"),
    ("xf1", "pmos", 0.5, 0.13, "fn1", "set_d", "vdd"),
    ("xs2p", "pmos", 0.3, 0.13, "set_d", "set_d1", "vdd"),
    ("ntap",),
    ("xs2n", "nmos", 0.15, 0.13, "set_d", "set_d1", "vss"),
    ("xf3", "nmos", 0.3, 0.13, "fx", "set_d", "vss"),
    ("xf5", "nmos", 0.6, 0.13, "fy", "fx", "fn2"),
    ("xf6", "nmos", 0.6, 0.13, "fn2", "in", "vss"),
    ("xf8", "nmos", 0.3, 0.13, "pendb", "fy", "vss"),
    ("ptap",),
    ("xd4n", "nmos", 0.3, 0.13, "in_late", "late4", "vss"),
    ("xd3n", "nmos", 0.3, 0.13, "late4", "late3", "vss"),
    ("xd2n", "nmos", 0.3, 0.13, "late3", "late2", "vss"),
    ("xd1n", "nmos", 0.3, 0.13, "late1", "in", "vss"),
    ("xd1p", "pmos", 0.5, 0.13, "late1", "in", "vdd"),
    ("xd2p", "pmos", 0.5, 0.13, "late3", "late2", "vdd"),
    ("xd3p", "pmos", 0.5, 0.13, "late4", "late3", "vdd"),
    ("xd4p", "pmos", 0.5, 0.13, "in_late", "late4", "vdd"),
    ("ntap",),
    ("xcd", "cmim", 2.0, 2.0, "late2", "vss"),
]

# guard resistor xrd, folded under the channel: w, l of the schematic, bends
GUARD = ("xrd", 1.0, 144.0, 3, "late1", "late2")
BEND = 2.18        # length that extraction counts for each bend of a 1 um rppd

# common reset, left to right, between the two halves; xcr is drawn 5 nm larger than the
# schematic's 1.14 um, which is 1.2996 um2 and under the 1.3 um2 of MIM.f, and stays inside LVS's 1 %
RESET = [
    ("xrr", "rppd", 1.0, 2.0, "rst", "rst_drive"),
    ("xr2n", "nmos", 1.0, 0.13, "rst_drive", "set_b_div", "vss"),
    ("xr2p", "pmos", 4.0, 0.13, "rst_drive", "set_b_div", "rst_mid"),
    ("ntap",),
    ("xr1p", "pmos", 4.0, 0.13, "rst_mid", "set_b_ref", "vdd"),
    ("xr1n", "nmos", 1.0, 0.13, "rst_drive", "set_b_ref", "vss"),
    ("xcr", "cmim", 1.145, 1.145, "rst", "vss"),
]

# ports of a half as the top level names them, by side
HALF_PORTS = {
    "ref": {"in": "ref", "out": "up", "outb": "upb", "set_b": "set_b_ref"},
    "div": {"in": "div", "out": "dn", "outb": "dnb", "set_b": "set_b_div"},
}
TOP_PORTS = ["vdd", "vss", "ref", "div", "up", "upb", "dn", "dnb"]

# channel rows from the devices down; nets on one row lie side by side, and the two halves
# use the same rows on their own sides. The reset loop keeps the upper rows, where its stubs
# are shortest, and quiet rows lie between the loop's successive stages (set_b, b, set), whose
# coupling would otherwise act twice as they switch in opposite directions. pre runs beside
# the whole chain, so it keeps a low row, away from every net of the loop.
ROWS = [
    ["set_b_ref", "set_b_div", "pendb", "late4"],
    ["in_late"],
    ["rst", "b", "out", "fy", "late3"],
    ["eval", "set_d1"],
    ["rst_drive", "a", "set", "guard", "fx", "late2"],
    ["rst_mid", "set_fast", "outb", "fn1", "fn2", "late1"],
    ["in"],
    ["a_keep", "set_d", "pre"],
    ["vdd"],
    ["vss"],
]


# inner nets that benches start or probe, labelled in the top cell
PROBED = ["xref_a", "xref_b", "xdiv_a", "xdiv_b"]
LABEL_TEXT = "{net}"

SUPPLY_WIDTH = 0.48
SIGNAL_WIDTH = 0.2
M1_STUB = 0.22
M3_STUB = 0.24
GAP_SAME = 0.3     # between devices of one well
GAP_WELL = 0.7     # across an NWell edge
TAP = 0.78
CHANNEL_TOP = -0.7
ROW_SPACE = 0.4    # Mn.b with room for the Metal2 pads of the vias, and less coupling
WELL_TOP = max(entry[2] for entry in HALF + RESET if len(entry) > 1 and entry[1] == "pmos")


class Side:
    """Coordinates that grow outward from the centre: as drawn on the ref side, mirrored on the div side."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign

    def x(self, value):
        return self.sign * value

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((self.x(x1), self.x(x2)))
        self.drawing.box(layer, left, y1, right, y2)

    def device(self, kind, x, y, rotation=0, **parameters):
        local = db.Trans(rotation, False, 0, 0)
        if self.sign < 0:
            local = db.Trans(2, True, 0, 0) * local
        return self.drawing.device(kind, self.x(x), y, local.angle, local.is_mirror(), **parameters)


def move(instance, dx, dy):
    instance.transform(db.Trans(db.Vector(int(round(dx * 1000)), int(round(dy * 1000)))))


class Channel:
    """Metal2 rows under the devices, reached by Metal1 stubs from diffusion and Metal3 stubs from gates."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.taps = {}
        self.row_of = {}
        self.row_y = []
        self.row_width = []
        y = CHANNEL_TOP
        for index, nets in enumerate(ROWS):
            width = SUPPLY_WIDTH if nets[0] in ("vdd", "vss") else SIGNAL_WIDTH
            if index:
                y -= width / 2
            self.row_y.append(y)
            self.row_width.append(width)
            for net in nets:
                self.row_of[net] = index
            y -= width / 2 + ROW_SPACE
        self.bottom = y + ROW_SPACE

    def add(self, net, row, layer, x, y):
        """A stub of net at x, from height y above or below the channel down or up to its row."""
        self.taps.setdefault(net, []).append((self.row_of[row], layer, x, y))

    def draw(self):
        self.check()
        for net, taps in self.taps.items():
            row = taps[0][0]
            y_row = self.row_y[row]
            for _, layer, x, y in taps:
                if layer == "metal1":
                    self.drawing.wire("metal1", x, y, x, y_row, M1_STUB)
                    self.drawing.via(x, y_row, "metal1", "metal2")
                else:
                    self.drawing.wire("metal3", x, y, x, y_row, M3_STUB)
                    self.drawing.via(x, y_row, "metal2", "metal3")
            low, high = self.span(net)
            self.drawing.wire("metal2", low - 0.2, y_row, high + 0.2, y_row, self.row_width[row])

    def check(self):
        # nets that share a row must leave Metal2 space between their ends
        by_row = {}
        for net in self.taps:
            by_row.setdefault(self.taps[net][0][0], []).append((*self.span(net), net))
        for row, spans in by_row.items():
            spans.sort()
            for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
                if low - high < 0.4 + RULES["Mn_b"]:
                    raise ValueError(f"{net} and {other} overlap on channel row {row}")

    def span(self, net):
        xs = [tap[2] for tap in self.taps[net]]
        return min(xs), max(xs)

    def label(self, net, text=None):
        low, high = self.span(net)
        self.drawing.label(text or net, "metal2", (low + high) / 2, self.row_y[self.taps[net][0][0]])


class Row:
    """A sequence of devices and taps placed outward from start, each hooked to the channel."""

    def __init__(self, drawing, channel, sign, start, rename):
        self.drawing = drawing
        self.channel = channel
        self.side = Side(drawing, sign)
        self.cursor = start
        self.rename = rename
        self.kind = None
        self.well = None
        self.wells = []
        self.implant = None

    def hook(self, local, layer, x, y):
        net = self.rename(local)
        row = local if local in self.channel.row_of else net
        self.channel.add(net, row, layer, x, y)

    def advance(self, kind):
        self.cursor = on_grid(self.cursor)
        if self.kind is not None:
            self.cursor += GAP_SAME if self.kind == kind else GAP_WELL
        if kind == "p" and self.well is None:
            self.well = [self.cursor, self.cursor]
        if kind != "p" and self.well is not None:
            self.wells.append(self.well)
            self.well = None
        if kind != "p":
            self.close_implant()
        self.kind = kind

    def close_implant(self):
        # one pSD over a run of PMOS, because the devices' own pSD leave notches under pSD.b
        if self.implant is not None:
            self.drawing.box("psd", *self.implant)
            self.implant = None

    def close(self):
        self.close_implant()
        if self.well is not None:
            self.wells.append(self.well)
            self.well = None
        margin = RULES["NW_c"]
        for left, right in self.wells:
            self.side.box("nwell", left - margin, -margin, right + margin, WELL_TOP + margin)

        # a band over the row joins the wells, so that a few ntaps hold every PMOS body
        if len(self.wells) > 1:
            self.side.box("nwell", self.wells[0][0] - margin, WELL_TOP + margin - 0.01,
                          self.wells[-1][1] + margin, WELL_TOP + margin + RULES["NW_a"])

    def place(self, entry):
        if entry[0] in ("ptap", "ntap"):
            self.tap(entry[0])
        elif entry[1] in ("nmos", "pmos"):
            self.mos(*entry)
        elif entry[1] == "rppd":
            self.resistor(*entry)
        else:
            self.capacitor(*entry)

    def tap(self, kind):
        self.advance("p" if kind == "ntap" else "n")
        left = self.cursor
        if kind == "ntap":
            self.close_implant()
            self.drawing.ntap(min(self.side.x(left), self.side.x(left + TAP)), 0.0, TAP, TAP)
            self.hook("vdd", "metal1", self.side.x(left + TAP / 2), TAP / 2)
        else:
            self.side.device("ptap1", left, 0.0, w=f"{TAP}u", l=f"{TAP}u")
            self.hook("vss", "metal1", self.side.x(left + TAP / 2), TAP / 2)
        self.cursor = left + TAP
        if self.well is not None:
            self.well[1] = self.cursor

    def mos(self, name, kind, w, l, drain, gate, source):
        self.advance("p" if kind == "pmos" else "n")
        instance = self.side.device(kind, self.cursor, 0.0, w=f"{w}u", l=f"{l}u", ng=1)
        activ = self.drawing.shapes(instance, "activ")
        width = max(b.right for b in activ) - min(b.left for b in activ)
        top = max(b.top for b in activ)
        # the pmos cell has no pin shapes, so its diffusion strips are read from Metal1
        strips = {(b.left, b.bottom, b.right, b.top): b for b in self.drawing.shapes(instance, "metal1")}
        strips = sorted(strips.values(), key=lambda b: self.side.sign * b.center().x)
        for box, net in zip(strips, (drain, source)):
            self.hook(net, "metal1", box.center().x, box.center().y)

        # gate contact above the device, Metal3 down over it to the channel
        poly = self.drawing.shapes(instance, "gatpoly")
        gate_x = (min(b.left for b in poly) + max(b.right for b in poly)) / 2
        contact_y = top + 0.36
        self.drawing.box("gatpoly", gate_x - l / 2, max(b.top for b in poly) - 0.01, gate_x + l / 2, contact_y)
        self.drawing.gate_contact(gate_x, contact_y)
        self.drawing.via_stack(gate_x, contact_y, "metal1", "metal3")
        self.hook(gate, "metal3", gate_x, contact_y)

        if kind == "pmos":
            implant = self.drawing.shapes(instance, "psd")
            bounds = [min(b.left for b in implant), min(b.bottom for b in implant),
                      max(b.right for b in implant), max(b.top for b in implant)]
            if self.implant is not None:
                bounds = [min(bounds[0], self.implant[0]), min(bounds[1], self.implant[1]),
                          max(bounds[2], self.implant[2]), max(bounds[3], self.implant[3])]
            self.implant = bounds
        self.cursor += width
        if self.well is not None:
            self.well[1] = self.cursor

    def resistor(self, name, kind, w, l, plus, minus):
        # lying on its side, so that both contacts come down to the channel
        self.advance("r")
        instance = self.side.device("rppd", 0.0, 0.0, 1, w=f"{w}u", l=f"{l}u", b=0)
        bounds = instance.dbbox()
        edge = bounds.left if self.side.sign > 0 else bounds.right
        move(instance, self.side.x(self.cursor) - edge, 0.3 - bounds.bottom)
        pins = sorted(self.drawing.shapes(instance, "metal1_pin"), key=lambda b: self.side.sign * b.center().x)
        for box, net in zip(pins, (plus, minus)):
            self.hook(net, "metal1", box.center().x, box.center().y)
        self.cursor += bounds.width()

    def capacitor(self, name, kind, w, l, top_net, bottom_net):
        # top plate through a TopMetal1 strap and a Metal5 island under the plate,
        # bottom plate through a Metal5 tab at its lower left, both down to Metal3
        self.advance("c")
        strap = RULES["TM1_a"]
        y = 1.9
        x0 = self.cursor + 0.6
        self.side.device("cmim", x0, y, w=f"{w}u", l=f"{l}u")
        tab_x, tab_y = x0 - 0.35, y - 1.25
        island_x, island_y = on_grid(x0 + w / 2), y - 1.3
        plate_top = y + (l / 2 + 0.63 if w >= 2 else l + 0.06)
        self.side.box("metal5", x0 - 0.6, y - 1.6, x0 - 0.1, y - 0.6)
        self.drawing.via_stack(self.side.x(tab_x), tab_y, "metal3", "metal5")
        self.side.box("topmetal1", island_x - strap / 2, island_y - 0.21 - RULES["TV1_d"],
                      island_x + strap / 2, plate_top)
        self.drawing.via_stack(self.side.x(island_x), island_y, "metal3", "topmetal1")
        self.hook(top_net, "metal3", self.side.x(island_x), island_y)
        self.hook(bottom_net, "metal3", self.side.x(tab_x), tab_y)
        self.cursor = on_grid(x0 + max(w + 0.6, w / 2 + strap / 2))


def guard_resistor(drawing, channel, sign, x_end, rename):
    """The guard rppd folded under the channel, its contacts at the outer end."""
    name, w, l, bends, near, far = GUARD
    side = Side(drawing, sign)
    stripe = on_grid((l - bends * BEND) / (bends + 1))
    instance = side.device("rppd", 0.0, 0.0, 1, w=f"{w}u", l=f"{stripe:.3f}u", b=bends)
    bounds = instance.dbbox()
    edge = bounds.right if sign > 0 else bounds.left
    move(instance, side.x(x_end) - edge, channel.bottom - 0.6 - bounds.top)
    lower, upper = sorted(drawing.shapes(instance, "metal1_pin"), key=lambda b: b.center().y)

    # the lower contact steps out past the upper one before it turns up
    jog = side.x(x_end + 1.0)
    drawing.wire("metal1", lower.center().x, lower.center().y, jog, lower.center().y, 0.3)
    channel.add(rename(near), near, "metal1", jog, lower.center().y)
    channel.add(rename(far), far, "metal1", upper.center().x, upper.center().y)


def centre_width():
    scratch = Drawing("scratch")
    row = Row(scratch, Channel(scratch), 1, 0.0, lambda net: net)
    for entry in RESET:
        row.place(entry)
    return row.cursor


def build():
    drawing = Drawing("pfd")
    channel = Channel(drawing)

    # common reset in the middle, so that rst and the two set_b nets stay short
    half_width = on_grid(centre_width() / 2)
    centre = Row(drawing, channel, 1, -half_width, lambda net: net)
    for entry in RESET:
        centre.place(entry)
    centre.close()

    # the halves mirrored about it, so that ref and div see the same wiring
    for sign, side in ((1, "ref"), (-1, "div")):
        ports = HALF_PORTS[side]

        def rename(net, ports=ports, side=side):
            if net in ("vdd", "vss", "rst"):
                return net
            return ports.get(net, f"x{side}_{net}")

        half = Row(drawing, channel, sign, half_width + GAP_WELL, rename)
        for entry in HALF:
            half.place(entry)
        half.close()
        guard_resistor(drawing, channel, sign, half.cursor + 0.6, rename)

    # one NWell band over the whole row, so that every ntap serves every PMOS
    reach = max(abs(box.left) for box in [drawing.top.dbbox_per_layer(drawing.layers["nwell"])])
    drawing.box("nwell", -reach, WELL_TOP + RULES["NW_c"] - 0.01, reach, WELL_TOP + RULES["NW_c"] + RULES["NW_a"])

    channel.draw()
    for net in TOP_PORTS:
        channel.label(net)
    for net in PROBED:
        channel.label(net, LABEL_TEXT.format(net=net))
    return drawing, channel


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/pfd.gds")
    parser.add_argument("--png", help="also draw a picture of the layout here")
    parser.add_argument("--spans", action="store_true", help="print the extent of every net in the channel")
    args = parser.parse_args()
    drawing, channel = build()
    drawing.write(args.gds)
    if args.spans:
        for net, (low, high) in sorted(((net, channel.span(net)) for net in channel.taps), key=lambda item: item[1]):
            print(f"{net:16s} {low:8.2f} {high:8.2f}")
    if args.png:
        render(args.gds, args.png)


if __name__ == "__main__":
    main()
