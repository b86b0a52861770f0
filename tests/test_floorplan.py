# Floorplan arithmetic tests
import pytest

from bucketvernier.floorplan import BUDGET, FloorplanError, Outline, plan, table

STAGE = Outline(46.96, 6.79)
ARBITER = Outline(12.18, 13.35)
PARTS = {"trim bank": 18.3, "dummies": 9.18, "taps": 10.2, "line inverters": 9.28}


def test_block_against_hand_calculation():
    print("floorplan: 46.96 um stages beside two 12.18 um arbiter columns, 32 rows of 6.79 um")
    found = plan(STAGE, ARBITER, PARTS)
    # (46.96 + 0.5 + 2 x 12.18) um x (32 x 6.79) um
    assert found["total"] == pytest.approx(71.82 * 217.28)
    assert found["total"] == pytest.approx(15605.05, abs=0.01)
    assert found["within_budget"]


def test_rows_add_up_to_the_block():
    found = plan(STAGE, ARBITER, PARTS)
    assert 32 * sum(found["row"].values()) == pytest.approx(found["total"])
    assert "| block, 71.82 x 217.28 um | | 15605 |" in table(found)


def test_just_over_budget():
    print("floorplan: a stage just wide enough to pass 16,000 um2")
    width = BUDGET / (32 * 6.79) - 0.5 - 24.36 + 0.001
    parts = dict(PARTS, **{"line inverters": PARTS["line inverters"] + width - STAGE.width})
    found = plan(Outline(width, 6.79), ARBITER, parts)
    assert found["total"] > BUDGET
    assert not found["within_budget"]


def test_just_within_budget():
    width = BUDGET / (32 * 6.79) - 0.5 - 24.36 - 0.001
    parts = dict(PARTS, **{"line inverters": PARTS["line inverters"] + width - STAGE.width})
    assert plan(Outline(width, 6.79), ARBITER, parts)["within_budget"]


def test_arbiter_taller_than_two_rows_fails():
    print("floorplan: an arbiter over its two-row slot")
    with pytest.raises(FloorplanError):
        plan(STAGE, Outline(12.18, 2 * 6.79 + 0.01), PARTS)


def test_parts_must_fill_the_stage():
    with pytest.raises(FloorplanError):
        plan(STAGE, ARBITER, dict(PARTS, taps=5.1))


def test_empty_outline_fails():
    with pytest.raises(FloorplanError):
        plan(Outline(0, 6.79), ARBITER, PARTS)
