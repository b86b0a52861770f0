# Time step check
import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bucketvernier.mergecheck import (ARBITER_CELL, LINE_NODES, LOG_ERROR, STAGE_CELLS, CheckError, Run, deck, kit_folder,
                                      prepare, read_corners, read_crossings, read_waves, simulate)

DECISION_NODES = [f"{name}{index}" for name in ("q", "qn") for index in range(1, 7)]
RAIL_MARGIN = 0.1



@dataclass
class Result:
    corner: str
    step_ps: float
    largest_ps: float | None
    node: str
    at_ps: float | None
    counts: tuple
    decisions: str
    findings: list = field(default_factory=list)


# Runs

def step_name(step_ps):
    return f"{step_ps:g}ps"


def log_errors(folder):
    """Error lines of a run's ngspice log; a missing log is an error."""
    path = Path(folder) / "ngspice.log"
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return [line.strip() for line in path.read_text(errors="replace").splitlines() if LOG_ERROR.search(line)]


def final_levels(waves, vdd):
    """Each arbiter output at the end of the run as 1 or 0, or None while it sits between the rails."""
    levels = {}
    for node in DECISION_NODES:
        if f"v({node})" not in waves:
            raise CheckError(f"no waveform of {node}")
        level = waves[f"v({node})"][-1]
        levels[node] = 1 if level > (1 - RAIL_MARGIN) * vdd else 0 if level < RAIL_MARGIN * vdd else None
    return levels


def read_run(run):
    """A finished run's crossings and final arbiter levels; any ngspice error or unreadable file raises."""
    if run.error:
        raise CheckError(f"{run.label}: {run.error}")
    errors = log_errors(run.folder)
    if errors:
        raise CheckError(f"{run.label}: ngspice reported {len(errors)} error line(s), the first: {errors[0][:120]!r}")
    path = run.folder / "waves.dat"
    try:
        found = read_crossings(path, run.corner.vdd / 2)
        levels = final_levels(read_waves(path), run.corner.vdd)
    except CheckError as error:
        raise CheckError(f"{run.label}: {error}") from None
    return found, levels


# Comparison

def difference(reference, found, step_ps, reference_ps):
    """The largest crossing difference in ps with its node and reference time, and the nodes that cannot be compared."""
    largest, node, at, findings = None, "", None, []
    for name, times in reference.items():
        if name not in found:
            findings.append(f"{name}: missing at {step_ps:g} ps")
            continue
        other = found[name]
        if len(other) != len(times):
            findings.append(f"{name}: {len(times)} crossings at {reference_ps:g} ps, {len(other)} at {step_ps:g} ps")
            continue
        for moment, moved in zip(times, other):
            gap = abs(moved - moment)
            if not math.isfinite(gap):
                findings.append(f"{name}: a crossing time is not a number")
                break
            if largest is None or gap > largest:
                largest, node, at = gap, name, moment
    findings += [f"{name}: missing at {reference_ps:g} ps" for name in found if name not in reference]
    return largest, node, at, findings


GROUPS = {"line": re.compile(r"[st]\d+"), "taps": re.compile(r"p[st]\d+"), "outputs": re.compile(r"qn?\d+")}


def group_largest(reference, found):
    """The largest crossing difference in ps of each node group (line nodes, taps, arbiter outputs)."""
    largest = {}
    for name, times in reference.items():
        group = next((key for key, pattern in GROUPS.items() if pattern.fullmatch(name)), None)
        if group is None:
            raise CheckError(f"{name}: a node of no group")
        other = found.get(name, [])
        if len(other) != len(times):
            continue
        for moment, moved in zip(times, other):
            largest[group] = max(largest.get(group, 0.0), abs(moved - moment))
    return largest


def decision_changes(reference, levels, step_ps, reference_ps):
    """Arbiter outputs that end on another side than in the reference, or between the rails."""
    changes = []
    for node, level in reference.items():
        if levels.get(node) is None:
            changes.append(f"{node}: undecided at the end at {step_ps:g} ps")
        elif levels[node] != level:
            changes.append(f"{node}: ends at {levels[node]} at {step_ps:g} ps, at {level} at {reference_ps:g} ps")
    return changes


def check_reference(found, levels, label):
    """Fail a reference in which no edge went down the line or an arbiter did not decide."""
    dead = [node for node in LINE_NODES if not found.get(node)]
    if dead:
        raise CheckError(f"{label}: no crossing of {' '.join(dead)}, so no edge went through")
    undecided = [node for node, level in levels.items() if level is None]
    if undecided:
        raise CheckError(f"{label}: {' '.join(undecided)} undecided at the end of the reference")


def compare_step(corner, step_ps, reference_ps, reference, measured):
    (found_reference, levels_reference), (found, levels) = reference, measured
    largest, node, at, findings = difference(found_reference, found, step_ps, reference_ps)
    if largest is None:
        findings.append("no crossing could be compared")
    changes = decision_changes(levels_reference, levels, step_ps, reference_ps)
    counts = (sum(len(times) for times in found_reference.values()), sum(len(times) for times in found.values()))
    decisions = "same" if not changes else f"{len(changes)} differ"
    return Result(corner, step_ps, largest, node, at, counts, decisions, findings + changes)


def over_limit(results, limit_ps, report_only):
    """Results that break the limit: a larger difference, or any finding, since a finding leaves the error unbounded."""
    if limit_ps is None:
        return []
    kept = [result for result in results if not any(math.isclose(result.step_ps, step) for step in report_only)]
    return [result for result in kept
            if result.findings or result.largest_ps is None or round(result.largest_ps, 6) > limit_ps]


# Table

