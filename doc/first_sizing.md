# First sizing of the vernier stage

The START and STOP inverters, the tap buffer and the trim units in design/coarse_tdc.toml come from ngspice runs of one stage pair inside a short loaded line, at schematic level. The START inverter has a longer gate than the STOP inverter (0.15 um against 0.13 um), and most of the step comes from that difference. Both line inverters are split into two parallel instances to cut the mismatch of the length offset. The falling-node trim unit is the smallest NMOS of the kit, and the rising-node unit is a much larger NMOS, because a unit on a rising node is depleted over most of the swing.

## Chosen sizes

Widths are per instance, over all fingers of that instance. Bit b of a trim bank holds 2^b units (2^b times the width and the fingers of the unit), with its switch scaled the same way.

| device | w (um) | l (um) | ng | count |
|---|---|---|---|---|
| START NMOS | 2.18 | 0.15 | 2 | 2 |
| START PMOS | 4.32 | 0.15 | 4 | 2 |
| STOP NMOS | 2.32 | 0.13 | 2 | 2 |
| STOP PMOS | 3.16 | 0.13 | 4 | 2 |
| tap NMOS | 0.15 | 0.13 | 1 | 1 |
| tap PMOS | 0.30 | 0.13 | 1 | 1 |
| trim unit, falling node (cap_fall) | 0.15 | 0.13 | 1 | 1 |
| trim unit, rising node (cap_rise) | 0.30 | 0.44 | 1 | 1 |
| trim switch | 0.15 | 0.13 | 1 | 1 |

## Figures at tt, ss and ff

The figures below were printed by `signoff sim signoff/coarse_tdc.toml stage --schematic --corner C` for C in tt, ss and ff, with the arbiter sizes that the design file held at the time. The mean step is the average of the rising and falling steps, and the calibrated code is the largest code whose mean step is 10.8 ps or less.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| calibrated code (trim_code_cal) | 15 | 5 | 26 | near mid-scale at tt |
| mean step at that code (step_cal_ps) | 10.69 ps | 10.56 ps | 10.53 ps | near 10.5 ps |
| mean step at code 0 | 5.11 ps | 7.96 ps | 3.50 ps | |
| mean step at code 2 | 5.87 ps | 9.01 ps | 4.07 ps | below 10.25 ps at ss |
| mean step at code 29 | 15.67 ps | 22.53 ps | 11.33 ps | above 10.8 ps at ff |
| largest rise from one code to the next (code_step_max_ps) | 0.39 ps | 0.53 ps | 0.28 ps | 0.55 ps or less at ss |
| rising and falling steps apart (rise_fall_pct) | 2.2% | 1.7% | 5.2% | 5% at tt, 15% at ss and ff |
| START stage delay (stage_delay_ps) | 53.4 ps | 76.0 ps | 39.5 ps | 35 ps to 55 ps at tt |
| START node load (node_load_ff) | 54.1 fF | 50.8 fF | 56.2 fF | 25 fF or more |
| shortest pulse that crosses 31 stages (min_pulse_ps) | 172 ps | 245 ps | 123 ps | |
| every tap rises (taps_rise) | 1 | 1 | 1 | 1 |

The mismatch figures come from `signoff sim signoff/coarse_tdc.toml stage_mc --schematic --corner tt --samples 30`, which runs the stage_mc bench at code 15 with the kit's whole mismatch model (mos_tt_mismatch). The sigma was 0.78 ps for the falling step and 0.88 ps for the rising step, against a budget of 1.0 ps.

The falling START node (a stage_fall input with the NOR arbiter) carries 54.1 fF at tt. Of this, 45.2 fF is the next START inverter, the STOP-sized dummy and the tap buffer, 5.3 fF is the trim bank at code 0 and 3.5 fF is the arbiter's A input. These parts were charged one at a time from the bench's ramp in a separate ngspice run.

## Rerunning the sweep

You rerun the sizing from the project's root with:

```
python3 benches/first_sizing.py
```

The script reads design/coarse_tdc.toml, writes the cells of every candidate into its own run folder under build/first_sizing, and runs ngspice with one thread per run and at most three runs at once. It takes about five minutes on this machine and prints its progress. It ends with "all targets met", or with one MISSED line for each target that a corner misses, and then exits with status 1.

| option | default | effect |
|---|---|---|
| `--design` | design/coarse_tdc.toml | the design file to start from |
| `--out` | build/first_sizing | the folder for the run folders |
| `--samples` | 30 | Monte Carlo samples in step 3 (0 or 1 leaves step 3 out) |
| `--skip-sweep` | | leaves out step 1 |

