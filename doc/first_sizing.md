# Sizing of the vernier stage

The START and STOP inverters, the tap buffer and the trim units in design/coarse_tdc.toml are sized on the extracted cells, so every figure below includes the wiring of the drawn stage and trim bank. Both line inverters use a 0.13 um NMOS gate. The START PMOS has a 0.15 um gate, because a step made by gate length spreads less over the corners than a step made by width. The falling-node trim unit is the smallest NMOS of the kit, and the rising-node unit is a long NMOS that sets the step of both edges.

## Chosen sizes

Widths are per instance, over all fingers of that instance. Bit b of a trim bank holds 2^b units (2^b times the width and the fingers of the unit), with its switch scaled the same way.

| device | w (um) | l (um) | ng | count |
|---|---|---|---|---|
| START NMOS | 4.22 | 0.13 | 2 | 2 |
| START PMOS | 7.24 | 0.15 | 4 | 2 |
| STOP NMOS | 4.44 | 0.13 | 2 | 2 |
| STOP PMOS | 5.00 | 0.13 | 4 | 2 |
| tap NMOS | 0.15 | 0.13 | 1 | 1 |
| tap PMOS | 0.30 | 0.13 | 1 | 1 |
| trim unit, falling node (cap_fall) | 0.15 | 0.13 | 1 | 1 |
| trim unit, rising node (cap_rise) | 0.45 | 0.64 | 1 | 1 |
| trim switch | 0.15 | 0.13 | 1 | 1 |

## Figures at tt, ss and ff

The figures below are from extracted cells. They were printed by `signoff sim signoff/coarse_tdc.toml stage --corner C --out build/resize_C` for C in tt, ss and ff, after `make all`, with the arbiter sizes that the design file held at the time. The mean step is the average of the rising and falling steps, and the calibrated code is the largest code whose mean step is 10.8 ps or less.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| calibrated code (trim_code_cal) | 14 | 4 | 27 | 2 to 29 |
| mean step at that code (step_cal_ps) | 10.74 ps | 10.73 ps | 10.77 ps | 10.25 ps to 10.8 ps |
| mean step at code 0 | 5.76 ps | 8.75 ps | 4.09 ps | |
| mean step at code 2 | 6.48 ps | 9.76 ps | 4.59 ps | 10.25 ps or less at ss |
| mean step at code 15 | 11.11 ps | 16.20 ps | 7.83 ps | |
| mean step at code 29 | 15.91 ps | 22.80 ps | 11.26 ps | 10.8 ps or more at ff |
| mean step at code 31 | 16.62 ps | 23.80 ps | 11.77 ps | |
| largest rise from one code to the next (code_step_max_ps) | 0.37 ps | 0.52 ps | 0.26 ps | 0.55 ps or less |
| rising and falling steps apart (rise_fall_pct) | 2.6% | 0.4% | 4.2% | 5% at tt, 15% at ss and ff |
| START stage delay (stage_delay_ps) | 53.7 ps | 77.3 ps | 39.4 ps | 35 ps to 55 ps at tt |
| START node load (node_load_ff) | 95.9 fF | 92.4 fF | 99.3 fF | 25 fF or more |
| shortest pulse that crosses 31 stages (min_pulse_ps) | 198 ps | 271 ps | 149 ps | 300 ps or less (stretch) |
| every tap rises (taps_rise) | 1 | 1 | 1 | 1 |

The mismatch figures come from `signoff sim signoff/coarse_tdc.toml stage_mc --corner tt --samples 30 --out build/resize_mc`, which runs the stage_mc bench on the extracted cells at code 14 with the kit's whole mismatch model (mos_tt_mismatch). The sigma was 0.59 ps for the falling step and 0.58 ps for the rising step, against a budget of 1.0 ps.

With the first sizing and the first trim bank layout, the extracted cells gave a mean step of 13.1 ps at code 0 and 21.1 ps at code 31 at tt, so no code reached the band at tt or ss.

## Trim bank layout

Each bit of a trim bank sits in one diffusion strip, in groups of two switches around their capacitors. A switch node is therefore only the diffusion between two gates and its contacts. The groups of a bit are joined on Metal2. Two strips face each other across one poly NODE bar, which is contacted at its left end and taken up to the START line on Metal3. The STOP line carries a Metal3 stub of the same length, so both lines see the same line wiring. The TRIM bars and tracks keep 0.5 um from the strips, because their coupling to NODE and to the switch nodes loads the START node at every code. In a probe at an earlier set of sizes, the rule spacing raised the mean step at code 2 at ss from 9.64 ps to 10.32 ps.

The extracted wiring of the input nets is given below, from the netlists of the tt run above. SIN includes the NODE bar and its stub, and most of the difference between SIN and TIN is the wiring of the trim bank.

| net | stage_fall | stage_rise | first layout, stage_fall |
|---|---|---|---|
| SIN | 11.0 fF | 13.7 fF | 12.5 fF |
| TIN | 8.0 fF | 8.3 fF | 6.6 fF |

