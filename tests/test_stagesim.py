# Loaded stage simulation tests
from pathlib import Path

import pytest

from bucketvernier import design as designfile
from bucketvernier import mergecheck, stagesim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "coarse_tdc.limits.toml"


def test_steps_read_from_a_finished_run():
    print("stagesim: three codes from a committed run")
    found = stagesim.read_steps(CASES / "stagesim_steps.dat", [0, 14, 31])
    assert found[14].fall == pytest.approx(8.637)
    assert found[31].rise == pytest.approx(15.271)
    assert found[0].mean == pytest.approx((2.926 + 3.343) / 2)


def test_missing_code_fails():
    with pytest.raises(stagesim.SimError, match="no step for code 16"):
        stagesim.read_steps(CASES / "stagesim_steps.dat", [0, 16])


@pytest.mark.parametrize("line", ["code=3 fall=1.0 rise=2.0", "code=3 fall=x rise=2.0 delay=40",
                                  "code=3 fall=nan rise=2.0 delay=40", "code=3 fall=1.0 rise=2.0 delay=0",
                                  "Error: measure failed"])
def test_garbled_or_failed_line_fails(tmp_path, line):
    print(f"stagesim: refuses '{line}'")
    path = tmp_path / "steps.dat"
    path.write_text(f"code=0 fall=2.9 rise=3.3 delay=45\n{line}\n")
    with pytest.raises(stagesim.SimError):
        stagesim.read_steps(path, [0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(stagesim.SimError, match="missing"):
        stagesim.read_steps(tmp_path / "steps.dat", [0])


def test_log_with_an_error_fails(tmp_path):
    print("stagesim: an ngspice error in a log that ended with status 0")
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: loaded stage\nError: RHS \"supply*(bits % 2)\" invalid\n")
    assert "RHS" in mergecheck.log_problem(log)
    log.write_text("Circuit: loaded stage\nNote: Simulation executed from .control section\n")
    assert mergecheck.log_problem(log) == ""
    assert "missing" in mergecheck.log_problem(tmp_path / "absent.log")


def test_deck_holds_the_codes_and_the_node_load():
    corner, = mergecheck.read_corners(LIMITS, ["ss"])
    text = stagesim.deck(designfile.load(ROOT / "design" / "coarse_tdc.toml"), corner, Path("kit"), [0, 31],
                         load_ff=2, wire_ff=3)
    assert "foreach code 0 31" in text
    assert "CS3 S3 VSS 5f" in text and "CT6 T6 VSS 5f" in text
    assert ".subckt stage_fall" in text and ".subckt trim" in text
    assert "mos_ss" in text and ".temp 125" in text


@pytest.mark.parametrize("codes", [[], [32], [-1]])
def test_bad_codes_fail(codes):
    corner, = mergecheck.read_corners(LIMITS, ["tt"])
    with pytest.raises(stagesim.SimError):
        stagesim.deck(designfile.load(ROOT / "design" / "coarse_tdc.toml"), corner, Path("kit"), codes)


def test_negative_load_fails():
    corner, = mergecheck.read_corners(LIMITS, ["tt"])
    with pytest.raises(stagesim.SimError):
        stagesim.deck(designfile.load(ROOT / "design" / "coarse_tdc.toml"), corner, Path("kit"), [0], load_ff=-1)


def test_spread_against_hand_calculation():
    print("stagesim: sigma of 1, 2, 3, 4 is sqrt(5/3)")
    mean, sigma = stagesim.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx((5 / 3) ** 0.5)
    with pytest.raises(stagesim.SimError):
        stagesim.spread([1.0])


def test_fingers_split_into_instances():
    print("stagesim: a two-finger 4.4 um NMOS as two 2.2 um instances with the kit's junctions shared")
    text = "XMSTARTN_0 SOUT SIN VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=2\nXMHN0 SN0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1"
    lines = stagesim.split_fingers(text).splitlines()
    assert len(lines) == 3
    # even ng: source 2 x z1 x finger, drain z2 / 2 x ng x finger, over two fingers
    assert lines[0] == ("XMSTARTN_0_f0 SOUT SIN VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.418p "
                        "ps=5.08u pd=2.58u")
    assert lines[2].endswith("ng=1")


def test_kit_junctions_of_odd_fingers():
    area, drain, perimeter, drain_perimeter = stagesim.junctions(3.0, 3)
    assert area == drain == pytest.approx(1.0 * (0.34 + 0.38))
    assert perimeter == pytest.approx(2 * (1.0 * 2 + 0.34 + 0.38))


def test_mismatch_deck_takes_the_mismatch_sections_and_seed():
    corner, = mergecheck.read_corners(LIMITS, ["tt"])
    text = stagesim.deck(designfile.load(ROOT / "design" / "coarse_tdc.toml"), corner, Path("kit"), [14], seed=7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and ".option seed=7 klu" in text
    nominal = stagesim.deck(designfile.load(ROOT / "design" / "coarse_tdc.toml"), corner, Path("kit"), [14])
    assert "mismatch" not in nominal and ".option seed=1 klu" in nominal


def test_too_few_samples_fail():
    corner, = mergecheck.read_corners(LIMITS, ["tt"])
    with pytest.raises(stagesim.SimError):
        stagesim.step_sigma(designfile.load(ROOT / "design" / "coarse_tdc.toml"), corner, 14, 1, "unused")
