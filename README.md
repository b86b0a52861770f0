# bucketvernier

bucketvernier is a vernier time-to-digital converter (TDC) for the ADPLL front end of an IHP SG13G2 shuttle tile, with the Python tools that size and draw it. The first block is a 5-bit coarse vernier TDC. START enters a slow line and STOP a fast line of 31 inverting stages, and an arbiter on every node decides which edge arrived first, so the outputs form a thermometer code of the input interval. A 5-bit trim of switched MOS capacitor pairs on the START nodes holds the step near 10.5 ps at every corner, once the calibration has run at that corner's supply and temperature.

Every device is an SG13G2 low-voltage transistor (`sg13_lv_nmos`, `sg13_lv_pmos`) at 1.2 V. The layouts are drawn by klayout.db scripts from the kit's SG13_dev PCells.

## Commands

You build every schematic and layout into build/ from source with:

```
make
```

You run the unit tests, the build, the poly resistance check, the floorplan and stage column checks, the merged netlist check with its planted fault, the sizing tool with its sweep, and `signoff run` on each configuration with:

```
make test
```

CI runs `bash .ci/run`, which installs what it needs, calls `make test`, prints the CPU time of each signoff run and prints signoff/pending.

## What you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (installed on the machine; read `signoff help`) |
| KLayout with the klayout Python module | layout generators, and the kit's DRC deck inside signoff |
| Magic and Netgen | LVS and parasitic extraction inside signoff |
| ngspice 45 | benches |
| Python 3.11 with pytest | the package and its unit tests |
| IHP SG13G2 in `$PDK_ROOT/ihp-sg13g2` | models, PCells, rule decks |
| make, patch, GNU time | the Makefile, fault patches, CPU-time report |

Only a last line of SIGNOFF PASS from `signoff run` means a configuration is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the list of what is not met or not built yet.

Note that DRC runs the kit's own KLayout deck, while LVS is signoff's own flow (Magic extraction and Netgen comparison), not the kit's KLayout LVS deck. The flow's `make lvs` is not used.

`make` also extracts every cell with Magic (`signoff extract`, into build/extracted) and folds the parallel fingers of the stage cells into `m` copies of one finger (`python3 -m bucketvernier.merge`, into build/merged). signoff simulates stage_fall and stage_rise on the merged netlists, which cut their devices by about three and the cell benches' CPU time with them. signoff's lvs and pex would also pass a wrong merge, so `make mergecheck` simulates a seven-stage line with arbiters on Magic's and on the merged netlists at tt, ss and ff and fails if any 50% crossing moves by more than 0.1 ps. `make mergecheck-fault` merges with the deliberate bug of tests/faults/ng_merge.patch (one device with `ng` fingers, whose gate fringe the kit divides by ng) and succeeds only when the check fails it. The check stands in for signoff and is listed as merge:stage_cells in signoff/pending. doc/coarse_tdc.md, section Merged netlists, says what the merge means for the Monte Carlo rows.

`make column` stacks four stage rows as the block's floorplan does (every other row turned by 180 degrees, neighbouring rows sharing their rails) and runs the kit's three DRC decks on them, because signoff checks each cell alone.

`make sizing` runs the sizing tool (`python3 -m bucketvernier size`) for the 10 ps design and checks its START widths against a brute-force sweep (`python3 -m bucketvernier.sweep`). doc/sizing.md is its user guide and says what it does not do yet.

`python3 -m bucketvernier.stagesim` times the falling and rising steps of a loaded stage from the design file's schematic at chosen corners and trim codes (`--codes 0 14 31`), with an extra load and wire capacitance on every line node (`--load`, `--wire`). The sizing tool and the sweep are built on it. It is not part of `make test` by itself.

`python3 -m bucketvernier.stepcheck` measures the crossing error of each largest time step that the benches use against a 1 ps reference on the same seven-stage line. It is not part of `make test`.

Magic's IHP extraction gives gate poly no resistance, so no simulated figure sees it. `make polyres` stands in for the trim capacitors, whose gates hang on the START node: it reads build/gds/trim.gds and fails when the RC of the poly wired to NODE exceeds 1% of the smallest calibrated step (0.1025 ps). You can point the same check at any cell, for example `python3 -m bucketvernier.polyres build/gds/arb_nand.gds arb_nand --limit-ps 1`.

## Layout of the repository

| folder | contents |
|---|---|
| bucketvernier/ | the Python package: design file reader, schematic writer, layout generators, finger merge and its check, calibration search, bench figures, poly resistance check, DRC report reader |
| design/ | the design file, which holds every device size |
| benches/ | ngspice benches that signoff runs on the extracted cells |
| signoff/ | signoff configurations, the copied specification, and pending |
| tests/ | unit tests, with tests/cases for inputs that the project writes, tests/fixtures for files taken from elsewhere, and tests/faults for the planted faults of signoff's [[fault]] entries |
| doc/ | user guides and the design review |

## Design file

design/coarse_tdc.toml holds the width, length, finger count and instance count of every device, and nothing else sets a size. `python3 -m bucketvernier netlist` writes the cell schematics from it, and `bucketvernier/layout/build.py` draws the layouts from it. A width is the total over the fingers of one instance, and `count` repeats the instance in parallel (never `m=`, which ngspice can drop on a subcircuit). Widths, lengths and finger widths must be multiples of 10 nm.

## Working on a cell

You can run one bench on the schematics or on the extracted layouts while you design, without a full sign-off:

```
make all
signoff sim signoff/coarse_tdc.toml stage --schematic --corner tt
signoff sim signoff/coarse_tdc.toml arbiter --corner ss --out build/sim_arbiter_ss
signoff run signoff/coarse_tdc.toml --only drc,lvs,pex
```

Give each `signoff sim` that runs beside another its own `--out` folder. doc/coarse_tdc.md describes the cells, their benches and how the present sizes were chosen.

## CI time

A whole `signoff run signoff/coarse_tdc.toml` runs the stage, arbiter, arbiter_hold and dco_hold benches at three corners, 30 mismatch samples each of stage_mc and arbiter_mc, and the two planted faults, which rerun the arbiter_hold and dco_hold benches. CI prints the CPU-minutes of each run. The plan gives the cell benches 30 CPU-minutes of the 100 for all of CI, and doc/coarse_tdc.md, section Simulation time, gives the split by bench.
