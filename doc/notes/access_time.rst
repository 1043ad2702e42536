Access time over the limit at ss_cold
=====================================

The first landing measured 6.396 ns from clk to dout at ss_cold against the
6 ns of the specification (CI run of commit 02610eb, trim bench, code 4), with
the bitline wire estimated and no layout drawn.

Cause: a probe of that macro at ss_cold put about 1.2 ns in buffering and 1 ns
in trim margin. The read phase gates were minimum gates driving the whole
array, the read enable came from the we flip-flop through two gates and arrived
after the delayed clock in a read after a write, the predecoder settled after
the delayed clock, and the chosen code sat three steps of 0.23 to 0.46 ns above
the lowest passing code, because the passing window always reaches code 7 and
the procedure takes its middle.

The note first proposed a phase delay of three stages instead of four. That is
wrong: an odd count inverts the delayed clock, so the read phase would open at
the clock edge, before the address and enable flip-flops settle. Any change to
the phase delay keeps an even count of stages.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - #
     - Change
     - Figure at ss_cold
   * - 1
     - Enables (ce and not we, ce and we) and the address predecoder moved ahead
       of their flip-flops, so no gate follows the clock-to-q delay. Phase gates
       nand3_x2 into inv_x8, sae gate nand2_x2 into inv_x8. Sense latch clock
       inverter and slave gates to 1.68/0.84 and 1.26 um. Phase delay of six
       stages (four long-channel inverters, an inverter and an inv_x4), which
       puts rd 0.41 ns after the slowest predecoded flip-flop at ss_cold, 0.30 ns
       at ff_hot and 0.17 ns at fs_cold. A replica bitline in sense_delay (two
       read ports on a copy of the RBL load into a copy of the sense inverter),
       trimmed by switched capacitors in steps of 0.12 to 0.19 ns over the
       corners, in place of the current-starved chain.
     - 4.21 ns for a 0-read and 4.40 ns for a 1-read at code 3 (column_slice with
       8.64 fF of estimated bitline wire, `signoff sim` of a probe deck,
       2026-12-24)
   * - 2
     - The drawn column's extraction gave 25.4 fF of rbl wire, three times the
       estimate, and moved the nominal trip from 0.42 to 0.65 ns after the read
       wordline. The replica's base capacitor was raised from 8 to 34 fF to
       follow it. At the trim search's conditions (tt, 125 C, Va 1.3 V) code 0
       misreads and codes 1 and 2 read correctly, so the window is [1, 7] and
       code 4 stays the nominal code. sae at code 4 falls about 0.8 ns after the
       nominal trip at every corner.
     - 4.68 ns for a 0-read and 4.84 ns for a 1-read at code 4 (column_slice
       with the extracted column, probe deck, 2026-12-24). The trim bench on
       the whole macro with 16 extracted columns: window [1, 7], code 4,
       5.54 ns (`signoff sim signoff/var_bank.toml trim --corner ss_cold`,
       commit 75258cf, 2026-12-24)
   * - 3
     - The read path rebuilt for capture under mismatch. The latch's master
       is a clocked inverter and its slave is written through nmos stacks
       gated by m1 and m2 (design note "Read capture lost under mismatch"),
       which captures a 0 after a 1 at
       ss_cold at the lower neighbour of the nominal code, so the nominal code
       no longer needs the margin of code 4. The clock buffer is an inv_x2
       into an inv_x8 (0.43 ns toward 0.35 in the design review), the sae gate
       a nand2_skew into an inv_skew (0.60 ns toward 0.25). The sense delay is
       a current-starved chain of replica ports with steps of 0.13 to 0.15 ns at
       ss_cold (design note "Sense delay steps outside 0.1 to 0.2 ns").
       The trim search's window is [0, 7] at every corner run, so the
       procedure chooses code 3.
     - 4.522 ns at code 3 in the budget below, at a 0.05 ns step ceiling.
       The trim bench, with its 0.25 ns ceiling, in the CI run of commit
       6acb32a: window [0, 7], code 3, 4.716 ns (limit 6 ns, aim 5.4 ns)

Stage budget at ss_cold
-----------------------

The whole macro at ss, -40 C, Va 1.3 V, Vmax 1.71 V, code 3, with the
extracted column and the extracted sense delay and no mismatch, in the access
bench's write-then-read sequence: a probe deck built from that sequence and a
`signoff sim` run folder of macro_rw (netlist and corner), with a 0.05 ns step
ceiling, run on 2026-12-25 on commit aff9827. Each stage runs between crossings
at half its rail (the read wordline at half Vmax), in the slowest of the three
timed reads; the three reads differ by under 6 ps in any stage.

.. list-table::
   :header-rows: 1

   * - Stage
     - Delay (ns)
     - What sets it
   * - clk to clkb
     - 0.315
     - clock buffer, inv_x2 into inv_x8, loaded by 28 flip-flops
   * - clkb to clkd
     - 1.135
     - phase delay: holds the read phase until the address and enable
       flip-flops have settled
   * - clkd to rd
     - 0.383
     - phase gate nand3_x2 into inv_x8
   * - rd to read wordline
     - 0.511
     - row gate and level-shifting wordline driver to Vmax
   * - read wordline to sae_raw
     - 1.152
     - sense delay at code 3, started by rd beside the wordline driver: its
       fixed part and three steps
   * - sae_raw to sae
     - 0.348
     - sae gate, nand2_skew into inv_skew, 16 latches and the wire
   * - sae to dout
     - 0.682
     - latch slave and output inverter, the slowest of 16 bits
   * - clk to dout
     - 4.522
     -

Dead time: the trim search passes every code at 125 C, so code 3 sits three
steps above the lowest passing code. At ss_cold those three steps are 0.425 ns
of the sense delay (code 0 to code 3, from its own bench in the sense_delay
configuration), the time that a smaller step would give back. The step was
kept: the lower neighbour's 0-read margin, which the 5-sigma rows judge at
-40 C, has a mean less 5 sigma of 0.052 ns at fs_cold (design note "Read
capture lost under mismatch", Results), which leaves no room to shorten the
delay below code 3 there. Of the fixed stages, the clock buffer reached its
aim (0.315 ns against 0.35) and the sae gate did not (0.348 ns against 0.25):
its inv_skew raises 16 latches and the wire across the array, about 180 fF.
The 4.52 ns leaves about 1.5 ns to the 6 ns limit and 0.9 ns to the aim of
5.4 ns for the drawn periphery.
