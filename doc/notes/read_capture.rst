Read capture lost under mismatch
================================

A 0 read after a 1 was lost at ss, -40 C, Va 1.3 V at the lower neighbour of
the nominal code. The sense inverter's output s rose about 0.4 ns after the
bitline crossed its trip, but the master's 0.42 um transmission gate lifted the
master node m1 only to about 0.78 V before sae rose: its nmos cuts off near Va
less its threshold, and its pmos is weak at slow and cold. The master then
closed unresolved and its feedback restored the old 1.

No bench saw it. sense_margin started its latch at the value that each read
expects and measured from the bitline's trip to sae, the trim bench has no
mismatch and searches at 125 C where the latch is fast, and the yield model
counted a read as captured when m1 passed Va/2 in one run without mismatch.

Capture bench
-------------

The capture bench reads one extracted column at every trim code in one
transient a sample. Row 0 stores 0 and row 1 stores 1, and the other 14 rows
store 0 so that 15 read ports leak into a 1-read. sae comes from the real
sense delay and sae gate, and sae and pre_b carry the other 15 columns' latches
and precharge gates and their extracted wire. Each code gets a 0-read and a
1-read, so that every judged read starts with dout holding the opposite value,
left by the read before it. At codes 0 and 1, below the codes that the
project's row counts, a read of the 0 row at code 7 comes between the two, so
that a lost 0-read still leaves the 1-read a 0 to start from. From code 2 up
the reads follow one another; a read there that starts with its own value,
after a wrong read, is counted wrong as well.

The master follows the precharged bitline before every read, so the two reads
are judged differently:

