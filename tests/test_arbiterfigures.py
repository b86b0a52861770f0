# Arbiter bench figure tests
import math

import pytest

from bucketvernier import arbiterfigures


def record(times, step=10.5):
    lines = [f"decision node={node} skew={skew} time={time}" for (node, skew), time in times.items()]
    return "\n".join(lines + [f"step step={step}"]) + "\n"


def times(fall=(200.0, 150.0), rise=(210.0, 160.0)):
    found = {}
    for node, (near, far) in (("3", fall), ("4", rise)):
        for sign in (1, -1):
            found[(node, sign * 1.0)] = near
            found[(node, sign * 4.0)] = far
    return found


def test_time_constant_and_capture_against_a_hand_calculation():
    found = arbiterfigures.figures(*arbiterfigures.parse(record(times())))
    tau = 50.0 / math.log(4)
    capture = 210.0 + tau * math.log(1.0 / (1e-9 * 10.5 / 2))
    print("tau", found["tau_fall_ps"], "hand", tau, "capture", found["capture_ps"], "hand", capture)
    assert found["tau_fall_ps"] == pytest.approx(tau)
    assert found["capture_ps"] == pytest.approx(capture)


@pytest.mark.parametrize("fall, rise, slower", [((200.0, 150.0), (200.0, 170.0), "fall"), ((200.0, 170.0), (200.0, 150.0), "rise")])
def test_larger_time_constant_wins_in_both_orders(fall, rise, slower):
    found = arbiterfigures.figures(*arbiterfigures.parse(record(times(fall, rise))))
    print(found)
    assert found["tau_ps"] == pytest.approx(found[f"tau_{slower}_ps"])
    assert found["tau_ps"] == pytest.approx(50.0 / math.log(4))


def test_time_constant_just_past_a_limit_is_reported_as_it_is():
    found = arbiterfigures.figures(*arbiterfigures.parse(record(times((200.0, 200.0 - 100.01 * math.log(4)), (200.0, 150.0)))))
    print(found["tau_ps"])
    assert found["tau_ps"] == pytest.approx(100.01)


def test_side_missing_fails():
    partial = times()
    del partial[("4", -4.0)]
    with pytest.raises(arbiterfigures.FigureError, match="two decisions"):
        arbiterfigures.figures(*arbiterfigures.parse(record(partial)))


def test_faster_decision_nearer_the_offset_fails():
    with pytest.raises(arbiterfigures.FigureError, match="no later"):
        arbiterfigures.figures(*arbiterfigures.parse(record(times((150.0, 200.0)))))


@pytest.mark.parametrize("body, message", [
    ("decision node=3 skew=1 time=x\nstep step=10\n", "not a number"),
    ("decision node=9 skew=1 time=1\nstep step=10\n", "unexpected"),
    ("decision node=3 skew=1 time=1\ndecision node=3 skew=1 time=2\nstep step=10\n", "unexpected"),
    ("decision node=3 skew=1 time=1\n", "step is missing"),
    ("hello\nstep step=10\n", "unknown record"),
])
def test_garbled_records_fail(body, message):
    with pytest.raises(arbiterfigures.FigureError, match=message):
        arbiterfigures.parse(body)


def test_missing_file_fails(tmp_path, capsys):
    assert arbiterfigures.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
