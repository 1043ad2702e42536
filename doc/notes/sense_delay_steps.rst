Sense delay steps outside 0.1 to 0.2 ns
=======================================

The sense delay's own row asks for steps of 0.1 to 0.2 ns at every corner and
temperature end. The drawn block meets the upper bound and misses the lower
one at eight of ten conditions. It is listed in signoff/pending with this
analysis and the three attempts below.

Cause
-----

Every step is a length of replica RBL metal discharged by two copies of the
read port, with the port's RWL device on the replica RWL at Vmax. A step is
therefore a fixed fraction of the real RBL's own discharge, which is what the
tracking rows ask of it. That discharge is 2.8 times faster at sf_hot, -40 C
(Va 1.8 V, fast NMOS) than at ss_cold, -40 C (Va 1.3 V, slow NMOS), so any
tracking step spreads by the same ratio, while the row's window spans a ratio
of 2. A step long enough for 0.1 ns at sf_hot is about 0.28 ns at ss_cold.

The upper bound and the read capture set the step from the other side: the
capture rows need code 2 at 5 sigma at fs_cold, -40 C, where the margin's
sigma is 0.02 ns, and that is met only with the longest step that fits the
drawn columns.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Circuit
     - Steps (ns), ten conditions
     - Result
   * - Gate capacitors of weight 1, 2 and 4 switched onto the replica
       inverter's output by pmos switches (landed design)
     - 0.12 to 0.19
     - in range, but the steps are MOS gate capacitance standing in for RBL
       metal, which no corner moves against the metal (design review, S5
       and S7)
   * - Segments of replica RBL metal through switches gated from Va
     - 0.058 to 0.135
     - the switch's nmos turns off near the sense trip at Va 1.3 V, so the
       last part of each segment is not discharged
   * - Segments through transmission gates whose nmos gates are driven from
       Vmax, unit length 55 um
     - 0.033 to 0.116
     - linear and monotonic, spread 3.5 times over the conditions
   * - The same with unit length 73 um, the longest that the eight replica
       columns hold, and 70 um of fixed metal in a ninth column
     - 0.044 to 0.145
     - the design; figures from `signoff run signoff/sense_delay.toml` on
       commit cf9c61b, 2026-12-25, with the second precharge device

A storage gate of the port copies on Vmax instead of Va, and a buffer after the
replica inverter, were also simulated. The first compressed the margins at
Va 1.3 V, the second moved every code by a fixed delay and left the ratio of
the steps unchanged.

The limit is not eased. A step that meets it at every condition would have to
be an untracked delay, which the sense delay's tracking rows and the read
capture rule out.
