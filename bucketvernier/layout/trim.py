# Trim bank layout
import itertools
from dataclasses import dataclass, field

from ..netlist import TRIM_BITS
from .draw import CONT, Canvas, snap_up
from .gates import RAIL, ties

EDGES = ("fall", "rise")

# Diffusion and gate rules (um)
ENCLOSE = 0.07
CONT_TO_GATE = 0.11
JOG_TO_GATE = 0.07
CONT_PITCH = CONT + 0.18
PAD = CONT + 2 * ENCLOSE
ENDCAP = 0.18
POLY_SPACE = 0.18
BAR = 0.13
METAL_SPACE = 0.18
STRIP_CAP = 0.05

# TRIM tracks on Metal2, reached by Metal1 stubs. The TRIM bars and tracks keep 0.5 um from the
# strips, twice the rule or more, because their coupling to NODE and to the switch nodes loads the
# START node at every code and spreads the step over the corners.
TRACK_PITCH = 0.41
FIRST_TRACK = 0.5
TRIM_CLEAR = 0.5
PAD_CLEAR = METAL_SPACE + 0.175
STUB_HALF = 0.105
VIA_PAD_HALF = 0.105
VIA_PAD_HALF_X = 0.145
METAL2_AREA = 0.144
METAL1_AREA = 0.09

# Bank outline (um)
START_X = 0.3
STRAP = 0.3


@dataclass
class Diffusion:
    net: str
    bit: int
    height: float
    left: float = 0.0

    @property
    def right(self):
        return self.left + CONT


@dataclass
class Finger:
    gate: str
    bit: int
    width: float
    length: float
    x: float = 0.0


@dataclass
class Row:
    bits: tuple
    diffusions: list
    fingers: list

    @property
    def right(self):
        return self.diffusions[-1].right + ENCLOSE


@dataclass
class Vertical:
    """Distances from a strip's centre line, the same for both banks so that both stages share rails and tracks."""

    trim_near: float
    node_near: float
    pitch: float
    tracks: tuple

    @property
    def contact(self):
        return self.trim_near + PAD / 2

    def track(self, index):
        return self.contact + FIRST_TRACK + index * TRACK_PITCH

    def rail(self, count):
        return self.track(count - 1) + VIA_PAD_HALF + METAL_SPACE


@dataclass
class Plan:
    rows: list
    vertical: Vertical
    width: float
    lower_y: float
    upper_y: float
    height: float
    tracks: dict = field(default_factory=dict)

    @property
    def node_y(self):
        return round((self.lower_y + self.upper_y) / 2, 4)

    @property
    def node_x(self):
        return START_X

    @property
    def top_rail(self):
        return self.height - RAIL


def runs(row, bit):
    """Groups of a bit: SW diffusions that follow one another without a VSS diffusion between them."""
    found, run = [], []
    for diffusion in row.diffusions:
        if diffusion.net == "SW" and diffusion.bit == bit:
            run.append(diffusion)
        elif run:
            found.append(run)
            run = []
    if run:
        found.append(run)
    return found


def units(sizes, edge):
    return sizes["trim"][f"cap_{edge}"], sizes["trim"]["switch"]


def counts(sizes, edge, bit):
    """Switch and capacitor fingers of one bit."""
    cap, switch = units(sizes, edge)
    weight = 2**bit
    return switch.ng * switch.count * weight, cap.ng * cap.count * weight


def bit_groups(switches, caps):
    """Split a bit into groups of two switches around their capacitors; an odd switch leads the last group."""
    total = (switches + 1) // 2
    groups = []
    for index in range(total):
        share = caps // total + (1 if index < caps % total else 0)
        pair = 2 if index < switches // 2 else 1
        groups.append(["switch"] + ["cap"] * share + (["switch"] if pair == 2 else []))
    return groups


def gap(width, height):
    """Contact to gate: Cnt.f where the channel fills the pad, Gat.d past a pad that is taller than the channel."""
    return CONT_TO_GATE if width >= height - 1e-9 else ENCLOSE + JOG_TO_GATE


