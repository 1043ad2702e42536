Yield model
===========

The yield model (python/varbank/model.py) gives per-bit failure probability and
access time against Va and trim code at one corner. Its parameters come from
block sweeps that the command bench benches/yield_model.py runs at that corner,
through the same header and netlist as every other bench, so the column is its
Magic extraction and the other blocks are their schematics.

Mechanisms
----------

Each mechanism is a margin with a mean and a sigma over arrays of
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
   * - 0-read after a 1
     - t_sae - t_m2, where t_m2 = t_rwl_on + C_rbl integral dV / I(V) from Va
       to the latch's trip + t_resolve
     - the read ports' I(V); 64 sense latches, each with its trip (DC, sae
       high) and its resolve time in a 0-read after a 1; 50 sense delays,
       each with its own sae gate, for t_sae; C_rbl from the extracted column,
       t_rwl_on from the periphery
   * - 1-read
     - Va - V_trip - 15 I_leak t / C_rbl, with t from the wordline's half swing
       to the mean sae
     - the same
   * - capture
     - the read's data is not at dout within the 10 ns read phase: fails
       outright
     - the access time below

The 0-read is judged as the capture bench judges it: the read fails when sae
rises through Va/2 before the master's output m2 has crossed Va/2 toward the
value of a 0. Its mean is mean(t_sae) - mean(t_m2) and its sigma
sqrt(sigma(t_sae)^2 + sigma(t_m2)^2 + sigma_noise^2), since t_sae and t_m2
come from different arrays. Instance i of t_m2 is port i discharging the
bitline to latch i's own trip, then latch i resolving. All times run from rd
through Va/2.

The latch array sees the bitline as a source. At each Va a DC sweep with sae
high (the master closed) gives each latch's trip. A transient then pulses sae
with the bitline precharged, so that every slave holds a 1, and drops the
bitline along the column's own discharge through the mean port,
t(V) = C_rbl integral dV / I(V), with sae low. t_resolve is the time from the
bitline crossing a latch's trip to its m2 crossing Va/2; the direction of m2 is
read from the waveform, so it does not depend on the latch's polarity. A
master that does not resolve within 3 ns of the bitline reaching 0.2 V fails
the level.

The replica array copies the sense delay with the control block's sae gate
after it, each loaded with the macro's sae net (16 latches' gates, 16 columns
of extracted sae wire and the wire across the array). rd follows the periphery
deck's own rd edge at that Va. t_sae is the time from rd to each copy's sae.

The noise of the sense inverter is added to the trip's sigma, and as a time
C_rbl sigma_v / I(trip) to the 0-read's. ngspice has no periodic noise
analysis, so it is an estimate from .noise: the inverter's output noise at its
trip, integrated from 1 kHz to 100 GHz and referred to the RBL by its DC gain
there (3 to 6 mV). The low-frequency part makes the estimate high.

The wordline's current is counted from 90% of Vmax on (t_rwl_on), which leaves
out the little that flows while it rises, and the resolve time is taken with
the mean port's discharge slope for every latch. The first errs slow, the
second leaves out the small spread that the port's slope adds to the latch.

Access time is the sum of the read chain's stages, clk to rd, rd to sae_raw at
the code, sae_raw to sae, and sae to dout. The first three come from a deck of
the control block, the row decoder, one read wordline driver and the sense
delay, with the 16 columns as gates and extracted wire on the wordline and the
periphery nets, in a read after a write (the slow case of the access time).
The last is the extracted column's latch, clocked through a copy of the sae
gate and loaded by the 15 other latches and their wire.

Mismatch in every run
---------------------

The arrays draw mismatch in every run of the bench, because their spread is
what the model reads. In a sample run the header already switches mismatch on.
In a run without samples the bench writes a copy of the header with
MC_MM_SWITCH set to 1 and the run's own fixed seed, and only the arrays read
it. The periphery, column and noise decks and the transistor comparisons use
the run's own header.

