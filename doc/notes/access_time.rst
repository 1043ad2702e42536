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