Note that Magic extracts the Metal1 area and perimeter of a node that a capacitor's source and drain share as junction area of that capacitor. The switch nodes therefore keep little Metal1. Each group takes one Metal1 plate or one pad for each contact, whichever is smaller. The false junction area on the switch node of bit 4 of the falling bank is 2.1 um2, against 4.2 um2 in the first layout. In a probe at an earlier set of sizes that removed this area altogether, the mean step at code 0 at tt fell by another 0.5 ps.

## How the sizes follow from the targets

The START delay at the calibrated code is the STOP delay plus the calibrated step, so the STOP delay must stay under about 44 ps at tt. Each node also drives its arbiter, whose inputs are now a large part of the node load. Both line inverters were therefore made 1.6 to 1.9 times as wide as in the first sizing, which brings the STOP delay to 42.9 ps at code 14.

A trim unit on a rising node slows the edge into the next stage, so it lengthens the following falling step about as much as its own rising step. The rising unit therefore sets the code step of both edges. The falling unit only adds to the falling step, so it is held at the kit's smallest NMOS to keep the two slopes close. For the same gate area, a long narrow rising unit gives more step for each code and less load at code 0 than a short wide one. In a probe on the extracted cells at an earlier set of sizes, a 0.30 um by 0.93 um unit gave 0.380 ps per code with 4.60 ps at code 0 at tt, and a 0.93 um by 0.30 um unit gave 0.331 ps with 5.34 ps. The chosen 0.45 um by 0.64 um unit keeps the rising bank within the width of the inverter row. Its length sets the largest code step at ss at 0.52 ps.

The trim banks at code 0 add 5.5 ps at tt to the step, and this part grows 2.6 times from ff to ss. The code step grows only 2.0 times over the same corners. The rest of the code-0 step must therefore spread less than the trim's own part, or the ss end and the ff end of the band cannot both be covered. A longer START PMOS gate makes a step that grows 1.9 times from ff to ss, and every width change makes one that grows 2.3 to 2.4 times. The START PMOS is therefore 0.15 um long, and wider START devices take the code-0 step back down to 5.8 ps at tt. The START NMOS and PMOS widths also set the balance of the two edges. The rising step is made larger than the falling step at code 0, so that the two cross near the tt calibrated code.

The table below was printed by step 2 of `python3 benches/first_sizing.py` on the chosen sizes. Each row is the change of the mean step at code 0 for one change in the extracted netlists, applied to the inverter and to its dummy on the other line.

| change | tt | ss | ff | ss/ff |
|---|---|---|---|---|
| trim banks at code 0 (every capacitor gate moved off the START node) | +5.50 ps | +8.96 ps | +3.49 ps | 2.57 |
| START NMOS width +5% | -0.88 ps | -1.41 ps | -0.61 ps | 2.33 |
| START PMOS width +5% | -1.21 ps | -1.86 ps | -0.78 ps | 2.37 |
| START PMOS length +10 nm | +2.30 ps | +3.21 ps | +1.68 ps | 1.91 |
| STOP NMOS width +5% | +0.70 ps | +1.12 ps | +0.49 ps | 2.27 |
| STOP PMOS width +5% | +1.08 ps | +1.65 ps | +0.70 ps | 2.36 |

## Margins and limits

Every target in the tables is met on the extracted cells. The smallest margins are the stage delay at tt (53.7 ps against 55 ps) and the largest code step at ss (0.52 ps against 0.55 ps). The mean step at code 2 at ss lies 0.49 ps under the band, and at code 29 at ff 0.46 ps over it. The node loads include the arbiters, so you must run the stage bench again after any change to the arbiter sizes.

The stage cells are 26.62 um by 13.63 um (362.8 um2, the area figure of `signoff run`). The extraction holds capacitance only, so the resistance of the poly NODE bar (about 26 um long in the rising bank) is not in these figures.

## Rerunning the sizing checks

You rerun the checks from the project's root with:

```
python3 benches/first_sizing.py
```

The script runs `make all`, extracts the stage and arbiter cells with `signoff extract`, and runs ngspice on the extracted netlists with one thread per run and at most three runs at once. It takes about 11 minutes on this machine and prints its progress, and it ends with "all targets met", or with one MISSED line for each target that a corner misses, and then exits with status 1.

| option | default | effect |
|---|---|---|
| `--out` | build/first_sizing | the folder for the extraction and the run folders |
| `--samples` | 30 | Monte Carlo samples in step 4 (0 or 1 leaves step 4 out) |
| `--skip-knobs` | | leaves out step 2 |

The script has four steps:

1. It builds the layouts and extracts the cells that the benches simulate.
2. It measures the mean step at code 0 at tt, ss and ff, once as extracted, once with every trim capacitor's gate moved off the START node, and once for each change in the table above.
3. It runs the stage bench (benches/stage.sp with its pulse search turned off) at tt, ss and ff, prints the figures and checks them against the targets in the figures table.
4. It runs the stage_mc deck at the tt calibrated code with 30 mismatch seeds and checks the sigma of both steps.

The stage_mc bench holds the trim code as the deck parameter `code`, which must follow the tt calibrated code of the stage bench (14 now).
