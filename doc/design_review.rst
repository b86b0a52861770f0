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
     - The stage bench prints trim_code_cal at every corner, held by the project's rows trim_code_low and trim_code_high. The sizing tool's own tests come with the sizing tool (pending: sizing:tool).
   * - 3
     - A 4-bit trim with 0.6 ps codes at ss stopped at code 15 and a range near 257 ps. The smallest MOS capacitor needs a node of 25 fF to 30 fF for a small enough unit.
     - high
     - A 5-bit trim, one code at most 0.55 ps at ss, and a START node load of at least 25 fF.
     - The stage bench prints code_step_max_ps and node_load_ff, held by the rows code_step and node_load. The lsb and range rows need the block (pending).
   * - 4
     - An NMOS switch between the node and its capacitor passes only up to VDD minus a threshold, so it loads the rising edge and barely the falling one, and pulses narrow along the line.
     - medium-high
     - Every capacitor is switched on its ground side, and the rising and falling steps are compared at every code.
     - The schematic writer's test test_trim_bank_is_binary_weighted checks that every switch sits on VSS. The stage bench prints step_rise_ps and step_fall_ps at every code and corner.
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
     - The stage_mc bench under signoff's Monte Carlo, held by the rows step_sigma_fall and step_sigma_rise (0.59 ps and 0.58 ps over 30 samples). The INL stretch row over 40 samples needs the block (pending).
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
     - The stage bench prints stage_delay_ps (row stage_delay, 53.7 ps at tt after extraction) and min_pulse_ps (198 ps at tt and 271 ps at ss). The arbiter bench's train check (row hold_train) shows that the extracted arbiters are still too slow for such a train at tt and ss, which stays in signoff/pending.
   * - 13
     - A 2 nm length offset and a 14 mV input shift gave a code sigma near 3.7 ps, so dnl_mc failed.
     - high
     - Shorter stages, and the line and arbiter sized against the whole mismatch model.
     - The stage_mc and arbiter_mc benches under signoff's Monte Carlo, held by the rows step_sigma_fall, step_sigma_rise, arbiter_sigma_nand and arbiter_sigma_nor. The step's sigma is 0.59 ps and the NOR offset's 0.79 ps, but the NAND offset's is 1.15 ps, so arbiter_sigma_nand stays in signoff/pending.
   * - 14
     - One NMOS trim unit adds about twice as much to a falling node as to a rising one, so the steps were 33% apart at ss.
     - high
     - Rising nodes get larger units (cap_rise), and the steps must agree within 5% at tt and 15% at ss and ff at the calibrated code.
     - The stage bench's rise_fall_pct, held by the rows rise_fall_tt and rise_fall_corners (2.6% at tt, 0.4% at ss, 4.2% at ff after extraction).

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
     - The block gets an input gate that passes one START and one STOP edge per conversion and holds both high until the word is captured. The earliest capture time is the ss line latency plus the arbiter's resolution time.
     - The dco_hold bench shows the case on a short line. The input gate comes with the block (pending: coarse_tdc:spec:word_hold).
   * - R2
     - The block has no line taps for the stage selector, and the tapped edges alternate in polarity, so taps added after sign-off would move every figure and half of them would fall.
     - medium
     - Every stage carries a tap buffer on both lines, one inverter on falling nodes and two on rising nodes, so that every tap rises. Its load is part of the node and counted in the stage bench.
     - The stage cells and their stage bench (node_load_ff and the steps include the tap load, and taps_rise checks the polarity).
