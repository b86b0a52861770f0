# Layout drawing primitives
import math

import klayout.db as db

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
}

# Rule values used by the drawing code (um)
CONT = 0.16
POLY_ENCLOSE_CONT = 0.07
CONT_POLY_TO_ACTIV = 0.14
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_AREA = 0.09
METAL2_WIDTH = 0.2
METAL2_SPACE = 0.21
METAL2_AREA = 0.144
VIA = 0.19
VIA_ENDCAP = 0.05
NWELL_ENCLOSE_PACTIV = 0.31
NWELL_TO_NACTIV = 0.31
PSD_AREA = 0.26


def nm(value):
    return int(round(value * 1000))


def snap_up(value, grid=0.01):
    """Round a size up to the grid, so that both edges of a centred shape stay on 5 nm."""
    return math.ceil(round(value / grid, 6)) * grid


class Device:
    """A placed PCell transistor with its strips and gates in cell coordinates (um)."""

    def __init__(self, strips, gates, activ):
        self.strips = strips
        self.gates = gates
        self.activ = activ

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self._pcells = {}

    @classmethod
    def new_layout(cls):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        return layout

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.layers[layer]).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[f"{layer}_text"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {kind} of SG13_dev is not available (is KLAYOUT_PATH set?)")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))

    def boxes(self, cell, layer):
        index = self.layers[layer]
        found = [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
        return sorted({(b.left, b.bottom, b.right, b.top) for b in found})

    def transistor(self, kind, w, l, ng, x, y):
        """Place an nmos or pmos PCell with its activ's lower left corner at (x, y)."""
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}
        cell = self.pcell(kind, params)
        self.place(cell, x, y)
        shift = lambda b: (b[0] / 1000 + x, b[1] / 1000 + y, b[2] / 1000 + x, b[3] / 1000 + y)
        strips = [shift(b) for b in self.boxes(cell, "metal1")]
        strips = sorted({(s[0], s[2]): s for s in strips}.values())
        gates = sorted({shift(b) for b in self.boxes(cell, "gatpoly")})
        activ = shift(max(self.boxes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1])))
        return Device(strips, gates, activ)

    def poly_contact(self, x, y):
        """Contact centred at (x, y), with the poly and Metal1 pads that it needs."""
        half = CONT / 2
        poly = half + POLY_ENCLOSE_CONT
        self.box("gatpoly", x - poly, y - poly, x + poly, y + poly)
        self.box("cont", x - half, y - half, x + half, y + half)
        self.metal1_pad(x, y, CONT + 0.1, CONT)

    def metal1_pad(self, x, y, width, height):
        """Metal1 around a point, grown to the minimum area."""
        width = snap_up(max(width, METAL1_WIDTH))
        height = snap_up(max(height, METAL1_WIDTH, METAL1_AREA / width))
        self.box("metal1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y, lower="x", upper="x"):
        """Via1 with Metal1 and Metal2 pads, each with its endcaps along the axis named."""
        self._via("via1", x, y, ("metal1", lower, 0.01), ("metal2", upper, 0.005))

    def via2(self, x, y, lower="x", upper="x"):
        self._via("via2", x, y, ("metal2", lower, 0.005), ("metal3", upper, 0.005))

    def _via(self, cut, x, y, *pads):
        half = VIA / 2
        self.box(cut, x - half, y - half, x + half, y + half)
        for layer, axis, enclosure in pads:
            along, across = half + VIA_ENDCAP, half + enclosure
            reach = (along, across) if axis == "x" else (across, along)
            self.box(layer, x - reach[0], y - reach[1], x + reach[0], y + reach[1])

    def ptap(self, x, y, w=0.5, l=0.5):
        cell = self.pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
        self.place(cell, x, y)

    def ptie(self, x, y, length):
        """Substrate tie drawn from Activ, contacts and Metal1, with its pSD down to the cell's bottom edge.

        The pSD of a row turned over onto this edge then merges with it, and the two Activs stay 0.22 um apart.
        """
        count = max(1, int((length - 0.14 + 0.18) // 0.34))
        span = count * CONT + (count - 1) * 0.18
        start = x + (length - span) / 2
        self.box("activ", x, y, x + length, y + 0.3)
        top = y + 0.33
        reach = max(0.03, (PSD_AREA / top - length) / 2)
        self.box("psd", x - reach, 0, x + length + reach, top)
        for index in range(count):
            left = start + index * 0.34
            self.box("cont", left, y + 0.07, left + CONT, y + 0.23)
        self.box("metal1", x, y + 0.07, x + length, y + 0.23)

    def ntap(self, x, y, length):
        """NWell tie drawn from Activ, contacts and Metal1; the ntap1 PCell's nBuLay breaks NBL.a."""
        count = max(1, int((length - 0.14 + 0.18) // 0.34))
        span = count * CONT + (count - 1) * 0.18
        start = x + (length - span) / 2
        self.box("activ", x, y, x + length, y + 0.3)
        for index in range(count):
            left = start + index * 0.34
            self.box("cont", left, y + 0.07, left + CONT, y + 0.23)

        # Keep the Metal1 to the contacts' height, so that it clears wiring under the rail
        self.box("metal1", x, y + 0.07, x + length, y + 0.23)

    def pin(self, layer, text, x1, y1, x2, y2):
        """A labelled port shape on metal in this cell."""
        self.box(layer, x1, y1, x2, y2)
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)
