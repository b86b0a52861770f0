# Vernier stage layout
import math
from dataclasses import dataclass

from . import trim
from .draw import CONT, VIA, Canvas, snap_up
from .gates import frame, line_row, merged, outline

# Gate row plan (um)
BAR_HALF = 0.08
POLY_HALF = 0.15
POLY_TO_ACTIV = 0.07
GATE_SPACE = 0.18
BUS_ENDCAP = 0.13
CONTACT_TO_DRAIN = 0.33
VIA_HALF = VIA / 2 + 0.05
OUT_FROM_CONTACT = 0.5
LINE_HALF = 0.1
NODE_STEP = 0.45
FIRST_X = 0.3
EDGE_MARGIN = 0.3
METAL2_SPACE = 0.21
METAL2_AREA = 0.144

# An NMOS and a PMOS finger closer than this share a contact pad. Where the two lengths differ, the fingers
# drift apart along the row, and the pad stands between them.
PAIR_REACH = 0.2

# Large inverters join their drains on a Metal2 bar over each device and the two bars on one Metal3 rung.
# The bars stand 1 um out from the rung's ends, because Metal2 beside a line track adds to the line node.
TRACK_TO_RUNG = 0.41
RUNG_TO_BAR = 1.0
METAL3_SPACE = 0.21

# Line stubs at the left edge, where the lines climb to Metal3 to cross the trim bank
STUB_END = 0.75
STUB_VIA_X = 0.55

# The first NMOS keeps these from the trim bank's NWell and pSD corners
WELL_CLEAR = 0.31
PSD_CLEAR = 0.18

# START line below the gate row, STOP line above it
DOWN = ("SIN", "SOUT")
UP = ("TIN", "TOUT")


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
    bridged: bool = False
    rung: float = 0.0


def slots(sizes, edge):
    """Inverters from left to right, START and STOP last, because a line's track ends at its inverter's input."""
    start, stop, tap, relay = sizes["start"], sizes["stop"], sizes["tap"], sizes["relay"]
    order = [Slot("DUMS", stop, "SIN", "DUMS"), Slot("DUMT", start, "TIN", "DUMT")]
    if edge == "fall":
        order += [Slot("TAPS", tap, "SIN", "TAPS"), Slot("TAPT", tap, "TIN", "TAPT")]
    else:
        order += [
            Slot("TAPS1", tap, "SIN", "TAPSB"),
            Slot("TAPS2", relay, "TAPSB", "TAPS"),
            Slot("TAPT1", tap, "TIN", "TAPTB"),
            Slot("TAPT2", relay, "TAPTB", "TAPT"),
        ]
    order += [Slot("START", start, "SIN", "SOUT"), Slot("STOP", stop, "TIN", "TOUT")]
    return order


def row_start(bank, row):
    """First slot's x: past the trim bank, with its NMOS clear of the bank's NWell and pSD corners."""
    start = bank.width + FIRST_X
    for x, y, clear in ((bank.well_right, bank.node_y, WELL_CLEAR), (bank.psd[2], bank.psd[1], PSD_CLEAR)):
        rise = max(0.0, y - row.nmos_top)
        if rise < clear:
            start = max(start, x + math.sqrt(clear**2 - rise**2))
    return snap_up(start)


def bridged(nmos, pmos):
    """An inverter whose devices each have one drain strip keeps its output in the gate row."""
    return len(nmos.strips) <= 3 and len(pmos.strips) <= 3


def placement(sizes, edge, start):
    """Set each slot's x, input contact and output from the PCell outlines, and find where the row ends."""
    placed = slots(sizes, edge)
    x = start
    for slot in placed:
        nmos, pmos = outline("nmos", merged(slot.pair["nmos"])), outline("pmos", merged(slot.pair["pmos"]))
        slot.x = x
        slot.right = x + max(nmos.width, pmos.width)
        slot.bridged = bridged(nmos, pmos)
        if slot.bridged:
            drain = x + min(nmos.strips[1][0], pmos.strips[1][0])
            slot.contact_x = round(drain - CONTACT_TO_DRAIN, 3)
        else:
            slot.contact_x = round(x + gate_pads(nmos.gates, pmos.gates)[0][0], 4)
        slot.end = slot.right
        if slot.sink in DOWN + UP:
            slot.out_x = snap_up(max(slot.right - VIA_HALF, slot.contact_x + OUT_FROM_CONTACT))
            slot.end = max(slot.right, slot.out_x + VIA_HALF)
        x = snap_up(max(slot.right + 0.21, slot.end + 0.105))
    return placed, snap_up(placed[-1].end + EDGE_MARGIN)


