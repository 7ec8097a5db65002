#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import RULES, Drawing, db  # noqa: E402

WIDTH = RULES["Mn_a"]
SPACE = RULES["Mn_b"]
END = RULES["Vn_c1"] + RULES["Vn_a"] / 2
SUPPLY = 0.5
TRUNK_SUPPLY = 1.0
GAP = 0.3
CLEAR = 0.6

# gate head: a contact on a poly pad past the channel end, Cnt_e clear of Activ
HEAD = 0.30
POLY_NEAR, POLY_FAR = 0.07, 0.43
CONTACT_NEAR, CONTACT_FAR = 0.20, 0.36
BAR_NEAR, BAR_FAR = 0.20, 0.66
BAR_SIDE = 0.13
GATE_VIA = 0.51
PAD_OFFSET = 0.35

# A pitch of 0.5 um lets a stub from the row below end on one track while a
# stub from the row above ends on the next, within the Metal2 space.
TRACK_SPACE = 0.3


class Stub:
    def __init__(self, x, y, net, direction, via1=True):
        self.x, self.y, self.net, self.direction, self.via1 = x, y, net, direction, via1


def snap(value):
    return round(value * 200) / 200


def box(drawing, layer, x1, x2, y1, y2):
    drawing.box(layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def cell_box(drawing, cell, layer):
    box = db.Region(cell.begin_shapes_rec(drawing.layers[layer])).bbox()
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def shape_centres(drawing, cell, layer):
    region = db.Region(cell.begin_shapes_rec(drawing.layers[layer])).merged()
    return sorted({(polygon.bbox().left + polygon.bbox().right) / 2000 for polygon in region.each()})


def landing(drawing, x, y):
    """Metal1 under a via1 on a 0.16 um strip."""
    drawing.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    drawing.cut("via1", x, y)


class Row:
    """Devices side by side, gates to the channel on one side, sources and drains to the other."""

    def __init__(self, drawing, kind, gates_below):
        self.drawing, self.kind, self.gates_below = drawing, kind, gates_below
        self.items = []
        self.cursor = 0.0

    def add(self, kind, w, l, source, gate, drain, ng=1, at=None):
        cell = self.drawing.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        left, bottom, right, top = cell_box(self.drawing, cell, "activ")
        x = self.cursor if at is None else at
        self.items.append(("mos", x, cell, right - left, top - bottom, l, (source, gate, drain)))
        self.cursor = x + right - left + GAP
        return x

    def tap(self, net, at=None):
        x = self.cursor + 0.2 if at is None else at
        self.items.append(("tap", x, None, 1.0, 1.0, 0, (net,)))
        self.cursor = x + 1.0 + GAP + 0.2
        return x

    def height(self):
        return max(item[4] for item in self.items)

    def offsets(self):
        """Pad lines below and above the reference line."""
        if self.gates_below:
            return -GATE_VIA, self.height() + PAD_OFFSET
        return -(self.height() + PAD_OFFSET), GATE_VIA

    def place(self, yr):
        d = self.drawing
        self.yr = yr
        sign = -1 if self.gates_below else 1
        pad_line = yr - sign * (self.height() + PAD_OFFSET)
        gate_line = yr + sign * GATE_VIA
        self.stubs = []
        self.left = min(item[1] for item in self.items)
        self.right = max(item[1] + item[3] for item in self.items)
        self.bottom = yr - (0 if self.gates_below else self.height())
        self.top = self.bottom + self.height()
        for kind, x, cell, width, height, l, nets in self.items:
            y0 = yr if self.gates_below else yr - height
            if kind == "tap":
                if self.kind == "pmos":
                    d.ntap(x, y0, width, height)
                else:
                    d.device("ptap1", x, y0, w="1u", l="1u")
                centre = x + width / 2
                box(d, "metal1", centre - 0.2, centre + 0.2, yr - sign * height / 2, pad_line)
                landing(d, centre, pad_line)
                self.stubs.append(Stub(centre, pad_line, nets[0], -sign))
                continue
            d.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, round(x * 1000), round(y0 * 1000))))
            strips = [x + value for value in shape_centres(d, cell, "metal1")]
            gates = [x + value for value in shape_centres(d, cell, "gatpoly")]
            source, gate, drain = nets
            for index, sx in enumerate(strips):
                box(d, "metal1", sx - 0.08, sx + 0.08, yr - sign * height / 2, pad_line)
                landing(d, sx, pad_line)
                self.stubs.append(Stub(sx, pad_line, source if index % 2 == 0 else drain, -sign))
            half = max(l, HEAD) / 2
            for gx in gates:
                box(d, "gatpoly", gx - half, gx + half, yr + sign * POLY_NEAR, yr + sign * POLY_FAR)
                box(d, "gatpoly", gx - l / 2, gx + l / 2, yr, yr + sign * POLY_FAR)
                box(d, "cont", gx - 0.08, gx + 0.08, yr + sign * CONTACT_NEAR, yr + sign * CONTACT_FAR)
            box(d, "metal1", gates[0] - BAR_SIDE, gates[-1] + BAR_SIDE, yr + sign * BAR_NEAR, yr + sign * BAR_FAR)
            middle = gates[len(gates) // 2]
            d.cut("via1", middle, gate_line)
            self.stubs.append(Stub(middle, gate_line, gate, sign))


class Channel:
    """Named Metal3 tracks, bottom up, between two rows; Metal2 stubs drop onto them."""

    def __init__(self, order, tie=None):
        self.order, self.tie = order, tie

    def width(self, net):
        return SUPPLY if net in ("vdd", "vss") else WIDTH

    def place(self, start, below, above):
        """Tracks from start up; returns the pad line of the row above."""
        self.below, self.above = below, above
        present = {stub.net for stub in below + above}
        groups = [entry if isinstance(entry, tuple) else (entry,) for entry in self.order]
        groups = [tuple(net for net in group if net in present) for group in groups]
        groups = [group for group in groups if group]
        self.y, rank = {}, {}
        y = start + CLEAR
        for index, group in enumerate(groups):
            if index:
                y += max(map(self.width, groups[index - 1])) / 2 + TRACK_SPACE + max(map(self.width, group)) / 2
            for net in group:
                self.y[net], rank[net] = y, index
        self.groups = groups
        missing = present - set(self.y)
        if missing:
            raise SystemExit(f"channel {self.order}: no track for {sorted(missing)}")
        for low in below:
            for high in above:
                if abs(low.x - high.x) < WIDTH + SPACE and low.net != high.net and rank[low.net] >= rank[high.net]:
                    raise SystemExit(f"channel {self.order}: {low.net} at {low.x:.2f} must sit below "
                                     f"{high.net} at {high.x:.2f}")
        return y + max(map(self.width, groups[-1])) / 2 + CLEAR

    def draw(self, drawing, trunks):
        d = drawing
        cuts = []
        for stub in self.below + self.above:
            track = self.y[stub.net]
            end = track + stub.direction * END
            box(d, "metal2", stub.x - WIDTH / 2, stub.x + WIDTH / 2, stub.y - stub.direction * END, end)
            # a cut closer than the via space to one already on this track is left out, the bridge below joins them
            if all(abs(stub.x - x) >= RULES["Vn_a"] + RULES["Vn_b"] or y != track for x, y in cuts):
                d.cut("via2", stub.x, track)
                cuts.append((stub.x, track))
        # same net from both sides closer than the Metal2 space: join them on the track
        for low in self.below:
            for high in self.above:
                if low.net == high.net and 0 < abs(low.x - high.x) < WIDTH + SPACE:
                    track = self.y[low.net]
                    box(d, "metal2", min(low.x, high.x) - WIDTH / 2, max(low.x, high.x) + WIDTH / 2,
                        track - END, track + END)
        ties = self.draw_tie(d) if self.tie else []
        self.extent = {}
        for net, track in self.y.items():
            xs = [stub.x for stub in self.below + self.above if stub.net == net]
            xs += [x for x, rail in ties if rail == net]
            xs += [x for x in trunks.get(net, []) if self in trunks.channels[net]]
            left, right = min(xs) - END, max(xs) + END
            if right - left < 0.8:
                left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
            box(d, "metal3", left, right, track - self.width(net) / 2, track + self.width(net) / 2)
            self.extent[net] = (left, right)
        for group in self.groups:
            spans = sorted(self.extent[net] + (net,) for net in group)
            for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
                if left - right < SPACE:
                    raise SystemExit(f"channel {self.order}: {net} and {other} overlap on one track")


    def draw_tie(self, d):
        """Substrate or well tie along the channel, within the latch-up distance of both rows."""
        rail = "vss" if self.tie == "ptap" else "vdd"
        stubs = [stub.x for stub in self.below + self.above]
        left, right = min(stubs), max(stubs)
        y = (min(self.y.values()) + max(self.y.values())) / 2
        box(d, "activ", left, right, y - 0.18, y + 0.18)
        if self.tie == "ptap":
            box(d, "psd", left - 0.1, right + 0.1, y - 0.28, y + 0.28)
        box(d, "metal1", left, right, y - 0.13, y + 0.13)
        x = left + 0.25
        while x + 0.25 < right:
            box(d, "cont", x - 0.08, x + 0.08, y - 0.08, y + 0.08)
            x += 0.5
        ties = []
        target = left + 2.0
        while target < right - 1.0:
            for step in range(40):
                x = snap(target + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
                if all(abs(x - other) >= 0.5 for other in stubs):
                    break
            track = self.y[rail]
            d.cut("via1", x, y)
            # at least 0.75 um long for the Metal2 area rule
            direction = 1 if track > y else -1
            far = track + direction * END
            near = min(y - direction * END, far - direction * 0.75, key=lambda value: direction * value)
            box(d, "metal2", x - WIDTH / 2, x + WIDTH / 2, near, far)
            d.cut("via2", x, track)
            ties.append((x, rail))
            target += 8.0
        return ties


class Trunks(dict):
    """Metal4 verticals joining the tracks of one net in several channels."""

    def __init__(self, channels, fixed):
        super().__init__()
        self.channels = {}
        for channel in channels:
            for net in channel.y:
                self.channels.setdefault(net, []).append(channel)
        spans = []
        for net, members in sorted(self.channels.items(), key=lambda item: (item[0] not in fixed, item[0])):
            if len(members) < 2 and net not in fixed:
                continue
            ys = [channel.y[net] for channel in members]
            low, high = min(ys) - 1.0, max(ys) + 1.0
            width = TRUNK_SUPPLY if net in ("vdd", "vss") else WIDTH
            wanted = fixed.get(net)
            if wanted is None:
                xs = [stub.x for channel in members for stub in channel.below + channel.above if stub.net == net]
                wanted = [round(sorted(xs)[len(xs) // 2] * 2) / 2]
            placed = []
            for x in wanted:
                for step in range(400):
                    candidate = x + (step + 1) // 2 * 0.5 * (1 if step % 2 else -1)
                    if all(abs(candidate - other) >= (width + other_width) / 2 + SPACE or high < other_low or
                           low > other_high for other, other_width, other_low, other_high in spans):
                        break
                spans.append((candidate, width, low, high))
                placed.append(candidate)
            self[net] = placed
        self.widths = {net: TRUNK_SUPPLY if net in ("vdd", "vss") else WIDTH for net in self}

    def draw(self, drawing):
        for net, xs in self.items():
            ys = [channel.y[net] for channel in self.channels[net]]
            for x in xs:
                half = self.widths[net] / 2
                box(drawing, "metal4", x - half, x + half, min(ys) - END, max(ys) + END)
                for y in ys:
                    drawing.cut("via3", x, y)


class Passives:
    """Resistors and MIM capacitors side by side, every terminal brought down to the channel below."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.items = []
        self.cursor = 0.0

    def resistor(self, l, bends, first, second):
        self.items.append(("rppd", self.cursor + 0.2, l, bends, (first, second)))
        self.cursor += (bends + 1) * (1.0 + RULES["Rppd_b"]) + 1.2

    def capacitor(self, size, top_net, bottom_net):
        self.items.append(("cmim", self.cursor + 0.6, size, 0, (top_net, bottom_net)))
        self.cursor += size + 2.4

    def offsets(self):
        return 0.0, 0.0

    def place(self, pad_line):
        d = self.drawing
        self.stubs = []
        self.bottom = pad_line
        for kind, x, size, bends, nets in self.items:
            if kind == "rppd":
                y = pad_line + 0.28
                instance = d.device("rppd", x, y, w="1u", l=f"{size}u", b=str(bends))
                contacts = shape_centres(d, instance.cell, "metal1")
                for net, centre in zip(nets, contacts):
                    landing(d, x + centre, pad_line)
                    self.stubs.append(Stub(x + centre, pad_line, net, -1))
                continue
            # the top plate leaves on TopMetal1 to a Metal5 island, the bottom plate on a Metal5 tab
            y = pad_line + 1.19
            d.device("cmim", x, y, w=f"{size}u", l=f"{size}u")
            top_x, bottom_x = x + 0.25 * size, x + 0.75 * size
            box(d, "topmetal1", top_x - 0.82, top_x + 0.82, pad_line - 0.63, y + 2.0)
            box(d, "metal5", top_x - 0.31, top_x + 0.31, pad_line - 0.31, pad_line + 0.31)
            d.cut("topvia1", top_x, pad_line)
            box(d, "metal5", bottom_x - 0.31, bottom_x + 0.31, pad_line - 0.31, y - 0.5)
            for centre, net in ((top_x, nets[0]), (bottom_x, nets[1])):
                d.via_stack(centre, pad_line, "metal2", "metal5")
                self.stubs.append(Stub(centre, pad_line, net, -1, via1=False))


# source and sink units, in place of schematic instances; groups of several
# units repeat one name
SINKS = {
    "nd": (4.06, "nsd", "nd", "vdd"),
    "nd4": (4, "nsd4", "sn", "vdd"),
    "nd0": (4, "nsd0", "sn", "icp0"),
    "nd1": (4, "nsd1", "sn", "icp1"),
    "nd2": (4, "nsd2", "sn", "icp2"),
}
SOURCES = {
    "pd": ("psd", "iref", "vss"),
    "pu4": ("psu4", "sp", "vss"),
    "pu0": ("psu0", "sp", "icp0b"),
    "pu1": ("psu1", "sp", "icp1b"),
    "pu2": ("psu2", "sp", "icp2b"),
    "pnb": ("psnb", "nd", "vss"),
    "pbn": ("psbn", "nb", "vss"),
    "tp": ("xbuf.tpw", "xbuf.tp", "vss"),
}

# Each group is placed in pairs about the array centre; the second sink row
# mirrors the first through the shared gate channel, so the singles (nd, nd0,
# nd1) also share one centroid. Dummies close both ends of every row.
SINK_ROW_A = ["dummy", "nd2", "nd4", "nd", "nd1", "nd4", "nd2", "dummy"]
SINK_ROW_B = ["dummy", "nd2", "nd4", "nd1", "nd0", "nd4", "nd2", "dummy"]
SOURCE_ROW = ["dummy", "tp", "pu2", "pu4", "tp", "pu1", "pu2", "pu4", "pnb", "pd", "pbn", "pu0", "pu4", "pu2", "pu1",
              "tp", "pu4", "pu2", "tp", "dummy"]


def sink_rows(d, order, switches_below):
    units = Row(d, "nmos", gates_below=not switches_below)
    switches = Row(d, "nmos", gates_below=switches_below)
    units.tap("vss")
    switches.tap("vss", at=units.items[0][1])
    units.cursor += 0.6
    for name in order:
        x = units.cursor
        if name == "dummy":
            units.add("nmos", 4, 6, "vss", "vss", "vss")
            switches.add("nmos", 1, 0.13, "vss", "vss", "vss", at=x - 0.51)
            continue
        w, source, drain, gate = SINKS[name]
        units.add("nmos", w, 6, source, "nd", drain)
        # the switch's inner strip sits under the unit's source strip
        switches.add("nmos", 1, 0.13, "vss", gate, source, at=x - 0.51)
    switches.tap("vss", at=units.cursor + 0.2)
    units.tap("vss")
    return units, switches


def source_rows(d):
    units = Row(d, "pmos", gates_below=True)
    switches = Row(d, "pmos", gates_below=False)
    units.tap("vdd")
    switches.tap("vdd", at=units.items[0][1])
    units.cursor += 0.6
    for name in SOURCE_ROW:
        x = units.cursor
        if name == "dummy":
            units.add("pmos", 4, 2, "vdd", "vdd", "vdd")
            switches.add("pmos", 2, 0.13, "vdd", "vdd", "vdd", at=x - 0.51)
            continue
        source, drain, gate = SOURCES[name]
        units.add("pmos", 4, 2, source, "iref", drain)
        switches.add("pmos", 2, 0.13, "vdd", gate, source, at=x - 0.51)
    switches.tap("vdd", at=units.cursor + 0.2)
    units.tap("vdd")
    return units, switches


def logic_rows(d, x0):
    n = Row(d, "nmos", gates_below=True)
    p = Row(d, "pmos", gates_below=False)
    n.cursor = p.cursor = x0
    n.tap("vss")
    p.tap("vdd")

    def pair(nmos, pmos):
        x = max(n.cursor, p.cursor)
        for row, device in ((n, nmos), (p, pmos)):
            row.cursor = x
            for spec in device:
                row.add(*spec)

    # control inverters
    pair([("nmos", 0.15, 0.13, "vss", "icp0", "icp0b")], [("pmos", 0.3, 0.13, "vdd", "icp0", "icp0b")])
    pair([("nmos", 0.15, 0.13, "vss", "icp1", "icp1b")], [("pmos", 0.3, 0.13, "vdd", "icp1", "icp1b")])
    pair([("nmos", 0.15, 0.13, "vss", "icp2", "icp2b")], [("pmos", 0.3, 0.13, "vdd", "icp2", "icp2b")])
    pair([("nmos", 0.5, 0.13, "vss", "preset", "presetb")], [("pmos", 1, 0.13, "vdd", "preset", "presetb")])

    # dn side drivers and steering
    pair([("nmos", 1, 0.13, "vss", "dnb", "go"), ("nmos", 1, 0.13, "vss", "preset", "go")],
         [("pmos", 4, 0.13, "go", "dnb", "xgo.mid"), ("pmos", 4, 0.13, "xgo.mid", "preset", "vdd")])
    pair([("nmos", 2, 0.13, "xgdd.mid", "dn", "gdd"), ("nmos", 2, 0.13, "vss", "presetb", "xgdd.mid")],
         [("pmos", 2, 0.13, "vdd", "dn", "gdd"), ("pmos", 2, 0.13, "vdd", "presetb", "gdd")])
    pair([("nmos", 3, 0.13, "vctrl", "go", "sn"), ("nmos", 3, 0.13, "dump", "gdd", "sn")],
         [("pmos", 6, 0.13, "vctrl", "gu", "sp", 2), ("pmos", 6, 0.13, "dump", "gd", "sp", 2)])

    # preset gate and buffer input select, all on vctrl and dump
    pair([("nmos", 20, 0.13, "vctrl", "preset", "dump", 4)], [("pmos", 40, 0.13, "vctrl", "presetb", "dump", 8)])
    pair([("nmos", 0.5, 0.13, "vctrl", "preset", "bfb"), ("nmos", 0.5, 0.13, "vctrl", "presetb", "bin")],
         [("pmos", 1, 0.13, "vctrl", "presetb", "bfb"), ("pmos", 1, 0.13, "vctrl", "preset", "bin")])
    pair([("nmos", 0.5, 0.13, "mid", "preset", "bin"), ("nmos", 0.5, 0.13, "dump", "presetb", "bfb")],
         [("pmos", 1, 0.13, "mid", "presetb", "bin"), ("pmos", 1, 0.13, "dump", "preset", "bfb")])

    # up side drivers
    pair([("nmos", 2, 0.13, "xgu.mid", "up", "gu"), ("nmos", 2, 0.13, "vss", "presetb", "xgu.mid")],
         [("pmos", 2, 0.13, "vdd", "up", "gu"), ("pmos", 2, 0.13, "vdd", "presetb", "gu")])
    pair([("nmos", 1, 0.13, "vss", "upb", "gd"), ("nmos", 1, 0.13, "vss", "preset", "gd")],
         [("pmos", 4, 0.13, "gd", "upb", "xgd.mid"), ("pmos", 4, 0.13, "xgd.mid", "preset", "vdd")])

    # buffer pairs, each side by side
    pair([("nmos", 4, 0.5, "xbuf.a1", "bfb", "xbuf.tn"), ("nmos", 4, 0.5, "xbuf.a2", "bin", "xbuf.tn")],
         [("pmos", 8, 0.5, "xbuf.tp", "bfb", "xbuf.b1", 2), ("pmos", 8, 0.5, "xbuf.tp", "bin", "xbuf.b2", 2)])

    # folded branches: cascodes, then the nmos sinks under the pmos mirror
    pair([("nmos", 4, 0.5, "xbuf.b1", "xbuf.cn", "xbuf.c1"), ("nmos", 4, 0.5, "xbuf.b2", "xbuf.cn", "xbuf.x")],
         [("pmos", 8, 0.5, "xbuf.a1", "xbuf.cp", "xbuf.c1", 2), ("pmos", 8, 0.5, "xbuf.a2", "xbuf.cp", "xbuf.x", 2)])
    pair([("nmos", 16, 6, "vss", "nb", "xbuf.b1", 4), ("nmos", 16, 6, "vss", "nb", "xbuf.b2", 4)],
         [("pmos", 16, 2, "vdd", "xbuf.c1", "xbuf.a1", 4), ("pmos", 16, 2, "vdd", "xbuf.c1", "xbuf.a2", 4)])

    # buffer tail and its own sink reference
    pair([("nmos", 16, 6, "xbuf.tnw", "nb", "xbuf.tn", 4), ("nmos", 4, 0.13, "vss", "vdd", "xbuf.tnw", 4),
          ("nmos", 4.06, 6, "nsbn", "nb", "nb"), ("nmos", 1, 0.13, "vss", "vdd", "nsbn")],
         [])

    # cascode gates
    pair([("nmos", 4, 6, "vss", "nb", "xbuf.cp"), ("nmos", 2, 0.5, "xbuf.rn", "xbuf.cn", "xbuf.cn")],
         [("pmos", 4, 2, "vdd", "iref", "xbuf.cn"), ("pmos", 2, 0.5, "xbuf.rp", "xbuf.cp", "xbuf.cp")])

    # level shift and output stage
    pair([("nmos", 18, 2, "xbuf.bn", "xbuf.bn", "vss", 2), ("nmos", 18, 2, "vss", "xbuf.bn", "xbuf.g", 2)],
         [("pmos", 2.5, 2, "vdd", "xbuf.bp", "xbuf.bp"), ("pmos", 2.65, 2, "vdd", "xbuf.bp", "xbuf.x")])
    pair([("nmos", 72, 0.25, "vss", "xbuf.g", "dump", 8)], [("pmos", 160, 2, "vdd", "iref", "dump", 16)])

    x = max(n.cursor, p.cursor)
    n.tap("vss", at=x + 0.2)
    p.tap("vdd", at=x + 0.2)
    return n, p


PORTS = ["vdd", "vss", "up", "upb", "dn", "dnb", "vctrl", "icp0", "icp1", "icp2", "preset", "iref"]
PROBED = ["dump"]

CHANNELS = [
    ["vss", "vdd", "icp0", "icp1", "icp2"],
    ["vss", "nd", "nsd", "nsd4", "nsd0", "nsd1", "nsd2", "sn"],
    ["vss", "nd"],
    ["sn", "nsd2", "nsd1", "nsd0", "nsd4", "nsd", "nd", "vss"],
    ["vss", "vdd", "icp0", "icp1", "icp2", "preset", ("bin", "dnb"), "presetb", ("bfb", "dn"),
     ("up", "go"), ("upb", "gdd"), "xbuf.bn", "xbuf.g", "xbuf.cn", "nb"],
    # vctrl runs last, away from the switch drives, with vdd between it and dump,
    # because the buffer holds dump with a lag and a coupling between the two
    # showed as a negative conductance on vctrl above a few MHz
    ["vss", ("icp0b", "gd", "xgdd.mid"), ("icp2b", "xbuf.x"), ("bfb", "gdd"), ("icp1b", "xgu.mid"),
     ("presetb", "xbuf.tn"), ("mid", "go", "xbuf.b1"), ("gu", "xgo.mid"), "sn", ("bin", "xbuf.b2"), "xgd.mid",
     "sp", "xbuf.c1", "xbuf.cn", "xbuf.rn", "xbuf.cp", "xbuf.rp", "xbuf.a1", "xbuf.a2",
     "xbuf.bn", "xbuf.bp", "xbuf.g", "xbuf.tnw", "nsbn", "nb", "dump", "vdd", ("vctrl", "xbuf.tp")],
    [("preset", "xbuf.cp"), ("bfb", "icp0", "dn"), ("bin", "dnb"), ("presetb", "xbuf.c1"), "icp1", "gu", "icp2",
     "up", "upb", "gd", "xbuf.bp", "vdd", "iref"],
    ["psd", "psu0", "psnb", "psbn", "psu4", "psu1", "psu2", "xbuf.tpw", "iref", "nd", "nb", "xbuf.tp", "sp", "vdd"],
    ["vss", "vdd", "icp0b", ("mid", "xbuf.x"), "icp1b", "icp2b", "dump", "xbuf.z", "xbuf.bp", "xbuf.bn", "xbuf.g",
     "xbuf.b2", "xbuf.rp", "xbuf.rn"],
]

TIES = {0: "ptap", 2: "ptap", 4: "ptap", 6: "ntap", 7: "ntap"}


def dry(item, yr):
    """Stubs of a row placed at yr, with nothing kept."""
    d = item.drawing
    real = d.top
    d.top = d.layout.create_cell("scratch")
    item.place(yr)
    d.layout.delete_cell(d.top.cell_index())
    d.top = real
    return item.stubs


def draw(path):
    d = Drawing("charge_pump")
    units_a, switches_a = sink_rows(d, SINK_ROW_A, switches_below=True)
    units_b, switches_b = sink_rows(d, SINK_ROW_B, switches_below=False)
    logic_n, logic_p = logic_rows(d, 0.0)
    sources, source_switches = source_rows(d)
    passives = Passives(d)
    passives.resistor(30.42, 11, "vdd", "mid")
    passives.resistor(30.42, 11, "mid", "vss")
    passives.resistor(13.91, 1, "dump", "xbuf.z")
    passives.resistor(23.85, 5, "xbuf.bp", "xbuf.bn")
    passives.resistor(23.85, 5, "xbuf.x", "xbuf.g")
    passives.resistor(23.095, 7, "vdd", "xbuf.rp")
    passives.resistor(26.845, 7, "xbuf.rn", "vss")
    passives.capacitor(20, "xbuf.z", "xbuf.x")
    passives.capacitor(36, "xbuf.x", "xbuf.g")
    passives.capacitor(36, "dump", "xbuf.b2")
    passives.capacitor(60, "dump", "vss")
    passives.capacitor(60, "dump", "vss")

    rows = [switches_a, units_a, units_b, switches_b, logic_n, logic_p, sources, source_switches, passives]
    channels = [Channel(order, TIES.get(index)) for index, order in enumerate(CHANNELS)]

    # stack bottom up, each channel under its row
    start = 0.0
    up = []
    for row, channel in zip(rows, channels):
        down = [stub for stub in dry(row, 0.0) if stub.direction < 0]
        pad_line = channel.place(start, up, down)
        yr = pad_line - row.offsets()[0]
        row.place(yr)
        channel.above = [stub for stub in row.stubs if stub.direction < 0]
        up = [stub for stub in row.stubs if stub.direction > 0]
        start = yr + row.offsets()[1]

    # sp is kept at the steering switches and away from the up drives, because
    # it floats while both switches of its side are off and a drive edge
    # coupled onto it then reaches vctrl. The up drives sit 1 um apart and
    # clear of icp2, so their port and gate loads match those of the dn drives.
    trunks = Trunks(channels, {"vdd": [-3.0, 95.0], "vss": [-4.5, 96.5], "sp": [11.5],
                               "gu": [24.0], "upb": [25.0], "gd": [26.0], "up": [27.0],
                               "sn": [13.0], "nd": [35.0]})
    for channel in channels:
        channel.draw(d, trunks)
    trunks.draw(d)

    # one well over the three pmos rows
    pmos = [logic_p, sources, source_switches]
    left = min(row.left for row in pmos) - 0.6
    right = max(row.right for row in pmos) + 0.6
    d.box("nwell", left, logic_p.bottom - 0.6, right, source_switches.top + 0.6)

    for net in PORTS + PROBED:
        channel = next(channel for channel in channels if net in channel.y)
        x1, x2 = channel.extent[net]
        d.label(net, "metal3", (x1 + x2) / 2, channel.y[net])

    d.layout.cleanup()
    d.write(path)
    return d


def picture(gds, png, width=1000):
    """The drawn cell in the kit's layer colours."""
    import klayout.lay as lay
    from kit import KLAYOUT_TECH
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KLAYOUT_TECH / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/charge_pump.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    arguments = parser.parse_args()
    draw(arguments.gds)
    if arguments.png:
        picture(arguments.gds, arguments.png)
