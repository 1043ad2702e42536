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

The replica wordline was not enough. With the current-starved chain on Va after
it, code 0 fired 0.38 ns after the nominal trip at ss_cold but only 0.05 ns after
it at fs_cold, because the chain's inverters ran 2.8 times faster at Va 1.8 V
while the bitline ran 1.8 times faster (`signoff sim` of a tracking deck,
2026-12-24).

Fix: the chain is now a replica bitline. Two read ports, driven by the replica
wordline, discharge a copy of the RBL's load into a copy of the sense inverter,
whose output is sae_raw. The code switches gate capacitors of weight 1, 2 and 4
onto that node through pmos switches, so each step is a fraction of the
bitline's own delay. sae at code 4 then falls 0.7 to 0.8 ns after the nominal
trip at every corner, and the steps are 0.12 to 0.19 ns.

The switched gate capacitors were MOS capacitance standing in for RBL metal,
which no corner moves against the metal, and the replica was not drawn (design
review, S5 and S7).

Fix: the delay is one starved discharge of replica RBL metal. The replica RBL
is drawn with the column's metal and length over 16 read-port copies, two of
them on the replica RWL at Vmax, and feeds a sense inverter drawn as the
column's is. Code segments of that metal, 1, 2 and 4 units of 73 um, join it
through transmission gates whose nmos gates are driven from Vmax, so every step
is the same port current into the same metal. A further 70 um of metal in its
own column delays every code by the same time. The steps' range over the
corners is in the note "Sense delay steps outside 0.1 to 0.2 ns".
