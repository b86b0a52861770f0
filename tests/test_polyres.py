# Poly RC check tests
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bucketvernier import polyres

ROOT = Path(__file__).resolve().parents[1]
LIMIT_PS = 0.1025

# Kit values written out: GatPoly RPSQ in sg13g2_typ.itf, toxo and epsroxo of the lv model cards at tt
SHEET = 7.0
COX_NMOS = 3.9 * 8.8541878128e-12 / 2.2404e-9 * 1e-12
COX_PMOS = 3.9 * 8.8541878128e-12 / 1.9704e-9 * 1e-12

# Test bars are as wide as their contact, so the path is exact: contact edge to the middle of the gate
BAR = 0.16
GATE = 1.0


def draw(path, bars, name="top", contact=True, well=False):
    """Poly bars from (x, y) of the given lengths, contacted at the left end, with a gate at the right end."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(pair, left, bottom, right, top):
        cell.shapes(layout.layer(*pair)).insert(db.DBox(left, bottom, right, top))

    for x, y, length in bars:
        box(polyres.GATPOLY, x, y, x + length, y + BAR)
        box(polyres.ACTIV, x + length - GATE, y - 0.3, x + length + 0.3, y + BAR + 0.3)
        if contact:
            box(polyres.CONT, x, y, x + BAR, y + BAR)
        if well:
            box(polyres.NWELL, x + length - GATE - 0.5, y - 0.8, x + length + 0.8, y + BAR + 0.8)
    layout.write(str(path))
    return path


def hand_ps(length, cox=COX_NMOS):
    squares = (length - BAR - GATE / 2) / BAR
    return SHEET * squares * cox * GATE * BAR * 1e12


def run(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "bucketvernier.polyres", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def figure(done):
    found = re.search(r"^poly_rc_ps = (\S+)$", done.stdout, re.M)
    return float(found.group(1)) if found else None


@pytest.fixture(scope="module")
def kit():
    values = polyres.read_kit()
    print("kit", values)
    return values


def test_kit_values(kit):
    print(f"GatPoly {kit.sheet.number} Ohm/sq, NMOS {kit.cox_nmos.number * 1e15:.3f} fF/um2, "
          f"PMOS {kit.cox_pmos.number * 1e15:.3f} fF/um2")
    assert kit.sheet.number == SHEET
    assert kit.cox_nmos.number == pytest.approx(COX_NMOS, rel=1e-9)
    assert kit.cox_pmos.number == pytest.approx(COX_PMOS, rel=1e-9)


def test_bar_matches_hand_calculation(tmp_path, kit):
    # 20.16 um bar, 0.16 um wide: 19.5 um from the contact edge to the gate middle is 121.875 squares,
    # 853.1 Ohm; the 1.0 x 0.16 um gate at 15.41 fF/um2 is 2.466 fF; 853.1 Ohm x 2.466 fF = 2.104 ps
    path = draw(tmp_path / "bar.gds", [(0, 0, 20.16)])
    result = polyres.check(path, "top", kit)
    print(f"bar: {result.resistance:.2f} Ohm, {result.capacitance * 1e15:.4f} fF, {result.delay_ps:.4f} ps")
    assert result.resistance == pytest.approx(853.125, rel=1e-6)
    assert result.capacitance * 1e15 == pytest.approx(2.4661, rel=1e-4)
    assert result.delay_ps == pytest.approx(2.1039, rel=1e-3)


def test_pmos_gate_takes_pmos_oxide(tmp_path, kit):
    # The same bar with its gate in NWell: 17.525 fF/um2, 2.804 fF, 2.392 ps
    path = draw(tmp_path / "pmos.gds", [(0, 0, 20.16)], well=True)
    result = polyres.check(path, "top", kit)
    print(f"pmos bar: {result.capacitance * 1e15:.4f} fF, {result.delay_ps:.4f} ps")
    assert result.delay_ps == pytest.approx(hand_ps(20.16, COX_PMOS), rel=1e-6)
    assert result.delay_ps == pytest.approx(2.3922, rel=1e-3)


@pytest.mark.parametrize("length, status", [(1.605, 0), (1.615, 1)], ids=["under", "over"])
def test_limit(tmp_path, length, status):
    # 0.945 um and 0.955 um of path give 0.1020 ps and 0.1030 ps against 0.1025 ps
    expected = hand_ps(length)
    print(f"bar of {length} um, hand figure {expected:.5f} ps against {LIMIT_PS} ps")
    assert (expected > LIMIT_PS) == bool(status)
    assert abs(expected / LIMIT_PS - 1) < 0.01
    done = run(draw(tmp_path / "bar.gds", [(0, 0, length)]), "top", "--limit-ps", LIMIT_PS)
    assert done.returncode == status
    assert figure(done) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("bars", [[(0, 0, 20.16), (0, 2, 5.16)], [(0, 0, 5.16), (0, 2, 20.16)]],
                         ids=["long first", "short first"])
def test_worst_polygon_is_found_in_either_order(tmp_path, kit, bars):
    print("bars (x, y, length):", bars)
    result = polyres.check(draw(tmp_path / "two.gds", bars), "top", kit)
    long_y = next(y for x, y, length in bars if length == 20.16)
    print(f"worst {result.delay_ps:.4f} ps at {result.box}")
    assert result.delay_ps == pytest.approx(hand_ps(20.16), rel=1e-6)
    assert result.box.bottom == pytest.approx(long_y)
    assert result.box.right == pytest.approx(20.16)


def write_garbage(path):
    path.write_bytes(bytes(range(256)) * 8)
    return path


def write_noise_after_header(path):
    path.write_bytes(polyres.GDS_HEADER + bytes([0x02, 0x58]) + b"\xff\x13\x00\x07" * 64)
    return path


def write_truncated(path):
    draw(path, [(0, 0, 20.16)])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


@pytest.mark.parametrize("broken", [write_garbage, write_noise_after_header, write_truncated],
                         ids=["garbage", "noise after header", "truncated"])
def test_garbled_file_fails(tmp_path, broken):
    print("file:", broken.__name__)
    done = run(broken(tmp_path / "broken.gds"), "top", "--limit-ps", LIMIT_PS)
    assert done.returncode not in (0, 1)
    assert figure(done) is None
    assert "error" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.gds", "top", "--limit-ps", LIMIT_PS)
    assert done.returncode not in (0, 1)
    assert figure(done) is None
    assert "no such file" in done.stderr


def test_missing_cell_fails(tmp_path):
    done = run(draw(tmp_path / "bar.gds", [(0, 0, 20.16)]), "trim", "--limit-ps", LIMIT_PS)
    assert done.returncode not in (0, 1)
    assert figure(done) is None
    assert "no cell named trim" in done.stderr


def test_gates_without_contact_fail(tmp_path):
    done = run(draw(tmp_path / "floating.gds", [(0, 0, 20.16)], contact=False), "top", "--limit-ps", LIMIT_PS)
    assert done.returncode not in (0, 1)
    assert figure(done) is None
    assert "no contact" in done.stderr


def test_cell_without_gates_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*polyres.GATPOLY)).insert(db.Box(0, 0, 5000, 160))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    done = run(path, "top", "--limit-ps", LIMIT_PS)
    assert done.returncode not in (0, 1)
    assert figure(done) is None
    assert "no gates" in done.stderr


def label_bar(path, bars, labelled):
    """Bars as in draw(), the one at index labelled tied by Metal1 over its contact to a label NODE."""
    draw(path, bars)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    x, y, _ = bars[labelled]
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(x - 0.05, y - 0.05, x + BAR + 0.05, y + BAR + 0.05))
    cell.shapes(layout.layer(8, 25)).insert(db.DText("NODE", db.DTrans(x + BAR / 2, y + BAR / 2)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("labelled", [0, 1])
def test_net_keeps_only_its_own_poly(tmp_path, kit, labelled):
    # The short bar is under the limit and the long one far over; only the labelled one is judged
    bars = [(0.0, 0.0, 2.0), (0.0, 5.0, 20.16)]
    path = label_bar(tmp_path / "net.gds", bars, labelled)
    done = run(path, "top", "--limit-ps", LIMIT_PS, "--net", "NODE")
    length = bars[labelled][2]
    assert figure(done) == pytest.approx(hand_ps(length), rel=1e-3)
    assert done.returncode == (0 if hand_ps(length) <= LIMIT_PS else 1)


def test_missing_net_fails(tmp_path, kit):
    path = draw(tmp_path / "plain.gds", [(0.0, 0.0, 2.0)])
    done = run(path, "top", "--limit-ps", LIMIT_PS, "--net", "NODE")
    assert done.returncode == 2
    assert figure(done) is None
