Sense trip taken during a fast bitline fall
===========================================

The first sense_margin deck took each sample's trip as the RBL level at which
the sense inverter's output crossed half Va during the 0-read. The selected
cell discharges the RBL faster than the inverter follows, so that level was
0.05 to 0.48 V on the schematic column and 0.10 to 0.64 V on the extracted
one, against a static trip of 0.58 to 1.10 V. The droop margin measured
against it was about 0.5 V too large.

Fix: the deck sweeps the column's own RBL in DC before the transient, through
a resistor of 1 ohm that is set to 1e15 ohm for the transient, so the trip is
still the sample's own. The level at the inverter's flip is printed as
rbl_at_flip_v for reference.

At ss_cold the sweep first needed gmin stepping at every one of its 380 points,
which made a sample take over a minute instead of about 10 s. The idle row gate copied onto rd was row 1's,
whose low-pair input was low, which leaves two stack nodes connected only
through off devices. Row 4's gate, with the high-pair input low, isolates one
node only and converges at every point. The sweep now spans 0.25 to 0.85 of Va
in 10 mV steps, which moves the interpolated trip by less than 0.1 mV against
1 mV steps.
