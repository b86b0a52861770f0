# Brute-force sweep tests
import pytest

from bucketvernier import design as designfile
from bucketvernier import sweep


def test_crossing_interpolates():
    print("sweep: zero between 1.0 and 1.03")
    assert sweep.crossing([(0.97, -2.0), (1.0, -1.0), (1.03, 2.0)]) == pytest.approx(1.01)


def test_crossing_in_either_order_and_sense():
    assert sweep.crossing([(1.03, 2.0), (0.97, -2.0), (1.0, -1.0)]) == pytest.approx(1.01)
    assert sweep.crossing([(0.97, 2.0), (1.0, 1.0), (1.03, -2.0)]) == pytest.approx(1.01)


def test_no_sign_change_fails():
    with pytest.raises(sweep.SweepError):
        sweep.crossing([(0.97, 1.0), (1.0, 2.0), (1.03, 3.0)])


@pytest.mark.parametrize("swept,agree", [((1.0099, 2.0), True), ((1.0101, 2.0), False), ((1.0, 1.9799), False),
                                         ((0.9901, 2.0198), True)])
def test_width_agreement_just_past_one_percent(swept, agree):
    print(f"sweep: widths {swept} against 1.0 and 2.0")
    assert sweep.compare((1.0, 2.0), swept)[1] == agree


@pytest.mark.parametrize("factor,agree", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_step_agreement_just_past_three_percent(factor, agree):
    tool = {("tt", "fall"): 10.0, ("tt", "rise"): 10.5}
    swept = {("tt", "fall"): 10.0 * factor, ("tt", "rise"): 10.5}
    assert sweep.step_agreement(tool, swept)[1] == agree
    # the worse edge is found whichever edge it is
    swapped = {("tt", "fall"): 10.0, ("tt", "rise"): 10.5 * factor}
    assert sweep.step_agreement(tool, swapped)[0] == pytest.approx(abs(factor - 1))


def test_steps_of_other_corners_fail():
    with pytest.raises(sweep.SweepError):
        sweep.step_agreement({("tt", "fall"): 10.0}, {("ss", "fall"): 10.0})


def test_start_widths_replaced():
    base = designfile.load("design/coarse_tdc.toml")
    moved = sweep.with_start(base, 4.3, 8.4)
    assert sweep.widths(moved) == (4.3, 8.4)
    assert moved["stop"] == base["stop"] and moved["trim"] == base["trim"]
