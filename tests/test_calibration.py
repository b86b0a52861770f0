# Calibration search tests
import pytest

from bucketvernier import calibration

LIMIT = calibration.T_CAL_PS / calibration.PATH_STEPS


def linear(first, change):
    return [first + change * code for code in range(calibration.CODES)]


def test_search_keeps_the_largest_code_at_or_below_the_target():
    steps = linear(6.0, 0.35)
    code, ok = calibration.search(steps)
    print("code", code, "step", steps[code], "limit", LIMIT)
    assert ok
    assert steps[code] <= LIMIT < steps[code + 1]


def test_step_exactly_at_the_limit_is_kept():
    steps = linear(6.0, 0.35)
    steps[13] = LIMIT
    steps[14] = LIMIT + 1e-9
    code, ok = calibration.search(steps)
    print("code", code)
    assert (code, ok) == (13, True)


def test_step_just_past_the_limit_is_dropped():
    steps = linear(6.0, 0.35)
    steps[13] = LIMIT + 1e-6
    steps[12] = LIMIT - 0.3
    code, ok = calibration.search(steps)
    print("code", code)
    assert (code, ok) == (12, True)


def test_code_zero_above_the_target_fails():
    steps = linear(LIMIT + 0.01, 0.35)
    code, ok = calibration.search(steps)
    print("code", code, "ok", ok)
    assert (code, ok) == (0, False)


def test_code_zero_at_the_target_passes():
    steps = linear(LIMIT, 0.35)
    code, ok = calibration.search(steps)
    assert (code, ok) == (0, True)


def test_top_rail_fails():
    steps = linear(2.0, 0.2)
    code, ok = calibration.search(steps)
    print("code", code, "top step", steps[-1])
    assert (code, ok) == (31, False)


def test_search_reads_like_the_chip_on_a_trim_that_is_not_monotonic():
    # Bit 4 alone overshoots, so the search never tries codes 16 to 31 below it
    steps = linear(6.0, 0.2)
    steps[16] = LIMIT + 2
    code, ok = calibration.search(steps)
    print("code", code)
    assert code == 15 and ok


def test_wrong_table_length_fails():
    with pytest.raises(calibration.CalibrationError, match="32 steps"):
        calibration.search([10.0] * 31)


def test_code_changes_in_both_directions():
    assert calibration.code_changes([1.0, 1.5, 1.2]) == pytest.approx([0.5, -0.3])
