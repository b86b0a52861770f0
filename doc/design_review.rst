Design review
=============

The plan of the coarse TDC was reviewed before any design work by reviewers who had no part in it, and a second list of cases was raised later by reading the plan and the specification. This page keeps each failing case, its severity, the fix (or the reason for none) and the test or run in this repository that covers it. Where that test or run is not built yet, the row says so, and its item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Swapped lines planted as exchanged sizes: the trim on the START nodes (then the fast line) restores a positive step, calibration ends mid-scale and monotonic reads 1, so the fault passes the row named for it.
     - high
     - The swap is planted at the block's inputs, so STOP enters the trimmed slow line and leads. A calibration that ends at a rail with the reading on the wrong side fails, and monotonic reads 0.
     - Not built yet. The block, its linearity bench and the swapped-lines fault come later (pending: fault:swapped_lines, coarse_tdc:spec:monotonic).
   * - 2
     - Sized for 10 ps at tt with code 0, while the trim only lengthens the step. At ss the code-0 step is about 15.8 ps and the LSB row fails.
     - high
     - Code 0 lies below the calibration band at ss and code 31 above it at ff, each by at least two codes.
     - The stage bench prints trim_code_cal at every corner, held by the project's row trim_band (2 to 29). The sizing tool's own tests come with the sizing tool (pending: sizing:tool).
   * - 3
     - A 4-bit trim with 0.6 ps codes at ss stopped at code 15 and a range near 257 ps. The smallest MOS capacitor needs a node of 25 fF to 30 fF for a small enough unit.
     - high
     - A 5-bit trim, one code at most 0.55 ps at ss, and a START node load of at least 25 fF.
     - The stage bench prints code_step_max_ps and node_load_ff, held by the rows code_step and node_load. The lsb and range rows need the block (pending).
   * - 4
     - An NMOS switch between the node and its capacitor passes only up to VDD minus a threshold, so it loads the rising edge and barely the falling one, and pulses narrow along the line.
     - medium-high
     - Every capacitor is switched on its ground side, and the rising and falling steps are compared at every code.
     - The schematic writer's test test_trim_switches_sit_on_their_rails checks that every NMOS switch sits on VSS and every PMOS switch on VDD. The stage bench prints step_rise_ps and step_fall_ps at every code and corner.
   * - 5
     - In a train of conversions no instant holds a whole word, so a correct design read non-monotonic, and isolated whole-word conversions would take too long.
     - high
     - monotonic comes from per-arbiter thresholds, the encoder is tested apart, and three long conversions at tt pass through the encoder model.
     - Not built yet (pending: coarse_tdc:spec:monotonic). The encoder and the linearity bench come with the block.
   * - 6
     - The widened-inverter fault edits the sizing file but the layout placed one stage cell everywhere, so LVS failed and the fault was caught for the wrong reason.
     - medium
     - A stage cell is drawn from each stage's own sizes, and a faulted build must pass LVS.
     - Not built yet (pending: fault:widened_stop). Note that the stage cells are already drawn only from the design file.
   * - 7
     - The extra stage before stage 1 is in the signal path, so T_31 is 32 steps, and a fold stage makes one code two steps wide.
     - medium
     - Every stage in the signal path counts, T_cal is 32 steps of 10.8 ps, the row is not folded, and the extra stage pair sits after stage 31 as load.
     - Not built yet (pending: coarse_tdc:spec:lsb, coarse_tdc:spec:range).
   * - 8
     - A bench of fixed length allows too few halvings of a bracket, so Monte Carlo tails read as non-monotonic and dnl_mc fails because of the bench.
     - medium
     - Both ends of every bracket are tested, a failed bracket is widened, and an undecided figure is reported as failing.
     - Not built yet (pending: coarse_tdc:spec:dnl_mc).
   * - 9
     - CI time: 47 runs of about 5.7 minutes each, over 130 minutes on two cores.
     - high
     - Single-inverter stages, one trim node a stage, refinement driven by the figures, and CPU time printed by CI.
     - ``make signoff`` prints the CPU-minutes of every signoff run, and CI prints them (93 CPU-minutes for the cells of this release). The ngspice time per simulated nanosecond of an extracted 32-stage line, and the estimate of the block's linearity run that follows from it, are in the coarse TDC user guide, section Simulation time of the block.
   * - 10
     - The mismatch budget counted delvto alone, while the kit also draws a 2 nm length offset for every device instance, so the step's sigma came to 2.35 ps.
     - high
     - The whole mismatch model is used, with gate length and parallel instances chosen to hold the step's sigma at 1.0 ps.
     - The stage_mc bench under signoff's Monte Carlo, held by the rows step_sigma_fall and step_sigma_rise (figures in the coarse TDC user guide). The INL stretch row over 40 samples needs the block (pending).
   * - 11
     - The sweep compared on a 2% grid, 11% of a 5 ps step.
     - low
     - The sweep refines to 0.25% and interpolates, and must agree within 1% in width and 3% in step.
     - Not built yet (pending: sizing:sweep).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - A small START inverter on a 25 fF node gave 133 ps stages, a 150 ps pulse died by node 10 at tt, and the bench would find no threshold.
     - critical
     - The line inverters drive a node that is mostly their own line's gates, for a stage delay near 35 ps to 55 ps at tt, and the pulse spacing follows the shortest pulse that crosses the line at ss.
     - The stage bench prints stage_delay_ps (row stage_delay) and, at ss, min_pulse_ps. The arbiter bench's train check (row hold_train) runs the arbiters in a train at the shortest pulse spacing.
   * - 13
     - A 2 nm length offset and a 14 mV input shift gave a code sigma near 3.7 ps, so dnl_mc failed.
     - high
     - Shorter stages, and the line and arbiter sized against the whole mismatch model.
     - The stage_mc and arbiter_mc benches under signoff's Monte Carlo, held by the rows step_sigma_fall, step_sigma_rise, arbiter_sigma_fall and arbiter_sigma_rise (row L4 below).
   * - 14
     - One NMOS trim unit adds about twice as much to a falling node as to a rising one, so the steps were 33% apart at ss.
     - high
     - Every trim unit is now a complementary pair of an NMOS and a PMOS capacitor (row L3 below), which adds the same to a falling and a rising node; the steps must agree within 5% at tt and 15% at ss and ff at the calibrated code.
     - The stage bench's rise_fall_pct, held by the rows rise_fall_tt and rise_fall_corners.

