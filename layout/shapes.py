# Drawing helpers for the block layout scripts: kit layers, boxes, via arrays and PCells
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
        "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.43), "Cont": (0.16, 0.18, 0.07)}
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1"}
LABEL_TYPE = 25


def nm(value):
    """Database units, on the 5 nm drawing grid."""
    return 5 * int(round(value * 200))


class Drawing:
    """One block's top cell, with shapes mirrored about x = 0 where asked."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def sym(self, layer, x1, y1, x2, y2):
        """A shape on the right half and its mirror image on the left."""
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer, -x1, y1, -x2, y2)

    def cuts(self, layer, x1, y1, x2, y2, mirror=False):
        size, space, inset = CUTS[layer]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        columns = max(1, int((x2 - x1 - 2 * inset + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * inset + space) // (size + space)))
        x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        draw = self.sym if mirror else self.rect
        for i in range(columns):
            for j in range(rows):
                x = round((x0 + i * (size + space)) * 200) / 200
                y = round((y0 + j * (size + space)) * 200) / 200
                draw(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high, mirror=False):
        """Metal on every level from low to high over one region, with cuts between."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for level in levels:
            (self.sym if mirror else self.rect)(level, x1, y1, x2, y2)
        for lower in levels[:-1]:
            self.cuts(CUT_ABOVE[lower], x1, y1, x2, y2, mirror)

    def place(self, pcell, params, x, y, flip_x=False, flip_y=False, rotate=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            sys.exit(f"layout: the kit has no PCell {pcell}")
        if flip_x and flip_y:
            trans = pya.Trans(2, False, nm(x), nm(y))
        elif flip_x:
            trans = pya.Trans(pya.Trans.M90, nm(x), nm(y))
        elif flip_y:
            trans = pya.Trans(pya.Trans.M0, nm(x), nm(y))
        else:
            trans = pya.Trans(rotate, False, nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def pair(self, pcell, params, x, y, flip_y=False):
        """A device on the right half and its mirror image on the left."""
        self.place(pcell, params, x, y, flip_y=flip_y)
        self.place(pcell, params, -x, y, flip_x=True, flip_y=flip_y)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, LABEL_TYPE)).insert(
            pya.Text(name, nm((x1 + x2) / 2), nm((y1 + y2) / 2)))

    def strip_vias(self, x1, x2, y_centre, mirror=False):
        """One row of Via1 along a narrow Metal1 strip of a PCell."""
        count = max(1, int((x2 - x1 - 0.1 + 0.22) // 0.41))
        start = (x1 + x2) / 2 - (count * 0.41 - 0.22) / 2
        for i in range(count):
            x = start + i * 0.41
            (self.sym if mirror else self.rect)("Via1", x, y_centre - 0.095,
                                                x + 0.19, y_centre + 0.095)

    def write(self):
        out = os.path.join(os.environ.get("LAYOUT_DIR", "build/layout"), f"{self.name}.gds")
        os.makedirs(os.path.dirname(out), exist_ok=True)
        self.layout.write(out)
