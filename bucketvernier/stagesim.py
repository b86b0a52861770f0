# Loaded stage simulation
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as designfile
from . import mergecheck, netlist

SCHEMATIC_CELLS = ("trim", "stage_fall", "stage_rise", "arb_nand")
STEPS_FILE = "steps.dat"
CODES = 32
STEP_LINE = re.compile(r"^code=(\d+) fall=(\S+) rise=(\S+) delay=(\S+)$")

# Short line of the stage bench: stage k+1 loads node k, and nodes 3 and 4 carry their arbiters
LINE = """\
.subckt shortline S0 T0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS
X1 S0 T0 S1 T1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS0 PT0 VDD VSS stage_rise
X2 S1 T1 S2 T2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS1 PT1 VDD VSS stage_fall
X3 S2 T2 S3 T3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS2 PT2 VDD VSS stage_rise
X4 S3 T3 S4 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS3 PT3 VDD VSS stage_fall
X5 S4 T4 S5 T5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS4 PT4 VDD VSS stage_rise
X6 S5 T5 S6 T6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS5 PT5 VDD VSS stage_fall
XA3 PS3 PT3 Q3 QN3 VDD VSS arb_nand
XA4 PS4 PT4 Q4 QN4 VDD VSS arb_nand
{caps}
.ends
"""

STIMULUS = """\
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{trims}
* START launched 250 ps ahead of STOP, so that START leads at the measured nodes as in a conversion
Vs s0 0 pwl(0 0 50p 0 80p {{vdd}})
Vt t0 0 pwl(0 0 300p 0 330p {{vdd}})
XL s0 t0 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd vss shortline
"""

# Time each code with the trim sources altered in place, the first run long enough for any code
CONTROL = """\
.control
set num_threads=1
setplot const
let supply = 0
let half = 0
let stop = 1.2e-9
let bits = 0
let level = 0
let other = 0
op
let supply = v(vdd)
let half = supply/2
set vh = "$&half"
destroy all
foreach code {codes}
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = supply*(bits % 2)
    let other = supply - level
    alter vtrim$bit dc = $&level
    alter vtrimb$bit dc = $&other
    let bits = floor(bits/2)
  end
  tran 1p $&stop 0 {step}p
  meas tran ts2 when v(xl.s2)=$vh cross=1 > meas.log
  meas tran ts3 when v(xl.s3)=$vh cross=1 > meas.log
  meas tran ts4 when v(xl.s4)=$vh cross=1 > meas.log
  meas tran tt2 when v(xl.t2)=$vh cross=1 > meas.log
  meas tran tt3 when v(xl.t3)=$vh cross=1 > meas.log
  meas tran tt4 when v(xl.t4)=$vh cross=1 > meas.log
  let fall = 1e12*((ts3 - ts2) - (tt3 - tt2))
  let rise = 1e12*((ts4 - ts3) - (tt4 - tt3))
  let delay = 1e12*(ts4 - ts2)/2
  echo "code=$code fall=$&fall rise=$&rise delay=$&delay" >> {steps}
  if tt4 + 150e-12 > stop
    let stop = tt4 + 150e-12
  end
  destroy all
end
.endc
.end
"""


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    fall: float
    rise: float
    delay: float

    @property
    def mean(self):
        return (self.fall + self.rise) / 2


