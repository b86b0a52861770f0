# Coarse TDC user guide

The coarse TDC measures the interval between a reference edge (START) and a DCO edge (STOP). START runs down a slow line and STOP down a fast line of 31 inverting stages. STOP gains one step on START at every stage, and the arbiter on node k tells which edge reached that node first. Q_k is 1 while START still leads at node k, so the outputs form a thermometer code whose count of ones is the number of steps that fit in the input interval.

This release contains the cells that the block is assembled from. The block itself (input buffers and input gate, the 31-stage row, the encoder model and the linearity and power benches) is not drawn yet, and its rows stand in signoff/pending.

## Cells

| cell | contents | ports |
|---|---|---|
| stage_fall | START and STOP inverters, a dummy copy of the other line's inverter on each input node, a tap buffer on each input node, and trim_fall on the START input node | SIN TIN SOUT TOUT TRIM0..TRIM4 TAPS TAPT VDD VSS |
| stage_rise | the same, with two-inverter tap buffers and trim_rise | as stage_fall |
| trim_fall | 5-bit bank of binary-weighted NMOS capacitors, each switched to VSS by an NMOS driven by its TRIM bit | NODE TRIM0..TRIM4 VSS |
| trim_rise | as trim_fall, with larger units | as trim_fall |
| arb_nand | NAND mutual-exclusion latch with its output filter, for rising-edge nodes | A B Q QN VDD VSS |
| arb_nor | NOR mutual-exclusion latch with its output filter and output inverters, for falling-edge nodes | A B Q QN VDD VSS |

A stage's loads sit on its input nodes. stage_fall's input nodes see falling edges (the odd nodes of the line) and stage_rise's see rising edges (the even nodes). Every START node therefore carries the next START inverter, a STOP-sized dummy, a tap buffer, the arbiter's A input and the trim bank, and every STOP node carries the same apart from the trim bank. The dummy outputs drive nothing.

The arbiter's A input is connected to the START node and B to the STOP node. Q rises when A arrives first and QN when B arrives first, in both flavours. A latch returns to idle when both of its inputs return to their idle level (low for arb_nand, high for arb_nor).

## Taps for the stage selector

The stage selector passes START[n] and STOP[n] of the stage where STOP overtakes START to the time amplifier. So that the selector can be added without changing any signed-off figure, every node already carries a tap buffer on both lines. TAPS and TAPT rise on every conversion at every node, because a falling node has one inverter and a rising node two. The tap input is part of the node load that the stage bench measures.

## Trim

TRIM[4:0] adds capacitance to every START node and so lengthens the step. Code 0 must lie below the calibration band (10.25 ps to 10.8 ps) at ss, and code 31 above it at ff, each by at least two codes. One code must move the ss step by no more than 0.55 ps. A calibration searches TRIM from the MSB down and keeps each bit while a reference interval of 32 steps of 10.8 ps (346 ps) still reads as full scale.

## Input gate and capture

The arbiters do not hold their result against a second edge. If STOP comes from a DCO, it falls again after half a period, and the STOP line carries that falling edge down the line behind the rising one. At node 1 the falling STOP edge arrives while START is still high, the latch there grants START, and Q_1 changes from 0 to 1 before the later nodes are decided. The dco_hold bench shows this on a short line: with a 500 ps STOP pulse at ss, every Q reads 0 at capture and 1 at the end of the conversion.

The block must therefore pass one START edge and one STOP edge per conversion through an input gate, and hold both inputs high until the word is captured. The word may be captured no earlier than the line latency to node 31 at ss plus the arbiter's resolution time at ss. The input gate is part of the block and is not drawn yet, and the row word_hold stays in signoff/pending until it is.

## Benches

