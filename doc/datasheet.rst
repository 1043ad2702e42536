var_bank datasheet
==================

var_bank is a 16-word by 16-bit synchronous SRAM macro with 8T cells. The
array, the decoder, the bitline periphery and the pins run on Va. The selected
read or write wordline is driven to Vmax through a level shifter, so the write
margin and the read current grow as Va falls below Vmax. One access takes one
clock cycle and a write always writes a whole word, so no cell is half-selected.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - clk
     - in
     - Va
     - clock, 50 MHz, 50% duty
   * - ce
     - in
     - Va
     - access enable, captured at the rising edge of clk
   * - we
     - in
     - Va
     - 1 writes, 0 reads, captured at the rising edge
   * - addr[3:0] (a0 to a3)
     - in
     - Va
     - word address, captured at the rising edge
   * - din[15:0]
     - in
     - Va
     - write data, captured at the rising edge
   * - trim[2:0]
     - in
     - Va
     - sense-enable delay code, static during reads
   * - dout[15:0]
     - out
     - Va
     - read data, held until the next read
   * - va, vmax, vss
     - supply
     -
     - array and periphery supply, wordline rail, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Va
     - 1.3 to 1.8 V
   * - Vmax
     - 1.71 to 1.89 V
   * - Junction temperature
     - -40 to 125 C

Operation
---------

All inputs are captured at the rising edge of clk. Setup and hold times are not
yet characterised, and every testbench changes the inputs at the falling edge
of clk. din passes no gate before its flip-flop while clk passes the clock
buffer, so a din change soon after the rising edge can be captured at that
edge. The address is predecoded
and the read and write enables are decoded ahead of their flip-flops, so the
flip-flops drive the row gates directly. The read and write phases start from a
copy of the clock delayed past those flip-flops by an even chain of six stages
(rd 2.19 ns after clk at ss_cold, 0.41 ns after the slowest predecoded line),
and they end at the falling edge. In a read the selected RWL rises to Vmax and
every column's read bitline discharges where the cell stores 0. The sense
enable fires when a replica bitline inside the sense-delay block, discharged
by two read ports from a replica read wordline, reaches a copy of the sense
trip, and the trim code adds capacitance to that replica. Each column's latch
captures its sense inverter at that edge. In a write the write drivers hold din
on the write bitlines and the selected WWL rises to Vmax. When clk falls the
wordlines fall and the read bitlines are precharged to Va. dout changes only in
a read. With ce low no phase starts. After power-up every word and dout are
unknown, and dout stays unknown until the first read of a written word.

Access time runs from clk to the last dout, both at half Va, with din at 0 in
the read cycles. din switching at a read's edge lengthens that read: by
0.25 ns at ff_hot, and not measurably at tt and ss_cold (CI runs of commits
01fa566 and 02610eb; design note "Access time depends on din activity").

The trim code may change only after a rising edge that has captured ce low,
and it must be settled before the next edge that captures ce high. A read
captured at the edge before the change is still being sensed during that
cycle and would otherwise be sensed at the new code.

Timing
------

Access time runs from clk to the last dout bit, both at half Va, in reads
after writes with din at 0. The table gives the whole macro at code 3, the
code chosen at every corner, from the trim bench in the CI run of commit
6acb32a (2026-12-25), with the column and the sense delay extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Va
     - Vmax
     - Temperature
     - Access time at code 3
   * - tt
     - 1.3 V
     - 1.8 V
     - 27 C
     - 3.247 ns
   * - ss_cold
     - 1.3 V
     - 1.71 V
     - -40 C
     - 4.716 ns (limit 6 ns)
   * - ff_hot
     - 1.3 V
     - 1.71 V
     - 125 C
     - 2.474 ns
   * - fs_cold
     - 1.8 V
     - 1.71 V
     - -40 C
     - 1.624 ns
   * - sf_hot
     - 1.8 V
     - 1.89 V
     - 125 C
     - 1.640 ns

