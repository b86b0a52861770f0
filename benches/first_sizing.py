#!/usr/bin/env python3
# Vernier stage sizing on extracted cells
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

from bucketvernier import design  # noqa: E402

KIT = "ihp-sg13g2"
CONFIG = "signoff/coarse_tdc.toml"
CELLS = ("stage_fall", "stage_rise", "arb_nand", "arb_nor")
CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125), "ff": ("mos_ff", 1.32, -40)}
BAND = (10.25, 10.8)
WORKERS = 3
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Knobs of the code-0 step, each on an inverter and on its dummy on the other line
LINES = {"START": (("sin", "sout"), ("tin", "dumt")), "STOP": (("tin", "tout"), ("sin", "dums"))}
KNOBS = (
    ("START NMOS width +5%", "START", "nmos", "w", lambda v: v * 1.05),
    ("START PMOS width +5%", "START", "pmos", "w", lambda v: v * 1.05),
    ("START PMOS length +10 nm", "START", "pmos", "l", lambda v: v + 0.01),
    ("STOP NMOS width +5%", "STOP", "nmos", "w", lambda v: v * 1.05),
    ("STOP PMOS width +5%", "STOP", "pmos", "w", lambda v: v * 1.05),
)


class SimulationError(RuntimeError):
    pass


def kit_dir():
    return design.pdk_root() / KIT / "libs.tech" / "ngspice"


def extract(out):
    """Build the layouts and take the extracted netlists that signoff simulates."""
    print("Step 1: make all and extraction of the stage and arbiter cells", flush=True)
    for command in (["make", "all"], ["signoff", "extract", CONFIG, *CELLS, "--out", str(out / "signoff"),
                                      "--to", str(out / "extracted")]):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise SimulationError(f"{' '.join(command[:2])} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    paths = [out / "extracted" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"extraction wrote no netlist for {', '.join(missing)}")
    return "\n".join(path.read_text() for path in paths)


def simulate(deck, cells, corner, folder, seed=1, mismatch=False, params=None):
    """Run one deck behind a header like signoff's and return {name: [values]}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(kit_dir() / ".spiceinit", folder / ".spiceinit")

    # Write a header like signoff's, then the deck without its title
    library, vdd, temp = CORNERS[corner]
    header = [
        f"* sizing run at {corner}",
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


def stage_deck(codes=None):
    """The stage bench without its pulse search, or a probe of a few codes with the START and STOP delays."""
    deck = (ROOT / "benches" / "stage.sp").read_text()
    if "set pulse_steps = 6" not in deck:
        raise SimulationError("benches/stage.sp no longer sets pulse_steps as expected")
    deck = deck.replace("set pulse_steps = 6", "set pulse_steps = 0")
    if codes is None:
        return deck
    loop = "let code = codes - 1\nwhile code ge 0\n"
    if loop not in deck:
        raise SimulationError("benches/stage.sp no longer sweeps the codes as expected")
    return deck.replace(loop, f"foreach probe {' '.join(str(c) for c in codes)}\nlet code = $probe\n")


def edit(cells, line, kind, field, change):
    """Change one field of every device of an inverter and of its dummy in the extracted netlists."""
    pairs = LINES[line]
    model = f"sg13_lv_{kind}"
    edited, count = [], 0
    for text in cells.splitlines(keepends=True):
        words = text.split()
        if words and words[0].startswith("X") and model in words:
            nets = [word.lower() for word in words[1:4]]
            if any(nets[1] == gate and output in (nets[0], nets[2]) for gate, output in pairs):
                match = re.search(rf"\b{field}=([0-9.]+)u", text)
                text = text.replace(match.group(0), f"{field}={change(float(match.group(1))):.4f}u")
                count += 1
        edited.append(text)
    if count == 0:
        raise SimulationError(f"no {line} {kind} device found in the extracted netlists")
    return "".join(edited)


def without_trim(cells):
    """Move every trim capacitor's gate off the START node, which leaves its wiring in place."""
    edited = []
    for text in cells.splitlines(keepends=True):
        words = text.split()
        if words and words[0].startswith("X") and "xtrim_sw" in text and words[2] == "SIN":
            words[2] = "VSS"
            text = " ".join(words) + "\n"
        edited.append(text)
    return "".join(edited)


def code0(cells, out, tag):
    """Mean step at code 0 at every corner."""
    deck = stage_deck(codes=[0])

    def one(corner):
        figures = simulate(deck, cells, corner, out / f"{tag}_{corner}")
        return corner, (figures["step_fall_ps"][0] + figures["step_rise_ps"][0]) / 2

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, CORNERS))


