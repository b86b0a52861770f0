# Vernier stage layout
from dataclasses import dataclass

from . import trim
from .draw import LAYERS, VIA, Canvas, snap_up
from .gates import COPY_SPACE, RAIL, Row, copies

# Gate row plan (um)
BAR_HALF = 0.08
POLY_HALF = 0.15
CONTACT_TO_DRAIN = 0.33
VIA_HALF = VIA / 2 + 0.05
OUT_FROM_CONTACT = 0.5
LINE_OFFSET = 0.41
LINE_HALF = 0.1
FIRST_X = 0.4
EDGE_MARGIN = 0.3
NODE_STEP = 0.45
DUMMY_STEP = 0.6
TIE_PITCH = 8.0

# START line below the gate row, STOP line above it
DOWN = ("SIN", "SOUT")
UP = ("TIN", "TOUT")


@dataclass
class Footprint:
    """One PCell copy: its activ width and the left edge of its first drain strip."""

    width: float
    drain: float


_measured = {}
_scratch = []


def footprint(kind, device):
    """Measure a PCell in a scratch layout, so that the drawn layout holds no unused cells."""
    key = (kind, device.w, device.l, device.ng)
    if key not in _measured:
        if not _scratch:
            _scratch.append(Canvas.new_layout())
        layout = _scratch[0]
        params = {"w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "ng": str(device.ng)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {kind} of SG13_dev is not available (is KLAYOUT_PATH set?)")
        activ = cell.bbox_per_layer(layout.layer(*LAYERS["activ"]))
        strips = cell.shapes(layout.layer(*LAYERS["metal1"])).each()
        lefts = sorted({shape.box.left for shape in strips if shape.is_box()})
        _measured[key] = Footprint(activ.width() / 1000, lefts[1] / 1000)
    return _measured[key]


def span(kind, device):
    """Width of all copies of a device placed side by side."""
    unit = footprint(kind, device).width
    return device.count * unit + (device.count - 1) * COPY_SPACE


@dataclass
class RaisedRow(Row):
    """A Row whose VSS rail starts at base instead of 0."""

    base: float = 0.0

    @property
    def vss_top(self):
        return self.base + RAIL

    @property
    def nmos_y(self):
        return self.base + super().nmos_y

    @property
    def top(self):
        return self.vdd_bottom + RAIL


@dataclass
class Slot:
    name: str
    pair: dict
    source: str
    sink: str
    x: float = 0.0
    right: float = 0.0
    contact_x: float = 0.0
    out_x: float = 0.0
    end: float = 0.0


def slots(sizes, edge):
    """Inverters from left to right, START and STOP last, because a line's track ends at its inverter's input."""
    start, stop, tap = sizes["start"], sizes["stop"], sizes["tap"]
    order = [Slot("DUMS", stop, "SIN", "DUMS"), Slot("DUMT", start, "TIN", "DUMT")]
    if edge == "fall":
        order += [Slot("TAPS", tap, "SIN", "TAPS"), Slot("TAPT", tap, "TIN", "TAPT")]
    else:
        order += [
            Slot("TAPS1", tap, "SIN", "TAPSB"),
            Slot("TAPS2", tap, "TAPSB", "TAPS"),
            Slot("TAPT1", tap, "TIN", "TAPTB"),
            Slot("TAPT2", tap, "TAPTB", "TAPT"),
        ]
    order += [Slot("START", start, "SIN", "SOUT"), Slot("STOP", stop, "TIN", "TOUT")]
    return order


def placement(sizes, edge):
    """Set each slot's x, contact and output from the PCell footprints, and find the row width."""
    placed = slots(sizes, edge)
    x = FIRST_X
    for slot in placed:
        nmos, pmos = slot.pair["nmos"], slot.pair["pmos"]
        slot.x = x
        slot.right = x + max(span("nmos", nmos), span("pmos", pmos))
        drain = x + min(footprint("nmos", nmos).drain, footprint("pmos", pmos).drain)
        slot.contact_x = round(drain - CONTACT_TO_DRAIN, 3)
        slot.end = slot.right
        if slot.sink in DOWN + UP:
            slot.out_x = snap_up(max(slot.right - VIA_HALF, slot.contact_x + OUT_FROM_CONTACT))
            slot.end = max(slot.right, slot.out_x + VIA_HALF)
        x = snap_up(max(slot.right + 0.21, slot.end + 0.105))
    return placed, snap_up(placed[-1].end + EDGE_MARGIN)