* 0-read: the time from the master's resolution (m2 through Va/2 toward the
  value that it holds after a 0 is captured) to the closing of the master
  (the latch's local saeb falling through Va/2);
* 1-read: the bitline's level at that closing less the sample's own sense trip,
  bisected with operating points of the column with its bitline held before the
  transient, and the slave's flip from the opposite dout.

Each read is also judged by its outcome, dout after the read. A read whose
margin and outcome disagree is counted (capture_proxy_disagreements). Near
the boundary the count is not zero: the master can still resolve after saeb
has fallen half way, so a 0-read with a margin of a few picoseconds below zero
can read right.

The fix
-------

The master takes the sense inverter's output through a clocked inverter, which
pulls m1 to either rail at slow and cold, and its slave is written by two nmos
stacks that share one device on sae and are gated by m1 and m2 in Schmitt form,
so a master that sits near its trip can't tip the slave (circuits/sense_latch.spice).

Results
-------

The CI run of commit 7167e99 (`.ci/run` on a clean clone, 2026-12-25), 50
fixed-seed samples at every corner and both temperature ends, each one
transient reading at every code from the opposite dout, with the shorter
sample of the design note on simulation time (19 reads, the trip bisected).
The CI run of commit 6acb32a, with the 25-read sample, gave the same counts
and a smallest 0-read figure of 0.052 ns at the same condition. No wrong read at any
code in any sample, so capture_wrong_reads is 0 everywhere, the lowest code
read right is 0 in every sample, and capture_proxy_disagreements is 0 in every
sample. Both margins at code 2 have their mean less 5 sigma above 0 at every
condition; the smallest 0-read figure is 0.052 ns at fs_cold, -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Samples
     - 0-read margin at code 2: mean, sigma, mean less 5 sigma (ns)
     - 1-read margin at code 2: mean, sigma, mean less 5 sigma (mV)
     - Wrong reads, codes 2 to 7
     - Proxy disagreements
     - Lowest code read right, highest of the samples
   * - tt
     - -40 C
     - 50
     - 0.410, 0.0536, 0.142
     - 714, 7.4, 677
     - 0
     - 0
     - 0
   * - tt
     - 125 C
     - 50
     - 0.287, 0.0374, 0.100
     - 536, 7.5, 498
     - 0
     - 0
     - 0
   * - ss_cold
     - -40 C
     - 50
     - 0.558, 0.0768, 0.174
     - 723, 7.5, 685
     - 0
     - 0
     - 0
   * - ss_cold
     - 125 C
     - 50
     - 0.370, 0.0524, 0.108
     - 568, 7.5, 531
     - 0
     - 0
     - 0
   * - ff_hot
     - -40 C
     - 50
     - 0.314, 0.0367, 0.131
     - 696, 7.4, 659
     - 0
     - 0
     - 0
   * - ff_hot
     - 125 C
     - 50
     - 0.243, 0.0279, 0.104
     - 492, 7.5, 455
     - 0
     - 0
     - 0
   * - fs_cold
     - -40 C
     - 50
     - 0.170, 0.0236, 0.052
     - 855, 7.9, 816
     - 0
     - 0
     - 0
   * - fs_cold
     - 125 C
     - 50
     - 0.203, 0.0235, 0.086
     - 609, 7.8, 570
     - 0
     - 0
     - 0
   * - sf_hot
     - -40 C
     - 50
     - 0.171, 0.0148, 0.097
     - 1006, 8.0, 966
     - 0
     - 0
     - 0
   * - sf_hot
     - 125 C
     - 50
     - 0.169, 0.0153, 0.093
     - 758, 8.0, 718
     - 0
     - 0
     - 0

The sense delay's fixed metal
-----------------------------

The 0-read margin at code 2 is smallest at fs_cold, where the replica's
steps are near their smallest (design note "Sense delay steps outside 0.1 to
0.2 ns"). The fixed metal, which every code carries, was chosen from it, each
figure the mean less 5 sigma of margin0 at code 2 at fs_cold, -40 C, in capture
runs of fewer than 50 samples made while choosing it:

.. list-table::
   :header-rows: 1

   * - Fixed metal
     - mean less 5 sigma (ns)
   * - none
     - -0.014
   * - 40 um
     - 0.022
   * - 70 um (the design)
     - 0.039 with 26 samples before the second precharge device, 0.040 with
       8 samples after it; 0.052 with the 50 samples of the CI run of commit
       6acb32a (0.087 at 125 C)

Code 0 in this design
---------------------

The bench was specified with code 0 reading too early, so that its negative
margins would come with wrong reads in every sample and check the margins near
their boundary. With the clocked-inverter master and the drawn sense delay,
code 0 reads right in every sample run: in the CI runs of commits 6acb32a and
7167e99 its 0-read margin is 0.008 ns at the least (ss_cold, 125 C) and at least
0.020 ns at every other condition, and the trim search passes it at every corner. The model
check's capture runs at ss_cold, -40 C and Va 1.2 and 1.16 V (design note
"Yield model", section "Model check") read every code right too, with code 0's
margin at least 0.168 ns at 1.16 V. So no run so far has put a margin below
zero: the margins and outcomes agree in every read run, down to 8 ps above the
boundary, but a negative margin with its wrong read has not been seen. This is
open (signoff/pending, capture-boundary).

The landed latch in the bench
-----------------------------

The bench's first version was run once on the landed latch and sense delay
(commit 6698011) at ss_cold, 50 samples, with the macro's own read timing (read
phase 8 ns, precharge 12 ns), through `signoff sim`. Its margin was taken to
sae rather than to saeb and its step ceiling was 0.05 ns; the counts of wrong
reads, which are read from dout, do not depend on either.

.. list-table::
   :header-rows: 1

   * - Code
     - 0-reads after a 1 wrong
     - 0-read margin, mean and sigma (ns)
     - 1-reads after a 0 wrong
   * - 0
     - 50 of 50
     - -6.17, 0.04
     - 0 of 50
   * - 1
     - 46 of 50
     - -5.57, 1.67
     - 0 of 50
   * - 2
     - 22 of 50
     - -1.51, 2.68
     - 0 of 50
   * - 3
     - 2 of 50 (samples 31 and 34)
     - 0.10, 1.24
     - 0 of 50
   * - 4
     - 0 of 50
     - 0.49, 0.10
     - 0 of 50
   * - 5 to 7
     - 0 of 50 each
     - 0.63 to 0.87, about 0.10
     - 0 of 50 each

Code 3 is the lower neighbour of the landed nominal code 4, so two of 50
columns lose a 0 there, which is the fault. Seven of the 50 runs also failed the proxy check:
at codes 1 and 2 m2 crossed Va/2 up to 0.13 ns after sae and the read was still
right, because the gate kept lifting m1 while the feedback closed. The landed
latch has no clean boundary between a resolved and an unresolved master.

A first version of the bench gave the precharge only 4.5 ns. The sense delay's
replica bitline then started each read below Va and fired early, and codes 3 to
7 gave the same sae time, so the bench now checks that the column's bitline is
precharged when each read starts.
