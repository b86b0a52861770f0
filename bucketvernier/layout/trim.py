# Trim bank layout
import itertools
import math
from dataclasses import dataclass, field

from ..design import Device
from ..netlist import TRIM_BITS
from .draw import CONT, VIA, Canvas, snap_up
from .gates import NTAP_HEIGHT, NTAP_TOP, PTAP_SIZE, PTAP_Y, RAIL as ROW_RAIL, line_row, outline

# Rules used here (um)
ACTIV_SPACE = 0.21
CONT_SPACE = 0.18
CONT_ENDCAP = 0.05
METAL1_SPACE = 0.18
METAL2_PITCH = 0.41
POLY_SPACE = 0.18
ENDCAP = 0.18
WELL = 0.31
PSD_BEYOND = 0.3
PSD_BESIDE = 0.18
PSD_TO_NTAP = 0.03

# Pads: a gate contact carries its via on a 0.43 x 0.21 um Metal1 pad, which meets the area rule
POLY_PAD = 0.15
PAD = (0.215, 0.105)
LANDING = (VIA / 2 + 0.01, VIA / 2 + 0.05)
LANDING_REACH = 0.11
BAR = 0.21

# TRIM stands a little further from SN, clear of the Metal2 that joins several switch drains at SN
TRIM_SHIFT = 0.05
NODE_HALF = CONT / 2 + 0.05
CUT_CLEAR = VIA + 0.01

# Rails are thinner than the row's, to make room for two device tiers on each side of the well edge
RAIL = 0.26
CONTACT_ROW = METAL1_SPACE + PAD[1]
ROW_TO_TIER = max(PAD[1] + METAL1_SPACE + BAR, POLY_PAD + POLY_SPACE + ENDCAP)

# Ties and line stubs stand in the left margin. The substrate tie keeps its pSD 0.31 um from that of the
# last tie of a stage abutting on the left.
PTAP_X = 0.08
BANK_TIE = (PTAP_X, 0.5)
NTAP_X = 0.24
NTAP_LENGTH = 0.41
NODE_VIA_X = 0.3
LEFT = NTAP_X + NTAP_LENGTH + ACTIV_SPACE

# A switch of several fingers may be folded into copies stacked in its tier, their strips and gates
# joined across the gap. Capacitors are never folded: their gates are contacted from the well edge only,
# and a folded column would double both the poly path and the gate capacitance behind each contact.
FOLDS = (1, 2, 4)
STACK_GAP = ACTIV_SPACE

# Levels that move with the well edge
LIFTED = ("inner_n_bottom", "inner_n_top", "node", "inner_p_bottom", "inner_p_top", "upper_row", "upper_bottom", "upper_top")
GRID = 0.01

# Tiers from the VSS rail up, the device that each stacks, and those that may fold
TIERS = {"lower": "nswitch", "inner_n": "ncap", "inner_p": "pcap", "upper": "pswitch"}
FOLDING = ("lower", "upper")
KINDS = {"phold": "nmos", "nswitch": "nmos", "ncap": "nmos", "pcap": "pmos", "pswitch": "pmos", "nhold": "pmos"}


@dataclass
class Part:
    """One placed PCell of the bank, with its drains on the side named for a single finger."""

    kind: str
    device: object
    x: float
    y: float
    drain_side: str = "left"

    @property
    def shape(self):
        return outline(self.kind, self.device)

    @property
    def right(self):
        return round(self.x + self.shape.width, 4)

    def strip(self, index):
        left, bottom, right, top = self.shape.strips[index]
        return (self.x + left, self.y + bottom, self.x + right, self.y + top)

    def centre(self, index):
        return round(self.x + self.shape.strip_centre(index), 4)

    def middle(self, index):
        _, bottom, _, top = self.strip(index)
        return round((bottom + top) / 2, 4)

    @property
    def drains(self):
        count = len(self.shape.strips)
        if count == 2:
            return [0] if self.drain_side == "left" else [1]
        return list(range(1, count, 2))

    @property
    def sources(self):
        return [index for index in range(len(self.shape.strips)) if index not in self.drains]

    @property
    def gates(self):
        return [(self.x + left, self.x + right) for left, right in self.shape.gates]

    @property
    def poly(self):
        return (self.y + self.shape.poly[0], self.y + self.shape.poly[1])


