# Finger merge tests
from pathlib import Path

import pytest

from bucketvernier import merge

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def devices(text):
    """Device lines by name: nets, model and parameters."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:5], words[5], {key: merge.value(text) for key, text in params.items()})
    return found


def junctions(device):
    """Junction area in um2 and perimeter in um on each net of a device, all copies together."""
    nets, _, params = device
    count = params.get("m", 1)
    totals = {}
    for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
        before = totals.get(net, (0.0, 0.0))
        totals[net] = (before[0] + count * params[area] * 1e12, before[1] + count * params[perimeter] * 1e6)
    return totals


def test_swapped_fingers_merge_into_one_line_with_their_junctions_on_each_net():
    text, before, after = merge.merge_text(read("merge_swapped.spice"))
    print(text)
    found = devices(text)
    assert (before, after) == (2, 1)
    assert list(found) == ["X0"]
    nets, model, params = found["X0"]
    assert model == "sg13_lv_nmos"
    assert params["m"] == 2
    assert params["w"] == pytest.approx(0.5e-6, rel=1e-9)
    assert sorted((nets[0], nets[2])) == ["VSS", "Y"]

    # Sum the junctions of X0 and X1 by net, whichever end each finger calls its drain
    totals = junctions(found["X0"])
    assert totals["VSS"] == pytest.approx((0.2 + 0.3, 2.4 + 3.2))
    assert totals["Y"] == pytest.approx((0.1 + 0.1, 1.2 + 1.2))


@pytest.mark.parametrize("name, drain, source, width, given", [
    ("X0", "Y", "VSS", 0.1, (0.1, 1.5, 0.08, 1.1)),
    ("X2", "Z", "VDD", 0.5, (0.2, 2.1, 0.15, 1.7)),
])
def test_finger_without_junctions_takes_the_kit_geometry(name, drain, source, width, given):
    text, before, after = merge.merge_text(read("merge_kit_geometry.spice"))
    found = devices(text)
    area = max(width, 0.15) * 0.34
    perimeter = 2 * (max(width, 0.15) + 0.34)
    print(f"{name}: kit junction {area:.4f} um2, {perimeter:.3f} um")
    assert (before, after) == (4, 2)
    assert found[name][2]["m"] == 2
    totals = junctions(found[name])
    assert totals[drain] == pytest.approx((given[0] + area, given[1] + perimeter))
    assert totals[source] == pytest.approx((given[2] + area, given[3] + perimeter))


def test_capacitors_and_other_lines_pass_unchanged():
    source = read("merge_passthrough.spice").splitlines()
    text, before, after = merge.merge_text("\n".join(source))
    lines = text.splitlines()
    print(text)
    assert (before, after) == (3, 2)
    assert [line for line in lines if not line.startswith("X0 ")] == [line for line in source if not line.startswith(("X0 ", "X1 "))]
    assert devices(text)["X0"][2]["m"] == 2


def test_fingers_on_a_kept_net_stay_apart():
    source = read("merge_keep.spice")
    text, before, after = merge.merge_text(source, keep=("TAPS",))
    print(text)
    found = devices(text)
    assert (before, after) == (4, 3)
    assert sorted(found) == ["X0", "X1", "X2"]
    for name in ("X0", "X1"):
        assert next(line for line in text.splitlines() if line.startswith(name + " ")) in source.splitlines()
    assert found["X2"][2]["m"] == 2

    # Fold the same fingers when no net is kept
    text, before, after = merge.merge_text(source)
    assert (before, after) == (4, 2)


@pytest.mark.parametrize("case", ["merge_carries_m.spice", "merge_carries_ng.spice"])
def test_finger_already_carrying_m_or_ng_fails(case):
    with pytest.raises(merge.MergeError, match="already carries m or ng"):
        merge.merge_text(read(case))


def test_garbled_parameter_fails():
    with pytest.raises(merge.MergeError, match="'0,13u' is not a number"):
        merge.merge_text(read("merge_garbled.spice"))


def test_file_without_transistor_fails(tmp_path, capsys):
    with pytest.raises(merge.MergeError, match="no kit transistor"):
        merge.merge_text(read("merge_no_transistor.spice"))

    # Write nothing from the command either
    target = tmp_path / "merged.spice"
    assert merge.main([str(CASES / "merge_no_transistor.spice"), str(target)]) == 1
    assert "no kit transistor" in capsys.readouterr().err
    assert not target.exists()
