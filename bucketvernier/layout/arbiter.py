# Arbiter layouts
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from .. import netlist
from .draw import (
    CONT,
    METAL1_SPACE,
    METAL1_WIDTH,
    METAL2_SPACE,
    METAL2_WIDTH,
    POLY_ENCLOSE_CONT,
    VIA,
    VIA_ENDCAP,
    Canvas,
    nm,
)
from .gates import COPY_SPACE, frame

RAILS = ("VDD", "VSS")
RAIL = 0.4
NMOS_Y = 1.0
RAIL_TO_PMOS = 0.6
STRAP_X = 0.26
EDGE = 0.58
BAR = METAL1_WIDTH
PAD_WIDTH = VIA + 2 * VIA_ENDCAP
CONTACT_HEIGHT = 0.35
POLY_PAD = CONT + 2 * POLY_ENCLOSE_CONT
POLY_TO_ACTIV = 0.07
PSD_ENCLOSE = 0.18
PSD_BEYOND = 0.3

# Magic reads Via1 cuts 0.22 apart as one contact, so vias on neighbouring rows stay 0.01 farther apart
VIA_SPACE = 0.22
TRACK_PITCH = VIA + VIA_SPACE + 0.01

# Crossover vias sit this far from the axis, and no pin comes nearer
TWIST_REACH = 0.46

# Pads on Metal1 reach this far beside a strip
PAD_OVERHANG = (PAD_WIDTH - METAL1_WIDTH) / 2
# Verticals from both sides closer than this must not overlap in height
CLEARANCE = PAD_WIDTH + METAL1_SPACE


@dataclass(frozen=True)
class Part:
    """One transistor of a column: its outer nets face the rail, its inner nets the channel."""

    device: object
    outer: str
    inner: str


@dataclass(frozen=True)
class Column:
    gate: str
    nmos: Part
    pmos: Part


@dataclass(frozen=True)
class Pin:
    net: str
    x: float
    side: str


@dataclass
class Outline:
    cell: object
    width: float
    height: float
    strips: list
    gates: list


@dataclass
class Placed:
    part: Part
    outline: Outline
    origins: list

    def strips(self, parity):
        found = []
        for origin in self.origins:
            found += [(origin + left, origin + right) for left, right in self.outline.strips[parity::2]]
        return found

    def gates(self):
        found = []
        for origin in self.origins:
            found += [(origin + left, origin + right) for left, right in self.outline.gates]
        return found


@dataclass
class Plan:
    """Heights of the arbiter: rails, devices, Metal1 bars and the Metal2 channel between the rows."""

    nmos_height: float
    pmos_height: float
    tracks: int

    vss_top = RAIL

    @property
    def nmos_outer(self):
        return NMOS_Y - METAL1_SPACE - BAR

    @property
    def nmos_top(self):
        return NMOS_Y + self.nmos_height

    @property
    def nmos_inner(self):
        return self.nmos_top + METAL1_SPACE

    def track(self, index):
        return self.nmos_inner + BAR + METAL1_SPACE + CONTACT_HEIGHT / 2 + index * TRACK_PITCH

    @property
    def pmos_inner(self):
        return self.track(self.tracks - 1) + CONTACT_HEIGHT / 2 + METAL1_SPACE

    @property
    def pmos_y(self):
        return self.pmos_inner + BAR + METAL1_SPACE

    @property
    def pmos_top(self):
        return self.pmos_y + self.pmos_height

    @property
    def pmos_outer(self):
        return self.pmos_top + METAL1_SPACE

    @property
    def vdd_bottom(self):
        return self.pmos_top + RAIL_TO_PMOS

    @property
    def height(self):
        return self.vdd_bottom + RAIL


# Flavours
# Columns that touch the other half's latch node stand next to the axis, to keep the latch nodes short
def nand_half(gate, request, own, other, cross, grant):
    return [
        Column(request, Part(gate["nmos"], cross, own), Part(gate["pmos"], "VDD", own)),
        Column(other, Part(gate["feedback_nmos"], "VSS", cross), Part(gate["feedback_pmos"], "VDD", own)),
        Column(own, Part(gate["filter_nmos"], "VSS", grant), Part(gate["filter_pmos"], other, grant)),
    ]


