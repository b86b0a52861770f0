# Coarse TDC user guide

The coarse TDC measures the interval between a reference edge (START) and a DCO edge (STOP). START runs down a slow line and STOP down a fast line of 31 inverting stages. STOP gains one step on START at every stage, and the arbiter on node k tells which edge reached that node first. Q_k is 1 while START still leads at node k, so the outputs form a thermometer code whose count of ones is the number of steps that fit in the input interval.

This release contains the cells that the block is assembled from. The block itself (input gate, the 31-stage row, capture, the encoder model and the linearity and power benches) is not drawn yet, and its rows stand in signoff/pending.

## Cells

| cell | contents | ports |
|---|---|---|
| stage_fall | START and STOP inverters, a dummy copy of the other line's inverter on each input node, one tap inverter on each input node, and a trim bank on the START input node | SIN TIN SOUT TOUT TRIM0..TRIM4 TRIMB0..TRIMB4 TAPS TAPT VDD VSS |
| stage_rise | the same, with two tap inverters in series on each input node | as stage_fall |
| trim | 5-bit bank of binary-weighted NMOS and PMOS capacitors, each switched by its own inverter | NODE TRIM0..TRIM4 TRIMB0..TRIMB4 VDD VSS |
| arb_nand | NAND mutual-exclusion latch with its output filter | A B Q QN VDD VSS |
| stage_fall_mc, stage_rise_mc | stage_fall and stage_rise under a second name, drawn and signed off alike, for the stage Monte Carlo (see Merged netlists) | as stage_fall |

A stage's loads sit on its input nodes. stage_fall's input nodes see falling edges (the odd nodes of the line) and stage_rise's see rising edges (the even nodes). Every START node therefore carries the next START inverter, a STOP-sized dummy, the first tap inverter and the trim bank, and every STOP node carries the same apart from the trim bank. The dummy outputs drive nothing.

Every size is in design/coarse_tdc.toml. The schematic writer (`python3 -m bucketvernier netlist`) and the layout generators (`bucketvernier/layout/build.py`) both read it.

## Floorplan

The block is not drawn yet. It will be drawn in this floorplan: a column of 32 stage rows, the 31 stages and the load stage after node 31, with two columns of arbiter slots beside it. A stage cell is one row, 46.96 um wide and 6.79 um tall. Every other row is turned by 180 degrees, so the lines run on in a serpentine (a row's outputs meet the next row's inputs at the same end) and neighbouring rows share their VDD or VSS rail. The first row is turned, so the lines enter at the end next to the arbiter columns, where the input gate sits.

The rails and ties were drawn for this stacking. The devices stand 0.4 um (NMOS) and 0.5 um (PMOS) from the rails, where 0.6 um left a 7.09 um row. Each substrate tie stands 0.11 um from the bottom edge with its pSD reaching the edge, so two rows that share a VSS rail keep their tie Activs 0.22 um apart, and their pSDs merge. A tie faces either the same tie of the turned row or none at all, because a partly facing pSD leaves a sliver under the pSD width rule: the row's ties are placed from the middle of the cell, and its last tie faces the trim bank's tie of the turned row. `make column` stacks four rows this way and runs the kit's three DRC decks on them. signoff checks each cell alone.

An arbiter (12.18 um by 13.35 um) fits a slot of two rows (13.58 um). Two columns of 16 slots hold the 31 arbiters, the arbiter of node k beside row k, and the input gate, which takes the slot beside the first two rows where the lines begin. The gate's budget is therefore one slot, 165 um2. A 0.5 um gap separates the stage column from the arbiter columns, because the rows' rails run to the cell edge at other heights than the arbiters' rails.

The straps take no area of their own, because the cells use Metal1 to Metal3. The trim bus crosses every stage on Metal3, at mirrored heights in the turned rows, and ten vertical Metal4 straps over the trim banks will join the rows. VDD and VSS run along the shared rails and will be joined by vertical Metal4 straps over the trim banks and the arbiter columns. The taps will leave each stage on Metal4 for their arbiter, over the stage cells and clear of the straps.

