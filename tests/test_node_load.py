# Node load against a hand calculation
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bucketvernier import design, netlist

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "node_load.sp"

# Oxide capacitance from the kit's toxo (2.24 nm NMOS, 1.97 nm PMOS) and epsroxo 3.9
COX_NMOS_FF_UM2 = 3.9 * 8.854e-3 / 2.2404e-3
COX_PMOS_FF_UM2 = 3.9 * 8.854e-3 / 1.9704e-3


def hand_load(sizes):
    """Oxide capacitance of every gate on a falling START node, in fF."""
    gates = [
        (sizes["start"]["nmos"], COX_NMOS_FF_UM2),
        (sizes["start"]["pmos"], COX_PMOS_FF_UM2),
        (sizes["stop"]["nmos"], COX_NMOS_FF_UM2),
        (sizes["stop"]["pmos"], COX_PMOS_FF_UM2),
        (sizes["tap"]["nmos"], COX_NMOS_FF_UM2),
        (sizes["tap"]["pmos"], COX_PMOS_FF_UM2),
    ]
    return sum(device.w * device.l * device.count * cox for device, cox in gates)


def simulate(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the node load cannot be simulated")
    root = Path(design.pdk_root())
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    cells = netlist.write_all(ROOT / "design" / "coarse_tdc.toml", tmp_path / "cells")
    header = [
        "* node load run at tt",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".param vdd=1.2",
        ".temp 25",
        *[f".include {path}" for path in cells],
    ]
    body = DECK.read_text().splitlines()[1:]
    (tmp_path / "run.sp").write_text("\n".join(header + body) + "\n")
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
    if result.returncode != 0 or "node_load_ff" not in figures or "ref_ff" not in figures:
        pytest.fail(f"ngspice failed or printed no figure:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return float(figures["node_load_ff"]), float(figures["ref_ff"])


def test_node_load_matches_hand_calculation(tmp_path):
    sizes = design.load(ROOT / "design" / "coarse_tdc.toml")
    load, reference = simulate(tmp_path)
    hand = hand_load(sizes)
    print(f"reference capacitor {reference:.2f} fF (hand: 25 fF)")
    print(f"node load {load:.1f} fF, oxide capacitance of its gates {hand:.1f} fF, ratio {load / hand:.2f}")

    # Q = C V on a plain capacitor
    assert reference == pytest.approx(25.0, rel=0.005)

    # Gates dominate the node; depletion and overlap move it well within a factor of 2
    assert 0.7 < load / hand < 1.4
