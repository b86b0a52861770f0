# Cell schematic writer
from pathlib import Path

from . import design as designfile

TRIM_BITS = 5
TRIM_PORTS = " ".join(f"TRIM{bit}" for bit in range(TRIM_BITS))
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

PORTS = {
    "trim_fall": f"NODE {TRIM_PORTS} VSS",
    "trim_rise": f"NODE {TRIM_PORTS} VSS",
    "stage_fall": f"SIN TIN SOUT TOUT {TRIM_PORTS} TAPS TAPT VDD VSS",
    "stage_rise": f"SIN TIN SOUT TOUT {TRIM_PORTS} TAPS TAPT VDD VSS",
    "arb_nand": "A B Q QN VDD VSS",
    "arb_nor": "A B Q QN VDD VSS",
}
CELLS = tuple(PORTS)


def fmt(value):
    return f"{value:.6g}u"


class Writer:
    def __init__(self):
        self.lines = []

    def device(self, name, drain, gate, source, bulk, model, device):
        # Repeat the instance for each count, never m=
        for index in range(device.count):
            suffix = f"_{index}" if device.count > 1 else ""
            self.lines.append(
                f"XM{name}{suffix} {drain} {gate} {source} {bulk} {model} "
                f"w={fmt(device.w)} l={fmt(device.l)} ng={device.ng}"
            )

    def inverter(self, name, node_in, node_out, pair):
        self.device(f"{name}N", node_out, node_in, "VSS", "VSS", NMOS, pair["nmos"])
        self.device(f"{name}P", node_out, node_in, "VDD", "VDD", PMOS, pair["pmos"])

    def instance(self, name, nets, cell):
        self.lines.append(f"X{name} {' '.join(nets)} {cell}")


def trim_bank(sizes, edge):
    writer = Writer()
    unit = sizes["trim"][f"cap_{edge}"]
    switch = sizes["trim"]["switch"]
    for bit in range(TRIM_BITS):
        weight = 2**bit
        writer.device(f"C{bit}", f"SW{bit}", "NODE", f"SW{bit}", "VSS", NMOS, unit.scaled(weight))
        writer.device(f"S{bit}", f"SW{bit}", f"TRIM{bit}", "VSS", "VSS", NMOS, switch.scaled(weight))
    return writer.lines


def stage(sizes, edge):
    writer = Writer()
    writer.inverter("START", "SIN", "SOUT", sizes["start"])
    writer.inverter("STOP", "TIN", "TOUT", sizes["stop"])

    # Dummies: each node carries a copy of the other line's inverter
    writer.inverter("DUMS", "SIN", "DUMS", sizes["stop"])
    writer.inverter("DUMT", "TIN", "DUMT", sizes["start"])

    # Tap buffers, so that every tap rises
    if edge == "fall":
        writer.inverter("TAPS", "SIN", "TAPS", sizes["tap"])
        writer.inverter("TAPT", "TIN", "TAPT", sizes["tap"])
    else:
        writer.inverter("TAPS1", "SIN", "TAPSB", sizes["tap"])
        writer.inverter("TAPS2", "TAPSB", "TAPS", sizes["tap"])
        writer.inverter("TAPT1", "TIN", "TAPTB", sizes["tap"])
        writer.inverter("TAPT2", "TAPTB", "TAPT", sizes["tap"])

    writer.instance("TRIM", ["SIN", *TRIM_PORTS.split(), "VSS"], f"trim_{edge}")
    return writer.lines


def arbiter_nand(sizes):
    gate = sizes["nand"]
    writer = Writer()

    # Cross-coupled NAND latch, idle with both inputs low
    for side, request, other, out in (("1", "A", "O2", "O1"), ("2", "B", "O1", "O2")):
        writer.device(f"LP{side}A", out, request, "VDD", "VDD", PMOS, gate["pmos"])
        writer.device(f"LP{side}B", out, other, "VDD", "VDD", PMOS, gate["feedback_pmos"])
        writer.device(f"LN{side}A", out, request, f"X{side}", "VSS", NMOS, gate["nmos"])
        writer.device(f"LN{side}B", f"X{side}", other, "VSS", "VSS", NMOS, gate["feedback_nmos"])

    # Filter: a grant rises only once its latch node is below the other by a threshold
    for side, own, other, grant in (("1", "O1", "O2", "Q"), ("2", "O2", "O1", "QN")):
        writer.device(f"FP{side}", grant, own, other, "VDD", PMOS, gate["filter_pmos"])
        writer.device(f"FN{side}", grant, own, "VSS", "VSS", NMOS, gate["filter_nmos"])
    return writer.lines


def arbiter_nor(sizes):
    gate = sizes["nor"]
    writer = Writer()

    # Cross-coupled NOR latch, idle with both inputs high
    # The feedback PMOS sits on the supply side, so that the series node is held at VDD
    # while idle instead of floating, and the request PMOS switches next to the output.
    for side, request, other, out in (("1", "A", "O2", "O1"), ("2", "B", "O1", "O2")):
        writer.device(f"LP{side}B", f"X{side}", other, "VDD", "VDD", PMOS, gate["feedback_pmos"])
        writer.device(f"LP{side}A", out, request, f"X{side}", "VDD", PMOS, gate["pmos"])
        writer.device(f"LN{side}A", out, request, "VSS", "VSS", NMOS, gate["nmos"])
        writer.device(f"LN{side}B", out, other, "VSS", "VSS", NMOS, gate["feedback_nmos"])

    # Filter: a low grant needs its latch node above the other by a threshold
    for side, own, other, grant in (("1", "O1", "O2", "G1"), ("2", "O2", "O1", "G2")):
        writer.device(f"FP{side}", grant, own, "VDD", "VDD", PMOS, gate["filter_pmos"])
        writer.device(f"FN{side}", grant, own, other, "VSS", NMOS, gate["filter_nmos"])

    # Output inverters, so that Q rises when A wins in both flavours
    for side, grant, out in (("1", "G1", "Q"), ("2", "G2", "QN")):
        writer.device(f"ON{side}", out, grant, "VSS", "VSS", NMOS, gate["out_nmos"])
        writer.device(f"OP{side}", out, grant, "VDD", "VDD", PMOS, gate["out_pmos"])
    return writer.lines


BODIES = {
    "trim_fall": lambda sizes: trim_bank(sizes, "fall"),
    "trim_rise": lambda sizes: trim_bank(sizes, "rise"),
    "stage_fall": lambda sizes: stage(sizes, "fall"),
    "stage_rise": lambda sizes: stage(sizes, "rise"),
    "arb_nand": arbiter_nand,
    "arb_nor": arbiter_nor,
}


def subckt(cell, sizes):
    body = BODIES[cell](sizes)
    return "\n".join([f".subckt {cell} {PORTS[cell]}", *body, ".ends", ""])


def write_all(design_path, out_dir):
    sizes = designfile.load(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = out_dir / f"{cell}.spice"
        text = f"* {cell}, written by bucketvernier netlist from {Path(design_path).name}\n"
        text += subckt(cell, sizes)
        path.write_text(text)
        written.append(path)
    return written