def table(results, reference_ps):
    heading = ("corner", "step (ps)", "largest difference (ps)", "node", "at (ps)",
               f"crossings ({reference_ps:g} ps / step)", "final q/qn")
    rows = [heading]
    for result in results:
        rows.append((result.corner, f"{result.step_ps:g}",
                     "-" if result.largest_ps is None else f"{result.largest_ps:.3f}",
                     result.node or "-", "-" if result.at_ps is None else f"{result.at_ps:.1f}",
                     f"{result.counts[0]} / {result.counts[1]}", result.decisions))
    widths = [max(len(row[column]) for row in rows) for column in range(len(heading))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


# Check

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucketvernier.stepcheck",
                                     description="compare a short line's crossings at several largest time steps "
                                                 "with those at the first")
    parser.add_argument("--extracted", default="build/extracted", help="Magic's netlists, for arb_nand")
    parser.add_argument("--merged", default="build/merged", help="merged stage cells")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--steps", nargs="+", type=float, default=[1, 2, 5, 10, 500],
                        help="largest time steps in ps, the first being the reference")
    parser.add_argument("--limit", type=float, help="largest difference in ps that a step may show")
    parser.add_argument("--report-only", nargs="+", type=float, default=[], metavar="STEP",
                        help="steps in ps that are reported but not held to --limit")
    parser.add_argument("--limits", default="signoff/coarse_tdc.limits.toml", help="config that defines the corners")
    parser.add_argument("--out", default="build/stepcheck", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    # Find the kit, corners and netlists
    cells = [Path(args.merged) / f"{cell}.spice" for cell in STAGE_CELLS] + [Path(args.extracted) / f"{ARBITER_CELL}.spice"]
    steps = args.steps
    try:
        if args.jobs < 1:
            raise CheckError(f"--jobs {args.jobs} runs nothing")
        if len(steps) < 2:
            raise CheckError("--steps needs a reference and at least one step to compare")
        if not all(math.isfinite(step) and step > 0 for step in steps):
            raise CheckError(f"--steps {' '.join(f'{step:g}' for step in steps)}: every step must be above 0 ps")
        if len({step_name(step) for step in steps}) != len(steps):
            raise CheckError("--steps names a step twice")
        if args.limit is not None and not (math.isfinite(args.limit) and args.limit >= 0):
            raise CheckError(f"--limit {args.limit:g} is not a time")
        unknown = [step for step in args.report_only if not any(math.isclose(step, other) for other in steps[1:])]
        if unknown:
            raise CheckError(f"--report-only {' '.join(f'{step:g}' for step in unknown)} is not a compared step")
        if shutil.which("ngspice") is None:
            raise CheckError("ngspice is not on PATH")
        kit = kit_folder()
        corners = read_corners(args.limits, args.corners)
        missing = [str(path) for path in cells if not path.is_file()]
        if missing:
            raise CheckError(f"missing netlists: {' '.join(missing)}")
    except CheckError as error:
        print(f"stepcheck: FAIL ({error})", flush=True)
        return 1

    # Write the decks and run them
    runs = {}
    for corner in corners:
        for step in steps:
            run = Run(corner, step_name(step), Path(args.out) / corner.name / step_name(step), cells)
            prepare(run, kit, deck(corner, kit, step))
            runs[corner.name, step] = run
    print(f"stepcheck: {len(runs)} runs, steps {' '.join(f'{step:g}' for step in steps)} ps, "
          f"reference {steps[0]:g} ps, {args.jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(simulate, runs.values()))

    # Compare each step with the reference
    reference_ps, results, errors = steps[0], [], []
    for corner in corners:
        try:
            reference = read_run(runs[corner.name, reference_ps])
            check_reference(*reference, runs[corner.name, reference_ps].label)
        except CheckError as error:
            errors.append(str(error))
            print(f"stepcheck: {error}", flush=True)
            continue
        for step in steps[1:]:
            try:
                measured = read_run(runs[corner.name, step])
            except CheckError as error:
                errors.append(str(error))
                print(f"stepcheck: {error}", flush=True)
                continue
            result = compare_step(corner.name, step, reference_ps, reference, measured)
            results.append(result)
            largest = "no crossing compared" if result.largest_ps is None else \
                f"largest difference {result.largest_ps:.3f} ps on {result.node} at {result.at_ps:.1f} ps"
            print(f"stepcheck: {corner.name} {step:g} ps: {largest}, {result.counts[1]} crossings "
                  f"against {result.counts[0]}, final q/qn {result.decisions}", flush=True)
            groups = group_largest(reference[0], measured[0])
            print(f"stepcheck: {corner.name} {step:g} ps by group: "
                  + ", ".join(f"{group} {groups[group]:.3f} ps" for group in GROUPS if group in groups), flush=True)
            for finding in result.findings:
                print(f"stepcheck: {corner.name} {step:g} ps: {finding}", flush=True)

    # Print the table and the verdict
    print("", flush=True)
    for line in table(results, reference_ps):
        print(f"stepcheck: {line}", flush=True)
    if errors:
        print(f"stepcheck: FAIL ({len(errors)} run{'s' if len(errors) > 1 else ''} cannot be read)", flush=True)
        return 1
    broken = over_limit(results, args.limit, args.report_only)
    if broken:
        names = ", ".join(f"{result.corner} {result.step_ps:g} ps" for result in broken)
        print(f"stepcheck: FAIL (over {args.limit:g} ps or not comparable: {names})", flush=True)
        return 1
    findings = sum(len(result.findings) for result in results)
    if args.limit is None:
        print(f"stepcheck: done, no limit set, {findings} finding{'' if findings == 1 else 's'}", flush=True)
    else:
        print(f"stepcheck: PASS (every held step within {args.limit:g} ps)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
