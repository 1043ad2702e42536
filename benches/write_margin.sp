write margin of one bitcell through the write driver, q written 1 to 0 and then 0 to 1 by slow write-wordline ramps
xc wwl 0 wbl wblb rbl va 0 bitcell
xdrv d we_en pre_b wbl wblb rbl va 0 write_driver
vva va 0 {vdd}
vvmax vmx 0 {vmax}

* the other 15 cells of the column, wordlines low
xo1  0 0 wbl wblb rbl va 0 bitcell
xo2  0 0 wbl wblb rbl va 0 bitcell
xo3  0 0 wbl wblb rbl va 0 bitcell
xo4  0 0 wbl wblb rbl va 0 bitcell
xo5  0 0 wbl wblb rbl va 0 bitcell
xo6  0 0 wbl wblb rbl va 0 bitcell
xo7  0 0 wbl wblb rbl va 0 bitcell
xo8  0 0 wbl wblb rbl va 0 bitcell
xo9  0 0 wbl wblb rbl va 0 bitcell
xo10 0 0 wbl wblb rbl va 0 bitcell
xo11 0 0 wbl wblb rbl va 0 bitcell
xo12 0 0 wbl wblb rbl va 0 bitcell
xo13 0 0 wbl wblb rbl va 0 bitcell
xo14 0 0 wbl wblb rbl va 0 bitcell
xo15 0 0 wbl wblb rbl va 0 bitcell

* driver pins through 1 kohm with 100 ps edges, write enabled throughout, rbl precharged as in a write
vd d_s 0 pwl(0 0 8.05u 0 8.0501u {vdd})
rd d_s d 1k
vwe we_en_s 0 {vdd}
rwe we_en_s we_en 1k
vpre pre_b_s 0 0
rpre pre_b_s pre_b 1k

* Two ramps to 0.4 V above vmax, so that a negative margin is still measured. At 0.26 V/us the
* flip lags the dc flipping point by under 1 mV. Between them the wordline rests at ground while d
* turns to 1.
vwwl wwl 0 pwl(0 0 10n 0 8.01u {vmax + 0.4} 8.02u 0 8.1u 0 16.1u {vmax + 0.4})
.ic v(xc.q) = {vdd} v(xc.qb) = 0

.control
save v(wwl) v(xc.q) v(xc.qb) v(vmx)
tran 4n 16.1u
wrdata write_sweep.txt v(wwl) v(xc.q) v(xc.qb) v(vmx)
.endc
.end
