# Stage bench figure tests
import os

import pytest

from bucketvernier import calibration, stagefigures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "stage_steps.dat")


def table(fall0=6.2, rise0=6.0, change=0.35, lead=230.0):
    lines = []
    for code in range(calibration.CODES):
        fall = fall0 + change * code
        rise = rise0 + change * code
        lines.append(f"code={code} fall={fall} rise={rise} delay={45 + code * 0.4} lead3={lead} lead4={lead - 8}")
    return lines


def text(lines, calibrated=None, lead1=None):
    steps = [(float(l.split()[1][5:]) + float(l.split()[2][5:])) / 2 for l in lines]
    code = calibration.search(steps)[0] if calibrated is None else calibrated
    step = steps[code]
    lead1 = lead1 or [f"lead1 node=3 fall={step + 0.05} rise={step} lead={step}",
                      f"lead1 node=4 fall={step} rise={step - 0.05} lead={step}"]
    return "\n".join(lines + [f"calibrated={code}"] + lead1) + "\n"


def test_committed_case_gives_its_figures():
    with open(CASE) as handle:
        found = stagefigures.figures(*stagefigures.parse(handle.read()))
    print({name: round(value, 3) for name, value in found.items()})
    assert 2 <= found["trim_code_cal"] <= 29
    assert found["lead_min_steps"] >= 3


def test_calibrated_step_is_the_mean_of_both_edges():
    found = stagefigures.figures(*stagefigures.parse(text(table())))
    code = found["trim_code_cal"]
    hand = (6.2 + 0.35 * code + 6.0 + 0.35 * code) / 2
    print("code", code, "step", found["step_cal_ps"], "hand", hand)
    assert found["step_cal_ps"] == pytest.approx(hand, abs=1e-9)
    assert found["rise_fall_pct"] == pytest.approx(100 * 0.2 / hand)


@pytest.mark.parametrize("fall0, rise0", [(6.2, 6.0), (6.0, 6.2)])
def test_rise_fall_apart_in_both_orders(fall0, rise0):
    found = stagefigures.figures(*stagefigures.parse(text(table(fall0, rise0))))
    print(fall0, rise0, found["rise_fall_pct"])
    assert found["rise_fall_pct"] == pytest.approx(100 * 0.2 / found["step_cal_ps"])


@pytest.mark.parametrize("where", [3, 27])
def test_largest_rise_and_a_fall_are_caught_anywhere(where):
    lines = table()

    # One code gains 0.3 ps over its neighbours on both edges
    fields = lines[where].split()
    lines[where] = " ".join([fields[0], f"fall={6.2 + 0.35 * where + 0.3}", f"rise={6.0 + 0.35 * where + 0.3}", *fields[3:]])
    found = stagefigures.figures(*stagefigures.parse(text(lines)))
    print(where, found["code_step_max_ps"], found["code_step_min_ps"])
    assert found["code_step_max_ps"] == pytest.approx(0.65)
    assert found["code_step_min_ps"] == pytest.approx(0.05)


def test_falling_code_makes_the_smallest_change_negative():
    lines = table()
    fields = lines[20].split()
    lines[20] = " ".join([fields[0], f"fall={6.2 + 0.35 * 18}", f"rise={6.0 + 0.35 * 18}", *fields[3:]])
    found = stagefigures.figures(*stagefigures.parse(text(lines)))
    print(found["code_step_min_ps"])
    assert found["code_step_min_ps"] == pytest.approx(-0.35)


@pytest.mark.parametrize("where", [0, 31])
def test_least_lead_is_found_at_either_end(where):
    lines = table()
    fields = lines[where].split()
    step = (6.2 + 6.0) / 2 + 0.35 * where
    lines[where] = " ".join(fields[:4] + [f"lead3={2.9 * step}", f"lead4={230}"])
    found = stagefigures.figures(*stagefigures.parse(text(lines)))
    print(where, found["lead_min_steps"])
    assert found["lead_min_steps"] == pytest.approx(2.9)


def test_lead_shift_against_a_hand_calculation():
    lines = table()
    steps = [(6.2 + 6.0) / 2 + 0.35 * code for code in range(calibration.CODES)]
    code = calibration.search(steps)[0]
    step = steps[code]
    lead1 = [f"lead1 node=3 fall={step + 1.0} rise={step} lead={step}",
             f"lead1 node=4 fall={step} rise={step + 0.2} lead={step}"]
    found = stagefigures.figures(*stagefigures.parse(text(lines, lead1=lead1)))
    print("shift", found["lead_shift_lsb"], "hand", 0.6 / step)
    assert found["step_lead1_ps"] == pytest.approx(step + 0.6)
    assert found["lead_shift_lsb"] == pytest.approx(0.6 / step)


def test_deck_and_search_must_agree():
    with pytest.raises(stagefigures.FigureError, match="the deck calibrated"):
        stagefigures.figures(*stagefigures.parse(text(table(), calibrated=5)))


def test_calibration_at_a_rail_fails():
    with pytest.raises(stagefigures.FigureError, match="wrong side"):
        stagefigures.figures(*stagefigures.parse(text(table(11.0, 11.0), calibrated=0)))


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:-1], "codes"),
    (lambda lines: lines + [lines[4]], "twice"),
    (lambda lines: lines[:3] + ["code=3 fall=x rise=1 delay=1 lead3=1 lead4=1"] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + ["code=3 fall=1 rise=1"] + lines[4:], "expected"),
    (lambda lines: lines + ["garbage line"], "unknown record"),
])
def test_garbled_tables_fail(damage, message):
    lines = damage(table())
    body = "\n".join(lines) + "\ncalibrated=13\nlead1 node=3 fall=1 rise=1 lead=1\nlead1 node=4 fall=1 rise=1 lead=1\n"
    with pytest.raises(stagefigures.FigureError, match=message):
        stagefigures.parse(body)


def test_missing_lead1_run_fails():
    body = "\n".join(table()) + "\ncalibrated=13\nlead1 node=3 fall=1 rise=1 lead=1\n"
    with pytest.raises(stagefigures.FigureError, match="one-step-lead"):
        stagefigures.parse(body)


def test_missing_file_fails(tmp_path, capsys):
    assert stagefigures.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_monte_carlo_code_must_be_set_once(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "stage_mc.sp").write_text("* deck\n.param code=13\n")
    (tmp_path / "benches" / "arbiter_mc.sp").write_text("* deck\n.param other=1\n")
    with pytest.raises(stagefigures.FigureError, match="exactly once"):
        stagefigures.mc_codes(tmp_path)
