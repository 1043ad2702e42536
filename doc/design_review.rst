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
     - floating_rbl_margin at tt: the capture bench's 1-read at code 3 on the extracted column with 15 leaking neighbours and the real sae path (sense_rbl, which ran it first, was replaced by the capture bench; S8 below).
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
     - The capture rows and 5-sigma goals at every corner at -40 C and 125 C with 50 samples (sense_margin, which ran it first, was replaced by the capture bench; S1 below); trim_window at every corner.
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

Review of the second landing
----------------------------

The landed netlists, benches, layout script, model and flow were read, and the
sense path was run at ss, -40 C with mismatch and the latch started at 1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 0 read after a 1 is lost at ss, -40 C, Va 1.3 V at code 3, the lower neighbour of the nominal code, in about one sample in ten: the master's 0.42 um transmission gate leaves m1 near 0.78 V when sae rises, and the master's feedback restores the old 1. sense_margin started its latch at the expected value and missed it.
     - high
     - The master takes s through a clocked inverter that pulls m1 to the rail, and the slave's input stage can't tip the slave while the master sits near its trip (design note "Read capture lost under mismatch").
     - capture bench, every read starting with dout opposite: capture_wrong_reads (no wrong read at code 2, the lower neighbour of the nominal code 3, and above) and the 0-read and 1-read margins at code 2, mean less 5 sigma above 0, 50 samples at every corner at -40 C and 125 C. The landed latch in the bench's first version: 2 of 50 samples lose the 0 at code 3, the lower neighbour of its nominal code 4.
   * - S2
     - vmin_model counted a 0-read as captured when m1 passed Va/2 in one run without mismatch, so the latch's own spread entered nowhere.
     - high
     - The model's 0-read fails when sae comes before the master resolves, with the latch's, the replica's and the sae gate's spread drawn in its block sweeps.
     - vmin_model at ss_cold; the model against 50 capture samples at its Vmin and at a Va where it predicts 0.1 to 0.5 failures a read (make model-check, datasheet).
   * - S3
     - The slices gave each missing column 0.456 fF of sae wire where the extracted column carries 4.77 fF, and the model was compared with the slice only.
     - high
     - Slices, the capture bench and the model's decks take each missing column's sae, we_en and pre_b wire from the extracted column. model_access_error also compares the model with a write-then-read sequence of the whole macro at every corner.
     - model_access_error; a test of the slice loads against the extraction.
   * - S4
     - The periphery's own wires carry no load.
     - medium
     - Loads from the drawn periphery, once it is drawn.
     - access_time with the periphery drawn (not yet drawn; listed in signoff/pending).
   * - S5
     - The replica bitline stood in for the RBL's metal with MOS gate capacitance, so no run moves metal against MOS.
     - medium
     - The sense delay is drawn, its replica bitline on the RBL's metal and length and its sense inverter drawn as the column's.
     - sense_delay.toml (DRC, LVS, its delay row); trim_window and the capture rows on its extraction.
   * - S6
     - The macro's setup and hold times are measured nowhere.
     - medium
     - A characterisation of setup, hold and clock to dout on a deck of control and one column.
     - not yet built; listed in signoff/pending.
   * - S7
     - The sense delay was described as a current-starved chain while it was a replica bitline with switched MOS capacitance.
     - medium
     - Every unit of delay is starved by a copy of the read port, linear in the code, and the documents describe the circuit as it is.
     - sense_delay_step_min and sense_delay_step_max in sense_delay.toml at every corner at -40 C and 125 C (the minimum is pending, design note "Sense delay steps outside 0.1 to 0.2 ns"); trim_window.
   * - S8
     - floating_rbl_margin used the 8.6 fF schematic RBL and an ideal sae source.
     - low
     - The row takes the capture bench's 1-read at the nominal code, on the extracted column with the real sae path.
     - floating_rbl_margin at tt.

Review of the plan after the second landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Code-selected replica ports in parallel give steps 15 to 28 times apart.
     - high
     - One starved discharge of a replica RBL with switched metal, every unit of delay starved by a port copy with its RWL device on the replica RWL at Vmax.
     - sense_delay_step_min and sense_delay_step_max (monotonic, 0.1 to 0.2 ns at every corner; the minimum is pending); the capture rows.
   * - P2
     - A capture proxy that holds from the start of a 1-read, or that no sample brings near its boundary, is never caught when wrong.
     - high
     - A time margin for the 0-read, a voltage margin and the slave's flip for the 1-read, every code read in one transient, and a count of reads whose margin and outcome disagree; rows at the lower neighbour of the nominal code, which a project row holds equal to the chosen one.
     - capture rows and capture_proxy_disagreements; trim_chosen_nominal; tests of the capture measurement; the landed latch's run.
   * - P3
     - Flat runs of the whole macro and a setup and hold check at every corner would take CI past its budget.
     - high
     - A CPU table before a bench is added (design note "CI past its budget with the extracted column").
     - CI time on a clean clone with its CPU table, in the README.
   * - P4
     - Access has no way back: the chosen code is set at 125 C, three steps above the lowest passing code, and the drawn wires will add about 0.1 ns.
     - high
     - A stage-by-stage budget at ss_cold, time taken from the clock buffer, the sae gate, the sense latch and the step (design note "Access time over the limit at ss_cold").
     - access_time at ss_cold.
   * - P5
     - Fifty samples at 1e-6 a read decide nothing.
     - medium
     - Compare the model's 0-read mean and sigma with 50 samples at its Vmin, and the count of wrong reads with the exact binomial interval where the model predicts 0.1 to 0.5 a read.
     - make model-check, recorded in the datasheet.
   * - P6
     - Setup and hold "30% inside" is outside the window when a setup is near zero or negative.
     - medium
     - Signed boundaries by bisection.
     - not yet built; listed in signoff/pending.
   * - P7
     - Straps and neighbours appear only in the flat extraction.
     - medium
     - Leaves drawn with their share of the straps.
     - not yet built; listed in signoff/pending.
   * - P8
     - A replica port selected by driving its RWL device from Va does not track the real port.
     - low
     - Every replica RWL device is on the replica RWL at Vmax.
     - the sense delay's schematic and layout (LVS); the capture rows at fs_cold and ss_cold.

Review of the input timing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - No setup or hold was stated; din reaches its flip-flop ungated while clk passes the clock buffer, so a din change soon after the rising edge can be captured.
     - medium
     - Datasheet, section Operation: not yet characterised.
     - S6, pending.
