# Arbiter time constant against a small-signal estimate
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bucketvernier import arbiterfigures, design, netlist

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def run(tmp_path, name, body, control):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the arbiter cannot be simulated")
    models = design.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = tmp_path / name
    folder.mkdir()
    deck = [f"* arbiter {name} at tt", f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt", ".temp 25",
            f".param vdd={VDD}", body, ".control", "set num_threads=1", control, ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return figures


@pytest.fixture(scope="module")
def sizes():
    return design.load(ROOT / "design" / "coarse_tdc.toml")


def small_signal_tau(tmp_path, sizes):
    """Node capacitance over the net transconductance of the latch, both inputs high, at its metastable point."""
    devices = "\n".join(netlist.arbiter_nand(sizes))
    body = f"""{devices}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Va A 0 {{vdd}}
Vb B 0 {{vdd}}
Cq Q 0 2f
Cqn QN 0 2f
Vshort O1 O2 0"""
    bias = run(tmp_path, "bias", body, "op\nlet metastable = v(O1)\nprint metastable")["metastable"]

    # Drive the two latch nodes in opposite phase at the metastable point; Y is the current into O1 per volt
    drive = body.replace("Vshort O1 O2 0", f"Vo1 O1 0 dc {bias} ac 1\nVo2 O2 0 dc {bias} ac 1 180")
    found = run(tmp_path, "ac", drive, "ac lin 1 1e9 1e9\nlet conductance = real(-i(Vo1))\n"
                "let susceptance = imag(-i(Vo1))\nprint conductance\nprint susceptance")
    capacitance = found["susceptance"] / (2 * math.pi * 1e9)
    gain = -found["conductance"]
    print(f"metastable point {bias:.3f} V, node capacitance {capacitance * 1e15:.2f} fF, "
          f"net transconductance {gain * 1e3:.3f} mS")
    return capacitance / gain


def decision_tau(tmp_path, sizes):
    """Time constant from decision times at 1 ps and 4 ps either side, with the bench's arithmetic."""
    lines = [netlist.subckt("arb_nand", sizes), "Vdd vdd 0 {vdd}"]
    skews = (1.0, 4.0, -1.0, -4.0)
    for index, skew in enumerate(skews):
        late_a, late_b = max(0.0, -skew), max(0.0, skew)
        lines.append(f"Va{index} a{index} 0 pwl(0 0 {100 + late_a}p 0 {115 + late_a}p {{vdd}})")
        lines.append(f"Vb{index} b{index} 0 pwl(0 0 {100 + late_b}p 0 {115 + late_b}p {{vdd}})")
        lines.append(f"X{index} a{index} b{index} q{index} qn{index} vdd 0 arb_nand")
        lines.append(f"Cq{index} q{index} 0 2f\nCqn{index} qn{index} 0 2f")
    control = ["tran 0.2p 3n 0 1p"]
    for index, skew in enumerate(skews):
        winner = "q" if skew > 0 else "qn"
        later = 107.5 + abs(skew)
        control.append(f"meas tran w{index} when v({winner}{index})=0.6 rise=1")
        control.append(f"let time{index} = 1e12*w{index} - {later}\nprint time{index}")
    found = run(tmp_path, "decision", "\n".join(lines), "\n".join(control))
    record = "".join(f"decision node={node} skew={skew} time={found[f'time{index}']}\n"
                     for node in ("3", "4") for index, skew in enumerate(skews))
    return arbiterfigures.figures(*arbiterfigures.parse(record + "step step=10.5\n"))["tau_ps"] * 1e-12


def test_time_constant_matches_small_signal_estimate(tmp_path, sizes):
    hand = small_signal_tau(tmp_path, sizes)
    bench = decision_tau(tmp_path, sizes)
    print(f"time constant: {bench * 1e12:.1f} ps from decision times, {hand * 1e12:.1f} ps from C over gm")
    assert hand > 0
    assert 0.7 < bench / hand < 1.4
