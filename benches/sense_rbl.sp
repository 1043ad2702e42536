sense_rbl: sense latch on a floating 16-cell read bitline

* supplies
vva va 0 {vdd}

* column of 16 cells, row 0 selected
x0  wwl0 rwl0 wbl wblb rbl va 0 bitcell
x1  0 0 wbl wblb rbl va 0 bitcell
x2  0 0 wbl wblb rbl va 0 bitcell
x3  0 0 wbl wblb rbl va 0 bitcell
x4  0 0 wbl wblb rbl va 0 bitcell
x5  0 0 wbl wblb rbl va 0 bitcell
x6  0 0 wbl wblb rbl va 0 bitcell
x7  0 0 wbl wblb rbl va 0 bitcell
x8  0 0 wbl wblb rbl va 0 bitcell
x9  0 0 wbl wblb rbl va 0 bitcell
x10 0 0 wbl wblb rbl va 0 bitcell
x11 0 0 wbl wblb rbl va 0 bitcell
x12 0 0 wbl wblb rbl va 0 bitcell
x13 0 0 wbl wblb rbl va 0 bitcell
x14 0 0 wbl wblb rbl va 0 bitcell
x15 0 0 wbl wblb rbl va 0 bitcell

* bitline wires, 16 cells of 2.7 um
cwbl  wbl  0 8.6f
cwblb wblb 0 8.6f
crbl  rbl  0 8.6f

* periphery under test
xwd d we_en pre_b wbl wblb rbl va 0 write_driver
xsl rbl sae q va 0 sense_latch
cq q 0 10f

* row 0 wordlines: the other 15 columns' gates and 24 um of wire
rrwl rwl0_s rwl0 1k
crwl rwl0 0 17f
rwwl wwl0_s wwl0 1k
cwwl wwl0 0 17f

* a 1-read, a write of 0 into row 0, then a 0-read
.param tr=100p
vpre  pre_b_s 0 pwl(0 0 3n 0 {3n+tr} {vdd} 12n {vdd} {12n+tr} 0 21n 0 {21n+tr} {vdd} 30n {vdd} {30n+tr} 0)
vrwl  rwl0_s  0 pwl(0 0 3.5n 0 {3.5n+tr} {vmax} 12n {vmax} {12n+tr} 0 21.5n 0 {21.5n+tr} {vmax} 30n {vmax} {30n+tr} 0)
vsae  sae_s   0 pwl(0 0 5.5n 0 {5.5n+tr} {vdd} 12n {vdd} {12n+tr} 0 23.5n 0 {23.5n+tr} {vdd} 30n {vdd} {30n+tr} 0)
vwe   we_en_s 0 pwl(0 0 13n 0 {13n+tr} {vdd} 19n {vdd} {19n+tr} 0)
vd    d_s     0 pwl(0 0 12.5n 0 {12.5n+tr} {vdd} 15n {vdd} {15n+tr} 0)
vwwl  wwl0_s  0 pwl(0 0 16n 0 {16n+tr} {vmax} 18n {vmax} {18n+tr} 0)
rpre  pre_b_s pre_b 1k
rsae  sae_s   sae   1k
rwe   we_en_s we_en 1k
rd    d_s     d     1k

* trip of a separate sense latch, for t_ready
xtrip tin 0 tq va 0 sense_latch
vtin tin 0 0

* cell 0 holds 1, the others 0 with their read ports on, latch output 0
.ic v(x0.q)={vdd} v(x0.qb)=0
+ v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)=0 v(x3.qb)={vdd}
+ v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)=0 v(x6.qb)={vdd}
+ v(x7.q)=0 v(x7.qb)={vdd} v(x8.q)=0 v(x8.qb)={vdd} v(x9.q)=0 v(x9.qb)={vdd}
+ v(x10.q)=0 v(x10.qb)={vdd} v(x11.q)=0 v(x11.qb)={vdd} v(x12.q)=0 v(x12.qb)={vdd}
+ v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)=0 v(x14.qb)={vdd} v(x15.q)=0 v(x15.qb)={vdd}
+ v(wbl)=0 v(wblb)={vdd} v(xsl.n1)=0 v(xsl.n2)={vdd}

.save v(va) v(rbl) v(q) v(sae) v(rwl0) v(wwl0) v(pre_b) v(d) v(we_en) v(wbl) v(wblb) v(xsl.s)
+ v(x0.q) v(x1.q) v(x8.q) v(x15.q) v(xtrip.s)
.control
* static trip of the spare latch first, since tran vectors do not carry over
dc vtin 0 1.9 2m
let va_dc = v(va)[0]
let half_dc = 0.5*va_dc
meas dc trip_dc when v(xtrip.s)=$&half_dc
set trip_text = "$&trip_dc"

