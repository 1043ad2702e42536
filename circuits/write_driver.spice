* write bitline driver with read bitline precharge

.subckt write_driver d we_en pre_b wbl wblb rbl va vss
* data buffers, d sees one small inverter
xdb_p   db d  va  va  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xdb_n   db d  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dd drives the wblb tristate gates, 5.5 um
xdd_p   dd db va  va  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
xdd_n   dd db vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* enable complement, drives both 4 um pmos enables
xen_p   en_b we_en va  va  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xen_n   en_b we_en vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* Bitlines float while we_en is low, so they keep the last written data and a falling wwl never
* meets equal bitlines. Enable devices sit next to the bitline to keep its junction load small.

* wbl tristate
* pmos stack 4 um: full swing of 17 cells' drains and 43 um of wire within 1 ns at ss_cold
xwp_d   wbl_p db   va    va  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwp_e   wbl   en_b wbl_p va  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
* nmos stack 1.5 um: holds the low bitline near vss against the cell pull-up during the write
xwn_e   wbl   we_en wbl_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xwn_d   wbl_n db   vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* wblb tristate, same sizes
xbp_d   wblb_p dd   va     va  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xbp_e   wblb   en_b wblb_p va  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xbn_e   wblb   we_en wblb_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbn_d   wblb_n dd   vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* rbl precharge
* 1 um restores a fully discharged rbl within 1 ns at ss_cold and keeps the pre_b load small
xpre    rbl pre_b va va sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends write_driver
