# Trim bank layout
import itertools
from dataclasses import dataclass, field

from ..netlist import TRIM_BITS
from .draw import LAYERS, VIA, Canvas, snap_up
from .gates import COPY_SPACE, RAIL, copies, ties

# Column plan (um from the column's left edge)
PAD_X = 0.15
DEVICE_X = 0.39
COLUMN_GAP = 0.09
NODE_STRAP = 0.2
FIRST_COLUMN = 0.66

# Vertical clearances (um)
SWITCH_OVER_RAIL = 0.4
SWITCH_OVER_BAR = 0.3
GATE_ROW = 0.4
CAP_OVER_GATE_ROW = 0.51
NODE_OVER_CAP = 0.4
PAD_HALF = 0.175
TIER_SPACE = 0.22

# TRIM tracks on Metal2, reached by Metal1 stubs
TRACK_PITCH = 0.41
TRACK_OVER_BAR = 0.325
NODE_OVER_TRACK = 0.5
STUB_HALF = 0.105
STUB_CAP = VIA / 2 + 0.05

STRAP = 0.3
EDGES = ("fall", "rise")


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
class Tier:
    bits: tuple
    base: float
    first: bool
    switch_height: float
    cap_height: float
    tracks: dict = field(default_factory=dict)

    @property
    def bar_top(self):
        return self.base + RAIL

    @property
    def switch_y(self):
        return self.bar_top + (SWITCH_OVER_RAIL if self.first else SWITCH_OVER_BAR)

    @property
    def gate_y(self):
        return self.switch_y + self.switch_height + GATE_ROW

    @property
    def cap_y(self):
        return snap_up(self.gate_y + CAP_OVER_GATE_ROW)

    @property
    def node_y(self):
        need = self.cap_y + self.cap_height + NODE_OVER_CAP
        if self.tracks:
            need = max(need, max(self.tracks.values()) + NODE_OVER_TRACK)
        return snap_up(need)

    @property
    def top(self):
        return self.node_y + PAD_HALF


@dataclass
class Plan:
    tiers: list
    columns: dict
    width: float
    strap: float

    @property
    def height(self):
        return self.tiers[-1].top

    @property
    def node_y(self):
        return self.tiers[-1].node_y

    @property
    def node_x(self):
        """Where the START node lands on the top NODE bar."""
        return NODE_STRAP + STRAP / 2

    @property
    def tracks(self):
        return {bit: y for tier in self.tiers for bit, y in tier.tracks.items()}


def units(sizes, edge):
    return sizes["trim"][f"cap_{edge}"], sizes["trim"]["switch"]


def bit_devices(sizes, edge, bit):
    cap, switch = units(sizes, edge)
    return cap.scaled(2**bit), switch.scaled(2**bit)


def column_width(sizes, edge, bit):
    cap, switch = bit_devices(sizes, edge, bit)
    return DEVICE_X + max(span("nmos", cap), span("nmos", switch))


def layout_plan(sizes, edge, groups):
    """Place the bits of each group in one tier, tiers stacked from the VSS rail up."""
    # Size the tiers by the taller unit of both banks, so that both stage flavours share rails and tracks
    switch_height = max(0.3, sizes["trim"]["switch"].finger)
    cap_height = max(max(0.3, units(sizes, side)[0].finger) for side in EDGES)
    tiers, columns, rights = [], {}, {}
    base = 0.0
    for index, bits in enumerate(groups):
        tier = Tier(tuple(bits), base, index == 0, switch_height, cap_height)
        first_track = snap_up(tier.bar_top + TRACK_OVER_BAR)
        tier.tracks = {bit: round(first_track + k * TRACK_PITCH, 3) for k, bit in enumerate(bits)}
        x = FIRST_COLUMN
        for bit in bits:
            columns[bit] = x
            rights[bit] = x + column_width(sizes, edge, bit)
            x = snap_up(rights[bit] + COLUMN_GAP)
        tiers.append(tier)
        base = snap_up(tier.top + TIER_SPACE)

    strap = snap_up(max(rights.values()) + 0.15)
    return Plan(tiers, columns, strap + STRAP, strap)


def groupings(tier_count):
    seen = set()
    for assignment in itertools.product(range(tier_count), repeat=TRIM_BITS):
        groups = tuple(tuple(b for b in range(TRIM_BITS) if assignment[b] == t) for t in range(tier_count))
        if all(groups) and groups not in seen:
            seen.add(groups)
            yield list(groups)


