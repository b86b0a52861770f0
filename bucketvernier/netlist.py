# Cell schematic writer
from pathlib import Path

from . import design as designfile

TRIM_BITS = 5
TRIM_PORTS = " ".join(f"TRIM{bit}" for bit in range(TRIM_BITS))
TRIMB_PORTS = " ".join(f"TRIMB{bit}" for bit in range(TRIM_BITS))
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

PORTS = {
    "trim": f"NODE {TRIM_PORTS} {TRIMB_PORTS} VDD VSS",
    "stage_fall": f"SIN TIN SOUT TOUT {TRIM_PORTS} {TRIMB_PORTS} TAPS TAPT VDD VSS",
    "stage_rise": f"SIN TIN SOUT TOUT {TRIM_PORTS} {TRIMB_PORTS} TAPS TAPT VDD VSS",
    "arb_nand": "A B Q QN VDD VSS",
}

# The stage cells again under a second name, signed off on Magic's netlist finger by finger for the
# stage Monte Carlo, while the names above take the merged netlist
PORTS["stage_fall_mc"] = PORTS["stage_fall"]
PORTS["stage_rise_mc"] = PORTS["stage_rise"]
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


def trim_bank(sizes):
    trim = sizes["trim"]
    writer = Writer()
    for bit in range(TRIM_BITS):
        # NMOS capacitor, its diffusion pulled to VSS when the bit is set and held at VDD when not. The
        # hold scales with the bit too: a hold of one size lets a large bit's diffusion follow the node.
        writer.device(f"CN{bit}", f"SN{bit}", "NODE", f"SN{bit}", "VSS", NMOS, trim["ncap"].bit(bit))
        writer.device(f"SN{bit}", f"SN{bit}", f"TRIM{bit}", "VSS", "VSS", NMOS, trim["nswitch"].bit(bit))
        writer.device(f"HN{bit}", f"SN{bit}", f"TRIM{bit}", "VDD", "VDD", PMOS, trim["nhold"].bit(bit))

        # PMOS capacitor, the mirror image on TRIMB
        writer.device(f"CP{bit}", f"SP{bit}", "NODE", f"SP{bit}", "VDD", PMOS, trim["pcap"].bit(bit))
        writer.device(f"SP{bit}", f"SP{bit}", f"TRIMB{bit}", "VDD", "VDD", PMOS, trim["pswitch"].bit(bit))
        writer.device(f"HP{bit}", f"SP{bit}", f"TRIMB{bit}", "VSS", "VSS", NMOS, trim["phold"].bit(bit))
    return writer.lines


def stage(sizes, edge):
    writer = Writer()
    writer.inverter("START", "SIN", "SOUT", sizes["start"])
    writer.inverter("STOP", "TIN", "TOUT", sizes["stop"])

    # Dummies: each node carries a copy of the other line's inverter
    writer.inverter("DUMS", "SIN", "DUMS", sizes["stop"])
    writer.inverter("DUMT", "TIN", "DUMT", sizes["start"])

    # Tap buffers, so that every tap rises; they also drive the arbiter
    if edge == "fall":
        writer.inverter("TAPS", "SIN", "TAPS", sizes["tap"])
        writer.inverter("TAPT", "TIN", "TAPT", sizes["tap"])
    else:
        writer.inverter("TAPS1", "SIN", "TAPSB", sizes["tap"])
        writer.inverter("TAPS2", "TAPSB", "TAPS", sizes["relay"])
        writer.inverter("TAPT1", "TIN", "TAPTB", sizes["tap"])
        writer.inverter("TAPT2", "TAPTB", "TAPT", sizes["relay"])

    writer.instance("TRIM", ["SIN", *TRIM_PORTS.split(), *TRIMB_PORTS.split(), "VDD", "VSS"], "trim")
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


BODIES = {
    "trim": trim_bank,
    "stage_fall": lambda sizes: stage(sizes, "fall"),
    "stage_rise": lambda sizes: stage(sizes, "rise"),
    "arb_nand": arbiter_nand,
    "stage_fall_mc": lambda sizes: stage(sizes, "fall"),
    "stage_rise_mc": lambda sizes: stage(sizes, "rise"),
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
