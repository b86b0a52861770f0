# Sizing tool user guide

`bucketvernier size` chooses the widths of START's inverter and the length of the trim capacitors for a target step, starting from a design file. `python3 -m bucketvernier.sweep` finds START's widths again by brute force and checks the tool's choice. Both simulate the loaded stage of the design file's schematic with ngspice at the specification's corners. The tool does not yet cover every part of its task, and the list at the end says what is missing.

## Running it

You size the 10 ps design and check it with:

```
make sizing
```

which runs

```
python3 -m bucketvernier size --step 10 --stages 31 --load 0 --wire 16.5 --start-wire 8 --out build/sizing/design.toml
python3 -m bucketvernier.sweep --step 10 --wire 16.5 --start-wire 8 --tool build/sizing/design.toml
```

| option | meaning |
|---|---|
| `--step` | target step in ps; the calibration band and the code-step limit scale with it |
| `--stages` | stages of the line |
| `--load` | extra load on every START and STOP node, fF |
| `--wire` | wire capacitance of every line node, fF |
| `--start-wire` | wire capacitance that a START node carries beyond a STOP node, fF |
| `--base` | the design file that the tool starts from (default design/coarse_tdc.toml) |
| `--out` | the design file to write; the step tables go beside it as .md and .csv |

The wiring of the 10 ps design comes from the net capacitance of the extracted stage cells (build/extracted): about 16.5 fF on a STOP node (TIN of one stage and TOUT of the one before) and 24.5 fF on a START node.

## What it simulates

`python3 -m bucketvernier.stagesim` writes the cells' schematics from a design file, builds the short line of the stage bench (six stages, arbiters on nodes 3 and 4, START 250 ps ahead of STOP), adds the wiring and load to every node as capacitors, and times the falling and rising steps at chosen trim codes, one ngspice run for each corner in its own folder. A run fails on a non-zero exit, on any error line in ngspice's log and on any missing or unread step.

The schematic with lumped wiring is close to the extracted stage but not equal to it. At tt and code 14 it gave steps of 10.75 ps and 10.79 ps against the extracted 10.59 ps and 10.55 ps, and a stage delay of 58.5 ps against 51.0 ps (a `stagesim` run on the present design file and CI's run of commit 1bd1c81). The tool's figures below are therefore predictions on that schematic.

The kit gives a device of ng fingers the gate fringe of one finger, while the extraction writes every finger as its own device with a fringe each. The schematic's multi-finger devices therefore carry less gate capacitance than the extracted cells. Split into single fingers with the same junctions, the tool's 10 ps design at tt and code 14 went from 10.45 ps and 10.52 ps to 10.97 ps and 11.12 ps, and its stage delay from 58.0 ps to 64.7 ps. The lumped wiring, taken from Magic's net capacitance, then overstates the extracted delay further. Matching the wiring and the finger split to the extraction is still to be done.

## How it sizes

The tool keeps STOP's inverter and the shape of every other device of the base design, and moves three quantities: START's NMOS width, START's PMOS width and the trim capacitors' length. It simulates code 0 and each single trim bit at tt, ss and ff, and predicts every other code by adding the increments of its bits. It then solves three conditions:

- the falling and rising steps agree at tt and code 16;
- the largest rise from one code to the next at ss is 0.53 ps for the 10 ps design, below the 0.55 ps limit, so that the 10 nm grid of the written sizes keeps it under the limit;
- the codes to spare at the slow end (ss calibrating at code 2 or above) equal those at the fast end (ff at 29 or below).

It fits a linear model of the three residuals against the logarithms of the three quantities, from the base and one step of each, solves it, simulates the solution, and solves once more from that simulation. The written sizes lie on the 10 nm grid. A solution that leaves either end of the trim band without its two codes, a model that the widths do not move, a solution outside the range the model was fitted over, a failed simulation and a kit that is not installed each end with an error, and nothing is written.

## Result for 10 ps

A `make sizing` run on the sources of the commit that adds this guide moved START's NMOS from 4.40 um to 4.34 um, its PMOS from 8.52 um to 8.40 um, and the trim capacitors' length from 0.45 um to 0.40 um. Its predicted steps at the calibrated codes:

| corner | calibrated code | falling step | rising step | apart | largest code step |
|---|---|---|---|---|---|
| tt | 14 | 10.455 ps | 10.504 ps | 0.47% | 0.365 ps |
| ss | 3 | 10.627 ps | 10.928 ps | 2.80% | 0.526 ps |
| ff | 28 | 10.780 ps | 10.654 ps | 1.17% | 0.272 ps |

The base design predicted an ss code step of 0.599 ps on the same schematic, where the extracted stage bench measures 0.543 ps, so the tool shortened the trim capacitors. The present cells are not re-sized from this result.

## Step sigma

After sizing, the tool runs 20 fixed-seed mismatch samples (`--samples`) of the loaded stage at tt and the tt calibrated code, with the kit's mismatch sections and every finger split into its own instance, because the kit draws the width and length offsets once for each instance. A sigma over 1.0 ps on either edge ends with an error, because the tool cannot yet lengthen or repeat devices. For the 10 ps design, in the run of the next section, it gave 0.774 ps (falling) and 0.577 ps (rising), against the extracted stage_mc's 0.579 ps and 0.408 ps for the present cells over 30 samples. The split fingers' extra gate fringe (above) slows the sampled stages, so the estimate lies on the high side.

## The sweep

The sweep starts from the base design's START widths with the tool's trim length. It balances the two edges at tt and code 16 by the NMOS width and centres the trim band by scaling both widths, first on a grid of 0.94 to 1.06 and then in steps of 0.25% until the residual changes sign, and interpolates each zero. It then simulates both choices at every corner and compares them. The widths must agree within 1%, and the steps at the tool's calibrated codes within 3%. The steps are compared at the same codes because two nearly equal choices can calibrate one code apart.

| | START NMOS | START PMOS | CPU-seconds |
|---|---|---|---|
| tool | 4.3400 um | 8.4000 um | 726, of which 346 for the 20 mismatch samples |
| sweep | 4.3275 um | 8.4026 um | 436 |
| apart | 0.29% | 0.03% | |

The steps at the tool's calibrated codes agree within 1.41%. The tool's CPU time comes from a run of `python3 -m bucketvernier size` with the `make sizing` options, and the sweep's from `make sizing`, both on the sources of the commit that adds the mismatch samples; the tool took 316 CPU-seconds without them.

## Not done yet

- The choice of gate length and instance count that holds the step's sigma at 1.0 ps; the tool only reports the sigma and fails above it.
- Nominal tables on split fingers, with the wiring matched to the extracted stage's delay.
- Sizing STOP's inverter, which other targets than 10 ps need.
- Re-sizing the cells from the tool's design file, bringing them through `signoff run`, and comparing the predicted steps with the stage bench's extracted figures at every corner.
- A hand calculation of one fitted delay (R x C from the fitted resistance and the node load).

signoff/pending keeps the rows sizing:tool and sizing:sweep until these are done.