@dataclass(frozen=True)
class Flavour:
    """Columns of both halves and the channel rows from the bottom up.

    A row names its nets (none for a spacer). NET< and NET> are the left and right parts of a twisted net,
    and VSS is a shield.
    """

    section: str
    halves: object
    channel: tuple
    twists: tuple


# Ports run on the side of the channel that the latch nodes do not cross, and the latch nodes swap rows at the
# axis so that both halves see the same neighbours. The channel is kept short, because every gate crosses it on a
# Metal1 strap or single-finger poly and every latch-node strap on Metal1. Empty rows beside the inputs keep down
# the load that the arbiter adds to the line nodes, and shields keep the outputs off the inputs and the latch
# nodes. The two latch-node rows stay one row apart, because their mutual capacitance slows the latch, and the
# stack nodes sit next to the devices that they join.
PORT_ROWS = (("VSS",), (), ("A",), (), ("B",), (), ("VSS",), ("Q",), ("QN",), ("VSS",))
FLAVOURS = {
    "arb_nand": Flavour(
        "nand",
        lambda gate: (
            nand_half(gate, "A", "O1", "O2", "X1", "Q"),
            nand_half(gate, "B", "O2", "O1", "X2", "QN"),
        ),
        (("X1", "X2"), *PORT_ROWS, ("O2<", "O1>"), (), ("O1<", "O2>")),
        (("O1", "O2"),),
    ),
}
LEFT_PORTS = ("A", "B")
SHIELD = "VSS"


def check_topology(name, sizes, halves):
    """Compare the drawn devices with the schematic writer, so that a changed topology stops the build."""
    expected = Counter()
    for line in netlist.BODIES[name](sizes):
        fields = line.split()
        drain, gate, source, bulk, model = fields[1:6]
        expected[(frozenset((drain, source)), gate, bulk, model, *fields[6:])] += 1
    drawn = Counter()
    for half in halves:
        for column in half:
            for part, bulk, model in ((column.nmos, "VSS", netlist.NMOS), (column.pmos, "VDD", netlist.PMOS)):
                device = part.device
                size = (f"w={netlist.fmt(device.w)}", f"l={netlist.fmt(device.l)}", f"ng={device.ng}")
                key = (frozenset((part.outer, part.inner)), column.gate, bulk, model, *size)
                drawn[key] += device.count
    if drawn != expected:
        missing = expected - drawn
        extra = drawn - expected
        raise RuntimeError(
            f"{name}: layout devices differ from the schematic (missing {dict(missing)}, extra {dict(extra)})"
        )


