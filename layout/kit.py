import json
import math
import os
import sys
from pathlib import Path

KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT_TECH / "python"),
                str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# rules by name, in um
RULES = json.loads((KLAYOUT_TECH / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())["techParams"]

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_text": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}


# cuts between adjacent metals, with their size
CUTS = {
    ("metal1", "metal2"): ("via1", RULES["V1_a"]),
    ("metal2", "metal3"): ("via2", RULES["Vn_a"]),
    ("metal3", "metal4"): ("via3", RULES["Vn_a"]),
    ("metal4", "metal5"): ("via4", RULES["Vn_a"]),
    ("metal5", "topmetal1"): ("topvia1", RULES["TV1_a"]),
}
CUT_SIZES = dict(CUTS.values())
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
MIN_AREA = {"metal1": RULES["M1_d"], "metal2": RULES["Mn_d"], "metal3": RULES["Mn_d"],
            "metal4": RULES["Mn_d"], "metal5": RULES["Mn_d"]}


def on_grid(value, grid=0.005):
    """A size or place rounded up to the manufacturing grid."""
    return math.ceil(round(value / grid, 6)) * grid


def pad_size(metal, cut):
    """Side of a square pad of a metal around a cut, with the endcap on every side."""
    if cut == "topvia1":
        return RULES["TM1_a"] if metal == "topmetal1" else RULES["TV1_a"] + 2 * RULES["TV1_c"]
    return RULES["V1_a"] + 2 * RULES["V1_c1"]


def shapes_of(cell, layer_index, transform=None):
    """Boxes of one layer of a cell and its children, in um."""
    boxes = []
    iterator = cell.begin_shapes_rec(layer_index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            box = shape.bbox().transformed(iterator.trans())
            if transform is not None:
                box = box.transformed(transform)
            boxes.append(db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        iterator.next()
    return boxes


def render(gds, png, width=1200, height=500):
    """Picture of a GDS in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(KLAYOUT_TECH / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One top cell drawn on the kit's layers, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def device(self, kind, x, y, rotation=0, mirror=False, **parameters):
        """A kit PCell (nmos, pmos, rppd, cmim, ptap1, ...) placed with its origin at x, y."""
        cell = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        transform = db.Trans(rotation, mirror, um(x), um(y))
        return self.top.insert(db.CellInstArray(cell.cell_index(), transform))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def label(self, net, layer, x, y):
        """Port or probed net, as text on the metal's text purpose over drawn metal."""
        self.top.shapes(self.layers[f"{layer}_text"]).insert(db.Text(net, db.Trans(um(x), um(y))))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def cut(self, name, x, y):
        """One bare cut (via1 to topvia1) centred at x, y."""
        half = CUT_SIZES[name] / 2
        self.box(name, x - half, y - half, x + half, y + half)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire between two centre points, horizontal or vertical."""
        half = width / 2
        if y1 == y2:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif x1 == x2:
            self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError("a wire is horizontal or vertical")

    def via(self, x, y, lower, upper):
        """One cut between two adjacent metals, centred at x, y, with a pad on each."""
        cut, size = CUTS[(lower, upper)]
        self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal in (lower, upper):
            half = pad_size(metal, cut) / 2
            self.box(metal, x - half, y - half, x + half, y + half)

    def via_stack(self, x, y, lower, upper):
        """Cuts from one metal to another, stacked at x, y."""
        first, last = sorted((METALS.index(lower), METALS.index(upper)))
        for index in range(first, last):
            self.via(x, y, METALS[index], METALS[index + 1])

        # a metal that only carries the stack through needs its minimum area
        for metal in METALS[first + 1:last]:
            if metal != "topmetal1":
                half = on_grid(MIN_AREA[metal] ** 0.5 / 2)
                self.box(metal, x - half, y - half, x + half, y + half)

    def gate_contact(self, x, y):
        """Poly pad with one contact and a Metal1 pad that takes a Via1, centred at x, y."""
        cont = RULES["Cnt_a"]
        poly = cont + 2 * RULES["Cnt_d"]
        metal = RULES["V1_a"] + 2 * RULES["V1_c1"]
        self.box("gatpoly", x - poly / 2, y - poly / 2, x + poly / 2, y + poly / 2)
        self.box("cont", x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
        height = 2 * on_grid(max(metal, MIN_AREA["metal1"] / metal) / 2)
        self.box("metal1", x - metal / 2, y - height / 2, x + metal / 2, y + height / 2)

    def ntap(self, x, y, width=0.78, height=0.78):
        """N+ well tap with its lower left corner at x, y, inside an NWell that the caller draws.

        Drawn by hand because the kit's ntap1 carries nBuLay, which LVS saw as a well of its own.
        """
        cont, space, inset = RULES["Cnt_a"], RULES["Cnt_b"], 0.14
        self.box("activ", x, y, x + width, y + height)
        columns = max(1, int((width - 2 * inset + space + 1e-6) // (cont + space)))
        rows = max(1, int((height - 2 * inset + space + 1e-6) // (cont + space)))
        for column in range(columns):
            for row in range(rows):
                left, bottom = x + inset + column * (cont + space), y + inset + row * (cont + space)
                self.box("cont", left, bottom, left + cont, bottom + cont)
        self.box("metal1", x + inset, y + inset - RULES["M1_c1"], x + width - inset, y + height - inset + RULES["M1_c1"])

    def shapes(self, instance, layer):
        """Boxes of one layer of a placed device, in the top cell's um."""
        cell = self.layout.cell(instance.cell_index)
        return shapes_of(cell, self.layers[layer], instance.trans)