def row_heights(sizes):
    pairs = [sizes[section] for section in ("start", "stop", "tap")]
    nmos = max(pair["nmos"].finger for pair in pairs)
    pmos = max(pair["pmos"].finger for pair in pairs)
    return nmos, pmos


def row_extent(sizes, edge):
    """Width and height of the inverter row alone."""
    _, width = placement(sizes, edge)
    return width, RaisedRow(*row_heights(sizes)).top


def inverter(canvas, row, slot):
    """Draw one inverter of any ng, l and count; its drains meet on a Metal1 bar in the gate row."""
    lower = copies(canvas, "nmos", slot.pair["nmos"], slot.x, row.nmos_y)
    upper = copies(canvas, "pmos", slot.pair["pmos"], slot.x, row.pmos_y)
    gate_y = row.gate_y

    # Tie sources to the rails
    for device in lower:
        for strip in device.sources:
            canvas.box("metal1", strip[0], row.vss_top - 0.01, strip[2], strip[1])
    for device in upper:
        for strip in device.sources:
            canvas.box("metal1", strip[0], strip[3], strip[2], row.vdd_bottom + 0.01)

    # Join drains on the output bar
    drains = []
    for device in lower:
        for strip in device.drains:
            canvas.box("metal1", strip[0], strip[3], strip[2], gate_y + BAR_HALF)
            drains.append(strip)
    for device in upper:
        for strip in device.drains:
            canvas.box("metal1", strip[0], gate_y - BAR_HALF, strip[2], strip[1])
            drains.append(strip)
    first = min(strip[0] for strip in drains)
    if abs(first - CONTACT_TO_DRAIN - slot.contact_x) > 1e-6:
        raise RuntimeError(f"{slot.name}: drawn drain at {first:.3f} um differs from the plan")
    canvas.box("metal1", first, gate_y - BAR_HALF, slot.end, gate_y + BAR_HALF)

    # Join gates on a poly bar, contacted left of the first drain
    gates = [gate for device in lower + upper for gate in device.gates]
    bar_right = max(gate[2] for gate in gates)
    canvas.box("gatpoly", slot.contact_x - POLY_HALF, gate_y - POLY_HALF, bar_right, gate_y + POLY_HALF)
    for gate in gates:
        canvas.box("gatpoly", gate[0], min(gate[3], gate_y), gate[2], max(gate[1], gate_y))
    canvas.poly_contact(slot.contact_x, gate_y)
    return lower, upper


def _line_stub(canvas, x, gate_y, line_y):
    """Via1 in the gate row and a Metal2 stub to a line track."""
    canvas.via1(x, gate_y)
    low, high = sorted((gate_y, line_y))
    canvas.box("metal2", x - LINE_HALF, low, x + LINE_HALF, high)