Cases from the review of the plan and the specification
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A DCO drives STOP with a 500 ps pulse at ss. STOP falls at node 1 while START is still high, the latch there then grants START, and Q_1 changes before Q_31 is decided, so no instant holds the right word.
     - high
     - The block gets an input gate that passes one START and one STOP edge per conversion and holds both high until the word is captured. The capture time follows from a failure rate (row L6).
     - The dco_hold bench shows the case on a short line. The input gate comes with the block (pending: coarse_tdc:spec:word_hold).
   * - R2
     - The block has no line taps for the stage selector, and the tapped edges alternate in polarity, so taps added after sign-off would move every figure and half of them would fall.
     - medium
     - Every stage carries a tap buffer on both lines, one inverter on falling nodes and two on rising nodes, so that every tap rises. Its load is part of the node and counted in the stage bench.
     - The stage cells and their stage bench (node_load_ff and the steps include the tap load, and taps_rise checks the polarity). The taps now also drive the arbiters (row L1).

Review of the landed cells
--------------------------

A review of the first landed cells re-ran their benches on the extracted cells and found the cases below. Rows L1 to L3 and L6 to L10 repair the stage and the arbiters; L4, L5 and L11 were found while they were repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The stage bench drove both lines from one edge, so STOP led at the measured node, while in a conversion START leads. The arbiter on the line node loaded it by an amount that depended on which input came first: the extracted tt step at code 14 was 10.74 ps with STOP leading and 12.62 ps with START leading, and at ss code 0 lay above the calibration band.
     - high
     - The arbiters take their inputs from the tap buffers, so the line node sees a buffer gate whose load does not depend on the decision. The stage bench launches START 250 ps ahead of STOP and prints the step at a lead of one step beside it. The line was re-sized for the new loads.
     - The stage bench's rows lead_condition (START leads the measured nodes by three steps or more at every code) and lead_shift (the step at a one-step lead within 0.1 LSB of the step at the calibrated code); at every corner the step at a one-step lead lies within 0.017 LSB of the step at the calibrated code (coarse TDC user guide, Results).
   * - L2
     - The trim bank's NODE bar was 17.5 um to 24.5 um of GatPoly contacted at one end, about 0.9 to 1.3 kOhm, which no extraction sees; distributed by hand it moved the tt step from 10.74 ps to 8.47 ps.
     - high
     - Every capacitor finger pair is contacted at the well edge and joined on Metal1, so no capacitor gate is more than 0.31 um of poly from a contact. The own check bucketvernier/polyres.py reads the drawn trim cell and holds the RC of the poly wired to NODE under 1% of the smallest calibrated step (0.1025 ps); it stands in for the extraction, listed as polyres:trim in signoff/pending.
     - ``make polyres`` in CI (0.046 ps on the present trim cell) and tests/test_polyres.py (a bar against a hand calculation, a case either side of the limit, both orders, missing and garbled files).
   * - L3
     - An NMOS capacitor acts only above its threshold, so the trim slowed the top of a rising edge. A buffered arbiter on a rising node then moved its offset by about 5 ps from code 0 to code 31 in schematic probes, against about 1.5 ps on a falling node, so no single tap sizing kept the two offsets within 1 ps at every corner's code.
     - high
     - Each trim unit is a pair: an NMOS capacitor whose diffusion an inverter from TRIM pulls to VSS, and a PMOS capacitor whose diffusion an inverter from TRIMB pulls to VDD. A clear bit holds both diffusions at the far rail, so neither capacitor inverts. Falling and rising nodes see mirror-image edges.
     - The arbiter bench's row flavour_offset at every corner's calibrated code; test_trim_capacitors_see_the_node_and_their_own_switch.
   * - L4
     - With one hold device for every bit, the diffusion of a large bit followed the node when the bit was clear, so bit 4 added 0.53 ps where a code added 0.33 ps (extracted, tt), and the ss code step came to 0.79 ps.
     - high
     - The hold devices scale with the bit like the switches and capacitors.
     - The stage bench's rows code_step and trim_monotonic; after the change the code steps lie between 0.511 ps and 0.543 ps at ss.
   * - L5
     - The stage bench's calibrated code was the largest code with a mean step of 10.8 ps or less rather than the block's MSB-first search on the 346 ps reference, and code_step caught only a step that rises.
     - medium
     - The stage bench's figures come from bucketvernier/stagefigures.py, which applies the calibration search of bucketvernier/calibration.py to the table of steps and prints the smallest change from one code to the next as well.
     - Row trim_monotonic (min 0); tests/test_calibration.py and tests/test_stagefigures.py.
   * - L6
     - The NAND and NOR offsets were 2.15 ps apart at tt, 2.91 ps at ss and 1.36 ps at ff (limit 1 ps), and the NAND offset sigma was 1.15 ps over 30 samples (limit 1.0 ps).
     - high
     - One NAND arbiter on every node, fed from the taps (one inverter on falling nodes, two on rising nodes), with the mirror-image trim of L3. The tap inverters have four fingers each, because the kit's 2 nm length offset is drawn once for every finger of the extracted netlist and dominated the first sizing (1.13 ps and 1.35 ps offset sigma over 30 extracted samples with two-finger taps).
     - The arbiter bench's row flavour_offset and the arbiter_mc rows arbiter_sigma_fall and arbiter_sigma_rise; the offsets are 0.39 ps, 0.42 ps and 0.04 ps apart at tt, ss and ff, and their sigmas 0.96 ps for both arbiters over 30 extracted samples.
   * - L7
     - The latches regenerated slowly (about 63 ps NAND and 44 ps NOR at tt), and in a train at the shortest pulse spacing the NAND did not return to idle within its low phase.
     - high
     - The latch's feedback pair grew to 4 um, its reset PMOS to 2.5 um and its filter NMOS to 1 um, and its outputs leave on their own half's edge, which halved their wiring. The bench prints the time constant from the decision times at 1 ps and 4 ps either side of each offset, and the train check now opens and closes each conversion's window on the arbiter's own tap edges.
     - Rows regen_tau and hold_train; tests/test_arbiter_tau.py compares the time constant with node capacitance over net transconductance at the metastable point (33.4 ps against 30.9 ps from decision times, schematic, tt).
   * - L8
     - dco_hold printed word_hold = 1 with both inputs held low, because it only asked that every Q be low, and it only ever tested the all-zero word.
     - high
     - STOP follows START by 30 ps, so the crossing lies mid-line; every arbiter must have decided (one output high) at capture and keep its decision to the end, and the word must hold both 1s and 0s.
     - Row word_decided and the planted fault dead_line (a patch that ties both inputs low, which must fail word_decided). word_hold stays in signoff/pending until the input gate exists.
   * - L9
     - The arbiter benches ran at trim code 16, not at each corner's calibrated code; the 10 MS/s hold was tried only 10 ps from the offset; arbiter_mc decided an undecided latch by comparing two small voltages.
     - medium
     - The arbiter bench calibrates with the block's search before it measures; the 10 MS/s hold runs 10 ps and 1 ps either side of each offset; an undecided latch at the end of any search run voids that offset in both benches.
     - The arbiter and arbiter_mc benches, and the planted fault stuck_latch (a keeper on the outputs that stops the latch from returning to idle, which must fail hold_10msps).
   * - L10
     - The earliest capture time (line latency plus the decision at 2 ps) left node 31 undecided for about 1% of uniformly distributed inputs.
     - medium
     - The capture delay after node 31's later tap edge is t(1 ps) + tau ln(1 ps / (10^-9 x LSB / 2)), for an undecided arbiter in fewer than one conversion in 10^9 at ss; the arbiter bench prints it as capture_ps, and the user guide gives the arithmetic.
     - Row regen_tau (the time constant that the rule assumes) and the capture_ps figure at every corner.
   * - L11
     - Gate poly of the line inverters and the arbiter is as invisible to the extraction as the trim bar: 8.0 ps (a row inverter's gate bar fed from one end) and 4.5 ps (an arbiter gate column across the cell) by the polyres figure.
     - medium
     - Every row inverter's gate column is its own poly island, contacted and joined on Metal1, and the arbiter's gate columns are contacted beside both device rows.
     - The polyres figures of every cell in the coarse TDC user guide (0.71 ps on each line node of a stage, 0.57 ps on the arbiter inputs, 1.81 ps on the filter gates that hang on a latch node); they are reported, not gated, because they shift both lines alike.
   * - 15
     - Finding 15 of the plan's review: the CPU budget left out calibration, the builds and the faults, and the first landed cell benches took 108.8 CPU-minutes in ``signoff run signoff/coarse_tdc.toml``; after the repairs of the stage and arbiters they took 222.1, against 30 for the cell benches while their Monte Carlo still runs.
     - high
     - The stage cells are simulated on netlists with their parallel fingers merged into ``m`` copies (own check ``make mergecheck`` and its planted ng merge), the Monte Carlo stages that set the steps keep Magic's fingers, the hold checks have their own bench so that the stuck_latch fault reruns only them, and the searches use narrower brackets, shorter transients and shorter line pieces, each compared once with the method it replaced.
     - The CPU-minutes that CI prints for ``signoff run signoff/coarse_tdc.toml`` (26.4 in CI's run of commit 1bd1c81) and the table of each bench's CPU time, largest time step and crossing error in the coarse TDC user guide, section Simulation time.
   * - 18
     - Finding 18 of the plan's review: a calibration interval taken from the locked DCO period lies in the window that the LSB and range rows need only between about 2.6 GHz and 3.2 GHz.
     - medium
     - T_cal must come from an interval that stays in that window at every DCO frequency, and the datasheet must state the DCO range over which calibration is valid.
     - Not built yet: the front end's calibration bench comes with the front end (pending: frontend:*).
   * - 19
     - Finding 19 of the plan's review: 32 stage cells, 16 NOR and 15 NAND arbiters took 17,741 um2 of the 20,000 um2 area row before the input gate, straps and wiring; after the repairs a column of 7.09 um stage rows with the arbiters in two-row slots beside it came to 16,294 um2, over the 16,000 um2 budget.
     - medium
     - The stage rows share their rails with the turned rows above and below (6.79 um a row), with ties drawn so that turned rows meet cleanly, and the floorplan is set: 32 stage rows, two columns of arbiter slots beside them, the input gate in the slot where the lines begin, and straps over the cells. The stage cell's area is a figure of its own, held by the project rows stage_area_fall and stage_area_rise (320 um2) and arbiter_area (165 um2).
     - ``make floorplan`` (15,605 um2 from the drawn cells, tests/test_floorplan.py against a hand calculation), ``make column`` (the kit's three DRC decks on four stacked rows), and the block's area row once the block is drawn (pending: coarse_tdc:spec:area).