`make floorplan` reads the drawn cells and prints the breakdown below (bucketvernier/layout/floorplan.py, with the arithmetic in bucketvernier/floorplan.py and tests/test_floorplan.py). The parts of a row are the widths of stage_rise, the wider flavour. stage_fall has one tap inverter a line, so 5.1 um of its row (34.6 um2) is empty, to give both flavours one outline and identical line wiring.

| part | um2 a row | um2 in 32 rows |
|---|---|---|
| trim bank | 124.3 | 3976 |
| dummies (DUMS, DUMT) | 62.3 | 1995 |
| taps (tap and relay on each line) | 69.3 | 2216 |
| START and STOP inverters | 63.0 | 2016 |
| arbiter columns (31 arbiters, input gate) | 165.4 | 5293 |
| gap to the arbiters | 3.4 | 109 |
| row | 487.7 | 15605 |
| block, 71.82 x 217.28 um | | 15605 |

The floorplan comes to 15,605 um2, under the budget of 16,000 um2, which keeps 4,395 um2 of the area row (20,000 um2) for the block's own spacing and pins. The same floorplan with the 7.09 um rows came to 16,294 um2. The project rows stage_area_fall and stage_area_rise hold each stage cell to 320 um2, and arbiter_area holds the arbiter to 165 um2, the shares this floorplan gives them.

## Merged netlists

signoff simulates every bench on one extracted netlist for each cell. For stage_fall and stage_rise that netlist is the project's own, build/merged/CELL.spice, written by `python3 -m bucketvernier.merge` from Magic's (build/extracted/CELL.spice, from `signoff extract`). Fingers with the same four nets, model, width and length become `m` copies of one finger, with the junction area and perimeter of each net averaged over the fingers as the simulator sees them. Where Magic wrote as=0, the kit computes a finger's geometry itself, and the merge takes that geometry. Every capacitor is kept. The merge never writes one device with `ng` fingers, because the kit divides that device's gate fringe capacitance by ng. The fingers of the tap inverters (nets TAPS, TAPT and the inner tap nodes) stay one line each. stage_fall drops from 160 devices to 54, and stage_rise from 176 to 70.

signoff's lvs and pex would pass a wrong merge too, so `make mergecheck` stands in for them, and signoff/pending lists the gap as merge:stage_cells. It simulates a seven-stage line with arbiters on nodes 1 to 6 at tt, ss and ff, once on Magic's netlists and once on the merged ones, and fails if any 50% crossing moves by more than 0.1 ps or any node crosses a different number of times. In CI's run of commit 1bd1c81 the largest difference was 9e-9 ps (at ss). `make mergecheck-fault` merges with tests/faults/ng_merge.patch and succeeds only when the check fails. In the same run the ng merge ran 42.8 ps early at node 7 at tt, about 6 ps a stage.

The kit draws the width and length offsets once for each device instance. The `m` copies of a merged device therefore share one draw, and a Monte Carlo on the merged netlists overstates those terms by up to the square root of the finger count. In a `signoff run` of the earlier 7.09 um cells with the merged netlists in every bench, stage_mc read step sigmas of 0.84 ps (falling) and 1.18 ps (rising), where CI's run of commit 51413d5 on Magic's netlists had read 0.52 ps and 0.39 ps, and the rising row failed. The cells are therefore used as follows.

| cell | netlist | used by |
|---|---|---|
| stage_fall, stage_rise | merged, tap fingers apart | stage, arbiter, arbiter_hold, dco_hold, arbiter_mc |
| stage_fall_mc, stage_rise_mc | Magic's | stage_mc |
| arb_nand | Magic's | every bench |

The trim cell is signed off as a cell of its own and read by `make polyres`; the stage cells carry its devices in their own netlists. The stage Monte Carlo rows therefore draw every finger apart. The arbiter Monte Carlo reads each offset as the skew at the node itself. The fingers that set it (the tap inverters and the arbiter) are drawn apart, and the merged line inverters only shape the edge into the node.

## Taps and arbiters

TAPS and TAPT rise on every conversion at every node, because a falling node has one tap inverter (section `tap`) and a rising node two (`tap`, then `relay`). The arbiter of node k takes A from TAPS and B from TAPT of the stage whose input is node k. Q rises when A arrives first and QN when B arrives first, and the latch returns to idle when both inputs return low. Later, the stage selector reads the same taps.