def contact_span(height):
    count = max(1, int((height - 2 * ENCLOSE + 0.18 + 1e-9) // CONT_PITCH))
    return count, count * CONT + (count - 1) * 0.18


def strip_half(height):
    return round(contact_span(height)[1] / 2 + STRIP_CAP, 4)


def row_order(sizes, edge, bits):
    """Bits from the largest down, with a bit that ends on a switch node placed last."""
    odd = [bit for bit in bits if counts(sizes, edge, bit)[0] % 2]
    return tuple(sorted((bit for bit in bits if bit not in odd), reverse=True)) + tuple(odd)


def place_row(sizes, edge, bits, x0):
    cap, switch = units(sizes, edge)

    # List fingers and diffusions: VSS outside a group's switches, SW inside
    diffusions = [Diffusion("VSS", -1, 0.0)]
    fingers = []
    for bit in row_order(sizes, edge, bits):
        for group in bit_groups(*counts(sizes, edge, bit)):
            for index, kind in enumerate(group):
                if kind == "switch":
                    fingers.append(Finger(f"TRIM{bit}", bit, switch.finger, switch.l))
                else:
                    fingers.append(Finger("NODE", bit, cap.finger, cap.l))
                if index < len(group) - 1:
                    diffusions.append(Diffusion("SW", bit, 0.0))
            diffusions.append(Diffusion("VSS" if group.count("switch") == 2 else "SW", bit, 0.0))

    # Place them from left to right
    for index, diffusion in enumerate(diffusions):
        beside = [f.width for f in fingers[max(0, index - 1):index + 1]]
        diffusion.height = max([PAD] + beside)
    x = x0 + ENCLOSE
    for index, diffusion in enumerate(diffusions):
        if index:
            x += gap(fingers[index - 1].width, diffusion.height)
        diffusion.left = round(x, 4)
        x = diffusion.right
        if index < len(fingers):
            x += gap(fingers[index].width, diffusion.height)
            fingers[index].x = round(x, 4)
            x += fingers[index].length
    return Row(tuple(bits), diffusions, fingers)


def vertical(sizes, rows):
    widths = [units(sizes, edge)[0].finger for edge in EDGES]
    switch = sizes["trim"]["switch"].finger
    height = max([PAD, switch] + widths)
    half = strip_half(height)

    # Keep the contact pads of the TRIM and NODE bars clear of the strips' Metal1
    trim_near = max(max(widths) / 2 + ENDCAP + TRIM_CLEAR, height / 2 + JOG_TO_GATE, half + PAD_CLEAR - PAD / 2)
    node_near = max(switch / 2 + ENDCAP + POLY_SPACE, height / 2 + JOG_TO_GATE, half + PAD_CLEAR - BAR / 2)
    trim_near, node_near = snap_up(trim_near, 0.005), snap_up(node_near, 0.005)
    pitch = snap_up(2 * node_near + BAR, 0.01)
    return Vertical(trim_near, node_near, pitch, tuple(len(row) for row in rows))


def layout_plan(sizes, edge, split):
    rows_bits = [tuple(b for b in range(TRIM_BITS) if b in part) for part in split]
    level = vertical(sizes, rows_bits)
    rows = [place_row(sizes, edge, bits, START_X) for bits in rows_bits]
    right = max(row.right for row in rows)
    width = snap_up(right + METAL_SPACE + 0.1) + STRAP

    lower_y = round(RAIL + level.rail(level.tracks[0]), 4)
    upper_y = round(lower_y + level.pitch, 4)
    height = round(upper_y + level.rail(level.tracks[1]) + RAIL, 4)
    plan = Plan(rows, level, width, lower_y, upper_y, height)
    for row, centre, sign in ((rows[0], lower_y, -1), (rows[1], upper_y, 1)):
        for index, bit in enumerate(sorted(row.bits)):
            plan.tracks[bit] = round(centre + sign * level.track(index), 4)
    return plan


def splits():
    for mask in range(1, 2**TRIM_BITS - 1):
        lower = tuple(b for b in range(TRIM_BITS) if mask >> b & 1)
        upper = tuple(b for b in range(TRIM_BITS) if not mask >> b & 1)
        yield lower, upper


def fold(sizes):
    """Choose the split of bits between the two strips that gives the smallest pair of stages."""
    from . import stage

    rows = {edge: stage.row_extent(sizes, edge) for edge in EDGES}
    best = None
    for split in splits():
        plans = {edge: layout_plan(sizes, edge, split) for edge in EDGES}
        width = max(max(plans[edge].width, rows[edge][0]) for edge in EDGES)
        height = max(plans[edge].height + rows[edge][1] for edge in EDGES)
        key = (round(width * height, 3), max(p.width for p in plans.values()))
        if best is None or key < best[0]:
            best = (key, split)
    return best[1]


def plan(sizes, edge):
    return layout_plan(sizes, edge, fold(sizes))


def _strip(canvas, bank, row, centre, sign):
    """One strip of switches and capacitors; sign is +1 where the TRIM side lies above the centre line."""
    level = bank.vertical
    outer = lambda d: centre + sign * d
    inner = lambda d: centre - sign * d

    # Draw contact pads and channels
    for diffusion in row.diffusions:
        half = diffusion.height / 2
        canvas.box("activ", diffusion.left - ENCLOSE, centre - half, diffusion.right + ENCLOSE, centre + half)
    for index, finger in enumerate(row.fingers):
        left = row.diffusions[index].right + ENCLOSE
        right = row.diffusions[index + 1].left - ENCLOSE
        canvas.box("activ", left, centre - finger.width / 2, right, centre + finger.width / 2)

    # Contact every diffusion
    for diffusion in row.diffusions:
        count, span = contact_span(diffusion.height)
        bottom = centre - span / 2
        for index in range(count):
            y = bottom + index * CONT_PITCH
            canvas.box("cont", diffusion.left, y, diffusion.right, y + CONT)
        canvas.box("metal1", diffusion.left, bottom - STRIP_CAP, diffusion.right, bottom + span + STRIP_CAP)

    # Take switch sources out to the rail
    rail = level.rail(len(row.bits))
    for diffusion in row.diffusions:
        if diffusion.net == "VSS":
            canvas.box("metal1", diffusion.left, centre, diffusion.right, outer(rail + RAIL / 2))

    # Join the switch nodes of each bit. A group takes a Metal1 plate or one pad a contact, whichever
    # holds less Metal1, and the groups meet on Metal2. Magic extracts the Metal1 of a node that a
    # capacitor's source and drain share as junction area of that capacitor, so it is kept small.
    for bit in row.bits:
        vias = []
        for run in runs(row, bit):
            span = run[-1].right - run[0].left
            if len(run) > 1 and span * 0.16 < len(run) * METAL1_AREA:
                canvas.box("metal1", run[0].left, centre - 0.08, run[-1].right, centre + 0.08)
                middle = run[(len(run) - 1) // 2]
                vias.append(middle.left + CONT / 2)
            else:
                for diffusion in run:
                    canvas.metal1_pad(diffusion.left + CONT / 2, centre, 2 * VIA_PAD_HALF_X, 2 * VIA_PAD_HALF)
                    vias.append(diffusion.left + CONT / 2)
        for x in vias:
            canvas.via1(x, centre)
        left, right = vias[0] - VIA_PAD_HALF_X, vias[-1] + VIA_PAD_HALF_X
        short = max(0.0, METAL2_AREA / 0.2 - (right - left)) / 2
        canvas.box("metal2", left - short, centre - 0.1, right + short, centre + 0.1)

    # Run capacitor gates to the NODE bar and switch gates to their TRIM bar
    for finger in row.fingers:
        if finger.gate == "NODE":
            canvas.box("gatpoly", finger.x, outer(finger.width / 2 + ENDCAP), finger.x + finger.length, bank.node_y)
        else:
            far = level.trim_near + BAR
            canvas.box("gatpoly", finger.x, inner(finger.width / 2 + ENDCAP), finger.x + finger.length, outer(far))

    # Contact each TRIM bar under its first group and take it to its track
    for bit in row.bits:
        switches = [f for f in row.fingers if f.gate == f"TRIM{bit}"]
        members = [f for f in row.fingers if f.bit == bit]
        first_group_end = next((f for f in members[1:] if f.gate != "NODE"), members[-1])
        x = snap_up((members[0].x + first_group_end.x + first_group_end.length) / 2, 0.005)
        left = min(switches[0].x, x - PAD / 2)
        right = max(switches[-1].x + switches[-1].length, x + PAD / 2)
        canvas.box("gatpoly", left, outer(level.trim_near), right, outer(level.trim_near + BAR))
        y = outer(level.contact)
        canvas.poly_contact(x, y)
        track = bank.tracks[bit]
        canvas.box("metal1", x - STUB_HALF, y, x + STUB_HALF, track)
        canvas.via1(x, track)


def build(layout, name, sizes, edge, bank):
    canvas = Canvas(layout, name)
    width = bank.width

    # Draw rails, ties and the strap that joins them
    canvas.box("metal1", 0, 0, width, RAIL)
    canvas.box("metal1", 0, bank.top_rail, width, bank.height)
    canvas.box("metal1", width - STRAP, 0, width, bank.height)
    ties(canvas, width, 0)
    ties(canvas, width, bank.top_rail)

    # Run the TRIM tracks
    for bit, y in bank.tracks.items():
        canvas.box("metal2", 0, y - 0.1, width, y + 0.1)
        canvas.label("metal2", f"TRIM{bit}", 0.3, y)

    # Place strips on both sides of the NODE bar
    _strip(canvas, bank, bank.rows[0], bank.lower_y, -1)
    _strip(canvas, bank, bank.rows[1], bank.upper_y, 1)

    # Contact the NODE bar at its left end
    caps = [f for row in bank.rows for f in row.fingers if f.gate == "NODE"]
    right = max(f.x + f.length for f in caps)
    canvas.box("gatpoly", bank.node_x - PAD / 2, bank.node_y - BAR / 2, right, bank.node_y + BAR / 2)
    canvas.poly_contact(bank.node_x, bank.node_y)

    canvas.label("metal1", "VSS", width / 2, RAIL / 2)
    canvas.label("metal1", "NODE", bank.node_x, bank.node_y)
    rows = " / ".join(",".join(str(bit) for bit in row.bits) for row in bank.rows)
    print(f"trim: {name} with bits {rows} in its strips, {width:.2f} x {bank.height:.2f} um")
    return canvas.cell


def draw(layout, name, sizes):
    edge = name.split("_")[-1]
    return build(layout, name, sizes, edge, plan(sizes, edge))
