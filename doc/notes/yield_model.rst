Yield model
===========

The yield model (python/varbank/model.py) gives per-bit failure probability and
access time against Va and trim code at one corner. Its parameters come from
block sweeps that the command bench benches/yield_model.py runs at that corner,
through the same header and netlist as every other bench, so the column is its
Magic extraction and the other blocks are their schematics.

Mechanisms
----------

Each mechanism is a margin with a mean and a sigma over an array of
independently drawn instances in one run, and fails with its Gaussian tail
Q(mean / sigma). A bit fails if any mechanism fails, 1 - prod(1 - p). A
failure of 1e-6 is a margin 4.75 sigma above zero.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Mechanism
     - Margin
     - Block sweep
   * - write 0, write 1
     - Vmax less the write-wordline level that flips the cell
     - 32 bitcells writing each value, each through its own write driver,
       wordline ramped from 0.4 V to Vmax + 0.4 V in 60 ns
   * - hold q=1, hold q=0
     - largest square of each butterfly lobe, 0 where a lobe is missing
     - 64 idle bitcells, each storage node forced in turn (DC)
   * - read ratio
     - ln(I_read / (15 I_leak)) - ln 20, with 20 the read current row's floor
     - 64 read ports storing 0, RBL swept with RWL at Vmax and at 0 (DC)
   * - 0-read
     - t_sae - t_ready, where t_ready = t_rwl_on + C_rbl integral dV / I(V) from
       the trip to Va + t_resolve
     - the read ports' I(V), 64 sense latches' trips (DC, sae high),
       C_rbl and t_resolve from the extracted column, t_sae and t_rwl_on from
       the periphery
   * - 1-read
     - Va - V_trip - 15 I_leak t / C_rbl, with t from the wordline's half swing
       to sae
     - the same
   * - capture
     - the read's data is not at dout within the 10 ns read phase: fails
       outright
     - the access time below

The noise of the sense inverter is added to the trip's sigma. ngspice has no
periodic noise analysis, so it is an estimate from .noise: the inverter's
output noise at its trip, integrated from 1 kHz to 100 GHz and referred to the
RBL by its DC gain there (3 to 6 mV). The low-frequency part makes the estimate
high.

The wordline's current is counted from 90% of Vmax on (t_rwl_on), which leaves
out the little that flows while it rises. t_resolve runs from the RBL at the
trip to the latch's master node (m1) at half Va, after which the master keeps
the value when sae closes it. Both err slow.

Access time is the sum of the read chain's stages, clk to rd, rd to sae_raw at
the code, sae_raw to sae, and sae to dout. The first three come from a deck of
the control block, the row decoder, one read wordline driver and the sense
delay, with the 16 columns as capacitance on the wordline and the periphery
nets, in a read after a write (the slow case of the access time). The last is
the extracted column's latch, clocked through a copy of the sae gate and
loaded by the 15 other latches.

Trim and Vmin
-------------

The model chooses its code as the trim procedure does, at Va 1.3 V and 125 C:
a code passes when its sense failure (0-read and 1-read) is under 1e-6, and the
middle of the longest passing run is chosen. vmin_v is the lowest swept Va at
which per-bit failure is under 1e-6, at that code, with every higher swept Va
passing. Va is swept from 1.0 to 1.8 V in steps of 0.1 V. A level at which a
block stops working (a read-path edge missing, a latch that does not trip
between 0.3 and 0.8 of Va, dout that does not follow the latch) fails.

The mismatch arrays are drawn only in signoff's sample runs. vmin_model runs
two samples at ss_cold, and the bench's runs without mismatch print only the
access error.

Access against the transistors
------------------------------

At each corner's own conditions the bench runs column_slice, with the extracted
column, at codes 3, 4 and 5, in reads after writes with dout turning both ways.
access_error_pct is the largest difference from the model over those codes. A
wrong read prints nothing.

column_slice loads clkb with the other columns' data flip-flops as
capacitance, as the model does. The whole macro, whose 16 flip-flops switch on
clkb, reads 0.3 to 0.55 ns slower than column_slice at code 4 (the trim
bench's access_ns), so the model is compared with column_slice and not with
that figure.

Failures on the way
-------------------

- The write sweep was first a DC sweep of the wordline. Every cell's flip
  needed gmin stepping, and one level took over 6 minutes. A 60 ns ramp flips
  each cell within a few millivolts of its DC level, late rather than early.
- The latches' trips were first a DC sweep with sae low, so the master followed
  the sense inverter and three high-gain stages switched at once: gmin stepping
  at most points and 95 s a level. A falling ramp in a transient was slower
  still (150 s a level). With sae high the master is closed, and the DC sweep
  takes 16 s a level.
- The first comparison ran code_slice, eight columns at eight codes. Its rd
  carries eight sense delays and eight sae gates, and its clk to rd was 0.26 ns
  longer than the macro's. The comparison now runs column_slice, one code a
  run.
- The first model counted the port's current from the wordline's half swing and
  took the RBL at the trip as the read's end. It passed code 0 at 1.3 V and
  125 C, which fails March C- on the transistors. The wordline ramp and the
  latch's resolve time were added.
