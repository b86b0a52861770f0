# Design file reader tests
import tomllib
from pathlib import Path

import pytest

from bucketvernier import design
from designfile import dump, edited

ROOT = Path(__file__).resolve().parents[1]
GOOD = (ROOT / "design" / "coarse_tdc.toml").read_text()


def test_project_design_loads():
    sizes = design.load(ROOT / "design" / "coarse_tdc.toml")
    print("loaded", {section: len(devices) for section, devices in sizes.items() if section != "kit"})
    assert sizes["kit"] == "ihp-sg13g2"
    for section, names in design.SECTIONS.items():
        assert set(sizes[section]) == set(names)


def test_dump_round_trip():
    assert design.parse(dump(tomllib.loads(GOOD))) == design.parse(GOOD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="does not exist"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.parse(GOOD[: len(GOOD) // 2] + "\n[start.nmos\nw = ")


def test_truncated_file_fails():
    cut = GOOD[: GOOD.index("[nand.")]
    with pytest.raises(design.DesignError, match=r"nand"):
        design.parse(cut)


def test_missing_field_fails():
    data = tomllib.loads(GOOD)
    del data["stop"]["pmos"]["l"]
    with pytest.raises(design.DesignError, match="stop.pmos: missing l"):
        design.parse(dump(data))


def test_width_off_grid_fails():
    with pytest.raises(design.DesignError, match="multiples of 10 nm"):
        design.parse(edited("start", "nmos", w=1.605, ng=1))


def test_width_on_grid_passes():
    sizes = design.parse(edited("start", "nmos", w=1.61, ng=1))
    assert sizes["start"]["nmos"].w == pytest.approx(1.61)


def test_finger_off_grid_fails():
    with pytest.raises(design.DesignError, match="finger width"):
        design.parse(edited("tap", "nmos", w=0.45, ng=2))


def test_finger_under_minimum_fails():
    with pytest.raises(design.DesignError, match="under 0.15"):
        design.parse(edited("tap", "nmos", w=0.28, ng=2))


def test_length_under_minimum_fails():
    with pytest.raises(design.DesignError, match="under 0.13"):
        design.parse(edited("stop", "pmos", l=0.12))


def test_wrong_kit_fails():
    text = GOOD.replace('kit = "ihp-sg13g2"', 'kit = "nokit"', 1)
    assert text != GOOD
    with pytest.raises(design.DesignError, match="nokit"):
        design.parse(text)


def test_count_must_be_whole():
    with pytest.raises(design.DesignError, match="whole number"):
        design.parse(edited("nand", "nmos", count=1.5))


def test_unknown_device_fails():
    text = GOOD + "\n[trim.spare]\nw = 1.0\nl = 0.13\nng = 1\ncount = 1\n"
    with pytest.raises(design.DesignError, match="unknown device spare"):
        design.parse(text)


def test_trim_bits_keep_their_fingers_to_two_units():
    unit = design.Device(0.2, 0.4, 1, 1)
    shapes = [(unit.bit(bit).w, unit.bit(bit).ng, unit.bit(bit).finger) for bit in range(5)]
    print("trim bits (w, ng, finger)", shapes)
    assert [w for w, _, _ in shapes] == pytest.approx([0.2, 0.4, 0.8, 1.6, 3.2])
    assert [ng for _, ng, _ in shapes] == [1, 1, 2, 4, 8]
    assert [f for _, _, f in shapes] == pytest.approx([0.2, 0.4, 0.4, 0.4, 0.4])
