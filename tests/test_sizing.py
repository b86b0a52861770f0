# Sizing arithmetic tests
import pytest

from bucketvernier import design as designfile
from bucketvernier import size, sizing
from bucketvernier.stagesim import Step


def linear_table(start, per_code, rise_offset=0.0):
    fall = tuple(start + per_code * code for code in range(32))
    return sizing.Table(fall, tuple(value + rise_offset for value in fall))


def test_superposition_adds_each_bit():
    print("sizing: code 5 is code 0 with bits 0 and 2")
    steps = {0: 5.0, 1: 5.3, 2: 5.7, 4: 6.4, 8: 7.8, 16: 10.5}
    table = sizing.superpose(steps)
    assert table[5] == pytest.approx(5.0 + 0.3 + 1.4)
    assert table[31] == pytest.approx(5.0 + 0.3 + 0.7 + 1.4 + 2.8 + 5.5)


def test_superposition_needs_every_bit():
    with pytest.raises(sizing.SizingError, match="code 8"):
        sizing.superpose({0: 5.0, 1: 5.3, 2: 5.7, 4: 6.4, 16: 10.5})


def test_table_from_simulated_steps():
    found = {code: Step(5.0 + code * 0.3, 5.1 + code * 0.3, 50.0) for code in sizing.BIT_CODES}
    table = sizing.table(found)
    assert table.fall[3] == pytest.approx(5.9) and table.rise[3] == pytest.approx(6.0)


def test_band_code_interpolates():
    print("sizing: threshold of a linear table")
    # 32 x step <= 346 ps, so the threshold step is 10.8125 ps
    table = linear_table(8.0, 0.25)
    assert sizing.band_code(table, 10.0) == pytest.approx((10.8125 - 8.0) / 0.25)


def test_band_code_beyond_the_ends():
    assert sizing.band_code(linear_table(11.0, 0.25), 10.0) < 0
    assert sizing.band_code(linear_table(2.0, 0.25), 10.0) > 31


@pytest.mark.parametrize("ss_start,ff_start,ok", [(10.8125 - 2.01 * 0.5, 10.8125 - 29.0 * 0.25, True),
                                                  (10.8125 - 1.99 * 0.5, 10.8125 - 29.0 * 0.25, False),
                                                  (10.8125 - 2.01 * 0.5, 10.8125 - 29.01 * 0.25, False)])
def test_two_code_margin_at_either_end(ss_start, ff_start, ok):
    print(f"sizing: band margins, expected {'held' if ok else 'broken'}")
    tables = {"ss": linear_table(ss_start, 0.5), "ff": linear_table(ff_start, 0.25)}
    low, high = sizing.margins(tables, 10.0)
    assert (low >= 0 and high >= 0) == ok


def test_largest_code_step_found_anywhere():
    steps = [5.0 + 0.3 * code for code in range(32)]
    steps[16] += 0.26
    table = sizing.Table(tuple(steps), tuple(steps))
    code, ok, largest = sizing.calibrate(table, 10.0)
    assert largest == pytest.approx(0.56)
    assert ok


@pytest.mark.parametrize("values,edge", [({"fall": 0.3, "rise": -0.5}, "rise"), ({"fall": -0.5, "rise": 0.3}, "fall"),
                                         ({"fall": 0.4, "rise": 0.4}, "fall")])
def test_worst_edge_in_both_orders(values, edge):
    assert sizing.worst_edge(values)[0] == edge


def test_worst_edge_needs_both():
    with pytest.raises(sizing.SizingError):
        sizing.worst_edge({"fall": 1.0})


def test_linear_solve():
    jacobian = [[2.0, 1.0, 0.0], [0.0, 3.0, 1.0], [1.0, 0.0, 4.0]]
    x = [0.1, -0.2, 0.3]
    residual = [-sum(row[column] * x[column] for column in range(3)) for row in jacobian]
    assert sizing.solve_linear(jacobian, residual) == pytest.approx(x)