| bench | what it measures |
|---|---|
| stage | one stage pair inside a short loaded line: the rising and falling steps at every trim code, the stage delay, the START node load, the calibrated code, and the shortest pulse that crosses a 31-stage line |
| stage_mc | the rising and falling steps of one stage pair at the tt calibrated code, for the Monte Carlo sigma |
| arbiter | each flavour's offset and resolution time with the line's own edges, and whether it holds and resets at 10 MS/s and in a pulse train |
| arbiter_mc | the two offsets, for the Monte Carlo sigma |
| dco_hold | a short line with a 500 ps STOP pulse, to show whether the word holds |

## Results

The figures below come from the `signoff run signoff/coarse_tdc.toml` that CI's script ran on a clean clone on the extracted cells (commit "Re-sized line and arbiters against the extracted cells"). The Monte Carlo rows use 30 fixed-seed mismatch samples at tt.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| calibrated trim code | 14 | 4 | 27 | 2 to 29, met |
| mean step at that code | 10.74 ps | 10.73 ps | 10.77 ps | |
| largest step from one code to the next | 0.37 ps | 0.52 ps | 0.26 ps | 0.55 ps or less, met |
| rising and falling steps apart | 2.6% | 0.4% | 4.2% | 5% at tt and 15% at ss and ff, met |
| START stage delay | 53.7 ps | 77.3 ps | 39.4 ps | 35 ps to 55 ps at tt, met |
| START node load | 95.9 fF | 92.4 fF | 99.3 fF | 25 fF or more, met |
| shortest pulse that crosses 31 stages | 198 ps | 271 ps | 149 ps | stretch, 300 ps or less |
| every tap rises | 1 | 1 | 1 | met |
| NAND / NOR offset | 4.44 / 2.29 ps | 6.46 / 3.55 ps | 2.87 / 1.51 ps | |
| offsets apart | 2.15 ps | 2.91 ps | 1.36 ps | 1 ps or less, missed |
| NAND / NOR decision, 2 ps past the offset | 290 / 307 ps | 535 / 551 ps | 165 / 178 ps | |
| hold and reset, one conversion at 10 MS/s | 1 | 1 | 1 | met |
| hold and reset, train at the shortest pulse | 0 | 0 | 1 | missed at tt and ss |
| word held with a 500 ps STOP pulse (dco_hold) | 0 | 0 | 0 | missed, needs the input gate |

| Monte Carlo figure at tt | sigma | row |
|---|---|---|
| falling step | 0.59 ps | 1.0 ps or less, met |
| rising step | 0.58 ps | 1.0 ps or less, met |
| NAND offset | 1.15 ps | 1.0 ps or less, missed |
| NOR offset | 0.79 ps | 1.0 ps or less, met |

The missed rows stand in signoff/pending with their figures. The offsets differ because the rising nodes, where the NAND arbiters sit, have slower edges than the falling nodes. The train fails at tt and ss because the extracted latches take longer to decide than the high phase of a train whose phases are as short as the shortest crossing pulse.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| stage_fall | 362.8 | 63.7 |
| stage_rise | 362.8 | 69.4 |
| trim_fall | 133.4 | 31.9 |
| trim_rise | 182.9 | 42.3 |
| arb_nand | 163.4 | 34.0 |
| arb_nor | 229.9 | 47.4 |

## Simulation time of the block

A 32-stage line of the extracted stage cells with an extracted arbiter on each of nodes 1 to 31 took 58 s of ngspice time for a 5 ns pulse train at tt, one thread, with a 20 ps print step (about 11.7 s per simulated ns). The same line with a 2 ps print step, which ngspice also takes as its largest time step, took 415 s for 10 ns (41.5 s per ns). That run used the cell sizes of the first sizing, before the arbiters and the line were enlarged, so the present cells will run slower still.

The planned linearity bench carries 31 conversions in one transient and halves every bracket in later transients. With conversions spaced at twice the shortest crossing pulse (about 400 ps at tt) and six transients of about 14 ns, one extracted run at tt would take about 16 CPU-minutes, and 40 Monte Carlo samples about 11 CPU-hours. That is far beyond CI's 60 minutes, so the linearity bench must be planned again (fewer and shorter transients, fewer samples in CI, or a faster model of the line) before the block is built.
