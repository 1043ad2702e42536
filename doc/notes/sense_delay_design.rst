Sense delay failures while it was drawn
=======================================

These were met while the starved sense delay was designed and drawn, each in
`signoff sim` or `signoff run signoff/sense_delay.toml` on the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Code segments joined by nmos switches alone did not discharge their
       top part.
     - With the gate at Vmax and the segment at Va, Vmax less Va leaves the
       nmos off near the top of the swing.
     - A pmos of 1.5 um beside each 0.84 um nmos, a transmission gate.
   * - The step from code 3 to 4 fell to 9 ps against 45 ps for the others
       at sf_hot, -40 C.
     - The switch gate was held high only by the shifter's 0.42/0.3 um pmos,
       and the falling RBL under the channel pulled it down.
     - An inverter on Vmax drives each switch gate.
   * - Steps lost their linearity at sf_hot with smaller switches.
     - The switch resistance lagged the port current, so a segment was only
       partly discharged when the inverter tripped.
     - Fingers of 0.84 um nmos and 1.5 um pmos, one pair for each unit of
       weight.
   * - The replica RWL rose late.
     - The replica row gate's output carries 1.8 fF of drawn wire to the
       shifter, which a decoder row's does not.
     - The row gate's inverter is twice the decoder's; the replica RWL still
       rises 35 ps after a real one at ss_cold.
   * - The segments of weight 2 and 4 extracted to less than two and four
       units.
     - Jogs and drops between columns carry less capacitance per micron than
       a track over the array.
     - 1.5 um and 7.5 um of metal added to them.
   * - With 73 um units the fixed metal no longer fitted beside the unit
       segment, and the Magic script stopped with an error while `make
       layout` returned 0.
     - Magic exits 0 after an error in a script, so make kept no GDS and
       reported no failure.
     - The fixed metal has a ninth column of its own, and the Makefile checks
       that the GDS was written.
   * - In the capture bench at ss_cold, -40 C the replica RBL started reads
       after code 7 at 0.96 of Va (1.249 V, no mismatch, rerun with the second
       device taken out of the extraction on commit cf9c61b).
     - The one 1 um precharge, drawn as the column's, restores the code
       metal, up to seven times the RBL's charge, through the switches within
       the 12 ns precharge phase at 50 MHz.
     - A second precharge of 3 um on the same gate under the base RBL.