def fold(sizes):
    """Choose the tiers that give the smallest pair of stages, with the bank about as wide as the inverters."""
    from . import stage

    rows = {edge: stage.row_extent(sizes, edge) for edge in EDGES}
    best = None
    for tier_count in range(1, 4):
        for groups in groupings(tier_count):
            plans = {edge: layout_plan(sizes, edge, groups) for edge in EDGES}
            width = max(max(plans[edge].width, rows[edge][0]) for edge in EDGES)
            height = max(plans[edge].height + TIER_SPACE + rows[edge][1] for edge in EDGES)
            area = width * height
            if best is None or area < best[0] - 1e-6:
                best = (area, groups)
    return best[1]


def plan(sizes, edge):
    return layout_plan(sizes, edge, fold(sizes))


def _stub(canvas, x, y_from, y_to):
    low, high = sorted((y_from, y_to))
    canvas.box("metal1", x - STUB_HALF, low, x + STUB_HALF, high)


def _track_via(canvas, x, y):
    """Via1 with its Metal1 end caps along a vertical stub; the Metal2 track gives the other caps."""
    half = VIA / 2
    canvas.box("via1", x - half, y - half, x + half, y + half)
    canvas.box("metal1", x - STUB_HALF, y - STUB_CAP, x + STUB_HALF, y + STUB_CAP)


def _gate_bar(canvas, devices, x_left, bar_y, pad_x):
    gates = [gate for device in devices for gate in device.gates]
    canvas.box("gatpoly", x_left, bar_y - 0.15, max(g[2] for g in gates), bar_y + 0.15)
    for gate in gates:
        canvas.box("gatpoly", gate[0], gate[3], gate[2], bar_y)
    canvas.poly_contact(pad_x, bar_y)


def _column(canvas, tier, x0, cap, switch, track_y):
    pad_x = x0 + PAD_X
    switches = copies(canvas, "nmos", switch, x0 + DEVICE_X, tier.switch_y)
    caps = copies(canvas, "nmos", cap, x0 + DEVICE_X, tier.cap_y)
    gate_y, half = tier.gate_y, 0.08

    # Switch sources to the VSS bar, drains up to the SW bar
    for device in switches:
        for strip in device.sources:
            canvas.box("metal1", strip[0], tier.bar_top - 0.01, strip[2], strip[1])
        for strip in device.drains:
            canvas.box("metal1", strip[0], strip[3], strip[2], gate_y + half)

    # Capacitor strips down to the SW bar
    for device in caps:
        for strip in device.strips:
            canvas.box("metal1", strip[0], gate_y - half, strip[2], strip[1])
    joined = [s for d in switches for s in d.drains] + [s for d in caps for s in d.strips]
    canvas.box("metal1", min(s[0] for s in joined), gate_y - half, max(s[2] for s in joined), gate_y + half)

    # Gates: switch to its TRIM track, capacitor to NODE
    _gate_bar(canvas, switches, x0, gate_y, pad_x)
    _gate_bar(canvas, caps, x0, tier.node_y, pad_x)
    _stub(canvas, pad_x, gate_y, track_y)
    _track_via(canvas, pad_x, track_y)


def build(layout, name, sizes, edge, bank):
    canvas = Canvas(layout, name)
    width = bank.width

    # Rail, ties and tracks
    canvas.box("metal1", 0, 0, width, RAIL)
    ties(canvas, width, 0)
    for bit, y in bank.tracks.items():
        canvas.box("metal2", 0, y - 0.1, width, y + 0.1)
        canvas.label("metal2", f"TRIM{bit}", 0.3, y)
    canvas.label("metal1", "VSS", width / 2, RAIL / 2)

    # Columns, tier by tier
    for tier in bank.tiers:
        if not tier.first:
            canvas.box("metal1", bank.columns[tier.bits[0]] + DEVICE_X, tier.base, width, tier.bar_top)
        for bit in tier.bits:
            cap, switch = bit_devices(sizes, edge, bit)
            _column(canvas, tier, bank.columns[bit], cap, switch, tier.tracks[bit])
        node_end = bank.columns[tier.bits[-1]] + PAD_X + 0.13
        canvas.box("metal1", NODE_STRAP, tier.node_y - 0.08, node_end, tier.node_y + 0.08)

    # Straps joining the tiers: NODE on the left, VSS on the right
    if len(bank.tiers) > 1:
        low, high = bank.tiers[0].node_y, bank.tiers[-1].node_y
        canvas.box("metal1", NODE_STRAP, low - 0.08, NODE_STRAP + STRAP, high + 0.08)
        canvas.box("metal1", bank.strap, 0, width, bank.tiers[-1].bar_top)
    canvas.label("metal1", "NODE", bank.node_x, bank.node_y)
    tiers = " / ".join(",".join(str(bit) for bit in tier.bits) for tier in bank.tiers)
    print(f"trim: {name} with bits {tiers} in tiers, {width:.2f} x {bank.height:.2f} um")
    return canvas.cell


def draw(layout, name, sizes):
    edge = name.split("_")[-1]
    return build(layout, name, sizes, edge, plan(sizes, edge))
