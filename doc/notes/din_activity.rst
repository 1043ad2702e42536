Access time depends on din activity
===================================

When the trim bench's access run moved onto the pin stimulus of the other
benches, din was held through reads instead of stepping to 0, and the access
time at ff_hot fell. The two CI runs, same circuit, code 4:

.. list-table::
   :header-rows: 1

   * - din in reads
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - held at the word last written
     - 4.459 ns
     - 6.396 ns
     - 2.938 ns
     - CI run of commit 01fa566, 2026-12-24
   * - 0
     - 4.459 ns
     - 6.396 ns
     - 3.184 ns
     - CI run of commit 02610eb, 2026-12-24

At ff_hot (Va 1.3 V, Vmax 1.71 V, 125 C) every bit reads about 0.2 ns later
when data flip-flops switch at the read's edge, and a bit whose own din falls
reads up to 0.07 ns later again. At tt and ss_cold the figure did not move.

The access deck of the first run at ff_hot was also run by hand with other din
patterns. Those runs used ngspice outside signoff's environment, and the din 0
case gave 3.28 ns there against 3.184 ns in CI for a deck that differs only in
din after the last timed read, so they compare only with each other: din 0 3.28 ns, din the complement of the word
written 3.26 ns, the words 0x0000 and 0xFFFF with din the complement 3.24 ns.
din held was not run by hand.

Cause: not isolated yet, as these runs saved only clk and dout. The common
delay points at a shared net such as clkb, one inv_x4 that clocks all 22
flip-flops and starts the phase delay; the per-bit part at the column's write
driver, whose data buffers switch as the read starts.

Fix so far: the access run puts 0 on din in every read, the slowest of the
patterns run by hand, so the figure is not taken at the easy case. The
circuit fix (the phase delay started from a clock buffer of its own, or the
write driver's data buffers kept still outside the write phase) is open with
the access_time row.
