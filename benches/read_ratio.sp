read ratio of one selected port over 15 unselected ports on one read bitline
xc0 0 rwl wbl wblb rbl_selected va 0 bitcell
xc1 0 0 wbl wblb rbl_unselected va 0 bitcell
xc2 0 0 wbl wblb rbl_unselected va 0 bitcell
xc3 0 0 wbl wblb rbl_unselected va 0 bitcell
xc4 0 0 wbl wblb rbl_unselected va 0 bitcell
xc5 0 0 wbl wblb rbl_unselected va 0 bitcell
xc6 0 0 wbl wblb rbl_unselected va 0 bitcell
xc7 0 0 wbl wblb rbl_unselected va 0 bitcell
xc8 0 0 wbl wblb rbl_unselected va 0 bitcell
xc9 0 0 wbl wblb rbl_unselected va 0 bitcell
xc10 0 0 wbl wblb rbl_unselected va 0 bitcell
xc11 0 0 wbl wblb rbl_unselected va 0 bitcell
xc12 0 0 wbl wblb rbl_unselected va 0 bitcell
xc13 0 0 wbl wblb rbl_unselected va 0 bitcell
xc14 0 0 wbl wblb rbl_unselected va 0 bitcell
xc15 0 0 wbl wblb rbl_unselected va 0 bitcell
vva va 0 {vdd}
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrwl rwl 0 {vmax}

* wire load of 16 cells at 2.7 um and 0.2 fF/um
vrbl rbl 0 {vdd}
crbl rbl 0 8.64f
vselected rbl rbl_selected 0
vunselected rbl rbl_unselected 0

* every cell stores q = 0, the value that turns its read port on
.ic v(xc0.q) = 0 v(xc1.q) = 0 v(xc2.q) = 0 v(xc3.q) = 0 v(xc4.q) = 0 v(xc5.q) = 0 v(xc6.q) = 0 v(xc7.q) = 0
.ic v(xc8.q) = 0 v(xc9.q) = 0 v(xc10.q) = 0 v(xc11.q) = 0 v(xc12.q) = 0 v(xc13.q) = 0 v(xc14.q) = 0 v(xc15.q) = 0
.ic v(xc0.qb) = {vdd} v(xc1.qb) = {vdd} v(xc2.qb) = {vdd} v(xc3.qb) = {vdd} v(xc4.qb) = {vdd} v(xc5.qb) = {vdd} v(xc6.qb) = {vdd} v(xc7.qb) = {vdd}
.ic v(xc8.qb) = {vdd} v(xc9.qb) = {vdd} v(xc10.qb) = {vdd} v(xc11.qb) = {vdd} v(xc12.qb) = {vdd} v(xc13.qb) = {vdd} v(xc14.qb) = {vdd} v(xc15.qb) = {vdd}

.control
save i(vselected) i(vunselected) v(va) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
tran 0.1n 20n
wrdata read_currents.txt i(vselected) i(vunselected) v(va)
wrdata read_states.txt v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
.endc
.end
