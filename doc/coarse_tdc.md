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

A stage's loads sit on its input nodes. stage_fall's input nodes see falling edges (the odd nodes of the line) and stage_rise's see rising edges (the even nodes). Every START node therefore carries the next START inverter, a STOP-sized dummy, the first tap inverter and the trim bank, and every STOP node carries the same apart from the trim bank. The dummy outputs drive nothing.

Every size is in design/coarse_tdc.toml. The schematic writer (`python3 -m bucketvernier netlist`) and the layout generators (`bucketvernier/layout/build.py`) both read it.

## Taps and arbiters

TAPS and TAPT rise on every conversion at every node, because a falling node has one tap inverter (section `tap`) and a rising node two (`tap`, then `relay`). The arbiter of node k takes A from TAPS and B from TAPT of the stage whose input is node k. Q rises when A arrives first and QN when B arrives first, and the latch returns to idle when both inputs return low. Later, the stage selector reads the same taps.

Two things follow from driving the arbiters from the taps:
- The line node sees the gate of a tap inverter, whose load does not depend on which input of the arbiter came first. With the arbiter on the line node, the review of the first landed cells measured a tt step of 12.62 ps with START leading (as in every conversion) against 10.74 ps with STOP leading.
- Every arbiter sees two rising edges of buffered slope, so one flavour (NAND) serves every node. The offsets of the arbiters on falling and rising nodes differ only through the tap chain, and the trim is built so that falling and rising line edges are mirror images of each other (see Trim).

The tap inverters set most of the arbiter's offset mismatch. The kit draws a 2 nm length offset for every device instance, whatever its width, and the extraction writes every finger as an instance, so the tap inverters are drawn with four fingers each. In schematic probes with the fingers split as the extraction splits them, four fingers took the offset sigma of the rising-node path from 1.3 ps to 0.6 ps, where two fingers of the same width left it at 1.1 ps to 1.3 ps. The latch has a 2.5 um reset PMOS so that it returns to idle within the 200 ps low phase of the train check at tt.

## Trim

TRIM[4:0] adds capacitance to every START node and so lengthens the step. Bit b holds 2^b units of an NMOS capacitor (gate on the node, diffusion SN) and of a PMOS capacitor (gate on the node, diffusion SP). An inverter from TRIM_b drives SN_b and an inverter from TRIMB_b drives SP_b, so a set bit puts SN at VSS and SP at VDD and both capacitors are in inversion over the swing. A clear bit holds SN at VDD and SP at VSS, so neither capacitor can invert. The block supplies TRIMB as the complement of TRIM.

The pair is nearly linear over the swing, so a falling and a rising node see the same increment and the same edge shape. An NMOS capacitor alone acts only above its threshold, which slows the top of a rising edge and moved the offset of a rising-node arbiter by about 5 ps from code 0 to code 31 in schematic probes. The hold devices scale with the bit like the switches. A hold of one size let the diffusion of bit 4 follow the node, so bit 4 added 0.53 ps where a code added 0.33 ps at tt, and the ss code step broke 0.55 ps.

A calibration searches TRIM from the MSB down and keeps each bit while a reference interval of 32 steps of 10.8 ps (346 ps) still reads as full scale, that is while 32 times the step is 346 ps or less. The stage bench applies the same search to its table of steps (bucketvernier/calibration.py). Code 0 must lie below the calibration band at ss and code 31 above it at ff, no code may lower the step, and one code may raise the ss step by no more than 0.55 ps, for the search to land in the band.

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
| arbiter | at the corner's calibrated code: the offsets of the arbiters on a falling and a rising node, their decision times and time constants, the capture delay, and whether they hold and reset at 10 MS/s and in a pulse train |
| arbiter_mc | the two offsets at the code calibrated at nominal tt |
| dco_hold | a short line with a 500 ps STOP pulse: whether every arbiter decides, with 1s and 0s in the word, and whether the word holds |

An arbiter's offset is START's lead at its node (line node crossings at half supply) when the latch changes sides. It is found by testing both ends of a 30 ps bracket and halving it; an undecided latch at the end of a run voids the figure. Near the offset either side may win, so the hold check at 1 ps only asks that the latch decides, holds and resets.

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

The figures below come from the extracted cells in the `signoff run signoff/coarse_tdc.toml` of CI's script on a clean clone of commit 51413d5. The Monte Carlo rows use 30 fixed-seed mismatch samples at tt, at trim code 14.

