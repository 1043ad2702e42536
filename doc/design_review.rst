Design review findings
======================

The plan of var_bank was reviewed before design, and a second reading of the
plan and the specification added four cases. Each case is listed with its
severity, the fix taken and the test or run that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A write with WWL below Va. In this PDK fs is slow NMOS with fast PMOS, so at fs, -40 C, Va 1.8 V and Vmax 1.71 V a minimum 1:1:1 cell would need about 1.9 V on WWL.
     - high
     - Corners named fs_cold (Va 1.8 V, Vmax 1.71 V, -40 C) and sf_hot. The bitcell has access and pull-down devices of 0.64 um against a 0.42 um pull-up.
     - macro_rw at fs_cold (function_corners); write_margin at fs_cold with 50 samples, run outside CI and recorded in the datasheet.
   * - 2
     - Wordline glitch at the rising edge while the address flip-flops switch, through intermediate codes (0111 to 1000), discharging a floating RBL or pulsing an old WWL.
     - high
     - Read and write phases start from a clock copy delayed past the flip-flops and the predecoder and end at the falling edge of clk.
     - macro_rw (opposite data in adjacent rows, address order); addr_steps bench (0111 to 1000 and back), rows address_steps and address_step_glitch at tt.
   * - 3
     - model_access_error at code 0, where a read fails and no access time exists.
     - high
     - The figure is the largest error over the codes that read correctly, three at least. A wrong read prints nothing.
     - model_access_error at every corner, against column_slice at codes 3, 4 and 5; tests of the access error with three codes, two codes and a code the model lacks.
   * - 4
     - The trim code does not follow Va. The chain on Va runs faster at Va 1.8 V than the RBL, whose RWL is fixed at Vmax.
     - high
     - The sense inverter trips at a fraction of Va. The delay chain starts from a replica read wordline inside sense_delay, so it no longer runs ahead of the bitline at Va 1.8 V.
     - trim bench neighbour checks at fs_cold and sf_hot (trim_window).
   * - 5
     - sae fires in write and idle cycles, so dout takes the precharged value after each write.
     - medium
     - sae is sae_raw AND the read phase.
     - row dout_hold_across_writes from macro_rw at every corner and both temperature ends.
   * - 6
     - Trim rule edge cases. A map of 11000000 chooses code 0, which has no lower neighbour. An empty map has no middle.
     - medium
     - A missing neighbour counts as failing. An empty map chooses nothing and prints no figure.
     - tests of the trim procedure with 11000000, 00000011, 00000000, 11111111 and 10111011, each map and its mirror.
   * - 7
     - Verification time of the trim search, past the default run limit.
     - medium
     - trim bench minutes = 60, one search reused at ff_hot, a code stopped at its first failure.
     - CI run time, in the README.
   * - 8
     - Hold margin from the larger lobe hides a cell that holds only one state.
     - medium
     - hm_v is 0 when either lobe is missing. The lobe reported otherwise is fixed (second review, case 3).
     - tests of the butterfly measurement with symmetric, lopsided and one-lobe curves in both orders.
   * - 9
     - Read ratio from signed source currents.
     - medium
     - iread_ua and ileak15_ua are magnitudes.
     - a test of the current measurement with both signs.
   * - 10
     - No upper edge of the trim window inside the code range.
     - medium
     - The window is [low, 7] and the choice (low + 7) // 2. low must stay at or below the nominal code less one.
     - trim bench prints window_low and window_high at each corner.
   * - 11
     - Sense-latch kickback onto a floating RBL.
     - high
     - The RBL drives only a skewed sense inverter, and the clocked latch captures its output.
     - sense_rbl bench on a floating 16-cell RBL, row floating_rbl_margin at tt.
   * - 12
     - Access chain under budget once a clock buffer and slow flip-flops are counted.
     - medium
     - Timing redone to about 4.5 ns against 6 ns.
     - access_time at ss_cold from the trim bench.
   * - 13
     - Vmin hidden by a failing top point.
     - medium
     - See case 2 of the second review.
     - vmin_model at ss_cold (two samples); tests of the Vmin extraction with a failing top point, a failing level inside the sweep and a hole in the sweep.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A checkerboard cannot see an aliased address or crossed data bits, because rows of equal parity hold the same word.
     - high
     - macro_words writes and reads back 16 words whose rows and columns all differ, on the whole macro at tt. Such a fault is wiring and fails at every corner, so the other corners run only the checkerboards in macro_rw.
     - function_distinct_words from macro_words at tt (256 bits compared); tests of the pattern and the read-back score with aliased, crossed-row and crossed-bit memories, which pass the checkerboards alone; planted fault crossed_read_wordlines (read wordlines of rows 7 and 8 crossed), caught by address_steps.
   * - 2
     - Model Vmin names no trim code, a capture that never completes within the phase counts as a pass, and a failing lowest point can still be reported.
     - medium
     - The yield model chooses its code by the trim procedure on its own sense timing at Va 1.3 V and 125 C, counts a read whose data is not at dout within the 10 ns phase as a failure, and prints the lowest Va that passes with every higher swept Va passing.
     - vmin_model at ss_cold; tests of the capture rule, of the model's code choice and of the Vmin extraction.
   * - 3
     - The smaller lobe per sample folds the distribution, so its mean less 5 sigma is optimistic.
     - medium
     - hm_v is the square of the lobe of the state q = 1 in every sample (the cell is symmetric in DC), and 0 where either lobe is missing. write_margin likewise writes one fixed direction.
     - tests of the butterfly measurement; hold_margin with 50 samples.
   * - 4
     - A trim change while ce is low alters the read still in progress.
     - medium
     - trim may change only after a rising edge that has captured ce low, and must settle before the next edge that captures ce high. The self-test changes it that way.
     - the self-test's Icarus testbench (bist_failures); planted fault trim_with_ce_low, caught by bist_failures.

