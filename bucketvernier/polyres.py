# Poly RC check
import argparse
import heapq
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)

# Conductors from poly up to Metal3, each with its label layer, joined by their cuts
CONDUCTORS = (((5, 0), (5, 25)), ((8, 0), (8, 25)), ((10, 0), (10, 25)), ((30, 0), (30, 25)))
CUTS = ((6, 0), (19, 0), (29, 0))

VACUUM_PERMITTIVITY = 8.8541878128e-12
GDS_HEADER = b"\x00\x06\x00\x02"

ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
MOS_PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
MOS_CORNERS = "libs.tech/ngspice/models/cornerMOSlv.lib"
NMOS_MODEL = "sg13g2_lv_nmos_psp"
PMOS_MODEL = "sg13g2_lv_pmos_psp"
CORNER = "mos_tt"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEPS = ((0, 1), (0, -1), (1, 0), (-1, 0))


class CheckError(Exception):
    pass


@dataclass
class Value:
    number: float
    source: str


@dataclass
class Kit:
    sheet: Value
    cox_nmos: Value
    cox_pmos: Value


@dataclass
class Figure:
    box: db.DBox
    resistance: float
    capacitance: float
    gate: db.DPoint
    gates: int
    contacts: int

    @property
    def delay_ps(self):
        return self.resistance * self.capacitance * 1e12


def positive(text, where):
    if not re.fullmatch(NUMBER, text):
        raise CheckError(f"{where}: cannot read '{text}' as a number")
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise CheckError(f"{where}: {text} is not a positive number")
    return value


def kit_lines(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit values cannot be read")
    path = Path(root) / "ihp-sg13g2" / name
    try:
        return path, path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}")


def sheet_resistance():
    path, lines = kit_lines(ITF)
    for number, line in enumerate(lines, 1):
        found = re.match(r"\s*CONDUCTOR\s+GatPoly\b[^}]*\bRPSQ\s*=\s*(\S+?)[\s}]", line)
        if found:
            where = f"{path}:{number}"
            return Value(positive(found.group(1), where), where)
    raise CheckError(f"{path} gives no RPSQ for GatPoly")


def model_parameter(path, lines, model, name):
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] == [".model"]:
            inside = words[1:2] == [model]
        elif words and not line.startswith(("+", "*")):
            inside = False
        if inside and not line.startswith("*"):
            found = re.search(rf"(?<![\w]){name}\s*=\s*('[^']*'|\S+)", line)
            if found:
                return found.group(1).strip("'"), number
    raise CheckError(f"{path} gives no {name} for {model}")


def corner_parameter(name):
    path, lines = kit_lines(MOS_CORNERS)
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] and words[0].lower() == ".lib":
            inside = words[1:2] == [CORNER]
        elif words[:1] and words[0].lower() == ".endl":
            inside = False
        elif inside and words[:2] == [".param", name]:
            found = re.match(rf"\s*\.param\s+{name}\s*=\s*(\S+)", line)
            if found:
                where = f"{path}:{number}"
                return positive(found.group(1), where), where
    raise CheckError(f"{path} sets no {name} in .LIB {CORNER}")


def oxide_capacitance(model):
    path, lines = kit_lines(MOS_PARAMETERS)
    thickness_text, thickness_line = model_parameter(path, lines, model, "toxo")
    permittivity_text, permittivity_line = model_parameter(path, lines, model, "epsroxo")
    permittivity = positive(permittivity_text, f"{path}:{permittivity_line}")

    # Apply the tt corner factor
    found = re.fullmatch(rf"({NUMBER})(?:\*(\w+))?", thickness_text)
    if not found:
        raise CheckError(f"{path}:{thickness_line}: cannot read toxo = '{thickness_text}'")
    thickness = positive(found.group(1), f"{path}:{thickness_line}")
    source = f"{path}:{thickness_line} (toxo), line {permittivity_line} (epsroxo)"
    if found.group(2):
        factor, where = corner_parameter(found.group(2))
        thickness *= factor
        source += f", {where} ({CORNER} factor {factor:g})"

    # Convert F/m2 to F/um2
    return Value(permittivity * VACUUM_PERMITTIVITY / thickness * 1e-12, source)


