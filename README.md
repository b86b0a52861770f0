# bucketvernier

bucketvernier is a vernier time-to-digital converter (TDC) for the ADPLL front end of an IHP SG13G2 shuttle tile, with the Python tools that size and draw it. The first block is a 5-bit coarse vernier TDC. START enters a slow line and STOP a fast line of 31 inverting stages, and an arbiter on every node decides which edge arrived first, so the outputs form a thermometer code of the input interval. A 5-bit trim of switched MOS capacitors on the START nodes holds the step near 10.5 ps at every corner.

Every device is an SG13G2 low-voltage transistor (`sg13_lv_nmos`, `sg13_lv_pmos`) at 1.2 V. The layouts are drawn by klayout.db scripts from the kit's SG13_dev PCells.

## Commands

You build every schematic and layout into build/ from source with:

```
make
```

You run the unit tests, the build and `signoff run` on each configuration with:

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

## Layout of the repository

| folder | contents |
|---|---|
| bucketvernier/ | the Python package: design file reader, schematic writer, layout generators |
| design/ | the design file, which holds every device size |
| benches/ | ngspice benches that signoff runs on the extracted cells |
| signoff/ | signoff configurations, the copied specification, and pending |
| tests/ | unit tests, with tests/cases for inputs that the project writes and tests/fixtures for files taken from elsewhere |
| doc/ | user guides and the design review |

## Design file

design/coarse_tdc.toml holds the width, length, finger count and instance count of every device, and nothing else sets a size. `python3 -m bucketvernier netlist` writes the cell schematics from it, and `bucketvernier/layout/build.py` draws the layouts from it. A width is the total over the fingers of one instance, and `count` repeats the instance in parallel (never `m=`, which ngspice can drop on a subcircuit). Widths, lengths and finger widths must be multiples of 10 nm.