def knob_study(cells, out):
    print("Step 2: corner spread of each part of the code-0 step", flush=True)
    base = code0(cells, out, "base")
    bare = code0(without_trim(cells), out, "bare")
    rows = [("trim bank at code 0", {corner: base[corner] - bare[corner] for corner in CORNERS})]
    for index, (name, line, kind, field, change) in enumerate(KNOBS):
        moved = code0(edit(cells, line, kind, field, change), out, f"knob{index}")
        rows.append((name, {corner: moved[corner] - base[corner] for corner in CORNERS}))
        print(f"  {name} done", flush=True)
    print(f"  code-0 step: tt {base['tt']:.2f} ps, ss {base['ss']:.2f} ps, ff {base['ff']:.2f} ps")
    print("  part of the code-0 step       |    tt    |    ss    |    ff    | ss/ff")
    for name, change in rows:
        ratio = change["ss"] / change["ff"] if abs(change["ff"]) > 1e-3 else float("nan")
        print(f"  {name:29} | {change['tt']:+6.2f}   | {change['ss']:+6.2f}   | {change['ff']:+6.2f}   | {ratio:.2f}")
    return rows


def corner_check(cells, out):
    print("Step 3: stage bench on the extracted cells at tt, ss and ff", flush=True)
    deck = stage_deck()

    def one(corner):
        figures = simulate(deck, cells, corner, out / f"check_{corner}")
        print(f"  {corner} done in {figures['seconds'][0]:.0f} s", flush=True)
        return corner, figures

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(one, CORNERS))

    failures = []
    print("  corner | code | step ps | delay ps | rise/fall % | code step ps | load fF | step at code 2 / 29")
    for corner, figures in results.items():
        single = {name: values[0] for name, values in figures.items() if len(values) == 1}
        mean = [(fall + rise) / 2 for fall, rise in zip(figures["step_fall_ps"], figures["step_rise_ps"])]
        if len(mean) != 32 or "trim_code_cal" not in single or "node_load_ff" not in single:
            raise SimulationError(f"stage bench at {corner} did not print every figure")
        print(
            f"  {corner:6} | {single['trim_code_cal']:4.0f} | {single['step_cal_ps']:7.2f} | "
            f"{single['stage_delay_ps']:8.1f} | {single['rise_fall_pct']:11.1f} | "
            f"{single['code_step_max_ps']:12.2f} | {single['node_load_ff']:7.1f} | {mean[2]:.2f} / {mean[29]:.2f}"
        )
        limit = 5 if corner == "tt" else 15
        checks = [
            (2 <= single["trim_code_cal"] <= 29, "calibrated code inside 2 to 29"),
            (single["rise_fall_pct"] <= limit, f"rise and fall apart by at most {limit}%"),
            (single["code_step_max_ps"] <= 0.55, "one code moves the step by 0.55 ps or less"),
            (single["taps_rise"] == 1, "every tap rises"),
            (single["node_load_ff"] >= 25, "node load of 25 fF or more"),
        ]
        if corner == "tt":
            checks.append((35 <= single["stage_delay_ps"] <= 55, "stage delay of 35 ps to 55 ps"))
        if corner == "ss":
            checks.append((mean[2] <= BAND[0], "code 2 at or below the band"))
        if corner == "ff":
            checks.append((mean[29] >= BAND[1], "code 29 at or above the band"))
        failures += [f"{corner}: {text}" for passed, text in checks if not passed]
    return results, failures


def monte_carlo(cells, out, code, samples):
    print(f"Step 4: {samples} mismatch samples at tt, code {code}", flush=True)
    deck = (ROOT / "benches" / "stage_mc.sp").read_text()

    def one(seed):
        figures = simulate(deck, cells, "tt", out / f"mc_{seed}", seed=seed, mismatch=True, params={"code": code})
        if seed % 10 == 0:
            print(f"  sample {seed} done", flush=True)
        return figures["step_fall_ps"][0], figures["step_rise_ps"][0]

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(one, range(1, samples + 1)))
    failures = []
    for index, edge in enumerate(("fall", "rise")):
        values = [row[index] for row in rows]
        sigma = statistics.stdev(values)
        print(f"  step_{edge}_ps: mean {statistics.mean(values):.2f} ps, sigma {sigma:.3f} ps")
        if sigma > 1.0:
            failures.append(f"tt: {edge} step sigma of 1.0 ps or less")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing checks of the vernier stage on extracted cells")
    parser.add_argument("--out", default="build/first_sizing")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--skip-knobs", action="store_true", help="leave out the knob study")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        cells = extract(out)
        if not args.skip_knobs:
            knob_study(cells, out)
        results, failures = corner_check(cells, out)
        code = int(results["tt"]["trim_code_cal"][0])
        if args.samples > 1:
            failures += monte_carlo(cells, out, code, args.samples)
    except (SimulationError, KeyError) as error:
        print(f"first_sizing: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"MISSED {failure}")
    print("all targets met" if not failures else f"{len(failures)} targets missed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
