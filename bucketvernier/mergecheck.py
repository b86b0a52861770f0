# Finger merge check
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMIT_PS = 0.1

# ngspice can end a batch run with status 0 after a failed command, so its log is read as well
LOG_ERROR = re.compile(r"\berror\b|timestep too small|aborted", re.IGNORECASE)
END_S = 3e-9
STAGE_CELLS = ("stage_fall", "stage_rise")
ARBITER_CELL = "arb_nand"
VARIANTS = ("a", "b")
LINE_NODES = [f"{line}{index}" for line in ("s", "t") for index in range(1, 8)]
ARBITER_NODES = [f"{name}{index}" for name in ("ps", "pt", "q", "qn") for index in range(1, 7)]
NODES = LINE_NODES + ARBITER_NODES

# The dco_hold bench's line: START, STOP 30 ps behind it for 500 ps, trim at code 16
LINE = """\
.param tedge=20p
.param tstart=100p
.param tlag=30p
.param thigh=500p

Vdd vdd 0 {vdd}
Vss vss 0 0

Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
Vtrimb0 trimb0 0 {vdd}
Vtrimb1 trimb1 0 {vdd}
Vtrimb2 trimb2 0 {vdd}
Vtrimb3 trimb3 0 {vdd}
Vtrimb4 trimb4 0 0

Vstart s0 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
Vstop t0 0 pwl(0 0 {tstart+tlag} 0 {tstart+tlag+tedge} {vdd} {tstart+tlag+thigh} {vdd} {tstart+tlag+thigh+tedge} 0)

X1 s0 t0 s1 t1 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps0 pt0 vdd vss stage_rise
X2 s1 t1 s2 t2 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps1 pt1 vdd vss stage_fall
X3 s2 t2 s3 t3 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps2 pt2 vdd vss stage_rise
X4 s3 t3 s4 t4 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps3 pt3 vdd vss stage_fall
X5 s4 t4 s5 t5 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps4 pt4 vdd vss stage_rise
X6 s5 t5 s6 t6 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps5 pt5 vdd vss stage_fall
X7 s6 t6 s7 t7 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps6 pt6 vdd vss stage_rise
XA1 ps1 pt1 q1 qn1 vdd vss arb_nand
XA2 ps2 pt2 q2 qn2 vdd vss arb_nand
XA3 ps3 pt3 q3 qn3 vdd vss arb_nand
XA4 ps4 pt4 q4 qn4 vdd vss arb_nand
XA5 ps5 pt5 q5 qn5 vdd vss arb_nand
XA6 ps6 pt6 q6 qn6 vdd vss arb_nand
"""


class CheckError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str


@dataclass
class Run:
    corner: Corner
    variant: str
    folder: Path
    cells: list
    error: str = ""

    @property
    def label(self):
        return f"{self.corner.name}/{self.variant}"


# Corners and kit