The trim bench's 0.25 ns step ceiling lengthens the access time: a probe of
the same macro at ss_cold with a 0.05 ns ceiling gave 4.522 ns, and its
stage budget is in the design note "Access time over the limit at ss_cold".
Each trim step adds 0.044 to 0.145 ns over the corners (section Sense timing).
The access time at every code, from the yield model and from column_slice (one
column with all of the periphery and the extracted column and sense delay), is
drawn in access_codes.png. column_slice carries the other 15 columns' data
flip-flops as capacitance on clkb, and reads about 0.1 ns faster than the
whole macro at Va 1.3 V.

.. image:: access_codes.png

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 2, model / column_slice
     - Code 3
     - Code 4
     - Whole macro at the model's code, model / var_bank
     - Largest error
   * - tt
     - 3.034 / 3.008 ns
     - 3.135 / 3.118 ns
     - 3.235 / 3.219 ns
     - code 4: 3.235 / 3.312 ns
     - 2.33%
   * - ss_cold
     - 4.482 / 4.455 ns
     - 4.643 / 4.636 ns
     - 4.774 / 4.756 ns
     - code 4: 4.774 / 4.850 ns
     - 1.56%
   * - ff_hot
     - 2.328 / 2.294 ns
     - 2.388 / 2.375 ns
     - 2.445 / 2.438 ns
     - code 3: 2.388 / 2.474 ns
     - 3.49%
   * - fs_cold
     - 1.593 / 1.596 ns
     - 1.636 / 1.612 ns
     - 1.696 / 1.709 ns
     - code 4: 1.696 / 1.660 ns
     - 2.14%
   * - sf_hot
     - 1.609 / 1.550 ns
     - 1.643 / 1.638 ns
     - 1.708 / 1.665 ns
     - code 4: 1.708 / 1.671 ns
     - 3.74%

These come from the runs without mismatch of the yield_model bench in the CI
run of commit 6acb32a (2026-12-25). model_access_error is the largest error of
each row, within the specification's 10% at every corner. The model chooses
code 4 where the trim bench chooses 3, except at ff_hot: its code 0 fails the
model's 1e-6 at 1.3 V and 125 C, while March C- without mismatch passes it
(design note "Yield model", section "Access against the transistors").

Power and leakage
-----------------

Power from Va and Vmax, alternating writes and reads of changing data at
50 MHz, is 175 uW at tt (Va 1.3 V, Vmax 1.8 V, 27 C; limit 400 uW), at the
chosen code 3. Standby current with the clock stopped, from a transient with
the words written first, is reported at 125 C. Both come from the whole macro
with the column and sense delay extracted in the CI run of commit 6acb32a.

.. list-table::
   :header-rows: 1

   * - Corner at 125 C
     - Va
     - Standby current
   * - tt
     - 1.3 V
     - 5.855 uA
   * - ss_cold
     - 1.3 V
     - 1.075 uA
   * - ff_hot
     - 1.3 V
     - 30.51 uA
   * - fs_cold
     - 1.8 V
     - 28.51 uA
   * - sf_hot
     - 1.8 V
     - 3.063 uA

Cell margins
------------

The margins of the bitcell schematic come from 50 fixed-seed mismatch samples
each, in the CI run of commit 6acb32a (the same figures as in the CI run of
commit 47bf026, since the cell and its benches have not changed). The write
margin is Vmax less the
write-wordline level that flips the cell, with the bitlines driven by the write
driver. The hold margin is the largest square of one butterfly lobe. The read
current ratio takes one selected conducting port at its mean less 5 sigma over
the leakage of 15 unselected ports storing the same value at their mean plus 5
sigma.

.. list-table::
   :header-rows: 1

   * - Margin
     - Corner
     - Mean less 5 sigma
     - Limit
   * - write margin, q from 1 to 0
     - ss_cold
     - 0.643 V
     - at least 0.2 V
   * - write margin, q from 0 to 1
     - ss_cold
     - 0.636 V
     - at least 0.2 V
   * - write margin, q from 1 to 0 and from 0 to 1
     - fs_cold
     - 0.353 V, 0.346 V
     - at least 0.15 V (design goal)
   * - hold margin, q = 1 and q = 0 lobes
     - ff_hot
     - 0.430 V, 0.433 V
     - at least 0.15 V
   * - read current over 15-port leakage
     - ff_hot
     - 33,300
     - at least 20