Trim and Vmin
-------------

The model chooses its code as the trim procedure does, at Va 1.3 V and 125 C:
a code passes when its sense failure (0-read and 1-read) is under 1e-6, and the
middle of the longest passing run is chosen. vmin_v is the lowest swept Va at
which per-bit failure is under 1e-6, at that code, with every higher swept Va
passing. Va is swept from 1.0 to 1.8 V in steps of 0.1 V. A level at which a
block stops working (a read-path edge missing, a latch that does not trip
between 0.3 and 0.8 of Va, a master that does not take the 0, a sense delay
that gives no sae, dout that does not follow the latch) fails. A sample run at
a Va off that grid (signoff's --at vdd) evaluates the model at that Va alone
and prints no vmin_v; the model check uses it.

Every level prints a line of the 0-read margin's mean and sigma and the 0-read
and 1-read failures, which the model check reads.

Access against the transistors
------------------------------

At each corner's own conditions the bench runs column_slice, with the extracted
column and sense delay, at the nominal code and both neighbours (codes 2, 3 and
4), in reads after writes with dout turning both ways, and the whole macro at
the model's own code in the trim bench's write-then-read sequence
(python/varbank/macro.py). access_error_pct is the largest difference from the
model over those four runs. A wrong read prints nothing. The macro runs last
and alone, because it holds about 3 GB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
     - Model at that code (ns)
     - var_bank (ns)
     - column_slice, codes 2, 3, 4 (ns)
     - access_error_pct
   * - tt
     - 4
     - 3.235
     - 3.312
     - 3.008, 3.118, 3.219
     - 2.33
   * - ss_cold
     - 4
     - 4.774
     - 4.850
     - 4.455, 4.636, 4.756
     - 1.56
   * - ff_hot
     - 3
     - 2.388
     - 2.474
     - 2.294, 2.375, 2.438
     - 3.49
   * - fs_cold
     - 4
     - 1.696
     - 1.660
     - 1.596, 1.612, 1.709
     - 2.14
   * - sf_hot
     - 4
     - 1.708
     - 1.671
     - 1.550, 1.638, 1.665
     - 3.74

These come from `signoff sim signoff/var_bank.toml yield_model --corner C` on
2026-12-25, in the runs without mismatch: tt on commit 2adf2a4, ss_cold on
commit b40964a, the other corners on commit f3cd521 (the same design and
bench). The model chooses code 4 at four corners, where the trim bench on the
transistors chooses 3: the model's code 0 fails its 1e-6 (8e-5 at ss_cold in
sample 1), while March C- without mismatch passes it.

At Va 1.3 V the whole macro reads 0.09 to 0.10 ns slower than column_slice at
the model's code, and there it decides the figure. At Va 1.8 V it reads
0.05 ns faster at fs_cold and 6 ps slower at sf_hot. The sequences differ: the
macro times the slowest of 16 bits, with din 0 in every read.

The comparison and the periphery deck keep the step ceilings of the other
access benches, 0.1 ns, and 0.25 ns for the macro as in the trim bench. The
figures move with the ceiling. At ss_cold, Va 1.3 V, code 4, on the design
before the clocked-inverter latch and the drawn sense delay:

.. list-table::
   :header-rows: 1

   * - Ceiling
     - var_bank (ns)
     - column_slice (ns)
   * - 0.25 ns
     - 5.540
     -
   * - 0.1 ns
     -
     - 5.357
   * - 0.05 ns
     - 5.206
     - 5.302
   * - 0.02 ns
     - 5.198
     - 5.290

The macro's 0.25 ns ceiling puts 0.34 ns on its access time. In the periphery
deck a 0.02 ns ceiling moved clk to rd by +0.12 ns and rd to sae_raw by
-0.09 ns, 38 ps in all. The arrays run at 0.02 ns, so the 0-read margin takes
the finer figure of sae.

Vmin at ss_cold
---------------

