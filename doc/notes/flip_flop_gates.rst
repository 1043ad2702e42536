Flip-flop transmission gates wired gate for source
==================================================

The first periphery bench at ss_cold never raised the read phase. The master
node of every input flip-flop sat at 0.76 V and ce was never captured.

Cause: the eight transmission-gate devices of the flip-flop were written with
their gate and source pins exchanged, so the clock drove a source and the data
input drove a gate.

Fix: each transmission gate is written as data, clock, node, bulk, and the
periphery bench then captured every address and enable at tt and ss_cold.
