import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

CUT = 0.16  # contact
VIA = 0.19  # via1 and via2


class Drawing:
    """Plain shapes and the kit's PCells in one top cell, in um."""

    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def device(self, name, x, y, **params):
        # One PCell variant per parameter set, placed by its origin.
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name} {params}")
            self.variants[key] = cell.cell_index()
        self.top.insert(db.DCellInstArray(self.variants[key], db.DTrans(x, y)))

    def contact(self, x, y):
        h = CUT / 2
        self.box(CONT, x - h, y - h, x + h, y + h)

    def via1(self, x, y):
        h = VIA / 2
        self.box(VIA1, x - h, y - h, x + h, y + h)
        self.box(METAL1, x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.01)
        self.box(METAL2, x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.01)

    def via2(self, x, y):
        h = VIA / 2
        self.box(VIA2, x - h, y - h, x + h, y + h)
        self.box(METAL2, x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.01)
        self.box(METAL3, x - h - 0.01, y - h - 0.05, x + h + 0.01, y + h + 0.05)

    def write(self, path):
        self.layout.write(str(path))