def pitch(sizes, bank):
    """One width for both flavours, so that every stage in the row sees the same line wiring."""
    start = row_start(bank, line_row(sizes))
    return max(placement(sizes, edge, start)[1] for edge in ("fall", "rise"))


def drain_levels(row, bank):
    """Drain bar height and rung end on the NMOS and PMOS sides.

    A rung end stands as far from its line track as the nearest trim bus allows, and at least one Metal2 pitch
    from it, so that the Metal2 under the via clears the track.
    """
    reach = 2 * LINE_HALF + METAL3_SPACE
    levels = {}
    for side, track, outward in (("nmos", row.start_y, -1), ("pmos", row.stop_y, 1)):
        beyond = [y for y in bank.tracks.values() if (y - track) * outward > 0]
        rung = track + outward * TRACK_TO_RUNG
        if beyond:
            rung = min(beyond, key=lambda y: abs(y - track)) - outward * reach
        if (rung - track) * outward < TRACK_TO_RUNG - 1e-9:
            raise RuntimeError(f"stage: no room for the {side} rung end between its line track and the trim buses")
        levels[side] = (round(rung + outward * RUNG_TO_BAR, 4), round(rung, 4))
    return levels


def gate_pads(lower, upper):
    """Contact pads in the gate row as (x, NMOS gates, PMOS gates), from the (left, right) spans of the gates."""
    def middle(gate):
        return (gate[0] + gate[1]) / 2

    pads = []
    lower, upper = sorted(lower), sorted(upper)
    while lower or upper:
        if lower and upper and abs(middle(lower[0]) - middle(upper[0])) <= PAIR_REACH:
            pair = (lower.pop(0), upper.pop(0))
            pads.append((round(sum(map(middle, pair)) / 2, 4), [pair[0]], [pair[1]]))
        elif lower and (not upper or middle(lower[0]) < middle(upper[0])):
            gate = lower.pop(0)
            pads.append((round(middle(gate), 4), [gate], []))
        else:
            gate = upper.pop(0)
            pads.append((round(middle(gate), 4), [], [gate]))
    for (first, _, _), (second, _, _) in zip(pads, pads[1:]):
        if second - first < 2 * POLY_HALF + GATE_SPACE - 1e-6:
            raise RuntimeError(f"stage: gate pads at {first:.3f} and {second:.3f} um stand too close")
    return pads


def _stub(canvas, x, bar, rung):
    """Metal2 from a drain bar to Via2 at a rung's end."""
    canvas.via2(x, rung, "x", "x")
    low, high = sorted((bar, rung))
    canvas.box("metal2", x - VIA_HALF, low - LINE_HALF, x + VIA_HALF, high + LINE_HALF)


def inverter(canvas, row, slot, levels):
    """Draw one inverter of any ng, l and count, and return its devices and where its output takes a label."""
    nmos, pmos = merged(slot.pair["nmos"]), merged(slot.pair["pmos"])
    lower = canvas.transistor("nmos", nmos.w, nmos.l, nmos.ng, slot.x, row.nmos_y)
    upper = canvas.transistor("pmos", pmos.w, pmos.l, pmos.ng, slot.x, row.pmos_y)

    # Tie sources to the rails
    for strip in lower.sources:
        canvas.box("metal1", strip[0], row.vss_top - 0.01, strip[2], strip[1])
    for strip in upper.sources:
        canvas.box("metal1", strip[0], strip[3], strip[2], row.vdd_bottom + 0.01)

    # Run each finger to the gate row
    gate_y = row.gate_y
    for gate in lower.gates + upper.gates:
        canvas.box("gatpoly", gate[0], min(gate[3], gate_y), gate[2], max(gate[1], gate_y))
    if slot.bridged:
        return lower, upper, _bridge(canvas, row, slot, lower, upper)
    return lower, upper, _columns(canvas, row, slot, lower, upper, levels)


def _bridge(canvas, row, slot, lower, upper):
    """Gates on a poly plate contacted left of the drain, drains on a Metal1 bar in the gate row."""
    gate_y = row.gate_y

    # Join drains on the output bar
    for strip in lower.drains:
        canvas.box("metal1", strip[0], strip[3], strip[2], gate_y + BAR_HALF)
    for strip in upper.drains:
        canvas.box("metal1", strip[0], gate_y - BAR_HALF, strip[2], strip[1])
    first = min(strip[0] for strip in lower.drains + upper.drains)
    if abs(first - CONTACT_TO_DRAIN - slot.contact_x) > 1e-6:
        raise RuntimeError(f"{slot.name}: drawn drain at {first:.3f} um differs from the plan")
    canvas.box("metal1", first, gate_y - BAR_HALF, slot.end, gate_y + BAR_HALF)

    # Join the fingers on a plate between the Activs, which keeps the path to a short device's fingers wide
    right = max(gate[2] for gate in lower.gates + upper.gates)
    bottom, top = lower.activ[3] + POLY_TO_ACTIV, upper.activ[1] - POLY_TO_ACTIV
    canvas.box("gatpoly", slot.contact_x - POLY_HALF, bottom, right + POLY_HALF, top)
    canvas.poly_contact(slot.contact_x, gate_y)
    return "metal1", first + BAR_HALF, gate_y


