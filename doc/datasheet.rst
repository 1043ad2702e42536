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

All inputs are captured at the rising edge of clk. The address is predecoded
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

Trim
----

The March C- self-test runs all 16 words at each of the eight codes at Va
1.3 V and 125 C, stops a code at its first failing read, and reports an 8-bit
pass map. The chosen code is the middle of the longest run of passing codes,
(low + high) // 2. The nominal code is the one chosen at tt.

In the CI run of commit 47bf026 (2026-12-24, extracted column) the search
passed codes 1 to 7 at every corner, so code 4 was chosen everywhere, and codes
3, 4 and 5 passed March C- at each corner's own conditions. Access time at code
4: 3.984 ns at tt, 5.54 ns at ss_cold, 3.092 ns at ff_hot, 2.364 ns at fs_cold
and 2.246 ns at sf_hot.

Sense timing
------------

Each column senses its RBL with a skewed inverter whose static trip lies at
0.45 to 0.66 of Va over the corners, with a sigma of about 7.5 mV between
samples. The sense enable comes from a replica read wordline and a replica
bitline in the sense-delay block, is gated by the read phase, and clocks the
latches of all 16 columns at once. The nominal code less one is the earliest
sense edge that the trim window must pass, so both margins are taken there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - sense_margin_ns
     - 0-read (the selected cell conducts): time from the RBL crossing the
       sense trip to sae at half Va
   * - droop_margin_mv
     - 1-read (the selected cell does not conduct): the floating RBL above the
       sense trip when sae reaches half Va

The sense_margin bench reads the extracted column with its 15 unselected cells
storing 0, so that their read ports leak onto the RBL. The read phase, the
selected row gate, the wordline driver, the sense delay at code 3 and the sae
gate are those of the macro, with the loads of the other 15 columns. Both reads
run in one transient on the same mismatch sample. The trip is that sample's
own, from a DC sweep of the same column's RBL. In the 0-read the RBL falls
faster than the inverter follows, so the level at which its output crosses
half Va (0.10 to 0.64 V) lies well below the trip and is not used. Both
margins must stay above zero at the mean less 5 sigma at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sense margin, mean
     - Sigma
     - Mean less 5 sigma
     - Droop margin, mean
     - Sigma
     - Mean less 5 sigma
   * - tt
     - 0.840 ns
     - 40.9 ps
     - 0.635 ns
     - 634 mV
     - 7.5 mV
     - 596 mV
   * - ss_cold
     - 0.943 ns
     - 51.4 ps
     - 0.686 ns
     - 705 mV
     - 7.7 mV
     - 666 mV
   * - ff_hot
     - 0.818 ns
     - 31.3 ps
     - 0.662 ns
     - 476 mV
     - 7.4 mV
     - 439 mV
   * - fs_cold
     - 0.725 ns
     - 29.8 ps
     - 0.576 ns
     - 838 mV
     - 7.8 mV
     - 799 mV
   * - sf_hot
     - 0.691 ns
     - 18.6 ps
     - 0.599 ns
     - 742 mV
     - 7.7 mV
     - 704 mV

The figures come from `signoff sim signoff/var_bank.toml sense_margin
--corner C --samples 50` at each corner C on 2026-12-24, 50 fixed-seed
samples with the column extracted (capacitance only), on commit 6f3ebad.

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
