# Finger merge check tests
from pathlib import Path

import pytest

from bucketvernier import mergecheck

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "coarse_tdc.limits.toml"


def write_waves(path, rows=None, names=None):
    """A wrdata file in which every node rises at 500 ps and falls at 2500 ps, at 1.2 V."""
    names = names or [f"v({node})" for node in mergecheck.NODES]
    rows = rows or [(0.0, 0.0), (1e-9, 1.2), (2e-9, 1.2), (3e-9, 0.0)]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join([f"{moment:.12e}"] + [f"{level:.12e}"] * len(names)) for moment, level in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Limit

@pytest.mark.parametrize("start", [140.0, 665.2, 2999.9])
def test_difference_of_the_limit_passes(start):
    largest, problems = mergecheck.compare({"s1": [start]}, {"s1": [start + 0.1]})
    print(f"{start} ps: largest {largest:.6f} ps, {problems}")
    assert problems == []
    assert largest == pytest.approx(0.1)


@pytest.mark.parametrize("start", [140.0, 665.2, 2999.9])
def test_difference_past_the_limit_fails(start):
    largest, problems = mergecheck.compare({"s1": [start]}, {"s1": [start + 0.1001]})
    print(f"{start} ps: largest {largest:.6f} ps, {problems}")
    assert len(problems) == 1 and problems[0].startswith("s1: 1 of 1 crossings more than 0.1 ps apart")
    assert largest == pytest.approx(0.1001)


# Largest difference

@pytest.mark.parametrize("shifts", [(0.03, -0.08), (-0.08, 0.03), (0.08, -0.03), (-0.03, 0.08)])
def test_largest_difference_in_any_order_and_sign(shifts):
    first = {"t1": [164.4, 665.2]}
    second = {"t1": [164.4 + shifts[0], 665.2 + shifts[1]]}
    largest, problems = mergecheck.compare(first, second)
    assert problems == []
    assert largest == pytest.approx(0.08)


@pytest.mark.parametrize("shifts", [(0.3, -0.05), (-0.05, 0.3), (-0.3, 0.05), (0.05, -0.3)])
def test_largest_difference_across_nodes(shifts):
    first = {"s1": [140.2], "t1": [164.4]}
    second = {"s1": [140.2 + shifts[0]], "t1": [164.4 + shifts[1]]}
    largest, problems = mergecheck.compare(first, second)
    print(largest, problems)
    assert largest == pytest.approx(0.3)
    assert len(problems) == 1 and "the largest by 0.300 ps" in problems[0]


# Counts and nodes

@pytest.mark.parametrize("second", [[164.4], [164.4, 665.2, 700.0]])
def test_different_crossing_count_fails(second):
    _, problems = mergecheck.compare({"t1": [164.4, 665.2]}, {"t1": second})
    assert problems == [f"t1: 2 crossings in a, {len(second)} in b"]


@pytest.mark.parametrize("side", ["a", "b"])
def test_node_missing_from_one_side_fails(side):
    full = {"s1": [140.2], "q1": [264.5]}
    part = {"s1": [140.2]}
    first, second = (part, full) if side == "a" else (full, part)
    _, problems = mergecheck.compare(first, second)
    assert problems == [f"q1: missing from {side}"]


def test_line_without_an_edge_fails():
    _, problems = mergecheck.compare({"s1": [], "q1": []}, {"s1": [], "q1": []}, moving=["s1"])
    assert problems == ["s1: no crossing in either run, so no edge went through"]
    _, problems = mergecheck.compare({}, {})
    assert problems == ["no node to compare"]


# Waveform files

def test_waveform_crossings_by_interpolation(tmp_path):
    found = mergecheck.read_crossings(write_waves(tmp_path / "waves.dat"), 0.6)
    assert list(found) == mergecheck.NODES
    for times in found.values():
        assert times == pytest.approx([500.0, 2500.0])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(mergecheck.CheckError, match="missing"):
        mergecheck.read_crossings(tmp_path / "waves.dat", 0.6)


@pytest.mark.parametrize("damage", ["garbled number", "short row", "not a number", "empty"])
def test_garbled_line_fails(tmp_path, damage):
    path = write_waves(tmp_path / "waves.dat")
    lines = path.read_text().splitlines()
    if damage == "garbled number":
        lines[2] = lines[2].replace("1.200000000000e+00", "1.2000.00e+00", 1)
    elif damage == "short row":
        lines[2] = lines[2].rsplit(" ", 1)[0]
    elif damage == "not a number":
        lines[2] = lines[2].replace("1.200000000000e+00", "nan", 1)
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(mergecheck.CheckError) as error:
        mergecheck.read_crossings(path, 0.6)
    print(error.value)
    assert "cannot be parsed" in str(error.value) or "not a header" in str(error.value)


def test_short_transient_fails(tmp_path):
    path = write_waves(tmp_path / "waves.dat", rows=[(0.0, 0.0), (1e-9, 1.2), (2e-9, 0.0)])
    with pytest.raises(mergecheck.CheckError, match="stops at 2000.0 ps"):
        mergecheck.read_crossings(path, 0.6)


def test_node_missing_from_the_waveforms_fails(tmp_path):
    names = [f"v({node})" for node in mergecheck.NODES if node != "qn6"]
    with pytest.raises(mergecheck.CheckError, match="no waveform of qn6"):
        mergecheck.read_crossings(write_waves(tmp_path / "waves.dat", names=names), 0.6)


# Deck

@pytest.mark.parametrize("name, process, parts, temp, vdd", [
    ("tt", "tt", ("typ", "typ", "typ", "tt"), "25", "1.2"),
    ("ss", "ss", ("wcs", "wcs", "wcs", "ss"), "125", "1.08"),
    ("ff", "ff", ("bcs", "bcs", "bcs", "ff"), "-40", "1.32"),
])
def test_deck_header_as_signoff_writes_it(name, process, parts, temp, vdd):
    corner, = mergecheck.read_corners(LIMITS, [name])
    lines = mergecheck.header(corner, Path("kit"))
    assert lines[1:] == [
        f".lib kit/models/cornerMOSlv.lib mos_{process}",
        f".lib kit/models/cornerMOShv.lib mos_{process}",
        f".lib kit/models/cornerRES.lib res_{parts[0]}",
        f".lib kit/models/cornerCAP.lib cap_{parts[1]}",
        f".lib kit/models/cornerHBT.lib hbt_{parts[2]}",
        f".lib kit/models/cornerDIO.lib dio_{parts[3]}",
        ".include kit/models/sg13g2_bondpad.lib",
        ".option seed=1 klu",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


def test_deck_runs_the_transient_and_writes_every_node():
    corner, = mergecheck.read_corners(LIMITS, ["tt"])
    text = mergecheck.deck(corner, Path("kit"))
    assert "\ntran 1p 3n 0 2p\n" in text
    assert "\nset num_threads=1\n" in text
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert wrdata.split()[2:] == [f"v({node})" for node in mergecheck.NODES]
    assert len(mergecheck.NODES) == 38


def test_unknown_corner_fails():
    with pytest.raises(mergecheck.CheckError, match="no corner sf"):
        mergecheck.read_corners(LIMITS, ["sf"])


def test_missing_netlists_fail_before_any_run(tmp_path, capsys):
    status = mergecheck.main(["--netlists-a", str(tmp_path / "extracted"), "--netlists-b", str(tmp_path / "merged"),
                              "--limits", str(LIMITS), "--out", str(tmp_path / "runs")])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert output.strip().splitlines()[-1].startswith("mergecheck: FAIL (")
    assert not (tmp_path / "runs").exists()
