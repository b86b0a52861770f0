#!/usr/bin/env python3
# First sizing sweep of the vernier stage
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bucketvernier import design, netlist  # noqa: E402

KIT = "ihp-sg13g2"
CORNERS = {
    "tt": ("mos_tt", 1.2, 25),
    "ss": ("mos_ss", 1.08, 125),
    "ff": ("mos_ff", 1.32, -40),
}
BAND = (10.25, 10.8)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
WORKERS = 3


class SimulationError(RuntimeError):
    pass


def kit_dir():
    return design.pdk_root() / KIT / "libs.tech" / "ngspice"


def toml_text(sizes):
    lines = [f'kit = "{sizes["kit"]}"']
    for section, names in design.SECTIONS.items():
        for name in names:
            device = sizes[section][name]
            lines += [
                "",
                f"[{section}.{name}]",
                f"w = {device.w:g}",
                f"l = {device.l:g}",
                f"ng = {device.ng}",
                f"count = {device.count}",
            ]
    return "\n".join(lines) + "\n"


def with_changes(sizes, changes):
    """Return sizes with {"section.name": {field: value}} applied, checked as a design file."""
    table = {"kit": sizes["kit"]}
    for section, names in design.SECTIONS.items():
        table[section] = {}
        for name in names:
            device = sizes[section][name]
            fields = dict(w=device.w, l=device.l, ng=device.ng, count=device.count)
            fields.update(changes.get(f"{section}.{name}", {}))
            table[section][name] = fields
    text = toml_text_from_table(table)
    return design.parse(text, "candidate sizes")


def toml_text_from_table(table):
    lines = [f'kit = "{table["kit"]}"']
    for section, names in design.SECTIONS.items():
        for name in names:
            fields = table[section][name]
            lines += ["", f"[{section}.{name}]"]
            lines += [f"w = {round(fields['w'], 2):g}", f"l = {round(fields['l'], 2):g}"]
            lines += [f"ng = {fields['ng']}", f"count = {fields['count']}"]
    return "\n".join(lines) + "\n"


def simulate(deck, sizes, corner, folder, seed=1, mismatch=False, params=None):
    """Run one deck the way signoff does and return its figures, name -> list of values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = "\n".join(netlist.subckt(cell, sizes) for cell in netlist.CELLS)
    (folder / "cells.spice").write_text(cells)

    # Header as signoff writes it, then the deck without its title
    library, vdd, temp = CORNERS[corner]
    if mismatch:
        library += "_mismatch"
    header = [
        f"* first sizing, {corner}",
        f".lib {kit_dir() / 'models' / 'cornerMOSlv.lib'} {library}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".include cells.spice",
    ]
    body = deck.split("\n", 1)[1]
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    if extra:
        body = body.replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    shutil.copy(kit_dir() / ".spiceinit", folder / ".spiceinit")

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|error:|failed!", log, re.MULTILINE):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1), []).append(value)
    return figures