def read_kit():
    return Kit(sheet_resistance(), oxide_capacitance(NMOS_MODEL), oxide_capacitance(PMOS_MODEL))


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (it does not start with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell named {name}")
    return layout, cell


def layer(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def cells_inside(polygon, xs, ys):
    """Grid cells whose centres lie inside the polygon, found row by row from its vertical edges."""
    verticals = [
        (edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y))
        for edge in polygon.each_edge()
        if edge.p1.x == edge.p2.x
    ]
    column = {x: index for index, x in enumerate(xs)}
    inside = set()
    for row in range(len(ys) - 1):
        middle = ys[row] + ys[row + 1]
        crossings = sorted(x for x, low, high in verticals if 2 * low < middle < 2 * high)
        for left, right in zip(crossings[0::2], crossings[1::2]):
            inside.update((row, c) for c in range(column[left], column[right]))
    return inside


def spans(cells, count, axis, lines):
    """Extent of the unbroken run of cells through each cell, along one axis."""
    def moved(cell, index):
        return (index, cell[1]) if axis == 0 else (cell[0], index)

    extent = {}
    for cell in cells:
        if cell in extent:
            continue
        first = last = cell[axis]
        while first > 0 and moved(cell, first - 1) in cells:
            first -= 1
        while last < count - 1 and moved(cell, last + 1) in cells:
            last += 1
        for index in range(first, last + 1):
            extent[moved(cell, index)] = (lines[first], lines[last + 1])
    return extent


def path_squares(cells, contacts, xs, ys):
    """Squares of the shortest path from any contact cell to every cell."""
    columns = spans(cells, len(ys) - 1, 0, ys)
    rows = spans(cells, len(xs) - 1, 1, xs)

    def half(cell, vertical):
        if cell in contacts:
            return 0
        if vertical:
            return (ys[cell[0] + 1] - ys[cell[0]]) / 2
        return (xs[cell[1] + 1] - xs[cell[1]]) / 2

    # Take a step's width from its two cells and one more on each side, so that a finger joining a bar
    # does not count as bar width
    def squares(cell, other, step):
        vertical = step[0] != 0
        behind = (cell[0] - step[0], cell[1] - step[1])
        beyond = (other[0] + step[0], other[1] + step[1])
        window = [c for c in (behind, cell, other, beyond) if c in cells]
        extent = rows if vertical else columns
        width = min(extent[c][1] for c in window) - max(extent[c][0] for c in window)
        return (half(cell, vertical) + half(other, vertical)) / width

    distance = {cell: 0.0 for cell in contacts}
    heap = [(0.0, cell) for cell in contacts]
    while heap:
        reached, cell = heapq.heappop(heap)
        if reached > distance[cell]:
            continue
        for step in STEPS:
            other = (cell[0] + step[0], cell[1] + step[1])
            if other not in cells:
                continue
            total = reached + squares(cell, other, step)
            if total < distance.get(other, math.inf):
                distance[other] = total
                heapq.heappush(heap, (total, other))
    return distance


def polygon_figure(polygon, gates, contacts, nwell, salblock, kit, dbu):
    piece = db.Region(polygon)
    box = polygon.bbox().to_dtype(dbu)
    where = f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"
    own_gates = gates & piece
    own_contacts = contacts & piece
    if own_contacts.is_empty():
        raise CheckError(f"poly at {where} carries {own_gates.count()} gates and no contact")
    if not polygon.is_rectilinear():
        raise CheckError(f"poly at {where} has slanted edges, and the path model takes Manhattan poly only")
    if not (salblock & piece).is_empty():
        raise CheckError(f"poly at {where} runs under SalBlock, where GatPoly is not {kit.sheet.number:g} Ohm/sq")

    # Sum gate capacitance, PMOS in NWell. Thick-oxide gates count at the thin oxide, which overstates them.
    pmos_area = (own_gates & nwell).area() * dbu**2
    nmos_area = own_gates.area() * dbu**2 - pmos_area
    capacitance = nmos_area * kit.cox_nmos.number + pmos_area * kit.cox_pmos.number

    # Grid the polygon at every vertex
    shapes = [polygon, *own_gates.each(), *own_contacts.each()]
    xs = sorted({point.x for shape in shapes for edge in shape.each_edge() for point in (edge.p1, edge.p2)})
    ys = sorted({point.y for shape in shapes for edge in shape.each_edge() for point in (edge.p1, edge.p2)})
    cells = cells_inside(polygon, xs, ys)
    contact_cells = set().union(*(cells_inside(contact, xs, ys) for contact in own_contacts.each())) & cells

    # Walk out from the contacts
    distance = path_squares(cells, contact_cells, xs, ys)

    # Average the path over each gate
    worst, worst_gate = -1.0, None
    for gate in own_gates.each():
        area = total = 0.0
        for row, column in cells_inside(gate, xs, ys):
            if (row, column) not in distance:
                raise CheckError(f"poly at {where} has a gate that no contact reaches through the poly")
            size = (xs[column + 1] - xs[column]) * (ys[row + 1] - ys[row])
            area += size
            total += size * distance[(row, column)]
        if total / area > worst:
            worst, worst_gate = total / area, gate
    resistance = worst * kit.sheet.number
    return Figure(box, resistance, capacitance, worst_gate.bbox().center().to_dtype(dbu),
                  own_gates.count(), own_contacts.count())


def net_poly(layout, cell, net):
    """Poly of the cell that is wired, through contacts and metal, to a label named net."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors, cuts = [], []
    for index, (drawn, label) in enumerate(CONDUCTORS):
        region = extractor.make_layer(layout.layer(*drawn), f"conductor{index}")
        text = extractor.make_text_layer(layout.layer(*label), f"label{index}")
        extractor.connect(region)
        extractor.connect(region, text)
        conductors.append(region)
    for index, drawn in enumerate(CUTS):
        cut = extractor.make_layer(layout.layer(*drawn), f"cut{index}")
        extractor.connect(cut)
        extractor.connect(conductors[index], cut)
        extractor.connect(cut, conductors[index + 1])
        cuts.append(cut)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    found = circuit.net_by_name(net) if circuit is not None else None
    if found is None:
        raise CheckError(f"cell {cell.name} has no net labelled {net}")
    return extractor.shapes_of_net(found, conductors[0], True)


def check(path, name, kit, net=None):
    """Worst poly polygon of a cell: its largest contact-to-gate resistance times all the gate capacitance on it.

    Each step between neighbouring grid cells counts the sheet resistance times the distance between their centres
    over the poly width common to both cells and the next one out on each side; contacts are ideal, and a gate takes
    the mean of its path over its area, which for a gate fed from one end is the path to its middle.
    """
    layout, cell = read_cell(path, name)
    print(f"polyres: read {path}, cell {name}")

    # Find gates and poly contacts
    poly = layer(layout, cell, GATPOLY).merged()
    activ = layer(layout, cell, ACTIV)
    gates = (poly & activ).merged()
    contacts = (layer(layout, cell, CONT) & poly) - activ
    nwell = layer(layout, cell, NWELL)
    salblock = layer(layout, cell, SALBLOCK)
    gated = list(poly.interacting(gates).each())
    print(f"polyres: {poly.count()} poly polygons, {len(gated)} with gates; "
          f"{gates.count()} gates, {contacts.count()} poly contacts")
    if gates.is_empty():
        raise CheckError(f"{path}: cell {name} has no gates (GatPoly over Activ)")

    # Keep the poly of one net
    if net is not None:
        wired = net_poly(layout, cell, net)
        gated = [polygon for polygon in gated if not (db.Region(polygon) & wired).is_empty()]
        print(f"polyres: {len(gated)} gated poly polygons on net {net}")
        if not gated:
            raise CheckError(f"no gated poly of {name} is wired to net {net}")

    # Rate each gated polygon
    figures = [polygon_figure(polygon, gates, contacts, nwell, salblock, kit, layout.dbu) for polygon in gated]
    worst = max(figures, key=lambda figure: figure.delay_ps)
    if not math.isfinite(worst.delay_ps):
        raise CheckError(f"the poly RC of {name} came out as {worst.delay_ps}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucketvernier.polyres",
                                     description="Check the largest poly RC from a contact to the gates it feeds.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--limit-ps", type=float, required=True)
    parser.add_argument("--net", help="judge only the poly wired to this labelled net")
    args = parser.parse_args(argv)

    try:
        if not (math.isfinite(args.limit_ps) and args.limit_ps > 0):
            raise CheckError(f"--limit-ps {args.limit_ps} is not a positive number")
        kit = read_kit()
        print(f"polyres: GatPoly {kit.sheet.number:g} Ohm/sq from {kit.sheet.source}")
        print(f"polyres: NMOS oxide {kit.cox_nmos.number * 1e15:.3f} fF/um2 from {kit.cox_nmos.source}")
        print(f"polyres: PMOS oxide {kit.cox_pmos.number * 1e15:.3f} fF/um2 from {kit.cox_pmos.source}")
        worst = check(args.gds, args.cell, kit, args.net)
    except CheckError as error:
        print(f"polyres: error: {error}", file=sys.stderr)
        return 2

    box = worst.box
    print(f"poly_rc_ps = {worst.delay_ps:.5g}")
    print(f"worst polygon: ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um, "
          f"{worst.resistance:.1f} Ohm to the gate at ({worst.gate.x:.3f}, {worst.gate.y:.3f}) um, "
          f"{worst.capacitance * 1e15:.3f} fF on {worst.gates} gates, {worst.contacts} contacts")
    if worst.delay_ps <= args.limit_ps:
        print(f"polyres: pass, at or under {args.limit_ps:g} ps")
        return 0
    print(f"polyres: fail, over {args.limit_ps:g} ps")
    return 1


if __name__ == "__main__":
    sys.exit(main())
