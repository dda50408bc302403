# ----------------------------------------------------------------------
# pen.py  SG13G2 layer map and drawing pen of the layout scripts
# ----------------------------------------------------------------------
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
CUT = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19}


class Pen:
    """Draws boxes in um into one cell, through a placement."""

    def __init__(self, layout, cell, trans=None):
        self.layout, self.cell = layout, cell
        self.trans = trans or db.DCplxTrans()

    def at(self, trans):
        return Pen(self.layout, self.cell, trans)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(index).insert(shape.transformed(self.trans))

    def cut(self, layer, x, y):
        half = CUT[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(index).insert(db.DText(text, point.x, point.y))
