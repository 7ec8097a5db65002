import json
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


# metal stack bottom up, and the cut above each metal
STACK = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "topvia1"}
CUT_SIZE = {"via1": RULES["V1_a"], "via2": RULES["Vn_a"], "via3": RULES["Vn_a"], "via4": RULES["Vn_a"],
            "topvia1": RULES["TV1_a"]}


def cut(drawing, name, x, y):
    half = CUT_SIZE[name] / 2
    drawing.box(name, x - half, y - half, x + half, y + half)


def via_stack(drawing, x, y, bottom, top, pad=0.4):
    """Cuts from metal bottom to metal top at one point, with square pads on the metals between."""
    lower, upper = STACK.index(bottom), STACK.index(top)
    for index in range(lower, upper):
        cut(drawing, CUTS[STACK[index]], x, y)
    for index in range(lower + 1, upper):
        drawing.box(STACK[index], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def ntap(drawing, x, y, width, height):
    """N+ tap by hand (Activ, contacts, Metal1 and no pSD), to be placed inside NWell."""
    drawing.box("activ", x, y, x + width, y + height)
    size, space, enclosure = RULES["Cnt_a"], RULES["Cnt_b"], RULES["Cnt_c"]
    columns = max(1, int((width - 2 * enclosure + space) // (size + space)))
    rows = max(1, int((height - 2 * enclosure + space) // (size + space)))
    left = x + (width - columns * size - (columns - 1) * space) / 2
    bottom = y + (height - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x0, y0 = left + column * (size + space), bottom + row * (size + space)
            drawing.box("cont", x0, y0, x0 + size, y0 + size)
    drawing.box("metal1", left - RULES["M1_c1"], bottom - RULES["M1_c1"],
                left + columns * size + (columns - 1) * space + RULES["M1_c1"],
                bottom + rows * size + (rows - 1) * space + RULES["M1_c1"])
