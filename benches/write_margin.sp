write margin of one bitcell, q = 1 written to 0 by a slow write-wordline ramp
xc wwl 0 0 wblb va va 0 bitcell
vva va 0 {vdd}
vwblb wblb 0 {vdd}
vvmax vmx 0 {vmax}

* the ramp ends 0.4 V above vmax so that a negative margin is still measured. at 0.26 V/us the flip
* lags the dc flipping point by under 1 mV.
vwwl wwl 0 pwl(0 0 10n 0 8.01u {vmax + 0.4})
.ic v(xc.q) = {vdd} v(xc.qb) = 0

.control
save v(wwl) v(xc.q) v(xc.qb) v(vmx)
tran 4n 8.01u
wrdata write_sweep.txt v(wwl) v(xc.q) v(xc.qb) v(vmx)
.endc
.end
