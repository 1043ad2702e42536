Whole-macro bench past its time limit
=====================================

The first whole-macro run at tt did not finish within signoff's 30 minutes.
Its transient had a 0.2 ns step ceiling, and 12,900 steps of the 3,700-device
netlist took 0.14 s each.

Fix: the ceiling is 0.5 ns (edges are still resolved by truncation error
control) and the bench may take 60 minutes.

CI past its budget with the extracted column
============================================

The first landing's CI took 79 minutes on 8 cores: the trim bench about 430
CPU-minutes (co-simulated March C-, one or two codes a column_slice run) and
ten whole-macro runs of about 20 CPU-minutes each.

Changes made:

- The trim search no longer co-simulates the self-test. code_slice carries four
  columns on one periphery, each sensed at its own code, and runs the
  self-test's March C- sequence as pin stimulus. A test runs the self-test in
  Icarus and checks that its operations for a code equal the bench's sequence.
  The eight codes take two slices, and the neighbours of the nominal code run on
  a three-column slice beside them, so the bench is two slice runs long rather
  than three.
- macro_rw runs the checkerboard and its inverse at every corner, and the 16
  distinct words run once at tt (macro_words).

Measured while designing (CPU time of single runs, 2026-12-24, each started by
`signoff sim` or taken from its run folder's file times):

.. list-table::
   :header-rows: 1

   * - Run
     - CPU minutes
   * - column_slice, co-simulated March C-, one code (schematic column, ss_cold)
     - about 8.5 (155 s a simulated microsecond, 25 s of netlist expansion)
   * - code_slice, four extracted columns, March C- (ss, 125 C)
     - 26
   * - trim bench at ss_cold, all its runs (its own count of child CPU time)
     - 106
   * - macro_rw, checkerboards, 16 extracted columns (tt and ss_cold, both ends)
     - 32
   * - macro_words at tt, extracted columns
     - 15
   * - cross_rw, one crossing, whole macro
     - 9 to 23
   * - sense_margin, 50 samples at one corner
     - 6 to 10
   * - addr_steps, one corner and temperature
     - 1.5 to 2

The extracted column costs more than it saves: 632 capacitors a column, 528 of
them between two signal nets, where the schematic had none. With eleven
macro_rw runs at about 32 CPU-minutes, five trim benches of about 100 and the
other rows, CI needs about 900 CPU-minutes, over 100 minutes on 8 cores before
any packing loss.

Not fixed yet. Remedies still to measure: an extraction of the project's own
with each coupling capacitor grounded on both nets (signoff accepts one that
matches the schematic and holds at least half of Magic's capacitance), ngspice
options set for the whole configuration and checked against default
tolerances, and fewer whole-macro runs per corner where a row allows it.