tran 10p 33n 0 50p
let va_v = v(va)[0]
let half = 0.5*va_v
let wl_half = 0.5*vecmax(v(rwl0))
let q_low = 0.1*va_v
let q_high = 0.9*va_v

* state written before the first read
meas tran cell0_start find v(x0.q) at=1n
meas tran cell1_start find v(x1.q) at=1n
meas tran cell15_start find v(x15.q) at=1n

* 1-read: kick and droop of the floating bitline
meas tran t_rwl1 when v(rwl0)=$&wl_half rise=1
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran rbl_max1 max v(rbl) from=3n to=5.5n
meas tran rbl_sae1 find v(rbl) when v(sae)=$&half rise=1
meas tran rbl_pre_sae1 find v(rbl) at=5.45n
meas tran rbl_post_sae1 find v(rbl) at=5.9n
meas tran rbl_end1 find v(rbl) at=11.9n
meas tran q1 find v(q) at=7.5n
let kick_mv = 1000*(rbl_max1 - va_v)
let sae_kick_mv = 1000*(rbl_post_sae1 - rbl_pre_sae1)
let droop_mv = 1000*(va_v - rbl_sae1)
let droop_end_mv = 1000*(va_v - rbl_end1)
let margin1_mv = 1000*(rbl_sae1 - $trip_text)
let q_read1 = q1

* write of 0 into cell 0, bitlines first driven from their floating values
meas tran t_en when v(we_en)=$&half rise=1
meas tran t_en_wbl when v(wbl)=$&q_high rise=1
meas tran t_en_wblb when v(wblb)=$&q_low fall=1
let en_wbl_ns = 1e9*(t_en_wbl - t_en)
let en_wblb_ns = 1e9*(t_en_wblb - t_en)
meas tran t_dfall when v(d)=$&half fall=1
meas tran t_wbl_low when v(wbl)=$&q_low fall=1
meas tran t_wblb_high when v(wblb)=$&q_high rise=1
meas tran t_wwl when v(wwl0)=$&wl_half rise=1
meas tran t_flip when v(x0.q)=$&half fall=1
let wbl_fall_ns = 1e9*(t_wbl_low - t_dfall)
let wblb_rise_ns = 1e9*(t_wblb_high - t_dfall)
let t_write_ns = 1e9*(t_flip - t_wwl)
meas tran q_hold find v(q) at=23.4n

* 0-read
meas tran t_rwl0 when v(rwl0)=$&wl_half rise=2
meas tran rbl_max0 max v(rbl) from=21n to=23.5n
meas tran rbl_sae0 find v(rbl) when v(sae)=$&half rise=2
meas tran t_sense0 when v(xsl.s)=$&half rise=1 from=21n
meas tran q0 find v(q) at=25.5n
meas tran t_q0 when v(q)=$&half fall=1
meas tran t_sae0 when v(sae)=$&half rise=2
let kick0_mv = 1000*(rbl_max0 - va_v)
let rbl_sae0_v = rbl_sae0
let q_read0 = q0
let t_sense_ns = 1e9*(t_sense0 - t_rwl0)
let t_sae_to_q_ns = 1e9*(t_q0 - t_sae0)

* precharge after the 0-read
meas tran t_pre_on when v(pre_b)=$&half fall=2
meas tran t_rbl_up when v(rbl)=$&q_high rise=1 from=30n
let t_precharge_ns = 1e9*(t_rbl_up - t_pre_on)

meas tran cell0_end find v(x0.q) at=32n
meas tran cell1_end find v(x1.q) at=32n
meas tran cell8_end find v(x8.q) at=32n

* ready time against the static trip
let trip_v = $trip_text
let trip_frac = trip_v/va_v
meas tran t_trip0 when v(rbl)=$trip_text fall=1 from=21n
let t_ready_ns = 1e9*(t_trip0 - t_rwl0)
let sae_after_rwl_ns = 1e9*(t_sae1 - t_rwl1)

print kick_mv sae_kick_mv droop_mv droop_end_mv margin1_mv q_read1
print en_wbl_ns en_wblb_ns wbl_fall_ns wblb_rise_ns t_write_ns q_hold
print kick0_mv rbl_sae0_v q_read0 t_sense_ns t_sae_to_q_ns t_precharge_ns
print trip_v trip_frac t_ready_ns sae_after_rwl_ns
print cell0_start cell1_start cell15_start cell0_end cell1_end cell8_end
.endc
.end