def read_corners(path, names):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read the corners from {path}: {error}") from None
    entries = {entry.get("name"): entry for entry in table.get("corner", [])}
    corners = []
    for name in names:
        if name not in entries:
            raise CheckError(f"{path} has no corner {name}")
        entry = entries[name]
        try:
            corners.append(Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{path}: corner {name} cannot be read: {error}") from None
    return corners


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file() or not (folder / "models").is_dir():
        raise CheckError(f"kit {KIT} has no ngspice models or .spiceinit under PDK_ROOT")
    return folder


def header(corner, kit, title="Merge check", seed=None):
    """Model lines as signoff writes them for the corner; with a seed, the mismatch sections of a sample."""
    models = kit / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    mismatch = "" if seed is None else "_mismatch"
    sections = (("MOSlv", f"mos_{corner.process}{mismatch}"), ("MOShv", f"mos_{corner.process}{mismatch}"),
                ("RES", f"res_{corner.res}{mismatch}"), ("CAP", f"cap_{corner.cap}{mismatch}"),
                ("HBT", f"hbt_{corner.hbt}{mismatch}"), ("DIO", f"dio_{diode}"))
    lines = [f"* {title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    lines += [f".lib {models}/corner{part}.lib {section}" for part, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={1 if seed is None else seed} klu",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    return lines


def deck(corner, kit, step_ps=2):
    probes = " ".join(f"v({node})" for node in NODES)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
               f"tran 1p {END_S * 1e9:g}n 0 {step_ps:g}p", f"wrdata waves.dat {probes}", ".endc", ".end"]
    return "\n".join(header(corner, kit) + [".include cells.spice", "", LINE] + control) + "\n"


# Simulation

def prepare(run, kit, corner_deck):
    shutil.rmtree(run.folder, ignore_errors=True)
    run.folder.mkdir(parents=True)
    shutil.copy(kit / ".spiceinit", run.folder / ".spiceinit")
    parts = [f"* {path}\n{path.read_text()}" for path in run.cells]
    (run.folder / "cells.spice").write_text("\n".join(parts))
    (run.folder / "line.sp").write_text(corner_deck)


def log_problem(path):
    """The first error line of an ngspice log, or a note that the log is missing; empty when clean."""
    path = Path(path)
    if not path.is_file():
        return f"{path} is missing"
    problem = next((line for line in path.read_text(errors="replace").splitlines() if LOG_ERROR.search(line)), None)
    return f"ngspice reported '{problem.strip()}'" if problem else ""


def simulate(run, tag="mergecheck"):
    """Run ngspice in the run's folder and keep its log there; a failure is kept in run.error."""
    cells = " ".join(str(path) for path in run.cells)
    print(f"{tag}: {run.label} started: {cells}".rstrip(": "), flush=True)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        with open(run.folder / "ngspice.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "line.sp"], cwd=run.folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
            # Reap the process with wait4 to read its own CPU time, because the children's total mixes overlapping runs
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        run.error = f"ngspice cannot start: {error}"
        print(f"{tag}: {run.label} failed: {run.error}", flush=True)
        return run
    wall = time.monotonic() - started
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        run.error = f"ngspice exited with {process.returncode}, see {run.folder / 'ngspice.log'}"
    else:
        run.error = log_problem(run.folder / "ngspice.log")
    if run.error:
        print(f"{tag}: {run.label} failed after {wall:.0f} s: {run.error}", flush=True)
    else:
        print(f"{tag}: {run.label} finished in {wall:.0f} s, {cpu:.0f} s CPU", flush=True)
    return run


# Waveforms and crossings

def read_waves(path):
    """Columns of a wrdata file with one time column, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if names[:1] != ["time"] or len(set(names)) != len(names):
        raise CheckError(f"{path}: line 1 is not a header of vector names")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(item) for item in values):
            raise CheckError(f"{path}: line {number} cannot be parsed: {line.strip()[:80]!r}")
        if columns[0] and values[0] < columns[0][-1]:
            raise CheckError(f"{path}: line {number} goes back in time")
        for column, item in zip(columns, values):
            column.append(item)
    return dict(zip(names, columns))


def crossings(times, values, level):
    """Times where the waveform passes the level, by linear interpolation between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            start = times[index - 1]
            found.append(start + (times[index] - start) * before / (before - after))
    return found


def read_crossings(path, level):
    """Every 50% crossing of every node in ps."""
    waves = read_waves(path)
    times = waves["time"]
    if not times or times[-1] < END_S * (1 - 1e-6):
        stop = times[-1] * 1e12 if times else 0.0
        raise CheckError(f"{path}: the transient stops at {stop:.1f} ps, before {END_S * 1e12:.0f} ps")
    found = {}
    for node in NODES:
        if f"v({node})" not in waves:
            raise CheckError(f"{path}: no waveform of {node}")
        found[node] = [1e12 * moment for moment in crossings(times, waves[f"v({node})"], level)]
    return found


def compare(first, second, limit_ps=LIMIT_PS, moving=()):
    """The largest difference in ps between matching crossings of two runs, and the problems found.

    Nodes in moving must cross at least once in both runs, so that a dead line in both does not pass.
    """
    largest, problems = 0.0, []
    nodes = list(first) + [node for node in second if node not in first]
    if not nodes:
        problems.append("no node to compare")
    for node in nodes:
        if node not in second or node not in first:
            problems.append(f"{node}: missing from {'b' if node in first else 'a'}")
            continue
        times_a, times_b = first[node], second[node]
        if len(times_a) != len(times_b):
            problems.append(f"{node}: {len(times_a)} crossings in a, {len(times_b)} in b")
            continue
        if node in moving and not times_a:
            problems.append(f"{node}: no crossing in either run, so no edge went through")
            continue
        differences = [abs(b - a) for a, b in zip(times_a, times_b)]
        if not all(math.isfinite(item) for item in differences):
            problems.append(f"{node}: a crossing time is not a number")
            continue
        if not differences:
            continue
        worst = max(range(len(differences)), key=differences.__getitem__)
        largest = max(largest, differences[worst])
        # Round to 1e-6 ps, far below the waveform file's resolution, so that float error does not move 0.1 ps past the limit
        apart = [item for item in differences if round(item, 6) > limit_ps]
        if apart:
            problems.append(f"{node}: {len(apart)} of {len(differences)} crossings more than {limit_ps:g} ps apart, "
                            f"the largest by {differences[worst]:.3f} ps at {times_a[worst]:.1f} ps")
    return largest, problems


# Check

def check_corner(corner, runs):
    """Compare one corner's two runs and print its figures; the problems found, or a run error."""
    label = corner.name
    failed = [run for run in runs if run.error]
    if failed:
        return [f"{run.label}: {run.error}" for run in failed]
    found = []
    for run in runs:
        try:
            found.append(read_crossings(run.folder / "waves.dat", corner.vdd / 2))
        except CheckError as error:
            return [f"{run.label}: {error}"]
    largest, problems = compare(found[0], found[1], moving=LINE_NODES)
    count = sum(len(times) for times in found[0].values())
    print(f"mergecheck: {label}: {len(found[0])} nodes, {count} crossings, largest difference {largest:.3g} ps", flush=True)
    return [f"{label}: {problem}" for problem in problems]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucketvernier.mergecheck",
                                     description="compare a short line's crossings with Magic's and the merged stage cells")
    parser.add_argument("--netlists-a", default="build/extracted", help="Magic's netlists, arb_nand included")
    parser.add_argument("--netlists-b", default="build/merged", help="merged stage cells")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--limits", default="signoff/coarse_tdc.limits.toml", help="config that defines the corners")
    parser.add_argument("--out", default="build/mergecheck", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    # Find the kit, corners and netlists
    first, second = Path(args.netlists_a), Path(args.netlists_b)
    cells = {"a": [first / f"{cell}.spice" for cell in STAGE_CELLS] + [first / f"{ARBITER_CELL}.spice"],
             "b": [second / f"{cell}.spice" for cell in STAGE_CELLS] + [first / f"{ARBITER_CELL}.spice"]}
    try:
        if args.jobs < 1:
            raise CheckError(f"--jobs {args.jobs} runs nothing")
        if shutil.which("ngspice") is None:
            raise CheckError("ngspice is not on PATH")
        kit = kit_folder()
        corners = read_corners(args.limits, args.corners)
        missing = [str(path) for paths in cells.values() for path in paths if not path.is_file()]
        if missing:
            raise CheckError(f"missing netlists: {' '.join(sorted(set(missing)))}")
    except CheckError as error:
        print(f"mergecheck: FAIL ({error})", flush=True)
        return 1

    # Write the decks and run them
    runs = []
    for corner in corners:
        corner_deck = deck(corner, kit)
        for variant in VARIANTS:
            run = Run(corner, variant, Path(args.out) / corner.name / variant, cells[variant])
            prepare(run, kit, corner_deck)
            runs.append(run)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(simulate, runs))

    # Compare each corner
    failures = []
    for corner in corners:
        problems = check_corner(corner, [run for run in runs if run.corner is corner])
        for problem in problems:
            print(f"mergecheck: {problem}", flush=True)
        if problems:
            failures.append(f"{corner.name}: {len(problems)} problem{'s' if len(problems) > 1 else ''}")
    if failures:
        print(f"mergecheck: FAIL ({', '.join(failures)})", flush=True)
        return 1
    print("mergecheck: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
