# Time step check tests
from pathlib import Path

import pytest

from bucketvernier import mergecheck, stepcheck

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "coarse_tdc.limits.toml"
LEVELS = {node: 1 if node.startswith("q") and not node.startswith("qn") else 0 for node in stepcheck.DECISION_NODES}


def write_waves(path, final=1.2):
    """A wrdata file in which every node rises at 500 ps and falls at 2500 ps, except q1, which ends at final."""
    names = [f"v({node})" for node in mergecheck.NODES]
    rows = [(0.0, 0.0), (1e-9, 1.2), (2e-9, 1.2), (3e-9, 0.0)]
    lines = [" ".join(["time"] + names)]
    for moment, level in rows:
        levels = [final if name == "v(q1)" and moment == rows[-1][0] else level for name in names]
        lines.append(" ".join(f"{item:.12e}" for item in [moment] + levels))
    path.write_text("\n".join(lines) + "\n")
    return path


def finished_run(folder, log="Note: Simulation executed from .control section\n"):
    corner, = mergecheck.read_corners(LIMITS, ["tt"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text(log)
    return mergecheck.Run(corner, "2ps", folder, [])


# Largest difference

@pytest.mark.parametrize("shifts", [(0.03, -0.8), (-0.8, 0.03), (0.8, -0.03), (-0.03, 0.8)])
def test_largest_difference_first_or_second(shifts):
    reference = {"t1": [164.4, 665.2]}
    found = {"t1": [164.4 + shifts[0], 665.2 + shifts[1]]}
    largest, node, at, findings = stepcheck.difference(reference, found, 500, 1)
    print(shifts, largest, node, at)
    assert findings == []
    assert largest == pytest.approx(0.8)
    assert node == "t1"
    assert at == (164.4 if abs(shifts[0]) > abs(shifts[1]) else 665.2)


@pytest.mark.parametrize("shifts", [(0.3, -0.05), (-0.05, 0.3)])
def test_largest_difference_across_nodes(shifts):
    reference = {"s1": [140.2], "q1": [264.5]}
    found = {"s1": [140.2 + shifts[0]], "q1": [264.5 + shifts[1]]}
    largest, node, _, _ = stepcheck.difference(reference, found, 10, 1)
    assert largest == pytest.approx(0.3)
    assert node == ("s1" if abs(shifts[0]) > abs(shifts[1]) else "q1")


# Counts

@pytest.mark.parametrize("found", [[164.4], [164.4, 665.2, 700.0]])
def test_count_mismatch_is_a_finding(found):
    reference = {"s1": [140.2], "t1": [164.4, 665.2]}
    largest, node, _, findings = stepcheck.difference(reference, {"s1": [140.5], "t1": found}, 500, 1)
    assert findings == [f"t1: 2 crossings at 1 ps, {len(found)} at 500 ps"]
    assert (largest, node) == (pytest.approx(0.3), "s1")


def test_count_mismatch_shows_in_the_table_and_exceeds_a_limit():
    reference = ({"s1": [140.2], "t1": [164.4, 665.2]}, LEVELS)
    measured = ({"s1": [140.2], "t1": [164.4]}, LEVELS)
    result = stepcheck.compare_step("ss", 500, 1, reference, measured)
    lines = stepcheck.table([result], 1)
    print("\n".join(lines))
    assert lines[1].split() == ["ss", "500", "0.000", "s1", "140.2", "3", "/", "2", "same"]
    assert stepcheck.over_limit([result], None, []) == []
    assert stepcheck.over_limit([result], 5, []) == [result]
    assert stepcheck.over_limit([result], 5, [500]) == []


def test_limit_holds_every_step_but_the_report_only_ones():
    reference = ({"s1": [140.2]}, LEVELS)
    results = [stepcheck.compare_step("tt", step, 1, reference, ({"s1": [140.2 + shift]}, LEVELS))
               for step, shift in ((2, 0.05), (10, 0.5), (500, 3.0))]
    assert [result.step_ps for result in stepcheck.over_limit(results, 0.5, [])] == [500]
    assert stepcheck.over_limit(results, 0.5, [500]) == []
    assert [result.step_ps for result in stepcheck.over_limit(results, 0.1, [500])] == [10]


# Arbiter decisions

def test_changed_and_undecided_arbiters_are_findings():
    levels = dict(LEVELS, q1=0, qn2=None)
    changes = stepcheck.decision_changes(LEVELS, levels, 500, 1)
    assert changes == ["q1: ends at 0 at 500 ps, at 1 at 1 ps", "qn2: undecided at the end at 500 ps"]
    result = stepcheck.compare_step("ff", 500, 1, ({"s1": [140.2]}, LEVELS), ({"s1": [140.2]}, levels))
    assert result.decisions == "2 differ"


@pytest.mark.parametrize("final, level", [(1.2, 1), (0.0, 0), (0.6, None)])
def test_final_levels_from_the_waveforms(tmp_path, final, level):
    waves = mergecheck.read_waves(write_waves(tmp_path / "waves.dat", final))
    levels = stepcheck.final_levels(waves, 1.2)
    assert levels["q1"] == level
    assert levels["q2"] == 0


def test_reference_without_a_decision_fails():
    found = {node: [500.0] for node in mergecheck.LINE_NODES}
    with pytest.raises(mergecheck.CheckError, match="q1 undecided"):
        stepcheck.check_reference(found, dict(LEVELS, q1=None), "tt/1ps")
    with pytest.raises(mergecheck.CheckError, match="no crossing of s7"):
        stepcheck.check_reference(dict(found, s7=[]), LEVELS, "tt/1ps")


# Run files

def test_missing_waveform_file_fails(tmp_path):
    run = finished_run(tmp_path / "tt" / "2ps")
    with pytest.raises(mergecheck.CheckError, match="waves.dat is missing"):
        stepcheck.read_run(run)


def test_missing_log_fails(tmp_path):
    run = finished_run(tmp_path / "tt" / "2ps")
    (run.folder / "ngspice.log").unlink()
    write_waves(run.folder / "waves.dat")
    with pytest.raises(mergecheck.CheckError, match="ngspice.log is missing"):
        stepcheck.read_run(run)


def test_ngspice_error_in_the_log_fails(tmp_path):
    run = finished_run(tmp_path / "tt" / "2ps", log="doAnalyses: TRAN:  Timestep too small; time = 1.2e-10\n")
    write_waves(run.folder / "waves.dat")
    with pytest.raises(mergecheck.CheckError, match="ngspice reported 1 error line"):
        stepcheck.read_run(run)


def test_readable_run(tmp_path):
    run = finished_run(tmp_path / "tt" / "2ps")
    write_waves(run.folder / "waves.dat")
    found, levels = stepcheck.read_run(run)
    assert found["s1"] == pytest.approx([500.0, 2500.0])
    assert levels["q1"] == 1 and levels["qn1"] == 0


def test_missing_netlists_fail_before_any_run(tmp_path, capsys):
    status = stepcheck.main(["--extracted", str(tmp_path / "extracted"), "--merged", str(tmp_path / "merged"),
                             "--limits", str(LIMITS), "--out", str(tmp_path / "runs")])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert output.strip().splitlines()[-1].startswith("stepcheck: FAIL (")
    assert not (tmp_path / "runs").exists()


def test_deck_takes_the_largest_step():
    corner, = mergecheck.read_corners(LIMITS, ["tt"])
    assert "\ntran 1p 3n 0 500p\n" in mergecheck.deck(corner, Path("kit"), 500)
    assert "\ntran 1p 3n 0 2p\n" in mergecheck.deck(corner, Path("kit"))


def test_group_largest_in_both_orders():
    print("stepcheck: largest difference of each node group")
    reference = {"s1": [100.0, 200.0], "t1": [110.0], "ps1": [120.0], "q1": [300.0]}
    found = {"s1": [100.5, 200.1], "t1": [110.2], "ps1": [120.3], "q1": [299.0]}
    assert stepcheck.group_largest(reference, found) == pytest.approx({"line": 0.5, "taps": 0.3, "outputs": 1.0})
    found["s1"] = [100.1, 200.5]
    assert stepcheck.group_largest(reference, found)["line"] == pytest.approx(0.5)


def test_group_of_unknown_node_fails():
    with pytest.raises(stepcheck.CheckError):
        stepcheck.group_largest({"x1": [1.0]}, {"x1": [1.0]})