def junctions(width_um, fingers):
    """Source and drain area and perimeter of a whole device as the kit computes them (um2, um)."""
    z1, z2, wmin = 0.34, 0.38, 0.15
    finger = max(width_um / fingers, wmin)
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2)
    drain = finger * z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2)
    drain_perimeter = (finger + z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


DEVICE_LINE = re.compile(r"^(XM\S+) (.*) w=(\S+)u l=(\S+)u ng=(\d+)$")


def split_fingers(text):
    """Every device of ng fingers written as ng single-finger instances, as the extraction writes them.

    The kit draws the width and length offsets once for each instance, so a Monte Carlo on multi-finger
    instances understates the mismatch of the extracted cells. Each finger gets its share of the whole
    device's junctions, so the split leaves the nominal circuit as it was.
    """
    lines = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if not match or int(match.group(5)) == 1:
            lines.append(line)
            continue
        name, nets, width, length, fingers = match.group(1), match.group(2), float(match.group(3)), match.group(4), int(match.group(5))
        source, drain, source_perimeter, drain_perimeter = (value / fingers for value in junctions(width, fingers))
        for index in range(fingers):
            lines.append(f"{name}_f{index} {nets} w={width / fingers:.6g}u l={length}u ng=1 as={source:.6g}p "
                         f"ad={drain:.6g}p ps={source_perimeter:.6g}u pd={drain_perimeter:.6g}u")
    return "\n".join(lines)


def deck(sizes, corner, kit, codes, load_ff=0.0, wire_ff=0.0, step_ps=2, start_wire_ff=0.0, seed=None):
    """A batch deck that times the falling and rising steps of a loaded stage at each trim code."""
    if not codes:
        raise SimError("no trim code to simulate")
    bad = [code for code in codes if not (isinstance(code, int) and 0 <= code < CODES)]
    if bad:
        raise SimError(f"trim code {bad[0]} is not one of 0 to {CODES - 1}")
    for name, value in (("load", load_ff), ("wire", wire_ff), ("START wire", start_wire_ff)):
        if not math.isfinite(value) or value < 0:
            raise SimError(f"{name} of {value} fF is not a capacitance")

    # Add the node load of the block to every line node, and the START node's own extra wiring
    extra = {"S": load_ff + wire_ff + start_wire_ff, "T": load_ff + wire_ff}
    caps = "\n".join(f"C{line}{node} {line}{node} VSS {extra[line]:g}f" for node in range(1, 7) for line in "ST"
                     if extra[line])

    # Hold every trim input at 0 until the control block sets the code
    trims = "\n".join([f"Vtrim{bit} trim{bit} 0 0" for bit in range(netlist.TRIM_BITS)]
                      + [f"Vtrimb{bit} trimb{bit} 0 {{vdd}}" for bit in range(netlist.TRIM_BITS)])
    cells = "\n".join(netlist.subckt(cell, sizes) for cell in SCHEMATIC_CELLS)
    if seed is not None:
        cells = split_fingers(cells)
    title = f"Loaded stage at {corner.name}" + ("" if seed is None else f", mismatch sample {seed}")
    parts = mergecheck.header(corner, kit, title=title, seed=seed)
    parts += [cells, LINE.format(caps=caps), STIMULUS.format(trims=trims),
              CONTROL.format(codes=" ".join(str(code) for code in codes), step=f"{step_ps:g}", steps=STEPS_FILE)]
    return "\n".join(parts)


def read_steps(path, codes):
    """The steps of every code asked for, from a finished run; anything missing or unread fails."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = STEP_LINE.match(line.strip())
        if not match:
            raise SimError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            values = [float(text) for text in match.groups()[1:]]
        except ValueError:
            raise SimError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values) or values[2] <= 0:
            raise SimError(f"{path}:{number}: a measure failed")
        found[int(match.group(1))] = Step(*values)
    missing = [code for code in codes if code not in found]
    if missing:
        raise SimError(f"{path}: no step for code {missing[0]}")
    return {code: found[code] for code in codes}


def run_all(runs, jobs, tag):
    """Run prepared decks side by side; the first run that failed, or whose log holds an error, fails all."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(lambda run: mergecheck.simulate(run, tag=tag), runs))
    failed = [run for run in runs if run.error]
    if failed:
        raise SimError(f"{failed[0].label}: {failed[0].error}")


def simulate_corners(sizes, corners, codes, out, load_ff=0.0, wire_ff=0.0, jobs=2, tag="stagesim", start_wire_ff=0.0):
    """Run one loaded-stage deck per corner side by side and return corner -> code -> Step."""
    kit = mergecheck.kit_folder()
    runs = []
    for corner in corners:
        folder = Path(out) / corner.name
        run = mergecheck.Run(corner, "stage", folder, [])
        mergecheck.prepare(run, kit, deck(sizes, corner, kit, codes, load_ff, wire_ff, start_wire_ff=start_wire_ff))
        runs.append(run)
    run_all(runs, jobs, tag)
    return {run.corner.name: read_steps(run.folder / STEPS_FILE, codes) for run in runs}


def step_sigma(sizes, corner, code, samples, out, load_ff=0.0, wire_ff=0.0, start_wire_ff=0.0, jobs=2):
    """Mean and sigma of the falling and rising steps at one code over fixed-seed mismatch samples.

    Returns {"fall": (mean, sigma), "rise": (mean, sigma)}; every sample runs in its own folder.
    """
    if samples < 2:
        raise SimError(f"{samples} mismatch samples give no sigma")
    kit = mergecheck.kit_folder()
    runs = []
    for seed in range(1, samples + 1):
        run = mergecheck.Run(corner, f"sample{seed}", Path(out) / f"sample{seed}", [])
        mergecheck.prepare(run, kit, deck(sizes, corner, kit, [code], load_ff, wire_ff, start_wire_ff=start_wire_ff,
                                          seed=seed))
        runs.append(run)
    run_all(runs, jobs, "mismatch")
    steps = [read_steps(run.folder / STEPS_FILE, [code])[code] for run in runs]
    return {edge: spread([getattr(step, edge) for step in steps]) for edge in ("fall", "rise")}


def spread(values):
    """Mean and sample sigma."""
    if len(values) < 2:
        raise SimError("a sigma needs two values or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucketvernier.stagesim",
                                     description="time the steps of a loaded stage from a design file's schematic")
    parser.add_argument("--design", default="design/coarse_tdc.toml")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--codes", nargs="+", type=int, default=[0, 31])
    parser.add_argument("--load", type=float, default=0.0, help="extra load on every line node, fF")
    parser.add_argument("--wire", type=float, default=0.0, help="wire capacitance of every line node, fF")
    parser.add_argument("--start-wire", type=float, default=0.0, help="extra wire capacitance of every START node, fF")
    parser.add_argument("--limits", default="signoff/coarse_tdc.limits.toml", help="config that defines the corners")
    parser.add_argument("--out", default="build/stagesim")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        sizes = designfile.load(args.design)
        corners = mergecheck.read_corners(args.limits, args.corners)
        found = simulate_corners(sizes, corners, args.codes, args.out, args.load, args.wire, args.jobs,
                                 start_wire_ff=args.start_wire)
    except (designfile.DesignError, mergecheck.CheckError, SimError) as error:
        print(f"stagesim: FAIL ({error})", flush=True)
        return 1

    # Print the table
    print("stagesim: corner  code  fall (ps)  rise (ps)  delay (ps)")
    for corner in corners:
        for code, step in found[corner.name].items():
            print(f"stagesim: {corner.name:<6}  {code:>4}  {step.fall:9.3f}  {step.rise:9.3f}  {step.delay:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