Review of the first landing
---------------------------

The landed netlists, benches and CI log were read, and the access chain was
probed on the whole macro at ss_cold. Each finding is listed with the fix taken
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Access at ss_cold 6.396 ns against 6 ns before layout, with about 1.2 ns in buffering and 1 ns in trim margin.
     - high
     - Enables and predecoder ahead of their flip-flops, phase and sae drivers sized for the array, a replica-bitline sense delay with steps of 0.12 to 0.19 ns placing code 4 about 0.8 ns after the nominal trip. Each attempt is in the design note "Access time over the limit at ss_cold".
     - access_time at ss_cold from the trim bench, with the extracted column.
   * - L2
     - Sense tracking over Va: the chain on Va outran the bitline at Va 1.8 V, and no bench put mismatch of the read port and sense inverter on the sense path.
     - high
     - The sense delay is a replica bitline, so code steps scale with the bitline's own delay (design note "Sense delay did not follow Va"). A sense_margin bench with the real sense_delay at the code below nominal.
     - sense_margin rows and goals at every corner with 50 samples; trim_window at fs_cold and sf_hot.
   * - L3
     - The address-step glitch figure left out rows 0111 and 1000 and ran at tt only.
     - high
     - addr_steps measures every read and write wordline outside its own row's phases, the stepped rows included.
     - address_steps and address_step_glitch at every corner at both temperature ends; planted fault crossed_read_wordlines.
   * - L4
     - The design note's remedy of a three-stage phase delay inverts the delayed clock.
     - medium
     - The phase delay keeps an even count (six stages); the note is corrected.
     - address_steps and address_step_glitch at every corner.
   * - L5
     - One-sided margins: the q = 1 lobe only, one write direction, ideal sources on the bitlines.
     - high
     - hold_margin also reports the q = 0 lobe; write_margin writes both directions through the write driver. The locked rows keep their side, project rows and goals hold the other, and both writes at fs_cold.
     - hold_margin and write_margin rows and goals, 50 samples.
   * - L6
     - CI took 79 minutes before the extracted column.
     - high
     - The trim search runs the eight codes on one slice (code_slice) with the self-test's sequence, the whole-macro distinct words run at tt only, every transient uses KLU and the whole-macro benches a 2 ns step ceiling (design note "CI past its budget with the extracted column").
     - CI time on a clean clone, in the README, with the CPU table in the design note: 77 minutes at commit 47bf026, 85 minutes at commit 6eadb25 with the yield model and the self-test flow in, over the 60-minute budget.
   * - L7
     - column_slice's loads for its 15 missing columns were placeholders.
     - medium
     - The generator computes them from the gate area of each missing column's devices and the drawn pitch, with the arithmetic in the netlist.
     - trim_window and access_time at every corner.
   * - L8
     - dout_hold_across_writes sampled dout once a write cycle.
     - low
     - Every crossing of Va/2 on dout outside a read's own output change counts.
     - dout_hold_across_writes; a test with a glitch that recovers within a write cycle.
