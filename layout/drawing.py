# Drawing helpers shared by the Usvar layout scripts
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def um(value):
    return int(round(value * 1000 / 5)) * 5


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = {name: layout.layer(LAYERS[name][0], 2) for name in METALS}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layers[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return cell

    def via(self, x, y, bottom, top):
        """Stacked cuts from bottom metal to top metal (Metal1 to Metal5).

        The end pads are 0.29 um square and merge with the wires they land on. Pads in
        between stand alone, so they are drawn 0.4 um square for the Metal2 and Metal3 area rules.
        """
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            half = 0.145 if level in (first, last) else 0.2
            self.box(METALS[level], x - half, y - half, x + half, y + half)
        for level in range(first, last):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def top_via(self, x, y, bottom="Metal4"):
        """TopVia1 down to a via stack, with the TopMetal1 pad the deck needs."""
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer="TopMetal1",
                   vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)

    def poly_contact(self, x, y):
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def label(self, layer, x, y, name, size=0.29):
        self.cell.shapes(self.pins[layer]).insert(
            db.Box(um(x - size / 2), um(y - size / 2), um(x + size / 2), um(y + size / 2)))
        self.cell.shapes(self.pins[layer]).insert(db.Text(name, db.Trans(um(x), um(y))))