| stage figure | tt | ss | ff | row |
|---|---|---|---|---|
| calibrated trim code | 14 | 3 | 27 | 2 to 29 |
| mean step at that code | 10.63 ps | 10.75 ps | 10.73 ps | |
| falling / rising step at that code | 10.65 / 10.61 ps | 10.54 / 10.97 ps | 10.83 / 10.62 ps | |
| rising and falling steps apart | 0.38% | 4.0% | 1.9% | 5% at tt, 15% at ss and ff |
| mean step at code 0 / code 31 | 5.56 / 16.84 ps | 9.20 / 25.49 ps | 3.53 / 11.80 ps | |
| largest rise from one code to the next | 0.369 ps | 0.543 ps | 0.277 ps | 0.55 ps or less |
| smallest change from one code to the next | 0.358 ps | 0.511 ps | 0.256 ps | 0 or more |
| START stage delay | 51.0 ps | 74.1 ps | 37.7 ps | 35 ps to 55 ps at tt |
| START node load (code 0) | 119.4 fF | 115.9 fF | 123.4 fF | 25 fF or more |
| START's smallest lead at the measured nodes | 11.4 steps | 6.4 steps | 17.8 steps | 3 or more |
| step at a lead of one step | 10.49 ps | 10.57 ps | 10.57 ps | |
| its shift from the step at the calibrated code | 0.013 LSB | 0.017 LSB | 0.015 LSB | 0.1 LSB or less |
| shortest pulse that crosses 31 stages | | 231.6 ps | | stretch, 300 ps or less |
| every tap rises | 1 | 1 | 1 | 1 |

The bench sets the lead of one step by moving STOP's launch by the lead that a first transient at the calibrated code measured. The line delays shift with the lead, so the transients landed at 0.93, 0.87 and 0.97 steps at tt, ss and ff.

| arbiter figure | tt | ss | ff | row |
|---|---|---|---|---|
| falling-node / rising-node offset | 2.81 / 3.20 ps | 2.34 / 2.76 ps | 3.09 / 3.12 ps | |
| offsets apart | 0.39 ps | 0.42 ps | 0.04 ps | 1 ps or less |
| regeneration time constant | 33.7 ps | 60.8 ps | 19.4 ps | 100 ps or less |
| capture delay after the later tap edge | 826 ps | 1494 ps | 478 ps | |
| hold and reset at 10 MS/s, 10 ps and 1 ps from the offset | 1 | 1 | 1 | 1 |
| hold and reset in a train at the shortest pulse spacing | 1 | 1 | 1 | 1 |

| dco_hold figure | tt | ss | ff | row |
|---|---|---|---|---|
| every arbiter decided, with 1s and 0s in the word | 1 | 1 | 1 | 1 |
| word held to the end with a 500 ps STOP pulse | 0 | 0 | 0 | 1, open until the input gate exists |

| Monte Carlo figure at tt | mean | sigma | row |
|---|---|---|---|
| falling step | 10.45 ps | 0.522 ps | sigma 1.0 ps or less |
| rising step | 10.49 ps | 0.391 ps | sigma 1.0 ps or less |
| falling-node arbiter offset | 2.76 ps | 0.976 ps | sigma 1.0 ps or less |
| rising-node arbiter offset | 3.02 ps | 0.973 ps | sigma 1.0 ps or less |

Both arbiter sigmas sit within 3% of their limit, and a sigma from 30 samples is itself uncertain by about 13%, so the block's own Monte Carlo (row dnl_mc) is where they will be judged in earnest.

| cell | area | poly RC of its worst gate |
|---|---|---|
| stage_fall, stage_rise | 332.95 um2 (46.96 x 7.09 um) | 0.78 ps on a static TRIM switch gate; 0.71 ps on SIN and on TIN |
| trim | 129.82 um2 | 0.046 ps on NODE (the gated figure) |
| arb_nand | 162.6 um2 | 1.81 ps on the filter gates of a latch node; 0.57 ps on A and on B |

## Simulation time

The same CI run took 222.1 CPU-minutes in `signoff run signoff/coarse_tdc.toml` (37.7 minutes wall on 8 cores, for the whole of .ci/run). Each ngspice run has one thread, so the table gives each bench's share from the wall time of its run folders (from the command file to the end of the log), summed over corners or samples. The parts add up to 223.0 minutes.

| bench | runs | CPU-minutes |
|---|---|---|
| stage | tt, ss, ff (ss also searches the shortest pulse) | 29.4 (6.5, 16.8, 6.2) |
| arbiter | tt, ss, ff | 36.6 (12.2, 13.3, 11.1) |
| dco_hold | tt, ss, ff | 1.1 |
| stage_mc | 30 samples at tt | 9.7 |
| arbiter_mc | 30 samples at tt | 107.7 |
| fault stuck_latch | arbiter at tt, ss, ff | 37.5 |
| fault dead_line | dco_hold at tt, ss, ff | 0.9 |

Every run uses `.options klu`. The transients that time line crossings (the stage bench's code sweep and lead runs, stage_mc, and the offset search runs of arbiter and arbiter_mc) use a largest time step of 2 ps, as does the arbiter bench's pulse-train hold check. The rest use a larger one: 10 ps for the first transient of arbiter and arbiter_mc, which only centres the offset bracket, 5 ps for dco_hold and for the stage bench's pulse search, and 500 ps for the two hold checks at 10 MS/s. The node-load transient leaves the step to ngspice (1 ps there). The plan's budget (Budgets section of the architecture) gives the cell benches 30 CPU-minutes, so this run is more than seven times over it, and on a machine with two cores it would not end within 60 minutes. The floorplan and bench cost issue takes this on.