The script has three steps:

1. For each START gate length of 0.13, 0.14, 0.15 and 0.16 um, it places the STOP NMOS and PMOS widths at tt so that both steps read 10.6 ps at code 15, using the stage_mc deck with the START delay added to its prints. It then simulates the mean step at code 2 at ss and at code 29 at ff, and prints one row for each length.
2. It runs the stage bench (benches/stage.sp with its pulse search turned off) on the design file's sizes at tt, ss and ff, prints the figures and checks them against the targets in the table above.
3. It runs the stage_mc deck at the tt calibrated code with 30 mismatch seeds and prints the sigma of both steps.

The length sweep of the last run printed the following.

| START l | STOP NMOS / PMOS w | tt delay | ss step at code 2 | ff step at code 29 |
|---|---|---|---|---|
| 0.13 um | 2.20 / 4.48 um | 48.9 ps | 9.82 ps | 10.29 ps, below the band |
| 0.14 um | 2.22 / 3.72 um | 51.0 ps | 9.19 ps | 10.78 ps, below the band |
| 0.15 um | 2.30 / 3.16 um | 53.3 ps | 8.78 ps | 11.23 ps |
| 0.16 um | 2.36 / 2.80 um | 55.9 ps | 8.62 ps | 11.70 ps |

## How the sizes follow from the targets

The trim bank at code 0 is a load on the START node alone, because a switched-off unit still couples its node to the floating switch node. Note that this load is large: in a probe with equal START and STOP inverters and trial units 0.30 um and 0.60 um wide, the banks at code 0 made a mean step of 6.9 ps at tt and 11.9 ps at ss by themselves. The code-0 step must stay below 10.25 ps at ss with two codes to spare, so the STOP inverter can be barely stronger than the START inverter.

The trim's code step grows about 1.9 times from ff to ss. In probes near the chosen sizes, a step made by a wider STOP inverter grew 2.2 times over the same corners, and a step made by a longer START gate 2.0 times (falling) and 1.9 times (rising), so a step made by gate length leaves the trim less to cover. The length sweep keeps the trim units fixed and varies only the START length. At 0.13 um and 0.14 um the ff step at code 29 stays below 10.8 ps, and from 0.15 um on both ends are covered. The trim cannot simply be made stronger instead, because its ss code step is already 0.53 ps. The delay rises with the START length, and 0.16 um passes 55 ps at tt, so the START length is 0.15 um.

A trim unit on a rising node also slows the edge into the next stage, so it lengthens the following falling step about as much as its own rising step. The falling step therefore gains more per code than the rising step unless the rising units are much larger. The falling unit is held at the kit's smallest NMOS (0.15 um by 0.13 um), and the rising unit (0.30 um by 0.44 um) has 6.8 times its gate area, not the 1.9 times that a comparison of single units suggests. The rising unit's length sets the ss code step at 0.53 ps, and a longer unit would pass 0.55 ps.

The STOP widths place the two steps at tt. The sweep puts the STOP NMOS at 2.30 um for 10.6 ps at code 15, and the design file keeps 2.32 um, one grid step wider, to even out the margins. With 2.32 um the ss step at code 2 lies 1.24 ps (2.3 codes) under the band and the ff step at code 29 lies 0.53 ps (1.9 codes) over it, while with 2.30 um these margins are 2.8 and 1.5 codes. With a PMOS-to-NMOS width ratio of about 2 in the START inverter and 1.4 in the STOP inverter, the rising and falling steps stay within 5.2% of each other at every corner.

Every line inverter is two parallel instances. The kit draws a 2 nm length offset for each instance, so two instances cut that part of the sigma by the square root of two. A probe with four instances of one or two fingers each gave about the same sigma (0.80 ps on both edges) and a stage about 4 ps slower, over the delay target, because of their separate drains. The tap buffer is the smallest inverter of the kit, because its input is part of every node's load.

## Margins and limits

Every target in the tables is met at schematic level. The margins are small for the ss code step (0.53 ps against 0.55 ps) and the tt stage delay (53.4 ps against 55 ps). Layout wiring adds load to every node and will lengthen the delay, so these figures must be measured again on the extracted cells.

The stage_mc bench holds the trim code as the deck parameter `code`, which must follow the tt calibrated code of the stage bench (15 now). The stage bench at tt took 189 s of ngspice time. The short loaded line (about 280 transistors) ran at about 3.5 s per simulated nanosecond, and the 31-stage pulse line (about 1,450 transistors) at about 7.7 s per simulated nanosecond. One stage_mc sample took about 3 s.
