# CMOS row layout
from dataclasses import dataclass

from .draw import snap_up

RAIL = 0.4
RAIL_TO_DEVICE = 0.6
GATE_ROW = 0.40
GAP = 0.76
COPY_SPACE = 0.3
MIN_DEVICE_HEIGHT = 0.3


@dataclass
class Row:
    """Vertical plan of one CMOS row: VSS rail, NMOS, gate row, PMOS, VDD rail."""

    nmos_height: float
    pmos_height: float

    def __post_init__(self):
        # A PCell finger under 0.3 um is still drawn 0.3 um tall
        self.nmos_height = max(MIN_DEVICE_HEIGHT, self.nmos_height)
        self.pmos_height = max(MIN_DEVICE_HEIGHT, self.pmos_height)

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


def copies(canvas, kind, device, x, y):
    """Place count instances of a device side by side from x."""
    placed = []
    for _ in range(device.count):
        transistor = canvas.transistor(kind, device.w, device.l, device.ng, x, y)
        placed.append(transistor)
        x = transistor.activ[2] + COPY_SPACE
    return placed


def frame(canvas, row, width):
    """Rails, well and ties for a row cell of the given width."""
    canvas.box("metal1", 0, 0, width, row.vss_top)
    canvas.box("metal1", 0, row.vdd_bottom, width, row.height)
    canvas.box("nwell", 0, row.pmos_y - 0.31, width, row.height + 0.45)
    canvas.ntap(0.3, row.vdd_bottom + 0.05, width - 0.6)
    ties(canvas, width, 0)


def ties(canvas, width, rail_y):
    """Substrate ties along a VSS rail, kept on the grid."""
    count = max(2, int(width // 8) + 1)
    step = (width - 1.0) / (count - 1)
    for index in range(count):
        canvas.ptap(snap_up(0.25 + index * step), rail_y - 0.05)