The distributions are drawn in margins.png, with each limit and each mean less
5 sigma.

.. image:: margins.png

Trim
----

The March C- self-test runs all 16 words at each of the eight codes at Va
1.3 V and 125 C, stops a code at its first failing read, and reports an 8-bit
pass map. The chosen code is the middle of the longest run of passing codes,
(low + high) // 2. The nominal code, 3, is the one that the whole-macro
benches use, and the project's row trim_chosen_nominal holds the code chosen
at every corner to it.

In the CI run of commit 6acb32a (2026-12-25, extracted column and sense
delay) the search passed every code at every corner (pass map 11111111), so
the window is [0, 7] and code 3 was chosen everywhere, and codes 2, 3 and 4
passed March C- at each corner's own conditions (at ff_hot, whose own
conditions are the search's, the search's run stands for them).

Sense timing
------------

Each column senses its RBL with a skewed inverter whose static trip lies at
0.45 to 0.66 of Va over the corners, with a sigma of about 7.5 mV between
samples. Its output passes through a clocked inverter into the master latch,
which follows it while sae is low and closes when the latch's local saeb falls.
The slave is written by two nmos stacks that share one device on sae, so a
master that sits near its trip can't tip it.

The sense enable comes from the sense delay, a replica read path: a replica row
gate, level shifter and wordline driver raise a replica RWL to Vmax, two copies
of the read port discharge a replica RBL drawn with the column's metal and
length into a copy of the column's sense inverter, and the trim code switches
1, 2 and 4 units of 73 um of that metal onto it through transmission gates.
Every step is therefore the read port's own current into the RBL's own metal.
The sense enable is gated by the read phase and clocks the latches of all 16
columns at once.

The delay from rd to sae_raw at each code, from a real read-phase edge, with
the sense delay's extraction and the macro's sae gate and load
(`signoff run signoff/sense_delay.toml`, CI run of commit 6acb32a). Steps are
monotonic at every corner and temperature and lie between 0.044 and 0.145 ns;
the steps below 0.1 ns miss the block's own row and are pending (design note
"Sense delay steps outside 0.1 to 0.2 ns").

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - rd to sae_raw at code 0 (ns)
     - at code 3
     - at code 7
     - Steps (ns)
   * - tt
     - -40 C
     - 0.956
     - 1.267
     - 1.661
     - 0.097 to 0.106
   * - tt
     - 125 C
     - 0.812
     - 1.048
     - 1.354
     - 0.075 to 0.079
   * - ss_cold
     - -40 C
     - 1.268
     - 1.692
     - 2.225
     - 0.131 to 0.145
   * - ss_cold
     - 125 C
     - 1.040
     - 1.359
     - 1.780
     - 0.104 to 0.108
   * - ff_hot
     - -40 C
     - 0.756
     - 0.991
     - 1.293
     - 0.074 to 0.079
   * - ff_hot
     - 125 C
     - 0.669
     - 0.836
     - 1.062
     - 0.054 to 0.058
   * - fs_cold
     - -40 C
     - 0.559
     - 0.708
     - 0.922
     - 0.048 to 0.054
   * - fs_cold
     - 125 C
     - 0.593
     - 0.771
     - 1.018
     - 0.057 to 0.062
   * - sf_hot
     - -40 C
     - 0.485
     - 0.630
     - 0.842
     - 0.044 to 0.055
   * - sf_hot
     - 125 C
     - 0.510
     - 0.653
     - 0.858
     - 0.045 to 0.052

The capture bench reads one extracted column with the macro's read phase,
sense delay, sae gate and the other 15 columns' loads, at every code in one
transient a sample. Every read starts with dout holding the opposite value.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - margin0_cK_ns
     - 0-read after a 1 at code K: from the master's resolution (m2 through
       half Va) to saeb through half Va
   * - margin1_cK_mv
     - 1-read after a 0 at code K: the floating RBL, with 15 leaking
       neighbours, above the sample's own sense trip when saeb crosses half Va
   * - wrong_reads_upper
     - wrong reads at codes 2 to 7, the nominal code's lower neighbour and up
   * - proxy_disagreements
     - reads whose margin sign and outcome disagree, codes 0 to 7