@dataclass
class Tile:
    """One trim bit: holds beside the switches in the outer tiers, capacitors in the inner tiers.

    Each entry of parts is a stack of folded copies, listed from the edge that the tier is aligned to.
    """

    bit: int
    x: float
    parts: dict
    trimb_x: float
    sp_x: float
    sn_x: float
    trim_x: float

    @property
    def right(self):
        return max(part.right for stack in self.parts.values() for part in stack)


@dataclass
class Plan:
    height: float
    folds: dict
    levels: dict
    tiles: list
    width: float
    start_y: float
    tracks: dict = field(default_factory=dict)

    @property
    def node_y(self):
        return self.levels["node"]

    @property
    def node_pin(self):
        return (NODE_VIA_X, self.start_y)

    @property
    def metal2_right(self):
        return self.tiles[-1].trim_x + 0.1

    @property
    def pmos_right(self):
        last = self.tiles[-1]
        return max(part.right for name in ("pcap", "pswitch", "nhold") for part in last.parts[name])

    @property
    def well_right(self):
        """The PMOS PCells draw their own NWell, which reaches past the bank's edge."""
        return max(self.width, self.pmos_right + WELL)

    @property
    def psd(self):
        """One pSD over the PMOS tiers, so that no gaps open between devices."""
        return (self.tiles[0].x - PSD_BESIDE, self.levels["inner_p_bottom"] - PSD_BEYOND,
                self.pmos_right + PSD_BESIDE, self.levels["upper_top"] + PSD_BEYOND)


def devices(sizes, bit):
    trim = sizes["trim"]
    found = {name: trim[name].bit(bit) for name in (*TIERS.values(), "phold", "nhold")}
    for name, device in found.items():
        if device.count != 1:
            raise RuntimeError(f"trim: bit {bit} {name} has count {device.count}, and the bank draws one")
    return found