def test_singular_model_fails():
    with pytest.raises(sizing.SizingError):
        sizing.solve_linear([[1.0, 2.0, 0.0], [2.0, 4.0, 0.0], [0.0, 0.0, 1.0]], [1.0, 1.0, 1.0])


@pytest.mark.parametrize("step,stages,load,wire", [(0, 31, 2, 0), (-5, 31, 2, 0), (10, 0, 2, 0), (10, -3, 2, 0),
                                                   (10, 31, -1, 0), (10, 31, 2, -1), (float("nan"), 31, 2, 0)])
def test_impossible_requests_fail(step, stages, load, wire):
    print(f"sizing: refuses step {step}, stages {stages}, load {load}, wire {wire}")
    with pytest.raises(sizing.SizingError):
        size.check_request(step, stages, load, wire)


def test_residuals_of_a_balanced_centred_design():
    print("sizing: residuals vanish on a balanced, centred table with the aimed code step")
    aim = size.CODE_STEP_AIM * 10.0
    ss = linear_table(10.8125 - 16.5 * aim, aim)
    ff = linear_table(10.8125 - 14.5 * 0.2, 0.2)
    tt = linear_table(7.0, 0.3)
    balance, code_step, centring = size.residuals({"tt": tt, "ss": ss, "ff": ff}, 10.0)
    assert balance == pytest.approx(0.0)
    assert code_step == pytest.approx(0.0)
    assert centring == pytest.approx(0.0)


def test_scaled_design_stays_on_grid(tmp_path):
    base = designfile.load("design/coarse_tdc.toml")
    moved = size.scaled(base, [0.05, -0.05, 0.1])
    text = designfile.dump(moved, "Scaled design")
    assert designfile.parse(text) == moved
    assert moved["start"]["nmos"].w > base["start"]["nmos"].w
    assert moved["trim"]["ncap"].l > base["trim"]["ncap"].l
    assert moved["stop"] == base["stop"]


def test_design_file_round_trip():
    base = designfile.load("design/coarse_tdc.toml")
    assert designfile.parse(designfile.dump(base, "Coarse TDC device sizes")) == base


def test_uninstalled_kit_writes_nothing(tmp_path, capsys):
    print("sizing: a design file naming the kit nokit")
    from bucketvernier.__main__ import main
    base = designfile.load("design/coarse_tdc.toml")
    text = designfile.dump(base, "Design on a kit that is not installed").replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    (tmp_path / "nokit.toml").write_text(text)
    out = tmp_path / "sized.toml"
    status = main(["size", "--step", "10", "--stages", "31", "--load", "0", "--base", str(tmp_path / "nokit.toml"),
                   "--out", str(out), "--runs", str(tmp_path / "runs")])
    assert status == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists() and not out.with_suffix(".md").exists()


def test_failed_simulation_writes_nothing(tmp_path, monkeypatch):
    from bucketvernier import stagesim
    from bucketvernier.__main__ import main

    def failing(*args, **kwargs):
        raise stagesim.SimError("tt/stage: ngspice exited with 1")

    monkeypatch.setattr(size, "size", failing)
    out = tmp_path / "sized.toml"
    assert main(["size", "--step", "10", "--stages", "31", "--load", "0", "--out", str(out)]) == 2
    assert not out.exists()


@pytest.mark.parametrize("fall,rise,ok", [(0.9999, 0.5, True), (1.0001, 0.5, False), (0.5, 1.0001, False),
                                          (0.5, 1.0, True)])
def test_sigma_just_past_the_limit_in_either_edge(fall, rise, ok):
    print(f"sizing: step sigmas {fall} and {rise} ps")
    sigma = {"fall": (10.0, fall), "rise": (10.0, rise)}
    if ok:
        assert size.check_sigma(sigma)[1] == max(fall, rise)
    else:
        with pytest.raises(sizing.SizingError):
            size.check_sigma(sigma)