def _columns(canvas, row, slot, lower, upper, levels):
    """Gates contacted on every column and joined on a Metal1 bus in the gate row, drains on Metal2 bars.

    Extraction gives poly no resistance, so each column is its own island: one bar contacted at its end fed
    twelve gates through up to 150 Ohm, and no simulated figure saw it.
    """
    gate_y = row.gate_y

    # Contact each column's pad in the gate row and join the contacts
    pads = gate_pads([(g[0], g[2]) for g in lower.gates], [(g[0], g[2]) for g in upper.gates])
    if abs(pads[0][0] - slot.contact_x) > 1e-6:
        raise RuntimeError(f"{slot.name}: drawn gate at {pads[0][0]:.3f} um differs from the plan")
    half = CONT / 2
    for x, _, _ in pads:
        canvas.box("gatpoly", x - POLY_HALF, gate_y - POLY_HALF, x + POLY_HALF, gate_y + POLY_HALF)
        canvas.box("cont", x - half, gate_y - half, x + half, gate_y + half)
    canvas.box("metal1", pads[0][0] - BUS_ENDCAP, gate_y - BAR_HALF, pads[-1][0] + BUS_ENDCAP, gate_y + BAR_HALF)

    # Join each device's drains on a Metal2 bar
    bars = {}
    for side, device in (("nmos", lower), ("pmos", upper)):
        bar = levels[side][0]
        bars[side] = []
        for strip in device.drains:
            x = round((strip[0] + strip[2]) / 2, 4)
            canvas.via1(x, bar, "y", "x")
            canvas.box("metal1", strip[0], min(strip[1], bar - VIA_HALF), strip[2], max(strip[3], bar + VIA_HALF))
            bars[side].append(x)

    # Join the bars with one Metal3 rung at the last NMOS drain nearest a PMOS drain
    rung = min(reversed(bars["nmos"]), key=lambda x: min(abs(x - other) for other in bars["pmos"]))
    slot.rung = rung
    for bar, end in levels.values():
        _stub(canvas, rung, bar, end)
    ends = sorted(end for _, end in levels.values())
    canvas.box("metal3", rung - LINE_HALF, ends[0] - LINE_HALF, rung + LINE_HALF, ends[1] + LINE_HALF)

    # Run each bar over the rung, and the output's bar to its drop
    for xs in bars.values():
        xs.append(rung)
    if slot.sink in DOWN:
        bars["nmos"].append(slot.out_x)
    elif slot.sink in UP:
        bars["pmos"].append(slot.out_x)
    for side, xs in bars.items():
        bar = levels[side][0]
        canvas.box("metal2", min(xs) - VIA_HALF, bar - LINE_HALF, max(xs) + VIA_HALF, bar + LINE_HALF)
    return "metal2", min(bars["pmos"]), levels["pmos"][0]


def _link(canvas, driver, follower, gate_y):
    """Take a columned inverter's output from its Metal3 rung along the gate row to the next one's gate bus."""
    if follower.bridged or follower.x < driver.right:
        raise RuntimeError(f"stage: {driver.name} can feed only a columned inverter to its right, not {follower.name}")
    drop = follower.contact_x + NODE_STEP
    canvas.box("metal3", driver.rung - LINE_HALF, gate_y - LINE_HALF, drop + VIA_HALF, gate_y + LINE_HALF)
    canvas.via2(drop, gate_y)
    canvas.box("metal2", follower.contact_x - VIA_HALF, gate_y - LINE_HALF, drop + VIA_HALF, gate_y + LINE_HALF)
    canvas.via1(follower.contact_x, gate_y)


def _line_stub(canvas, x, gate_y, line_y):
    """Via1 in the gate row and a Metal2 stub to a line track."""
    canvas.via1(x, gate_y)
    low, high = sorted((gate_y, line_y))
    canvas.box("metal2", x - LINE_HALF, low, x + LINE_HALF, high)