def outline(canvas, kind, device):
    """Footprint of a PCell from its Activ extent; narrow fingers get wider Activ under their contacts."""
    cell = canvas.pcell(kind, {"w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "ng": str(device.ng)})
    activ = canvas.boxes(cell, "activ")
    if min(b[1] for b in activ) != 0:
        raise RuntimeError(f"{kind} PCell Activ does not start at its origin")
    width = max(b[2] for b in activ) / 1000
    height = max(b[3] for b in activ) / 1000
    strips = sorted({(b[0] / 1000, b[2] / 1000) for b in canvas.boxes(cell, "metal1")})
    gates = sorted({(b[0] / 1000, b[2] / 1000) for b in canvas.boxes(cell, "gatpoly")})
    return Outline(cell, width, height, strips, gates)


def centre(strip):
    return (strip[0] + strip[1]) / 2


class Half:
    """Devices of one side in side-1 coordinates; side 2 is drawn mirrored about the axis."""

    def __init__(self, canvas, columns):
        self.canvas = canvas
        self.axis = None
        self.placed = []
        x = EDGE
        for column in columns:
            nmos = self._copies("nmos", column.nmos, x)
            pmos = self._copies("pmos", column.pmos, x)
            strips = nmos.strips(0) + nmos.strips(1) + pmos.strips(0) + pmos.strips(1)
            contact = max(right for _, right in strips) + PAD_OVERHANG + METAL1_SPACE + PAD_WIDTH / 2
            self.placed.append((column, nmos, pmos, contact))
            inset = nmos.outline.strips[0][0]
            x = contact + PAD_WIDTH / 2 + METAL1_SPACE + PAD_OVERHANG - inset
        self.extent = self.placed[-1][3] + TWIST_REACH

    def _copies(self, kind, part, x):
        shape = outline(self.canvas, kind, part.device)
        origins = [x + index * (shape.width + COPY_SPACE) for index in range(part.device.count)]
        return Placed(part, shape, origins)

    # Mirror transform
    def x(self, value):
        return value if self.axis is None else 2 * self.axis - value

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.x(x1), y1, self.x(x2), y2)

    def place(self, cell, x, y):
        if self.axis is None:
            trans = db.Trans(nm(x), nm(y))
        else:
            trans = db.Trans(db.Trans.M90, nm(self.x(x)), nm(y))
        self.canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def pins(self):
        found = []
        for column, nmos, pmos, contact in self.placed:
            for placed, side in ((nmos, "below"), (pmos, "above")):
                found.append(Pin(placed.part.inner, self.x(centre(placed.strips(1)[0])), side))
                if placed.part.outer not in RAILS:
                    found.append(Pin(placed.part.outer, self.x(centre(placed.strips(0)[0])), side))
            found.append(Pin(column.gate, self.x(contact), "contact"))
        return found

    def draw(self, plan, channel):
        for column, nmos, pmos, contact in self.placed:
            self._row(nmos, NMOS_Y, plan, channel, below=True)
            self._row(pmos, plan.pmos_top - pmos.outline.height, plan, channel, below=False)
            self._gate(column, nmos, pmos, contact, channel)

    def _row(self, placed, y, plan, channel, below):
        height = placed.outline.height
        for origin in placed.origins:
            self.place(placed.outline.cell, origin, y)
        inner = plan.nmos_inner if below else plan.pmos_inner
        outer = plan.nmos_outer if below else plan.pmos_outer

        # Extensions start at the far edge of the device, because narrow PCells draw shorter strips
        near, far = (y + height, y) if below else (y, y + height)

        # Outer strips to the rail or to their own bar
        evens = placed.strips(0)
        if placed.part.outer in RAILS:
            rail = plan.vss_top - 0.01 if below else plan.vdd_bottom + 0.01
            for left, right in evens:
                self.box("metal1", left, near, right, rail)
        else:
            self.box("metal1", evens[0][0], outer, evens[-1][1], outer + BAR)
            for left, right in evens:
                self.box("metal1", left, near, right, outer + (0 if below else BAR))
            self._vertical(placed.part.outer, evens[0], far, channel)

        # Inner strips to their bar and the channel
        odds = placed.strips(1)
        self.box("metal1", odds[0][0], inner, odds[-1][1], inner + BAR)
        for left, right in odds:
            self.box("metal1", left, far, right, inner + (BAR if below else 0))
        self._vertical(placed.part.inner, odds[0], inner + BAR / 2, channel)

    def _vertical(self, net, strip, start, channel):
        self.box("metal1", strip[0], start, strip[1], channel.y(net, self.x(centre(strip))))

    def _gate(self, column, nmos, pmos, contact, channel):
        """Feed a column's gates from the contact lane, where a pad meets the gate's channel row.

        Extraction gives poly no resistance, and a poly column across the channel fed the far row through about
        350 Ohm, so multi-finger columns are contacted beside both rows and joined on a Metal1 strap in the lane.
        Single-finger columns keep their poly column: their gates are small, and a strap would run beside their
        drain verticals across the whole channel and load the latch nodes.
        """
        x = self.x(contact)
        half = POLY_PAD / 2
        nmos_top = NMOS_Y + nmos.outline.height
        pmos_bottom = channel.plan.pmos_top - pmos.outline.height
        track = channel.y(column.gate, x)
        pad = (PAD_WIDTH / 2, CONTACT_HEIGHT / 2)
        self.canvas.box("metal1", x - pad[0], track - pad[1], x + pad[0], track + pad[1])

        # Run single fingers on poly to a bar at the gate's row
        if nmos.part.device.ng == 1 and pmos.part.device.ng == 1:
            fingers = nmos.gates() + pmos.gates()
            for left, right in fingers:
                self.box("gatpoly", left, nmos_top, right, pmos_bottom)
            self.box("gatpoly", min(left for left, _ in fingers), track - half, contact + half, track + half)
            self.canvas.poly_contact(x, track)
            return

        # Join each row's fingers on a poly bar, contacted in the lane, and join the contacts on the strap
        ends = []
        for placed, edge, outward in ((nmos, nmos_top, 1), (pmos, pmos_bottom, -1)):
            y = edge + outward * (POLY_TO_ACTIV + half)
            self.box("gatpoly", min(left for left, _ in placed.gates()), y - half, contact + half, y + half)
            self.canvas.poly_contact(x, y)
            ends.append(y)
        self.canvas.box("metal1", x - BAR / 2, ends[0], x + BAR / 2, ends[1])


class Channel:
    """Metal2 rows between the NMOS and PMOS rows, one net (or net part) to a row segment."""

    def __init__(self, flavour, pins, axis, width):
        self.rows = flavour.channel
        self.twists = flavour.twists
        self.axis = axis
        self.width = width
        self.twisted = {net for pair in self.twists for net in pair}
        self.row = {key: index for index, row in enumerate(self.rows) for key in row if key != SHIELD}
        self.plan = None
        self.pins = pins
        self.extent = self._spans(pins)
        self._check(pins)

    def key(self, net, x):
        if net in self.twisted:
            return net + ("<" if x < self.axis else ">")
        return net

    def y(self, net, x):
        return self.plan.track(self.row[self.key(net, x)])

    def _spans(self, pins):
        reach = {}
        for pin in pins:
            key = self.key(pin.net, pin.x)
            if key not in self.row:
                raise RuntimeError(f"net {key} has no row in the channel")
            low, high = reach.get(key, (pin.x, pin.x))
            reach[key] = (min(low, pin.x), max(high, pin.x))
        found = {key: (low - PAD_WIDTH / 2, high + PAD_WIDTH / 2) for key, (low, high) in reach.items()}

        # Inputs span the cell as far as the straps, so that each crosses the mirror image of the other's wiring.
        # Each output leaves on its own half's edge, which keeps both short and alike.
        for net in LEFT_PORTS:
            found[net] = (0.0, self.width - STRAP_X + PAD_WIDTH / 2)
        found["Q"] = (0.0, found["Q"][1])
        found["QN"] = (found["QN"][0], self.width)

        # Twisted parts reach the crossover
        half_jog = METAL2_WIDTH / 2
        for bridged, jogged in self.twists:
            found[bridged + "<"] = (found[bridged + "<"][0], self.axis - TWIST_REACH + PAD_WIDTH / 2)
            found[bridged + ">"] = (self.axis + TWIST_REACH - PAD_WIDTH / 2, found[bridged + ">"][1])
            found[jogged + "<"] = (found[jogged + "<"][0], self.axis + half_jog)
            found[jogged + ">"] = (self.axis - half_jog, found[jogged + ">"][1])
        return found

    def _check(self, pins):
        for index, row in enumerate(self.rows):
            segments = sorted(self.extent[key] for key in row if key != SHIELD)
            for (_, right), (left, _) in zip(segments, segments[1:]):
                if left - right < METAL2_SPACE - 1e-9:
                    raise RuntimeError(f"channel row {index} {row}: segments closer than {METAL2_SPACE} um")
        for bridged, jogged in self.twists:
            first = {self.row[bridged + "<"], self.row[jogged + ">"]}
            second = {self.row[bridged + ">"], self.row[jogged + "<"]}
            if len(first) != 1 or len(second) != 1 or first == second:
                raise RuntimeError(f"twisted pair {bridged}/{jogged} must swap between two rows")

            # The jog crosses the rows between them at the axis
            reach = METAL2_WIDTH / 2 + METAL2_SPACE
            for index in range(min(first | second) + 1, max(first | second)):
                for key in self.rows[index]:
                    left, right = (0.0, self.width) if key == SHIELD else self.extent[key]
                    if left < self.axis + reach and right > self.axis - reach:
                        raise RuntimeError(f"channel row {index} blocks the crossover of {bridged}/{jogged}")

        # A vertical from below must stop under one from above at nearly the same x
        for low in pins:
            for high in pins:
                if (low.side, high.side) != ("below", "above") or low.net == high.net:
                    continue
                crossing = self.row[self.key(low.net, low.x)] >= self.row[self.key(high.net, high.x)]
                if crossing and abs(low.x - high.x) < CLEARANCE:
                    raise RuntimeError(f"channel rows of {low.net} and {high.net} cross at x = {low.x:.3f}")

    def draw(self, canvas, plan):
        half = METAL2_WIDTH / 2
        for key, (left, right) in self.extent.items():
            y = self.y(key.rstrip("<>"), left if key.endswith("<") else right)
            canvas.box("metal2", left, y - half, right, y + half)

        # One via for pins of a net whose pads would stand too close, joined by a Metal1 pad
        sites = {}
        for pin in self.pins:
            sites.setdefault(self.key(pin.net, pin.x), set()).add(pin.x)
        for key, places in sites.items():
            y = self.y(key.rstrip("<>"), min(places))
            group = []
            for x in sorted(places) + [None]:
                if group and (x is None or x - group[-1] >= CLEARANCE):
                    canvas.via1(group[0], y)
                    pad = (PAD_WIDTH / 2, VIA / 2 + 0.01)
                    canvas.box("metal1", group[0] - pad[0], y - pad[1], group[-1] + pad[0], y + pad[1])
                    group = []
                if x is not None:
                    group.append(x)

        # Shields tied to VSS straps at both edges
        shields = [plan.track(index) for index, row in enumerate(self.rows) if SHIELD in row]
        straps = (STRAP_X, self.width - STRAP_X)
        for y in shields:
            canvas.box("metal2", straps[0] - PAD_WIDTH / 2, y - half, straps[1] + PAD_WIDTH / 2, y + half)
            for x in straps:
                canvas.via1(x, y)
        for x in straps if shields else ():
            canvas.box("metal1", x - BAR / 2, plan.vss_top - 0.01, x + BAR / 2, max(shields))

        # Crossover: one net bridges on Metal3 while the other jogs on Metal2
        for bridged, jogged in self.twists:
            start, end = self.y(bridged, self.axis - 1), self.y(bridged, self.axis + 1)
            left, right = self.axis - TWIST_REACH, self.axis + TWIST_REACH
            canvas.via2(left, start)
            canvas.via2(right, end)
            canvas.box("metal3", left - PAD_WIDTH / 2, start - half, right + PAD_WIDTH / 2, start + half)
            low, high = sorted((start, end))
            canvas.box("metal3", right - PAD_WIDTH / 2, low - half, right + PAD_WIDTH / 2, high + half)
            low, high = sorted((self.y(jogged, self.axis - 1), self.y(jogged, self.axis + 1)))
            canvas.box("metal2", self.axis - half, low - half, self.axis + half, high + half)


def draw(layout, name, sizes):
    flavour = FLAVOURS[name]
    columns = flavour.halves(sizes[flavour.section])
    check_topology(name, sizes, columns)
    canvas = Canvas(layout, name)

    # Place both halves about the axis
    first, second = Half(canvas, columns[0]), Half(canvas, columns[1])
    axis = max(first.extent, second.extent)
    second.axis = axis
    width = 2 * axis

    # Route the channel
    channel = Channel(flavour, first.pins() + second.pins(), axis, width)
    placed = first.placed + second.placed
    nmos_height = max(nmos.outline.height for _, nmos, _, _ in placed)
    pmos_height = max(pmos.outline.height for _, _, pmos, _ in placed)
    plan = Plan(nmos_height, pmos_height, len(flavour.channel))
    channel.plan = plan

    # Draw devices, channel and frame
    first.draw(plan, channel)
    second.draw(plan, channel)
    channel.draw(canvas, plan)
    frame(canvas, plan, 0, width)

    # Join the pSD of the PMOS row, to avoid narrow gaps between columns
    inset = min(pmos.origins[0] for _, _, pmos, _ in first.placed) - PSD_ENCLOSE
    canvas.box("psd", inset, plan.pmos_y - PSD_BEYOND, width - inset, plan.pmos_top + PSD_BEYOND)

    # Label ports
    for net in LEFT_PORTS:
        canvas.label("metal2", net, 0.1, channel.y(net, 0))
    canvas.label("metal2", "Q", 0.1, channel.y("Q", 0))
    canvas.label("metal2", "QN", width - 0.1, channel.y("QN", width))
    canvas.label("metal1", "VSS", width / 2, RAIL / 2)
    canvas.label("metal1", "VDD", width / 2, plan.vdd_bottom + RAIL / 2)
    return canvas.cell