def _frame(canvas, row, width, pmos_span, bank_width):
    canvas.box("metal1", 0, 0, width, RAIL)
    canvas.box("metal1", 0, row.base, width, row.vss_top)
    canvas.box("metal1", 0, row.vdd_bottom, width, row.top)
    canvas.box("nwell", 0, row.pmos_y - 0.31, width, row.top + 0.45)
    canvas.box("psd", pmos_span[0] - 0.18, row.pmos_y - 0.3, pmos_span[1] + 0.18, row.pmos_y + row.pmos_height + 0.3)
    canvas.ntap(0.3, row.vdd_bottom + 0.05, width - 0.6)

    # Tie the rest of the shared VSS rail, because the bank ties its own part
    free = width - bank_width
    if free > 1.0:
        count = max(1, int(free // TIE_PITCH) + 1)
        step = (free - 1.0) / max(1, count - 1)
        for index in range(count):
            canvas.ptap(snap_up(bank_width + 0.25 + index * step), row.base - 0.05)


def pitch(sizes):
    """One width for both flavours, so that every stage in the row sees the same line wiring."""
    return max(max(placement(sizes, edge)[1], trim.plan(sizes, edge).width) for edge in trim.EDGES)


def _stack(canvas, x, y):
    """Via1 and Via2 side by side, joined on Metal2, so that no via sits on another."""
    canvas.via1(x, y)
    canvas.box("metal2", x - 0.145, y - 0.1, x + NODE_STEP + 0.145, y + 0.1)
    canvas.via2(x + NODE_STEP, y)


def draw(layout, name, sizes):
    edge = name.split("_")[-1]
    bank = trim.plan(sizes, edge)
    bank_cell = trim.build(layout, f"trim_{edge}", sizes, edge, bank)
    placed, _ = placement(sizes, edge)
    width = pitch(sizes)
    row = RaisedRow(*row_heights(sizes), base=bank.top_rail)

    canvas = Canvas(layout, name)
    canvas.place(bank_cell, 0, 0)
    print(f"stage: {name}, {width:.2f} x {row.top:.2f} um")

    # Draw the inverters
    edges = []
    for slot in placed:
        _, upper = inverter(canvas, row, slot)
        edges += [upper[0].activ[0], upper[-1].activ[2]]
    _frame(canvas, row, width, (min(edges), max(edges)), bank.width)

    # Link tap stages in the gate row
    by_net = {slot.source: [] for slot in placed}
    for slot in placed:
        by_net[slot.source].append(slot)
    for slot in placed:
        for follower in by_net.get(slot.sink, []):
            first = slot.contact_x + CONTACT_TO_DRAIN
            canvas.box("metal1", first, row.gate_y - BAR_HALF, follower.contact_x, row.gate_y + BAR_HALF)

    # Run line tracks, START under the gate row and STOP over it
    gate_y = row.gate_y
    line_y = {"SIN": gate_y - LINE_OFFSET, "TIN": gate_y + LINE_OFFSET}
    for net_in, net_out in (DOWN, UP):
        inputs = by_net[net_in]
        driver = next(slot for slot in placed if slot.sink == net_out)
        y = line_y[net_in]
        for slot in inputs:
            _line_stub(canvas, slot.contact_x, gate_y, y)
        _line_stub(canvas, driver.out_x, gate_y, y)
        in_end = max(slot.contact_x for slot in inputs) + LINE_HALF
        canvas.box("metal2", 0, y - LINE_HALF, in_end, y + LINE_HALF)
        canvas.box("metal2", driver.out_x - LINE_HALF, y - LINE_HALF, width, y + LINE_HALF)
        canvas.label("metal2", net_in, 0.15, y)
        canvas.label("metal2", net_out, width - 0.15, y)

    # Take the START node up to its line on Metal3, over the TRIM tracks
    stub_x = bank.node_x + NODE_STEP
    _stack(canvas, bank.node_x, bank.node_y)
    canvas.box("metal3", stub_x - LINE_HALF, bank.node_y, stub_x + LINE_HALF, line_y["SIN"])
    canvas.via2(stub_x, line_y["SIN"])

    # Give the STOP line a Metal3 stub of the same length, so that both lines carry the same wiring
    length = line_y["SIN"] - bank.node_y
    dummy_x = stub_x + DUMMY_STEP
    canvas.via2(dummy_x, line_y["TIN"])
    canvas.box("metal3", dummy_x - LINE_HALF, line_y["TIN"] - length, dummy_x + LINE_HALF, line_y["TIN"])

    # Run the TRIM bus across the cell
    for bit, y in bank.tracks.items():
        canvas.box("metal2", 0, y - LINE_HALF, width, y + LINE_HALF)
        canvas.label("metal2", f"TRIM{bit}", 0.3, y)

    # Label tap outputs and rails
    for slot in placed:
        if slot.sink in ("TAPS", "TAPT"):
            canvas.label("metal1", slot.sink, slot.contact_x + CONTACT_TO_DRAIN + 0.08, gate_y)
    canvas.label("metal1", "VSS", width / 2, RAIL / 2)
    canvas.label("metal1", "VDD", width / 2, row.vdd_bottom + RAIL / 2)
    return canvas.cell