.. list-table::
   :header-rows: 1

   * - Va (V)
     - 0-read margin at code 4, mean and sigma (ns), samples 1 and 2
     - 0-read failure, samples 1 and 2
   * - 1.0 and 1.1
     - the read path gives no sae inside the read phase
     - 1 (level fails)
   * - 1.2
     - 1.016, 0.178; 1.029, 0.148
     - 5.9e-9, 2.0e-12
   * - 1.3
     - 0.884, 0.083; 0.878, 0.072
     - 5.9e-27, 1.0e-34
   * - 1.4
     - 0.686, 0.050; 0.681, 0.046
     - 9.9e-43, 1.4e-49

From `signoff sim signoff/var_bank.toml yield_model --corner ss_cold --samples
2` on commit b40964a (2026-12-25). vmin_v is 1.2 V in both samples, the limit,
with the clocked-inverter master; the transmission-gate master had given 1.3 V
in both by the same criterion, since at 1.2 V its masters took 1.94 ns (sigma
0.24 ns) from the bitline's trip to m2 and at 1.1 V none resolved. The 0-read
is the only mechanism near 1e-6 at 1.2 V and above. Below 1.2 V the sense
delay's sae no longer comes inside the 10 ns read phase at ss, -40 C, so the
1.0 V stretch would need a faster read path at low Va rather than a better
cell. The margin grows as Va falls: sae, from the replica, slows more than
the column's discharge and the master's resolution together.

Model check
-----------

make model-check (benches/model_check.py) holds the model against the capture
bench with mismatch at ss_cold, at the model's code, on sample 1 of the model:

* at the model's Vmin, the mean and sigma of 50 capture samples' 0-read margin
  against the model's own mean and sigma at that Va, with the 95% interval of
  each (Student's t for the mean, chi-square for sigma);
* at a Va where the model gives a 0-read failure of 0.1 to 0.5 a read, the
  count of wrong 0-reads after a 1 and of wrong 1-reads after a 0 in 50
  samples against the exact (Clopper-Pearson) 95% interval of that count's
  rate. The Va is placed from the sweep, the normal quantile of the failure
  taken as linear in Va, in at most three runs of the model.

A count at 1e-6 a read decides nothing in 50 samples, so the count is not
judged at Vmin. A Va at which the model's read path breaks (no sae inside the
read phase) stands as a failure of 1 a read, so that the search brackets it.
The check prints its tables and ends with 1 when the model lies outside an
interval, and with 2 when a run or a figure is missing. `--model-from FOLDER`
reads the model's samples from an earlier run, such as a sign-off run's folder,
instead of running them again.

At the model's Vmin, 1.2 V at code 4 (sample 1 of the CI run of commit
6acb32a, read by `python3 benches/model_check.py --model-from` that run's
folder on commit 64fb86c, 2026-12-25):

.. list-table::
   :header-rows: 1

   * -
     - 0-read margin mean (ns)
     - sigma (ns)
   * - capture, 50 samples (95% interval)
     - 1.237 (1.191 to 1.283)
     - 0.162 (0.135 to 0.201)
   * - model
     - 1.016
     - 0.178

The model's sigma lies inside the capture's interval and its mean does not:
the model puts the 0-read 0.22 ns closer to failing than the transistors do,
so it errs toward failure. No wrong 0-read in the 50 samples, against a model
failure of 5.9e-9 a read. Where the gap comes from was not separated by a run;
the model counts the port's current only from the wordline at 90% of Vmax,
which errs slow in the same direction, and the wordline rises more slowly at
1.2 V than at 1.3 V.

The search for a Va in the band ran the model at 1.16 V, between the broken
1.1 V and the 1.2 V Vmin. There the model's code 4 gave 7.7e-4 a read, and
code 1 gave 0.209, inside the band, so the count was taken at code 1:

.. list-table::
   :header-rows: 1

   * - Read at Va 1.16 V, code 1
     - Wrong in 50 capture samples
     - Model failure a read
     - 95% interval of the count's rate
     - Agrees
   * - 0 after 1
     - 0
     - 0.209
     - 0 to 0.071
     - no
   * - 1 after 0
     - 0
     - 0
     - 0 to 0.071
     - yes

