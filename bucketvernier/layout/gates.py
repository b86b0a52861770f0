# CMOS row and inverter layout
from dataclasses import dataclass

from .draw import METAL1_SPACE, METAL1_WIDTH

RAIL = 0.4
RAIL_TO_DEVICE = 0.6
GATE_ROW = 0.40
GAP = 0.76
COPY_SPACE = 0.3


@dataclass
class Row:
    """Vertical plan of one CMOS row: VSS rail, NMOS, gate row, PMOS, VDD rail."""

    nmos_height: float
    pmos_height: float

    @property
    def vss_top(self):
        return RAIL

    @property
    def nmos_y(self):
        return RAIL + RAIL_TO_DEVICE

    @property
    def gate_y(self):
        return self.nmos_y + self.nmos_height + GATE_ROW

    @property
    def pmos_y(self):
        return self.nmos_y + self.nmos_height + GAP

    @property
    def vdd_bottom(self):
        return self.pmos_y + self.pmos_height + RAIL_TO_DEVICE

    @property
    def height(self):
        return self.vdd_bottom + RAIL


@dataclass
class Inverter:
    left: float
    right: float
    input_x: float
    input_y: float
    output_left: float
    output_right: float
    output_y: float


def _copies(canvas, kind, device, x, y):
    placed = []
    for _ in range(device.count):
        transistor = canvas.transistor(kind, device.w, device.l, device.ng, x, y)
        placed.append(transistor)
        x = transistor.activ[2] + COPY_SPACE
    return placed


def inverter(canvas, row, x, nmos, pmos, width=None):
    """Draw an inverter from x; its sources reach both rails and its drains meet in the gate row."""
    if (nmos.ng, nmos.l, nmos.count) != (pmos.ng, pmos.l, pmos.count):
        raise ValueError("an inverter needs equal ng, l and count in its nmos and pmos")
    lower = _copies(canvas, "nmos", nmos, x, row.nmos_y)
    upper = _copies(canvas, "pmos", pmos, x, row.pmos_y)

    # Sources to the rails
    for device in lower:
        for strip in device.sources:
            canvas.box("metal1", strip[0], row.vss_top - 0.01, strip[2], strip[1])
    for device in upper:
        for strip in device.sources:
            canvas.box("metal1", strip[0], strip[3], strip[2], row.vdd_bottom + 0.01)

    # Drains joined through the gate row
    drains = []
    for below, above in zip(lower, upper):
        for low, high in zip(below.drains, above.drains):
            canvas.box("metal1", low[0], low[3], low[2], high[1])
            drains.append(low)
    out_y = row.gate_y
    half = METAL1_WIDTH / 2
    right = max(d.activ[2] for d in lower + upper)
    out_left, out_right = drains[0][0], right
    canvas.box("metal1", out_left, out_y - half, out_right, out_y + half)

    # Gates joined by a poly bar, contacted left of the first drain
    gates = [g for device in lower + upper for g in device.gates]
    poly_half = 0.15
    contact_x = drains[0][0] - METAL1_SPACE - 0.15
    bar_left = contact_x - poly_half
    bar_right = max(g[2] for g in gates)
    canvas.box("gatpoly", bar_left, out_y - poly_half, bar_right, out_y + poly_half)
    for gate in gates:
        canvas.box("gatpoly", gate[0], min(gate[3], out_y), gate[2], max(gate[1], out_y))
    canvas.poly_contact(contact_x, out_y)

    return Inverter(x, right, contact_x, out_y, out_left, out_right, out_y)


def frame(canvas, row, width):
    """Rails, well and ties for a row cell of the given width."""
    canvas.box("metal1", 0, 0, width, row.vss_top)
    canvas.box("metal1", 0, row.vdd_bottom, width, row.height)
    canvas.box("nwell", 0, row.pmos_y - 0.31, width, row.height + 0.45)
    canvas.ntap(0.3, row.vdd_bottom + 0.05, width - 0.6)
    ties = max(2, int(width // 8) + 1)
    for index in range(ties):
        x = 0.25 + index * (width - 1.0) / (ties - 1)
        canvas.ptap(x, -0.05)
