* 8t bitcell with decoupled read port

.subckt bitcell wwl rwl wbl wblb rbl va vss
* storage inverters
* pull-up at minimum width, so the access device wins the write at fs_cold with wwl 90 mV below va
xpu_q   q  qb va  va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down 0.64 um, matched to the access device for a symmetric butterfly
xpd_q   q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpu_qb  qb q  va  va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_qb  qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* write access, 0.64 um against the 0.42 um pull-up
xax_q   wbl  wwl q  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xax_qb  wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* read port, conducts when q stores 0
* 0.64 um each gives about 100 uA at tt with rwl at vmax
xrd_g   rmid qb  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xrd_a   rbl  rwl rmid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends bitcell
