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

With eleven macro_rw runs at about 32 CPU-minutes, five trim benches of about
100 and the other rows, CI needed about 900 CPU-minutes, over 100 minutes on 8
cores before any packing loss. The CI run of 85ac5c7 did not finish within 120
minutes.

Where the time goes
-------------------

Measured on 200 ns of macro_rw at tt with the extracted column (the deck of the
stopped CI run, cut to 200 ns, `rusage all` added, run by hand on 2026-12-24
with signoff's start-up file):

.. list-table::
   :header-rows: 1

   * - Variant
     - Analysis seconds
     - Of which load, factor, solve
   * - default solver (Sparse 1.3), four runs side by side
     - 254
     - 118, 78, 35
   * - every coupling capacitor of the column grounded on both nets, same
     - 245
     - 127, 67, 33
   * - no column capacitance at all, same
     - 221
     - 107, 68, 33
   * - KLU, same
     - 136
     - 98, 21, 4
   * - KLU, run alone
     - 91
     - 68, 10, 2
   * - KLU and a 2 ns step ceiling, two other runs beside it
     - 88
     - 65, 10, 2

The earlier reading, that the column's 528 coupling capacitors made the runs
slow, was wrong: all of the column's capacitance costs about 13% of a run, and
grounding the coupling capacitors 3.5%, so no extraction of the project's own
was made. The time is in the transistors and the matrix:

- Loading the devices takes about 20 ms an iteration for the macro's 3,810
  kit transistors, 5 us each. Every kit transistor carries its own copy of its
  model, and a run holds about 3 GB; six runs side by side took 116 to 130 s
  each where one alone took 91 s, so six runs give about four and a half runs'
  worth of work.
- Sparse 1.3 spent as long factoring and solving as loading. KLU cuts that by
  three quarters; dout agrees with the default solver to within 7 uV over the
  200 ns, and the supply current at each point to within 8% of its peak, as the
  two runs place their points differently.
- The whole-macro decks had a 0.5 ns step ceiling, which bound in the quiet
  half of each cycle. A 2 ns ceiling took the 200 ns from 825 to 658 points and
  3,781 to 3,270 iterations, dout the same to within 13 uV. addr_steps keeps
  0.5 ns, since it measures millivolt glitches.
- Netlist expansion takes about 24 s a whole-macro run with signoff's start-up
  file; without its `ngbehavior=hsa` (a deck run by hand with no start-up file)
  it took over five minutes, all of it in string compares, so dev runs use the
  same file.
- code_slice with four extracted columns, 3,245 ns of March C- at ss and 125 C,
  with KLU: 753 s of analysis, 13,052 points and 61,444 iterations, 1.4 GB. Of
  its 1,692 transistors 1,032 are periphery (control 334, row decoder 256,
  wordline drivers 192, four sense delays 144), simulated once for every four
  codes.

Changes made (commit 47bf026):

- `[spice] options = "klu"` for the whole configuration.
- A 2 ns step ceiling on macro_rw, macro_words and cross_rw.
- The trim search runs the eight codes on one eight-column slice (2,516
  transistors) rather than two four-column slices (3,384), beside the
  three-column neighbours slice; the whole macro follows alone. rd carries seven
  more sense delays and sae gates than in the macro, about 49 fF, which delays
  the wordline and the sense delay's start alike; the neighbours and the whole
  macro are still run on their own slices at the chosen code.
- Six sign-off jobs at once: a trim bench now holds about 3.3 GB at its peak.

Not taken: a looser reltol (2e-3 took 14% off a slice run, but eases the
accuracy of every figure), gear integration and device bypass (both slower
here).

Result: the CI run of 47bf026 (`.ci/run` on a clean clone, 2026-12-24) was
green in 77 minutes on 8 cores, with `signoff run -j 6`. The column's sign-off
took about 2 minutes, var_bank's rows 73 minutes (4,385 s) and its two faults
3.5 minutes. CPU minutes per bench, from the run folders of that run (the file
times of each run, which for one single-threaded ngspice are its CPU time; the
trim bench's own count of its children's CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - macro_rw, 16 extracted columns
     - 11
     - 184 (13.3 to 26.9 a run; sf_hot at -40 C the longest)
   * - trim: eight-code search, neighbours, whole macro
     - 5
     - 191 (26.9 at ff_hot, which needs no neighbours run; 39.1 to 42.6 elsewhere)
   * - sense_margin
     - 250
     - 60
   * - cross_rw
     - 3
     - 15
   * - addr_steps
     - 10
     - 11
   * - write_margin
     - 100
     - 16
   * - macro_words
     - 1
     - 7
   * - hold_margin, read_ratio, sense_rbl, bist_sim
     - 102
     - 3
   * - faults: addr_steps at every point again, bist_sim
     - 11
     - 9
   * - total
     -
     - 496

Why 60 minutes is not reached: 496 CPU-minutes on 8 cores is 62 minutes with no
packing loss at all, and the whole-macro runs slow each other when they run
side by side (the KLU deck above: 91 s alone, 116 to 130 s with six at once).
The trim benches wait behind the eleven macro_rw runs, which come first because
signoff runs the rows in the specification's order, and each takes 27 to 30
minutes of wall time, so the last one ended about 62 minutes into the rows. No
corner, sample count, code or row was dropped to get here. What is left to try
is of the same kind as what was done: a search slice that shares more of its
periphery, or fewer transistors per column in the slices, both of which move the
search away from the macro it stands for.

With the yield model and the self-test flow
-------------------------------------------

The CI run of commit 6eadb25 (`.ci/run` on a clean clone, 2026-12-25) was green
in 85 minutes on 8 cores, `SIGNOFF PASS` for both configurations. The column
took about 2 minutes, var_bank's rows 78 minutes (4,679 s) and its three faults
6.7 minutes (401 s). The benches common with the run above took the same CPU
time to within a few percent (macro_rw 175, trim 196, sense_margin 58 CPU
minutes). The new ones:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - yield_model without mismatch: periphery and column at eight codes,
       column_slice at codes 3, 4 and 5
     - 5
     - 21 (4.1 to 4.5 a run)
   * - yield_model with mismatch at ss_cold: the arrays and block sweeps at
       nine levels of Va and at 1.3 V and 125 C
     - 2
     - 31 (15.0 and 15.9)
   * - bist_flow, two threads
     - 1
     - about 6 (4.9 minutes of wall time)
   * - fault read_port_minimum_width: the two ss_cold samples of yield_model again
     - 2
     - about 30

In all about 570 CPU-minutes, which is 71 minutes on 8 cores with no packing
loss, so the 60-minute budget cannot be met with every row, corner and sample
kept. The fault's rerun of vmin_model comes after every row and adds most of
the 6.7 minutes at the end.

Read capture and the drawn sense delay
--------------------------------------

The capture bench replaces sense_margin (250 runs, 17 CPU-minutes on the quiet
run of 386fe70) and sense_rbl. It reads one extracted column with the drawn
sense delay at every code, 25 reads of 20 ns in one transient a sample, at
every corner and both temperature ends: 500 runs and one typical run. None of
its runs is a whole-macro run, so it takes none of the six 3 GB slots, and a
run holds about 0.3 GB.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU seconds
   * - capture sample, 0.05 ns step ceiling (fs_cold, -40 C, sample 1)
     - 33
   * - the same, trtol 1 and a 0.25 ns ceiling (the bench as committed)
     - 24
   * - the same, 0.025 ns ceiling (the reference for the step's error)
     - 60

These were timed with `/usr/bin/time` on 2026-12-25 while about 15 other
simulations shared the 8 cores, so a quiet CI takes less.

A later look at one sample (tt, -40 C, sample 1, with about eight other
simulations on the 8 cores) found 35 CPU seconds, 21 of them in the DC sweep
of the sense trip before the transient: each of its 157 points (5 mV steps from
0.25 to 0.85 of Va) took about 220 Newton iterations, as many as the deck's
operating point, whether or not ngspice's own iteration limit for a sweep
point was raised. The sweep now places the trip with 30 mV steps and resolves
it with 4 mV steps within 30 mV of that, about 40 points: the same sample took
22.5 CPU seconds with the same trip (0.61142 V) and the same margins at every
code. At 22 s the capture adds about 180 CPU-minutes, 31 minutes of six jobs. signoff/sense_delay.toml
runs ten short decks of the block alone and took 14 s of simulation in its
run.

The CI run of commit 6acb32a (`.ci/run` on a clean clone, 2026-12-25, nothing
else running) was green in 89 minutes on 8 cores: the column and the sense
delay about 1 minute, var_bank's rows 76 minutes (4,542 s) and its three
faults 13 minutes (804 s). CPU minutes per bench from that run's folders (file
times of each run; the trim and yield benches' own count of their children's
CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - capture
     - 501
     - 155 (0.19 to 0.52 a run)
   * - trim
     - 5
     - 126 (17.1 at ff_hot, 26.4 to 28.1 elsewhere)
   * - macro_rw
     - 11
     - 98 (7.5 to 14.4 a run)
   * - yield_model, five runs without samples and the two ss_cold samples
     - 7
     - 83
   * - cross_rw
     - 3
     - 8
   * - addr_steps, write_margin, macro_words, hold_margin, read_ratio,
       bist_flow, bist_sim
     - 213
     - 17
   * - faults: the two ss_cold yield samples again, addr_steps, bist_sim
     - 3
     - 16
   * - total
     -
     - about 500

The whole-macro runs hold about 3.2 GB each, a trim bench 4.1 GB while its two
slices run side by side, and a yield run held up to 4.8 GB while its latch and
replica arrays ran side by side; the free memory of this machine fell to
0.3 GB once during the run. The yield bench now runs its arrays one after the
other (commit 1b02806, after this run), which keeps each of its runs near 3 GB.

The capture bench, new in this run, is the largest item. It runs six at a
time like every job, although a run holds 0.3 GB, because signoff's job count
is one number for the whole configuration and the whole-macro runs need it at
six. The 60-minute budget is missed by 29 minutes; what is left to try is the
same as before (fewer transistors in each run, or a capture sample shorter than
25 reads of 20 ns), and no corner, sample or row was dropped to get here.

A shorter capture sample
------------------------

The capture bench was the largest item of the CI run of commit 6acb32a (155
CPU-minutes of about 500). Measured on one sample (ss_cold, -40 C, sample 1,
run by hand from its `signoff sim` folder with signoff's start-up file and
`rusage`, 2026-12-25, two other simulations on the 8 cores): 22.6 CPU seconds,
of which 5.4 in the two DC sweeps of the sense trip and 16.4 in the transient
(5,139 accepted points over 25 reads).

- Every point of the trip's DC sweep started a dynamic gmin stepping (28 of
  28 points of the coarse sweep, about 200 Newton iterations each, as many as
  a fresh operating point), with ngspice's sweep iteration limit at 50 or 400
  alike. The trip is now bisected with 14 operating points between 0.25 and
  0.85 of Va, after one at each end: the same trip to 20 uV in the four
  ss_cold runs compared.
- Of the 25 reads, 8 were setup reads of the 0 row, one between the two reads
  of every code. From code 2 up a wrong read fails the project's row already,
  so there the reads follow one another with no setup read, and a read that
  starts with its own value after a wrong one is counted wrong (design note
  "Read capture lost under mismatch"): 19 reads.
- The read phase was 8 ns and the precharge 12 ns. The latest closing of the
  master came 3.2 ns into the phase and the replica bitline took 4.2 ns to
  recover to 0.97 of Va (ss_cold, -40 C, the slowest of the 20 runs looked at,
  two samples at each corner and temperature end); the phase is now 6 ns and
  the precharge 9 ns.

The same sample took 14.4 CPU seconds (from 22.6), and the margins of the
four ss_cold runs came within 0.009 ns and 0.1 mV of the earlier bench at
every code but one, the 0-read at code 0 of sample 1 at -40 C (0.259 against
0.286 ns); no read changed its outcome. The other rows are as before: no
corner, temperature, sample or code was dropped.

The CI run of commit 7167e99 (`.ci/run` on a clean clone, 2026-12-25, nothing
else running) was green in 86 minutes on 8 cores: var_bank's rows 68 minutes
(4,056 s, against 4,542 s in the run of 6acb32a) and its three faults 18
minutes (1,083 s, against 804 s). CPU minutes from that run's folders, counted
as before:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - capture
     - 501
     - 120 (0.20 to 0.32 a run; 155 before)
   * - trim
     - 5
     - 112 (15.5 to 24.5 a run)
   * - macro_rw
     - 11
     - 92 (7.1 to 13.2 a run)
   * - yield_model, five runs without samples and the two ss_cold samples
     - 7
     - 74 (6.6 to 18.8 a run)
   * - cross_rw
     - 3
     - 8
   * - addr_steps, write_margin, macro_words, hold_margin, read_ratio,
       bist_flow, bist_sim
     - 213
     - 16
   * - faults: the two ss_cold yield samples again (19.7 and 19.9), addr_steps
       at every point, bist_sim
     - 13
     - 45
   * - total
     -
     - about 465

The capture took 35 CPU-minutes less, about a quarter, where one sample alone
took a third less: in CI its runs share the cores with the whole-macro runs. The
rows are bound by six jobs at once, 420 CPU-minutes over six being 70 minutes,
and the faults by their longest, the read-port fault's rerun of the two yield
samples, whose arrays now run one after the other (commit 1b02806, for memory):
18 minutes at the end with little else running. The 60-minute budget is missed
by 26 minutes. Reaching it needs the rows under about 270 CPU-minutes with the
faults as they are; no corner, temperature, sample, code or row was dropped to
get here, and what is left is of the kind named above: fewer transistors in
each whole-macro or slice run, or the yield samples' arrays side by side where
memory allows.

Looked at and not taken: a larger gmin (1e-10 S) during the trip's operating
points left the sample's time unchanged. In the yield bench's latch array at
ss_cold (sample 1, its first two levels' DC sweeps and one transient, run by
hand) it took 37 s against 55 s and moved the 64 latches' trips by 0.08 mV at
the most; it is not in the bench, since the yield bench has not been run
through with it. The yield bench's nine levels of Va stay, since its Vmin
needs every level above it to pass.
