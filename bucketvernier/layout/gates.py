# CMOS row layout
from dataclasses import dataclass

from ..design import Device
from .draw import LAYERS, Canvas, snap_up

RAIL = 0.4
RAIL_TO_NMOS = 0.4
RAIL_TO_PMOS = 0.5
GATE_ROW = 0.40
GAP = 0.76
COPY_SPACE = 0.3
MIN_DEVICE_HEIGHT = 0.3
TIE_PITCH = 8.0

# Sections whose inverters stand in the stage's row
LINE_SECTIONS = ("start", "stop", "tap", "relay")

# START and STOP line tracks run this far below and above the gate row
LINE_OFFSET = 0.41

# The NWell tie sits under the top edge, so that the NWell encloses it by 0.24 um inside the outline,
# and the substrate tie's pSD starts at the bottom edge. Nothing then reaches past the cell's outline,
# which is the area that sign-off reports.
NTAP_TOP = 0.24
NTAP_HEIGHT = 0.3
PTAP_Y = 0.11
PTAP_SIZE = (0.6, 0.3)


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
        return RAIL + RAIL_TO_NMOS

    @property
    def gate_y(self):
        return self.nmos_y + self.nmos_height + GATE_ROW

    @property
    def pmos_y(self):
        return self.nmos_y + self.nmos_height + GAP

    @property
    def vdd_bottom(self):
        return self.pmos_y + self.pmos_height + RAIL_TO_PMOS

    @property
    def height(self):
        return self.vdd_bottom + RAIL

    @property
    def nmos_top(self):
        return self.nmos_y + self.nmos_height

    @property
    def well_y(self):
        return self.pmos_y - 0.31

    @property
    def start_y(self):
        return round(self.gate_y - LINE_OFFSET, 4)

    @property
    def stop_y(self):
        return round(self.gate_y + LINE_OFFSET, 4)


def line_row(sizes):
    """The stage's row, as tall as its widest NMOS and PMOS fingers."""
    pairs = [sizes[section] for section in LINE_SECTIONS]
    return Row(max(pair["nmos"].finger for pair in pairs), max(pair["pmos"].finger for pair in pairs))


@dataclass(frozen=True)
class Outline:
    """A PCell's shapes relative to the lower left corner of its Activ."""

    width: float
    height: float
    strips: tuple
    gates: tuple
    poly: tuple

    def strip_centre(self, index):
        left, _, right, _ = self.strips[index]
        return round((left + right) / 2, 4)


_outlines = {}
_scratch = []


def outline(kind, device):
    """Measure a PCell in a scratch layout, so that the drawn layout holds no unused cells."""
    key = (kind, device.w, device.l, device.ng)
    if key not in _outlines:
        if not _scratch:
            _scratch.append(Canvas.new_layout())
        layout = _scratch[0]
        params = {"w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "ng": str(device.ng)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {kind} of SG13_dev is not available (is KLAYOUT_PATH set?)")

        def boxes(name):
            index = layout.layer(*LAYERS[name])
            found = {(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.shapes(index).each() if s.is_box()}
            return sorted(tuple(value / 1000 for value in box) for box in found)

        activ = cell.bbox_per_layer(layout.layer(*LAYERS["activ"]))
        if activ.left != 0 or activ.bottom != 0:
            raise RuntimeError(f"{kind} PCell Activ does not start at its origin")
        strips = tuple(sorted({(b[0], b[2]): b for b in boxes("metal1")}.values()))
        poly = boxes("gatpoly")
        gates = tuple(sorted({(b[0], b[2]) for b in poly}))
        extent = (min(b[1] for b in poly), max(b[3] for b in poly))
        _outlines[key] = Outline(activ.width() / 1000, activ.height() / 1000, strips, gates, extent)
    return _outlines[key]


def merged(device):
    """The count instances of a device drawn as one PCell, so that neighbouring fingers share their diffusion."""
    return Device(round(device.w * device.count, 6), device.l, device.ng * device.count, 1)


def frame(canvas, row, left, right, turned=None):
    """Rails, well and ties of a row between left and right."""
    canvas.box("metal1", left, 0, right, row.vss_top)
    canvas.box("metal1", left, row.vdd_bottom, right, row.height)
    canvas.box("nwell", left, row.pmos_y - 0.31, right, row.height)
    canvas.ntap(left + 0.3, row.height - NTAP_TOP - NTAP_HEIGHT, right - left - 0.6)
    ties(canvas, left, right, turned)


def ties(canvas, left, right, turned=None):
    """Substrate ties along the VSS rail, kept on the grid.

    With turned (the trim bank's tie as (x, length)), a row turned by 180 degrees meets each tie either
    exactly or not at all, because partly facing pSDs leave slivers under the pSD width rule.
    """
    if turned is None:
        count = max(2, int((right - left) // TIE_PITCH) + 1)
        length = PTAP_SIZE[0]
        step = (right - left - 0.5 - length) / (count - 1)
        for index in range(count):
            canvas.ptie(snap_up(left + 0.25 + index * step, 0.005), PTAP_Y, length)
        return

    # Centre one tie on the cell, then step right; the last faces the turned row's bank tie
    length = PTAP_SIZE[0]
    bank_x, bank_length = turned
    x = round((right - length) / 2 / 0.005) * 0.005
    while x + length < right - bank_x - bank_length - TIE_PITCH / 2:
        canvas.ptie(round(x, 3), PTAP_Y, length)
        x += TIE_PITCH
    canvas.ptie(round(right - bank_x - bank_length, 3), PTAP_Y, bank_length)
