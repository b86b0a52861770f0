#!/usr/bin/env python3
# First sizing of the vernier stage
import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bucketvernier import design, netlist  # noqa: E402

KIT = "ihp-sg13g2"
CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125), "ff": ("mos_ff", 1.32, -40)}
BAND = (10.25, 10.8)
TARGET_PS = 10.6
PLACE_CODE = 15
START_LENGTHS = (0.13, 0.14, 0.15, 0.16)
WORKERS = 3
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SimulationError(RuntimeError):
    pass


def kit_dir():
    return design.pdk_root() / KIT / "libs.tech" / "ngspice"


def changed(sizes, changes):
    """Return sizes with {(section, device): {field: value}} applied and checked again."""
    lines = [f'kit = "{sizes["kit"]}"']
    for section, names in design.SECTIONS.items():
        for name in names:
            device = sizes[section][name]
            fields = dict(w=device.w, l=device.l, ng=device.ng, count=device.count)
            fields.update(changes.get((section, name), {}))
            lines += ["", f"[{section}.{name}]"]
            lines += [f"w = {round(fields['w'], 2):g}", f"l = {round(fields['l'], 2):g}"]
            lines += [f"ng = {fields['ng']}", f"count = {fields['count']}"]
    return design.parse("\n".join(lines) + "\n", "candidate sizes")