Two things follow from driving the arbiters from the taps:
- The line node sees the gate of a tap inverter, whose load does not depend on which input of the arbiter came first. With the arbiter on the line node, the review of the first landed cells measured a tt step of 12.62 ps with START leading (as in every conversion) against 10.74 ps with STOP leading.
- Every arbiter sees two rising edges of buffered slope, so one flavour (NAND) serves every node. The offsets of the arbiters on falling and rising nodes differ only through the tap chain, and the trim is built so that falling and rising line edges are mirror images of each other (see Trim).

The tap inverters set most of the arbiter's offset mismatch. The kit draws a 2 nm length offset for every device instance, whatever its width, and the extraction writes every finger as an instance, so the tap inverters are drawn with four fingers each. In schematic probes with the fingers split as the extraction splits them, four fingers took the offset sigma of the rising-node path from 1.3 ps to 0.6 ps, where two fingers of the same width left it at 1.1 ps to 1.3 ps. The latch has a 2.5 um reset PMOS so that it returns to idle within the 200 ps low phase of the train check at tt.

## Trim

TRIM[4:0] adds capacitance to every START node and so lengthens the step. Bit b holds 2^b units of an NMOS capacitor (gate on the node, diffusion SN) and of a PMOS capacitor (gate on the node, diffusion SP). An inverter from TRIM_b drives SN_b and an inverter from TRIMB_b drives SP_b, so a set bit puts SN at VSS and SP at VDD and both capacitors are in inversion over the swing. A clear bit holds SN at VDD and SP at VSS, so neither capacitor can invert. The block supplies TRIMB as the complement of TRIM.

The pair is nearly linear over the swing, so a falling and a rising node see the same increment and the same edge shape. An NMOS capacitor alone acts only above its threshold, which slows the top of a rising edge and moved the offset of a rising-node arbiter by about 5 ps from code 0 to code 31 in schematic probes. The hold devices scale with the bit like the switches. A hold of one size let the diffusion of bit 4 follow the node, so bit 4 added 0.53 ps where a code added 0.33 ps at tt, and the ss code step broke 0.55 ps.

A calibration searches TRIM from the MSB down and keeps each bit while a reference interval of 32 steps of 10.8 ps (346 ps) still reads as full scale, that is while 32 times the step is 346 ps or less. The stage bench applies the same search to its table of steps (bucketvernier/calibration.py). Code 0 must lie below the calibration band at ss and code 31 above it at ff, no code may lower the step, and one code may raise the ss step by no more than 0.55 ps, for the search to land in the band. The calibrated code holds the step only at the supply and temperature at which the search ran, because the step moves with the supply. Run the calibration again whenever the supply or the temperature has moved.

Magic's extraction gives gate poly no resistance, so the capacitor gates are contacted on every finger pair and joined on Metal1. `make polyres` reads the drawn trim cell and holds the RC of its worst gate poly under 1% of the smallest calibrated step (0.1025 ps).

## Input gate and capture

The arbiters do not hold their result against a second edge. If STOP comes from a DCO, it falls again after half a period, and the STOP line carries that falling edge down the line behind the rising one. The dco_hold bench shows this on a short line: with a 500 ps STOP pulse every arbiter decides, and the nodes where STOP won change sides when STOP falls. The block therefore needs an input gate that passes one START edge and one STOP edge per conversion and holds both lines high until the word is captured. The gate is not drawn yet, and the row word_hold stays in signoff/pending until it is.

The word is captured once an arbiter left near its threshold has resolved, with a failure rate under one conversion in 10^9 at ss. An arbiter whose input skew is s from its offset decides at about t(s) = t(s1) + tau ln(s1/s), where tau is the regeneration time constant. For inputs spread uniformly over the range, a conversion puts some arbiter within s of its offset with a probability of 2s/LSB. The capture delay after the later tap edge of node 31 is therefore

t_capture = t(1 ps) + tau ln(1 ps / (10^-9 x LSB / 2)),

