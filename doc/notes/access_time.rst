Access time over the limit at ss_cold
=====================================

The first run of the trim bench at every corner chose code 4 at ss_cold and
measured 6.447 ns from clk to dout against the 6 ns of the specification. At
ss_cold the read phase starts 1.8 ns after clk, the replica wordline and code
4 of the delay chain add 2.3 ns, and the sense enable, latch and output buffer
the rest.

Cause: the plan's budget put sae three steps above the lowest passing code at
3.9 ns. The search window is [1, 7], so code 4 is indeed three steps above code
1, but the replica wordline adds 0.3 ns ahead of the chain and the steps of the
chain are 0.23 to 0.46 ns at ss_cold rather than 0.3 ns.

The CI run of commit 02610eb, with din at 0 in the read cycles, measured
6.396 ns there (design note "Access time depends on din activity").

Not fixed yet. The row stands in the pending list with its figure. Shorter
steps in the chain, or a phase delay of three stages instead of four, each
take about 0.5 ns off, and either must be checked again against the address
steps and the trim window at every corner.