The capture rows at code 2, the lower neighbour of the nominal code 3, with 50
fixed-seed mismatch samples at every corner and both temperature ends, from
the CI run of commit 7167e99 (2026-12-25). Every read at codes 2 to 7 was
right in every sample, and no read's margin disagreed with its outcome at any
code. Code 0, three steps below the nominal code, read right in every sample.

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

Yield model
-----------

The yield model gives per-bit failure probability and access time against Va
and trim code. Each failure mechanism (write of either value, hold of either
state, read current ratio, the 0-read after a 1 and the 1-read's droop) is a
margin with a mean and a sigma from arrays of independently drawn instances
(64 cells, ports and latches, 50 sense delays with their sae gates), and fails
with its Gaussian tail. The 0-read is judged as the capture bench judges it:
it fails when sae comes before the master has resolved the 0. A read whose data is not at dout within the
10 ns read phase fails outright. A bit fails if any mechanism fails. The noise
of the sense inverter is an estimate from .noise (3 to 6 mV referred to the
RBL), because ngspice has no periodic noise analysis. The design note "Yield
model" gives each margin, its block sweep and the error's direction.

The model chooses its own code by the trim procedure at Va 1.3 V and 125 C,
and Vmin is the lowest swept Va (1.0 to 1.8 V in steps of 0.1 V) at which
per-bit failure is under 1e-6 at that code, with every higher swept Va passing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's code, samples 1 and 2
     - Vmin, samples 1 and 2
     - What fails below Vmin
   * - tt
     - 4, 4
     - 1.1 V, 1.0 V
     - the 0-read at 1.0 V in sample 1 (2.7e-6 a bit)
   * - ss_cold
     - 4, 4
     - 1.2 V, 1.2 V (limit 1.2 V, stretch 1.0 V)
     - at 1.0 and 1.1 V the sense delay gives no sae inside the read phase
   * - ff_hot
     - 4, 3
     - 1.0 V, 1.0 V
     - nothing down to 1.0 V
   * - fs_cold
     - 4, 4
     - 1.2 V, 1.1 V
     - at 1.1 V in sample 1 dout does not follow the latch; at 1.0 V no sae inside the read phase
   * - sf_hot
     - 4, 4
     - 1.0 V, 1.0 V
     - nothing down to 1.0 V

ss_cold comes from the CI run of commit 6acb32a, the other corners from
`signoff sim signoff/var_bank.toml yield_model --corner C --samples 2` on
2026-12-25: tt and ff_hot on commit 1b02806, fs_cold and sf_hot on commit
0edf52b (the same model and block sweeps as in CI, its arrays run one after
the other). At ss_cold the 0-read is the only mechanism near 1e-6 at
1.2 V and above (per-bit failure 5.9e-9 and 2.0e-12 at 1.2 V in the two
samples). Below 1.2 V the read path on Va at ss, -40 C no longer brings sae
inside the 10 ns read phase, so those levels fail outright, before any cell
margin runs out, and the 1.0 V stretch would need a faster read path at low
Va rather than a better cell.

bit_failure.png draws the first sample of every corner and both samples at
ss_cold, from the runs named above. doc/plot_yield.py,
doc/plot_access.py and doc/plot_margins.py draw the plots from the run folders
named here. margins.png comes from the CI run of commit 6acb32a.

.. image:: bit_failure.png

Chip samples
------------

`make chip-samples` runs the whole macro with mismatch on every device (each
transistor its own draw) at ss_cold, Va 1.3 V and -40 C, at the nominal code 3
and both neighbours, three fixed-seed samples each, with the extracted column
and sense delay. Each sample writes the checkerboard and its inverse and reads
every word back, so every bit is read after its opposite value, 512 bits
compared a run.

.. list-table::
   :header-rows: 1

   * - Code
     - Bits not read back, samples 1, 2 and 3
     - dout changes during writes
   * - 2
     - 0, 0, 0
     - 0, 0, 0
   * - 3
     - 0, 0, 0
     - 0, 0, 0
   * - 4
     - 0, 0, 0
     - 0, 0, 0

Run on commit aff9827 on 2026-12-25 (`signoff sim signoff/var_bank.toml chip_rw
--corner ss_cold --samples 3 --at code=2,3,4 -j 3`); no sample failed.

Model against the transistors
-----------------------------

`make model-check` holds the yield model against the capture bench with
mismatch at ss_cold, -40 C, at the model's code, on the model's sample 1. The
run recorded here read the model's samples from the CI run of commit 6acb32a
(`python3 benches/model_check.py --model-from build/signoff/var_bank`, commit
64fb86c, 2026-12-25). The model fails both checks, in the direction of
failure: it puts the 0-read about 0.2 ns closer to failing than the
transistors do.

.. list-table::
   :header-rows: 1

   * - Check
     - Capture bench, 50 samples
     - Model
     - Agrees
   * - 0-read margin at Vmin (1.2 V, code 4), mean
     - 1.237 ns (95%: 1.191 to 1.283)
     - 1.016 ns
     - no
   * - the same, sigma
     - 0.162 ns (95%: 0.135 to 0.201)
     - 0.178 ns
     - yes
   * - wrong 0-reads after a 1 at 1.16 V, code 1
     - 0 of 50 (95%: 0 to 0.071 a read)
     - 0.209 a read
     - no
   * - wrong 1-reads after a 0 at 1.16 V, code 1
     - 0 of 50 (95%: 0 to 0.071 a read)
     - 0
     - yes

The design note "Yield model" (section "Model check") has the search for the
1.16 V point and what the gap may come from.

Area
----

The drawn column (16 bitcells, the write driver with its RBL precharge, and
the sense latch) is 2.53 um by 125.22 um, 316.79 um2, over its bounding box in
build/column.gds, and the drawn sense delay 21.71 um by 107.82 um, 2,340 um2
(`make layout` at commit 6acb32a; signoff's area figures of the CI run).
Columns abut at a pitch of 2.28 um, and a bitcell is 2.28 um by 4.73 um
(10.8 um2). The rest of the periphery and the macro are not drawn.

.. image:: column_layout.png

Self-test logic
---------------

The March C- self-test (rtl/march_bist.sv, WIDTH 16) goes through the stock
OpenROAD flow on sky130hd by flow/Makefile, with the slow (ss_n40C_1v28) and
fast (ff_n40C_1v95) Liberty corners, a 5% derate and the macro's 50 MHz clock.
At commit a0e06b5, `signoff sim signoff/var_bank.toml bist_flow` gave a worst
setup slack of 0.6228 ns at the slow corner, a worst hold slack of 0.2074 ns at
the fast corner with the macro's input hold taken as 0 ns, which is not yet
measured, and no route or antenna violation, on a die 78.6 um square
(design note "Self-test logic through the stock OpenROAD flow").

Verilog view
------------

verilog/var_bank.v is a behavioural model of the macro for system simulation.
Its ports are the pins above in the order of the circuit's subcircuit
(clk, ce, we, addr, din, trim, dout, va, vmax, vss). The supply ports are not
modelled. A write stores din at the capturing edge. A read puts the word on
dout ACCESS_NS after the edge, and dout keeps the previous word until then.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Function
   * - ACCESS_NS
     - 6.0
     - clk to dout of a read in ns, the access-time limit at ss_cold

Unknown (X or Z) inputs at a rising edge of clk give unknown values.

.. list-table::
   :header-rows: 1

   * - At the edge
     - Effect
   * - ce 1 or unknown, we 0 or unknown, and ce, we, addr or trim unknown
     - dout unknown after ACCESS_NS
   * - ce 1 or unknown, we 1 or unknown, and ce or we unknown
     - the addressed word unknown
   * - ce 1 or unknown, we 1 or unknown, and addr unknown
     - every word unknown

A trim change that breaks the rule in section Operation, including one at the
edge that captures ce high, makes dout unknown until the next read.

Results
-------

The measured figures, each with the run that made it, are in the results
table of the README (section Results).