and the arbiter bench prints it as capture_ps from its own decision time at 1 ps and tau. At ss the bench measured a decision 339 ps after the later tap edge at 0.95 ps from the offset and tau = 60.8 ps, so the capture delay is 339 ps + 60.8 ps x 19.0 = 1494 ps (with the calibrated LSB of 10.77 ps). Node 31's tap edges come about 31 stage delays after the line inputs, 2.30 ns at ss (74.1 ps a stage at the calibrated code), so the word can be captured 3.8 ns after the gate passes START, plus the gate's own delay. At 10 MS/s that leaves more than 95 ns of the period for the word to be read and the lines to return to idle. The row regen_tau holds the time constant that this rule assumes at 100 ps or less at every corner.

## Benches

| bench | what it measures |
|---|---|
| stage | one stage pair inside a short loaded line, with START launched 250 ps ahead of STOP so that START leads at the measured nodes as in a conversion: the rising and falling steps at every trim code, the calibrated code, the step at a lead of one step, the stage delay, the START node load, and (at ss) the shortest pulse that crosses a 31-stage line |
| stage_mc | the rising and falling steps of one stage pair at the code calibrated at nominal tt |
| arbiter | at the corner's calibrated code: the offsets of the arbiters on a falling and a rising node, their decision times and time constants, and the capture delay |
| arbiter_hold | at the corner's calibrated code: whether the two arbiters hold and reset at 10 MS/s and in a pulse train |
| arbiter_mc | the two offsets at the code calibrated at nominal tt |
| dco_hold | a short line with a 500 ps STOP pulse: whether every arbiter decides, with 1s and 0s in the word, and whether the word holds |

The arbiter benches drive short pieces of line entered at node 2. The falling-node arbiter sits on the taps of the stage after node 3, one stage behind the input, and the rising-node arbiter on those after node 4, two stages behind it. The rising piece runs two stages further, so that the arbiter and arbiter_hold benches calibrate on the steps from node 3 to node 5. arbiter_mc's rising piece starts at node 3, one stage behind its arbiter.

An arbiter's offset is START's lead at its node (line node crossings at half supply) when the latch changes sides. Every search halves its bracket from the middle, and a bracket end that never moved voids the figure, because the offset then lies outside the bracket. The arbiter bench halves a 16 ps bracket seven times (0.125 ps) and arbiter_mc a 20 ps bracket six times (0.31 ps). arbiter_hold only needs its checks 10 ps and about 1 ps from the offset, so it halves a 16 ps bracket four times at a 5 ps time step (1 ps) and writes the offsets to its log. The searches move the source edges with `alter`, because a reset parses the kit's models again. In every search an undecided latch at the end of a run voids the figure. arbiter_mc stops each run 0.5 ns after the later edge, which resolves the latch at tt, where its samples run; at ss it leaves a latch near its threshold undecided. Near the offset either side may win, so the hold check at 1 ps only asks that the latch decides, holds and resets.

The Monte Carlo decks carry the tt calibrated code as `.param code`, and the stage bench checks at tt that it equals the code it calibrates to (row mc_code).

Each deck writes its raw measurements to a file in its run folder, and a Python post script (bucketvernier/stagefigures.py and bucketvernier/arbiterfigures.py, with unit tests) derives the figures. The time constant is checked against a small-signal estimate (node capacitance over the net transconductance of the latch at its metastable point) in tests/test_arbiter_tau.py. On the schematic at tt the latch node carries 38.2 fF against a net transconductance of 1.14 mS at its metastable point (0.58 V), which gives 33.4 ps; the decision times at 1 ps and 4 ps give 30.9 ps.

## How the sizes were chosen

The sizes in design/coarse_tdc.toml were set by hand against the extracted cells, in schematic probes first and then in `signoff sim` runs of the stage and arbiter benches at the three corners. The sizing tool, when it comes, will take this over.

