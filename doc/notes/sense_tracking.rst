Sense delay did not follow Va
=============================

The current-starved chain on Va ran at 0.45 times its 1.3 V delay at Va 1.8 V,
while the read wordline, driven from Vmax, rose hardly faster. At fs_cold the
lower codes would then fire before the read bitline had crossed the sense trip,
and the code chosen at Va 1.3 V would lose its lower neighbour.

Fix: the chain now starts from a replica read wordline inside sense_delay (a
decoder row gate, a level-shifting driver and a dummy wordline of 16 read-port
gates and 40 um of wire). The chain then only has to cover the bitline swing,
which depends little on Va.
