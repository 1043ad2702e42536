Read phase started 6 ns after the clock at ss_cold
==================================================

The delayed clock that starts the read and write phases was built from eight
inverters with a 0.5 um channel. At ss_cold each stage took about 0.7 ns, so
the read phase started 6.2 ns after clk, far past the access budget.

Fix: four inverters with a 0.25 um channel. The phase now starts 1.8 ns after
clk at ss_cold, still 0.9 ns after the slowest address flip-flop, and the
address steps between 0111 and 1000 raise no other wordline.