- The line inverters keep two parallel instances, because the kit draws a 2 nm length offset for each instance that does not shrink with width. START's NMOS is 10% and its PMOS 6.5% wider than STOP's (4.4 um against 4.0 um, 8.52 um against 8.0 um), because the START node also carries the trim bank's wiring (about 6 fF more than the STOP node) and the bank's capacitors when their bits are clear.
- The step at code 0 grows faster than the stage delay from ff to ss (a ratio of 2.6 against 2.4), while a trim code grows slower (2.0). The trim unit is therefore as large as the 0.55 ps limit on an ss code allows, and START's strength splits the rest between the two ends of the band: code 2 at ss and code 29 at ff must both lie outside the 10.25 ps to 10.8 ps band.
- The PMOS capacitor is 10% wider than the NMOS one, so that the falling and rising steps agree.
- The tap and relay inverters are minimum length with four fingers each (4.2 um and 4.4 um for the tap, 2.0 um and 5.0 um for the relay). A slow edge into the latch makes the latch's own mismatch count for more, so they are sized to drive the arbiter's 5.5 um of input gate with a sharp edge, and their fingers average the length offset. The tap's NMOS and PMOS are nearly equal: a tap with twice the PMOS width put the rising-node offset 1.1 ps above the falling-node one at tt, against 0.4 ps now.
- The latch's feedback pair is 4 um, which sets the time constant, and its outputs leave on their own half's edge, which halved their wiring. Its reset PMOS is 2.5 um and its filter NMOS 1 um, because a latch that has not returned to idle when the next conversion arrives decides for the previous winner.

## Results

The figures below come from the extracted cells in the `signoff run signoff/coarse_tdc.toml` of CI's script on a clean clone of commit 1bd1c81. The Monte Carlo rows use 30 fixed-seed mismatch samples at tt, at trim code 14.

| stage figure | tt | ss | ff | row |
|---|---|---|---|---|
| calibrated trim code | 14 | 3 | 27 | 2 to 29 |
| mean step at that code | 10.57 ps | 10.66 ps | 10.69 ps | |
| falling / rising step at that code | 10.59 / 10.55 ps | 10.44 / 10.87 ps | 10.79 / 10.59 ps | |
| rising and falling steps apart | 0.36% | 4.0% | 1.9% | 5% at tt, 15% at ss and ff |
| mean step at code 0 / code 31 | 5.50 / 16.78 ps | 9.11 / 25.39 ps | 3.49 / 11.76 ps | |
| largest rise from one code to the next | 0.369 ps | 0.543 ps | 0.276 ps | 0.55 ps or less |
| smallest change from one code to the next | 0.358 ps | 0.511 ps | 0.256 ps | 0 or more |
| START stage delay | 51.0 ps | 74.1 ps | 37.7 ps | 35 ps to 55 ps at tt |
| START node load (code 0) | 119.4 fF | 115.9 fF | 123.4 fF | 25 fF or more |
| START's smallest lead at the measured nodes | 11.5 steps | 6.4 steps | 17.8 steps | 3 or more |
| step at a lead of one step | 10.43 ps | 10.48 ps | 10.53 ps | |
| its shift from the step at the calibrated code | 0.013 LSB | 0.017 LSB | 0.014 LSB | 0.1 LSB or less |
| shortest pulse that crosses 31 stages | | 231.6 ps | | stretch, 300 ps or less |
| every tap rises | 1 | 1 | 1 | 1 |

The bench sets the lead of one step by moving STOP's launch by the lead that a first transient at the calibrated code measured. The line delays shift with the lead, so the transients landed at 0.93, 0.87 and 0.97 steps at tt, ss and ff.

| arbiter figure | tt | ss | ff | row |
|---|---|---|---|---|
| falling-node / rising-node offset | 2.86 / 3.21 ps | 2.33 / 2.73 ps | 3.14 / 3.09 ps | |
| offsets apart | 0.36 ps | 0.40 ps | 0.05 ps | 1 ps or less |
| regeneration time constant | 33.7 ps | 60.9 ps | 19.5 ps | 100 ps or less |
| capture delay after the later tap edge | 826 ps | 1499 ps | 479 ps | |
| hold and reset at 10 MS/s, 10 ps and 1 ps from the offset | 1 | 1 | 1 | 1 |
| hold and reset in a train at the shortest pulse spacing | 1 | 1 | 1 | 1 |