def simulate(deck, sizes, corner, folder, seed=1, mismatch=False, params=None):
    """Run one deck behind a header like signoff's and return {name: [values]}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = "\n".join(netlist.subckt(cell, sizes) for cell in netlist.CELLS)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(kit_dir() / ".spiceinit", folder / ".spiceinit")

    # Write a header like signoff's, then the deck without its title
    library, vdd, temp = CORNERS[corner]
    header = [
        f"* first sizing at {corner}",
        f".lib {kit_dir() / 'models' / 'cornerMOSlv.lib'} {library}{'_mismatch' if mismatch else ''}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".include cells.spice",
    ]
    body = deck.split("\n", 1)[1]
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    if "\n.end\n" not in body:
        raise SimulationError("the deck does not end with .end")
    body = body.replace("\n.end\n", "\n" + overrides + ".end\n")
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    begin = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    seconds = time.monotonic() - begin
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|failed!", log, re.MULTILINE):
        raise SimulationError(f"ngspice failed, see {folder / 'run.log'}")

    figures = {"seconds": [seconds]}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def probe_deck():
    """The Monte Carlo deck, also printing the START stage delay."""
    deck = (ROOT / "benches" / "stage_mc.sp").read_text()
    extra = "let stage_delay_ps = 1e12*(ts4 - ts2)/2\nprint stage_delay_ps\n.endc"
    return deck.replace(".endc", extra, 1)


def stage_deck():
    """The stage bench without its pulse search, which the sizing does not need."""
    deck = (ROOT / "benches" / "stage.sp").read_text()
    if "set pulse_steps = 6" not in deck:
        raise SimulationError("benches/stage.sp no longer sets pulse_steps as expected")
    return deck.replace("set pulse_steps = 6", "set pulse_steps = 0")


def snap(width, ng):
    grid = 0.01 * ng
    return round(round(width / grid) * grid, 2)


def place_stop(sizes, out, tag):
    """Set the STOP widths so that both steps at the placement code read the target at tt."""
    deck = probe_deck()
    ngs = [sizes["stop"]["nmos"].ng, sizes["stop"]["pmos"].ng]
    start = [sizes["stop"]["nmos"].w, sizes["stop"]["pmos"].w]
    probes = []

    def measure(width, trial):
        candidate = changed(sizes, {("stop", "nmos"): {"w": width[0]}, ("stop", "pmos"): {"w": width[1]}})
        figures = simulate(deck, candidate, "tt", out / f"{tag}_place{trial}", params={"code": PLACE_CODE})
        steps = [figures["step_fall_ps"][0], figures["step_rise_ps"][0]]
        probes.append((width, steps, figures["stage_delay_ps"][0], candidate))
        print(f"  {tag}: STOP {width[0]:.2f}/{width[1]:.2f} um, steps {steps[0]:.2f}/{steps[1]:.2f} ps", flush=True)
        return steps

    # Measure the slopes of both steps against both widths from a 4% move of each
    base = measure(start, 0)
    moved = [list(start), list(start)]
    slopes = [[0.0, 0.0], [0.0, 0.0]]
    for device in range(2):
        moved[device][device] = snap(start[device] * 1.04, ngs[device])
        steps = measure(moved[device], device + 1)
        for edge in range(2):
            slopes[edge][device] = (steps[edge] - base[edge]) / (moved[device][device] - start[device])
    determinant = slopes[0][0] * slopes[1][1] - slopes[0][1] * slopes[1][0]
    if slopes[0][0] <= 0 or slopes[1][1] <= 0 or determinant <= 0:
        raise SimulationError(f"{tag}: the steps do not grow with the STOP widths")

    # Move both widths by Newton steps on the width grid
    width, steps = start, base
    for trial in range(3, 6):
        error = [TARGET_PS - steps[0], TARGET_PS - steps[1]]
        move = [
            (slopes[1][1] * error[0] - slopes[0][1] * error[1]) / determinant,
            (slopes[0][0] * error[1] - slopes[1][0] * error[0]) / determinant,
        ]
        following = [snap(width[device] + move[device], ngs[device]) for device in range(2)]
        if following == width:
            break
        width = following
        steps = measure(width, trial)

    # Keep the probe nearest the target on both edges
    return min(probes, key=lambda probe: max(abs(step - TARGET_PS) for step in probe[1]))


def length_sweep(sizes, out):
    print(f"Step 1: START gate length, STOP placed at tt for {TARGET_PS} ps at code {PLACE_CODE}", flush=True)
    deck = probe_deck()

    def one(length):
        tag = f"l{round(length * 1000)}"
        start = changed(sizes, {("start", "nmos"): {"l": length}, ("start", "pmos"): {"l": length}})
        width, steps, delay, placed = place_stop(start, out, tag)
        slow = simulate(deck, placed, "ss", out / f"{tag}_ss", params={"code": 2})
        fast = simulate(deck, placed, "ff", out / f"{tag}_ff", params={"code": 29})
        mean_slow = (slow["step_fall_ps"][0] + slow["step_rise_ps"][0]) / 2
        mean_fast = (fast["step_fall_ps"][0] + fast["step_rise_ps"][0]) / 2
        return length, width, delay, mean_slow, mean_fast

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(one, START_LENGTHS))
    print("  START l | STOP n/p w  | tt delay | ss step, code 2 | ff step, code 29")
    for length, width, delay, mean_slow, mean_fast in rows:
        print(
            f"  {length:.2f} um | {width[0]:.2f}/{width[1]:.2f} um | {delay:5.1f} ps | "
            f"{mean_slow:5.2f} ps {'ok' if mean_slow <= BAND[0] else 'HIGH'} | "
            f"{mean_fast:5.2f} ps {'ok' if mean_fast >= BAND[1] else 'LOW'}"
        )
    return rows


def corner_check(sizes, out):
    print("Step 2: stage bench on the design file at tt, ss and ff", flush=True)
    deck = stage_deck()

    def one(corner):
        figures = simulate(deck, sizes, corner, out / f"check_{corner}")
        print(f"  {corner} done in {figures['seconds'][0]:.0f} s", flush=True)
        return corner, figures

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(one, CORNERS))

    failures = []
    print("  corner | code | step ps | delay ps | rise/fall % | code step ps | load fF | step at code 2 / 29")
    for corner, figures in results.items():
        single = {name: values[0] for name, values in figures.items() if len(values) == 1}
        mean = [(fall + rise) / 2 for fall, rise in zip(figures["step_fall_ps"], figures["step_rise_ps"])]
        if len(mean) != 32 or "trim_code_cal" not in single:
            raise SimulationError(f"stage bench at {corner} did not print every figure")
        print(
            f"  {corner:6} | {single['trim_code_cal']:4.0f} | {single['step_cal_ps']:7.2f} | "
            f"{single['stage_delay_ps']:8.1f} | {single['rise_fall_pct']:11.1f} | "
            f"{single['code_step_max_ps']:12.2f} | {single['node_load_ff']:7.1f} | {mean[2]:.2f} / {mean[29]:.2f}"
        )
        limit = 5 if corner == "tt" else 15
        checks = [
            (single["rise_fall_pct"] <= limit, f"rise and fall apart by at most {limit}%"),
            (single["taps_rise"] == 1, "every tap rises"),
            (single["node_load_ff"] >= 25, "node load of 25 fF or more"),
        ]
        if corner == "tt":
            checks.append((35 <= single["stage_delay_ps"] <= 55, "stage delay of 35 ps to 55 ps"))
            checks.append((BAND[0] <= single["step_cal_ps"] <= BAND[1], "calibrated step in the band"))
        if corner == "ss":
            checks.append((mean[2] <= BAND[0], "code 2 still below the band"))
            checks.append((single["code_step_max_ps"] <= 0.55, "one code moves the step by 0.55 ps or less"))
        if corner == "ff":
            checks.append((mean[29] >= BAND[1], "code 29 still above the band"))
        failures += [f"{corner}: {text}" for passed, text in checks if not passed]
    return results, failures


def monte_carlo(sizes, out, code, samples):
    print(f"Step 3: {samples} mismatch samples at tt, code {code}", flush=True)
    deck = (ROOT / "benches" / "stage_mc.sp").read_text()

    def one(seed):
        figures = simulate(deck, sizes, "tt", out / f"mc_{seed}", seed=seed, mismatch=True, params={"code": code})
        if seed % 10 == 0:
            print(f"  sample {seed} done", flush=True)
        return figures["step_fall_ps"][0], figures["step_rise_ps"][0], figures["seconds"][0]

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(one, range(1, samples + 1)))
    for index, edge in enumerate(("fall", "rise")):
        values = [row[index] for row in rows]
        print(f"  step_{edge}_ps: mean {statistics.mean(values):.2f} ps, sigma {statistics.stdev(values):.3f} ps")
    print(f"  longest sample run {max(row[2] for row in rows):.1f} s")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="First sizing sweep of the vernier stage")
    parser.add_argument("--design", default="design/coarse_tdc.toml")
    parser.add_argument("--out", default="build/first_sizing")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--skip-sweep", action="store_true", help="leave out the START length sweep")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    sizes = design.load(args.design)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        if not args.skip_sweep:
            length_sweep(sizes, out)
        results, failures = corner_check(sizes, out)
        code = int(results["tt"]["trim_code_cal"][0])
        if args.samples > 1:
            monte_carlo(sizes, out, code, args.samples)
    except (SimulationError, KeyError) as error:
        print(f"first_sizing: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"MISSED {failure}")
    print("all targets met" if not failures else f"{len(failures)} targets missed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