def draw(layout, name, sizes):
    edge = "fall" if name.startswith("stage_fall") else "rise"
    bank = trim.plan(sizes)
    bank_cell = trim.build(layout, "trim", sizes, bank)
    row = line_row(sizes)
    width = pitch(sizes, bank)
    placed, _ = placement(sizes, edge, row_start(bank, row))
    if abs(row.height - bank.height) > 1e-6:
        raise RuntimeError(f"stage: trim bank is {bank.height:.2f} um tall and the row {row.height:.2f} um")

    canvas = Canvas(layout, name)
    canvas.place(bank_cell, 0, 0)
    print(f"stage: {name}, trim bank {bank.width:.2f} um and row to {width:.2f} um, {row.height:.2f} um tall")

    # Draw the inverters
    levels = drain_levels(row, bank)
    edges, outputs = [], {}
    for slot in placed:
        _, upper, outputs[slot.sink] = inverter(canvas, row, slot, levels)
        edges += [upper.activ[0], upper.activ[2]]
    frame(canvas, row, bank.width, width, trim.BANK_TIE)

    # Run the row's pSD into the trim bank's, to avoid a narrow gap between them
    left = min(min(edges) - 0.18, bank.psd[2])
    canvas.box("psd", left, row.pmos_y - 0.3, max(edges) + 0.18, row.pmos_y + row.pmos_height + 0.18)

    # Link tap stages in the gate row
    gate_y = row.gate_y
    by_net = {slot.source: [] for slot in placed}
    for slot in placed:
        by_net[slot.source].append(slot)
    for slot in placed:
        for follower in by_net.get(slot.sink, []):
            if slot.bridged:
                first = slot.contact_x + CONTACT_TO_DRAIN
                canvas.box("metal1", first, gate_y - BAR_HALF, follower.contact_x, gate_y + BAR_HALF)
            else:
                _link(canvas, slot, follower, gate_y)

    # Run line tracks, START under the gate row and STOP over it, from where they leave Metal3
    line_y = {"SIN": row.start_y, "TIN": row.stop_y}
    junction = snap_up(max(bank.metal2_right + METAL2_SPACE, bank.width) + VIA_HALF)
    for net_in, net_out in (DOWN, UP):
        inputs = by_net[net_in]
        driver = next(slot for slot in placed if slot.sink == net_out)
        y = line_y[net_in]
        for slot in inputs:
            _line_stub(canvas, slot.contact_x, gate_y, y)
        if driver.bridged:
            _line_stub(canvas, driver.out_x, gate_y, y)
        else:
            bar = levels["nmos" if net_in == "SIN" else "pmos"][0]
            low, high = sorted((bar, y))
            canvas.box("metal2", driver.out_x - LINE_HALF, low - LINE_HALF, driver.out_x + LINE_HALF, high + LINE_HALF)
        in_end = max(slot.contact_x for slot in inputs) + LINE_HALF
        canvas.box("metal2", junction - VIA_HALF, y - LINE_HALF, in_end, y + LINE_HALF)

        # Start the output track early enough for the Metal2 area rule where the driver stands near the edge
        out_start = min(driver.out_x - VIA_HALF, width - METAL2_AREA / (2 * LINE_HALF))
        if out_start - in_end < METAL2_SPACE - 1e-9:
            raise RuntimeError(f"stage: {net_out} track starts too close to the end of {net_in}")
        canvas.box("metal2", out_start, y - LINE_HALF, width, y + LINE_HALF)
        canvas.label("metal2", net_out, width - 0.15, y)

        # Cross the trim bank on Metal3, both lines alike, and enter at the left edge on Metal2
        canvas.box("metal2", 0, y - LINE_HALF, STUB_END, y + LINE_HALF)
        canvas.via2(STUB_VIA_X, y)
        canvas.box("metal3", STUB_VIA_X - VIA_HALF, y - LINE_HALF, junction + VIA_HALF, y + LINE_HALF)
        canvas.via2(junction, y)
        canvas.label("metal2", net_in, 0.15, y)

    # Take the trim bank's NODE up to the START stub
    canvas.via1(*bank.node_pin)

    # Continue the trim buses across the cell
    for net, y in bank.tracks.items():
        canvas.box("metal3", 0, y - LINE_HALF, width, y + LINE_HALF)
        canvas.label("metal3", net, width - 0.3, y)

    # Label tap outputs and rails
    for net in ("TAPS", "TAPT"):
        layer, x, y = outputs[net]
        canvas.label(layer, net, x, y)
    middle = (bank.width + width) / 2
    canvas.label("metal1", "VSS", middle, row.vss_top / 2)
    canvas.label("metal1", "VDD", middle, row.vdd_bottom + (row.height - row.vdd_bottom) / 2)
    return canvas.cell