| dco_hold figure | tt | ss | ff | row |
|---|---|---|---|---|
| every arbiter decided, with 1s and 0s in the word | 1 | 1 | 1 | 1 |
| word held to the end with a 500 ps STOP pulse | 0 | 0 | 0 | 1, open until the input gate exists |

| Monte Carlo figure at tt | mean | sigma | row |
|---|---|---|---|
| falling step | 10.74 ps | 0.579 ps | sigma 1.0 ps or less |
| rising step | 10.64 ps | 0.408 ps | sigma 1.0 ps or less |
| falling-node arbiter offset | 3.33 ps | 0.977 ps | sigma 1.0 ps or less |
| rising-node arbiter offset | 3.37 ps | 0.931 ps | sigma 1.0 ps or less |

Both arbiter sigmas sit within 7% of their limit, and a sigma from 30 samples is itself uncertain by about 13%, so the block's own Monte Carlo (row dnl_mc) is where they will be judged in earnest. arbiter_mc's pieces are shorter than the arbiter bench's, so its nominal offsets at tt (2.96 ps and 3.50 ps, from `signoff sim` with no samples) differ from the arbiter bench's by 0.10 ps and 0.29 ps. Only its sigma is judged.

| cell | area | poly RC of its worst gate |
|---|---|---|
| stage_fall, stage_rise (and their _mc copies) | 318.86 um2 (46.96 x 6.79 um) | 0.78 ps on a static TRIM switch gate; 0.71 ps on SIN and on TIN |
| trim | 124.32 um2 | 0.046 ps on NODE (the gated figure) |
| arb_nand | 162.6 um2 | 1.81 ps on the filter gates of a latch node; 0.57 ps on A and on B |

## Simulation time

CI's run of commit 1bd1c81 took 26.4 CPU-minutes in `signoff run signoff/coarse_tdc.toml`, against 222.1 in CI's run of commit 51413d5 before this work and the 30 that the plan's budget (Budgets section of the architecture) gives the cell benches while their Monte Carlo still runs. Each ngspice run has one thread, so the table gives each bench's share from the wall time of its run folders (from the command file to the end of the log), summed over corners or samples.

| bench | runs | CPU-minutes at 51413d5 | CPU-minutes now | largest time step |
|---|---|---|---|---|
| stage | tt, ss, ff (ss also searches the shortest pulse) | 29.4 | 6.7 (1.6, 3.5, 1.7) | 2 ps; 5 ps in the pulse search; the node-load run leaves the step to ngspice |
| arbiter | tt, ss, ff | 36.6, with the hold checks | 2.8 (1.0, 1.0, 0.9) | 2 ps; 10 ps in the first run |
| arbiter_hold | tt, ss, ff | in arbiter | 2.0 (0.7, 0.7, 0.6) | 5 ps; 10 ps in the first run; 500 ps in the two checks at 10 MS/s |
| dco_hold | tt, ss, ff | 1.1 | 0.6 | 5 ps |
| stage_mc | 30 samples at tt | 9.7 | 4.4 | 2 ps |
| arbiter_mc | 30 samples at tt | 107.7 | 7.0 | 2 ps; 10 ps in the first run |
| fault stuck_latch | arbiter_hold at tt, ss, ff (the arbiter bench at 51413d5) | 37.5 | 2.2 | as arbiter_hold |
| fault dead_line | dco_hold at tt, ss, ff | 0.9 | 0.4 | 5 ps |

The parts add up to 26.1 minutes; drc, lvs, pex and signoff's own work take the rest. The figure moves with the machine's other load: four CI runs during this work, on benches that differ only in their searches, read 27.1, 30.2, 27.3 and 26.4 CPU-minutes, the 30.2 on the same commit as a 27.1. Every run uses `.options klu`.

The CPU came down in these steps, each compared once with the method it replaced:

- The stage cells are simulated on the merged netlists (see Merged netlists). `make mergecheck` compares every crossing of a seven-stage line with Magic's netlist at tt, ss and ff, and the stage bench's figures in the first `signoff run` on them equalled those of commit 51413d5 to the digits that the user guide printed (calibrated codes 14, 3 and 27, largest ss code step 0.543 ps, rising and falling steps 0.38% apart at tt, node load 119.4 fF at tt).
- stage_mc runs on Magic's netlist through the _mc cells, drops the stage after node 5 and stops its transient at 0.8 ns instead of 1.2 ns. On the present cells the old deck (six stages, all on Magic's netlist, 1.2 ns) read step sigmas of 0.579 ps and 0.407 ps, and the new one 0.579 ps and 0.408 ps.
- The stage bench's pulse search leaves the 31 arbiters off the pulse line, starts from a bracket of 2.5 to 5 stage delays instead of 2 to 8, and runs three halvings instead of both ends and four halvings; a search in which every pulse crossed, or none did, fails. At ss on the present cells both found 231.6 ps, the old one in 314 CPU-seconds for the whole ss run and the new one in 232.
- The hold checks moved from the arbiter bench to arbiter_hold, so the stuck_latch fault reruns only them. The arbiter benches drive short line pieces (see Benches), the arbiter bench halves a 16 ps bracket seven times instead of testing both ends of a 30 ps one and halving it eight times, the search and decision runs move the source edges with `alter` instead of a reset, each search run ends 0.7 ns after the later edge instead of 1.0 ns, the decision-time runs end there too instead of 1 ns later, the train check runs at a 5 ps step, and the calibration runs are 0.9 ns long instead of 1.2 ns. At tt on the present cells the old bench read offsets of 2.85 ps and 3.19 ps, a time constant of 33.73 ps and a capture delay of 828 ps, in 219 CPU-seconds with one other run beside it. The new one reads 2.86 ps and 3.21 ps, 33.70 ps and 826 ps, and took 58 CPU-seconds in CI's run of 1bd1c81, with arbiter_hold's 41 CPU-seconds for the hold checks (1 at both). arbiter_hold's own offsets, from its 1 ps bracket at a 5 ps step, lie within 0.4 ps of the arbiter bench's at every corner.
- arbiter_mc drives two-stage pieces, halves a 20 ps bracket six times from its middle instead of testing both ends of a 30 ps one and halving it seven times, moves the source edges with `alter` instead of a reset, and stops each run 0.5 ns after the later edge instead of 0.6 ns. On the present cells the 60 offsets of the 30 samples moved by at most 0.002 ps against the runs with a reset. With no samples at tt the old deck read offsets of 2.80 ps and 3.13 ps and the new one 2.96 ps and 3.50 ps. Over 30 samples the old deck on the earlier 7.09 um cells with merged netlists read sigmas of 0.931 ps and 0.938 ps, and the new one reads 0.977 ps and 0.931 ps.

A run that other figures lean on uses a largest time step of 2 ps. `python3 -m bucketvernier.stepcheck` (run on the cells of commit 1bd1c81, which are those of db08222, in 149 CPU-seconds) runs the seven-stage line of `make mergecheck` (merged cells) with largest steps of 2, 5, 10 and 500 ps and compares every crossing with a 1 ps run at tt, ss and ff. The worst difference over the three corners, by node group:

| largest step | line nodes | taps | arbiter outputs | used for |
|---|---|---|---|---|
| 2 ps | 0.029 ps | 0.048 ps | 0.131 ps | every crossing that a figure reads: the stage bench's code sweep and lead runs, stage_mc, the arbiter bench's calibration, search and decision runs, arbiter_mc's search runs |
| 5 ps | 0.210 ps | 0.357 ps | 1.756 ps | dco_hold, the stage bench's pulse search, and arbiter_hold's calibration, search and train check |
| 10 ps | 0.981 ps | 1.109 ps | 7.318 ps | the first run of arbiter, arbiter_hold and arbiter_mc, which only centres the bracket |
| 500 ps | 2.291 ps | 3.946 ps | 13.231 ps | arbiter_hold's two checks at 10 MS/s |

Every arbiter ended on the same side as at 1 ps at every step, and every node crossed as often. The 500 ps figure comes from a 3 ns run whose edges keep the step small, so it says nothing of the idle stretches of the 100 ns hold checks, which only ask whether each latch holds and resets. The hold checks at 1 ps from the offset use arbiter_hold's own offset, found at a 5 ps step and to within 1 ps.
