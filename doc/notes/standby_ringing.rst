Standby current read from a ringing supply current
==================================================

The first standby figure was 36 uA at both -40 C and 125 C. The supply
currents alternated by 70 uA from one time step to the next, the usual
trapezoidal ringing, and the bench averaged their magnitudes.

Fix: each supply current is averaged over the window first and its magnitude
taken after. The operating point before the first clock gave 5 uA at 125 C.
