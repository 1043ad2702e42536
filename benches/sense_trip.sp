sense_trip: static trip of the sense inverter

vva va 0 {vdd}
vrbl rbl 0 0
vsae sae 0 0
xsl rbl sae q va 0 sense_latch
cq q 0 10f

.save v(va) v(xsl.s)
.control
dc vrbl 0 1.9 1m
let half = 0.5*v(va)[0]
meas dc trip_v when v(xsl.s)=$&half
let trip_frac = trip_v/v(va)[0]
print trip_v trip_frac
.endc
.end
