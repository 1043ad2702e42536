* sense-enable delay: replica wordline and replica bitline, trimmed by code

.subckt sense_delay start code0 code1 code2 sae_raw va vmax vss
* replica wordline path, so the chain starts when a real read wordline would be halfway up.
* Its delay follows vmax and the decoder, which the chain on va alone does not.
* decoder row gate, as in row_decoder
xr_pa   rpb start va  va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_pb   rpb va    va  va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_pc   rpb va    va  va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_na   rpb start rn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr_nb   rn1 va    rn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr_nc   rn2 va    vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xr_ip   rp  rpb va  va  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr_in   rp  rpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level shifter and driver, as in wl_driver
xr_n1   rx rp  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr_n2   ry rpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr_p1   rx ry vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_p2   ry rx vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr_po   rwl rx vmax vmax sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_no   rwl rx vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy wordline: the gates of 16 read ports in one device, and 40 um of wire
xr_load vss rwl vss vss sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=2.97 as=2.97 pd=21.06 ps=21.06
cr_wire rwl vss 8f

* Replica bitline, so that sae follows the time a real RBL takes to reach the sense trip over va,
* vmax, process and temperature. Two read ports discharge a copy of the RBL's load (16 drains, the
* precharge device, the sense inverter and the wire) into a copy of the sense inverter. The code adds
* gate capacitors in steps, so each step is a fixed fraction of the bitline's own delay.
xb_pre  rb rwl va  va  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xb_a0   rb rwl bm0 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xb_g0   bm0 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xb_a1   rb rwl bm1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xb_g1   bm1 va vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* the 14 idle ports in one device, drains and leakage
xb_idle rb vss vss vss sky130_fd_pr__nfet_01v8 w=8.96 l=0.15 ad=2.5984 as=2.5984 pd=18.5 ps=18.5
* base capacitor, about 34 fF for the wire of the extracted rbl (25 fF) and the rest of its load;
* it places code 0 about 0.2 ns after the nominal trip
xb_c    vss rb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code complements, static
xk0_p   c0b code0 va  va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0_n   c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1_p   c1b code1 va  va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1_n   c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2_p   c2b code2 va  va  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2_n   c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Code capacitors, weights 1, 2 and 4, each behind a pmos switch scaled with it. The pmos passes
* the whole swing from va down to the trip, where an nmos switch would cut off. 9 um2 of gate per
* unit gives steps of 0.12 to 0.19 ns over the corners.
xs0_s   rb c0b cu0 va  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0_c   vss cu0 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs1_s   rb c1b cu1 va sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_c   vss cu1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs2_s   rb c2b cu2 va sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2_c   vss cu2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

* copy of the sense inverter, its pmos drives the sae gate
xb_sp   sae_raw rb va  va  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xb_sn   sae_raw rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_delay