The model fails this check too, in the same direction: at 1.16 V the capture
bench reads every code right in all 50 samples, code 0 included (0-read margin
at least 0.168 ns), where the model gives code 1 a failure of 0.21 a read. The
model is pessimistic at low Va by about 0.2 ns of 0-read margin; its Vmin of
1.2 V errs toward a higher Vmin, and the gap is open. Runs:
`python3 benches/model_check.py --model-from` the CI run's folder, on commit
64fb86c (2026-12-25); the model run at 1.16 V and both capture runs are that
check's own.

Simulation time and memory
--------------------------

CPU minutes are ngspice's own, from the bench's cpu_minutes, with two decks at
a time, in the runs named in "Access against the transistors" and "Vmin at
ss_cold", while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU minutes
     - Largest deck
   * - without samples, tt
     - 9.69
     - var_bank, 3.0 GB
   * - without samples, ss_cold
     - 8.95
     - var_bank, 3.0 GB
   * - without samples, ff_hot
     - 8.24
     - var_bank, 3.0 GB
   * - without samples, fs_cold
     - 10.2
     - var_bank, 3.0 GB
   * - without samples, sf_hot
     - 8.85
     - var_bank, 3.0 GB
   * - sample run at ss_cold (two in CI)
     - 21.5 and 21.9
     - replica array, two decks of 2.5 to 2.9 GB one after the other, the
       first beside the latch array (1.5 to 1.9 GB)

In all about 89 CPU-minutes a CI run, and 44 more for the fault that reruns
the two samples.

The arrays cost more in setting up than in simulating: 64 sense delays with
their sae gates took 78 s of subcircuit expansion against 2 s of transient
analysis and held 2.8 GB, since every transistor with mismatch carries its own
model cards. Each array is therefore one deck for every level and code, which
changes Va, the trim pins, rd and the bitline by alter of its sources and their
PWL vectors, never by alterparam and reset (a reset cost 31 s of expansion
again).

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
- The model then counted a 0-read as captured when m1 passed Va/2, a time from
  one column run without mismatch, and took t_sae from the periphery deck, one
  draw in a sample run. It gave 1.2 V with a 0-read failure near 1e-25 there,
  where 8 of 30 transistor samples lost a 0 after a 1. The 0-read now follows
  m2 in a 0-read after a 1 over 64 latches and takes t_sae from 50 drawn sense
  delays. The replica's spread is the largest part of the margin's sigma
  (0.064 ns of 0.067 ns at code 4, 1.3 V and 125 C).
- The slices and the model's decks gave each missing column 0.456 fF of sae,
  we_en and pre_b wire, where the extracted column carries 4.775, 4.828 and
  0.902 fF, and the model was compared with column_slice alone: 10% short of
  the macro at tt. The loads now take the extracted wire (circuits/generate.py,
  held to the extraction by tests/test_slice_loads.py), and the macro is in
  the comparison.
- With the drawn sense delay extracted, the replica array's 50 copies held
  5.7 GB beside the 1.5 GB latch deck. Three sample runs of the bench (one
  at ss_cold, two at tt) beside three whole-macro runs ran this machine out of
  memory, and the kernel stopped two replica decks (2026-12-25). CI's six jobs
  are sized for the 3 GB of a whole-macro run. The 50 copies now run as two decks of 25
  one after the other, the second with its seed 1000 further so that no draw
  repeats; each holds 2.5 to 2.9 GB.
- The replica array's mean sae at ss_cold, 1.3 V was 65 ps earlier than the
  periphery deck's. The periphery deck's 0.1 ns step ceiling makes its rd to
  sae_raw 90 ps long; the array without mismatch at 0.02 ns gave 2.177 ns, the
  periphery deck at 0.02 ns 2.157 ns.