def split(device, fold):
    """The copies that one device folds into, each with an equal share of the fingers."""
    parts = math.gcd(device.ng, fold)
    return [Device(round(device.w / parts, 6), device.l, device.ng // parts, 1)] * parts


def stack_height(kind, device, fold):
    parts = split(device, fold)
    return len(parts) * outline(kind, parts[0]).height + (len(parts) - 1) * STACK_GAP


def levels(sizes, folds, row):
    """Heights of the tiers, contact rows and bars, from the VSS rail up."""
    tall = {}
    for tier, name in TIERS.items():
        tall[tier] = max(stack_height(KINDS[name], devices(sizes, bit)[name], folds[tier]) for bit in range(TRIM_BITS))
    # Each hold folds like the switch it faces across the bank, so that their drains line up
    tall["lower"] = max([tall["lower"]] + [stack_height("nmos", devices(sizes, bit)["phold"], folds["upper"]) for bit in range(TRIM_BITS)])
    tall["upper"] = max([tall["upper"]] + [stack_height("pmos", devices(sizes, bit)["nhold"], folds["lower"]) for bit in range(TRIM_BITS)])

    at = {"lower_bottom": RAIL + METAL1_SPACE}
    at["lower_top"] = at["lower_bottom"] + tall["lower"]
    at["lower_row"] = snap_up(at["lower_top"] + CONTACT_ROW)
    at["inner_n_bottom"] = snap_up(at["lower_row"] + ROW_TO_TIER)
    at["inner_n_top"] = at["inner_n_bottom"] + tall["inner_n"]
    at["node"] = at["inner_n_top"] + WELL
    at["inner_p_bottom"] = at["node"] + WELL
    at["inner_p_top"] = at["inner_p_bottom"] + tall["inner_p"]
    at["upper_row"] = snap_up(at["inner_p_top"] + ROW_TO_TIER)
    at["upper_bottom"] = at["upper_row"] + CONTACT_ROW
    at["upper_top"] = at["upper_bottom"] + tall["upper"]
    slack = row.height - RAIL - METAL1_SPACE - at["upper_top"]
    if slack < -1e-9:
        return None

    # Lift the well edge towards the row's, as far as the slack allows, so that the two wells meet level
    lift = math.floor(max(0.0, min(slack, row.well_y - at["node"])) / GRID + 1e-6) * GRID
    for key in LIFTED:
        at[key] += lift
    return {key: round(value, 4) for key, value in at.items()}


def stacked(name, device, fold, x, edge, direction):
    """Copies of a device from edge, going up (+1) or down (-1), listed from edge outwards."""
    kind = KINDS[name]
    parts = split(device, fold)
    step = outline(kind, parts[0]).height + STACK_GAP
    height = outline(kind, parts[0]).height
    side = "right" if name in ("phold", "pswitch") else "left"
    placed = []
    for index, part in enumerate(parts):
        y = edge + index * step if direction > 0 else edge - height - index * step
        placed.append(Part(kind, part, x, round(y, 4), side))
    return placed


def tile(sizes, bit, x, at, folds):
    found = devices(sizes, bit)
    if outline("nmos", found["ncap"]).gates != outline("pmos", found["pcap"]).gates:
        raise RuntimeError(f"trim: bit {bit} capacitors differ in their gates, so their gate columns cannot be shared")

    # Place the outer tiers, holds on the left
    parts = {"phold": stacked("phold", found["phold"], folds["upper"], x, at["lower_bottom"], 1)}
    parts["nswitch"] = stacked("nswitch", found["nswitch"], folds["lower"], snap_up(parts["phold"][0].right + ACTIV_SPACE), at["lower_bottom"], 1)
    parts["pswitch"] = stacked("pswitch", found["pswitch"], folds["upper"], x, at["upper_top"], -1)
    parts["nhold"] = stacked("nhold", found["nhold"], folds["lower"], snap_up(parts["pswitch"][0].right + ACTIV_SPACE), at["upper_top"], -1)

    # Centre the capacitors under one another
    width = max(parts[name][0].right for name in ("nswitch", "nhold")) - x
    cap_width = outline("nmos", split(found["ncap"], folds["inner_n"])[0]).width
    cap_x = snap_up(x + max(0, width - cap_width) / 2, 0.005)
    parts["ncap"] = stacked("ncap", found["ncap"], folds["inner_n"], cap_x, at["inner_n_top"], -1)
    parts["pcap"] = stacked("pcap", found["pcap"], folds["inner_p"], cap_x, at["inner_p_bottom"], 1)

    # Choose the four verticals: TRIMB, SP, SN and TRIM from left to right
    phold, nswitch, pswitch, nhold = (parts[name][0] for name in ("phold", "nswitch", "pswitch", "nhold"))
    landings = {}
    for low, high in (("phold", "pswitch"), ("nswitch", "nhold")):
        below, above = parts[low][0], parts[high][0]
        pairs = [(first, second) for first in below.drains for second in above.drains]
        landings[low], landings[high] = min(pairs, key=lambda pair: abs(below.centre(pair[0]) - above.centre(pair[1])))
    sp_x = round((phold.centre(landings["phold"]) + pswitch.centre(landings["pswitch"])) / 2, 3)
    sn_x = round((nswitch.centre(landings["nswitch"]) + nhold.centre(landings["nhold"])) / 2, 3)
    for name, target in (("phold", sp_x), ("pswitch", sp_x), ("nswitch", sn_x), ("nhold", sn_x)):
        if abs(parts[name][0].centre(landings[name]) - target) > LANDING[0]:
            return None
    trimb_x = round(sp_x - METAL2_PITCH, 3)
    trim_x = round(sn_x + METAL2_PITCH + TRIM_SHIFT, 3)
    return Tile(bit, x, parts, trimb_x, sp_x, sn_x, trim_x)


def bus_tracks(row, at):
    """Five Metal3 tracks on each side of the line tracks, kept clear of the vias in the contact rows.

    A free track is left next to each line where the height allows, because the innermost bus otherwise
    runs at minimum space beside the line across the whole stage and adds about 4 fF to its node.
    """

    def walk(start, step, row_y):
        found, y = [], start
        while len(found) < TRIM_BITS:
            if abs(y - row_y) < CUT_CLEAR - 1e-9:
                y = row_y + (CUT_CLEAR if step > 0 else -CUT_CLEAR)
            found.append(round(y, 4))
            y += step
        return found

    for gap in (2, 1.5, 1):
        lower = walk(row.start_y - gap * METAL2_PITCH, -METAL2_PITCH, at["lower_row"])
        upper = walk(row.stop_y + gap * METAL2_PITCH, METAL2_PITCH, at["upper_row"])
        if lower[-1] - 0.1 >= 0.105 and upper[-1] + 0.1 <= row.height - 0.105:
            break
    else:
        raise RuntimeError("trim: the bus tracks do not fit in the row")

    # Give the highest bit the innermost track, so that its vertical stays out of the tiers
    tracks = {}
    for bit in range(TRIM_BITS):
        tracks[f"TRIM{bit}"] = lower[TRIM_BITS - 1 - bit]
        tracks[f"TRIMB{bit}"] = upper[TRIM_BITS - 1 - bit]
    return tracks


def arrange(sizes, folds, row):
    """Tiles of every bit for one set of folds, or None where they do not fit."""
    at = levels(sizes, folds, row)
    if at is None:
        return None
    tiles, x = [], LEFT
    for bit in range(TRIM_BITS):
        placed = tile(sizes, bit, x, at, folds)
        if placed is None:
            return None
        if tiles and placed.trimb_x - tiles[-1].trim_x < 2 * PAD[0] + METAL1_SPACE - 1e-9:
            raise RuntimeError(f"trim: bit {bit} vertical stands too close to bit {bit - 1}")
        tiles.append(placed)
        x = snap_up(placed.right + ACTIV_SPACE)
    width = snap_up(max(tiles[-1].right, tiles[-1].trim_x + PAD[0]))
    return Plan(row.height, folds, at, tiles, width, row.start_y)


def plan(sizes):
    """Fold the switch tiers so that the bank is as narrow as the row's height allows."""
    row = line_row(sizes)
    best = None
    for choice in itertools.product(FOLDS, repeat=len(FOLDING)):
        folds = dict.fromkeys(TIERS, 1) | dict(zip(FOLDING, choice))
        bank = arrange(sizes, folds, row)
        if bank is not None and (best is None or (bank.width, bank.levels["upper_top"]) < (best.width, best.levels["upper_top"])):
            best = bank
    if best is None:
        raise RuntimeError(f"trim: no fold of the bank fits the row's {row.height:.2f} um")
    best.tracks = bus_tracks(row, best.levels)
    return best


def _landing(canvas, part, index, x, outer):
    """Via at the outer end of a drain strip, its pad widened towards the device's middle to meet the area rule."""
    left, bottom, right, top = part.strip(index)
    middle = part.middle(index)
    y = min(middle, bottom + LANDING[1]) if outer < 0 else max(middle, top - LANDING[1])
    inward = 1 if part.centre(index) < part.x + part.shape.width / 2 else -1
    low = min(left, x - LANDING[0] - (LANDING_REACH if inward < 0 else 0))
    high = max(right, x + LANDING[0] + (LANDING_REACH if inward > 0 else 0))
    canvas.box("metal1", low, y - LANDING[1], high, y + LANDING[1])
    canvas.via1(x, y, "y", "y")
    return y


def _drains(canvas, part, x, outer):
    """Land a device's drains on its vertical; several drains join on Metal2 at the rail end, below the bus verticals' reach."""
    near = min(part.drains, key=lambda index: abs(part.centre(index) - x))
    for index in part.drains:
        if index != near:
            _landing(canvas, part, index, part.centre(index), outer)
    y = _landing(canvas, part, near, x, outer)
    if len(part.drains) > 1:
        ends = [part.centre(index) for index in part.drains] + [x]
        canvas.box("metal2", min(ends) - LANDING[1], y - 0.1, max(ends) + LANDING[1], y + 0.1)
    return y


def _gate_contact(canvas, part, x, y, upward):
    """Join a device's gates on a poly bar at y, contacted at x with a via on top and again under the far gates."""
    end = part.poly[1] if upward else part.poly[0]
    for left, right in part.gates:
        canvas.box("gatpoly", left, end, right, y)

    # Contact the bar under every gate that stands clear of the contacts already placed
    contacts = [x]
    for gate in sorted(part.gates, key=lambda gate: abs(gate[0] + gate[1] - 2 * x)):
        middle = round((gate[0] + gate[1]) / 2, 4)
        if all(abs(middle - other) >= CONT + CONT_SPACE - 1e-9 for other in contacts):
            contacts.append(middle)
    left = min([contact - POLY_PAD for contact in contacts] + [gate[0] for gate in part.gates])
    right = max([contact + POLY_PAD for contact in contacts] + [gate[1] for gate in part.gates])
    canvas.box("gatpoly", left, y - POLY_PAD, right, y + POLY_PAD)
    for middle in contacts:
        canvas.box("cont", middle - CONT / 2, y - CONT / 2, middle + CONT / 2, y + CONT / 2)

    # Join the contacts on Metal1 and take the via up at x
    reach = CONT / 2 + CONT_ENDCAP
    canvas.box("metal1", min(contacts) - reach, y - CONT / 2, max(contacts) + reach, y + CONT / 2)
    canvas.box("metal1", x - PAD[0], y - PAD[1], x + PAD[0], y + PAD[1])
    canvas.via1(x, y, "x", "y")


def _join(canvas, stack):
    """Bridge the strips and gates of stacked copies across their gaps."""
    ordered = sorted(stack, key=lambda part: part.y)
    for below, above in zip(ordered, ordered[1:]):
        for index in range(len(below.shape.strips)):
            left, _, right, top = below.strip(index)
            canvas.box("metal1", left, top, right, above.strip(index)[1])
        for left, right in below.gates:
            canvas.box("gatpoly", left, below.poly[1] - 0.05, right, above.poly[0] + 0.05)


def _vertical(canvas, x, low, high):
    canvas.box("metal2", x - 0.1, low - LANDING[1], x + 0.1, high + LANDING[1])


def _bit(canvas, bank, tile):
    at = bank.levels
    parts = tile.parts
    rail_top, rail_bottom = RAIL, bank.height - RAIL

    # Place the devices and join the folded copies
    for stack in parts.values():
        for part in stack:
            params = {"w": f"{part.device.w:.3f}u", "l": f"{part.device.l:.3f}u", "ng": str(part.device.ng)}
            canvas.place(canvas.pcell(part.kind, params), part.x, part.y)
        _join(canvas, stack)

    # Tie sources to the rails from the outer copies
    for name in ("phold", "nswitch"):
        part = parts[name][0]
        for index in part.sources:
            left, bottom, right, _ = part.strip(index)
            canvas.box("metal1", left, rail_top - 0.01, right, bottom)
    for name in ("pswitch", "nhold"):
        part = parts[name][0]
        for index in part.sources:
            left, _, right, top = part.strip(index)
            canvas.box("metal1", left, top, right, rail_bottom + 0.01)

    # Contact the switch and hold gates in the rows beside the inner tiers
    _gate_contact(canvas, parts["phold"][-1], tile.trimb_x, at["lower_row"], True)
    _gate_contact(canvas, parts["nswitch"][-1], tile.trim_x, at["lower_row"], True)
    _gate_contact(canvas, parts["pswitch"][-1], tile.trimb_x, at["upper_row"], False)
    _gate_contact(canvas, parts["nhold"][-1], tile.trim_x, at["upper_row"], False)

    # Join each capacitor's diffusions on a bar towards its switch
    sn_y = at["inner_n_bottom"] - BAR / 2
    sp_y = at["inner_p_top"] + BAR / 2
    for name, bar_y, x in (("ncap", sn_y, tile.sn_x), ("pcap", sp_y, tile.sp_x)):
        part = parts[name][-1]
        strips = [part.strip(index) for index in range(len(part.shape.strips))]
        for left, bottom, right, top in strips:
            canvas.box("metal1", left, min(bottom, bar_y - BAR / 2), right, max(top, bar_y + BAR / 2))
        left = min([strips[0][0], x - LANDING[1]])
        right = max([strips[-1][2], x + LANDING[1]])
        canvas.box("metal1", left, bar_y - BAR / 2, right, bar_y + BAR / 2)
        canvas.via1(x, bar_y, "x", "y")

    # Contact every capacitor gate at the well edge; the NMOS and PMOS fingers share a column
    ncap, pcap = parts["ncap"][0], parts["pcap"][0]
    for left, right in ncap.gates:
        middle = (left + right) / 2
        half = max((right - left) / 2, POLY_PAD)
        canvas.box("gatpoly", middle - half, ncap.poly[1] - 0.05, middle + half, pcap.poly[0] + 0.05)
        canvas.box("cont", middle - CONT / 2, bank.node_y - CONT / 2, middle + CONT / 2, bank.node_y + CONT / 2)

    # Land the drains and run the verticals
    sp_low = _drains(canvas, parts["phold"][0], tile.sp_x, -1)
    sp_high = _drains(canvas, parts["pswitch"][0], tile.sp_x, 1)
    sn_low = _drains(canvas, parts["nswitch"][0], tile.sn_x, -1)
    sn_high = _drains(canvas, parts["nhold"][0], tile.sn_x, 1)
    trim_y, trimb_y = bank.tracks[f"TRIM{tile.bit}"], bank.tracks[f"TRIMB{tile.bit}"]
    _vertical(canvas, tile.sp_x, sp_low, sp_high)
    _vertical(canvas, tile.sn_x, sn_low, sn_high)
    _vertical(canvas, tile.trimb_x, at["lower_row"], max(at["upper_row"], trimb_y))
    _vertical(canvas, tile.trim_x, min(at["lower_row"], trim_y), at["upper_row"])

    # Drop onto the buses
    canvas.via2(tile.trim_x, trim_y, "y", "x")
    canvas.via2(tile.trimb_x, trimb_y, "y", "x")


def build(layout, name, sizes, bank):
    canvas = Canvas(layout, name)
    width, height = bank.width, bank.height
    at = bank.levels

    # Draw rails, wells and ties
    canvas.box("metal1", 0, 0, width, RAIL)
    canvas.box("metal1", 0, height - RAIL, width, height)
    canvas.box("nwell", 0, bank.node_y, width, height)
    ntap_y = height - NTAP_TOP - NTAP_HEIGHT
    canvas.ntap(NTAP_X, ntap_y, NTAP_LENGTH)
    canvas.box("metal1", NTAP_X, ntap_y + 0.07, NTAP_X + NTAP_LENGTH, height - RAIL + 0.01)
    canvas.ptie(BANK_TIE[0], PTAP_Y, BANK_TIE[1])

    # Cover the PMOS tiers with one pSD
    if bank.psd[0] < NTAP_X + NTAP_LENGTH + PSD_TO_NTAP - 1e-9:
        raise RuntimeError("trim: the pSD of the first bit reaches the NWell tie")
    canvas.box("psd", *bank.psd)

    # Draw the bits
    for tile in bank.tiles:
        _bit(canvas, bank, tile)

    # Widen the rails to the row's from the last source strips, so that they meet the row's rails without a notch
    last = bank.tiles[-1]
    for device, bottom, top in (("nswitch", 0, ROW_RAIL), ("nhold", height - ROW_RAIL, height)):
        part = last.parts[device][0]
        canvas.box("metal1", part.strip(part.sources[-1])[0], bottom, width, top)

    # Join the capacitor contacts on the NODE bar
    gates = [gate for tile in bank.tiles for gate in tile.parts["ncap"][0].gates]
    node_right = (gates[-1][0] + gates[-1][1]) / 2 + NODE_HALF
    canvas.box("metal1", NODE_VIA_X - LANDING[1], bank.node_y - NODE_HALF, node_right, bank.node_y + NODE_HALF)

    # Bring NODE down to the START line's height in the margin, where the stage drops its via
    low, high = sorted((bank.node_pin[1], bank.node_y))
    canvas.box("metal1", NODE_VIA_X - LANDING[1], low - PAD[1], NODE_VIA_X + LANDING[1], high)

    # Run the buses
    for net, y in bank.tracks.items():
        canvas.box("metal3", 0, y - 0.1, width, y + 0.1)
        canvas.label("metal3", net, 0.3, y)

    canvas.label("metal1", "NODE", NODE_VIA_X, bank.node_y)
    canvas.label("metal1", "VSS", width / 2, RAIL / 2)
    canvas.label("metal1", "VDD", width / 2, height - RAIL / 2)
    folds = ", ".join(f"{tier} {fold}" for tier, fold in bank.folds.items())
    print(f"trim: {name}, {width:.2f} x {height:.2f} um, folds {folds}, node at {bank.node_y:.2f} um")
    return canvas.cell


def draw(layout, name, sizes):
    return build(layout, name, sizes, plan(sizes))
